import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import latchup  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def gds(path, boxes, cell="top"):
    # boxes: (layer, x1, y1, x2, y2) in um
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, *box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def run(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "latchup.py"), *args], capture_output=True, text=True)


def measured(path):
    layout = db.Layout()
    layout.read(path)
    return latchup.farthest(*latchup.areas(layout, layout.top_cell()), layout.dbu)


def test_distance_above_one_tie(tmp_path):
    # the top edge of an area 2 to 30 um above a tie whose top is at 1 um is 29 um away
    path = gds(tmp_path / "one.gds", [*tie(0, 0, 10, 1), (ACTIV, 0, 2, 10, 30)])
    distance, where = measured(path)
    assert distance == pytest.approx(29.0, abs=0.02)
    assert where.y > 29
    result = run(path)
    assert result.returncode == 1 and "MISSED" in result.stdout


def test_middle_between_two_ties(tmp_path):
    # ties 38 um apart leave the middle 19 um from both (met); 40.71 um apart, 20.355 um (missed),
    # although both ends of the area are within 20 um of a tie
    near = gds(tmp_path / "near.gds", [*tie(0, 0, 10, 1), (ACTIV, 0, 2, 10, 38), *tie(0, 39, 10, 40)])
    assert measured(near)[0] == pytest.approx(19.0, abs=0.02)
    assert run(near).returncode == 0
    far = gds(tmp_path / "far.gds", [*tie(0, 0, 10, 1), (ACTIV, 0, 15, 10, 33), *tie(0, 41.71, 10, 42.49)])
    distance, where = measured(far)
    assert distance == pytest.approx(20.355, abs=0.02)
    assert where.y == pytest.approx(21.355, abs=0.5)
    assert run(far).returncode == 1


def test_distance_is_euclidean(tmp_path):
    # a 1 um square whose far corner is 13 um right of and 13 um above a tie's corner: 18.38 um
    path = gds(tmp_path / "corner.gds", [*tie(0, 0, 1, 1), (ACTIV, 13, 13, 14, 14)])
    assert measured(path)[0] == pytest.approx(18.385, abs=0.02)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_areas_in_either_order(tmp_path, order):
    areas = [(ACTIV, 0, 2, 10, 12), (ACTIV, 0, 2 + 30, 10, 2 + 47)]  # 11 and 18 um from the nearer tie
    ties = [*tie(0, 0, 10, 1), *tie(0, 30, 10, 31)]
    path = gds(tmp_path / "two.gds", [*ties, areas[order[0]], areas[order[1]]])
    distance, where = measured(path)
    assert distance == pytest.approx(18.0, abs=0.02)  # the second area's top, 49 - 31
    assert where.y > 40


def test_n_well_areas_are_left_out(tmp_path):
    # N+ in an n-well (70 to 90 um) is a well tie and is not measured; pSD active in the n-well
    # (63.5 to 64.5 um) is no substrate tie, so the area at 60 to 62 um is 61 um from the only tie
    path = gds(tmp_path / "well.gds", [*tie(0, 0, 10, 1), (ACTIV, 0, 2, 10, 5), (ACTIV, 0, 60, 10, 62),
                                       (NWELL, -1, 63, 11, 100), *tie(0, 63.5, 10, 64.5), (ACTIV, 0, 70, 10, 90)])
    assert measured(path)[0] == pytest.approx(61.0, abs=0.02)


def test_drawn_core_before_and_after_the_sink_bias_row(tmp_path):
    # the core as drawn, and with the deliberate bug that puts the sink bias back in the cascode row
    python = os.environ.get("PYTHON_EXE", sys.executable)
    for folder in ("layout", "spice"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    subprocess.run([python, str(tmp_path / "layout" / "core.py"), str(tmp_path / "good.gds")], check=True, capture_output=True)
    patch = os.path.join(ROOT, "tests", "faults", "sink_bias_in_cascode_row.patch")
    subprocess.run(["git", "apply", "-p1", patch], cwd=tmp_path, check=True, capture_output=True)
    subprocess.run([python, str(tmp_path / "layout" / "core.py"), str(tmp_path / "bad.gds")], check=True, capture_output=True)
    assert run(str(tmp_path / "good.gds"), "core").returncode == 0
    bad = run(str(tmp_path / "bad.gds"), "core")
    assert bad.returncode == 1 and "20.36 um" in bad.stdout


def test_bad_inputs_fail(tmp_path):
    assert run(str(tmp_path / "missing.gds")).returncode == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 10)
    assert run(str(garbled)).returncode == 1
    for boxes, reason in (([(ACTIV, 0, 2, 10, 30)], "no substrate tie"), (tie(0, 0, 10, 1), "no N+ active")):
        result = run(gds(tmp_path / "bad.gds", boxes))
        assert result.returncode == 1 and reason in result.stderr
    assert run(gds(tmp_path / "cell.gds", [*tie(0, 0, 10, 1), (ACTIV, 0, 2, 10, 5)]), "nocell").returncode == 1
    assert run().returncode == 1
