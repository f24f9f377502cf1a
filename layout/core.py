import os
import re
import statistics
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", kit)
sys.path[:0] = [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import atexit  # noqa: E402
import shutil  # noqa: E402
import tempfile  # noqa: E402

# the kit's cell library writes and then deletes a preprocessed module under the temporary
# folder at import, so two layout builds at once (signoff builds the faults side by side) race on
# that file; each build gets a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="tayvo-layout-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["core", "mirror", "shifter", "conveyor", "ota"]

M1, V1, M2, V2, M3, V3, M4, V4, M5, TV1, TM1 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}
PITCH = 0.8  # twice the metal 2 rules, because tracks of interleaved devices run in parallel over a whole row
SPINES = 1.0  # wider than the metal 3 rules need, to keep the coupling between long spines low
REACH = 15.0  # a row whose active reaches farther than this above its tie gets a second tie on top


def pattern(a, b, order, rows=1):
    return [(a if letter == "A" else b, rows * order.count(letter)) for letter in order]


def flanked(units):
    return [("dummy " + units[0][0], units[0][1]), *units, ("dummy " + units[-1][0], units[-1][1])]


# rows from bottom to top: kind, tap net, units as (device, number of units it is split into)
ROWS = [
    ("pmos", "VDD", [("XSH.XMPG", 1), ("XSH.XBS", 1), ("XSH.XBT", 1), *flanked(pattern("XSH.XBA", "XSH.XBB", "AB"))]),
    ("nmos", "VSS", [*flanked(pattern("XSH.XBNA", "XSH.XBNB", "AB")), *flanked(pattern("XSH.XBLA", "XSH.XBLB", "AB")),
                     ("XSH.XMNBO", 1), ("XSH.XMNB", 1), ("XSH.XMNB4", 1)]),
    ("nmos", "VSS", [*flanked(pattern("XSH.XM3C", "XSH.XM4C", "ABBA")), ("XSH.XCBO", 1)]),
    ("nmos", "VSS", [("XMIR.XMD1", 1), *pattern("XMIR.XM1", "XMIR.XM2", "ABBA"), ("XMIR.XMD2", 1),
                     *flanked(pattern("XSH.XM3", "XSH.XM4", "ABBAABBA")), ("XSH.XDCL", 1)]),
    ("nmos", "VSS", [("XCC.XMX", 1), ("XCC.XFT", 1), ("XCC.XB2", 1), ("XCC.XB3", 1)]),
    ("pmos", "XCC.vddm", [*flanked([*pattern("XCC.XMI", "XCC.XMO", "ABBAABBA"), ("XCC.XMM", 1)]),
                          ("XCC.XB1", 1), ("XCC.XB4", 1), ("XCC.XPU", 1)]),
    ("pmos", "XCC.vddm", flanked([*pattern("XCC.XCI", "XCC.XCO", "ABBAABBA"), ("XCC.XCM", 1)])),
    ("pmos", "XCC.XA.vddsw", [("XCC.XA.XMD", 1), ("XCC.XA.XMT", 1), *flanked(pattern("XCC.XA.XKA", "XCC.XA.XKB", "ABBA"))]),
    ("pmos", "XCC.XA.vddsw", [*flanked(pattern("XCC.XA.XLA", "XCC.XA.XLB", "ABBAABBA")), ("XCC.XA.XKP", 1), ("XCC.XA.XQG", 1),
                              *flanked(pattern("XCC.XA.XPA", "XCC.XA.XPB", "AB"))]),
    ("pmos", "VDD", [*flanked(pattern("XCC.XA.XIA", "XCC.XA.XIB", "ABBAABBAAB", rows=2)),
                     ("XCC.XHD", 1), ("XCC.XA.XHD", 1)]),
    ("pmos", "VDD", flanked(pattern("XCC.XA.XIA", "XCC.XA.XIB", "BAABBAABBA", rows=2))),
    ("nmos", "VSS", [*flanked(pattern("XCC.XA.XCA", "XCC.XA.XCB", "ABBA")), *flanked(pattern("XCC.XA.XBA", "XCC.XA.XBB", "AB")),
                     ("XCC.XA.XFT", 1), ("XCC.XA.XPO", 1)]),
    # the sink bias has a row of its own, beside the sinks it mirrors: in the cascode row, under
    # that row's eleven tracks, the middle of its 18 um fingers would be over 20 um from both ties (LU.b)
    ("nmos", "VSS", [("XCC.XA.XNG", 1), ("XCC.XA.XNP", 1)]),
    ("nmos", "VSS", flanked(pattern("XCC.XA.XNA", "XCC.XA.XNB", "ABBAABBAAB", rows=2))),
    ("nmos", "VSS", flanked(pattern("XCC.XA.XNA", "XCC.XA.XNB", "BAABBAABBA", rows=2))),
    ("res", "VSS", [*pattern("XCC.XA.XRA", "XCC.XA.XRB", "ABBA"), *pattern("XCC.XA.XRG", "XCC.XA.XRS", "ABBA"),
                    *[("XCC.XA.XRP", 5)] * 5, ("XCC.XA.XRZ", 1)]),
    ("res", "VSS", [("XCC.XA.XCC", 1), ("XCC.XA.XDA", 1), ("XCC.XA.XDB", 1)]),
]

# nets whose spines are placed first, nearest their devices
CRITICAL = ["G", "GC", "IN", "X", "XS", "Y", "S", "XCC.gx", "XCC.d", "XSH.B4", "XSH.D3", "XCC.XA.fa", "XCC.XA.fb"]

# halves of the ota kept apart: 10 fF between the booster outputs started a limit cycle in the
# boosters after a wake from power-down, so their spines keep APART from each other and their
# tracks get a free track between them
PAIRS = [{"XCC.XA.ga", "XCC.XA.gb"}, {"XCC.XA.fa", "XCC.XA.fb"}]
APART = 6.0


# netlist
def subcircuits():
    found = {}
    for name in SOURCES:
        text = re.sub(r"\n\+", " ", open(f"{ROOT}/spice/{name}.spice").read())
        body = None
        for line in text.splitlines():
            words = re.split(r"[;$]", line)[0].split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                body = found[words[1]] = (words[2:], [])
            elif key == ".ends":
                body = None
            elif body is not None and key[0] == "x":
                nets = [word for word in words[1:] if "=" not in word]
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                body[1].append((words[0], nets[:-1], nets[-1], values))
    return found


def flatten(cells, name, prefix="", mapping=None, devices=None):
    ports, elements = cells[name]
    mapping = {port: port for port in ports} if mapping is None else mapping
    devices = {} if devices is None else devices
    for instance, nets, model, values in elements:
        nets = [mapping.get(net, prefix + net) for net in nets]
        if model in cells:
            flatten(cells, model, f"{prefix}{instance}.", dict(zip(cells[model][0], nets)), devices)
        else:
            devices[prefix + instance] = (model, nets, values)
    return ports, devices


def slots(nets):
    place, count = {}, 0
    for net in nets:
        if place and {net, nets[nets.index(net) - 1]} in PAIRS:
            count += 1
        place[net] = count
        count += 1
    return place, count


def microns(text):
    return float(text[:-1]) * {"u": 1, "n": 1e-3}[text[-1]] if text[-1] in "un" else float(text) * 1e6


def snap(value):
    return round(value * 200) / 200


class Core:
    def __init__(self, name, ports, devices):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.ports, self.devices = ports, devices
        self.cells, self.drawn, self.tracks = {}, {}, {}
        self.held, self.wells = [], []  # metal 3 taken by via stacks, and well spans
        self.y, self.well = 0.0, ""

    # shapes
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, layer, x, y):
        self.square(layer, x, y, 0.095)

    def place(self, name, values, x, y):
        key = (name, tuple(sorted(values.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", values)
        self.top.insert(db.DCellInstArray(self.cells[key].cell_index(), db.DTrans(snap(x), snap(y))))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, snap(x), snap(y)))

    # units of a row, left to right
    def units(self, tap, entries):
        units, x = [], 0.6
        for device, parts in entries:
            if device.removeprefix("dummy ") not in self.devices:
                raise SystemExit(f"{device} is not in the schematic")
            if device.startswith("dummy "):
                model, nets, values = self.devices[device[6:]]
                nets = [tap] * len(nets)
            else:
                model, nets, values = self.devices[device]
                self.drawn[device] = self.drawn.get(device, 0) + 1 / parts
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                fingers = int(values.get("ng", "1"))
                if fingers % parts or nets[3] != tap:
                    raise SystemExit(f"{device}: {fingers} fingers in {parts} units, bulk {nets[3]} in a row tied to {tap}")
                finger, length, count = microns(values["w"]) / fingers, microns(values["l"]), fingers // parts
                pitch = length + 0.38
                strips = [(0.15 + i * pitch, nets[2] if i % 2 == 0 else nets[0]) for i in range(count + 1)]
                units.append({"kind": "mos", "x": x, "width": 0.3 + count * pitch, "height": finger, "strips": strips,
                              "gate": nets[1], "length": length, "pitch": pitch, "cell": "nmos" if "nmos" in model else "pmos",
                              "values": {"model": model, "w": f"{finger * count:.4g}u", "l": values["l"], "ng": str(count)}})
            elif model == "rppd":
                # a hairpin of two segments joined at the top, so both ends come out at the bottom
                body, length = microns(values["w"]), microns(values["l"]) / (2 * parts)
                if nets[2] != tap:
                    raise SystemExit(f"{device}: body {nets[2]} in a row tied to {tap}")
                turn = sum(1 for unit in units if unit.get("device") == device)
                ends = [nets[0] if turn == 0 else f"{device}#{turn}", nets[1] if turn == parts - 1 else f"{device}#{turn + 1}"]
                units.append({"kind": "res", "device": device, "x": x, "width": 2 * body + 1.0, "height": length, "body": body,
                              "strips": [(body / 2, ends[0]), (1.5 * body + 1.0, ends[1])], "joined": False})
                if turn and units[-2].get("device") == device:
                    # hairpins side by side are joined at the bottom on metal 1 and need no track
                    units[-1]["joined"] = True
                    units[-1]["strips"].pop(0)
                    units[-2]["strips"].pop()
            elif model == "cap_cmim":
                w, l = microns(values["w"]), microns(values["l"])
                units.append({"kind": "cap", "x": x, "width": w + 4.2, "height": l + 1.2, "w": w, "l": l,
                              "strips": [(0.3, nets[1]), (w + 2.51, nets[0])]})
            else:
                raise SystemExit(f"{device}: no layout for {model}")
            x += units[-1]["width"] + (1.0 if model == "rppd" else 0.3)
        return units, x

    # one row: tap bar, source and drain tracks, devices, gate tracks
    def row(self, kind, tap, entries):
        well = tap if kind == "pmos" else ""
        if self.well:
            self.y += 0.0 if well == self.well else 3.0 if well else 1.0
        self.well = well
        units, right = self.units(tap, entries)
        lower, upper = [], []
        for unit in units:
            lower += [net for _, net in unit["strips"] if net != tap and net not in lower]
            upper += [unit["gate"]] if "gate" in unit and unit["gate"] not in upper else []

        self.tap, self.tap_top = tap, self.tie(kind, tap, self.y, right) - (0.18 if kind == "pmos" else 0.14)
        lower, below = slots(lower)
        upper, above = slots(upper)
        self.low = {net: self.tap_top + 0.75 + PITCH * i for net, i in lower.items()}
        base = self.tap_top + 0.85 + PITCH * below + (0.43 if kind == "res" else 0.0)
        gates = base + max(unit["height"] for unit in units) + 1.1
        self.up = {net: gates + PITCH * i for net, i in upper.items()}
        top = (gates + PITCH * above if upper else gates - 0.6) + 0.5
        if kind != "res" and gates - 1.1 - self.y > REACH:
            top = self.tie(kind, tap, top - 0.4, right) + 1.0

        for unit in units:
            x = unit["x"]
            start = base + 0.1 if unit["kind"] == "mos" else base - 0.2
            if unit["kind"] == "mos":
                self.place(unit["cell"], unit["values"], x, base)
                self.gate(unit, base)
            elif unit["kind"] == "res":
                for offset in (0.0, unit["body"] + 1.0):
                    self.place("rppd", {"w": f"{unit['body']:.4g}u", "l": f"{unit['height']:.4g}u", "b": "0"}, x + offset, base)
                self.box(M1, x + 0.02, base + unit["height"] + 0.13, x + 2 * unit["body"] + 0.98, base + unit["height"] + 0.43)
                if unit["joined"]:
                    self.box(M1, x - 1.0 - unit["body"], base - 0.43, x + unit["body"] - 0.02, base - 0.13)
            else:
                start = self.capacitor(unit, base)
            for offset, net in unit["strips"]:
                self.strip(net, x + offset, start if unit["kind"] != "cap" else start[offset], 0.16 if unit["kind"] == "mos" else 0.26)

        if well:
            if self.wells and self.wells[-1][0] == well:
                self.wells[-1][2:] = [top + 0.3, max(self.wells[-1][3], right)]
            else:
                self.wells.append([well, self.y - 0.54, top + 0.3, right])
        self.y = top

    def tie(self, kind, tap, y, right):
        tall = 1.0 if kind == "pmos" else 0.78
        self.place("ntap1" if kind == "pmos" else "ptap1", {"w": f"{right - 0.6:.4g}u", "l": f"{tall}u"}, 0.6, y)
        # the pcell centres its contacts, so its metal 1 can start up to 0.2 um in and leave a
        # notch against the first strip; metal 1 over the whole bar closes it at any width
        self.box(M1, 0.67, y + tall / 2 - 0.3, right - 0.16, y + tall / 2 + 0.3)
        self.tracks.setdefault(tap, []).append({"y": y + tall / 2, "xs": [(0.6 + right) / 2], "tap": (0.76, right - 0.16)})
        return y + tall

    def join(self, net, x, y):
        for track in self.tracks.setdefault(net, []):
            if track["y"] == y:
                track["xs"].append(x)
                return
        self.tracks[net].append({"y": y, "xs": [x], "tap": None})

    def strip(self, net, x, start, width):
        # a source, drain or terminal strip taken down to its track, or into the tap bar
        if net == self.tap:
            self.box(M1, x - width / 2, self.tap_top - 0.2, x + width / 2, start)
            return
        y = self.low[net]
        self.box(M1, x - width / 2, y, x + width / 2, start)
        self.box(M1, x - 0.13, y - 0.145, x + 0.13, y + 0.145)
        self.via(V1, x, y)
        self.join(net, x, y)

    def gate(self, unit, base):
        left = unit["x"] + 0.34
        right = left + (len(unit["strips"]) - 2) * unit["pitch"] + unit["length"]
        middle = (left + right) / 2
        top = base + unit["height"]
        self.box(POLY, min(left, middle - 0.15), top + 0.18, max(right, middle + 0.15), top + 0.52)
        self.square(CONT, middle, top + 0.35, 0.08)
        y = self.up[unit["gate"]]
        self.box(M1, middle - 0.13, top + 0.22, middle + 0.13, y + 0.145)
        self.via(V1, middle, y)
        self.join(unit["gate"], middle, y)

    def capacitor(self, unit, base):
        x, w, l = unit["x"], unit["w"], unit["l"]
        self.place("cmim", {"w": f"{w:.4g}u", "l": f"{l:.4g}u"}, x + 0.6, base + 0.6)
        plate = (x + 0.3, base + 0.3)
        out = (x + w + 2.51, base + 1.75)

        # top plate out over a metal 5 island of its own
        self.box(TM1, x + w - 1.4, out[1] - 0.82, out[0] + 0.82, out[1] + 0.82)
        self.square(TV1, *out, 0.21)
        self.square(M5, *out, 0.31)

        # both plates down to metal 1
        for px, py in (plate, out):
            for layer in (M4, M3, M2):
                self.box(layer, px - 0.15, py - 0.25, px + 0.15, py + 0.25)
            for layer in (V4, V3, V2, V1):
                self.via(layer, px, py)
            self.box(M1, px - 0.13, py - 0.145, px + 0.13, py + 0.145)
            self.held.append((px, py - 0.5, py + 0.5))
        return {0.3: plate[1], w + 2.51: out[1]}

    # metal 2 tracks, and a metal 3 spine for every net with more than one
    def wire(self):
        spines = [(x, low, high, None) for x, low, high in self.held]
        spans = {net: (min(t["y"] for t in tracks), max(t["y"] for t in tracks)) for net, tracks in self.tracks.items()}
        order = sorted(self.tracks, key=lambda net: (CRITICAL.index(net) if net in CRITICAL else len(CRITICAL), spans[net][1] - spans[net][0]))
        for net in order:
            tracks, (bottom, top) = self.tracks[net], spans[net]
            spine = None
            if len(tracks) > 1:
                wanted = round(statistics.median(x for track in tracks for x in track["xs"]) / PITCH)
                for step in range(400):
                    x = PITCH * (wanted + (step + 1) // 2 * (1 if step % 2 else -1))
                    if x > 0.3 and all(abs(x - other) >= (APART if {net, name} in PAIRS else SPINES) or top + 0.5 < low or bottom - 0.5 > high
                                       for other, low, high, name in spines):
                        spine = x
                        break
                else:
                    raise SystemExit(f"no room for the spine of {net}")
                spines.append((spine, bottom, top, net))
                self.box(M3, spine - 0.1, bottom - 0.15, spine + 0.1, top + 0.15)
            for track in tracks:
                y = track["y"]
                if track["tap"] and spine is not None:
                    self.box(M1, min(spine - 0.15, track["tap"][0]), y - 0.15, max(spine + 0.15, track["tap"][1]), y + 0.15)
                    self.via(V1, spine, y)
                    self.box(M2, spine - 0.13, y - 0.28, spine + 0.13, y + 0.28)
                elif not track["tap"]:
                    reach = track["xs"] + ([spine] if spine is not None else [])
                    middle, half = (min(reach) + max(reach)) / 2, max((max(reach) - min(reach)) / 2 + 0.15, 0.38)
                    self.box(M2, middle - half, y - 0.1, middle + half, y + 0.1)
                if spine is not None:
                    self.via(V2, spine, y)
            if net in self.ports:
                first = tracks[0]
                if spine is not None:
                    self.label(M3, net, spine, (bottom + top) / 2)
                else:
                    self.label(M1 if first["tap"] else M2, net, (min(first["xs"]) + max(first["xs"])) / 2, first["y"])

    def finish(self):
        # one rectangle for each run of rows in one well, so that the buried layer the deck derives from it has no notch
        for _, bottom, top, right in self.wells:
            self.box(NWELL, -0.64, bottom, right + 1.24, top)
        missing = [device for device in self.devices if abs(self.drawn.get(device, 0) - 1) > 1e-6]
        missing += [port for port in self.ports if port not in self.tracks]
        if missing:
            raise SystemExit(f"not drawn in full: {' '.join(missing)}")
        self.wire()


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else f"{ROOT}/build/gds/core.gds"
    core = Core("core", *flatten(subcircuits(), "core"))
    for kind, tap, entries in ROWS:
        core.row(kind, tap, entries)
    core.finish()
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    core.layout.write(target)
    box = core.top.dbbox()
    print(f"wrote {target}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
