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
Cw_dec   decision   gnd        3f                                                     $ wire load estimate
Cw_hold  hold       gnd        2f                                                     $ wire load estimate
* With only their wire loads, the latch nodes flipped from off to on in
* one simulator step with both inputs low, as ready released the reset:
* one mismatch sample of the model's thresholds run at tt turned the load
* on at 1.15 V (design log entries 106 and 110). A MIM on each node holds
* its state through such a step; the latch's 0.45 um devices still switch
* it within nanoseconds.
XCdec    gnd        decision   cap_cmim      w=7u l=7u                                $ 75 fF
XChold   gnd        hold       cap_cmim      w=7u l=7u                                $ 75 fF
.ends load_driver

* ----------------------------------------------------------------------------
* PMU
* ----------------------------------------------------------------------------
* The upper comparator is readied by settled, which is ready with vref in
* regulation, so a node back from a dip below vref's regulation meets a
* settled vref. The lower comparator keeps ready, so the lower threshold
* does not depend on the sense.
.subckt pmu vdd vload vref vbias ready gnd
Xref     vdd  vref  vbias  ready  settled  gnd                      reference
Xdiv     vdd  tap_upper  tap_lower  gnd                             divider
Xcmpu    vdd  tap_upper  vref  vbias  settled  above_upper  gnd     comparator
Xcmpl    vdd  tap_lower  vref  vbias  ready  above_lower  gnd       comparator
Xdrv     vdd  above_upper  above_lower  gate  gnd                   load_driver
Xsw      vdd  gate  vload                                           load_switch
.ends pmu
