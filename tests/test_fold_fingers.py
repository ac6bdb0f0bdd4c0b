import pytest

from tests.modules import load

fold_fingers = load("scripts/fold_fingers.py", "fold_fingers")

HEAD = ".subckt arr a b g vss\n"
TAIL = ".ends arr\n"

# every device that the extracted cases below hold, by its nets
SCHEMATIC = """.subckt arr a b g vss
xm_pass a g b vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=3
xm_off a vss b vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
xm_long a g vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1
xm_up a g b a sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1
xm_short a g a vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2
xr_bias b g vss sky130_fd_pr__res_high_po W=0.35 L=40
xc_unit a b sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9
.ends arr
"""


def fold(text, schematic=SCHEMATIC):
    return fold_fingers.fold(text, schematic)


def fingers(*lines):
    return HEAD + "".join(line + "\n" for line in lines) + TAIL


def transistors(text):
    return [line.split() for line in text.splitlines() if "_fet_" in line or "fet_01v8" in line]


def params(fields):
    return dict((key, float(value)) for key, value in (f.split("=") for f in fields[6:]))


def test_alternate_fingers_fold_node_by_node():
    # three fingers, the middle one drawn with drain and source swapped: net a carries
    # 1 + 3 + 5 of area, net b 2 + 4 + 6
    text, count, folded = fold(fingers(
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=10 ps=20 l=0.15 w=5",
        "X2 b g a vss sky130_fd_pr__nfet_01v8 ad=4 as=3 pd=40 ps=30 l=0.15 w=5",
        "X3 a g b vss sky130_fd_pr__nfet_01v8 ad=5 as=6 pd=50 ps=60 l=0.15 w=5",
    ))
    assert (count, folded) == (3, 1)
    [device] = transistors(text)
    assert device[:6] == ["xm_pass", "a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    values = params(device)
    assert values["m"] == 3
    assert values["w"] == 5 and values["l"] == 0.15
    assert values["ad"] == pytest.approx(3.0) and values["as"] == pytest.approx(4.0)
    assert values["pd"] == pytest.approx(30.0) and values["ps"] == pytest.approx(40.0)


def test_other_devices_stay_apart():
    text, count, folded = fold(fingers(
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15 w=5",
        "X2 a vss b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15 w=5",
        "X3 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.5 w=5",
        "X4 a g b a sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15 w=5",
    ))
    assert (count, folded) == (4, 4)
    devices = transistors(text)
    assert sorted(device[0] for device in devices) == ["xm_long", "xm_off", "xm_pass", "xm_up"]
    assert all(params(device)["m"] == 1 for device in devices)


def test_fingers_of_other_size_are_not_folded():
    # same nets and model, another width or length: never folded, so the name is claimed twice
    for other in ("l=0.5 w=5", "l=0.15 w=2"):
        with pytest.raises(fold_fingers.FoldError, match="two folded transistors"):
            fold(fingers(
                "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15 w=5",
                f"X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 {other}",
            ))


def test_devices_outside_the_schematic_fail():
    with pytest.raises(fold_fingers.FoldError, match="transistor X1 matches no device"):
        fold(fingers("X1 b g vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15 w=5"))
    with pytest.raises(fold_fingers.FoldError, match="resistor X8 matches no device"):
        fold(fingers("X8 a g vss sky130_fd_pr__res_high_po_0p35 l=40",
                     "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15 w=5"))


def test_schematic_devices_on_the_same_nets_fail():
    twice = SCHEMATIC.replace("xc_unit", "xm_pass2 a g b vss sky130_fd_pr__nfet_01v8 L=0.15 W=5\nxc_unit")
    with pytest.raises(fold_fingers.FoldError, match="matches two devices"):
        fold(fingers("X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15 w=5"), twice)


def test_passives_pass_unchanged():
    source = fingers(
        "X7 a b sky130_fd_pr__cap_mim_m3_1 l=4.9 w=4.9",
        "X8 b g vss sky130_fd_pr__res_high_po_0p35 l=40",
        "C0 a vss 1.25f",
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15 w=5",
    )
    text, _, _ = fold(source)
    lines = text.splitlines()
    assert "X7 a b sky130_fd_pr__cap_mim_m3_1 l=4.9 w=4.9" in lines
    assert "C0 a vss 1.25f" in lines
    assert "xr_bias b g vss sky130_fd_pr__res_high_po_0p35 l=40" in lines
    assert text.splitlines()[0] == HEAD.strip()
    assert text.splitlines()[-1] == TAIL.strip()


def test_shorted_device_keeps_both_sides():
    text, _, _ = fold(fingers(
        "X1 a g a vss sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=10 ps=20 l=0.15 w=5",
        "X2 a g a vss sky130_fd_pr__nfet_01v8 ad=3 as=4 pd=30 ps=40 l=0.15 w=5",
    ))
    values = params(transistors(text)[0])
    assert (values["ad"], values["as"], values["pd"], values["ps"]) == (2, 3, 20, 30)


@pytest.mark.parametrize("line, message", [
    ("X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 l=0.15 w=5", "no ps"),
    ("X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=x pd=1 ps=1 l=0.15 w=5", "not a number"),
    ("X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15 w=5 m=2", "would not carry"),
    ("X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as= pd=1 ps=1 l=0.15 w=5", "cannot read"),
    ("X1 a g b vss sky130_fd_pr__nfet_01v8 l=0.15", "four nodes"),
])
def test_garbled_transistor_fails(line, message):
    with pytest.raises(fold_fingers.FoldError, match=message):
        fold(fingers(line))


def test_netlist_without_transistor_fails():
    with pytest.raises(fold_fingers.FoldError, match="no transistor"):
        fold(fingers("C0 a vss 1f"))


def test_netlist_without_subckt_or_end_fails():
    body = "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15 w=5\n"
    with pytest.raises(fold_fingers.FoldError, match="one .subckt"):
        fold(body + TAIL)
    with pytest.raises(fold_fingers.FoldError, match="no .ends"):
        fold(HEAD + body)


def test_missing_file_fails(tmp_path, capsys):
    schematic = tmp_path / "arr.spice"
    schematic.write_text(SCHEMATIC)
    assert fold_fingers.main([str(tmp_path / "none.spice"), str(schematic),
                              str(tmp_path / "out.spice")]) == 1
    assert "fold_fingers" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
