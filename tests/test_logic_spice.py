"""Tests of the gate-level Verilog to SPICE converter."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "logic_spice.py"
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "logic_spice_small.v"
KIT = CASES / "logic_spice_kit.spice"

EXPECTED_CELLS = [
    "X_2_ clk d[1] vss vss vdd vdd q[1] sky130_fd_sc_hd__dfxtp_1",
    "X_3_ clk d[0] vss vss vdd vdd q[0] sky130_fd_sc_hd__dfxtp_1",
    "X_4_ q[0] vss vss vdd vdd _0_ sky130_fd_sc_hd__inv_1",
    "X_5_ vss vss vdd vdd _1_ nc__5__LO sky130_fd_sc_hd__conb_1",
    "X_6_ _0_ _1_ vss vss vdd vdd y sky130_fd_sc_hd__nand2_1",
]


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def lines_of(path):
    return [line for line in path.read_text().splitlines() if line and not line.startswith("*")]


# Known answers

def test_given_port_order_and_kit_pin_order(tmp_path):
    output = tmp_path / "small.spice"
    result = run(SMALL, "--top", "small", "--kit", KIT, "-o", output, "--ports", "y q[0:1] d[1:0] clk vdd vss")
    assert result.returncode == 0, result.stderr
    assert lines_of(output) == [".subckt small y q[0] q[1] d[1] d[0] clk vdd vss", *EXPECTED_CELLS, ".ends small"]


def test_default_port_order_follows_module(tmp_path):
    output = tmp_path / "small.spice"
    result = run(SMALL, "--top", "small", "--kit", KIT, "-o", output)
    assert result.returncode == 0, result.stderr
    assert lines_of(output)[0] == ".subckt small clk d[1] d[0] q[1] q[0] y vdd vss"


def test_real_kit_gives_same_pins_and_no_cell_bodies(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    output = tmp_path / "small.spice"
    result = run(SMALL, "--top", "small", "--kit", kit, "-o", output, "--ports", "y q[0:1] d[1:0] clk vdd vss")
    assert result.returncode == 0, result.stderr
    lines = lines_of(output)
    assert lines[1:-1] == EXPECTED_CELLS
    assert sum(line.lower().startswith(".subckt") for line in lines) == 1
    assert not any(line.lower().startswith(("m", "xm", ".include", ".lib")) for line in lines)


# Missing or garbled input

def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "absent.v", "--top", "small", "--kit", KIT, "-o", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "can't read netlist" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_kit_fails(tmp_path):
    result = run(SMALL, "--top", "small", "--kit", tmp_path / "absent.spice", "-o", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "can't read kit" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_9", "not in the kit"),
    (".Y(_0_)", ".Z(_0_)", "has no pin Z"),
    ("  wire _0_;", "  wire _0_;\n  this is not a statement of a netlist;", "can't read statement"),
    (".D(d[1]),", ".D(d[1] + d[0]),", "can't read net"),
    (".D(d[1]),", ".D(d[2]),", "out of range"),
    ("endmodule", "", "no endmodule"),
    ("assign q[0] = \\low[0] ;", "assign q[0] = y;", "assign joins"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    text = SMALL.read_text()
    assert old in text
    netlist = tmp_path / "garbled.v"
    netlist.write_text(text.replace(old, new))
    result = run(netlist, "--top", "small", "--kit", KIT, "-o", tmp_path / "out.spice")
    assert result.returncode != 0
    assert message in result.stderr


def test_wrong_top_fails(tmp_path):
    result = run(SMALL, "--top", "sar_ctrl", "--kit", KIT, "-o", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no module sar_ctrl" in result.stderr


@pytest.mark.parametrize("ports", [
    "y q[1:0] d[1:0] vdd vss",
    "y q[1:0] d[1:0] clk clk vdd vss",
    "y q[1:0] d[2:0] clk vdd vss",
    "y q[1:0] d[1:0] clk vdd",
])
def test_port_order_mismatch_fails(tmp_path, ports):
    result = run(SMALL, "--top", "small", "--kit", KIT, "-o", tmp_path / "out.spice", "--ports", ports)
    assert result.returncode != 0
    assert "port order does not match" in result.stderr


def test_garbled_kit_fails(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text("* nothing here\n.model n nmos\n")
    result = run(SMALL, "--top", "small", "--kit", kit, "-o", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no subcircuit" in result.stderr
