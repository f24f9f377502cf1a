import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet  # noqa: E402
import plot_gain  # noqa: E402

ROW = {"name": "bandwidth", "figure": "ac.bandwidth_mhz", "min": 10, "unit": "MHz",
       "about": "-3 dB bandwidth at 12 dB", "origin": "specification"}


def run_folder(tmp_path, lines, status="pass"):
    run = tmp_path / "run"
    (run / "spec" / "ac" / "tt").mkdir(parents=True)
    (run / "spec" / "ac" / "tt" / "cells.spice").write_text(
        "* The cells of bench ac\n* core, extracted by Magic\n.subckt core A B\n.ends\n* ladder\n")
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    report = {"checks": {"spec": {"items": [{"name": "bandwidth", "status": status}], "notes": []}}}
    return run, report


def test_known_row(tmp_path):
    run, report = run_folder(tmp_path, ["bandwidth,tt,26.09,MHz,schematic",
                                        "bandwidth,slow_hot,12.2,MHz,schematic",
                                        "bandwidth,fast_cold,38.1,MHz,schematic"])
    places, _ = datasheet.read_places(run / "spec" / "values.csv")
    lines = datasheet.characteristics([ROW], places, report, {}, run)
    assert lines == [["bandwidth", "-3 dB bandwidth at 12 dB", "12.2", "26.09", "38.1", ">= 10",
                      "MHz", "slow_hot", "extracted core", "met"]]
    text = datasheet.characteristics_text([ROW], places, report, {}, run, "specification")
    assert "   * - bandwidth\n     - -3 dB bandwidth at 12 dB\n     - 12.2\n" in text


def test_worst_in_both_orders():
    for samples in ({"tt": [3.0], "slow_hot": [1.0], "fast_hot": [5.0]},
                    {"fast_hot": [5.0], "slow_hot": [1.0], "tt": [3.0]}):
        figures = datasheet.summary(samples)
        assert (figures["min"], figures["min_at"]) == (1.0, "slow_hot")
        assert (figures["max"], figures["max_at"]) == (5.0, "fast_hot")
        assert figures["typ"] == 3.0
    assert datasheet.worst_place(ROW, datasheet.summary({"tt": [3.0], "slow_hot": [1.0]})) == "slow_hot"
    upper = dict(ROW, min=None, max=2.5)
    assert datasheet.worst_place(upper, datasheet.summary({"tt": [3.0], "slow_hot": [1.0]})) == "tt"
    assert datasheet.summary({"tt sample 1": [0.2], "tt sample 2": [0.9]})["max_at"] == "tt sample 2"


def test_row_without_values_is_not_met(tmp_path):
    run, report = run_folder(tmp_path, ["other,tt,1,MHz,schematic"])
    places, _ = datasheet.read_places(run / "spec" / "values.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.characteristics([ROW], places, report, {}, run)
    report["checks"]["spec"]["items"][0]["status"] = "error"
    pending = {"tayvo:spec:bandwidth": "not run yet"}
    assert datasheet.characteristics([ROW], places, report, pending, run)[0][-1] == "open"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.status_of(dict(ROW, name="missing"), report, pending)


def test_garbled_or_missing_csv_fails(tmp_path):
    run, _ = run_folder(tmp_path, ["bandwidth,tt,fast,MHz,schematic"])
    with pytest.raises(datasheet.results_table.TableError):
        datasheet.read_places(run / "spec" / "values.csv")
    with pytest.raises(OSError):
        datasheet.read_places(tmp_path / "none.csv")
    assert datasheet.main(["--run", str(tmp_path / "none"), "--check"]) == 1


def test_stale_report_fails(tmp_path):
    source = tmp_path / "spice" / "core.spice"
    source.parent.mkdir()
    source.write_text(".subckt core\n.ends\n")
    run = tmp_path / "run"
    run.mkdir()
    report = {"inputs": {"spice/core.spice": datasheet.digest(source), "build/gds/core.gds": "0"}}
    (run / "report.json").write_text(json.dumps(report))
    assert datasheet.read_report(run, tmp_path)["inputs"] == report["inputs"]
    source.write_text(".subckt core\nx1 a b\n.ends\n")
    with pytest.raises(datasheet.DatasheetError, match="stale"):
        datasheet.read_report(run, tmp_path)
    (run / "report.json").write_text("{")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(run, tmp_path)


def test_spectrum_of_known_signal():
    t = np.linspace(0, 30e-6, 30001)
    y = 10e-6 + 2e-6 * np.sin(2 * math.pi * 100e3 * t) + 0.02e-6 * np.sin(2 * math.pi * 200e3 * t)
    f, amplitude = datasheet.spectrum(t, y, 100e3, 2)
    assert f[2] == pytest.approx(100e3)
    assert amplitude[2] == pytest.approx(2e-6, rel=1e-3)
    assert 20 * math.log10(amplitude[4] / amplitude[2]) == pytest.approx(-40, abs=0.05)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spectrum(t, y, 100e3, 4)


def test_generated_block():
    text = "a\n.. begin generated gain\nold\n.. end generated gain\nb\n"
    assert datasheet.replace_block(text, "gain", "new") == \
        "a\n.. begin generated gain\n\nnew\n\n.. end generated gain\nb\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block(text, "noise", "new")


def test_pedestal_not_yet_run(tmp_path):
    assert datasheet.pedestals(tmp_path) is None
    assert datasheet.pedestal_text(None).startswith("Not yet run")
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"pedestal_ua_code{code} = {code / 10}\n"
                                                for code in range(4)))
    assert datasheet.pedestals(tmp_path) == {"tt": {0: 0.0, 1: 0.1, 2: 0.2, 3: 0.3}}
    (folder / "command.log").write_text("pedestal_ua_code0 = 0.1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pedestals(tmp_path)


def test_gain_table_read_and_garbled(tmp_path):
    path = tmp_path / "gain.csv"
    lines = ["corner,trim,code,input_ua,gain"]
    lines += [f"tt,17,{code},{input_ua},{1 + code}" for code in range(4) for input_ua in (12.0, 8.0)]
    path.write_text("\n".join(lines) + "\n")
    table, corner, code = plot_gain.read_gains(path)
    assert (corner, code) == ("tt", 17)
    assert table[2] == [(8.0, 3.0), (12.0, 3.0)]
    path.write_text("\n".join(lines[:-2]) + "\ntt,17,3,x,1\n")
    with pytest.raises(plot_gain.SweepError):
        plot_gain.read_gains(path)
    path.write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(plot_gain.SweepError):
        plot_gain.read_gains(path)
