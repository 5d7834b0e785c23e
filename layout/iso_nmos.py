# ============================================================================
# iso_nmos.py   One sg13_lv NMOS in an isolated p-well
# ============================================================================
# klayout -zz -r layout/iso_nmos.py -rd out=build/layout/iso_nmos.gds
# (KLAYOUT_PATH must hold the kit's klayout folder for the SG13_dev PCells.)

import pya

NM = 1

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("iso_nmos")


def layer(number, datatype):
    return layout.layer(number, datatype)


METAL1 = layer(8, 0)
METAL1_PIN = layer(8, 2)
METAL1_TEXT = layer(8, 25)
POLY = layer(5, 0)
CONTACT = layer(6, 0)


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))
    return cell


def box(layer_index, left, bottom, right, top_edge):
    top.shapes(layer_index).insert(pya.Box(left, bottom, right, top_edge))


def pin(name, left, bottom, right, top_edge):
    box(METAL1, left, bottom, right, top_edge)
    box(METAL1_PIN, left, bottom, right, top_edge)
    top.shapes(METAL1_TEXT).insert(pya.Text(name, pya.Trans((left + right) // 2, (bottom + top_edge) // 2)))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# isolbox 8 x 8 um: nBuLay under an n-well ring, inner p-well 5.9 x 5.9 um
place("isolbox", {"w": "8u", "l": "8u", "cont_ring": "O"}, 0, 0)
place("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}, 1000, 1500)
place("ptap1", {"w": "0.5u", "l": "0.5u"}, 3800, 2250)

# gate contact above the channel
box(POLY, 1340, 3680, 1470, 3960)
box(POLY, 1225, 3900, 1585, 4260)
box(CONTACT, 1325, 4000, 1485, 4160)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin("g", 1265, 3940, 1545, 4220)
pin("s", 1070, 1600, 1230, 3400)
pin("d", 1580, 1600, 1740, 3400)
pin("b", 3970, 2370, 4130, 2630)
pin("iso", -680, 2800, -520, 3400)

layout.write(out)
