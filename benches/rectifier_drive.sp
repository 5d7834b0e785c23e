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
tran 5p $&tstop 0 10p

* half-window averages show settling
meas tran iearly avg i(vhold) from=$&tfrom to=$&tmid
meas tran ilate  avg i(vhold) from=$&tmid  to=$&tstop
meas tran iavg   avg i(vhold) from=$&tfrom to=$&tstop
let iout_ua = iavg*1e6
echo "iout_ua = $&iout_ua"
.endc

.end
