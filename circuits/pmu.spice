* ============================================================================
* pmu.spice   Power-management unit, thresholds and load switch
* ============================================================================

* ----------------------------------------------------------------------------
* Load driver
* ----------------------------------------------------------------------------
* above_upper sets the latch and a low above_lower resets it. Reset wins, so
* a comparator that is unbiased or not ready holds the load off.
.subckt load_driver vdd above_upper above_lower gate gnd

* reset from the lower comparator
XR1      reset      above_lower vdd       vdd   sg13_hv_pmos  w=0.45u l=0.5u
XR2      reset      above_lower gnd       gnd   sg13_hv_nmos  w=0.45u l=0.5u

* NOR latch
XL1      l1         reset      vdd        vdd   sg13_hv_pmos  w=0.45u l=0.5u
XL2      decision   hold       l1         vdd   sg13_hv_pmos  w=0.45u l=0.5u
XL3      decision   reset      gnd        gnd   sg13_hv_nmos  w=0.45u l=0.5u
XL4      decision   hold       gnd        gnd   sg13_hv_nmos  w=0.45u l=0.5u
XL5      l2         above_upper vdd       vdd   sg13_hv_pmos  w=0.45u l=0.5u
XL6      hold       decision   l2         vdd   sg13_hv_pmos  w=0.45u l=0.5u
XL7      hold       above_upper gnd       gnd   sg13_hv_nmos  w=0.45u l=0.5u
XL8      hold       decision   gnd        gnd   sg13_hv_nmos  w=0.45u l=0.5u

* switch gate
* XC2 is long, so the gate falls in about 0.5 us and the sensor's 10 pF
* charges without a nanosecond edge on the node. With a 2 um pull-down the
* cycle bench at tt stopped with 'timestep too small' at the load's turn-on,
* with the nanoampere tolerances too.
XC1      gate       decision   vdd        vdd   sg13_hv_pmos  w=1u l=0.5u
XC2      gate       decision   gnd        gnd   sg13_hv_nmos  w=0.45u l=100u            $ slow gate fall at turn-on

Cw_reset reset      gnd        2f                                                     $ wire load estimate
* The latch nodes carry 10 fF. With wire loads of 3 fF and 2 fF alone the
* brownout bench at tt flipped the latch in one 34 ns solver step with both
* inputs low, as the guard's comparator switched nearby.
Cw_dec   decision   gnd        10f
Cw_hold  hold       gnd        10f
.ends load_driver

* ----------------------------------------------------------------------------
* Reference guard
* ----------------------------------------------------------------------------
* Below about 1.1 V of VSTORE vref leaves regulation and follows the node,
* and it climbs back at about 1 mV/us on its 1.8 pF. A node that comes back
* faster, while ready is still up, would meet a low vref at the upper
* comparator. vrep copies the reference's output stage on ptat2 in a sixth
* of XMO's gate area, so it is back within tens of microseconds, and
* settled, which readies the upper comparator, holds only while vref is
* above vrep. Its current comes through a mirror of its own from vbias,
* which leaves pbias, the core's own node, without another gate. XMR's
* narrow width puts vrep some 13 mV to 17 mV below vref.
.subckt vref_guard vdd vref ptat2 vbias ready settled gnd
XBN      bias_p     vbias      gnd        gnd   sg13_hv_nmos  w=5u l=20u ng=5         $ one unit, area as XN3
XBP      bias_p     bias_p     vdd        vdd   sg13_hv_pmos  w=4u l=16u
XPR      vrep       bias_p     vdd        vdd   sg13_hv_pmos  w=4u l=16u              $ I, twice XPO, so vrep leads vref up
XMR      gnd        ptat2      vrep       vrep  sg13_hv_pmos  w=0.6u l=80u            $ XMO's current density, drain to gnd to leave ptat2 alone
Cw_rep   vrep       gnd        5f                                                     $ wire load estimate
Xcmp     vdd  vref  vrep  vbias  ready  settled  gnd                  comparator
.ends vref_guard

* ----------------------------------------------------------------------------
* PMU
* ----------------------------------------------------------------------------
.subckt pmu vdd vload vref vbias ready gnd
Xref     vdd  vref  vbias  ready  ptat2  gnd                        reference
Xdiv     vdd  tap_upper  tap_lower  gnd                             divider
Xcmpu    vdd  tap_upper  vref  vbias  settled  above_upper  gnd     comparator
Xcmpl    vdd  tap_lower  vref  vbias  ready  above_lower  gnd       comparator
Xdrv     vdd  above_upper  above_lower  gate  gnd                   load_driver
Xsw      vdd  gate  vload                                           load_switch
Xguard   vdd  vref  ptat2  vbias  ready  settled  gnd               vref_guard
.ends pmu
