HOORF limiter sink against rectifier current at a held 1.6 V, -8 dBm

* ============================================================================
* limiter.sp   Limiter sink over rectifier current at 1.6 V
* ============================================================================

.include circuits/rectifier.spice
.include circuits/reference.spice
.include circuits/limiter.spice
.include benches/antenna.inc

.param rfon  = 1
.param vhold = 1.6

* ----------------------------------------------------------------------------
* Rectifier at -8 dBm, output held
* ----------------------------------------------------------------------------
Xant     antp   antn   rfp    rfn    env    antenna  pdbm=-8
Xrect    antp   antn   rfp    rfn    rout   0        rectifier

Venv     env    0      pwl(0 0 1n 0 5n {rfon})
Vrect    rhold  0      {vhold}
Rrect    rout   rhold  10

* Stage outputs at equal steps of the held output, coupled nodes midway
.ic
+ v(xrect.a1)={1*vhold/16}  v(xrect.b1)={1*vhold/16}  v(xrect.n1)={2*vhold/16}
+ v(xrect.a2)={3*vhold/16}  v(xrect.b2)={3*vhold/16}  v(xrect.n2)={4*vhold/16}
+ v(xrect.a3)={5*vhold/16}  v(xrect.b3)={5*vhold/16}  v(xrect.n3)={6*vhold/16}
+ v(xrect.a4)={7*vhold/16}  v(xrect.b4)={7*vhold/16}  v(xrect.n4)={8*vhold/16}
+ v(xrect.a5)={9*vhold/16}  v(xrect.b5)={9*vhold/16}  v(xrect.n5)={10*vhold/16}
+ v(xrect.a6)={11*vhold/16} v(xrect.b6)={11*vhold/16} v(xrect.n6)={12*vhold/16}
+ v(xrect.a7)={13*vhold/16} v(xrect.b7)={13*vhold/16} v(xrect.n7)={14*vhold/16}
+ v(xrect.a8)={15*vhold/16} v(xrect.b8)={15*vhold/16}

* ----------------------------------------------------------------------------
* Limiter and reference, node ramped from 0 V and held
* ----------------------------------------------------------------------------
Vlim     vlim   0      pwl(0 0 100u {vhold})
Vsup     vsup   0      pwl(0 0 100u {vhold})
Xref     vsup   vref   vbias  ready  0  reference
Xlim     vlim   vref   vbias  0      limiter

Cw_vref  vref   0      15f       $ wire load estimate
Cw_vbias vbias  0      15f       $ wire load estimate

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
let period = 1/915e6
let tstop  = 1400*period
let tfrom  = 760*period

* Rectifier current, short RF run
save i(vrect)
tran 5p $&tstop 0 10p
meas tran irect avg i(vrect) from=$&tfrom to=$&tstop
let irect_ua = irect*1e6
set irect_ua = $&irect_ua

* Limiter current after the reference has settled, RF off
alterparam rfon = 0
reset
save i(vlim) v(vref)
tran 0.2u 1.5m
meas tran ilim avg i(vlim) from=1.4m to=1.5m
meas tran vref_a find v(vref) at=1.3m
meas tran vref_b find v(vref) at=1.5m
let ilim_ua  = -ilim*1e6
let drift_pct = 100*abs(vref_b - vref_a)/vref_b

echo "irect_ua = $irect_ua"
echo "ilim_ua = $&ilim_ua"
echo "vref_v = $&vref_b"
if drift_pct < 1
  let sink_ratio = ilim_ua/$irect_ua
  echo "sink_ratio = $&sink_ratio"
end
.endc

.end
