# birail_output layout: NAND3 and RESETN driver in one row, PMOS over NMOS, inside a substrate-tie ring
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block  # noqa: E402

block = Block("birail_output")

PITCH = 1.6
Y_PMOS = 3.2
Y_INPUT = 1.55
Y_NB = 2.35
Y_JUMP = -0.45
Y_RAIL = Y_PMOS + 2.65
M1 = 0.16
LEFT = 0.07 + 0.08
RIGHT = 0.58 + 0.08
GATE = 0.34

# columns: gate net, nmos width and (left, right) nets, pmos width and (left, right) nets
COLUMNS = [
    ("DET_OK", 0.5, ("nb", "ns"), 0.5, ("nb", "V1P2")),
    ("BOD_OK", 0.5, ("ns", "nt"), 0.5, ("V1P2", "nb")),
    ("ARM", 0.5, ("nt", "VSS"), 1.0, ("nb", "V1P2")),
    ("nb", 1.0, ("VSS", "RESETN"), 2.0, ("V1P2", "RESETN")),
]


def stripe(x, y0, y1):
    block.box("metal1", x - M1 / 2, min(y0, y1), x + M1 / 2, max(y0, y1))


# devices, one shared gate per column
pins = {}
for k, (gate, wn, nets_n, wp, nets_p) in enumerate(COLUMNS):
    x = k * PITCH
    block.place(("nmos", {"w": f"{wn}u", "l": "0.13u", "ng": "1"}), x, 0.0)
    block.place(("pmos", {"w": f"{wp}u", "l": "0.13u", "ng": "1"}), x, Y_PMOS)
    block.box("poly", x + GATE, wn, x + GATE + 0.13, Y_PMOS)

    # inputs leave to the right on the lower track, the driver's gate to the left on the upper one
    if gate == "nb":
        contact = (x - 0.45, Y_NB)
        block.box("poly", contact[0] - 0.15, Y_NB - 0.16, x + GATE + 0.13, Y_NB + 0.16)
    else:
        contact = (x + 0.95, Y_INPUT)
        block.box("poly", x + GATE, Y_INPUT - 0.16, contact[0] + 0.15, Y_INPUT + 0.16)
    block.poly_contact(*contact)
    pins[gate] = contact

# NMOS jumpers below the row, PMOS sources up to the rail
for k in range(len(COLUMNS) - 1):
    x = k * PITCH
    right = COLUMNS[k][2][1]
    left = COLUMNS[k + 1][2][0]
    assert right == left
    stripe(x + RIGHT, 0.0, Y_JUMP)
    stripe(x + PITCH + LEFT, 0.0, Y_JUMP)
    block.hwire("metal1", x + RIGHT, x + PITCH + LEFT, Y_JUMP, 0.26)

for k, (gate, wn, nets_n, wp, nets_p) in enumerate(COLUMNS):
    x = k * PITCH
    for offset, net in zip((LEFT, RIGHT), nets_p):
        if net == "V1P2":
            stripe(x + offset, Y_PMOS + wp, Y_RAIL)
block.hwire("metal1", -0.4, 4 * PITCH + 1.2, Y_RAIL, 0.4)

# nb: both drains of the NAND to the driver's gate
x_nb_end = pins["nb"][0]
stripe(LEFT, 0.5, Y_PMOS)
stripe(PITCH + RIGHT, Y_NB, Y_PMOS)
stripe(2 * PITCH + LEFT, Y_NB, Y_PMOS)
block.hwire("metal1", LEFT, x_nb_end, Y_NB, 0.26)

# RESETN
x_out = 3 * PITCH + RIGHT
stripe(x_out, 1.0, Y_PMOS)

# VSS from the shared source down to the ring
x_vss = 2 * PITCH + RIGHT + 0.45
block.vwire("metal1", x_vss, Y_JUMP, -1.6, 0.26)

# kick capacitor beside the row: bottom plate V1P2 from the rail, top plate nb through an island
well_right = 4 * PITCH + 1.2
KICK = 3.5
kick_x, kick_y = well_right + 1.4, 1.9
block.place(("cmim", {"w": f"{KICK}u", "l": f"{KICK}u"}), kick_x, kick_y)
x_plate = kick_x + KICK - 1.0
block.hwire("metal1", 4 * PITCH + 1.2, x_plate, Y_RAIL, 0.4)
block.via_stack(x_plate, Y_RAIL, 1, 5)

# nb leaves on metal4 above the NAND, clear of the top level's metal3 and metal4 drops
x_nb_stack = 2 * PITCH + LEFT
island_x, island_y = well_right - 0.1, kick_y + KICK / 2
block.via_stack(x_nb_stack, Y_NB, 1, 4)
block.hwire("metal4", x_nb_stack, island_x, Y_NB, 0.3)
block.via_stack(island_x, Y_NB, 4, 5)
block.box("metal5", island_x - 0.15, Y_NB, island_x + 0.15, island_y)
block.top_via(island_x, island_y)
block.box("topmetal1", island_x - 1.0, island_y - 1.0, kick_x + 1.5, island_y + 1.0)

# n-well, one implant over the PMOS, well tie on the rail
block.box("nwell", -0.31, Y_PMOS - 0.31, well_right, Y_RAIL + 0.5)
block.box("psd", -0.18, Y_PMOS - 0.3, 3 * PITCH + 0.99, Y_PMOS + 2.3)
block.place(("ntap1", {"w": "1u", "l": "1u"}), 4 * PITCH - 0.2, Y_PMOS + 0.6)
stripe(4 * PITCH + 0.3, Y_PMOS + 1.2, Y_RAIL)

# substrate-tie ring
strip = 0.78
ring_left, ring_right = -1.8, kick_x + KICK + 0.6 + 1.4
ring_bottom, ring_top = -2.4, Y_RAIL + 1.6
block.tie_ring(ring_left, ring_bottom, ring_right, ring_top, strip)
block.vwire("metal1", x_vss, -1.6, ring_bottom + 0.3, 0.26)

# signal ports on metal2 pads, so that the top level reaches them from above
y_out_pad = 1.45
block.box("metal1", x_out - 0.15, y_out_pad - 0.2, x_out + 0.15, y_out_pad + 0.2)
pins["RESETN"] = (x_out, y_out_pad)
for net in ("DET_OK", "BOD_OK", "ARM", "RESETN"):
    x, y = pins[net]
    block.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    block.box("metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    block.label("metal2", net, x, y, port=True)

# ports and inner nets
block.label("metal1", "VSS", ring_left + strip / 2, ring_bottom + strip / 2, port=True)
block.label("metal1", "V1P2", 0.8, Y_RAIL, port=True)
block.label("metal1", "nb", 1.0, Y_NB)
block.label("metal1", "ns", 0.5 * PITCH + 0.4, Y_JUMP)
block.label("metal1", "nt", 1.5 * PITCH + 0.4, Y_JUMP)

block.write(out)
