import argparse
import sys

import numpy as np

from lemfill.periods import MeasureError, report


# INPUT

def read_loop(path):
    """Frequency and complex loop gain from an ngspice wrdata file of one complex vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read loop gain ({error})") from None
    if table.shape[1] != 3:
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected frequency, real and imaginary")
    if table.shape[0] < 3:
        raise MeasureError(f"{path}: fewer than three frequencies")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    frequency = table[:, 0]
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency is not positive and rising")
    loop = table[:, 1] + 1j * table[:, 2]
    if np.any(loop == 0):
        raise MeasureError(f"{path}: zero loop gain")
    return frequency, loop


# CROSSINGS

def crossing(frequency, values, index, level):
    """Frequency between points index and index + 1 where values reaches level, linear in log f."""
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    logs = np.log10(frequency[index:index + 2])
    return 10 ** (logs[0] + fraction * (logs[1] - logs[0])), fraction


def margins(frequency, loop):
    """Unity-gain frequency, phase margin, gain margin and the loop gain's resonance above it.

    The gain margin is taken at every frequency above the first 0 dB crossing where the loop
    gain is real and negative, so a local resonance past the crossover counts as well.
    """
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 0:
        raise MeasureError("loop gain is below 0 dB at the lowest frequency")
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if falls.size == 0:
        raise MeasureError("loop gain never falls through 0 dB")
    first = falls[0]
    ugb, fraction = crossing(frequency, magnitude, first, 0.0)
    phase_at_ugb = phase[first] + fraction * (phase[first + 1] - phase[first])

    # Crossings of -180 deg, modulo 360, above the unity-gain frequency
    above = slice(first + 1, None)
    turns = np.floor((phase[above] + 180) / 360)
    gains = []
    for index in np.nonzero(np.diff(turns) != 0)[0] + first + 1:
        level = 360 * max(turns[index - first - 1], turns[index - first]) - 180
        at, share = crossing(frequency, phase, index, level)
        gains.append((magnitude[index] + share * (magnitude[index + 1] - magnitude[index]), at))
    if not gains:
        raise MeasureError("phase never reaches -180 deg above the unity-gain frequency; sweep higher")
    worst_gain, worst_at = max(gains)

    # Highest local maximum above the crossing, or the sweep's end where the gain only falls
    tail = magnitude[first + 1:]
    peaks = np.nonzero((tail[1:-1] > tail[:-2]) & (tail[1:-1] >= tail[2:]))[0] + 1
    peak = peaks[np.argmax(tail[peaks])] if peaks.size else tail.size - 1
    rises = np.nonzero((magnitude[first + 1:-1] <= 0) & (magnitude[first + 2:] > 0))[0]
    return {
        "ugb_loop_mhz": ugb / 1e6,
        "pm_loop_deg": 180 + phase_at_ugb,
        "gm_db": -worst_gain,
        "gm_mhz": worst_at / 1e6,
        "peak_db": float(tail[peak]),
        "peak_mhz": frequency[first + 1 + peak] / 1e6,
        "second_crossings": int(rises.size),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase and gain margin over the whole loop-gain curve")
    parser.add_argument("loop", help="wrdata file of the complex loop gain")
    args = parser.parse_args(argv)
    return report("loop", lambda: margins(*read_loop(args.loop)))


if __name__ == "__main__":
    sys.exit(main())
