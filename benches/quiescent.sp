HOORF PMU quiescent current at VSTORE, load off

.include circuits/reference.spice
.include circuits/divider.spice
.include circuits/comparator.spice
.include circuits/load_switch.spice
.include circuits/limiter.spice
.include circuits/pmu.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* First run ramps straight to {vdd}. The second goes to 1.5 V first, where
* the reference surely starts, and comes back to {vdd} for the settled vref.
* VSTORE is driven directly (see thresholds.sp).
.param vpeak = {vdd}
Vstore   vstore  0  pwl(0 0 100u {vpeak} 1m {vpeak} 1.2m {vdd})
* The limiter loads vref and vbias as in the harvester but runs from its
* own copy of the node source, which keeps its current out of i(Vstore).
Vlim     vlim    0  pwl(0 0 100u {vpeak} 1m {vpeak} 1.2m {vdd})
Rload    vload   0  1Meg
Cload    vload   0  10p
Xpmu     vstore  vload  vref  vbias  ready  0  pmu
Xlim     vlim    vlim   vref  vbias  ready  lim_gate  lim_gate  0  limiter
Cw_vref  vref    0      15f                        $ wire load estimate
Cw_vbias vbias   0      15f                        $ wire load estimate

.control
save v(vstore) v(vload) v(vref) v(ready) i(Vstore) i(Vlim)

* run under test
tran 10u 6m
let vref_end = -1
let ready_end = -1
let vload_max = 10
let isupply = 1
let ilimiter = 1
meas tran vref_end find v(vref) at=6m
meas tran ready_end find v(ready) at=6m
meas tran vstore_end find v(vstore) at=6m
meas tran vload_max max v(vload) from=4m to=6m
meas tran isupply avg i(Vstore) from=4m to=6m
meas tran ilimiter avg i(Vlim) from=4m to=6m
set vref_end = $&vref_end
set ready_end = $&ready_end
set vstore_end = $&vstore_end
set vload_max = $&vload_max
set isupply = $&isupply
set ilimiter = $&ilimiter

* settled reference
alterparam vpeak = 1.5
reset
tran 10u 6m
let vref_settled = -1
meas tran vref_settled find v(vref) at=6m

* Dead reference or latched load gives no figure
let vref_error = abs($vref_end - vref_settled)/vref_settled
if (vref_settled > 0) & (vref_error < 0.02) & ($ready_end > 0.75*$vstore_end) & ($vload_max < 0.05)
  let iq_na = -1e9*$isupply
  let limiter_iq_na = -1e9*$ilimiter
  echo "iq_na = $&iq_na"
  echo "limiter_iq_na = $&limiter_iq_na"
end
.endc

.end
