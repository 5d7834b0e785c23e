HOORF PMU load after a slow sag of VSTORE and a fast return below the upper threshold

* ============================================================================
* sag.sp   Load held off after a sag into the reference's dropout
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
* Power-up to 1.2 V and ready by 3 ms. VSTORE then sags at 0.1 V/ms, the
* leakage's own rate, to 0.90 V, stays there 5 ms and comes back at
* 10 V/ms, about the -12 dBm charge rate, to about 30 mV under the upper
* threshold, where it is held. The upper threshold is 17/13 of vref within
* 3 mV at every corner (thresholds bench), so the return level is taken
* from vref before the sag, through a sample that opens at 2.9 ms.
.param vhold = 1.2  vsag = 0.90  below = 0.032
.param tsag = 3m  thold = 5m  tend = 12m
.param treturn = {tsag + (vhold - vsag)/100 + thold}
.csparam tsag = {tsag}
.csparam treturn = {treturn}
.csparam tend = {tend}

Vshape   shape   0  pwl(0 0 100u {vhold} {tsag} {vhold} {tsag + (vhold - vsag)/100} {vsag} {tend} {vsag})
Esample  sample_in 0  vref 0  1
Ssample  sample_in sample  open 0  bench_switch
Vopen    open    0  pwl(0 1 2.9m 1 2.9001m 0)
Csample  sample  0  1p
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
Bstore   vstore  0  V = time < {treturn} ? v(shape) :
+                      min(17/13*v(sample) - {below}, {vsag} + (time - {treturn})*1e4)

Rload    vload   0  1Meg
Cload    vload   0  10p
Xpmu     vstore  vload  vref  vbias  ready  0  pmu
Xlim     vstore  vstore vref  vbias  ready  lim_gate  lim_gate  0  limiter
Cw_vref  vref    0      15f                        $ wire load estimate
Cw_vbias vbias   0      15f                        $ wire load estimate

.control
save v(vstore) v(vload) v(ready) v(sample)
tran 10u $&tend

* The figure counts only if ready was up before the sag and the node came
* back to its level below the threshold.
let ready_at = tsag - 10e-6
let end_at = tend - 10e-6
meas tran ready_before find v(ready) at=$&ready_at
meas tran ready_sag find v(ready) at=$&treturn
meas tran vref_before find v(sample) at=$&end_at
meas tran node_end find v(vstore) at=$&end_at
meas tran load_peak max v(vload) from=$&tsag to=$&tend
let upper_estimate = 17/13*vref_before
echo "* vref $&vref_before V before the sag, node back at $&node_end V against 17/13 of vref at $&upper_estimate V"
echo "* ready $&ready_sag V at the end of the sag"
if (ready_before > 1.0) & (node_end > 1.1)
  let sag_load_peak_ua = load_peak
  echo "sag_load_peak_ua = $&sag_load_peak_ua"
end
.endc

.end
