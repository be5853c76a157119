import numpy as np
import pytest

from lemfill.step import main

RISE, FALL, END = 0.5e-6, 2.25e-6, 4e-6
STEP = 20e-3


def first_order(t, tau=20e-9):
    return np.where(t > 0, 1 - np.exp(-np.clip(t, 0, None) / tau), 0.0)


def second_order(t, zeta=0.3, frequency=20e6):
    w = 2 * np.pi * frequency
    wd = w * np.sqrt(1 - zeta ** 2)
    tc = np.clip(t, 0, None)
    value = 1 - np.exp(-zeta * w * tc) * (np.cos(wd * tc) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * tc))
    return np.where(t > 0, value, 0.0)


def staircase(t, tau=30e-9, frequency=80e6, depth=0.8):
    # A first-order edge whose slope is modulated at a local resonance, as a clean edge never is
    tc = np.clip(t, 0, None)
    pole = 1 / tau - 2j * np.pi * frequency
    value = 1 - np.exp(-tc / tau) + depth / tau * np.real((1 - np.exp(-pole * tc)) / pole)
    final = 1 + depth / (1 + (2 * np.pi * frequency * tau) ** 2)
    return np.where(t > 0, value / final, 0.0)


def write_case(path, rise=first_order, fall=first_order, sign=1, seed=3):
    # Uneven steps, as ngspice takes them, crowded at the edges
    rng = np.random.default_rng(seed)
    time = np.sort(np.concatenate([np.linspace(0, END, 3000), rng.uniform(0, END, 3000),
                                   RISE + np.linspace(0, 300e-9, 1500), FALL + np.linspace(0, 300e-9, 1500)]))
    time = np.unique(time)
    source = 1.8 + STEP * (np.clip((time - RISE) / 5e-9, 0, 1) - np.clip((time - FALL) / 5e-9, 0, 1))
    out = 1.8 + sign * STEP * (rise(time - RISE - 2e-9) - fall(time - FALL - 2e-9))
    np.savetxt(path, np.column_stack([time, out, time, source]))


def test_clean_first_order_edge(tmp_path, figures):
    path = tmp_path / "step.txt"
    write_case(path)
    assert main([str(path)]) == 0
    found = figures()
    # Within 1 % after tau ln(100) = 92 ns from its start, which is 0.5 ns before the source's middle
    assert abs(found["settle_ns"] - (20 * np.log(100) - 0.5)) < 1
    assert found["overshoot_pct"] < 0.1
    assert found["slope_peaks"] == 1
    assert abs(found["step_gain"] - 1) < 1e-3


def test_underdamped_edge(tmp_path, figures):
    path = tmp_path / "step.txt"
    write_case(path, rise=second_order, fall=second_order)
    assert main([str(path)]) == 0
    found = figures()
    expected = 100 * np.exp(-np.pi * 0.3 / np.sqrt(1 - 0.3 ** 2))
    assert abs(found["overshoot_pct"] - expected) < 0.5
    assert found["slope_peaks"] > 1


@pytest.mark.parametrize("rise, fall", [(first_order, staircase), (staircase, first_order)])
def test_ringing_edge_wins_in_either_order(tmp_path, rise, fall, figures):
    path = tmp_path / "step.txt"
    write_case(path, rise=rise, fall=fall)
    assert main([str(path)]) == 0
    found = figures()
    assert found["slope_peaks"] >= 3
    assert found["overshoot_pct"] < 0.5


def test_inverted_output_fails(tmp_path, capsys):
    path = tmp_path / "step.txt"
    write_case(path, sign=-1)
    assert main([str(path)]) == 1
    assert "against the input" in capsys.readouterr().err


def test_unsettled_edge_fails(tmp_path, capsys):
    path = tmp_path / "step.txt"
    write_case(path, rise=lambda t: first_order(t, tau=2e-6))
    assert main([str(path)]) == 1


def test_missing_and_garbled_input_fails(tmp_path):
    assert main([str(tmp_path / "absent.txt")]) == 1
    path = tmp_path / "step.txt"
    path.write_text("0 1.8 0\n1e-9 1.8 1e-9\n")
    assert main([str(path)]) == 1
    write_case(path)
    lines = path.read_text().splitlines()
    lines[100] = "garbled line"
    path.write_text("\n".join(lines))
    assert main([str(path)]) == 1
