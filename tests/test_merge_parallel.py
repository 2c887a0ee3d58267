"""Tests of the finger merge of an extracted netlist."""

import pytest

import merge_parallel

NETLIST = """* extracted
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5.5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=5.5 l=0.15
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5.5 l=0.15
X3 a vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 a vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 a mid 1.5e-17
.ends cell
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_fingers_in_either_orientation_merge():
    merged = devices(merge_parallel.merge(NETLIST.splitlines(keepends=True)))
    first = merged[0]
    assert first[1:4] == ["a", "g", "b"]
    values = dict(word.split("=") for word in first[6:])
    # b's areas follow b when the second finger is turned round: (2 + 3) / 2 and (6 + 8) / 2
    assert values["m"] == "2"
    assert float(values["ad"]) == pytest.approx(1.0)
    assert float(values["as"]) == pytest.approx(2.5)
    assert float(values["ps"]) == pytest.approx(7.0)


def test_devices_on_other_nets_stay_apart():
    merged = devices(merge_parallel.merge(NETLIST.splitlines(keepends=True)))
    assert len(merged) == 3
    assert merged[1][-1] == "m=1"
    assert merged[2][-1] == "m=2"


def test_capacitors_and_lines_are_kept():
    merged = merge_parallel.merge(NETLIST.splitlines(keepends=True))
    assert "Cw0 a mid 1.5e-17\n" in merged
    assert merged[-1] == ".ends cell\n"


def test_multiplied_device_fails():
    with pytest.raises(ValueError):
        merge_parallel.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n"])


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_parallel.main(str(source), str(tmp_path / "out.spice"))
