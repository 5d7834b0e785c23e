HOORF device stress at the stated maximum input power, node settled in the clamp
* ============================================================================
* soa.sp   Rectifier and limiter device stress at -5 dBm
* ============================================================================
.include circuits/rectifier.spice
.include circuits/storage.spice
.include circuits/reference.spice
.include circuits/limiter.spice
.include benches/antenna.inc

.param pin   = -5
.param step  = 1
.param vrect = 1.5
.param ifeed = 60u
.param seed_vref=0 seed_vbias=0 seed_pbias=0 seed_gate=0 seed_tap=0 seed_ad=0

* ----------------------------------------------------------------------------
* Step 1: rectifier current into a held node
* ----------------------------------------------------------------------------
.if (step == 1)
Xant     antp   antn   rfp    rfn    env    antenna  pdbm={pin}
xrect    antp   antn   rfp    rfn    rout   0        rectifier
Venv     env    0      pwl(0 0 1n 0 5n 1)
Vrect    rhold  0      {vrect}
Rrect    rout   rhold  10
.include benches/rectifier.ic

* ----------------------------------------------------------------------------
* Step 2: limiter operating point at that current, RF off
* ----------------------------------------------------------------------------
.elseif (step == 2)
In       0      vst    pwl(0 0 1u {ifeed})
Xstore   vst    0      storage
Xref     vst    vref   vbias  ready  settled  0  reference
Xlim     vst    vst    vref   vbias  ready  gate   gate   0  limiter
Cw_vst   vst    0      120f      $ wire load estimate
Cw_vref  vref   0      15f       $ wire load estimate
Cw_vbias vbias  0      15f       $ wire load estimate

* ----------------------------------------------------------------------------
* Step 3: rectifier, storage, reference and limiter, node free
* ----------------------------------------------------------------------------
.else
Xant     antp   antn   rfp    rfn    env    antenna  pdbm={pin}
xrect    antp   antn   rfp    rfn    vst    0        rectifier
Venv     env    0      pwl(0 0 1n 0 5n 1)
Xstore   vst    0      storage
Xref     vst    vref   vbias  ready  settled  0  reference
Xlim     vst    vst    vref   vbias  ready  gate   gate   0  limiter
Cw_vst   vst    0      120f      $ wire load estimate
Cw_vref  vref   0      15f       $ wire load estimate
Cw_vbias vbias  0      15f       $ wire load estimate

* The node and the stage outputs start at the limiter's operating point of
* step 2, which the 1 nF node would take thousands of RF periods to reach.
.include benches/rectifier.ic
.ic v(vst)={vrect}
.nodeset v(vref)={seed_vref} v(vbias)={seed_vbias} v(xref.pbias)={seed_pbias}
+ v(gate)={seed_gate} v(xlim.tap)={seed_tap} v(xlim.ad)={seed_ad}
.endif

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
let period = 1/915e6

* Rectifier current into 1.5 V. At 0 dBm it settles within 150 periods, and at
* -5 dBm the node drifted by 0.02 uA over the window at ss_cold.
let tstop = 300*period
let tfrom = 150*period
save i(vrect)
tran 5p $&tstop 0 10p
meas tran iheld avg i(vrect) from=$&tfrom to=$&tstop
let iheld_ua = iheld*1e6
echo "iheld_ua = $&iheld_ua"
set iheld_ua = $&iheld_ua
set ifeed = $&iheld

* The loop's operating point at that feed. The rectifier's current moves
* little between the held 1.5 V and the clamped node, so the feed is taken
* as constant, and the node's drift in step 3 checks it. The feed charges
* the empty node and the loop settles in a transient: a DC operating point
* of the self-biased reference and the limiter on a current-fed node
* failed to converge at some corners and then stopped at a node of 0.64 V
* with vref near 0 V (design log entry 110).
alterparam step = 2
alterparam ifeed = $ifeed
reset
save v(vst) v(vref) v(vbias) v(xref.pbias) v(gate) v(xlim.tap) v(xlim.ad)
tran 1u 1.5m
meas tran vnode find v(vst) at=1.5m
meas tran vref_set find v(vref) at=1.5m
meas tran vbias_set find v(vbias) at=1.5m
meas tran pbias_set find v(xref.pbias) at=1.5m
meas tran gate_set find v(gate) at=1.5m
meas tran tap_set find v(xlim.tap) at=1.5m
meas tran ad_set find v(xlim.ad) at=1.5m
echo "vnode_set_v = $&vnode"
echo "vref_set_v = $&vref_set"
set vnode = $&vnode
set seed_vref = $&vref_set
set seed_vbias = $&vbias_set
set seed_pbias = $&pbias_set
set seed_gate = $&gate_set
set seed_tap = $&tap_set
set seed_ad = $&ad_set

* RF run with the node free
alterparam step = 3
alterparam vrect = $vnode
alterparam seed_vref = $seed_vref
alterparam seed_vbias = $seed_vbias
alterparam seed_pbias = $seed_pbias
alterparam seed_gate = $seed_gate
alterparam seed_tap = $seed_tap
alterparam seed_ad = $seed_ad
reset
let tstop = 300*period
* the post step in signoff/hoorf.toml starts at 1.64e-7 s, the same period
let tfrom = 150*period
save v(xrect.xs1.a) v(xrect.xs1.b) v(xrect.xs2.a) v(xrect.xs2.b) v(xrect.xs3.a) v(xrect.xs3.b) v(xrect.xs4.a) v(xrect.xs4.b)
save v(xrect.xs5.a) v(xrect.xs5.b) v(xrect.xs6.a) v(xrect.xs6.b) v(xrect.xs7.a) v(xrect.xs7.b) v(xrect.xs8.a) v(xrect.xs8.b)
save v(xrect.n1) v(xrect.n2) v(xrect.n3) v(xrect.n4) v(xrect.n5) v(xrect.n6) v(xrect.n7) v(vst)
save v(vref) v(vbias) v(gate) v(xlim.tap) v(xlim.d2) v(xlim.tail) v(xlim.md) v(xlim.tg) v(xlim.ad)
save v(xlim.pu1) v(xlim.en) v(xlim.s1) v(xlim.s2)
tran 5p $&tstop 0 10p

meas tran node_v avg v(vst) from=$&tfrom to=$&tstop
meas tran node_peak_v max v(vst)
meas tran node_from find v(vst) at=$&tfrom
meas tran node_to find v(vst) at=$&tstop
let drift = (node_to - node_from)/(tstop - tfrom)
let imbalance_ua = 1e-9*drift*1e6
echo "* node drift over the window $&imbalance_ua uA on 1 nF"

* A node that drifts by more than 5% of the rectifier current would show an
* operating point that does not hold, and a reference found dead at the
* operating point leaves the limiter in its start-up state, so neither run
* writes a figure.
let imbalance_max = 0.05*$iheld_ua
if (abs(imbalance_ua) lt imbalance_max) & ($seed_vref gt 0.8)
  echo "node_v = $&node_v"
  echo "node_peak_v = $&node_peak_v"

  set wr_singlescale
  set wr_vecnames
  wrdata stress.txt v(xrect.xs1.a) v(xrect.xs1.b) v(xrect.xs2.a) v(xrect.xs2.b) v(xrect.xs3.a) v(xrect.xs3.b) v(xrect.xs4.a) v(xrect.xs4.b) v(xrect.xs5.a) v(xrect.xs5.b) v(xrect.xs6.a) v(xrect.xs6.b) v(xrect.xs7.a) v(xrect.xs7.b) v(xrect.xs8.a) v(xrect.xs8.b) v(xrect.n1) v(xrect.n2) v(xrect.n3) v(xrect.n4) v(xrect.n5) v(xrect.n6) v(xrect.n7) v(vst)

* Limiter sg13_lv pair and sense diodes, for the post step
  wrdata limiter.txt v(vst) v(xlim.tap) v(xlim.d2) v(vref) v(xlim.tail) v(gate) v(xlim.md)

* Every terminal difference of the limiter's sg13_hv devices. The NMOS
* bodies sit on gnd and the PMOS bodies on vst, so the differences to gnd
* and to vst cover them. Note that s1 to gnd and vst to en span the whole
* node while the start-up clamp is off, so hv_stress_v equals node_peak_v
* unless an internal node leaves the rails. It shows that none does, and
* the node's own row bounds it.
  let hv_stress_v = 0
  set to_gnd = ( v(gate) v(xlim.tap) v(vref) v(vbias) v(xlim.tg) v(xlim.ad) v(xlim.en) v(xlim.s1) v(xlim.s2) )
  set to_top = ( v(vst)-v(xlim.md) v(vst)-v(gate) v(vst)-v(xlim.ad) v(vst)-v(vref) v(vst)-v(xlim.pu1) v(vst)-v(xlim.en) v(vst)-v(xlim.s1) v(vst)-v(xlim.s2) )
  set amplifier = ( v(xlim.tap)-v(xlim.tail) v(xlim.tap)-v(gate) v(gate)-v(xlim.tail) v(vref)-v(xlim.tail) v(vref)-v(xlim.md) v(xlim.md)-v(xlim.tail) v(xlim.md)-v(gate) )
  set bias = ( v(vbias)-v(xlim.tg) v(gate)-v(xlim.ad) v(xlim.ad)-v(xlim.tg) v(vref)-v(xlim.tg) v(xlim.tail)-v(xlim.tg) )
  set clamp = ( v(vref)-v(xlim.pu1) v(xlim.pu1)-v(xlim.en) v(vref)-v(xlim.en) v(xlim.en)-v(xlim.s1) v(xlim.en)-v(xlim.s2) v(xlim.s1)-v(xlim.s2) )
  foreach difference $to_gnd $to_top $amplifier $bias $clamp
    let stress = vecmax(abs($difference))
    if stress gt hv_stress_v
      let hv_stress_v = stress
      set hv_worst = $difference
    end
  end
  echo "hv_stress_v = $&hv_stress_v"
  echo "* largest sg13_hv stress across $hv_worst"

else
  echo "* the node drifts, so the operating point of step 2 does not hold"
end
.endc
.end
