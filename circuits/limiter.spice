* ============================================================================
* limiter.spice   Shunt limiter with adaptive bias and start-up clamp
* ============================================================================

.subckt limiter vdd vref vbias gnd

* ----------------------------------------------------------------------------
* Sense divider
* ----------------------------------------------------------------------------
* The tap sits at 9/14 of vdd, so the knee is vref x 14/9 (1.43 V to 1.55 V
* for vref from 0.92 V to 0.99 V). Each element drops about 0.11 V and runs
* deep in weak inversion. The elements are wide so the stack carries tens of
* picoamps at tt, because at 4 um its nodes fell below gmin and the operating
* point would not converge. The capacitors hold the ratio in transients.
* Every PMOS has its own n-well tied to its source.
XMd1   d1    d1    vdd   vdd   sg13_hv_pmos w=80u l=0.45u ng=8
XMd2   d2    d2    d1    d1    sg13_hv_pmos w=80u l=0.45u ng=8
XMd3   d3    d3    d2    d2    sg13_hv_pmos w=80u l=0.45u ng=8
XMd4   d4    d4    d3    d3    sg13_hv_pmos w=80u l=0.45u ng=8
XMd5   tap   tap   d4    d4    sg13_hv_pmos w=80u l=0.45u ng=8
XMd6   d6    d6    tap   tap   sg13_hv_pmos w=80u l=0.45u ng=8
XMd7   d7    d7    d6    d6    sg13_hv_pmos w=80u l=0.45u ng=8
XMd8   d8    d8    d7    d7    sg13_hv_pmos w=80u l=0.45u ng=8
XMd9   d9    d9    d8    d8    sg13_hv_pmos w=80u l=0.45u ng=8
XMd10  d10   d10   d9    d9    sg13_hv_pmos w=80u l=0.45u ng=8
XMd11  d11   d11   d10   d10   sg13_hv_pmos w=80u l=0.45u ng=8
XMd12  d12   d12   d11   d11   sg13_hv_pmos w=80u l=0.45u ng=8
XMd13  d13   d13   d12   d12   sg13_hv_pmos w=80u l=0.45u ng=8
XMd14  gnd   gnd   d13   d13   sg13_hv_pmos w=80u l=0.45u ng=8

* Capacitive ratio 9:5, bottom plates on vdd and gnd to keep the tap clean
XCt1   tap   vdd   cap_cmim w=8u l=8u
XCt2   tap   vdd   cap_cmim w=8u l=8u
XCt3   tap   vdd   cap_cmim w=8u l=8u
XCt4   tap   vdd   cap_cmim w=8u l=8u
XCt5   tap   vdd   cap_cmim w=8u l=8u
XCt6   tap   vdd   cap_cmim w=8u l=8u
XCt7   tap   vdd   cap_cmim w=8u l=8u
XCt8   tap   vdd   cap_cmim w=8u l=8u
XCt9   tap   vdd   cap_cmim w=8u l=8u
XCb1   tap   gnd   cap_cmim w=8u l=8u
XCb2   tap   gnd   cap_cmim w=8u l=8u
XCb3   tap   gnd   cap_cmim w=8u l=8u
XCb4   tap   gnd   cap_cmim w=8u l=8u
XCb5   tap   gnd   cap_cmim w=8u l=8u
Cbp_top  vdd   gnd   18f       $ bottom-plate estimate, nine units

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
XMip   out   tap   tail  gnd   sg13_hv_nmos w=4u l=0.45u     $ gm/ID 26/V at 94 nA/um, sg13_hv_nmos L=0.45u
XMin   md    vref  tail  gnd   sg13_hv_nmos w=4u l=0.45u
XMmd   md    md    vdd   vdd   sg13_hv_pmos w=2u l=1u        $ gm/ID 13/V at 190 nA/um, sg13_hv_pmos L=1u
XMmo   out   md    vdd   vdd   sg13_hv_pmos w=2u l=1u

* Loop injection point of the stability testbench, a short at loop frequencies
XRtest out   sg    gnd   rppd w=0.5u l=0.5u

* ----------------------------------------------------------------------------
* Tail and adaptive bias
* ----------------------------------------------------------------------------
* The shunt is in effect a mirror of the diode load, so a tail that follows
* the shunt closes a positive-feedback loop through the load with a gain near
* the ratio of their gm/ID (0.5 to 0.8). The replica current is therefore
* low-passed on ad, about 6 kHz at a 1 uA feed and 45 kHz at 19 uA, well
* below the loop crossover, so that loop only adds DC gain.
XMfl   tg    vbias gnd   gnd   sg13_hv_nmos w=1u l=4u        $ one unit, gm/ID 27/V at 2.5 nA/um, sg13_hv_nmos L=5u
XMrep  ad    sg    vdd   vdd   sg13_hv_pmos w=0.3u l=0.45u   $ 1/267 of the shunt
XMad   ad    ad    gnd   gnd   sg13_hv_nmos w=0.3u l=20u     $ gm/ID 6/V at 1 uA/um, sg13_hv_nmos L=5u, scaled to L=20u
XMat   tg    ad    gnd   gnd   sg13_hv_nmos w=3.9u l=20u     $ 13 x XMad, tail near 1/20 of the shunt
XCf    gnd   ad    gnd   gnd   sg13_hv_nmos w=40u l=20u      $ MOS capacitor, about 3.4 pF in inversion

* The tail passes only once vref is up, so a biased amplifier with a low
* vref cannot pull the shunt gate down.
XMg    tail  vref  tg    gnd   sg13_hv_nmos w=2u l=0.45u

* ----------------------------------------------------------------------------
* Shunt
* ----------------------------------------------------------------------------
XMsh   gnd   sg    vdd   vdd   sg13_hv_pmos w=8u l=0.45u ng=10   $ gm/ID 8/V at 1.9 uA/um, sg13_hv_pmos L=0.45u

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

.ends limiter
