import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import crossings  # noqa: E402


def write_sample(run, name, errors, code=18, drop=None, garble=None):
    """A trim sample's log, with error e + code/10 + input/100 at code and input unless given."""
    folder = run / "spec" / "trim" / name
    folder.mkdir(parents=True)
    lines = [f"code = {code}", "code_predicted = 18"]
    for input_ua, suffix in crossings.TRIM_INPUTS:
        for gain_code in crossings.TRIM_CODES:
            value = errors.get((input_ua, gain_code), 0.1 * gain_code + 0.01 * input_ua)
            lines.append(f"error_code{gain_code}{suffix}_pct = {value:.6g}")
    lines = [line for line in lines if drop is None or not line.startswith(drop + " ")]
    if garble:
        lines = [f"{garble} = oops" if line.startswith(garble + " ") else line for line in lines]
    (folder / "command.log").write_text("\n".join(lines + ["cpu_s = 30"]) + "\n")


def test_worst_by_code_keeps_the_sign_in_both_orders(tmp_path):
    for first, second in (((-2.1, 1.3), (0.4, 1.9)), ((0.4, 1.9), (-2.1, 1.3))):
        run = tmp_path / f"run{first[0]}"
        write_sample(run, "slow_hot_sample_1", {(12.0, 3): first[0], (8.0, 0): first[1]})
        write_sample(run, "slow_hot_sample_2", {(12.0, 3): second[0], (8.0, 0): second[1]}, code=21)
        samples, failed = crossings.trim_samples(str(run))
        assert not failed and list(samples) == ["slow_hot sample 1", "slow_hot sample 2"]
        worst = crossings.worst_by_code(samples)
        owner = "slow_hot sample 1" if first[0] == -2.1 else "slow_hot sample 2"
        other = "slow_hot sample 2" if owner == "slow_hot sample 1" else "slow_hot sample 1"
        assert worst[(12.0, 3)] == (-2.1, owner)
        assert worst[(8.0, 0)] == (1.9, other)
        assert worst[(10.0, 2)][0] == pytest.approx(0.3)
        text, failures = crossings.trim_table([str(run)])
        assert not failures
        assert f"- -2.10 % ({owner})" in text
        assert "- 18 to 21" in text and "- 2 of 2" in text


def test_samples_sort_by_number(tmp_path):
    for number in (10, 2, 1):
        write_sample(tmp_path, f"tt_sample_{number}", {})
    samples, _ = crossings.trim_samples(str(tmp_path))
    assert list(samples) == ["tt sample 1", "tt sample 2", "tt sample 10"]


def test_over_the_limit_is_marked(tmp_path):
    write_sample(tmp_path, "tt_sample_1", {(12.0, 3): 2.6, (10.0, 0): -2.4})
    write_sample(tmp_path, "tt_sample_2", {})
    text, _ = crossings.trim_table([str(tmp_path)])
    assert "+2.60 % (tt sample 1) (over)" in text
    assert "-2.40 % (tt sample 1)\n" in text


def test_a_sample_without_values_fails_the_table(tmp_path, capsys):
    write_sample(tmp_path, "tt_sample_1", {})
    write_sample(tmp_path, "tt_sample_2", {}, drop="error_code2_12ua_pct")
    write_sample(tmp_path, "tt_sample_3", {}, garble="error_code0_pct")
    samples, failed = crossings.trim_samples(str(tmp_path))
    assert list(samples) == ["tt sample 1"]
    assert [name for name, _ in failed] == ["tt sample 2", "tt sample 3"]
    assert "error_code2_12ua_pct" in failed[0][1] and "not a number" in failed[1][1]
    assert crossings.main(["crossings.py", "--trim-table", str(tmp_path)]) == 1
    assert "tt sample 2 gave no value" in capsys.readouterr().err


def test_missing_run_or_samples_fail(tmp_path):
    with pytest.raises(crossings.TrimError):
        crossings.trim_samples(str(tmp_path / "missing"))
    (tmp_path / "spec" / "trim" / "tt_sample_1").mkdir(parents=True)
    (tmp_path / "spec" / "trim" / "tt_sample_1" / "command.log").write_text("")
    with pytest.raises(crossings.TrimError, match="no sample gave a value"):
        crossings.trim_table([str(tmp_path)])
    assert crossings.main(["crossings.py", "--trim-table", str(tmp_path)]) == 1
    with pytest.raises(SystemExit):
        crossings.main(["crossings.py", "--samples", "1", "trim"])
