import argparse
import collections
import os
import re
import sys

from lemfill.periods import MeasureError, report

CHANNEL = "fill_channel"
SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOLERANCE = 0.01


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[munpf]?)", text.lower())
    if not match:
        raise MeasureError(f"cannot read the value {text}")
    return float(match.group(1)) * (1e6 if match.group(2) == "meg" else SUFFIXES[match.group(2)])


def statements(path):
    """The lines of a SPICE file with continuations joined and comments dropped.

    xschem comments out the .subckt and .ends of the top cell it netlists, so those two stay.
    """
    try:
        with open(path) as stream:
            lines = stream.read().lower().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    joined = []
    for line in lines:
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            joined.append(line[2:])
        elif line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def subcircuits(path):
    """Each subcircuit's instance lines, as lists of words."""
    cells, current = {}, None
    for line in statements(path):
        words = line.split()
        if words[0] == ".subckt":
            current = cells.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current.append(words)
    return cells


def schematic_fingers(paths):
    """Fingers of every MOS of fill_channel's schematic as (model, finger width, length): count."""
    cells = {}
    for path in paths:
        found = subcircuits(path)
        if not found:
            raise MeasureError(f"{path}: no subcircuit")
        cells.update(found)
    if CHANNEL not in cells:
        raise MeasureError(f"no subcircuit {CHANNEL} in the schematic")

    fingers = collections.Counter()

    def walk(name, depth=0):
        if depth > 10:
            raise MeasureError(f"{name}: too deep")
        for words in cells[name]:
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            model = [word for word in words if "=" not in word][-1]
            if model in cells:
                walk(model, depth + 1)
            elif model.startswith("sg13_") and model.endswith("mos"):
                count = int(value(parameters.get("ng", "1")))
                width = value(parameters["w"]) / count
                fingers[(model, width, value(parameters["l"]))] += count

    walk(CHANNEL)
    return fingers


def layout_fingers(path):
    """Fingers of fill_channel's extraction, leaving out dummies with every terminal on one net."""
    lines = statements(path)
    inside, fingers, dummies = False, collections.Counter(), 0
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", CHANNEL]:
            inside = True
        elif inside and words[0] == ".ends":
            break
        elif inside and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            model = nets.pop()
            if not (model.startswith("sg13_") and model.endswith("mos")):
                continue
            if len(nets) != 4:
                raise MeasureError(f"{path}: cannot read the terminals of {words[0]}")
            if len(set(nets)) == 1:
                dummies += 1
                continue
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            per_device = int(value(parameters.get("nf", parameters.get("ng", "1"))))
            width = value(parameters["w"]) / per_device
            fingers[(model, width, value(parameters["l"]))] += per_device * int(value(parameters.get("m", "1")))
    if not inside:
        raise MeasureError(f"{path}: no subcircuit {CHANNEL}")
    if not fingers:
        raise MeasureError(f"{path}: no MOS in {CHANNEL}")
    return fingers, dummies


def same(a, b):
    return a[0] == b[0] and all(abs(x / y - 1) <= TOLERANCE for x, y in zip(a[1:], b[1:]))


def measure(netlist, schematics):
    drawn, dummies = layout_fingers(netlist)
    wanted = schematic_fingers(schematics)
    unmatched = 0
    remaining = collections.Counter(wanted)
    for key, count in sorted(drawn.items()):
        for other in sorted(remaining):
            if count and remaining[other] and same(key, other):
                taken = min(count, remaining[other])
                remaining[other] -= taken
                count -= taken
        if count:
            unmatched += count
            print(f"fingers: {count} drawn {key[0]} of w={key[1]:.4g} l={key[2]:.4g} have no such finger in the schematic", file=sys.stderr)
    for key, count in sorted(remaining.items()):
        if count:
            print(f"fingers: {count} {key[0]} of w={key[1]:.4g} l={key[2]:.4g} of the schematic are not drawn", file=sys.stderr)
    missing = sum(remaining.values())
    return {
        "unmatched": unmatched + missing,
        "drawn": sum(drawn.values()),
        "schematic": sum(wanted.values()),
        "shorted_dummies": dummies,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="drawn MOS fingers of fill_channel against the schematic's (w/ng, l)")
    parser.add_argument("netlist", nargs="?", help="the extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--schematic", nargs="+", required=True, help="fill_channel's schematic netlists")
    args = parser.parse_args(argv)
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("fingers: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    return report("fingers", lambda: measure(netlist, args.schematic))


if __name__ == "__main__":
    sys.exit(main())
