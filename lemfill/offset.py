import argparse
import sys

import numpy as np

from lemfill.periods import MeasureError, period_means, read_skews, read_wrdata, report, rising_edges, skews_beside


def measure(path, threshold=None, skews=None):
    applied = read_skews(skews or skews_beside(path))
    time, columns = read_wrdata(path, ["error", "ch1", "held"])
    phase = columns["ch1"]
    if threshold is None:
        threshold = 0.5 * (phase.min() + phase.max())
    edges = rising_edges(time, phase, threshold)
    ends, means = period_means(time, columns["error"], edges)
    if means.size < 2:
        raise MeasureError("fewer than two whole periods")
    return {
        "vos_uv": abs(means[-1]) * 1e6,
        "vos_signed_uv": means[-1] * 1e6,
        "vos_drift_uv": abs(means[-1] - means[-2]) * 1e6,
        "ripple_uv": float(np.ptp(columns["error"][time >= ends[-2]])) * 1e6,
        "peak_hold_v": float(np.max(np.abs(columns["held"]))),
        "skews_read": applied,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="input offset as the mean of the last whole chopping period")
    parser.add_argument("waveform")
    parser.add_argument("--threshold", type=float, help="ch1 threshold in volts (default: mid-swing)")
    parser.add_argument("--skews", help="skews read back by the deck (default: skews.txt beside the waveform)")
    args = parser.parse_args(argv)
    return report("offset", lambda: measure(args.waveform, args.threshold, args.skews))


if __name__ == "__main__":
    sys.exit(main())
