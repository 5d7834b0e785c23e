HOORF model: rectifier current and input admittance behind the L-match

* ============================================================================
* rectifier.sp   Rectifier operating points for the model
* ============================================================================

.include circuits/rectifier.spice
.include benches/antenna.inc

.param pin_dbm = -21
.param vrect   = 1.2
.param vsecond = 1.0
.param tstep   = 1

* ----------------------------------------------------------------------------
* Stimulus and load
* ----------------------------------------------------------------------------
Xant     antp   antn   rfp    rfn    env    antenna  pdbm={pin_dbm}
Xrect    antp   antn   rfp    rfn    out    0        rectifier

Venv     env    0      pwl(0 0 1n 0 5n 1)
Vhold    hold   0      pwl(0 {vrect} {tstep} {vrect} {tstep+2n} {vsecond})
Rhold    out    hold   10

.include benches/rectifier.ic

* ----------------------------------------------------------------------------
* Segments
* ----------------------------------------------------------------------------
* Each segment settles for nsettle RF periods and then averages over
* naverage. The output steps from vrect to vsecond between segments. After
* such a step the stage capacitors discharge into the output for hundreds
* of periods, so the model bench runs one segment a held voltage.
.control
let segments = 2
let nsettle  = 100
let naverage = 200

let period = 1/915e6
let omega  = 2*pi/period
let length = (nsettle + naverage)*period
let tstop  = segments*length

save i(vhold) v(rfp) v(rfn) v(antp) v(xant.srcp) i(l.xant.lext)
tran 5p $&tstop 0 10p

* Core current at rfp: the source current through the series capacitor
* less the inductor branch
let vdiff = v(rfp) - v(rfn)
let icore = (v(xant.srcp) - v(antp))/50 - i(l.xant.lext)
let vcos  = vdiff*cos(omega*time)
let vsin  = vdiff*sin(omega*time)
let icos  = icore*cos(omega*time)
let isin  = icore*sin(omega*time)

let segment = 0
while segment < segments
  let tfrom = segment*length + nsettle*period
  let tto   = tfrom + naverage*period
  meas tran iout avg i(vhold) from=$&tfrom to=$&tto
  meas tran pvc  avg vcos     from=$&tfrom to=$&tto
  meas tran pvs  avg vsin     from=$&tfrom to=$&tto
  meas tran pic  avg icos     from=$&tfrom to=$&tto
  meas tran pis  avg isin     from=$&tfrom to=$&tto
  echo "point $&segment $&iout $&pvc $&pvs $&pic $&pis"
  let segment = segment + 1
end
.endc

.end
