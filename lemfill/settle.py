import argparse
import sys

import numpy as np

from lemfill.periods import (MeasureError, mean_at, period_means, read_skews, read_wrdata, rising_edges,
                            settle_time, skews_beside)

BAND = 20e-6
RESIDUAL_AT = 250e-6


def measure(path, threshold=None, skews=None):
    # The loop must settle from a skew that the run really applied.
    applied = read_skews(skews or skews_beside(path))
    if applied == 0:
        raise MeasureError("no skew applied: nothing to settle from")
    time, columns = read_wrdata(path, ["error", "ch1", "held"])
    phase = columns["ch1"]
    if threshold is None:
        threshold = 0.5 * (phase.min() + phase.max())
    edges = rising_edges(time, phase, threshold)
    ends, means = period_means(time, columns["error"], edges)
    return {
        "settle_us": settle_time(ends, means, BAND, 0.0) * 1e6,
        "residual_uv": abs(mean_at(ends, means, RESIDUAL_AT)) * 1e6,
        "peak_hold_v": float(np.max(np.abs(columns["held"]))),
        "skews_read": applied,
    }, (ends, means)


def main(argv=None):
    parser = argparse.ArgumentParser(description="period-mean settling of the offset loop")
    parser.add_argument("waveform")
    parser.add_argument("--threshold", type=float, help="ch1 threshold in volts (default: mid-swing)")
    parser.add_argument("--skews", help="skews read back by the deck (default: skews.txt beside the waveform)")
    parser.add_argument("--plot", help="PNG of the period-mean offset against time")
    args = parser.parse_args(argv)
    try:
        figures, (ends, means) = measure(args.waveform, args.threshold, args.skews)
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot(ends, means, args.plot)
    return 0


def plot(ends, means, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(ends * 1e6, means * 1e6, marker=".")
    axes.axhspan(-BAND * 1e6, BAND * 1e6, color="0.9")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("period-mean offset (uV)")
    axes.set_yscale("symlog", linthresh=20)
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
