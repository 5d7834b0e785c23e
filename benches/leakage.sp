HOORF leakage: node current at 1.2 V, RF off, load off
* ============================================================================
* leakage.sp   Whole-circuit node leakage with the RF off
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

.param vpeak = {vdd}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut   antp antn rfp rfn vstore vload vref ready 0  harvester
Xant   antp antn rfp rfn 0                          antenna pdbm=-8
Rload  vload 0  1Meg
Cload  vload 0  10p    $ sensor capacitance estimate

* ----------------------------------------------------------------------------
* Node source
* ----------------------------------------------------------------------------
* The node is reached by a ramp from 0 V, never by an operating point,
* because a latched load and a dead reference are DC solutions too. The
* second pass goes to vpeak first, where the reference surely starts.
Vhold  hold 0  pwl(0 0 100u {vpeak} 1.1m {vpeak} 1.3m {vdd} 9 {vdd})
Rhold  hold vstore  100

.control
save v(vstore) v(vload) v(ready) v(vref) i(vhold)

* Pass 1: ramp to 1.2 V and settle
tran 5u 4m
meas tran leak_a avg i(vhold) from=3.5m to=4m
meas tran vref_1 find v(vref) at=4m
meas tran ready_1 find v(ready) at=4m
meas tran vload_1 find v(vload) at=4m
meas tran vnode_1 find v(vstore) at=4m
let leak_na = -leak_a * 1e9
let ready_ok = ready_1 gt (0.6 * vnode_1)
let load_off = vload_1 lt 0.01
set leak_na  = $&leak_na
set vref_1   = $&vref_1
set ready_ok = $&ready_ok
set load_off = $&load_off

* Pass 2: the same node reached from 1.5 V
alterparam vpeak = 1.5
reset
tran 5u 4m
meas tran vref_2 find v(vref) at=4m
let vref_err = 100 * abs($vref_1 - vref_2) / vref_2

echo "* vref $vref_1 V against $&vref_2 V from 1.5 V ($&vref_err %), ready $ready_ok, load off $load_off"
if $ready_ok & $load_off & (vref_err < 2)
  echo "leak_na = $leak_na"
else
  echo "* reference not settled or load on, so no figure"
end
.endc
.end
