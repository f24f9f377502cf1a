import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import cpu_table  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def test_sums_runs_by_bench_and_corner(tmp_path):
    spec = tmp_path / "tayvo" / "spec"
    write(str(spec / "trim" / "slow_hot_sample_1" / "ngspice.cpu"), "cpu_s 10.5\ncpu_s 2.0\n")
    write(str(spec / "trim" / "slow_hot_sample_2" / "ngspice.cpu"), "cpu_s 20\n")
    write(str(spec / "trim" / "tt_sample_1" / "ngspice.cpu"), "cpu_s 3\n")
    write(str(spec / "ac" / "tt" / "ngspice.cpu"), "cpu_s 1.25\n")
    table = cpu_table.bench_table(str(spec))
    assert table[("trim", "slow_hot")] == [2, pytest.approx(32.5)]
    assert table[("trim", "tt")] == [1, pytest.approx(3.0)]
    assert table[("ac", "tt")] == [1, pytest.approx(1.25)]
    text = cpu_table.report([str(tmp_path / "tayvo")])
    assert "tayvo simulations: 37 s" in text


def test_untimed_or_garbled_run_fails(tmp_path):
    spec = tmp_path / "spec"
    os.makedirs(spec / "ac" / "tt")
    with pytest.raises(cpu_table.CpuError):
        cpu_table.bench_table(str(spec))
    write(str(spec / "ac" / "tt" / "ngspice.cpu"), "cpu_s fast\n")
    with pytest.raises(cpu_table.CpuError):
        cpu_table.bench_table(str(spec))
    write(str(spec / "ac" / "tt" / "ngspice.cpu"), "")
    with pytest.raises(cpu_table.CpuError):
        cpu_table.bench_table(str(spec))
    with pytest.raises(cpu_table.CpuError):
        cpu_table.bench_table(str(tmp_path / "missing"))


def test_corner_names():
    assert cpu_table.corner_of("fast_cold_sample_12") == "fast_cold"
    assert cpu_table.corner_of("tt") == "tt"
    with pytest.raises(cpu_table.CpuError):
        cpu_table.corner_of("7")
