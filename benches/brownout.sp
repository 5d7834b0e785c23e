HOORF PMU brown-out, VSTORE dips to 0.5 V and into the reference's dropout after power-up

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
* then falls to 0.5 V in 10 us, stays there 100 us and is back at 1.2 V in
* 40 us, and is held until ready has come back (5.35 ms at ss_cold). Two
* dips of the same shape then take VSTORE to 0.75 V and 0.80 V, between
* the brown-out trip and the level at which vref regulates. VSTORE is
* driven directly (see thresholds.sp).
.param vhold = 1.2  vdip = 0.5  vgap1 = 0.75  vgap2 = 0.80
.param tdip = 3m  tgap1 = 6m  tgap2 = 7m  tend = 8m
.csparam tdip = {tdip}
.csparam tgap1 = {tgap1}
Vstore   vstore  0  pwl(0 0 100u {vhold} {tdip} {vhold} {tdip+10u} {vdip}
+                       {tdip+110u} {vdip} {tdip+150u} {vhold}
+                       {tgap1} {vhold} {tgap1+10u} {vgap1} {tgap1+110u} {vgap1} {tgap1+150u} {vhold}
+                       {tgap2} {vhold} {tgap2+10u} {vgap2} {tgap2+110u} {vgap2} {tgap2+150u} {vhold}
+                       {tend} {vhold})
* The limiter loads vref and vbias as in the harvester but runs from its
* own copy of the node source, which keeps its current out of i(Vstore).
Vlim     vlim    0  pwl(0 0 100u {vhold} {tdip} {vhold} {tdip+10u} {vdip}
+                       {tdip+110u} {vdip} {tdip+150u} {vhold}
+                       {tgap1} {vhold} {tgap1+10u} {vgap1} {tgap1+110u} {vgap1} {tgap1+150u} {vhold}
+                       {tgap2} {vhold} {tgap2+10u} {vgap2} {tgap2+110u} {vgap2} {tgap2+150u} {vhold}
+                       {tend} {vhold})
Rload    vload   0  1Meg
Cload    vload   0  10p
Xpmu     vstore  vload  vref  vbias  ready  0  pmu
Xlim     vlim    vlim   vref  vbias  ready  lim_gate  lim_gate  0  limiter
Cw_vref  vref    0      15f                        $ wire load estimate
Cw_vbias vbias   0      15f                        $ wire load estimate

.control
save v(vstore) v(vload) v(vref) v(ready)
tran 10u 8m

* Load current in uA is v(vload) in V across the 1 Mohm load. ready has
* fallen where it crosses half of VSTORE.
let ready_before = -1
let ready_fall = -1
let ready_after = 10
let ready_end = -1
let vref_end = -1
let ready_margin = v(ready) - 0.5*v(vstore)
let dip_end = tdip + 150e-6
let vload_peak = 10
meas tran ready_before find v(ready) at=2.99m
meas tran ready_fall when ready_margin=0 fall=1 td=$&tdip
meas tran ready_fall_v find v(vstore) at=$&ready_fall
meas tran ready_after find v(ready) at=3.16m
let back_at = tgap1 - 50e-6
meas tran ready_end find v(ready) at=$&back_at
meas tran vref_end find v(vref) at=$&back_at
meas tran vload_peak max v(vload) from=3m to=$&back_at

* Print only when ready was up before the dip, fell before VSTORE was back
* at 1.2 V, and has come back after it. At ss_cold the supply-level trip
* acts within 15 us of the fall, but ready and the timer reset, which run
* in weak inversion at 0.5 V, switch only as VSTORE rises again (near
* 0.62 V).
if (ready_before > 1.0) & (ready_fall > tdip) & (ready_fall < dip_end) & (ready_end > 1.0)
  let brownout_load_peak_ua = vload_peak
  let brownout_vref_v = vref_end
  let brownout_ready_dip_v = ready_after
  echo "brownout_load_peak_ua = $&brownout_load_peak_ua"
  echo "brownout_vref_v = $&brownout_vref_v"
  echo "brownout_ready_dip_v = $&brownout_ready_dip_v"
  echo "* ready fell at $&ready_fall s with VSTORE at $&ready_fall_v V"
end

* The dips into the dropout give their figure whether ready fell or not,
* since the load must stay off either way. The first dip starts from a
* ready PMU, so that the run tests what it should.
let gap_ready = -1
meas tran gap_ready find v(ready) at=$&back_at
meas tran gap_load_peak max v(vload) from=$&back_at to=8m
if gap_ready > 1.0
  let gap_dip_load_peak_ua = gap_load_peak
  echo "gap_dip_load_peak_ua = $&gap_dip_load_peak_ua"
else
  echo "* ready was low before the dips into the dropout, so no figure"
end
.endc

.end
