"""The offset post script, on offset.txt files of known answer."""

import numpy as np
import pytest

from tayvo import benches, measure

OFFSETS_MV = (0.4, -0.9, 0.2, 0.1)


def rows(cold=False):
    """offset.txt as the deck writes it: scale, X, Y, IB's ids, code; at a cold corner each code
    has a group of three rows, at 100, 45 and -10 C, whose last is the corner's."""
    out = []
    for code, offset in enumerate(OFFSETS_MV):
        y = 0.03 * (1 + code)
        if cold:
            for temp, shift in ((100.0, 5e-3), (45.0, 2e-3), (-10.0, 0.0)):
                out.append((temp, y + offset * 1e-3 + shift, y, -12e-6, code))
        else:
            out.append((code, y + offset * 1e-3, y, -12e-6, code))
    return out


def figures(tmp_path, table):
    np.savetxt(tmp_path / "offset.txt", np.array(table))
    return dict(benches.offset(str(tmp_path)))


@pytest.mark.parametrize("cold", (False, True))
def test_known_offsets(tmp_path, cold):
    found = figures(tmp_path, rows(cold))
    for code, offset in enumerate(OFFSETS_MV):
        assert found[f"offset_code{code}_mv"] == pytest.approx(offset, abs=1e-9)
    # the worst is code 1, negative: its magnitude, in either order of the codes
    assert found["follower_mv"] == pytest.approx(0.9)
    assert found["ib_ua"] == pytest.approx(12.0)


def test_worst_in_both_orders(tmp_path):
    table = rows()
    table[3] = (3, 0.12 + 1.5e-3, 0.12, -12e-6, 3)
    assert figures(tmp_path, table)["follower_mv"] == pytest.approx(1.5)
    table[0] = (0, 0.03 - 2.0e-3, 0.03, -12e-6, 0)
    assert figures(tmp_path, table)["follower_mv"] == pytest.approx(2.0)


def test_bad_files_fail(tmp_path):
    cases = {
        "missing code": rows()[:3],
        "codes out of order": [rows()[k] for k in (0, 2, 1, 3)],
        "cold group without the corner last": [r if k != 11 else (45.0,) + r[1:] for k, r in enumerate(rows(True))],
        "cold group mixing codes": [r if k != 1 else r[:4] + (1,) for k, r in enumerate(rows(True))],
    }
    for name, table in cases.items():
        with pytest.raises(measure.MeasureError):
            figures(tmp_path, table)
    (tmp_path / "offset.txt").write_text("0 1 2\n")
    with pytest.raises(measure.MeasureError):
        dict(benches.offset(str(tmp_path)))
    (tmp_path / "offset.txt").unlink()
    with pytest.raises(measure.MeasureError):
        dict(benches.offset(str(tmp_path)))
