HOORF model: upper threshold of one mismatch sample

* ============================================================================
* upper.sp   Upper threshold from a power-up and one slow ramp
* ============================================================================

.include circuits/reference.spice
.include circuits/divider.spice
.include circuits/comparator.spice
.include circuits/load_switch.spice
.include circuits/pmu.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The power-up, the settling for ready and the 50 mV/ms ramp are those of
* the thresholds bench, which continues down to the lower threshold.
.param rate    = 50
.param vstart  = 1.15  vtop = 1.45
.param tsettle = 5m
.param trise   = {tsettle + (vtop - vstart)/rate}

Vstore   vstore  0  pwl(0 0 100u {vstart} {tsettle} {vstart} {trise} {vtop})
Rload    vload   0  1Meg
Cload    vload   0  10p
Xpmu     vstore  vload  vref  vbias  ready  0  pmu

.control
save v(vstore) v(vload) v(ready) v(xpmu.gate)
tran 2u 11m

let ready_level = -1
let load_on = -1
let gate_level = v(xpmu.gate) - 0.5*v(vstore)
meas tran ready_level find v(ready) at=4.9m
meas tran load_on find v(vstore) when gate_level=0 fall=1
if (ready_level > 1.0) & (load_on > 0)
  echo "upper_v = $&load_on"
end
.endc

.end
