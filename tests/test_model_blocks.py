# Tests of the block runs that set the model

import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402
import model_blocks as blocks  # noqa: E402
from bench_run import BenchError  # noqa: E402

VREF = 1.2
LSB = VREF / 1024
UNIT = 2.645


def figures_text(figures):
    return "\n".join(["Doing analysis at TEMP = 27.000000"] + [f"{name} = {value:.15e}" for name, value in figures.items()])


def array_capacitances():
    """Halves of the ideal array, with the negative MSB half 40 fF larger so that a swap of the halves shows."""
    values = {}
    for bit in range(9):
        values[f"c_p{bit}_ff"] = UNIT * 2 ** (bit + 1)
        values[f"c_n{bit}_ff"] = UNIT * 2 ** (bit + 1)
    values["c_n8_ff"] += 40.0
    values.update({"c_hp_ff": UNIT, "c_hn_ff": UNIT})
    return values


# Missing figures

def test_need_gives_values_in_order():
    assert blocks.need({"b": 2.0, "a": 1.0}, ["a", "b"], "track") == [1.0, 2.0]


def test_need_names_every_missing_figure():
    with pytest.raises(BenchError, match="the track run printed no held2, held5"):
        blocks.need({"held1": 1.0}, ["held1", "held2", "held5"], "track")


# C-DAC capacitances

def cdac_log(top_low=5720.0, top_high=5705.0, parasitic=300.0, drop=None, dummy_listing=True, vcm=0.5968,
             change=None):
    figures = array_capacitances()
    figures.update(change or {})
    figures["top_total_ff"] = sum(figures.values()) + 2 * UNIT + parasitic
    figures.update({"top_low_ff": top_low, "top_high_ff": top_high, "vcm_v": vcm})
    lines = [f"{name} = {value:.9g}" for name, value in figures.items() if name != drop]
    if dummy_listing:
        for index in range(2):
            lines += [" Capacitor: Fixed capacitor", f"     device      c.xdac.xcd[{index}].c1",
                      "      model                     C", f"capacitance             {UNIT * 1e-15:.6e}", ""]
    return "\n".join(lines)


def test_capacitances_of_every_half_and_the_parasitics():
    values = blocks.capacitances(cdac_log())
    assert values["c_p8_ff"] == pytest.approx(512 * UNIT, rel=1e-9)
    assert values["c_n8_ff"] == pytest.approx(512 * UNIT + 40.0, rel=1e-9)
    assert values["c_n0_ff"] == pytest.approx(2 * UNIT, rel=1e-9)
    assert values["c_hp_ff"] == pytest.approx(UNIT, rel=1e-9)
    assert values["c_dummy_ff"] == pytest.approx(2 * UNIT, rel=1e-6)
    assert values["c_parasitic_ff"] == pytest.approx(300.0, abs=1e-3)


@pytest.mark.parametrize("low, high, slope", [(5720.0, 5705.0, -15.0), (5700.0, 5712.0, 12.0)])
def test_parasitic_slope_is_the_top_plate_change_over_one_volt(low, high, slope):
    values = blocks.capacitances(cdac_log(top_low=low, top_high=high))
    assert values["c_parasitic_slope_ff_per_v"] == pytest.approx(slope, abs=1e-6)


@pytest.mark.parametrize("drop", ["top_high_ff", "top_low_ff"])
def test_cdac_run_without_the_level_ends_fails(drop):
    with pytest.raises(BenchError, match=drop):
        blocks.capacitances(cdac_log(drop=drop))


@pytest.mark.parametrize("text", [cdac_log(drop="c_p3_ff"), cdac_log(dummy_listing=False), ""])
def test_cdac_run_without_its_array_fails(text):
    with pytest.raises(BenchError, match="cdac"):
        blocks.capacitances(text)


# VCM of the cdac run

@pytest.mark.parametrize("vcm", [0.5968, 0.6032])
def test_common_mode_is_the_cdac_runs_vcm(vcm):
    assert blocks.common_mode(cdac_log(vcm=vcm), VREF) == pytest.approx(vcm, rel=1e-9)


@pytest.mark.parametrize("vcm", [0.0, 0.53, 0.67, 1.2])
def test_common_mode_far_from_half_vref_fails(vcm):
    with pytest.raises(BenchError, match="VCM"):
        blocks.common_mode(cdac_log(vcm=vcm), VREF)


def test_cdac_run_without_vcm_fails():
    with pytest.raises(BenchError, match="vcm_v"):
        blocks.common_mode(cdac_log(drop="vcm_v"), VREF)


# Comparator noise

@pytest.mark.parametrize("trip_mv", [1.2, -0.8])
def test_noise_and_trip_point_in_volts(trip_mv):
    values, trip = blocks.noise(figures_text({"trip_mv": trip_mv, "noise_mv": 0.35, "noise_lsb": 0.3}))
    assert values == {"noise_v": pytest.approx(0.35e-3, rel=1e-9)}
    assert trip == pytest.approx(trip_mv * 1e-3, rel=1e-9)


@pytest.mark.parametrize("noise_mv", [0.0, -0.35])
def test_noise_that_is_not_positive_fails(noise_mv):
    with pytest.raises(BenchError, match="not positive"):
        blocks.noise(figures_text({"trip_mv": 1.2, "noise_mv": noise_mv}))


def test_noise_run_without_its_trip_point_fails():
    with pytest.raises(BenchError, match="trip_mv"):
        blocks.noise(figures_text({"noise_mv": 0.35}))


@pytest.mark.parametrize("trip_mv", [-2.5, 0.7])
def test_trip_search_alone_gives_its_trip_point(trip_mv):
    assert blocks.trip_search(figures_text({"trip_mv": trip_mv})) == pytest.approx(trip_mv * 1e-3, rel=1e-9)


@pytest.mark.parametrize("text", [figures_text({"noise_mv": 0.35}), "trip_mv = low", ""])
def test_trip_search_without_its_trip_point_fails(text):
    with pytest.raises((BenchError, blocks.measure.MeasureError)):
        blocks.trip_search(text)


# Offset of a sample

@pytest.mark.parametrize("trip, top, ideal, offset, shift", [
    (50.6e-3, -1.9e-3, -2.5e-3, 51.2e-3, 0.6e-3),
    (-39.2e-3, -2.5e-3, -1.9e-3, -39.8e-3, -0.6e-3),
    (-1.39e-3, -0.25e-3, -1.39e-3, -0.25e-3, 1.14e-3),
])
def test_sample_offset_adds_the_nominal_top_plate_shift(trip, top, ideal, offset, shift):
    # The last case is a nominal run, whose offset is the top plate's trip point itself
    assert blocks.sample_offset(trip, top, ideal) == (pytest.approx(offset, abs=1e-12), pytest.approx(shift, abs=1e-12))


# Comparator trip point on the top plate

TOTAL_FF = 2048 * UNIT + 40.0 + 310.0


def trip_figures(up=None, down=None, low=-1.30, high=-1.29):
    capacitances = array_capacitances()
    return {
        "trip_side_0_lsb": low,
        "trip_side_1_lsb": high,
        "msb_step_0_v": capacitances["c_n8_ff"] * VREF / TOTAL_FF if up is None else up,
        "msb_step_1_v": -capacitances["c_p8_ff"] * VREF / TOTAL_FF if down is None else down,
        "shift_top_0_lsb": 0.21,
        "shift_top_1_lsb": -0.17,
        "shift_vcm_0_lsb": 0.05,
        "shift_vcm_1_lsb": -0.03,
        "vcm_coupling_0": 2.0e-5,
        "vcm_coupling_1": 4.0e-5,
        "vcm_v": 0.5994,
    }


def trip_capacitances():
    values = array_capacitances()
    values.update({"c_dummy_ff": 2 * UNIT, "c_parasitic_ff": 299.0, "c_parasitic_slope_ff_per_v": -15.0})
    return values


def test_trip_point_and_kicks():
    values = blocks.trip_point(figures_text(trip_figures()), LSB, trip_capacitances(), VREF)
    assert values["trip_v"] == pytest.approx(-1.295 * LSB, rel=1e-9)
    assert "offset_v" not in values and "vcm_v" not in values
    # Only the part that differs with the outcome: 0.21 and -0.17 about 0.02, 0.05 and -0.03 about 0.01
    assert values["kick_top_0_v"] == pytest.approx(0.19 * LSB, rel=1e-9)
    assert values["kick_top_1_v"] == pytest.approx(-0.19 * LSB, rel=1e-9)
    assert values["kick_vcm_0_v"] == pytest.approx(0.04 * LSB, rel=1e-9)
    assert values["kick_vcm_1_v"] == pytest.approx(-0.04 * LSB, rel=1e-9)
    # VCM's moves over the two steps, 2e-5 and 4e-5 of each, over the steps' whole span
    figures = trip_figures()
    up, down = figures["msb_step_0_v"], figures["msb_step_1_v"]
    assert values["vcm_coupling"] == pytest.approx((2.0e-5 * up - 4.0e-5 * down) / (up - down), rel=1e-9)
    assert 2.0e-5 < values["vcm_coupling"] < 3.0e-5


def test_vcm_drift_over_both_steps_leaves_no_coupling():
    # VCM rises 1 mV over either step, which is no coupling to the top plate's step
    figures = trip_figures()
    up, down = figures["msb_step_0_v"], figures["msb_step_1_v"]
    figures.update(vcm_coupling_0=0.001 / up, vcm_coupling_1=0.001 / down)
    values = blocks.trip_point(figures_text(figures), LSB, trip_capacitances(), VREF)
    assert values["vcm_coupling"] == pytest.approx(0.0, abs=1e-12)


def test_parasitic_is_the_whole_top_plate_less_the_array():
    # The array holds 2048 units and 40 fF more, so 310 fF is left for the parasitics
    values = blocks.trip_point(figures_text(trip_figures()), LSB, trip_capacitances(), VREF)
    assert values["c_parasitic_ff"] == pytest.approx(310.0, abs=1e-6)


@pytest.mark.parametrize("drift", [0.002, -0.002])
def test_common_drift_of_both_steps_leaves_the_parasitic(drift):
    # A drift of 2 mV over the reset adds to both steps alike and must not move the reading
    capacitances = array_capacitances()
    up = capacitances["c_n8_ff"] * VREF / TOTAL_FF + drift
    down = -capacitances["c_p8_ff"] * VREF / TOTAL_FF + drift
    values = blocks.trip_point(figures_text(trip_figures(up=up, down=down)), LSB, trip_capacitances(), VREF)
    assert values["c_parasitic_ff"] == pytest.approx(310.0, abs=1e-6)


def test_parasitic_from_unequal_steps_uses_their_sum():
    # A 1 % larger step on the high side, with the step charges equal, reads the total from the summed steps
    capacitances = array_capacitances()
    up = capacitances["c_n8_ff"] * VREF / TOTAL_FF
    down = -1.01 * capacitances["c_p8_ff"] * VREF / TOTAL_FF
    values = blocks.trip_point(figures_text(trip_figures(up=up, down=down)), LSB, trip_capacitances(), VREF)
    charge = (capacitances["c_n8_ff"] + capacitances["c_p8_ff"]) * VREF
    expected = charge / (up - down) - (TOTAL_FF - 310.0)
    assert values["c_parasitic_ff"] == pytest.approx(expected, abs=1e-6)
    assert expected < 310.0


@pytest.mark.parametrize("up, down", [(-0.1, 0.1), (0.1, 0.1), (-0.1, -0.1), (0.0, -0.1)])
def test_swapped_or_same_sign_msb_steps_fail(up, down):
    with pytest.raises(BenchError, match="MSB steps"):
        blocks.trip_point(figures_text(trip_figures(up=up, down=down)), LSB, trip_capacitances(), VREF)


@pytest.mark.parametrize("low, high", [(-1.29, -1.30), (-1.3, -1.3), (-1.3, -1.15)])
def test_trip_sides_out_of_order_or_apart_fail(low, high):
    with pytest.raises(BenchError, match="trip point lies"):
        blocks.trip_point(figures_text(trip_figures(low=low, high=high)), LSB, trip_capacitances(), VREF)


def test_trip_run_without_a_step_fails():
    figures = trip_figures()
    del figures["msb_step_1_v"]
    with pytest.raises(BenchError, match="msb_step_1_v"):
        blocks.trip_point(figures_text(figures), LSB, trip_capacitances(), VREF)


# Tracking

def track_output(offset, slope, memory):
    """Held levels of the track bench for a pedestal line and a memory of the previous sample."""
    held, before = {}, blocks.TRACK_LEVELS[0]
    for index, level in enumerate(blocks.TRACK_LEVELS[1:], start=1):
        before = level + offset + slope * level + memory * (before - level)
        held[f"held{index}"] = before
        held[f"error{index}"] = abs(before - level) / LSB
    return figures_text(held)


@pytest.mark.parametrize("offset, slope, memory", [(-2e-3, 1.5e-3, 0.02), (2e-3, -1.5e-3, 0.0), (1e-4, 3e-4, 0.09)])
def test_tracking_returns_the_pedestal_line_and_memory(offset, slope, memory):
    values, residual = blocks.tracking(track_output(offset, slope, memory), LSB)
    assert values["pedestal_v"] == pytest.approx(offset, abs=1e-9)
    assert values["pedestal_slope"] == pytest.approx(slope, abs=1e-9)
    assert values["track_memory"] == pytest.approx(memory, abs=1e-9)
    assert residual < 1e-6


def test_tracking_residual_is_the_worst_miss_of_the_line():
    # A quarter-LSB bump on one held level alone moves the fit, so the residual lies between 0 and 0.25 LSB
    lines = track_output(-2e-3, 1.5e-3, 0.02).splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("held3 "))
    lines[index] = f"held3 = {float(lines[index].split()[-1]) + 0.25 * LSB:.15e}"
    _, residual = blocks.tracking("\n".join(lines), LSB)
    assert 0.05 < residual < 0.25


@pytest.mark.parametrize("memory", [-0.01, 0.11, 0.2])
def test_memory_outside_its_range_fails(memory):
    with pytest.raises(BenchError, match="previous sample"):
        blocks.tracking(track_output(-2e-3, 1.5e-3, memory), LSB)


def test_track_run_without_a_held_level_fails():
    text = "\n".join(line for line in track_output(-2e-3, 1.5e-3, 0.02).splitlines() if not line.startswith("held4"))
    with pytest.raises(BenchError, match="held4"):
        blocks.tracking(text, LSB)


# Model records

def write_record(tmp_path, lines):
    path = tmp_path / "record.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_record_gives_levels_and_codes_in_order(tmp_path):
    path = write_record(tmp_path, ["bits 0 6.0e-01 0110 1010", "code 0 1.000000000e-01 85 1",
                                   "code 1 1.100000000e+00 938 0", "", "code 2 5.971000000e-01 509 1"])
    levels, codes = blocks.read_codes(path)
    assert levels.tolist() == [0.1, 1.1, 0.5971]
    assert codes.tolist() == [85, 938, 509]


@pytest.mark.parametrize("lines", [
    ["code 0 1.0e-01 85 1", "code 2 1.1e+00 938 0"],
    ["code 1 1.0e-01 85 1", "code 0 1.1e+00 938 0"],
    ["code 0 1.0e-01 85 1", "code 1 1.1e+00 938"],
    ["code 0 1.0e-01 85 1", "code one 1.1e+00 938 0"],
    ["code 0 1.0e-01 85 1", "code 1 1.1e+00 9x8 0"],
    ["code 0 1.0e-01 85 1", "code 1 nan 938 0"],
    ["bits 0 6.0e-01 0110 1010"],
    [],
])
def test_garbled_or_empty_record_fails(tmp_path, lines):
    with pytest.raises(BenchError):
        blocks.read_codes(write_record(tmp_path, lines))


def test_missing_record_fails(tmp_path):
    with pytest.raises(BenchError, match="record"):
        blocks.read_codes(tmp_path / "none.txt")


# Transition records

def transition_record(tmp_path, low=-0.3, high=0.4, trials=4, code=1, edge=0.0191879, extra=None):
    """A bisection record of the model for a transition at edge, as the testbench writes it."""
    lines, levels = [], [(low, 0), (high, code + 3)]
    for index, (level, found) in enumerate(levels):
        lines.append(f"trial {index} {level:.9e} {found}")
    for index in range(trials):
        level = (low + high) / 2
        above = level >= edge
        lines.append(f"trial {index + 2} {level:.9e} {code if above else code - 1}")
        low, high = (low, level) if above else (level, high)
    lines.append(f"transition {code} {low:.9e} {high:.9e}")
    return write_record(tmp_path, lines + (extra or []))


@pytest.mark.parametrize("code, low, high, edge", [(1, -0.3, 0.4, 0.0191879), (1, -0.3, 0.4, -0.0784),
                                                   (1023, 0.8, 1.5, 1.17316)])
def test_transition_is_the_middle_of_the_last_pair(tmp_path, code, low, high, edge):
    path = transition_record(tmp_path, low, high, trials=20, code=code, edge=edge)
    resolution = (high - low) / 2**20
    assert blocks.read_transition(path, code, 20, resolution * 1.01) == pytest.approx(edge, abs=resolution)


def test_transition_wider_than_the_resolution_fails(tmp_path):
    path = transition_record(tmp_path, trials=4)
    with pytest.raises(BenchError, match="not within"):
        blocks.read_transition(path, 1, 4, 0.7 / 2**5)


@pytest.mark.parametrize("extra, match", [
    (["transition 1 1.0e-03 1.1e-03"], "2 transitions"),
    (["trial 6 1.0e-03 1"], "7 trials"),
    (["code 0 1.0e-01 85 1"], "garbled"),
    (["trial 7 1.0e-03"], "garbled"),
    (["trial 7 nan 1"], "garbled"),
    (["trial 7 1.0e-03 -1"], "garbled"),
])
def test_garbled_transition_record_fails(tmp_path, extra, match):
    with pytest.raises(BenchError, match=match):
        blocks.read_transition(transition_record(tmp_path, extra=extra), 1, 4, 1.0)


def test_transition_to_another_code_fails(tmp_path):
    with pytest.raises(BenchError, match="code 1023, not 1"):
        blocks.read_transition(transition_record(tmp_path, code=1023, edge=0.1), 1, 4, 1.0)


@pytest.mark.parametrize("trials", [3, 5])
def test_transition_with_another_count_of_trials_fails(tmp_path, trials):
    with pytest.raises(BenchError, match=f"not {trials + 2} and 1"):
        blocks.read_transition(transition_record(tmp_path, trials=4), 1, trials, 1.0)


def test_missing_transition_record_fails(tmp_path):
    with pytest.raises(BenchError, match="record"):
        blocks.read_transition(tmp_path / "none.txt", 1, 4, 1.0)


# Transitions in the built model

def model_transition(tmp_path, code, low, high, extra=()):
    """Input of a transition that the built model finds with its noise off, and the model's log."""
    arguments = ["+noise_on=0", "+mode=transition", "+trials=20", f"+code={code}", f"+low={low}", f"+high={high}",
                 *extra]
    record = blocks.run_model(arguments, tmp_path, f"transition_{code}", "test")
    edge = blocks.read_transition(record, code, 20, (high - low) / 2**20 * 1.01)
    return edge, (tmp_path / f"transition_{code}.log").read_text()


@pytest.mark.parametrize("code, low, high", [(1, -0.3, 0.4), (1023, 0.8, 1.5)])
def test_ideal_model_steps_one_lsb_from_each_end(tmp_path, code, low, high):
    # The ideal array of the model has no parasitics, so code k starts at k LSB
    edge, log = model_transition(tmp_path, code, low, high)
    assert edge == pytest.approx(code * LSB, abs=1e-6)
    # Two conversions at each of the two bounds and 20 trials
    assert "44 conversions, done" in log


@pytest.mark.parametrize("offset_mv", [10.0, -25.0])
def test_offset_moves_both_ends_by_itself(tmp_path, offset_mv):
    extra = [f"+offset_v={offset_mv * 1e-3}"]
    low, _ = model_transition(tmp_path, 1, -0.3, 0.4, extra)
    high, _ = model_transition(tmp_path, 1023, 0.8, 1.5, extra)
    assert low == pytest.approx(LSB + offset_mv * 1e-3, abs=1e-6)
    assert high == pytest.approx(1023 * LSB + offset_mv * 1e-3, abs=1e-6)


@pytest.mark.parametrize("code, low, high", [(1, 0.01, 0.4), (1, -0.3, -0.01), (1023, 0.8, 1.1),
                                             (1023, 1.5, 0.8)])
def test_bounds_that_hold_no_transition_fail(tmp_path, code, low, high):
    with pytest.raises(BenchError, match="the model failed"):
        model_transition(tmp_path, code, low, high)


# Model runs

@pytest.fixture
def model(tmp_path, monkeypatch):
    """A model build in a project tree in tmp_path, with its sources older than the binary."""
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    sources = [tmp_path / "model" / "sar_adc_model.sv", tmp_path / "rtl" / "sar_ctrl.sv"]
    for source in sources:
        source.parent.mkdir(exist_ok=True)
        source.write_text("// source\n")
        os.utime(source, (1e9, 1e9))
    binary = tmp_path / "build" / "model" / "sar_adc_model"
    binary.parent.mkdir(parents=True)
    monkeypatch.setattr(blocks, "MODEL", binary)
    monkeypatch.setattr(blocks, "MODEL_SOURCES", sources)
    return binary


def fake_model(binary, body):
    binary.write_text(f"#!/bin/sh\n{body}\n")
    binary.chmod(0o755)
    os.utime(binary, (2e9, 2e9))


def test_missing_model_names_make_model(model, tmp_path):
    with pytest.raises(BenchError, match="missing: build it with make model"):
        blocks.run_model([], tmp_path, "sine", "test")


def test_stale_model_names_make_model(model, tmp_path):
    fake_model(model, "echo done")
    os.utime(blocks.MODEL_SOURCES[1], (3e9, 3e9))
    with pytest.raises(BenchError, match="older than sar_ctrl.sv: rebuild it with make model"):
        blocks.run_model([], tmp_path, "sine", "test")


def test_model_run_gives_its_record(model, tmp_path):
    # The fake model writes its arguments as the record
    fake_model(model, 'file="${1#+record=}"\nshift\necho "$@" > "$file"\necho "1 conversions, done"')
    record = blocks.run_model(["+mode=sine", "+count=3"], tmp_path, "sine", "test")
    assert record == tmp_path / "sine.txt"
    assert record.read_text() == "+mode=sine +count=3\n"
    assert "done" in (tmp_path / "sine.log").read_text()


@pytest.mark.parametrize("body", ["echo done\nexit 1", "echo 'sar_adc_model_tb: conversion 0'"])
def test_failed_model_run_fails(model, tmp_path, body):
    fake_model(model, body)
    with pytest.raises(BenchError, match="the model failed"):
        blocks.run_model([], tmp_path, "sine", "test")


# Seed

@pytest.mark.parametrize("value, seed", [(None, 0), ("", 0), ("7", 7), ("12345", 12345)])
def test_seed_from_the_environment(monkeypatch, value, seed):
    if value is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", value)
    assert model_bench.seed() == seed


@pytest.mark.parametrize("value", ["seven", "1.5", "0x10"])
def test_garbled_seed_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_SEED", value)
    with pytest.raises(BenchError, match="SIGNOFF_SEED"):
        model_bench.seed()


# Block runs through a fake ngspice

SAMPLE_HEADER = Path(__file__).resolve().parent / "cases" / "signoff_header_sample.spice"


def canned_block_runs(tmp_path, monkeypatch, mismatch):
    """Canned block runs behind a fake ngspice that logs each deck it runs, and the sign-off's environment.

    The sample's array has 1 fF more on its LSB half than the nominal array, its comparator trips at
    +50.6 mV with ideal inputs, and the nominal one at -1.5 mV with ideal inputs and -1.295 LSB on the top
    plate.
    """
    canned = tmp_path / "canned"
    canned.mkdir()
    (canned / "cdac.txt").write_text(cdac_log(vcm=0.5962, change={"c_p0_ff": 2 * UNIT + 1.0}))
    (canned / "cdac_nominal.txt").write_text(cdac_log())
    (canned / "cmp_noise.txt").write_text(figures_text({"trip_mv": 50.6, "noise_mv": 0.35}))
    (canned / "cmp_noise_nominal.txt").write_text(figures_text({"trip_mv": -1.5}))
    (canned / "cmp_trip_nominal.txt").write_text(figures_text(trip_figures()))
    (canned / "track_nominal.txt").write_text(track_output(-2e-3, 1.5e-3, 0.02))
    binary = tmp_path / "bin"
    binary.mkdir()
    (binary / "ngspice").write_text(f"#!/bin/sh\necho \"$2\" >> '{tmp_path}/decks.txt'\n"
                                    f"cat '{canned}'/\"${{2%.sp}}.txt\"\n")
    (binary / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    header = tmp_path / "header.spice"
    header.write_text(SAMPLE_HEADER.read_text().replace("MC_MM_SWITCH=1", f"MC_MM_SWITCH={int(mismatch)}"))
    for name, value in [("SIGNOFF_VREF", "1.2"), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_NETLIST", "/runs/netlist.spice")]:
        monkeypatch.setenv(name, value)
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def test_sample_takes_its_own_draws_and_the_nominal_top_plate(tmp_path, monkeypatch):
    folder = canned_block_runs(tmp_path, monkeypatch, mismatch=True)

    parameters, printed = blocks.block_figures(folder, "test")

    # Every block run once, the top plate and the searches without mismatch
    assert (tmp_path / "decks.txt").read_text().split() == [
        "cdac.sp", "cmp_noise.sp", "cdac_nominal.sp", "cmp_noise_nominal.sp", "cmp_trip_nominal.sp",
        "track_nominal.sp"]
    nominal = f".include {folder / 'header_nominal.spice'}"
    for name in ["cdac_nominal", "cmp_noise_nominal", "cmp_trip_nominal", "track_nominal"]:
        assert (folder / f"{name}.sp").read_text().splitlines()[1] == nominal
    for name in ["cdac", "cmp_noise"]:
        assert (folder / f"{name}.sp").read_text().splitlines()[1] == f".include {tmp_path / 'header.spice'}"
    assert ".param MC_MM_SWITCH=0" in (folder / "header_nominal.spice").read_text().splitlines()
    search = (folder / "cmp_noise_nominal.sp").read_text()
    assert ".param trip_centre=0 trip_range=0.0025 trials=7 search_only=1" in search
    assert ".param trip_centre=0 trip_range=0.04 trials=12 search_only=0" in (folder / "cmp_noise.sp").read_text()
    assert ".param trip_centre=-1.500000e-03 trip_range=0.0025 trials=7" in (folder / "cmp_trip_nominal.sp").read_text()
    track = (folder / "track_nominal.sp").read_text().splitlines()
    assert ".param droop_hold=120e-9 frame=120e-9" in track
    # The comparator stands on the top plate in place of the wire estimate
    assert "xcomparator top vcm clk en pd cmp vdd 0 sar_comparator" in track
    assert "ctop_wire top 0 40f" not in track

    # The sample's own array, VCM and comparator
    assert parameters["c_p0_ff"] == pytest.approx(2 * UNIT + 1.0, rel=1e-9)
    assert parameters["vcm_v"] == pytest.approx(0.5962, rel=1e-9)
    assert parameters["noise_v"] == pytest.approx(0.35e-3, rel=1e-9)

    # Offset: the sample's trip point with the nominal shift of -1.295 LSB less -1.5 mV
    shift = -1.295 * LSB + 1.5e-3
    assert parameters["offset_v"] == pytest.approx(50.6e-3 + shift, rel=1e-9)
    assert printed["offset_mv"] == pytest.approx((50.6e-3 + shift) * 1e3, rel=1e-9)
    assert printed["offset_ideal_inputs_mv"] == pytest.approx(50.6, rel=1e-9)
    assert printed["offset_shift_mv"] == pytest.approx(shift * 1e3, rel=1e-9)

    # Parasitics from the nominal steps less the nominal array, not the sample's
    assert parameters["c_parasitic_ff"] == pytest.approx(310.0, abs=1e-3)
    assert printed["c_parasitic_small_signal_ff"] == pytest.approx(300.0, abs=1e-3)
    assert parameters["c_parasitic_slope_ff_per_v"] == pytest.approx(-15.0, abs=1e-6)
    assert parameters["track_memory"] == pytest.approx(0.02, abs=1e-9)
    assert printed["noise_lsb"] == pytest.approx(0.35e-3 / LSB, rel=1e-9)
    assert printed["vcm_error_lsb"] == pytest.approx((0.5962 - 0.6) / LSB, rel=1e-9)
    assert printed["decision_shift_lsb"] == pytest.approx((-0.17 + 0.03) - (0.21 - 0.05), rel=1e-9)
    assert printed["pedestal_lsb"] == pytest.approx(-2e-3 / LSB, rel=1e-6)


def test_nominal_run_is_its_own_nominal_array_and_search(tmp_path, monkeypatch):
    folder = canned_block_runs(tmp_path, monkeypatch, mismatch=False)

    parameters, printed = blocks.block_figures(folder, "test")

    assert (tmp_path / "decks.txt").read_text().split() == ["cdac.sp", "cmp_noise.sp", "cmp_trip_nominal.sp",
                                                             "track_nominal.sp"]
    assert ".param trip_centre=0 trip_range=0.04 trials=12 search_only=0" in (folder / "cmp_noise.sp").read_text()
    assert ".param trip_centre=5.060000e-02 trip_range=0.0025 trials=7" in (folder / "cmp_trip_nominal.sp").read_text()

    # The offset is the top plate's own trip point, and the parasitics leave the same array out
    assert parameters["offset_v"] == pytest.approx(-1.295 * LSB, rel=1e-9)
    assert printed["offset_shift_mv"] == pytest.approx((-1.295 * LSB - 50.6e-3) * 1e3, rel=1e-9)
    assert parameters["c_parasitic_ff"] == pytest.approx(309.0, abs=1e-3)


@pytest.mark.parametrize("deck", ["cmp_noise_nominal", "cdac_nominal", "cmp_trip_nominal", "track_nominal"])
def test_sample_without_a_nominal_run_fails(tmp_path, monkeypatch, deck):
    folder = canned_block_runs(tmp_path, monkeypatch, mismatch=True)
    (tmp_path / "canned" / f"{deck}.txt").write_text("Doing analysis at TEMP = 27.000000\n")
    with pytest.raises(BenchError, match=deck.split("_nominal")[0]):
        blocks.block_figures(folder, "test")


def test_header_without_its_mismatch_switch_fails(tmp_path, monkeypatch):
    folder = canned_block_runs(tmp_path, monkeypatch, mismatch=True)
    header = tmp_path / "header.spice"
    header.write_text(header.read_text().replace(".param MC_MM_SWITCH=1\n", ""))
    with pytest.raises(BenchError, match="MC_MM_SWITCH"):
        blocks.block_figures(folder, "test")
