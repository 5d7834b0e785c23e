HOORF rectifier sensitivity for 1.2 uA into a held 1.2 V

* ============================================================================
* sensitivity.sp   Available power search for 1.2 uA at 1.2 V
* ============================================================================

.include circuits/rectifier.spice
.include benches/antenna.inc

.param vrect = 1.2

.param pin_dbm = -19

* ----------------------------------------------------------------------------
* Stimulus and load
* ----------------------------------------------------------------------------
Xant     antp   antn   rfp    rfn    env    antenna  pdbm={pin_dbm}
Xrect    antp   antn   rfp    rfn    out    0        rectifier

Venv     env    0      pwl(0 0 1n 0 5n 1)
Vhold    hold   0      {vrect}
Rhold    out    hold   10

* ----------------------------------------------------------------------------
* Start near steady state
* ----------------------------------------------------------------------------
.include benches/rectifier.ic

* ----------------------------------------------------------------------------
* Secant search
* ----------------------------------------------------------------------------
* Each run is 1100 RF periods long and averages the last 700. The search
* steps on the log of the current, which is close to linear in dBm. The
* first step takes slope as its guess of d ln(I)/d(dBm), later steps the
* secant of the last two runs. It stops after six runs or within 1% of
* 1.2 uA.
*
* A run whose two halves of the average differ by more than 1% has not
* settled, and the search stops with no figure. Settled runs of this deck
* differ by at most 0.14% between the halves at tt, ss_cold and ff_hot.
.control
set itarget = 1.2e-6
set tstop   = 1.20219e-6
set tmid    = 0.819672e-6
set tfrom   = 0.437158e-6
set settled = 0.01
save i(vhold)

set pa = -19.2
set slope = 0.6
set pnext = $pa
set runs = 0
set done = 0

repeat 6
  alterparam pin_dbm = $pnext
  reset
  * A 20 ps step moves the figure by 0.034 dB against 10 ps at tt
  tran 10p $tstop 0 20p
  let iout = 0
  let iearly = 0
  let ilate = 0
  meas tran iout avg i(vhold) from=$tfrom to=$tstop
  meas tran iearly avg i(vhold) from=$tfrom to=$tmid
  meas tran ilate avg i(vhold) from=$tmid to=$tstop
  if iout <= 0
    echo "search stopped, no current at $pnext dBm"
    quit
  end
  if iearly <= 0
    echo "search stopped, no early current at $pnext dBm"
    quit
  end
  if ilate <= 0
    echo "search stopped, no late current at $pnext dBm"
    quit
  end
  let drift = abs(ln(ilate/iearly))
  echo "search run at $pnext dBm gives $&iout A, halves $&iearly A and $&ilate A"
  if drift gt $settled
    echo "search stopped, unsettled at $pnext dBm"
    quit
  end

  if $runs = 0
    set ia = "$&iout"
    set pb = $pnext
    let step = (ln($itarget) - ln($ia))/$slope
  else
    set pa = $pb
    set pb = $pnext
    set ib = "$&iout"
    let step = (ln($itarget) - ln($ib))/((ln($ib) - ln($ia))/($pb - $pa))
    set ia = $ib
  end
  if step > 4
    let step = 4
  end
  if step < -4
    let step = -4
  end
  let pnew = $pnext + step
  set pnext = "$&pnew"
  if abs(ln(iout/$itarget)) < 0.01
    set done = 1
    break
  end
  let runs = $runs + 1
  set runs = "$&runs"
end

if $done = 0
  echo "search did not converge"
  quit
end
echo "sensitivity_dbm = $pnext"
.endc

.end
