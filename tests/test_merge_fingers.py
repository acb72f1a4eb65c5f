import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

from merge_fingers import NetlistError, merge  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.42 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=0.42 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.84 l=0.15
Cw0 a g 1.5e-16
Cw1 b vss 2.0e-16
.ends cell
"""


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_parallel_fingers_become_one_instance():
    merged, before, after = merge(NETLIST.splitlines())
    assert (before, after) == (3, 2)
    first = devices(merged)[0].split()
    assert first[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    fields = dict(field.split("=") for field in first[6:])
    assert fields["m"] == "2" and fields["mult"] == "2"
    # X1 has its drain on b, so its areas swap before they are averaged
    assert float(fields["ad"]) == pytest.approx((0.1 + 0.4) / 2)
    assert float(fields["as"]) == pytest.approx((0.2 + 0.3) / 2)
    assert float(fields["ps"]) == pytest.approx((2 + 3) / 2)
    assert "w=0.84" in devices(merged)[1] and "m=1" in devices(merged)[1]


def test_capacitors_and_ports_are_kept():
    merged, _, _ = merge(NETLIST.splitlines())
    assert [line for line in merged if line.startswith("Cw")] == ["Cw0 a g 1.5e-16", "Cw1 b vss 2.0e-16"]
    assert merged[1] == ".subckt cell a b g vss" and merged[-1] == ".ends cell"


def test_unit_suffix_is_read():
    text = NETLIST.replace("ps=4 w=0.42", "ps=0.004k w=0.42")
    merged, _, _ = merge(text.splitlines())
    assert "ps=2.5" in devices(merged)[0]


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError, match="cannot read"):
        merge(NETLIST.replace("ad=0.3", "ad=0.3x").splitlines())


def test_missing_size_fails():
    with pytest.raises(NetlistError, match="no l"):
        merge(NETLIST.replace(" l=0.15\nX2", "\nX2").splitlines())


def test_merged_netlist_is_refused():
    with pytest.raises(NetlistError, match="already merged"):
        merge(NETLIST.replace("l=0.15\nX1", "l=0.15 m=2\nX1").splitlines())


def test_foreign_device_fails():
    with pytest.raises(NetlistError, match="not a MOSFET"):
        merge(NETLIST.replace("sky130_fd_pr__nfet_01v8 ad=0.3", "nokit_nfet ad=0.3").splitlines())


def test_missing_subckt_fails():
    with pytest.raises(NetlistError):
        merge([line for line in NETLIST.splitlines() if not line.startswith(".ends")])


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(TOOLS / "merge_fingers.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode == 1 and "cannot read" in done.stderr
    assert not (tmp_path / "out.spice").exists()
