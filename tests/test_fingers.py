import pytest

from layout import fingers

NETLIST = """* txdrv, extracted by Magic
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=1.8 ps=10.72 w=5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=5 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1.2k pd=1 as=1 ps=1 w=2.5 l=0.15
X3 a b vss sky130_fd_pr__res_high_po w=1 l=60.4
Cw0 a b 1.5e-15
.ends cell
"""


def devices(text):
    found = []
    for row in text.splitlines():
        words = row.split()
        if row.startswith("X") and "fet" in words[5]:
            device = dict(zip("dgsb", words[1:5]))
            device.update((key, fingers.value(number)) for key, number in
                          (word.split("=") for word in words[6:]))
            found.append(device)
    return found


def test_parallel_fingers_become_one_instance():
    text, count, joined = fingers.rewrite(NETLIST)
    assert (count, joined) == (3, 2)
    wide = [device for device in devices(text) if device["w"] == 5]
    assert len(wide) == 1
    assert "m=2" in [row for row in text.splitlines() if row.startswith("X0")][0]


def test_each_net_keeps_its_junction_area():
    text, _, _ = fingers.rewrite(NETLIST)
    wide = [device for device in devices(text) if device["w"] == 5][0]
    # a: 0.9 from X0's drain and 0.6 from X1's source; b: 1.8 and 0.3
    area = {wide["d"]: wide["ad"] * 2, wide["s"]: wide["as"] * 2}
    perimeter = {wide["d"]: wide["pd"] * 2, wide["s"]: wide["ps"] * 2}
    assert area == pytest.approx({"a": 1.5, "b": 2.1})
    assert perimeter == pytest.approx({"a": 9.36, "b": 12.72})


def test_other_widths_and_lines_are_kept():
    text, _, _ = fingers.rewrite(NETLIST)
    narrow = [device for device in devices(text) if device["w"] == 2.5][0]
    assert narrow["ad"] == pytest.approx(1200) and narrow["m"] == 1
    assert "X3 a b vss sky130_fd_pr__res_high_po w=1 l=60.4" in text
    assert "Cw0 a b 1.5e-15" in text
    assert text.strip().splitlines()[-1] == ".ends cell"


def test_suffixes():
    assert fingers.value("2.46876k") == pytest.approx(2468.76)
    assert fingers.value("3meg") == pytest.approx(3e6)
    assert fingers.value("5m") == pytest.approx(5e-3)
    with pytest.raises(ValueError):
        fingers.value("1.2x")


@pytest.mark.parametrize("row", [
    "X9 a g b vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=oops ps=10.72 w=5 l=0.15",
    "X9 a g b vss sky130_fd_pr__nfet_01v8 pd=5.36 as=1 ps=10.72 w=5 l=0.15",
    "X9 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=5.36 as=1 ps=10.72 w=5 l=0.15 m=2",
])
def test_garbled_transistor_fails(row):
    with pytest.raises(fingers.FingersError):
        fingers.rewrite(NETLIST.replace(".ends cell", row + "\n.ends cell"))


def test_netlist_without_transistors_or_end_fails():
    with pytest.raises(fingers.FingersError):
        fingers.rewrite(".subckt cell a b\nCw0 a b 1f\n.ends cell\n")
    with pytest.raises(fingers.FingersError):
        fingers.rewrite(NETLIST.replace(".ends cell", ""))


def test_missing_file_fails(tmp_path, capsys):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
