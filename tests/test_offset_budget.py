# Tests of the comparator's offset and noise budget

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import offset_budget as budget  # noqa: E402
from offset_budget import BudgetError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BENCH = Path(__file__).resolve().parents[1] / "benches/cmp_noise.sp"
TITLE = "* run at tt, 1.8 V, 27 C"


def cards_text():
    return (CASES / "offset_budget_fets.spice").read_text()


def comparator():
    """Fingers, other instances, groups and logical lines of the test fragment."""
    ports = budget.fet_ports(cards_text())
    _, lines, _ = budget.subckt_lines((CASES / "offset_budget_cells.spice").read_text(), "sar_comparator")
    fingers, others = budget.instance_fingers(lines, ports)
    return fingers, others, budget.group_fingers(fingers), lines


def group_of(groups, finger):
    return next(group for group in groups if finger in [member.name for member in group.fingers])


def sigma_of(model, **instance):
    constants = budget.vth_constants(CASES / "offset_budget_global.spice")
    card = budget.model_card(cards_text(), model)
    return budget.threshold_sigma(card, instance, constants, 1.0)


# Model cards

def test_constants_are_read_from_the_global_parameters():
    constants = budget.vth_constants(CASES / "offset_budget_global.spice")
    assert constants == {"test__nfet_direct": 4e-3, "test__nfet_scaled": 2e-3, "test__pfet_direct": 6e-3}


def test_direct_card_gives_the_constant_over_the_root_of_the_area():
    assert sigma_of("test__nfet_direct", w=2.0, l=0.5) == pytest.approx(4e-3, rel=1e-9)
    assert sigma_of("test__nfet_direct", w=2.0, l=0.5, mult=4.0) == pytest.approx(2e-3, rel=1e-9)


def test_scaled_card_carries_its_geometry_factor():
    print("sigma of a card that scales its draw by geometry")
    assert sigma_of("test__nfet_scaled", w=1.1, l=1.0) == pytest.approx(2.8603878e-3, rel=1e-6)
    assert sigma_of("test__nfet_scaled", w=0.5, l=0.3) == pytest.approx(13.770607e-3, rel=1e-6)


def test_agauss_sigmas_divide_the_spread():
    assert sigma_of("test__pfet_direct", w=0.84, l=0.15) == pytest.approx(16.903085e-3, rel=1e-6)


def test_installed_kit_values():
    print("sigma of two kit cards as ngspice draws them")
    root = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous"
    constants = budget.vth_constants(root / "models_global.spice")
    assert constants["sky130_fd_pr__nfet_01v8_lvt"] == pytest.approx(5.456e-3)
    text = (root / "models_fet.spice").read_text()
    lvt = budget.model_card(text, "sky130_fd_pr__nfet_01v8_lvt")
    short = budget.model_card(text, "sky130_fd_pr__nfet_01v8")
    assert budget.threshold_sigma(lvt, {"w": 2.0, "l": 0.5}, constants, 1.0) == pytest.approx(5.456e-3, rel=1e-6)
    assert budget.threshold_sigma(short, {"w": 0.42, "l": 0.15}, constants, 1.0) == pytest.approx(55.4463e-3,
                                                                                                rel=1e-5)


@pytest.mark.parametrize("model, message", [
    ("test__nfet_squared", "not a fixed multiple"),
    ("test__nfet_twice", "2 random draws"),
    ("test__nfet_cornered", "not a fixed multiple"),
    ("test__nfet_fixed", "0 random draws"),
])
def test_cards_outside_the_model_fail(model, message):
    with pytest.raises(BudgetError, match=message):
        sigma_of(model, w=1.0, l=1.0)


def test_missing_card_and_constant_fail(tmp_path):
    with pytest.raises(BudgetError, match="0 times"):
        budget.model_card(cards_text(), "nokit__nfet")
    empty = tmp_path / "global.spice"
    empty.write_text(".param\n+ sw_mm_tox_lv = 1e-3\n")
    with pytest.raises(BudgetError, match="no sw_mm_vth0"):
        budget.vth_constants(empty)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".param\n+ sw_mm_vth0_test__nfet_direct = {4e-3*}\n")
    with pytest.raises(BudgetError, match="can't read"):
        budget.vth_constants(garbled)
    with pytest.raises(BudgetError, match="can't read"):
        budget.vth_constants(tmp_path / "absent.spice")


def test_expressions():
    assert budget.evaluate("2*60u+1meg*1p", lambda name: 0.0) == pytest.approx(1.2e-4 + 1e-6)
    assert budget.evaluate("-x^2", lambda name: 3.0) == pytest.approx(-9.0)
    with pytest.raises(BudgetError):
        budget.evaluate("gauss(0,1,1)", lambda name: 0.0)


# Fingers and groups

def test_fingers_of_the_comparator_alone():
    fingers, others, _, _ = comparator()
    assert [finger.name for finger in fingers] == [f"X{index}" for index in range(14)]
    assert others == ["Cw0", "Cw1"]
    assert fingers[3].length == 0.5 and fingers[11].copies == 2.0


def test_fingers_group_by_model_gate_and_either_end():
    print("grouping the fingers of the test fragment")
    _, _, groups, _ = comparator()
    assert [[finger.name for finger in group.fingers] for group in groups] == [
        ["X0", "X1"], ["X2", "X3"], ["X4"], ["X5", "X6"], ["X7"], ["X8"], ["X9"], ["X10"], ["X11"], ["X12"], ["X13"]]
    assert groups[0].key == ("test__nfet_direct", "inp", ("drain_p", "tail"))
    assert groups[2].key == ("test__nfet_direct", "tail", ("tail", "tail"))


def test_device_sigma_combines_fingers_as_independent_draws():
    constants = budget.vth_constants(CASES / "offset_budget_global.spice")
    cards = {"test__nfet_direct": budget.model_card(cards_text(), "test__nfet_direct")}
    _, _, groups, _ = comparator()
    assert budget.device_sigma(groups[0], cards, constants, 1.0) == pytest.approx(4e-3 / math.sqrt(2), rel=1e-9)

    # Weigh unequal fingers by width
    narrow, wide = groups[0].fingers
    narrow.parameters.update(w=1.0, l=1.0)
    wide.parameters.update(w=3.0, l=1.0)
    assert budget.device_sigma(groups[0], cards, constants, 1.0) == pytest.approx(2e-3, rel=1e-9)
    assert budget.device_sigma(groups[0], cards, constants, 2.0) == pytest.approx(4e-3, rel=1e-9)


def test_fragment_without_usable_fets_fails():
    ports = budget.fet_ports(cards_text())
    with pytest.raises(BudgetError, match="no usable l"):
        budget.instance_fingers([".subckt a", "X0 d g s b test__nfet_direct w=1", ".ends"], ports)
    with pytest.raises(BudgetError, match="3 nodes"):
        budget.instance_fingers([".subckt a", "X0 d g s test__nfet_direct w=1 l=1", ".ends"], ports)
    with pytest.raises(BudgetError, match="bare MOSFET"):
        budget.instance_fingers([".subckt a", "M0 d g s b nmos w=1 l=1", ".ends"], ports)
    with pytest.raises(BudgetError, match="no FET"):
        budget.instance_fingers([".subckt a", "R0 a b 1k", ".ends"], ports)
    with pytest.raises(BudgetError, match="0 times"):
        budget.subckt_lines((CASES / "offset_budget_cells.spice").read_text(), "nokit_comparator")


# Netlist copy

def test_move_gate_moves_the_right_device_and_only_it():
    print("moving the gate of the MINN fingers onto a series source")
    _, _, groups, lines = comparator()
    target = groups[1]
    moved, source = budget.move_gate(lines, target, 7)
    assert source == "vthshift7"
    assert len(moved) == len(lines) + 1
    assert moved[-1] == lines[-1] and moved[-2] == "vthshift7 inn inn_shift7 dc 0"
    changed = [index for index, (old, new) in enumerate(zip(lines[:-1], moved[:-2])) if old != new]
    assert changed == [finger.line for finger in target.fingers]
    for finger in target.fingers:
        old, new = lines[finger.line].split(), moved[finger.line].split()
        assert new[2] == "inn_shift7" and old[2] == "inn"
        assert old[:2] + old[3:] == new[:2] + new[3:]


def test_move_gate_of_a_dummy_keeps_its_source_and_drain():
    _, _, groups, lines = comparator()
    moved, _ = budget.move_gate(lines, groups[2], 0)
    assert moved[groups[2].fingers[0].line].split()[1:5] == ["tail", "tail_shift0", "tail", "vss"]


def test_moving_every_gate_gives_one_source_each():
    _, _, groups, lines = comparator()
    for index, group in enumerate(groups):
        lines, _ = budget.move_gate(lines, group, index)
    assert sum(line.startswith("vthshift") for line in lines) == len(groups)
    with pytest.raises(BudgetError, match="already uses"):
        budget.move_gate(lines, groups[0], 0)


# Pairs and names

def test_mirror_pairs():
    _, _, groups, _ = comparator()
    budget.name_groups(groups, {groups[0].key: "MINN", groups[1].key: "MINP"})
    sets = budget.mirror_pairs(groups, budget.MIRROR_DEFAULT)
    pairs = [[group.name for group in set_] for set_ in sets if len(set_) == 2]
    assert pairs == [["MINP", "MINN"], ["test__nfet_scaled drain_p (vss, vss)", "test__nfet_scaled drain_n (vss, vss)"]]
    assert groups[4].name == "test__nfet_scaled clk_b (tail, vss)"
    with pytest.raises(BudgetError, match="net=net"):
        budget.mirror_pairs(groups, ["inp"])


def test_pairs_need_the_same_geometry():
    _, _, groups, _ = comparator()
    sets = budget.mirror_pairs(groups, [])
    assert [len(set_) for set_ in sets if "X0" in [finger.name for finger in set_[0].fingers]] == [1]
    sets = budget.mirror_pairs(groups, ["inp=inn"])
    alone = [set_ for set_ in sets if any(finger.name in ("X10", "X11") for group in set_ for finger in group.fingers)]
    assert [len(set_) for set_ in alone] == [1, 1]


# Budget sums

def test_quadrature_and_shares():
    total, shares = budget.quadrature([3e-3, 4e-3])
    assert total == pytest.approx(5e-3)
    assert shares == pytest.approx([0.36, 0.64])
    total, shares = budget.quadrature([4e-3, 3e-3])
    assert total == pytest.approx(5e-3)
    assert shares == pytest.approx([0.64, 0.36])
    with pytest.raises(BudgetError):
        budget.quadrature([0.0, 0.0])


def test_ranked_puts_the_largest_set_first_in_either_order():
    variance = {"a": 1.0, "b": 2.0, "c": 2.5}.get
    assert budget.ranked([["a", "b"], ["c"]], variance) == [["a", "b"], ["c"]]
    assert budget.ranked([["c"], ["a", "b"]], variance) == [["a", "b"], ["c"]]
    assert budget.ranked([["a"], ["c"]], variance) == [["c"], ["a"]]


def test_slopes_from_three_trip_points():
    result = budget.Sensitivity(budget.Trip(4.9e-3, 4.9e-3, 1), budget.Trip(-5.3e-3, -5.3e-3, 1), -0.1e-3, 5e-3)
    assert result.slope == pytest.approx(1.02)
    assert result.slope_plus == pytest.approx(1.0)
    assert result.slope_minus == pytest.approx(1.04)


# Trip search

def search(trip, center, reach=2.5e-6, tolerance=5e-6, relative=0.0, origin=None, bounds=(-0.08, 0.08)):
    asked = []

    def decide(level):
        asked.append(level)
        return level > trip

    found = budget.find_trip(decide, center, reach, tolerance, bounds, relative, origin)
    return found, asked


@pytest.mark.parametrize("trip", [3.21e-3, -3.21e-3, -41.7e-6, 0.3e-6])
def test_search_finds_a_trip_point_on_either_side(trip):
    found, asked = search(trip, 0.0)
    assert found.low <= trip <= found.high
    assert found.high - found.low <= 5e-6
    assert found.decisions == len(asked)


def test_search_at_the_center_takes_two_decisions():
    found, asked = search(1e-7, 0.0)
    assert found.decisions == 2 and found.low < 1e-7 < found.high


def test_relative_tolerance_counts_from_the_origin():
    found, _ = search(5.04e-3, 5e-3, reach=1e-3, relative=0.01, origin=0.0)
    assert found.high - found.low <= 50.4e-6 * 1.01
    assert found.high - found.low > 5e-6
    assert found.low <= 5.04e-3 <= found.high


def test_search_outside_the_bench_range_fails():
    with pytest.raises(BudgetError, match="above the bench's range"):
        search(0.09, 0.0)
    with pytest.raises(BudgetError, match="below the bench's range"):
        search(-0.09, 0.0)


def test_search_is_bounded_by_a_count():
    with pytest.raises(BudgetError, match="more than"):
        budget.find_trip(lambda level: level > 1e-3, 0.0, 2.5e-6, 0.0, (-0.08, 0.08))


class CollapsingSimulator:
    """Stands in for ngspice: its time step collapses in its first runs."""

    def __init__(self, collapse):
        self.label = "series0"
        self.collapse = collapse
        self.levels = []

    def command(self, lines):
        level = float(lines[0].split("=")[1])
        gmin = [line for line in lines if line.startswith("option gmin")]
        self.levels.append((level, gmin))
        if self.collapse:
            self.collapse -= 1
            raise budget.StepCollapse("series0: ngspice failed: Timestep too small")
        return [f"outcome = {1.8 if level > 0.6 else 0.0}\n"]


SEARCH = type("Search", (), {"source": "vinp", "base": 0.6, "tran": "tran 0.01n 67n 0 0.05n", "decision": [],
                             "outcome": "outcome", "threshold": 0.9})


def test_collapsed_step_runs_once_more_with_a_larger_gmin(monkeypatch):
    monkeypatch.setattr(budget, "RERUNS", [])
    simulator = CollapsingSimulator(1)
    assert budget.decider(simulator, SEARCH)(0.01)
    # The second run raises gmin and sets it back after the decision
    assert simulator.levels == [(0.61, []), (0.61, ["option gmin=1e-11", "option gmin=1e-12"])]
    assert budget.RERUNS == [("series0", 0.01)]


def test_step_that_collapses_twice_fails(monkeypatch):
    monkeypatch.setattr(budget, "RERUNS", [])
    simulator = CollapsingSimulator(2)
    with pytest.raises(budget.StepCollapse):
        budget.decider(simulator, SEARCH)(0.01)


def test_other_ngspice_errors_are_not_run_again(monkeypatch):
    monkeypatch.setattr(budget, "RERUNS", [])

    class Broken(CollapsingSimulator):
        def command(self, lines):
            self.levels.append(lines[0])
            raise BudgetError("series0: ngspice failed: Error: no such vector")

    simulator = Broken(0)
    with pytest.raises(BudgetError, match="no such vector"):
        budget.decider(simulator, SEARCH)(0.01)
    assert len(simulator.levels) == 1
    assert budget.RERUNS == []


# Bench run folder

def bench_parts():
    text = BENCH.read_text()
    return text.split("\n", 1)[1].replace(".end\n", "")


def write_run(folder, switch=0, trip="-1.39038", cells=True, include=True):
    folder.mkdir(parents=True)
    header = (f"{TITLE}\n.param MC_MM_SWITCH={switch}\n.param mismatch_factor=1\n"
              ".include /kit/models_global.spice\n.include /kit/models_fet.spice\n.param vdd=1.8\n")
    (folder / "run.sp").write_text(header + (".include cells.spice\n" if include else "") + bench_parts()
                                   + ".param MC_MM_SWITCH=0\n.end\n")
    if cells:
        (folder / "cells.spice").write_text((CASES / "offset_budget_cells.spice").read_text())
    (folder / "run.log").write_text(f"noise_lsb = 0.3\ntrip_mv = {trip}\n")
    return folder


def test_run_folder_and_the_bench_search(tmp_path):
    print("reading a run folder made from the cmp_noise bench")
    run = budget.read_run(write_run(tmp_path / "cmp_noise/tt"))
    assert run.corner == "tt" and run.instance == "xdut"
    assert run.trip == pytest.approx(-1.39038e-3)
    assert run.models_global == Path("/kit/models_global.spice")
    found = budget.control_search(run.control, run.vdd, budget.deck_parameters(run.body))
    assert (found.low, found.high, found.count, found.base, found.source) == (-0.04, 0.04, 15, 0.6, "vinp")
    assert found.tran == "tran 0.01n 67n 0 0.05n"
    assert found.threshold == pytest.approx(0.9)
    assert found.decision[1] == "meas tran outcome find gap at=66.67n > /dev/null"


def test_search_range_and_count_from_the_deck_parameters(tmp_path):
    run = budget.read_run(write_run(tmp_path / "cmp_noise/tt"))
    found = budget.control_search(run.control, run.vdd, {"trip_centre": 0.01, "trip_range": 0.002, "trials": 7})
    assert (found.low, found.high, found.count) == (pytest.approx(0.008), pytest.approx(0.012), 7)
    with pytest.raises(BudgetError, match="trip_range, which no .param"):
        budget.control_search(run.control, run.vdd, {"trip_centre": 0.0, "trials": 7})
    with pytest.raises(BudgetError, match="runs 2.5 trials"):
        budget.control_search(run.control, run.vdd, {"trip_centre": 0.0, "trip_range": 0.04, "trials": 2.5})


def test_noise_deck_writes_every_contribution(tmp_path):
    run = budget.read_run(write_run(tmp_path / "cmp_noise/tt"))
    deck = budget.noise_deck(run, tmp_path / "noise.raw")
    lines = deck.splitlines()
    at = lines.index("noise v(xdut.first_p,xdut.first_n) vinp dec 40 1e6 1e11 1")
    assert lines[at + 1:at + 4] == ["setplot noise1", "set filetype=ascii", f"write {tmp_path / 'noise.raw'}"]
    assert f".include {run.folder / 'cells.spice'}" in lines


@pytest.mark.parametrize("change, message", [
    (dict(cells=False), "can't read the bench's cells"),
    (dict(include=False), "cells.spice once"),
    (dict(trip="failed"), "trip_mv 0 times"),
    (dict(switch=1), "mismatch sample"),
])
def test_broken_run_folders_fail(tmp_path, change, message):
    with pytest.raises(BudgetError, match=message):
        budget.read_run(write_run(tmp_path / "cmp_noise/tt", **change))


def test_changed_search_fails(tmp_path):
    run = budget.read_run(write_run(tmp_path / "cmp_noise/tt"))
    control = [line.replace("if outcome > half", "if outcome < half") for line in run.control]
    with pytest.raises(BudgetError, match="lower the top"):
        budget.control_search(control, run.vdd, budget.deck_parameters(run.body))
    control = [line for line in run.control if line != "if outcome < -1.5*vdd"]
    with pytest.raises(BudgetError, match="stopped short"):
        budget.control_search(control, run.vdd, budget.deck_parameters(run.body))
    control = [line for line in run.control if not line.startswith("while step")]
    with pytest.raises(BudgetError, match="search loops"):
        budget.control_search(control, run.vdd, budget.deck_parameters(run.body))


def test_samples_of_the_same_corner(tmp_path):
    run = budget.read_run(write_run(tmp_path / "cmp_noise/tt"))
    for number, trip in ((1, "-6.02"), (2, "45.17"), (10, "-12.2")):
        write_run(tmp_path / f"cmp_noise/tt_sample_{number}", switch=1, trip=trip)
    assert budget.sample_trips(tmp_path / "cmp_noise", run) == pytest.approx([-6.02e-3, 45.17e-3, -12.2e-3])

    # Refuse a garbled sample and a sample of nominal devices
    (tmp_path / "cmp_noise/tt_sample_2/run.log").write_text("trip_mv = \n")
    with pytest.raises(BudgetError, match="tt_sample_2"):
        budget.sample_trips(tmp_path / "cmp_noise", run)
    (tmp_path / "cmp_noise/tt_sample_2/run.log").write_text("trip_mv = 4\n")
    (tmp_path / "cmp_noise/tt_sample_1/run.sp").write_text(
        (tmp_path / "cmp_noise/tt/run.sp").read_text())
    with pytest.raises(BudgetError, match="not a mismatch sample"):
        budget.sample_trips(tmp_path / "cmp_noise", run)


def test_too_few_samples_fail(tmp_path):
    run = budget.read_run(write_run(tmp_path / "cmp_noise/tt"))
    write_run(tmp_path / "cmp_noise/tt_sample_1", switch=1)
    with pytest.raises(BudgetError, match="1 mismatch samples"):
        budget.sample_trips(tmp_path / "cmp_noise", run)


# Noise

RAW_VALUES = {"inoise_spectrum": 3e-9, "onoise.m.xdut.x1.mtest__nfet_direct": 2e-9,
              "onoise.m.xdut.x1.mtest__nfet_direct.id": 2e-9, "onoise.m.xdut.x2.mtest__nfet_direct": 4e-9,
              "onoise_rsrc": 4e-9, "onoise_rsrc_thermal": 4e-9, "onoise.m.xload.xn.mtest__nfet_direct": 0.0,
              "onoise_spectrum": 6e-9}


def raw_text(frequencies=(1e6, 2e6, 3e6)):
    """An ngspice ASCII raw file of flat spectra with a gain of 2 from the input to the output."""
    names = ["frequency", *RAW_VALUES]
    lines = ["Title: * offset budget test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{value:.15e}" for value in RAW_VALUES.values()]
    return "\n".join(lines) + "\n"


def test_window_weighting_has_a_known_answer():
    frequency = np.array([1e8, 2e8])
    variance = budget.window_variance(frequency, np.ones(2), 5e-9)
    assert variance == pytest.approx(1e8 * (2 / math.pi) ** 2 / 2, rel=1e-9)


def test_noise_by_element():
    print("input-referred noise of each element of a known raw file")
    vectors = budget.read_raw(raw_text())
    variances, total = budget.element_noise(vectors, 1e-15)
    assert sorted(variances) == ["onoise.m.xdut.x1.mtest__nfet_direct", "onoise.m.xdut.x2.mtest__nfet_direct",
                                 "onoise.m.xload.xn.mtest__nfet_direct", "onoise_rsrc"]
    assert variances["onoise.m.xdut.x1.mtest__nfet_direct"] == pytest.approx(2e-12, rel=1e-6)
    assert variances["onoise.m.xdut.x2.mtest__nfet_direct"] == pytest.approx(8e-12, rel=1e-6)
    assert variances["onoise_rsrc"] == pytest.approx(8e-12, rel=1e-6)
    assert total == pytest.approx(18e-12, rel=1e-6)


def test_element_labels():
    assert budget.element_label("onoise.m.xdut.x4.msky130_fd_pr__nfet_01v8_lvt", "xdut") == ("x4", True)
    assert budget.element_label("onoise.m.xdut.x4.msky130_fd_pr__nfet_01v8_lvt.id", "xdut") == ("x4", True)
    assert budget.element_label("onoise_rinp", "xdut") == ("rinp", False)
    assert budget.element_label("onoise.m.xload1.xn.msky130_fd_pr__nfet_01v8", "xdut") == ("xload1.xn", False)


def test_noise_that_does_not_add_up_fails():
    vectors = budget.read_raw(raw_text())
    vectors["onoise_rsrc"] = vectors["onoise_rsrc"] / 2
    with pytest.raises(BudgetError, match="add up"):
        budget.element_noise(vectors, 1e-15)
    del vectors["onoise_spectrum"]
    with pytest.raises(BudgetError, match="no total"):
        budget.element_noise(vectors, 1e-15)


def test_garbled_raw_files_fail():
    text = raw_text()
    with pytest.raises(BudgetError, match="not a number"):
        budget.read_raw(text.replace("3.000000000000000e-09", "3.0e-09x", 1))
    with pytest.raises(BudgetError, match="numbers"):
        budget.read_raw(text.rsplit("\n", 2)[0])
    with pytest.raises(BudgetError, match="no readable"):
        budget.read_raw(text.replace("Values:", "Numbers:"))
