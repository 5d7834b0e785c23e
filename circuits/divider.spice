* ============================================================================
* divider.spice   Two-tap diode-stack divider for the thresholds
* ============================================================================

.subckt divider vdd ctrl vtap gnd

* ----------------------------------------------------------------------------
* Diode stack
* ----------------------------------------------------------------------------
* Eight equal sg13_hv PMOS, each in its own n-well with body on source, so
* the DC ratio is a count. At 0.15 V per element they carry about 25 pA at
* tt and 1.2 nA at ff_hot.
XD1      gnd        gnd        tap1       tap1  sg13_hv_pmos  w=20u l=0.5u            $ gm/ID 25/V at 1 pA/um, L=0.45u
XD2      tap1       tap1       tap2       tap2  sg13_hv_pmos  w=20u l=0.5u
XD3      tap2       tap2       tap3       tap3  sg13_hv_pmos  w=20u l=0.5u
XD4      tap3       tap3       tap4       tap4  sg13_hv_pmos  w=20u l=0.5u
XD5      tap4       tap4       tap5       tap5  sg13_hv_pmos  w=20u l=0.5u
XD6      tap5       tap5       tap6       tap6  sg13_hv_pmos  w=20u l=0.5u
XD7      tap6       tap6       tap7       tap7  sg13_hv_pmos  w=20u l=0.5u
XD8      tap7       tap7       vdd        vdd   sg13_hv_pmos  w=20u l=0.5u

* ----------------------------------------------------------------------------
* Tap capacitors
* ----------------------------------------------------------------------------
* Each tap is held by a pair of MIMs to vdd and gnd in the tap's own ratio,
* so fast steps divide as the count does. Every top plate (PLUS) sits on a
* rail, because the 55 mohm series resistor of cap_cmim between two free
* nodes tends to stop the transient. The bottom plates and the comparator
* input load the taps, so the gnd-side caps are trimmed by that much.
XU6      vdd        tap6       cap_cmim      w=44.72u l=44.72u                        $ 3 pF
XL6      gnd        tap6       cap_cmim      w=24.70u l=24.70u                        $ 1 pF less the tap load
XU7      vdd        tap7       cap_cmim      w=48.30u l=48.30u                        $ 3.5 pF
XL7      gnd        tap7       cap_cmim      w=16.53u l=16.53u                        $ 0.5 pF less the tap load
Cbp_u6   tap6       gnd        45f                                                    $ bottom plate estimate
Cbp_l6   tap6       gnd        14f                                                    $ bottom plate estimate
Cbp_u7   tap7       gnd        53f                                                    $ bottom plate estimate
Cbp_l7   tap7       gnd        6f                                                     $ bottom plate estimate

* ----------------------------------------------------------------------------
* Tap select
* ----------------------------------------------------------------------------
* ctrl low picks tap6 (upper threshold), ctrl high picks tap7
XI1      ctrl_b     ctrl       vdd        vdd   sg13_hv_pmos  w=0.45u l=0.45u
XI2      ctrl_b     ctrl       gnd        gnd   sg13_hv_nmos  w=0.45u l=0.45u
XSU      vtap       ctrl       tap6       vdd   sg13_hv_pmos  w=1u l=0.45u
XSL      vtap       ctrl_b     tap7       vdd   sg13_hv_pmos  w=1u l=0.45u
Cw_vtap  vtap       gnd        5f                                                     $ wire load estimate

.ends divider
