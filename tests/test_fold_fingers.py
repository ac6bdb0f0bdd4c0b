import pytest

from tests.modules import load

fold_fingers = load("scripts/fold_fingers.py", "fold_fingers")

HEAD = ".subckt arr a b g vss\n"
TAIL = ".ends arr\n"


def fingers(*lines):
    return HEAD + "".join(line + "\n" for line in lines) + TAIL


def transistors(text):
    return [line.split() for line in text.splitlines() if "_fet_" in line or "fet_01v8" in line]


def params(fields):
    return dict((key, float(value)) for key, value in (f.split("=") for f in fields[6:]))


def test_alternate_fingers_fold_node_by_node():
    # three fingers, the middle one drawn with drain and source swapped: net a carries
    # 1 + 3 + 5 of area, net b 2 + 4 + 6
    text, count, folded = fold_fingers.fold(fingers(
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=10 ps=20 l=0.15 w=5",
        "X2 b g a vss sky130_fd_pr__nfet_01v8 ad=4 as=3 pd=40 ps=30 l=0.15 w=5",
        "X3 a g b vss sky130_fd_pr__nfet_01v8 ad=5 as=6 pd=50 ps=60 l=0.15 w=5",
    ))
    assert (count, folded) == (3, 1)
    [device] = transistors(text)
    assert device[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    values = params(device)
    assert values["m"] == 3
    assert values["w"] == 5 and values["l"] == 0.15
    assert values["ad"] == pytest.approx(3.0) and values["as"] == pytest.approx(4.0)
    assert values["pd"] == pytest.approx(30.0) and values["ps"] == pytest.approx(40.0)


def test_other_devices_stay_apart():
    text, count, folded = fold_fingers.fold(fingers(
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15 w=5",
        "X2 a vss b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15 w=5",
        "X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.5 w=5",
        "X4 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15 w=2",
        "X5 a g b a sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15 w=5",
        "X6 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15 w=5",
    ))
    assert (count, folded) == (6, 6)
    assert all(params(device)["m"] == 1 for device in transistors(text))


def test_passives_pass_unchanged():
    source = fingers(
        "X7 a b sky130_fd_pr__cap_mim_m3_1 l=4.9 w=4.9",
        "X8 b g vss sky130_fd_pr__res_high_po_0p35 l=40",
        "C0 a vss 1.25f",
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15 w=5",
    )
    text, _, _ = fold_fingers.fold(source)
    for line in source.splitlines()[1:4]:
        assert line in text.splitlines()
    assert text.splitlines()[0] == HEAD.strip()
    assert text.splitlines()[-1] == TAIL.strip()


def test_shorted_device_keeps_both_sides():
    text, _, _ = fold_fingers.fold(fingers(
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
        fold_fingers.fold(fingers(line))


def test_netlist_without_transistor_fails():
    with pytest.raises(fold_fingers.FoldError, match="no transistor"):
        fold_fingers.fold(fingers("C0 a vss 1f"))


def test_netlist_without_subckt_or_end_fails():
    body = "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15 w=5\n"
    with pytest.raises(fold_fingers.FoldError, match="one .subckt"):
        fold_fingers.fold(body + TAIL)
    with pytest.raises(fold_fingers.FoldError, match="no .ends"):
        fold_fingers.fold(HEAD + body)


def test_missing_file_fails(tmp_path, capsys):
    assert fold_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "fold_fingers" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
