import numpy as np
import pytest

from lemfill.settle import main

PERIOD = 10e-6
MAIN = "n.xdut.xmain.xmip.nsg13_hv_nmos"


def write_skews(folder, text=f"device asked read\n{MAIN} 0.002 0.002\n"):
    (folder / "skews.txt").write_text(text)


def write_case(path, tau):
    time = np.linspace(0, 260e-6, 26001)
    error = 2e-3 * np.exp(-time / tau)
    ch1 = np.where((time % PERIOD) < PERIOD / 2, 3.3, 0.0)
    held = 0.3 * (1 - np.exp(-time / tau))
    np.savetxt(path, np.column_stack([time, error, time, ch1, time, held]))
    write_skews(path.parent)


def test_settle_figures(tmp_path, capsys):
    path = tmp_path / "settle.txt"
    write_case(path, 30e-6)
    assert main([str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # ch1 rises every 10 us from 10 us, so the last mean above 20 uV ends at 140 us
    assert abs(float(figures["settle_us"]) - 140) < 0.02
    assert float(figures["residual_uv"]) < 1
    assert abs(float(figures["peak_hold_v"]) - 0.3) < 1e-3
    assert float(figures["skews_read"]) == 1


def test_slow_loop_fails(tmp_path, capsys):
    path = tmp_path / "settle.txt"
    write_case(path, 300e-6)
    assert main([str(path)]) == 1
    assert "not settled" in capsys.readouterr().err


def test_missing_waveform_fails(tmp_path):
    write_skews(tmp_path)
    assert main([str(tmp_path / "absent.txt")]) == 1


@pytest.mark.parametrize("line, message", [
    (f"{MAIN} 0.002 0", "holds delvto 0 where 0.002 was asked"),
    (f"{MAIN} 0.002 0.001", "holds delvto 0.001"),
    (f"{MAIN} 0.002", "no read-back"),
])
def test_wrong_read_back_fails(tmp_path, capsys, line, message):
    path = tmp_path / "settle.txt"
    write_case(path, 30e-6)
    write_skews(tmp_path, f"device asked read\n{line}\n")
    assert main([str(path)]) == 1
    assert message in capsys.readouterr().err


def test_missing_skews_file_fails(tmp_path, capsys):
    path = tmp_path / "settle.txt"
    write_case(path, 30e-6)
    (tmp_path / "skews.txt").unlink()
    assert main([str(path)]) == 1
    assert "cannot read the skews" in capsys.readouterr().err


def test_run_without_a_skew_fails(tmp_path, capsys):
    path = tmp_path / "settle.txt"
    write_case(path, 30e-6)
    write_skews(tmp_path, "device asked read\n")
    assert main([str(path)]) == 1
    assert "no skew applied" in capsys.readouterr().err


def test_skews_file_named_on_the_command_line(tmp_path, capsys):
    path = tmp_path / "settle.txt"
    write_case(path, 30e-6)
    (tmp_path / "skews.txt").unlink()
    other = tmp_path / "read_back.txt"
    other.write_text(f"device asked read\n{MAIN} -0.002 -0.002\n")
    assert main([str(path), "--skews", str(other)]) == 0


def test_threshold_follows_the_phase_swing(tmp_path, capsys):
    path = tmp_path / "settle.txt"
    write_case(path, 30e-6)
    table = np.loadtxt(path)
    table[:, 3] *= 1.0 / 3.3
    np.savetxt(path, table)
    assert main([str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(float(figures["settle_us"]) - 140) < 0.02


def test_flat_phase_fails(tmp_path, capsys):
    path = tmp_path / "settle.txt"
    write_case(path, 30e-6)
    table = np.loadtxt(path)
    table[:, 3] = 3.3
    np.savetxt(path, table)
    assert main([str(path)]) == 1
    assert "fewer than two edges" in capsys.readouterr().err
