* ============================================================================
* reference.spice   Self-biased threshold-referred reference with ready flag
* ============================================================================

.subckt reference vdd vref vbias ready gnd

* ----------------------------------------------------------------------------
* Bias core
* ----------------------------------------------------------------------------
* The self-cascode pair runs in moderate inversion across a PTAT drop set
* by the 1:8 pair, so the unit current follows mobility and not threshold.
XP1      pbias      pbias      vdd        vdd   sg13_hv_pmos  w=1u l=4u               $ gm/ID 23/V at 2.5 nA/um, sg13_hv_pmos L=5u
XP2      scm_gate   pbias      vdd        vdd   sg13_hv_pmos  w=1u l=4u
XP3      vbias      pbias      vdd        vdd   sg13_hv_pmos  w=1u l=4u
XN3      vbias      vbias      gnd        gnd   sg13_hv_nmos  w=1u l=4u               $ unit sink, gm/ID 27/V at 2.5 nA/um, L=5u
XN4      pbias      vbias      scm_mid    gnd   sg13_hv_nmos  w=8u l=4u               $ 1:8 density step

* self-cascode, top diode and bottom triode, each 0.3u x 30u
XN2a     scm_gate   scm_gate   scm_t1     gnd   sg13_hv_nmos  w=0.3u l=10u            $ gm/ID 24/V at 9 nA/um, L=5u
XN2b     scm_t1     scm_gate   scm_t2     gnd   sg13_hv_nmos  w=0.3u l=10u
XN2c     scm_t2     scm_gate   scm_mid    gnd   sg13_hv_nmos  w=0.3u l=10u
XN1a     scm_mid    scm_gate   scm_b1     gnd   sg13_hv_nmos  w=0.3u l=10u
XN1b     scm_b1     scm_gate   scm_b2     gnd   sg13_hv_nmos  w=0.3u l=10u
XN1c     scm_b2     scm_gate   gnd        gnd   sg13_hv_nmos  w=0.3u l=10u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Every MIM here has its top plate (PLUS) on a supply rail. The 55 mohm
* series resistor of cap_cmim between two free nodes tends to stop the
* transient with 'timestep too small'.
* start is lifted with vdd through the MIM and drains the mirror gate until
* the core runs and the unit sink empties it again.
XCst     vdd        start      cap_cmim      w=11.5u l=11.5u                          $ 0.2 pF
Cbp_st   start      gnd        3f                                                     $ bottom plate estimate
XMS      pbias      start      gnd        gnd   sg13_hv_nmos  w=0.3u l=10u            $ weak, so pbias is not pinned to gnd
XMD      start      vbias      gnd        gnd   sg13_hv_nmos  w=1u l=4u               $ unit sink

* ----------------------------------------------------------------------------
* PTAT ladder
* ----------------------------------------------------------------------------
* Four source-follower steps, each about 1:40 in density. The diode side
* carries I/8 and the follower the rest of a unit sink, so a mismatch of
* the two mirrors moves the follower current by little. Body effect takes
* about a quarter of each step.
* step 1
XPA11    pa1_1      pbias      vdd        vdd   sg13_hv_pmos  w=1u l=4u               $ I/8, stack of eight units
XPA12    pa1_2      pbias      pa1_1      vdd   sg13_hv_pmos  w=1u l=4u
XPA13    pa1_3      pbias      pa1_2      vdd   sg13_hv_pmos  w=1u l=4u
XPA14    pa1_4      pbias      pa1_3      vdd   sg13_hv_pmos  w=1u l=4u
XPA15    pa1_5      pbias      pa1_4      vdd   sg13_hv_pmos  w=1u l=4u
XPA16    pa1_6      pbias      pa1_5      vdd   sg13_hv_pmos  w=1u l=4u
XPA17    pa1_7      pbias      pa1_6      vdd   sg13_hv_pmos  w=1u l=4u
XPA18    step1      pbias      pa1_7      vdd   sg13_hv_pmos  w=1u l=4u
XMA1a    step1      step1      step1_1    gnd   sg13_hv_nmos  w=1u l=10u              $ gm/ID 28/V at 0.33 nA/um, L=5u
XMA1b    step1_1    step1      step1_2    gnd   sg13_hv_nmos  w=1u l=10u
XMA1c    step1_2    step1      gnd        gnd   sg13_hv_nmos  w=1u l=10u
XMB1     vdd        step1      ptat1      gnd   sg13_hv_nmos  w=40u l=4u ng=4         $ gm/ID 28/V at 57 pA/um, L=5u
XSK1     ptat1      vbias      gnd        gnd   sg13_hv_nmos  w=1u l=4u               $ one unit, I
* step 2
XPA21    pa2_1      pbias      vdd        vdd   sg13_hv_pmos  w=1u l=4u
XPA22    pa2_2      pbias      pa2_1      vdd   sg13_hv_pmos  w=1u l=4u
XPA23    pa2_3      pbias      pa2_2      vdd   sg13_hv_pmos  w=1u l=4u
XPA24    pa2_4      pbias      pa2_3      vdd   sg13_hv_pmos  w=1u l=4u
XPA25    pa2_5      pbias      pa2_4      vdd   sg13_hv_pmos  w=1u l=4u
XPA26    pa2_6      pbias      pa2_5      vdd   sg13_hv_pmos  w=1u l=4u
XPA27    pa2_7      pbias      pa2_6      vdd   sg13_hv_pmos  w=1u l=4u
XPA28    step2      pbias      pa2_7      vdd   sg13_hv_pmos  w=1u l=4u
XMA2a    step2      step2      step2_1    gnd   sg13_hv_nmos  w=1u l=10u
XMA2b    step2_1    step2      step2_2    gnd   sg13_hv_nmos  w=1u l=10u
XMA2c    step2_2    step2      ptat1      gnd   sg13_hv_nmos  w=1u l=10u
XMB2     vdd        step2      ptat2      gnd   sg13_hv_nmos  w=40u l=4u ng=4
XSK2     ptat2      vbias      gnd        gnd   sg13_hv_nmos  w=1u l=4u
* step 3
XPA31    pa3_1      pbias      vdd        vdd   sg13_hv_pmos  w=1u l=4u
XPA32    pa3_2      pbias      pa3_1      vdd   sg13_hv_pmos  w=1u l=4u
XPA33    pa3_3      pbias      pa3_2      vdd   sg13_hv_pmos  w=1u l=4u
XPA34    pa3_4      pbias      pa3_3      vdd   sg13_hv_pmos  w=1u l=4u
XPA35    pa3_5      pbias      pa3_4      vdd   sg13_hv_pmos  w=1u l=4u
XPA36    pa3_6      pbias      pa3_5      vdd   sg13_hv_pmos  w=1u l=4u
XPA37    pa3_7      pbias      pa3_6      vdd   sg13_hv_pmos  w=1u l=4u
XPA38    step3      pbias      pa3_7      vdd   sg13_hv_pmos  w=1u l=4u
XMA3a    step3      step3      step3_1    gnd   sg13_hv_nmos  w=1u l=10u
XMA3b    step3_1    step3      step3_2    gnd   sg13_hv_nmos  w=1u l=10u
XMA3c    step3_2    step3      ptat2      gnd   sg13_hv_nmos  w=1u l=10u
XMB3     vdd        step3      ptat3      gnd   sg13_hv_nmos  w=40u l=4u ng=4
XSK3     ptat3      vbias      gnd        gnd   sg13_hv_nmos  w=1u l=4u
* step 4
XPA41    pa4_1      pbias      vdd        vdd   sg13_hv_pmos  w=1u l=4u
XPA42    pa4_2      pbias      pa4_1      vdd   sg13_hv_pmos  w=1u l=4u
XPA43    pa4_3      pbias      pa4_2      vdd   sg13_hv_pmos  w=1u l=4u
XPA44    pa4_4      pbias      pa4_3      vdd   sg13_hv_pmos  w=1u l=4u
XPA45    pa4_5      pbias      pa4_4      vdd   sg13_hv_pmos  w=1u l=4u
XPA46    pa4_6      pbias      pa4_5      vdd   sg13_hv_pmos  w=1u l=4u
XPA47    pa4_7      pbias      pa4_6      vdd   sg13_hv_pmos  w=1u l=4u
XPA48    step4      pbias      pa4_7      vdd   sg13_hv_pmos  w=1u l=4u
XMA4a    step4      step4      step4_1    gnd   sg13_hv_nmos  w=1u l=10u
XMA4b    step4_1    step4      step4_2    gnd   sg13_hv_nmos  w=1u l=10u
XMA4c    step4_2    step4      ptat3      gnd   sg13_hv_nmos  w=1u l=10u
XMB4     vdd        step4      ptat4      gnd   sg13_hv_nmos  w=40u l=4u ng=4
XSK4     ptat4      vbias      gnd        gnd   sg13_hv_nmos  w=1u l=4u

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* vref is one threshold above the ladder, so its drift with temperature
* cancels the ladder's and its spread follows the NMOS threshold.
XPO1     po_1       pbias      vdd        vdd   sg13_hv_pmos  w=1u l=4u               $ I/4
XPO2     po_2       pbias      po_1       vdd   sg13_hv_pmos  w=1u l=4u
XPO3     po_3       pbias      po_2       vdd   sg13_hv_pmos  w=1u l=4u
XPO4     vref       pbias      po_3       vdd   sg13_hv_pmos  w=1u l=4u
XMO      vref       vref       ptat4      gnd   sg13_hv_nmos  w=1u l=4u               $ gm/ID 28/V at 0.65 nA/um, L=5u
XCref    gnd        vref       cap_cmim      w=18u l=18u                              $ 0.5 pF
Cbp_ref  vref       gnd        7f                                                     $ bottom plate estimate

* ----------------------------------------------------------------------------
* Ready timer
* ----------------------------------------------------------------------------
* timer ramps at I/8 on 1 pF once start has fallen, about 1.4 ms at tt and
* 1.9 ms at ss_cold, which is longer than the slowest vref settling.
XPT1     pt_1       pbias      vdd        vdd   sg13_hv_pmos  w=1u l=4u               $ I/8
XPT2     pt_2       pbias      pt_1       vdd   sg13_hv_pmos  w=1u l=4u
XPT3     pt_3       pbias      pt_2       vdd   sg13_hv_pmos  w=1u l=4u
XPT4     pt_4       pbias      pt_3       vdd   sg13_hv_pmos  w=1u l=4u
XPT5     pt_5       pbias      pt_4       vdd   sg13_hv_pmos  w=1u l=4u
XPT6     pt_6       pbias      pt_5       vdd   sg13_hv_pmos  w=1u l=4u
XPT7     pt_7       pbias      pt_6       vdd   sg13_hv_pmos  w=1u l=4u
XPT8     timer      pbias      pt_7       vdd   sg13_hv_pmos  w=1u l=4u
XCt      gnd        timer      cap_cmim      w=26u l=26u                              $ 1 pF
Cbp_t    timer      gnd        10f                                                    $ bottom plate estimate
XMR      timer      start      gnd        gnd   sg13_hv_nmos  w=1u l=1u               $ reset while start is high
XMT      ready_b    timer      gnd        gnd   sg13_hv_nmos  w=1u l=4u               $ trips near 0.45 V
XPR1     pr_1       pbias      vdd        vdd   sg13_hv_pmos  w=1u l=4u               $ I/4 pull-up
XPR2     pr_2       pbias      pr_1       vdd   sg13_hv_pmos  w=1u l=4u
XPR3     pr_3       pbias      pr_2       vdd   sg13_hv_pmos  w=1u l=4u
XPR4     ready_b    pbias      pr_3       vdd   sg13_hv_pmos  w=1u l=4u

* A dead or starting core leaves the I/4 pull-up idle, so start holds
* ready_b high through its own switch.
XSB1     start_b    start      vdd        vdd   sg13_hv_pmos  w=0.45u l=2u
XSB2     start_b    start      gnd        gnd   sg13_hv_nmos  w=0.45u l=2u
XPU      ready_b    start_b    vdd        vdd   sg13_hv_pmos  w=0.45u l=0.5u
XRI1     ready      ready_b    vdd        vdd   sg13_hv_pmos  w=0.45u l=2u            $ long, to limit crowbar current
XRI2     ready      ready_b    gnd        gnd   sg13_hv_nmos  w=0.45u l=2u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_rdyb  ready_b    gnd        2f                                                     $ wire load estimate
Cw_rdy   ready      gnd        5f                                                     $ wire load estimate

.ends reference
