* ============================================================================
* comparator.spice   Nanowatt threshold comparator with ready gating
* ============================================================================

.subckt comparator vdd inp inn vbias ready out gnd

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
* The inputs sit near 0.985 V while vdd can be as low as 1.1 V, so the
* mirror runs at low density to leave the pair some drain headroom. Pair
* and mirror carry four times the area of the first cut for matching, and
* the tail three units, so a 7 mV overdrive still decides within 20 us.
XMI1     o1         inp        tail       gnd   sg13_hv_nmos  w=4u l=8u               $ gm/ID 28/V at 1 nA/um
XMI2     mirror     inn        tail       gnd   sg13_hv_nmos  w=4u l=8u
XML1     o1         mirror     vdd        vdd   sg13_hv_pmos  w=8u l=4u               $ gm/ID 25/V at 0.5 nA/um
XML2     mirror     mirror     vdd        vdd   sg13_hv_pmos  w=8u l=4u
XMT1     tail       vbias      gnd        gnd   sg13_hv_nmos  w=1u l=4u               $ three units, 6.4 nA at tt
XMT2     tail       vbias      gnd        gnd   sg13_hv_nmos  w=1u l=4u
XMT3     tail       vbias      gnd        gnd   sg13_hv_nmos  w=1u l=4u

* ----------------------------------------------------------------------------
* Second stage and ready gating
* ----------------------------------------------------------------------------
* The second stage sinks one unit, which slews o2 across the inverter's
* trip point in under a microsecond. While the reference is not ready, XMH
* pulls o1 to vdd, which cuts XMO1, and ready_b holds o2 low. Holding o2
* low against XMO1 alone drew about 1.2 uA above the upper threshold, so o1
* is held instead, where the pull-up only takes the tail's three units.
XMO1     o2         o1         vdd        vdd   sg13_hv_pmos  w=2u l=2u               $ about 1 nA at balance, gm/ID 25/V
XMO2     o2         vbias      gnd        gnd   sg13_hv_nmos  w=1u l=4u               $ one unit, 2.5 nA at tt
XMO3     o2         ready_b    gnd        gnd   sg13_hv_nmos  w=2u l=0.5u
XMH      o1         ready      vdd        vdd   sg13_hv_pmos  w=0.45u l=0.5u          $ small, to keep o1 light
XRB1     ready_b    ready      vdd        vdd   sg13_hv_pmos  w=0.45u l=0.5u
XRB2     ready_b    ready      gnd        gnd   sg13_hv_nmos  w=0.45u l=0.5u
* XIA is long, to limit its crowbar current while o2 slews through it. At
* 0.5 um, the cycle bench at ss_cold stopped with 'timestep too small' as
* o2 of the upper comparator crossed it, with the nanoampere tolerances.
XIA1     out_b      o2         vdd        vdd   sg13_hv_pmos  w=0.45u l=2u
XIA2     out_b      o2         gnd        gnd   sg13_hv_nmos  w=0.45u l=2u
XIB1     out        out_b      vdd        vdd   sg13_hv_pmos  w=0.45u l=0.5u
XIB2     out        out_b      gnd        gnd   sg13_hv_nmos  w=0.45u l=0.5u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_o1    o1         gnd        2f                                                     $ wire load estimate
Cw_mir   mirror     gnd        2f                                                     $ wire load estimate
Cw_tail  tail       gnd        2f                                                     $ wire load estimate
Cw_o2    o2         gnd        2f                                                     $ wire load estimate
Cw_outb  out_b      gnd        2f                                                     $ wire load estimate
Cw_rdyb  ready_b    gnd        2f                                                     $ wire load estimate
Cw_out   out        gnd        2f                                                     $ wire load estimate

.ends comparator
