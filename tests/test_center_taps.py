import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import center_taps  # noqa: E402

from tayvo import measure  # noqa: E402

TAPS = (125, 198, 314, 500)
INPUTS = (8.0, 10.0, 12.0)


def flat(trim, code_pct=(0.0, 0.0, 0.0, 0.0)):
    return trim, {(code, current): code_pct[code] for code in range(4) for current in INPUTS}


def write_log(folder, trim, errors):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"code = {trim}", "code_predicted = 16"]
    for (code, current), value in errors.items():
        suffix = {10.0: "", 8.0: "_8ua", 12.0: "_12ua"}[current]
        lines.append(f"error_code{code}{suffix}_pct = {value}")
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def test_read_run_known_values(tmp_path):
    trim, errors = flat(17, (0.5, -0.25, 1.0, -2.0))
    assert center_taps.read_run(str(write_log(tmp_path / "run", trim, errors))) == (17, errors)


def test_read_run_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError, match="no trim testbench log"):
        center_taps.read_run(str(tmp_path / "absent"))
    trim, errors = flat(16)
    del errors[(3, 12.0)]
    folder = write_log(tmp_path / "short", trim, errors)
    with pytest.raises(measure.MeasureError, match="error_code3_12ua_pct"):
        center_taps.read_run(str(folder))
    folder = write_log(tmp_path / "garbled", *flat(16))
    (folder / "command.log").write_text((folder / "command.log").read_text().replace("= 0.0", "= nan?", 1))
    with pytest.raises(measure.MeasureError, match="not a number"):
        center_taps.read_run(str(folder))


def test_same_taps_change_nothing():
    run = flat(16, (0.3, -0.2, 0.1, -0.3))
    chosen, errors = center_taps.errors_with(run, run, TAPS, TAPS)
    assert chosen == 16
    assert errors == pytest.approx(run[1])


def test_higher_tap_moves_trim_up():
    # code 3 one percent high: the trim rises one step (125 to 126 units, -0.79 %) to share it
    point = flat(16)
    new = (125, 198, 314, 505)
    chosen, errors = center_taps.errors_with(point, point, TAPS, new)
    assert chosen == 17
    assert errors[(0, 10.0)] == pytest.approx(100 * (125 / 126 - 1), abs=1e-9)
    assert errors[(3, 10.0)] == pytest.approx(100 * (1.01 * 125 / 126 - 1), abs=1e-9)
    # one percent low: the trim falls instead
    chosen, _ = center_taps.errors_with(point, point, TAPS, (125, 198, 314, 495))
    assert chosen == 15


def test_worst_takes_the_larger_corner_in_both_orders():
    point = flat(16)
    small, large = flat(16, (0.5, 0, 0, 0)), flat(16, (0, 0, 0, -1.5))
    for runs in ({"tt": small, "slow_hot": large}, {"slow_hot": large, "tt": small}):
        (score, _), codes = center_taps.worst(runs, {"tt": point, "ss": point}, TAPS, TAPS)
        assert score == pytest.approx(1.5 / 2.0, abs=1e-3)
        assert codes == {"tt": 16, "slow_hot": 16}


def test_search_recentres_a_high_code():
    # the 12 dB code reads 1 % high everywhere: its tap falls from 500 to 495
    run = flat(16, (0, 0, 0, 1.0))
    score, taps, _ = center_taps.search({"tt": run}, {"tt": run}, TAPS)
    assert taps == (125, 198, 314, 495)
    assert score[0] < 0.05


def test_main_refuses_a_corner_without_its_trim_point(tmp_path, capsys):
    folder = write_log(tmp_path / "run", *flat(16))
    assert center_taps.main(["--corner", f"fast_hot={folder}", "--trim-point", f"tt={folder}"]) == 1
    assert "fast_hot" in capsys.readouterr().err
