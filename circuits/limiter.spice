* ============================================================================
* limiter.spice   Shunt limiter with adaptive bias and start-up clamp
* ============================================================================

.subckt limiter vdd sense vref vbias ready ctrl gate gnd

* ----------------------------------------------------------------------------
* Sense divider
* ----------------------------------------------------------------------------
* Three long sg13_lv PMOS diodes, tap at 2/3 of sense. Each drops about
* 0.5 V near the knee, close to threshold, so the stack current spreads only
* from 2 nA (ss_cold, 1.47 V) to 8 nA (ff_hot, 1.40 V). A longer stack of hv
* elements ran deep in weak inversion and spread three decades, with
* picoamps at ss_cold and no operating point. Each n-well is on its source.
XMd1   tap   tap   sense sense sg13_lv_pmos w=0.3u l=80u   $ about 4 nA at tt near the knee
XMd2   d2    d2    tap   tap   sg13_lv_pmos w=0.3u l=80u
XMd3   gnd   gnd   d2    d2    sg13_lv_pmos w=0.3u l=80u

* Capacitive ratio 2:1 above the stack's own pole, the bottom side counting
* the input gate and the bottom plates. Top plates on the rails.
XCt1   sense tap   cap_cmim w=8u l=8u
XCt2   sense tap   cap_cmim w=8u l=8u
XCt3   sense tap   cap_cmim w=8u l=8u
XCt4   sense tap   cap_cmim w=8u l=8u
XCt5   sense tap   cap_cmim w=8u l=8u
XCt6   sense tap   cap_cmim w=8u l=8u
XCt7   sense tap   cap_cmim w=8u l=8u
XCt8   sense tap   cap_cmim w=8u l=8u
XCt9   sense tap   cap_cmim w=8u l=8u
XCt10  sense tap   cap_cmim w=8u l=8u
XCt11  sense tap   cap_cmim w=8u l=8u
XCt12  sense tap   cap_cmim w=8u l=8u
XCt13  sense tap   cap_cmim w=8u l=8u
XCt14  sense tap   cap_cmim w=8u l=8u
XCt15  sense tap   cap_cmim w=8u l=8u
XCt16  sense tap   cap_cmim w=8u l=8u
XCb1   gnd   tap   cap_cmim w=8u l=8u
XCb2   gnd   tap   cap_cmim w=8u l=8u
XCb3   gnd   tap   cap_cmim w=8u l=8u
XCb4   gnd   tap   cap_cmim w=8u l=8u
XCb5   gnd   tap   cap_cmim w=8u l=8u
XCb6   gnd   tap   cap_cmim w=8u l=8u
Cbp_tap  tap   gnd   45f       $ bottom-plate estimate, 22 units

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
* The amplifier output (ctrl) and the shunt gate (gate) are separate ports,
* joined at the instance, so a testbench can break the loop between them.
* The pair carries the knee's process compensation. The short vref-side
* device's threshold moves further over process than the long tap-side one,
* against vref, so the tap balances 21 mV above vref at tt, 43 mV below it
* at ss_cold and 75 mV above it at ff_hot, and the knee stays within 1.46 V
* to 1.53 V at every corner. The tap-side width trades the knee at tt
* against its drift over temperature. At a third of these W/L the tap side
* left weak inversion with the tail of the full feed and the limiter sank
* only 10 uA at 1.6 V and ff_hot.
XMip   ctrl  tap   tail  gnd   sg13_lv_nmos w=5.25u l=5u        $ long, weak process shift
XMin   md    vref  tail  gnd   sg13_lv_nmos w=60u l=0.13u ng=6  $ halo-dominated threshold, 7.8 um2 for matching

* sg13_lv inputs leave the tail near vref - 0.3 V, so the mirror must carry
* the tail with little headroom. At W/L 2 it could not at ss_cold, and a
* tail raised by a shunt still on from power-up pulled both inputs into
* triode and held the shunt on (15 uA at 1.30 V).
XMmd   md    md    vdd   vdd   sg13_hv_pmos w=16u l=1u         $ W/L 16
XMmo   ctrl  md    vdd   vdd   sg13_hv_pmos w=16u l=1u
Cw_ctl ctrl  gnd   5f        $ wire load estimate

* ----------------------------------------------------------------------------
* Tail and adaptive bias
* ----------------------------------------------------------------------------
* The shunt is in effect a mirror of the diode load, so a tail that follows
* the shunt closes a positive-feedback loop through the load with a gain near
* the ratio of their gm/ID (0.5 to 0.8). The replica current is therefore
* low-passed on ad, about 6 kHz at a 1 uA feed and 45 kHz at 19 uA, well
* below the loop crossover, so that loop only adds DC gain.
XMfl   tg    vbias gnd   gnd   sg13_hv_nmos w=1u l=4u        $ one unit, gm/ID 27/V at 2.5 nA/um, sg13_hv_nmos L=5u
XMrep  ad    gate  vdd   vdd   sg13_hv_pmos w=0.6u l=0.45u   $ 1/267 of the shunt
XMad   ad    ad    gnd   gnd   sg13_hv_nmos w=0.3u l=20u     $ gm/ID 6/V at 1 uA/um, sg13_hv_nmos L=5u, scaled to L=20u
XMat   tg    ad    gnd   gnd   sg13_hv_nmos w=3.9u l=20u     $ 13 x XMad, tail near 1/20 of the shunt
XCf    gnd   ad    gnd   gnd   sg13_hv_nmos w=40u l=20u      $ MOS capacitor, about 3.4 pF in inversion

* The tail passes only once vref is up, so a biased amplifier with a low
* vref cannot pull the shunt gate down.
XMg    tail  vref  tg    gnd   sg13_hv_nmos w=2u l=0.45u

* ----------------------------------------------------------------------------
* Rise boost
* ----------------------------------------------------------------------------
* Below the knee the tail is the floor alone, a few nA, which cannot swing
* the shunt gate before a node rising at the rectifier's full current passes
* 1.6 V. While the node rises, the rise capacitor's current (19 nA at the
* 19 mV/us of -8 dBm) is mirrored fivefold into the tail. A ratio of 20
* also turned the shunt on during a fast power-up ramp, and ad then held
* that charge for tens of milliseconds.
XCr1   sense  rise   cap_cmim w=15u l=15u                  $ 3 x 0.34 pF
XCr2   sense  rise   cap_cmim w=15u l=15u
XCr3   sense  rise   cap_cmim w=15u l=15u
XMrd   rise   rise   gnd   gnd   sg13_hv_nmos w=1u l=4u
XMrb   tg     rise   rbs   gnd   sg13_hv_nmos w=5u l=4u    $ 5 x XMrd

* XMbr holds about a third of a nanoampere in XMrd, so rise rests near
* 0.41 V whatever the node did before, and the boost answers an arrival
* within about 0.1 V of the node's rise. With XMrd alone, rise decayed
* logarithmically after a ramp, to 0.29 V after 3 ms at 1.45 V, and -8 dBm
* then took the node to 1.635 V at tt (design log entry 111). The bias
* branch, the rest current and its fivefold copy in the tail raise the
* limiter's own current below the knee from 4.1 nA to 7.3 nA at tt.
XMbn   pb     vbias  gnd   gnd   sg13_hv_nmos w=1u l=28u   $ about 0.14 of a unit
XMbd   pb     pb     vdd   vdd   sg13_hv_pmos w=1u l=4u
XMbr   rise   pb     vdd   vdd   sg13_hv_pmos w=1u l=4u

* The boost passes only once ready is up. During a slow power-up the rise
* current boosted the tail while vref had not settled (0.675 V with the
* node at 1.04 V at tt), so the shunt turned on below the knee and held the
* node near 0.77 V, with 1.2 uA feeding it (design log entry 111).
XMrg   rbs    ready  gnd   gnd   sg13_hv_nmos w=2u l=0.45u
Cw_pb  pb     gnd    2f        $ wire load estimate
Cw_rbs rbs    gnd    2f        $ wire load estimate

* ----------------------------------------------------------------------------
* Shunt
* ----------------------------------------------------------------------------
* Twice the first width, because the lv pair's tail stops the gate about
* 0.3 V higher than the hv pair's did, and at ss_cold the gate reached the
* tail before the shunt carried the full feed.
XMsh   gnd   gate  vdd   vdd   sg13_hv_pmos w=16u l=0.45u ng=20  $ gm/ID 8/V at 1.9 uA/um, sg13_hv_pmos L=0.45u

* ----------------------------------------------------------------------------
* Reference detect
* ----------------------------------------------------------------------------
XMpu1  pu1   vref  vdd   vdd   sg13_hv_pmos w=0.3u l=10u
XMpu2  en    vref  pu1   vdd   sg13_hv_pmos w=0.3u l=10u
XMpd   en    vref  gnd   gnd   sg13_hv_nmos w=1u l=0.45u

* ----------------------------------------------------------------------------
* Start-up clamp
* ----------------------------------------------------------------------------
* Two diode drops, enabled by en while vref is low. About 1.45 V at 20 uA at
* ss_cold and near 1 V at ff_hot, which the reference tolerates until it
* turns the clamp off.
XMs1   s1    s1    vdd   vdd   sg13_hv_pmos w=40u l=0.45u ng=4   $ gm/ID 15/V at 250 nA/um, sg13_hv_pmos L=0.45u
XMs2   s1    s1    s2    gnd   sg13_hv_nmos w=40u l=0.45u ng=4   $ gm/ID 24/V at 250 nA/um, sg13_hv_nmos L=0.45u
XMsw   s2    en    gnd   gnd   sg13_hv_nmos w=10u l=0.45u ng=2

* s1 and s2 are tied to vdd while the clamp is off. Held by leakage alone,
* the off stack had no usable operating point at a 1 uA feed and stalled
* the transient when ready switched. The pull-ups are weak and draw at most
* about 45 nA while en falls.
XMso1  s1    en    vdd   vdd   sg13_hv_pmos w=0.3u l=4u     $ weak, off while en is high
XMso2  s2    en    vdd   vdd   sg13_hv_pmos w=0.3u l=4u

.ends limiter
