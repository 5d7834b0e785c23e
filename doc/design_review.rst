.. ============================================================================
.. design_review.rst   HOORF design review findings and their coverage
.. ============================================================================

=====================
HOORF design review
=====================

1. Findings on the plan
=======================

The plan was reviewed against the HOORF specification before design work
started, by hand calculation on concrete cases. Each finding below was fixed in
the architecture, and the table names the bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A divider of diode-connected sg13_hv PMOS sits 0.5 V below threshold,
       so its current spreads over three decades across the corners. Sized for
       ff_hot leakage, its tap lags VSTORE by milliseconds at ss_cold and the
       load is never enabled or is released near 0.8 V.
     - serious
     - Each tap is held by a pair of cap_cmim to vdd and gnd in the tap's
       ratio, so the capacitors set the ratio for fast changes, and ctrl
       selects one of two taps so no capacitor is discharged on a switch. The
       pair replaces the plan's bypass capacitor per element because a MIM
       between two free nodes stops the transient.
     - cycle at every corner, leakage at ff_hot
   * - R2
     - A comparator biased while vref still rises trips at 1.2 V, turns the
       load on during power-up, and the hysteresis keeps it on. A threshold
       between 1.13 V and 1.2 V meets its own row but fails the start-up row.
     - serious
     - The reference raises ready only once vref has settled, and until then
       the load stays off and the upper tap stays selected. The upper
       threshold is centred at 1.29 V.
     - startup at every corner (load_peak_ua)
   * - R3
     - An amplifier biased at a few nA puts its pole beside the 1 nF node
       pole, leaving about 3 degrees of phase margin, and a bench that holds
       VSTORE with a source cannot see it.
     - serious
     - Adaptive bias through a filtered replica keeps the node pole dominant.
       The stability bench feeds VSTORE from a Norton equivalent measured in
       the same deck and breaks the loop for AC only.
     - stability and limiter at every corner (stability is open at ss_cold,
       see signoff/pending)
   * - R4
     - sg13_hv NMOS on the substrate in the upper stages gain 0.25 V of
       threshold from body effect and starve at ss_cold. sg13_lv on the
       substrate breaks its gate rating and leaks 115 to 450 nA at ff_hot.
     - serious
     - Every rectifier device is sg13_lv with its body tied to its source,
       NMOS in isolated p-wells. Magic was shown to give the isolated body a
       net of its own on one drawn device.
     - rectifier_drive and soa at every corner, leakage at ff_hot,
       ``make isobody``
   * - R5
     - At a held 1.2 V both PMU states and a dead reference are DC solutions,
       so an operating point can start the quiescent and leakage benches
       load-on or with no reference.
     - serious
     - Both benches reach 1.2 V by a ramp from 0 V and print only if ready is
       asserted, vref agrees with a settled value from the same deck and the
       load switch is off.
     - quiescent and leakage, and tests/test_no_figure.py, which starts both
       load-on by .ic and finds no figure
   * - R6
     - The L-section efficiency left out the match's own Q, so a model coded
       from it is 0.7 to 2.1 dB optimistic.
     - serious
     - The loss is 1/(1 + (Qrec + Qm)/30) with Qm = sqrt(Rp/50 - 1), and the
       model solves the L-section with the bench's element values.
     - model bench at every corner (model_agreement); tests/test_model.py
       holds the exact L-section against an .ac run of the same network and
       the first-order loss within 0.3 dB
   * - R7
     - The simulation-time budget had no total, and the model rows would
       miss the 30 minute target.
     - minor
     - The plan carries a tally of RF runs, and RF runs start near steady
       state and last at most 3 us.
     - the CI wall time, recorded at each release
   * - R8
     - 1 nF of MIM takes 3.8 times the recommended MIM area per chip.
     - minor
     - The storage is mostly sg13_hv MOS capacitance with MIM above it.
     - circuits/storage.spice, leakage at ff_hot

2. Cases from a second reading of the plan
==========================================

These cases were found by reading the plan and the specification without
simulation. Each was checked with the shortest bench that shows it, and the
table gives what it became.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - S1
     - A strong field charges VSTORE past 1.6 V in about 180 us, before the
       reference that biases the limiter has settled, and a biased amplifier
       with a low vref would clamp the node too low for the reference to
       start.
     - A start-up clamp in the limiter that needs neither vref nor vbias,
       and a tail that passes only once vref is up.
     - powerup (project rows powerup_peak and powerup_ready)
   * - S2
     - In a weak field the load switch conducts in weak inversion before the
       comparator has flipped the tap, so the load takes all the harvested
       current and VSTORE stalls at the threshold.
     - The load switch is driven through an inverter that trips late, after
       the tap has changed and the comparator has regenerated.
     - slow_charge (project rows slow_charge_load_on and
       slow_charge_partial)
   * - S3
     - A reference that never starts meets the start-up, quiescent and
       leakage rows against its own dead final value.
     - Those benches also require ready and a vref that agrees within 2%
       with a settled value reached from 1.5 V in the same deck.
     - startup, quiescent, leakage
   * - S4
     - A threshold difference of NMOS against PMOS cancels at ss and ff but
       not at the skewed corners, which no crossing runs.
     - The reference cancels no NMOS against PMOS difference. It carries one
       NMOS threshold over a PTAT ladder (design log, section 7).
     - signoff/skewed.toml, rows on the threshold and start-up benches at
       the sf and fs corners

3. Cases from a review of the first cut
=======================================

The first cut met its rows only at the three locked corners on nominal
devices. A review of the landed netlists, with short runs of the project's
own benches on the schematic, found the cases below. The design log holds
each fix with the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The upper threshold leaves its window at crossed corners and with
       mismatch (1.193 V at ff and 0 C, 1.337 V at ss and 70 C, sigma 24 to
       26 mV), and at ff and 0 C the load turns on during start-up.
     - serious
     - Not fixed yet. Sizings of the ladder and output diode (design log
       entry 29), and a core of four parallel units with a larger output
       diode and comparator (entry 37, sigma 27 mV down to 13.6 mV), each
       broke the crossed threshold or the start-up and were reverted. The
       rows stay open in signoff/pending.
     - upper_threshold_crossed, upper_threshold_mismatch,
       startup_load_off_crossed, signoff/skewed.toml
   * - V2
     - The limiter knee passes 1.6 V on mismatch samples, with about 30 mV
       sigma of the limiter's own offset on top of the spread of vref.
     - serious
     - A sense divider of three sg13_lv diodes with a capacitive 2:1 ratio
       and a wider input pair bring the limiter's own share to about 4 mV
       sigma. The spread of vref still moves the knee, so
       limiter_knee stays open.
     - limiter_knee (30 samples a corner, no RF run)
   * - V3
     - The reference settles to only 34.8% on one ss_cold mismatch sample,
       because the start-up capacitor injects a charge that depends on the
       ramp rate.
     - serious
     - The start-up senses the core current and injects until it is
       established. Its vref detector is narrow and long, so that it stays
       off at 1.6 V at ff_hot.
     - reference_startup_mismatch, startup at a 10 ms ramp in make
       crossings
   * - V4
     - After a brown-out to 0.5 V ready stays high and the load turns on at
       0.99 V.
     - serious
     - The core-current sense resets the ready timer and clears ready
       whenever the core current is absent. At ff_hot the sense still misses the
       dip (1.19 uA of load current) after the attempts of design log
       entries 34 to 36, so brownout_load_off stays open there.
     - brownout_load_off at every corner
   * - V5
     - Transients stop numerically at floating stack nodes of the reference,
       in the comparator's second stage and in a limiter loop with no
       operating point.
     - serious
     - Each unit stack is one long device, the comparator's second stage
       runs on four units, the limiter's sense divider carries a defined
       current, and no deck has a breakpoint source. Three benches still keep step limits, because the
       rectifier's coupled nodes have only subthreshold paths with the RF
       off (design log entry 30).
     - every mismatch sample of the thresholds, startup and knee benches
       gives a figure
   * - V6
     - The thresholds bench ramps down only to 1.00 V, so a lower threshold
       near 0.99 V gives no figure.
     - serious
     - The bench ramps down to 0.90 V, the bottom of the PMU's range.
     - thresholds, lower_threshold_crossed
   * - V7
     - One make test took 2272 s on 8 cores and 189 CPU-minutes.
     - serious
     - Each RF run carries the rectifier alone through .if on a parameter,
       and every bench run stays under 8 minutes. The make test of commit 7bd5c9e
       took 14.2 minutes on 8 cores and 88.0 CPU-minutes over 273 run
       folders, and its longest run was 7.2 minutes (sensitivity at tt).
     - the run times of make test
   * - V8
     - soa printed hv_stress_v as the maximum of its own held 1.6 V.
     - minor
     - The power-up bench takes the stress from the terminals of the shunt,
       the start-up clamp and its switch, and the hv_stress row reads it.
     - hv_stress
   * - V9
     - The stability bench held vref and vbias by ideal sources, and a test
       resistor sat inside the product limiter.
     - minor
     - The reference stays in the loop, and the loop is broken in the bench
       between the limiter's ctrl and gate ports by double injection.
     - limiter_phase_margin
   * - V10
     - Repeated breakpoint sources, node lists, rectifier .ic blocks and
       stage copies, a phase margin computed twice, a README table typed by
       hand and plan notes in the pending list.
     - minor
     - One rectifier_stage subcircuit, benches/rectifier.ic, a loop over the
       two feeds in stability.sp, the phase margin from hoorf/measure.py as
       a post step, the results table written by hoorf/results.py (make
       results), and plan notes moved to the design log.
     - tests/test_results.py, tests/test_measure.py

4. Cases from a review of the built specification
=================================================

The built specification was reviewed by reading every circuit, bench, the
model and the layout script, with short single-corner runs of the
project's own benches and a clean-clone CI run. Each case below has its
fix and the row or run that covers it. The design log holds each fix with
the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The upper threshold leaves the usable window of 1.207 V to 1.37 V
       over process, temperature and mismatch (1.3885 V on an ss_cold
       sample, sigma 27 mV at the node, 1.1956 V at ff and 0 C).
     - serious
     - A PMOS output diode over two PTAT steps, the bias core, its
       self-cascode pair and the ladder sinks at 25 times their area, a
       17-element divider and a larger comparator pair bring the sigma to
       about 6 mV at the node (clean-clone CI run of commit 592011e,
       schematic), and every sample that gives a figure lies
       inside 1.13 V to 1.37 V. vref still drifts about -0.15 mV/K, ff at
       70 C reaches 1.2038 V against the usable 1.207 V, and single samples
       stop at the load's edges (design log entries 63, 76 and 80), so the
       mismatch rows stay open.
     - upper_threshold_mismatch, upper_threshold_crossed_mismatch,
       upper_threshold_crossed, startup_load_off_crossed,
       signoff/skewed.toml, model_threshold_yield
   * - W2
     - At ff_hot the core current still flows with the node at 0.5 V, so a
       brown-out leaves ready high and the load turns on.
     - serious
     - A supply-level trip, one long PMOS against a unit sink held on
       vbias, clears ready and the timer between 0.57 V and 0.80 V at every
       corner and temperature.
     - brownout_load_off at every corner, brownout_load_off_crossed
   * - W3
     - The model's threshold yield used 1.13 V as its lower bound and ran
       at tt alone.
     - serious
     - The yield uses the usable window from 1.207 V and runs at every
       corner, in a testbench of its own (model_yield).
     - model_threshold_yield, tests/test_model.py
   * - W4
     - The model was characterised at the 1.2 V it is compared on, its
       transistor figure came from its own short deck, and its RF-on charge
       time was 64% off at ss_cold.
     - serious
     - The rectifier is held at 1.25 V and 1.15 V only, the transistor
       figure is the sensitivity testbench's own search started from the
       prediction, and the ss_cold charge gap is traced to the cycle
       testbench's idle stage nodes and given in the datasheet.
     - model_agreement, tests/test_model.py, the datasheet's timing table
   * - W5
     - hv_stress repeated the node's peak, and no row covered inputs above
       -8 dBm.
     - serious
     - The soa testbench runs at the stated maximum input power of -5 dBm
       with the limiter holding the node and takes hv stress from the
       limiter's own terminals. At 0 dBm the node reached 1.634 V at
       ss_cold (design log entry 78).
     - lv_gate_stress, lv_ds_stress, hv_stress, max_power_node
   * - W6
     - make on a fresh clone stopped for want of the rectifier's GDS.
     - serious
     - Every target that simulates a configuration with the drawn core
       builds the layout first, and CI runs make and then make test.
     - .ci/run
   * - W7
     - A weak-field power-up from an empty node stops with 'timestep too
       small' at the node.
     - minor
     - The start-up loop of the reference (running and starved) had only
       femtofarads on its nodes and now carries 0.1 pF on running, and the
       load switch's gate falls through a long pull-down in 0.5 us instead
       of 3 ns. In make crossings one of 12 weak-field runs still stops at
       the node (ff, 70 C, slow passives, 1.2 uA), and one peaks at
       1.639 V before ready (make crossings on commit 1d199f0, schematic,
       signoff/pending).
     - weak_powerup in make crossings (doc/crossings.rst)
   * - W8
     - The PMU benches left out the limiter's load on vref and vbias, cycle
       and the rectifier benches could print unsettled or out-of-order
       figures, the datasheet's prose and tables quoted different runs, and
       the limiter's margin at ff_hot was 46.3 degrees.
     - minor
     - The limiter loads vref and vbias in the startup, thresholds,
       brownout and quiescent testbenches. cycle prints only once the load
       is enabled after the RF is removed, and rectifier_drive and
       sensitivity withhold a figure whose halves differ by more than 1%.
       The datasheet's prose sits in a template filled from the runs of its
       own tables. The limiter with its process-compensated pair keeps
       59 degrees at ff_hot (clean-clone CI run of commit 592011e,
       schematic).
     - startup, thresholds, brownout, quiescent, cycle, rectifier_current,
       sensitivity, limiter_phase_margin, tests/test_datasheet.py

5. Cases from a review of the matched PMU
=========================================

The matched PMU was reviewed by reading its circuits, benches, model and
configuration, by nominal runs of the review's own, and by tracing the
load-edge stops in the failing runs' decks. Each case below has its fix and
the row or run that covers it. The design log holds each fix with the run
that showed it (entries 82 to 97).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - cycle at ss_cold, tt sample 27 of the three threshold mismatch rows
       and ss_cold sample 16 of reference_startup_mismatch stop with
       'timestep too small' at a load edge and give no figure.
     - serious
     - abstol=1e-15 and chgtol=1e-17 beside method=gear and reltol=1e-4
       in every configuration. The step limits, trtol, the 54 fF on o2
       and the slow tap select served only the solver and are gone. The
       0.1 pF on running and the long switch-gate pull-down came back
       against stops at the latch's edges (entry 98), and ready got
       hysteresis against a stop at its slow edge (entry 101).
     - cycle, upper_threshold_mismatch, hysteresis_mismatch,
       lower_threshold_mismatch, reference_startup_mismatch, make
       crossings (doc/crossings.rst)
   * - X2
     - Over 20 load cycles at ss_cold the two thresholds walk toward each
       other by about 0.45 mV a cycle, and apart with 0.25 ms edges.
     - serious
     - Two fixed taps, each with its own comparator, and a reset-dominant
       latch in the load driver, so no switch joins the taps (entry 85).
       A stack of sg13_lv elements that restores the taps within
       milliseconds at every corner, with the tap capacitors trimmed to its
       DC ratio (entry 99): the walk over 50 cycles is 0.992 mV at tt,
       0.480 mV at ss_cold and 1.152 mV at ff_hot (clean-clone CI run of
       commit 00b7ac8, PMU schematic).
     - threshold_walk (load_cycles testbench)
   * - X3
     - The upper threshold spans 1.2038 V to 1.3679 V on the crossed
       mismatch samples, and vref drifts about -0.15 mV/K.
     - serious
     - Not in this release. The drift null of the threshold chain follows.
     - upper_threshold_crossed_mismatch and model_threshold_yield, in the
       pending list
   * - X4
     - No row reads the brown-out trip, and the brownout testbench prints
       without checking that ready fell.
     - minor
     - The brownout_trip testbench lowers the node at 0.1 V/ms and reads
       where ready falls (0.6415 V to 0.7980 V over the corners and
       temperatures, clean-clone CI run of commit 00b7ac8, PMU
       schematic). The brownout testbench prints only if ready fell
       before the node came back.
     - brownout_trip, brownout_trip_crossed, brownout_load_off,
       brownout_load_off_crossed
   * - X5
     - The planted comparator fault claims a yield fall at every corner
       that only tt showed.
     - minor
     - The patch follows the new comparator and claims only the tt runs.
       It stays aimed at comparator_offset until model_threshold_yield is
       met.
     - comparator_offset (planted fault)
   * - X6
     - The model's rectifier current is 10.3% high between its grid powers
       at ss_cold, its yield is compared with its own inputs, and the
       ss_cold charge-time gap is explained only in part.
     - minor
     - The current is interpolated against the power into the rectifier's
       input resistance, solved through the L-section. A model_check
       testbench compares it at four points on none of its grids, the
       yield draws seeds that no row draws, and the whole gap is the
       stage fill of an idle rectifier (entries 92 to 94).
     - model_held_out, model_agreement, tests/test_model.py,
       tests/test_datasheet.py
   * - X7
     - hv_stress equals the node peak, the limiter's sg13_lv devices have
       no stress figure, reference comments are wrong, the limiter's
       current is not given, and the extracted rectifier carries 32% more
       current than the schematic at ff_hot.
     - minor
     - The soa testbench and the datasheet say what hv_stress measures,
       the limiter's sg13_lv pair and sense diodes have rows of their own,
       the comments are corrected, the quiescent testbench prints the
       limiter's own current, and the schematic writes each rectifier
       device as its drawn fingers (9.75% at ss_cold, entry 90).
     - limiter_lv_gate_stress, limiter_lv_ds_stress, hv_stress,
       extracted_current_change, the datasheet
   * - X8
     - -8 dBm arriving on a node at 1.2 V peaks at 1.78 V (arrival bench,
       schematic), as the idle tail cannot swing the shunt gate.
     - serious
     - A rise capacitor's current is mirrored into the tail while the node
       rises (entry 105).
     - arrival_peak
   * - X9
     - A dip into vref's dropout above the brown-out trip turns the load
       on below the upper threshold on the return.
     - serious
     - settled, ready with vref's output device carrying over 0.8 of
       XPO's current, readies the upper comparator (entries 106, 109,
       110 and 112).
     - gap_dip_load_off, sag_load_off
   * - X10
     - -8 dBm on a node resting at 1.45 V passes 1.6 V, and a 1.2 uA
       power-up stalls near 0.77 V with the shunt on.
     - minor
     - A rest current holds the rise node, and the boost waits for ready
       (entry 111).
     - arrival_rested_peak, weak_powerup_load_on
   * - X11
     - One mismatch part in thirty never raises settled, so its load
       never turns on.
     - serious
     - Both sides of the comparison come from pbias through one pair
       each (entry 112).
     - regulation_settled, regulation_sense_margin
