"""tools/nodesets.py: node names on the closed and the open rig, and the file it writes."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import nodesets  # noqa: E402

from tayvo import measure  # noqa: E402

STATE = {"in": 0.03, "selv": 64.0, "g1s": 0.0, "xrig.xdut.g": 0.61, "xrig.xdut.x": 0.031,
         "xrig.xdut.s": 0.0302, "xrig.xdut.xamp.vc1": 0.0301, "xrig.xdut.xamp.xbias.xloop.pb": 0.71,
         "xrig.vref": 0.5}


def test_closed_keeps_the_rig_nodes_only():
    assert set(nodesets.closed(STATE)) == {name for name in STATE if name.startswith("xrig.")}


def test_opened_moves_the_amplifier_up_and_the_loop_nodes_out():
    found = nodesets.opened(STATE)
    assert found["g"] == found["gc"] == 0.61
    assert found["x"] == 0.031 and found["s"] == 0.0302
    assert found["xrig.xdut.vc1"] == 0.0301
    assert found["xrig.xdut.xbias.xloop.pb"] == 0.71
    assert found["xrig.vref"] == 0.5
    assert not any(name.startswith("xrig.xdut.xamp.") for name in found)
    assert "xrig.xdut.g" not in found


def test_write_picks_a_set_by_supply(tmp_path):
    sets = {"fast_cold": {"xrig.a": 1.0}, "slow_hot": {"xrig.a": 2.0}, "tt": {"xrig.a": 3.0}}
    temps = {"fast_cold": -10.0, "slow_hot": 100.0, "tt": 27.0}
    path = tmp_path / "n.inc"
    nodesets.write(path, sets, temps, nodesets.closed)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("*")]
    assert lines == [".param nodeset_celsius={vdd > 1.26 ? -10 : vdd < 1.14 ? 100 : 27}",
                     ".if (vdd > 1.26)", ".nodeset v(xrig.a)=1",
                     ".elseif (vdd < 1.14)", ".nodeset v(xrig.a)=2",
                     ".else", ".nodeset v(xrig.a)=3", ".endif"]
    del sets["slow_hot"]
    with pytest.raises(measure.MeasureError, match="slow_hot"):
        nodesets.write(path, sets, temps, nodesets.closed)
