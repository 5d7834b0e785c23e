* ============================================================================
* pmu.spice   Power-management unit, thresholds and load switch
* ============================================================================

* ----------------------------------------------------------------------------
* Load driver
* ----------------------------------------------------------------------------
* ctrl follows the decision first. gate is taken from ctrl through an
* inverter that trips late, so the load turns on only after the divider has
* moved to the lower threshold and the comparator has regenerated.
* XC2 is long, so the switch gate falls in about 0.5 us. With a 2 um
* pull-down it fell in 3 ns, and weak-field power-up runs stopped with
* 'timestep too small' at the load's turn-on.
.subckt load_driver vdd decision ctrl gate gnd
XA1      decision_b decision   vdd        vdd   sg13_hv_pmos  w=0.45u l=0.5u
XA2      decision_b decision   gnd        gnd   sg13_hv_nmos  w=0.45u l=0.5u
XB1      ctrl       decision_b vdd        vdd   sg13_hv_pmos  w=0.45u l=0.5u
XB2      ctrl       decision_b gnd        gnd   sg13_hv_nmos  w=0.45u l=0.5u
XC1      gate       ctrl       vdd        vdd   sg13_hv_pmos  w=1u l=0.5u               $ strong pull-up, late trip
XC2      gate       ctrl       gnd        gnd   sg13_hv_nmos  w=0.45u l=100u            $ slow gate fall at turn-on
Cw_ctrl  ctrl       gnd        3f                                                     $ wire load estimate
.ends load_driver

* ----------------------------------------------------------------------------
* PMU
* ----------------------------------------------------------------------------
.subckt pmu vdd vload vref vbias ready gnd
Xref     vdd  vref  vbias  ready  gnd                        reference
Xdiv     vdd  ctrl  vtap   gnd                               divider
Xcmp     vdd  vtap  vref   vbias  ready  decision  gnd       comparator
Xdrv     vdd  decision  ctrl  gate  gnd                      load_driver
Xsw      vdd  gate  vload                                    load_switch
.ends pmu
