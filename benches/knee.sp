HOORF limiter knee against a slow node ramp, reference and limiter only

* ============================================================================
* knee.sp   Limiter knee over a slow node ramp
* ============================================================================

.include circuits/reference.spice
.include circuits/limiter.spice

* ----------------------------------------------------------------------------
* Node ramp
* ----------------------------------------------------------------------------
* Up to 1.30 V in 100 us, settled until 1.5 ms, then 0.1 V/ms to 1.65 V.
Vsup     vsup   0      pwl(0 0 100u 1.30 1.5m 1.30 5m 1.65)
Vlim     vlim   0      pwl(0 0 100u 1.30 1.5m 1.30 5m 1.65)
Xref     vsup   vref   vbias  ready  settled  0  reference
Xlim     vlim   vlim   vref   vbias  ready  gate   gate   0  limiter

Cw_vref  vref   0      15f       $ wire load estimate
Cw_vbias vbias  0      15f       $ wire load estimate

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
save i(vlim) v(vlim) v(vref)
tran 5u 5m
let isink = -i(vlim)
meas tran knee_v find v(vlim) when isink=1u rise=1 td=1.5m
meas tran vref_v find v(vref) at=1.5m
meas tran vref_knee_v find v(vref) when isink=1u rise=1 td=1.5m
meas tran sink_low avg isink from=2.45m to=2.55m
let sink_140_na = sink_low*1e9
let knee_ratio = knee_v/vref_knee_v
echo "sink_140_na = $&sink_140_na"
echo "knee_ratio = $&knee_ratio"
.endc

.end
