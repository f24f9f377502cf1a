"""VC1 trim procedure of Tayvo and its testbench.

The trim code is chosen from the gains at 0 and 12 dB measured at 1.2 V and 27 C, and is then
held while all four codes are measured at the corner's own supply and temperature. Both steps run
in one ngspice session, so that a mismatch sample is the same throughout.
"""

import os
import subprocess
import sys

from tayvo import measure

TRIM_CODES = range(32)
NOMINAL_TRIM = 16
TRIM_VDD = 1.2
TRIM_TEMP = 27.0
INPUTS_UA = (8.0, 10.0, 12.0)
STEP_UA = 0.1


def ideal_gain(code):
    return 10 ** (measure.GAIN_DB[code] / 20)


def error_pct(gain, code):
    return 100.0 * (gain / ideal_gain(code) - 1)


def choose_trim(table):
    """Trim code whose worse error of the 0 and 12 dB gains is smallest.

    table maps trim code to {gain code: measured gain}; a tie goes to the code nearer nominal.
    """
    if not table:
        raise measure.MeasureError("empty trim table")
    scores = {}
    for trim, gains in table.items():
        if 0 not in gains or 3 not in gains:
            raise measure.MeasureError(f"trim {trim}: the 0 or 12 dB gain is missing")
        scores[trim] = max(abs(error_pct(gains[0], 0)), abs(error_pct(gains[3], 3)))
    return min(scores, key=lambda trim: (round(scores[trim], 9), abs(trim - NOMINAL_TRIM), trim))


def search_trim(gains_of, coarse_step=4):
    """Trim code chosen from a coarse grid of codes and the codes around its best one.

    The worse of the 0 and 12 dB errors falls and then rises along the trim codes, because every
    code scales VC1 the same way, so the grid and its neighbourhood hold the best code of all 32.
    gains_of(trim) returns {gain code: gain} for codes 0 and 3.
    """
    table = {}
    for trim in sorted(set(range(0, len(TRIM_CODES), coarse_step)) | {len(TRIM_CODES) - 1}):
        table[trim] = gains_of(trim)
    best = choose_trim(table)
    for trim in range(max(0, best - coarse_step + 1), min(len(TRIM_CODES) - 1, best + coarse_step - 1) + 1):
        if trim not in table:
            table[trim] = gains_of(trim)
    return choose_trim(table), table


def worst_error_pct(gains):
    """Signed error of the code with the largest error magnitude."""
    return measure.worst_abs(error_pct(gain, code) for code, gain in gains.items())


def pin_sources(code, trim):
    """Commands that set the gain and trim pins through the bench's level sources."""
    if not 0 <= code <= 3 or trim not in TRIM_CODES:
        raise ValueError("code or trim out of range")
    return [f"alter vcode dc={code}", f"alter vtrim dc={trim}"]


def chord_gain(path):
    """Gain from a two-point dc sweep of the input: columns input, output current, M3 current."""
    sweep, iout, ib = measure.read_table(path, 3)
    if len(sweep) != 2 or sweep[1] <= sweep[0]:
        raise measure.MeasureError(f"{path}: expected a rising two-point sweep")
    return (iout[1] - iout[0]) / (sweep[1] - sweep[0]), 0.5 * (ib[0] + ib[1])


DECK = """tayvo trim search
.include {header}
.include {netlist}
.include {root}/spice/core.spice
.include {root}/spice/amp.spice
.include {root}/spice/tayvo.spice
.include {root}/benches/board.inc
.param code=0 trim=16 iinv=10u iamp=0
.include {root}/benches/pins.inc
vdd vdd 0 {{vdd}}
vss vss 0 0
vpdn pds 0 0
xrig in g1s g0s t4s t3s t2s t1s t0s pds vrefs iout vdd vss rig
.save i(v.xrig.vout) @n.xrig.xdut.xamp.xcore.xsh.xm3.nsg13_lv_nmos[ids]
.end
"""


class Session:
    """One ngspice process in pipe mode, driven command by command."""

    def __init__(self, deck, folder):
        self.folder = folder
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.log = open(os.path.join(folder, "trim.log"), "w")

    def run(self, commands):
        self.count += 1
        marker = f"trim_step_{self.count}_done"
        for command in commands + [f"echo {marker}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        for line in self.process.stdout:
            self.log.write(line)
            if "error" in line.lower() and "doing analysis" not in line.lower():
                raise measure.MeasureError(f"ngspice: {line.strip()}")
            if line.strip() == marker:
                return
        raise measure.MeasureError("ngspice ended before the step was done")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        finally:
            self.log.close()


def sweep_commands(name, code, trim, input_ua):
    commands = pin_sources(code, trim)
    low = (input_ua - STEP_UA) * 1e-6
    high = (input_ua + STEP_UA) * 1e-6
    commands.append(f"dc iin {low:.6g} {high:.6g} {high - low:.6g}")
    commands.append(f"wrdata {name} i(v.xrig.vout) @n.xrig.xdut.xamp.xcore.xsh.xm3.nsg13_lv_nmos[ids]")
    return commands


def measure_gains(session, label, codes, trim, input_ua):
    commands = ["set wr_singlescale"]
    names = {}
    for code in codes:
        names[code] = f"{label}_t{trim}_c{code}_{input_ua:g}ua.txt"
        commands += sweep_commands(names[code], code, trim, input_ua)
    session.run(commands)
    results = {code: chord_gain(os.path.join(session.folder, name)) for code, name in names.items()}
    return {code: gain for code, (gain, ib) in results.items()}, results[codes[0]][1]


def condition(session, vdd, temp):
    session.run([f"option temp={temp}", f"alter vdd dc={vdd}", f"alter vlevel dc={vdd}", f"alter vref dc={os.environ.get('SIGNOFF_VREF', '0.5')}"])


def bench():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    deck = os.path.join(folder, "trim.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=os.environ["SIGNOFF_HEADER"],
                                 netlist=os.environ["SIGNOFF_NETLIST"], root=os.getcwd()))
    session = Session(deck, folder)
    try:
        # default transient fallback: a trim point whose operating point fails ends the run at once
        session.run(["optran 1 1 1 100n 10u 0"])
        condition(session, TRIM_VDD, TRIM_TEMP)
        chosen, _ = search_trim(lambda trim: measure_gains(session, "search", (0, 3), trim, 10.0)[0])

        condition(session, vdd, temp)
        untrimmed, _ = measure_gains(session, "untrimmed", (0, 1, 2, 3), NOMINAL_TRIM, 10.0)
        trimmed = {}
        for input_ua in INPUTS_UA:
            trimmed[input_ua], ib = measure_gains(session, "trimmed", (0, 1, 2, 3), chosen, input_ua)
            if input_ua == 10.0:
                bias = ib
    finally:
        session.close()

    yield "code", chosen
    for code in range(4):
        yield f"error_code{code}_pct", error_pct(trimmed[10.0][code], code)
    yield "error_pct", abs(worst_error_pct(trimmed[10.0]))
    yield "error_untrimmed_pct", abs(worst_error_pct(untrimmed))
    yield "error_8ua_pct", abs(worst_error_pct(trimmed[8.0]))
    yield "error_12ua_pct", abs(worst_error_pct(trimmed[12.0]))
    yield "ib_ua", 1e6 * bias


def main():
    try:
        for name, value in bench():
            measure.emit(name, value)
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"trim error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
