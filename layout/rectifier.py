# ============================================================================
# rectifier.py   Rectifier core drawn with IHP PCells
# ============================================================================
# klayout -zz -r layout/rectifier.py -rd out=build/layout/rectifier.gds
# (KLAYOUT_PATH must hold the kit's klayout folder for the SG13_dev PCells.)
# Units are nm. Add -rd png=FILE for a picture of the finished layout.

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Via1": (19, 0), "Via2": (29, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
}
PIN = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal5": 67}

STAGES     = 8
COLUMN     = 20000    # stage pitch
DEVICE_Y   = 24600    # bottom of every transistor's active
TRACK_A    = 27350    # coupled node a, Metal2
TRACK_B    = 25850    # coupled node b, Metal2
CHAIN_Y    = 24155    # stage input and output, Metal2
STACK_X    = 10000    # via stacks up to the coupling capacitors
RAIL_LEFT  = -4000    # RF line ends beyond stage 1, where the match capacitors land


def layer(name):
    return layout.layer(*LAYERS[name])


def box(cell, name, left, bottom, right, top):
    cell.shapes(layer(name)).insert(pya.Box(left, bottom, right, top))


def device(cell, name, params, x, y):
    pcell = layout.create_cell(name, "SG13_dev", params)
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(x, y)))


def via(cell, name, below, above, x, y):
    box(cell, name, x - 95, y - 95, x + 95, y + 95)
    for metal in (below, above):
        box(cell, metal, x - 145, y - 145, x + 145, y + 145)


def label(cell, metal, text, x, y, pin=False):
    cell.shapes(layout.layer(PIN[metal], 25)).insert(pya.Text(text, pya.Trans(x, y)))
    if pin:
        cell.shapes(layout.layer(PIN[metal], 2)).insert(pya.Box(x - 100, y - 100, x + 100, y + 100))


# ----------------------------------------------------------------------------
# Stage cell
# ----------------------------------------------------------------------------
# Column from the rfn line at the bottom to the rfp line at the top: Cb, the
# devices and Ca. Both coupling capacitors have their Metal5 bottom plate
# merged into their RF line, and a TopMetal1 strap from the top plate down
# to a via stack beside the devices.

stage = layout.create_cell("rectifier_stage")

box(stage, "Metal5", 0, 0, COLUMN, 2000)
box(stage, "Metal5", 0, 51000, COLUMN, 53000)

device(stage, "cmim", {"w": "16.3u", "l": "16.3u"}, 1850, 2500)
device(stage, "cmim", {"w": "16.3u", "l": "16.3u"}, 1850, 34600)
stack = {"b_layer": "Metal1", "t_layer": "TopMetal1"}
device(stage, "via_stack", stack, STACK_X, 20600)
device(stage, "via_stack", stack, STACK_X, 33200)
box(stage, "TopMetal1", STACK_X - 1000, 18000, STACK_X + 1000, 21420)
box(stage, "TopMetal1", STACK_X - 1000, 32380, STACK_X + 1000, 35000)
box(stage, "Metal3", STACK_X - 150, 20600, STACK_X + 150, TRACK_B + 150)
box(stage, "Metal3", STACK_X - 150, TRACK_A - 150, STACK_X + 150, 33200)
via(stage, "Via2", "Metal2", "Metal3", STACK_X, TRACK_B)
via(stage, "Via2", "Metal2", "Metal3", STACK_X, TRACK_A)

# isolated p-well for the NMOS pair, ring on the stage output
device(stage, "isolbox", {"w": "8u", "l": "8u", "cont_ring": "O"}, 2050, 23550)
device(stage, "ptap1", {"w": "0.5u", "l": "0.5u"}, 4710, 26350)
box(stage, "Metal1", 4880, 24010, 5040, 26500)

# own n-well for the PMOS pair, tied to its sources
box(stage, "NWell", 11300, 23600, 17800, 29500)
device(stage, "ntap1", {"w": "1u", "l": "1u"}, 14010, 26100)
box(stage, "Metal1", 14430, 24010, 14590, 26200)


def transistor(kind, x, drain_track, gate_track):
    """One ng=2 device: sources to a bar below, gate contact above."""
    device(stage, kind, {"w": "8u", "l": "0.13u", "ng": "2"}, x, DEVICE_Y)
    for strip in (70, 1090):
        box(stage, "Metal1", x + strip, DEVICE_Y - 590, x + strip + 160, DEVICE_Y)
    center = x + 660
    top = DEVICE_Y + 4000

    box(stage, "GatPoly", x + 340, top + 180, x + 980, top + 480)
    box(stage, "Cont", center - 80, top + 250, center + 80, top + 410)
    box(stage, "Metal1", center - 150, top + 200, center + 150, top + 520)

    box(stage, "Metal1", center - 125, drain_track - 150, center + 125, drain_track + 150)
    via(stage, "Via1", "Metal1", "Metal2", center, drain_track)

    gate = top + 330
    via(stage, "Via1", "Metal1", "Metal2", center, gate)
    if gate_track == TRACK_A:
        box(stage, "Metal2", center - 150, TRACK_A - 150, center + 150, gate + 145)
    else:
        box(stage, "Metal2", center - 150, gate - 250, center + 150, gate + 250)
        via(stage, "Via2", "Metal2", "Metal3", center, gate)
        via(stage, "Via2", "Metal2", "Metal3", center, gate_track)
        box(stage, "Metal3", center - 150, gate_track - 150, center + 150, gate + 150)


transistor("nmos", 2700, TRACK_A, TRACK_B)
transistor("nmos", 5880, TRACK_B, TRACK_A)
transistor("pmos", 12000, TRACK_A, TRACK_B)
transistor("pmos", 15700, TRACK_B, TRACK_A)

# source bars and coupled-node tracks
box(stage, "Metal1", 2770, DEVICE_Y - 590, 7130, DEVICE_Y - 300)
box(stage, "Metal1", 12070, DEVICE_Y - 590, 16950, DEVICE_Y - 300)
box(stage, "Metal2", 3210, TRACK_A - 150, 16510, TRACK_A + 150)
box(stage, "Metal2", 3210, TRACK_B - 150, 16510, TRACK_B + 150)

# chain: input on the left edge, output on the right edge and the ring
box(stage, "Metal2", 0, CHAIN_Y - 145, 7130, CHAIN_Y + 145)
box(stage, "Metal2", 8350, CHAIN_Y - 145, COLUMN, CHAIN_Y + 145)
via(stage, "Via1", "Metal1", "Metal2", 4960, CHAIN_Y)
via(stage, "Via1", "Metal1", "Metal2", 14510, CHAIN_Y)
via(stage, "Via1", "Metal1", "Metal2", 8490, CHAIN_Y)

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

top = layout.create_cell("rectifier")
for index in range(STAGES):
    top.insert(pya.CellInstArray(stage.cell_index(), pya.Trans(index * COLUMN, 0)))

# RF line ends and series match capacitors
box(top, "Metal5", RAIL_LEFT, 0, 0, 2000)
box(top, "Metal5", RAIL_LEFT, 51000, 0, 53000)
device(top, "cmim", {"w": "18.5u", "l": "18.5u"}, -24000, 2500)
device(top, "cmim", {"w": "18.5u", "l": "18.5u"}, -24000, 34600)
landing = {"b_layer": "Metal5", "t_layer": "TopMetal1"}
device(top, "via_stack", landing, -2000, 1000)
device(top, "via_stack", landing, -2000, 52000)
box(top, "TopMetal1", -8000, 180, -1180, 5000)
box(top, "TopMetal1", -7000, 51180, -1180, 52820)

# stage storage below the rfn line, bottom plates on one gnd plate
for index in range(1, STAGES):
    x = index * COLUMN
    device(top, "cmim", {"w": "18u", "l": "18u"}, x - 9000, -20100)
    device(top, "via_stack", stack, x, -900)
    box(top, "TopMetal1", x - 1000, -2500, x + 1000, -80)
    box(top, "Metal3", x - 150, -900, x + 150, CHAIN_Y + 145)
    via(top, "Via2", "Metal2", "Metal3", x, CHAIN_Y)
box(top, "Metal5", -3000, -20700, (STAGES - 1) * COLUMN + 9600, -1500)

# gnd: stage 1 input and one substrate tie
device(top, "ptap1", {"w": "1u", "l": "1u"}, -2650, -3500)
device(top, "via_stack", {"b_layer": "Metal1", "t_layer": "Metal5"}, -2150, -3000)
box(top, "Metal2", -2450, CHAIN_Y - 145, 0, CHAIN_Y + 145)
box(top, "Metal3", -2300, -3000, -2000, CHAIN_Y + 145)
via(top, "Via2", "Metal2", "Metal3", -2150, CHAIN_Y)

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

label(top, "Metal5", "antp", -20000, 44000, pin=True)
label(top, "Metal5", "antn", -20000, 12000, pin=True)
label(top, "Metal5", "rfp", -3500, 52000, pin=True)
label(top, "Metal5", "rfn", -3500, 1000, pin=True)
label(top, "Metal2", "out", STAGES * COLUMN - 300, CHAIN_Y, pin=True)
label(top, "Metal5", "gnd", -1000, -10000, pin=True)
for index in range(STAGES):
    x = index * COLUMN
    label(top, "Metal2", f"xs{index + 1}_a", x + 8000, TRACK_A)
    label(top, "Metal2", f"xs{index + 1}_b", x + 8000, TRACK_B)
    if index:
        label(top, "Metal3", f"n{index}", x, 10000)

layout.write(out)

# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(out, "sg13g2")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 420)
