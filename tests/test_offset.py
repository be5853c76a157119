import numpy as np
import pytest

from lemfill.offset import main

PERIOD = 10e-6
PAIRS = ["n.xdut.xchannel1.xota.xmip.nsg13_hv_nmos", "n.xdut.xchannel1.xota.xmin.nsg13_hv_nmos"]


def write_skews(folder, rows=()):
    lines = ["device asked read"] + [" ".join(row) for row in rows]
    (folder / "skews.txt").write_text("\n".join(lines) + "\n")


def write_case(path, offset, ripple=300e-6, slope=0.0):
    time = np.linspace(0, 250e-6, 25001)
    phase = (time % PERIOD) / PERIOD
    triangle = ripple * (2 * np.abs(2 * phase - 1) - 1) / 2
    error = offset + slope * time + triangle
    ch1 = np.where(phase < 0.5, 3.3, 0.0)
    held = np.full_like(time, -0.25)
    np.savetxt(path, np.column_stack([time, error, time, ch1, time, held]))
    write_skews(path.parent)


def test_period_mean_removes_the_ripple(tmp_path, figures):
    path = tmp_path / "buffer.txt"
    write_case(path, 5e-6)
    assert main([str(path)]) == 0
    result = figures()
    assert abs(result["vos_uv"] - 5) < 0.01
    assert abs(result["ripple_uv"] - 300) < 1
    assert abs(result["peak_hold_v"] - 0.25) < 1e-9
    assert result["skews_read"] == 0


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
    write_skews(tmp_path)
    assert main([str(tmp_path / "absent.txt")]) == 1


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "buffer.txt"
    write_skews(tmp_path)
    path.write_text("0 1 0 3.3 0 0\n1e-6 nonsense 1e-6 3.3 1e-6 0\n")
    assert main([str(path)]) == 1


def test_skews_read_back(tmp_path, figures):
    path = tmp_path / "buffer.txt"
    write_case(path, 5e-6)
    write_skews(tmp_path, [(PAIRS[0], "0", "0"), (PAIRS[1], "0", "0"), ("n.xdut.xchannel1.xmux.xmrp.nsg13_hv_nmos", "0.005", "0.005")])
    assert main([str(path)]) == 0
    assert figures()["skews_read"] == 3


def test_second_skew_not_applied_fails(tmp_path, capsys):
    path = tmp_path / "buffer.txt"
    write_case(path, 5e-6)
    write_skews(tmp_path, [(PAIRS[0], "0", "0"), (PAIRS[1], "0", "0.0031")])
    assert main([str(path)]) == 1
    assert PAIRS[1] in capsys.readouterr().err


def test_first_skew_not_applied_fails(tmp_path, capsys):
    path = tmp_path / "buffer.txt"
    write_case(path, 5e-6)
    write_skews(tmp_path, [(PAIRS[0], "0", "0.0031"), (PAIRS[1], "0", "0")])
    assert main([str(path)]) == 1
    assert PAIRS[0] in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (f"device asked read\n{PAIRS[0]} 0 0\n{PAIRS[1]} 0\n", "no read-back"),
    (f"device asked read\n{PAIRS[0]} 0 zero\n", "unparsed"),
    (f"{PAIRS[0]} 0 0\n", "no header"),
])
def test_wrong_skews_fail(tmp_path, capsys, text, message):
    path = tmp_path / "buffer.txt"
    write_case(path, 5e-6)
    (tmp_path / "skews.txt").write_text(text)
    assert main([str(path)]) == 1
    assert message in capsys.readouterr().err


def test_missing_skews_file_fails(tmp_path, capsys):
    path = tmp_path / "buffer.txt"
    write_case(path, 5e-6)
    (tmp_path / "skews.txt").unlink()
    assert main([str(path)]) == 1
    assert "cannot read the skews" in capsys.readouterr().err
