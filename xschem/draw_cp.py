#!/usr/bin/env python3
# Pump sheet drawing

"""Writes xschem/cp.sch: the pump drawn with wires, block by block, a reason beside each size.

Run from the project's root: python3 xschem/draw_cp.py. Change sizes here, not in the sheet.
"""

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SHEET = os.path.join(ROOT, "xschem", "cp.sch")

# Pin offsets of the kit symbols, unflipped: (x, y) from the origin
PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "cap": {"p": (0, -30), "n": (0, 30)},
}


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, x, y, words, size=0.15):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, name, kind, x, y, w, l, m, flip=False, ng=1):
        """Place a device; returns its pins' points. flip mirrors it, gate on the right."""
        sign = -1 if flip else 1
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 {1 if flip else 0} "
                          f"{{name={name} l={l} w={w} ng={ng} m={m} model=sg13_lv_{kind} spiceprefix=X}}")
        pins = {p: (x + sign * dx, y + dy) for p, (dx, dy) in PINS[kind].items()}
        # Tie the body to its rail
        self.label(pins["b"], "vdd" if kind == "pmos" else "vss", left=flip)
        return pins

    def cap(self, name, symbol, x, y, value, note=None):
        self.lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name} {value} spiceprefix=X}}")
        if note:
            self.text(x + 20, y - 10, note)
        return {p: (x + dx, y + dy) for p, (dx, dy) in PINS["cap"].items()}

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def label(self, point, net, left=False):
        self.labels += 1
        x, y = point
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if left else 0} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def pin(self, symbol, x, y, index, net, flip=False):
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 {1 if flip else 0} {{name=p{index} lab={net}}}")


def ports(sheet):
    """The ports down the left edge, as the symbol orders them."""
    names = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "up"), ("ipin", "upb"), ("ipin", "dn"),
             ("ipin", "dnb"), ("iopin", "vctrl"), ("ipin", "ivr"), ("ipin", "nbias"), ("ipin", "pbias"),
             ("ipin", "trim2"), ("ipin", "trim1"), ("ipin", "trim0")]
    for index, (symbol, net) in enumerate(names):
        sheet.pin(symbol, -400, 40 * index, index, net)


def inverter(sheet, names, x, y, inp, out, note):
    """A logic inverter: PMOS over NMOS, both 0.5u/0.13u."""
    p = sheet.mos(names[0], "pmos", x, y, "0.5u", "0.13u", 1)
    n = sheet.mos(names[1], "nmos", x, y + 120, "0.5u", "0.13u", 1)
    sheet.label(p["s"], "vdd")
    sheet.label(n["s"], "vss")
    middle = (p["d"][0], y + 60)
    sheet.wire(p["d"], middle)
    sheet.wire(middle, n["d"])
    sheet.wire(middle, (middle[0] + 40, middle[1]))
    sheet.label((middle[0] + 40, middle[1]), out)
    left = (p["g"][0] - 20, y)
    sheet.wire(p["g"], left)
    sheet.wire(left, (left[0], y + 120), n["g"])
    sheet.label(left, inp, left=True)
    sheet.text(x - 40, y - 70, note)


def logic(sheet):
    """Enable and trim inverters, the mirror's enable pull-down and the trim pass switches."""
    sheet.text(0, -180, "Enable and trim", 0.25)
    inverter(sheet, ("M1", "M2"), 60, 0, "en", "enb", "enable inverter")
    inverter(sheet, ("M6", "M7"), 260, 0, "trim2", "trim2b", "trim2 inverter")
    inverter(sheet, ("M10", "M11"), 460, 0, "trim1", "trim1b", "trim1 inverter")
    inverter(sheet, ("M14", "M15"), 660, 0, "trim0", "trim0b", "trim0 inverter")

    # Pull vpup to vdd when disabled: every source off
    m5 = sheet.mos("M5", "pmos", 900, 0, "1u", "0.13u", 1)
    sheet.label(m5["s"], "vdd")
    sheet.label(m5["g"], "en", left=True)
    sheet.wire(m5["d"], (m5["d"][0], m5["d"][1] + 30))
    sheet.label((m5["d"][0], m5["d"][1] + 30), "vpup")
    sheet.text(860, -70, "M5: turns every source\noff when disabled")

    # Pass the mirror gate to each trim bit's legs, or tie them off
    for k, (pas, off, bit, gate) in enumerate((("M8", "M9", "trim2", "gate2"), ("M12", "M13", "trim1", "gate1"),
                                               ("M16", "M17", "trim0", "gate0"))):
        x = 60 + 200 * k
        top = sheet.mos(pas, "nmos", x, 300, "0.5u", "0.13u", 1)
        low = sheet.mos(off, "nmos", x, 420, "0.5u", "0.13u", 1)
        sheet.wire(top["d"], (top["d"][0], top["d"][1] - 30))
        sheet.label((top["d"][0], top["d"][1] - 30), "ivr")
        sheet.label(top["g"], bit, left=True)
        node = (top["s"][0], 360)
        sheet.wire(top["s"], node)
        sheet.wire(node, low["d"])
        sheet.wire(node, (node[0] + 40, node[1]))
        sheet.label((node[0] + 40, node[1]), gate)
        sheet.label(low["g"], bit + "b", left=True)
        sheet.label(low["s"], "vss")
    sheet.text(20, 500, "M8, M12, M16 pass the mirror gate to a trim bit's legs;\n"
                        "M9, M13, M17 hold them off. The trim costs no headroom.")


def mirror(sheet):
    """The V/R current's diode and its enable pull-down."""
    sheet.text(700, 220, "Mirror input", 0.25)
    m3 = sheet.mos("M3", "nmos", 720, 380, "2u", "2u", 8)
    top = (m3["d"][0], m3["d"][1] - 40)
    sheet.wire(m3["d"], top)
    sheet.wire(m3["g"], (m3["g"][0] - 20, m3["g"][1]), (m3["g"][0] - 20, top[1]), top)
    sheet.wire(top, (top[0] + 80, top[1]))
    sheet.label((top[0] + 80, top[1]), "ivr")
    sheet.label(m3["s"], "vss")
    sheet.text(760, 420, "M3: takes the 50 uA V/R current,\n6.25 uA a finger; 2u/2u as the sink fingers")
    m4 = sheet.mos("M4", "nmos", 900, 380, "1u", "0.13u", 1)
    sheet.wire(m4["d"], (m4["d"][0], m4["d"][1] - 40))
    sheet.label((m4["d"][0], m4["d"][1] - 40), "ivr")
    sheet.label(m4["g"], "enb", left=True)
    sheet.label(m4["s"], "vss")
    sheet.text(940, 330, "M4: turns every\nsink off when disabled")


def finger_row(sheet, devices, x, y, bus):
    """Sink fingers side by side, drains on one bus wire, each gate from its mirror line."""
    taps = []
    for k, (name, gate, m, note) in enumerate(devices):
        d = sheet.mos(name, "nmos", x + 260 * k, y, "2u", "2u", m)
        top = (d["d"][0], y - 60)
        sheet.wire(d["d"], top)
        taps.append(top)
        sheet.label(d["g"], gate, left=True)
        sheet.label(d["s"], "vss")
        sheet.text(x + 260 * k + 30, y + 40, note)
    return taps


def bus(sheet, points, net=None):
    """A horizontal bus through points on one y, split at each of them."""
    points = sorted(set(points))
    for a, b in zip(points, points[1:]):
        sheet.wire(a, b)
    if net:
        sheet.label(points[-1], net)


def pump(sheet):
    """Source, its two switches, the two down switches and the sink."""
    sheet.text(1300, -180, "Pump", 0.25)
    m26 = sheet.mos("M26", "pmos", 1600, -40, "10u", "1u", 12)
    sheet.label(m26["s"], "vdd")
    sheet.label(m26["g"], "vpup", left=True)
    sheet.text(1640, -110, "M26: up source, 12 fingers, wide so that it and its switch\n"
                           "fit in 0.24 V at slow with vctrl at vmid + 0.25 V")
    split = (m26["d"][0], m26["d"][1] + 40)
    sheet.wire(m26["d"], split)
    sheet.label(split, "source")
    m28 = sheet.mos("M28", "pmos", 1480, 100, "6u", "0.13u", 4)
    m29 = sheet.mos("M29", "pmos", 1760, 100, "6u", "0.13u", 4, flip=True)
    sheet.wire(split, (m28["s"][0], split[1]), m28["s"])
    sheet.wire(split, (m29["s"][0], split[1]), m29["s"])
    sheet.label(m28["g"], "upb", left=True)
    sheet.label(m29["g"], "up")
    sheet.text(1250, 140, "M28: upb low steers\nthe up current to vctrl")
    sheet.text(1800, 140, "M29: up low steers it\nto the dump node")

    # vctrl and the dump node, between the up and the down switches
    vctrl = (m28["d"][0], 220)
    dump = (m29["d"][0], 220)
    m30 = sheet.mos("M30", "nmos", 1480, 310, "3u", "0.13u", 4)
    m31 = sheet.mos("M31", "nmos", 1760, 310, "3u", "0.13u", 4, flip=True)
    sheet.wire(m28["d"], vctrl)
    sheet.wire(vctrl, m30["d"])
    sheet.wire(vctrl, (vctrl[0] - 80, vctrl[1]))
    sheet.label((vctrl[0] - 80, vctrl[1]), "vctrl", left=True)
    sheet.wire(m29["d"], dump)
    sheet.wire(dump, m31["d"])
    sheet.wire(dump, (dump[0] + 80, dump[1]))
    sheet.label((dump[0] + 80, dump[1]), "dump")
    sheet.label(m30["g"], "dn", left=True)
    sheet.label(m31["g"], "dnb")
    sheet.text(1250, 350, "M30: dn high steers the\ndown current from vctrl")
    sheet.text(1800, 350, "M31: dnb high steers it\nfrom the dump node")
    sheet.text(1250, 260, "switches of equal units, four in\nthe pump and one in the replica,\nso the drops match")
    join = (1620, 390)
    sheet.wire(m30["s"], (m30["s"][0], join[1]), join)
    sheet.wire(m31["s"], (m31["s"][0], join[1]), join)
    sheet.wire(join, (join[0], 440))

    # The sink's fingers: half always on, the rest by trim bit
    taps = finger_row(sheet, [("M18", "ivr", 16, "M18: base, 16 fingers,\nhalf of the nominal Icp"),
                              ("M20", "gate2", 16, "M20: trim2, 16"),
                              ("M22", "gate1", 8, "M22: trim1, 8"),
                              ("M24", "gate0", 4, "M24: trim0, 4")], 1300, 560, "sink")
    bus(sheet, taps + [(1620, 500)])
    sheet.wire((join[0], 440), (1620, 500))
    sheet.label((join[0], 440), "sink")
    sheet.text(1300, 640, "sink: 2u/2u fingers of 6.4 uA, 32 give 205 uA at code 100;\n"
                          "four times the area of 1.005u/1u so that they match their replica")


def replica(sheet):
    """The quarter-size replica of source, switches and sink, always on."""
    sheet.text(2500, -180, "Replica", 0.25)
    m27 = sheet.mos("M27", "pmos", 2600, -40, "10u", "1u", 3)
    sheet.label(m27["s"], "vdd")
    sheet.label(m27["g"], "vpup", left=True)
    sheet.text(2640, -90, "M27: replica source,\none quarter")
    m32 = sheet.mos("M32", "pmos", 2600, 100, "6u", "0.13u", 1)
    sheet.wire(m27["d"], (m27["d"][0], 30))
    sheet.wire((m27["d"][0], 30), m32["s"])
    sheet.label((m27["d"][0], 30), "replica_source")
    sheet.label(m32["g"], "enb", left=True)
    sheet.text(2640, 120, "M32: replica of the\nup switch, always on")
    m33 = sheet.mos("M33", "nmos", 2600, 310, "3u", "0.13u", 1)
    node = (m32["d"][0], 220)
    sheet.wire(m32["d"], node)
    sheet.wire(node, m33["d"])
    sheet.wire(node, (node[0] + 80, node[1]))
    sheet.label((node[0] + 80, node[1]), "replica")
    sheet.label(m33["g"], "en", left=True)
    sheet.text(2640, 330, "M33: replica of the\ndown switch, always on")
    drop = (m33["s"][0], 440)
    sheet.wire(m33["s"], drop)
    sheet.label(drop, "replica_sink")
    taps = finger_row(sheet, [("M19", "ivr", 4, "M19: base, 4"), ("M21", "gate2", 4, "M21: trim2, 4"),
                              ("M23", "gate1", 2, "M23: trim1, 2"), ("M25", "gate0", 1, "M25: trim0, 1")],
                      2400, 560, None)
    bus(sheet, taps + [(drop[0], 500)])
    sheet.wire(drop, (drop[0], 500))
    sheet.text(2400, 640, "replica sink: one quarter of each leg; its threshold against the\n"
                          "sink's set the zero-charge offset's spread over mismatch samples")
    c1 = sheet.cap("C1", "cap_cmim", 2860, 60, "model=cap_cmim w=18e-6 l=18e-6 m=1",
                   "C1: Miller compensation of the\nmatching loop, about 0.5 pF")
    sheet.label(c1["p"], "vpup")
    sheet.label(c1["n"], "replica")


def amplifier(sheet, x, y, names, nets, sizes, notes):
    """Rail-to-rail amplifier: NMOS pair into a PMOS mirror, PMOS pair into an NMOS mirror, outputs summed.

    names: (ntail, nswitch, nplus, nminus, pdiode, pout, ptail, pswitch, pplus, pminus, ndiode, nout)
    nets: plus and minus inputs, output, and the fold, tail and switch nodes of each half.
    """
    (ntail, nswitch, nplus, nminus, pdiode, pout, ptail, pswitch, pplus, pminus, ndiode, nout) = names
    s = sizes

    # NMOS half: PMOS mirror over the pair, tail and switch below
    diode = sheet.mos(pdiode, "pmos", x + 40, y, *s["pload"], flip=True)
    out = sheet.mos(pout, "pmos", x + 220, y, *s["pload"])
    sheet.label(diode["s"], "vdd")
    sheet.label(out["s"], "vdd")
    middle = (x + 130, y)
    sheet.wire(diode["g"], middle)
    sheet.wire(middle, out["g"])
    knee = (middle[0], y + 50)
    sheet.wire(middle, knee, (diode["d"][0], knee[1]))
    plus = sheet.mos(nplus, "nmos", x, y + 140, *s["npair"])
    minus = sheet.mos(nminus, "nmos", x + 260, y + 140, *s["npair"], flip=True)
    sheet.wire(diode["d"], (diode["d"][0], knee[1]))
    sheet.wire((diode["d"][0], knee[1]), plus["d"])
    sheet.label((diode["d"][0], knee[1]), nets["nfold"], left=True)
    output = (out["d"][0], y + 70)
    sheet.wire(out["d"], output)
    sheet.wire(output, minus["d"])
    sheet.label(output, nets["out"])
    sheet.label(plus["g"], nets["plus"], left=True)
    if nets["minus"] == nets["out"]:
        # Follower: the minus input's gate on the output
        sheet.wire(minus["g"], (minus["g"][0] + 20, minus["g"][1]), (minus["g"][0] + 20, output[1]), output)
    else:
        sheet.label(minus["g"], nets["minus"])
    tail = (x + 130, y + 210)
    sheet.wire(plus["s"], (plus["s"][0], tail[1]), tail)
    sheet.wire(minus["s"], (minus["s"][0], tail[1]), tail)
    t = sheet.mos(ntail, "nmos", x + 110, y + 270, *s["ntail"])
    sheet.wire(tail, t["d"])
    sheet.label(tail, nets["ntail"])
    sheet.label(t["g"], "nbias", left=True)
    sw = sheet.mos(nswitch, "nmos", x + 110, y + 360, *s["nswitch"])
    sheet.wire(t["s"], sw["d"])
    sheet.label(t["s"], nets["nswitch"])
    sheet.label(sw["g"], "en", left=True)
    sheet.label(sw["s"], "vss")
    sheet.text(x - 60, y - 90, notes["nhalf"])

    # PMOS half to the right: switch and tail above the pair, NMOS mirror below
    x2 = x + 480
    psw = sheet.mos(pswitch, "pmos", x2 + 110, y - 40, *s["pswitch"])
    sheet.label(psw["s"], "vdd")
    sheet.label(psw["g"], "enb", left=True)
    pt = sheet.mos(ptail, "pmos", x2 + 110, y + 50, *s["ptail"])
    sheet.wire(psw["d"], pt["s"])
    sheet.label(pt["s"], nets["pswitch"])
    sheet.label(pt["g"], "pbias", left=True)
    ptail_node = (x2 + 130, y + 110)
    sheet.wire(pt["d"], ptail_node)
    sheet.label(ptail_node, nets["ptail"])
    pplus_dev = sheet.mos(pplus, "pmos", x2, y + 170, *s["ppair"])
    pminus_dev = sheet.mos(pminus, "pmos", x2 + 260, y + 170, *s["ppair"], flip=True)
    sheet.wire(ptail_node, (pplus_dev["s"][0], ptail_node[1]), pplus_dev["s"])
    sheet.wire(ptail_node, (pminus_dev["s"][0], ptail_node[1]), pminus_dev["s"])
    sheet.label(pplus_dev["g"], nets["plus"], left=True)
    nd = sheet.mos(ndiode, "nmos", x2 + 40, y + 330, *s["nload"], flip=True)
    no = sheet.mos(nout, "nmos", x2 + 220, y + 330, *s["nload"])
    sheet.label(nd["s"], "vss")
    sheet.label(no["s"], "vss")
    middle2 = (x2 + 130, y + 330)
    sheet.wire(nd["g"], middle2)
    sheet.wire(middle2, no["g"])
    knee2 = (middle2[0], y + 270)
    sheet.wire(middle2, knee2, (nd["d"][0], knee2[1]))
    sheet.wire(pplus_dev["d"], (pplus_dev["d"][0], knee2[1]))
    sheet.wire((pplus_dev["d"][0], knee2[1]), nd["d"])
    sheet.label((pplus_dev["d"][0], knee2[1]), nets["pfold"], left=True)
    output2 = (pminus_dev["d"][0], y + 260)
    sheet.wire(pminus_dev["d"], output2)
    sheet.wire(output2, no["d"])
    sheet.label(output2, nets["out"])
    if nets["minus"] == nets["out"]:
        sheet.wire(pminus_dev["g"], (pminus_dev["g"][0] + 20, pminus_dev["g"][1]),
                   (pminus_dev["g"][0] + 20, output2[1]), output2)
    else:
        sheet.label(pminus_dev["g"], nets["minus"])
    sheet.text(x2 - 60, y - 150, notes["phalf"])


def amplifiers(sheet):
    """The matching amplifier and the dump buffer."""
    sheet.text(3400, -320, "Matching amplifier: drives both sources' gate so that the replica's\n"
                           "middle node sits at vctrl; 10 uA tails", 0.2)
    amplifier(sheet, 3500, -100,
              ("M34", "M35", "M36", "M37", "M38", "M39", "M40", "M41", "M42", "M43", "M44", "M45"),
              {"plus": "replica", "minus": "vctrl", "out": "vpup", "nfold": "match_nfold", "pfold": "match_pfold",
               "ntail": "match_ntail", "ptail": "match_ptail", "nswitch": "match_nswitch", "pswitch": "match_pswitch"},
              {"pload": ("4u", "1u", 1), "npair": ("4u", "0.5u", 1), "ntail": ("2u", "1u", 1),
               "nswitch": ("1u", "0.13u", 1), "pswitch": ("2u", "0.13u", 1), "ptail": ("4u", "1u", 1),
               "ppair": ("8u", "0.5u", 1), "nload": ("2u", "1u", 1)},
              {"nhalf": "NMOS pair M36, M37 (4u/0.5u) serves the upper range;\nloads M38, M39; tail M34 from nbias, switch M35",
               "phalf": "PMOS pair M42, M43 (8u/0.5u) serves the lower range;\nloads M44, M45; tail M40 from pbias, switch M41"})
    sheet.text(3400, 430, "Dump buffer: a follower that holds the dump node at vctrl;\n"
                          "80 uA tails to return a pulse's charge within the period", 0.2)
    amplifier(sheet, 3500, 650,
              ("M46", "M47", "M48", "M49", "M50", "M51", "M52", "M53", "M54", "M55", "M56", "M57"),
              {"plus": "vctrl", "minus": "dump", "out": "dump", "nfold": "buffer_nfold", "pfold": "buffer_pfold",
               "ntail": "buffer_ntail", "ptail": "buffer_ptail", "nswitch": "buffer_nswitch", "pswitch": "buffer_pswitch"},
              {"pload": ("12u", "1.5u", 4), "npair": ("8u", "2u", 4), "ntail": ("2u", "1u", 8),
               "nswitch": ("1u", "0.13u", 8), "pswitch": ("2u", "0.13u", 8), "ptail": ("4u", "1u", 8),
               "ppair": ("16u", "2u", 4), "nload": ("6u", "1.5u", 4)},
              {"nhalf": "NMOS pair M48, M49 (4 x 8u/2u, long for a low offset);\n"
                        "loads M50, M51 (4 x 12u/1.5u, wide for a low saturation voltage);\n"
                        "tail M46 (eight units, 80 uA), switch M47",
               "phalf": "PMOS pair M54, M55 (4 x 16u/2u); loads M56, M57 (4 x 6u/1.5u);\n"
                        "tail M52 (eight units, 80 uA), switch M53.\n"
                        "M49 and M55 sit at Vds = Vgs, the offset's cause (cp note)"})
    c2 = sheet.cap("C2", "cap_cmim", 4600, 900, "model=cap_cmim w=25.8e-6 l=25.8e-6 m=1",
                   "C2: holds the dump node through a pulse,\nabout 1 pF; small so the buffer settles")
    sheet.label(c2["p"], "dump")
    sheet.label(c2["n"], "vss")


def wire_loads(sheet):
    """Estimated wire loads on the logic inputs and on vctrl."""
    sheet.text(1300, 760, "Estimated wire loads: 5 fF on each logic input from the detector, 20 fF on vctrl", 0.2)
    for k, (name, net, value) in enumerate((("C3", "up", "5f"), ("C4", "upb", "5f"), ("C5", "dn", "5f"),
                                            ("C6", "dnb", "5f"), ("C7", "vctrl", "20f"))):
        c = sheet.cap(name, "cap_cpara", 1340 + 160 * k, 860, f"model=cparasitic C={value}")
        sheet.label(c["p"], net)
        sheet.label(c["n"], "vss")


def main():
    sheet = Sheet()
    sheet.text(-400, -320, "Current-steering charge pump", 0.4)
    sheet.text(-400, -260, "Drawn by xschem/draw_cp.py; change it there and run it again.", 0.2)
    ports(sheet)
    logic(sheet)
    mirror(sheet)
    pump(sheet)
    replica(sheet)
    amplifiers(sheet)
    wire_loads(sheet)
    header = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    with open(SHEET, "w") as handle:
        handle.write(header + "\n".join(sheet.lines) + "\n")
    print(f"draw_cp: wrote {os.path.relpath(SHEET, ROOT)}")


if __name__ == "__main__":
    main()
