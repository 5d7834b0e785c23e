HOORF PMU thresholds over many load cycles of VSTORE

* ============================================================================
* load_cycles.sp   Threshold walk over repeated load cycles
* ============================================================================

.include circuits/reference.spice
.include circuits/divider.spice
.include circuits/comparator.spice
.include circuits/load_switch.spice
.include circuits/limiter.spice
.include circuits/pmu.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Power-up to 1.15 V and 5 ms for ready, as in thresholds.sp, then down to
* 1.00 V and the repeated cycle: hold, up to 1.40 V, hold and back. The
* edges run at 1.6 V/ms, about 16 mV at the node per comparator delay at
* ss_cold, and each end is held for 25 us so that the comparator sees the
* full 30 mV beyond the highest upper threshold before the node turns. The
* first cycle starts with the same hold at 1.00 V as every other, because
* vref at ss_cold is still about 1.6 mV lower on the rise after the node
* has been held there, where the reference leaves regulation.
.param vstart  = 1.15  vtop = 1.40  vbottom = 1.00
.param tsettle = 5m
.param tedge   = 0.25m
.param thold   = 25u
.param cycles  = 50
.param tfirst  = {tsettle + (vstart - vbottom)*tedge/(vtop - vbottom)}
.param period  = {2*tedge + 2*thold}
.param tend    = {tfirst + cycles*period + thold}
.csparam tsettle = {tsettle}
.csparam tfirst  = {tfirst}
.csparam tedge   = {tedge}
.csparam thold   = {thold}
.csparam period  = {period}
.csparam cycles  = {cycles}
.csparam tend    = {tend}

* The waveform from tfirst on repeats until the end of the run.
Vstore   vstore  0  pwl(0 0 100u {vstart} {tsettle} {vstart} {tfirst} {vbottom}
+                       {tfirst+thold} {vbottom} {tfirst+thold+tedge} {vtop}
+                       {tfirst+2*thold+tedge} {vtop} {tfirst+period} {vbottom}) r={tfirst}
* The limiter loads vref and vbias as in the harvester but runs from its
* own copy of the node source, which keeps its current out of i(Vstore).
Vlim     vlim    0  pwl(0 0 100u {vstart} {tsettle} {vstart} {tfirst} {vbottom}
+                       {tfirst+thold} {vbottom} {tfirst+thold+tedge} {vtop}
+                       {tfirst+2*thold+tedge} {vtop} {tfirst+period} {vbottom}) r={tfirst}
Rload    vload   0  1Meg
Cload    vload   0  10p
Xpmu     vstore  vload  vref  vbias  ready  0  pmu
Xlim     vlim    vlim   vref  vbias  ready  lim_gate  lim_gate  0  limiter
Cw_vref  vref    0      15f                        $ wire load estimate
Cw_vbias vbias   0      15f                        $ wire load estimate

.control
save v(vstore) v(vload) v(ready) v(xpmu.gate)
tran 2u $&tend

* Thresholds as in thresholds.sp, where the switch gate crosses half of
* VSTORE. The load must turn on during the rise or top hold of each cycle
* and off again before the next rise.
let gate_level = v(xpmu.gate) - 0.5*v(vstore)
let ready_level = -1
let ready_end = -1
let ready_at = tsettle - 100e-6
let ready_last = tend - 20e-6
meas tran ready_level find v(ready) at=$&ready_at
meas tran ready_end find v(ready) at=$&ready_last

let upper = vector(cycles)
let lower = vector(cycles)
let switched = 0
let k = 0
while k < cycles
  let t_start = tfirst + k*period
  let t_turn = t_start + 2*thold + tedge
  let t_stop = t_start + period + thold
  let t_on = -1
  let t_off = -1
  let v_on = -1
  let v_off = -1
  meas tran t_on when gate_level=0 fall=1 td=$&t_start
  if (t_on gt t_start) & (t_on lt t_turn)
    meas tran v_on find v(vstore) at=$&t_on
    meas tran t_off when gate_level=0 rise=1 td=$&t_on
    if (t_off gt t_turn) & (t_off lt t_stop)
      meas tran v_off find v(vstore) at=$&t_off
      let upper[k] = v_on
      let lower[k] = v_off
      let switched = switched + 1
    end
  end
  let k = k + 1
end

* Print only after a clean power-up with every cycle switched on and off
if (ready_level > 1.0) & (ready_end > 0.9) & (switched eq cycles)
  let last = cycles - 1
  let upper_first_v = upper[0]
  let upper_last_v = upper[last]
  let lower_first_v = lower[0]
  let lower_last_v = lower[last]
  let upper_walk = abs(upper_last_v - upper_first_v)
  let lower_walk = abs(lower_last_v - lower_first_v)
  let threshold_walk_mv = 1000*upper_walk
  if lower_walk gt upper_walk
    let threshold_walk_mv = 1000*lower_walk
  end
  echo "upper_first_v = $&upper_first_v"
  echo "upper_last_v = $&upper_last_v"
  echo "lower_first_v = $&lower_first_v"
  echo "lower_last_v = $&lower_last_v"
  echo "threshold_walk_mv = $&threshold_walk_mv"
end
.endc

.end
