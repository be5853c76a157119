import argparse
import math
import sys

from lemfill.offset import measure
from lemfill.periods import MeasureError, report


def rejection(low_path, high_path, step):
    """DC supply rejection of one die from its period-mean offsets at two supplies."""
    if not step > 0:
        raise MeasureError(f"supply step {step} V is not positive")
    low = measure(low_path)["vos_signed_uv"]
    high = measure(high_path)["vos_signed_uv"]
    shift = high - low
    if shift == 0:
        raise MeasureError("the offset does not move with the supply: no rejection figure")
    return shift, 20 * math.log10(step / abs(shift * 1e-6))


def compute(pairs, step):
    figures = {}
    worst = None
    for index, (low_path, high_path) in enumerate(pairs, start=1):
        shift, psrr = rejection(low_path, high_path, step)
        figures[f"vos_shift_uv_{index}"] = shift
        figures[f"psrr_db_{index}"] = psrr
        worst = psrr if worst is None else min(worst, psrr)
    figures["psrr_min_db"] = worst
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC PSRR from the period-mean offset of each sample at two supplies")
    parser.add_argument("--step", type=float, required=True, help="high supply minus low supply (V)")
    parser.add_argument("--pair", nargs=2, action="append", required=True, metavar=("LOW", "HIGH"),
                        help="buffer.txt of one sample at the low and at the high supply")
    args = parser.parse_args(argv)
    return report("psrr", lambda: compute(args.pair, args.step))


if __name__ == "__main__":
    sys.exit(main())
