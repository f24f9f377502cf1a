"""Model testbench: block simulations fit the gain model, which is then held against the amplifier.

Every block deck and the amplifier run at the corner's supply and temperature in the same run
folder. The amplifier's incremental gains come from the trim testbench's woken state at nominal
trim, so the model meets the same circuit that the trim rows judge.
"""

import json
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

from tayvo import measure, model, trim, trim_bench

DECKS = os.path.join("benches", "blocks")
INPUT_UA = 10.0
MIRROR_WINDOW_V = 0.04
MIRROR_STEP_V = 0.005
DRAIN_LEVELS = np.arange(0.02, 0.1401, 0.01)
CONVEYOR_POINTS = 5
CONVEYOR_SPAN = 0.1
FIT_RMS_LIMIT = 0.01
NOISE_CORNER = "tt"
VALUE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")

# ngspice lines that mention an error but are not one
HARMLESS = ("vmax", "doing analysis")


class Run:
    """The decks of one corner and sample, written and simulated in the run folder."""

    def __init__(self, folder, header, netlist, root):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.root = root

    def deck(self, name, values, label=None):
        with open(os.path.join(self.root, DECKS, f"model_{name}.sp")) as handle:
            text = handle.read()
        values = dict(values, HEADER=self.header, NETLIST=self.netlist, ROOT=self.root)
        for key, value in values.items():
            text = text.replace(f"@{key}@", value if isinstance(value, str) else f"{value:.9g}")
        left = re.findall(r"@[A-Z0-9_]+@", text)
        if left:
            raise measure.MeasureError(f"model_{name}.sp: no value for {', '.join(sorted(set(left)))}")
        path = os.path.join(self.folder, f"model_{label or name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def simulate(self, name, values, wanted=(), label=None):
        """Run one deck in batch mode and return the values it printed as name = number."""
        path = self.deck(name, values, label)
        name = label or name
        for stale in [f for f in os.listdir(self.folder) if f.startswith(f"model_{name}") and f.endswith(".txt")]:
            os.remove(os.path.join(self.folder, stale))
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(self.folder, f"model_{name}.log"), "w") as handle:
            handle.write(log)
        for line in log.splitlines():
            lowered = line.lower()
            if any(word in lowered for word in HARMLESS):
                continue
            if "error" in lowered or "too small" in lowered or "aborted" in lowered:
                raise measure.MeasureError(f"model_{name}: ngspice: {line.strip()}")
            # the operating point must not come from ngspice's transient fallback
            if "transient op" in lowered or "optran" in lowered:
                raise measure.MeasureError(f"model_{name}: operating point from the transient fallback")
        if result.returncode != 0:
            raise measure.MeasureError(f"model_{name}: ngspice exited with {result.returncode}")
        printed = {}
        for line in log.splitlines():
            match = VALUE.match(line)
            if match:
                printed[match.group(1)] = float(match.group(2))
        for key in wanted:
            if key not in printed or not math.isfinite(printed[key]):
                raise measure.MeasureError(f"model_{name}: no value for {key}")
        return printed

    def table(self, name, columns):
        return measure.read_table(os.path.join(self.folder, name), columns)


def ladder(run):
    """VC1 at nominal trim and VC2 of each code."""
    values = run.simulate("ladder", {}, ["vc1", "vtap"] + [f"vc2_code{code}" for code in model.CODES])
    return values["vc1"], values["vtap"], [values[f"vc2_code{code}"] for code in model.CODES]


def bias(run, vtap, vc1, supply):
    """IB, IB4, the two ota bias currents and the overdrive current after a wake of the bias
    generator."""
    values = run.simulate("bias", {"VTAP": vtap, "VC1": vc1}, ["ib", "ib4", "ibv", "ibc", "iov", "rdy"])
    if values["rdy"] < 0.8 * supply:
        raise measure.MeasureError(f"bias generator not ready after its wake: RDY at {values['rdy']:.3f} V")
    if not 0 <= values["iov"] < 100e-6:
        raise measure.MeasureError(f"overdrive current out of range: {values['iov']:g} A")
    for name in ("ib", "ib4", "ibv", "ibc"):
        if not 1e-6 < values[name] < 100e-6:
            raise measure.MeasureError(f"bias current {name} out of range: {values[name]:g} A")
    return values


def mirror(run, vc1, currents, temp):
    """M1 and M2 fitted over the gate window around the working point."""
    target = currents["ib"] + currents["iov"] + model.INPUT_REFERENCE
    values = run.simulate("mirror", {"VC1": vc1, "TARGET": target, "IB4": currents["ib4"],
                                     "IBC": currents["ibc"]}, ["vg_work"])
    data = run.table("model_mirror.txt", 3)
    off = run.table("model_mirror_off.txt", 3)
    count = int(round(2 * MIRROR_WINDOW_V / MIRROR_STEP_V)) + 1
    if data.shape[1] != count * len(DRAIN_LEVELS) or off.shape[1] != len(DRAIN_LEVELS):
        raise measure.MeasureError("model_mirror: the sweep has the wrong number of points")
    gate = data[0].reshape(len(DRAIN_LEVELS), count)
    drain = np.repeat(DRAIN_LEVELS[:, None], count, axis=1)
    if not np.allclose(off[0], DRAIN_LEVELS, atol=1e-9):
        raise measure.MeasureError("model_mirror: the leakage sweep misses its drain levels")
    devices = {}
    fits = {}
    for index, name in ((1, "m1"), (2, "m2")):
        current = data[index].reshape(len(DRAIN_LEVELS), count) - off[index][:, None]
        gm = np.gradient(current, gate[0], axis=1)
        inner = slice(1, count - 1)
        device, rms = model.fit_triode(gate[:, inner].ravel(), drain[:, inner].ravel(),
                                       current[:, inner].ravel(), gm[:, inner].ravel(), temp)
        if rms > FIT_RMS_LIMIT:
            raise measure.MeasureError(f"{name}: triode fit misses by {100 * rms:.2f} % rms")
        devices[name] = device
        fits[name] = rms
    return devices, fits, values["vg_work"]


def vc1_path(run, vc1, vc2, currents):
    """Offsets of the vc1 driver and the shifter at zero input, and R_IN."""
    run.simulate("vc1", {"VC1": vc1, "VC2": vc2, "IB": currents["ib"], "IB4": currents["ib4"],
                         "IBV": currents["ibv"], "IBC": currents["ibc"]})
    table = run.table("model_vc1.txt", 4)
    inputs, driver, shifter, gate = table
    if len(inputs) != 2:
        raise measure.MeasureError("model_vc1: expected two input levels")
    r_in, shifter_zero = model.fit_line(inputs, shifter)
    return {"vos_driver": float(driver.mean()), "vos_shifter": shifter_zero, "r_in": r_in,
            "vg": float(gate.mean())}


def conveyor(run, vc1, levels, currents, targets):
    """Follower offset, RX, mirror ratio and mirror offset at each code, around its M2 current."""
    sweeps = []
    for code in model.CODES:
        low = targets[code] * (1 - CONVEYOR_SPAN)
        high = targets[code] * (1 + CONVEYOR_SPAN)
        step = (high - low) / (CONVEYOR_POINTS - 1)
        sweeps += [f"alter vy dc = {levels[code]:.9g}",
                   f"dc isink {low:.9g} {high + step / 2:.9g} {step:.9g}",
                   "let offset = v(x) - v(y)", "let iout = i(vout)",
                   f"wrdata model_conveyor_code{code}.txt offset iout"]
    run.simulate("conveyor", {"VC1": vc1, "IB4": currents["ib4"], "IBC": currents["ibc"],
                              "SWEEPS": "\n".join(sweeps)})
    out = {"vos_follower": [], "rx": [], "mirror_ratio": [], "mirror_offset": []}
    for code in model.CODES:
        i2, offset, iout = run.table(f"model_conveyor_code{code}.txt", 3)
        if len(i2) != CONVEYOR_POINTS:
            raise measure.MeasureError(f"model_conveyor: code {code} has {len(i2)} points")
        slope, intercept = model.fit_line(i2, offset)
        ratio, zero = model.fit_line(i2, iout)
        out["vos_follower"].append(intercept)
        out["rx"].append(-slope)
        out["mirror_ratio"].append(ratio)
        out["mirror_offset"].append(zero)
    return out


def m2_targets(params):
    """I2 of each code at the reference input, from the fitted devices alone."""
    return [model.operating_point(params, code, model.INPUT_REFERENCE)["i2"] for code in model.CODES]


def fit(run, supply, temp):
    vc1, vtap, levels = ladder(run)
    currents = bias(run, vtap, vc1, supply)
    devices, fits, vg_work = mirror(run, vc1, currents, temp)
    path = vc1_path(run, vc1, levels[0], currents)
    params = {"temp": temp, "vc1": vc1, "vc2": levels, "ib": currents["ib"], "iov": currents["iov"], **devices,
              "vos_driver": path["vos_driver"], "vos_shifter": path["vos_shifter"], "r_in": path["r_in"],
              "vos_follower": [0.0] * 4, "rx": [0.0] * 4, "mirror_ratio": [1.0] * 4,
              "mirror_offset": [0.0] * 4}
    params.update(conveyor(run, vc1, levels, currents, m2_targets(params)))
    model.checked(params)
    extra = {"vtap": vtap, "ib4": currents["ib4"], "ibv": currents["ibv"], "ibc": currents["ibc"],
             "m1_fit_rms": fits["m1"], "m2_fit_rms": fits["m2"], "vg_mirror": vg_work,
             "vg_vc1_path": path["vg"]}
    return params, extra


def read_raw(path):
    """Vectors of an ascii raw file of one point, as {name: value}."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no such raw file")
    with open(path) as handle:
        lines = handle.read().split("\n")
    try:
        count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
        points = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Points:"))
        start = lines.index("Variables:") + 1
        end = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise measure.MeasureError(f"{path}: not an ascii raw file")
    if points != 1 or end - start != count:
        raise measure.MeasureError(f"{path}: expected {count} vectors of one point")
    # names may hold spaces, fields are split by tabs
    names = [line.strip("\t").split("\t")[1] for line in lines[start:end]]
    fields = " ".join(lines[end + 1:]).split()
    if len(fields) != count + 1:
        raise measure.MeasureError(f"{path}: {len(fields) - 1} values for {count} vectors")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise measure.MeasureError(f"{path}: a value is not a number")
    if not all(math.isfinite(value) for value in values):
        raise measure.MeasureError(f"{path}: non-finite value")
    return dict(zip(names, values))


def subcircuit_lines(text, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and words[0][0].lower() == "x":
            lines.append(line)
    raise measure.MeasureError(f"no subcircuit {name} in the netlist")


def core_groups(text):
    """Noise group of each instance of an extracted core, from the nets it touches.

    Magic names the nets of a block by their hierarchical path, so the shifter's own nets begin
    with xsh_ and the follower's with xcc_xa_ or are its gate net xcc_gx.
    """
    groups = {}
    for line in subcircuit_lines(text, "core"):
        words = line.split()
        nets = [word.lower() for word in words[1:] if "=" not in word][:-1]
        if any(net.startswith("xsh_") for net in nets):
            group = "m3_m4"
        elif any(net.startswith("xcc_xa_") or net == "xcc_gx" for net in nets):
            group = "follower"
        elif "g" in nets and ("in" in nets or "x" in nets):
            group = "mirror"
        else:
            group = "other"
        groups[words[0].lower()] = group
    return groups


SCHEMATIC_CORE = (("xsh.", "m3_m4"), ("xcc.xa.", "follower"), ("xcc.xmx.", "follower"),
                  ("xmir.", "mirror"))
BLOCK_GROUPS = {"xlad": "vc1_tap", "xdrv": "vc1_driver", "xbias": "ib_source"}
AMPLIFIER = "xrig.xdut.xamp."


def noise_group(path, core):
    """Group of a device from its instance path: a block of the amplifier or a part of the core."""
    if not path.startswith(AMPLIFIER):
        return "other"
    inner = path[len(AMPLIFIER):]
    block, _, rest = inner.partition(".")
    if block != "xcore":
        return BLOCK_GROUPS.get(block, "other")
    for prefix, group in SCHEMATIC_CORE:
        if rest.startswith(prefix):
            return group
    return core.get(rest.split(".")[0], "other")


def device_noise(vectors):
    """Output noise density of each device path, the square root of its sources' summed squares.

    ngspice names a device's total onoise_<type>.<path>.<device> and its sources
    <total>_<source>. The totals must add up to onoise_spectrum, so a source counted twice or a
    device missed fails.
    """
    if "onoise_spectrum" not in vectors:
        raise measure.MeasureError("no onoise_spectrum in the noise vectors")
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for name in sorted(names):
        head, _, device = name.rpartition(".")
        if any(f"{head}.{device[:index]}" in names for index, letter in enumerate(device) if letter == "_"):
            continue
        path = head[len("onoise_"):].partition(".")[2]
        totals[path] = math.hypot(totals.get(path, 0.0), vectors[name])
    whole = math.sqrt(sum(value ** 2 for value in totals.values()))
    if not totals or abs(whole / vectors["onoise_spectrum"] - 1) > 1e-3:
        raise measure.MeasureError(f"device noise adds up to {whole:g}, not the {vectors['onoise_spectrum']:g} V/rtHz of the analysis")
    return totals


def grouped_noise(vectors, core):
    """Output noise density of each group, root sum of squares of its devices."""
    groups = {}
    for path, density in device_noise(vectors).items():
        group = noise_group(path, core)
        groups[group] = math.hypot(groups.get(group, 0.0), density)
    return groups


NOISE_OUTPUTS = {"out": "iout", "in": "in", "x": "xrig.xdut.x"}
NOISE_COMMANDS = """alter iin acmag=1
noise v({node}) iin lin 1 1meg 1meg 1
set filetype=ascii
write model_noise_{label}.raw"""
# printed from the operating point ahead of the first analysis
NOISE_POINT = """op
let v_in = v(in)
let v_x = v(xrig.xdut.x)
let ib = @n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[ids]
echo "v_in = $&v_in"
echo "v_x = $&v_x"
echo "ib = $&ib"
"""


def noise(run, netlist, woken, iov):
    """Input noise at 1 MHz and 12 dB from the .noise of the amplifier and from the model.

    Each output node gets a deck of its own, because ngspice fails on any analysis that follows
    a .noise with per-device contributions in the same run. The operating points start from the
    amplifier's woken state, which spares each deck seconds of gmin stepping.
    """
    nodeset = "\n".join(f".nodeset v({name})={value:.9g}" for name, value in woken.items()
                         if name.startswith("xrig.") or name in ("in", "pdn"))
    with open(netlist) as handle:
        core = core_groups(handle.read())
    groups = {}
    spectra = {}
    values = {}
    for label, node in NOISE_OUTPUTS.items():
        commands = NOISE_COMMANDS.format(node=node, label=label)
        if not values:
            commands = NOISE_POINT + commands
        printed = run.simulate("noise", {"NODESET": nodeset, "ANALYSIS": commands},
                               [] if values else ["v_in", "v_x", "ib"], label=f"noise_{label}")
        values = values or printed
        vectors = read_raw(os.path.join(run.folder, f"model_noise_{label}.raw"))
        groups[label] = grouped_noise(vectors, core)
        spectra[label] = vectors

    # the input noise of ngspice is the output noise over the gain from iin to the output
    out = spectra["out"]
    if out.get("inoise_spectrum", 0.0) <= 0:
        raise measure.MeasureError("model_noise_out: no input noise")
    transfer = out["onoise_spectrum"] / out["inoise_spectrum"]
    contributions = {name: groups["in"].get(name, 0.0) for name in model.NOISE_AT_IN}
    contributions.update({name: groups["x"].get(name, 0.0) for name in model.NOISE_AT_X})
    contributions.update({name: groups["out"].get(name, 0.0) / transfer for name in model.NOISE_CURRENT})
    for name, density in contributions.items():
        if density <= 0:
            raise measure.MeasureError(f"no noise from {name}: its devices were not found")
    i1 = values["ib"] + iov + model.INPUT_REFERENCE
    estimate = model.input_noise(contributions, i1, values["v_in"], values["v_x"])
    shares = {name: groups["out"][name] / transfer for name in sorted(groups["out"])}
    return out["inoise_spectrum"], estimate, contributions, shares, values


def amplifier(folder, header, netlist, root, supply, temp):
    """Incremental gain of each code at nominal trim from the woken amplifier."""
    bench = trim_bench.Bench(folder, header, netlist, root)
    wake = trim_bench.Wake(bench, "model", supply, temp, trim.NOMINAL_TRIM, 0)
    try:
        gains = trim_bench.gains_at(bench, "model", supply, temp, trim.NOMINAL_TRIM, wake.state, (INPUT_UA,))
    finally:
        wake.close()
    return [gains[(code, INPUT_UA)] for code in model.CODES], wake.state


def bench():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = os.getcwd()

    params, extra = fit(Run(folder, header, netlist, root), supply, temp)
    with open(os.path.join(folder, "model_params.json"), "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": supply, "params": params,
                   "extra": extra}, handle, indent=1)

    transistors, woken = amplifier(folder, header, netlist, root, supply, temp)
    gains = [model.incremental_gain(params, code) for code in model.CODES]
    for code in model.CODES:
        yield f"gain_model_code{code}", gains[code]
        yield f"gain_transistors_code{code}", transistors[code]
        yield f"delta_db_code{code}", model.delta_db(gains[code], transistors[code])
        yield f"pedestal_ua_code{code}", 1e6 * model.pedestal(params, code)
    yield "gain_delta_db", model.worst_delta_db(gains, transistors)

    yield "vc1_mv", 1e3 * params["vc1"]
    yield "ib_ua", 1e6 * params["ib"]
    yield "iov_ua", 1e6 * params["iov"]
    for name in ("m1", "m2"):
        device = params[name]
        yield f"{name}_beta_ma_v2", 1e3 * device["beta"]
        yield f"{name}_vt_mv", 1e3 * device["vt"]
        yield f"{name}_n", device["n"]
        yield f"{name}_theta_per_v", device["theta"]
        yield f"{name}_fit_rms_pct", 100 * extra[f"{name}_fit_rms"]
    yield "vos_driver_uv", 1e6 * params["vos_driver"]
    yield "vos_shifter_uv", 1e6 * params["vos_shifter"]
    yield "r_in_ohm", params["r_in"]
    for code in model.CODES:
        yield f"vos_follower_uv_code{code}", 1e6 * params["vos_follower"][code]
        yield f"rx_ohm_code{code}", params["rx"][code]
        yield f"mirror_ratio_code{code}", params["mirror_ratio"][code]
    yield "mirror_error_pct", 100 * max(abs(ratio - 1) for ratio in params["mirror_ratio"])

    # the noise row is typical only
    if os.environ.get("SIGNOFF_CORNER") == NOISE_CORNER:
        spectrum, estimate, contributions, shares, values = noise(Run(folder, header, netlist, root), netlist,
                                                                  woken, params["iov"])
        yield "noise_pa_rthz", 1e12 * spectrum
        yield "noise_estimate_pa_rthz", 1e12 * estimate
        for name in model.NOISE_AT_IN + model.NOISE_AT_X:
            yield f"noise_{name}_nv_rthz", 1e9 * contributions[name]
        for name, density in shares.items():
            yield f"noise_share_{name}_pa_rthz", 1e12 * density
        yield "noise_v_in_mv", 1e3 * values["v_in"]
        yield "noise_v_x_mv", 1e3 * values["v_x"]
        yield "noise_ib_ua", 1e6 * values["ib"]


def main():
    status = 0
    try:
        for name, value in bench():
            measure.emit(name, value)
    except (measure.MeasureError, model.ModelError, KeyError, OSError, ValueError) as error:
        print(f"model error: {error}", file=sys.stderr)
        status = 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        measure.emit("cpu_s", usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime)
    return status


if __name__ == "__main__":
    sys.exit(main())
