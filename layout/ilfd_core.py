# ILFD core layout

import os
import sys

sys.path.insert(0, os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python"))
sys.path.insert(0, os.path.expandvars(
    "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python/pycell4klayout-api/source/python"))
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# Drawing layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
}
# Pin layers
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "TopMetal1": (126, 2)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ilfd_core")


# Helpers

def layer(name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def snap(value):
    """Round to the 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(name, x1, x2, y, width):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width):
    box(name, x - width / 2, y1, x + width / 2, y2)


def place(pcell, x, y, **parameters):
    cell = layout.create_cell(pcell, "SG13_dev", parameters)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via(x, y, bottom, top_layer, columns=1, rows=1):
    x, y = snap(x), snap(y)
    place("via_stack", x, y, b_layer=bottom, t_layer=top_layer,
          vn_columns=columns, vn_rows=rows)
    # Widen middle pads (minimum area)
    for middle in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
        if middle != "Metal5" or top_layer != "TopMetal1":
            box(middle, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(name, text, x, y, w=0.4, h=0.4):
    number, _ = PINS[name]
    top.shapes(layout.layer(number, 2)).insert(db.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2))
    top.shapes(layout.layer(number, 2)).insert(db.DText(text, db.DTrans(x, y)))


def mos(kind, w, l, ng, x, y, bar=0.3):
    """Place a transistor with a gate strap above and a source bar below."""
    ws = round(w / ng, 3)
    place(kind, x, y, w=f"{w}u", ws=f"{ws}u", l=f"{l}u", ng=str(ng))
    pitch = l + 0.38
    strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    gates = [x + 0.34 + k * pitch for k in range(ng)]
    centres = [g + l / 2 for g in gates]
    # Extend gates to poly bar
    for g in gates:
        box("GatPoly", g, y + ws + 0.1, g + l, y + ws + 0.6)
    box("GatPoly", min(gates[0], centres[0] - 0.15), y + ws + 0.3,
        max(gates[-1] + l, centres[-1] + 0.15), y + ws + 0.6)
    # Contact bar at each gate
    for c in centres:
        box("Cont", c - 0.08, y + ws + 0.37, c + 0.08, y + ws + 0.53)
    gate = (centres[0] - 0.13, y + ws + 0.3, centres[-1] + 0.13, y + ws + 0.6)
    box("Metal1", *gate)
    # Join sources below
    sources = strips[0::2]
    for s in sources:
        box("Metal1", s - 0.08, y - 0.6, s + 0.08, y + 0.1)
    source = (sources[0] - 0.08, y - 0.55 - bar, sources[-1] + 0.08, y - 0.55)
    box("Metal1", *source)
    # Join drains on Metal2
    drains = strips[1::2]
    rows = max(1, min(8, int((ws + 0.12) / 0.41)))
    height = rows * 0.19 + (rows - 1) * 0.22 + 0.1
    for d in drains:
        via(d, y + ws / 2, "Metal1", "Metal2", 1, rows)
    middle = snap(y + ws / 2)
    drain = (drains[0] - 0.145, middle - height / 2, drains[-1] + 0.145, middle + height / 2)
    box("Metal2", *drain)
    return {"g": gate, "s": source, "d": drain, "ws": ws,
            "gy": y + ws + 0.45, "sy": y - 0.55 - bar / 2, "dy": middle}


def mim(w, x, y):
    """Place a MIM capacitor; return its bottom plate box (Metal5) and top plate box (TopMetal1)."""
    place("cmim", x, y, w=f"{w}u", l=f"{w}u")
    return (x - 0.6, y - 0.6, x + w + 0.6, y + w + 0.6), (x + 0.09, y + 0.09, x + w - 0.09, y + w - 0.09)


def resistor(l, x, y):
    """Place a straight rppd upwards from (x, y); return the centres of its lower and upper contacts."""
    place("rppd", x, y, w="0.5u", l=f"{l}u", b="0")
    return (x + 0.25, y - 0.28), (x + 0.25, y + l + 0.28)


def trunk_x(net, side):
    """Return a net's trunk on one side; ct has one trunk on the centre line."""
    return CT_X if net == "ct" else side[net]


def to_trunk(y, x_from, x_trunk, width=0.3):
    """Run Metal2 from a terminal to a Metal3 trunk and drop a via there."""
    hwire("Metal2", x_from, x_trunk, y, width)
    via(x_trunk, y, "Metal2", "Metal3")


# ======== Devices

# Tank lines and centre tap, symmetric about x = 0
OUTP_X, OUTN_X, CT_X = -4.0, 4.0, 0.0
# Side trunks: left for the NMOS stack, right for the PMOS stack
LEFT = {"en": -14, "enb": -13, "ivr": -12, "div_band0": -11, "vbi": -10, "nb0": -9,
        "nb1": -8, "pg": -7, "div_band1": -6}
RIGHT = {"div_band0": 4, "en": 5, "enb": 6, "vbi": 7, "nb0": 8, "nb1": 9, "pg": 10, "div_band1": 11}

# Tie the coil edge
place("ptap1", -20.5, 0.5, w="41u", l="1u")

# Place cross pair, mirrored
m5 = mos("nmos", 24, 0.13, 12, -11.0, 3.0)
m6 = mos("nmos", 24, 0.13, 12, 11.0 - 6.42, 3.0)

# Place injection device between the tank lines
m7 = mos("nmos", 20, 0.13, 10, -2.7, 9.0)
# Place dummy in its own row, so neither tank line passes over it
m8 = mos("nmos", 20, 0.13, 10, -2.7, 13.5)

# Place bank switches on the centre line
m12 = mos("nmos", 11, 0.13, 8, -2.19, 18.0)
m15 = mos("nmos", 22, 0.13, 16, -4.23, 21.5)

# Place tank and bank capacitors, banks mirrored
c4_bottom, c4_top = mim(7.0, -3.5, 28.2)
c5_bottom, c5_top = mim(4.6, -12.4, 28.5)
c6_bottom, c6_top = mim(4.6, 7.8, 28.5)
c7_bottom, c7_top = mim(6.6, -14.4, 36.0)
c8_bottom, c8_top = mim(6.6, 7.8, 36.0)

# Place bank feed resistors
r3_low, r3_high = resistor(80, -23.25, 17.58)
r4_low, r4_high = resistor(80, 23.0, 17.58)
r5_low, r5_high = resistor(80, -24.75, 18.58)
r6_low, r6_high = resistor(80, 24.5, 18.58)

# Place gate feeds outside the bank feeds
r1_low, r1_high = resistor(40, -26.75, m7["gy"] + 0.28)
r2_low, r2_high = resistor(40, 26.5, m8["gy"] + 0.28)
# Place coupling capacitors beside the cross pair, close to the injection gates
c1_bottom, c1_top = mim(9.0, -21.0, 7.4)
c2_bottom, c2_top = mim(9.0, 12.0, 7.4)

# Place bias decoupling
c3_bottom, c3_top = mim(7.0, -3.5, 49.5)

# Stack small NMOS devices, one a row, beside a tie column
place("ptap1", -20.5, 48.5, w="1u", l="31u")
NX = -18.8
nstack = {}
y = 49.5
for name, w, ng in [("m20", 1, 1), ("m21", 0.5, 1), ("m22", 0.5, 1), ("m23", 0.5, 1),
                    ("m14", 0.5, 1), ("m17", 0.5, 1), ("m19", 0.5, 1), ("m2", 2, 1), ("m10", 12, 4)]:
    nstack[name] = mos("nmos", w, 0.13, ng, NX, y)
    y += nstack[name]["ws"] + 2.2

# Stack small PMOS devices likewise
PX = 13.8
pstack = {}
y = 49.5
for name, w, l, ng in [("m13", 1, 0.13, 1), ("m16", 1, 0.13, 1), ("m3", 1, 0.13, 1),
                       ("m18", 0.5, 0.13, 1), ("m9", 4, 0.5, 1), ("m1", 32, 0.5, 8)]:
    pstack[name] = mos("pmos", w, l, ng, PX, y)
    y += pstack[name]["ws"] + 2.2
place("ntap1", 12.0, 48.5, w="1u", l=f"{y - 48.5}u")
box("NWell", 11.6, 48.1, 22.0, y + 0.4)

# Place tail array: four rows of 40 fingers
ARRAY_Y = max(y, 80.5) + 2.5
LOW_TAP = ARRAY_Y - 3.2
place("ntap1", -18.0, LOW_TAP, w="36u", l="1u")
tail = []
for row in range(4):
    tail.append(mos("pmos", 160, 0.5, 40, -17.75, ARRAY_Y + 6.5 * row, bar=1.0))
TOP_TAP = ARRAY_Y + 6.5 * 4 - 0.5
place("ntap1", -18.0, TOP_TAP, w="36u", l="1u")
box("NWell", -18.4, LOW_TAP - 0.4, 18.4, TOP_TAP + 1.4)
TOP = TOP_TAP + 2.5

# Ring the block with ties; corner gaps keep contacts apart
X_EDGE, BOTTOM, TOP_EDGE = 29.0, -1.5, TOP + 1.5
place("ptap1", -X_EDGE, BOTTOM, w=f"{2 * X_EDGE}u", l="1u")
place("ptap1", -X_EDGE, TOP_EDGE - 1.0, w=f"{2 * X_EDGE}u", l="1u")
for x_side in (-X_EDGE, X_EDGE - 1.0):
    place("ptap1", x_side, BOTTOM + 1.3, w="1u", l=f"{TOP_EDGE - BOTTOM - 2.6}u")
    # Close implant across corner gaps (pSD.b)
    box("pSD", x_side - 0.03, BOTTOM - 0.03, x_side + 1.03, BOTTOM + 1.6)
    box("pSD", x_side - 0.03, TOP_EDGE - 1.6, x_side + 1.03, TOP_EDGE + 0.03)

# ======== Wires

# Join ring sides and coil-edge ties
box("Metal1", -X_EDGE + 0.1, BOTTOM + 0.1, -X_EDGE + 0.9, TOP_EDGE - 0.1)
box("Metal1", X_EDGE - 0.9, BOTTOM + 0.1, X_EDGE - 0.1, TOP_EDGE - 0.1)
box("Metal1", -X_EDGE + 0.1, BOTTOM + 0.1, X_EDGE - 0.1, BOTTOM + 0.9)
box("Metal1", -X_EDGE + 0.1, TOP_EDGE - 0.9, X_EDGE - 0.1, TOP_EDGE - 0.1)
for x_link in (-20.0, 20.0):
    vwire("Metal1", x_link, BOTTOM + 0.5, 1.0, 0.8)

# Ground cross pair sources
for m in (m5, m6):
    box("Metal1", m["s"][0], 1.0, m["s"][2], m["s"][3])

# Draw tank lines, 1.5 um for half the tail current each
vwire("Metal3", OUTP_X, BOTTOM, 26.5, 1.5)
vwire("Metal3", OUTN_X, BOTTOM, 26.5, 1.5)

# Drop cross pair drains onto tank lines
box("Metal2", m5["d"][0], m5["d"][1], OUTP_X + 0.5, m5["d"][3])
via(OUTP_X, m5["dy"], "Metal2", "Metal3", 2, 4)
box("Metal2", OUTN_X - 0.5, m6["d"][1], m6["d"][2], m6["d"][3])
via(OUTN_X, m6["dy"], "Metal2", "Metal3", 2, 4)

# Cross-couple gates
gx5 = (m5["g"][0] + m5["g"][2]) / 2
via(gx5, m5["gy"], "Metal1", "Metal2")
hwire("Metal2", gx5, OUTN_X, m5["gy"], 0.3)
via(OUTN_X, m5["gy"], "Metal2", "Metal3")
gx6 = (m6["g"][0] + m6["g"][2]) / 2
vwire("Metal1", gx6, m6["gy"], m6["gy"] + 0.9, 0.3)
via(gx6, m6["gy"] + 0.75, "Metal1", "Metal2")
hwire("Metal2", OUTP_X, gx6, m6["gy"] + 0.75, 0.3)
via(OUTP_X, m6["gy"] + 0.75, "Metal2", "Metal3")

# Connect injection device across the tank
box("Metal2", OUTP_X - 0.5, m7["d"][1], m7["d"][0], m7["d"][3])
via(OUTP_X, m7["dy"], "Metal2", "Metal3", 2, 4)
via(m7["s"][2] - 0.2, m7["sy"], "Metal1", "Metal2")
hwire("Metal2", m7["s"][2] - 0.2, OUTN_X, m7["sy"], 0.3)
via(OUTN_X, m7["sy"], "Metal2", "Metal3")

# Short dummy onto centre tap
via(CT_X, m8["dy"], "Metal2", "Metal3", 2, 4)
via(CT_X, m8["sy"], "Metal1", "Metal3", 2, 1)

# Draw centre tap trunk to the tail
vwire("Metal3", CT_X, BOTTOM, TOP_TAP - 0.5, 2.0)

# Connect bank 0 switch and feeds
B0P_X, B0N_X, B1P_X, B1N_X = -16.5, 16.5, -17.5, 17.5
via(m12["s"][0] + 0.2, m12["sy"], "Metal1", "Metal2")
hwire("Metal2", r3_low[0], m12["s"][0] + 0.2, m12["sy"], 0.3)
via(r3_low[0], r3_low[1], "Metal1", "Metal2")
via(B0P_X, m12["sy"], "Metal2", "Metal3")
box("Metal2", m12["d"][0], m12["d"][1], r4_low[0] + 0.15, m12["d"][3])
via(B0N_X, m12["dy"], "Metal2", "Metal3", 1, 3)
vwire("Metal2", r4_low[0], r4_low[1], m12["dy"], 0.3)
via(r4_low[0], r4_low[1], "Metal1", "Metal2")
vwire("Metal3", B0P_X, m12["sy"] - 0.3, 31.1, 0.5)
vwire("Metal3", B0N_X, m12["dy"] - 0.3, 31.1, 0.5)

# Connect bank 1 switch and feeds
via(m15["s"][0] + 0.2, m15["sy"], "Metal1", "Metal2")
hwire("Metal2", r5_low[0], m15["s"][0] + 0.2, m15["sy"], 0.3)
vwire("Metal2", r5_low[0], r5_low[1], m15["sy"], 0.3)
via(r5_low[0], r5_low[1], "Metal1", "Metal2")
via(B1P_X, m15["sy"], "Metal2", "Metal3")
box("Metal2", m15["d"][0], m15["d"][1], r6_low[0] + 0.15, m15["d"][3])
via(B1N_X, m15["dy"], "Metal2", "Metal3", 1, 3)
vwire("Metal2", r6_low[0], r6_low[1], m15["dy"], 0.3)
via(r6_low[0], r6_low[1], "Metal1", "Metal2")
vwire("Metal3", B1P_X, m15["sy"] - 0.3, 39.6, 0.5)
vwire("Metal3", B1N_X, m15["dy"] - 0.3, 39.6, 0.5)

# Route band lines beside the bank plates, clear of them
BAND_X, BAND_JOG = 15.7, 43.3
via(0.0, m12["gy"], "Metal1", "Metal2")
to_trunk(m12["gy"], 0.0, -BAND_X)
vwire("Metal3", -BAND_X, m12["gy"] - 0.3, BAND_JOG + 0.2, 0.4)
hwire("Metal3", -BAND_X - 0.2, LEFT["div_band0"] + 0.2, BAND_JOG, 0.4)
via(0.0, m15["gy"], "Metal1", "Metal2")
to_trunk(m15["gy"], 0.0, BAND_X)
vwire("Metal3", BAND_X, m15["gy"] - 0.3, BAND_JOG + 0.2, 0.4)
hwire("Metal3", RIGHT["div_band1"] - 0.2, BAND_X + 0.2, BAND_JOG, 0.4)

# Draw tank spines on Metal5, mirrored
SPINE_X = 5.2
SPINE_LOW, SPINE_HIGH = 25.5, 39.8
for x_line, sign in ((OUTP_X, -1), (OUTN_X, 1)):
    via(x_line, SPINE_LOW + 0.5, "Metal3", "Metal5")
    hwire("Metal5", x_line, sign * SPINE_X, SPINE_LOW + 0.5, 1.0)
    vwire("Metal5", sign * SPINE_X, SPINE_LOW, SPINE_HIGH, 1.0)

# Connect tank capacitor plates
c4_y = (c4_top[1] + c4_top[3]) / 2
hwire("TopMetal1", -SPINE_X, c4_top[0] + 1.0, c4_y, 1.64)
via(-SPINE_X, c4_y, "Metal5", "TopMetal1")
hwire("Metal5", c4_bottom[2] - 1.0, SPINE_X, c4_y, 1.64)
# Fill notch between stubs (TM1.b)
c5_y = (c5_top[1] + c5_top[3]) / 2
box("TopMetal1", -SPINE_X - 0.82, c5_y - 0.82, c4_top[0] + 1.0, c4_y + 0.82)

# Connect bank capacitor plates
for top_plate, bottom_plate, x_line in ((c5_top, c5_bottom, B0P_X), (c7_top, c7_bottom, B1P_X)):
    yc = (top_plate[1] + top_plate[3]) / 2
    hwire("TopMetal1", top_plate[2] - 0.5, -SPINE_X, yc, 1.64)
    via(-SPINE_X, yc, "Metal5", "TopMetal1")
    via(x_line, yc, "Metal3", "Metal5")
    hwire("Metal5", x_line, bottom_plate[0] + 0.5, yc, 1.0)
for top_plate, bottom_plate, x_line in ((c6_top, c6_bottom, B0N_X), (c8_top, c8_bottom, B1N_X)):
    yc = (top_plate[1] + top_plate[3]) / 2
    hwire("Metal5", SPINE_X, bottom_plate[0] + 0.5, yc, 1.64)
    via(x_line, yc, "Metal3", "TopMetal1")
    hwire("TopMetal1", top_plate[2] - 0.5, x_line, yc, 1.64)

# Connect injection gates
for m, r_low, c_bottom, x_gate in ((m7, r1_low, c1_bottom, m7["g"][0] + 0.3),
                                   (m8, r2_low, c2_bottom, m8["g"][2] - 0.3)):
    via(x_gate, m["gy"], "Metal1", "Metal2")
    x_cap = (c_bottom[0] + c_bottom[2]) / 2
    hwire("Metal2", x_gate, r_low[0], m["gy"], 0.3)
    via(r_low[0], r_low[1], "Metal1", "Metal2")
    vwire("Metal2", r_low[0], r_low[1], m["gy"], 0.3)
    via(x_cap, m["gy"], "Metal2", "Metal5")
    vwire("Metal5", x_cap, m["gy"], c_bottom[1] + 0.5, 1.0)

# Bring injection inputs from the sides
hwire("TopMetal1", -X_EDGE, c1_top[0] + 0.5, (c1_top[1] + c1_top[3]) / 2, 1.64)
hwire("TopMetal1", c2_top[2] - 0.5, X_EDGE, (c2_top[1] + c2_top[3]) / 2, 1.64)

# Join gate feeds to vbi
for r_high, x_trunk in ((r1_high, LEFT["vbi"]), (r2_high, RIGHT["vbi"])):
    via(r_high[0], r_high[1], "Metal1", "Metal4")
    hwire("Metal4", r_high[0], x_trunk, r_high[1], 0.3)
    via(x_trunk, r_high[1], "Metal3", "Metal4")

# Join bank feed midpoints
hwire("Metal4", r3_high[0], r4_high[0], r3_high[1], 0.3)
hwire("Metal4", r5_high[0], r6_high[0], r5_high[1], 0.3)
for r_high in (r3_high, r4_high, r5_high, r6_high):
    via(r_high[0], r_high[1], "Metal1", "Metal4")
via(LEFT["nb0"], r3_high[1], "Metal3", "Metal4")
via(LEFT["nb1"], r5_high[1], "Metal3", "Metal4")

# Draw stack trunks
TRUNK_LOW = 44.0
for net, x in LEFT.items():
    y_high = TOP_EDGE if net in ("en", "ivr", "div_band0") else 80.5
    if net in ("nb0", "nb1"):
        y_high = r5_high[1] + 0.3
    vwire("Metal3", x, BAND_JOG - 0.2 if net == "div_band0" else TRUNK_LOW, y_high, 0.4)
for net, x in RIGHT.items():
    y_high = TOP_EDGE if net == "div_band1" else ARRAY_Y - 3.0
    vwire("Metal3", x, BAND_JOG - 0.2 if net == "div_band1" else TRUNK_LOW, y_high, 0.4)

# Join left and right trunks
for k, net in enumerate(RIGHT):
    yk = 44.5 + 0.6 * k
    hwire("Metal4", LEFT[net], RIGHT[net], yk, 0.3)
    via(LEFT[net], yk, "Metal3", "Metal4")
    via(RIGHT[net], yk, "Metal3", "Metal4")

# Connect decoupling capacitor
hwire("TopMetal1", LEFT["vbi"], c3_top[0] + 0.5, 54.0, 1.64)
via(LEFT["vbi"], 54.0, "Metal3", "TopMetal1")
VSS_X = -20.0
hwire("Metal5", VSS_X, c3_bottom[0] + 0.5, 51.0, 1.0)
via(VSS_X, 51.0, "Metal3", "Metal5")

# Draw ground trunk to the stack ties
via(VSS_X, 1.0, "Metal1", "Metal3")
vwire("Metal3", VSS_X, 1.0, 78.5, 0.6)
via(VSS_X, 49.0, "Metal1", "Metal3")

# Wire NMOS stack (drain, gate, source)
N_NETS = {"m20": ("ct", "enb", "vss"), "m21": ("vbi", "enb", "vss"), "m22": ("nb0", "enb", "vss"),
          "m23": ("nb1", "enb", "vss"), "m14": ("nb0", "div_band0", "vss"),
          "m17": ("nb1", "div_band1", "vss"), "m19": ("enb", "en", "vss"),
          "m2": ("pg", "en", "ivr"), "m10": ("vbi", "vbi", "ct")}
for name, (drain, gate, source) in N_NETS.items():
    m = nstack[name]
    to_trunk(m["dy"], m["d"][0], trunk_x(drain, LEFT), 0.3)
    box("Metal1", m["g"][2] - 0.1, m["g"][1], m["g"][2] + 0.4, m["g"][3])
    via(m["g"][2] + 0.25, m["gy"], "Metal1", "Metal2")
    to_trunk(m["gy"], m["g"][2] + 0.25, trunk_x(gate, LEFT))
    if source == "vss":
        box("Metal1", -19.6, m["s"][1], m["s"][2], m["s"][3])
    else:
        box("Metal1", m["s"][0], m["s"][1], m["s"][2] + 0.4, m["s"][3])
        via(m["s"][2] + 0.25, m["sy"], "Metal1", "Metal2")
        to_trunk(m["sy"], m["s"][2] + 0.25, trunk_x(source, LEFT))

# Wire PMOS stack (drain, gate, source)
P_NETS = {"m13": ("nb0", "div_band0", "ct"), "m16": ("nb1", "div_band1", "ct"),
          "m3": ("pg", "en", "vdd"), "m18": ("enb", "en", "vdd"), "m9": ("vbi", "pg", "vdd"),
          "m1": ("pg", "pg", "vdd")}
for name, (drain, gate, source) in P_NETS.items():
    m = pstack[name]
    to_trunk(m["dy"], m["d"][2], trunk_x(drain, RIGHT), 0.3)
    box("Metal1", m["g"][0] - 0.4, m["g"][1], m["g"][0] + 0.1, m["g"][3])
    via(m["g"][0] - 0.25, m["gy"], "Metal1", "Metal2")
    to_trunk(m["gy"], m["g"][0] - 0.25, trunk_x(gate, RIGHT))
    if source == "vdd":
        box("Metal1", 12.5, m["s"][1], m["s"][2], m["s"][3])
    else:
        box("Metal1", m["s"][0] - 0.4, m["s"][1], m["s"][2], m["s"][3])
        via(m["s"][0] - 0.25, m["sy"], "Metal1", "Metal2")
        to_trunk(m["sy"], m["s"][0] - 0.25, trunk_x(source, RIGHT))

# Join PMOS ties to the tail ties
vwire("Metal1", 12.5, 48.5, LOW_TAP + 0.5, 0.8)

# Wire tail array: supply left, pg right, ct centre
VDD_X, PG_X = -19.6, 19.2
for m in tail:
    box("Metal1", VDD_X - 0.3, m["s"][1], m["s"][2], m["s"][3])
    via(VDD_X, m["sy"], "Metal1", "Metal3", 2, 2)
    box("Metal1", m["g"][0], m["g"][1], PG_X + 0.3, m["g"][3])
    via(PG_X, m["gy"], "Metal1", "Metal3")
    via(CT_X, m["dy"], "Metal2", "Metal3", 4, 3)
vwire("Metal3", VDD_X, LOW_TAP + 0.1, TOP_TAP + 0.9, 2.0)
via(VDD_X, LOW_TAP + 0.5, "Metal1", "Metal3", 2, 2)
box("Metal1", VDD_X - 0.5, LOW_TAP + 0.1, -17.5, LOW_TAP + 0.9)
via(VDD_X, TOP_TAP + 0.5, "Metal1", "Metal3", 2, 2)
box("Metal1", VDD_X - 0.5, TOP_TAP + 0.1, -17.5, TOP_TAP + 0.9)
# Join pg trunks
vwire("Metal3", PG_X, ARRAY_Y - 3.0, tail[-1]["gy"], 0.4)
hwire("Metal4", RIGHT["pg"], PG_X, ARRAY_Y - 3.0, 0.3)
via(RIGHT["pg"], ARRAY_Y - 3.0, "Metal3", "Metal4")
via(PG_X, ARRAY_Y - 3.0, "Metal3", "Metal4")

# Draw supply rail, 2.8 um for the tail's 2 mA
box("Metal2", VDD_X - 0.5, TOP_TAP - 0.9, 17.5, TOP_TAP + 1.9)
for x_rail in range(-16, 17, 4):
    via(x_rail, TOP_TAP + 0.5, "Metal1", "Metal2", 8, 1)

# Draw ground rail over the ties
box("Metal2", -20.0, BOTTOM + 0.1, 20.0, 1.4)
for x_rail in range(-18, 19, 4):
    via(x_rail, 1.0, "Metal1", "Metal2", 8, 1)
    via(x_rail, BOTTOM + 0.5, "Metal1", "Metal2", 8, 1)

# ======== Pins

# Label coil connections
label("Metal3", "outp", OUTP_X, BOTTOM + 0.3)
label("Metal3", "outn", OUTN_X, BOTTOM + 0.3)
label("Metal3", "ct", CT_X, BOTTOM + 0.3)
# Label supplies
label("Metal2", "vss", -10.0, 1.0)
label("Metal2", "vdd", 2.0, TOP_TAP + 0.5)
# Label injection inputs
label("TopMetal1", "inj", -X_EDGE + 0.5, (c1_top[1] + c1_top[3]) / 2, 0.8, 0.8)
label("TopMetal1", "injb", X_EDGE - 0.5, (c2_top[1] + c2_top[3]) / 2, 0.8, 0.8)
# Label controls
for net, x in (("en", LEFT["en"]), ("ivr", LEFT["ivr"]), ("div_band0", LEFT["div_band0"]),
               ("div_band1", RIGHT["div_band1"])):
    label("Metal3", net, x, TOP_EDGE - 0.3, 0.3, 0.4)

# Write GDS
out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ilfd_core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
print(f"wrote {out}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
