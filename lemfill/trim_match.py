import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from lemfill.periods import MeasureError, report

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURES = ("tail_ratio_pct", "gm_ratio_pct")
SPAN_LOW_PCT = -4.0  # code 0 against code 8
SPAN_HIGH_PCT = 3.5  # code 15 against code 8
HALF_STEP_PCT = 0.25

RUN_FOLDER = re.compile(r"^(?P<corner>[a-z_]+)_sample_(?P<sample>\d+)$")
SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.MULTILINE)


# RUN INPUT

def read_run(folder):
    """The bench's figures of one run, from its log, and the seed of its deck."""
    try:
        log = (folder / "run.log").read_text()
        deck = (folder / "run.sp").read_text()
    except OSError as error:
        raise MeasureError(f"{folder}: cannot read run ({error})") from None
    values = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name not in FIGURES:
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"{folder}: garbled line {line!r}") from None
        if not np.isfinite(values[name]):
            raise MeasureError(f"{folder}: {name} is not finite")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise MeasureError(f"{folder}: no {', '.join(missing)}")
    seeds = SEED.findall(deck)
    if len(seeds) != 1:
        raise MeasureError(f"{folder}: no single seed in the deck")
    return values, int(seeds[0])


def read_mc(run, bench="trim_match"):
    """Figures by corner and sample from a signoff sim run folder with --samples."""
    base = Path(run) / "spec" / bench
    if not base.is_dir():
        raise MeasureError(f"{base}: no such folder")
    runs = {corner: {} for corner in CORNERS}
    seeds = {}
    for folder in sorted(base.iterdir()):
        match = RUN_FOLDER.match(folder.name)
        if not match or match["corner"] not in runs:
            continue
        sample = int(match["sample"])
        values, seed = read_run(folder)
        # Sample k must see the same mismatch at every corner, or the drift means nothing.
        if seeds.setdefault(sample, seed) != seed:
            raise MeasureError(f"{folder}: seed {seed} differs from sample {sample}'s {seeds[sample]}")
        runs[match["corner"]][sample] = values
    samples = set(runs["tt"])
    for corner in CORNERS:
        if len(runs[corner]) < 3:
            raise MeasureError(f"{base}: fewer than three samples at {corner}")
        if set(runs[corner]) != samples:
            odd = sorted(set(runs[corner]) ^ samples)
            raise MeasureError(f"{base}: samples {odd} are not at both tt and {corner}")
    order = sorted(samples)
    return order, {corner: {name: np.array([runs[corner][k][name] for k in order]) for name in FIGURES}
                   for corner in CORNERS}


# STATISTICS

def measure(run, table=None):
    samples, values = read_mc(run)
    figures = {"samples": len(samples)}

    # Spread at each corner against the span of the bus
    margins = {}
    for corner in CORNERS:
        for name in FIGURES:
            short = name.split("_")[0]
            mean = float(np.mean(values[corner][name]))
            sigma = float(np.std(values[corner][name], ddof=1))
            figures[f"{short}_mean_pct_{corner}"] = mean
            figures[f"{short}_sigma_pct_{corner}"] = sigma
        mean = figures[f"tail_mean_pct_{corner}"]
        sigma = figures[f"tail_sigma_pct_{corner}"]
        figures[f"tail_low_3sigma_pct_{corner}"] = mean - 3 * sigma
        figures[f"tail_high_3sigma_pct_{corner}"] = mean + 3 * sigma
        margins[corner] = min(SPAN_HIGH_PCT - (mean + 3 * sigma), (mean - 3 * sigma) - SPAN_LOW_PCT)
        figures[f"tail_span_margin_pct_{corner}"] = margins[corner]
    figures["tail_span_margin_pct"] = min(margins.values())

    # Drift of each sample from tt
    drifts = {}
    for corner in CORNERS[1:]:
        for name in FIGURES:
            short = name.split("_")[0]
            drift = values[corner][name] - values["tt"][name]
            drifts[(short, corner)] = drift
            figures[f"{short}_drift_mean_pct_{corner}"] = float(np.mean(drift))
            figures[f"{short}_drift_sigma_pct_{corner}"] = float(np.std(drift, ddof=1))
    for short in ("tail", "gm"):
        worst_sigma = max(figures[f"{short}_drift_sigma_pct_{corner}"] for corner in CORNERS[1:])
        figures[f"{short}_drift_sigma_margin_pct"] = HALF_STEP_PCT - worst_sigma
        stacked = np.vstack([drifts[(short, corner)] for corner in CORNERS[1:]])
        index = np.unravel_index(np.argmax(np.abs(stacked)), stacked.shape)
        figures[f"{short}_drift_worst_pct"] = float(stacked[index])
        figures[f"{short}_drift_worst_sample"] = samples[index[1]]

    if table:
        with open(table, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["sample"] + [f"{name}_{corner}" for corner in CORNERS for name in FIGURES]
                            + [f"{short}_drift_pct_{corner}" for corner in CORNERS[1:] for short in ("tail", "gm")])
            for i, sample in enumerate(samples):
                writer.writerow([sample] + [f"{values[corner][name][i]:.6g}" for corner in CORNERS for name in FIGURES]
                                + [f"{drifts[(short, corner)][i]:.6g}" for corner in CORNERS[1:] for short in ("tail", "gm")])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="channel match of a trim_match Monte Carlo against the trim span")
    parser.add_argument("run", help="folder given to signoff sim --out")
    parser.add_argument("--table", help="CSV file for each sample's ratios and drifts")
    args = parser.parse_args(argv)
    return report("trim_match", lambda: measure(args.run, args.table))


if __name__ == "__main__":
    sys.exit(main())
