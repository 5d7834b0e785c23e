HOORF rectifier current at -12 dBm into a held 1.25 V

* ============================================================================
* rectifier_drive.sp   Rectifier current behind the L-match
* ============================================================================

.include circuits/rectifier.spice
.include benches/antenna.inc

.param vrect = 1.25

* ----------------------------------------------------------------------------
* Stimulus and load
* ----------------------------------------------------------------------------
Xant     antp   antn   rfp    rfn    env    antenna  pdbm=-12
Xrect    antp   antn   rfp    rfn    out    0        rectifier

Venv     env    0      pwl(0 0 1n 0 5n 1)
Vhold    hold   0      {vrect}
Rhold    out    hold   10

* ----------------------------------------------------------------------------
* Start near steady state
* ----------------------------------------------------------------------------
.include benches/rectifier.ic

* ----------------------------------------------------------------------------
* Run and average
* ----------------------------------------------------------------------------
.control
let period = 1/915e6
let tstop  = 1100*period
let tfrom  = 400*period
let tmid   = 750*period

save i(vhold)
* A 20 ps step gives 0.5% less current than 10 ps at tt in half the time.
tran 10p $&tstop 0 20p

* Half-window averages show settling. Settled runs of this deck differ by
* at most 0.03% between the halves, and of the sensitivity search by at
* most 0.14%, so a difference over 1% withholds the figure.
let iearly = 0
let ilate  = 0
meas tran iearly avg i(vhold) from=$&tfrom to=$&tmid
meas tran ilate  avg i(vhold) from=$&tmid  to=$&tstop
meas tran iavg   avg i(vhold) from=$&tfrom to=$&tstop
let iout_ua = iavg*1e6
let drift = 1
if iearly gt 0
  if ilate gt 0
    let drift = abs(ln(ilate/iearly))
  end
end
echo "* halves $&iearly A and $&ilate A"
if drift lt 0.01
  echo "iout_ua = $&iout_ua"
else
  echo "* the current has not settled, so no figure"
end
.endc

.end
