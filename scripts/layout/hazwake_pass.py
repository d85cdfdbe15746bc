# Draws hazwake_pass from the kit's sg13_hv_pmos PCells and prints the strap
# resistance from VIN to VOUT.
# klayout -zz -rd out=build/layout/hazwake_pass.gds -r scripts/layout/hazwake_pass.py
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout

import math
import os
import sys

import pya

GRID = 0.005

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
TOPVIA2 = (133, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
SUBSTRATE = (40, 0)

# cut sizes and spaces (SG13G2 Layout Rules, Cnt, V1, Vn, TV1, TV2)
CONT_CUT = (0.16, 0.20)
VIA_CUT = (0.19, 0.29)
TOPVIA1_CUT = (0.42, 0.42)
TOPVIA2_CUT = (0.90, 1.06)

# unit finger of the pass and sense devices
FINGER_PITCH = 0.78
STRIP_OFFSET = 0.15
GATE_OFFSET = 0.54
STRIP_HALF = 0.15
ROW_FINGERS = 30
ROW_WIDTH = 0.30 + ROW_FINGERS * FINGER_PITCH
ROW_HEIGHT = 10.0
ROW_PITCH = 12.6
ROWS_BELOW = 4
ROWS_ABOVE = 4

# strap bands inside a row, from the row's Activ bottom
VOUT_STRAP = (-0.1, 4.8)
VIN_STRAP = (5.3, 12.0)
POLY_STRAP = (10.10, 10.60)
TIE = (10.90, 11.90)

# centre band: device Activ bottom above the last lower row's VIN strap, and
# the same gap again above the devices, so the sense units sit at the centroid
BAND_FOOT = 1.6
BAND_PITCH = BAND_FOOT + ROW_HEIGHT + 3.6

# x of the left and right edges
SPINE = (-2.6, -1.6)
POLY_STRAP_LEFT = -2.75
TIE_X = (-0.5, 24.2)
VOUT_STRAP_LEFT = -0.6
VIN_STRAP_RIGHT = 24.4
RING_WIDTH = 1.0
RING_INNER = (-4.0, 25.7)
WELL_MARGIN = 0.62
SUBSTRATE_GAP = 1.0
LEFT_BUS = (-14.0, -3.2)
RIGHT_BUS = (25.0, 35.8)

# kit data: SG13G2 Process Specification, sections 2.13 to 2.15 (typical values)
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
             "Metal5": 0.088, "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT_OHM = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0,
           "TopVia1": 2.2, "TopVia2": 1.1}
CUT_MAX_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4,
              "TopVia1": 1.4, "TopVia2": 10.0}
LINE_MAX_MA_PER_UM = {"Metal2": 2.0, "TopMetal1": 15.0, "TopMetal2": 16.0}
METAL1_NARROW_MAX_MA = 0.36
DESIGN_CURRENT_MA = 60.0
LOAD_CURRENT_MA = 20.0


def snap(value):
    return int(round(value / GRID)) * int(round(GRID * 1000))


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("hazwake_pass")
layers = {}


def shapes(layer):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    return top.shapes(layers[layer])


def rect(layer, x1, y1, x2, y2):
    shapes(layer).insert(pya.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def cuts(layer, cut, x1, y1, x2, y2):
    size, space = cut
    pitch = size + space
    columns = int(math.floor((x2 - x1 + space) / pitch + 1e-9))
    rows = int(math.floor((y2 - y1 + space) / pitch + 1e-9))
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a cut on {layer} in ({x1}, {y1}; {x2}, {y2})")
    left = x1 + (x2 - x1 - (columns * pitch - space)) / 2
    bottom = y1 + (y2 - y1 - (rows * pitch - space)) / 2
    for column in range(columns):
        for row in range(rows):
            x = snap(left + column * pitch) / 1000
            y = snap(bottom + row * pitch) / 1000
            rect(layer, x, y, x + size, y + size)
    return columns * rows


def label(layer, text, x, y, half=0.4):
    rect(layer, x - half, y - half, x + half, y + half)
    shapes(layer).insert(pya.Text(text, pya.Trans(snap(x), snap(y))))


def place(name, parameters, x, y):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"the kit's library SG13_dev has no PCell {name}")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(snap(x), snap(y))))
    return cell


def pmos(width, fingers, x, y):
    return place("pmosHV", {"w": f"{width}u", "l": "0.4u", "ng": str(fingers)}, x, y)


def strip(origin, k):
    return origin + STRIP_OFFSET + k * FINGER_PITCH


def gate(origin, k):
    return origin + GATE_OFFSET + k * FINGER_PITCH


def widen_strips(origin, count, bottom, height):
    for k in range(count + 1):
        x = strip(origin, k)
        rect(METAL1, x - STRIP_HALF, bottom, x + STRIP_HALF, bottom + height)


def strip_vias(origin, k, y1, y2):
    x = strip(origin, k)
    return cuts(VIA1, VIA_CUT, x - 0.095, y1, x + 0.095, y2)


def gate_head(gx, edge, up):
    """Poly head with one contact beyond the Activ edge, and its Metal1 pad."""
    sign = 1 if up else -1
    rect(GATPOLY, gx - 0.2, edge, gx + 0.2, edge + sign * 0.60)
    rect(CONT, gx - 0.08, edge + sign * 0.34, gx + 0.08, edge + sign * 0.50)
    rect(METAL1, gx - 0.13, edge + sign * 0.29, gx + 0.13, edge + sign * 0.55)


def stack(x, y, bottom, top_layer=METAL5, half=0.2):
    """Via stack on one spot from the metal layer bottom up to top_layer."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    start = metals.index(bottom)
    end = metals.index(top_layer)
    for level in range(start, end + 1):
        rect(metals[level], x - half, y - half, x + half, y + half)
    for level in range(start, end):
        cuts(vias[level], VIA_CUT, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def row_bottom(index):
    """Activ bottom of row index 0 to 7, with the centre band between rows 3 and 4."""
    if index < ROWS_BELOW:
        return index * ROW_PITCH
    return (ROWS_BELOW - 1) * ROW_PITCH + VIN_STRAP[1] + BAND_PITCH + (index - ROWS_BELOW) * ROW_PITCH


rows = [row_bottom(index) for index in range(ROWS_BELOW + ROWS_ABOVE)]
band_base = rows[ROWS_BELOW - 1] + VIN_STRAP[1]
band = band_base + BAND_FOOT
top_row = rows[-1]

# pass rows
vin_strips = range(0, ROW_FINGERS + 1, 2)
vout_strips = range(1, ROW_FINGERS + 1, 2)
via1_count = {"VIN": 0, "VOUT": 0}
for y in rows:
    pmos(ROW_FINGERS * 10, ROW_FINGERS, 0.0, y)
    widen_strips(0.0, ROW_FINGERS, y, ROW_HEIGHT)
    for k in vout_strips:
        via1_count["VOUT"] += strip_vias(0.0, k, y + 0.2, y + 4.6)
    for k in vin_strips:
        via1_count["VIN"] += strip_vias(0.0, k, y + 5.5, y + 9.8)

    # one poly strap a row, contacted under the spine
    rect(GATPOLY, POLY_STRAP_LEFT, y + POLY_STRAP[0], gate(0.0, ROW_FINGERS - 1) + 0.2, y + POLY_STRAP[1])
    cuts(CONT, CONT_CUT, SPINE[0] + 0.05, y + POLY_STRAP[0] + 0.17, SPINE[1] - 0.05, y + POLY_STRAP[1] - 0.17)

    # n-well tie above the row, strapped to VIN
    rect(ACTIV, TIE_X[0], y + TIE[0], TIE_X[1], y + TIE[1])
    cuts(CONT, CONT_CUT, TIE_X[0] + 0.1, y + TIE[0] + 0.1, TIE_X[1] - 0.1, y + TIE[1] - 0.1)
    rect(METAL1, TIE_X[0], y + TIE[0] + 0.05, TIE_X[1], y + TIE[1] - 0.05)
    cuts(VIA1, VIA_CUT, TIE_X[0] + 0.1, y + TIE[0] + 0.2, TIE_X[1] - 0.1, y + TIE[1] - 0.2)

# GATE spine
spine_top = top_row + VIN_STRAP[1] + 1.4
rect(METAL1, SPINE[0], rows[0] + POLY_STRAP[0], SPINE[1], spine_top)
stack((SPINE[0] + SPINE[1]) / 2, spine_top - 0.5, METAL1, half=0.4)
gate_port = ((SPINE[0] + SPINE[1]) / 2, spine_top - 0.5)

# centre band: sense_lim and sense_ab, each between two dummies, with the
# cascodes on either side
centre = ROW_WIDTH / 2
lim = centre - GATE_OFFSET - FINGER_PITCH
ab = lim + 0.30 + 3 * FINGER_PITCH + 1.2
cas_lim = lim - 1.2 - (0.30 + 4 * FINGER_PITCH)
cas_ab = ab + 0.30 + 3 * FINGER_PITCH + 1.2
cas_ref = cas_ab + 1.08 + 1.2
ab_bottom = band + 0.2
cas_bottom = band + 1.0

pmos(30, 3, lim, band)
pmos(6, 3, ab, ab_bottom)
pmos(40, 4, cas_lim, band)
pmos(8, 1, cas_ab, cas_bottom)
pmos(8, 1, cas_ref, cas_bottom)
widen_strips(lim, 3, band, 10.0)
widen_strips(ab, 3, ab_bottom, 2.0)
widen_strips(cas_lim, 4, band, 10.0)
widen_strips(cas_ab, 1, cas_bottom, 8.0)
widen_strips(cas_ref, 1, cas_bottom, 8.0)

# gate heads: sense gates below, dummy and cascode gates above
band_top = band + 10.0
gate_head(gate(lim, 1), band, False)
gate_head(gate(ab, 1), ab_bottom, False)
for origin, edge in ((lim, band_top), (ab, ab_bottom + 2.0)):
    gate_head(gate(origin, 0), edge, True)
    gate_head(gate(origin, 2), edge, True)
    # dummy gates and the source strips joined over the first dummy
    rect(METAL1, strip(origin, 0) - STRIP_HALF, edge - 0.5, strip(origin, 1) + STRIP_HALF, edge + 0.80)
    rect(METAL1, strip(origin, 1), edge + 0.29, gate(origin, 2) + 0.13, edge + 0.80)
for k in range(4):
    gate_head(gate(cas_lim, k), band_top, True)
rect(METAL1, gate(cas_lim, 0) - 0.13, band_top + 0.29, gate(cas_lim, 3) + 0.13, band_top + 0.80)
cas_top = cas_bottom + 8.0
gate_head(gate(cas_ab, 0), cas_top, True)
rect(METAL1, gate(cas_ab, 0) - 0.13, cas_top + 0.29, gate(cas_ab, 0) + 0.13, cas_top + 0.80)
gate_head(gate(cas_ref, 0), cas_top, True)
# diode: gate and drain of the reference cascode joined
rect(METAL1, strip(cas_ref, 1) - STRIP_HALF, cas_top - 0.5, strip(cas_ref, 1) + STRIP_HALF, cas_top + 0.80)
rect(METAL1, gate(cas_ref, 0) - 0.13, cas_top + 0.15, strip(cas_ref, 1) + 0.45, cas_top + 0.80)

# GATE runner from the spine to the sense_lim gate
runner = (band - 1.3, band - 0.9)
rect(METAL1, SPINE[0], runner[0], gate(lim, 1) + 0.13, runner[1])
rect(METAL1, gate(lim, 1) - 0.13, runner[0], gate(lim, 1) + 0.13, band - 0.29)

# band rails on Metal2, each with a Via1 column on the strips of its net
def rail(y1, y2, taps):
    left, right = min(taps) - 0.25, max(taps) + 0.25
    rect(METAL2, left, band + y1, right, band + y2)
    for x in taps:
        cuts(VIA1, VIA_CUT, x - 0.095, band + y1 + 0.1, x + 0.095, band + y2 - 0.1)
    return left, right


vin_rail = rail(0.30, 1.00, [strip(lim, 0), strip(lim, 1), strip(ab, 0), strip(ab, 1)])
rail(1.40, 2.10, [strip(ab, 2), strip(ab, 3), strip(cas_ab, 0)])
rail(2.50, 3.30, [strip(cas_lim, 0), strip(cas_lim, 2), strip(cas_lim, 4), strip(lim, 2), strip(lim, 3)])
rail(3.70, 4.50, [strip(cas_lim, 1), strip(cas_lim, 3)])

# VIN rail down to the lower row's VIN strap
rect(METAL2, vin_rail[0], band_base - 0.5, vin_rail[0] + 0.8, band + 1.00)

# VOUT from the reference cascode's source up to the upper row's VOUT strap
vout_x = strip(cas_ref, 0)
rect(METAL2, vout_x - 0.25, band + 6.9, vout_x + 0.25, rows[ROWS_BELOW] + VOUT_STRAP[0] + 0.5)
cuts(VIA1, VIA_CUT, vout_x - 0.095, band + 7.0, vout_x + 0.095, band + 8.8)

# VCAS rail on Metal3 over the top of the band
vcas_taps = [(gate(cas_lim, 0) + 0.2, band_top), (gate(cas_lim, 3) - 0.2, band_top),
             (gate(cas_ab, 0), cas_top), (strip(cas_ref, 1) + 0.2, cas_top)]
vcas_right = strip(cas_ref, 1) + 0.9
rect(METAL3, gate(cas_lim, 0) - 0.3, band_top + 0.25, vcas_right, band_top + 0.95)
for x, edge in vcas_taps:
    rect(METAL2, x - 0.2, edge + 0.35, x + 0.2, edge + 0.75)
    cuts(VIA1, VIA_CUT, x - 0.095, edge + 0.455, x + 0.095, edge + 0.645)
    rect(METAL2, x - 0.2, edge + 0.35, x + 0.2, band_top + 0.85)
    cuts(VIA2, VIA_CUT, x - 0.095, band_top + 0.505, x + 0.095, band_top + 0.695)

# port risers to Metal5
sab_gate_port = (gate(ab, 1), band - 0.9)
rect(METAL1, gate(ab, 1) - 0.13, ab_bottom - 0.55, gate(ab, 1) + 0.13, sab_gate_port[1])
stack(*sab_gate_port, METAL1, half=0.4)
slim_out_port = ((strip(cas_lim, 1) + strip(cas_lim, 3)) / 2, band + 4.1)
stack(*slim_out_port, METAL2, half=0.35)
sab_out_port = (strip(cas_ab, 1), band + 5.0)
cuts(VIA1, VIA_CUT, sab_out_port[0] - 0.095, sab_out_port[1] - 0.095, sab_out_port[0] + 0.095, sab_out_port[1] + 0.095)
stack(*sab_out_port, METAL2, half=0.25)
vcas_port = (vcas_right - 0.4, band_top + 0.6)
stack(*vcas_port, METAL3, half=0.3)

# VIN and VOUT straps, Metal2 to Metal4, interleaved in every row
strap_layers = [METAL2, METAL3, METAL4]
strap_vias = [VIA2, VIA3]
straps = []
for y in rows:
    straps.append(("VIN", LEFT_BUS[0], VIN_STRAP_RIGHT, y + VIN_STRAP[0], y + VIN_STRAP[1]))
    straps.append(("VOUT", VOUT_STRAP_LEFT, RIGHT_BUS[1], y + VOUT_STRAP[0], y + VOUT_STRAP[1]))
stack_cuts = {net: {"Via2": 0, "Via3": 0, "Via4": 0, "TopVia1": 0} for net in ("VIN", "VOUT")}
for net, x1, x2, y1, y2 in straps:
    for layer in strap_layers:
        rect(layer, x1, y1, x2, y2)
    bus = LEFT_BUS if net == "VIN" else RIGHT_BUS
    for via in strap_vias:
        count = cuts(via, VIA_CUT, bus[0] + 0.1, y1 + 0.1, bus[1] - 0.1, y2 - 0.1)
        stack_cuts[net]["Via2" if via == VIA2 else "Via3"] += count
        x = 0.0
        while x < ROW_WIDTH:
            cuts(via, VIA_CUT, x, y1 + 0.1, x + 0.19, y2 - 0.1)
            x += 1.5
    stack_cuts[net]["Via4"] += cuts(VIA4, VIA_CUT, bus[0] + 0.1, y1 + 0.1, bus[1] - 0.1, y2 - 0.1)
    rect(METAL5, bus[0], y1, bus[1], y2)
    stack_cuts[net]["TopVia1"] += cuts(TOPVIA1, TOPVIA1_CUT, bus[0] + 0.45, y1 + 0.45, bus[1] - 0.45, y2 - 0.45)

# n-well ring and the ring's ties to the VIN straps
bus_bottom = rows[0] + VOUT_STRAP[0]
bus_top = top_row + VIN_STRAP[1]
ring_bottom = (rows[0] - 2.5, rows[0] - 1.5)
ring_top = (spine_top + 0.5, spine_top + 0.5 + RING_WIDTH)


def frame(layer, x1, y1, x2, y2, width, inset=0.0):
    rect(layer, x1 + inset, y1 + inset, x2 - inset, y1 + width - inset)
    rect(layer, x1 + inset, y2 - width + inset, x2 - inset, y2 - inset)
    rect(layer, x1 + inset, y1 + inset, x1 + width - inset, y2 - inset)
    rect(layer, x2 - width + inset, y1 + inset, x2 - inset, y2 - inset)


def frame_cuts(x1, y1, x2, y2, width):
    for side in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                 (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)):
        a, b, c, d = side
        cuts(CONT, CONT_CUT, a + 0.1, b + 0.1, c - 0.1, d - 0.1)


ring = (RING_INNER[0] - RING_WIDTH, ring_bottom[0], RING_INNER[1] + RING_WIDTH, ring_top[1])
frame(ACTIV, *ring, RING_WIDTH)
frame_cuts(*ring, RING_WIDTH)
frame(METAL1, *ring, RING_WIDTH, 0.05)
for net, x1, x2, y1, y2 in straps:
    if net == "VIN":
        cuts(VIA1, VIA_CUT, ring[0] + 0.1, y1 + 0.2, ring[0] + RING_WIDTH - 0.1, y2 - 0.2)

well = (ring[0] - WELL_MARGIN, ring[1] - WELL_MARGIN, ring[2] + WELL_MARGIN, ring[3] + WELL_MARGIN)
rect(NWELL, *well)
rect(THICKGATEOX, *well)

# substrate ties around the well
substrate = (well[0] - SUBSTRATE_GAP - RING_WIDTH, well[1] - SUBSTRATE_GAP - RING_WIDTH,
             well[2] + SUBSTRATE_GAP + RING_WIDTH, well[3] + SUBSTRATE_GAP + RING_WIDTH)
frame(ACTIV, *substrate, RING_WIDTH)
frame(SUBSTRATE, *substrate, RING_WIDTH)
frame(PSD, *substrate, RING_WIDTH, -0.1)
frame_cuts(*substrate, RING_WIDTH)
frame(METAL1, *substrate, RING_WIDTH, 0.05)

# buses on TopMetal1 and TopMetal2
bus_cuts = 0
for bus in (LEFT_BUS, RIGHT_BUS):
    rect(TOPMETAL1, bus[0], bus_bottom, bus[1], bus_top)
    rect(TOPMETAL2, bus[0], bus_bottom, bus[1], bus_top)
    bus_cuts += cuts(TOPVIA2, TOPVIA2_CUT, bus[0] + 0.5, bus_bottom + 0.5, bus[1] - 0.5, bus_top - 0.5)

# ports: signals on Metal5 lines to the top edge, VIN and VOUT on the buses
edge = substrate[3] + 1.0
for name, (x, y) in (("GATE", gate_port), ("SAB_GATE", sab_gate_port), ("SLIM_OUT", slim_out_port),
                     ("SAB_OUT", sab_out_port), ("VCAS", vcas_port)):
    rect(METAL5, x - 0.4, y - 0.4, x + 0.4, edge)
    label(METAL5_PIN, name, x, edge - 0.4)
bus_middle = (bus_bottom + bus_top) / 2
label(TOPMETAL2_PIN, "VIN", (LEFT_BUS[0] + LEFT_BUS[1]) / 2, bus_middle, 1.0)
label(TOPMETAL2_PIN, "VOUT", (RIGHT_BUS[0] + RIGHT_BUS[1]) / 2, bus_middle, 1.0)


# strap resistance from the VIN label to the VOUT label, device excluded
def bus_drop(width):
    """Mean drop over the rows for a unit current fed at the bus middle."""
    sheet = 1.0 / (1.0 / SHEET_OHM["TopMetal1"] + 1.0 / SHEET_OHM["TopMetal2"])
    taps = [y + (VOUT_STRAP[0] + VIN_STRAP[1]) / 2 for y in rows]
    drops = []
    for tap in taps:
        points = sorted({bus_middle, tap, *(t for t in taps if min(bus_middle, tap) < t < max(bus_middle, tap))})
        drop = 0.0
        for low, high in zip(points, points[1:]):
            if tap > bus_middle:
                beyond = sum(1 for t in taps if t >= high)
            else:
                beyond = sum(1 for t in taps if t <= low)
            drop += beyond / len(taps) * sheet * (high - low) / width
        drops.append(drop)
    return sum(drops) / len(drops)


def strap_drop(width, lead):
    """Metal2 to Metal4 in parallel: the lead to the row, then the row with its current injected along it."""
    sheet = 1.0 / sum(1.0 / SHEET_OHM[name] for name in ("Metal2", "Metal3", "Metal4"))
    return (sheet * lead / width + sheet * ROW_WIDTH / width / 3) / len(rows)


def strip_drop(run):
    """One strip of Metal1 fed by contacts along its height and tapped by vias over the rest."""
    per_um = SHEET_OHM["Metal1"] / (2 * STRIP_HALF)
    return per_um * run ** 3 / (3 * ROW_HEIGHT ** 2)


first_row = pya.Region(pya.Box(0, snap(rows[0]), snap(ROW_WIDTH), snap(rows[0] + ROW_HEIGHT)))
row_contacts = pya.Region(top.begin_shapes_rec(layout.layer(*CONT))) & first_row
contacts_per_strip = row_contacts.count() / (ROW_FINGERS + 1)
unit_pairs = ROW_FINGERS / 2 * len(rows)
bus_width = LEFT_BUS[1] - LEFT_BUS[0]

parts = {
    "TopMetal1 and TopMetal2 buses": 2 * bus_drop(bus_width),
    "TopVia2": 2 * CUT_OHM["TopVia2"] / (bus_cuts / 2),
}
for net in ("VIN", "VOUT"):
    parts[f"TopVia1 to Via2 under the {net} bus"] = sum(CUT_OHM[name] / stack_cuts[net][name] for name in stack_cuts[net])
parts["VIN straps"] = strap_drop(VIN_STRAP[1] - VIN_STRAP[0], 0.0 - LEFT_BUS[1])
parts["VOUT straps"] = strap_drop(VOUT_STRAP[1] - VOUT_STRAP[0], RIGHT_BUS[0] - ROW_WIDTH)
parts["Via1 on the strips"] = CUT_OHM["Via1"] / via1_count["VIN"] + CUT_OHM["Via1"] / via1_count["VOUT"]
parts["Metal1 strips"] = (strip_drop(5.5) + strip_drop(5.4)) / unit_pairs
parts["contacts"] = 2 * CUT_OHM["Cont"] / contacts_per_strip / unit_pairs
total = sum(parts.values())

for name, value in parts.items():
    print(f"  {name}: {value * 1e3:.2f} mOhm")
print(f"strap_resistance_mohm = {total * 1e3:.1f}")
print(f"strap_drop_at_20ma_mv = {total * LOAD_CURRENT_MA:.2f}")

# current density at the design current
row_current = DESIGN_CURRENT_MA / len(rows)
checks = {
    "Metal2 VOUT strap alone": (VOUT_STRAP[1] - VOUT_STRAP[0]) * LINE_MAX_MA_PER_UM["Metal2"] / row_current,
    "Metal2 VIN strap alone": (VIN_STRAP[1] - VIN_STRAP[0]) * LINE_MAX_MA_PER_UM["Metal2"] / row_current,
    "TopMetal1 bus": bus_width * LINE_MAX_MA_PER_UM["TopMetal1"] / DESIGN_CURRENT_MA,
    "TopVia1 under a bus": min(counts["TopVia1"] for counts in stack_cuts.values()) * CUT_MAX_MA["TopVia1"] / DESIGN_CURRENT_MA,
    "Via4 under a bus": min(counts["Via4"] for counts in stack_cuts.values()) * CUT_MAX_MA["Via4"] / DESIGN_CURRENT_MA,
    "Via1 on the strips": min(via1_count.values()) * CUT_MAX_MA["Via1"] / DESIGN_CURRENT_MA,
    "Metal1 strip": METAL1_NARROW_MAX_MA / (2 * DESIGN_CURRENT_MA / (ROW_FINGERS * len(rows)) * 5.5 / ROW_HEIGHT),
}
for name, margin in checks.items():
    print(f"  {name}: {margin:.2f} times the {DESIGN_CURRENT_MA:g} mA need")
if min(checks.values()) < 1.0:
    print("Error: a strap is too narrow for the design current")
    sys.exit(1)

path = globals().get("out", "build/layout/hazwake_pass.gds")
os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
layout.write(path)
print(f"wrote {path}")
