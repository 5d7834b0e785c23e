HOORF limiter sink against rectifier current at a held 1.6 V, -8 dBm

* ============================================================================
* limiter.sp   Limiter sink over rectifier current at 1.6 V
* ============================================================================

.include circuits/rectifier.spice
.include circuits/reference.spice
.include circuits/limiter.spice
.include benches/antenna.inc

.param rfon  = 1
.param vrect = 1.6

.if (rfon == 1)

* ----------------------------------------------------------------------------
* Rectifier at -8 dBm, output held
* ----------------------------------------------------------------------------
Xant     antp   antn   rfp    rfn    env    antenna  pdbm=-8
xrect    antp   antn   rfp    rfn    rout   0        rectifier

Venv     env    0      pwl(0 0 1n 0 5n 1)
Vrect    rhold  0      {vrect}
Rrect    rout   rhold  10

.include benches/rectifier.ic

.else

* ----------------------------------------------------------------------------
* Limiter and reference, node ramped from 0 V and held
* ----------------------------------------------------------------------------
Vlim     vlim   0      pwl(0 0 100u {vrect})
Vsup     vsup   0      pwl(0 0 100u {vrect})
Xref     vsup   vref   vbias  ready  settled  0  reference
Xlim     vlim   vlim   vref   vbias  ready  gate   gate   0  limiter

Cw_vref  vref   0      15f       $ wire load estimate
Cw_vbias vbias  0      15f       $ wire load estimate

.endif

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
let period = 1/915e6
let tstop  = 700*period
let tfrom  = 400*period

* Rectifier current, short RF run. It settles from its held charge within
* 400 periods, and the average over 400 to 700 periods is within 0.01% of
* that over 760 to 1400.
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
