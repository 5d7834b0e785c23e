HOORF device stress at -8 dBm with the node at the clamp limit
* ============================================================================
* soa.sp   Rectifier device stress over the RF cycle
* ============================================================================
.include circuits/rectifier.spice
.include benches/antenna.inc

.param vrect = 1.6

* ----------------------------------------------------------------------------
* Stimulus and load
* ----------------------------------------------------------------------------
* The limiter keeps VSTORE below 1.6 V, so holding the output at 1.6 V gives
* the largest stress the clamped node allows.
Xant     antp   antn   rfp    rfn    env    antenna  pdbm=-8
Xrect    antp   antn   rfp    rfn    out    0        rectifier

Venv     env    0      pwl(0 0 1n 0 5n 1)
Vhold    hold   0      {vrect}
Rhold    out    hold   10

* ----------------------------------------------------------------------------
* Start near steady state
* ----------------------------------------------------------------------------
.include benches/rectifier.ic

.control
let period = 1/915e6
let tstop  = 1400*period
* the post step in signoff/hoorf.toml starts at the same 1.09e-6 s
let tfrom  = 1000*period

save v(xrect.xs1.a) v(xrect.xs1.b) v(xrect.xs2.a) v(xrect.xs2.b) v(xrect.xs3.a) v(xrect.xs3.b) v(xrect.xs4.a) v(xrect.xs4.b)
save v(xrect.xs5.a) v(xrect.xs5.b) v(xrect.xs6.a) v(xrect.xs6.b) v(xrect.xs7.a) v(xrect.xs7.b) v(xrect.xs8.a) v(xrect.xs8.b)
save v(xrect.n1) v(xrect.n2) v(xrect.n3) v(xrect.n4) v(xrect.n5) v(xrect.n6) v(xrect.n7) v(out) i(vhold)
tran 5p $&tstop 0 10p

set wr_singlescale
set wr_vecnames
wrdata stress.txt v(xrect.xs1.a) v(xrect.xs1.b) v(xrect.xs2.a) v(xrect.xs2.b) v(xrect.xs3.a) v(xrect.xs3.b) v(xrect.xs4.a) v(xrect.xs4.b) v(xrect.xs5.a) v(xrect.xs5.b) v(xrect.xs6.a) v(xrect.xs6.b) v(xrect.xs7.a) v(xrect.xs7.b) v(xrect.xs8.a) v(xrect.xs8.b) v(xrect.n1) v(xrect.n2) v(xrect.n3) v(xrect.n4) v(xrect.n5) v(xrect.n6) v(xrect.n7) v(out)

meas tran iavg avg i(vhold) from=$&tfrom to=$&tstop
let iout_ua = iavg*1e6
echo "* rectifier current into 1.6 V: $&iout_ua uA"
.endc
.end
