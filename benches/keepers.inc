* ============================================================================
* keepers.inc   Rectifier stage keepers for whole-circuit decks
* ============================================================================
* Included by decks whose harvester instance is xdut, whose bench switch
* model is bench_switch and whose connect node falls as the RF starts.
* Until then the switches hold the rectifier's stage outputs at k/8 of the
* node, as a rectifier that had charged the node itself would hold them (the
* stage lines of rectifier.ic). Without them the stages of an idle
* rectifier discharge in the wait for ready and refill with the RF on.

Skeep1   xdut.xrect.n1 keep1  connect 0  bench_switch
Skeep2   xdut.xrect.n2 keep2  connect 0  bench_switch
Skeep3   xdut.xrect.n3 keep3  connect 0  bench_switch
Skeep4   xdut.xrect.n4 keep4  connect 0  bench_switch
Skeep5   xdut.xrect.n5 keep5  connect 0  bench_switch
Skeep6   xdut.xrect.n6 keep6  connect 0  bench_switch
Skeep7   xdut.xrect.n7 keep7  connect 0  bench_switch
Bkeep1   keep1 0  V = 1*v(vstore)/8
Bkeep2   keep2 0  V = 2*v(vstore)/8
Bkeep3   keep3 0  V = 3*v(vstore)/8
Bkeep4   keep4 0  V = 4*v(vstore)/8
Bkeep5   keep5 0  V = 5*v(vstore)/8
Bkeep6   keep6 0  V = 6*v(vstore)/8
Bkeep7   keep7 0  V = 7*v(vstore)/8
