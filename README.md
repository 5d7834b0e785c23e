# HOORF

HOORF is a 915 MHz RF energy-harvesting front end for a battery-free UHF sensor
tag on IHP SG13G2. An eight-stage cross-coupled differential-drive rectifier,
fed from the antenna through an L-match, charges a 1 nF on-chip storage node
(VSTORE). A nanowatt power-management unit keeps the tag's 1 Mohm sensor load
off until VSTORE reaches its upper threshold, then connects it until VSTORE
falls to the lower threshold. A shunt limiter holds VSTORE below 1.6 V up to
-8 dBm available. Every block runs from VSTORE alone.

The divider's two taps (13/17 and 15/17 of VSTORE) are fixed, and each
drives a comparator of its own against vref. Its seventeen diode-connected
sg13_lv PMOS restore the taps within milliseconds at every corner, so the
thresholds hold over many load cycles. The upper comparator sets a
latch that turns the load on, and the lower one resets it. Reset wins, so a
comparator that is not yet ready holds the load off. The upper comparator is
readied by settled, which is ready with vref in regulation, so a node that
comes back from a dip below vref's regulation meets a settled vref.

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
            +-----------+  vref  +------------+  upper +------------+
            | reference |---+--->| comparator |<-------| divider    |
            | + start-up|settled +------------+        | (fixed     |
            |           |   +--->| comparator |<-------|  taps)     |
            +-----------+  ready +-----+------+  lower +------------+
                                       | set, reset
                                       v
                                 +-------------+  vload
                                 | latch and   |------> 1 Mohm sensor load
                                 | load_switch |
                                 +-------------+
```

## 1. Results

The datasheet, doc/datasheet.rst, describes HOORF as a product, with its
electrical characteristics, the model against the transistors and its main
curves. It is written by `make datasheet` from the reports and run folders
of one `make test`, and its first line names that run.

The results table is written by `make results` from the report.json of each
configuration of the last `make test`, and committed as doc/results.md,
whose first lines name the run that made it. Every figure there names its
worst corner. Rows that are not met yet stand in `signoff/pending`, each
with its best figure and reason, and the design log holds the attempts
behind them. The crossed corners of the specification's ranges are run by
`make crossings`, outside CI, and recorded in doc/crossings.rst, and the
maximum input power arriving on empty and charged nodes, with one arrival
on the rectifier's transistors, by `make arrival` in doc/arrival.rst.

The drawn rectifier core is shown below (`make layout`, 13,734 um2).

![Rectifier core layout](doc/rectifier_layout.png)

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
| `make layout` | draws the rectifier core into build/layout/rectifier.gds |
| `make layout-png` | redraws doc/rectifier_layout.png from the layout script |
| `make isobody` | draws one isolated-body sg13_lv NMOS and extracts it |
| `make results` | writes doc/results.md from the reports in build/signoff |
| `make datasheet` | writes doc/datasheet.rst and its plots from the reports and run folders in build/signoff |
| `make crossings` | runs signoff/crossings/crossings.toml and writes doc/crossings.rst |
| `make arrival` | runs signoff/arrival/arrival.toml and writes doc/arrival.rst |
| `make lock` | compares the locked files with their source |

## 3. Files

| Path | Content |
|---|---|
| circuits/ | one subcircuit a leaf cell, plus pmu.spice and harvester.spice |
| benches/ | ngspice testbenches, and the extraction, model, model_yield and model_check command benches with the model's decks in benches/model |
| signoff/hoorf.toml | the whole-front-end configuration (kind models, corners tt, ss_cold, ff_hot) |
| signoff/rectifier.toml | the drawn rectifier core (kind analog: DRC, LVS, extracted rows, planted layout fault) |
| signoff/skewed.toml | threshold and start-up rows at the kit's sf and fs corners |
| signoff/crossings/ | the crossings of the specification's ranges, run by `make crossings` |
| signoff/arrival/ | RF arrival runs too long for CI, run by `make arrival` |
| signoff/pending | rows not met yet and parts not built yet |
| hoorf/ | gm/ID tables, bench measurements, the model, the results table, and the datasheet generator with its reStructuredText template |
| layout/ | KLayout scripts |
| doc/ | datasheet and its plots, design review, design log, results, crossings and arrival tables |
| tests/ | unit tests (cases in tests/cases, planted faults in tests/faults) |
