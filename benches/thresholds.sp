HOORF PMU thresholds, slow VSTORE ramp with the sensor load

.include circuits/reference.spice
.include circuits/divider.spice
.include circuits/comparator.spice
.include circuits/load_switch.spice
.include circuits/limiter.spice
.include circuits/pmu.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Power-up to 1.15 V, settle 5 ms for ready, then 50 mV/ms up to 1.40 V.
* The node then drops to 1.25 V in 150 us, above every lower threshold,
* and falls at 50 mV/ms again to 0.90 V. At ten times this rate both
* thresholds move out by 6 to 10 mV, which is the comparator's delay.
* VSTORE is driven directly. Through a source resistance the sensor's
* inrush at turn-on (about 20 uA into its 10 pF) would dip the node just
* where the upper threshold is read. The sensor is 1 Mohm with an estimated
* 10 pF across it.
.param rate    = 50
.param vstart  = 1.15  vtop = 1.40  vmid = 1.25  vbottom = 0.90
.param tsettle = 5m
.param trise   = {tsettle + (vtop - vstart)/rate}
.param tdrop   = {trise + 150u}
.param tfall   = {tdrop + (vmid - vbottom)/rate}
.param tend    = {tfall + 200u}
.csparam tsettle = {tsettle}
.csparam tend    = {tend}

Vstore   vstore  0  pwl(0 0 100u {vstart} {tsettle} {vstart} {trise} {vtop} {tdrop} {vmid} {tfall} {vbottom})
* The limiter loads vref and vbias as in the harvester but runs from its
* own copy of the node source, which keeps its current out of i(Vstore).
Vlim     vlim    0  pwl(0 0 100u {vstart} {tsettle} {vstart} {trise} {vtop} {tdrop} {vmid} {tfall} {vbottom})
Rload    vload   0  1Meg
Cload    vload   0  10p
Xpmu     vstore  vload  vref  vbias  ready  0  pmu
Xlim     vlim    vlim   vref  vbias  ready  lim_gate  lim_gate  0  limiter
Cw_vref  vref    0      15f                        $ wire load estimate
Cw_vbias vbias   0      15f                        $ wire load estimate

.control
save v(vstore) v(vload) v(ready) v(xpmu.gate)
tran 10u $&tend

* Thresholds are read where the switch gate crosses half of VSTORE, which
* keeps the sensor's own 10 us time constant out of them.
let ready_level = -1
let load_on = -1
let load_off = -1
let load_full = -1
let gate_level = v(xpmu.gate) - 0.5*v(vstore)
let ready_at = tsettle - 100e-6
meas tran ready_level find v(ready) at=$&ready_at
meas tran load_on find v(vstore) when gate_level=0 fall=1
meas tran load_off find v(vstore) when gate_level=0 rise=1 td=$&tsettle
meas tran load_full max v(vload)

* Print only after a clean power-up with a full on and off transition
if (ready_level > 1.0) & (load_on > 0) & (load_off > 0) & (load_full > 1.1)
  let upper_v = load_on
  let lower_v = load_off
  let hysteresis_mv = (upper_v - lower_v)*1000
  echo "upper_v = $&upper_v"
  echo "lower_v = $&lower_v"
  echo "hysteresis_mv = $&hysteresis_mv"
end
.endc

.end
