"""Merge the parallel fingers of an extracted netlist into one device each.

Magic's extraction lists every finger as its own transistor, which makes the macro's transients about
four times slower. Fingers of one model, length and finger width on the same gate, bulk and
source-drain pair become one device with the summed width, ng the finger count, and each junction's
area and perimeter on the net it belongs to. Capacitors, resistors and dummies stay as they are.

The kit's MOS subcircuits take as, ad, ps and pd as given only when as is not zero, and compute all
four from the finger's width otherwise. Magic leaves as at zero on some fingers, so each such finger
is given the kit's own figures before it is summed, and a merged device whose drain and source are
one net gets half of its junction on each side, which keeps as from zero.
"""

import argparse
import re
import sys

from lemfill.fingers import value
from lemfill.periods import MeasureError

JUNCTIONS = ("ad", "as", "pd", "ps")
KIT_END = 0.34e-6          # z1 of the kit's sg13_hv subcircuits
KIT_WIDTH_MIN = 0.15e-6    # wmin


class MergeError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_mos(words):
    names = [word for word in words if "=" not in word]
    return words[0][:1].lower() == "x" and len(names) == 6 and re.fullmatch(r"sg13_(hv|lv)_[np]mos", names[5].lower())


def merge(text):
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no subcircuit")

    output, groups, order, devices = [], {}, [], 0
    for line in lines:
        words = line.split()
        if not words or not is_mos(words):
            if words[:1] and words[0].lower().startswith(".ends"):
                output.extend(emit(groups, order))
                groups, order = {}, []
            output.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        parameters = dict(word.split("=", 1) for word in words[6:])
        if "w" not in parameters or "l" not in parameters:
            raise MergeError(f"{words[0]}: no w or l")
        count = int(value(parameters.pop("ng", parameters.pop("nf", "1"))))
        if value(parameters.pop("m", "1")) != 1:
            raise MergeError(f"{words[0]}: m is not 1")
        width = value(parameters.pop("w"))
        length = parameters.pop("l")
        junction = {name: value(parameters.pop(name, "0")) for name in JUNCTIONS}
        if junction["as"] <= 1e-50:
            finger = max(width / count, KIT_WIDTH_MIN)
            area = count * finger * KIT_END
            perimeter = count * 2 * (finger + KIT_END)
            junction = {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}
        first, second = sorted((drain, source))
        key = (model, gate, bulk, first, second, round(width / count * 1e9), length, tuple(sorted(parameters.items())))
        if key not in groups:
            groups[key] = {"width": 0.0, "count": 0, "first": [0.0, 0.0], "second": [0.0, 0.0]}
            order.append(key)
        group = groups[key]
        group["width"] += width
        group["count"] += count
        # Area and perimeter follow the net that the terminal is on.
        for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            side = group["first"] if terminal == first else group["second"]
            side[0] += junction[area]
            side[1] += junction[perimeter]
        devices += 1
    if devices == 0:
        raise MergeError("no transistor")
    return "\n".join(output) + "\n", devices, sum(1 for line in output if is_mos(line.split()))


def emit(groups, order):
    lines = []
    for index, key in enumerate(order):
        model, gate, bulk, first, second, _, length, extra = key
        group = groups[key]
        drain_area, drain_perimeter = group["first"]
        source_area, source_perimeter = group["second"]
        if first == second:
            drain_area = source_area = (drain_area + source_area) / 2
            drain_perimeter = source_perimeter = (drain_perimeter + source_perimeter) / 2
        words = [f"Xm{index}", first, gate, second, bulk, model,
                 f"w={group['width']:.6g}", f"l={length}", f"ng={group['count']}",
                 f"ad={drain_area:.6g}", f"pd={drain_perimeter:.6g}",
                 f"as={source_area:.6g}", f"ps={source_perimeter:.6g}"]
        words += [f"{name}={setting}" for name, setting in extra]
        lines.append(" ".join(words))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="netlist that the extraction wrote")
    parser.add_argument("target", help="netlist with the fingers merged")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as stream:
            text = stream.read()
        merged, before, after = merge(text)
    except (OSError, MergeError, MeasureError) as error:
        print(f"merge_fingers: {args.source}: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as stream:
        stream.write(f"* {args.target}: written by lemfill/merge_fingers.py from {args.source}\n")
        stream.write(merged)
    print(f"merge_fingers: {before} transistors into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
