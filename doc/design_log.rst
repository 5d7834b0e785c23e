.. ============================================================================
.. design_log.rst   HOORF design failures, causes and fixes
.. ============================================================================

==================
HOORF design log
==================

Each entry records a failure met while designing, its cause and its fix.

1. Isolated NMOS body in extraction
===================================

Before the rectifier was sized, one sg13_lv NMOS (w 2 um, l 0.13 um) was drawn
inside the kit's isolbox PCell (nBuLay under an n-well ring) with a ptap1 body
contact, by ``layout/iso_nmos.py``, and extracted by ``signoff extract`` through
``layout/iso_nmos.toml`` (``make isobody``). Magic gives the body a net of its
own: the extracted device is ``X0 d g s b sg13_lv_nmos``, with its bulk on the
labelled body net and not on the substrate. The p-well to nBuLay junction is
extracted only as a capacitance (0.59 fF from b to the ring at this size) and
the ring to substrate as another (0.78 fF), with no diode, so the junction
leakage of the isolation is not simulated after extraction. No 'tool:' row was
needed. The rectifier keeps its isolated-body schematic.
