import numpy as np

from lemfill.offset import main

PERIOD = 10e-6


def write_case(path, offset, ripple=300e-6, slope=0.0):
    time = np.linspace(0, 250e-6, 25001)
    phase = (time % PERIOD) / PERIOD
    triangle = ripple * (2 * np.abs(2 * phase - 1) - 1) / 2
    error = offset + slope * time + triangle
    ch1 = np.where(phase < 0.5, 3.3, 0.0)
    held = np.full_like(time, -0.25)
    np.savetxt(path, np.column_stack([time, error, time, ch1, time, held]))


def test_period_mean_removes_the_ripple(tmp_path, figures):
    path = tmp_path / "buffer.txt"
    write_case(path, 5e-6)
    assert main([str(path)]) == 0
    result = figures()
    assert abs(result["vos_uv"] - 5) < 0.01
    assert abs(result["ripple_uv"] - 300) < 1
    assert abs(result["peak_hold_v"] - 0.25) < 1e-9


def test_sign_is_kept(tmp_path, figures):
    path = tmp_path / "buffer.txt"
    write_case(path, -7e-6)
    assert main([str(path)]) == 0
    result = figures()
    assert abs(result["vos_uv"] - 7) < 0.01
    assert abs(result["vos_signed_uv"] + 7) < 0.01


def test_drift_between_the_last_periods(tmp_path, figures):
    path = tmp_path / "buffer.txt"
    # 0.1 uV/us moves the period mean by 1 uV a period
    write_case(path, 0.0, slope=0.1)
    assert main([str(path)]) == 0
    result = figures()
    assert abs(result["vos_drift_uv"] - 1) < 0.01
    # ch1 rises every 10 us and the run ends on an edge, so the last whole period is 230 to 240 us
    assert abs(result["vos_uv"] - 23.5) < 0.01


def test_missing_waveform_fails(tmp_path):
    assert main([str(tmp_path / "absent.txt")]) == 1


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "buffer.txt"
    path.write_text("0 1 0 3.3 0 0\n1e-6 nonsense 1e-6 3.3 1e-6 0\n")
    assert main([str(path)]) == 1
