"""Long records from the gain model: linearity over the input range and yield after trim.

Both fit the model with the model testbench (signoff sim ... model) and write their tables into
doc/model.rst between the markers of their section. Neither runs in CI.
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
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
# the trim is chosen at 1.2 V and 27 C on the corner's own process
TRIM_RUNS = {"tt": "tt", "slow_cold": "slow_cold", "slow_hot": "slow_cold", "fast_hot": "fast_hot",
             "fast_cold": "fast_hot"}
LINEARITY_UA = np.arange(0.0, 20.001, 0.5)
LINEARITY_COLUMNS_UA = (0.0, 5.0, 10.0, 15.0, 20.0)
DRAWS = 1000
SEED = 1
KIT_SAMPLES = 8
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


def trimmed_errors(trim_params, corner_params, sigmas, draws, seed):
    """Worst trimmed gain error of each draw at the corner, in %, and the trim codes chosen.

    A draw that the model cannot solve counts as a failed part, with an infinite error.
    """
    generator = np.random.default_rng(seed)
    errors = []
    codes = []
    failures = []
    for index in range(draws):
        sample = draw(trim_params, sigmas, generator)
        try:
            code = model_trim(sample)
            chip = at_trim(apply(trim_params, sample, corner_params), code)
            gains = {gain: model.incremental_gain(chip, gain) for gain in model.CODES}
            errors.append(abs(trim.worst_error_pct(gains)))
            codes.append(code)
        except (model.ModelError, measure.MeasureError) as error:
            errors.append(math.inf)
            failures.append(f"draw {index}: {error}")
    return np.array(errors), codes, failures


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

    sigmas = {}
    if "tt" in params:
        try:
            samples, sample_failures = kit_samples(os.path.join(root, "tt"), arguments.kit_samples)
            failures += sample_failures
            sigmas = fit_sigmas(params["tt"], samples)
        except (RecordError, OSError) as error:
            failures.append(f"sigmas: {error}")

    rows = []
    for corner in CORNERS:
        if not sigmas or corner not in params or TRIM_RUNS[corner] not in trim_params:
            rows.append([corner, "fails"] + [""] * (3 + len(PERCENTILES)))
            continue
        errors, codes, draw_failures = trimmed_errors(trim_params[TRIM_RUNS[corner]], params[corner],
                                                      sigmas, arguments.draws, SEED)
        failures += [f"{corner} {failure}" for failure in draw_failures]
        rows.append(yield_row(corner, errors, codes))
        print(" ".join(rows[-1]), flush=True)

    text = [f"Written by ``make yield`` from the model. Each corner's parameters come from the model "
            f"testbench at that corner (extracted core, nominal devices), and the trim code of each "
            f"draw is chosen by the trim procedure from the model's 0 and 12 dB gains with the "
            f"parameters of the same process at 1.2 V and 27 C. {arguments.draws} draws a corner, seed "
            f"{SEED}. Errors are the worst of the four codes at 10 uA, in percent."]
    if sigmas:
        text.append(f"Mismatch sigmas from {arguments.kit_samples} kit samples at tt:")
        text.append(table(["term", "sigma"], [
            ["M2 over M1 beta", f"{100 * sigmas['beta']:.3f} %"],
            ["M2 minus M1 VT", f"{1e3 * sigmas['vt']:.3f} mV"],
            ["VC1 driver offset", f"{1e3 * sigmas['vos_driver']:.3f} mV"],
            ["M3/M4 offset", f"{1e3 * sigmas['vos_shifter']:.3f} mV"],
            ["follower offset", f"{1e3 * sigmas['vos_follower']:.3f} mV"],
            ["conveyor mirror ratio", f"{100 * sigmas['mirror']:.3f} %"],
            ["ladder ratio VC2/VC1", f"{100 * sigmas['ladder']:.3f} %"]]))
    text.append(table(["corner", f"within {LIMIT_PCT:g} % (%)", "worst %"]
                      + [f"p{share} %" for share in PERCENTILES] + ["trim codes"], rows))
    shown = failures[:10]
    more = f" and {len(failures) - len(shown)} more" if len(failures) > len(shown) else ""
    text.append("Failures: " + ("; ".join(shown) + more if failures else "none") + ".")
    text.append(f"CPU time of the record: {cpu_seconds() - start:.0f} s.")
    replace_section(arguments.doc, "yield", "\n\n".join(text))
    print("\n\n".join(text))
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tayvo.model_records")
    parser.add_argument("record", choices=("linearity", "yield"))
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--kit-samples", type=int, default=KIT_SAMPLES)
    arguments = parser.parse_args(argv)
    try:
        return linearity(arguments) if arguments.record == "linearity" else yield_record(arguments)
    except (RecordError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
