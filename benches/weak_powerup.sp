HOORF power-up in a weak field, node fed by a current from empty

* ============================================================================
* weak_powerup.sp   Node, ready and load from a small Norton feed
* ============================================================================

.include circuits/storage.spice
.include circuits/reference.spice
.include circuits/divider.spice
.include circuits/comparator.spice
.include circuits/load_switch.spice
.include circuits/limiter.spice
.include circuits/pmu.spice

.param ifeed = 2u

* ----------------------------------------------------------------------------
* Node: Norton feed, storage, PMU, limiter and sensor load
* ----------------------------------------------------------------------------
* A weak field gives the rectifier's current at a high output resistance
* (1 Gohm here), so the node climbs slowly through the reference's start,
* the limiter's start-up clamp and the ready edge.
In       0      vst    pwl(0 0 1u {ifeed})
Rn       vst    0      1g
Xstore   vst    0      storage
Xpmu     vst    vload  vref   vbias  ready  0  pmu
Xlim     vst    vst    vref   vbias  ready  gate   gate   0  limiter
Rload    vload  0      1meg
Cload    vload  0      10p       $ sensor capacitance

Cw_vst   vst    0      120f      $ wire load estimate
Cw_vref  vref   0      15f       $ wire load estimate
Cw_vbias vbias  0      15f       $ wire load estimate

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* At 1.2 uA and ss_cold ready rises near 3.2 ms, so the run lasts 4.5 ms.
.control
save v(vst) v(ready) v(vload)
tran 1u 4.5m
meas tran weak_peak_v max v(vst)
meas tran weak_ready_v find v(ready) at=4.5m
meas tran weak_end_v find v(vst) at=4.5m
meas tran load_end find v(vload) at=4.5m
meas tran load_peak max v(vload)
* 1 Mohm, so the load's volts are its microamps
let weak_load_ua = load_end
let weak_load_peak_ua = load_peak
echo "weak_peak_v = $&weak_peak_v"
echo "weak_ready_v = $&weak_ready_v"
echo "weak_end_v = $&weak_end_v"
echo "weak_load_ua = $&weak_load_ua"
echo "weak_load_peak_ua = $&weak_load_peak_ua"
.endc

.end
