import numpy as np
import pytest

from tayvo import measure, trim, trim_bench


def test_select_snakes_through_codes():
    assert [trim_bench.select(code, 16) for code in range(4)] == [64, 65, 66, 67]
    assert [trim_bench.select(code, 15) for code in range(4)] == [63, 62, 61, 60]
    # neighbouring selects differ in one gain step or one trim step
    assert trim_bench.select(0, 15) + 1 == trim_bench.select(0, 16)
    for value in range(128):
        assert trim_bench.select(*trim_bench.unselect(value)) == value
    with pytest.raises(ValueError):
        trim_bench.select(4, 16)
    with pytest.raises(ValueError):
        trim_bench.select(0, 32)


def test_read_nodes(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("* written by wrnodev\n.ic v(in) = 0.0301\n.ic v(xrig.xdut.g) = 0.61\n")
    assert trim_bench.read_nodes(str(path)) == {"in": 0.0301, "xrig.xdut.g": 0.61}
    path.write_text(".ic v(in) = 0.03\n.ic v(g) 0.61\n")
    with pytest.raises(measure.MeasureError):
        trim_bench.read_nodes(str(path))
    path.write_text(".ic v(in) = -nan\n")
    with pytest.raises(measure.MeasureError):
        trim_bench.read_nodes(str(path))
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        trim_bench.read_nodes(str(path))
    with pytest.raises(measure.MeasureError):
        trim_bench.read_nodes(str(tmp_path / "missing.txt"))


def good_state():
    return {"rdy": 1.2, "pdi": 0.0, "in": 0.0301, "vc1": 0.0300, "g": 0.6}


def test_check_state_reasons():
    assert trim_bench.check_state(good_state(), 1.2) is None
    for name, value, word in (("rdy", 0.5, "ready"), ("pdi", 1.2, "powered down"),
                              ("in", 0.0350, "from VC1"), ("in", 0.0250, "from VC1"),
                              ("g", 1.15, "range"), ("g", 0.1, "range")):
        state = good_state()
        state[name] = value
        reason = trim_bench.check_state(state, 1.2)
        assert reason is not None and word in reason


def path_table(points, gains, state=None, offset_ua=0.0):
    """A dc path as wrdata writes it, from an amplifier of known gain at each code."""
    state = dict(state or good_state(), x=0.03, iout=0.05)
    rows = []
    for index, (current, g1, g0, _) in enumerate(points):
        code = 2 * round(g1) + round(g0)
        iout = gains[code] * (current + offset_ua) * 1e-6
        rows.append([index, iout] + [state[name] for name in trim_bench.STATE])
    return np.array(rows).T


def test_dc_path_starts_at_the_woken_state():
    points, pairs, spans = trim_bench.dc_path(trim_bench.GAIN_PATHS, trim_bench.INPUTS_UA)
    assert len(spans) == len(trim_bench.GAIN_PATHS)
    # the first point of a path holds the woken state and the second lets go at the same input
    for first, _ in spans:
        assert points[first] == (trim_bench.START_UA, 0, 0, 1)
        assert points[first + 1] == (trim_bench.START_UA, 0, 0, 0)
    assert trim_bench.released(spans) == [first + 1 for first, _ in spans]
    assert sum(point[3] for point in points) == len(spans)
    assert set(pairs) == {(code, current) for code in range(4) for current in trim_bench.INPUTS_UA}
    for (code, current), (low, high) in pairs.items():
        assert points[low][0] == pytest.approx(current - trim_bench.STEP_UA)
        assert points[high][0] == pytest.approx(current + trim_bench.STEP_UA)
        assert trim_bench.gain_pins(code) == points[low][1:3] == points[high][1:3]
        assert points[low][3] == points[high][3] == 0
        assert any(first <= low <= last and first <= high <= last for first, last in spans)
    assert spans[-1][1] == len(points) - 1


def test_dc_path_only_raises_pins_and_moves_them_at_a_held_input():
    points, _, spans = trim_bench.dc_path(trim_bench.GAIN_PATHS, trim_bench.INPUTS_UA)
    for first, last in spans:
        for before, after in zip(points[first:last], points[first + 1:last + 1]):
            assert all(a >= b for b, a in zip(before[1:3], after[1:3]))
            if before[1:3] != after[1:3]:
                assert before[0] == after[0]
    with pytest.raises(ValueError, match="lowers"):
        trim_bench.dc_path(((0, 3, 2),), (10.0,))
    with pytest.raises(ValueError, match="woken"):
        trim_bench.dc_path(((1, 3),), (10.0,))


def test_dc_path_solves_a_point_after_a_jump_twice():
    points, pairs, spans = trim_bench.dc_path(trim_bench.GAIN_PATHS, trim_bench.INPUTS_UA)
    # each chord's first point repeats the point before it, which the jump reached
    for low, high in pairs.values():
        first = min(low, high)
        assert points[first - 1] == points[first]
        assert points[max(low, high) - 1] != points[max(low, high)]
    # every pin step is repeated, and a point never three times but where a chord starts on it
    for start, last in spans:
        for index in range(start + 2, last + 1):
            before, point = points[index - 1], points[index]
            if before[1:3] != point[1:3]:
                assert points[index + 1] == point
    # the trim search: 0.1 uA from the woken input and 0.2 uA inside a chord are no jumps
    search, pairs, _ = trim_bench.dc_path(((0, 3),), (10.0,))
    assert search[2:] == [(9.9, 0, 0, 0), (10.1, 0, 0, 0), (10.1, 1, 1, 0), (10.1, 1, 1, 0),
                          (10.1, 1, 1, 0), (9.9, 1, 1, 0)]
    assert pairs == {(0, 10.0): (2, 3), (3, 10.0): (7, 6)}


def test_path_gains_known_answer():
    gains = (1.0, 1.585, 2.512, 3.981)
    points, pairs, _ = trim_bench.dc_path(trim_bench.GAIN_PATHS, trim_bench.INPUTS_UA)
    results = trim_bench.path_gains(path_table(points, gains, offset_ua=0.3), points, pairs)
    for code in range(4):
        for current in trim_bench.INPUTS_UA:
            assert results[(code, current)][0] == pytest.approx(gains[code], rel=1e-9)
    assert results[(2, 8.0)][1]["g"] == pytest.approx(0.6)
    # codes 2 and 3 swapped in the amplifier must show as swapped gains
    swapped = trim_bench.path_gains(path_table(points, (1.0, 1.585, 3.981, 2.512)), points, pairs)
    assert swapped[(3, 10.0)][0] == pytest.approx(2.512, rel=1e-9)


def wrdata_rows(table, first, last, temp=None):
    """The rows wrdata writes for points first to last: scale, COLUMNS, v(path); at a cold
    corner the scale is the temperature, TRIM_TEMP and the corner's in turn."""
    part = table[:, first:last + 1]
    rows = np.vstack([part[:1], part[1:], part[:1]])
    if temp is None:
        return rows
    warm = rows.copy()
    warm[1] *= 0.9
    warm[0], rows[0] = trim_bench.TRIM_TEMP, temp
    both = np.empty((rows.shape[0], 2 * rows.shape[1]))
    both[:, 0::2], both[:, 1::2] = warm, rows
    return both


def test_sweep_joins_its_paths_and_fails_on_a_short_or_garbled_one(tmp_path):
    points, _, spans = trim_bench.dc_path(((0, 1), (0, 2)), (10.0,))
    table = path_table(points, (1.0, 1.585, 2.512, 3.981))

    class FakeSession(trim_bench.Session):
        """Writes what wrdata would, with the last point cut from path `short` or path
        `garbled` written as one line; path `missing` writes nothing."""

        def __init__(self, temp=None, short=None, garbled=None, missing=None):
            self.folder = str(tmp_path)
            self.temp = temp
            self.faults = {"short": short, "garbled": garbled, "missing": missing}
            self.commands = []

        offset = 0
        slip = 0

        def run(self, commands):
            self.commands.append(commands[0])
            first, last = (int(word) - self.offset for word in commands[0].split()[-3:-1])
            number = [span[0] for span in spans].index(first) + 1
            part = tmp_path / commands[1].split()[1]
            if number == self.faults["missing"]:
                return []
            if number == self.faults["garbled"]:
                part.write_text("1 2 3\n")
                return []
            rows = wrdata_rows(table, first, last, self.temp if self.temp is not None and self.temp < 0 else None)
            rows[-1] += self.offset + self.slip
            cut = 1 if number == self.faults["short"] else 0
            np.savetxt(part, rows[:, :rows.shape[1] - cut].T)
            return []

    for temp in (None, 27.0, 100.0, -10.0):
        session = FakeSession(temp)
        assert np.array_equal(session.sweep("trim_x_sweep.txt", spans), table)
        # below COLD_C each point is reached from TRIM_TEMP, and only the corner's rows count
        assert all(("dc temp 27 -10 -37 " in command) == (temp == -10.0) for command in session.commands)
    # a plan further along the deck's path sweeps its own points and is indexed from its start
    for temp in (None, -10.0):
        session = FakeSession(temp)
        session.offset = 7
        assert np.array_equal(session.sweep("trim_x_sweep.txt", spans, offset=7), table)
        assert session.commands[0].endswith(f"vpath {7 + spans[0][0]} {7 + spans[0][1]} 1")
        session = FakeSession(temp)
        session.offset, session.slip = 7, -1
        with pytest.raises(measure.MeasureError, match="does not follow"):
            session.sweep("trim_x_sweep.txt", spans, offset=7)
    for temp in (None, -10.0):
        for fault in ("short", "garbled", "missing"):
            for number in (1, 2):
                with pytest.raises(measure.MeasureError):
                    FakeSession(temp, **{fault: number}).sweep("trim_x_sweep.txt", spans)
    # a cold session whose rows hold one temperature only must fail
    class OneTemperature(FakeSession):
        def run(self, commands):
            first, last = (int(word) for word in commands[0].split()[-3:-1])
            np.savetxt(tmp_path / commands[1].split()[1], wrdata_rows(table, first, last).T)
            return []

    with pytest.raises(measure.MeasureError, match="alternate"):
        OneTemperature(-10.0).sweep("trim_x_sweep.txt", spans)


def test_agree_refuses_a_moved_state():
    points, _, spans = trim_bench.dc_path(((0, 1), (0, 2)), (10.0,))
    table = path_table(points, (1.0, 1.585, 2.512, 3.981))
    starts = [first for first, _ in spans]
    woken = dict(good_state(), x=0.03, iout=0.05)
    trim_bench.agree(woken, table, "test", starts)
    woken["g"] += 0.01
    with pytest.raises(measure.MeasureError, match="g at"):
        trim_bench.agree(woken, table, "test", starts)
    # the second path must start at the woken state too
    woken["g"] -= 0.01
    table[2 + trim_bench.STATE.index("x"), starts[1]] += 0.01
    with pytest.raises(measure.MeasureError, match="x at"):
        trim_bench.agree(woken, table, "test", starts)


def settling(tail_mv, end_us=2.6, step_ns=10.0):
    """G of a wake that moves by tail_mv per 0.1 us at its end, as wrdata writes it."""
    time = np.arange(0.0, end_us + 1e-9, step_ns * 1e-3) * 1e-6
    return time, 0.7 + 1e-3 * tail_mv * time / 1e-7


def test_tail_travel_known_answer():
    # 1.5 mV per 0.1 us over a 0.2 us tail is 3.0 mV, rising or falling
    for sign in (1, -1):
        time, value = settling(sign * 1.5)
        assert trim_bench.tail_travel_mv(time, value, 0.2e-6) == pytest.approx(3.0, rel=1e-6)
    # a ring counts peak to peak, whichever of peak and valley comes first
    time = np.array([0.0, 2.40, 2.45, 2.50, 2.55, 2.60]) * 1e-6
    for ring in ((0.0, 4.0, 0.0, -1.0, 0.0, 0.5), (0.0, -1.0, 0.0, 4.0, 0.0, 0.5)):
        value = 0.7 + 1e-3 * np.array(ring)
        assert trim_bench.tail_travel_mv(time, value, 0.2e-6) == pytest.approx(5.0, rel=1e-6)
    # a ring before the tail does not count
    assert trim_bench.tail_travel_mv(time, 0.7 + 1e-3 * np.array([9.0, 0, 0, 0, 0, 0]), 0.1e-6) == 0.0


def test_tail_travel_refuses_a_short_or_garbled_waveform():
    time, value = settling(1.0, end_us=0.15)
    with pytest.raises(measure.MeasureError, match="shorter"):
        trim_bench.tail_travel_mv(time, value, 0.2e-6)
    time, value = settling(1.0)
    with pytest.raises(measure.MeasureError, match="forward"):
        trim_bench.tail_travel_mv(time[::-1], value[::-1], 0.2e-6)
    value[-3] = np.nan
    with pytest.raises(measure.MeasureError, match="garbled"):
        trim_bench.tail_travel_mv(time, value, 0.2e-6)
    with pytest.raises(measure.MeasureError, match="garbled"):
        trim_bench.tail_travel_mv(time[:1], value[:1], 0.2e-6)


def test_agree_allows_g_the_travel_left_in_the_wake():
    points, _, spans = trim_bench.dc_path(((0, 1), (0, 2)), (10.0,))
    table = path_table(points, (1.0, 1.585, 2.512, 3.981))
    starts = [first for first, _ in spans]
    for sign in (1, -1):
        # a healthy slow_hot wake: G 3 mV from its operating point, still moving 1.5 mV per 0.1 us
        woken = dict(good_state(), x=0.03, iout=0.05)
        woken["g"] += sign * 0.003
        with pytest.raises(measure.MeasureError, match="g at"):
            trim_bench.agree(woken, table, "test", starts)
        trim_bench.agree(woken, table, "test", starts, g_travel_mv=3.0)
        # a wrong state is further away than the wake still travels
        woken["g"] += sign * 0.003
        with pytest.raises(measure.MeasureError, match="g at"):
            trim_bench.agree(woken, table, "test", starts, g_travel_mv=3.0)
        # the allowance is G's alone
        woken = dict(good_state(), x=0.03 + sign * 0.003, iout=0.05)
        with pytest.raises(measure.MeasureError, match="x at"):
            trim_bench.agree(woken, table, "test", starts, g_travel_mv=3.0)
    # a wake still moving fast, or a travel that can't be, is refused even where G agrees
    woken = dict(good_state(), x=0.03, iout=0.05)
    for travel in (trim_bench.G_TRAVEL_LIMIT_MV + 0.1, -0.1, float("nan")):
        with pytest.raises(measure.MeasureError, match="not settled"):
            trim_bench.agree(woken, table, "test", starts, g_travel_mv=travel)


def test_wake_reads_its_state_and_the_travel_of_g(tmp_path):
    class FakeSession:
        def __init__(self, tail_mv, garbled=False):
            self.tail_mv = tail_mv
            self.garbled = garbled

        def run(self, commands):
            (tmp_path / commands[0].split()[1]).write_text(
                ".ic v(in) = 0.0301\n.ic v(xrig.xdut.g) = 0.61\n")
            trace = tmp_path / commands[1].split()[1]
            if self.garbled:
                trace.write_text("2.6e-06\n")
            else:
                np.savetxt(trace, np.array(settling(self.tail_mv)).T)
            return []

    wake = trim_bench.Wake.__new__(trim_bench.Wake)
    wake.bench = trim_bench.Bench(str(tmp_path), "header", "netlist", "root")
    wake.label, wake.count = "test", 0
    for tail_mv in (0.8, -2.0):
        wake.session = FakeSession(tail_mv)
        assert wake.write() == {"in": 0.0301, "xrig.xdut.g": 0.61}
        assert wake.g_travel_mv == pytest.approx(2 * abs(tail_mv), rel=1e-3)
    wake.session = FakeSession(1.0, garbled=True)
    with pytest.raises(measure.MeasureError):
        wake.write()


def test_wake_settles_longer_while_g_travels_too_far(tmp_path):
    class FakeSession:
        """A wake whose G travels tails_mv[k] per 0.1 us at its k-th stop."""

        def __init__(self, tails_mv):
            self.tails_mv = list(tails_mv)
            self.resumes = 0

        def run(self, commands):
            if commands == ["resume"]:
                self.resumes += 1
                return []
            (tmp_path / commands[0].split()[1]).write_text(".ic v(in) = 0.0301\n")
            np.savetxt(tmp_path / commands[1].split()[1], np.array(settling(self.tails_mv.pop(0))).T)
            return []

    def wake(tails_mv, stops=20):
        fake = trim_bench.Wake.__new__(trim_bench.Wake)
        fake.bench = trim_bench.Bench(str(tmp_path), "header", "netlist", "root")
        fake.label, fake.count, fake.stops = "test", 0, list(range(stops))
        fake.session = FakeSession(tails_mv)
        return fake

    limit = trim_bench.G_TRAVEL_LIMIT_MV
    # a large trim step travels 13 mV, then settles within one more stop
    settling_wake = wake([0.65 * limit, 0.2 * limit])
    settling_wake.settled()
    assert settling_wake.session.resumes == 1 and settling_wake.count == 2
    assert settling_wake.g_travel_mv == pytest.approx(0.4 * limit, rel=1e-3)
    # a settled wake does not carry on
    quiet = wake([0.45 * limit])
    quiet.settled()
    assert quiet.session.resumes == 0 and quiet.count == 1
    # a wake that never settles stops after SETTLE_STOPS more stops, still travelling too far
    moving = wake([limit] * (trim_bench.SETTLE_STOPS + 3))
    moving.settled()
    assert moving.session.resumes == trim_bench.SETTLE_STOPS
    assert moving.g_travel_mv > limit
    # nor past its last stop
    short = wake([limit] * 5, stops=2)
    short.settled()
    assert short.session.resumes == 1 and short.count == 2


def test_counted_refuses_a_bad_state():
    results = {(0, 10.0): (1.0, good_state())}
    assert trim_bench.counted(results, 1.2, "test") == {(0, 10.0): 1.0}
    state = good_state()
    state["rdy"] = 0.0
    results[(1, 10.0)] = (1.585, state)
    with pytest.raises(measure.MeasureError, match="code 1"):
        trim_bench.counted(results, 1.2, "test")


def fake_amplifier(common_pct, code_pct):
    """Gains of an amplifier whose VC1 tap is 109 + trim and whose errors are known."""
    taps = (125, 198, 314, 498)
    return {code_trim: {code: taps[code] / (109 + code_trim) * (1 + common_pct / 100)
                        * (1 + code_pct[code] / 100) for code in range(4)}
            for code_trim in trim.TRIM_CODES}


def test_trim_search_matches_full_table(monkeypatch):
    for common, code_pct in ((4.0, (0, 0, 0, 0)), (-7.0, (0, 0, 0, 1.6)), (11.0, (0, 0, 0, -2.0)),
                             (-12.0, (0, 0, 0, 0)), (0.0, (0, 0, 0, 0)), (1.0, (0, 0, 0, 5.0))):
        table = fake_amplifier(common, code_pct)

        class FakeWake:
            def __init__(self, bench, label, supply, temp, code_trim, visits):
                self.state = code_trim
                self.left = visits
                self.g_travel_mv = 0.5

            def visit(self, code_trim):
                assert self.left > 0
                self.left -= 1
                return code_trim

            def close(self):
                pass

        def fake_gains(sweeps, label, supply, temp, code_trim, nodes, plan, g_travel_mv=0.0):
            assert nodes == code_trim and g_travel_mv == 0.5 and plan == "search"
            return {(code, 10.0): table[code_trim][code] for code in range(4)}

        monkeypatch.setattr(trim_bench, "plan_gains", fake_gains)
        chosen, predicted, measured = trim_bench.trim_search(
            None, FakeWake(None, "trim", 1.2, 27, trim.NOMINAL_TRIM, trim.MAX_TRIM_POINTS - 1))
        assert chosen == trim.choose_trim(table)
        assert all(code in measured for code in trim.neighbours(chosen))
        assert len(measured) <= trim.MAX_TRIM_POINTS




def amplifier_state(**changes):
    """A wrnodev state of the wake deck: its own select nodes, the pins and three amplifier nodes."""
    nodes = {name: 0.0 for name in trim_bench.WAKE_ONLY}
    nodes.update({name: 1.2 for name in trim_bench.DRIVEN})
    nodes.update({"in": 0.0301, "xrig.xdut.g": 0.61, "xrig.xdut.x": 0.031})
    nodes.update(changes)
    return nodes


def test_dc_deck_holds_each_amplifier_node_at_the_first_point(tmp_path):
    bench = trim_bench.Bench(str(tmp_path), "header", "netlist", "root")
    points, _, spans = trim_bench.dc_path(trim_bench.GAIN_PATHS, (10.0,))
    deck = open(bench.dc_deck("dc", points, {"in": 0.0301, "xrig.xdut.g": 0.61})).read()
    assert "vhold0 hold0 0 0.0301\nshold0 in hold0 hold 0 holdsw on" in deck
    assert "vhold1 hold1 0 0.61\nshold1 xrig.xdut.g hold1 hold 0 holdsw on" in deck
    assert deck.count("holdsw on") == 2
    hold = [line for line in deck.splitlines() if line.startswith("bhold hold 0")][0]
    values = [float(value) for value in hold.split("pwl(v(path), ")[1].rstrip(")").split(", ")[1::2]]
    assert [index for index, value in enumerate(values) if value] == [first for first, _ in spans]


class RecordingSession:
    def __init__(self):
        self.commands = []
        self.sweeps = []
        self.temp = None

    def run(self, commands):
        self.commands.append(commands)
        return []

    def sweep(self, name, spans, offset=0):
        self.sweeps.append((name, spans, offset, self.temp))
        return "table"


def sweeps_for(nodes):
    sweeps = trim_bench.Sweeps.__new__(trim_bench.Sweeps)
    sweeps.plans, offset = {}, 0
    for name, (paths, inputs_ua) in trim_bench.PLANS.items():
        points, pairs, spans = trim_bench.dc_path(paths, inputs_ua)
        sweeps.plans[name] = (offset, points, pairs, spans)
        offset += len(points)
    sweeps.held = sorted(name for name in nodes if name not in trim_bench.WAKE_ONLY | trim_bench.DRIVEN)
    sweeps.session = RecordingSession()
    return sweeps


def test_sweeps_move_supply_trim_and_held_voltages_to_each_state():
    sweeps = sweeps_for(amplifier_state())
    assert sweeps.held == ["in", "xrig.xdut.g", "xrig.xdut.x"]
    # trim 21 is 10101: pins 4, 2 and 0 at the supply
    assert sweeps.measure("corner", "corner", 1.08, 100.0, 21, amplifier_state()) == "table"
    commands = sweeps.session.commands[-1]
    assert commands[0] == "alter vdd dc = 1.08"
    assert commands[1:6] == ["alter vt0 dc = 1.08", "alter vt1 dc = 0", "alter vt2 dc = 1.08",
                             "alter vt3 dc = 0", "alter vt4 dc = 1.08"]
    assert commands[6:9] == ["alter vhold0 dc = 0.0301", "alter vhold1 dc = 0.61", "alter vhold2 dc = 0.031"]
    assert commands[-1] == "option temp=100.0"
    offset, _, _, spans = sweeps.plans["corner"]
    assert offset == len(sweeps.plans["search"][1]) and offset > 0
    assert sweeps.session.sweeps[-1] == ("trim_corner_sweep.txt", spans, offset, 100.0)
    # trim 10 is 01010, and G and X swapped in the state are swapped in the held voltages
    sweeps.measure("trim10", "search", 1.2, 27.0, 10, amplifier_state(**{"xrig.xdut.g": 0.031, "xrig.xdut.x": 0.61}))
    commands = sweeps.session.commands[-1]
    assert commands[1:6] == ["alter vt0 dc = 0", "alter vt1 dc = 1.2", "alter vt2 dc = 0",
                             "alter vt3 dc = 1.2", "alter vt4 dc = 0"]
    assert commands[7:9] == ["alter vhold1 dc = 0.031", "alter vhold2 dc = 0.61"]
    assert sweeps.session.sweeps[-1][2] == 0


def test_sweeps_refuse_a_state_with_other_nodes():
    sweeps = sweeps_for(amplifier_state())
    missing = amplifier_state()
    del missing["xrig.xdut.x"]
    with pytest.raises(measure.MeasureError, match="1 missing"):
        sweeps.measure("corner", "corner", 1.08, 100.0, 21, missing)
    with pytest.raises(measure.MeasureError, match="1 new"):
        sweeps.measure("corner", "corner", 1.08, 100.0, 21, amplifier_state(**{"xrig.xdut.s": 0.03}))
    assert sweeps.session.commands == []
    # a state of pins and select nodes only can't be held
    bare = {name: 0.0 for name in trim_bench.WAKE_ONLY | trim_bench.DRIVEN}
    with pytest.raises(measure.MeasureError, match="no node"):
        trim_bench.Sweeps(trim_bench.Bench("folder", "header", "netlist", "root"), bare)


def test_wake_keeps_its_process_only_at_the_loose_tolerance(tmp_path, monkeypatch):
    started = []

    class FakeSession(RecordingSession):
        def __init__(self, deck, folder, label):
            super().__init__()
            started.append(open(deck).read())

        def close(self):
            pass

    monkeypatch.setattr(trim_bench, "Session", FakeSession)
    monkeypatch.setattr(trim_bench.Wake, "settled", lambda self: "state")
    wake = trim_bench.Wake(trim_bench.Bench(str(tmp_path), "header", "netlist", "root"),
                           "trim", 1.2, 27.0, 16, 2, trim_bench.TRIES)
    first = wake.session
    assert len(started) == 1 and "pwl(0 0 1.0u 1.2)" in started[0]
    assert first.commands[0][0] == "option temp=27.0 reltol=0.001 rshunt=1e12"
    assert first.commands[0][-1].endswith(" 0 10n uic")

    # the corner wakes the same process again from zero, at its own supply and temperature
    wake.wake("corner", 1.08, 100.0, 21, 1)
    assert wake.session is first and len(started) == 1
    commands = first.commands[-1]
    assert commands[0] == "alter @vdd[pwl] = [ 0 0 1.0u 1.08 ]"
    assert commands[1] == "alter @vpdn[pwl] = [ 0 0 1.0u 1.08 1.1u 1.08 1.102u 0 ]"
    assert commands[2] == f"alter @vsel[pwl] = [ 0 {trim_bench.select(0, 21)} 1 {trim_bench.select(0, 21)} ]"
    assert commands[3] == "option temp=100.0 reltol=0.001" and commands[4] == "delete all"
    assert len([command for command in commands if command.startswith("stop when")]) == 2 * (1 + trim_bench.SETTLE_STOPS)

    # after a stop the process is closed and the next try starts one at its own tolerance
    wake.close()
    wake.attempts = 1
    wake.power_up(4)
    assert len(started) == 2 and wake.session.commands[0][0] == "option temp=100.0 reltol=0.0005 rshunt=1e12"
    first = wake.session
    # the header's tolerance can't be restored in a running process, nor the ramp changed
    for attempt, ramp in ((2, "1.0u"), (3, "1.3u")):
        wake.attempts = attempt
        wake.power_up(4)
        assert wake.session is not first and len(started) == attempt + 1
        assert f"pwl(0 0 {ramp} 1.08)" in started[-1]
        assert wake.session.commands[0][0] == "option temp=100.0 rshunt=1e12"
        assert wake.session.commands[0][-1].endswith("e-06 uic") and " 0 10n" not in wake.session.commands[0][-1]
        first = wake.session


def test_wake_tries_again_only_after_a_stop(tmp_path, monkeypatch):
    class StoppingSession(RecordingSession):
        """The first `stops` processes stop their transient with `message`."""
        stops, message, count = 0, "", 0

        def __init__(self, deck, folder, label):
            super().__init__()
            type(self).count += 1
            self.number = type(self).count

        def run(self, commands):
            super().run(commands)
            if self.number <= self.stops:
                raise measure.MeasureError(f"wake: ngspice: {self.message}")
            return []

        def close(self):
            pass

    monkeypatch.setattr(trim_bench, "Session", StoppingSession)
    monkeypatch.setattr(trim_bench.Wake, "settled", lambda self: "state")
    bench = trim_bench.Bench(str(tmp_path), "header", "netlist", "root")
    StoppingSession.stops, StoppingSession.message = 2, "Timestep too small; time = 1.15e-06"
    wake = trim_bench.Wake(bench, "trim", 1.2, 27.0, 16, 2, trim_bench.TRIES)
    assert wake.attempts == 3 and wake.state == "state"
    assert (tmp_path / "trim_trim_wake3.sp").exists()
    # every try stops, so the sample fails
    StoppingSession.count, StoppingSession.stops = 0, len(trim_bench.TRIES)
    with pytest.raises(measure.MeasureError, match="too small"):
        trim_bench.Wake(bench, "trim", 1.2, 27.0, 16, 2, trim_bench.TRIES)
    # any other error fails at once
    StoppingSession.count, StoppingSession.stops, StoppingSession.message = 0, 1, "Error: no such vector"
    with pytest.raises(measure.MeasureError, match="no such vector"):
        trim_bench.Wake(bench, "trim", 1.2, 27.0, 16, 2, trim_bench.TRIES)
    # other benches keep the header's tolerance and the two ramps
    StoppingSession.count, StoppingSession.stops, StoppingSession.message = 0, 1, "Timestep too small"
    wake = trim_bench.Wake(bench, "model", 1.2, 27.0, 16, 0)
    assert wake.attempts == 2 and wake.session.commands[0][0] == "option temp=27.0 rshunt=1e12"
    assert wake.session.commands[0][-1].endswith("e-06 uic")


def test_gains_at_runs_one_state_in_a_session_of_its_own(tmp_path, monkeypatch):
    made = []

    class OneSession(RecordingSession):
        def __init__(self, deck, folder, label):
            super().__init__()
            self.label = label
            self.closed = False
            made.append((open(deck).read(), self))

        def sweep(self, name, spans, offset=0):
            self.sweeps.append((name, spans, offset, self.temp))
            points, _, _ = trim_bench.dc_path(trim_bench.GAIN_PATHS, (10.0,))
            state = dict(good_state(), x=0.031, iout=0.05)
            state["in"], state["g"] = 0.0301, 0.61
            return path_table(points, (1.0, 1.585, 2.512, 3.981), state)

        def close(self):
            self.closed = True

    monkeypatch.setattr(trim_bench, "Session", OneSession)
    bench = trim_bench.Bench(str(tmp_path), "header", "netlist", "root")
    nodes = {"in": 0.0301, "xrig.xdut.g": 0.61, "xrig.xdut.x": 0.031, "iout": 0.05,
             "xrig.xdut.xamp.vc1": 0.0300, "xrig.xdut.xamp.rdy": 1.2, "xrig.xdut.xamp.pdi": 0.0}
    gains = trim_bench.gains_at(bench, "model", 1.2, 27.0, 16, nodes, (10.0,))
    assert gains == pytest.approx({(code, 10.0): gain for code, gain in enumerate((1.0, 1.585, 2.512, 3.981))})
    deck, session = made[0]
    assert len(made) == 1 and session.label == "model" and session.closed
    assert (tmp_path / "trim_model.sp").exists() and deck.count("holdsw on") == len(nodes)
    assert session.sweeps[0][2] == 0
