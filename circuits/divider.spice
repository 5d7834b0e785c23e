* ============================================================================
* divider.spice   Two-tap diode-stack divider for the thresholds
* ============================================================================

.subckt divider vdd upper lower gnd

* ----------------------------------------------------------------------------
* Diode stack
* ----------------------------------------------------------------------------
* Seventeen equal sg13_hv PMOS, each in its own n-well with body on source,
* so the DC ratio is a count. At 70 mV per element they carry about 3 pA at
* tt and 0.2 nA at ff_hot. The upper tap is 13/17, which puts the upper
* threshold at 1.308 times vref.
XD1      gnd        gnd        tap1       tap1  sg13_hv_pmos  w=20u l=0.5u            $ gm/ID 25/V at 0.15 pA/um
XD2      tap1       tap1       tap2       tap2  sg13_hv_pmos  w=20u l=0.5u
XD3      tap2       tap2       tap3       tap3  sg13_hv_pmos  w=20u l=0.5u
XD4      tap3       tap3       tap4       tap4  sg13_hv_pmos  w=20u l=0.5u
XD5      tap4       tap4       tap5       tap5  sg13_hv_pmos  w=20u l=0.5u
XD6      tap5       tap5       tap6       tap6  sg13_hv_pmos  w=20u l=0.5u
XD7      tap6       tap6       tap7       tap7  sg13_hv_pmos  w=20u l=0.5u
XD8      tap7       tap7       tap8       tap8  sg13_hv_pmos  w=20u l=0.5u
XD9      tap8       tap8       tap9       tap9  sg13_hv_pmos  w=20u l=0.5u
XD10     tap9       tap9       tap10      tap10 sg13_hv_pmos  w=20u l=0.5u
XD11     tap10      tap10      tap11      tap11 sg13_hv_pmos  w=20u l=0.5u
XD12     tap11      tap11      tap12      tap12 sg13_hv_pmos  w=20u l=0.5u
XD13     tap12      tap12      upper      upper sg13_hv_pmos  w=20u l=0.5u
XD14     upper      upper      tap14      tap14 sg13_hv_pmos  w=20u l=0.5u
XD15     tap14      tap14      lower      lower sg13_hv_pmos  w=20u l=0.5u
XD16     lower      lower      tap16      tap16 sg13_hv_pmos  w=20u l=0.5u
XD17     tap16      tap16      vdd        vdd   sg13_hv_pmos  w=20u l=0.5u

* ----------------------------------------------------------------------------
* Tap capacitors
* ----------------------------------------------------------------------------
* Each tap is held by a pair of MIMs to vdd and gnd in the tap's own ratio,
* so fast steps divide as the count does. Every top plate (PLUS) sits on a
* rail, because the 55 mohm series resistor of cap_cmim between two free
* nodes tends to stop the transient. The bottom plates and the comparator
* input load the taps, so the gnd-side caps are trimmed by that much.
* Each tap drives its own comparator and no switch touches it, because the
* stack restores a tap with picoamperes at ss_cold and any charge moved
* between the taps at each load edge would walk the thresholds.
XU13     vdd        upper      cap_cmim      w=46.55u l=46.55u                        $ 3.25 pF
XL13     gnd        upper      cap_cmim      w=24.44u l=24.44u                        $ 1 pF less the tap load
XU15     vdd        lower      cap_cmim      w=50.00u l=50.00u                        $ 3.75 pF
XL15     gnd        lower      cap_cmim      w=16.47u l=16.47u                        $ 0.5 pF less the tap load
Cbp_u13  upper      gnd        49f                                                    $ bottom plate estimate
Cbp_l13  upper      gnd        14f                                                    $ bottom plate estimate
Cbp_u15  lower      gnd        56f                                                    $ bottom plate estimate
Cbp_l15  lower      gnd        6f                                                     $ bottom plate estimate
Cw_upper upper      gnd        5f                                                     $ wire load estimate
Cw_lower lower      gnd        5f                                                     $ wire load estimate

.ends divider
