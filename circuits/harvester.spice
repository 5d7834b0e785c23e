* ============================================================================
* harvester.spice   HOORF whole harvester: rectifier, storage, PMU, limiter
* ============================================================================
* Level above the leaf cells, included by the benches after the leaf files.

.subckt harvester antp antn rfp rfn vstore vload vref ready gnd

* ----------------------------------------------------------------------------
* Power path
* ----------------------------------------------------------------------------
Xrect    antp antn rfp rfn vstore gnd    rectifier
Xstore   vstore gnd                      storage
Xlim     vstore vstore vref vbias  ready lim_gate lim_gate gnd  limiter

* ----------------------------------------------------------------------------
* Power management
* ----------------------------------------------------------------------------
Xpmu     vstore vload vref vbias ready gnd  pmu

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* VSTORE runs from the rectifier across the storage array to the PMU.
Cw_vstore  vstore  gnd  120f
Cw_vref    vref    gnd  15f
Cw_vbias   vbias   gnd  15f

.ends harvester
