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
* from -80 mV to +80 mV, which finds the trip point. A second run steps
* from -80 mV to 7 mV beyond that point, which gives the delay. 7 mV is
* what the tap sees once the node is 10 mV past its threshold.
.param span      = 80m
.param tsettle   = 5m
.param tramp     = 4m
.param level     = 80m

Vstore   vstore  0      pwl(0 0 100u {vdd})
Xref     vstore  vref   vbias  ready  settled  0  reference
Xcmp     vstore  inp    vref   vbias  ready  decision  0  comparator
Xdrv     vstore  decision  0     gate  0     load_driver

Vdiff    drive   vref   pwl(0 {-span} {tsettle} {-span} {tsettle+tramp} {level})
Rdrive   drive   inp    100k
Cinp     inp     0      20f      $ tap wire load estimate

.control
let overdrive = 7m
let span      = 80m
let tsettle   = 5m
let tramp     = 4m

save v(decision) v(vref) v(ready) v(vstore) v(inp) v(vbias) v(xref.pbias)
tran 2u 9m

let half = 0.5*v(vstore)
let above = v(decision) - half
let ready_level = -1
meas tran ready_level find v(ready) at=4.9m
meas tran vref_at find v(vref) at=4.9m
meas tran vbias_at find v(vbias) at=4.9m
meas tran pbias_at find v(xref.pbias) at=4.9m
meas tran t_trip when above=0 cross=1 td=5m
let offset = -span + (t_trip - tsettle)*(2*span/tramp)
let offset_mv = offset*1000
set ready_level = "$&ready_level"
set vref_v = "$&vref_at"
set vbias_v = "$&vbias_at"
set pbias_v = "$&pbias_at"
set offset_mv = "$&offset_mv"

* Step from -80 mV to the overdrive beyond the trip point
let level = offset + overdrive
alterparam level = $&level
alterparam tramp = 100n
reset
tran 2u 5.5m
let half = 0.5*v(vstore)
let above = v(decision) - half
meas tran t_decide when above=0 cross=1 td=5m
let delay_us = (t_decide - 5.00005m)*1e6

if $ready_level > 1.0
  echo "vref_v = $vref_v"
  echo "vbias_v = $vbias_v"
  echo "pbias_v = $pbias_v"
  echo "offset_mv = $offset_mv"
  echo "delay_us = $&delay_us"
end
.endc

.end
