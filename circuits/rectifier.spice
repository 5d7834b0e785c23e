* ============================================================================
* rectifier.spice   Eight-stage differential-drive rectifier with series match
* ============================================================================

.subckt rectifier antp antn rfp rfn out gnd

* ----------------------------------------------------------------------------
* Series match capacitors
* ----------------------------------------------------------------------------
* Bottom plates face the pads, where their substrate load barely moves the
* match.
XCsp     rfp    antp   cap_cmim  w=18.5u  l=18.5u  $ 0.52 pF, completes the L-section
XCsn     rfn    antn   cap_cmim  w=18.5u  l=18.5u
Cbp_sp   antp   gnd    5f        $ bottom-plate estimate
Cbp_sn   antn   gnd    5f        $ bottom-plate estimate

* ----------------------------------------------------------------------------
* RF lines
* ----------------------------------------------------------------------------
Cw_rfp   rfp    gnd    20f       $ wire load estimate
Cw_rfn   rfn    gnd    20f       $ wire load estimate

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
* NMOS sit in isolated p-wells and PMOS in their own n-wells, each body on
* its source, so no stage suffers body effect. The isolation of each stage
* is tied to its output. The widths sit near the lowest available power
* for 1.2 uA into 1.2 V, where the peak gate drive is about 0.44 V.

* stage 1
XCa1     a1     rfp    cap_cmim  w=16.3u  l=16.3u  $ about 9x the node load
XCb1     b1     rfn    cap_cmim  w=16.3u  l=16.3u
Cbp_a1   rfp    gnd    4f        $ bottom-plate estimate
Cbp_b1   rfn    gnd    4f        $ bottom-plate estimate
Cw_a1    a1     gnd    2f        $ wire load estimate
Cw_b1    b1     gnd    2f        $ wire load estimate
XMna1    a1     b1     gnd   gnd   sg13_lv_nmos  w=8u  l=0.13u  ng=2  $ gm/ID 20/V at 1.9 uA/um, sg13_lv_nmos L=0.13u
XMnb1    b1     a1     gnd   gnd   sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMpa1    a1     b1     n1    n1    sg13_lv_pmos  w=8u  l=0.13u  ng=2  $ gm/ID 19/V at 1.5 uA/um, sg13_lv_pmos L=0.13u
XMpb1    b1     a1     n1    n1    sg13_lv_pmos  w=8u  l=0.13u  ng=2
Cj_pw1   gnd    n1     10f       $ isolated p-well junction estimate
Cj_nw1   n1     gnd    20f       $ well to substrate estimate
XCi1     n1     gnd    cap_cmim  w=18u    l=18u  $ bottom plate on gnd, 1 mV ripple at 1.2 uA

* stage 2
XCa2     a2     rfp    cap_cmim  w=16.3u  l=16.3u
XCb2     b2     rfn    cap_cmim  w=16.3u  l=16.3u
Cbp_a2   rfp    gnd    4f        $ bottom-plate estimate
Cbp_b2   rfn    gnd    4f        $ bottom-plate estimate
Cw_a2    a2     gnd    2f        $ wire load estimate
Cw_b2    b2     gnd    2f        $ wire load estimate
XMna2    a2     b2     n1    n1    sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMnb2    b2     a2     n1    n1    sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMpa2    a2     b2     n2    n2    sg13_lv_pmos  w=8u  l=0.13u  ng=2
XMpb2    b2     a2     n2    n2    sg13_lv_pmos  w=8u  l=0.13u  ng=2
Cj_pw2   n1     n2     10f       $ isolated p-well junction estimate
Cj_nw2   n2     gnd    20f       $ well to substrate estimate
XCi2     n2     gnd    cap_cmim  w=18u    l=18u

* stage 3
XCa3     a3     rfp    cap_cmim  w=16.3u  l=16.3u
XCb3     b3     rfn    cap_cmim  w=16.3u  l=16.3u
Cbp_a3   rfp    gnd    4f        $ bottom-plate estimate
Cbp_b3   rfn    gnd    4f        $ bottom-plate estimate
Cw_a3    a3     gnd    2f        $ wire load estimate
Cw_b3    b3     gnd    2f        $ wire load estimate
XMna3    a3     b3     n2    n2    sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMnb3    b3     a3     n2    n2    sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMpa3    a3     b3     n3    n3    sg13_lv_pmos  w=8u  l=0.13u  ng=2
XMpb3    b3     a3     n3    n3    sg13_lv_pmos  w=8u  l=0.13u  ng=2
Cj_pw3   n2     n3     10f       $ isolated p-well junction estimate
Cj_nw3   n3     gnd    20f       $ well to substrate estimate
XCi3     n3     gnd    cap_cmim  w=18u    l=18u

* stage 4
XCa4     a4     rfp    cap_cmim  w=16.3u  l=16.3u
XCb4     b4     rfn    cap_cmim  w=16.3u  l=16.3u
Cbp_a4   rfp    gnd    4f        $ bottom-plate estimate
Cbp_b4   rfn    gnd    4f        $ bottom-plate estimate
Cw_a4    a4     gnd    2f        $ wire load estimate
Cw_b4    b4     gnd    2f        $ wire load estimate
XMna4    a4     b4     n3    n3    sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMnb4    b4     a4     n3    n3    sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMpa4    a4     b4     n4    n4    sg13_lv_pmos  w=8u  l=0.13u  ng=2
XMpb4    b4     a4     n4    n4    sg13_lv_pmos  w=8u  l=0.13u  ng=2
Cj_pw4   n3     n4     10f       $ isolated p-well junction estimate
Cj_nw4   n4     gnd    20f       $ well to substrate estimate
XCi4     n4     gnd    cap_cmim  w=18u    l=18u

* stage 5
XCa5     a5     rfp    cap_cmim  w=16.3u  l=16.3u
XCb5     b5     rfn    cap_cmim  w=16.3u  l=16.3u
Cbp_a5   rfp    gnd    4f        $ bottom-plate estimate
Cbp_b5   rfn    gnd    4f        $ bottom-plate estimate
Cw_a5    a5     gnd    2f        $ wire load estimate
Cw_b5    b5     gnd    2f        $ wire load estimate
XMna5    a5     b5     n4    n4    sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMnb5    b5     a5     n4    n4    sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMpa5    a5     b5     n5    n5    sg13_lv_pmos  w=8u  l=0.13u  ng=2
XMpb5    b5     a5     n5    n5    sg13_lv_pmos  w=8u  l=0.13u  ng=2
Cj_pw5   n4     n5     10f       $ isolated p-well junction estimate
Cj_nw5   n5     gnd    20f       $ well to substrate estimate
XCi5     n5     gnd    cap_cmim  w=18u    l=18u

* stage 6
XCa6     a6     rfp    cap_cmim  w=16.3u  l=16.3u
XCb6     b6     rfn    cap_cmim  w=16.3u  l=16.3u
Cbp_a6   rfp    gnd    4f        $ bottom-plate estimate
Cbp_b6   rfn    gnd    4f        $ bottom-plate estimate
Cw_a6    a6     gnd    2f        $ wire load estimate
Cw_b6    b6     gnd    2f        $ wire load estimate
XMna6    a6     b6     n5    n5    sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMnb6    b6     a6     n5    n5    sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMpa6    a6     b6     n6    n6    sg13_lv_pmos  w=8u  l=0.13u  ng=2
XMpb6    b6     a6     n6    n6    sg13_lv_pmos  w=8u  l=0.13u  ng=2
Cj_pw6   n5     n6     10f       $ isolated p-well junction estimate
Cj_nw6   n6     gnd    20f       $ well to substrate estimate
XCi6     n6     gnd    cap_cmim  w=18u    l=18u

* stage 7
XCa7     a7     rfp    cap_cmim  w=16.3u  l=16.3u
XCb7     b7     rfn    cap_cmim  w=16.3u  l=16.3u
Cbp_a7   rfp    gnd    4f        $ bottom-plate estimate
Cbp_b7   rfn    gnd    4f        $ bottom-plate estimate
Cw_a7    a7     gnd    2f        $ wire load estimate
Cw_b7    b7     gnd    2f        $ wire load estimate
XMna7    a7     b7     n6    n6    sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMnb7    b7     a7     n6    n6    sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMpa7    a7     b7     n7    n7    sg13_lv_pmos  w=8u  l=0.13u  ng=2
XMpb7    b7     a7     n7    n7    sg13_lv_pmos  w=8u  l=0.13u  ng=2
Cj_pw7   n6     n7     10f       $ isolated p-well junction estimate
Cj_nw7   n7     gnd    20f       $ well to substrate estimate
XCi7     n7     gnd    cap_cmim  w=18u    l=18u

* stage 8
XCa8     a8     rfp    cap_cmim  w=16.3u  l=16.3u
XCb8     b8     rfn    cap_cmim  w=16.3u  l=16.3u
Cbp_a8   rfp    gnd    4f        $ bottom-plate estimate
Cbp_b8   rfn    gnd    4f        $ bottom-plate estimate
Cw_a8    a8     gnd    2f        $ wire load estimate
Cw_b8    b8     gnd    2f        $ wire load estimate
XMna8    a8     b8     n7    n7    sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMnb8    b8     a8     n7    n7    sg13_lv_nmos  w=8u  l=0.13u  ng=2
XMpa8    a8     b8     out   out   sg13_lv_pmos  w=8u  l=0.13u  ng=2
XMpb8    b8     a8     out   out   sg13_lv_pmos  w=8u  l=0.13u  ng=2
Cj_pw8   n7     out    10f       $ isolated p-well junction estimate
Cj_nw8   out    gnd    20f       $ well to substrate estimate

.ends rectifier
