import numpy as np

from lemfill.noise import main

GAIN = 2.0
FREQUENCIES = np.arange(10e3, 511e3, 20e3)
MAIN = "n.xdut.xmain.xmip.nsg13_hv_nmos"
OTA = "n.xdut.xchannel1.xota.xmip.nsg13_hv_nmos"
RPPD = "n.xdut.xcorrection.xrd1.nr1"


def ota_path(frequency):
    # The frozen path from the chop_ota to the output falls with frequency.
    return GAIN / (1 + frequency / 30e3)


def device_sources(ota=OTA, corner=250e3, rppd=1.5e-9):
    """Output noise densities (V/rtHz) of each device's sources against frequency.

    The chop_ota device has a white level of 5 nV/rtHz at its input and flicker with the given
    1/f corner; PSP's two flicker sources share a name and split the flicker power.
    """
    main = 1e-9 * GAIN * np.array([3.0, 4.0])
    white = 5e-9
    return [
        (MAIN, [("flicker", lambda f: main[0] + 0 * f), ("idid", lambda f: main[1] + 0 * f)]),
        (ota, [("flicker", lambda f: white * np.sqrt(corner / f / 2) * ota_path(f)),
               ("flicker", lambda f: white * np.sqrt(corner / f / 2) * ota_path(f)),
               ("idid", lambda f: white * ota_path(f))]),
        (RPPD, [("body thermal noise", lambda f: GAIN * rppd + 0 * f)]),
        ("rinp", [("thermal", lambda f: GAIN * 4e-9 + 0 * f)]),
    ]


def close(found, expected):
    # Figures are printed to six digits.
    return abs(found - expected) <= 1e-5 * abs(expected)


def write_raw(path, sources, frequencies=FREQUENCIES):
    names = ["frequency", "inoise_spectrum"]
    columns = [frequencies, None]
    total = np.zeros_like(frequencies)
    for device, parts in sources:
        values = [part(frequencies) for _, part in parts]
        power = sum(value ** 2 for value in values)
        total += power
        names.append(f"onoise_{device}")
        columns.append(np.sqrt(power))
        for (source, _), value in zip(parts, values):
            names.append(f"onoise_{device}_{source}")
            columns.append(value)
    names.append("onoise_spectrum")
    columns.append(np.sqrt(total))
    columns[1] = np.sqrt(total) / GAIN
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(frequencies)):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def expected_folded(corner):
    """Input-referred folded flicker power of the chop_ota device, by the formula."""
    white = 5e-9 * ota_path(10e3) / GAIN
    power = 0.0
    for harmonic in (1, 3, 5):
        for frequency in (harmonic * 100e3 - 10e3, harmonic * 100e3 + 10e3):
            power += (2 / (harmonic * np.pi)) ** 2 * white ** 2 * corner / frequency
    return power


def test_folded_flicker_of_a_known_corner(tmp_path, figures):
    path = tmp_path / "noise.raw"
    write_raw(path, device_sources(corner=250e3))
    assert main([str(path)]) == 0
    found = figures()
    white = 5.0 * ota_path(10e3) / GAIN
    folded = expected_folded(250e3)
    assert close(found["chop_ota_white_nv"], white)
    assert close(found["chop_ota_folded_nv"], np.sqrt(folded) * 1e9)
    assert close(found["chop_ota_flicker_nv"], white * np.sqrt(25.0))
    assert close(found["share_chop_ota_nv"] ** 2, white ** 2 + folded * 1e18)
    amplifier = 5.0 ** 2 + white ** 2 + folded * 1e18 + 1.5 ** 2
    assert close(found["en_10k_nv"], np.sqrt(amplifier))
    assert close(found["en_10k_with_source_nv"], np.sqrt(amplifier + 4.0 ** 2))
    assert abs(found["share_sum_error_pct"]) < 1e-6


def test_folded_flicker_follows_the_corner(tmp_path, figures):
    # Twice the corner folds twice the power.
    for corner in (100e3, 200e3):
        path = tmp_path / f"noise_{corner:g}.raw"
        write_raw(path, device_sources(corner=corner))
        assert main([str(path)]) == 0
        assert close(figures()["chop_ota_folded_nv"], np.sqrt(expected_folded(corner)) * 1e9)


def test_flattened_channel_names(tmp_path, figures):
    path = tmp_path / "noise.raw"
    write_raw(path, device_sources(ota="n.xdut.xchannel1.xota_xmip.nsg13_hv_nmos"))
    assert main([str(path)]) == 0
    assert close(figures()["chop_ota_folded_nv"], np.sqrt(expected_folded(250e3)) * 1e9)


def test_missing_chop_ota_fails(tmp_path, capsys):
    path = tmp_path / "noise.raw"
    write_raw(path, device_sources(ota="n.xdut.xchannel1.xamp.xmip.nsg13_hv_nmos"))
    assert main([str(path)]) == 1
    assert "no device of channel 1's chop_ota" in capsys.readouterr().err


def test_missing_fold_point_fails(tmp_path, capsys):
    path = tmp_path / "noise.raw"
    write_raw(path, device_sources(), frequencies=np.arange(10e3, 300e3, 20e3))
    assert main([str(path)]) == 1
    assert "no point at 310000 Hz" in capsys.readouterr().err


def test_silent_rppd_fails(tmp_path, capsys):
    path = tmp_path / "noise.raw"
    write_raw(path, device_sources(rppd=0.0))
    assert main([str(path)]) == 1
    assert "no noise" in capsys.readouterr().err


def test_garbled_raw_fails(tmp_path, capsys):
    path = tmp_path / "noise.raw"
    write_raw(path, device_sources())
    path.write_text(path.read_text().replace("\t", " ", 40)[:-200])
    assert main([str(path)]) == 1
    assert main([str(tmp_path / "missing.raw")]) == 1


FLAT_CHANNEL = """* fill_channel, extracted by Magic
.subckt fill_channel avdd vss inp inn int_p int_n ib ib_rep ch ch_b on on_b sh sh_b
+ t3 t2 t1 t0 tb3 tb2 tb1 tb0
X0 xota_fold_n chopped_p xota_tail vss sg13_hv_nmos ad=0.68p w=4.2u l=1.34u pre_layout=0
X1 inp ch chopped_p vss sg13_hv_nmos w=1u l=0.45u pre_layout=0
X2 ib ib vss vss sg13_hv_nmos w=2u l=8u pre_layout=0
X3 xmux_rep_p xmux_rep_p xmux_rep_tail vss sg13_hv_nmos w=6u l=1u pre_layout=0
X4 demod_p on_b int_p avdd sg13_hv_pmos w=1u l=0.45u pre_layout=0
Cw0 inp vss 1e-15
.ends fill_channel
"""

SCHEMATIC_CHANNEL = """.subckt fill_channel avdd vss inp inn int_p int_n ib ib_rep ch ch_b on on_b sh sh_b t3 t2 t1 t0 tb3 tb2 tb1 tb0
Xinput avdd vss inp inn chopped_p chopped_n ch ch_b chopper
Xota avdd vss chopped_p chopped_n ota_p ota_n ib t3 t2 t1 t0 tb3 tb2 tb1 tb0 ota_cmfb chop_ota
.ends fill_channel
"""


def test_extracted_channel_blocks(tmp_path):
    from lemfill.noise import extracted_channel

    cells = tmp_path / "cells.spice"
    cells.write_text(FLAT_CHANNEL)
    assert extracted_channel(cells) == {"x0": "chop_ota", "x1": "switches", "x2": "chop_ota",
                                        "x3": "other", "x4": "switches"}
    cells.write_text(SCHEMATIC_CHANNEL)
    assert extracted_channel(cells) == {}


def test_extracted_channel_names(tmp_path, figures):
    path = tmp_path / "noise.raw"
    cells = tmp_path / "cells.spice"
    cells.write_text(FLAT_CHANNEL)
    write_raw(path, device_sources(ota="n.xdut.xchannel1.x0.nsg13_hv_nmos"))
    assert main([str(path), "--cells", str(cells)]) == 0
    assert close(figures()["chop_ota_folded_nv"], np.sqrt(expected_folded(250e3)) * 1e9)


def test_extracted_switch_is_not_chopped(tmp_path, capsys):
    # A device with its gate on ch is a switch, so the chop_ota has no device.
    path = tmp_path / "noise.raw"
    cells = tmp_path / "cells.spice"
    cells.write_text(FLAT_CHANNEL)
    write_raw(path, device_sources(ota="n.xdut.xchannel1.x1.nsg13_hv_nmos"))
    assert main([str(path), "--cells", str(cells)]) == 1
    assert "no device of channel 1's chop_ota" in capsys.readouterr().err


def test_bad_cell_netlist_fails(tmp_path, capsys):
    path = tmp_path / "noise.raw"
    write_raw(path, device_sources(ota="n.xdut.xchannel1.x0.nsg13_hv_nmos"))
    assert main([str(path), "--cells", str(tmp_path / "missing.spice")]) == 1
    cells = tmp_path / "cells.spice"
    cells.write_text(FLAT_CHANNEL.replace("fill_channel", "other_cell"))
    assert main([str(path), "--cells", str(cells)]) == 1
    assert "no subcircuit fill_channel" in capsys.readouterr().err
