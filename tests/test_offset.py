import numpy as np
import pytest

from tayvo import benches, measure

VDD = 1.2
EDGES = (3.6e-6, 5.6e-6, 7.6e-6)
EDGE_S = 20e-9


def pin(t, rises, falls=()):
    """A gain pin as the deck drives it: 20 ns ramps between the rails."""
    level = np.zeros_like(t)
    for start in rises:
        level += np.clip((t - start) / EDGE_S, 0, 1)
    for start in falls:
        level -= np.clip((t - start) / EDGE_S, 0, 1)
    return VDD * level


def record(offsets_uv=(22.0, 19.0, 15.7, 11.2), stop=9.6e-6, tau=0.2e-6, kick_uv=1500.0,
           rdy=VDD, pdi=0.0):
    """A woken amplifier stepped through codes 0 to 3, with X - VC2 settling after each edge."""
    t = np.unique(np.concatenate([np.arange(6.5e-10, stop, 10e-9), [stop],
                                  [edge + step for edge in EDGES for step in (0, 1e-9, EDGE_S)]]))
    t = t[t <= stop]
    g1 = pin(t, [EDGES[1]])
    g0 = pin(t, [EDGES[0], EDGES[2]], [EDGES[1]])
    codes = np.searchsorted(EDGES, t, side="left")
    since = t - np.concatenate([[1.1e-6], EDGES])[codes]
    offset = np.array(offsets_uv)[codes] + kick_uv * np.exp(-np.maximum(since, 0) / tau)
    y = 0.03 + 0.03 * codes
    x = y + 1e-6 * offset
    ib = np.full_like(t, -12.19e-6)
    return np.array([t, x, y, ib, np.full_like(t, rdy), np.full_like(t, pdi), g1, g0])


def write(folder, table):
    path = folder / "offset.txt"
    path.write_text("\n".join(" ".join(f"{value:.12e}" for value in row) for row in table.T) + "\n")


def figures(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return dict(benches.offset(str(folder)))


def test_reads_each_code_after_it_settles(tmp_path, monkeypatch):
    write(tmp_path, record())
    found = figures(tmp_path, monkeypatch)
    for code, value in enumerate((22.0, 19.0, 15.7, 11.2)):
        assert found[f"offset_code{code}_mv"] == pytest.approx(value * 1e-3, abs=2e-4)
    assert found["follower_mv"] == pytest.approx(0.022, abs=2e-4)
    assert found["ib_ua"] == pytest.approx(12.19)


def test_worst_code_keeps_its_magnitude(tmp_path, monkeypatch):
    write(tmp_path, record(offsets_uv=(100.0, -20.0, -400.0, 50.0)))
    assert figures(tmp_path, monkeypatch)["follower_mv"] == pytest.approx(0.4, abs=2e-4)


def test_stretch_ends_before_the_edge_moves_the_pin(tmp_path):
    table = record()
    t, g1, g0 = table[0], table[6], table[7]
    stretches = benches.code_stretches(t, g1, g0, VDD)
    assert t[stretches[0][1]] == pytest.approx(EDGES[0])
    assert t[stretches[1][0]] == pytest.approx(EDGES[0] + EDGE_S)
    assert t[stretches[3][1]] == pytest.approx(9.6e-6)


def test_record_cut_short_fails(tmp_path, monkeypatch):
    write(tmp_path, record(stop=8.5e-6))
    with pytest.raises(measure.MeasureError, match="cut short"):
        figures(tmp_path, monkeypatch)


def test_missing_code_fails(tmp_path, monkeypatch):
    write(tmp_path, record(stop=7.0e-6))
    with pytest.raises(measure.MeasureError, match="expected 0, 1, 2, 3"):
        figures(tmp_path, monkeypatch)


def test_unsettled_read_fails(tmp_path, monkeypatch):
    write(tmp_path, record(tau=0.6e-6))
    with pytest.raises(measure.MeasureError, match="still moving"):
        figures(tmp_path, monkeypatch)


def test_bias_not_ready_fails(tmp_path, monkeypatch):
    write(tmp_path, record(rdy=0.3))
    with pytest.raises(measure.MeasureError, match="RDY"):
        figures(tmp_path, monkeypatch)


def test_powered_down_fails(tmp_path, monkeypatch):
    write(tmp_path, record(pdi=VDD))
    with pytest.raises(measure.MeasureError, match="PDI"):
        figures(tmp_path, monkeypatch)


def test_missing_file_fails(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError, match="no such data file"):
        figures(tmp_path, monkeypatch)


def test_missing_column_fails(tmp_path, monkeypatch):
    write(tmp_path, record()[:7])
    with pytest.raises(measure.MeasureError, match="columns"):
        figures(tmp_path, monkeypatch)
