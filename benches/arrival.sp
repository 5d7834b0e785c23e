HOORF node peak when the RF arrives on a charged node

* ============================================================================
* arrival.sp   Limiter response to RF arriving on a charged node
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
.param pdbm    = -8
.param vrect   = 1.6
.param ifeed   = 0
.param vhold   = 1.2
.param vcharged = 1.2
.param fullpower = 0
.csparam fullpower = {fullpower}
.param rested = 0
.csparam rested = {rested}
.param trf = 3.2m

.if (rfon == 1)

* ----------------------------------------------------------------------------
* Rectifier, output held
* ----------------------------------------------------------------------------
Xant     antp   antn   rfp    rfn    env    antenna  pdbm={pdbm}
xrect    antp   antn   rfp    rfn    rout   0        rectifier

Venv     env    0      pwl(0 0 1n 0 5n 1)
Vrect    rhold  0      {vrect}
Rrect    rout   rhold  10

.include benches/rectifier.ic

.else

* ----------------------------------------------------------------------------
* Node: storage, PMU, limiter and sensor load
* ----------------------------------------------------------------------------
Xstore   vst    0      storage
Xpmu     vst    vload  vref   vbias  ready  0  pmu
Xlim     vst    vst    vref   vbias  ready  gate   gate   0  limiter
Rload    vload  0      1meg
Cload    vload  0      10p       $ sensor capacitance

Cw_vst   vst    0      120f      $ wire load estimate
Cw_vref  vref   0      15f       $ wire load estimate
Cw_vbias vbias  0      15f       $ wire load estimate

* ----------------------------------------------------------------------------
* Charging source
* ----------------------------------------------------------------------------
* Up to 1.2 V in 100 us and held there until ready is up. A node charged
* for the load-on case then rises to vcharged over 100 us, through the
* upper threshold. The bench switch opens as the RF arrives at trf, so the
* node is then free. An empty node is held at 0 V.
Vcharge  charge 0      pwl(0 0 100u {vhold} 3m {vhold} 3.1m {vcharged} 9 {vcharged})
Rcharge  charge charge_r  1k
Scharge  charge_r vst  connect 0  bench_switch
Vconnect connect 0     pwl(0 1 {trf} 1 {trf+0.1u} 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* ----------------------------------------------------------------------------
* RF arrival
* ----------------------------------------------------------------------------
* The rectifier's current at this corner and power, on over 1 us
Venv     env    0      pwl(0 0 {trf} 0 {trf+1u} 1)
Bfeed    0      vst    I = v(env)*{ifeed}

.endif

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
let period = 1/915e6
let tstop  = 300*period
let tfrom  = 150*period
let worst  = 0
let missing = 0

* The stated maximum input power also arrives on an empty node, which then
* powers up, so those runs are longer. A rested node has sat at 1.45 V with
* the load on for 3.1 ms before the RF arrives, so that every node inside
* the limiter has settled from the ramp.
let trf = 3.2m
set figure = peak_v
if fullpower = 1
  set powers = ( -5 )
  set cases  = ( 0 1.2 1.45 )
  let tpmu   = 4.2m
else
  set powers = ( -8 -12 )
  set cases  = ( 1.2 1.45 )
  let tpmu   = 3.45m
end
if rested = 1
  set powers = ( -8 -10 -12 )
  if fullpower = 1
    set powers = ( -5 )
  end
  set cases  = ( 1.45 )
  let trf    = 6.2m
  let tpmu   = 6.45m
  set figure = rested_peak_v
end
let tpre = trf - 10u

foreach power $powers
  * The rectifier's current into a held 1.2 V, a little more than it
  * delivers nearer the clamp, feeds the node as a current source. Its
  * average over 150 to 300 periods lies within 0.10% of that over 300 to
  * 500 (design log entry 109).
  alterparam rfon = 1
  alterparam pdbm = $power
  alterparam vrect = 1.2
  reset
  save i(vrect)
  tran 5p $&tstop 0 10p
  meas tran iheld avg i(vrect) from=$&tfrom to=$&tstop
  let ifeed_ua = iheld*1e6
  echo "* $power dBm: $&ifeed_ua uA into a held 1.2 V"
  set ifeed = $&iheld

  foreach charged $cases
    let vhold = 1.2
    if $charged = 0
      let vhold = 0
    end
    alterparam rfon = 0
    alterparam ifeed = $ifeed
    alterparam vhold = $&vhold
    alterparam vcharged = $charged
    alterparam trf = $&trf
    reset
    save v(vst) v(ready) v(vload)
    tran 10u $&tpmu
    meas tran ready_rel find v(ready) at=$&tpre
    meas tran load_rel find v(vload) at=$&tpre
    meas tran node_rel find v(vst) at=$&tpre
    meas tran peak max v(vst) from=$&trf to=$&tpmu
    let near_peak = peak - 0.5m
    meas tran t_peak when v(vst)=near_peak rise=1 from=$&trf
    meas tran node_end find v(vst) at=$&tpmu
    let after_us = (t_peak - trf)*1e6

    * A charged case counts only if ready was up, and the load off at 1.2 V
    * and on at 1.45 V, when the RF arrived. An empty node must be empty.
    let load_wanted = 0
    if $charged > 1.3
      let load_wanted = 1
    end
    let load_seen = 0
    if load_rel > 0.5
      let load_seen = 1
    end
    let counts = 0
    if (ready_rel > 0.5*node_rel) & (load_seen = load_wanted)
      let counts = 1
    end
    if ($charged = 0) & (node_rel < 0.05)
      let counts = 1
    end
    if counts = 1
      echo "* $power dBm on $charged V: peak $&peak V after $&after_us us, node $&node_end V at the end"
      if peak > worst
        let worst = peak
      end
    else
      echo "* $power dBm on $charged V: ready $&ready_rel V, load $&load_rel V at the arrival, so no figure"
      let missing = 1
    end
  end
end

if missing = 0
  echo "$figure = $&worst"
end
.endc

.end
