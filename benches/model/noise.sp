HOORF model: reference and comparator noise, an estimate from .noise

* ============================================================================
* noise.sp   Reference output and comparator input noise
* ============================================================================

.include circuits/reference.spice
.include circuits/divider.spice
.include circuits/comparator.spice
.include circuits/load_switch.spice
.include circuits/pmu.spice

* ----------------------------------------------------------------------------
* Operating point at the comparator's trip
* ----------------------------------------------------------------------------
* The self-biased reference has a second, zero-current solution, so the
* operating point starts from the node voltages of the comparator run, and
* the model compares vref with that run before it uses the noise.
.param vbal    = 0
.param vref0   = 0.95
.param vbias0  = 0.5
.param pbias0  = 0.7

Vstore   vstore  0      dc {vdd}  ac 1
Xref     vstore  vref   vbias  ready  settled  0  reference
Xcmp     vstore  inp    vref   vbias  ready  decision  0  comparator
Xdrv     vstore  decision  0     gate  0     load_driver

Vdiff    drive   vref   dc {vbal}  ac 0
Rdrive   drive   inp    100k
Cinp     inp     0      20f

.nodeset v(vref)={vref0} v(vbias)={vbias0} v(xref.pbias)={pbias0}

.control
op
let op_vref = v(vref)
echo "op_vref = $&op_vref"

noise v(vref) vstore dec 10 1 1meg
let vref_noise = onoise_total
echo "vref_noise = $&vref_noise"

alter vstore ac = 0
alter vdiff ac = 1
noise v(xcmp.o1) vdiff dec 10 1 1meg
let out_total = onoise_total
echo "cmp_out_noise = $&out_total"

* First-stage gain at 1 Hz, from the output and input-referred spectra
setplot noise3
let cmp_gain = onoise_spectrum[0]/inoise_spectrum[0]
echo "cmp_gain = $&cmp_gain"
.endc

.end
