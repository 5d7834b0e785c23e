HOORF limiter loop phase margin while clamping near 1.6 V

* ============================================================================
* stability.sp   Limiter loop gain by double injection at its ports
* ============================================================================

.include circuits/rectifier.spice
.include circuits/storage.spice
.include circuits/reference.spice
.include circuits/limiter.spice
.include benches/antenna.inc

.param rfon    = 1
.param vrect   = 1.6
.param inorton = 1u
.param rnorton = 10meg
.param istep   = 0
.param seeded  = 0
.param seed_vst=0 seed_vref=0 seed_vbias=0 seed_gate=0 seed_tap=0
.param seed_tail=0 seed_md=0 seed_ad=0
.param seed_pbias=0 seed_ptat1=0 seed_ptat2=0 seed_ready_b=0 seed_running=0
.param seed_scm_gate=0 seed_scm_mid=0 seed_starved=0 seed_step1=0 seed_step2=0
.param seed_supply_low=0 seed_supply_ok=0 seed_timer=0 seed_vref_low=0
.param seed_ready=0 seed_ready_fb=0
.param seed_settled=0 seed_mo_sense=0 seed_mo_return=0 seed_dropout=0 seed_in_reg=0 seed_unreg=0

.if (rfon == 1)

* ----------------------------------------------------------------------------
* Rectifier at -8 dBm, output held
* ----------------------------------------------------------------------------
Xant     antp   antn   rfp    rfn    env    antenna  pdbm=-8
xrect    antp   antn   rfp    rfn    rout   0        rectifier

Venv     env    0      pwl(0 0 1n 0 5n 1)
Vrect    rhold  0      {vrect}
Rrect    rout   rhold  10

.include benches/rectifier.ic

.else

* ----------------------------------------------------------------------------
* Loop: Norton feed, storage, reference and limiter
* ----------------------------------------------------------------------------
In       0      vst    {inorton}
Istep    vst    0      pwl(0 0 200u 0 300u {istep})
Rn       vst    0      {rnorton}
Xstore   vst    0      storage
Xref     vst    vref   vbias  ready  settled  0  reference
Xlim     vst    vst    vref   vbias  ready  ctrl   gate   0  limiter

Cw_vst   vst    0      120f      $ wire load estimate
Cw_vref  vref   0      15f       $ wire load estimate
Cw_vbias vbias  0      15f       $ wire load estimate

* Double injection between the amplifier output and the shunt gate, the
* one point that every path from VSTORE back to VSTORE passes. A break at
* the sense port leaves the limiter's own supply path closed, which gives
* VSTORE a negative local resistance and the open loop a right-half-plane
* pole.
Vinj     gate   ctrl   dc 0 ac 0
Iinj     0      gate   dc 0 ac 0

* Each operating point is solved from a settled state at its feed, which a
* transient from an empty node gives (stepping the feed down from the full
* feed for 1 uA), because a bare operating point of the self-biased
* reference can land on its dead state (vref 0.13 V at tt, design log
* entry 103). The regulation sense's nodes are seeded as well, since
* without them the operating point at ss_cold fell back to that state
* (entry 112).
.if (seeded == 1)
.nodeset v(vst)={seed_vst} v(vref)={seed_vref} v(vbias)={seed_vbias}
+ v(gate)={seed_gate} v(ctrl)={seed_gate} v(xlim.tap)={seed_tap}
+ v(xlim.tail)={seed_tail} v(xlim.md)={seed_md} v(xlim.ad)={seed_ad}
+ v(xref.pbias)={seed_pbias} v(xref.ptat1)={seed_ptat1} v(xref.ptat2)={seed_ptat2}
+ v(xref.ready_b)={seed_ready_b} v(xref.running)={seed_running}
+ v(xref.scm_gate)={seed_scm_gate} v(xref.scm_mid)={seed_scm_mid}
+ v(xref.starved)={seed_starved} v(xref.step1)={seed_step1} v(xref.step2)={seed_step2}
+ v(xref.supply_low)={seed_supply_low} v(xref.supply_ok)={seed_supply_ok}
+ v(xref.timer)={seed_timer} v(xref.vref_low)={seed_vref_low}
+ v(ready)={seed_ready} v(xref.ready_fb)={seed_ready_fb}
+ v(settled)={seed_settled} v(xref.mo_sense)={seed_mo_sense} v(xref.mo_return)={seed_mo_return}
+ v(xref.dropout)={seed_dropout} v(xref.in_reg)={seed_in_reg} v(xref.unreg)={seed_unreg}
.endif

.endif

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
let period = 1/915e6
let tstop  = 500*period
let tfrom  = 300*period

* Norton equivalent from two short RF runs around 1.6 V. The output
* resistance comes from a difference of only 0.2% between the two
* currents, and both drift alike while the rectifier settles, so the
* difference over 300 to 500 periods equals that over 600 to 1000.
alterparam vrect = 1.55
reset
save i(vrect)
tran 5p $&tstop 0 10p
meas tran ilo avg i(vrect) from=$&tfrom to=$&tstop
set i155 = $&ilo
alterparam vrect = 1.65
reset
save i(vrect)
tran 5p $&tstop 0 10p
meas tran ihi avg i(vrect) from=$&tfrom to=$&tstop
set i165 = $&ihi
let i155 = $i155
let i165 = $i165
let i160 = (i155 + i165)/2
let irect_ua = i160*1e6
echo "irect_ua = $&irect_ua"

* Two short runs resolve the output resistance only below about 10 Mohm,
* so a flatter characteristic is taken as 10 Mohm.
let rn = 10meg
if i155 - i165 gt 0.1/10meg
  let rn = 0.1/(i155 - i165)
end
let rn_kohm = rn/1k
echo "rnorton_kohm = $&rn_kohm"
let in_high = i160 + 1.6/rn
let in_low  = 1u + 1.5/rn
set in_high = $&in_high
set in_low  = $&in_low
let in_step = in_high - in_low
set in_step = $&in_step
set rn = $&rn

* Loop gain at the -8 dBm feed and at 1 uA
alterparam rfon = 0
alterparam rnorton = $rn
set wr_singlescale
set pass = 0
foreach feed high low
  alterparam inorton = $in_high
  alterparam seeded = 0
  if $pass = 0
    alterparam istep = 0
  else
    alterparam istep = $in_step
  end
  save all
  reset
  tran 2u 3m
  let last = length(v(vst)) - 1
  foreach node vst vref vbias gate ready settled
    let seed = v($node)[last]
    alterparam seed_$node = $&seed
  end
  foreach node tap tail md ad
    let seed = v(xlim.$node)[last]
    alterparam seed_$node = $&seed
  end
  foreach node pbias ptat1 ptat2 ready_b ready_fb running scm_gate scm_mid starved step1 step2 supply_low supply_ok vref_low mo_sense mo_return dropout in_reg unreg
    let seed = v(xref.$node)[last]
    alterparam seed_$node = $&seed
  end
  * The timer charges to the node and has no other DC level, while 3 ms
  * leave it part way up its ramp, so its seed is the node itself.
  let seed = v(vst)[last]
  alterparam seed_timer = $&seed
  if $pass = 1
    alterparam istep = 0
    alterparam inorton = $in_low
  end
  alterparam seeded = 1
  reset
  op
  let seed_vst = v(vst)
  let seed_vref = v(vref)
  let seed_vbias = v(vbias)
  let seed_gate = v(gate)
  let seed_tap = v(xlim.tap)
  echo "vst_{$feed}_v = $&seed_vst"
  echo "vref_{$feed}_v = $&seed_vref"
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10 100meg
  let ratio_v = -v(ctrl)/v(gate)
  set voltage_plot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10 100meg
  let ratio_i = i(vinj)/(1 - i(vinj))
  let loop = ({$voltage_plot}.ratio_v*ratio_i - 1)/({$voltage_plot}.ratio_v + ratio_i + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata loop_{$feed}.txt loop_re loop_im
  set pass = 1
end
.endc

.end
