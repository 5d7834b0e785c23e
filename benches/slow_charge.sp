HOORF PMU load turn-on in a weak field, 100 nA into the storage node

.include circuits/storage.spice
.include circuits/reference.spice
.include circuits/divider.spice
.include circuits/comparator.spice
.include circuits/load_switch.spice
.include circuits/pmu.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* A source holds VSTORE at 1.20 V, below every corner's upper threshold,
* until ready. The bench switch then opens and 100 nA charges the storage
* through the threshold with the sensor load on vload. The node gains
* about 75 mV/ms, so the run reaches 1.40 V, above every upper threshold.
.model precharge_switch sw vt=0.6 vh=0.1 ron=100 roff=1e13
Vpre     vpre    0  pwl(0 0 100u 1.2)
Vhold    hold    0  pwl(0 1 3m 1 3.001m 0)
Spre     vpre    vstore  hold  0  precharge_switch
Icharge  0       vstore  100n
Xstore   vstore  0  storage
Rload    vload   0  1Meg
Cload    vload   0  10p
Xpmu     vstore  vload  vref  vbias  ready  0  pmu

.control
save v(vstore) v(vload) v(ready)
tran 2u 6m

* Load current in uA is v(vload) in V across the 1 Mohm load
let ready_level = -1
let turn_on = -1
let full_on = -1
let on_level = -1
let peak = -1
meas tran ready_level find v(ready) at=2.9m
meas tran turn_on when v(vload)=0.12 rise=1 from=3m
meas tran full_on when v(vload)=1.0 rise=1 from=3m
meas tran peak max v(vstore) from=3m to=6m
if (ready_level > 1.0) & (turn_on > 0) & (full_on > 0)
  let settle = full_on + 20u
  meas tran on_level find v(vload) at=$&settle
  let load_on_ua = on_level
  let partial_us = (full_on - turn_on)*1e6
  let peak_v = peak
  echo "load_on_ua = $&load_on_ua"
  echo "partial_us = $&partial_us"
  echo "peak_v = $&peak_v"
end
.endc

.end
