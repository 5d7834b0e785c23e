* ============================================================================
* storage.spice   1 nF storage node
* ============================================================================

.subckt storage top gnd

* 1.00 nF at 1.2 V (tt, 27 C). The MOS part is sg13_hv NMOS in inversion
* (4.2 fF/um2 at 1.2 V), so the total falls by about 46% to 0.54 nF at
* 0.5 V, below threshold. MIM sits above the MOS array.

* ----------------------------------------------------------------------------
* MOS capacitance, 20 x 42 pF
* ----------------------------------------------------------------------------
* Source, drain and body sit on gnd, so no junction is biased.
XCmos1   gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100  $ 100 fingers of 10u x 10u
XCmos2   gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos3   gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos4   gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos5   gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos6   gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos7   gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos8   gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos9   gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos10  gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos11  gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos12  gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos13  gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos14  gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos15  gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos16  gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos17  gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos18  gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos19  gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100
XCmos20  gnd   top   gnd   gnd   sg13_hv_nmos  w=1000u  l=10u  ng=100

* ----------------------------------------------------------------------------
* MIM capacitance, 19 x 8.4 pF
* ----------------------------------------------------------------------------
* Each is the largest MIM device (MIM.g). The top plates (PLUS) sit on gnd,
* because the series resistor of cap_cmim on a free node stops the transient
* with "timestep too small". The bottom plates on top add their substrate
* capacitance to the node.
XCmim1   gnd   top   cap_cmim  w=75u  l=75u
XCmim2   gnd   top   cap_cmim  w=75u  l=75u
XCmim3   gnd   top   cap_cmim  w=75u  l=75u
XCmim4   gnd   top   cap_cmim  w=75u  l=75u
XCmim5   gnd   top   cap_cmim  w=75u  l=75u
XCmim6   gnd   top   cap_cmim  w=75u  l=75u
XCmim7   gnd   top   cap_cmim  w=75u  l=75u
XCmim8   gnd   top   cap_cmim  w=75u  l=75u
XCmim9   gnd   top   cap_cmim  w=75u  l=75u
XCmim10  gnd   top   cap_cmim  w=75u  l=75u
XCmim11  gnd   top   cap_cmim  w=75u  l=75u
XCmim12  gnd   top   cap_cmim  w=75u  l=75u
XCmim13  gnd   top   cap_cmim  w=75u  l=75u
XCmim14  gnd   top   cap_cmim  w=75u  l=75u
XCmim15  gnd   top   cap_cmim  w=75u  l=75u
XCmim16  gnd   top   cap_cmim  w=75u  l=75u
XCmim17  gnd   top   cap_cmim  w=75u  l=75u
XCmim18  gnd   top   cap_cmim  w=75u  l=75u
XCmim19  gnd   top   cap_cmim  w=75u  l=75u

Cbp_mim  top   gnd   1.1p    $ bottom-plate estimate, 19 plates of 75u x 75u

.ends storage
