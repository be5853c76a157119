import numpy as np
import pytest

from lemfill.psrr import main

PERIOD = 10e-6


def write_case(path, offset, ripple=500e-6):
    time = np.linspace(0, 250e-6, 25001)
    phase = (time % PERIOD) / PERIOD
    triangle = ripple * (2 * np.abs(2 * phase - 1) - 1) / 2
    ch1 = np.where(phase < 0.5, 3.3, 0.0)
    held = np.full_like(time, 0.1)
    np.savetxt(path, np.column_stack([time, offset + triangle, time, ch1, time, held]))
    # The offset deck writes the skews it read back beside the waveform; this run asks for none.
    (path.parent / "skews.txt").write_text("device asked read\n")
    return str(path)


def pair(tmp_path, name, low, high):
    return ["--pair", write_case(tmp_path / f"{name}_low.txt", low), write_case(tmp_path / f"{name}_high.txt", high)]


def test_two_microvolts_over_0p2_volt_is_100_db(tmp_path, figures):
    assert main(["--step", "0.2"] + pair(tmp_path, "one", 5e-6, 7e-6)) == 0
    result = figures()
    assert abs(result["vos_shift_uv_1"] - 2) < 0.01
    assert abs(result["psrr_db_1"] - 100) < 0.05


def test_shift_through_zero_keeps_the_sign(tmp_path, figures):
    # -3 uV to +1 uV is a shift of 4 uV, where the magnitudes alone give 2 uV
    assert main(["--step", "0.2"] + pair(tmp_path, "one", -3e-6, 1e-6)) == 0
    result = figures()
    assert abs(result["vos_shift_uv_1"] - 4) < 0.01
    assert abs(result["psrr_db_1"] - 93.98) < 0.05


def test_falling_offset(tmp_path, figures):
    assert main(["--step", "0.2"] + pair(tmp_path, "one", 1e-6, -19e-6)) == 0
    result = figures()
    assert abs(result["vos_shift_uv_1"] + 20) < 0.01
    assert abs(result["psrr_db_1"] - 80) < 0.05


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_sample_in_either_order(tmp_path, figures, order):
    samples = [pair(tmp_path, "good", 0.0, 2e-6), pair(tmp_path, "bad", 0.0, 20e-6)]
    argv = ["--step", "0.2"] + samples[order[0]] + samples[order[1]]
    assert main(argv) == 0
    assert abs(figures()["psrr_min_db"] - 80) < 0.05


def test_missing_waveform_fails(tmp_path):
    low = write_case(tmp_path / "low.txt", 0.0)
    assert main(["--step", "0.2", "--pair", low, str(tmp_path / "absent.txt")]) == 1


def test_garbled_waveform_fails(tmp_path):
    low = write_case(tmp_path / "low.txt", 0.0)
    high = tmp_path / "high.txt"
    high.write_text("0 1 0 3.3 0 0\n1e-6 nonsense 1e-6 3.3 1e-6 0\n")
    assert main(["--step", "0.2", "--pair", low, str(high)]) == 1


def test_unmoved_offset_fails(tmp_path):
    assert main(["--step", "0.2"] + pair(tmp_path, "one", 4e-6, 4e-6)) == 1


def test_step_is_required():
    with pytest.raises(SystemExit):
        main(["--pair", "low.txt", "high.txt"])
