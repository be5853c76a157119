import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

DECKS = {
    "macro": ["idd_ma", "t_macro_us", "i_main_ua", "i_ch1_ua", "i_ch2_ua", "i_int_ua", "i_cor_ua", "i_rep1_ua", "i_rep2_ua"],
    "bias_alone": ["t_ramp_us", "t_zero_us"],
}
STARTS = ["t_macro_us", "t_ramp_us", "t_zero_us"]

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
ERROR_LINE = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted|simulation interrupted", re.IGNORECASE)
INCLUDE_LINE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


class RunError(RuntimeError):
    pass


# DECK ASSEMBLY

def resolve(text, root, pdk_root):
    """Inline every .include of a project file and replace $ROOT and $PDK_ROOT, as signoff does for decks."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE_LINE.match(line)
        if match:
            lines.append(resolve((root / match.group(1)).read_text(), root, pdk_root))
        else:
            lines.append(line.replace("$PDK_ROOT", pdk_root).replace("$ROOT", str(root)))
    return "\n".join(lines)


def run_deck(name, root, run_dir, header, netlist, pdk_root):
    title, _, body = (root / "benches" / "powerup" / f"{name}.sp").read_text().partition("\n")
    deck = run_dir / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{resolve(body, root, pdk_root)}\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exited with {result.returncode}")
    return log


# FIGURES

def read_figures(name, log):
    """The figures that deck name prints, checked for errors, garbled values and gaps."""
    figures = {}
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            raise RunError(f"{name}: {line.strip()}")
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in DECKS[name]:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunError(f"{name}: garbled figure line '{line.strip()}'") from None
        if not math.isfinite(value):
            raise RunError(f"{name}: garbled figure line '{line.strip()}'")
        figures[match.group(1)] = value
    missing = [figure for figure in DECKS[name] if figure not in figures]
    if missing:
        raise RunError(f"{name}: no figure {', '.join(missing)}")
    return figures


def combine(logs):
    """All figures of the runs, with t_start_us the worst of the three starts."""
    figures = {}
    for name in DECKS:
        if name not in logs:
            raise RunError(f"{name}: no log")
        figures.update(read_figures(name, logs[name]))
    figures["t_start_us"] = max(figures[start] for start in STARTS)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="power-up bench: supply current and bias start-up")
    parser.add_argument("--logs", help="read name.log from this folder instead of running ngspice")
    args = parser.parse_args(argv)
    try:
        if args.logs:
            logs = {name: (Path(args.logs) / f"{name}.log").read_text() for name in DECKS}
        else:
            root = Path.cwd()
            run_dir = Path(os.environ["SIGNOFF_DIR"])
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            pdk_root = os.environ["PDK_ROOT"]
            logs = {name: run_deck(name, root, run_dir, header, netlist, pdk_root) for name in DECKS}
        figures = combine(logs)
    except (RunError, OSError, KeyError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
