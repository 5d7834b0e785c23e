* ============================================================================
* load_switch.spice   Sensor load switch
* ============================================================================

.subckt load_switch vdd gate vload

* 9 kohm on at 1.1 V gate drive, about 11 mV drop at 1.2 uA
XM1      vload      gate       vdd        vdd   sg13_hv_pmos  w=4u l=1u
Cw_gate  gate       vdd        1f                                                     $ wire load estimate

.ends load_switch
