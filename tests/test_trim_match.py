import shutil

import numpy as np
import pytest

from lemfill.trim_match import main

SAMPLES = 50


def standard(seed):
    """SAMPLES values of mean 0 and sample sigma 1 exactly."""
    values = np.random.default_rng(seed).normal(size=SAMPLES)
    return (values - values.mean()) / values.std(ddof=1)


def write_run(folder, corner, sample, tail, gm, seed=None, extra=""):
    run = folder / "spec" / "trim_match" / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    run.joinpath("run.sp").write_text(f"* run at {corner}\n.option seed={sample if seed is None else seed} \n")
    run.joinpath("run.log").write_text(
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        f"tail1_ua = 19.89\ntail_ratio_pct = {tail:.9g}\ngm_ratio_pct = {gm:.9g}\n{extra}")


def write_case(folder, tt_sigma=1.2, cold_drift_sigma=0.4, hot_drift_sigma=0.1, cold_sigma=None):
    tt = 0.3 + tt_sigma * standard(1)
    ratios = {"tt": tt,
              "ss_cold": tt + cold_drift_sigma * standard(2),
              "ff_hot": tt - hot_drift_sigma * standard(3)}
    if cold_sigma is not None:
        ratios["ss_cold"] = 0.3 + cold_sigma * standard(1)
    for corner, tail in ratios.items():
        for k in range(SAMPLES):
            write_run(folder, corner, k + 1, tail[k], 0.6 * tail[k])
    return ratios


def test_sigma_mean_and_span(tmp_path, figures):
    write_case(tmp_path)
    assert main([str(tmp_path)]) == 0
    result = figures()
    assert result["samples"] == SAMPLES
    assert result["tail_sigma_pct_tt"] == pytest.approx(1.2, abs=1e-6)
    assert result["gm_sigma_pct_tt"] == pytest.approx(0.72, abs=1e-6)
    assert result["tail_mean_pct_tt"] == pytest.approx(0.3, abs=1e-6)
    assert result["tail_high_3sigma_pct_tt"] == pytest.approx(3.9, abs=1e-6)
    assert result["tail_low_3sigma_pct_tt"] == pytest.approx(-3.3, abs=1e-6)
    # the high side is nearer: 3.5 - 3.9
    assert result["tail_span_margin_pct_tt"] == pytest.approx(-0.4, abs=1e-6)


def test_drift_from_tt(tmp_path, figures):
    ratios = write_case(tmp_path)
    assert main([str(tmp_path)]) == 0
    result = figures()
    assert result["tail_drift_sigma_pct_ss_cold"] == pytest.approx(0.4, abs=1e-6)
    assert result["tail_drift_sigma_pct_ff_hot"] == pytest.approx(0.1, abs=1e-6)
    assert result["gm_drift_sigma_pct_ss_cold"] == pytest.approx(0.24, abs=1e-6)
    assert result["tail_drift_sigma_margin_pct"] == pytest.approx(0.25 - 0.4, abs=1e-6)
    drift = ratios["ss_cold"] - ratios["tt"]
    worst = int(np.argmax(np.abs(drift)))
    assert result["tail_drift_worst_pct"] == pytest.approx(drift[worst], abs=1e-6)
    assert result["tail_drift_worst_sample"] == worst + 1


def test_worst_drift_in_either_corner(tmp_path, figures):
    write_case(tmp_path, cold_drift_sigma=0.1, hot_drift_sigma=0.4)
    assert main([str(tmp_path)]) == 0
    result = figures()
    assert result["tail_drift_sigma_margin_pct"] == pytest.approx(0.25 - 0.4, abs=1e-6)
    assert result["tail_drift_sigma_pct_ss_cold"] == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("tt_sigma, cold_sigma, worst", [(0.5, 1.0, 3.5 - 3.3), (1.0, 0.5, 3.5 - 3.3)])
def test_worst_span_margin_in_either_corner(tmp_path, figures, tt_sigma, cold_sigma, worst):
    write_case(tmp_path, tt_sigma=tt_sigma, cold_sigma=cold_sigma, hot_drift_sigma=0.0)
    assert main([str(tmp_path)]) == 0
    result = figures()
    assert result["tail_span_margin_pct"] == pytest.approx(worst, abs=1e-6)


def test_table_of_samples(tmp_path):
    ratios = write_case(tmp_path)
    table = tmp_path / "drift.csv"
    assert main([str(tmp_path), "--table", str(table)]) == 0
    rows = np.genfromtxt(table, delimiter=",", names=True)
    assert rows["sample"][0] == 1
    assert rows["tail_drift_pct_ss_cold"][4] == pytest.approx(ratios["ss_cold"][4] - ratios["tt"][4], abs=1e-5)


def test_missing_folder_fails(tmp_path):
    assert main([str(tmp_path / "absent")]) == 1


def test_missing_corner_fails(tmp_path):
    write_case(tmp_path)
    for run in (tmp_path / "spec" / "trim_match").glob("ff_hot_sample_*"):
        shutil.rmtree(run)
    assert main([str(tmp_path)]) == 1


def test_missing_sample_fails(tmp_path):
    write_case(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "trim_match" / "ss_cold_sample_7")
    assert main([str(tmp_path)]) == 1


def test_missing_figure_fails(tmp_path):
    write_case(tmp_path)
    log = tmp_path / "spec" / "trim_match" / "tt_sample_3" / "run.log"
    log.write_text(log.read_text().replace("gm_ratio_pct", "gm1_us"))
    assert main([str(tmp_path)]) == 1


def test_garbled_line_fails(tmp_path):
    write_case(tmp_path)
    log = tmp_path / "spec" / "trim_match" / "ff_hot_sample_9" / "run.log"
    log.write_text(log.read_text().replace("tail_ratio_pct = ", "tail_ratio_pct = 0.1x"))
    assert main([str(tmp_path)]) == 1


def test_empty_figure_fails(tmp_path):
    write_case(tmp_path)
    log = tmp_path / "spec" / "trim_match" / "tt_sample_2" / "run.log"
    log.write_text("tail_ratio_pct = \ngm_ratio_pct = 0.1\n")
    assert main([str(tmp_path)]) == 1


def test_seed_that_differs_between_corners_fails(tmp_path):
    write_case(tmp_path)
    deck = tmp_path / "spec" / "trim_match" / "ss_cold_sample_5" / "run.sp"
    deck.write_text(".option seed=6 \n")
    assert main([str(tmp_path)]) == 1
