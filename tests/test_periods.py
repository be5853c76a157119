import numpy as np
import pytest

from lemfill.periods import MeasureError, mean_at, period_means, read_wrdata, rising_edges, settle_time

PERIOD = 10e-6


def square(time, period=PERIOD, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, 1.2, 0.0)


def test_rising_edges_are_rising_only():
    time = np.linspace(0, 40e-6, 40001)
    edges = rising_edges(time, square(time, delay=2.5e-6), 0.6)
    assert np.allclose(edges, [2.5e-6, 12.5e-6, 22.5e-6, 32.5e-6], atol=2e-9)


def test_period_mean_removes_triangle_ripple():
    time = np.linspace(0, 50e-6, 50001)
    phase = (time % PERIOD) / PERIOD
    triangle = 300e-6 * (2 * np.abs(phase - 0.5) - 0.5)
    ends, means = period_means(time, 5e-6 + triangle, np.linspace(0, 50e-6, 6))
    assert np.allclose(ends, [10e-6, 20e-6, 30e-6, 40e-6, 50e-6])
    assert np.allclose(means, 5e-6, atol=1e-8)


def test_period_mean_keeps_sign():
    time = np.linspace(0, 20e-6, 2001)
    _, means = period_means(time, np.full_like(time, -7e-6), [0, 10e-6, 20e-6])
    assert np.allclose(means, -7e-6)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 300e-6, 300001)
    error = 2e-3 * np.exp(-time / 30e-6)
    ends, means = period_means(time, error, np.linspace(0, 300e-6, 31))
    settled = settle_time(ends, means, 20e-6, 0.0)
    # the mean of the period ending at 140 us is the last above 20 uV
    assert settled == pytest.approx(140e-6)
    assert mean_at(ends, means, 250e-6) == pytest.approx(means[24])


def test_settle_time_takes_the_last_excursion_in_both_orders():
    ends = np.arange(1, 9) * PERIOD
    late = np.array([50, 5, 5, 30, 5, 5, 5, 5]) * 1e-6
    early = np.array([30, 5, 5, 50, 5, 5, 5, 5]) * 1e-6
    assert settle_time(ends, late, 20e-6, 0.0) == pytest.approx(40e-6)
    assert settle_time(ends, early, 20e-6, 0.0) == pytest.approx(40e-6)
    assert settle_time(ends, -late, 20e-6, 0.0) == pytest.approx(40e-6)


def test_unsettled_run_fails():
    ends = np.arange(1, 5) * PERIOD
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(ends, np.array([5, 5, 5, 25]) * 1e-6, 20e-6, 0.0)


def test_too_few_edges_fail():
    time = np.linspace(0, 5e-6, 11)
    with pytest.raises(MeasureError):
        period_means(time, time, [1e-6])


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.linspace(0, 1e-6, 5)
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    read_time, columns = read_wrdata(path, ["a", "b"])
    assert np.allclose(read_time, time)
    assert np.allclose(columns["b"], time * 3)


def test_wrdata_missing_and_garbled_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0\n1e-9 2 0\n")
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(short, ["a"])
