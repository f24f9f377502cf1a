"""Records: refit of the yield sigmas to the trim bench's transistor samples, and the budget after trim."""

import pytest

from tayvo import model_records

KIT = {"beta": 0.006, "vt": 2.8e-3, "vos_driver": 0.33e-3, "vos_shifter": 0.54e-3, "vos_follower": 0.42e-3,
       "mirror": 0.0023, "ladder": 0.0008}


def write_sample(folder, corner, number, code, errors, drop=None):
    run = folder / "spec" / "trim" / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    lines = [f"code = {code}"] + [f"error_code{k}_pct = {value}" for k, value in enumerate(errors)]
    lines += [f"error_code{k}_8ua_pct = {value - 1}" for k, value in enumerate(errors)]
    lines += [f"error_code{k}_12ua_pct = {value + 1}" for k, value in enumerate(errors)] + ["cpu_s = 30.1"]
    run.joinpath("command.log").write_text("\n".join(line for line in lines if not line.startswith(drop or "@")) + "\n")


def test_samples_and_spread(tmp_path):
    write_sample(tmp_path, "slow_hot", 1, 14, (0.1, 0.2, 0.3, 0.9))
    write_sample(tmp_path, "slow_hot", 2, 18, (0.5, 0.2, 0.3, -0.3))
    samples = model_records.trim_samples(str(tmp_path), "slow_hot", 2)
    assert [sample["code"] for sample in samples] == [14, 18]
    assert samples[1]["errors"] == [0.5, 0.2, 0.3, -0.3]
    assert samples[1]["by_input"][(3, 12)] == pytest.approx(0.7)
    assert samples[0]["by_input"][(0, 8)] == pytest.approx(-0.9)
    found = model_records.spread([s["code"] for s in samples], [s["errors"] for s in samples])
    assert found["code_mean"] == pytest.approx(16.0)
    assert found["code_sigma"] == pytest.approx(2 * 2 ** 0.5)
    assert (found["code_low"], found["code_high"]) == (14, 18)
    # e3 - e0: +0.8 and -0.8
    assert found["difference_mean"] == pytest.approx(0.0)
    assert found["difference_sigma"] == pytest.approx(0.8 * 2 ** 0.5)


def test_missing_sample_or_figure_fails(tmp_path):
    write_sample(tmp_path, "fast_hot", 1, 16, (0.1, 0.2, 0.3, 0.4))
    with pytest.raises(model_records.RecordError, match="sample 2"):
        model_records.trim_samples(str(tmp_path), "fast_hot", 2)
    write_sample(tmp_path, "fast_hot", 2, 16, (0.1, 0.2, 0.3, 0.4), drop="error_code3_12ua_pct")
    with pytest.raises(model_records.RecordError, match="error_code3_12ua_pct"):
        model_records.trim_samples(str(tmp_path), "fast_hot", 2)
    run = tmp_path / "spec" / "trim" / "fast_hot_sample_2" / "command.log"
    for garbled in ("error_code0_pct = 0.1%", "error_code0_pct = nan"):
        run.write_text(f"code = 16\n{garbled}\n")
        with pytest.raises(model_records.RecordError, match="error_code0_pct"):
            model_records.trim_samples(str(tmp_path), "fast_hot", 2)
    with pytest.raises(model_records.RecordError):
        model_records.spread([16], [(0.1, 0.2, 0.3, 0.4)])


def test_scaled_groups():
    out = model_records.scaled(KIT, 2.0, 0.5)
    for group in model_records.COMMON_GROUPS:
        assert out[group] == pytest.approx(2 * KIT[group])
    assert out["vos_follower"] == pytest.approx(0.5 * KIT["vos_follower"])
    assert out["ladder"] == KIT["ladder"]


def test_refit_reaches_the_targets(monkeypatch):
    """With a drawn spread that follows the sigmas, with some crosstalk, the rounds meet both targets."""
    def drawn(trim_params, corner_params, sigmas, draws, seed):
        code = 400 * sigmas["vos_driver"] / 0.33e-3 * 0.01 + 200 * sigmas["vos_follower"]
        difference = 2000 * sigmas["vos_follower"] + 10 * sigmas["beta"]
        return {"code_sigma": code * corner_params, "difference_sigma": difference * corner_params,
                "code_mean": 16.0, "code_low": 10, "code_high": 22, "difference_mean": 0.0}

    monkeypatch.setattr(model_records, "model_spread", drawn)
    targets = {"slow_hot": {"code_sigma": 5.0, "difference_sigma": 1.2},
               "fast_hot": {"code_sigma": 5.0, "difference_sigma": 1.2}}
    cases = {"slow_hot": (None, 1.0), "fast_hot": (None, 1.0)}
    sigmas, common, follower, spreads = model_records.refit_sigmas(KIT, targets, cases, draws=10, rounds=30)
    for corner in targets:
        assert spreads[corner]["code_sigma"] == pytest.approx(5.0, rel=1e-3)
        assert spreads[corner]["difference_sigma"] == pytest.approx(1.2, rel=1e-3)
    assert common > 1 and follower > 1
    assert sigmas["vos_shifter"] == pytest.approx(common * KIT["vos_shifter"])


def test_trimmed_runs_read_each_samples_own_code(tmp_path):
    for code in (16, 17):
        for number in (1, 2):
            run = tmp_path / "spec" / "mirror_gm" / f"slow_hot_trim_{code}.0_sample_{number}"
            run.mkdir(parents=True)
            run.joinpath("post.log").write_text(f"trim_tap = {109 + code}\nsample = {number}\n")
    found = model_records.trimmed_runs(str(tmp_path), "slow_hot", {1: 17, 2: 16})
    assert found[1] == {"trim_tap": 126, "sample": 1}
    assert found[2] == {"trim_tap": 125, "sample": 2}
    with pytest.raises(model_records.RecordError, match="sample 2"):
        model_records.trimmed_runs(str(tmp_path), "slow_hot", {1: 16, 2: 18})


def test_budget_terms_add_up():
    mirror = {}
    names = [name for _, group in model_records.BUDGET_TERMS for name in group]
    for code in range(4):
        for input_ua in (8, 10, 12):
            for index, name in enumerate(names):
                mirror[f"{name}_code{code}_{input_ua}ua_pct"] = 0.01 * (index + 1) * (code + 1)
            mirror[f"error_code{code}_{input_ua}ua_pct"] = 0.7 * (code + 1)
    trim_run = {f"error_code{code}{suffix}_pct": 0.5 * code
                for code in range(4) for suffix in ("", "_8ua", "_12ua")}
    terms = model_records.budget_terms(mirror, trim_run, "x")
    # the terms make 0.01 (1 + 2 + ... + 11) (code + 1) = 0.66 (code + 1) of the bench's 0.7 (code + 1)
    assert terms[(2, 12)]["sum"] == pytest.approx(0.7 * 3)
    assert terms[(2, 12)]["terms"]["cross products"] == pytest.approx(0.04 * 3)
    assert terms[(2, 12)]["terms"]["input share, rest"] == pytest.approx(0.01 * (10 + 11) * 3)
    assert terms[(3, 8)]["trim"] == pytest.approx(1.5)
    del mirror["rx_code1_10ua_pct"]
    with pytest.raises(model_records.RecordError, match="rx_code1_10ua_pct"):
        model_records.budget_terms(mirror, trim_run, "x")


def test_bench_runs_must_all_be_there(tmp_path):
    for number in (1, 3):
        run = tmp_path / "spec" / "mirror_gm" / f"slow_hot_sample_{number}"
        run.mkdir(parents=True)
        run.joinpath("post.log").write_text("trim_tap = 125\n")
    with pytest.raises(model_records.RecordError, match="expected"):
        model_records.bench_runs("mirror_gm", str(tmp_path), "slow_hot", samples=3)
    run = tmp_path / "spec" / "mirror_gm" / "slow_hot_sample_2"
    run.mkdir()
    run.joinpath("post.log").write_text("trim_tap = 125\n")
    assert sorted(model_records.bench_runs("mirror_gm", str(tmp_path), "slow_hot", samples=3)) == [1, 2, 3]
    # the nominal run that comes with a mismatch run is left out
    run = tmp_path / "spec" / "mirror_gm" / "slow_hot"
    run.mkdir()
    run.joinpath("post.log").write_text("trim_tap = 125\n")
    assert sorted(model_records.bench_runs("mirror_gm", str(tmp_path), "slow_hot", samples=3)) == [1, 2, 3]


def test_bench_runs_read_each_bench_log(tmp_path):
    """The drift deck's figures are in its run log, mirror_gm's in its post's."""
    run = tmp_path / "spec" / "drift" / "fast_hot"
    run.mkdir(parents=True)
    run.joinpath("run.log").write_text("Circuit: drift\nvc1path_pct_code0 = 0.19\n")
    run.joinpath("post.log").write_text("vc1path_pct_code0 = 9\n")
    assert model_records.bench_runs("drift", str(tmp_path), "fast_hot")[0]["vc1path_pct_code0"] == 0.19
