* ============================================================================
* reference.spice   Self-biased threshold-referred reference, ready, settled
* ============================================================================

.subckt reference vdd vref vbias ready settled gnd

* ----------------------------------------------------------------------------
* Bias core
* ----------------------------------------------------------------------------
* The self-cascode pair runs in moderate inversion across a PTAT drop set
* by the 1:8 pair, so the unit current follows mobility and not threshold.
* XP1, XP3 and XN3 set the ratio of every ladder step, so they carry 25
* times the area of a 1u x 4u unit at the same W/L. XN3 is drawn in
* fingers of the unit's 1 um width, so that the 1u x 4u vbias copies here,
* in the comparator and in the limiter keep their current. A wide single
* finger cut those copies to half. XN4 has 8 um fingers, which only sets
* the density step.
XP1      pbias      pbias      vdd        vdd   sg13_hv_pmos  w=5u l=20u              $ unit, about 2.8 nA at tt, gm/ID 23/V
XP2      scm_gate   pbias      vdd        vdd   sg13_hv_pmos  w=5u l=20u
XP3      vbias      pbias      vdd        vdd   sg13_hv_pmos  w=5u l=20u
XN3      vbias      vbias      gnd        gnd   sg13_hv_nmos  w=5u l=20u ng=5         $ unit sink, gm/ID 27/V
XN4      pbias      vbias      scm_mid    gnd   sg13_hv_nmos  w=40u l=20u ng=5        $ 1:8 density step
XN2      scm_gate   scm_gate   scm_mid    gnd   sg13_hv_nmos  w=1.5u l=150u          $ self-cascode top, gm/ID 24/V, 25 times the first cut's area
XN1      scm_mid    scm_gate   gnd        gnd   sg13_hv_nmos  w=1.5u l=150u          $ self-cascode bottom, triode
Cw_pb    pbias      gnd        3f                                                     $ wire load estimate
* vbias carries 2 pF so that it keeps its running value for a few hundred
* microseconds when vdd dips, which the brown-out sink below relies on.
XCvb     gnd        vbias      cap_cmim      w=36.5u l=36.5u                          $ 2 pF
Cbp_vb   vbias      gnd        14f                                                    $ bottom plate estimate
Cw_scm   scm_mid    gnd        2f                                                     $ wire load estimate

* ----------------------------------------------------------------------------
* Start-up and core sense
* ----------------------------------------------------------------------------
* running is pulled up by one unit of core current from pbias and down by
* about a third of a unit from vbias. With a dead core neither current
* flows, and running is pulled down only through XND, while vref_low shows
* vref far below its value. A sink of half a unit let one ss_cold mismatch
* sample lock into a high-current state with the injection pulsing, and the
* brown-out no longer depends on this sense.
* While running is low, starved injects into the core through XMS, resets
* the ready timer and clears ready. It turns itself off once the core
* current is established, whatever the ramp rate of vdd.
* pbias, running and starved form a loop of high gain through XPS, XSB and
* XMS, so running carries 0.1 pF as the loop's dominant pole. With only its
* wire load, and the fast edges of the load driver's latch, slow_charge at
* ss_cold stopped with 'timestep too small' at the load's turn-on even with
* the nanoampere tolerances.
* XPK is narrow and long so that at ff_hot with vdd at 1.6 V its current,
* with vref settled, stays well below XNK's four units. At 0.45u/10u it
* won there and the core relaxed at about 6 kHz through the start-up.
XPK      vref_low   vref       vdd        vdd   sg13_hv_pmos  w=0.3u l=40u            $ pA with vref settled, nA with vref low
XNK      vref_low   vbias      gnd        gnd   sg13_hv_nmos  w=4u l=4u               $ four units of core current
XPS      running    pbias      vdd        vdd   sg13_hv_pmos  w=1u l=6u               $ one unit, 1u x 4u copies of XP1 carry 1.25 units
XNS      running    vbias      gnd        gnd   sg13_hv_nmos  w=1u l=12u              $ about a third of a unit
XND      running    vref_low   gnd        gnd   sg13_hv_nmos  w=1u l=1u
XSB1     starved    running    vdd        vdd   sg13_hv_pmos  w=0.45u l=2u
XSB2     starved    running    gnd        gnd   sg13_hv_nmos  w=0.45u l=2u
XMS      pbias      starved    gnd        gnd   sg13_hv_nmos  w=0.45u l=4u            $ start-up injection into the core
Cw_vlow  vref_low   gnd        2f                                                     $ wire load estimate
Cw_run   running    gnd        3f                                                     $ wire load estimate
XCrun    gnd        running    cap_cmim      w=8u l=8u                                $ 0.1 pF, dominant pole of the start-up loop
Cbp_run  running    gnd        2f                                                     $ bottom plate estimate
Cw_stv   starved    gnd        2f                                                     $ wire load estimate

* ----------------------------------------------------------------------------
* Supply-level brown-out
* ----------------------------------------------------------------------------
* supply_ok falls once vdd no longer drives XPL to one unit of current,
* which puts the trip one PMOS source-gate voltage up, near 0.6 V (ff_hot)
* to 0.8 V (ss_cold). vbias holds on its 2 pF through a dip, so the sink
* is there whether or not the core still runs. The trip clears ready and
* the timer directly and leaves the core and its start-up alone, because
* holding the injection on through a slow ramp pumps vbias (entry 34 of
* the design log).
XPL      supply_ok  gnd        vdd        vdd   sg13_hv_pmos  w=1u l=80u              $ 1/20 of a unit's W/L, moderate inversion at the trip
XNL      supply_ok  vbias      gnd        gnd   sg13_hv_nmos  w=1u l=4u               $ one unit
XLI1     supply_low supply_ok  vdd        vdd   sg13_hv_pmos  w=0.45u l=2u
XLI2     supply_low supply_ok  gnd        gnd   sg13_hv_nmos  w=0.45u l=2u
Cw_sok   supply_ok  gnd        2f                                                     $ wire load estimate
Cw_slow  supply_low gnd        2f                                                     $ wire load estimate

* ----------------------------------------------------------------------------
* PTAT ladder
* ----------------------------------------------------------------------------
* Two source-follower steps, each about 1:40 in density. The diode side
* carries about I/6.4 and the follower the rest of a unit sink, so a
* mismatch of the two mirrors moves the follower current by little. Body
* effect takes about a quarter of each step.
XPA1     step1      pbias      vdd        vdd   sg13_hv_pmos  w=1u l=32u              $ 1/8 of the unit's W/L, about I/6.4
XMA1     step1      step1      gnd        gnd   sg13_hv_nmos  w=2u l=60u              $ gm/ID 28/V at 0.2 nA/um
XMB1     vdd        step1      ptat1      gnd   sg13_hv_nmos  w=40u l=4u ng=4         $ gm/ID 28/V at 60 pA/um
XSK1     ptat1      vbias      gnd        gnd   sg13_hv_nmos  w=5u l=20u ng=5         $ one unit, I, area as XN3

XPA2     step2      pbias      vdd        vdd   sg13_hv_pmos  w=1u l=32u
XMA2     step2      step2      ptat1      gnd   sg13_hv_nmos  w=2u l=60u
XMB2     vdd        step2      ptat2      gnd   sg13_hv_nmos  w=40u l=4u ng=4
XSK2     ptat2      vbias      gnd        gnd   sg13_hv_nmos  w=5u l=20u ng=5         $ two units, the second for XMO's returned current
XSK2B    ptat2      vbias      gnd        gnd   sg13_hv_nmos  w=5u l=20u ng=5

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* vref is one PMOS source-gate voltage above the ladder, so its drift with
* temperature cancels the ladder's and its spread follows the PMOS
* threshold. XMO runs in moderate inversion, where its own drift is small
* and two steps of ladder cancel it. An NMOS diode nulls the drift at least
* 70 mV lower (design log, entry 29) and four steps under the PMOS about
* 70 mV higher, so the length of XMO sets the drift and the centre together.
XPO      vref       pbias      vdd        vdd   sg13_hv_pmos  w=2u l=16u              $ I/2
XMO      mo_sense   ptat2      vref       vref  sg13_hv_pmos  w=1u l=275u             $ body on source, vref near 0.985 V at tt
XCref    gnd        vref       cap_cmim      w=18u l=18u                              $ 0.5 pF
Cbp_ref  vref       gnd        7f                                                     $ bottom plate estimate

* ----------------------------------------------------------------------------
* Ready timer
* ----------------------------------------------------------------------------
* timer ramps at I/8 on 1 pF once starved has fallen, so ready comes well
* after the slowest vref settling.
XPT      timer      pbias      vdd        vdd   sg13_hv_pmos  w=1u l=48u              $ I/8
XCt      gnd        timer      cap_cmim      w=26u l=26u                              $ 1 pF
Cbp_t    timer      gnd        10f                                                    $ bottom plate estimate
XMR      timer      starved    gnd        gnd   sg13_hv_nmos  w=1u l=1u               $ reset while starved
XML      timer      supply_low gnd        gnd   sg13_hv_nmos  w=4u l=0.5u             $ reset in a brown-out, strong at a 0.5 V gate
XMT      ready_b    timer      gnd        gnd   sg13_hv_nmos  w=1u l=4u               $ trips near 0.45 V
XPR      ready_b    pbias      vdd        vdd   sg13_hv_pmos  w=1u l=24u              $ I/4 pull-up

* Hysteresis on ready: while ready is low a second I/4 holds ready_b up, so
* XMT must sink I/2 to trip, and once ready rises that I/4 goes away and
* ready_b falls at once. The slow timer ramp then gives one clean ready edge
* instead of a slow crossing of XRI that noise on the node could chatter.
XPF1     ready_fb   pbias      vdd        vdd   sg13_hv_pmos  w=1u l=24u              $ I/4, as XPR
XPF2     ready_b    ready      ready_fb   vdd   sg13_hv_pmos  w=0.45u l=0.5u          $ switch, off once ready

* A dead or starting core leaves the I/4 pull-up idle, so running holds
* ready_b high through its own switch, and supply_ok does the same in a
* brown-out.
XPU      ready_b    running    vdd        vdd   sg13_hv_pmos  w=0.45u l=0.5u
XPB      ready_b    supply_ok  vdd        vdd   sg13_hv_pmos  w=0.45u l=0.5u
XRI1     ready      ready_b    vdd        vdd   sg13_hv_pmos  w=0.45u l=2u            $ long, to limit crowbar current
XRI2     ready      ready_b    gnd        gnd   sg13_hv_nmos  w=0.45u l=2u

* ----------------------------------------------------------------------------
* Regulation sense
* ----------------------------------------------------------------------------
* settled is ready with vref in regulation. vref is in regulation only
* while XMO carries all of XPO's I/2: in a dropout XPO leaves saturation,
* and on the way back XPO's current charges vref's capacitance while XMO
* is off, so in both cases XMO's current falls. XMO's drain sits on the
* diode XNE, which keeps it in saturation, and XNG with the PMOS mirror
* XPE, XPF returns that current into ptat2. So the ladder carries the
* same currents as with XMO's drain on ptat2, through a power-up as in
* regulation, and the sense adds no current to vref and only XPF's drain
* to ptat2. Without the return, ptat2 rode up to 0.80 V as the core left
* its low-current state on a 10 ms ramp at ss and 70 C, and vref was 2.6%
* low 1 ms after the ramp (design log entry 110).
XNE      mo_sense   mo_sense   gnd        gnd   sg13_hv_nmos  w=4u l=32u              $ matched to XNC
XNG      mo_return  mo_sense   gnd        gnd   sg13_hv_nmos  w=4u l=32u
XPE      mo_return  mo_return  vdd        vdd   sg13_hv_pmos  w=2u l=16u
XPF      ptat2      mo_return  vdd        vdd   sg13_hv_pmos  w=2u l=16u              $ XMO's current back into ptat2

* XNC sinks a copy of XMO's current from dropout, and XPD, a copy of pbias
* beside XPO, sources 0.8 of XPO's current into it, so dropout is low
* while XMO carries more than 0.8 of XPO's current. Both sides of the
* comparison come from pbias through one PMOS pair and one NMOS pair, so
* over mismatch the 20% margin spreads with a sigma of about 3.4% of XMO's
* current at ss_cold. A lower ratio would leave settled up through a slow
* dropout at ff_hot, where XPO still carries about 0.63 of its current at
* a node of 0.90 V (design log entry 112).
XNC      dropout    mo_sense   gnd        gnd   sg13_hv_nmos  w=4u l=32u              $ XMO's current
XPD      dropout    pbias      vdd        vdd   sg13_hv_pmos  w=2u l=20u              $ 0.8 of XPO's current
* While ready is low, XPN holds dropout high, so settled follows ready
* down whatever the core does, and a dead core leaves no node afloat.
XPN      dropout    ready      vdd        vdd   sg13_hv_pmos  w=0.45u l=0.5u
* dropout and in_reg carry a MIM each, so that dropout, which crosses
* XSI's threshold at picoamperes, and XSI's high-gain output move at a
* pace the simulator follows. With their wire loads alone, one mismatch
* sample of the thresholds bench (ff, 0 C) flipped the load driver's latch
* to on in that crossing with both latch inputs low, and a feedback that
* made the crossing snap stopped the weak_powerup and cycle benches with
* 'timestep too small' there (design log entry 111). XSJ is long as well,
* since with it 0.5 um long the weak_powerup bench at ss_cold stopped with
* 'timestep too small' as in_reg crossed its threshold (entry 112).
XCdrop   gnd        dropout    cap_cmim      w=7u l=7u                                $ 75 fF
XCinr    gnd        in_reg     cap_cmim      w=7u l=7u                                $ 75 fF
XSI1     in_reg     dropout    vdd        vdd   sg13_hv_pmos  w=0.45u l=2u            $ long, to limit crowbar current
XSI2     in_reg     dropout    gnd        gnd   sg13_hv_nmos  w=0.45u l=2u
XSJ1     unreg      in_reg     vdd        vdd   sg13_hv_pmos  w=0.45u l=2u            $ long, as XSI
XSJ2     unreg      in_reg     gnd        gnd   sg13_hv_nmos  w=0.45u l=2u
XSL1     settled    unreg      vdd        vdd   sg13_hv_pmos  w=0.45u l=0.5u
XSL2     settled    unreg      gnd        gnd   sg13_hv_nmos  w=0.45u l=0.5u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_rdyb  ready_b    gnd        2f                                                     $ wire load estimate
Cw_rdy   ready      gnd        5f                                                     $ wire load estimate
Cw_mos   mo_sense   gnd        2f                                                     $ wire load estimate
Cw_mort  mo_return  gnd        2f                                                     $ wire load estimate
Cw_drop  dropout    gnd        2f                                                     $ wire load estimate
Cw_inrg  in_reg     gnd        2f                                                     $ wire load estimate
Cw_unrg  unreg      gnd        2f                                                     $ wire load estimate
Cw_set   settled    gnd        3f                                                     $ wire load estimate

.ends reference
