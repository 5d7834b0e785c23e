HOORF cycle: one -8 dBm charge through the upper threshold, then the load
* ============================================================================
* cycle.sp   Whole circuit: charge, enable, discharge, release
* ============================================================================
.include circuits/rectifier.spice
.include circuits/storage.spice
.include circuits/reference.spice
.include circuits/divider.spice
.include circuits/comparator.spice
.include circuits/load_switch.spice
.include circuits/limiter.spice
.include circuits/pmu.spice
.include circuits/harvester.spice
.include benches/antenna.inc

.param level  = 1.0
.param tramp  = 2m
.param tend   = 5m
.param vend   = 1.45
.param trf    = 9
.param vstop  = 2.0

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut   antp antn rfp rfn vstore vload vref ready 0  harvester
Xant   antp antn rfp rfn env                        antenna pdbm=-8
Rload  vload 0  1Meg
Cload  vload 0  10p    $ sensor capacitance estimate

* ----------------------------------------------------------------------------
* Charging source
* ----------------------------------------------------------------------------
* The source reaches VSTORE through a bench switch that opens when the RF
* starts, so the rectifier alone then charges the node.
Vcharge  charge 0  pwl(0 0 100u {level} {tramp} {level} {tend} {vend} 9 {vend})
Rcharge  charge charge_r  1k
Scharge  charge_r vstore  connect 0  bench_switch
Vconnect connect 0  pwl(0 1 {trf} 1 {trf+1n} 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* Stage keepers until the RF starts
.include benches/keepers.inc

* ----------------------------------------------------------------------------
* RF envelope
* ----------------------------------------------------------------------------
* The RF comes on at trf with a 5 ns edge and goes off over 10 ns once VSTORE
* passes vstop. The latch node only charges, so the RF stays off.
Vgate_on  gate_on 0  pwl(0 0 {trf} 0 {trf+5n} 1)
Bdone     0 done  I = (v(vstore) > vstop && v(done) < 1.2) ? 100u : 0
Cdone     done 0  1p
Rdone     done 0  1e12
Benv      env 0   V = v(gate_on) * max(0, 1 - v(done))

.control
save v(vstore) v(vload) v(ready) v(done)

* Pass 1: the corner's upper threshold from a slow ramp, RF off
tran 2u 5m
meas tran t_upper when v(vload)=0.5 rise=1
meas tran upper_v find v(vstore) at=t_upper
if upper_v > 1.0
  echo "* upper threshold found at $&upper_v V"
else
  echo "* no upper threshold in the ramp"
  quit 1
end

* Pass 2: charge to 5 mV below it, wait for ready, RF on to 10 mV above
let start = upper_v - 0.005
let stop  = upper_v + 0.010
set start = $&start
set stop  = $&stop
alterparam level = $start
alterparam vend  = $start
alterparam vstop = $stop
alterparam trf   = 3m
reset
tran 2u 3.6m
let t_rf_off = 0
let t_enable = 0
meas tran ready_at_rf find v(ready) at=2.99m
meas tran t_rf_off when v(done)=0.5 rise=1
meas tran peak_v max v(vstore) from=3m to=3.6m
meas tran t_enable when v(vload)=0.5 rise=1 from=3m
meas tran t_release when v(vload)=0.5 fall=1 from=3m
meas tran release_at find v(vstore) at=t_release
let charge_us  = (t_rf_off - 3m) * 1e6
let enable_us  = (t_enable - t_rf_off) * 1e6
let discharge_us = (t_release - t_enable) * 1e6
echo "* ready at RF start $&ready_at_rf V"

* A load enabled while the RF is still on has not waited for the threshold,
* so that run gives no figure either.
if ready_at_rf > 0.5 * $start
  if t_rf_off gt 3m
    if t_enable gt t_rf_off
      echo "release_v = $&release_at"
      echo "charge_us = $&charge_us"
      echo "enable_us = $&enable_us"
      echo "discharge_us = $&discharge_us"
    else
      echo "* the load was enabled before the RF was removed, so no figure"
    end
  else
    echo "* the RF was never removed, so no figure"
  end
else
  echo "* ready was low when the RF started, so no figure"
end

* Waveform for the datasheet, on a 2 us grid
linearize v(vstore) v(vload)
wrdata cycle_wave.txt v(vstore) v(vload)
.endc
.end
