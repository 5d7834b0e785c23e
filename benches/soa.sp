HOORF device stress at -8 dBm with the node at the clamp limit
* ============================================================================
* soa.sp   Rectifier device stress over the RF cycle
* ============================================================================
.include circuits/rectifier.spice
.include benches/antenna.inc

* ----------------------------------------------------------------------------
* Stimulus and load
* ----------------------------------------------------------------------------
* The limiter keeps VSTORE below 1.6 V, so holding the output at 1.6 V gives
* the largest stress the clamped node allows.
Xant     antp   antn   rfp    rfn    env    antenna  pdbm=-8
Xdut     antp   antn   rfp    rfn    out    0        rectifier

Venv     env    0      pwl(0 0 1n 0 5n 1)
Vhold    hold   0      1.6
Rhold    out    hold   10

* ----------------------------------------------------------------------------
* Start near steady state
* ----------------------------------------------------------------------------
.ic
+ v(xdut.a1)=0.1 v(xdut.b1)=0.1 v(xdut.n1)=0.2
+ v(xdut.a2)=0.3 v(xdut.b2)=0.3 v(xdut.n2)=0.4
+ v(xdut.a3)=0.5 v(xdut.b3)=0.5 v(xdut.n3)=0.6
+ v(xdut.a4)=0.7 v(xdut.b4)=0.7 v(xdut.n4)=0.8
+ v(xdut.a5)=0.9 v(xdut.b5)=0.9 v(xdut.n5)=1.0
+ v(xdut.a6)=1.1 v(xdut.b6)=1.1 v(xdut.n6)=1.2
+ v(xdut.a7)=1.3 v(xdut.b7)=1.3 v(xdut.n7)=1.4
+ v(xdut.a8)=1.5 v(xdut.b8)=1.5

.control
let period = 1/915e6
let tstop  = 1400*period
* the post step in signoff/hoorf.toml starts at the same 1.09e-6 s
let tfrom  = 1000*period

save v(xdut.a1) v(xdut.b1) v(xdut.a2) v(xdut.b2) v(xdut.a3) v(xdut.b3) v(xdut.a4) v(xdut.b4)
save v(xdut.a5) v(xdut.b5) v(xdut.a6) v(xdut.b6) v(xdut.a7) v(xdut.b7) v(xdut.a8) v(xdut.b8)
save v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7) v(out) i(vhold)
tran 5p $&tstop 0 10p

set wr_singlescale
set wr_vecnames
wrdata stress.txt v(xdut.a1) v(xdut.b1) v(xdut.a2) v(xdut.b2) v(xdut.a3) v(xdut.b3) v(xdut.a4) v(xdut.b4) v(xdut.a5) v(xdut.b5) v(xdut.a6) v(xdut.b6) v(xdut.a7) v(xdut.b7) v(xdut.a8) v(xdut.b8) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7) v(out)

* Every sg13_hv device sits between VSTORE and gnd, so the node bounds its stress.
meas tran hv_stress_v max v(out) from=$&tfrom to=$&tstop
meas tran iavg avg i(vhold) from=$&tfrom to=$&tstop
let iout_ua = iavg*1e6
echo "* rectifier current into 1.6 V: $&iout_ua uA"
.endc
.end
