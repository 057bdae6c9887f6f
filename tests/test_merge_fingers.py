import pytest

from layout.merge_fingers import MergeError, main, merge, schematic_sides

NETLIST = """* extracted
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.5 ps=3 w=2 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.29 ps=2.29 w=2 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.5 ps=3 w=4 l=0.5
X3 a b vss sky130_fd_pr__res_high_po_1p41 l=6.34
Cw0 a b 1e-15
.ends cell
""".splitlines()


def devices(lines):
    return [line for line in lines if "fet_01v8" in line]


def test_fingers_merge_and_flipped_finger_keeps_its_sides():
    merged, before, after = merge(NETLIST)
    assert (before, after) == (3, 2)
    first = devices(merged)[0]
    assert first.startswith("X0 a g b vss sky130_fd_pr__nfet_01v8 ")
    assert "w=4 " in first and "nf=2 " in first
    # the flipped finger's source area adds to the drain side
    assert "ad=0.58 " in first and "as=1 " in first and "pd=4.58 " in first and "ps=6" in first


def test_other_width_stays_apart_and_other_lines_are_kept():
    merged, _, _ = merge(NETLIST)
    assert any(line.startswith("X2 ") and "w=4 " in line and "nf=1 " in line for line in merged)
    assert "Cw0 a b 1e-15" in merged
    assert any(line.startswith("X3 ") for line in merged)
    assert merged[-1] == ".ends cell"


def test_order_of_fingers_does_not_change_the_totals():
    body = NETLIST[2:4]
    forward, _, _ = merge(body)
    backward, _, _ = merge(list(reversed(body)))
    assert len(devices(forward)) == len(devices(backward)) == 1
    assert "w=4 " in backward[0] and "nf=2 " in backward[0]


def test_garbled_device_fails():
    with pytest.raises(MergeError):
        merge(NETLIST + ["X9 a g b vss sky130_fd_pr__nfet_01v8 w=two l=0.5 ad=1 as=1 pd=1 ps=1"])
    with pytest.raises(MergeError):
        merge(NETLIST + ["X9 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5"])
    with pytest.raises(MergeError):
        merge(["* no devices", ".end"])


def test_main_reports_a_missing_file(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


SCHEMATIC = """.subckt cell a b g vss
xpair a g mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xhalf mid g b vss half
.ends cell
.subckt half top gate bottom vss
xlow bottom gate inner vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends half
""".splitlines()

FLIPPED = """.subckt cell a b g vss
X0 mid g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.5 ps=3 w=2 l=0.5
X1 xhalf_inner g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=3.1 w=1 l=0.5
X2 vss g net_1 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.5
.ends cell
""".splitlines()


def test_devices_take_the_sides_of_their_schematic():
    sides, single = schematic_sides(SCHEMATIC, "cell")
    assert ("nfet", "g", "a", "mid") in sides and ("nfet", "g", "b", "xhalf_inner") in sides
    merged, _, _ = merge(FLIPPED, sides, single)
    first, second, third = devices(merged)
    assert first.startswith("X0 a g mid vss ") and "ad=0.5 " in first and "as=0.29 " in first
    assert second.startswith("X1 b g xhalf_inner vss ") and "pd=3.1 " in second and "ps=2.3" in second
    # no schematic device has these nets, so the source goes on the rail
    assert third.startswith("X2 net_1 g vss vss ") and "ad=0.2 " in third


def test_schematic_without_the_cell_fails():
    with pytest.raises(MergeError):
        schematic_sides(SCHEMATIC, "other")


UNITS = """.subckt cell a g vss
xu0 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
xu1 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
xtail a g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
.ends cell
""".splitlines()

EXTRACTED_UNITS = """.subckt cell a g vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=2 l=0.5
X3 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=2 l=0.5
.ends cell
""".splitlines()


def test_one_finger_units_stay_devices_of_their_own():
    sides, single = schematic_sides(UNITS, "cell")
    assert single == {("nfet", 1.0, 2.0)}
    merged, before, after = merge(EXTRACTED_UNITS, sides, single)
    assert (before, after) == (4, 3)
    units = [line for line in devices(merged) if "l=2 " in line]
    assert len(units) == 2 and all("nf=1 " in line and line.split()[1] == "a" for line in units)
    assert any("w=4 " in line and "nf=2 " in line for line in devices(merged))


def test_unreadable_schematic_size_fails():
    with pytest.raises(MergeError):
        schematic_sides([".subckt cell a g vss", "xu a g vss vss sky130_fd_pr__nfet_01v8 w=one l=2", ".ends"], "cell")
