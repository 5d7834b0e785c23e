* ============================================================================
* divider.spice   Two-tap diode-stack divider for the thresholds
* ============================================================================

.subckt divider vdd upper lower gnd

* ----------------------------------------------------------------------------
* Diode stack
* ----------------------------------------------------------------------------
* Seventeen equal sg13_lv PMOS, each in its own n-well with body on source,
* so the DC ratio is a count. At 71 mV per element (1.2 V) one element
* carries 1.22 nA at tt, 54 pA at ss_cold and 34 nA at ff_hot. With about
* 30 mV/I per element and 4.3 pF on a tap, that is a restoring time
* constant near 0.2 ms at tt and 6 ms at ss_cold (estimate), so the taps
* reach the count before the first load cycle; the sg13_hv stack before it
* carried 3 pA at tt and 72 fA at ss_cold. The ff_hot current is the
* divider's share of the leakage budget. 80 um2 of gate per element, eight
* times the sg13_hv element's, for matching. Every terminal stays within
* about 0.1 V of the next, far inside the sg13_lv rating. The upper tap is
* 13/17, which puts the upper threshold at 1.308 times vref. The four
* elements above the upper tap are 5% wider, so each drops about 1.4 mV
* less and the upper threshold falls about 0.25% at ss_cold and 0.5% at
* ff_hot, the lower about half as much. That keeps the ss_cold mismatch
* samples under the 1.37 V of their row (design log, entry 99).
XD1      gnd        gnd        tap1       tap1  sg13_lv_pmos  w=80u l=1u ng=8      $ eight 10 um fingers
XD2      tap1       tap1       tap2       tap2  sg13_lv_pmos  w=80u l=1u ng=8
XD3      tap2       tap2       tap3       tap3  sg13_lv_pmos  w=80u l=1u ng=8
XD4      tap3       tap3       tap4       tap4  sg13_lv_pmos  w=80u l=1u ng=8
XD5      tap4       tap4       tap5       tap5  sg13_lv_pmos  w=80u l=1u ng=8
XD6      tap5       tap5       tap6       tap6  sg13_lv_pmos  w=80u l=1u ng=8
XD7      tap6       tap6       tap7       tap7  sg13_lv_pmos  w=80u l=1u ng=8
XD8      tap7       tap7       tap8       tap8  sg13_lv_pmos  w=80u l=1u ng=8
XD9      tap8       tap8       tap9       tap9  sg13_lv_pmos  w=80u l=1u ng=8
XD10     tap9       tap9       tap10      tap10 sg13_lv_pmos  w=80u l=1u ng=8
XD11     tap10      tap10      tap11      tap11 sg13_lv_pmos  w=80u l=1u ng=8
XD12     tap11      tap11      tap12      tap12 sg13_lv_pmos  w=80u l=1u ng=8
XD13     tap12      tap12      upper      upper sg13_lv_pmos  w=80u l=1u ng=8
XD14     upper      upper      tap14      tap14 sg13_lv_pmos  w=84u l=1u ng=8      $ 5% wider, see above
XD15     tap14      tap14      lower      lower sg13_lv_pmos  w=84u l=1u ng=8
XD16     lower      lower      tap16      tap16 sg13_lv_pmos  w=84u l=1u ng=8
XD17     tap16      tap16      vdd        vdd   sg13_lv_pmos  w=84u l=1u ng=8

* ----------------------------------------------------------------------------
* Tap capacitors
* ----------------------------------------------------------------------------
* Each tap is held by a pair of MIMs to vdd and gnd in the tap's own ratio,
* so fast steps divide as the count does. Every top plate (PLUS) sits on a
* rail, because the 55 mohm series resistor of cap_cmim between two free
* nodes tends to stop the transient. The bottom plates and the comparator
* input load the taps, so the gnd-side caps are trimmed by that much, and
* then to the DC ratio that the wider upper elements give, since at ss_cold
* the stack takes milliseconds to pull a tap from its capacitive ratio to
* its DC one. The trims came from the walk at ss_cold (design log, entry 99).
* Each tap drives its own comparator and no switch touches it, so no
* charge moves between the taps at a load edge.
XU13     vdd        upper      cap_cmim      w=46.55u l=46.55u                        $ 3.25 pF
XL13     gnd        upper      cap_cmim      w=24.20u l=24.20u                        $ 1 pF less the tap load, trimmed
XU15     vdd        lower      cap_cmim      w=50.00u l=50.00u                        $ 3.75 pF
XL15     gnd        lower      cap_cmim      w=16.25u l=16.25u                        $ 0.5 pF less the tap load, trimmed
Cbp_u13  upper      gnd        49f                                                    $ bottom plate estimate
Cbp_l13  upper      gnd        14f                                                    $ bottom plate estimate
Cbp_u15  lower      gnd        56f                                                    $ bottom plate estimate
Cbp_l15  lower      gnd        6f                                                     $ bottom plate estimate
Cw_upper upper      gnd        5f                                                     $ wire load estimate
Cw_lower lower      gnd        5f                                                     $ wire load estimate

.ends divider
