HOORF reference regulation sense margin, 25 mismatch parts with the node at 1.2 V

* ============================================================================
* regulation_sense.sp   Regulation sense margin over mismatch
* ============================================================================

.include circuits/reference.spice

* ----------------------------------------------------------------------------
* One part
* ----------------------------------------------------------------------------
* Every reference instance draws its own mismatch, so one run holds 25
* parts. A DC sweep draws a growing load from vref, which takes that
* current from XMO's share of XPO's current, and a negative load adds to
* it. The comparison node dropout crosses mid-supply where XNC's copy of
* XMO's current equals XPD's comparison current, so the load at that point
* is the sense's margin, referred to vref. The sink fades below 0.7 V, so
* that a part whose XPO is outrun leaves vref there, above the level at
* which the start-up would inject again.
* Rprobe ties dropout to mid-supply. It carries no current at the crossing
* and so does not move it, but it turns the step of the comparison node
* into a slope that the DC sweep can follow. Without it some runs stopped
* in gmin stepping at a crossing and fell back to a transient operating
* point. With no load dropout then sits about 2 mV below mid-supply per
* picoampere of margin, so a part whose margin is only tens of
* picoamperes reads settled low there. The nodesets place the ready timer and the flags where they
* settle with the node held, because an operating point taken from zero,
* or with the comparison nodes left out of the nodesets, failed in some
* runs and fell back to a transient one that left the timer low.
.subckt part vdd mid load
Xref     vdd  vref  vbias  ready  settled  0  reference
Bsink    vref  0  I = 1e-9*v(load)*0.5*(1 + tanh((v(vref) - 0.7)/0.02))
Rprobe   xref.dropout  mid  2G
Cw_vref  vref   0  15f                             $ wire load estimate
Cw_vbias vbias  0  15f                             $ wire load estimate
.nodeset v(ready)=1.2 v(vref)=1.0 v(vbias)=0.6
.nodeset v(xref.pbias)=0.55 v(xref.timer)=1.2 v(xref.ready_b)=0 v(xref.ready_fb)=1.2
.nodeset v(xref.running)=1.19 v(xref.starved)=0 v(xref.supply_ok)=1.19 v(xref.supply_low)=0
.nodeset v(xref.vref_low)=0 v(xref.scm_gate)=0.76 v(xref.scm_mid)=0.06
.nodeset v(xref.step1)=0.5 v(xref.step2)=0.62 v(xref.ptat1)=0.09 v(xref.ptat2)=0.16
.nodeset v(xref.mo_sense)=0.5 v(xref.mo_return)=0.55 v(xref.dropout)=0.2
.nodeset v(xref.in_reg)=1.18 v(xref.unreg)=0 v(settled)=1.2
.ends part

* ----------------------------------------------------------------------------
* Node and load
* ----------------------------------------------------------------------------
* The node is held at 1.2 V, the lowest level at which the upper comparator
* can be asked to decide. Vload is the load in nA.
Vdd      vdd   0  {vdd}
Vmid     mid   0  {vdd/2}
Vload    load  0  0

Xp1      vdd  mid  load  part
Xp2      vdd  mid  load  part
Xp3      vdd  mid  load  part
Xp4      vdd  mid  load  part
Xp5      vdd  mid  load  part
Xp6      vdd  mid  load  part
Xp7      vdd  mid  load  part
Xp8      vdd  mid  load  part
Xp9      vdd  mid  load  part
Xp10     vdd  mid  load  part
Xp11     vdd  mid  load  part
Xp12     vdd  mid  load  part
Xp13     vdd  mid  load  part
Xp14     vdd  mid  load  part
Xp15     vdd  mid  load  part
Xp16     vdd  mid  load  part
Xp17     vdd  mid  load  part
Xp18     vdd  mid  load  part
Xp19     vdd  mid  load  part
Xp20     vdd  mid  load  part
Xp21     vdd  mid  load  part
Xp22     vdd  mid  load  part
Xp23     vdd  mid  load  part
Xp24     vdd  mid  load  part
Xp25     vdd  mid  load  part

.control
dc Vload -0.5 1.2 0.01

* A part whose comparison is lost with no load has a negative margin, and
* one still in regulation at the end of the sweep gives the sweep's end,
* below its margin. settled is read with no load.
let margin_min = 1e6
let margin_max = -1e6
let low_parts = 0
let ready_low = 0
let half = 0.5*v(vdd)[0]
let zero = 50
set parts = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 )
foreach k $parts
  let ready0 = v(xp{$k}.ready)[zero]
  let settled0 = v(xp{$k}.settled)[zero]
  let vref0 = v(xp{$k}.vref)[zero]
  let drop_start = v(xp{$k}.xref.dropout)[0]
  let balance = -1
  meas dc balance when v(xp{$k}.xref.dropout)=$&half rise=1
  if ready0 lt half
    let ready_low = ready_low + 1
  end
  if settled0 lt half
    let low_parts = low_parts + 1
  end
  if drop_start gt half
    let margin = -500
  else
    if balance lt -0.5
      let margin = 1200
    else
      let margin = 1000*balance
    end
  end
  if margin lt margin_min
    let margin_min = margin
  end
  if margin gt margin_max
    let margin_max = margin
  end
  echo "* part $k: vref $&vref0 V, settled $&settled0 V, margin $&margin pA"
end

* The figures stand only where ready was up in every part.
if ready_low eq 0
  echo "sense_margin_pa = $&margin_min"
  echo "sense_margin_max_pa = $&margin_max"
  echo "settled_low_parts = $&low_parts"
else
  echo "* ready was low in $&ready_low parts, so no figure"
end
.endc

.end
