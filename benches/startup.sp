HOORF PMU start-up after a 100 us ramp of VSTORE to 1.2 V

.include circuits/reference.spice
.include circuits/divider.spice
.include circuits/comparator.spice
.include circuits/load_switch.spice
.include circuits/limiter.spice
.include circuits/pmu.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The run under test ramps to 1.2 V in 100 us and holds for 8 ms with the
* sensor load on vload. The second run goes to 1.5 V first and back to
* 1.2 V for the settled vref. VSTORE is driven directly (see thresholds.sp).
* The crossings set ramp to 10 ms.
.param vpeak = 1.2
.param ramp  = 100u
.csparam ramp = {ramp}
Vstore   vstore  0  pwl(0 0 {ramp} {vpeak} {ramp+0.9m} {vpeak} {ramp+1.1m} 1.2)
* The limiter loads vref and vbias as in the harvester but runs from its
* own copy of the node source, which keeps its current out of i(Vstore).
Vlim     vlim    0  pwl(0 0 {ramp} {vpeak} {ramp+0.9m} {vpeak} {ramp+1.1m} 1.2)
Rload    vload   0  1Meg
Cload    vload   0  10p
Xpmu     vstore  vload  vref  vbias  ready  0  pmu
Xlim     vlim    vlim   vref  vbias  ready  lim_gate  lim_gate  0  limiter
Cw_vref  vref    0      15f                        $ wire load estimate
Cw_vbias vbias   0      15f                        $ wire load estimate

.control
save v(vstore) v(vload) v(vref) v(ready)

let t_settle = ramp + 1m
let t_end    = ramp + 8m

* run under test
tran 10u $&t_end
let vref_1ms = -1
let vref_end = -1
let ready_end = -1
let vload_peak = 10
meas tran vref_1ms find v(vref) at=$&t_settle
meas tran vref_end find v(vref) at=$&t_end
meas tran ready_end find v(ready) at=$&t_end
meas tran vload_peak max v(vload) from=0 to=$&t_end
set vref_1ms = $&vref_1ms
set vref_end = $&vref_end
set ready_end = $&ready_end
set vload_peak = $&vload_peak

* settled reference
alterparam vpeak = 1.5
reset
tran 10u $&t_end
let vref_settled = -1
meas tran vref_settled find v(vref) at=$&t_end

* 1 V across the 1 Mohm load is 1 uA
let vref_error = abs($vref_end - vref_settled)/vref_settled
if (vref_settled > 0) & (vref_error < 0.02) & ($ready_end > 1.0)
  let settle_error_pct = 100*abs($vref_1ms - $vref_end)/$vref_end
  let load_peak_ua = $vload_peak
  echo "settle_error_pct = $&settle_error_pct"
  echo "load_peak_ua = $&load_peak_ua"
end
.endc

.end
