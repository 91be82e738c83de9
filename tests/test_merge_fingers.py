import importlib.util
import os

import pytest

spec = importlib.util.spec_from_file_location(
    "merge_fingers", os.path.join(os.path.dirname(__file__), "..", "scripts", "merge_fingers.py"))
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* cell
.subckt cell a b c vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=12 w=5 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=1
X3 a c sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a vss 1e-15
.ends cell"""


def devices(lines):
    return {line.split()[0]: line for line in lines if "fet" in line}


def test_fingers_sharing_nets_and_length_merge():
    merged, fingers, count = merge_fingers.merge(NETLIST.splitlines())
    assert (fingers, count) == (3, 2)
    joined = devices(merged)["X0"]
    assert "nf=2" in joined and "w=10" in joined and "l=0.15" in joined


def test_a_swapped_finger_brings_its_areas_to_the_right_terminal():
    joined = devices(merge_fingers.merge(NETLIST.splitlines())[0])["X0"]
    # X1 has b as drain, so its as (5) belongs with X0's ad (1) on net a
    assert "ad=6" in joined and "as=5" in joined
    assert "pd=16" in joined and "ps=14" in joined


def test_other_lengths_and_other_devices_stay_apart():
    merged = merge_fingers.merge(NETLIST.splitlines())[0]
    assert "l=1 nf=1 w=5" in devices(merged)["X2"]
    assert any(line.startswith("X3 a c sky130_fd_pr__cap_mim_m3_1") for line in merged)
    assert any(line.startswith("C0 a vss") for line in merged)
    assert merged[-1] == ".ends cell"


def test_garbled_parameter_fails():
    bad = NETLIST.replace("w=5 l=1", "w=five l=1")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(bad.splitlines())


def test_missing_ends_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(NETLIST.splitlines()[:-1])
