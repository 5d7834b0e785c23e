HOORF limiter loop phase margin while clamping near 1.6 V

* ============================================================================
* stability.sp   Limiter loop gain by double injection
* ============================================================================

.include circuits/rectifier.spice
.include circuits/storage.spice
.include circuits/reference.spice
.include circuits/limiter.spice
.include benches/antenna.inc

.param rfon    = 1
.param vhold   = 1.6
.param inorton = 0
.param istart  = 0
.param rnorton = 2.9meg
.param rlink   = 1
.param rkeep   = 1e15
.param ns_vst=0 ns_vref=0 ns_vbias=0 ns_lim_sg=0 ns_lim_out=0 ns_lim_tap=0
.param ns_lim_tail=0 ns_lim_md=0 ns_lim_ad=0 ns_lim_tg=0 ns_lim_en=0 ns_lim_s1=0
.param ns_lim_s2=0 ns_lim_pu1=0 ns_lim_d1=0 ns_lim_d2=0 ns_lim_d3=0 ns_lim_d4=0
.param ns_lim_d6=0 ns_lim_d7=0 ns_lim_d8=0 ns_lim_d9=0 ns_lim_d10=0 ns_lim_d11=0
.param ns_lim_d12=0 ns_lim_d13=0

* ----------------------------------------------------------------------------
* Rectifier at -8 dBm, output held
* ----------------------------------------------------------------------------
Xant     antp   antn   rfp    rfn    env    antenna  pdbm=-8
Xrect    antp   antn   rfp    rfn    rout   0        rectifier

Venv     env    0      pwl(0 0 1n 0 5n {rfon})
Vrect    rhold  0      {vhold}
Rrect    rout   rhold  10

.ic
+ v(xrect.a1)={1*vhold/16}  v(xrect.b1)={1*vhold/16}  v(xrect.n1)={2*vhold/16}
+ v(xrect.a2)={3*vhold/16}  v(xrect.b2)={3*vhold/16}  v(xrect.n2)={4*vhold/16}
+ v(xrect.a3)={5*vhold/16}  v(xrect.b3)={5*vhold/16}  v(xrect.n3)={6*vhold/16}
+ v(xrect.a4)={7*vhold/16}  v(xrect.b4)={7*vhold/16}  v(xrect.n4)={8*vhold/16}
+ v(xrect.a5)={9*vhold/16}  v(xrect.b5)={9*vhold/16}  v(xrect.n5)={10*vhold/16}
+ v(xrect.a6)={11*vhold/16} v(xrect.b6)={11*vhold/16} v(xrect.n6)={12*vhold/16}
+ v(xrect.a7)={13*vhold/16} v(xrect.b7)={13*vhold/16} v(xrect.n7)={14*vhold/16}
+ v(xrect.a8)={15*vhold/16} v(xrect.b8)={15*vhold/16}

* ----------------------------------------------------------------------------
* Loop: Norton feed, storage, reference and limiter
* ----------------------------------------------------------------------------
* The feed starts from zero in the settling run (istart = 0) and is constant
* in the operating point (istart = inorton), because ngspice takes the DC
* value of a PWL source from its value at t = 0.
In       0      vst    dc {inorton} pwl(0 {istart} 100u {inorton})
Rn       vst    0      {rnorton}
Xstore   vst    0      storage
Xref     vsup   vref_r vbias_r ready 0  reference
Xlim     vst    vref   vbias  0      limiter

Cw_vst   vst    0      120f      $ wire load estimate
Cw_vref  vref   0      15f       $ wire load estimate
Cw_vbias vbias  0      15f       $ wire load estimate

* Reference links. The operating point does not converge with the reference
* on the loop, so for the linearisation (rlink = 1e15, rkeep = 1) the
* reference is unpowered and vref and vbias are held at the values the real
* reference settled to. The loop still sets VSTORE itself.
Rl_sup   vst    vsup    {rlink}
Rl_ref   vref_r vref    {rlink}
Rl_bias  vbias_r vbias  {rlink}
Vh_sup   h_sup  0       0
Vh_ref   h_ref  0       {ns_vref}
Vh_bias  h_bias 0       {ns_vbias}
Rh_sup   h_sup  vsup    {rkeep}
Rh_ref   h_ref  vref    {rkeep}
Rh_bias  h_bias vbias   {rkeep}

* Double injection at the shunt gate. The voltage source sits across the
* limiter's own test resistor, so the DC point is untouched.
Vinj     xlim.sg  xlim.out  dc 0 ac 0
Iinj     0        xlim.sg   dc 0 ac 0

* Operating point seeded from the end of the settling run
.nodeset
+ v(vst)={ns_vst}
+ v(vref)={ns_vref}
+ v(vbias)={ns_vbias}
+ v(xlim.sg)={ns_lim_sg}
+ v(xlim.out)={ns_lim_out}
+ v(xlim.tap)={ns_lim_tap}
+ v(xlim.tail)={ns_lim_tail}
+ v(xlim.md)={ns_lim_md}
+ v(xlim.ad)={ns_lim_ad}
+ v(xlim.tg)={ns_lim_tg}
+ v(xlim.en)={ns_lim_en}
+ v(xlim.s1)={ns_lim_s1}
+ v(xlim.s2)={ns_lim_s2}
+ v(xlim.pu1)={ns_lim_pu1}
+ v(xlim.d1)={ns_lim_d1}
+ v(xlim.d2)={ns_lim_d2}
+ v(xlim.d3)={ns_lim_d3}
+ v(xlim.d4)={ns_lim_d4}
+ v(xlim.d6)={ns_lim_d6}
+ v(xlim.d7)={ns_lim_d7}
+ v(xlim.d8)={ns_lim_d8}
+ v(xlim.d9)={ns_lim_d9}
+ v(xlim.d10)={ns_lim_d10}
+ v(xlim.d11)={ns_lim_d11}
+ v(xlim.d12)={ns_lim_d12}
+ v(xlim.d13)={ns_lim_d13}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
let period = 1/915e6
set wr_singlescale
let tstop  = 1400*period
let tfrom  = 760*period
set ok = 1

* Norton equivalent from two short RF runs around 1.6 V
alterparam vhold = 1.55
reset
save i(vrect)
tran 5p $&tstop 0 10p
meas tran ilo avg i(vrect) from=$&tfrom to=$&tstop
set i155 = $&ilo
alterparam vhold = 1.65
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

* Output resistance is megohms, below what two short runs resolve, so the
* difference is used only when it gives less than 10 Mohm.
let rn = 10meg
if i155 - i165 > 0.1/10meg
  let rn = 0.1/(i155 - i165)
end
let rn_kohm = rn/1k
echo "rnorton_kohm = $&rn_kohm"
let in_high = i160 + 1.6/rn
let in_low  = 1u + 1.5/rn
set in_high = $&in_high
set in_low  = $&in_low
set rn = $&rn
alterparam rfon = 0
alterparam rnorton = $rn

* ----------------------------------------------------------------------------
* Feed high: settle from 0 V, then linearise at the settled point
* ----------------------------------------------------------------------------
alterparam inorton = $in_high
alterparam istart = 0
alterparam rlink = 1
alterparam rkeep = 1e15
reset
save v(vst) v(vref) v(vbias) v(xlim.sg) v(xlim.out) v(xlim.tap) v(xlim.tail) v(xlim.md) v(xlim.ad) v(xlim.tg) v(xlim.en) v(xlim.s1) v(xlim.s2) v(xlim.pu1) v(xlim.d1) v(xlim.d2) v(xlim.d3) v(xlim.d4) v(xlim.d6) v(xlim.d7) v(xlim.d8) v(xlim.d9) v(xlim.d10) v(xlim.d11) v(xlim.d12) v(xlim.d13)
tran 0.2u 1.5m uic
let last = length(time) - 1
let ns_vst = v(vst)[last]
let ns_vref = v(vref)[last]
let ns_vbias = v(vbias)[last]
let ns_lim_sg = v(xlim.sg)[last]
let ns_lim_out = v(xlim.out)[last]
let ns_lim_tap = v(xlim.tap)[last]
let ns_lim_tail = v(xlim.tail)[last]
let ns_lim_md = v(xlim.md)[last]
let ns_lim_ad = v(xlim.ad)[last]
let ns_lim_tg = v(xlim.tg)[last]
let ns_lim_en = v(xlim.en)[last]
let ns_lim_s1 = v(xlim.s1)[last]
let ns_lim_s2 = v(xlim.s2)[last]
let ns_lim_pu1 = v(xlim.pu1)[last]
let ns_lim_d1 = v(xlim.d1)[last]
let ns_lim_d2 = v(xlim.d2)[last]
let ns_lim_d3 = v(xlim.d3)[last]
let ns_lim_d4 = v(xlim.d4)[last]
let ns_lim_d6 = v(xlim.d6)[last]
let ns_lim_d7 = v(xlim.d7)[last]
let ns_lim_d8 = v(xlim.d8)[last]
let ns_lim_d9 = v(xlim.d9)[last]
let ns_lim_d10 = v(xlim.d10)[last]
let ns_lim_d11 = v(xlim.d11)[last]
let ns_lim_d12 = v(xlim.d12)[last]
let ns_lim_d13 = v(xlim.d13)[last]
set vst_tran = $&ns_vst
set vref_tran = $&ns_vref
alterparam ns_vst = $&ns_vst
alterparam ns_vref = $&ns_vref
alterparam ns_vbias = $&ns_vbias
alterparam ns_lim_sg = $&ns_lim_sg
alterparam ns_lim_out = $&ns_lim_out
alterparam ns_lim_tap = $&ns_lim_tap
alterparam ns_lim_tail = $&ns_lim_tail
alterparam ns_lim_md = $&ns_lim_md
alterparam ns_lim_ad = $&ns_lim_ad
alterparam ns_lim_tg = $&ns_lim_tg
alterparam ns_lim_en = $&ns_lim_en
alterparam ns_lim_s1 = $&ns_lim_s1
alterparam ns_lim_s2 = $&ns_lim_s2
alterparam ns_lim_pu1 = $&ns_lim_pu1
alterparam ns_lim_d1 = $&ns_lim_d1
alterparam ns_lim_d2 = $&ns_lim_d2
alterparam ns_lim_d3 = $&ns_lim_d3
alterparam ns_lim_d4 = $&ns_lim_d4
alterparam ns_lim_d6 = $&ns_lim_d6
alterparam ns_lim_d7 = $&ns_lim_d7
alterparam ns_lim_d8 = $&ns_lim_d8
alterparam ns_lim_d9 = $&ns_lim_d9
alterparam ns_lim_d10 = $&ns_lim_d10
alterparam ns_lim_d11 = $&ns_lim_d11
alterparam ns_lim_d12 = $&ns_lim_d12
alterparam ns_lim_d13 = $&ns_lim_d13
alterparam istart = $in_high
alterparam rlink = 1e15
alterparam rkeep = 1
reset
op
let vst_err  = abs(v(vst) - $vst_tran)
let vref_err = abs(v(vref) - $vref_tran)/$vref_tran
let vst_high_v = v(vst)
let vst_err_high_mv = 1000*vst_err
echo "vst_high_v = $&vst_high_v"
echo "vst_err_high_mv = $&vst_err_high_mv"
echo "vst_settled_high_v = $vst_tran"
echo "vref_settled_high_v = $vref_tran"
if vst_err > 5m
  set ok = 0
end
if vref_err > 0.01
  set ok = 0
end

alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 10 100meg
let tv = -v(xlim.out)/v(xlim.sg)
set tvp = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 100meg
let iy = -i(vinj)
let ti = -iy/(iy + 1)
let t  = ({$tvp}.tv*ti - 1)/({$tvp}.tv + ti + 2)
let tre = real(t)
let tim = imag(t)
wrdata loop_high.txt tre tim
let tmag = abs(t)
let tph  = 180/pi*cph(t)
meas ac fc_high when tmag=1 fall=1
meas ac ph_high find tph at=fc_high
let pm_high = 180 + ph_high
echo "pm_high_deg = $&pm_high"
set pm_high = $&pm_high

* ----------------------------------------------------------------------------
* Feed low: settle from 0 V, then linearise at the settled point
* ----------------------------------------------------------------------------
* The node charges at about 1 V/ms on this feed, so it settles for 3 ms.
* The seeds steer the start of a settling run as well, so they are cleared.
alterparam ns_vst = 0
alterparam ns_vref = 0
alterparam ns_vbias = 0
alterparam ns_lim_sg = 0
alterparam ns_lim_out = 0
alterparam ns_lim_tap = 0
alterparam ns_lim_tail = 0
alterparam ns_lim_md = 0
alterparam ns_lim_ad = 0
alterparam ns_lim_tg = 0
alterparam ns_lim_en = 0
alterparam ns_lim_s1 = 0
alterparam ns_lim_s2 = 0
alterparam ns_lim_pu1 = 0
alterparam ns_lim_d1 = 0
alterparam ns_lim_d2 = 0
alterparam ns_lim_d3 = 0
alterparam ns_lim_d4 = 0
alterparam ns_lim_d6 = 0
alterparam ns_lim_d7 = 0
alterparam ns_lim_d8 = 0
alterparam ns_lim_d9 = 0
alterparam ns_lim_d10 = 0
alterparam ns_lim_d11 = 0
alterparam ns_lim_d12 = 0
alterparam ns_lim_d13 = 0
alterparam inorton = $in_low
alterparam istart = 0
alterparam rlink = 1
alterparam rkeep = 1e15
reset
save v(vst) v(vref) v(vbias) v(xlim.sg) v(xlim.out) v(xlim.tap) v(xlim.tail) v(xlim.md) v(xlim.ad) v(xlim.tg) v(xlim.en) v(xlim.s1) v(xlim.s2) v(xlim.pu1) v(xlim.d1) v(xlim.d2) v(xlim.d3) v(xlim.d4) v(xlim.d6) v(xlim.d7) v(xlim.d8) v(xlim.d9) v(xlim.d10) v(xlim.d11) v(xlim.d12) v(xlim.d13)
tran 0.2u 3m uic
let last = length(time) - 1
let ns_vst = v(vst)[last]
let ns_vref = v(vref)[last]
let ns_vbias = v(vbias)[last]
let ns_lim_sg = v(xlim.sg)[last]
let ns_lim_out = v(xlim.out)[last]
let ns_lim_tap = v(xlim.tap)[last]
let ns_lim_tail = v(xlim.tail)[last]
let ns_lim_md = v(xlim.md)[last]
let ns_lim_ad = v(xlim.ad)[last]
let ns_lim_tg = v(xlim.tg)[last]
let ns_lim_en = v(xlim.en)[last]
let ns_lim_s1 = v(xlim.s1)[last]
let ns_lim_s2 = v(xlim.s2)[last]
let ns_lim_pu1 = v(xlim.pu1)[last]
let ns_lim_d1 = v(xlim.d1)[last]
let ns_lim_d2 = v(xlim.d2)[last]
let ns_lim_d3 = v(xlim.d3)[last]
let ns_lim_d4 = v(xlim.d4)[last]
let ns_lim_d6 = v(xlim.d6)[last]
let ns_lim_d7 = v(xlim.d7)[last]
let ns_lim_d8 = v(xlim.d8)[last]
let ns_lim_d9 = v(xlim.d9)[last]
let ns_lim_d10 = v(xlim.d10)[last]
let ns_lim_d11 = v(xlim.d11)[last]
let ns_lim_d12 = v(xlim.d12)[last]
let ns_lim_d13 = v(xlim.d13)[last]
set vst_tran = $&ns_vst
set vref_tran = $&ns_vref
alterparam ns_vst = $&ns_vst
alterparam ns_vref = $&ns_vref
alterparam ns_vbias = $&ns_vbias
alterparam ns_lim_sg = $&ns_lim_sg
alterparam ns_lim_out = $&ns_lim_out
alterparam ns_lim_tap = $&ns_lim_tap
alterparam ns_lim_tail = $&ns_lim_tail
alterparam ns_lim_md = $&ns_lim_md
alterparam ns_lim_ad = $&ns_lim_ad
alterparam ns_lim_tg = $&ns_lim_tg
alterparam ns_lim_en = $&ns_lim_en
alterparam ns_lim_s1 = $&ns_lim_s1
alterparam ns_lim_s2 = $&ns_lim_s2
alterparam ns_lim_pu1 = $&ns_lim_pu1
alterparam ns_lim_d1 = $&ns_lim_d1
alterparam ns_lim_d2 = $&ns_lim_d2
alterparam ns_lim_d3 = $&ns_lim_d3
alterparam ns_lim_d4 = $&ns_lim_d4
alterparam ns_lim_d6 = $&ns_lim_d6
alterparam ns_lim_d7 = $&ns_lim_d7
alterparam ns_lim_d8 = $&ns_lim_d8
alterparam ns_lim_d9 = $&ns_lim_d9
alterparam ns_lim_d10 = $&ns_lim_d10
alterparam ns_lim_d11 = $&ns_lim_d11
alterparam ns_lim_d12 = $&ns_lim_d12
alterparam ns_lim_d13 = $&ns_lim_d13
alterparam istart = $in_low
alterparam rlink = 1e15
alterparam rkeep = 1
reset
op
let vst_err  = abs(v(vst) - $vst_tran)
let vref_err = abs(v(vref) - $vref_tran)/$vref_tran
let vst_low_v = v(vst)
let vst_err_low_mv = 1000*vst_err
echo "vst_low_v = $&vst_low_v"
echo "vst_err_low_mv = $&vst_err_low_mv"
echo "vst_settled_low_v = $vst_tran"
echo "vref_settled_low_v = $vref_tran"
if vst_err > 5m
  set ok = 0
end
if vref_err > 0.01
  set ok = 0
end

alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 10 100meg
let tv = -v(xlim.out)/v(xlim.sg)
set tvp = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 100meg
let iy = -i(vinj)
let ti = -iy/(iy + 1)
let t  = ({$tvp}.tv*ti - 1)/({$tvp}.tv + ti + 2)
let tre = real(t)
let tim = imag(t)
wrdata loop_low.txt tre tim
let tmag = abs(t)
let tph  = 180/pi*cph(t)
meas ac fc_low when tmag=1 fall=1
meas ac ph_low find tph at=fc_low
let pm_low = 180 + ph_low
echo "pm_low_deg = $&pm_low"
set pm_low = $&pm_low

if $ok = 1
  if $pm_high < $pm_low
    echo "phase_margin_deg = $pm_high"
  else
    echo "phase_margin_deg = $pm_low"
  end
end
.endc

.end
