HOORF model: comparator offset and delay against the reference

* ============================================================================
* comparator.sp   Comparator trip point and decision delay
* ============================================================================

.include circuits/reference.spice
.include circuits/divider.spice
.include circuits/comparator.spice
.include circuits/load_switch.spice
.include circuits/pmu.spice

* ----------------------------------------------------------------------------
* Reference, comparator and its load
* ----------------------------------------------------------------------------
* The comparator's own input (inp) is driven from vref through a 100 kohm
* source, as the divider tap would be. After ready the difference ramps
* from -30 mV to +30 mV, returns, and then steps to the overdrive.
.param overdrive = 10m
.param tsettle   = 5m

Vstore   vstore  0      pwl(0 0 100u {vdd})
Xref     vstore  vref   vbias  ready  0      reference
Xcmp     vstore  inp    vref   vbias  ready  decision  0  comparator
Xdrv     vstore  decision  ctrl  gate  0     load_driver

Vdiff    drive   vref   pwl(0 -30m {tsettle} -30m {tsettle+3m} 30m {tsettle+3.01m} -30m
+                          {tsettle+4m} -30m {tsettle+4m+100n} {overdrive})
Rdrive   drive   inp    100k
Cinp     inp     0      20f      $ tap wire load estimate

.control
save v(decision) v(vref) v(ready) v(vstore) v(inp) v(vbias) v(xref.pbias)
tran 2u 10.5m

let tsettle = 5m
let half = 0.5*v(vstore)
let above = v(decision) - half
let ready_level = -1
meas tran ready_level find v(ready) at=4.9m
meas tran vref_at find v(vref) at=4.9m
meas tran vbias_at find v(vbias) at=4.9m
meas tran pbias_at find v(xref.pbias) at=4.9m
meas tran t_trip when above=0 cross=1 td=5m
meas tran t_decide when above=0 cross=1 td=9m
let offset_mv = (-30m + (t_trip - tsettle)*(60m/3m))*1000
let delay_us  = (t_decide - 9.00005m)*1e6
if ready_level > 1.0
  echo "vref_v = $&vref_at"
  echo "vbias_v = $&vbias_at"
  echo "pbias_v = $&pbias_at"
  echo "offset_mv = $&offset_mv"
  echo "delay_us = $&delay_us"
end
.endc

.end
