import argparse
import sys

import numpy as np
from scipy.signal import find_peaks

from lemfill.periods import MeasureError, read_wrdata, report

SETTLE_BAND = 0.01
LEVEL_WINDOW = 100e-9
GUARD = 10e-9
GRID = 0.25e-9
SLOPE_HEIGHT = 0.1
SLOPE_PROMINENCE = 0.05
SLOPE_SPACING = 2e-9


def edges(time, source):
    """Times where the source crosses half its swing, each with its sign."""
    middle = 0.5 * (source.min() + source.max())
    if source.max() - source.min() <= 0:
        raise MeasureError("the source does not step")
    above = source > middle
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (middle - source[index]) / (source[index + 1] - source[index])
        found.append((time[index] + fraction * (time[index + 1] - time[index]), 1 if above[index + 1] else -1))
    return found


def level(time, values, end):
    """Mean over the window that ends at end."""
    inside = (time >= end - LEVEL_WINDOW) & (time < end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"too few points before {end * 1e6:.3f} us")
    return float(np.mean(values[inside]))


def response(time, out, start, stop, sign):
    """Overshoot, settling time and the peaks of the slope of one edge.

    A clean response has one peak in its slope; a local resonance shows as a staircase on the
    edge, one slope peak a period, before any overshoot appears.
    """
    before = level(time, out, start)
    after = level(time, out, stop)
    step = after - before
    if step * sign <= 0:
        raise MeasureError(f"output moved against the input at {start * 1e6:.3f} us")
    inside = (time >= start) & (time < stop)
    t, error = time[inside] - start, (out[inside] - after) * sign
    band = SETTLE_BAND * abs(step)
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0 or outside[-1] == error.size - 1:
        raise MeasureError(f"edge at {start * 1e6:.3f} us does not settle within 1 %")
    crossed = np.nonzero(error >= 0)[0]
    overshoot = float(error[crossed].max()) if crossed.size else 0.0
    grid = np.arange(0, t[-1], GRID)
    slope = np.gradient(np.interp(grid, t, error), GRID)
    top = slope.max()
    # Peaks closer than 2 ns are one flat top that the grid split, far above any resonance here
    peaks, _ = find_peaks(slope, height=SLOPE_HEIGHT * top, prominence=SLOPE_PROMINENCE * top,
                          distance=int(round(SLOPE_SPACING / GRID)))
    return {
        "step_mv": abs(step) * 1e3,
        "overshoot_pct": 100 * overshoot / abs(step),
        "settle_ns": t[outside[-1] + 1] * 1e9,
        "slope_peaks": int(peaks.size),
    }


def measure(path):
    time, columns = read_wrdata(path, ["out", "source"])
    found = edges(time, columns["source"])
    if len(found) < 2:
        raise MeasureError(f"{path}: {len(found)} source edges, expected a rise and a fall")
    stops = [start - GUARD for start, _ in found[1:]] + [time[-1]]
    results = [response(time, columns["out"], start, stop, sign)
               for (start, sign), stop in zip(found, stops)]
    source_step = columns["source"].max() - columns["source"].min()
    return {
        "step_gain": min(result["step_mv"] for result in results) / (source_step * 1e3),
        "overshoot_pct": max(result["overshoot_pct"] for result in results),
        "settle_ns": max(result["settle_ns"] for result in results),
        "slope_peaks": max(result["slope_peaks"] for result in results),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="overshoot, settling and ringing of a small step")
    parser.add_argument("waveform", help="wrdata file of v(out) and v(source)")
    parser.add_argument("--plot", help="PNG of both edges against the source")
    args = parser.parse_args(argv)
    status = report("step", lambda: measure(args.waveform))
    if status == 0 and args.plot:
        plot(args.waveform, args.plot)
    return status


def plot(waveform, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    time, columns = read_wrdata(waveform, ["out", "source"])
    found = edges(time, columns["source"])
    base = columns["source"].min()
    figure, axes = plt.subplots(1, len(found), figsize=(6, 2.6), dpi=100, sharey=True)
    for axis, (start, sign) in zip(np.atleast_1d(axes), found):
        inside = (time >= start - 20e-9) & (time <= start + 300e-9)
        t = (time[inside] - start) * 1e9
        axis.plot(t, (columns["source"][inside] - base) * 1e3, color="0.6", label="source")
        axis.plot(t, (columns["out"][inside] - base) * 1e3, label="out")
        axis.set_xlabel("time from the edge (ns)")
        axis.set_title("rising edge" if sign > 0 else "falling edge", fontsize=9)
        axis.grid(True, lw=0.3)
    np.atleast_1d(axes)[0].set_ylabel("above the low level (mV)")
    np.atleast_1d(axes)[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
