import numpy as np

from lemfill.noise import main

NAMES = [
    ("frequency", "frequency grid=3"),
    ("inoise_spectrum", "voltage-density"),
    ("onoise_n.xdut.xmain.xmip.nsg13_hv_nmos", "voltage-density"),
    ("onoise_n.xdut.xmain.xmip.nsg13_hv_nmos_flicker", "voltage-density"),
    ("onoise_n.xdut.xmain.xmip.nsg13_hv_nmos_idid", "voltage-density"),
    ("onoise_n.xdut.xchannel1.xota.xmip.nsg13_hv_nmos", "voltage-density"),
    ("onoise_n.xdut.xchannel1.xota.xmip.nsg13_hv_nmos_flicker", "voltage-density"),
    ("onoise_n.xdut.xchannel1.xota.xmip.nsg13_hv_nmos_flicker", "voltage-density"),
    ("onoise_n.xdut.xchannel1.xota.xmip.nsg13_hv_nmos_idid", "voltage-density"),
    ("onoise_n.xdut.xcorrection.xrd1.nr1", "voltage-density"),
    ("onoise_n.xdut.xcorrection.xrd1.nr1_body thermal noise", "voltage-density"),
    ("onoise_rinp", "voltage-density"),
    ("onoise_rinp_thermal", "voltage-density"),
    ("onoise_spectrum", "voltage-density"),
]


def write_raw(path, rppd=3e-9):
    # Output noise in nV/rtHz at a gain of 2; PSP's two flicker sources share a name.
    main = [6.0, 8.0]
    ota = [30.0, 40.0, 10.0]
    rows = []
    for frequency in (1e3, 1e4):
        values = [np.hypot(*main), *main, np.linalg.norm(ota), *ota, rppd * 1e9, rppd * 1e9, 8.0, 8.0]
        output = np.linalg.norm([values[0], values[3], values[7], values[9]])
        rows.append([frequency, output / 2] + values + [output])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(NAMES)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(NAMES)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        scaled = [row[0]] + [value * 1e-9 for value in row[1:]]
        lines.append(f" {index}\t{scaled[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in scaled[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_shares_and_white_level(tmp_path, figures):
    path = tmp_path / "noise.raw"
    write_raw(path)
    assert main([str(path)]) == 0
    found = figures()
    assert abs(found["share_main_nv"] - 5.0) < 1e-4
    assert abs(found["share_chop_ota_nv"] - 5.0) < 1e-4
    assert abs(found["chop_ota_flicker_nv"] - 25.0) < 1e-4
    assert abs(found["share_source_nv"] - 4.0) < 1e-4
    assert abs(found["share_rppd_nv"] - 1.5) < 1e-4
    assert abs(found["en_10k_nv"] - np.sqrt(5.0 ** 2 + 5.0 ** 2 + 1.5 ** 2)) < 1e-4
    assert abs(found["en_10k_with_source_nv"] - np.sqrt(5.0 ** 2 + 5.0 ** 2 + 1.5 ** 2 + 4.0 ** 2)) < 1e-4
    assert abs(found["share_sum_error_pct"]) < 1e-4


def test_silent_rppd_fails(tmp_path, capsys):
    path = tmp_path / "noise.raw"
    write_raw(path, rppd=0.0)
    assert main([str(path)]) == 1
    assert "no noise" in capsys.readouterr().err
