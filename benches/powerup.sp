HOORF power-up at -8 dBm from an empty node

* ============================================================================
* powerup.sp   VSTORE peak and ready during a strong-field start
* ============================================================================

.include circuits/rectifier.spice
.include circuits/storage.spice
.include circuits/reference.spice
.include circuits/divider.spice
.include circuits/comparator.spice
.include circuits/load_switch.spice
.include circuits/limiter.spice
.include circuits/pmu.spice
.include benches/antenna.inc

.param rfon    = 1
.param vrect   = 1.6
.param inorton = 0
.param rnorton = 100k

.if (rfon == 1)

* ----------------------------------------------------------------------------
* Rectifier at -8 dBm, output held
* ----------------------------------------------------------------------------
Xant     antp   antn   rfp    rfn    env    antenna  pdbm=-8
xrect    antp   antn   rfp    rfn    rout   0        rectifier

Venv     env    0      pwl(0 0 1n 0 5n 1)
Vrect    rhold  0      {vrect}
Rrect    rout   rhold  10

.include benches/rectifier.ic

.else

* ----------------------------------------------------------------------------
* Node: Norton feed, storage, PMU, limiter and sensor load
* ----------------------------------------------------------------------------
* The field arrives at t = 0 with a 1 us edge, node and reference empty.
In       0      vst    pwl(0 0 1u {inorton})
Rn       vst    0      {rnorton}
Xstore   vst    0      storage
Xpmu     vst    vload  vref   vbias  ready  0  pmu
Xlim     vst    vst    vref   vbias  ready  gate   gate   0  limiter
Rload    vload  0      1meg
Cload    vload  0      10p       $ sensor capacitance

Cw_vst   vst    0      120f      $ wire load estimate
Cw_vref  vref   0      15f       $ wire load estimate
Cw_vbias vbias  0      15f       $ wire load estimate

.endif

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
let period = 1/915e6
let tstop  = 500*period
let tfrom  = 300*period

* Norton equivalent from short RF runs at 0.8 V and 1.6 V. The rectifier
* starts from its held charge, and the averages over 300 to 500 periods
* are within 0.01% of those over 400 to 700.
alterparam vrect = 0.8
reset
save i(vrect)
tran 5p $&tstop 0 10p
meas tran ilo avg i(vrect) from=$&tfrom to=$&tstop
set i080 = $&ilo
alterparam vrect = 1.6
reset
save i(vrect)
tran 5p $&tstop 0 10p
meas tran ihi avg i(vrect) from=$&tfrom to=$&tstop
set i160 = $&ihi
let i080 = $i080
let i160 = $i160
let rn   = 0.8/(i080 - i160)
let in   = i160 + 1.6/rn
let isc_ua  = in*1e6
let rn_kohm = rn/1k
echo "isc_ua = $&isc_ua"
echo "rnorton_kohm = $&rn_kohm"
set in = $&in
set rn = $&rn

* Power-up, RF part off. The ready timer runs for up to 1.9 ms after the
* reference has started, so the run lasts 3.5 ms.
alterparam rfon = 0
alterparam inorton = $in
alterparam rnorton = $rn
reset
save v(vst) v(ready)
tran 0.2u 3.5m
meas tran peak_v max v(vst)
meas tran vst_end find v(vst) at=3.5m
meas tran ready_v find v(ready) at=3.5m
echo "peak_v = $&peak_v"
echo "vstore_end_v = $&vst_end"
echo "ready_v = $&ready_v"
.endc

.end
