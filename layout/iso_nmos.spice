* ============================================================================
* iso_nmos.spice   One sg13_lv NMOS in an isolated p-well
* ============================================================================
.subckt iso_nmos d g s b iso
XM1 d g s b sg13_lv_nmos w=2u l=0.13u ng=1
.ends
