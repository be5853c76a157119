import pytest

from lemfill import merge_fingers


def netlist(*devices):
    return "* extracted\n.subckt cell a b g vss\n" + "\n".join(devices) + "\n.ends cell\n"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Xm"):
            found[tuple(words[1:6])] = {name: merge_fingers.value(setting)
                                        for name, setting in (word.split("=") for word in words[6:])
                                        if name != "l"}
    return found


def test_fingers_in_both_orientations_merge():
    # The second finger has drain and source the other way round; its areas follow the nets.
    text, before, after = merge_fingers.merge(netlist(
        "X0 a g b vss sg13_hv_nmos ad=1p pd=3u as=2p ps=5u w=2u l=8u pre_layout=0",
        "X1 b g a vss sg13_hv_nmos ad=4p pd=7u as=8p ps=11u w=2u l=8u pre_layout=0",
        "Cw0 a b 1f",
    ))
    assert (before, after) == (2, 1)
    merged = devices(text)[("a", "g", "b", "vss", "sg13_hv_nmos")]
    assert merged["w"] == pytest.approx(4e-6) and merged["ng"] == 2
    assert merged["ad"] == pytest.approx(9e-12) and merged["pd"] == pytest.approx(14e-6)
    assert merged["as"] == pytest.approx(6e-12) and merged["ps"] == pytest.approx(12e-6)
    assert "Cw0 a b 1f" in text


def test_other_gate_width_or_model_stays_apart():
    text, before, after = merge_fingers.merge(netlist(
        "X0 a g b vss sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=8u",
        "X1 a vss b vss sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=8u",
        "X2 a g b vss sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=4u l=8u",
        "X3 a g b vss sg13_hv_pmos ad=1p pd=3u as=1p ps=3u w=2u l=8u",
    ))
    assert (before, after) == (4, 4)


def test_zero_source_area_takes_the_kit_figures():
    # The kit computes a finger's junctions when as is zero: w * z1 and 2 (w + z1).
    text, _, _ = merge_fingers.merge(netlist(
        "X0 a g b vss sg13_hv_nmos ad=0.17p pd=1.68u as=0 ps=0 w=1u l=0.45u",
    ))
    merged = devices(text)[("a", "g", "b", "vss", "sg13_hv_nmos")]
    assert merged["ad"] == pytest.approx(0.34e-12) and merged["as"] == pytest.approx(0.34e-12)
    assert merged["pd"] == pytest.approx(2.68e-6) and merged["ps"] == pytest.approx(2.68e-6)


def test_dummy_on_one_net_splits_its_junction():
    text, _, after = merge_fingers.merge(netlist(
        "X0 a g a vss sg13_hv_nmos ad=0.17p pd=1.68u as=4p ps=30u w=0.5u l=0.45u",
        "X1 a g a vss sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u",
    ))
    assert after == 1
    merged = devices(text)[("a", "g", "a", "vss", "sg13_hv_nmos")]
    assert merged["ad"] == pytest.approx(merged["as"]) and merged["as"] > 0
    assert merged["ad"] + merged["as"] == pytest.approx(4.51e-12)


def test_bad_netlists_fail(tmp_path):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("X0 a g b vss sg13_hv_nmos w=1u l=1u\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(netlist("X0 a g b vss sg13_hv_nmos w=1u l=1u m=2"))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(netlist("Cw0 a b 1f"))
    assert merge_fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
