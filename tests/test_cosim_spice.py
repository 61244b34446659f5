"""Tests of the event-driven controller's SPICE wrapper."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import cosim_spice  # noqa: E402
import logic_spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
SMALL = CASES / "logic_spice_small.v"
KIT = CASES / "logic_spice_kit.spice"
TIMING = {"low": 0.4, "high": 0.6, "bridge": "10p", "delay": "0.2n", "edge": "0.1n"}
PINS = {("sky130_fd_sc_hd__dfxtp_1", "CLK"): 0.0017, ("sky130_fd_sc_hd__dfxtp_1", "D"): 0.0018}


def header(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text("/* Generated code: do not edit. */\n" + "\n".join(lines) + "\n")
    return path


def small():
    kit = logic_spice.read_kit(KIT)
    kit["sky130_fd_sc_hd__buf_1"] = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    return logic_spice.read_verilog(SMALL, "small"), kit


def wrap(direct=(), pins=PINS, ports="y q[0:1] d[1:0] clk vdd vss", cell_loads=()):
    module, kit = small()
    return cosim_spice.wrapper(module, kit, pins, ["clk", "d[1]", "d[0]"], ["y", "q[1]", "q[0]"],
                               logic_spice.expand_ports(ports), "/lib/small.so", TIMING, direct, cell_loads)


# Verilator headers

def test_header_gives_bits_msb_first(tmp_path):
    path = header(tmp_path, "outputs.h", ["VL_DATA(8,y,0,0)", "VL_DATA(16,q,9,0)"])
    assert cosim_spice.read_header(path) == ["y"] + [f"q[{index}]" for index in range(9, -1, -1)]


def test_header_wider_than_the_shim_fails(tmp_path):
    path = header(tmp_path, "outputs.h", ["VL_DATA(64,q,31,0)"])
    with pytest.raises(logic_spice.NetlistError, match="31 bits"):
        cosim_spice.read_header(path)


def test_garbled_header_fails(tmp_path):
    path = header(tmp_path, "inputs.h", ["VL_DATA(8,clk,0"])
    with pytest.raises(logic_spice.NetlistError, match="can't read"):
        cosim_spice.read_header(path)


def test_empty_header_fails(tmp_path):
    with pytest.raises(logic_spice.NetlistError, match="no port"):
        cosim_spice.read_header(header(tmp_path, "inputs.h", []))


# Wrapper

def test_wrapper_keeps_the_port_order_without_brackets():
    lines = wrap().splitlines()
    assert lines[0] == ".subckt small y q0 q1 d1 d0 clk vdd vss"
    assert lines[-1] == ".ends small"


def test_outputs_leave_through_kit_buffers_in_header_order():
    text = wrap()
    assert "aoutputs [d_y d_q1 d_q0] [edge_y edge_q1 edge_q0] controller_outputs" in text
    assert "xbuffer_q1 edge_q1 vss vss vdd vdd q1 sky130_fd_sc_hd__buf_1" in text
    assert 'simulation="/lib/small.so" delay=0.2n' in text


def test_direct_output_has_no_buffer():
    text = wrap(direct=["y"])
    assert "[y edge_q1 edge_q0]" in text
    assert "xbuffer_y" not in text


def test_inputs_carry_the_liberty_capacitance_of_their_pins():
    text = wrap()
    assert "cclk_pins clk vss 3.40f" in text
    assert "cd1_pins d1 vss 1.80f" in text


def test_cell_load_places_the_cell_with_its_other_inputs_low():
    text = wrap(cell_loads=["d[1]"])
    assert "xload__2_ vss d1 vss vss vdd vdd open__2__Q sky130_fd_sc_hd__dfxtp_1" in text
    assert "cd1_pins" not in text
    assert "cd0_pins d0 vss 1.80f" in text


def test_cell_load_that_is_no_input_fails():
    with pytest.raises(logic_spice.NetlistError, match="no inputs"):
        wrap(cell_loads=["y"])


def test_pin_without_capacitance_fails():
    with pytest.raises(logic_spice.NetlistError, match="no capacitance"):
        wrap(pins={})


def test_direct_name_that_is_no_output_fails():
    with pytest.raises(logic_spice.NetlistError, match="no outputs"):
        wrap(direct=["clk"])


def test_port_order_that_misses_a_bit_fails():
    with pytest.raises(logic_spice.NetlistError, match="port order"):
        wrap(ports="y q[0:1] d[1] clk vdd vss")
