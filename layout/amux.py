import math
import os
import sys

TECH = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path.append(TECH + "/python")
sys.path.append(TECH + "/python/pycell4klayout-api/source/python")

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

OUT = "build/gds/amux.gds"
FIXED = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("amux")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LAYER = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
PIN_LAYER = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut, size, space, enclosure below, enclosure above
CUTS = [
    ("Via1", 0.19, 0.29, 0.05, 0.05),
    ("Via2", 0.19, 0.29, 0.05, 0.05),
    ("Via3", 0.19, 0.29, 0.05, 0.05),
    ("Via4", 0.19, 0.29, 0.05, 0.05),
    ("TopVia1", 0.42, 0.42, 0.10, 0.42),
]


# DRAWING PRIMITIVES

def nm(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def port(name, layer, x1, y1, x2, y2):
    number = PIN_LAYER[layer]
    box(layer, x1, y1, x2, y2)
    top.shapes(layout.layer(number, 2)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))
    top.shapes(layout.layer(number, 25)).insert(db.Text(name, db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2))))


def cut_array(layer, x1, y1, x2, y2, size, space, margin):
    x1, x2 = min(x1, x2) + margin, max(x1, x2) - margin
    y1, y2 = min(y1, y2) + margin, max(y1, y2) - margin
    pitch = size + space
    columns = int(math.floor((x2 - x1 + space) / pitch + 1e-6))
    rows = int(math.floor((y2 - y1 + space) / pitch + 1e-6))
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {layer} in ({x1}, {y1}; {x2}, {y2})")
    left = (x1 + x2) / 2 - (columns * pitch - space) / 2
    bottom = (y1 + y2) / 2 - (rows * pitch - space) / 2
    left, bottom = round(left * 200) / 200, round(bottom * 200) / 200
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(layer, x, y, x + size, y + size)


def via(x1, y1, x2, y2, lower, upper):
    """Metal pads from lower to upper over the rectangle, with every cut between them."""
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        box(METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        layer, size, space, below, above = CUTS[index]
        cut_array(layer, x1, y1, x2, y2, size, space, max(below, above))


def poly_contact(x1, y1, x2, y2):
    box("GatPoly", x1, y1, x2, y2)
    box("Metal1", x1, y1, x2, y2)
    cut_array("Cont", x1, y1, x2, y2, 0.16, 0.20, 0.07)


def place(cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R0, nm(x), nm(y))))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


kit = db.Layout()
kit.read(FIXED)
NPN = layout.create_cell("npn13G2")
NPN.copy_tree(kit.cell("npn13G2"))


# DEVICES

def npn(x, y):
    """The kit's npn13G2 cell centred on (x, y): emitter on Metal2, base strip below, collector strip above."""
    place(NPN, x, y)


def nmos(x, y, width, length, fingers, model="sg13_lv_nmos"):
    """A MOSFET with its active area from (x, y); returns the strip centres and gate spans."""
    cell = pcell("nmos" if model == "sg13_lv_nmos" else "pmos", model=model,
                 w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
    place(cell, x, y)
    pitch = length + 0.38
    strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
    gates = [(x + 0.34 + k * pitch, x + 0.34 + k * pitch + length) for k in range(fingers)]
    return strips, gates


def gate_bar(gates, active_top):
    """Joins the gates above the active area and contacts them; returns the Metal1 bar's span."""
    x1, x2 = gates[0][0], gates[-1][1]
    x1, x2 = min(x1, (x1 + x2) / 2 - 0.15), max(x2, (x1 + x2) / 2 + 0.15)
    box("GatPoly", x1, active_top + 0.18, x2, active_top + 0.8)
    for left, right in gates:
        centre = (left + right) / 2
        box("Cont", centre - 0.08, active_top + 0.41, centre + 0.08, active_top + 0.57)
    box("Metal1", x1, active_top + 0.29, x2, active_top + 0.69)
    return x1, x2


def resistor_column(x, y, lengths, pitch=2.0):
    """Straight 0.5 um rppd segments from (x, y) at the given pitch, joined in series.

    With an even count the first and last segments keep their top heads free, since the joins
    alternate bottom and top. Returns the x centre of every segment."""
    centres = []
    for index, length in enumerate(lengths):
        left = x + index * pitch
        place(pcell("rppd", w="0.5u", l=f"{length:g}u", b="0"), left, y)
        centres.append(left + 0.25)
    for index in range(len(lengths) - 1):
        left, right = x + index * pitch + 0.02, x + (index + 1) * pitch + 0.48
        if index % 2 == 0:
            box("Metal1", left, y - 0.43, right, y - 0.13)
        else:
            length = min(lengths[index], lengths[index + 1])
            box("Metal1", left, y + length + 0.13, right, y + length + 0.43)
    return centres


def head_top(y, length):
    return y + length + 0.13, y + length + 0.43


# MAIN ROW
# Common-centroid row qap qbp qckp qckn qbn qan at 9 um pitch. Each npn's emitter leaves on
# Metal2, its collector strip is widened upwards to Via1, and its base strip runs outwards.

ROW = {"qap": -22.5, "qbp": -13.5, "qckp": -4.5, "qckn": 4.5, "qbn": 13.5, "qan": 22.5}
for name, x in ROW.items():
    npn(x, 0.0)
    box("Metal1", x - 0.9, 1.01, x + 0.9, 2.6)
    via(x - 0.9, 2.0, x + 0.9, 2.6, "Metal1", "Metal2")

EA = (-5.6, -4.8)
EB = (-6.9, -6.1)
OUT_BUS = (7.45, 7.95)
box("Metal3", -22.95, EA[0], 22.95, EA[1])
box("Metal3", -13.95, EB[0], 13.95, EB[1])

for name, side, data in (("qap", -1, "ap"), ("qbp", -1, "bp"), ("qbn", 1, "bn"), ("qan", 1, "an")):
    x = ROW[name]
    # collector up to the output bus
    box("Metal2", x - 0.45, 2.0, x + 0.45, OUT_BUS[1])
    via(x - 0.45, OUT_BUS[0], x + 0.45, OUT_BUS[1], "Metal2", "Metal3")
    # emitter down to its pair's bus
    bus = EA if name in ("qap", "qan") else EB
    box("Metal2", x - 0.45, -0.785, x + 0.45, bus[0])
    via(x - 0.45, bus[0], x + 0.45, bus[1], "Metal2", "Metal3")
    # base out to a Metal2 port below the buses
    inner, outer = x + side * 0.975, x + side * 2.5
    box("Metal1", inner, -1.34, outer, -0.94)
    via(x + side * 2.0, -1.4, outer, -0.9, "Metal1", "Metal2")
    box("Metal2", x + side * 2.0, -1.4, outer, -8.0)
    port(data, "Metal2", x + side * 2.0, -8.0, outer, -7.5)

for name, side, bus in (("qckp", -1, EA), ("qckn", 1, EB)):
    x = ROW[name]
    # collector across the centre gap and down to its data pair's emitter bus
    box("Metal2", x, 2.0, side * 0.4, 2.6)
    box("Metal2", side * 1.1, 2.6, side * 0.4, bus[0])
    via(side * 1.1, bus[0], side * 0.4, bus[1], "Metal2", "Metal3")
    # emitter down to the tail drains
    box("Metal2", x - 0.45, -0.785, x + 0.45, -11.8)
    # base out to the clock line on Metal3
    box("Metal1", x + side * 0.975, -1.34, x + side * 2.5, -0.94)
    via(x + side * 2.0, -1.4, x + side * 2.5, -0.9, "Metal1", "Metal3")

# LOADS
# Each 8 um wide rppd sits over its pair, between the output bus and the vcc rail.

VCC_RAIL = (11.0, 12.6)
box("Metal3", -45.2, VCC_RAIL[0], 45.2, VCC_RAIL[1])
port("vcc", "Metal3", -45.2, VCC_RAIL[0], -44.2, VCC_RAIL[1])
load = pcell("rppd", w="8u", l="3.2u", b="0")
for side, output in ((-1, "outn"), (1, "outp")):
    left = -22.0 if side < 0 else 14.0
    place(load, left, 8.0)
    via(left + 0.3, 7.57, left + 7.7, 7.87, "Metal1", "Metal3")
    via(left + 0.3, 11.33, left + 7.7, 11.63, "Metal1", "Metal3")
    x1, x2 = sorted((side * 13.05, side * 22.95))
    box("Metal3", x1, OUT_BUS[0], x2, OUT_BUS[1])
    port(output, "Metal3", x1, OUT_BUS[0], x1 + 1.0, OUT_BUS[1])

# TAIL
# 24 fingers of 5 um under the clock pair: sources on a bottom Metal1 bar over the substrate tie,
# drains on a Metal2 bar, gates joined on top.

TAIL_X, TAIL_Y = -10.71, -15.0
strips, gates = nmos(TAIL_X, TAIL_Y, 120, 0.5, 24)
bar_right = gate_bar(gates, TAIL_Y + 5.0)[1]
box("Metal1", bar_right, TAIL_Y + 5.29, 12.2, TAIL_Y + 5.69)
via(11.6, TAIL_Y + 5.24, 12.2, TAIL_Y + 5.74, "Metal1", "Metal2")
for index, centre in enumerate(strips):
    if index % 2:
        via(centre - 0.145, -12.95, centre + 0.145, -12.05, "Metal1", "Metal2")
    else:
        box("Metal1", centre - 0.08, -15.6, centre + 0.08, TAIL_Y)
box("Metal2", TAIL_X, -13.2, -TAIL_X, -11.8)
place(pcell("ptap1", w="21.42u", l="1u"), TAIL_X, -17.2)
box("Metal1", TAIL_X, -17.17, -TAIL_X, -15.6)

VSS_RAIL = (-17.2, -16.2)
box("Metal3", -45.2, VSS_RAIL[0], 45.2, VSS_RAIL[1])
for x in (-9.0, -5.0, 5.0, 9.0):
    via(x - 0.6, -17.1, x + 0.6, -16.3, "Metal1", "Metal3")

# BIAS RESISTORS
# Straight 0.5 um rppd segments, tops level at -20 um: the tail bleed on the left, then the
# cascode-base divider with its vcc end and its vss end at the centre line.

RES_TOP = -20.0
NG_BUS = (-20.85, -20.25)
VCAS_BUS = (-19.3, -18.8)
box("Metal4", -40.1, VCAS_BUS[0], 40.1, VCAS_BUS[1])

bleed = resistor_column(-27.25, RES_TOP - 16.0, [16.0] * 6)
head = head_top(RES_TOP - 16.0, 16.0)
x = bleed[0]
box("Metal1", x - 0.23, head[0], x + 0.23, -16.5)
via(x - 0.25, -17.0, x + 0.25, -16.5, "Metal1", "Metal3")
x = bleed[-1]
box("Metal1", x - 0.23, head[0], x + 0.23, -11.8)
via(x - 0.25, -12.7, x + 0.25, -12.2, "Metal1", "Metal2")
box("Metal2", x - 0.25, -13.2, TAIL_X, -11.8)

upper = resistor_column(-15.25, RES_TOP - 19.75, [19.75] * 8)
lower = resistor_column(0.75, RES_TOP - 19.75, [19.75] * 8)
head = head_top(RES_TOP - 19.75, 19.75)
for x in (upper[0], lower[-1]):
    box("Metal1", x - 0.23, head[0], x + 0.23, VCAS_BUS[1])
    via(x - 0.25, VCAS_BUS[0], x + 0.25, VCAS_BUS[1], "Metal1", "Metal4")
x = upper[-1]
box("Metal1", x - 0.23, head[0], x + 0.23, -18.0)
via(x - 0.25, -18.5, x + 0.25, -18.0, "Metal1", "Metal4")
box("Metal4", x - 0.25, -18.5, x + 0.25, VCC_RAIL[1] - 0.3)
via(x - 0.25, VCC_RAIL[0] + 0.3, x + 0.25, VCC_RAIL[1] - 0.3, "Metal3", "Metal4")
x = lower[0]
box("Metal1", x - 0.23, head[0], x + 0.23, -16.2)

# MIRROR GATE LINE
# From the tail gates down the right of the divider to the power-down devices, and along the
# sinks' gates to xcng on the left.

NG_LINE = (-38.25, -37.75)
box("Metal2", 11.6, TAIL_Y + 5.24, 12.2, NG_LINE[0])
via(11.6, NG_BUS[0], 12.2, NG_BUS[1], "Metal2", "Metal3")
box("Metal3", -34.7, NG_BUS[0], 34.7, NG_BUS[1])
via(11.6, NG_LINE[0], 12.2, NG_LINE[1], "Metal2", "Metal3")


# CLOCK STAGE
# Mirrored about the centre line, p on the left and n on the right. u is the distance from the
# centre line.

def clock_stage(side, clock):
    def sx(u):
        return side * u

    def sbox(layer, u1, y1, u2, y2):
        box(layer, sx(u1), y1, sx(u2), y2)

    def svia(u1, y1, u2, y2, lower, upper):
        x1, x2 = sorted((sx(u1), sx(u2)))
        via(x1, y1, x2, y2, lower, upper)

    def origin(u1, u2):
        return sx(u1) if side > 0 else sx(u2)

    # follower: collector to vcc, base to the clock port, emitter to the shift network
    npn(sx(36.0), 6.0)
    sbox("Metal1", 35.1, 7.01, 36.9, VCC_RAIL[1] - 0.2)
    svia(35.2, VCC_RAIL[0] + 0.2, 36.8, VCC_RAIL[1] - 0.2, "Metal1", "Metal3")
    sbox("Metal1", 36.9, 4.66, 40.6, 5.06)
    x1, x2 = sorted((sx(39.8), sx(40.6)))
    port(clock, "Metal1", x1, 4.6, x2, 5.4)
    sbox("Metal2", 35.6, 5.215, 36.4, 3.2)
    svia(35.18, 2.38, 36.82, 4.02, "Metal2", "TopMetal1")
    sbox("TopMetal1", 35.18, 0.9, 36.82, 2.5)

    # level shift rppd and its bypass cmim, top plate on the emitter
    place(pcell("rppd", w="1u", l="4u", b="0"), origin(28.5, 29.5), -0.9)
    sbox("Metal2", 28.52, 3.13, 36.4, 3.63)
    svia(28.52, 3.23, 29.48, 3.53, "Metal1", "Metal2")
    svia(28.52, -1.33, 29.48, -1.03, "Metal1", "Metal3")
    place(pcell("cmim", w="10u", l="10u"), origin(31.0, 41.0), -9.0)
    sbox("Metal5", 29.9, -1.4, 30.5, -0.9)
    svia(29.9, -1.4, 30.4, -0.9, "Metal3", "Metal5")

    # clock line from the clock pair's base, on down to the cascode collector
    sbox("Metal3", 6.5, -1.4, 30.4, -0.9)
    sbox("Metal3", 29.9, -1.4, 30.4, -11.0)
    sbox("Metal3", 29.9, -11.0, 36.8, -10.4)

    # cascode: collector on the clock line, base on vcas, emitter to the sink and bleed
    npn(sx(36.0), -13.0)
    sbox("Metal1", 35.1, -11.99, 36.9, -10.4)
    svia(35.2, -11.0, 36.8, -10.4, "Metal1", "Metal3")
    sbox("Metal1", 36.9, -14.34, 40.1, -13.94)
    svia(39.6, -14.45, 40.1, -13.85, "Metal1", "Metal4")
    sbox("Metal4", 39.6, -14.45, 40.1, VCAS_BUS[0])
    sbox("Metal2", 35.7, -13.785, 36.3, -23.885)
    sbox("Metal2", 36.9, -13.3, 43.0, -12.7)
    sbox("Metal2", 42.5, -13.3, 43.0, -6.57)

    # bleed from the cascode emitter to vss, two segments joined at the bottom
    for u in (42.5, 44.5):
        place(pcell("rppd", w="0.5u", l="19.5u", b="0"), origin(u, u + 0.5), -26.5)
    sbox("Metal1", 42.52, -26.93, 44.98, -26.63)
    svia(42.52, -6.87, 42.98, -6.57, "Metal1", "Metal2")
    svia(44.52, -6.87, 44.98, -6.57, "Metal1", "Metal2")
    sbox("Metal2", 44.5, -6.57, 45.0, VSS_RAIL[1])
    svia(44.5, VSS_RAIL[0], 45.0, VSS_RAIL[1], "Metal2", "Metal3")

    # sink, two fingers of 5 um: drain on the cascode emitter, gate on the mirror line
    strips, gates = nmos(origin(34.97, 37.03), -26.0, 10, 0.5, 2)
    left, right = gate_bar(gates, -21.0)
    inner = min(left, right) if side > 0 else max(left, right)
    sbox("Metal1", 34.2, -20.71, abs(inner), -20.31)
    svia(34.2, -20.71, 34.7, -20.31, "Metal1", "Metal3")
    svia(35.855, -23.885, 36.145, -23.115, "Metal1", "Metal2")
    for centre in (strips[0], strips[2]):
        box("Metal1", centre - 0.08, -26.6, centre + 0.08, -26.0)
    sbox("Metal1", 34.97, -27.1, 37.03, -26.3)
    place(pcell("ptap1", w="5.6u", l="1u"), origin(33.9, 39.5), -28.0)
    svia(38.3, -27.9, 38.8, -27.1, "Metal1", "Metal2")
    sbox("Metal2", 38.3, -27.9, 38.8, VSS_RAIL[1])
    svia(38.3, VSS_RAIL[0], 38.8, VSS_RAIL[1], "Metal2", "Metal3")
    sbox("Metal2", 38.3, -27.1, 38.8, BOTTOM_RAIL[0])
    svia(38.3, BOTTOM_RAIL[0], 38.8, BOTTOM_RAIL[1], "Metal2", "Metal3")


BOTTOM_RAIL = (-46.0, -45.0)
box("Metal3", -39.0, BOTTOM_RAIL[0], 39.0, BOTTOM_RAIL[1])
port("vss", "Metal3", -39.0, BOTTOM_RAIL[0], -38.0, BOTTOM_RAIL[1])
clock_stage(-1, "ckp")
clock_stage(1, "ckn")

# MIRROR GATE CAPACITOR
# Under the left sink, fed from the end of the sinks' gate line. The PCell insets its top plate,
# so the plate's tab starts well inside it.

place(pcell("cmim", w="12u", l="12u"), -42.0, -43.0)
box("Metal3", -34.7, NG_BUS[1], -34.2, -28.3)
box("TopMetal1", -35.3, -32.0, -33.66, -28.0)
via(-35.3, -29.64, -33.66, -28.0, "Metal3", "TopMetal1")
box("Metal5", -36.5, -43.6, -35.5, BOTTOM_RAIL[1])
via(-36.5, BOTTOM_RAIL[0], -35.5, BOTTOM_RAIL[1], "Metal3", "Metal5")

# CASCODE BASE CAPACITOR
# Right of the divider, hung from the vcas line.

place(pcell("cmim", w="6u", l="6u"), 18.0, -37.0)
box("Metal4", 20.75, VCAS_BUS[0], 21.25, -28.3)
box("TopMetal1", 20.18, -32.5, 21.82, -28.0)
via(20.18, -29.64, 21.82, -28.0, "Metal4", "TopMetal1")
box("Metal5", 20.5, -37.6, 21.5, BOTTOM_RAIL[1])
via(20.5, BOTTOM_RAIL[0], 21.5, BOTTOM_RAIL[1], "Metal3", "Metal5")

# POWER DOWN
# Left to right: the well tie, the inverter's pmos and nmos, the gate clamp and the nbias pass
# device, all with their active areas from PD_Y.

PD_X, PD_Y = 38.5, -41.5
place(pcell("ntap1", w="1u", l="1u"), PD_X - 12.0, PD_Y)
strips_p, gate_p = nmos(PD_X - 9.0, PD_Y, 1, 0.13, 1, model="sg13_lv_pmos")
box("NWell", PD_X - 12.24, PD_Y - 0.31, PD_X - 7.88, PD_Y + 1.31)
strips_i, gate_i = nmos(PD_X - 6.5, PD_Y, 0.5, 0.13, 1)
strips_o, gate_o = nmos(PD_X - 4.5, PD_Y, 1, 0.13, 1)
strips_a, gate_a = nmos(PD_X - 2.0, PD_Y, 2, 0.13, 1)

# gate contacts level, 2.8 um over the active areas
GATE_Y = PD_Y + 2.8
for gates, active_top in ((gate_p, PD_Y + 1), (gate_i, PD_Y + 0.5), (gate_o, PD_Y + 1), (gate_a, PD_Y + 2)):
    left, right = gates[0]
    centre = (left + right) / 2
    box("GatPoly", left, active_top, right, GATE_Y - 0.15)
    poly_contact(centre - 0.15, GATE_Y - 0.15, centre + 0.15, GATE_Y + 0.15)

# pd on the three gates
centre_p = sum(gate_p[0]) / 2
centre_o = sum(gate_o[0]) / 2
port("pd", "Metal1", centre_p - 0.15, GATE_Y - 0.2, centre_o + 0.15, GATE_Y + 0.2)

# vdd: well tie and pmos source
box("Metal1", PD_X - 11.92, PD_Y - 0.6, strips_p[0] + 0.08, PD_Y - 0.3)
box("Metal1", PD_X - 11.92, PD_Y - 0.6, PD_X - 11.08, PD_Y + 0.97)
box("Metal1", strips_p[0] - 0.08, PD_Y - 0.6, strips_p[0] + 0.08, PD_Y)
port("vdd", "Metal1", PD_X - 11.92, PD_Y + 0.03, PD_X - 11.08, PD_Y + 0.97)

# pdb: both drains, then the pass device's gate on Metal2
box("Metal1", strips_p[1] - 0.08, PD_Y - 0.6, strips_i[0] + 0.08, PD_Y - 0.3)
for centre in (strips_p[1], strips_i[0]):
    box("Metal1", centre - 0.08, PD_Y - 0.6, centre + 0.08, PD_Y)
via(PD_X - 7.65, PD_Y - 0.65, PD_X - 7.25, PD_Y - 0.25, "Metal1", "Metal2")
centre_a = sum(gate_a[0]) / 2
box("Metal2", PD_X - 7.65, PD_Y - 0.65, centre_a + 0.15, PD_Y - 0.25)
box("Metal2", centre_a - 0.15, PD_Y - 0.65, centre_a + 0.15, GATE_Y + 0.2)
via(centre_a - 0.15, GATE_Y - 0.2, centre_a + 0.15, GATE_Y + 0.2, "Metal1", "Metal2")

# vss: inverter and clamp sources on a substrate tie
place(pcell("ptap1", w="4u", l="1u"), PD_X - 7.0, PD_Y - 2.0)
for centre in (strips_i[1], strips_o[0]):
    box("Metal1", centre - 0.08, PD_Y - 1.1, centre + 0.08, PD_Y)
via(PD_X - 5.25, PD_Y - 1.8, PD_X - 4.75, PD_Y - 1.2, "Metal1", "Metal3")
box("Metal3", PD_X - 5.25, PD_Y - 1.8, PD_X - 4.75, BOTTOM_RAIL[1])

# ng: clamp drain and pass source, up to the mirror gate line
box("Metal1", strips_o[1] - 0.08, PD_Y + 1.0, strips_o[1] + 0.08, PD_Y + 1.5)
box("Metal1", strips_o[1] - 0.08, PD_Y + 1.2, strips_a[0] + 0.08, PD_Y + 1.5)
via(PD_X - 3.0, PD_Y + 1.2, PD_X - 2.7, PD_Y + 1.5, "Metal1", "Metal2")
box("Metal2", PD_X - 3.0, PD_Y + 1.2, PD_X - 2.5, NG_LINE[1])
via(PD_X - 3.0, NG_LINE[0], PD_X - 2.5, NG_LINE[1], "Metal2", "Metal3")
box("Metal3", 11.6, NG_LINE[0], PD_X - 2.5, NG_LINE[1])

# nbias: pass drain
box("Metal1", strips_a[1] - 0.08, PD_Y - 1.5, strips_a[1] + 0.08, PD_Y)
port("nbias", "Metal1", strips_a[1] - 0.15, PD_Y - 1.9, strips_a[1] + 0.15, PD_Y - 1.3)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
