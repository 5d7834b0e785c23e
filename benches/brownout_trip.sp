HOORF PMU brown-out trip, slow VSTORE fall after power-up

* ============================================================================
* brownout_trip.sp   Node voltage at which ready falls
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
* Power-up to 1.2 V, below every upper threshold, and ready by 3 ms. VSTORE
* then falls at rate (in V/s) to 0.4 V. A fall of 0.1 V/ms and one of
* 0.02 V/ms give the same trip within 2 mV at every corner, so the bench runs
* the faster. VSTORE is driven directly (see thresholds.sp).
.param vhold  = 1.2  vbottom = 0.4
.param rate   = 100
.param tfall  = 3m
.param tend   = {tfall + (vhold - vbottom)/rate}
.csparam rate  = {rate}
.csparam tfall = {tfall}
.csparam tend  = {tend}
.csparam vbottom = {vbottom}

Vstore   vstore  0  pwl(0 0 100u {vhold} {tfall} {vhold} {tend} {vbottom})
* The limiter loads vref and vbias as in the harvester but runs from its
* own copy of the node source, which keeps its current out of i(Vstore).
Vlim     vlim    0  pwl(0 0 100u {vhold} {tfall} {vhold} {tend} {vbottom})
Rload    vload   0  1Meg
Cload    vload   0  10p
Xpmu     vstore  vload  vref  vbias  ready  0  pmu
Xlim     vlim    vlim   vref  vbias  ready  lim_gate  lim_gate  0  limiter
Cw_vref  vref    0      15f                        $ wire load estimate
Cw_vbias vbias   0      15f                        $ wire load estimate

.control
save v(vstore) v(vload) v(vref) v(ready)
tran 10u $&tend

* Trip where ready crosses half of VSTORE on the way down
let ready_level = -1
let ready_end = 10
let trip_time = -1
let ready_margin = v(ready) - 0.5*v(vstore)
let ready_at = tfall - 10e-6
let end_at = tend - 10e-6
meas tran ready_level find v(ready) at=$&ready_at
meas tran ready_end find v(ready) at=$&end_at
meas tran trip_time when ready_margin=0 fall=1 td=$&tfall

* Print only when ready was up before the fall and fell during it
if (ready_level > 1.0) & (ready_end < 0.5*vbottom) & (trip_time > tfall)
  meas tran brownout_trip_v find v(vstore) at=$&trip_time
  meas tran vref_at_trip find v(vref) at=$&trip_time
  echo "brownout_trip_v = $&brownout_trip_v"
  echo "* vref $&vref_at_trip V at the trip"
else
  echo "* ready was not up before the fall or did not fall during it"
end
.endc

.end
