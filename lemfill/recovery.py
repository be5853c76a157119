import argparse
import sys

import numpy as np

from lemfill.periods import MeasureError, mean_at, period_means, read_wrdata, report, rising_edges, settle_time

BAND = 20e-6
BUDGET = 250e-6


def measure(path, release):
    time, columns = read_wrdata(path, ["error", "ch1", "held"])
    if not time[0] < release < time[-1]:
        raise MeasureError(f"{path}: the release at {release:.3e} s lies outside the waveform")
    phase = columns["ch1"]
    threshold = 0.5 * (phase.min() + phase.max())
    edges = rising_edges(time, phase, threshold)
    if edges.size and edges[0] < release:
        raise MeasureError(f"{path}: ch1 toggles at {edges[0]:.3e} s, before the release")
    ends, means = period_means(time, columns["error"], edges)
    held = columns["held"]
    in_reset = time <= release
    return {
        "recovery_us": settle_time(ends, means, BAND, release) * 1e6,
        "residual_uv": abs(mean_at(ends, means, release + BUDGET)) * 1e6,
        "hold_at_release_v": float(np.interp(release, time, held)),
        "peak_hold_reset_v": float(np.max(np.abs(held[in_reset]))),
        "peak_hold_v": float(np.max(np.abs(held))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="period-mean recovery of the offset loop after reset")
    parser.add_argument("waveform")
    parser.add_argument("--release", type=float, required=True, help="time of the reset's release in seconds")
    args = parser.parse_args(argv)
    return report("recovery", lambda: measure(args.waveform, args.release))


if __name__ == "__main__":
    sys.exit(main())
