# birail top level: the six drawn blocks inside one VSS and V1P2 ring, wired by hand
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block  # noqa: E402

block = Block("birail")
box, hwire, vwire, via_stack, label = block.box, block.hwire, block.vwire, block.via_stack, block.label
gds_folder = os.path.dirname(os.path.abspath(out))  # noqa: F821

# The blocks' PCell variants share names such as nmos$1 across files, so each read renames clashes.
options = pya.LoadLayoutOptions()
options.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.RenameCell


def grid(value):
    return round(value / 0.005) * 0.005


class Placed:
    """A block placed with the lower-left corner of its bounding box at (x, y), mirrored left to right if asked."""

    def __init__(self, name, x, y, mirror=False):
        block.layout.read(os.path.join(gds_folder, f"birail_{name}.gds"), options)
        cell = block.layout.cell(f"birail_{name}")
        self.local = cell.dbbox()
        self.mirror = mirror
        if mirror:
            self.dx, self.dy = x + self.local.right, y - self.local.bottom
            block.place(cell, self.dx, self.dy, rotation=2, mirror=True)
        else:
            self.dx, self.dy = x - self.local.left, y - self.local.bottom
            block.place(cell, self.dx, self.dy)
        self.left, self.bottom = x, y
        self.right, self.top = x + self.local.width(), y + self.local.height()

    def at(self, x, y):
        return (self.dx - x if self.mirror else self.dx + x), self.dy + y


WIRE = 0.3
RING = 2.0
RING_GAP = 0.6
INNER = 2 * RING + RING_GAP
MARGIN = 8.5
CHANNEL = 4.0
COLUMN_GAP = 8.5

# left column: detector, divider and reference; right column: output, deglitch and comparator
detector = Placed("detector", MARGIN, MARGIN)
divider = Placed("divider", MARGIN, detector.top + CHANNEL)
reference = Placed("reference", MARGIN, divider.top + CHANNEL + 0.4)
column = max(detector.right, divider.right, reference.right)
right_x = column + COLUMN_GAP

# the output sits under the deglitch's ARM and BOD_OK pins
deglitch_left = right_x
output = Placed("output", deglitch_left + 2.15 + 5.85 - 1.83, MARGIN)
deglitch = Placed("deglitch", deglitch_left, output.top + CHANNEL + 0.3)
comparator = Placed("comparator", right_x, deglitch.top + CHANNEL, mirror=True)

WIDTH = max(deglitch.right, comparator.right) + 1.6 + INNER
HEIGHT = max(reference.top, comparator.top) + 4.5 + INNER

# rings: VSS outside on metal1, V1P2 inside on metal2
for metal, offset in (("metal1", 0.0), ("metal2", RING + RING_GAP)):
    box(metal, offset, offset, WIDTH - offset, offset + RING)
    box(metal, offset, HEIGHT - offset - RING, WIDTH - offset, HEIGHT - offset)
    box(metal, offset, offset, offset + RING, HEIGHT - offset)
    box(metal, WIDTH - offset - RING, offset, WIDTH - offset, HEIGHT - offset)
V1P2_LEFT, V1P2_BOTTOM = RING + RING_GAP + RING / 2, RING + RING_GAP + RING / 2
V1P2_RIGHT, V1P2_TOP = WIDTH - V1P2_LEFT, HEIGHT - V1P2_BOTTOM
VSS_LEFT, VSS_BOTTOM, VSS_RIGHT, VSS_TOP = RING / 2, RING / 2, WIDTH - RING / 2, HEIGHT - RING / 2

# VSS straps on metal1 from the ring onto each block's substrate-tie ring
STRAP = 1.0
for placed in (detector, divider, reference):
    for fraction in (0.25, 0.75):
        y = grid(placed.bottom + fraction * (placed.top - placed.bottom))
        hwire("metal1", VSS_LEFT, placed.left + 0.3, y, STRAP)
for placed in (detector, output):
    vwire("metal1", placed.left + 1.0, VSS_BOTTOM, placed.bottom + 0.3, STRAP)
for placed in (reference, comparator):
    vwire("metal1", placed.left + 1.5, placed.top - 0.3, VSS_TOP, STRAP)
for fraction in (0.25, 0.75):
    y = grid(deglitch.bottom + fraction * (deglitch.top - deglitch.bottom))
    hwire("metal1", deglitch.right - 0.3, VSS_RIGHT, y, STRAP)
vwire("metal1", comparator.right - 1.5, comparator.top - 0.3, VSS_TOP, STRAP)

# V1P2 spurs
x, y = detector.at(11.85, 2.6)
vwire("metal2", x, V1P2_BOTTOM, y, WIRE)

x, y = divider.at(29.6, 52.2)
via_stack(x, y, 1, 2)
y_divider_supply = divider.top + 1.8
vwire("metal2", x, y, y_divider_supply, WIRE)
hwire("metal2", V1P2_LEFT, x, y_divider_supply, WIRE)

x, y = reference.at(18.4, 27.4)
vwire("metal3", x, y, V1P2_TOP, WIRE)
via_stack(x, V1P2_TOP, 2, 3)

x, y = comparator.at(20.0, 40.8)
vwire("metal2", x, y, V1P2_TOP, WIRE)

x, y = output.at(7.4, 5.85)
via_stack(x, y, 1, 2)
vwire("metal2", x, V1P2_BOTTOM, y, WIRE)

# the deglitch's supply drops to the channel above the output, then runs left and down the column gap
x, y = deglitch.at(3.87, 2.6)
y_join = output.top + 2.0
x_drop = column + 4.5
via_stack(x, y, 2, 3)
vwire("metal3", x, y, y_join, WIRE)
via_stack(x, y_join, 2, 3)
hwire("metal2", x_drop, x, y_join, WIRE)
vwire("metal2", x_drop, V1P2_BOTTOM, y_join, WIRE)

# V0P6: port on the left edge, a metal3 trunk beside the column to the detector and the divider
x_trunk = INNER + 1.9
x_detector, y_detector = detector.at(1.78, 4.7)
x_divider, y_divider = divider.at(0.6, 18.72)
via_stack(x_detector, y_detector, 2, 3)
hwire("metal3", x_trunk, x_detector, y_detector, WIRE)
via_stack(x_trunk, y_divider, 2, 3)
hwire("metal2", x_trunk, x_divider, y_divider, WIRE)
vwire("metal3", x_trunk, y_detector, y_divider, WIRE)
y_v0p6 = grid((y_detector + y_divider) / 2)
box("metal3", 0.0, y_v0p6 - WIRE / 2, x_trunk, y_v0p6 + WIRE / 2)
label("metal3", "V0P6", 0.15, y_v0p6, port=True, pin=(0.0, y_v0p6 - 0.15, 0.3, y_v0p6 + 0.15))

# the deglitch's V0P6 joins the trunk through the gap between the detector and the divider
x_dgl_v0p6, y_dgl_v0p6 = deglitch.at(0.1, 8.2)
via_stack(x_dgl_v0p6, y_dgl_v0p6, 2, 3)
hwire("metal3", x_trunk, x_dgl_v0p6, y_dgl_v0p6, WIRE)

# TRIM: the divider's metal3 buses carried out to the left edge
for bit in range(4):
    x, y = divider.at(2.2, 48.0 + 0.5 * bit)
    box("metal3", 0.0, y - 0.1, x, y + 0.1)
    label("metal3", f"TRIM{bit}", 0.15, y, port=True, pin=(0.0, y - 0.1, 0.3, y + 0.1))

# TAP: metal3 out of the divider's right side, metal4 up the column gap and into the comparator's INP
x_tap, y_tap = divider.at(34.46, 44.6)
x_inp, y_inp = comparator.at(36.0, 29.3)
x_tap_column = column + 1.5
via_stack(x_tap, y_tap, 2, 3)
hwire("metal3", x_tap, x_tap_column, y_tap, WIRE)
via_stack(x_tap_column, y_tap, 3, 4)
vwire("metal4", x_tap_column, y_tap, y_inp, WIRE)
hwire("metal4", x_tap_column, x_inp, y_inp, WIRE)
via_stack(x_inp, y_inp, 2, 4)
label("metal4", "tap", x_tap_column, grid((y_tap + y_inp) / 2))

# VBP: the reference's metal3 trunk carried out of its top, metal4 over to the comparator and on
# to the deglitch, whose metal3 comes up past the comparator's right side
x_vbp, y_vbp = reference.at(19.1, 20.5)
x_cmp_vbp, y_cmp_vbp = comparator.at(15.0, 40.0)
x_dgl_vbp, y_dgl_vbp = deglitch.at(55.88, 9.6)
y_vbp_run = HEIGHT - INNER - 1.7
vwire("metal3", x_vbp, y_vbp, y_vbp_run, WIRE)
via_stack(x_vbp, y_vbp_run, 3, 4)
hwire("metal4", x_vbp, x_dgl_vbp, y_vbp_run, WIRE)
vwire("metal4", x_cmp_vbp, y_cmp_vbp, y_vbp_run, WIRE)
via_stack(x_cmp_vbp, y_cmp_vbp, 2, 4)
via_stack(x_dgl_vbp, y_dgl_vbp, 2, 3)
vwire("metal3", x_dgl_vbp, y_dgl_vbp, y_vbp_run, WIRE)
via_stack(x_dgl_vbp, y_vbp_run, 3, 4)
label("metal4", "vbp", grid((x_vbp + x_cmp_vbp) / 2), y_vbp_run)

# VREF from the top edge to INN
x_inn, y_inn = comparator.at(12.0, 28.5)
via_stack(x_inn, y_inn, 2, 3)
box("metal3", x_inn - WIRE / 2, y_inn, x_inn + WIRE / 2, HEIGHT)
label("metal3", "VREF", x_inn, HEIGHT - 0.15, port=True, pin=(x_inn - 0.15, HEIGHT - 0.3, x_inn + 0.15, HEIGHT))

# CMP_OUT: up out of the comparator, left to the column gap, down to the deglitch's IN
x_out, y_out = comparator.at(36.15, 37.3)
x_in, y_in = deglitch.at(-1.8, 12.22)
y_out_run = HEIGHT - INNER - 3.0
x_out_column = column + 6.0
box("via1", x_out - 0.095, y_out - 0.095, x_out + 0.095, y_out + 0.095)
via_stack(x_out, y_out, 2, 3)
vwire("metal3", x_out, y_out, y_out_run, WIRE)
hwire("metal3", x_out_column, x_out, y_out_run, WIRE)
vwire("metal3", x_out_column, y_in, y_out_run, WIRE)
via_stack(x_out_column, y_in, 2, 3)
hwire("metal2", x_out_column, x_in, y_in, WIRE)
label("metal3", "cmp_out", x_out_column, grid((y_in + y_out_run) / 2))

# READY: metal3 out of the reference's right side and down the column gap, metal4 to the deglitch's top
x_ready, y_ready = reference.at(50.88, 22.88)
x_dgl_ready, y_dgl_ready = deglitch.at(53.05, 54.7)
x_ready_column = column + 3.5
y_ready_run = grid((deglitch.top + comparator.bottom) / 2)
via_stack(x_ready, y_ready, 2, 3)
hwire("metal3", x_ready, x_ready_column, y_ready, WIRE)
vwire("metal3", x_ready_column, y_ready_run, y_ready, WIRE)
via_stack(x_ready_column, y_ready_run, 3, 4)
hwire("metal4", x_ready_column, x_dgl_ready, y_ready_run, WIRE)
vwire("metal4", x_dgl_ready, y_dgl_ready, y_ready_run, WIRE)
via_stack(x_dgl_ready, y_dgl_ready, 2, 4)
label("metal3", "ready", x_ready_column, grid((y_ready + y_ready_run) / 2))

# BOD_OK on metal4 and ARM on metal3, crossing once between the deglitch and the output
x_bod, y_bod = deglitch.at(9.87, 10.3)
x_out_bod, y_out_bod = output.at(2.55, 1.55)
y_bod_run = output.top + 3.0
via_stack(x_bod, y_bod, 2, 4)
vwire("metal4", x_bod, y_bod, y_bod_run, WIRE)
hwire("metal4", x_out_bod, x_bod, y_bod_run, WIRE)
vwire("metal4", x_out_bod, y_out_bod, y_bod_run, WIRE)
via_stack(x_out_bod, y_out_bod, 2, 4)
label("metal4", "bod_ok", x_out_bod, y_bod_run)

x_arm, y_arm = deglitch.at(8.71, 11.0)
x_out_arm, y_out_arm = output.at(4.15, 1.55)
y_arm_run = output.top + 1.0
via_stack(x_arm, y_arm, 2, 3)
vwire("metal3", x_arm, y_arm, y_arm_run, WIRE)
hwire("metal3", x_arm, x_out_arm, y_arm_run, WIRE)
vwire("metal3", x_out_arm, y_out_arm, y_arm_run, WIRE)
via_stack(x_out_arm, y_out_arm, 2, 3)
label("metal3", "arm", x_out_arm, y_arm_run)

# DET_OK: metal3 down out of the detector, metal4 along the bottom channel to the output
x_det, y_det = detector.at(9.17, 7.5)
x_out_det, y_out_det = output.at(0.95, 1.55)
y_det_run = INNER + 1.9
via_stack(x_det, y_det, 2, 3)
vwire("metal3", x_det, y_det, y_det_run, WIRE)
via_stack(x_det, y_det_run, 3, 4)
hwire("metal4", x_det, x_out_det, y_det_run, WIRE)
vwire("metal4", x_out_det, y_det_run, y_out_det, WIRE)
via_stack(x_out_det, y_out_det, 2, 4)
label("metal4", "det_ok", grid((x_det + x_out_det) / 2), y_det_run)

# RESETN straight down to the bottom edge
x_resetn, y_resetn = output.at(5.46, 1.45)
via_stack(x_resetn, y_resetn, 2, 3)
box("metal3", x_resetn - WIRE / 2, 0.0, x_resetn + WIRE / 2, y_resetn)
label("metal3", "RESETN", x_resetn, 0.15, port=True, pin=(x_resetn - 0.15, 0.0, x_resetn + 0.15, 0.3))

# supply ports on the bottom edge, V1P2 on a metal2 tab across the VSS ring
x_supply = detector.left + 4.0
box("metal2", x_supply - 1.0, 0.0, x_supply + 1.0, V1P2_BOTTOM)
label("metal2", "V1P2", x_supply, 0.5, port=True, pin=(x_supply - 1.0, 0.0, x_supply + 1.0, 1.0))
label("metal1", "VSS", x_supply + 4.0, 0.5, port=True, pin=(x_supply + 3.0, 0.0, x_supply + 5.0, 1.0))

block.write(out)  # noqa: F821
