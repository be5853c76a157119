from lemfill.fingers import main

CHANNEL = """.subckt fill_channel avdd vss a b g
Xpair avdd vss a b g pair
.ends fill_channel
"""

# xschem's form: the top cell's .subckt and .ends commented out.
PAIR = """** sch_path: pair.sch
**.subckt pair avdd vss a b g
XM1 a g vss vss sg13_hv_nmos w=12e-6 l=1e-6 ng=2 m=1
XM2 b g avdd avdd sg13_hv_pmos w=1e-6 l=2e-6 ng=1 m=1
**.ends
.end
"""


def extraction(*devices):
    return "* fill_channel, extracted\n.subckt fill_channel avdd vss a b g\n" + "\n".join(devices) + "\n.ends fill_channel\n"


def run(tmp_path, drawn):
    channel = tmp_path / "channel.spice"
    pair = tmp_path / "pair.spice"
    netlist = tmp_path / "extracted.spice"
    channel.write_text(CHANNEL)
    pair.write_text(PAIR)
    netlist.write_text(drawn)
    return main([str(netlist), "--schematic", str(channel), str(pair)])


def test_same_fingers(tmp_path, figures):
    drawn = extraction(
        "X0 a g vss vss sg13_hv_nmos ad=1p w=6u l=1u pre_layout=0",
        "X1 vss g a vss sg13_hv_nmos w=6u l=1u",
        "X2 b g avdd avdd sg13_hv_pmos w=1u l=2u",
        "X3 vss vss vss vss sg13_hv_nmos w=6u l=1u",
        "Cw0 a vss 1f",
    )
    assert run(tmp_path, drawn) == 0
    found = figures()
    assert found["unmatched"] == 0
    assert found["drawn"] == 3 and found["schematic"] == 3
    assert found["shorted_dummies"] == 1


def test_halved_fingers_are_caught(tmp_path, capsys):
    # The same total width in fingers of half the width: four 3 um and two 0.5 um.
    drawn = extraction(
        "X0 a g vss vss sg13_hv_nmos w=3u l=1u",
        "X1 a g vss vss sg13_hv_nmos w=3u l=1u",
        "X2 a g vss vss sg13_hv_nmos w=3u l=1u",
        "X3 a g vss vss sg13_hv_nmos w=3u l=1u",
        "X4 b g avdd avdd sg13_hv_pmos w=0.5u l=2u",
        "X5 b g avdd avdd sg13_hv_pmos w=0.5u l=2u",
    )
    assert run(tmp_path, drawn) == 0
    captured = capsys.readouterr()
    assert "unmatched = 9" in captured.out.splitlines()
    assert "4 drawn sg13_hv_nmos of w=3e-06" in captured.err


def test_extra_and_missing_fingers_count(tmp_path, figures):
    # One finger too many of the NMOS and none of the PMOS.
    drawn = extraction(
        "X0 a g vss vss sg13_hv_nmos w=6u l=1u",
        "X1 a g vss vss sg13_hv_nmos w=6u l=1u",
        "X2 a g vss vss sg13_hv_nmos w=6u l=1u",
    )
    assert run(tmp_path, drawn) == 0
    assert figures()["unmatched"] == 2


def test_length_differs(tmp_path, figures):
    drawn = extraction(
        "X0 a g vss vss sg13_hv_nmos w=6u l=1u",
        "X1 a g vss vss sg13_hv_nmos w=6u l=1u",
        "X2 b g avdd avdd sg13_hv_pmos w=1u l=2.2u",
    )
    assert run(tmp_path, drawn) == 0
    assert figures()["unmatched"] == 2


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    assert run(tmp_path, "* nothing here\n") == 1
    assert "no subcircuit fill_channel" in capsys.readouterr().err
    assert run(tmp_path, extraction("X0 a g vss sg13_hv_nmos w=6u l=1u")) == 1
    assert main([str(tmp_path / "missing.spice"), "--schematic", str(tmp_path / "missing.spice")]) == 1
