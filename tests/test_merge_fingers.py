import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell VDD A B G
X0 A G VDD VDD sg13_lv_pmos ad=2.04p pd=12.68u as=1p ps=6u w=6u l=1u pre_layout=0
X1 VDD G A VDD sg13_lv_pmos ad=1p pd=6u as=2.04p ps=12.68u w=6u l=1u pre_layout=0
X2 A G VDD VDD sg13_lv_pmos ad=2.04p pd=12.68u as=1p ps=6u w=6u l=1u pre_layout=0
X3 B G VDD VDD sg13_lv_pmos ad=2.04p pd=12.68u as=1p ps=6u w=6u l=1u pre_layout=0
X4 A VDD VDD VDD sg13_lv_pmos ad=2.04p pd=12.68u as=1p ps=6u w=6u l=1u pre_layout=0
X5 A G VDD VDD sg13_lv_pmos ad=2.04p pd=12.68u as=1p ps=6u w=6u l=2u pre_layout=0
X6 VDD VDD VDD VDD sg13_lv_pmos ad=2.04p pd=12.68u as=0 ps=0 w=6u l=1u pre_layout=0
Cw0 A B 1e-15
.ends cell
"""


def merged(text):
    lines, fingers, devices, dummies = merge_fingers.merge(text.splitlines(True))
    return [line for line in lines if line.startswith("X")], lines, fingers, devices, dummies


def test_parallel_fingers_in_either_orientation_merge():
    devices, _, fingers, count, dummies = merged(NETLIST)
    assert (fingers, count, dummies) == (6, 4, 1)
    assert devices[0].startswith("X0 A G VDD VDD") and devices[0].endswith(" m=3")


def test_other_nets_or_sizes_stay_apart():
    devices, *_ = merged(NETLIST)
    assert [line.split()[0] for line in devices] == ["X0", "X3", "X4", "X5"]
    assert all(line.endswith(" m=1") for line in devices[1:])


def test_junction_areas_stay_per_finger():
    devices, *_ = merged(NETLIST)
    assert "ad=2.04p" in devices[0] and "as=1p" in devices[0]


def test_unequal_junctions_do_not_merge():
    text = NETLIST.replace("X2 A G VDD VDD sg13_lv_pmos ad=2.04p", "X2 A G VDD VDD sg13_lv_pmos ad=3p")
    devices, *_ = merged(text)
    assert devices[0].endswith(" m=2") and any(line.startswith("X2 ") and line.endswith(" m=1") for line in devices)


def test_capacitors_pass_through():
    _, lines, *_ = merged(NETLIST)
    assert "Cw0 A B 1e-15" in lines and ".ends cell" in lines


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merged(NETLIST.replace("pre_layout=0\nX3", "pre_layout\nX3"))


def test_multiplied_input_fails():
    with pytest.raises(ValueError):
        merged(NETLIST.replace("l=2u pre_layout=0", "l=2u pre_layout=0 m=2"))


def run(tmp_path, text):
    source = tmp_path / "in.spice"
    source.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)


def test_file_round_trip(tmp_path):
    result = run(tmp_path, NETLIST)
    assert result.returncode == 0
    assert "6 fingers as 4 instances, 1 shorted dummies dropped" in (tmp_path / "out.spice").read_text()


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("text", ["* nothing\n", ".subckt cell A\nCw0 A 0 1f\n.ends cell\n"])
def test_netlist_without_devices_fails(tmp_path, text):
    assert run(tmp_path, text).returncode != 0
