* ============================================================================
* divider.spice   Two-tap diode-stack divider for the thresholds
* ============================================================================

.subckt divider vdd ctrl vtap gnd

* ----------------------------------------------------------------------------
* Diode stack
* ----------------------------------------------------------------------------
* Seventeen equal sg13_hv PMOS, each in its own n-well with body on source,
* so the DC ratio is a count. At 70 mV per element they carry about 2 pA at
* tt and 0.1 nA at ff_hot. The upper tap is 13/17, which puts the upper
* threshold at 1.308 times vref.
XD1      gnd        gnd        tap1       tap1  sg13_hv_pmos  w=20u l=0.5u            $ gm/ID 25/V at 0.1 pA/um, L=0.45u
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
XD13     tap12      tap12      tap13      tap13 sg13_hv_pmos  w=20u l=0.5u
XD14     tap13      tap13      tap14      tap14 sg13_hv_pmos  w=20u l=0.5u
XD15     tap14      tap14      tap15      tap15 sg13_hv_pmos  w=20u l=0.5u
XD16     tap15      tap15      tap16      tap16 sg13_hv_pmos  w=20u l=0.5u
XD17     tap16      tap16      vdd        vdd   sg13_hv_pmos  w=20u l=0.5u

* ----------------------------------------------------------------------------
* Tap capacitors
* ----------------------------------------------------------------------------
* Each tap is held by a pair of MIMs to vdd and gnd in the tap's own ratio,
* so fast steps divide as the count does. Every top plate (PLUS) sits on a
* rail, because the 55 mohm series resistor of cap_cmim between two free
* nodes tends to stop the transient. The bottom plates and the comparator
* input load the taps, so the gnd-side caps are trimmed by that much.
XU13     vdd        tap13      cap_cmim      w=46.55u l=46.55u                        $ 3.25 pF
XL13     gnd        tap13      cap_cmim      w=24.44u l=24.44u                        $ 1 pF less the tap load
XU15     vdd        tap15      cap_cmim      w=50.00u l=50.00u                        $ 3.75 pF
XL15     gnd        tap15      cap_cmim      w=16.47u l=16.47u                        $ 0.5 pF less the tap load
Cbp_u13  tap13      gnd        49f                                                    $ bottom plate estimate
Cbp_l13  tap13      gnd        14f                                                    $ bottom plate estimate
Cbp_u15  tap15      gnd        56f                                                    $ bottom plate estimate
Cbp_l15  tap15      gnd        6f                                                     $ bottom plate estimate

* ----------------------------------------------------------------------------
* Tap select
* ----------------------------------------------------------------------------
* ctrl low picks tap13 (upper threshold), ctrl high picks tap15. The select
* is long and slow, about 50 ns. With 0.45 um devices vtap stepped 165 mV
* in a few nanoseconds into the comparator's input pair, and some mismatch
* samples of the thresholds bench stopped with 'timestep too small' at
* pbias of the reference.
XI1      ctrl_b     ctrl       vdd        vdd   sg13_hv_pmos  w=0.45u l=4u
XI2      ctrl_b     ctrl       gnd        gnd   sg13_hv_nmos  w=0.45u l=4u
XSU      vtap       ctrl       tap13      vdd   sg13_hv_pmos  w=1u l=4u
XSL      vtap       ctrl_b     tap15      vdd   sg13_hv_pmos  w=1u l=4u
Cw_vtap  vtap       gnd        5f                                                     $ wire load estimate

.ends divider
