import copy
import math

import numpy as np
import pytest

from tayvo import measure, model, model_bench

# a weak device runs tens of volts above threshold, where the charge-sheet current is the square law
SQUARE = {"beta": 2e-5, "vt": 0.3, "n": 1.3, "theta": 0.0}


def square_law(**changes):
    params = {"temp": 27.0, "vc1": 0.03, "vc2": [0.03, 0.048, 0.076, 0.12], "ib": 12e-6, "iov": 0.0,
              "m1": dict(SQUARE), "m2": dict(SQUARE), "vos_driver": 0.0, "vos_shifter": 0.0,
              "r_in": 0.0, "vos_follower": [0.0] * 4, "rx": [0.0] * 4, "mirror_ratio": [1.0] * 4,
              "mirror_offset": [0.0] * 4}
    params.update(changes)
    return params


def square_gate(current, vd):
    """Overdrive of the square law, beta(Vov VD - n VD^2/2) = I."""
    return current / (SQUARE["beta"] * vd) + SQUARE["n"] * vd / 2


def square_current(overdrive, vd):
    return SQUARE["beta"] * (overdrive * vd - SQUARE["n"] * vd ** 2 / 2)


@pytest.mark.parametrize("code", model.CODES)
def test_square_law_gain_is_the_drain_ratio(code):
    params = square_law()
    assert model.incremental_gain(params, code) == pytest.approx(params["vc2"][code] / 0.03, rel=1e-9)
    assert model.ideal_gain(params, code) == pytest.approx(params["vc2"][code] / 0.03, rel=1e-12)


def test_square_law_gain_does_not_depend_on_the_input():
    params = square_law()
    gains = [model.incremental_gain(params, 3, iin) for iin in (0.0, 5e-6, 20e-6)]
    assert gains == pytest.approx([4.0] * 3, rel=1e-9)


def test_pedestal_is_the_offset_term():
    params = square_law(ib=10e-6)
    vc1, vc2, n, beta = 0.03, 0.12, SQUARE["n"], SQUARE["beta"]
    expected = vc2 / vc1 * 10e-6 + beta * n * vc2 * (vc1 - vc2) / 2
    assert model.pedestal(params, 3) == pytest.approx(expected, rel=1e-9)
    assert model.pedestal(params, 0) == pytest.approx(10e-6, rel=1e-9)


def test_rx_lowers_the_gain_as_the_equation_gives():
    rx = 20.0
    params = square_law(rx=[0.0, 0.0, 0.0, rx])
    iin = model.INPUT_REFERENCE
    overdrive = square_gate(params["ib"] + iin, 0.03)
    # x falls by rx per ampere of m2 current: solve i2 = f(vc2 - rx i2)
    i2 = 0.0
    for _ in range(200):
        i2 = square_current(overdrive, 0.12 - rx * i2)
    v2 = 0.12 - rx * i2
    gds2 = SQUARE["beta"] * (overdrive - SQUARE["n"] * v2)
    expected = (v2 / 0.03) / (1 + gds2 * rx)
    gain = model.incremental_gain(params, 3)
    assert gain == pytest.approx(expected, rel=1e-7)
    assert gain < 0.999 * 4.0


def test_rx_of_the_other_sign_raises_the_gain():
    assert model.incremental_gain(square_law(rx=[0.0, 0.0, 0.0, -20.0]), 3) > 4.0


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_follower_offset_moves_the_m2_drain(offset):
    params = square_law(vos_follower=[offset, 0.0, 0.0, 0.0])
    assert model.incremental_gain(params, 0) == pytest.approx((0.03 + offset) / 0.03, rel=1e-9)
    assert model.incremental_gain(params, 1) == pytest.approx(0.048 / 0.03, rel=1e-9)


@pytest.mark.parametrize("name", ["vos_driver", "vos_shifter"])
@pytest.mark.parametrize("offset", [1e-3, -2e-3])
def test_vc1_path_offset_moves_the_m1_drain(name, offset):
    params = square_law(**{name: offset})
    assert model.incremental_gain(params, 3) == pytest.approx(0.12 / (0.03 + offset), rel=1e-9)


def test_gate_loop_resistance():
    r_in = 10.0
    params = square_law(r_in=r_in)
    iin = model.INPUT_REFERENCE
    v1 = 0.03 + r_in * iin
    overdrive = square_gate(params["ib"] + iin, v1)
    gds1 = SQUARE["beta"] * (overdrive - SQUARE["n"] * v1)
    assert model.incremental_gain(params, 2) == pytest.approx(0.076 / v1 * (1 - gds1 * r_in), rel=1e-9)


def test_overdrive_current_joins_ib_in_m1():
    # 3 uA of overdrive with 9 uA of IB is the pedestal of 12 uA of IB alone
    params = square_law(ib=9e-6, iov=3e-6)
    assert model.pedestal(params, 0) == pytest.approx(12e-6, rel=1e-9)
    assert model.pedestal(params, 3) == pytest.approx(model.pedestal(square_law(), 3), rel=1e-9)
    assert model.m1_current(model.checked(params), 2e-6) == pytest.approx(14e-6, rel=1e-12)
    assert model.pedestal(square_law(iov=3e-6), 0) > model.pedestal(square_law(), 0) + 2.9e-6


def test_mirror_ratio_and_offset():
    params = square_law(mirror_ratio=[1.0, 1.0, 1.0, 1.02], mirror_offset=[0.0, 0.0, 0.0, -1e-6])
    assert model.incremental_gain(params, 3) == pytest.approx(4.08, rel=1e-9)
    plain = square_law()
    assert model.pedestal(params, 3) == pytest.approx(1.02 * model.pedestal(plain, 3) - 1e-6, rel=1e-9)


def test_beta_mismatch_leaves_the_gain_ratio_and_vt_mismatch_moves_the_pedestal():
    wide = square_law(m2=dict(SQUARE, beta=1.01 * SQUARE["beta"]))
    assert model.incremental_gain(wide, 3) == pytest.approx(1.01 * 4.0, rel=1e-9)
    shifted = square_law(m2=dict(SQUARE, vt=SQUARE["vt"] + 1e-3))
    assert model.incremental_gain(shifted, 3) == pytest.approx(4.0, rel=1e-9)
    drop = model.pedestal(square_law(), 3) - model.pedestal(shifted, 3)
    assert drop == pytest.approx(SQUARE["beta"] * 0.12 * 1e-3, rel=1e-6)


def test_conductances_are_the_derivatives_of_the_current():
    device = {"beta": 2.1e-3, "vt": 0.29, "n": 1.2, "theta": 0.3}
    ut = model.thermal_voltage(27.0)
    for vg in (0.35, 0.5, 0.7):
        for vd in (0.02, 0.06, 0.12):
            gm, gds = model.conductances(device, vg, vd, ut)
            step = 1e-6
            gm_numeric = (model.triode_current(device, vg + step, vd, ut)
                          - model.triode_current(device, vg - step, vd, ut)) / (2 * step)
            gds_numeric = (model.triode_current(device, vg, vd + step, ut)
                           - model.triode_current(device, vg, vd - step, ut)) / (2 * step)
            assert gm == pytest.approx(gm_numeric, rel=1e-6)
            assert gds == pytest.approx(gds_numeric, rel=1e-6)


def test_moderate_inversion_compresses_the_gain():
    device = {"beta": 2e-3, "vt": 0.45, "n": 1.3, "theta": 0.0}
    params = square_law(m1=device, m2=dict(device), ib=1e-6)
    assert model.incremental_gain(params, 3, 0.0) < 0.98 * 4.0


def test_thermal_voltage():
    assert model.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


def test_fit_recovers_a_known_device():
    device = {"beta": 2.2e-3, "vt": 0.3, "n": 1.18, "theta": 0.2}
    ut = model.thermal_voltage(100.0)
    vg, vd = np.meshgrid(np.linspace(0.6, 0.7, 15), np.linspace(0.02, 0.14, 13))
    current = model.triode_current(device, vg, vd, ut)
    gm, _ = model.conductances(device, vg, vd, ut)
    fitted, rms = model.fit_triode(vg.ravel(), vd.ravel(), current.ravel(), gm.ravel(), 100.0)
    assert rms < 1e-6
    for key in model.DEVICE_KEYS:
        assert fitted[key] == pytest.approx(device[key], rel=1e-3)


def test_fit_refuses_bad_data():
    with pytest.raises(model.ModelError):
        model.fit_triode([0.6] * 3, [0.03] * 3, [1e-5] * 3, [1e-4] * 3, 27.0)
    vg = np.linspace(0.6, 0.7, 10)
    with pytest.raises(model.ModelError):
        model.fit_triode(vg, vg * 0 + 0.03, np.full(10, np.nan), vg * 0 + 1e-4, 27.0)
    with pytest.raises(model.ModelError):
        model.fit_triode(vg, vg * 0 + 0.03, vg * 0 - 1e-5, vg * 0 + 1e-4, 27.0)


def test_fit_line():
    assert model.fit_line([1.0, 2.0, 3.0], [3.0, 5.0, 7.0]) == pytest.approx((2.0, 1.0))
    with pytest.raises(model.ModelError):
        model.fit_line([1.0, 1.0], [2.0, 3.0])


def test_delta_db_in_both_orders():
    assert model.delta_db(1.01, 1.0) == pytest.approx(20 * math.log10(1.01), rel=1e-12)
    assert model.delta_db(1.0, 1.01) == pytest.approx(-20 * math.log10(1.01), rel=1e-12)
    with pytest.raises(model.ModelError):
        model.delta_db(0.0, 1.0)


def test_worst_delta_in_both_orders():
    assert model.worst_delta_db([1.0, 4.08], [1.0, 4.0]) == pytest.approx(20 * math.log10(1.02))
    assert model.worst_delta_db([4.0, 1.0], [4.08, 1.0]) == pytest.approx(20 * math.log10(1.02))
    with pytest.raises(model.ModelError):
        model.worst_delta_db([], [])
    with pytest.raises(model.ModelError):
        model.worst_delta_db([1.0], [1.0, 2.0])


@pytest.mark.parametrize("key", ["vc1", "ib", "iov", "temp", "rx", "vc2", "mirror_ratio", "m1"])
def test_missing_parameter_fails(key):
    params = square_law()
    del params[key]
    with pytest.raises(model.ModelError, match=key):
        model.incremental_gain(params, 0)


@pytest.mark.parametrize("path, value", [
    (("vc1",), "30m"), (("vc1",), float("nan")), (("vc1",), -0.03), (("ib",), None),
    (("vc2",), [0.03, 0.05]), (("rx",), 0.1), (("m2", "beta"), -1e-3), (("m1", "n"), 0.5),
    (("m1", "theta"), "x"), (("mirror_ratio",), [1.0, 1.0, 1.0, float("inf")]), (("temp",), True),
    (("iov",), -1e-6), (("iov",), "3u"),
])
def test_garbled_parameter_fails(path, value):
    params = copy.deepcopy(square_law())
    target = params
    for key in path[:-1]:
        target = target[key]
    target[path[-1]] = value
    with pytest.raises(model.ModelError):
        model.incremental_gain(params, 0)


def test_missing_device_key_fails():
    params = square_law(m2={"beta": 2e-3, "vt": 0.3, "n": 1.2})
    with pytest.raises(model.ModelError, match="m2.theta"):
        model.pedestal(params, 1)


NOISE = {"vc1_tap": 3e-9, "vc1_driver": 4e-9, "m3_m4": 0.0, "follower": 10e-9, "ib_source": 1e-12}


def test_input_noise_from_known_contributions():
    # 5 nV at IN times 20 uA/25 mV is 4 pA, 10 nV at X times 20 uA/100 mV is 2 pA, and 1 pA of IB
    estimate = model.input_noise(NOISE, 20e-6, 0.025, 0.1)
    assert estimate == pytest.approx(math.sqrt(21) * 1e-12, rel=1e-12)


def test_input_noise_refers_in_and_x_by_their_own_levels():
    swapped = dict(NOISE, vc1_tap=0.0, vc1_driver=10e-9, follower=5e-9)
    assert model.input_noise(swapped, 20e-6, 0.025, 0.1) == pytest.approx(math.sqrt(64 + 1 + 1) * 1e-12, rel=1e-12)


@pytest.mark.parametrize("name", sorted(NOISE))
def test_missing_noise_contribution_fails(name):
    contributions = dict(NOISE)
    del contributions[name]
    with pytest.raises(model.ModelError, match=name):
        model.input_noise(contributions, 20e-6, 0.025, 0.1)


@pytest.mark.parametrize("change", [{"vc1_tap": -1e-9}, {"follower": float("nan")}, {"ib_source": "1p"}])
def test_garbled_noise_contribution_fails(change):
    with pytest.raises(model.ModelError):
        model.input_noise(dict(NOISE, **change), 20e-6, 0.025, 0.1)


@pytest.mark.parametrize("levels", [(0.0, 0.025, 0.1), (20e-6, 0.0, 0.1), (20e-6, 0.025, -0.1)])
def test_noise_needs_positive_levels(levels):
    with pytest.raises(model.ModelError):
        model.input_noise(NOISE, *levels)


CORE = """.subckt core IN G GC X XS Y S IB4 IOUT IMON IBC VDD VSS PDI PDIB
X0 xsh_d3 xsh_b4 IN VSS sg13_lv_nmos w=10u l=2u
X1 xcc_d xcc_gx X VSS sg13_lv_nmos w=7u l=0.13u
X2 IN G VSS VSS sg13_lv_nmos w=1.75u
+ l=0.6u
X3 xcc_eo xcc_d xcc_vddm xcc_vddm sg13_lv_pmos w=10u l=1u
C0 IN VSS 1f
.ends core
"""


def vectors():
    parts = {
        "xrig.xdut.xamp.xlad.xr3": ("r", "nr1", [3e-9, 4e-9]),
        "xrig.xdut.xamp.xdrv.xa.xia": ("n", "nsg13_lv_pmos", [6e-9, 8e-9]),
        "xrig.xdut.xamp.xcore.x0": ("n", "nsg13_lv_nmos", [5e-9, 12e-9]),
        "xrig.xdut.xamp.xcore.x1": ("n", "nsg13_lv_nmos", [1e-9, 0.0]),
        "xrig.xdut.xamp.xcore.x2": ("n", "nsg13_lv_nmos", [2e-9, 0.0]),
        "xrig.xpin": ("r", "rref", [1e-9, 0.0]),
    }
    out = {}
    for path, (kind, device, sources) in parts.items():
        total = f"onoise_{kind}.{path}.{device}"
        out[total] = math.hypot(*sources)
        for index, value in enumerate(sources):
            out[f"{total}_source {index}"] = value
    out["onoise_spectrum"] = math.sqrt(sum(value ** 2 for name, value in out.items() if " " not in name))
    out["inoise_spectrum"] = 1e-12
    return out


def test_core_groups_from_the_extracted_nets():
    groups = model_bench.core_groups(CORE)
    assert groups == {"x0": "m3_m4", "x1": "follower", "x2": "mirror", "x3": "other"}


def test_grouped_noise_adds_squares():
    groups = model_bench.grouped_noise(vectors(), model_bench.core_groups(CORE))
    assert groups["vc1_tap"] == pytest.approx(5e-9)
    assert groups["vc1_driver"] == pytest.approx(10e-9)
    assert groups["m3_m4"] == pytest.approx(13e-9)
    assert groups["follower"] == pytest.approx(1e-9)
    assert groups["mirror"] == pytest.approx(2e-9)
    assert groups["other"] == pytest.approx(1e-9)


def test_schematic_core_paths():
    assert model_bench.noise_group("xrig.xdut.xamp.xcore.xsh.xm3", {}) == "m3_m4"
    assert model_bench.noise_group("xrig.xdut.xamp.xcore.xcc.xa.xia", {}) == "follower"
    assert model_bench.noise_group("xrig.xdut.xamp.xbias.xloop.xpb0", {}) == "ib_source"


def test_a_missing_device_fails():
    data = vectors()
    for name in [name for name in data if name.startswith("onoise_n.xrig.xdut.xamp.xcore.x0.")]:
        del data[name]
    with pytest.raises(measure.MeasureError):
        model_bench.device_noise(data)


def test_no_spectrum_fails():
    data = vectors()
    del data["onoise_spectrum"]
    with pytest.raises(measure.MeasureError):
        model_bench.device_noise(data)


def test_read_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 3\n"
                    "No. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n"
                    "\t1\tonoise_n.x.nr1_body 1/f noise\tvoltage-density\n\t2\tonoise_spectrum\tvoltage-density\n"
                    "Values:\n 0\t1.0e+06\n\t2.5e-09\n\t3.0e-09\n\n")
    assert model_bench.read_raw(str(path)) == {"frequency": 1e6, "onoise_n.x.nr1_body 1/f noise": 2.5e-9,
                                               "onoise_spectrum": 3e-9}
    path.write_text(path.read_text().replace("\t3.0e-09\n", ""))
    with pytest.raises(measure.MeasureError):
        model_bench.read_raw(str(path))
    with pytest.raises(measure.MeasureError):
        model_bench.read_raw(str(tmp_path / "missing.raw"))


def test_trim_moves_vc1_by_the_tap_count():
    from tayvo import model_records, trim
    params = square_law()
    moved = model_records.at_trim(params, trim.NOMINAL_TRIM + 3)
    assert moved["vc1"] == pytest.approx(0.03 * (trim.TAP_NOMINAL + 3) / trim.TAP_NOMINAL, rel=1e-12)
    assert params["vc1"] == 0.03
    assert model_records.at_trim(params, trim.NOMINAL_TRIM)["vc1"] == pytest.approx(0.03, rel=1e-12)


@pytest.mark.parametrize("scale", [1.04, 0.96])
def test_model_trim_takes_out_a_common_gain_error(scale):
    from tayvo import model_records, trim
    # a drain level off by 4 % scales every gain, so the trim must move the tap the same way
    params = square_law(vc2=[value * scale for value in [0.03, 0.03 * 10 ** 0.2, 0.03 * 10 ** 0.4, 0.03 * 10 ** 0.6]])
    code = model_records.model_trim(params)
    assert code - trim.NOMINAL_TRIM == round(trim.TAP_NOMINAL * (scale - 1))
    gains = {gain: model.incremental_gain(model_records.at_trim(params, code), gain) for gain in model.CODES}
    assert abs(trim.worst_error_pct(gains)) < 0.5


def test_fit_sigmas_is_the_spread_about_nominal():
    from tayvo import model_records
    nominal = square_law()
    samples = []
    for sign in (1, -1):
        sample = copy.deepcopy(nominal)
        sample["m2"]["vt"] += sign * 2e-3
        sample["m2"]["beta"] *= 1 + sign * 0.01
        sample["mirror_ratio"] = [1 + sign * 0.005] * 4
        samples.append(sample)
    sigmas = model_records.fit_sigmas(nominal, samples)
    assert sigmas["vt"] == pytest.approx(2e-3, rel=1e-9)
    assert sigmas["beta"] == pytest.approx(0.01, rel=1e-9)
    assert sigmas["mirror"] == pytest.approx(0.005, rel=1e-9)
    assert sigmas["vos_driver"] == 0.0
    with pytest.raises(model_records.RecordError):
        model_records.fit_sigmas(nominal, samples[:1])


def test_replace_section(tmp_path):
    from tayvo import model_records
    path = tmp_path / "doc.rst"
    path.write_text("Head\n\n.. begin table\nold\n.. end table\n\nTail\n")
    model_records.replace_section(str(path), "table", "new")
    assert path.read_text() == "Head\n\n.. begin table\n\nnew\n\n.. end table\n\nTail\n"
    with pytest.raises(model_records.RecordError):
        model_records.replace_section(str(path), "other", "new")


def test_mismatch_header():
    from tayvo import model_records
    header = ("* tt\n.lib /k/cornerMOSlv.lib mos_tt\n.lib /k/cornerMOShv.lib mos_tt\n"
              ".lib /k/cornerRES.lib res_typ\n.lib /k/cornerCAP.lib cap_typ\n.lib /k/cornerDIO.lib dio_tt\n"
              ".option seed=1 method=gear\n")
    text = model_records.mismatch_header(header, 7)
    assert "mos_tt_mismatch\n" in text and "res_typ_mismatch\n" in text and "cap_typ_mismatch\n" in text
    assert "dio_tt\n" in text and "seed=7 " in text
    with pytest.raises(model_records.RecordError):
        model_records.mismatch_header("* empty\n", 7)
