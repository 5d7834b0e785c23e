# HOORF

HOORF is a 915 MHz RF energy-harvesting front end for a battery-free UHF sensor
tag on IHP SG13G2. An eight-stage cross-coupled differential-drive rectifier,
fed from the antenna through an L-match, charges a 1 nF on-chip storage node
(VSTORE). A nanowatt power-management unit keeps the tag's 1 Mohm sensor load
off until VSTORE reaches its upper threshold, then connects it until VSTORE
falls to the lower threshold. A shunt limiter holds VSTORE below 1.6 V up to
-8 dBm available. Every block runs from VSTORE alone.

In each rectifier stage the gates of the NMOS and PMOS pairs are driven by the
opposite RF phase, so a conducting device sees twice the RF amplitude on its
gate and a blocking device is driven hard off. Every rectifier device is
sg13_lv with its body tied to its own source (NMOS in isolated p-wells), so no
stage suffers body effect.

```
 antp o--||--+--------------+                    VSTORE
          Cs |   Lext (off  |  +-----------+        |        +-----------+
             |   chip, Q=30)+--| rectifier |--out---+--------| limiter   |
 antn o--||--+--------------+--| 8 stages  |        |        +-----------+
          Cs    rfp / rfn      +-----------+     storage 1 nF
                                                     |
            +-----------+  vref  +------------+  vtap  +------------+
            | reference |------->| comparator |<-------| divider    |
            | + start-up|--ready>+-----+------+  ctrl->| (two taps) |
            +-----------+              | loadoff       +------------+
                                       v
                                 +-------------+  vload
                                 | load_switch |------> 1 Mohm sensor load
                                 +-------------+
```

## 1. Results

The figures below come from the CI run of commit 7258ad2 (`signoff run
signoff/hoorf.toml`, kind models, corners tt at 27 C, ss_cold at 0 C and
ff_hot at 70 C, every netlist schematic with estimated wire loads). The worst
corner is named beside each figure. That run ended SIGNOFF OPEN: every item
that failed stands in `signoff/pending`. Locked rows come first, then the
project's own rows.

| Row | Limit | Figure | Status |
|---|---|---|---|
| rectifier_current | at least 1.25 uA | 7.58 uA (ss_cold) | met, schematic (the row asks for extracted) |
| sensitivity (stretch, tt) | at most -18 dBm | -19.27 dBm | met |
| extracted_current_change (stretch) | at most 10% | none | pending: no layout or extraction bench yet |
| cycle_typical (tt) | at least 0.90 V | 1.068 V | met |
| cycle | at least 0.90 V | 1.028 V (ff_hot) | met |
| upper_threshold | 1.13 V to 1.37 V | 1.216 V (ff_hot) to 1.313 V (ss_cold) | met |
| hysteresis | at least 150 mV | 177.3 mV (ff_hot) | met |
| lower_threshold | at least 0.94 V | 1.038 V (ff_hot) | met |
| upper_threshold_mismatch | 1.13 V to 1.37 V | 1.177 V to 1.370 V over the samples that finish | pending: 11 of 90 samples stop numerically |
| hysteresis_mismatch | at least 150 mV | 170.2 mV over the samples that finish | pending: same samples |
| lower_threshold_mismatch | at least 0.94 V | 1.005 V over the samples that finish | pending: same samples |
| pmu_quiescent (tt) | at most 60 nA | 24.7 nA | met |
| reference_startup | at most 2% | 0.066% (ss_cold) | met |
| startup_load_off | at most 0.12 uA | 2.6e-5 uA (ss_cold) | met |
| limiter_sink | at least 1.0 | 8.20 (ss_cold) | met |
| limiter_phase_margin | at least 45 deg | 65.0 deg (ff_hot), none at ss_cold | pending: no operating point at ss_cold |
| node_leakage (ff_hot) | at most 200 nA | 46.0 nA | met |
| model_agreement | at most 1 dB | none | pending: the model is not built yet |
| lv_gate_stress | at most 1.65 V | 0.604 V (ss_cold) | met |
| lv_ds_stress | at most 1.5 V | 0.497 V (ss_cold) | met |
| hv_stress | at most 3.3 V | 1.601 V | met |
| powerup_peak | at most 1.6 V | 1.481 V (tt), none at ss_cold | pending: the ss_cold run stops numerically |
| powerup_ready | at least 1.0 V | 1.413 V (ff_hot), none at ss_cold | pending: same run |
| slow_charge_load_on | at least 1.1 uA | 1.171 uA (ff_hot) | met |
| slow_charge_partial | at most 10 us | 0.423 us (ss_cold) | met |

The planted fault (storage MOS capacitors in thin oxide) turned node_leakage
from met to failing in the same run. That CI run took 2343 s for `make test`
on 8 cores, longer than the 30 minute aim, because the stability and power-up
benches each run 13 to 25 minutes at one corner.

## 2. Set-up and use

On a fresh machine two commands do all the set-up:

    make         # Python environment, gm/ID tables, whole-circuit cycle at tt
    make test    # unit tests, signoff run on every configuration in signoff/, pending list

The project needs these tools on the machine: ngspice, KLayout, Magic, the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `make test`
runs `signoff run` on every configuration in `signoff/`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`, which `make test` prints last.

Other targets are listed in the following table.

| Target | What it does |
|---|---|
| `make tables` | gm/ID tables of the sg13_lv and sg13_hv devices in build/tables |
| `make cycle` | the whole-circuit cycle bench at tt |
| `make isobody` | draws one isolated-body sg13_lv NMOS and extracts it |
| `make crossings` | not built yet: fails and names signoff/pending |
| `make lock` | compares the locked files with their source |

## 3. Files

| Path | Content |
|---|---|
| circuits/ | one subcircuit a leaf cell, plus pmu.spice and harvester.spice |
| benches/ | ngspice testbenches, one a bench of signoff/hoorf.toml |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| hoorf/ | gm/ID tables and bench measurements in Python |
| layout/ | KLayout scripts |
| doc/ | design review and design log |
| tests/ | unit tests (cases in tests/cases, planted faults in tests/faults) |
