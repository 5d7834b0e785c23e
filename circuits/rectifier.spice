* ============================================================================
* rectifier.spice   Eight-stage differential-drive rectifier with series match
* ============================================================================

* ----------------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------------
* NMOS sit in an isolated p-well and PMOS in their own n-well, each body on
* its source, so no stage suffers body effect. The isolation is tied to the
* stage output. The widths sit near the lowest available power for 1.2 uA
* into 1.2 V, where the peak gate drive is about 0.44 V.
*
* Each 8 um device is written as its two drawn 4 um fingers, with the
* junctions of the layout (half the shared diffusion on the coupled node).
* The kit's model divides a device's outer fringe capacitance (cfrw) by ng,
* so one ng=2 device carried 1.6 fF less gate capacitance than the two
* fingers that the extraction gives, and the detuned match delivered 20%
* less current at ff_hot.

.subckt rectifier_stage rfp rfn in out
XCa      a      rfp    cap_cmim  w=16.3u  l=16.3u  $ about 9x the node load
XCb      b      rfn    cap_cmim  w=16.3u  l=16.3u

* NMOS, gm/ID 20/V at 1.9 uA/um (sg13_lv_nmos L=0.13u)
XMna1    a      b      in    in    sg13_lv_nmos  w=4u  l=0.13u  ad=0.76p  pd=4.38u  as=1.36p  ps=8.68u
XMna2    a      b      in    in    sg13_lv_nmos  w=4u  l=0.13u  ad=0.76p  pd=4.38u  as=1.36p  ps=8.68u
XMnb1    b      a      in    in    sg13_lv_nmos  w=4u  l=0.13u  ad=0.76p  pd=4.38u  as=1.36p  ps=8.68u
XMnb2    b      a      in    in    sg13_lv_nmos  w=4u  l=0.13u  ad=0.76p  pd=4.38u  as=1.36p  ps=8.68u

* PMOS, gm/ID 19/V at 1.5 uA/um (sg13_lv_pmos L=0.13u)
XMpa1    a      b      out   out   sg13_lv_pmos  w=4u  l=0.13u  ad=0.76p  pd=4.38u  as=1.36p  ps=8.68u
XMpa2    a      b      out   out   sg13_lv_pmos  w=4u  l=0.13u  ad=0.76p  pd=4.38u  as=1.36p  ps=8.68u
XMpb1    b      a      out   out   sg13_lv_pmos  w=4u  l=0.13u  ad=0.76p  pd=4.38u  as=1.36p  ps=8.68u
XMpb2    b      a      out   out   sg13_lv_pmos  w=4u  l=0.13u  ad=0.76p  pd=4.38u  as=1.36p  ps=8.68u
.ends rectifier_stage

.subckt rectifier antp antn rfp rfn out gnd

* ----------------------------------------------------------------------------
* Series match capacitors
* ----------------------------------------------------------------------------
* Bottom plates face the pads, where their substrate load barely moves the
* match. Wire and plate loads come from extraction of the drawn core.
XCsp     rfp    antp   cap_cmim  w=18.5u  l=18.5u  $ 0.52 pF, completes the L-section
XCsn     rfn    antn   cap_cmim  w=18.5u  l=18.5u

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
xs1      rfp    rfn    gnd    n1    rectifier_stage
xs2      rfp    rfn    n1     n2    rectifier_stage
xs3      rfp    rfn    n2     n3    rectifier_stage
xs4      rfp    rfn    n3     n4    rectifier_stage
xs5      rfp    rfn    n4     n5    rectifier_stage
xs6      rfp    rfn    n5     n6    rectifier_stage
xs7      rfp    rfn    n6     n7    rectifier_stage
xs8      rfp    rfn    n7     out   rectifier_stage

* ----------------------------------------------------------------------------
* Stage storage
* ----------------------------------------------------------------------------
* Bottom plates on gnd. 1 mV ripple at 1.2 uA.
XCi1     n1     gnd    cap_cmim  w=18u    l=18u
XCi2     n2     gnd    cap_cmim  w=18u    l=18u
XCi3     n3     gnd    cap_cmim  w=18u    l=18u
XCi4     n4     gnd    cap_cmim  w=18u    l=18u
XCi5     n5     gnd    cap_cmim  w=18u    l=18u
XCi6     n6     gnd    cap_cmim  w=18u    l=18u
XCi7     n7     gnd    cap_cmim  w=18u    l=18u

.ends rectifier
