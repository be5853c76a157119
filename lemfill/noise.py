import argparse
import sys

import numpy as np

from lemfill.periods import MeasureError, report

FREQUENCY = 10e3
FLICKER_SOURCES = ("flicker", "1/f", "1overf")
SWITCH_CELLS = ("xinput", "xoutput", "xmux")
REPLICA_PREFIX = "xmr"
RPPD_CELLS = ("xbias", "xcorrection")


# RAW FILE

def read_raw(path):
    """Names and values of an ngspice ASCII raw file of real vectors."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    header = {}
    for index, line in enumerate(lines):
        if line in ("Variables:", "Values:"):
            header[line] = index
        elif ":" in line and "Variables:" not in header:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = header["Variables:"]
        values_at = header["Values:"]
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: not an ngspice ASCII raw file") from None
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: expected real vectors, found {header.get('Flags')}")

    # Names may hold spaces (the r3_cmc sources), so the type is the last field.
    names = [line.split("\t")[2] for line in lines[start + 1:start + 1 + count]]
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} numbers, expected {points * (count + 1)}")
    table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    return names, table


# DEVICES AND BLOCKS

def devices(names, row):
    """Each device's output noise power and its flicker part, from one row of noise1.

    ngspice lists a device's total before its sources, whose names extend the total's
    name; PSP names two sources 'flicker', so sources are taken by place, not by name.
    """
    found = {}
    device = None
    for name, value in zip(names, row):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if device and name.startswith(device + "_"):
            source = name[len(device) + 1:]
            if any(word in source for word in FLICKER_SOURCES):
                found[device][1] += value ** 2
            continue
        device = name
        found[device] = [value ** 2, 0.0]
    return {name[len("onoise_"):]: tuple(powers) for name, powers in found.items()}


def block(device):
    """Block of a device named as ngspice names it (n.xdut.xmain.xmip.nsg13_hv_nmos)."""
    path = device.split(".")
    if len(path) == 1:
        return "source" if device == "rinp" else "other"
    if len(path) < 3 or path[1] != "xdut":
        return "other"
    cell = path[2]
    if cell == "xchannel1" and len(path) > 4:
        if path[3] == "xota":
            return "chop_ota"
        if path[3] in SWITCH_CELLS and not path[4].startswith(REPLICA_PREFIX):
            return "switches"
        return "other"
    return {
        "xmain": "main",
        "xintegrator": "integrator",
        "xcorrection": "cor_ota",
        "xbias": "bias",
    }.get(cell, "other")


def is_rppd(device):
    path = device.split(".")
    return len(path) > 3 and path[1] == "xdut" and path[2] in RPPD_CELLS and path[-1] == "nr1"


# FIGURES

def measure(path):
    names, table = read_raw(path)
    frequency = table[:, names.index("frequency")]
    point = int(np.argmin(np.abs(frequency - FREQUENCY)))
    if abs(frequency[point] / FREQUENCY - 1) > 1e-6:
        raise MeasureError(f"{path}: no point at {FREQUENCY:g} Hz")
    row = table[point]
    if not np.all(np.isfinite(row)):
        raise MeasureError(f"{path}: non-finite noise at {FREQUENCY:g} Hz")
    inoise = row[names.index("inoise_spectrum")]
    gain = row[names.index("onoise_spectrum")] / inoise

    # Input-referred powers by block, the chop_ota at its white level.
    shares = dict.fromkeys(("main", "chop_ota", "switches", "integrator", "cor_ota", "bias", "other", "source"), 0.0)
    removed = main_flicker = rppd = 0.0
    for device, (total, flicker) in devices(names, row).items():
        total, flicker = total / gain ** 2, flicker / gain ** 2
        name = block(device)
        if name == "chop_ota":
            shares[name] += total - flicker
            removed += flicker
        else:
            shares[name] += total
        if name == "main":
            main_flicker += flicker
        if is_rppd(device):
            rppd += total
    if rppd <= 0:
        raise MeasureError(f"{path}: the rppd of bias and cor_ota make no noise")

    with_source = inoise ** 2 - removed
    amplifier = with_source - shares["source"]
    figures = {
        "en_10k_nv": np.sqrt(amplifier) * 1e9,
        "en_10k_with_source_nv": np.sqrt(with_source) * 1e9,
        "en_10k_frozen_nv": inoise * 1e9,
    }
    figures.update({f"share_{name}_nv": np.sqrt(power) * 1e9 for name, power in shares.items()})
    figures["share_rppd_nv"] = np.sqrt(rppd) * 1e9
    figures["main_flicker_nv"] = np.sqrt(main_flicker) * 1e9
    figures["chop_ota_flicker_nv"] = np.sqrt(removed) * 1e9
    own = sum(power for name, power in shares.items() if name != "source")
    figures["share_sum_error_pct"] = 100 * (own / amplifier - 1)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="input noise at 10 kHz and its shares by block")
    parser.add_argument("raw", help="ASCII raw file of the noise1 plot")
    args = parser.parse_args(argv)
    return report("noise", lambda: measure(args.raw))


if __name__ == "__main__":
    sys.exit(main())
