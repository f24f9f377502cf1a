"""Long records: linearity over the input range and yield after trim from the gain model, and
the budget after trim from the mirror_gm and trim testbenches.

The model records fit the model with the model testbench (signoff sim ... model) and write their
tables into doc/model.rst, the budget into doc/drift.rst, each between the markers of its
section. None runs in CI.
"""

import argparse
import copy
import glob
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

from tayvo import measure, model, model_bench, trim

CONFIG = "signoff/tayvo.toml"
DOC = "doc/model.rst"
BUDGET_DOC = "doc/drift.rst"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
# the trim is chosen at 1.2 V and 27 C on the corner's own process
TRIM_RUNS = {"tt": "tt", "slow_cold": "slow_cold", "slow_hot": "slow_cold", "fast_hot": "fast_hot",
             "fast_cold": "fast_hot"}
LINEARITY_UA = np.arange(0.0, 20.001, 0.5)
LINEARITY_COLUMNS_UA = (0.0, 5.0, 10.0, 15.0, 20.0)
DRAWS = 1000
SEED = 1
KIT_SAMPLES = 8
# the sigmas are scaled to the spread of the trim bench's transistor samples at these corners
TRIM_SAMPLE_CORNERS = ("slow_hot", "fast_hot")
TRIM_SAMPLES = 20
TRIM_SAMPLE_ROOT = os.path.join("build", "trim_samples")
TRIM_SUFFIX = {8: "_8ua", 10: "", 12: "_12ua"}
FIT_DRAWS = 400
FIT_ROUNDS = 6
COMMON_GROUPS = ("beta", "vt", "vos_driver", "vos_shifter", "mirror")
LIMIT_PCT = 2.5
PERCENTILES = (50, 90, 99)


class RecordError(Exception):
    pass


def simulate(corner, folder, at=()):
    """Model testbench at one corner, nominal devices; returns the fitted parameters or the failure."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0", "--out", folder]
    for setting in at:
        command += ["--at", setting]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(folder + ".log", "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    # signoff names the run folder after the corner and any --at settings
    paths = glob.glob(os.path.join(folder, "spec", "model", "*", "model_params.json"))
    if len(paths) != 1:
        raise RecordError(f"{' '.join(command)} wrote {len(paths)} parameter files (exit {result.returncode}), see {folder}.log")
    with open(paths[0]) as handle:
        data = json.load(handle)
    params = data["params"]
    model.checked(params)
    return params


def replace_section(path, name, text):
    """Put text between the '.. begin NAME' and '.. end NAME' comment lines of a document."""
    with open(path) as handle:
        document = handle.read()
    begin, end = f".. begin {name}\n", f".. end {name}\n"
    if document.count(begin) != 1 or document.count(end) != 1 or document.index(begin) > document.index(end):
        raise RecordError(f"{path}: no single '{begin.strip()}' ... '{end.strip()}' section")
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    with open(path, "w") as handle:
        handle.write(head + begin + "\n" + text.rstrip("\n") + "\n\n" + end + tail)


def table(header, rows):
    """A simple reStructuredText table."""
    cells = [header] + rows
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


# linearity

def linearity_rows(params):
    """Per code: incremental gains at LINEARITY_COLUMNS_UA, pedestal, and the largest departure of
    IOUT from the line through its ends over LINEARITY_UA, in % of the output span."""
    rows = []
    failures = []
    for code in model.CODES:
        row = [f"{measure.GAIN_DB[code]:g} dB"]
        for input_ua in LINEARITY_COLUMNS_UA:
            try:
                row.append(f"{model.incremental_gain(params, code, 1e-6 * input_ua):.4f}")
            except model.ModelError as error:
                row.append("fails")
                failures.append(f"{measure.GAIN_DB[code]:g} dB at {input_ua:g} uA: {error}")
        try:
            row.append(f"{1e6 * model.pedestal(params, code):.3f}")
            output = np.array([model.output_current(params, code, 1e-6 * value) for value in LINEARITY_UA])
            line = output[0] + (output[-1] - output[0]) * LINEARITY_UA / LINEARITY_UA[-1]
            row.append(f"{100 * np.max(np.abs(output - line)) / abs(output[-1] - output[0]):.3f}")
        except model.ModelError as error:
            row += ["fails", "fails"]
            failures.append(f"{measure.GAIN_DB[code]:g} dB over 0 to 20 uA: {error}")
        rows.append(row)
    return rows, failures


def linearity(arguments):
    folder = os.path.join("build", "linearity", "tt")
    start = cpu_seconds()
    try:
        params = simulate("tt", folder)
        rows, failures = linearity_rows(params)
    except (RecordError, model.ModelError, KeyError, ValueError) as error:
        rows, failures = [], [str(error)]
    header = ["code"] + [f"{value:g} uA" for value in LINEARITY_COLUMNS_UA] + ["pedestal uA", "INL %"]
    text = ["Written by ``make linearity`` from the model, with the parameters that the model "
            "testbench fitted at tt (extracted core, nominal devices). Columns give the incremental "
            "gain at each input, the output current at zero input, and the largest departure of IOUT "
            "from the straight line through its values at 0 and 20 uA, in percent of that span."]
    if rows:
        text.append(table(header, rows))
    text.append("Failures: " + ("; ".join(failures) if failures else "none") + ".")
    text.append(f"CPU time of the record: {cpu_seconds() - start:.0f} s.")
    replace_section(arguments.doc, "linearity", "\n\n".join(text))
    print("\n\n".join(text))
    return 1 if failures else 0


# yield

def mismatch_header(header, seed):
    """The nominal header with the kit's mismatch libraries and another seed."""
    text = re.sub(r"(\.lib\s+\S+cornerMOS(?:lv|hv)\.lib\s+mos_\w+?)(\s)", r"\1_mismatch\2", header)
    text = re.sub(r"(\.lib\s+\S+corner(?:RES|CAP)\.lib\s+(?:res|cap)_\w+?)(\s)", r"\1_mismatch\2", text)
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if text.count("_mismatch") < 4 or count != 1:
        raise RecordError("the nominal header has no corner libraries or seed to change")
    return text


def kit_samples(folder, count):
    """Fitted parameters of count mismatch samples of the kit at tt, and those of nominal devices.

    The block decks of the model testbench are run again with the kit's mismatch libraries, one
    seed a sample. Each deck draws its own devices, so a sample is a draw of each block.
    """
    run_folder = os.path.join(folder, "spec", "model", "tt")
    with open(os.path.join(run_folder, "header.spice")) as handle:
        header = handle.read()
    netlist = os.path.join(run_folder, "cells.spice")
    environment = os.path.join(os.path.abspath(folder), "spice")
    os.environ.setdefault("PDK", "ihp-sg13g2")
    os.environ["SPICE_USERINIT_DIR"] = environment
    samples = []
    failures = []
    for seed in range(1, count + 1):
        sample_folder = os.path.abspath(os.path.join(folder, f"kit_sample_{seed}"))
        shutil.rmtree(sample_folder, ignore_errors=True)
        os.makedirs(sample_folder)
        sample_header = os.path.join(sample_folder, "header.spice")
        with open(sample_header, "w") as handle:
            handle.write(mismatch_header(header, seed))
        run = model_bench.Run(sample_folder, sample_header, os.path.abspath(netlist), os.getcwd())
        try:
            params, _ = model_bench.fit(run, trim.TRIM_VDD, trim.TRIM_TEMP)
            samples.append(params)
        except (measure.MeasureError, model.ModelError) as error:
            failures.append(f"kit sample {seed}: {error}")
    return samples, failures


def mismatch_terms(params):
    """The mismatch terms of one parameter set, as a flat mapping."""
    terms = {"beta": params["m2"]["beta"] / params["m1"]["beta"] - 1,
             "vt": params["m2"]["vt"] - params["m1"]["vt"],
             "vos_driver": params["vos_driver"], "vos_shifter": params["vos_shifter"]}
    for code in model.CODES:
        terms[f"vos_follower{code}"] = params["vos_follower"][code]
        terms[f"mirror{code}"] = params["mirror_ratio"][code]
        terms[f"ladder{code}"] = params["vc2"][code] / params["vc1"]
    return terms


SIGMA_GROUPS = {"beta": ["beta"], "vt": ["vt"], "vos_driver": ["vos_driver"],
                "vos_shifter": ["vos_shifter"],
                "vos_follower": [f"vos_follower{code}" for code in model.CODES],
                "mirror": [f"mirror{code}" for code in model.CODES],
                "ladder": [f"ladder{code}" for code in model.CODES[1:]]}


def fit_sigmas(nominal, samples):
    """Standard deviation of each mismatch term about the nominal fit, pooled over codes.

    Relative for beta, mirror ratio and ladder ratio, in volts for the rest. The spread about the
    nominal devices rather than about the sample mean, so a fit's own bias counts as mismatch.
    """
    if len(samples) < 2:
        raise RecordError(f"{len(samples)} kit samples fitted, at least 2 are needed")
    reference = mismatch_terms(nominal)
    sigmas = {}
    for group, keys in SIGMA_GROUPS.items():
        deviations = []
        for sample in samples:
            terms = mismatch_terms(sample)
            for key in keys:
                value = terms[key] - reference[key]
                if group in ("mirror", "ladder"):
                    value /= reference[key]
                deviations.append(value)
        sigmas[group] = math.sqrt(float(np.mean(np.square(deviations))))
    return sigmas


def draw(params, sigmas, generator):
    """One mismatch sample of a parameter set, as independent normal deviates.

    The follower and the conveyor mirror are the same devices at every code, so each gets one
    deviate for all codes. The ladder ratio of each code has its own taps and its own deviate.
    """
    sample = copy.deepcopy(params)
    sample["m2"]["beta"] *= 1 + sigmas["beta"] * generator.standard_normal()
    sample["m2"]["vt"] += sigmas["vt"] * generator.standard_normal()
    sample["vos_driver"] += sigmas["vos_driver"] * generator.standard_normal()
    sample["vos_shifter"] += sigmas["vos_shifter"] * generator.standard_normal()
    follower = sigmas["vos_follower"] * generator.standard_normal()
    mirror = sigmas["mirror"] * generator.standard_normal()
    for code in model.CODES:
        sample["vos_follower"][code] += follower
        sample["mirror_ratio"][code] *= 1 + mirror
        if code:
            sample["vc2"][code] *= 1 + sigmas["ladder"] * generator.standard_normal()
    return sample


def apply(nominal, sample, base):
    """The mismatch of sample (drawn about nominal) carried onto another parameter set."""
    out = copy.deepcopy(base)
    out["m2"]["beta"] = base["m2"]["beta"] * sample["m2"]["beta"] / nominal["m2"]["beta"]
    out["m2"]["vt"] = base["m2"]["vt"] + sample["m2"]["vt"] - nominal["m2"]["vt"]
    for key in ("vos_driver", "vos_shifter"):
        out[key] = base[key] + sample[key] - nominal[key]
    for code in model.CODES:
        out["vos_follower"][code] = base["vos_follower"][code] + sample["vos_follower"][code] - nominal["vos_follower"][code]
        out["mirror_ratio"][code] = base["mirror_ratio"][code] * sample["mirror_ratio"][code] / nominal["mirror_ratio"][code]
        out["vc2"][code] = base["vc2"][code] * sample["vc2"][code] / nominal["vc2"][code]
    return out


def at_trim(params, code):
    """Parameters with VC1 moved to another trim code: VC1 follows the tap count."""
    out = dict(params)
    out["vc1"] = params["vc1"] * (trim.TAP_FIRST + code) / trim.TAP_NOMINAL
    return out


def model_trim(params):
    """Trim code by the trim procedure, with the model's 0 and 12 dB gains at 10 uA for gains."""
    table = {}

    def measure_trim(code):
        table[code] = {gain: model.incremental_gain(at_trim(params, code), gain) for gain in (0, 3)}

    measure_trim(trim.NOMINAL_TRIM)
    chosen = trim.predict_trim(table[trim.NOMINAL_TRIM])
    while len(table) < trim.MAX_TRIM_POINTS:
        missing = [code for code in trim.neighbours(chosen) if code not in table]
        if not missing:
            break
        for code in missing:
            measure_trim(code)
        chosen = trim.choose_trim(table)
    return chosen


def trimmed_draws(trim_params, corner_params, sigmas, draws, seed):
    """Trim code and the four gains at the corner of each draw, and the draws that fail."""
    generator = np.random.default_rng(seed)
    outcomes = []
    failures = []
    for index in range(draws):
        sample = draw(trim_params, sigmas, generator)
        try:
            code = model_trim(sample)
            chip = at_trim(apply(trim_params, sample, corner_params), code)
            outcomes.append((code, {gain: model.incremental_gain(chip, gain) for gain in model.CODES}))
        except (model.ModelError, measure.MeasureError) as error:
            outcomes.append(None)
            failures.append(f"draw {index}: {error}")
    return outcomes, failures


def trimmed_errors(trim_params, corner_params, sigmas, draws, seed):
    """Worst trimmed gain error of each draw at the corner, in %, and the trim codes chosen.

    A draw that the model cannot solve counts as a failed part, with an infinite error.
    """
    outcomes, failures = trimmed_draws(trim_params, corner_params, sigmas, draws, seed)
    errors = []
    codes = []
    for outcome in outcomes:
        if outcome is None:
            errors.append(math.inf)
            continue
        code, gains = outcome
        errors.append(abs(trim.worst_error_pct(gains)))
        codes.append(code)
    return np.array(errors), codes, failures


# refit to the transistor samples

def read_figures(path):
    """The name = value lines of a bench log."""
    try:
        return measure.read_figures(path)
    except measure.MeasureError as error:
        raise RecordError(str(error))


def trim_samples(folder, corner, count):
    """Trim code and error of each code in each mismatch sample of the trim bench: "errors" at
    10 uA, "by_input" at each input, keyed by (code, input in uA).

    The trim bench is run when its folder holds no sample yet. Every sample must give its
    figures: one that stopped fails the record rather than leave the spread short.
    """
    runs = os.path.join(folder, "spec", "trim")
    if not glob.glob(os.path.join(runs, f"{corner}_sample_*")):
        command = ["signoff", "sim", CONFIG, "trim", "--corner", corner, "--samples", str(count), "-j", "1",
                   "--out", folder]
        result = subprocess.run(command, capture_output=True, text=True)
        with open(folder + ".log", "w") as handle:
            handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    samples = []
    for number in range(1, count + 1):
        log = os.path.join(runs, f"{corner}_sample_{number}", "command.log")
        if not os.path.isfile(log):
            raise RecordError(f"{log}: no such file, the trim bench did not run sample {number}")
        figures = read_figures(log)
        names = {(code, input_ua): f"error_code{code}{suffix}_pct" for code in model.CODES
                 for input_ua, suffix in TRIM_SUFFIX.items()}
        missing = [name for name in ["code"] + list(names.values()) if name not in figures]
        if missing:
            raise RecordError(f"{log}: no {', '.join(missing)}")
        samples.append({"code": int(figures["code"]),
                        "errors": [figures[names[(code, 10)]] for code in model.CODES],
                        "by_input": {key: figures[name] for key, name in names.items()}})
    return samples


def spread(codes, errors):
    """Mean, sigma and range of the trim codes, and sigma of e(12 dB) - e(0 dB), in %."""
    codes = np.asarray(codes, dtype=float)
    difference = np.array([error[3] - error[0] for error in errors])
    if codes.size < 2:
        raise RecordError(f"{codes.size} samples, at least 2 are needed for a spread")
    return {"code_mean": float(codes.mean()), "code_sigma": float(codes.std(ddof=1)),
            "code_low": int(codes.min()), "code_high": int(codes.max()),
            "difference_mean": float(difference.mean()), "difference_sigma": float(difference.std(ddof=1))}


def model_spread(trim_params, corner_params, sigmas, draws, seed):
    outcomes, failures = trimmed_draws(trim_params, corner_params, sigmas, draws, seed)
    if failures:
        raise RecordError(f"{len(failures)} draws failed while fitting the sigmas: {failures[0]}")
    codes = [code for code, _ in outcomes]
    errors = [[trim.error_pct(gains[code], code) for code in model.CODES] for _, gains in outcomes]
    return spread(codes, errors)


def scaled(sigmas, common, follower):
    out = dict(sigmas)
    for group in COMMON_GROUPS:
        out[group] = sigmas[group] * common
    out["vos_follower"] = sigmas["vos_follower"] * follower
    return out


def refit_sigmas(kit, targets, cases, draws=FIT_DRAWS, rounds=FIT_ROUNDS):
    """Kit sigmas scaled to the transistor samples' spread: the common terms (M1/M2, the VC1
    path, the conveyor mirror) by one factor, set by the sigma of the chosen trim code, and the
    follower offset by another, set by the sigma of e(12 dB) - e(0 dB).

    targets maps a corner to the spread of its transistor samples and cases to the trim and
    corner parameters of its draws. The two factors move together, so they are set in rounds,
    each from the root mean square over the corners of observed over drawn sigma.
    """
    common, follower = 1.0, 1.0
    for _ in range(rounds):
        sigmas = scaled(kit, common, follower)
        drawn = {corner: model_spread(*cases[corner], sigmas, draws, SEED) for corner in targets}
        code_ratio = [targets[corner]["code_sigma"] / drawn[corner]["code_sigma"] for corner in targets]
        difference_ratio = [targets[corner]["difference_sigma"] / drawn[corner]["difference_sigma"]
                            for corner in targets]
        common *= math.sqrt(float(np.mean(np.square(code_ratio))))
        follower *= math.sqrt(float(np.mean(np.square(difference_ratio))))
    sigmas = scaled(kit, common, follower)
    drawn = {corner: model_spread(*cases[corner], sigmas, draws, SEED) for corner in targets}
    return sigmas, common, follower, drawn


def yield_row(corner, errors, codes):
    finite = errors[np.isfinite(errors)]
    row = [corner, f"{100 * np.mean(errors <= LIMIT_PCT):.1f}"]
    row.append(f"{np.max(errors):.2f}" if np.all(np.isfinite(errors)) else "fails")
    row += [f"{np.percentile(finite, share):.2f}" for share in PERCENTILES]
    row.append(f"{min(codes)} to {max(codes)}" if codes else "none")
    return row


def yield_record(arguments):
    start = cpu_seconds()
    root = os.path.join("build", "yield")
    os.makedirs(root, exist_ok=True)
    failures = []
    params = {}
    for corner in CORNERS:
        try:
            params[corner] = simulate(corner, os.path.join(root, corner))
        except (RecordError, model.ModelError, KeyError) as error:
            failures.append(f"{corner}: {error}")
    trim_params = {}
    for corner in sorted(set(TRIM_RUNS.values())):
        try:
            trim_params[corner] = (params[corner] if corner == "tt" else
                                   simulate(corner, os.path.join(root, f"{corner}_trim"),
                                            (f"vdd={trim.TRIM_VDD:g}", f"temp={trim.TRIM_TEMP:g}")))
        except (RecordError, model.ModelError, KeyError) as error:
            failures.append(f"{corner} at 1.2 V and 27 C: {error}")

    kit = {}
    if "tt" in params:
        try:
            samples, sample_failures = kit_samples(os.path.join(root, "tt"), arguments.kit_samples)
            failures += sample_failures
            kit = fit_sigmas(params["tt"], samples)
        except (RecordError, OSError) as error:
            failures.append(f"sigmas: {error}")

    # the kit sigmas scaled to the trim bench's transistor samples
    sigmas = {}
    targets = {}
    drawn = {}
    if kit:
        try:
            for corner in TRIM_SAMPLE_CORNERS:
                samples = trim_samples(os.path.join(TRIM_SAMPLE_ROOT, corner), corner, arguments.trim_samples)
                targets[corner] = spread([sample["code"] for sample in samples],
                                         [sample["errors"] for sample in samples])
            cases = {corner: (trim_params[TRIM_RUNS[corner]], params[corner]) for corner in targets}
            sigmas, common, follower, drawn = refit_sigmas(kit, targets, cases, arguments.fit_draws)
        except (RecordError, OSError, KeyError) as error:
            failures.append(f"refit: {error}")

    rows = []
    for corner in CORNERS:
        if not sigmas or corner not in params or TRIM_RUNS[corner] not in trim_params:
            rows.append([corner, "fails"] + [""] * (3 + len(PERCENTILES)))
            continue
        errors, codes, draw_failures = trimmed_errors(trim_params[TRIM_RUNS[corner]], params[corner],
                                                      sigmas, arguments.draws, SEED)
        failures += [f"{corner} {failure}" for failure in draw_failures]
        if corner in targets and codes and (min(codes) > targets[corner]["code_low"]
                                            or max(codes) < targets[corner]["code_high"]):
            failures.append(f"{corner}: the draws choose trim codes {min(codes)} to {max(codes)}, the "
                            f"transistor samples {targets[corner]['code_low']} to {targets[corner]['code_high']}")
        rows.append(yield_row(corner, errors, codes))
        print(" ".join(rows[-1]), flush=True)

    text = [f"Written by ``make yield`` from the model. Each corner's parameters come from the model "
            f"testbench at that corner (extracted core, nominal devices), and the trim code of each "
            f"draw is chosen by the trim procedure from the model's 0 and 12 dB gains with the "
            f"parameters of the same process at 1.2 V and 27 C. {arguments.draws} draws a corner, seed "
            f"{SEED}. Errors are the worst of the four codes at 10 uA, in percent."]
    if sigmas:
        text.append(f"Mismatch sigmas: the kit's, fitted over {arguments.kit_samples} kit samples at tt, "
                    f"then scaled to the spread of {arguments.trim_samples} transistor samples of the trim "
                    f"bench at {' and '.join(TRIM_SAMPLE_CORNERS)}. The common terms (M1/M2, VC1 driver, "
                    f"M3/M4, conveyor mirror) take one factor ({common:.2f}), set by the sigma of the chosen "
                    f"trim code, and the follower offset another ({follower:.2f}), set by the sigma of "
                    f"e(12 dB) - e(0 dB) at 10 uA. Each factor is the root mean square over the corners of "
                    f"transistor over drawn sigma, in {FIT_ROUNDS} rounds of {arguments.fit_draws} draws.")
        names = [("M2 over M1 beta", "beta", 100, "%"), ("M2 minus M1 VT", "vt", 1e3, "mV"),
                 ("VC1 driver offset", "vos_driver", 1e3, "mV"), ("M3/M4 offset", "vos_shifter", 1e3, "mV"),
                 ("follower offset", "vos_follower", 1e3, "mV"), ("conveyor mirror ratio", "mirror", 100, "%"),
                 ("ladder ratio VC2/VC1", "ladder", 100, "%")]
        text.append(table(["term", "kit sigma", "refitted sigma"], [
            [label, f"{scale * kit[key]:.3f} {unit}", f"{scale * sigmas[key]:.3f} {unit}"]
            for label, key, scale, unit in names]))
        spreads = []
        for corner in targets:
            for source, values in (("transistors", targets[corner]), ("draws", drawn[corner])):
                spreads.append([corner, source, f"{values['code_low']} to {values['code_high']}",
                             f"{values['code_mean']:.1f}", f"{values['code_sigma']:.2f}",
                             f"{values['difference_mean']:+.2f}", f"{values['difference_sigma']:.2f}"])
        text.append(table(["corner", "from", "trim codes", "mean", "sigma", "e3-e0 mean %", "e3-e0 sigma %"],
                          spreads))
    text.append(table(["corner", f"within {LIMIT_PCT:g} % (%)", "worst %"]
                      + [f"p{share} %" for share in PERCENTILES] + ["trim codes"], rows))
    shown = failures[:10]
    more = f" and {len(failures) - len(shown)} more" if len(failures) > len(shown) else ""
    text.append("Failures: " + ("; ".join(shown) + more if failures else "none") + ".")
    text.append(f"CPU time of the record: {cpu_seconds() - start:.0f} s.")
    replace_section(arguments.doc, "yield", "\n\n".join(text))
    print("\n\n".join(text))
    return 1 if failures else 0


# budget after trim

BUDGET_ROOT = os.path.join("build", "budget")
MISMATCH_CORNERS = TRIM_SAMPLE_CORNERS
MISMATCH_SAMPLES = 10
BUDGET_INPUTS_UA = (8, 10, 12)
BUDGET_TERMS = (("tap placement", ("tap_placement",)), ("trim step", ("trim_step",)), ("ladder", ("ladder",)),
                ("VC1 path", ("vc1_path",)), ("follower", ("follower",)), ("gm2/gm1 over V(X)/V(IN)", ("gm_ratio",)),
                ("gate loop", ("gate_loop",)), ("RX", ("rx",)), ("IOUT mirror", ("iout_mirror",)),
                ("input share, rest", ("input_share", "rest")))
CROSS = "cross products"
BUDGET_LIMIT_PCT = 0.3
# where each bench's figures are: the trim command's log, mirror_gm's post, the drift deck's own log
BENCH_LOGS = {"trim": "command.log", "mirror_gm": "post.log", "drift": "run.log"}


def bench_runs(bench, folder, corner, samples=0, at=()):
    """Figures of each run of a bench at one corner, {sample: figures}, sample 0 without mismatch.

    The bench is run when the folder holds no run of it yet, and every run asked for must be
    there with its figures.
    """
    runs = os.path.join(folder, "spec", bench)
    name = BENCH_LOGS[bench]
    if not glob.glob(os.path.join(runs, "*", name)):
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples), "-j", "1",
                   "--out", folder]
        for setting in at:
            command += ["--at", setting]
        result = subprocess.run(command, capture_output=True, text=True)
        with open(folder + ".log", "w") as handle:
            handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    found = {}
    for log in glob.glob(os.path.join(runs, "*", name)):
        match = re.search(r"_sample_(\d+)$", os.path.basename(os.path.dirname(log)))
        found[int(match.group(1)) if match else 0] = read_figures(log)
    # a mismatch run of a bench with rows at nominal devices also runs those
    if samples:
        found.pop(0, None)
    expected = set(range(1, samples + 1)) if samples else {0}
    if set(found) != expected:
        raise RecordError(f"{runs}: runs {sorted(found)}, expected {sorted(expected)}")
    return found


def figure(figures, name, where):
    if name not in figures:
        raise RecordError(f"{where}: no {name}")
    return figures[name]


def budget_terms(mirror, trim_run, where):
    """Terms, their sum (the mirror_gm bench's own error) and the trim bench's error of each code
    and input, in %."""
    out = {}
    for code in model.CODES:
        for input_ua in BUDGET_INPUTS_UA:
            label = f"code{code}_{input_ua}ua"
            terms = {title: sum(figure(mirror, f"{name}_{label}_pct", where) for name in names)
                     for title, names in BUDGET_TERMS}
            # the factors multiply, so their products in pairs and more make up the difference
            # to the bench's error; they grow with the trim step and the VC1 path under mismatch
            total = figure(mirror, f"error_{label}_pct", where)
            terms[CROSS] = total - sum(terms.values())
            bench = figure(trim_run, f"error_code{code}{TRIM_SUFFIX[input_ua]}_pct", where)
            out[(code, input_ua)] = {"terms": terms, "sum": total, "trim": bench}
    return out


def budget_table(terms):
    header = ["term"] + [f"{measure.GAIN_DB[code]:g}/{input_ua}" for code in model.CODES
                         for input_ua in BUDGET_INPUTS_UA]
    keys = [(code, input_ua) for code in model.CODES for input_ua in BUDGET_INPUTS_UA]
    titles = [title for title, _ in BUDGET_TERMS] + [CROSS]
    rows = [[title] + [f"{terms[key]['terms'][title]:+.2f}" for key in keys] for title in titles]
    rows.append(["sum of the terms"] + [f"{terms[key]['sum']:+.2f}" for key in keys])
    rows.append(["trim bench"] + [f"{terms[key]['trim']:+.2f}" for key in keys])
    rows.append(["sum less trim bench"] + [f"{terms[key]['sum'] - terms[key]['trim']:+.2f}" for key in keys])
    return table(header, rows)


SHARES = (("gm ratio", "gm_ratio", "pct"), ("charge sheet", "charge_sheet", "pct"), ("mobility", "mobility", "pct"),
          ("series R", "series", "pct"), ("velocity", "velocity", "pct"), ("margin mV", "drain_margin", "mv"),
          ("margin UT", "drain_margin", "ut"), ("overdrive mV", "overdrive", "mv"))


def share_rows(corner, mirror, code, where):
    rows = []
    for input_ua in BUDGET_INPUTS_UA:
        row = [corner, f"{input_ua}"]
        for _, name, unit in SHARES:
            value = figure(mirror, f"{name}_code{code}_{input_ua}ua_{unit}", where)
            row.append(f"{value:+.2f}" if unit == "pct" else f"{value:.1f}")
        rows.append(row)
    return rows


def trimmed_runs(folder, corner, codes):
    """mirror_gm figures of each mismatch sample at its own trim code, {sample: figures}.

    codes maps each sample to the code that the trim bench chose for it. A bench run takes one
    trim code for all its samples, so the bench runs every sample at every code asked for, and
    each sample's own code is read back. The bench is run when the folder holds no run yet.
    """
    runs = os.path.join(folder, "spec", "mirror_gm")
    if not glob.glob(os.path.join(runs, "*", "post.log")):
        command = ["signoff", "sim", CONFIG, "mirror_gm", "--corner", corner, "--samples", str(max(codes)),
                   "-j", "1", "--at", "trim=" + ",".join(str(code) for code in sorted(set(codes.values()))),
                   "--out", folder]
        result = subprocess.run(command, capture_output=True, text=True)
        with open(folder + ".log", "w") as handle:
            handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    found = {}
    for log in glob.glob(os.path.join(runs, "*", "post.log")):
        match = re.search(r"_trim_(\d+)(?:\.0)?_sample_(\d+)$", os.path.basename(os.path.dirname(log)))
        if match and codes.get(int(match.group(2))) == int(match.group(1)):
            found[int(match.group(2))] = read_figures(log)
    missing = sorted(set(codes) - set(found))
    if missing:
        raise RecordError(f"{runs}: no run of sample {', '.join(map(str, missing))} at its trim code")
    return found


def mean_sigma(values):
    values = np.asarray(values, dtype=float)
    return f"{values.mean():+.2f} / {values.std(ddof=1):.2f}"


def budget(arguments):
    start = cpu_seconds()
    os.makedirs(BUDGET_ROOT, exist_ok=True)
    failures = []
    text = []
    shares = []
    worst = {}
    for corner in CORNERS:
        try:
            trim_run = bench_runs("trim", os.path.join(BUDGET_ROOT, f"trim_{corner}"), corner)[0]
            code = int(figure(trim_run, "code", f"trim at {corner}"))
            mirror = bench_runs("mirror_gm", os.path.join(BUDGET_ROOT, f"mirror_gm_{corner}"), corner,
                                at=(f"trim={code}",))[0]
            where = f"mirror_gm at {corner}"
            terms = budget_terms(mirror, trim_run, where)
            shares += share_rows(corner, mirror, 3, where)
        except RecordError as error:
            failures.append(f"{corner}: {error}")
            continue
        worst[corner] = max(abs(value["sum"] - value["trim"]) for value in terms.values())
        if worst[corner] > BUDGET_LIMIT_PCT:
            failures.append(f"{corner}: the terms miss the trim bench by {worst[corner]:.2f} %")
        text.append(f"{corner}, trim code {code} (runs ``build/budget/trim_{corner}`` and "
                    f"``build/budget/mirror_gm_{corner}``):")
        text.append(budget_table(terms))
    if worst:
        text.insert(0, "Written by ``python3 -m tayvo.model_records budget``. Each corner's trim bench ran "
                    "without mismatch (``signoff sim signoff/tayvo.toml trim --corner C --samples 0``), and the "
                    "mirror_gm bench at the code it chose (``--at trim=CODE``), both on the extracted core. "
                    "Columns are gain in dB over input in uA, figures in % of the gain. With their cross "
                    "products the terms add up to the mirror_gm bench's own chord error, which meets the "
                    "trim bench within " + ", ".join(f"{value:.2f} % at {corner}" for corner, value in
                                                     worst.items()) + ".")
    if shares:
        text.append("Where the ratio gm2/gm1 of the 12 dB code departs from V(X)/V(IN), from the same runs: "
                    "the ratio, then its shares, each the change when the mirror_gm bench takes one more effect "
                    "out of the model card of M1 and M2 alone (mobility reduction, velocity saturation, series "
                    "resistance), the charge sheet being what is left; then M2's saturation voltage over its "
                    "drain level, in mV and in UT, and its overdrive over VT. Shares in %.")
        text.append(table(["corner", "uA"] + [title for title, _, _ in SHARES], shares))

    for corner in MISMATCH_CORNERS:
        try:
            samples = trim_samples(os.path.join(TRIM_SAMPLE_ROOT, corner), corner, TRIM_SAMPLES)
            codes = {number: samples[number - 1]["code"] for number in range(1, MISMATCH_SAMPLES + 1)}
            trimmed = trimmed_runs(os.path.join(BUDGET_ROOT, f"mirror_gm_{corner}_trimmed"), corner, codes)
            point = (f"vdd={trim.TRIM_VDD:g}", f"temp={trim.TRIM_TEMP:g}")
            at_corner = bench_runs("mirror_gm", os.path.join(BUDGET_ROOT, f"mirror_gm_{corner}_samples"), corner,
                                   MISMATCH_SAMPLES)
            at_point = bench_runs("mirror_gm", os.path.join(BUDGET_ROOT, f"mirror_gm_{corner}_point_samples"),
                                  corner, MISMATCH_SAMPLES, point)
            drift_corner = bench_runs("drift", os.path.join(BUDGET_ROOT, f"drift_{corner}_samples"), corner,
                                      MISMATCH_SAMPLES)
            drift_point = bench_runs("drift", os.path.join(BUDGET_ROOT, f"drift_{corner}_point_samples"), corner,
                                     MISMATCH_SAMPLES, point)
        except RecordError as error:
            failures.append(f"{corner} samples: {error}")
            continue
        numbers = range(1, MISMATCH_SAMPLES + 1)
        rows = []
        misses = []
        for number in numbers:
            where = f"mirror_gm at {corner}, sample {number}"
            run = {f"error_code{code}{TRIM_SUFFIX[input_ua]}_pct": samples[number - 1]["by_input"][(code, input_ua)]
                   for code in model.CODES for input_ua in BUDGET_INPUTS_UA}
            try:
                terms = budget_terms(trimmed[number], run, where)
                drift = (figure(at_corner[number], "vc1_path_code0_10ua_pct", where)
                         - figure(at_point[number], "vc1_path_code0_10ua_pct", where))
            except RecordError as error:
                failures.append(str(error))
                continue
            miss = max(abs(value["sum"] - value["trim"]) for value in terms.values())
            misses.append(miss)
            rows.append([f"{number}", f"{codes[number]}"]
                        + [f"{terms[(code, 10)][key]:+.2f}" for code in (0, 3) for key in ("sum", "trim")]
                        + [f"{miss:.2f}", f"{terms[(0, 10)]['terms']['follower']:+.2f}",
                           f"{terms[(3, 10)]['terms']['follower']:+.2f}", f"{terms[(0, 10)]['terms']['VC1 path']:+.2f}",
                           f"{drift:+.2f}", f"{terms[(3, 10)]['terms']['input share, rest']:+.2f}"])
        if misses and max(misses) > BUDGET_LIMIT_PCT:
            failures.append(f"{corner}: under mismatch the terms miss the trim bench by up to {max(misses):.2f} %")
        text.append(f"{corner} under mismatch: the first {MISMATCH_SAMPLES} of the trim bench's {len(samples)} "
                    f"samples (``{TRIM_SAMPLE_ROOT}/{corner}``), and the mirror_gm bench with the same samples at "
                    f"each one's trim code (``build/budget/mirror_gm_{corner}_trimmed``). Both benches draw "
                    f"the amplifier's devices alike, so the samples match. The sum of the terms (the mirror_gm "
                    f"bench's error) and the trim bench's error at "
                    f"0 and 12 dB (10 uA), the worst miss over the 12 points, the follower at 0 and 12 dB, the "
                    f"VC1 path, its drift from 1.2 V, 27 C at nominal trim (``mirror_gm_{corner}_samples`` and "
                    f"``_point_samples``), and the rest at 12 dB, which holds M1/M2 mismatch. Figures in %.")
        text.append(table(["sample", "code", "e0 sum", "e0 trim", "e3 sum", "e3 trim", "worst miss",
                           "foll. 0", "foll. 12", "VC1 path", "VC1 drift", "rest 12"], rows))
        spreads = []
        for title, values in (
                ("VC1 path drift, mirror_gm", [figure(at_corner[number], "vc1_path_code0_10ua_pct", corner)
                                               - figure(at_point[number], "vc1_path_code0_10ua_pct", corner)
                                               for number in numbers]),
                ("VC1 path drift, drift bench", [figure(drift_corner[number], "vc1path_pct_code0", corner)
                                                 - figure(drift_point[number], "vc1path_pct_code0", corner)
                                                 for number in numbers]),
                ("follower at 0 dB", [figure(trimmed[number], "follower_code0_10ua_pct", corner) for number in numbers]),
                ("follower at 12 dB", [figure(trimmed[number], "follower_code3_10ua_pct", corner) for number in numbers]),
                ("e(12 dB) - e(0 dB), first samples", [samples[number - 1]["errors"][3] - samples[number - 1]["errors"][0]
                                                       for number in numbers]),
                ("e(12 dB) - e(0 dB), all samples", [sample["errors"][3] - sample["errors"][0] for sample in samples])):
            spreads.append([title, mean_sigma(values)])
        text.append(table(["10 uA", "mean / sigma %"], spreads))

    text.append("Failures: " + ("; ".join(failures) if failures else "none") + ".")
    text.append(f"CPU time of the record: {cpu_seconds() - start:.0f} s, not counting the runs it found in "
                f"build/.")
    replace_section(arguments.doc or BUDGET_DOC, "budget", "\n\n".join(text))
    print("\n\n".join(text))
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tayvo.model_records")
    parser.add_argument("record", choices=("linearity", "yield", "budget"))
    parser.add_argument("--doc")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--kit-samples", type=int, default=KIT_SAMPLES)
    parser.add_argument("--trim-samples", type=int, default=TRIM_SAMPLES)
    parser.add_argument("--fit-draws", type=int, default=FIT_DRAWS)
    arguments = parser.parse_args(argv)
    try:
        if arguments.record == "budget":
            return budget(arguments)
        arguments.doc = arguments.doc or DOC
        return linearity(arguments) if arguments.record == "linearity" else yield_record(arguments)
    except (RecordError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
