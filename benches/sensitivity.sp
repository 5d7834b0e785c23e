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
* steps on the log of the current, which is close to linear in dBm, from
* two starting powers, and stops after six runs or within 1% of 1.2 uA.
.control
set itarget = 1.2e-6
set tstop   = 1.20219e-6
set tfrom   = 0.437158e-6
save i(vhold)

set pa = -19
set pb = -19.5
set pnext = $pa
set runs = 0
set done = 0

repeat 6
  alterparam pin_dbm = $pnext
  reset
  tran 5p $tstop 0 10p
  let iout = 0
  meas tran iout avg i(vhold) from=$tfrom to=$tstop
  if iout <= 0
    echo "search stopped, no current at $pnext dBm"
    quit
  end
  echo "search run at $pnext dBm gives $&iout A"

  if $runs = 0
    set ia = "$&iout"
    set pnext = $pb
  else
    if $runs > 1
      set pa = $pb
      set ia = $ib
      set pb = $pnext
    end
    set ib = "$&iout"
    let slope = (ln($ib) - ln($ia))/($pb - $pa)
    let step  = (ln($itarget) - ln($ib))/slope
    if step > 4
      let step = 4
    end
    if step < -4
      let step = -4
    end
    let pnew = $pb + step
    set pnext = "$&pnew"
    if abs(ln($ib/$itarget)) < 0.01
      set done = 1
      break
    end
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
