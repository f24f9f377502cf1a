"""Trim testbench of Tayvo: the simulation that gives the trim procedure its gains.

Every measurement starts from a state reached the way a tester reaches it: the amplifier is
woken out of power-down in a transient, which then steps the trim from code to code, and at
each stop its node voltages are written with wrnodev. A cold operating point of this circuit
can stop or land on a wrong state, so each state is checked before any gain counts, and the dc
sweeps that give the gains start from it. Two ngspice processes of the same deck and seed, so of
the same mismatch sample, serve a whole sample: one runs the transient and wakes the amplifier
again at the corner, the other holds the dc sweeps and takes each state in turn.

signoff runs it as `python3 -m tayvo.trim_bench` in a run folder.
"""

import os
import resource
import subprocess
import sys

import numpy as np

from tayvo import measure, trim
from tayvo.trim import NOMINAL_TRIM, TRIM_CODES, TRIM_TEMP, TRIM_VDD

INPUTS_UA = (8.0, 10.0, 12.0)
STEP_UA = 0.1
WAKE_US = 1.5
VISIT_US = 0.4
TRAN_STEP = "100n"
EDGE_S = 20e-9
RAMP_US = 1.0
# The wake runs at ngspice's default reltol of 1e-3 and steps of at most 10 ns, in about 60 % of
# the iterations that the header's tolerance takes, because only the dc sweeps that start from its
# state give figures. Looser wakes stop on 'timestep too small' more often, at the reference pin in
# the supply ramp or just after the PD release, so a wake that stops is powered up again in a fresh
# process at 5e-4, then at the header's tolerance, then with a slower ramp, as a tester would cycle
# the supply; a fourth stop fails the sample. Other benches that wake the amplifier keep the
# header's tolerance.
WAKE_RELTOL = 1e-3
HEADER_TRIES = ((None, RAMP_US, None), (None, 1.3, None))
TRIES = ((WAKE_RELTOL, RAMP_US, "10n"), (5e-4, RAMP_US, None)) + HEADER_TRIES
RELEASE_US = 1.1

# state check limits
IN_OFFSET_MV = 3.0
G_FLOOR_V = 0.25
G_HEADROOM_V = 0.1
NODE_AGREEMENT_MV = 2.0

# G sits near its ceiling at slow_hot and is still moving by about 1 mV in 0.1 us at the end of
# a wake, so the operating point may differ from the woken G by what the wake has still to
# travel. The allowance is G's peak-to-peak travel over the wake's last TAIL_US. A wake that
# travels more than G_TRAVEL_LIMIT_MV there (a large trim step at slow_hot travels 13 mV after
# 0.4 us) carries on for up to SETTLE_STOPS more stops of VISIT_US, and is refused after that.
TAIL_US = 0.2
G_TRAVEL_LIMIT_MV = 10.0
SETTLE_STOPS = 3

NODES = {
    "in": "in",
    "vc1": "xrig.xdut.xamp.vc1",
    "g": "xrig.xdut.g",
    "x": "xrig.xdut.x",
    "rdy": "xrig.xdut.xamp.rdy",
    "pdi": "xrig.xdut.xamp.pdi",
    "iout": "iout",
}
COLUMNS = ("i(v.xrig.vout)", "v(in)", "v(xrig.xdut.xamp.vc1)", "v(xrig.xdut.g)",
           "v(xrig.xdut.xamp.rdy)", "v(xrig.xdut.xamp.pdi)", "v(xrig.xdut.x)", "v(iout)")
STATE = ("in", "vc1", "g", "rdy", "pdi", "x", "iout")

# Below about -1 C the first newton iteration of a dc operating point gives NaN in the bias
# block (seen at slow_cold samples, with or without nodesets), and ngspice then spends about
# 2,000 iterations, 10 s and more, in gmin stepping. Below COLD_C each dc path is therefore swept
# at TRIM_TEMP and the corner's temperature in turn, point by point, so that every operating
# point at the corner continues from one at TRIM_TEMP; only the corner's points are kept.
COLD_C = 0.0


def select(code, trim):
    """Value of the bench's select source for a gain code and a trim code.

    The codes run up through an even trim and down through an odd one, so neighbouring values
    differ in one gain step or one trim step.
    """
    if not 0 <= code <= 3 or trim not in TRIM_CODES:
        raise ValueError("code or trim out of range")
    return 4 * trim + (code if trim % 2 == 0 else 3 - code)


def unselect(value):
    """Gain code and trim code of a select value."""
    trim, position = divmod(int(value), 4)
    return (position if trim % 2 == 0 else 3 - position), trim


def read_nodes(path):
    """Node voltages of a wrnodev file, keyed by node name."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no node file, the wake did not reach its end")
    nodes = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("*"):
                continue
            try:
                left, value = text.split("=")
                if not left.startswith(".ic v(") or not left.rstrip().endswith(")"):
                    raise ValueError
                number_value = float(value)
                if not np.isfinite(number_value):
                    raise ValueError
                nodes[left.strip()[6:-1]] = number_value
            except ValueError:
                raise measure.MeasureError(f"{path}:{number}: not a node voltage: {text}")
    if not nodes:
        raise measure.MeasureError(f"{path}: no node voltages")
    return nodes


def check_state(state, supply):
    """Reason why a state is not the working one, or None.

    state holds the voltages of rdy, pdi, in, vc1 and g.
    """
    if state["rdy"] < 0.8 * supply:
        return f"bias not ready: RDY at {state['rdy']:.3f} V"
    if state["pdi"] > 0.2 * supply:
        return f"still powered down: PDI at {state['pdi']:.3f} V"
    offset_mv = 1e3 * (state["in"] - state["vc1"])
    if abs(offset_mv) > IN_OFFSET_MV:
        return f"IN is {offset_mv:+.2f} mV from VC1"
    if not G_FLOOR_V <= state["g"] <= supply - G_HEADROOM_V:
        return f"G at {state['g']:.3f} V is out of its range"
    return None


def woken_state(nodes):
    try:
        return {name: nodes[node] for name, node in NODES.items()}
    except KeyError as missing:
        raise measure.MeasureError(f"node {missing} is not in the woken state")


INCLUDES = """.include {header}
.include {netlist}
.include {root}/spice/core.spice
.include {root}/spice/amp.spice
.include {root}/spice/tayvo.spice
.include {root}/benches/board.inc
"""

DECK = """tayvo trim {label}
""" + INCLUDES + """{nodeset}
vdd vdd 0 {vdd}
vss vss 0 0
vref vrefs 0 {vref}
vpdn pds 0 {pd}
xrig in g1s g0s t4s t3s t2s t1s t0s pds vrefs iout vdd vss rig

* gain and trim pins from one select source, so that one sweep steps both; the code runs up
* through an even trim and down through an odd one, so each step moves one pin setting
elevel level 0 vdd 0 1
vsel selv 0 {select}
btrim trimv 0 v=floor((v(selv)+0.25)/4)
bcode codev 0 v=(v(selv)-4*v(trimv))+(3-2*(v(selv)-4*v(trimv)))*(v(trimv)-2*floor((v(trimv)+0.25)/2))
bg1 g1r 0 v=v(level)*floor((v(codev)+0.25)/2)
bg0 g0r 0 v=v(level)*(floor(v(codev)+0.25)-2*floor((v(codev)+0.25)/2))
bt4 t4r 0 v=v(level)*(floor((v(trimv)+0.25)/16)-2*floor((v(trimv)+0.25)/32))
bt3 t3r 0 v=v(level)*(floor((v(trimv)+0.25)/8)-2*floor((v(trimv)+0.25)/16))
bt2 t2r 0 v=v(level)*(floor((v(trimv)+0.25)/4)-2*floor((v(trimv)+0.25)/8))
bt1 t1r 0 v=v(level)*(floor((v(trimv)+0.25)/2)-2*floor((v(trimv)+0.25)/4))
bt0 t0r 0 v=v(level)*(floor(v(trimv)+0.25)-2*floor((v(trimv)+0.25)/2))

* the pins move with 10 ns edges, as a tester drives them: a step on every trim pin at once
* stops the transient on 'timestep too small'
rg1 g1r g1s 1k
rg0 g0r g0s 1k
rt4 t4r t4s 1k
rt3 t3r t3s 1k
rt2 t2r t2s 1k
rt1 t1r t1s 1k
rt0 t0r t0s 1k
cg1 g1s 0 10p
cg0 g0s 0 10p
ct4 t4s 0 10p
ct3 t3s 0 10p
ct2 t2s 0 10p
ct1 t1s 0 10p
ct0 t0s 0 10p

* photodiode
iin 0 pdn dc 10u
vpd pdn in 0
cpd in 0 200f
.end
"""

DC_DECK = """tayvo trim dc
""" + INCLUDES + """vdd vdd 0 {vdd}
vss vss 0 0
vref vrefs 0 {{vref}}
vpdn pds 0 0
xrig in g1s g0s t4s t3s t2s t1s t0s pds vrefs iout vdd vss rig

* one sweep of vpath walks the input and the gain pins along the path
vpath path 0 0
bg1 g1s 0 v=v(vdd)*pwl(v(path), {g1})
bg0 g0s 0 v=v(vdd)*pwl(v(path), {g0})
vt4 t4s 0 0
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0

* photodiode
biin 0 pdn i=pwl(v(path), {iin})
vpd pdn in 0
cpd in 0 200f

* The first point of every path holds each node at its woken voltage through a closed switch,
* much as a nodeset does, and the next point lets go. Unlike a nodeset, the woken voltages are
* sources that alter can move, so one session serves every state of the sample. A held node
* with a behavioural source in place of the switch sent the first point into gmin stepping.
bhold hold 0 v=pwl(v(path), {hold})
.model holdsw sw vt=0.5 vh=0 ron={hold_ohm:g} roff={free_ohm:g}
{holds}
.end
"""

# nodes of the wake deck that the dc deck does not have, or drives from a source of its own
WAKE_ONLY = {"selv", "level", "trimv", "codev", "g1r", "g0r", "t4r", "t3r", "t2r", "t1r", "t0r"}
DRIVEN = {"vdd", "vss", "vrefs", "pds", "g1s", "g0s", "t4s", "t3s", "t2s", "t1s", "t0s"}
HOLD_OHM = 1e-10
FREE_OHM = 1e15

# Each dc path starts at the woken state (code 0, START_UA) and only raises gain pins, one step
# from rail to rail: a pin that falls in a dc step sends newton into gmin stepping (about 10 s a
# time), and a pin held between the rails leaves the ladder's pin inverters at their trip point.
# Code 2 therefore has a path of its own, which starts again from the woken state.
GAIN_PATHS = ((0, 1, 3), (0, 2))
START_UA = 10.0

# paths of the trim search, of the corner at the chosen trim and of the corner at nominal trim
PLANS = {
    "search": (((0, 3),), (10.0,)),
    "corner": (GAIN_PATHS, INPUTS_UA),
    "untrimmed": (GAIN_PATHS, (10.0,)),
}


def gain_pins(code):
    return (code >> 1) & 1, code & 1


def dc_path(paths, inputs_ua):
    """Points of the dc paths, the point pairs that give each gain, and each path's span.

    Every path holds the woken state at its first point, lets go at the second (code 0,
    START_UA), then measures each input of a code not measured before by a chord of two points
    and moves to its next code, whose inputs run the other way. A point reached by a jump is
    repeated, and the chord takes the repeat. Returns
    ([(iin_ua, g1, g0, hold)], {(code, input_ua): (low index, high index)},
    [(first index, last index)]), one span a path.
    """
    points, pairs, spans = [], {}, []

    # A point after a pin step or a move of more than a chord is solved twice, because Newton
    # leaves the first solve after a jump up to 0.06 % off in a chord gain (fast_hot).
    def add(point):
        last = points[-1]
        if point[1:3] != last[1:3] or abs(point[0] - last[0]) > 2.5 * STEP_UA:
            points.append(point)
        points.append(point)
        return len(points) - 1

    for codes in paths:
        if codes[0] != 0:
            raise ValueError(f"path {codes} does not start at the woken code 0")
        first = len(points)
        points.append((START_UA, *gain_pins(0), 1))
        points.append((START_UA, *gain_pins(0), 0))
        rising = True
        for number, code in enumerate(codes):
            if number:
                before, after = gain_pins(codes[number - 1]), gain_pins(code)
                if any(b > a for b, a in zip(before, after)):
                    raise ValueError(f"path {codes} lowers a gain pin from code {codes[number - 1]} to {code}")
                add((points[-1][0], *after, 0))
            if any(key[0] == code for key in pairs):
                continue
            for input_ua in sorted(inputs_ua, reverse=not rising):
                chord = (input_ua - STEP_UA, input_ua + STEP_UA)
                if not rising:
                    chord = chord[::-1]
                indices = [add((current, *gain_pins(code), 0)) for current in chord]
                pairs[(code, input_ua)] = (min(indices, key=lambda i: points[i][0]),
                                           max(indices, key=lambda i: points[i][0]))
            rising = not rising
        spans.append((first, len(points) - 1))
    return points, pairs, spans


def released(spans):
    """Index of the first point of each path that the hold has let go."""
    return [first + 1 for first, _ in spans]


def pwl_pairs(values):
    return ", ".join(f"{index}, {value:.9g}" for index, value in enumerate(values))


class Bench:
    """The trim testbench of one corner and mismatch sample, in one run folder."""

    def __init__(self, folder, header, netlist, root):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.root = root

    def deck(self, label, vdd, select_value, pd, nodeset="", vref="{vref}"):
        path = os.path.join(self.folder, f"trim_{label}.sp")
        with open(path, "w") as handle:
            handle.write(DECK.format(label=label, header=self.header, netlist=self.netlist,
                                     root=self.root, nodeset=nodeset, vdd=vdd, vref=vref, pd=pd,
                                     select=select_value))
        return path

    def dc_deck(self, label, points, held):
        """The dc deck of every path in points, holding the nodes of held (name: voltage)."""
        holds = []
        for number, (name, value) in enumerate(held.items()):
            holds.append(f"vhold{number} hold{number} 0 {value:.9g}")
            holds.append(f"shold{number} {name} hold{number} hold 0 holdsw on")
        path = os.path.join(self.folder, f"trim_{label}.sp")
        with open(path, "w") as handle:
            handle.write(DC_DECK.format(
                header=self.header, netlist=self.netlist, root=self.root, vdd=TRIM_VDD,
                g1=pwl_pairs([point[1] for point in points]),
                g0=pwl_pairs([point[2] for point in points]),
                iin=pwl_pairs([point[0] * 1e-6 for point in points]),
                hold=pwl_pairs([point[3] for point in points]), hold_ohm=HOLD_OHM, free_ohm=FREE_OHM,
                holds="\n".join(holds)))
        return path


class Sweeps:
    """The dc session of a sample: every path of PLANS, from whichever woken state it is given.

    The deck is loaded once, with the nodes of the first state; each later state moves the held
    voltages, the supply, the trim pins and the temperature by alter and option.
    """

    def __init__(self, bench, nodes, plans=PLANS, label="dc"):
        self.plans, columns = {}, []
        for name, (paths, inputs_ua) in plans.items():
            points, pairs, spans = dc_path(paths, inputs_ua)
            self.plans[name] = (len(columns), points, pairs, spans)
            columns += points
        self.held = sorted(name for name in nodes if name not in WAKE_ONLY | DRIVEN)
        if not self.held:
            raise measure.MeasureError("the woken state holds no node of the amplifier")
        deck = bench.dc_deck(label, columns, {name: nodes[name] for name in self.held})
        self.session = Session(deck, bench.folder, label)
        self.session.run(["set wr_singlescale", f"save {' '.join(COLUMNS)} v(path)"])

    def measure(self, label, plan, supply, temp, trim, nodes):
        """Table of the plan's paths at a supply, temperature and trim, from the state nodes."""
        missing = [name for name in self.held if name not in nodes]
        extra = [name for name in nodes if name not in WAKE_ONLY | DRIVEN and name not in self.held]
        if missing or extra:
            raise measure.MeasureError(
                f"{label}: the state's nodes differ from the first state's ({len(missing)} missing, {len(extra)} new)")
        offset, _, _, spans = self.plans[plan]
        commands = [f"alter vdd dc = {supply:.9g}"]
        commands += [f"alter vt{bit} dc = {supply * ((trim >> bit) & 1):.9g}" for bit in range(5)]
        commands += [f"alter vhold{number} dc = {nodes[name]:.9g}" for number, name in enumerate(self.held)]
        commands.append(f"option temp={temp}")
        self.session.run(commands)
        self.session.temp = temp
        return self.session.sweep(f"trim_{label}_sweep.txt", spans, offset)

    def close(self):
        self.session.close()


class Wake:
    """A transient out of power-down that stops to write its state and can then move the trim.

    The supply ramps up with PD held high and PD is then released, as on a tester. Starting
    from zero volts skips the power-down operating point, whose floating nodes send ngspice
    through gmin and source stepping for seconds at some corners.

    Moving the trim inside a dc sweep makes ngspice restart its operating point from scratch
    (the tap switches leave nodes of the tap tree floating between codes), which costs seconds
    a step. In the transient the trim settles in a fraction of a microsecond instead.
    """

    def __init__(self, bench, label, supply, temp, trim, visits, tries=HEADER_TRIES):
        self.bench = bench
        self.tries = tries
        self.session = None
        self.ramp_us = None
        self.wake(label, supply, temp, trim, visits)

    def wake(self, label, supply, temp, trim, visits):
        """Power up from zero at a supply, temperature and trim; the process is kept if it can."""
        self.label = label
        self.trim = trim
        self.supply = supply
        self.temp = temp
        self.attempts = 0
        self.power_up((visits + 1) * (1 + SETTLE_STOPS))

    def power_up(self, stop_count):
        """Wake at self.trim; a wake that stops on 'timestep too small' is tried again, the
        next of its tries each time, and the last stop fails the sample."""
        self.select = select(0, self.trim)
        while True:
            reltol, ramp_us, max_step = self.tries[self.attempts]
            self.attempts += 1
            name = f"{self.label}_wake" + ("" if self.attempts == 1 else f"{self.attempts}")
            try:
                self.start(stop_count, reltol, ramp_us, max_step, name)
                return
            except measure.MeasureError as error:
                if "too small" not in str(error) or self.attempts >= len(self.tries):
                    raise

    def start(self, stop_count, reltol, ramp_us, max_step, name):
        self.count = 0
        release_us = ramp_us + RELEASE_US - RAMP_US
        vdd = f"0 0 {ramp_us}u {self.supply:g}"
        pd = f"0 0 {ramp_us}u {self.supply:g} {release_us:g}u {self.supply:g} {release_us + 0.002:g}u 0"
        end = release_us + WAKE_US
        self.stops = [(end + k * VISIT_US) * 1e-6 for k in range(stop_count)]
        options = f"option temp={self.temp}" + (f" reltol={reltol:g}" if reltol else "")
        # The header's tolerance can't be restored in a running process, so a wake at that
        # tolerance and one with another ramp start a process of their own. A process that is
        # kept is woken again from zero by a new transient with uic.
        if self.session and reltol and ramp_us == self.ramp_us:
            commands = [f"alter @vdd[pwl] = [ {vdd} ]", f"alter @vpdn[pwl] = [ {pd} ]",
                        f"alter @vsel[pwl] = [ 0 {self.select} 1 {self.select} ]", options,
                        "delete all"]
        else:
            self.close()
            # the reference comes up with the supply, as it does on the die
            deck = self.bench.deck(name, f"pwl({vdd})", self.select, f"pwl({pd})",
                                   vref=f"pwl(0 0 {ramp_us}u {{vref}})")
            self.session = Session(deck, self.bench.folder, name)
            self.ramp_us = ramp_us
            # below threshold every switch is open and its nodes float, which stops the supply
            # ramp on 'timestep too small' at some samples; 1e12 ohm from each node keeps them
            # defined
            commands = [f"{options} rshunt=1e12", f"save v({NODES['in']}) v({NODES['g']})"]
        commands += [f"stop when time={stop:.6g}" for stop in self.stops]
        limit = f" 0 {max_step}" if max_step else ""
        commands.append(f"tran {TRAN_STEP} {self.stops[-1] + 1e-8:.6g}{limit} uic")
        try:
            self.session.run(commands)
            self.state = self.settled()
        except Exception:
            self.close()
            raise

    def write(self):
        self.count += 1
        name = f"trim_{self.label}_state{self.count}.txt"
        path = os.path.join(self.bench.folder, name)
        if os.path.exists(path):
            os.remove(path)
        trace = f"trim_{self.label}_g{self.count}.txt"
        trace_path = os.path.join(self.bench.folder, trace)
        if os.path.exists(trace_path):
            os.remove(trace_path)
        self.session.run([f"wrnodev {name}", f"wrdata {trace} v({NODES['g']})"])
        self.g_travel_mv = tail_travel_mv(*measure.read_table(trace_path, 2), TAIL_US * 1e-6)
        return read_nodes(path)

    def settled(self):
        """State at this stop, or at a later one while G still travels too far."""
        nodes = self.write()
        for _ in range(SETTLE_STOPS):
            if self.g_travel_mv <= G_TRAVEL_LIMIT_MV or self.count >= len(self.stops):
                break
            self.session.run(["resume"])
            nodes = self.write()
        return nodes

    def visit(self, trim):
        """Move to another trim code at 0 dB and return the state it settles to.

        A move that stops on 'timestep too small' powers the amplifier down and wakes it again
        at the new code, as a tester would, if a try is left.
        """
        if self.count >= len(self.stops):
            raise measure.MeasureError(f"{self.label}: no stop left for trim {trim}")
        # a ramp, not a step: a stepped source at a stop point leaves the solver no breakpoint
        # and stops the transient on 'timestep too small'
        now = self.stops[self.count - 1]
        ramp = (f"[ 0 {self.select} {now:.6g} {self.select} {now + EDGE_S:.6g} {select(0, trim)} ]")
        try:
            self.session.run([f"alter @vsel[pwl] = {ramp}", "resume"])
        except measure.MeasureError as error:
            self.close()
            if "too small" not in str(error) or self.attempts >= len(self.tries):
                raise
            left = len(self.stops) - self.count
            self.trim = trim
            self.power_up(left)
            return self.state
        self.select = select(0, trim)
        self.trim = trim
        self.state = self.settled()
        return self.state

    def close(self):
        if self.session:
            self.session.close()
        self.session = None


class Session:
    """One ngspice process in pipe mode, driven command by command."""

    def __init__(self, deck, folder, label, temp=None):
        self.folder = folder
        self.label = label
        self.temp = temp
        self.count = 0
        self.log = open(os.path.join(folder, f"trim_{label}.log"), "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", os.path.basename(deck)], cwd=folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def run(self, commands):
        """Send commands and return the lines ngspice printed for them."""
        self.count += 1
        marker = f"trim_step_{self.count}_done"
        for command in commands + [f"echo {marker}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            lowered = line.lower()
            if ("error" in lowered and "doing analysis" not in lowered) or "too small" in lowered \
                    or "aborted" in lowered:
                raise measure.MeasureError(f"{self.label}: ngspice: {line.strip()}")
            if line.strip() == marker:
                return lines
            lines.append(line)
        raise measure.MeasureError(f"{self.label}: ngspice ended before the step was done")

    def sweep(self, name, spans, offset=0):
        """Run each dc path of spans and return their table, one row a column.

        Every path is a dc sweep of its own, whose operating point starts from the held state;
        below COLD_C each point is reached from the same point at TRIM_TEMP. The deck's path
        runs offset points ahead of the indices of spans.
        """
        cold = self.temp is not None and self.temp < COLD_C
        tables = []
        for number, (first, last) in enumerate(spans):
            part = f"{name[:-4]}{number + 1}.txt" if name.endswith(".txt") else f"{name}{number + 1}"
            path = os.path.join(self.folder, part)
            if os.path.exists(path):
                os.remove(path)
            sweep = f"vpath {offset + first} {offset + last} 1"
            if cold:
                sweep = f"temp {TRIM_TEMP:g} {self.temp:g} {self.temp - TRIM_TEMP:g} {sweep}"
            self.run([f"dc {sweep}", f"wrdata {part} {' '.join(COLUMNS)} v(path)"])
            table = measure.read_table(path, 2 + len(COLUMNS))
            count = last - first + 1
            if cold:
                corner = np.isclose(table[0], self.temp, atol=1e-6)
                warm = np.isclose(table[0], TRIM_TEMP, atol=1e-6)
                if table.shape[1] != 2 * count or not np.array_equal(corner, ~warm) \
                        or not corner[1::2].all():
                    raise measure.MeasureError(f"{path}: the path does not alternate {TRIM_TEMP:g} C and {self.temp:g} C")
                table = table[:, corner]
            if table.shape[1] != count or \
                    not np.allclose(table[-1], np.arange(offset + first, offset + last + 1), atol=1e-6):
                raise measure.MeasureError(f"{path}: the path does not follow its {count} points")
            tables.append(np.vstack([table[-1:] - offset, table[1:-1]]))
        return np.concatenate(tables, axis=1)

    def close(self):
        if self.log.closed:
            return
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        finally:
            self.log.close()


def path_gains(table, points, pairs):
    """Chord gains of a dc path, with the state between the two points of each chord.

    Returns {(code, input_ua): (gain, state)}.
    """
    results = {}
    for key, (low, high) in pairs.items():
        step = (points[high][0] - points[low][0]) * 1e-6
        if step <= 0:
            raise measure.MeasureError(f"{key}: the chord has no width")
        gain = (table[1, high] - table[1, low]) / step
        state = {name: float(table[2 + index, [low, high]].mean()) for index, name in enumerate(STATE)}
        results[key] = (gain, state)
    return results


def counted(results, supply, where):
    """Gains of a path, after the state at every chord has passed its check."""
    gains = {}
    for (code, input_ua), (gain, state) in sorted(results.items()):
        reason = check_state(state, supply)
        if reason:
            raise measure.MeasureError(f"{where}, code {code}, {input_ua:g} uA: {reason}")
        gains[(code, input_ua)] = gain
    return gains


def tail_travel_mv(time, value, tail_s):
    """Peak-to-peak travel of a waveform over its last tail_s, in mV."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2 or not np.all(np.isfinite(value)):
        raise measure.MeasureError("the wake's waveform of G is empty or garbled")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("the wake's waveform of G does not run forward in time")
    start = time[-1] - tail_s
    if time[0] > start:
        raise measure.MeasureError(f"the wake's waveform of G is shorter than {tail_s * 1e6:g} us")
    inside = time > start
    window = np.concatenate([[np.interp(start, time, value)], value[inside]])
    return 1e3 * float(window.max() - window.min())


def agree(woken, table, where, starts=(0,), g_travel_mv=0.0):
    """The first point of each path, at the woken code and input, must be the woken state itself.

    G may differ by as much more as it travelled over the end of the wake.
    """
    if not 0 <= g_travel_mv <= G_TRAVEL_LIMIT_MV:
        raise measure.MeasureError(
            f"{where}: the wake has not settled, G travelled {g_travel_mv:.2f} mV over its last {TAIL_US:g} us")
    for start in starts:
        for name in ("in", "g", "x", "iout"):
            value = table[2 + STATE.index(name), start]
            allowed_mv = NODE_AGREEMENT_MV + (g_travel_mv if name == "g" else 0.0)
            if abs(value - woken[name]) > allowed_mv * 1e-3:
                raise measure.MeasureError(
                    f"{where}: operating point leaves the woken state, {name} at {value:.4f} V against {woken[name]:.4f} V")


def plan_gains(sweeps, label, supply, temp, trim, nodes, plan, g_travel_mv=0.0):
    """Gains of a plan's paths at one trim, from a state the wake reached at code 0 and 10 uA
    and checked.

    Returns {(code, input_ua): gain}.
    """
    woken = woken_state(nodes)
    reason = check_state(woken, supply)
    if reason:
        raise measure.MeasureError(f"{label}: woken state refused: {reason}")
    _, points, pairs, spans = sweeps.plans[plan]
    table = sweeps.measure(label, plan, supply, temp, trim, nodes)
    agree(woken, table, label, released(spans), g_travel_mv)
    return counted(path_gains(table, points, pairs), supply, label)


def gains_at(bench, label, supply, temp, trim, nodes, inputs_ua, paths=GAIN_PATHS, g_travel_mv=0.0):
    """Gains at one trim from one woken state, in a dc session of its own."""
    sweeps = Sweeps(bench, nodes, {label: (paths, inputs_ua)}, label)
    try:
        return plan_gains(sweeps, label, supply, temp, trim, nodes, label, g_travel_mv)
    finally:
        sweeps.close()


def trim_search(sweeps, wake):
    """Trim code chosen by the trim procedure from gains that the wake and dc sweeps measure.

    The wake starts at nominal trim and visits each further code the search asks for.
    """
    def gains_at_trim(code_trim):
        nodes = wake.state if code_trim == NOMINAL_TRIM and not visited else wake.visit(code_trim)
        visited.append(code_trim)
        gains = plan_gains(sweeps, f"trim{code_trim}", TRIM_VDD, TRIM_TEMP, code_trim, nodes, "search",
                           g_travel_mv=wake.g_travel_mv)
        return {code: gains[(code, 10.0)] for code in (0, 3)}

    visited = []
    return trim.search(gains_at_trim)


def run():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    sim = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd())

    # at the trim's own supply and temperature the same wake carries on to the corner's codes
    same = vdd == TRIM_VDD and temp == TRIM_TEMP
    wake, sweeps = None, None
    try:
        wake = Wake(sim, "trim", TRIM_VDD, TRIM_TEMP, NOMINAL_TRIM, trim.MAX_TRIM_POINTS + 1, TRIES)
        sweeps = Sweeps(sim, wake.state)
        chosen, predicted, table = trim_search(sweeps, wake)
        if not same:
            wake.wake("corner", vdd, temp, chosen, 1)
            state = wake.state
        else:
            state = wake.visit(chosen)
        trimmed = plan_gains(sweeps, "corner", vdd, temp, chosen, state, "corner",
                             g_travel_mv=wake.g_travel_mv)
        if chosen == NOMINAL_TRIM:
            untrimmed = trimmed
        else:
            state = wake.visit(NOMINAL_TRIM)
            untrimmed = plan_gains(sweeps, "untrimmed", vdd, temp, NOMINAL_TRIM, state, "untrimmed",
                                   g_travel_mv=wake.g_travel_mv)
    finally:
        for process in (wake, sweeps):
            if process:
                process.close()

    def at(gains, input_ua):
        return {code: gains[(code, input_ua)] for code in range(4)}

    yield "code", chosen
    yield "code_predicted", predicted
    yield "code_margin", trim.code_margin(chosen)
    yield "trim_points", len(table)
    for input_ua, suffix in ((10.0, ""), (8.0, "_8ua"), (12.0, "_12ua")):
        for code, gain in at(trimmed, input_ua).items():
            yield f"error_code{code}{suffix}_pct", trim.error_pct(gain, code)
    yield "error_pct", abs(trim.worst_error_pct(at(trimmed, 10.0)))
    yield "error_untrimmed_pct", abs(trim.worst_error_pct(at(untrimmed, 10.0)))
    yield "error_8ua_pct", abs(trim.worst_error_pct(at(trimmed, 8.0)))
    yield "error_12ua_pct", abs(trim.worst_error_pct(at(trimmed, 12.0)))


def main():
    try:
        for name, value in run():
            measure.emit(name, value)
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"trim error: {error}", file=sys.stderr)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        measure.emit("cpu_s", usage.ru_utime + usage.ru_stime)
    return 0


if __name__ == "__main__":
    sys.exit(main())
