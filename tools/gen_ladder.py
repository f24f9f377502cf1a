#!/usr/bin/env python3
from fractions import Fraction
from pathlib import Path

# gain taps in string units, for G1:G0 = 0..3
VC2_TAPS = (125, 198, 313, 495)

# trim taps: tap = TRIM_FIRST + code, code 0..31
TRIM_FIRST = 109
TRIM_CODES = 32

# string in units, VC1 = 125 units = 30 mV at VREF = 0.5 V
TOTAL_UNITS = Fraction(625000, 300)
VTAP_UNITS = Fraction(2, 5) * TOTAL_UNITS

# one matched rppd device stands for UNITS_PER_DEVICE units
UNITS_PER_DEVICE = 9
DEVICE_W = 5.0
DEVICE_L = 2.5

# fine string across the trim span. It sits in parallel with a shunt worth
# FINE_DEVICES / (UNITS_PER_DEVICE - 1) devices, so each of its devices drops one unit.
FINE_DEVICES = 32

# trim tree widths from the taps to VC1. Half the switches of every level
# are on, and their gate current at 1.32 V flows into the trim taps, so the
# widths taper as one over the root of the number of switches on.
TRIM_SWITCH_W = (0.2, 0.3, 0.4, 0.6, 0.8)
TRIM_SWITCH_NOTE = "tapered for least gate area at a given series resistance"
GAIN_SWITCH_W = 4.0

# upper part, long rppd of this width
TOP_W = 1.0
TOP_PIECES = 4

# taken out of the upper part: power-down switch at tt and the reference's own resistance
SWITCH_OHMS = 300.0
REFERENCE_OHMS = 100.0

# rppd at tt: sheet, width bias of the body and the two heads, in ohm and um
RSH = 260.0
HEADS = 70.0

VC1_CAP = (32.0, 32.0)
VC2_CAP = (52.0, 52.0, 2)

ROOT = Path(__file__).resolve().parent.parent


def rppd_ohms(w, l):
    return RSH * l / (w + 0.012) + HEADS / (w + 0.006)


def rppd_length(w, ohms):
    return (ohms - HEADS / (w + 0.006)) * (w + 0.012) / RSH


class Netlist:
    def __init__(self):
        self.lines = []
        self.count = {}
        self.inner = 0

    def add(self, prefix, text, note=""):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        line = f"X{prefix}{self.count[prefix]} {text}"
        self.lines.append(f"{line} $ {note}" if note else line)

    def net(self):
        self.inner += 1
        return f"m{self.inner}"

    def unit(self, a, b, note=""):
        self.add("R", f"{a} {b} VSS rppd w={DEVICE_W:g}u l={DEVICE_L:g}u b=0", note)

    def network(self, a, b, value, note=""):
        """Series-parallel network of equal devices worth value devices, built from its continued fraction."""
        if value.denominator == 1:
            nodes = [a] + [self.net() for _ in range(value.numerator - 1)] + [b]
            for low, high in zip(nodes, nodes[1:]):
                self.unit(low, high, note)
                note = ""
            return
        whole = value.numerator // value.denominator
        if whole:
            middle = self.net()
            self.network(a, middle, Fraction(whole), note)
            self.network(middle, b, value - whole)
            return
        shunts = value.denominator // value.numerator
        for _ in range(shunts):
            self.unit(a, b, note)
            note = ""
        rest = 1 / value - shunts
        if rest:
            self.network(a, b, 1 / rest)


def node(position):
    return "VSS" if position == 0 else f"n{position}"


def build():
    k = UNITS_PER_DEVICE
    fine_base = TRIM_FIRST - TRIM_FIRST % k
    fine_top = fine_base + FINE_DEVICES
    trim_taps = [TRIM_FIRST + code for code in range(TRIM_CODES)]
    assert trim_taps[-1] <= fine_top, "trim span runs past the fine string"
    assert list(VC2_TAPS) == sorted(VC2_TAPS) and VC2_TAPS[0] >= fine_base
    top_tap = VC2_TAPS[-1]
    assert top_tap < VTAP_UNITS

    unit_ohms = rppd_ohms(DEVICE_W, DEVICE_L) / k
    out = Netlist()
    body = out.lines

    body.append("* upper part")
    top_ohms = (TOTAL_UNITS - VTAP_UNITS) * unit_ohms - SWITCH_OHMS - REFERENCE_OHMS
    piece_l = rppd_length(TOP_W, float(top_ohms) / TOP_PIECES)
    nodes = ["VREF"] + [out.net() for _ in range(TOP_PIECES - 1)] + ["ntop"]
    note = "long and narrow, its ratio to the units only sets the absolute level"
    for high, low in zip(nodes, nodes[1:]):
        out.add("R", f"{high} {low} VSS rppd w={TOP_W:g}u l={piece_l:.2f}u b=0", note)
        note = ""
    out.add("M", "ntop PDB VTAP VSS sg13_lv_nmos w=3u l=0.13u ng=1",
            "placed at 0.2 v for gate drive, narrow for leakage into vref")
    lower_l = rppd_length(TOP_W, float((VTAP_UNITS - top_tap) * unit_ohms))
    out.add("R", f"VTAP {node(top_tap)} VSS rppd w={TOP_W:g}u l={lower_l:.2f}u b=0")

    body.append("")
    body.append("* tapped part, equal devices only")
    marks = sorted({0, fine_base, fine_top, *[tap for tap in VC2_TAPS if tap > fine_top]})
    first = True
    for low, high in zip(marks, marks[1:]):
        if low == fine_base:
            continue
        out.network(node(low), node(high), Fraction(high - low, k),
                    f"{k} units, long enough that the heads stay under a tenth" if first else "")
        first = False

    body.append("")
    body.append("* trim span, fine string across its coarse shunt")
    out.network(node(fine_base), node(fine_top), Fraction(FINE_DEVICES, k - 1))
    fine = [node(fine_base + step) for step in range(FINE_DEVICES + 1)]
    for low, high in zip(fine, fine[1:]):
        out.unit(low, high)

    body.append("")
    body.append("* trim tree, t0 at the taps")
    level = [node(tap) for tap in trim_taps]
    for bit, width in enumerate(TRIM_SWITCH_W):
        select = f"T{bit}"
        merged = []
        for pair in range(len(level) // 2):
            joint = "VC1" if len(level) == 2 else f"a{bit}_{pair}"
            note = TRIM_SWITCH_NOTE if bit == 0 and pair == 0 else ""
            out.add("M", f"{level[2 * pair]} {select}B {joint} VSS sg13_lv_nmos w={width:g}u l=0.13u ng=1", note)
            out.add("M", f"{level[2 * pair + 1]} {select} {joint} VSS sg13_lv_nmos w={width:g}u l=0.13u ng=1")
            merged.append(joint)
        level = merged

    body.append("")
    body.append("* gain tree")
    gain = [node(tap) for tap in VC2_TAPS]
    note = "wide for wake-up, narrow for gate current into the top tap"
    for pair, joint in enumerate(("b0", "b1")):
        out.add("M", f"{gain[2 * pair]} G0B {joint} VSS sg13_lv_nmos w={GAIN_SWITCH_W:g}u l=0.13u ng=1", note)
        out.add("M", f"{gain[2 * pair + 1]} G0 {joint} VSS sg13_lv_nmos w={GAIN_SWITCH_W:g}u l=0.13u ng=1")
        note = ""
    out.add("M", f"b0 G1B VC2 VSS sg13_lv_nmos w={GAIN_SWITCH_W:g}u l=0.13u ng=1")
    out.add("M", f"b1 G1 VC2 VSS sg13_lv_nmos w={GAIN_SWITCH_W:g}u l=0.13u ng=1")

    body.append("")
    body.append("* pin complements")
    note = "minimum drive, leakage counts in power-down"
    for pin in ("T0", "T1", "T2", "T3", "T4", "G0", "G1", "PD"):
        out.add("M", f"{pin}B {pin} VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1", note)
        out.add("M", f"{pin}B {pin} VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1")
        note = ""

    body.append("")
    body.append("* bypass")
    w, l = VC1_CAP
    out.add("C", f"VC1 VSS cap_cmim w={w:g}u l={l:g}u", "about 1.5 pf")
    w, l, pieces = VC2_CAP
    for piece in range(pieces):
        out.add("C", f"VC2 VSS cap_cmim w={w:g}u l={l:g}u", "about 8 pf in all" if piece == 0 else "")

    head = [
        "* generated by tools/gen_ladder.py, edit the script and run it again",
        "* tap counts for the benches",
        ".param " + " ".join(f"ladder_gain{code}={tap}" for code, tap in enumerate(VC2_TAPS)) + f" ladder_trim0={TRIM_FIRST}",
        "",
        ".subckt ladder VREF VC1 VC2 VTAP G1 G0 T4 T3 T2 T1 T0 PD VDD VSS",
    ]
    return "\n".join(head + body + [".ends ladder", ""]), out.count


def main():
    text, count = build()
    (ROOT / "spice" / "ladder.spice").write_text(text)
    print(", ".join(f"{prefix}: {number}" for prefix, number in sorted(count.items())))


if __name__ == "__main__":
    main()
