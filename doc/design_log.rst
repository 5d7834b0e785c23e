.. ============================================================================
.. design_log.rst   HOORF design failures, causes and fixes
.. ============================================================================

==================
HOORF design log
==================

Each entry records a failure met while designing, its cause and its fix.
The figures in these entries come from ngspice runs of the benches, or of
scratch copies of them, made while designing on the schematic netlists, at tt
unless a corner is named. They are not figures of the sign-off run, which
README.md gives.

1. Isolated NMOS body in extraction
===================================

Before the rectifier was sized, one sg13_lv NMOS (w 2 um, l 0.13 um) was drawn
inside the kit's isolbox PCell (nBuLay under an n-well ring) with a ptap1 body
contact, by ``layout/iso_nmos.py``, and extracted by ``signoff extract`` through
``layout/iso_nmos.toml`` (``make isobody``). Magic gives the body a net of its
own: the extracted device is ``X0 d g s b sg13_lv_nmos``, with its bulk on the
labelled body net and not on the substrate. The p-well to nBuLay junction is
extracted only as a capacitance (0.59 fF from b to the ring at this size) and
the ring to substrate as another (0.78 fF), with no diode, so the junction
leakage of the isolation is not simulated after extraction. No 'tool:' row was
needed. The rectifier keeps its isolated-body schematic.

2. Rectifier input resistance too high
======================================

The first rectifier sizing (4 um devices) had a parallel input resistance of
134 kohm at 0.4 V, where the L-section with an inductor Q of 30 is only about
12% efficient. Wider devices of two fingers were swept from 4 um to 32 um, and
8 um brought the 1.2 uA point to about 26 kohm, which the 68 nH shunt inductor
and 0.52 pF series capacitors match.

3. Wide rectifier devices delivered less current
================================================

32 um devices with 1.6 pF coupling capacitors gave 0.14 uA where 16 um gave
2.9 uA, and their two averaging windows disagreed, so the coupling capacitors
had not settled within the run and the added capacitance detuned the match.
The optimum lies at 6 um to 10 um, so the wide devices were not pursued.

4. Wire loads detuned the match
===============================

Adding 2 fF wire loads on every coupled node raised the rectifier's parallel
capacitance from 0.183 pF to 0.19 pF. The series capacitors were retuned from
18.7 um to 18.5 um square, for 0.03 dB of sensitivity.

5. Transient stops at PMU switching events
==========================================

The whole-circuit cycle stopped with "timestep too small" when the reference
started near VSTORE = 0.9 V and again when the load switched, with the node
fed through a bench resistance instead of an ideal source. The step before
the event was 2 us. Holding the maximum step to 0.1 us in the cycle and
leakage benches let every event resolve. The PMU benches drive VSTORE
directly and put an estimated 10 pF of sensor capacitance across the 1 Mohm
load for the same reason.

6. Latch node of the cycle bench had no DC path
===============================================

The bench latch that removes the RF (a behavioural current into 1 pF) left
its node singular at the operating point. A 1e12 ohm resistor to ground gives
it a DC path and keeps its charge for about a second.

7. Threshold cancellation with like devices
===========================================

A reference that cancels the threshold by a difference of like sg13_hv NMOS
(two densities, two lengths or a body-effect step) was tried first. Every
such difference measured here rises with temperature: the body-effect step
by about 0.12 mV/K, and the length difference follows the kit's corner
parameter for short-channel threshold (17 mV, 45 mV and 71 mV at ss, tt and
ff). A reference with a flat temperature curve must therefore carry one NMOS
threshold. The reference puts one threshold on top of a PTAT ladder and lands
near 0.95 V, with a process spread of about 4% (about 50 mV at VSTORE). The
divider taps moved to 6/8 and 7/8 to keep the upper threshold near 1.27 V.

8. Reference ladder headroom and mirror drift
=============================================

The PTAT ladder stacked above the threshold diode needed gates above VSTORE,
so the ladder was moved down to gnd with the diode on top. Mirrors of PMOS at
10 um length against NMOS at 4 um drifted with temperature, and were replaced
by stacks of identical unit devices.

9. Mismatch of the reference ladder
===================================

The first ladder took each step's follower current as the difference of an
NMOS and a PMOS copy, which doubled the mirror mismatch, and the same core
mismatch reached all four steps. The upper threshold had a sigma of 35 mV to
41 mV over 30 samples. The diode side of each step now carries I/8 and the
follower the rest of one unit sink, for a sigma of 24 mV to 27 mV. This is
still above the plan's budget of 25 mV for three sigma, and the ss_cold
maximum sits at the 1.37 V limit.

10. False ready at ss_cold
==========================

At ss_cold ready rose while the bias core was still dead, because the pull-up
of ready_b carried no current. A pull-up driven by the start-up node now
holds ready_b high until the core runs.

11. Divider capacitive ratio
============================

The MIM bottom plates and the comparator input pulled the capacitive tap
ratio 5% below the device count. Each tap now has its own pair of MIMs to
vdd and gnd in the tap's ratio, with the bottom-plate load subtracted, and
the DC and capacitive ratios agree within 0.05%.

12. cap_cmim series resistor on a free node
===========================================

The kit's cap_cmim has a 55 mohm resistor in series with its top plate
(PLUS). With PLUS on a node that no source holds, transients stopped with
"timestep too small", and removing the resistor in a diagnostic copy let the
same run pass. Every MIM in the PMU has PLUS on a rail, which is why each
divider tap has a capacitor pair rather than one bypass capacitor per element
as the plan drew it. The storage MIMs were turned the same way, PLUS on gnd.

13. Floating nodes and free VSTORE in the PMU transients
========================================================

Other PMU transients stopped with "timestep too small" for three more causes:
internal nodes of series stacks whose devices are all off (the series logic
was removed), VSTORE fed through any impedance (the PMU benches drive it
directly), and long steps across the start-up of the bias core (a bench
source places a breakpoint every 0.25 us through the first 400 us). A bare
1 Mohm load did the same, and 10 pF of sensor capacitance is placed across
it. About one in eight mismatch samples of the thresholds bench still stops
this way at a comparator decision, mostly at ss_cold.

14. Limiter sense stack at femtoamps
====================================

The limiter's sense stack of 4 um diode-connected PMOS carried femtoamps at
0.1 V each, and no operating point converged. The elements were widened to
80 um, which carries tens of picoamps at tt.

15. Limiter common-mode loop
============================

The first limiter fed its tail from a replica of the shunt, while the shunt
itself mirrors the amplifier's diode load. That common-mode loop had a gain of
0.5 to 0.8 at the 1 uA feed, flattened the loop gain near -0.55 up to about
10 MHz and left 13 degrees to 20 degrees of phase margin. The replica is now
1/267 of the shunt and feeds a long diode with a 3.4 pF MOS capacitor to gnd,
which puts that loop's pole near 6 kHz at 1 uA and 45 kHz at 19 uA, below the
main crossover (38 kHz and 440 kHz). A MOS filter capacitor to vdd was tried
first and coupled VSTORE into the tail.

16. Limiter leakage and clamp polarity
======================================

An NMOS shunt leaked through its off-state gate, which sat at the tail
voltage of about 0.4 V, tens of nA at ff_hot. A PMOS shunt held off at VSTORE
replaced it. The reference detector of the start-up clamp leaked 30 nA at
1.4 V through a 0.5/5 um pull-up and is now a stack of 0.3/10 um devices. A
PMOS that held the shunt gate high beat the 3 nA tail at ff_hot, so the clamp
never engaged. It was removed, and vref now gates the whole tail.

17. Stability bench operating point
===================================

A plain operating point of the limiter loop fails (gmin and source stepping
both fail) and the transient operating point lands on false states. The
stability bench settles each feed from 0 V in a transient, seeds the
operating point with the settled values and prints a margin only if VSTORE
lands within 5 mV of the settled value. With the reference on the loop the
operating point never converged, so during the AC analysis vref and vbias are
held by sources at the values that the real reference settled to, and the
loop gain leaves out the reference's own response to VSTORE. At ss_cold the
operating point still lands at a false state and no margin is printed.

18. Sign of the rectifier current in the limiter benches
========================================================

The first limiter run printed a sink ratio of -9.9 because the limiter,
stability and power-up benches read the rectifier current with the wrong
sign. The sign was corrected in all three.

19. Leakage bench control script
================================

The first leakage bench printed no figure at ff_hot for two script faults.
Measurements of the first pass were read after ``reset``, which leaves them
in the previous plot, and a comparison written with ``>`` in a ``let`` line
was taken as an output redirection. The first pass now stores its results
in control variables before ``reset``, and ``let`` comparisons use ``gt`` and
``lt``.

20. Planted divider fault stopped the simulator
===============================================

A first planted fault wired the divider's lower-threshold switch to the wrong
tap. The PMU then oscillated between the taps and the thresholds bench
stopped with "timestep too small" at tt, which is a crash and not a caught
fault. The planted fault was moved to the storage array (thin-oxide MOS
capacitors), which fails node_leakage cleanly (339 uA at ff_hot in a patched
copy).

21. Breakpoint source for the bias-core start-up
================================================

The 800-point PWL that places a breakpoint every 0.5 us through the first
400 us of the PMU benches was replaced by a PULSE source with a breakpoint
every 0.25 us. With it, 17 of 30 ss_cold mismatch samples of the thresholds
bench stopped at the start-up instead of 10, so the PWL was restored.

22. Figures that differ from the plan
=====================================

Sizing the first cut gave these figures where the plan budgets others. They
were listed as open items before, and are kept here because none is an
unmet row.

* The plan's L-section efficiency 1/(1 + (Qrec + Qm)/30) is first order. At
  the rectifier's match point it gives 37%, where the L-section solved with
  the 68 nH inductor of Q 30 gives 31%, so the model solves the L-section
  exactly.
* RF runs at a 10 ps maximum step cost 45 s to 55 s per simulated
  microsecond on one core, not the 20 s of the plan's first tally.
* The first reference drew about 20 nA at tt against the plan's 15 nA. The
  PMU total of 24.7 nA met its 60 nA row (the first cut's CI run).
* sg13_hv NMOS in inversion gives 4.2 fF/um2 at 1.2 V rather than the plan's
  4.7, and the storage falls to 0.54 nF at 0.5 V.
* Each divider tap is held by its own pair of MIMs to vdd and gnd, not by a
  bypass capacitor per element, because a MIM with its top plate on a free
  node stops the transient (entry 12).

23. Rectifier layout: split PMOS and a loose capacitor strap
============================================================

The first LVS of the drawn rectifier found 24 PMOS where the schematic has
16. The PMOS source bar stopped at x = 16.65 um, short of the second
device's outer source finger, so that finger floated and each two-finger
device split in two. The bar now reaches 16.95 um. The same run found the
top plate of the antn series capacitor apart from rfn, because the
TopMetal1 strap overlapped the plate by only 0.14 um and Magic did not join
them. The strap now overlaps it by 2.5 um.

24. Rectifier layout: minimum-area pads
=======================================

DRC of the first drawn rectifier found 32 M1.d, 16 M2.d and 2 TM1.a
errors. The gate-contact pads were under minimum area (0.072 um2 of Metal1
against 0.09 um2, 0.084 um2 of Metal2 against 0.144 um2), and the strap of
the antn capacitor left a TopMetal1 neck under 1.64 um. The pads are now
0.3 um x 0.32 um (Metal1) and 0.3 um x 0.5 um (Metal2), and the strap is
taller.

25. Extracted against schematic rectifier current
=================================================

Once drawn, the rectifier schematic lost its wire-load estimates, and the
extraction bench compares the extracted netlist with that bare schematic.
It gives 13.1% at tt (9.429 uA extracted, 8.336 uA schematic), 12.4% at
ss_cold and 36.9% at ff_hot (signoff sim of the extraction bench at each
corner). With the first cut's estimates still in, the schematic gave
9.392 uA at tt, within 0.4% of the extracted figure. The extracted
capacitance on the RF lines is what the 68 nH match was tuned with, so the
bare schematic is detuned, most at ff_hot. The circuit was not changed, and
the stretch row extracted_current_change stays unmet.

26. Reference stacks without a defined current
==============================================

With the breakpoint source removed, the thresholds bench stopped with
"timestep too small" at xpmu.xref.pbias (tt, mismatch sample 1, 15.56 ms).
The internal nodes of the unit PMOS stacks of the reference had no defined
current while pbias sat at vdd during the core's start. Each stack is now
one long device, and no PMU deck carries a breakpoint source. The single
devices put vref 40 mV low, which the output diode (0.5 um x 8 um) restored
to 0.956 V at tt. All 30 mismatch samples at tt and at ss_cold then gave a
figure (signoff sim of the thresholds bench with 30 samples at each corner).

27. Start-up that senses the core current
=========================================

The start-up capacitor injected about 2.4 nA on a 100 us ramp, which
depends on the ramp rate, and one ss_cold sample settled to only 34.8%.
Node running is now pulled up by one unit of core current and down by half
a unit, and while it is low the start-up injects into pbias, resets the
ready timer and clears ready. vbias carries 2 pF, so it holds during a dip
while pbias collapses. With it, 10 mismatch samples at ss_cold settled
within 0.35%, and a 10 ms ramp settled within 0.0005% (signoff sim of the
startup bench).

28. Brown-out with ready held high
==================================

In a dip of VSTORE to 0.5 V the ready timer kept its charge and vref fell
to 0.53 V, so the load turned on at 1.02 V during the restore. A first
detector on vref alone lost to its sink because vbias held 0.4 V. The
core-current detector of entry 27 now clears ready, and the brownout bench
passes at tt and ss_cold. At ff_hot it still fails (1.163 uA of load
current), because at 0.5 V the one-unit PMOS copy still beats half a unit
of sink. A sink of 0.6 to 0.75 unit passed at all three corners, but at 0.6
two tt mismatch samples of the thresholds bench held running near the trip
of the start-up inverter, where the injection closes a loop, and crawled
without finishing. The ratio went back to 0.5. Hysteresis on the start-up
inverter is the fix still to make.

29. Threshold spread over process and temperature
=================================================

The threshold follows one sg13_hv NMOS threshold, so process alone spans
about 131 mV at the node (upper 1.1956 V at ff and 0 C, 1.3593 V at ss and
70 C), against a window of 150 mV. vref rises about 0.32 mV/K at tt. Every
sizing of the ladder tried (mirror lengths, follower width, core ratio,
output diode) moved vref and its drift together, and nulling the drift
pulled vref 35 mV or more below the 0.95 V that the limiter knee needs.
The mismatch sigma at the node is still about 27 mV over 30 samples, since
no device was enlarged. A reference with a smaller process spread, or
larger matched devices, is still needed.

30. Leakage bench stop in the rectifier
=======================================

Without its 0.5 us step limit the leakage bench stopped with "timestep too
small" at xdut.xrect.xs3_b (ff_hot, 0.93 ms), a coupled node of a rectifier
stage whose only DC paths with the RF off are devices in deep cut-off. The
step limit stays in that deck until the stage has a defined DC path there.

31. Reference relaxing at 1.6 V
===============================

At ff_hot the limiter bench printed no sink ratio, because vref wandered
between 0.924 V and 0.974 V with a period near 170 us. The reference alone,
with its supply ramped to 1.6 V, did the same. The vref detector of the
start-up (XPK, 0.45 um x 10 um, source on vdd) saw a source-gate voltage
of 0.67 V there and beat its four-unit sink, so running fell, the start-up
injected, and the core relaxed. XPK is now 0.3 um x 40 um. The reference
alone then held vref at 0.9200 V to 0.9201 V from 1 ms to 3 ms (ff_hot,
1.6 V), the limiter bench gave a sink ratio of 9.72 at ff_hot, and the
startup bench settled within 0.25% on every one of 30 mismatch samples at
tt, ss_cold and ff_hot (signoff sim of each bench). A first try that put a
diode drop in series with XPK left too little drive at 1.2 V, and the core
settled to only 60% at ss_cold.

32. Start-up clamp left floating after hand-over
================================================

The powerup bench at tt stopped at 1.583 ms with "timestep too small" at
vst, the moment ready switched, and the stability bench at tt found no
operating point at the 1 uA feed even when seeded from the full feed. It
fell back to VSTORE at 0.053 V and a loop gain of 0.000153. Once en falls,
XMs1, XMs2 and XMsw of the start-up clamp are all off, and s1 and s2 were
held only by leakage (s2 still drifted from 1.10 V to 1.18 V after 3.5 ms).
Two weak sg13_hv PMOS pull-ups (0.3 um x 4 um, gate en) now tie s1 and s2
to VSTORE while the clamp is off, and draw at most about 45 nA while en
falls. The stability bench then gave 59.7 deg at tt, 63.3 deg at ss_cold
and 46.3 deg at ff_hot, and the powerup bench a peak of 1.480 V, 1.535 V
and 1.429 V (signoff sim of each bench at each corner). The ff_hot margin
is the same as before the pull-ups.

33. Power-up and stability run times
====================================

The powerup bench at ff_hot ran past its 8 minutes. With the reference of
entry 31 not yet fixed, vref rose to 1.69 V, running relaxed, and the
limiter kept its shunt off while VSTORE reached 2.45 V, so 0.5 ms of the
transient took 110 s. With entry 31 the 3.5 ms transient takes about 20 s.
Most of the rest was the two RF runs of 1400 periods that give the Norton
equivalent. The rectifier settles from its held charge within 400
periods, so powerup now averages over periods 400 to 700, which moves the
currents by less than 0.01% and the Norton resistance by less than 0.2%.
stability averages over periods 600 to 1000, later because its output
resistance comes from a 0.2% difference of two currents, and its Norton
resistance is unchanged to five digits. powerup now takes 146 s to 154 s
a corner and stability 183 s to 187 s (signoff sim, one run a corner).

34. Hysteresis on the start-up inverter
=======================================

A Schmitt inverter was tried in place of XSB1 and XSB2, with trips near
0.79 V rising and 0.37 V falling at 1.2 V. The lower falling trip made the
brown-out harder to see, and with half a unit of sink, or with 1 um x
6.67 um, the ff_hot brownout bench still gave 1.1886 uA. A sink of 1 um x
5.33 um detected the dip at every corner (3.0e-05 to 3.3e-05 uA, signoff
sim of the brownout bench at tt, ss_cold and ff_hot), but the start-up then
failed. At tt the core entered a limit cycle near 250 kHz with vref at
1.10 V, and two startup samples did not finish in 9 minutes. The injection
pulses pump vbias on its 2 pF above its running value, so the sink beats
the one-unit copy, running falls and the injection fires again. The change
was reverted, and brownout_load_off at ff_hot stays at 1.1886 uA.

35. Sink ratio of the core sense
================================

The ratio of the core-sense sink does not follow W/L. With pbias and vbias
at their tt values, a 1 um x 8 um sink carries 0.59 of the 1 um x 4 um unit,
1 um x 5.33 um carries 0.81, 3 um x 16 um carries 1.20 and 2 um x 8 um 1.36,
because the narrow unit loses current at its channel edges. A sink of 3 um
x 16 um held running low, and ready never rose at any corner. With one
unit copy against one sink the ratio has a mismatch sigma near 10%, which
leaves little room between the 0.75 unit that the ff_hot brown-out needs
and the vbias overshoot during start-up (scratch copies of the brownout
bench). The sink stayed at 1 um x 8 um.

36. Current-limited start-up injection
======================================

A diode-connected NMOS under XMS, so that the injection fades as pbias
nears its running value, started the core cleanly at tt and ff_hot with a
1 um x 4 um diode. At ss_cold the injection then reached only about the
running current, starved was held until 2.1 ms, and ready came after the
2.99 ms at which the brownout bench reads it. Two diodes in series did not
start the core, and a 10 um x 1 um diode gave the limit cycle of entry 34
at ff_hot. The change was reverted. Entries 28 and 34 to 36 are the
attempts on brownout_load_off at ff_hot, which stays open.

37. Matching of the threshold chain
===================================

A split of the mismatch at ss_cold over 30 seeds, one device group at a
time, gave these contributions to the 27.0 mV sigma of the upper
threshold at the node.

========================================  ===========
Group                                     Sigma (mV)
========================================  ===========
Core (XN3 10.6, XP1 6.4, XP3 5.9)         16.6
Ladder sinks XSK1 to XSK4                 11.5
Output diode and source XMO, XPO          5.9
Comparator input pair                     4.1
Ladder diodes XMA                         3.8
Comparator mirror                         2.25
Ladder sources XPA                        2.2
Followers XMB                             1.2
Divider                                   0.1
========================================  ===========

The core dominates, because a mismatch of XN3, or of XP1 against XP3,
reaches all four ladder steps alike. The core was then built as four unit
cores in parallel, XMO as 2 um x 50 um, and the comparator pair and mirror
with four times the area. The sigma fell to 13.6 mV at ss_cold (1.3118 V to
1.3651 V) and 13.4 mV at tt, at 44.2 nA of quiescent current. The upper
threshold at ss and 70 C rose to 1.3716 V, and the ss_cold reference
start-up error went to 19.6% (35.1% on one sample), and with the old
output diode it was still 5.3% (signoff sim of the thresholds, quiescent
and startup benches). The change was reverted. Entries 29 and 37 and the
sizings of entry 29 are the attempts on the threshold window, which stays
open with the figures of entry 29.

38. Limiter sense stack of sg13_hv elements
===========================================

The limiter loop had no operating point at ss_cold with any gmin or source
stepping, because its long sense stack of sg13_hv elements carried only
0.86 pA at 1.47 V there and ran three decades apart over the corners. The
stack is now three long sg13_lv PMOS diodes, each near threshold at the
knee, so its current spreads only from about 2 nA (ss_cold) to 8 nA
(ff_hot), and the operating point converges at every corner.

39. Limiter loop broken at the wrong point
==========================================

A loop broken at the sense port left the limiter's own supply path closed,
which gave VSTORE a negative local resistance and the open loop a
right-half-plane pole. The amplifier output (ctrl) and the shunt gate
(gate) are now separate ports of the limiter, joined at the instance, and
the stability bench injects between them by double injection. A
capacitive ratio at the tap first built as 8:12, the wrong way round, was
turned to 16:6 so that the tap follows two thirds of VSTORE above the
stack's own pole.

40. Limiter amplifier lengths and margin
========================================

Long amplifier devices, chosen to cut the offset, raised the gain at ctrl
and left 17 to 23 deg of phase margin. The pair now has L = 1 um (XMip 20 um
wide, XMin 40 um) and the mirror L = 2 um, which gives 46 deg to 63 deg
(entry 32), and the limiter's own offset is about 4 mV sigma at the tap.

41. Knee spread with vref
=========================

The knee sits near 1.55 times vref, so it carries the process spread and
the mismatch of the reference (about 19 mV sigma at vref). On the whole
sign-off run the knee spans 1.3715 V to 1.6040 V over 90 samples, with 24
outside 1.42 V to 1.55 V, and nominal devices give 1.536 V at ss_cold and
1.424 V at ff_hot. The work on the limiter's own offset (entries 38 to 40)
leaves about 4 mV sigma of it, so the knee waits for the reference of the
threshold window (entries 29 and 37), and limiter_knee stays open.

42. Cycle bench at ss_cold
==========================

With the current-sensing start-up, ready comes later at ss_cold, and the
cycle bench there printed no figure, because ready was still low when the
RF started at 2.5 ms. The RF now starts at 3 ms. The run at ss_cold then
took 8.4 minutes in the whole sign-off run, over the 8 minutes that a
single run may take. The threshold search now ramps at 0.15 V/ms instead
of 0.1 V/ms, and its pass, with the RF off, holds the step to 0.5 us
instead of 0.1 us. Without any step limit the bench stopped at
xdut.xrect.xs3_b (tt, 69 us into the second pass), and with 0.5 us also in
the second pass it stopped there once the RF had come on (tt, 3.011 ms),
so the second pass holds 0.25 us, and the RF stops 5 mV above the
threshold found in the first pass instead of 10 mV. The bench then took
3.4 minutes at tt and 5.6 minutes at ss_cold, and gave 1.0707 V and
1.1081 V at load release (signoff sim of the cycle bench, one run a corner).

43. Model stage relation between powers
=======================================

The first model held a Thevenin stage (open-circuit voltage and output
resistance, from the two held outputs at each power) and interpolated it
linearly in the RF amplitude between the characterised powers of -22, -18,
-14 and -8 dBm. Rp falls from 114 kohm to 2.4 kohm over that range, so
the fixed-point iteration for the amplitude also swung between two values
and never settled at -18 dBm. With bisection in its place the model gave
-19.57 dBm at tt, 0.33 dB below the transistors' -19.24 dBm, because the
open-circuit voltage bends sharply between -22 and -18 dBm. The model now
interpolates the log of the current at 1.2 V, the log of the stage
resistance and the log of Rp along parabolas through neighbouring points,
and gives -19.19 dBm from the same block runs (scratch runs of the model
bench at tt).

44. Cycle bench RF stop
=======================

Entry 42 stopped the RF 5 mV above the threshold found in the first pass.
The specification's cycle removes the RF once the node is 10 mV above the
threshold, so the bench stops there again. The RF is then on for 0.88 us at
tt, and the run took 2.3 minutes (signoff sim of the cycle bench at tt).

45. Model mismatch samples
==========================

The model first drew its eight mismatch samples from seeds 101 to 108.
They gave an upper-threshold sigma of 9.2 mV at tt, where the 30 samples of
upper_threshold_mismatch gave 27.4 mV, so the model's yield would have
been far too kind. The deck itself was not at fault, since with seeds 1 to 3
it repeats those rows' samples to 0.1 mV. Eight samples carry a wide
spread of sigma, so the model now takes ten samples from seeds 1 to 10, the
first ten that the mismatch rows run, which give 36.9 mV at tt (values of
a signoff sim of the thresholds bench at tt).

46. Comparator trip beyond the model's ramp
===========================================

The model's comparator deck ramped the input difference over +/-30 mV and
stepped to a fixed 10 mV for the delay. With the input pair drawn unequal
(the planted model fault) the trip moves to about 51 mV, the ramp never
crossed it, and the model stopped with no figure instead of reporting a
moved threshold. The ramp now spans +/-80 mV, and a second run steps to
10 mV beyond the trip point that the first found. The noise run's check
that the first stage has gain was relaxed from 10 to 3 at the same time,
because the unequal pair has a gain of 9.8 at its trip.

47. Short threshold deck for the model's samples
================================================

The model's samples first ran a shorter copy of the thresholds bench that
stopped after the upper threshold. In the whole sign-off run of the model
at ss_cold, seed 3 stopped with 'timestep too small' at vload (7.55 ms),
at the load switch's turn-on, where the thresholds bench with the same seed
ran through. The samples now run the thresholds bench itself, whose
samples have all run through in the sign-off runs, at about 3 s more a
sample. The cause at vload in the shorter deck was not found, and the
load switch and its driver are unchanged.

48. Model bench run time
========================

With the thresholds bench for its ten samples, the model took 6.5 minutes
at ss_cold alone, close to the 8 minutes that one run may take once the
whole sign-off run shares the machine. The RF runs now settle for 60
periods and average over 120, in place of 80 and 150, and the model took
5.7 to 6.0 minutes at the three corners run side by side, with errors of
0.04 dB (tt), 0.07 dB (ss_cold) and 0.18 dB (ff_hot) against the
transistor search (signoff sim of the model bench at each corner).

49. Comparator delay
====================

The comparator must decide within 20 us at about 7 mV of overdrive at
ss_cold, the tap's share of the node's 10 mV overshoot once the RF is
removed. It had been judged from the thresholds bench at ten times its
ramp rate, where the thresholds moved out by 6 to 10 mV, which read as
about 30 us. A step of the input to 7 mV beyond the comparator's own trip
point, in the model's comparator deck, gives 14.9 us at ss_cold, 12.3 us
at tt and 9.4 us at ff_hot (scratch runs of that deck at each corner), so
the ramp figure holds the ramp's slow approach to the trip rather than the
decision itself. The step is now a row of its own, comparator_delay, which
the model bench prints at every corner.

50. Brown-out trip from the supply level
========================================

The core-current sense of entry 27 compares one unit of PMOS copy against a
fraction of a unit of NMOS sink, and at ff_hot the core still runs at 0.5 V,
so ready stayed high through the dip and the brownout bench gave 1.1886 uA
(entries 28 and 34 to 36). A trip that rests on the supply level now clears
ready. Node supply_ok is pulled up by a long sg13_hv PMOS (XPL, 1 um x
80 um) with its gate on gnd and its source on vdd, and pulled down by one
unit of vbias sink, which holds on its 2 pF through a dip. supply_ok
therefore falls where vdd no longer drives one unit through XPL, one PMOS
source-gate voltage in moderate inversion. Its inverse resets the ready
timer through a 4 um x 0.5 um NMOS and pulls ready_b high. It does not act
on running, because holding the start-up injection on through a slow ramp
pumps vbias as in entry 34. The reference alone, with its supply falling
at 9 V/ms, trips at 0.567 V (ff, 70 C) to 0.722 V (ss, 0 C), at up to
0.795 V (ss, 0 C) in a slow fall, and re-arms at 0.586 V to 0.759 V on the
way up (scratch runs at tt, ss, ff, sf and fs at 0 C and 70 C), so the trip
lies between the 0.5 V of the dip and the 0.9 V bottom of the range. The
brownout bench then passed at every corner and at 0 C and 70 C at each
(signoff sim of the brownout bench), and the core-current sense is left for
a dead core at power-up.

51. Copies of the enlarged bias core
====================================

With XN3 and the ladder sinks drawn as single 5 um x 20 um fingers, the
1 um x 4 um copies of vbias in the comparator, the start-up and the limiter
carried 1.09 nA instead of 2.31 nA at tt, and the comparator took 23 us
(ff_hot) to 39 us (ss_cold) to decide at 7 mV of overdrive (scratch runs of
the model's comparator deck). A narrow NMOS loses current at its channel
edges (entry 35), so XN3, XN4 and the sinks are now drawn in fingers of the
unit's width (ng=5), which gives 2.12 nA in a 1 um x 4 um copy. PMOS copies
of the 5 um x 20 um XP1 carry 1.25 times its current, so the copies that
must keep their current (XPS, the timer source and the ready pull-up) are
1.5 times longer. The comparator tail is four units instead of two, and the
comparator then decides within 8.0 us (ff_hot), 9.6 us (tt) and 11.1 us
(ss_cold) with the final reference of entry 54.

52. High-current lock of the bias core
======================================

After entry 51, ss_cold mismatch sample 9 of the thresholds bench stopped
with 'timestep too small' at vload at 2.45 ms. The core sat at vbias 0.69 V
with vref at 1.14 V while running fell and rose again, so the start-up
injection kept pulling pbias down and the core never left its high-current
state. The core-sense sink (XNS) was half a unit, and at that current its
NMOS copy beat the one-unit PMOS copy. XNS is now 1 um x 12 um, about a
third of a unit, and the same sample ran through (scratch copies of the run
with 1 um x 12 um and 1 um x 16 um). The brown-out no longer relies on
this sense (entry 50).

53. Tap select and stops at pbias
=================================

Once the comparator pair and mirror carried four times their area, three
of 30 ss_cold mismatch samples of the thresholds bench stopped with
'timestep too small' at xpmu.xref.pbias, at the moment the load turned on
(9.1 ms to 9.3 ms). The divider's select then stepped vtap by 165 mV within
a few nanoseconds into the larger pair, and the tail kicked vbias and vref.
With longer steps (5 us and 10 us in place of 2 us) more samples stopped,
and a 0.1 pF load on vtap moved the threshold by 30 mV. The select inverter
and both tap switches are now 4 um long, so vtap moves in about 50 ns, and
all 90 ss_cold samples of the threshold rows ran through (signoff sim of the
thresholds bench with 30 samples at ss_cold). The thresholds bench keeps its
2 us step.

54. Threshold window, third attempt
===================================

This is the third recorded attempt on upper_threshold_mismatch and
startup_load_off_crossed, after entries 29 and 37. The usable window of the
upper threshold is 1.207 V to 1.37 V (the architecture, section 3.4), and
the process spread alone takes about 134 mV of its 163 mV.

The output diode is now an sg13_hv PMOS (1 um x 275 um, body on source) in
moderate inversion over two PTAT steps, in place of an NMOS over four. In
moderate inversion its own drift is small enough for two steps to cancel
most of it near vref 0.99 V, where the NMOS output nulls its drift only
below 0.92 V (entry 29) and four steps under the PMOS only near 1.06 V
(scratch runs of the reference alone at tt, 0 C and 70 C). A second unit of
sink on the upper step carries the output current, because with one unit
the follower was left with about 0.375 of a unit. The bias core (XP1, XP2, XP3, XN3, XN4) and the ladder
sinks carry 25 times the area of the first cut at the same W/L, and the
self-cascode pair (XN1, XN2) as well, because once the output ran in
moderate inversion the absolute core current reached vref, and that pair
alone gave 7.5 mV of the 8.5 mV sigma of vref (12 seeds of the reference
alone at ss_cold, with and without its mismatch). The ladder diodes carry
4 times their area, the comparator pair and mirror 4 times (entry 51). The
divider is a stack of 17 elements with its taps at 13 and 15, so the upper
threshold is 1.3077 times vref, and vref rose from 0.956 V to 0.987 V at
tt.

The nominal upper threshold is given in the following table (signoff sim of
the thresholds bench on signoff/hoorf.toml and signoff/skewed.toml, no
mismatch).

=========  ========  ========  ========
Process    0 C (V)   27 C (V)  70 C (V)
=========  ========  ========  ========
tt         1.2983    1.2949    1.2811
ss         1.3579              1.3401
ff         1.2392              1.2219
sf         1.2600    1.2559    1.2428
fs         1.3368    1.3338    1.3200
=========  ========  ========  ========

vref drifts by -9.6 mV (ff) to -12.1 mV (ss) from 0 C to 70 C, about
-0.15 mV/K at every corner, which is about 14 mV at the node against the
budget of 8 mV (scratch runs of the reference alone at each corner). The
sigma of the upper threshold at the node over 30 samples is 7.1 mV at tt,
6.9 mV at ss_cold and 8.1 mV at ff_hot, against 27 mV before and the
budget of 5 mV (signoff sim of the thresholds bench with 30 samples at each
corner). The samples span 1.3440 V to 1.3706 V at ss_cold, 1.2051 V to
1.2385 V at ff_hot and 1.2807 V to 1.3080 V at tt. The row
upper_threshold_mismatch therefore still misses, by one ss_cold sample at
1.3706 V. At ss and 70 C the samples span 1.3263 V to 1.3539 V and at ff
and 0 C 1.2249 V to 1.2522 V, so the new row
upper_threshold_crossed_mismatch misses at ss and 0 C and at ff and 70 C
(1.2051 V), and one ff, 0 C sample stopped with 'timestep too small' at
pbias at the load's turn-on (6.65 ms), as in entry 53. Hysteresis stays
between 164.3 mV and 194.3 mV and the lower threshold at or above 1.0399 V
on every sample.

At ff and 0 C the upper threshold is now 1.2392 V, so the startup bench
keeps the load off there, and startup_load_off_crossed is met with at most
2.7e-05 uA at every corner and temperature. The reference settles within
0.036% 1 ms after the ramp on every ss_cold sample. The quiescent current
is 31.6 nA at tt against 22.8 nA before, and node_leakage gives 55.0 nA at
ff_hot (signoff sim of the startup, quiescent and leakage benches). The
knee of the limiter follows vref and moves to 1.5235 V at tt, 1.5969 V at
ss_cold and 1.4439 V at ff_hot (signoff sim of the knee bench), so the
limiter's own ratio must come down by about 3% to keep the knee centred.

The remaining gap is about 4 mV. Nulling the drift at every corner would
take about 8 mV off the spread, and a sigma of 5 mV another 6 mV. The
drift follows the centre, since XMO's length sets both, so a null at the
present centre needs a divider ratio near 1.29 with vref near 1.0 V, which
the comparator's headroom at the lower threshold does not allow with an
NMOS pair.

55. PMU bench run times
=======================

The startup, brownout and quiescent benches now take 10 us steps in place
of 2 us, which moves their figures by less than 1.5% (quiescent at tt) and
their thresholds not at all. The thresholds bench keeps 2 us, because at
10 us and at 5 us its steps were too long for the tap select (entry 53),
and its ramp rate stays. The limiter, now connected to vref and vbias as in
the harvester, costs the thresholds bench about 5 s of its 15 s. One run at
tt takes the CPU times in the following table (ngspice on one thread, the
run folder of a signoff sim, before on commit 91c8454).

==========  ==========  =========
Bench       Before (s)  After (s)
==========  ==========  =========
thresholds  7.3         15.1
startup     6.2         4.1
brownout    3.3         5.3
quiescent   7.3         3.6
==========  ==========  =========
