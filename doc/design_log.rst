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

50. Model characterised beside the compared point
=================================================

The model bench characterised the rectifier with the output held at the
1.2 V of the sensitivity and at 1.0 V, and compared its prediction with a
search that reused the model's own deck with 60 and 120 settling periods.
The prediction at 1.2 V was then an interpolation of runs at that voltage
between powers, and model_agreement tested little else. The rectifier is
now held at 1.25 V and 1.15 V, so the chain relation carries the current
to 1.2 V, and the transistor figure comes from the sensitivity bench's own
deck (1100 periods, the last 700 averaged), started from the model's
answer with the model's slope of ln(I) against power as its first step.

The first model of this kind gave -19.42 dBm at tt, against a first search
run at that power that gave 1.103 uA instead of 1.2 uA. Each power had held
1.25 V for one segment and then stepped to 1.15 V in the same run, and
after the step the stage capacitors discharged into the output for
hundreds of periods, so the second segment's average was 15% high:
2.309 uA at -18 dBm, against 2.013 uA with 1.15 V held from the start and
2.004 uA at 1.2 V (scratch runs of the model's rectifier deck at tt). Each
held voltage is now a run of its own, started near its steady state, at
the same number of periods.

51. Charge time at ss_cold
==========================

The model's charge time through the upper threshold at -8 dBm was 0.88 us
at ss_cold against 2.43 us in the cycle bench. The cycle bench charges the
node from a bench source while the rectifier is idle, and the rectifier's
stage nodes are then far below their running values. A scratch deck of the
rectifier and storage alone, charged like the cycle bench to 1.285 V and
held there for 3 ms before -8 dBm was applied, left the stage outputs at
0.02 V to 0.21 V at ss_cold and at 0.03 V to 0.67 V at tt. At ss_cold the
node then did not move for about 1 us, until the RF had filled the stages
below the top one, and charged at about 17 mV/us after that, the model's
settled 17.7 uA into about 1 nF. At tt it started at once. The node took
1.96 us to rise 15 mV at ss_cold and 0.87 us at tt in those runs. The
model keeps the settled current from the start, which is the case of a
node that the rectifier has charged itself, so it is unchanged, and the
datasheet gives this reason beside its comparison with the cycle bench.

52. Threshold yield window
==========================

model_threshold_yield took the upper threshold row's 1.13 V as the lower
bound of the upper threshold and ran at tt only. The start-up row holds the
node at 1.2 V with the load off, so an upper threshold must also clear
1.2 V plus the comparator's decision overdrive. The model now reads the
usable window from the start-up bench's hold (1.2 V), the comparator
deck's overdrive (7 mV) and the threshold rows, which gives 1.207 V to
1.37 V with the specification's hysteresis and lower-threshold limits, and
the row runs at every corner. With the present thresholds it gives
0.9627 at tt, 0.8789 at ss_cold and 0.7146 at ff_hot (signoff sim of the
model bench at each corner), so it stands in signoff/pending until the
threshold chain meets its budget.

The planted comparator fault was caught by that row at tt alone. At every
corner it would cost three model runs, so the fault now fails
comparator_offset, a row held to tt on the comparator trip point that the
model bench measures (2.1 mV to 2.8 mV at the three corners). On a copy
with the fault applied the model bench gave 51.06 mV there, and the
model's yield fell from 0.9627 to 0.7964 (signoff sim of the model bench
at tt on the patched copy).

53. Model bench run time
========================

A run of the sensitivity bench's deck takes 1100 periods against the 180
of the old search, so the model bench had to save runs elsewhere. A grid
of six powers from -22 dBm to -8 dBm was run once at each corner (signoff
sim of the model bench with a longer time limit), and the model was solved
again on every subset of those powers. Of the three-power grids, -20, -18
and -8 dBm moved the prediction least, by 0.004 dB at tt and 0.025 dB at
ss_cold and ff_hot, and the grid now holds those three. Runs of 40 and 80
periods in place of 60 and 120 moved no current of that grid by more than
0.7% (0.03 uA at ss_cold and -20 dBm) and the prediction by under
0.001 dB (scratch runs at ss_cold and ff_hot). The search starts at the
model's answer with the model's slope, and ended after one run at ss_cold
and two at tt and ff_hot. The threshold, comparator, noise and quiescent
runs need nothing from the RF runs, so they run beside them in a second
ngspice process.

The bench then took 5.1, 3.3 and 5.5 minutes at tt, ss_cold and ff_hot,
with 6.9, 5.3 and 7.2 CPU-minutes, against 4.5 minutes and 4.4 CPU-minutes
at ss_cold before (signoff sim of the model bench at each corner, one at a
time, with other work on the machine). The sensitivity bench now starts
at -19.2 dBm with a slope of 0.6 per dB and ended after two runs at tt
instead of three, 3.8 CPU-minutes, which pays for part of the model's
longer search.

54. Unsettled and out-of-order bench figures
============================================

rectifier_drive and the sensitivity search measured the two halves of
their averaging window but printed the figure whatever the halves showed,
and the cycle bench printed its times without checking that the load came
on after the RF was removed. Settled runs differ between the halves by at
most 0.03% in rectifier_drive (signoff sim at ss_cold, and the sign-off
runs at the three corners) and by at most 0.14% in the sensitivity search
(the model bench's searches at the three corners), so both now withhold a
figure whose halves differ by more than 1%. In a copy with the tolerance
set to 0.0001%, both printed no figure and their rows failed (signoff sim
of each at tt on the copy). The cycle bench prints only if
the RF was removed and the load enabled after that. It gave 1.0707 V,
1.1081 V and 1.0307 V at load release at tt, ss_cold and ff_hot, with RF-on
times of 0.883 us, 2.425 us and 0.833 us (signoff sim of the cycle bench at
each corner).

55. Device stress at the maximum input power
============================================

The soa bench held the rectifier output at 1.6 V at -8 dBm, and hv_stress
was taken from the power-up bench, where every terminal difference lies
between gnd and the node, so it repeated the node's peak. No row covered
inputs above -8 dBm. The soa bench now runs at 0 dBm available, the
maximum input power that the datasheet can state, in three steps: one RF
run of the rectifier into a held 1.5 V gives its current, an operating
point of the storage, reference and limiter fed by that current gives
the node, and a second RF run of rectifier, storage, reference and
limiter starts there with the node free. Each RF run lasts 300 periods
and is read over its second half (entry 57). Over that window the node
drifts by the equivalent of 0.41 uA to 0.43 uA on its 1 nF,
against about 60 uA of rectifier current, so the operating point holds.
hv_stress is now the largest terminal difference of the limiter's
sg13_hv devices other than the node itself. The figures are from signoff
sim of the soa bench at each corner (rectifier extracted).

=========  ==========  ==========  ==========  ==========  ===============
Corner     Current     Node        lv gate     lv drain    hv (limiter)
=========  ==========  ==========  ==========  ==========  ===============
tt         60.59 uA    1.4814 V    0.6231 V    0.5062 V    1.4814 V
ss_cold    61.28 uA    1.5378 V    0.6980 V    0.5893 V    1.5378 V
ff_hot     58.87 uA    1.4283 V    0.5387 V    0.4244 V    1.4283 V
=========  ==========  ==========  ==========  ==========  ===============

The largest hv difference is the gate-source voltage of the start-up
clamp's pull-ups, whose gate (en) sits at gnd once the reference is up
(at ff_hot, s1 to gnd, which the pull-ups hold at the node).
The limiter's sg13_lv sense diodes see at most 0.51 V. The held 1.6 V at
-8 dBm gave 0.6064 V and 0.5078 V at ss_cold (sign-off run of 309a55f), so
0 dBm is the harder case, and the -8 dBm run was dropped. The node stays
below 1.6 V at 0 dBm at every corner (row max_power_node).

56. Weak-field power-up stops
=============================

With storage, PMU, limiter and load fed from an empty node by 1.2 uA, 2 uA
and 4 uA through 1 Gohm, the transient stops with "timestep too small" at
vst when the largest step is 1 us (tran 1u), in 4 of 6 runs at ss_cold and
ff_hot and in 6 of 12 at the crossed corners. With the 0.2 us print step of
the power-up bench every run goes through. The waveforms up to each stop
(scratch runs of the same deck with every node saved) show two events.

* The reference core's start (ss_cold at 4 uA, 125.6 us, node 0.87 V, and
  ff and 0 C at 1.2 uA, 0.296 ms). vbias and the ladder steps rise by
  0.14 V within the last five steps. The same stop comes at the same time
  with the limiter removed, so its cause lies in the reference.
* The ready edge (ss_cold at 1.2 uA, 3.168 ms; ff_hot at 2 uA, 1.396 ms,
  and at 4 uA, 1.129 ms; ff and 0 C at 4 uA, 1.758 ms). ready_b falls
  through the output inverter and ready starts to rise when the run stops.
  At ss_cold and 1.2 uA the run goes through with the limiter removed.

Neither stop is at the start-up clamp's hand-over, which ends long before
the ready edge, or at the load switch's edge, which comes after it. The
stops at the ready edge need the limiter in the circuit, but no single
part of it is the cause. At ss_cold and 1.2 uA, scratch copies without
the clamp's upper diode (XMs1), or without its switch and the lower
pull-up (XMsw, XMso2), run through, while copies without the lower diode
(XMs2), without the detector (en tied to gnd), with the detector as one
long device, or without the amplifier's tail still stop at the ready
edge. Without the whole clamp the runs at ss_cold and 1.2 uA and at
ff_hot and 4 uA go through, but the clamp is what holds the node while
vref is low.
The outcome turns on small changes anywhere on the node, so no circuit
fix was found in the limiter, and the cause is taken to lie in the ready
edge itself. The weak_powerup bench of make crossings runs the three
feeds at the crossed corners with a 1 us print step and no step limit,
and its stops are listed in signoff/pending.

The same runs show that before ready the comparator draws about 1.2 uA
once the node is above the upper threshold (1.18 uA at 1.37 V, ss_cold,
ready low, from a scratch copy with each PMU block on its own supply
probe). ready_b then holds o2 low through XMO3 while the first stage
turns XMO1 fully on. At a 1.2 uA feed the node stalls at 1.371 V until
ready rises. The quiescent row at 1.2 V is not affected, because the
node is then below the threshold.

57. Run time of the RF benches
==============================

One sign-off run sat at its budget of 150 CPU-minutes. The RF runs of the
limiter, power-up and stability benches averaged the rectifier current
over windows later than its settling needs. A scratch run of the
rectifier at -8 dBm into held outputs (tt, 1400 periods at the 10 ps
step) gave these averages.

==========  ============  ============  ============  ============  ============
Output      200 to 400    300 to 500    400 to 700    600 to 1000   760 to 1400
==========  ============  ============  ============  ============  ============
0.80 V      19.1047 uA    19.1068 uA    19.1085 uA    19.1097 uA    19.1101 uA
1.55 V      18.8752 uA    18.8769 uA    18.8782 uA    18.8793 uA    18.8797 uA
1.60 V      18.8577 uA    18.8593 uA    18.8607 uA    18.8612 uA    18.8616 uA
1.65 V      18.8398 uA    18.8414 uA    18.8427 uA    18.8438 uA    18.8441 uA
==========  ============  ============  ============  ============  ============

Both currents of a pair drift alike while the rectifier settles, so their
difference, which sets the Norton resistance, is the same over 300 to 500
periods as over 600 to 1000 (35.5 nA between 1.55 V and 1.65 V). The
limiter bench now averages over 400 to 700 periods instead of 760 to 1400,
and the power-up and stability benches over 300 to 500 instead of 400 to
700 and 600 to 1000. The soa bench of entry 55 replaces a run of 1400
periods with two of 300, whose figures at tt equal those of two runs of
400 to four digits (0.6231 V and 0.5062 V of lv stress, node 1.4814 V,
60.59 uA held). A 20 ps step was also tried, and moved the
current by -0.42% for about 30% less time, so the step stays at 10 ps.
signoff sim of each bench before and after at tt gave these figures.

=========  ==========================  ==========================
Bench      Before                      After
=========  ==========================  ==========================
limiter    sink_ratio 8.35403          sink_ratio 8.35429
stability  59.74 deg (Rn 2816.9 kohm)  59.73 deg (Rn 2816.9 kohm)
powerup    peak 1.480163 V, Rn 3229.7  peak 1.480162 V, Rn 3232.3
           kohm, ready 1.476899 V      kohm, ready 1.476899 V
=========  ==========================  ==========================

At the other corners the shortened benches gave 46.26 deg (ff_hot) and
63.29 deg (ss_cold), sink ratios of 7.2187 (ss_cold) and 9.7158 (ff_hot),
and power-up peaks of 1.5352 V (ss_cold) and 1.4288 V (ff_hot), against
46.29 deg, 63.31 deg, 7.21825, 9.7156, 1.535163 V and 1.4288 V in the
sign-off run of 309a55f. The CPU time of one run at tt, read from the
process table while the machine was shared, fell from 209 s to 94 s
(stability), from 143 s to 67 s (limiter), from 159 s to 131 s (powerup)
and from 141 s at -8 dBm to 86 s at 0 dBm (soa, 139 s with two runs of
400 periods, and 89 s and 99 s at ss_cold and ff_hot).

58. Limiter knee, third attempt
===============================

The knee sits near 1.55 times vref, so it carries vref's process spread
of about +/-5% against the +/-4.4% of its window. Diode drops at 3 nA over
process (scratch operating points at 27 C) show that short channels move
about twice as far as long ones.

===========================  ===========  ===========  ===========
Diode at 3 nA                ss           tt           ff
===========================  ===========  ===========  ===========
sg13_lv PMOS 0.3u x 80u      505.6 mV     448.0 mV     383.1 mV
sg13_lv NMOS 0.15u x 0.13u   364.4 mV     269.0 mV     185.6 mV
sg13_lv NMOS 0.3u x 40u      223.4 mV     179.7 mV     135.5 mV
sg13_hv NMOS 0.3u x 0.45u    569.5 mV     488.8 mV     407.7 mV
sg13_hv NMOS 0.3u x 4u       571.0 mV     527.5 mV     481.9 mV
===========================  ===========  ===========  ===========

A sense stack of one long sg13_hv NMOS diode (0.3 um x 3 um) above four
short sg13_lv NMOS diodes (0.3 um x 0.13 um) was tried in a scratch copy
of the limiter. The short diodes sit at vref plus the pair's offset, so
the long diode's drop follows the difference of the two thresholds, and
the knee becomes about 1.25 vref plus that drop. The knee bench gave
these knees with the reference of this design (ss_hot and ff_cold are
the crossed corners of make crossings).

=================  ===========  ===========  ===========  ===========  ===========
Sense stack        tt           ss_cold      ff_hot       ss_hot       ff_cold
=================  ===========  ===========  ===========  ===========  ===========
Three lv PMOS      1.4788 V     1.5362 V     1.4239 V     1.5773 V     1.3820 V
NMOS, compensated  1.4898 V     1.4776 V     1.4800 V     1.5168 V     1.4377 V
=================  ===========  ===========  ===========  ===========  ===========

With 30 mismatch samples at each corner (signoff sim of the knee bench),
3 of 90 samples fell outside 1.42 V to 1.55 V (worst 1.4175 V at ss_cold),
against 24 of 90 with the lv PMOS stack. The limiter's own share of the
spread rose from a knee-to-vref ratio sigma of 0.0042 to 0.013 to 0.017,
because the short diodes match poorly, and the sink at 1.40 V reached
25.6 nA at ff_hot (12.8 nA before) against the 20 nA of the architecture.

The change failed on the loop. The elements of the new stack differ, so
its small-signal ratio (about 0.8, from equal nUt/I per diode) is not its
DC ratio (0.66), and the capacitive divider can follow only one of them.
With the 2:1 capacitors the 1 uA loop at ff_hot, whose crossover (53 kHz)
lies near the stack's pole, kept 32.5 deg (signoff sim of the stability
bench). Capacitors from sense only gave 57.6 deg at ff_hot, 61.8 deg at tt
and 59.5 deg at ss_cold (a scratch copy of the stability bench with its
Norton values), but then the tap followed the 100 us ramp of the knee
bench to 1.30 V with a gain near 0.95, reached 1.25 V, and the short
diodes discharged it only to 1.15 V in 1.4 ms, so the limiter sank 37 uA
to 88 uA at 1.30 V and no knee was found on any of 30 ss_cold samples. The
limiter was left as it was.

A next attempt should keep the stack's small-signal and DC ratios equal,
for example two long diodes above four short ones of the same drop, so
the 2:1 capacitors stay valid. With moderately short bottom diodes
(0.15 um x 2 um moves +79 mV at ss) the process terms from the table
cancel to within about 15 mV at ss and ff, which leaves the mismatch
of the short diodes to be bought with area. With the reference that
nulls vref's drift, its spread stays threshold-referred (about +/-5%), so
the lv PMOS stack would give about 1.40 V at ff and 1.55 V at ss before
any mismatch, and the limiter_knee row cannot be met without the knee's
own compensation.

59. Brown-out trip from the supply level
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

60. Copies of the enlarged bias core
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
(ss_cold) with the final reference of entry 63.

61. High-current lock of the bias core
======================================

After entry 60, ss_cold mismatch sample 9 of the thresholds bench stopped
with 'timestep too small' at vload at 2.45 ms. The core sat at vbias 0.69 V
with vref at 1.14 V while running fell and rose again, so the start-up
injection kept pulling pbias down and the core never left its high-current
state. The core-sense sink (XNS) was half a unit, and at that current its
NMOS copy beat the one-unit PMOS copy. XNS is now 1 um x 12 um, about a
third of a unit, and the same sample ran through (scratch copies of the run
with 1 um x 12 um and 1 um x 16 um). The brown-out no longer relies on
this sense (entry 59).

62. Tap select and stops at pbias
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

63. Threshold window, third attempt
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
4 times their area, the comparator pair and mirror 4 times (entry 60). The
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
pbias at the load's turn-on (6.65 ms), as in entry 62. Hysteresis stays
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

64. PMU bench run times
=======================

The startup, brownout and quiescent benches now take 10 us steps in place
of 2 us, which moves their figures by less than 1.5% (quiescent at tt) and
their thresholds not at all. The thresholds bench keeps 2 us, because at
10 us and at 5 us its steps were too long for the tap select (entry 62),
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

65. Model and model_yield benches
=================================

The model bench ran its PMU runs (nominal thresholds, ten mismatch samples
of the thresholds bench, comparator, .noise and quiescent) in a second
ngspice process beside its RF runs. The sign-off reads its CPU budget from
the wall time of each run folder, which a folder with two processes at once
under-reports. Run one at a time, the bench took about 6.9 minutes at tt on
an idle machine (RF grid 78 s, PMU runs 108 s, search 225 s), too close to
the 8 minutes that one run may take while the whole sign-off shares the
machine.

The bench is now two benches of the same script, each running one ngspice
process at a time and writing its own JSON file in its run folder. No
result passes between them. The model bench keeps the elements, the RF
grid, the prediction, the sensitivity search, the nominal thresholds, the
comparator, the quiescent current, the node timing and the area, and
model_agreement, comparator_delay and comparator_offset still read it.
model_yield runs the nominal thresholds, the ten mismatch samples, the
comparator and .noise, and gives the threshold yield on the usable window,
which model_threshold_yield now reads. The nominal thresholds and the
comparator run in both (21 s of the model bench at tt), and gave the same
1.29487 V and 1.11169 V in each.

The two benches were run once at tt, at the same time and beside other
simulations on the machine (signoff sim of each bench at tt). The model
bench took 380 s with 375 CPU-seconds, of which the RF grid took 90 s, the
search 257 s and the thresholds, comparator and quiescent runs 25 s. It
gave a sensitivity error of 0.057 dB (-19.184 dBm predicted, -19.241 dBm
from the search), a comparator delay of 9.57 us and an offset of 2.075 mV.
model_yield took 179 s with 176 CPU-seconds and gave a threshold yield of 1
with an upper-threshold sigma of 8.564 mV. Its time limit is 6 minutes. The
search is now the bulk of the model bench. With the planted comparator
fault applied to a copy, the model bench gave an offset of 51 mV at tt and
comparator_offset failed (signoff sim of the model bench at tt on the
patched copy, 387 s).

66. Knee with the reference that nulls vref's drift
===================================================

The merged reference holds vref nearly flat over temperature and cuts its
mismatch, but leaves its process spread, so the knee of the three-diode lv
PMOS stack now misses the window at ss_cold on every sample. The knee bench
gave these figures, the sink taken at 1.40 V (signoff sim of the knee
bench with 30 samples at tt, ss_cold and ff_hot, and nominal runs at
ss_cold with temp=70 and at ff_hot with temp=0).

=============  ===========  ===========  ===========  ===========  ===========
Figure         tt           ss_cold      ff_hot       ss, 70 C     ff, 0 C
=============  ===========  ===========  ===========  ===========  ===========
vref           0.985 V      1.035 V      0.929 V      1.026 V      0.942 V
vref sigma     5.2 mV       5.1 mV       5.3 mV       --           --
knee, mean     1.5213 V     1.5946 V     1.4416 V     1.5873 V     1.4505 V
knee sigma     8.3 mV       8.1 mV       8.6 mV       --           --
largest sink   7.8 nA       5.1 nA       13.3 nA      5.4 nA       10.7 nA
=============  ===========  ===========  ===========  ===========  ===========

The knee is 1.54 times vref at every corner, with the tap about 28 mV
(27 mV at 0 C, 32 mV at 70 C) above vref. 30 of 90 samples lie outside
1.42 V to 1.55 V (all of ss_cold, 1.5782 V to 1.6094 V). vref moves +50 mV
at ss and -56 mV at ff, which the ratio turns into +73 mV and -80 mV at the
knee against a half-window of 65 mV, while temperature moves it only
10 mV to 13 mV from 0 C to 70 C. The stack was left as it was.

67. Limiter knee, fourth attempt
================================

Following entry 58, stacks of equal small-signal and DC ratio were
compared in a scratch DC deck of the stack alone at the five corners, with
the tap held at the vref of entry 66 plus the pair's offset. That deck
gave 1.5195 V, 1.5930 V, 1.4415 V, 1.5870 V and 1.4505 V for the lv PMOS
stack, within 1 mV of the knee bench. With k top diodes over 2k bottom
ones the knee moves by 1.5 times the tap's shift plus k times the
difference of the top and bottom diodes' process shifts, so a bottom
diode must move about 37 mV more than a top one at ss (k = 2). Only the
short sg13_lv NMOS, whose halo raises its threshold at the shortest
length, moves that far. The knees of the stacks tried are given below,
with the stack current at 1.40 V and ff_hot in the last column.

=========================================  ========  ========  ========  ========  ========  =======
Sense stack (top over bottom, W/L in um)   tt        ss_cold   ff_hot    ss, 70 C  ff, 0 C   1.40 V
=========================================  ========  ========  ========  ========  ========  =======
3 lv PMOS 0.3/80                           1.5195 V  1.5930 V  1.4415 V  1.5870 V  1.4505 V  8.5 nA
2 lv PMOS 0.3/0.5, 4 lv NMOS 0.15/0.13     1.4928 V  1.4794 V  1.4665 V  1.4843 V  1.4541 V  33.7 nA
2 lv NMOS 0.3/40, 4 lv NMOS 0.15/0.13      1.3347 V  1.2756 V  1.5564 V  1.3156 V  1.3463 V  28.7 nA
3 lv PMOS 0.3/0.5, 6 lv NMOS 0.15/0.13     1.4867 V  1.4186 V  1.4684 V  1.4261 V  1.4641 V  4.8 nA
2 lv PMOS 0.3/1, 5 lv NMOS 0.3/0.13        1.4290 V  1.4299 V  1.3727 V  1.4361 V  1.3657 V  10.9 nA
2 lv PMOS 0.3/1, 3 hv NMOS 8/0.45          1.4810 V  1.5261 V  1.4495 V  1.5798 V  1.3829 V  19.5 nA
=========================================  ========  ========  ========  ========  ========  =======

Stacks that mix long and short diodes at unequal current densities gain a
PTAT term from the log of their W/L ratio, which is why the long lv NMOS
top and the hv NMOS bottom drift by 80 mV to 200 mV over temperature.
The stack of two lv PMOS (0.3 um x 0.5 um, wells on their sources) over
four lv NMOS (0.15 um x 0.13 um, in isolated p-wells with the body on the
source) held its nominal knee within 39 mV over all five corners, with a
small-signal ratio of 0.64 to 0.67 against a DC ratio of 0.68 to 0.69, so
it was put in a scratch copy of the limiter with the 2:1 capacitors.

With 30 mismatch samples at each corner (signoff sim of the knee bench at
tt, ss_cold and ff_hot) the process spread was gone but the mismatch of
the minimum-size diodes was not. The sink is taken at 1.40 V.

=============  ===========  ===========  ===========
Figure         tt           ss_cold      ff_hot
=============  ===========  ===========  ===========
knee, mean     1.4945 V     1.4926 V     1.4664 V
knee sigma     28.1 mV      15.5 mV      31.9 mV
lowest knee    1.4462 V     1.4670 V     1.4135 V
highest knee   1.5624 V     1.5375 V     1.5463 V
largest sink   5.9 nA       3.6 nA       60.0 nA
=============  ===========  ===========  ===========

5 of 90 samples fell outside the window (worst 1.4135 V at ff_hot and
1.5624 V at tt), and the sink at 1.40 V reached 26.7 nA to 60.0 nA at
ff_hot against the 20 nA of the architecture, section 3.5. The stability,
limiter and leakage benches were not run on it. The limiter was left with
its lv PMOS stack.

68. Knee compensation in the sense stack
========================================

A diode sense stack on the kit's devices cannot both cancel vref's process
spread and keep the sink at 1.40 V below 20 nA. The terms against the
65 mV half-window are these.

* Process. vref moves +50 mV and -56 mV (entry 66), +73 mV and -80 mV at
  the knee of a fixed ratio. Only a stack whose bottom diodes move about
  37 mV more than its top ones can cancel it, and only short sg13_lv NMOS
  at 0.13 um do (entry 67), which leaves about 28 mV between the corner
  means.
* Current. Such a stack cancels the process shift by letting its current
  follow the bottom diodes' thresholds, so the current at ff_hot is about
  28 times that at tt. Minimum-size bottom diodes already draw 27 nA to
  60 nA at 1.40 V and ff_hot.
* Mismatch. vref and the amplifier leave about 8.3 mV of sigma at the knee.
  With the corner means 14 mV from a centred knee, the rest (51 mV) must
  hold three sigma over 90 samples, so the stack may add about 15 mV of
  sigma. The minimum-size diodes add 27 mV to 31 mV, which needs about 3.7
  times their area. At the short length that carries the compensation the
  area can grow only in width, which raises the current by the same
  factor, to about 100 nA to 220 nA at 1.40 V.

A lower drop per bottom diode (five or six of them) cuts the current but
turns the small-signal ratio away from the DC ratio (0.72 to 0.76 against
0.68), the failure of entry 58, and left the ff corners 57 mV to 90 mV
below tt in the scratch deck. The compensation was therefore moved to the
amplifier's pair, whose devices carry no stack current (entry 69).

69. Limiter knee, fifth attempt: compensating pair
==================================================

The knee is 1.5 times the tap's balance point, vref plus the pair's
offset, so a pair whose vref-side threshold moves further over process
than its tap-side one cancels vref's spread without touching the stack.
A scratch deck of the pair alone (tail 60 nA, output held) gave the
offsets of sg13_lv NMOS pairs. A long tap-side device against a short
vref-side one moves the offset by about -57 mV at ss_cold and +58 mV at
ff_hot, and the ratio of their W/L trades the offset at tt against its
drift over temperature. sg13_hv pairs moved it only by about 25 mV.

In a scratch copy of the limiter, XMip became an sg13_lv NMOS 3.5 um x
10 um and XMin an sg13_lv NMOS 20 um x 0.13 um (two fingers), with the
three lv PMOS diodes and the 2:1 capacitors kept. At ss_cold the limiter
then sank 15.5 uA at 1.30 V and no knee was found, because the lv inputs
leave the tail near vref - 0.3 V and the hv PMOS mirror (4 um x 2 um)
could not carry the tail with the headroom left. A tail raised by the
shunt, still on from power-up, pulled both inputs into triode (md 0.373 V,
tail 0.372 V) and held the shunt on. With the mirror at 16 um x 1 um the
knee bench gave these nominal knees (signoff sim of the knee bench at tt,
ss_cold and ff_hot, and at ss_cold with temp=70 and ff_hot with temp=0).

=============  ===========  ===========  ===========  ===========  ===========
Figure         tt           ss_cold      ff_hot       ss, 70 C     ff, 0 C
=============  ===========  ===========  ===========  ===========  ===========
knee           1.5019 V     1.4780 V     1.5046 V     1.5165 V     1.4560 V
sink at 1.40   7.0 nA       4.3 nA       12.4 nA      5.4 nA       10.7 nA
=============  ===========  ===========  ===========  ===========  ===========

With XMip 4 um wide, 30 mismatch samples at each corner all met the
window (1.4446 V to 1.5043 V, signoff sim of the knee bench at tt, ss_cold
and ff_hot). The limiter then failed on its gain at the full feed. The
limiter bench gave a sink ratio of 0.5573 at ff_hot (0.6555 with the
mirror at 16 um x 2 um), against 8.354 before, because the tap side
(W/L 0.35) left weak inversion with the tail of the full feed and its
offset grew by about 65 mV between 1 uA and 10 uA of sink. With both
inputs at three times their W/L (XMip 5.25 um x 5 um, XMin 60 um x 0.13 um
in six fingers) the sink ratio at ff_hot rose to 2.3085, but the shunt's
gate then reached the tail at ss_cold, and the stability bench found a
loop gain of 0.599 at the full feed there. The lv inputs leave the gate
a swing about 0.3 V smaller than the hv ones did, so the shunt is now
16 um wide (20 fingers) with its replica doubled, which keeps the tail at
the same share of the shunt current.

This design was kept. The runs below are signoff sims of the knee bench
(30 samples at each corner, and the two crossed corners nominal), the
stability and limiter benches at the three corners, and the leakage bench
at ff_hot. The sink is taken at 1.40 V.

===================  ===========  ===========  ===========  ===========  ===========
Figure               tt           ss_cold      ff_hot       ss, 70 C     ff, 0 C
===================  ===========  ===========  ===========  ===========  ===========
knee, mean           1.5097 V     1.4867 V     1.5095 V     1.5257 V     1.4639 V
knee sigma           8.0 mV       7.6 mV       8.3 mV       --           --
lowest knee          1.4913 V     1.4692 V     1.4906 V     --           --
highest knee         1.5229 V     1.5003 V     1.5234 V     --           --
largest sink         7.8 nA       5.1 nA       13.3 nA      5.4 nA       10.7 nA
phase margin         66.67 deg    79.84 deg    59.14 deg    --           --
sink ratio           3.3626       2.6904       4.2983       --           --
node leakage         --           --           55.03 nA     --           --
===================  ===========  ===========  ===========  ===========  ===========

All 90 samples lie inside 1.42 V to 1.55 V, with at least 26.6 mV to
spare (ff_hot sample 3, 1.5234 V), and limiter_knee is met. The sink ratio
fell from 8.354 to 2.690 at its worst corner. The soa bench at ff_hot
gave a node peak of 1.5635 V at 0 dBm, 1.5635 V on the limiter's hv
devices and 0.5217 V on its lv ones (signoff sim of the soa bench at
ff_hot), and it was not run at tt or ss_cold.

70. Stability bench operating point at 1 uA
===========================================

The stability bench seeded its operating point at 1 uA with the node,
vref, vbias, gate and tap of the full-feed state. With the sg13_lv pair
that point failed gmin and source stepping at ss_cold, and the transient
operating point that ngspice fell back on left the node at 34 mV (signoff
sim of the stability bench at ss_cold). A transient of the same loop with
the feed stepped down settled at 1.4714 V, so the state exists. The bench
now steps the feed from the full feed to 1 uA in a 3 ms transient and
seeds the operating point with the node, vref, vbias, gate, tap, tail, md
and ad and the reference's internal nodes at its end, from which the
operating point converges at every corner. The seeds name the
reference's internal nodes, so a rename there must be carried into the
bench.

71. Power-up stop at the ready edge, ff_hot
===========================================

With the compensating pair the power-up bench at ff_hot stops with
"timestep too small" at vst at 0.738 ms (signoff sim of the powerup bench
at ff_hot), where the same bench with the limiter of entry 66 gives a peak
of 1.4657 V and 1.4438 V at ready. A scratch copy with every node saved
shows the limiter's nodes smooth up to the stop (node 1.5138 V, gate
0.935 V, tap 1.0089 V) and ready half-way up its edge, as in the stops
of entry 56. The node is now held about 70 mV higher at ff_hot, where the
knee moved from 1.44 V to 1.51 V, and the outcome at the ready edge turns
on such small changes on the node. At tt and ss_cold the bench goes
through, with peaks of 1.5562 V and 1.5555 V and ready at 1.5186 V and
1.5241 V. No fix was found in the limiter, so powerup_peak and
powerup_ready at ff_hot stand in signoff/pending.

72. RF step of the rectifier and sensitivity benches
====================================================

With the model's transistor search, the PMU mismatch rows and the knee
rows added, a sign-off run of every configuration on the machine shared
with other simulations summed 205.7 CPU-minutes before the model bench,
whose three runs passed their 8 minutes, and the sensitivity run at tt
took 8.1 minutes (run-times of that run). The rectifier_drive deck, which
the extraction bench also runs, and the sensitivity deck now take a 20 ps
step instead of 10 ps. At tt, rectifier_drive then gave 9.3789 uA against
9.42888 uA (0.5% less), and the sensitivity search -19.2075 dBm against
-19.2415 dBm (0.034 dB), with one RF run of 56 s in place of two runs of
about 114 s each (signoff sim of each deck at tt). Both moves lie under
1% and 0.05 dB, and both rows keep a margin of several dB or microamps.

73. Comparator current before ready
===================================

Before ready, ready_b held o2 low through XMO3 while the first stage, with
the node above the upper threshold, turned XMO1 fully on. The comparator
then drew about 1.2 uA (1.18 uA at 1.37 V, ss_cold, entry 56), and with a
1.2 uA feed the node stalled near 1.37 V until ready rose (1.3962 V peak
at ss and 0 C with fast passives, 1.4000 V at ss and 70 C, signoff sim of
the weak_powerup bench on the crossed corners). A small PMOS (XMH) now
pulls o1 to vdd while ready is low, which cuts XMO1, so the first stage
takes only its tail from the pull-up and o2 rests low on XMO2 and XMO3.
Once ready rises, o1 leaves vdd at the first stage's own slew rate. The
decision at 7 mV of overdrive then takes 9.66 us (tt), 11.28 us
(ss_cold) and 8.00 us (ff_hot), against 9.6 us, 11.1 us and 8.0 us before
(scratch runs of the model's comparator deck at each corner).

Without the crowbar the node climbs at 1.2 uA to the limiter before ready
rises. At ss and 0 C with fast passives it peaks at 1.6268 V, so
weak_powerup_peak now misses there (limit 1.6 V), because the limiter's
knee at that corner lies above the window (limiter_knee in the pending
list). The other eleven runs peak between 1.4366 V and 1.5923 V (signoff
sim of the weak_powerup bench on the crossed corners after entry 75).

74. Start-up loop and stops at the core's start
===============================================

pbias, running and starved form a loop through XPS, the XSB inverter and
XMS, with only 3 fF and 2 fF of wire load on running and starved. While
starved is high, XMS holds pbias near 20 mV, so XPS carries microamperes
and only XND, on vref_low, holds running low. As vbias rises, vref_low
falls and running leaves gnd within a few steps, and at ff and 0 C with a
2 uA feed the weak-field power-up stopped there with "timestep too small"
at vst (0.210 ms, node 0.741 V, running rising from 1.8 mV to 9.9 mV in the
last four 1 us steps while pbias sat at 20 mV, scratch copy of that run
with every node saved). This is the reference core's start of entry 56.
The same loop sets pbias, where the stops of entry 62 are named, and a
small change anywhere in the PMU moved those stops from one event to the
next. running now carries 0.1 pF of MIM (8 um x 8 um, top plate on gnd),
which makes it the loop's dominant pole. One unit of XPS still lifts
running within microseconds, and a dead core pulls it down through a third
of a unit in about 0.1 ms, which the brown-out does not rely on (entry
59).

75. Load switch turn-on
=======================

With the fix of entry 74, two weak-field runs still stopped with
"timestep too small" at vst at the load's turn-on (ff and 0 C at 4 uA,
1.420 ms, and ss and 0 C with fast passives at 4 uA, 1.854 ms). In both,
ready had just risen and o2 had started to rise. The switch gate then fell
from vdd to gnd in 2.8 ns (90% to 10%) through XC2 of the load driver. On
ff, 0 C sample 7 of the thresholds bench, which stopped at pbias at the
same edge (6.649 ms), the run went through with the switch gate held at
vdd or with 1 pF in place of the sensor's 10 pF (scratch copies of that
run). XC2 is now 0.45 um x 100 um, so the gate falls in 0.50 us. The
sensor's inrush peak only drops from 27 uA to 21 uA, so it is the edge
and not the charge that mattered (scratch copies with every node saved).
Both 4 uA runs then ran through, and all 12 weak-field runs reach ready
(signoff sim of the weak_powerup bench on the crossed corners).

76. Stops left at the load's edges
==================================

After entry 75, four mismatch samples of the thresholds bench still stop
with "timestep too small" at a load edge: ss, 70 C sample 8 at vload at
the turn-on (8.798 ms), ff, 0 C sample 6 at vload at the turn-off
(14.195 ms), and, with the settle cut to 3.5 ms in a scratch copy of the
bench, ss_cold samples 10 and 24 of 30 at the turn-off (pbias at
10.323 ms and vload at 10.271 ms). In sample 6, saved in full, o2 was
passing the output inverter's trip point, and the other stops fall at the
same edges. From there the decision, ctrl, the tap select and
vtap close a loop back into the comparator that regenerates through nodes
of a few femtofarads, and a small change to any part of it moves the stop
from one run to another. With XC2 back at 2 um, sample 6 went through.
With 54 fF of MIM on o2, samples 8, 6 and 10 went through (scratch copies
of those runs, sample 24 not tried) and the comparator decided in
10.45 us (tt), 12.12 us (ss_cold) and 8.83 us (ff_hot), but the weak-field run at ff and 0 C with
4 uA then stopped at vst at the ready edge (1.419 ms, signoff sim of the
weak_powerup bench on the crossed corners), so the capacitor was taken out
again. The cause at the load's edges is therefore not yet found, and the
stops are listed in the pending list.

77. Figures after entries 73 to 75
====================================

The nominal upper thresholds are those of entry 63 to 0.1 mV, at 27 C and
at 0 C and 70 C (ss at 70 C 1.3402 V, ff at 0 C 1.2392 V). The instances added
in entries 73 and 74 shift the mismatch draw of every later device, so
the samples below are a new draw of the same spread and not a change of
it. The figures are given in the following table (signoff sim of the
thresholds bench with 30 samples at each corner).

=======  =========  =========  =================  ==========  ===============
Corner   Upper (V)  Lower (V)  Hysteresis (mV)    Upper       Upper sigma
                                                  samples (V) (mV)
=======  =========  =========  =================  ==========  ===============
tt       1.2949     1.1116     183.3              1.2788 to   6.0
                                                  1.3048
ss_cold  1.3579     1.1646     193.3              1.3424 to   5.8
                                                  1.3677
ff_hot   1.2219     1.0535     168.4              1.2036 to   6.6
                                                  1.2326
=======  =========  =========  =================  ==========  ===============

Every one of the 90 samples gave a figure, with the lower threshold at or
above 1.0390 V and the hysteresis between 164.6 mV and 194.9 mV. One
ff_hot sample lies below 1.207 V (1.2036 V). At 0 C, 30 samples at tt and
30 at ss gave figures (ss up to 1.3677 V), and 9 of the first 10 at ff
(1.2340 V to 1.2492 V, sample 6 stopping as in entry 76). At ss and 70 C,
11 of the first 12 samples gave 1.3237 V to 1.3501 V (sample 8 stopping).

The startup bench meets its rows at every corner, at 0 C and 70 C and on
30 ss_cold samples (settling error at most 0.035%, load at most
2.7e-05 uA), and the brownout bench at every corner and temperature (load
at most 3.3e-05 uA). The quiescent current is 31.6 nA at tt, the node
leakage 55.0 nA at ff_hot, and the cycle bench gives 1.098 V at tt
(signoff sim of each bench). All 12 weak-field runs reach ready, and the
node peaks between 1.4366 V and 1.6268 V (entry 73).

78. Maximum input power with the compensated limiter
====================================================

With the limiter of entry 69, the soa bench at 0 dBm gave a node of
1.63405 V at ss_cold, above the 1.6 V of max_power_node, against 1.5635 V
at ff_hot (sign-off run of every configuration on a clean clone). The
compensated pair puts the knee at ss_cold near 1.487 V, and at 0 dBm
(61 uA held at 1.5 V) the shunt there no longer sinks the current below
1.6 V. The stated maximum input power is therefore -5 dBm, where the node
reaches 1.5535 V at ss_cold with 0.6394 V of lv gate stress and 0.5352 V
of lv drain stress (signoff sim of the soa bench at ss_cold at -5 dBm).
A 0 dBm maximum needs a larger shunt at ss_cold.

79. Slow-charge bench range
===========================

With the reference of entry 63, the upper threshold at ss_cold rose to
1.358 V, and the slow-charge bench, whose 100 nA charge of the node ran
until 4.8 ms, stopped at 1.331 V before the threshold, so its rows found
no load turn-on there (sign-off run on a clean clone). The run now lasts
6 ms, which takes the node to about 1.40 V, and gave 1.308 uA of load
current and a partial turn-on of 0.505 us at ss_cold (signoff sim of the
slow_charge bench at ss_cold).

80. Load-edge stops with the compensated limiter
================================================

In a sign-off run on a clean clone, with the limiter of entry 69 loading
vref, the thresholds bench at ss_cold stopped with 'timestep too small' at
vload at the load's turn-on (9.158 ms) on the nominal devices, and sample
14 at pbias at the turn-off (11.703 ms), so the nominal threshold rows at
ss_cold and the model bench there gave no figure. With the 54 fF on o2 that
entry 76 had taken out, every ss_cold and ff_hot sample ran through and
tt sample 27 stopped at vload at the turn-on (7.881 ms). With the same
capacitor and XC2 back at 2 um, the tt samples ran through but ss_cold
sample 21 (9.190 ms) and ff, 0 C sample 6 stopped (signoff sim of the
thresholds bench at each corner with 30 samples and the crossed rows, on
scratch copies). The capacitor is kept with the long XC2, because it
leaves the fewest stops and keeps the nominal rows, and the comparator
then decides within 12.1 us at ss_cold. The stops move from one sample to
another with every change near the load's edges, as in entry 76, so their
cause is still not found, and the mismatch rows that tt sample 27 leaves
without a figure stand in the pending list.

81. Thresholds bench run time
=============================

The thresholds bench runs 139 times in one sign-off run of the hoorf
configuration and 33 more in the model_yield bench, so it carries the
largest share of the CPU budget. After the upper threshold the node now
drops from 1.40 V to 1.25 V in 150 us, above every lower threshold (at most
1.1724 V on the samples of the clean-clone CI run of commit 1d199f0), and
then falls at 50 mV/ms as before, which shortens each run from 21 ms to
17.35 ms. A first version that also cut the settling before the ramp from
5 ms to 3.5 ms made ss_cold samples stop at the load's edges (signoff sim
of the thresholds bench at ss_cold with 30 samples), so the settling stays
at 5 ms. In the clean-clone CI run of commit 1d199f0 the bench took
24.3 CPU-minutes over its 139 runs, 10.5 s a run, against 15.1 s for one
run of the bench of entry 64 at tt on an idle machine. The two figures
come from different loads of the machine, so the saving of the drop alone
was not measured.

82. Solver tolerances for the nanoampere nodes
==============================================

The load-edge stops of entries 76 and 80 were a tolerance fault and not a
circuit one. The default abstol of 1 pA and chgtol of 10 fC are larger
than the currents and charges of the PMU's nodes, so the step control
crossed the 30 ns regeneration of the comparator, load driver and tap
select in one step of about a microsecond, and the Newton solve of the
PSP model returned NaN there, after which every retry started from it. The
node that ngspice named was the first in its list. Every configuration now
runs with abstol=1e-15 and chgtol=1e-17 beside method=gear and reltol=1e-4.
The cycle bench at ss_cold, which had stopped at xdut.xrect.xs3_b at the
load's turn-on, now releases the load at 1.1438 V, with 1.0918 V at tt and
1.0380 V at ff_hot (signoff sim of the cycle bench at each corner).

83. Stop guards taken out
=========================

With the tolerances of entry 82, each device or option that had been added
only against a stop was taken out and the benches that had stopped were
rerun.

- The step limits of the leakage (0.5 us), cycle (0.5 us and 0.25 us) and
  slow_charge (0.1 us) benches and the trtol of slow_charge are gone.
  leakage gives 35.96 nA at tt, 29.85 nA at ss_cold and 55.03 nA at
  ff_hot, slow_charge turns the load on fully at every corner (1.2474 uA,
  1.3080 uA and 1.1761 uA, with 0.517 us, 0.506 us and 0.557 us of partial
  turn-on), and cycle releases at the figures of entry 82 (signoff sim of
  each bench at each corner).
- The 0.1 pF on running (entry 74) is gone. Without it the startup bench
  meets its rows at every corner and at 0 C and 70 C, and on 30 samples at
  ss_cold (0.0086% to 0.0361%), with running switching once and starved
  twice in every run, so the start-up loop does not chatter. Every one of
  the 12 weak-field power-ups of the crossings reaches ready, with peaks
  from 1.4278 V to 1.5240 V (signoff sim of the startup bench at every
  corner and with 30 samples at ss_cold, and of the weak_powerup bench of
  the crossings configuration, before the taps were reworked).
- The 54 fF on the comparator's o2, the long pull-down of the switch gate
  and the slow tap select are taken up with the taps in entry 86.

The RF part of the cycle bench at ss_cold now sets the longest run of the
sign-off. In a profile of that run (ngspice on its own deck, with seven
other simulations on the machine), the threshold pass took 11 s and the
charge pass 443 s, of which nearly all is the 2.3 us with the RF on, at
153,443 time points and about 2.9 ms a point for the whole harvester. The
run took 462 s in signoff sim on the same loaded machine, under the 8
minutes that one run may take but with little margin. With the two
comparators of entry 85 the same run took 587 s (signoff sim of the cycle
bench at ss_cold, about six other simulations on the machine), over those
8 minutes. The KLU solver in place of Sparse 1.3 gave 204 s against 208 s
for the charge pass at tt, so the time goes into evaluating the devices at
each RF time point, and the bench is left as it is.

84. Threshold walk over load cycles
===================================

The load_cycles bench powers the PMU up as the thresholds bench does, then
cycles the node 50 times between 1.00 V and 1.40 V with 0.25 ms edges
(1.6 V/ms) and 25 us holds, and reads both thresholds in every cycle where
the switch gate crosses half of VSTORE. At ss_cold the comparator then
decides about 29 mV above its static upper threshold, about 13 mV below the
top of the cycle. On the circuits of commit b0777bc the walk was 6.496 mV
at ss_cold, 1.344 mV at tt and 2.496 mV at ff_hot (signoff sim of the
load_cycles bench at each corner on a copy with those circuits). At ss_cold
the thresholds moved apart (upper 1.3864 V to 1.3926 V, lower 1.1410 V to
1.1345 V). With 1 ms edges they moved together by 11.504 mV (upper 1.3691 V
to 1.3576 V, lower 1.1559 V to 1.1648 V, scratch copy of the ss_cold deck).

A copy of the ss_cold deck with a zero-volt source between each tap and its
select switch showed that the upper tap gave 13.5 fC to the select during
the rise and took 12.9 fC back during the fall, and the lower tap gave
22.5 fC and took 23.2 fC. At 1.6 V/ms the select therefore carried a net
0.5 fC to 0.8 fC a cycle from the upper tap to the lower one. This is
opposite to the sharing of vtap's own capacitance (about 45 fF), which
dominates at 0.4 V/ms. The comparator's input charge follows its state,
and its two decisions fall on different taps, so the select hands the
difference from one tap to the other. The run does not separate that from
the select's own channel charge. With ctrl held low in a further copy the
taps moved by +0.28 mV and -0.24 mV over 50 cycles in place of -4.8 mV and
+5.6 mV (at a 1.00 V node).

85. Fixed taps with a comparator each
=====================================

The divider has no select. The 13/17 tap drives one comparator and the
15/17 tap another, both against vref. The load driver holds a NOR latch,
which the upper comparator sets and a low output of the lower one resets.
Reset wins, so an unbiased or not-ready comparator holds the load off. A
break-before-make select would still move vtap's 45 fF across 0.15 V,
about 7 fC a switch or 25 pA at 1.8 kHz, against a stack that restores the
taps with picoamperes at ss_cold, so it was not built. With a second
comparator of the old size the quiescent current was 45.95 nA at tt
(signoff sim of the quiescent bench), so each comparator now has three
units of tail and one unit in its second stage. This gives 38.56 nA at tt,
63.21 nA of node leakage at ff_hot, a 14.08 us decision at ss_cold and a
2.608 mV offset at ss_cold (signoff sim of the quiescent, leakage and
model benches).

In a copy with zero-volt sources at the comparator inputs the taps moved
by less than 0.03 mV over 50 cycles at ss_cold, and the net charge through
each input was below 0.07 fC a cycle. The walk was 1.248 mV at ss_cold,
3.328 mV at tt and 3.968 mV at ff_hot, and 0.972 mV at ss_cold with 1 ms
edges. The lower threshold falls about 0.02 mV a cycle at ss_cold (4.77 mV
after 200 cycles) and 0.04 to 0.065 mV a cycle at tt (7.65 mV after 200
cycles), and at ff_hot both thresholds settle within 20 cycles, 4.0 mV and
2.1 mV low (scratch copies with 200 cycles at ss_cold and tt). Copies with
zero-volt sources in the stack at tt and ff_hot show that this charge
comes from the stack (0.1 fC to 0.18 fC a cycle into the lower tap at tt,
of 1.7 fC through each element) and not from the comparator inputs (at
most 0.02 fC). The taps start at their capacitive ratio after power-up and
settle toward the point where the stack's current balances over the
cycle. XL15 cut to 16.23 um gave 2.160 mV at tt and 3.456 mV at ff_hot
(signoff sim of the load_cycles bench on a copy), so it was not kept.

86. Devices kept against numerical stops
========================================

With abstol=1e-15 and chgtol=1e-17 the 54 fF on the comparator's o2 and
the tap select are out, and the switch gate's pull-down XC2 is back at
2 um. Every run gave a figure: all 139 runs of the thresholds bench
(signoff sim with 30 samples and the crossed rows), 30 ss_cold samples of
the startup bench (at most 0.0370%), the cycle bench at tt (1.10014 V) and
ss_cold (1.15336 V), and load_cycles at every corner. With 1 kohm in front
of VSTORE the thresholds bench at ss_cold also ran through but read the
upper threshold 11 mV low (1.3463 V against 1.3574 V). The sensor's inrush
at turn-on (about 21 uA) dipped the node where the reading is taken, so
the bench keeps driving the node directly and its comment gives that
reason.

87. Planted comparator fault with two comparators
=================================================

In a copy with the planted comparator pair-width patch, the model bench at
tt gave a comparator offset of 50.91 mV against its window of 5 mV, and
the thresholds bench at tt gave 1.3592 V and 1.1740 V, about 64 mV and
56 mV above the design's. No other corner was run.

88. Brown-out trip bench
========================

No bench read the trip of the supply-level detector of entry 59. The
brownout_trip bench powers the PMU up to 1.2 V, waits for ready, lowers the
node at 0.1 V/ms to 0.4 V, and prints the node voltage where ready crosses
half of it, only if ready was up before the fall and fell during it. The
trip lies between 0.6415 V (ff, 70 C) and 0.7979 V (ss, 0 C) (signoff sim
of the brownout_trip bench at each corner and at 0 C and 70 C at each). At
0.02 V/ms it moves by at most 1.8 mV (the same runs with rate=20). At sf
and fs it lies between 0.6470 V and 0.7783 V (ngspice runs of the deck that
signoff sim wrote at tt, with the sf or fs model section, at 0 C, 27 C and
70 C). At the trip vref is within 2 mV of the node, so vref has stopped
regulating well above it. The detector was left as it was.

89. Brown-out bench with ready checked in the dip
=================================================

The brownout bench checked ready only before the dip and at its end. It now
prints only if ready crosses half of the node between the start of the dip
and the node's return to 1.2 V. At ss, 0 C, supply_ok falls 15 us into the
dip, but ready and the timer reset run in weak inversion at 0.5 V. ready
falls only as the node rises again, at 0.617 V (3.1167 ms), and after
194 us when the dip lasts 2 ms (scratch runs of the ss_cold deck). At every
other corner and temperature ready falls at 0.5 V within 52 us. The load
peaks at 29 pA to 33 pA everywhere (signoff sim of the brownout bench at
each corner, 0 C and 70 C).

90. Extracted against schematic rectifier current, second look
==============================================================

extracted_current_change gave 9.95% at tt, 15.3% at ss_cold and 32.3% at
ff_hot (signoff sim of the extraction bench at each corner). The kit's
junction areas for one ng=2 device of 8 um equal the drawn fingers' totals.
The kit's model divides a device's outer fringe capacitance by ng, so one
ng=2 device had 8.72 fF of gate capacitance against 10.31 fF for its two
fingers (ac run at tt, 0.3 V gate). The extracted netlist without its wire
capacitors gave 8.974 uA at ff_hot against 7.189 uA for the schematic.
Each device is now written as its two fingers with the drawn junctions,
which keeps LVS clean. The change is now 0.001% at tt, 9.75% at ss_cold and
6.0% at ff_hot, and signoff run of the rectifier configuration passes.
Most of what is left is the substrate capacitance of the RF lines, about
33 fF each. Without it the extracted current is 8.515 uA at ss_cold and
8.294 uA at ff_hot. The schematic cannot carry it, because LVS fails on an
ideal capacitor and the MIM model has no plate capacitance.

91. Limiter stress and current
==============================

The soa bench now also gives the stress of the limiter's sg13_lv devices,
the amplifier pair and the sense diodes. At -5 dBm they reach at most
1.037 V of gate stress and 0.518 V of drain stress (signoff sim of the soa
bench at each corner). hv_stress_v equals the node peak, because the off
start-up clamp spans the whole node. The quiescent bench prints the
limiter's own current beside the PMU's, 3.998 nA against 31.602 nA at tt
(signoff sim of the quiescent bench at tt).

92. Model current between its grid powers
=========================================

The model interpolated the current at the reference voltage, the stage
output resistance and Rp against the RF amplitude. Transistor runs of the
rectifier at four points on none of the model's grids (-19 dBm into
1.18 V, -16 dBm and -12 dBm into 1.22 V, -12 dBm into 0.9 V) gave errors
of -2.01%, -0.85%, -0.26% and -0.19% at tt, +12.78%, +1.61%, +6.90% and
+7.19% at ss_cold, and -7.22%, -1.33%, +0.84% and +0.98% at ff_hot
(signoff sim of the model_check bench at each corner, the model before
this change solved on the same runs). At ss_cold the interpolated Rp was
9% to 35% off at those points and the current at the transistors' own
amplitude 7% to 14% low at -12 dBm, so the two errors partly cancelled.

The model now interpolates against the power that the rectifier's input
resistance takes, solved from the available power through the L-section.
At ss_cold the efficiency into the reference voltage stays within 25% to
33% over 27 dB of that power, and ln Rp falls with slopes of -0.83 and
-0.84. The errors are now -1.85%, -1.33%, -1.13% and -1.07% at tt,
+17.96%, -4.81%, +0.73% and +0.89% at ss_cold, and -7.56%, -1.06%, +0.24%
and +0.30% at ff_hot (signoff sim of the model_check bench at each
corner). Referred to input power the largest are 0.058 dB, 0.132 dB and
0.171 dB, against 0.045 dB, 0.286 dB and 0.163 dB before. At ss_cold and
-19 dBm Rp is 208 kohm, and the share of power that the L-section delivers
falls almost as fast as that power, so 1% in Rp or in the L-section moves
it about six times as much. There the L-section alone, with the
transistors' own Rp and Cp, gives 1.1% more power than the run. The
agreement is 0.021 dB at tt, 0.194 dB at ss_cold and 0.451 dB at ff_hot
(signoff sim of the model bench at each corner).

93. Model threshold samples drawn apart from the rows
=====================================================

signoff draws sample N of a mismatch row with seed N and writes it on the
.option line of the sample's deck, and the model's samples used seeds 1 to
10, so ten of the datasheet's 30 samples were its inputs. The model now
draws seeds 1001 to 1010 and reads each back from its decks, and the
datasheet reads both sets from the decks that ran and stops if they share
one.

94. Charge time at ss_cold, whole gap
=====================================

The cycle bench gave an RF-on time of 2.286 us at ss_cold against the
model's 0.855 us (signoff sim of the cycle and model benches at ss_cold).
Scratch runs of the extracted rectifier and storage alone at ss_cold, with
the cycle bench's source, switch, envelope and stop, split the 1.431 us.
With the rectifier settled for 3.5 us at 1.35252 V, the node rose 15 mV in
0.858 us, 0.003 us longer than the model. After 3 ms idle the stage
outputs sat at 0.02 V to 0.23 V, rose slowly for 1.3 us, filled in about
0.2 us, and the 15 mV took 2.276 us, so the stage fill is 1.418 us. The
PMU, limiter and wire loads add 0.010 us. At tt the same runs give
-0.009 us, 0.075 us and 0.005 us against a gap of 0.071 us. The model keeps
the settled current, the case of a node that the rectifier charged itself.

95. Tap ratios and the walk left at tt and ff_hot
=================================================

A 40 mV step of the node in 1 us after 4 ms at 1.2 V moved the taps by
their capacitive ratio, and the taps' level before the step against the
count gives what the power-up left. The lower tap's capacitive ratio was
1.13% below 15/17 at tt, 0.45% at ss_cold and 1.90% at ff_hot, and the
upper tap's within 0.42% of 13/17 (scratch bench of the PMU at each
corner). XL15 was trimmed for one comparator on a switched vtap, while the
lower comparator's input now loads its tap all the time, about 49 fF more
on the gnd side. After power-up the lower tap also sat about 0.8% above its
capacitive ratio at tt and 0.4% at ss_cold, which the stack removes only
with its time constant of some 50 ms at tt.

Two trims of XL15 followed. At 15.45 um the lower ratio error became
-0.11% at tt, +0.59% at ss_cold and -0.82% at ff_hot, and the walk 3.776 mV
at tt, 1.136 mV at ss_cold and 2.288 mV at ff_hot. At 15.17 um the error was
+0.16%, +0.87% and -0.53%, and the walk 4.672 mV, 1.312 mV and 1.872 mV
(signoff sim of the load_cycles bench at each corner on copies). With the
ratio right at tt, the tap starts 0.7% high after power-up and the upper
threshold falls as the stack pulls the lower tap down through the elements
between the taps. The 16.23 um trim of entry 85 suits tt (2.160 mV) but
leaves ff_hot at 3.456 mV. So the two corners want different ratios: tt
wants the capacitive ratio to carry the power-up offset, and ff_hot, whose
stack settles within a few cycles, wants the capacitive ratio equal to the
count, which the bcs capacitors move by about 0.8% because the bottom
plates, wires and comparator input do not scale with the MIM. No trim of
XL15 alone meets 3 mV at both. A fix needs the power-up offset of the lower
tap removed at its cause, or a stack fast enough at tt to settle before the
first cycle, and the fixed capacitance on each tap held in the tap's own
ratio. The design of entry 85 stays, and threshold_walk is in the pending
list with these figures.

96. Slow power-up ramp and the start-up release
===============================================

In make crossings on the tree of entry 83, the 10 ms ramp to 1.2 V left
vref 23.2% off its settled value 1 ms after the ramp at ss and 70 C, and
13.6% off at ff and 0 C, where the earlier crossings had stopped at the
load's edges (signoff run of the crossings configuration). With the 0.1 pF
back on running they were 6.2% and 20.8% (signoff sim of the startup bench
at those corners with a 10 ms ramp), so that capacitor is not the cause.
The saved run at ss and 70 C shows the start-up releasing the injection at
a node of 0.56 V while the core ran at a small part of its current (vbias
0.15 V against 0.455 V settled). running rises with the node through XPS,
so starved falls, and the core then climbs slowly by its own loop, with one
more short injection at 9.66 ms, and reaches its final vref 3.4 ms after
the ramp. ready rises only once vref has settled, and the load stays off
(at most 8.4e-07 uA), which is what the architecture asks of ramps up to
10 ms. The 2% settling of the reference row is asked 1 ms after a 100 us
ramp, and every corner meets it. The crossing row holds the 10 ms ramp to
the same 2%, so it stays in the pending list until the core sense tells a
partial core current from the final one. In make crossings on the final
tree (commit cdb17b6, with the 0.1 pF of entry 98) it gives 30.5% at ff and
0 C and 1.91% at ss and 70 C.

97. Model threshold yield with fixed taps
=========================================

With the fixed taps of entry 85 the model_yield bench gives a figure at
ss_cold again, 0.9446 with an upper-threshold sigma of 7.66 mV (signoff
sim of the model_yield bench at ss_cold on the merged tree), where seed
1009 had stopped at vload with the tap select of entry 84. The model
still takes the lower threshold as a fixed fraction of the upper one,
while the lower threshold now has its own comparator and its own offset.
The hysteresis and lower-threshold rows keep margins of 10 mV and 100 mV
on every sample (entry 85), so the upper threshold still sets the yield.

98. Load-edge stops with the latch, and two guards back
=======================================================

With the fixed taps and latch of entry 85, the 2 um pull-down of entry 86
and no capacitor on running (entry 83), a whole make test stopped with
'timestep too small' in four places, all at a fast edge of the PMU: the
threshold pass of cycle at tt at the load's turn-on (3.994 ms, named node
xdut.xrect.xs3_b), slow_charge at ss_cold at the turn-on (5.371 ms, vstore),
and brownout and brownout_trip at tt and 0 C at the ready edge (1.586 ms,
vload). Each part alone had run through, the guards out of the old PMU
and the latch with the capacitor still on running. Copies of the tree
split the two (signoff sim of cycle at tt, and of slow_charge, brownout
and brownout_trip at ss_cold and at tt and 0 C):

=========================================  ============  ===========  ========
Copy                                       cycle, tt     slow_charge  brownout
=========================================  ============  ===========  ========
0.1 pF on running, 2 um pull-down          1.10021 V     stops        through
no capacitor, 100 um pull-down             stops         through      through
0.1 pF on running, 100 um pull-down        1.10014 V     through      through
=========================================  ============  ===========  ========

Both are back, with the reason beside each device. The tolerances of
entry 82 removed the stops of the old PMU but not every stop at the
latch's edges, and the cause at those edges is still not traced further.
With both guards every run of the thresholds (139), startup (39), brownout,
brownout_trip, slow_charge, load_cycles, quiescent and leakage benches gave
a figure (signoff sim of those benches on all their rows at commit
cdb17b6).

The same make test took 188.3 CPU-minutes, with 47.9 in the thresholds
bench (20.7 s a run against 10.5 s before the tolerances and the second
comparator). Its print step of 2 us also capped the internal step, and
at 10 us the nominal and crossed thresholds move by at most 0.06 mV while
nine runs take 43 s against 69 s (signoff sim of the thresholds bench at
each corner and at 0 C and 70 C). The knee bench moved from 1 us to 5 us,
which moves the knee by at most 0.1 mV and saves 39% (signoff sim of the
knee bench with two samples at each corner).

99. A divider stack that settles before the first load cycle
============================================================

Entry 95 left the walk at 3.312 mV at tt and 3.920 mV at ff_hot (second
attempt on threshold_walk here). The divider is not drawn, so every bench
run in this entry simulates the PMU schematic, and the scratch runs are
single devices or the stack alone on the kit's corner libraries. Its cause was the stack's time constant:
the seventeen sg13_hv elements carried 3 pA at tt and 72 fA at ss_cold
(one element at 70.6 mV, scratch operating point at each corner), so the
taps kept the capacitive ratio of the power-up for tens of milliseconds
and then slid toward the count during the cycles. The same scratch runs
gave these element currents:

==========================  ==========  ==========  ==========
Element                     tt, 27 C    ss, 0 C     ff, 70 C
==========================  ==========  ==========  ==========
sg13_hv_pmos 20u/0.5u       3.09 pA     0.072 pA    198 pA
sg13_lv_pmos 10u/1u         153 pA      6.7 pA      4.20 nA
sg13_lv_pmos 4u/2.5u        30 pA       1.3 pA      0.83 nA
sg13_lv_pmos 2u/5u          8.4 pA      0.37 pA     0.24 nA
sg13_lv_pmos 20u/0.5u       212 pA      8.3 pA      6.47 nA
sg13_lv_pmos 80u/1u, ng=8   1.22 nA     54 pA       33.6 nA
==========================  ==========  ==========  ==========

The sg13_lv elements at L = 1 um spread least from ss_cold to ff_hot. The
stack now has 80u/1u sg13_lv elements: about 30 mV/I each on a tap of
4.3 pF gives some 0.2 ms at tt and 6 ms at ss_cold (estimate), and the
ff_hot current is what the leakage row can spare. On the first cut of this
stack (all elements equal, tap capacitors of entry 85) the walk was
1.152 mV at tt, 0.704 mV at ss_cold and 1.056 mV at ff_hot, pmu_quiescent
39.77 nA at tt (38.6 nA before) and node_leakage 96.63 nA at ff_hot (about
63 nA before) (signoff sim of the load_cycles, quiescent and leakage
benches at those corners).

With the taps now at the count, the upper threshold rose by about 2 mV at
ss_cold, to 1.35989 V, and sample 14 of upper_threshold_mismatch at
ss_cold gave 1.37201 V, over the row's 1.37 V (signoff sim of the
thresholds bench at each corner, every sample). The four elements above
the upper tap were then made wider, which raises both taps' DC ratio by
nVt ln(W'/W) per element: at 82u the upper threshold fell by 1.72 mV at
ss_cold and 3.08 mV at ff_hot and sample 14 still gave 1.37029 V; at 84u
(5% wider) it falls about 0.25% at ss_cold and 0.5% at ff_hot. A scratch
operating point of the stack alone at 1.29 V gave the DC ratios of 82u
against 80u: upper tap +0.169% at ss and 0 C, +0.176% at tt, +0.194% at ff
and 70 C; lower tap +0.07% to +0.086%. The cost falls on the ff_hot end of
the usable window, whose crossed mismatch row was already open.

The wider elements moved the DC ratio away from the capacitive one, and
at ss_cold the walk rose to 2.768 mV (upper 1.3859 V to 1.3831 V, lower
1.1497 V to 1.1474 V), since there the stack needs milliseconds to pull a
tap from one ratio to the other. Three trims of the gnd-side capacitors
gave at ss_cold (signoff sim of the load_cycles bench on copies):

==================  ==================  ============
XL13                XL15                Walk
==================  ==================  ============
24.44 um (before)   16.47 um (before)   2.768 mV
24.32 um            16.33 um            1.184 mV
24.26 um            16.29 um            0.800 mV
24.20 um            16.25 um            0.480 mV
==================  ==================  ============

The last is in. With it the walk is 0.992 mV at tt, 0.480 mV at ss_cold
and 1.152 mV at ff_hot (signoff sim of the load_cycles bench at each
corner), so threshold_walk is met at every corner on this second attempt.

100. Cycle bench with running rectifier stages
==============================================

The RF part of the cycle bench at ss_cold took 8.43 minutes on a loaded
machine (run-times of its run folder), over the 8 minutes that one run may
take, and 1.42 us of its 2.30 us with the RF on went to filling the stages
of a rectifier left idle for 3 ms (entry 94). In the harvester the
rectifier charges the node itself, so its stages run when the node
reaches the threshold. The bench now holds the stage outputs n1 to n7 at
k/8 of the node through bench switches that open when the RF starts, as
the stage lines of benches/rectifier.ic do for the other RF benches. On
the same tree the release stays at 1.1514 V at ss_cold and at 1.0959 V
at tt, the RF-on time falls from 2.296 us to 0.876 us
at ss_cold (the model gives 0.855 us) and from 0.879 us to 0.819 us at tt,
and the run at ss_cold takes 5.92 minutes against 8.43 (signoff sim of the
cycle bench before and after, side by side, on the extracted rectifier with
the other blocks as schematic). The datasheet gives the fill
of an idle rectifier beside the comparison.

101. Hysteresis on ready
========================

With the divider of entry 99, sample 4 of the ff 0 C crossed mismatch row
stopped with 'timestep too small' at 1.159 ms, at the ready edge (node
named xpmu.xref.pbias, and vload NaN under ngdebug). ready_b fell through
the inverter XRI in steps of about 5 us, 30 mV to 90 mV each, because the
timer ramps at a few millivolts a microsecond and ready_b had no feedback:
a slow crossing into a gate whose output enables both comparators. The
same deck with a 2 us print step went through, but a print step is no fix.
ready now has hysteresis: while ready is low, a second I/4 source (XPF1
through XPF2) holds ready_b up, so the timer must reach the point where
XMT sinks I/2, and once ready rises that source turns off and ready_b falls
at once. The failing deck then went through (ngspice on the saved deck of
that sample with the changed reference). With the change every run of the
thresholds bench at tt, ss_cold and ff_hot gave a figure, 53 at each
corner (signoff sim, PMU schematic). The two devices add two mismatch draws to the
reference, so every later device's sample N is another draw than before.

102. The latched leakage case starts load-on
============================================

tests/test_no_figure.py starts the leakage bench with the PMU latched
load-on by .ic, and the bench must then give no figure. Until entry 101
the case started load-off and stood as an expected failure. On the tree of
entries 99 to 101 it starts load-on and the bench gives no leakage figure
(make unit on that tree, where the strict expected failure passed), so it
is now an ordinary test. Its earlier start was not traced to a device, and
the hysteresis on ready and the new stack are the changes between.

103. Operating points of the stability bench
============================================

In the clean-clone CI run of commit e5c335d the stability bench at tt gave
no phase margin: the loop gain was 0.0001 at its lowest frequency, because
the operating point at the -8 dBm feed had landed on the reference's dead
state (vst 0.533 V, vref 0.129 V). That operating point had no seed, and
the hysteresis of entry 101 added two devices and a node to the
reference, which moved the solver's path. Both operating points are now
solved from the end of a 3 ms transient from an empty node at their feed
(the 1 uA one, as before, stepping down from the full feed), with ready and
the new node among the seeds. The timer node was then the one seed off its
DC level: it only charges to the node, and 3 ms leave it part way up its
ramp (0.90 V against 1.47 V), and from that seed the operating point at
1 uA again fell to a dead state (vst 0.057 V). Seeded with the node, both
operating points converge to the running reference (vst 1.5207 V and
1.4688 V, vref 0.9875 V, ngspice on the bench's deck at tt, storage,
reference and limiter schematic).

104. Clean-clone CI run of the new divider
==========================================

The clean-clone CI run of commit 00b7ac8 (empty HOME, .ci/run; the rectifier
extracted, every other block schematic) was green in 1669 s: hoorf ended SIGNOFF OPEN on upper_threshold_crossed_mismatch
(1.20164 V at ff and 70 C, sample 6) and model_threshold_yield (0.915529 at
ff_hot, 0.994592 at ss_cold, 1 at tt), rectifier and skewed ended SIGNOFF
PASS. By ../shared/tools/run-times the run folders summed 139.9 CPU-minutes
over 344 runs, of which 4.4 are the main job's cycle at tt, so one make test
took 135.5; the longest run was cycle at ss_cold at 7.0 minutes. The
earlier clean-clone run of commit e5c335d summed 128.0 CPU-minutes with
6.5 minutes for the same run. The walk over 50 load cycles was 0.992 mV at
tt, 0.480 mV at ss_cold and 1.152 mV at ff_hot, and the brown-out trip
0.728 V, 0.750 V and 0.688 V at tt (27 C, 0 C, 70 C), 0.798 V, 0.798 V and
0.735 V at ss (0 C, 0 C, 70 C) and 0.642 V, 0.703 V and 0.642 V at ff
(70 C, 0 C, 70 C). limiter_phase_margin gave 66.65, 79.83 and 59.13 degrees
at tt, ss_cold and ff_hot, pmu_quiescent 39.79 nA at tt and node_leakage
97.00 nA at ff_hot.

make crossings on the same commit (doc/crossings.rst) met 10 of its 12
items. The 10 ms ramp leaves vref 26.6% off its settled value 1 ms after
the ramp at ff and 0 C (1.27% at ss and 70 C, against 30.5% and 1.91% on
commit cdb17b6, entry 96), and the quiescent bench still withholds its
figure with the node held at 1.6 V, where the load is on by design; both
stay in the pending list. The weak-field power-ups peak at 1.5693 V at
most over the 23 runs that print a peak, and weak_powerup_ready gives at
least 1.1472 V over its 24 runs.

105. Limiter response when the RF arrives on a charged node
===========================================================

The arrival testbench holds the node at 1.2 V with ready up and the load
off, or at 1.45 V with the load on, and releases it as the rectifier's
current at that corner and power comes on. On the limiter of commit
7d093d4 the node peaked at 1.77765 V at tt, 1.78212 V at ss_cold and
1.71762 V at ff_hot with -8 dBm on 1.2 V, and at 1.62699 V to 1.66938 V
with -12 dBm (signoff sim of the arrival testbench at each corner, commit
1897d52). Below the knee the tail carried only its floor of a few nA and
the adaptive bias, low-passed for the loop's sake, followed the shunt,
which was off. The shunt gate (about 80 fF) then followed the rising node,
and at tt it was only 0.16 V below the node when the node passed 1.6 V,
23 us after the arrival (ngspice on a scratch deck of storage, reference
and limiter with the same feed).

The mend is a rise boost. Three cap_cmim of 15 um by 15 um (about 1 pF)
from the node feed a diode-connected sg13_hv NMOS, mirrored into the tail,
so the tail carries the mirror ratio times 19 nA while the node rises at
the -8 dBm rate and nothing at a DC point. On the scratch deck the worst
of the twelve cases at the three corners was 1.5686 V with a ratio of 5
(ff_hot, -8 dBm on 1.45 V), 1.5513 V with 10 and 1.5450 V with 20, and
1.5639 V with 20 through a 1 um long mirror device, whose threshold sits
above the diode's. A ratio of 5 on a node that had been falling at the
loaded rate of 1.45 mV/us from 1.45 V to 1.35 V, which drives the rise
node below ground, gave 1.5716 V. The ratio of 20 through equal 4 um
lengths was kept.

signoff sim of the arrival testbench with the rise boost (the tree of this
entry, rectifier extracted) gives a worst
peak of 1.53584 V at tt, 1.53982 V at ss_cold and 1.53574 V at ff_hot, all
with -8 dBm, and 1.50426 V to 1.52181 V with -12 dBm. On the same tree
limiter_phase_margin is unchanged (66.65, 79.82 and 59.13 degrees),
limiter_sink gives 3.36176, 2.69032 and 4.29828, node_leakage 97.30 nA at
ff_hot (97.00 nA before), the knee spans 1.4635 V to 1.5222 V over its 90
mismatch samples, max_power_node is 1.55353 V at ss_cold as before,
powerup_peak is 1.5656 V, 1.5634 V and 1.5553 V, and cycle gives 1.09414 V
at tt.

With -5 dBm, the stated maximum input power, the same testbench (run with
fullpower set) peaks at 1.56678 V at most on a charged node, but on an
empty node the node passes 1.6 V during power-up: 1.62129 V at tt,
1.62751 V at ss_cold and 1.60694 V at ff_hot, 116 us to 129 us after the
arrival. There vref is still low, the tail switch is off and the start-up
clamp hands the node to the limiter, so the boost does not act. The
datasheet states this, and make arrival records those runs with one
arrival on transistors.

Two bench faults came up on the way. The first arrival bench measured the
time of the peak with a WHEN on the peak's own value, which found nothing
at -12 dBm on 1.2 V at tt, so signoff voided the run; it now takes the
first crossing 0.5 mV below the peak. The first arrival_rf run held 30 us
of RF with the whole circuit and was stopped after 30 minutes of ngspice
time; its window is now 15 us, which holds the peak of the 1.45 V case it
repeats (5.8 us after the arrival in the current-feed run at tt), and that
window took about 66 minutes in make arrival on commit d232a64.

106. Dips into the reference's dropout
======================================

vref regulates down to a node of about 1.08 V at tt, 1.12 V at ss_cold
and 1.05 V at ff_hot, below which it follows the node (0.889 V at a node
of 0.90 V at tt, ngspice on a slow ramp of the reference alone), while
ready falls only at the brown-out trip of 0.64 V to 0.80 V. After a dip
into that gap vref climbs back at about 1 mV/us: it charges on
XCref and XMO's gate, about 1.8 pF, while the ladder below it is back
within 20 us. A node that came back faster met a low vref at the upper
comparator with ready still up, and the latch set below the threshold.
On the circuits of commit d232a64 the brownout bench's dip to 0.75 V
turned the load on (1.185 uA to 1.190 uA) at tt, at ff at 0 C and 70 C
and at tt and ss at 70 C, and the sag bench's return to about 30 mV under
the threshold at 1.246 uA at tt and 1.311 uA at ss_cold (signoff sim of
the benches of commit 076c85e).

Attempt 1, a guard in the PMU, is not kept. A copy of the reference's
output stage stood on ptat2 with its drain on gnd and gave vrep, which
recovers in tens of microseconds because its device has a sixth of XMO's
gate area and twice XPO's current, and a fourth comparator held settled
high only while vref was above vrep. settled readied the upper
comparator in place of ready. The narrow XMR (0.6 um) put vrep 12.7 mV to
16.9 mV below vref over tt, ss_cold, ff_hot, ss at 70 C and ff at 0 C
(ngspice on the PMU alone), below the 23 mV that a node 30 mV under the
threshold leaves at vref. With it, signoff sim held the load off after
both dips and the sag at each corner and at 0 C and 70 C (at most
2.23e-05 uA), with the thresholds over their mismatch samples,
brownout_trip and the start-up rows unchanged, and pmu_quiescent at
52.07 nA at tt against 39.79 nA. Variants on the way:

- Half the current in the copy failed the sag at tt (1.247 uA, ngspice on
  the PMU and limiter alone): in the gap vref sits slightly above the node
  and vrep at it, so settled stayed high and its comparator was too slow
  on the return.
- The copy's drain on ptat2, like XMO's, raised vref by 11 mV at tt.
- settled gating the latch's set input, with the upper comparator left
  running, let the load on after the dip at ff_hot and 70 C (1.188 uA,
  signoff sim): that node of 1.2 V is only 14 mV under the threshold at
  vref, and the comparator's output, high against the low vref, had not
  fallen when settled rose.
- With the copy's current from a mirror of its own, the brownout bench at
  tt flipped the load driver's latch in one 34 ns step with both of its
  inputs low while the guard's comparator switched, and did not with a
  0.2 us step limit or with 10 fF on the latch nodes.

The clean-clone CI run of commit 1a555c3, which carried the guard with
its own mirror, the 10 fF latch nodes and the rise boost of entry 107,
failed on three counts. slow_charge gave no figure at ff_hot, because the
PMU then drew 97.6 nA at 1.2 V there and left 2.4 nA of the bench's
100 nA to charge the node (2.4 mV/ms). The planted comparator fault
stopped the model's thresholds run, since the guard used the same
comparator cell. And the PMU benches took 35% to 64% more CPU time
(thresholds 31.9, cycle 22.9, load_cycles 14.8 CPU-minutes, against 19.4,
17.0 and 9.2 in the run of commit b811ec7), so the run summed 202.0
CPU-minutes with cycle at ss_cold at 9.9 minutes, against 150 and 8. A
variant with the copy on pbias and a comparator of one tail unit was
written but not run. The PMU is back to the circuit of commit 076c85e,
and the rows stay in signoff/pending.

107. Rise boost ratio
=====================

The load_cycles bench at ss_cold gave a walk of 3.12 mV on the rise boost
of entry 105 (upper threshold 1.3792 V in the first cycle, 1.3823 V in the
last), against 0.48 mV before it, and 0.496 mV with the boost's mirror
removed (ngspice on the bench's deck). The bench powers the node up in
100 us, and with the mirror ratio of 20 the boost turned the shunt on
while the shunt gate still lagged the ramp, so ad charged to 0.474 V and
then discharged over the 50 cycles (0.415 V at the last). The larger tail
slowed vref's recovery from each cycle's low, by 1.57 mV at the first
crossing. Gating the boost until the reference detect fell left ad at
0.57 V and the walk at 3.104 mV (signoff sim). A ratio of 10 gave
2.736 mV and a ratio of 5 2.208 mV, with arrival_peak at 1.55023 V and
1.5672 V at ff_hot (signoff sim, with the guard of entry 106 in place), so
the ratio is now 5.

108. Clean-clone CI run of the arrival bench and the rise boost
===============================================================

The clean-clone CI run of commit 231d2b1 (empty HOME, .ci/run; the
rectifier extracted, every other block schematic) was green in 1737 s:
hoorf ended SIGNOFF OPEN on the pending rows alone, rectifier and skewed
SIGNOFF PASS. arrival_peak gave 1.56055 V at tt, 1.54965 V at ss_cold and
1.56728 V at ff_hot, threshold_walk 0.416 mV, 2.224 mV and 0.976 mV,
cycle 1.09409 V, 1.14969 V and 1.03193 V, limiter_phase_margin 66.65,
79.83 and 59.13 degrees, powerup_peak 1.56634 V at most, pmu_quiescent
39.79 nA at tt and node_leakage 97.07 nA at ff_hot. The dips and the sag
gave the figures of their pending rows (gap_dip_load_off 1.18847 uA at
ff_hot, sag_load_off 1.31053 uA at ss_cold). By ../shared/tools/run-times
the run folders summed 154.0 CPU-minutes over 350 runs, of which 4.3 are
the main job's cycle at tt, so one make test took 149.7, within 0.3 of
the limit of 150; the arrival bench took 9.8 of them. The longest run was
cycle at ss_cold at 7.4 minutes. A make arrival run shared the machine
during the run. With the fullpower parameter the arrival bench on the same
commit gave -5 dBm peaks of 1.58221 V at most on a charged node and
1.62231 V, 1.62844 V and 1.6075 V on an empty node at tt, ss_cold and
ff_hot (signoff sim).

make crossings on commit 231d2b1 (doc/crossings.rst) met 10 of its 12
items. The 10 ms ramp leaves vref 30.6% off its settled value 1 ms after
the ramp at ff and 0 C (0.40% at ss and 70 C, against 26.6% and 1.27% on
commit 00b7ac8), and the quiescent bench still withholds its figure at
1.6 V; both stay in the pending list. The weak-field power-ups peak at
1.5241 V at most and weak_powerup_ready gives at least 1.1695 V.

make arrival on commit 1a555c3 (doc/arrival.rst), whose limiter is that
of commit 231d2b1 and whose PMU carried the guard of entry 106, gave
arrival_rf_peak 1.56071 V 7.6 us after -8 dBm arrived on a node at 1.45 V
with the load on, the rectifier on transistors at tt, against 1.56055 V
for the worst case of the arrival bench's current feed at tt in the CI run
above. Its max_power_arrival row, -5 dBm on an empty node, failed at
1.64423 V at ss_cold with the guard in place, and the datasheet takes its
-5 dBm figures from the signoff sim on commit 231d2b1 instead. The same
make target on commit d232a64, with the boost mirrored twentyfold, gave
1.53135 V 6.0 us after the arrival, against 1.53163 V from the current
feed.

109. Regulation sense in the reference
======================================

Attempt 2 for the dips of entry 106, a sense on vref's output device, is
not kept. vref is in regulation only while XMO carries XPO's I/2: in a
dropout XPO leaves saturation, and on the way back XPO's current charges
vref while XMO is off. XMD, a copy of XMO (1u x 275u) at the same
source-gate voltage, took the same current from vref, and a second unit
of XPO supplied it, so XMO kept its I/2. XMD's drain sat on a diode whose
mirror met 0.85 of I/2 from pbias at a node unreg, held high while ready
was low, and settled, the inverse of unreg, readied the upper comparator
in place of ready. The lower comparator kept ready, since at ff_hot the
lower threshold (1.0506 V) lies at vref's dropout.

- With XMD's drain on a sink of 0.8 of its current as the flag, XMD ran in
  triode, its channel put about 100 fF on the flag, and at ff_hot settled
  rose with vref still 17 mV low: the load turned on after the dip to
  0.75 V at 1.1885 uA (ngspice on the brownout bench's deck, schematic).
  That cut also raised vref by 2.5 mV at tt (signoff sim of the same
  bench).
- With the diode and mirror, vref at the end of the brownout bench moved
  by at most 0.01 mV at tt, ss_cold and ff_hot (signoff sim, schematic),
  and the clean-clone CI
  run of commit a226ba1 met gap_dip_load_off, gap_dip_load_off_crossed
  and sag_load_off at every corner and temperature (rectifier extracted,
  every other block schematic), with every other row
  outside the pending list met: hoorf SIGNOFF OPEN, rectifier and skewed
  SIGNOFF PASS, 133.3 CPU-minutes over 350 runs with 4.1 for the main
  job's cycle, cycle at ss_cold the longest at 6.3 minutes. pmu_quiescent
  rose from 39.79 nA to 42.71 nA at tt (signoff sim).
- On the reference schematic alone (ngspice, node down from 1.2 V at 50 mV/ms to
  0.9 V, back to 1.2 V in 40 us) settled fell at a node of 1.011 V,
  1.058 V and 0.960 V at tt, ss_cold and ff_hot, where the ladder under
  XMO had already taken vref 19 mV to 23 mV low, and rose 150 us, 204 us
  and 101 us after the return with vref 0.92 mV, 1.11 mV and 0.23 mV
  under its settled value.

It is not kept because make crossings on commit a226ba1 broke three
items that commit 231d2b1 met (rectifier extracted, every other block
schematic). At ss and 70 C with a 10 ms ramp ready
was still low at the end of the run (vref 1.01428 V against 1.02459 V):
through the ramp the core sat at a part of its current (vbias 0.22 V),
and the two units of XPO held vref at 0.76 V at a node of 1.08 V, against
0.61 V with one, so XPK never raised vref_low to restart the injection,
which on the earlier circuit happened near 9 ms (ngspice on the deck of
each commit). weak_powerup_peak gave 1.85572 V at ff and 0 C with a 4 uA
feed. And the quiescent bench withheld its figure at one more point
(5 of 8). The same two units and XMD's gate capacitance on ptat2 had
already failed the skewed configuration's reference_startup at fs and
70 C in the CI run of commit 23154f4 (2.069%; vref pulled ptat2 up to
1.09 V at the ramp and vref_low released the injection early). A MIM on
ptat2 cured that (0.0308% with 8 um square, signoff sim of the skewed
startup bench, schematic) but, by keeping vref near its value through the
power-up, raised powerup_peak: 1.62461 V at tt with 16 um square in the
CI run of commit 41b811e, and 1.58529 V at tt with 8 um square (signoff
sim, schematic), against 1.56634 V (entry 108); with 8 um square the
arrival bench with fullpower set gave a -5 dBm empty-node peak of
1.64331 V at tt (signoff sim, rectifier extracted). A next attempt needs the sense's current supplied so that vref
and ptat2 see no more current and capacitance at the start-up than now,
for example a sense whose supply follows XMD's own current.

Found on the way, with the sense in place:

- The storage's twenty MOS blocks written as one instance with m=20 made
  slow_charge stop with 'timestep too small' at tt and ss_cold where the
  upper comparator decides, in the CI run of commit 23154f4 (every node
  NaN under ngdebug); with twenty instances the deck ran through
  (ngspice, schematic). With the sense and its 0.1 pF MIM the same stop
  came back at tt in the CI run of commit fe89d52, and went with the comparator's output
  inverter XIA 2 um long, with 10 fF on the latch's decision and hold
  nodes, or with 10 fF on o2, not with 10 fF on o1 (ngspice on the deck).
- In the CI run of commit 23154f4 the soa bench's DC operating point of
  step 2, the reference and limiter on the current-fed node, failed gmin
  and source stepping at ss_cold and ff_hot and stopped at a node of 0.64 V and 0.94 V with vref near 0 V
  and 0.70 V, so the stress runs had no seeds; a nodeset on the node
  moved the failure to tt. Charging the empty node from the feed and
  taking the seeds 1.5 ms later gave the figures of entry 108 at all
  three corners (signoff sim, rectifier extracted).
- The RF windows of the arrival and power-up benches (150 to 300 periods
  against 300 to 500) move the current by at most 0.10% and 0.05%, that
  of rectifier_drive (200 to 600 against 400 to 1100) by at most 0.059%,
  from one long run of each bench's deck at each corner (ngspice,
  rectifier extracted).

The circuits and benches are back to those of commit 45aac68.

110. Regulation sense on the output device's own current
========================================================

Attempt 3 for the dips of entry 106 is kept. XMO's drain no longer sits on
ptat2 but on the diode XNE, so XMO's current, which equals XPO's I/2 only
while vref is in regulation, is sensed directly, with no copy of XMO and
no second unit of XPO. XNG and the PMOS mirror XPE, XPF return that current
into ptat2, so the ladder and its two sinks carry what they carried with
XMO's drain on ptat2. XPH, a second copy from XPE, meets XNU, a 2 um x
21 um vbias sink of about 0.85 of XMO's settled current, at in_reg; XNR
holds in_reg low while ready_b is high, and two inverters give settled.
settled readies the upper comparator and ready the lower one. The
comparator's output inverter XIA is 2 um long, as in entry 109. The
figures below are from signoff sim of single benches at one corner
(schematic, rectifier extracted where a bench has it) and from ngspice on
decks taken from those runs, on the working tree before the commit.

- A first cut without the return, and with ptat2 sinking 1.5 units
  (a second sink 5 um x 43 um long, which put vref within 0.04 mV of its
  value at tt; 5 um x 40 um left it 0.65 mV low), met the dips and the
  sag at tt, ss_cold and ff_hot and at 0 C and 70 C, but left vref 2.6%
  low 1 ms after the crossings' 10 ms ramp at ss and 70 C (0.40% on
  commit 231d2b1, signoff run of the crossings configuration): as the
  core left its low-current state near the end of the ramp, ptat2 rode up
  to 0.80 V and vref overshot and then dipped to 0.93 V (ngspice on the
  crossings deck). powerup_peak at ss_cold rose from 1.56395 V to
  1.57111 V.
- With the return and both sinks back, the same deck gave 0.30%. The
  comparison current then came from pbias, as XPU2 of entry 109 (1.7 um x
  16 um), and -5 dBm into an empty node peaked at 1.63517 V at ss_cold
  against 1.62841 V (ngspice on the arrival deck with fullpower set), and
  at 1.62445 V with XPU2's gate taken off pbias: its gate loads pbias
  while the core starts. powerup_peak at tt was 1.57204 V against
  1.56634 V. The cycle bench at ss_cold stopped with 'timestep too small'
  at 4.38 ms, as the upper comparator decided on the bench's first ramp,
  and ran through with XIA 2 um long (1.14791 V; 1.09262 V at tt and
  1.03071 V at ff_hot).
- The comparison current is therefore a vbias sink. XPO's settled current
  lies within 1.5% of half a ladder unit (0.989 at ff_hot, 1.005 at tt,
  1.015 at ss_cold, ngspice on the reference alone), so the sink tracks it
  over the corners. Drawn as the ladder's units (5 um x 47 um, five
  fingers) it loaded vbias, and the 10 ms ramp at ss and 70 C left vref
  4.8% low. With 1 um x 8.7 um the same deck gave 0.48%, with 2 um x
  16.6 um 0.64%, and with the kept 2 um x 21 um 0.71%. At 2 um x 16.6 um
  the sink carried 1.061 to 1.098 of XMO's settled current over tt,
  ss_cold and ff_hot, so at 21 um it carries about 0.84 to 0.87; the
  2 um width keeps its mismatch near that of the mirrors.

With the kept circuit, signoff sim at tt, ss_cold and ff_hot (each with
its 0 C and 70 C runs for the brownout bench) held the load off after the
dips and the sag (gap_dip_load_off at most 2.23e-05 uA, sag_load_off
1.76e-05 uA at ss_cold and 1.70e-05 uA at tt), with vref at the end of
the brownout bench within 0.05 mV of its value on commit 7e34383 at each
run. pmu_quiescent rose from 39.79 nA to 44.29 nA at tt, powerup_peak fell
to 1.56398 V at tt, and the -5 dBm empty-node arrival at ss_cold to
1.62333 V (arrival configuration, fullpower set). The thresholds at tt
gave 1.28883 V and 1.11344 V, and each of the 30 mismatch samples and 20
crossed samples gave a figure. The crossings configuration (signoff run)
met 10 of its 12 items as on commit 231d2b1: vref 1 ms after the 10 ms
ramp was 30.09% off at ff and 0 C and 0.712% at ss and 70 C, the quiescent
bench withheld its figure at the same 4 of 8 points, and the weak-field
power-ups peaked at 1.5242 V at most with ready at 1.1698 V at least.

On the reference alone (ngspice, node down from 1.2 V at 50 mV/ms to
0.9 V, back to 1.2 V in 40 us) settled fell at a node of 1.012 V, 1.061 V
and 0.958 V at tt, ss_cold and ff_hot, with vref already 19.8 mV, 17.2 mV
and 24.2 mV low, and rose 200 us, 287 us and 120 us after the return with
vref 2.72 mV, 2.30 mV and 2.76 mV under its settled value.

The clean-clone CI run of commit df7283b, which carried this circuit,
failed on two counts. The soa bench's DC operating point of step 2 failed
at ss_cold and stopped at a node of 0.639 V with vref at 0.057 V, so the
stress runs had no seeds, as with the sense of entry 109; the bench now
charges the empty node from the feed and takes its seeds 1.5 ms later, as
tried there. And one of the ten mismatch samples of the model's thresholds
run at tt (seed 1010) turned the load on at 1.15 V, with both of the load
driver's latch inputs low, as ready released the latch's reset: the
latch's nodes flipped from off to on in one step, as in entry 106. The
same deck gave 1.29118 V with a 0.2 us step limit and 1.29114 V with 10 fF
on the latch's decision and hold nodes, and 1.29115 V with a 7 um square
MIM (about 75 fF) on each, which the load driver now has (ngspice on the
run's deck). With that sample the run gave model_threshold_yield 0.930 at
tt (upper sigma 44.9 mV); at ss_cold and ff_hot, where no sample flipped,
it gave 0.970 and 0.854 against 0.995 and 0.915 in the CI run of commit
3fef657, with sample sigmas of 8.45 mV and 8.40 mV.

In the clean-clone CI run of commit 2375235, with those MIMs, the
soa bench ran at every corner and hoorf ended SIGNOFF OPEN on the pending
rows alone, but sample 4 of the thresholds bench at ff and 0 C turned the
load on at 1.15 V: the latch flipped from off to on in one 0.7 us step
with both inputs low, 36 us after ready rose, while in_reg crossed XSI's
threshold at a few picoamperes (ngspice on the run's deck, in_reg at
0.46 V). XSF and XSW now add an eighth of XMO's current to in_reg once
unreg falls, so in_reg snaps through the threshold, and settled falls
again only below about 0.75 of XMO's settled current. The same deck then
ran through with the latch off until the threshold, and so did sample 1010
of the model's deck (1.29484 V and 1.11628 V, against 1.29115 V and
1.12002 V before the two devices were added; the thresholds moved apart
by 3.7 mV each, so the sample's mismatch draws differ). The dips
and the sag still held the load off at tt, ss_cold and ff_hot with their
0 C and 70 C runs (signoff sim, at most 2.23e-05 uA).

111. Rise boost at rest and before ready
========================================

Two faults of the rise boost of entry 105 came from its rise node, which
held its charge for milliseconds. After a ramp the rise node decays
through XMrd's own diode current, logarithmically in time, so after a rest
of milliseconds at 1.45 V it sat near 0.29 V instead of the 0.40 V it had
100 us after the ramp. When the RF then arrived, the node had to climb
well over 0.1 V before the boost carried current. And in a slow power-up
the rise current kept the boost on while vref had not settled (0.675 V
with the node at 1.04 V at tt): the shunt turned on below the knee, the
adaptive bias followed it, and the limiter held the node near 0.77 V with
1.2 uA feeding it.

The arrival bench now also rests the node at 1.45 V with the load on for
3.1 ms before -8, -10 or -12 dBm arrives (row arrival_rested_peak), and
the weak_powerup bench runs the 1.2 uA feed into the empty node at each
corner and at 0 C and 70 C (rows weak_powerup_load_on and
weak_powerup_load_on_crossed). On the circuits of commit df7283b (signoff
sim, schematic) -8 dBm on the rested node peaked at 1.63477 V at tt,
1.61826 V at ss_cold and 1.64389 V at ff_hot (1.62347 V and 1.60155 V at
ff_hot at -10 dBm and -12 dBm), and at tt the 1.2 uA feed left the node at
0.764 V with the load off; at 0 C and 70 C at tt the load came on.

Attempt 1 is kept. XMbr, a PMOS copy of a 1 um x 28 um vbias sink, holds
about a third of a nanoampere in XMrd, so the rise node rests near 0.41 V
whatever the node did before (0.4125 V at tt after the rest, against
0.285 V, ngspice on the rested deck). Its fivefold copy adds to the tail
floor. And the boost's copy passes through XMrg, whose gate is ready, so
before ready the tail is the floor alone, as in the limiter of commit
7d093d4. The limiter gains a ready port for it. Figures from signoff sim
on the working tree before the commit (rectifier extracted where the bench
has it, every other block schematic):

- arrival_rested_peak: -8 dBm peaked at 1.55034 V at tt (ngspice on the
  rested deck), 1.54756 V at ss_cold and 1.55115 V at ff_hot; -10 dBm
  at 1.53362 V and 1.54222 V and -12 dBm at 1.51982 V and 1.53351 V at
  ss_cold and ff_hot. arrival_peak gave 1.5466 V at ss_cold and 1.55103 V
  at ff_hot, against 1.54965 V and 1.56728 V in the CI run of commit
  231d2b1 (entry 108).
- weak_powerup_load_on: the load came on with 1.2 uA at tt, ss_cold and
  ff_hot and at 0 C and 70 C at each, at 1.392 uA to 1.475 uA.
- threshold_walk at ss_cold fell from 2.224 mV to 0.608 mV, and
  limiter_phase_margin at ff_hot was 58.6 degrees (59.13 in entry 108).
- The limiter's own current below the knee rose from 4.13 nA to 7.35 nA
  at tt (quiescent bench; the first figure from the CI run of commit
  2375235, the second from the copy with the load latched on by .ic,
  below, whose load stayed off).
- With fullpower set (arrival configuration), -5 dBm on an empty node
  peaked at 1.60971 V at tt, 1.61675 V at ss_cold and 1.59286 V at ff_hot,
  against 1.62844 V at ss_cold on commit 231d2b1 and 1.62333 V on the
  circuits of commit df7283b (entry 110), and on charged nodes, rested or
  not, at 1.57057 V at most.
- In a copy of the quiescent bench started with the load latched on by
  .ic, the operating point now came out with ready low, so the latch was
  reset and the case did not start load-on; the test that plants that
  case now also sets the ready timer and its flags by .ic, as the
  leakage case does.

The clean-clone CI run of commit 0d5b645 met every row outside the
pending list but two runs, which stopped with 'timestep too small' as
in_reg of the regulation sense (entry 110) crossed XSI's threshold with
the feedback of XSW in place: the weak_powerup bench at tt and 70 C at
2.684 ms and the cycle bench at ss_cold at 2.166 ms. in_reg and unreg
each carry a 7 um square MIM (about 75 fF) now, and the two decks ran
through (the weak power-up with the load on at 1.46589 uA), as did the
deck of sample 4 of the thresholds bench at ff and 0 C (1.23235 V;
ngspice on the runs' decks). In that run arrival_rested_peak gave
1.55114 V at most, arrival_peak 1.55104 V, weak_powerup_load_on 1.436 uA
at least, powerup_peak 1.553582 V at most, limiter_phase_margin 56.92
degrees at ff_hot, limiter_knee 1.4652 V to 1.517 V over its 90 samples,
node_leakage 106.236 nA at ff_hot, pmu_quiescent 44.2913 nA and
threshold_walk 0.592 mV to 2.208 mV (2.208 mV at tt, against 0.416 mV at
tt in entry 108).

In the clean-clone CI run of commit 793c65a, with those MIMs, the
weak_powerup bench at tt and 0 C stopped with 'timestep too small' at
2.654 ms, again as unreg fell and XSW began to feed in_reg, and sample 4
of the thresholds bench at ff and 0 C turned the load on at 1.15 V (the
same on ngspice with the run's deck). The feedback of XSF and XSW is
therefore gone, and in_reg and unreg keep their MIMs: without the
feedback the weak_powerup decks at tt and 0 C and at tt and 70 C ran
through with the load on (1.42413 uA and 1.46477 uA), and the deck of
that sample gave 1.22779 V (ngspice on the runs' decks with XSF and XSW
removed). settled now falls and rises at 0.85 of XMO's settled current.

The clean-clone CI run of commit f65be40 ran every bench through, with
no latch flip and no 'timestep too small'. Its only miss outside the
pending list was upper_threshold_mismatch: sample 2 at ss_cold gave
1.37096 V against at most 1.37 V, while the nominal upper threshold at
ss_cold was 1.35408 V, as on commit 231d2b1 (1.354 V). In that sample's
deck settled rose at 2.23 ms, 0.19 ms after ready and well before the
ramp at 5 ms (ngspice on the run's deck), so the sense does not delay the
decision; the sample is one of the draws that the reference's added
devices reshuffle, and the window at ss_cold is the one that
model_threshold_yield waits on (0.991232 at ss_cold, 0.905419 at ff_hot in
that run). The row is listed in signoff/pending with that figure.

The clean-clone CI run of commit 0715b5f (empty HOME) exited 0 with
"ci: wall time 2084 s": hoorf SIGNOFF OPEN on the pending rows alone,
rectifier and skewed SIGNOFF PASS. By ../shared/tools/run-times its run
folders summed 187.4 CPU-minutes over 362 runs, of which 5.2 are the main
job's cycle, so one make test took 182.2 against the limit of 150, and the
longest run was cycle at ss_cold at 8.5 minutes against 8. The arrival
bench took 23.8 CPU-minutes over its six runs (9.8 in entry 108), the
thresholds bench 30.4 and the cycle bench 20.6; the run began while the
CI run of commit f65be40 still had its rectifier and skewed
configurations running. The budget is not met: the rested arrival repeats
the RF runs of the arrival bench, whose windows of 150 to 300 periods
moved the current by at most 0.10% (entry 109), and the cycle at ss_cold
needs its time measured on an idle machine.

With the MIMs on in_reg and unreg and no feedback, the reference alone
(ngspice, the cells of the CI run of commit 0715b5f, node down from 1.2 V
at 50 mV/ms to 0.9 V and back to 1.2 V in 40 us) dropped settled at a node
of 0.994 V, 1.039 V and 0.943 V at tt, ss_cold and ff_hot, with vref
already 29.0 mV, 28.5 mV and 31.9 mV low, and raised it 398 us, 572 us and
255 us after the return, with vref within 0.5 mV of its settled value.
The slower in_reg moved both edges later than the figures of entry 110.


112. Regulation sense over mismatch
===================================

The regulation sense of entry 110 compared XPH, XMO's current after two
mirrors, with XNU, a vbias sink of about 0.85 of it. One mismatch part in
thirty never raised settled, so its load never turned on. The
regulation_sense testbench now holds 25 reference instances in a run,
each with its own mismatch, with the node at 1.2 V, and draws a swept load
from vref, which takes that current from XMO's share of XPO's current.
Four runs give 100 parts at each corner. In its first cut, which read the
load at which settled fell, the circuit of commit 88b0d4b had settled low
with no load on 1 to 4 of the 25 parts of every run at ss_cold, on up to 2
parts in three of the four runs at tt and on one part at ff_hot, and the
least part of each run kept 0 pA to 75 pA (signoff sim, schematic).

Drawing mismatch on one group of devices at a time (mm_ok=0 on all
others, 25 parts at tt, ngspice DC sweep of the load on the reference
alone) gave the spread of the sense's margin, taken as the load at which
settled fell over the load at which vref had fallen 150 mV. Its sigma was
9.1 points with every device drawn (mean 14, two parts low), 4.9 points
from XNE and XNG, 3.0 from XNU, 2.7 from XPE and XPH, 2.3 from the bias
core and 2.1 from XPO. The margin of 15 points was therefore under two
sigma.

A first attempt drew the mirrors 4 um x 32 um and XNU 2 um x 30 um, about
0.62 of XMO's current. Over 100 parts at ss_cold its least margin was
about 31 points, but on the reference alone (ngspice, node down from 1.2 V
at 50 mV/ms to 0.90 V) settled no longer fell at ff_hot, since in a slow
dropout XPO's current falls only to about 0.63 of its value at a node of
0.90 V there. It is not kept.

In the kept circuit both sides of the comparison come from pbias. XNC, a
copy of XMO's current from the diode XNE, sinks from the comparison node
dropout, and XPD, a 2 um x 20 um copy of pbias beside XPO, sources 0.8 of
XPO's current into it. XNE, XNG and XNC are 4 um x 32 um. XPH and XNU are
gone, so the return mirror XPE, XPF carries only the return, and vbias no
longer loads the sense. While ready is low XPN holds dropout high, and
three inverters give settled. Figures from the working tree before the
commit:

- On the reference alone without mismatch (ngspice, a 0 V source in a
  copy of the cell in XPO's drain), XPO carries 1.568 nA, 1.364 nA and
  1.819 nA at tt, ss_cold and ff_hot, and the comparison turns at a load
  of 0.31 nA, 0.27 nA and 0.37 nA, 0.198 to 0.203 of XPO's current.
- Over 300 parts at each corner (signoff sim of regulation_sense with 12
  runs), the margin averaged 316 pA, 274 pA and 364 pA with sigmas of
  49 pA, 47 pA and 50 pA, 5.8 to 7.3 sigma from zero, and the 100 parts of
  the row's four runs gave at least 167.8 pA, 133.2 pA and 213.2 pA, with
  settled up on every part. vref's sigma over those parts was 4.39 mV,
  4.33 mV and 4.42 mV.
- On the reference alone (ngspice, node down from 1.2 V at 50 mV/ms to
  0.90 V and back to 1.2 V in 40 us) settled fell at a node of 0.978 V,
  1.022 V and 0.929 V at tt, ss_cold and ff_hot, with vref 38.7 mV,
  39.0 mV and 40.0 mV low, and rose 329 us, 450 us and 230 us after the
  return, with vref within 0.4 mV of its settled value.
- signoff sim (schematic, rectifier extracted where the bench has it):
  brownout_load_off, gap_dip_load_off and their crossed rows at most
  3.30e-05 uA and 2.23e-05 uA, sag_load_off at most 1.96e-05 uA,
  reference_startup_mismatch at most 0.0439%, powerup_peak 1.5573 V to
  1.5655 V, arrival_peak 1.5499 V and arrival_rested_peak 1.55061 V at
  tt, and weak_powerup_load_on and its crossed row at least 1.39276 uA.

XPD's gate loads pbias while the core starts, so -5 dBm on an empty node
now peaks at 1.63298 V at ss_cold, 1.62777 V at tt and 1.60978 V at
ff_hot, against 1.61675 V, 1.60971 V and 1.59286 V in entry 111, and on
charged nodes, rested or not, at 1.57102 V at most (signoff sim of the
arrival configuration with fullpower set, rectifier extracted). XPD at
1 um x 10 um gave 1.62063 V at ss_cold but would double its share of the
comparison's spread, and XNE, XNG and XNC back at 2 um x 16 um gave
1.63585 V, so the sizes above are kept and arrival_max_power stays in
signoff/pending with these figures.

The testbench's DC sweep needed two aids, neither of which moves what it
measures. An operating point taken from zero, or from nodesets that left
out the comparison nodes, failed in some runs and fell back to a transient
one that left the ready timer low, so each part carries nodesets for the
held node. And at the comparison's step the sweep stopped in gmin stepping
in some runs, so Rprobe, 2 Gohm from dropout to mid-supply, turns the step
into a slope, and the margin is the load at which dropout crosses
mid-supply, where Rprobe carries no current. With both, 36 runs of 25
parts converged at their first operating point, at 0.45 CPU-minutes a
run. The sweep starts below zero load, because meas misread a crossing in
the first interval of a sweep.

The clean-clone CI run of commit 0dfc34e failed on limiter_phase_margin at
ss_cold: the stability bench seeds its operating points from a transient
through a list of the reference's nodes, which left out the sense's
nodes, and at ss_cold the seeded operating point of the 1 uA feed fell
back to a transient one in the reference's dead state (loop gain 6.84e-07
at 10 Hz). With mo_sense, mo_return, dropout, in_reg, unreg and settled
seeded as well, the bench gave 63.8, 77.91 and 56.91 degrees at tt,
ss_cold and ff_hot (signoff sim). That run met every other row outside
the pending list, and by ../shared/tools/run-times its run folders summed
225.3 CPU-minutes over 374 runs, with cycle at ss_cold the longest at
10.4 minutes: the arrival bench fell from 23.8 to 11.7 CPU-minutes, but
thresholds took 37.4 and cycle 26.4, against 30.4 and 20.6 in the run of
commit 0715b5f. A signoff sim of the stability bench shared the machine
in the run's last three minutes.

The clean-clone CI run of commit 8998a52 (empty HOME) exited 0 with "ci:
wall time 2282 s": hoorf SIGNOFF OPEN on the pending rows alone,
rectifier and skewed SIGNOFF PASS, limiter_phase_margin 56.91 degrees at
least, regulation_sense_margin 133.241 pA at least (ss_cold) and
regulation_settled 0 in every run. By ../shared/tools/run-times its run
folders summed 200.3 CPU-minutes over 374 runs, of which 5.7 are the main
job's cycle, so one make test took 194.6 against the limit of 150, and the
longest run was cycle at ss_cold at 8.9 minutes against 8. thresholds took
31.6, cycle 21.1, arrival 13.0 and regulation_sense 5.4 CPU-minutes, so
the larger figures of the run of commit 0dfc34e were not the circuit's.
The budget is not met.

With XSJ 0.5 um long, the weak_powerup bench at ss_cold stopped with
'timestep too small' at 3.07 ms, as in_reg crossed XSJ's threshold while
the node sat at 1.47 V. XSJ is now 2 um long, as XSI, and the same deck
ran through with the load on at 1.444 uA (ngspice on the run's deck), as
did every run of the bench (signoff sim).

upper_threshold_mismatch, pending since entry 111, gives 1.3388 V to
1.36555 V over its 30 samples at ss_cold, mean 1.35348 V and sigma
5.85 mV, with the nominal threshold at 1.35407 V (signoff sim of the
thresholds bench on the working tree). The reference gained two devices
ahead of the divider and the comparators, so these are other draws, and
the mean lies only 2.8 sigma under 1.37 V: a run of 30 samples still holds
a part above the limit about one time in fourteen. vref carries most of the
spread. Its sigma of about 4.4 mV over the parts of the regulation_sense
testbench is 5.7 mV at the node, and by group (25 parts at tt, as above)
XP1 gave 3.0 mV of it, XPO 2.2 mV, XN3 1.7 mV, XN1 and XN2 1.5 mV, the
ladder 1.3 mV and XP3 1.0 mV. Three attempts to shrink it are recorded,
none kept:

- XP1 and XP3 10 um x 40 um and XPO 4.1 um x 32 um, which kept the mean
  of vref at ss_cold within 0.1 mV over 50 parts: the ss_cold sigma fell to 4.8 mV (1.345 V to
  1.3655 V, 1.28 V to 1.3013 V at tt, 1.2077 V to 1.2295 V at ff_hot),
  but powerup_peak rose to 1.7711 V to 1.8331 V, because pbias, four
  times heavier, delays the reference's start and with it the limiter.
  XP1 and XP3 at 7 um x 28 um alone gave 1.6094 V at tt.
- XPO 4.1 um x 32 um alone: sigma 5.75 mV, 1.3404 V to 1.3642 V at
  ss_cold, with powerup_peak up to 1.5898 V, 10 mV under its limit,
  against 1.5531 V at tt without it.
- The comparator's mirror XML1, XML2 at 16 um x 8 um: 1.3428 V to
  1.3712 V at ss_cold, no gain. The pair, whose gates load the trimmed
  taps, was left as it is.

(signoff sim of the thresholds bench at ss_cold with 30 samples and of
the powerup bench, schematic.) A smaller spread therefore needs the bias
core's PMOS devices larger without slowing the start-up, for example a
start-up that charges pbias harder, and the window of entries 97 and 99
waits on the same work.

The arrival bench, whose rested runs of entry 111 repeat the RF runs,
now averages the rectifier's current over 150 to 300 periods (within
0.10% of 300 to 500, entry 109) and lets its node runs take steps of up
to 10 us, since the RF edge at the arrival is a breakpoint. With the
longer steps alone, the peaks at tt moved by at most 0.1 mV (1.55 V and
1.55061 V against 1.5499 V and 1.55061 V) and the two runs took 7.75
CPU-minutes against 10.0. With both changes the six runs at the three
corners took 16.5 CPU-minutes, against 23.8 in the CI run of entry 111,
with arrival_peak at most 1.55122 V and arrival_rested_peak at most
1.55118 V (signoff sim on a loaded machine). The regulation_sense
testbench took 5.4 CPU-minutes in the CI run of commit 8998a52.
