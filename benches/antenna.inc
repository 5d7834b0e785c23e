* ============================================================================
* antenna.inc   Antenna source and off-chip match inductor
* ============================================================================

.subckt antenna antp antn rfp rfn env pdbm=-12

* ----------------------------------------------------------------------------
* Source
* ----------------------------------------------------------------------------
* Open-circuit amplitude sqrt(8 x 50 ohm x P), scaled by v(env) from 0 to 1
.param vopen = {sqrt(8*50*pwr(10, (pdbm-30)/10))}

Bsrc     srcp   antn   v = {vopen}*v(env)*sin(2*3.14159265359*915e6*time)
Rsrc     srcp   antp   50

* ----------------------------------------------------------------------------
* Shunt inductor
* ----------------------------------------------------------------------------
* 68 nH (E12) and the rectifier's series capacitors match 26 kohm parallel
* 0.19 pF, the rectifier's input at 1.2 uA into 1.2 V (tt). The match is
* placed at the sensitivity point because the -12 dBm row keeps a wide
* margin without it.
.param lext  = 68n
.param rext  = {2*3.14159265359*915e6*lext/30}

Lext     rfp    lmid   {lext}
Rext     lmid   rfn    {rext}     $ Q of 30 at 915 MHz

* ----------------------------------------------------------------------------
* DC paths
* ----------------------------------------------------------------------------
Rdc_ap   antp   0      1g
Rdc_an   antn   0      1g
Rdc_rp   rfp    0      1g
Rdc_rn   rfn    0      1g

.ends antenna
