HOORF rectifier current at -12 dBm into a held 1.25 V

* ============================================================================
* rectifier_drive.sp   Rectifier current behind the L-match
* ============================================================================

.include circuits/rectifier.spice
.include benches/antenna.inc

* ----------------------------------------------------------------------------
* Stimulus and load
* ----------------------------------------------------------------------------
Xant     antp   antn   rfp    rfn    env    antenna  pdbm=-12
Xdut     antp   antn   rfp    rfn    out    0        rectifier

Venv     env    0      pwl(0 0 1n 0 5n 1)
Vhold    hold   0      1.25
Rhold    out    hold   10

* ----------------------------------------------------------------------------
* Start near steady state
* ----------------------------------------------------------------------------
* Stage outputs at equal steps of the held output, coupled nodes midway.
.ic
+ v(xdut.a1)=0.0781 v(xdut.b1)=0.0781 v(xdut.n1)=0.1562
+ v(xdut.a2)=0.2344 v(xdut.b2)=0.2344 v(xdut.n2)=0.3125
+ v(xdut.a3)=0.3906 v(xdut.b3)=0.3906 v(xdut.n3)=0.4688
+ v(xdut.a4)=0.5469 v(xdut.b4)=0.5469 v(xdut.n4)=0.6250
+ v(xdut.a5)=0.7031 v(xdut.b5)=0.7031 v(xdut.n5)=0.7812
+ v(xdut.a6)=0.8594 v(xdut.b6)=0.8594 v(xdut.n6)=0.9375
+ v(xdut.a7)=1.0156 v(xdut.b7)=1.0156 v(xdut.n7)=1.0938
+ v(xdut.a8)=1.1719 v(xdut.b8)=1.1719

* ----------------------------------------------------------------------------
* Run and average
* ----------------------------------------------------------------------------
.control
let period = 1/915e6
let tstop  = 1100*period
let tfrom  = 400*period
let tmid   = 750*period

save i(vhold)
tran 5p $&tstop 0 10p

* half-window averages show settling
meas tran iearly avg i(vhold) from=$&tfrom to=$&tmid
meas tran ilate  avg i(vhold) from=$&tmid  to=$&tstop
meas tran iavg   avg i(vhold) from=$&tfrom to=$&tstop
let iout_ua = iavg*1e6
echo "iout_ua = $&iout_ua"
.endc

.end
