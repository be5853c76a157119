import argparse
import sys

import numpy as np

from lemfill.periods import MeasureError, report

FREQUENCY = 10e3
CHOP_FREQUENCY = 100e3
HARMONICS = (1, 3, 5)
FLICKER_SOURCES = ("flicker", "1/f", "1overf")
THERMAL_SOURCES = ("idid", "body thermal noise")
SWITCH_CELLS = ("xinput", "xoutput", "xmux")
CHOPPED_CELL = "xota"
REPLICA_PREFIX = "xmr"
RPPD_CELLS = ("xbias", "xcorrection")
CHANNEL = "fill_channel"
PHASE_NETS = ("ch", "ch_b", "on", "on_b", "sh", "sh_b")
OTA_NETS = ("ib",)
OTA_PREFIX = "xota_"
BLOCKS = ("main", "chop_ota", "switches", "integrator", "cor_ota", "bias", "other", "source")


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
    fields = [line.split("\t") for line in lines[start + 1:start + 1 + count]]
    if len(fields) != count or any(len(field) < 3 for field in fields):
        raise MeasureError(f"{path}: garbled list of variables")
    names = [field[2] for field in fields]
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} numbers, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    return names, table


# DEVICES AND BLOCKS

def devices(names, row):
    """Each device's output noise power, its flicker part and its white thermal part, from one row.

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
            elif source in THERMAL_SOURCES:
                found[device][2] += value ** 2
            continue
        device = name
        found[device] = [value ** 2, 0.0, 0.0]
    return {name[len("onoise_"):]: tuple(powers) for name, powers in found.items()}


def extracted_channel(path):
    """Block of each device of a flat (extracted) fill_channel in a cell netlist, by its nets.

    The extraction renumbers the devices but keeps the schematic's net names, with the chop_ota's
    own nets as xota_NAME. A switch has its gate on a phase; a device on a chop_ota net or on the
    chop_ota's bias input ib is the chop_ota's; the rest (the replica load) is other. A channel
    that holds subcircuit instances is the schematic, whose paths name the blocks, so the map is empty.
    """
    try:
        with open(path) as stream:
            lines = stream.read().lower().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    body, inside = [], False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", CHANNEL]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside:
            body.append(line)
    if not inside:
        raise MeasureError(f"{path}: no subcircuit {CHANNEL}")

    # Continuation lines join their instance.
    instances = []
    for line in body:
        if line.startswith("+") and instances:
            instances[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            instances.append(line)

    blocks = {}
    for line in instances:
        words = [word for word in line.split() if "=" not in word]
        if not words[0].startswith("x"):
            continue
        model = words[-1]
        if model in ("chop_ota", "chopper", "fill_mux"):
            return {}
        if not model.startswith("sg13_"):
            continue
        if len(words) != 6:
            raise MeasureError(f"{path}: cannot read the terminals of {words[0]} in {CHANNEL}")
        nets = words[1:5]
        if nets[1] in PHASE_NETS:
            blocks[words[0]] = "switches"
        elif any(net.startswith(OTA_PREFIX) or net in OTA_NETS for net in nets):
            blocks[words[0]] = "chop_ota"
        else:
            blocks[words[0]] = "other"
    if not blocks:
        raise MeasureError(f"{path}: no device in {CHANNEL}")
    return blocks


def _inner(path, cells):
    """Name of a device inside one of cells, as a subcircuit (xota, xmip) or flattened (xota_xmip)."""
    for cell in cells:
        if path[3] == cell and len(path) > 4:
            return path[4]
        if path[3].startswith(cell + "_"):
            return path[3][len(cell) + 1:]
    return None


def block(device, channel=None):
    """Block of a device named as ngspice names it (n.xdut.xmain.xmip.nsg13_hv_nmos).

    channel maps the devices of an extracted fill_channel to their blocks.
    """
    path = device.split(".")
    if len(path) == 1:
        return "source" if device == "rinp" else "other"
    if len(path) < 4 or path[1] != "xdut":
        return "other"
    cell = path[2]
    if cell == "xchannel1":
        if channel:
            return channel.get(path[3], "other")
        if _inner(path, (CHOPPED_CELL,)) is not None:
            return "chop_ota"
        inner = _inner(path, SWITCH_CELLS)
        if inner is not None and not inner.startswith(REPLICA_PREFIX):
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


# FOLDING

def fold_points():
    """Each frequency that chopping folds onto FREQUENCY, with its weight (2/k pi)^2."""
    points = []
    for harmonic in HARMONICS:
        weight = (2 / (harmonic * np.pi)) ** 2
        points += [(harmonic * CHOP_FREQUENCY - FREQUENCY, weight), (harmonic * CHOP_FREQUENCY + FREQUENCY, weight)]
    return points


def _point(path, frequency, at):
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] / at - 1) > 1e-6:
        raise MeasureError(f"{path}: no point at {at:g} Hz")
    return index


def folded_flicker(path, names, table, frequency, chopped, base):
    """Output power at FREQUENCY of the chopped devices' flicker folded down from kF_CH +- FREQUENCY.

    A device's flicker at f is taken through the path of FREQUENCY by scaling it with the ratio
    of its own thermal noise (a MOS channel's, a resistor body's) at FREQUENCY and at f, since
    both sources sit across the same terminals and the thermal source is white.
    """
    folded = 0.0
    for at, weight in fold_points():
        found = devices(names, table[_point(path, frequency, at)])
        for device in chopped:
            flicker, thermal = found[device][1], found[device][2]
            reference = base[device][2]
            if flicker > 0 and (thermal <= 0 or reference <= 0):
                raise MeasureError(f"{path}: {device} has flicker but no thermal noise at {at:g} Hz")
            if flicker > 0:
                folded += weight * flicker * reference / thermal
    return folded


# FIGURES

def measure(path, cells=None):
    names, table = read_raw(path)
    channel = extracted_channel(cells) if cells else None
    if "frequency" not in names:
        raise MeasureError(f"{path}: no frequency vector")
    frequency = table[:, names.index("frequency")]
    row = table[_point(path, frequency, FREQUENCY)]
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite noise")
    inoise = row[names.index("inoise_spectrum")]
    gain = row[names.index("onoise_spectrum")] / inoise

    base = devices(names, row)
    chopped = [device for device in base if block(device, channel) == "chop_ota"]
    if not chopped:
        raise MeasureError(f"{path}: no device of channel 1's chop_ota")
    if not any(base[device][1] > 0 for device in chopped):
        raise MeasureError(f"{path}: channel 1's chop_ota has no flicker noise")

    # Input-referred powers by block, the chop_ota without its flicker at 10 kHz.
    shares = dict.fromkeys(BLOCKS, 0.0)
    removed = main_flicker = rppd = 0.0
    for device, (total, flicker, _) in base.items():
        total, flicker = total / gain ** 2, flicker / gain ** 2
        name = block(device, channel)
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
    white = shares["chop_ota"]
    folded = folded_flicker(path, names, table, frequency, chopped, base) / gain ** 2
    shares["chop_ota"] += folded

    with_source = inoise ** 2 - removed + folded
    amplifier = with_source - shares["source"]
    figures = {
        "en_10k_nv": np.sqrt(amplifier) * 1e9,
        "en_10k_with_source_nv": np.sqrt(with_source) * 1e9,
        "en_10k_frozen_nv": inoise * 1e9,
    }
    figures.update({f"share_{name}_nv": np.sqrt(power) * 1e9 for name, power in shares.items()})
    figures["share_rppd_nv"] = np.sqrt(rppd) * 1e9
    figures["main_flicker_nv"] = np.sqrt(main_flicker) * 1e9
    figures["chop_ota_white_nv"] = np.sqrt(white) * 1e9
    figures["chop_ota_folded_nv"] = np.sqrt(folded) * 1e9
    figures["chop_ota_flicker_nv"] = np.sqrt(removed) * 1e9
    own = sum(power for name, power in shares.items() if name != "source")
    figures["share_sum_error_pct"] = 100 * (own / amplifier - 1)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="input noise at 10 kHz with the chopped OTA's folded flicker, and its shares by block")
    parser.add_argument("raw", help="ASCII raw file of the noise1 plot")
    parser.add_argument("--cells", help="the run's cell netlist, to place the devices of an extracted fill_channel")
    args = parser.parse_args(argv)
    return report("noise", lambda: measure(args.raw, args.cells))


if __name__ == "__main__":
    sys.exit(main())
