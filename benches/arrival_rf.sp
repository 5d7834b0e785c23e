HOORF node peak when -8 dBm arrives on a charged node, rectifier on transistors

* ============================================================================
* arrival_rf.sp   Whole circuit: RF arriving on a node with the load on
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
* Up to 1.2 V in 100 us and held there until ready is up, then up to 1.45 V
* through the upper threshold, so the load is on. The bench switch opens as
* the RF arrives, and the rectifier alone then feeds the node.
Vcharge  charge 0  pwl(0 0 100u 1.2 3m 1.2 3.1m 1.45 9 1.45)
Rcharge  charge charge_r  1k
Scharge  charge_r vstore  connect 0  bench_switch
Vconnect connect 0  pwl(0 1 3.2m 1 3.2001m 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* Stage keepers until the RF starts
.include benches/keepers.inc

* ----------------------------------------------------------------------------
* RF envelope
* ----------------------------------------------------------------------------
Venv     env 0  pwl(0 0 3.2m 0 3.201m 1)

.control
save v(vstore) v(vload) v(ready)
tran 0.5u 3.215m
meas tran ready_rel find v(ready) at=3.19m
meas tran load_rel find v(vload) at=3.19m
meas tran node_rel find v(vstore) at=3.19m
meas tran peak max v(vstore) from=3.2m to=3.215m
meas tran node_end find v(vstore) at=3.215m
let near_peak = peak - 0.5m
meas tran t_peak when v(vstore)=near_peak rise=1 from=3.2m
let after_us = (t_peak - 3.2m)*1e6

* The run counts only if ready was up and the load on when the RF arrived.
if (ready_rel > 0.5*node_rel) & (load_rel > 0.5)
  echo "peak_v = $&peak"
  echo "peak_after_us = $&after_us"
  echo "node_end_v = $&node_end"
else
  echo "* ready $&ready_rel V, load $&load_rel V at the arrival, so no figure"
end

.endc

.end
