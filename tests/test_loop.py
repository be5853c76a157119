import numpy as np
import pytest

from lemfill.loop import main

FREQUENCY = np.logspace(3, 10, 1401)


def write_loop(path, loop, frequency=FREQUENCY):
    np.savetxt(path, np.column_stack([frequency, loop.real, loop.imag]))


def three_poles(frequency, gain=4.0, pole=1e6):
    return gain / (1 + 1j * frequency / pole) ** 3


def integrator_and_resonance(frequency, unity=5e6, centre=80e6, quality=8.0):
    s = 1j * frequency / centre
    return unity / (1j * frequency) / (1 + s / quality + s * s)


def test_three_equal_poles(tmp_path, figures):
    # K/(1 + s/p)^3 with K = 4: -180 deg at sqrt(3) p, where the gain is K/8
    path = tmp_path / "loop.txt"
    write_loop(path, three_poles(FREQUENCY))
    assert main([str(path)]) == 0
    found = figures()
    assert abs(found["gm_db"] - 20 * np.log10(2)) < 0.05
    assert abs(found["gm_mhz"] / np.sqrt(3) - 1) < 0.01
    unity = np.sqrt(4 ** (2 / 3) - 1)
    assert abs(found["ugb_loop_mhz"] / unity - 1) < 0.01
    assert abs(found["pm_loop_deg"] - (180 - 3 * np.degrees(np.arctan(unity)))) < 0.2
    assert found["second_crossings"] == 0


def test_resonance_past_the_crossover(tmp_path, figures):
    # The resonance puts -180 deg exactly at its centre, where the gain is Q f_u / f_0
    path = tmp_path / "loop.txt"
    write_loop(path, integrator_and_resonance(FREQUENCY))
    assert main([str(path)]) == 0
    found = figures()
    expected = -20 * np.log10(8.0 * 5e6 / 80e6)
    assert abs(found["gm_db"] - expected) < 0.1
    assert abs(found["gm_mhz"] / 80 - 1) < 0.01
    assert abs(found["peak_db"] + expected) < 0.2
    assert abs(found["peak_mhz"] / 80 - 1) < 0.02
    assert abs(found["ugb_loop_mhz"] / 5 - 1) < 0.01
    assert abs(found["pm_loop_deg"] - 90) < 1
    assert found["second_crossings"] == 0


def test_second_crossing_is_counted(tmp_path, figures):
    # A Q of 40 is narrower than 200 points a decade can follow
    fine = np.logspace(6, 9, 30001)
    path = tmp_path / "loop.txt"
    write_loop(path, integrator_and_resonance(fine, quality=40.0), fine)
    assert main([str(path)]) == 0
    found = figures()
    assert found["second_crossings"] == 1
    assert abs(found["gm_db"] + 20 * np.log10(40.0 * 5e6 / 80e6)) < 0.1


def shaped_loop(first_db, second_db):
    # Phase dips through -180 deg near 40 MHz, comes back and falls through it again near
    # 300 MHz; the gain has a bump of the given height at the first and the last crossing.
    logs = np.log10(FREQUENCY)
    phase = -100 - 100 * np.exp(-((logs - 7.6) / 0.25) ** 2) - 160 / (1 + np.exp(-(logs - 8.48) / 0.03))
    crossings = FREQUENCY[np.nonzero(np.diff(np.sign(phase + 180)))[0]]
    assert crossings.size == 3
    magnitude = 20 * np.log10(5e6 / FREQUENCY)
    for centre, height in ((crossings[0], first_db), (crossings[2], second_db)):
        base = 20 * np.log10(5e6 / centre)
        magnitude += (height - base) * np.exp(-((logs - np.log10(centre)) / 0.05) ** 2)
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase)), crossings[[0, 2]] / 1e6


@pytest.mark.parametrize("first_db, second_db, worse", [(-6.0, -14.0, 0), (-14.0, -6.0, 1)])
def test_worse_crossing_wins_in_either_order(tmp_path, first_db, second_db, worse, figures):
    loop, crossings = shaped_loop(first_db, second_db)
    path = tmp_path / "loop.txt"
    write_loop(path, loop)
    assert main([str(path)]) == 0
    found = figures()
    assert abs(found["gm_mhz"] / crossings[worse] - 1) < 0.02
    assert abs(found["gm_db"] - 6.0) < 0.5
    assert abs(found["peak_mhz"] / crossings[worse] - 1) < 0.02
    assert abs(found["peak_db"] + 6.0) < 0.1


def test_phase_short_of_180_fails(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    write_loop(path, 1e3 / (1 + 1j * FREQUENCY / 1e4))
    assert main([str(path)]) == 1
    assert "sweep higher" in capsys.readouterr().err


def test_loop_below_unity_fails(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    write_loop(path, three_poles(FREQUENCY, gain=0.5))
    assert main([str(path)]) == 1


def test_missing_and_garbled_input_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.txt")]) == 1
    path = tmp_path / "loop.txt"
    path.write_text("1e3 1.0\n1e4 0.5\n1e5 0.1\n")
    assert main([str(path)]) == 1
    path.write_text("1e3 1.0 0.0\n1e4 nan 0.0\n1e5 0.1 0.0\n")
    assert main([str(path)]) == 1
    path.write_text("1e3 1.0 0.0\n1e4 oops 0.0\n1e5 0.1 0.0\n")
    assert main([str(path)]) == 1
    write_loop(path, three_poles(FREQUENCY)[::-1], FREQUENCY[::-1])
    assert main([str(path)]) == 1
