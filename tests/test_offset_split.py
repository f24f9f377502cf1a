import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import offset_split as split  # noqa: E402

NETLIST = """* test core
.subckt core IN G GC X XS Y S IB4 IOUT IMON IBC VDD VSS PDI PDIB
X0 xcc_xa_fa Y xcc_xa_tail VDD sg13_lv_pmos w=10u l=1u
X1 xcc_xa_tail XS xcc_xa_fb VDD sg13_lv_pmos w=10u l=1u
X2 xcc_xa_fa xcc_xa_vgn xcc_xa_sa VSS sg13_lv_nmos w=9u l=4.4u
X3 net_1_2 xcc_xa_sa VSS rppd l=10u w=4u b=0
X4 net_1_2 xcc_xa_vsssw VSS rppd l=10u w=4u b=0
X5 xcc_xa_vsssw net_3_4 VSS rppd l=10u w=0.8u b=0
X6 net_3_4 xcc_xa_sg VSS rppd l=10u w=0.8u b=0
X7 xcc_xa_ea xcc_xa_da xcc_xa_vddsw xcc_xa_vddsw sg13_lv_pmos w=12u l=3u
X8 d xcc_gx X VSS sg13_lv_nmos w=7u l=0.13u
X9 X VSS cap_cmim w=5u l=5u
.ends core
"""


def lines():
    return NETLIST.splitlines(keepends=True)


@pytest.mark.parametrize("nodes, group", [
    (("xcc_xa_fa", "Y", "xcc_xa_tail"), "input"),
    (("xcc_xa_tail", "XS", "xcc_xa_fb"), "input"),
    (("xcc_xa_fb", "xcc_xa_vgn", "xcc_xa_sb"), "sink"),
    (("xcc_gx", "xcc_xa_gb", "xcc_xa_fb"), "cascode"),
    (("xcc_xa_ga", "xcc_xa_fa", "xcc_xa_vsssw"), "booster"),
    (("xcc_xa_gb", "IBC", "xcc_xa_vddsw"), "booster_source"),
    (("xcc_xa_eb", "xcc_xa_da", "xcc_xa_vddsw"), "load"),
    (("xcc_xa_da", "xcc_xa_vbp", "xcc_xa_ea"), "load_cascode"),
    (("xcc_xa_vgn", "xcc_xa_vgn", "xcc_xa_sg"), "ota_bias"),
    (("d", "xcc_gx", "X"), "rest"),
])
def test_classify_mos(nodes, group):
    assert split.classify_mos(*nodes) == group


def test_classify_netlist_groups_and_areas():
    groups, area = split.classify(lines())
    by_line = {lines()[index].split()[0]: group for index, group in groups.items()}
    assert by_line["X0"] == by_line["X1"] == "input"
    assert by_line["X3"] == by_line["X4"] == "degeneration"
    assert by_line["X5"] == by_line["X6"] == "ota_bias"
    assert by_line["X9"] == "rest"
    assert area["input"] == pytest.approx(20.0)
    assert area["degeneration"] == pytest.approx(80.0)
    assert area["sink"] == pytest.approx(39.6)


def test_classify_without_core_fails():
    with pytest.raises(split.SplitError):
        split.classify([".subckt other a b\n", "X1 a b c d sg13_lv_nmos w=1u l=1u\n", ".ends\n"])


def test_check_areas():
    split.check_areas({"input": 200.0}, {"input": 200.0})
    with pytest.raises(split.SplitError):
        split.check_areas({"input": 100.0}, {"input": 200.0})
    with pytest.raises(split.SplitError):
        split.check_areas({}, {"input": 200.0})


def test_schematic_area_reads_the_ota():
    area = split.schematic_area(Path("spice/ota.spice").read_text())
    assert set(area) == set(split.PAIRS)
    with pytest.raises(split.SplitError):
        split.schematic_area("XIA a b c d sg13_lv_pmos w=1u l=1u\n")


def test_varied_switches_off_the_others_only():
    groups, _ = split.classify(lines())
    out = split.varied(lines(), groups, {"input"})
    assert "mm_ok=0" not in out[2] and "mm_ok=0" not in out[3]
    assert out[4].rstrip().endswith("mm_ok=0")
    assert out[11].rstrip().endswith("mm_ok=0")
    assert out[0] == lines()[0]


def test_sigma_known_answer():
    assert split.sigma([1.0, -1.0, 1.0, -1.0]) == pytest.approx(math.sqrt(4 / 3))
    assert split.sigma([2.0, -2.0, 2.0, -2.0]) == pytest.approx(2 * math.sqrt(4 / 3))
    assert split.sigma([-1.0, 1.0, -1.0, 1.0]) == split.sigma([1.0, -1.0, 1.0, -1.0])
    with pytest.raises(split.SplitError):
        split.sigma([1.0])


def test_shares_in_both_orders():
    assert split.shares({"sink": 3.0, "load": 4.0}) == pytest.approx({"sink": 0.36, "load": 0.64})
    assert split.shares({"load": 4.0, "sink": 3.0}) == pytest.approx({"sink": 0.36, "load": 0.64})
    with pytest.raises(split.SplitError):
        split.shares({"sink": 0.0})


def test_read_figures():
    log = "offset_code0_mv = 2.5e-01\noffset_code3_mv = -1.0e-01\nin_mv = 3e-02\n"
    assert split.read_figures(log) == {"offset_code0_mv": 0.25, "offset_code3_mv": -0.1}
    with pytest.raises(split.SplitError):
        split.read_figures("offset_code0_mv = 2.5e-01\n")
    with pytest.raises(split.SplitError):
        split.read_figures("offset_code0_mv = nan(x)\noffset_code3_mv = 1\n")
    with pytest.raises(split.SplitError):
        split.read_figures("offset_code0_mv = nan\noffset_code3_mv = 1\n")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(split.SplitError):
        split.main([str(tmp_path / "absent"), "--out", str(tmp_path / "out")])


def test_nodesets_from_wrnodev():
    text = "* Intermediate Transient Solution\n.ic v(xcore.xcc_gx) = 0.61\n.ic v(g) = 0.6\n"
    assert split.nodesets(text) == ".nodeset v(xcore.xcc_gx)=0.61\n"
    with pytest.raises(split.SplitError):
        split.nodesets("* nothing\n")


def test_seeded_replaces_the_seed_only():
    deck = "* run\n.option seed=1 \n.temp 27\n"
    assert split.seeded(deck, 17) == "* run\n.option seed=17 \n.temp 27\n"
