# Tests of the SAR ADC measurements

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import adc_measure as measure  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "adc_measure.py"
VREF = 1.2
LSB = VREF / 1024
LEVELS = [0.1, 1.1, 0.2981, 0.9027, 0.4481, 0.7527, 0.5971, 0.6029]


def ideal_codes(levels, gain=1.0, offset=0.0, bow=0.0):
    codes = []
    for level in levels:
        x = level / VREF
        code = math.floor(1024 * (gain * (level - 0.6) + 0.6) / VREF + offset + bow * 4 * x * (1 - x))
        codes.append(min(max(code, 0), 1023))
    return codes


def transfer_log(levels, codes):
    lines = ["Doing analysis at TEMP = 27.000000"]
    for index, (level, code) in enumerate(zip(levels, codes)):
        lines += [f"level_{index} = {level}", f"code_{index} = {code}"]
        bits = [(code >> (9 - step)) & 1 for step in range(10)] + [0]
        residues = [0.5 - bit for bit in bits]
        lines += [f"residue_{index}_{step} = {residue}" for step, residue in enumerate(residues)]
        lines += [f"decision_{index}_{step} = {bit}" for step, bit in enumerate(bits)]
    return "\n".join(lines)


# End-point INL

def test_inl_of_ideal_transfer_is_under_one_lsb():
    result = measure.end_point_inl(LEVELS, ideal_codes(LEVELS), VREF)
    assert result["inl_lsb"] <= 1.0
    assert result["gain"] == pytest.approx(1.0, abs=0.003)
    assert result["vin_min_v"] == pytest.approx(0.0, abs=0.003)
    assert result["vin_max_v"] == pytest.approx(1.2, abs=0.003)


def test_inl_sees_a_bow():
    # A 6 LSB bow is 6 * (1 - 4 * x * (1 - x)) = 4.17 LSB above the line through 0.1 and 1.1 V
    result = measure.end_point_inl(LEVELS, ideal_codes(LEVELS, bow=6.0), VREF)
    assert result["inl_lsb"] == pytest.approx(4.17, abs=1.0)


def test_bow_of_either_sign_gives_the_same_inl():
    up = measure.end_point_inl(LEVELS, ideal_codes(LEVELS, bow=6.0), VREF)["inl_lsb"]
    down = measure.end_point_inl(LEVELS, ideal_codes(LEVELS, bow=-6.0), VREF)["inl_lsb"]
    assert up == pytest.approx(down, abs=1.0)


def test_gain_error_of_ten_percent_shrinks_the_range():
    result = measure.end_point_inl(LEVELS, ideal_codes(LEVELS, gain=0.9), VREF)
    assert result["gain"] == pytest.approx(0.9, abs=0.003)
    assert result["vin_min_v"] == pytest.approx(0.6 - 0.6 / 0.9, abs=0.003)
    assert result["vin_max_v"] == pytest.approx(0.6 + 0.6 / 0.9, abs=0.003)


def test_gain_of_two_is_not_taken_for_one():
    result = measure.end_point_inl(LEVELS, ideal_codes(LEVELS, gain=0.5), VREF)
    assert result["gain"] == pytest.approx(0.5, abs=0.003)


def test_offset_moves_the_range_the_right_way():
    result = measure.end_point_inl(LEVELS, ideal_codes(LEVELS, offset=20), VREF)
    assert result["vin_min_v"] == pytest.approx(-20 * LSB, abs=0.002)
    assert result["vin_max_v"] < 1.2


def test_order_of_conversions_does_not_matter():
    codes = ideal_codes(LEVELS, bow=4.0)
    forward = measure.end_point_inl(LEVELS, codes, VREF)
    backward = measure.end_point_inl(LEVELS[::-1], codes[::-1], VREF)
    assert forward == backward


def test_non_monotonic_transfer_fails():
    codes = ideal_codes(LEVELS)
    codes[LEVELS.index(0.5971)], codes[LEVELS.index(0.6029)] = codes[LEVELS.index(0.6029)], codes[LEVELS.index(0.5971)]
    with pytest.raises(measure.MeasureError, match="monotonic"):
        measure.end_point_inl(LEVELS, codes, VREF)


def test_transfer_under_half_the_range_fails():
    with pytest.raises(measure.MeasureError, match="under half"):
        measure.end_point_inl(LEVELS, ideal_codes(LEVELS, gain=0.4), VREF)


def test_swapped_codes_of_the_end_points_fail():
    codes = ideal_codes(LEVELS)
    codes[0], codes[1] = codes[1], codes[0]
    with pytest.raises(measure.MeasureError):
        measure.end_point_inl(LEVELS, codes, VREF)


# SNDR of a short coherent record

def sine_codes(bits, amplitude=0.5, cycles=3, count=16):
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.35
    volts = 0.6 + amplitude * np.sin(phase)
    return np.floor(volts / (VREF / 2**bits))


def test_sndr_of_a_ten_bit_sine_is_near_ideal():
    # 1 Vpp of 1.2 V is 1.6 dB under full scale, so the ideal is about 60.4 dB
    assert measure.coherent_sndr(sine_codes(10), 3) == pytest.approx(60.4, abs=4.0)


def test_sndr_falls_six_db_a_bit():
    ten = np.mean([measure.coherent_sndr(sine_codes(10, cycles=c), c) for c in (1, 3, 5, 7)])
    eight = np.mean([measure.coherent_sndr(sine_codes(8, cycles=c), c) for c in (1, 3, 5, 7)])
    assert ten - eight == pytest.approx(12.0, abs=3.0)


def test_sndr_sees_a_large_error():
    codes = sine_codes(10)
    codes[5] += 20
    assert measure.coherent_sndr(codes, 3) < 40


def test_sndr_on_wrong_bin_is_low():
    assert measure.coherent_sndr(sine_codes(10, cycles=3), 5) < 0


def test_incoherent_record_fails():
    with pytest.raises(measure.MeasureError, match="coherent"):
        measure.coherent_sndr(sine_codes(10), 4)


def test_constant_record_fails():
    with pytest.raises(measure.MeasureError, match="no signal"):
        measure.coherent_sndr(np.full(16, 512.0), 3)


# Reading the simulator's output

def test_missing_code_fails():
    figures = measure.read_figures(transfer_log(LEVELS, ideal_codes(LEVELS)).replace("code_3 =", "cod_3 ="))
    with pytest.raises(measure.MeasureError, match="code_3"):
        measure.transfer(figures, VREF)


def test_garbled_value_fails():
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_figures("code_0 = 51x2")


def test_code_that_is_no_whole_number_fails():
    with pytest.raises(measure.MeasureError, match="not a 10-bit code"):
        measure.codes_of(np.array([512.4]))


def test_command_prints_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(transfer_log(LEVELS, ideal_codes(LEVELS)))
    done = subprocess.run([sys.executable, str(SCRIPT), "transfer", str(log)], capture_output=True, text=True,
                          env={"SIGNOFF_VREF": "1.2", "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    figures = measure.read_figures(done.stdout)
    assert figures["inl_lsb"] <= 1.0
    assert set(figures) == {"inl_lsb", "gain", "vin_min_v", "vin_max_v", "trip_spread_lsb", "trip_low_lsb",
                           "trip_high_lsb"}


def test_command_fails_on_a_missing_log(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "transfer", str(tmp_path / "none.log")], capture_output=True,
                          text=True, env={"SIGNOFF_VREF": "1.2", "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0


def test_command_fails_without_the_corner(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(transfer_log(LEVELS, ideal_codes(LEVELS)))
    done = subprocess.run([sys.executable, str(SCRIPT), "transfer", str(log)], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0


# Supply power

POWER_FIGURES = {"ivdd": -10e-6, "ivref": -20e-6, "vref_start": 1.2, "vref_end": 1.1998, "power_span_s": 16e-6,
                 "decoupling_f": 100e-9}


def test_power_adds_both_supplies_and_the_decoupling():
    # 18 uW from VDD, 24 uW from VREF and 1.5 uW that the decoupling gave up
    assert measure.supply_power(POWER_FIGURES, 1.8, 1.2) == pytest.approx(43.5, abs=0.01)


def test_power_charges_a_rising_reference_against_the_supply():
    figures = dict(POWER_FIGURES, vref_start=1.1998, vref_end=1.2)
    assert measure.supply_power(figures, 1.8, 1.2) == pytest.approx(40.5, abs=0.01)


def test_power_of_swapped_currents_fails():
    figures = dict(POWER_FIGURES, ivdd=10e-6, ivref=20e-6)
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.supply_power(figures, 1.8, 1.2)


def test_power_without_a_current_fails():
    figures = dict(POWER_FIGURES)
    del figures["ivref"]
    with pytest.raises(measure.MeasureError, match="ivref"):
        measure.supply_power(figures, 1.8, 1.2)


def test_power_over_no_time_fails():
    with pytest.raises(measure.MeasureError, match="window"):
        measure.supply_power(dict(POWER_FIGURES, power_span_s=0), 1.8, 1.2)


def test_power_command_reads_a_log(tmp_path):
    # Averages come with their window, as ngspice prints them
    log = tmp_path / "run.log"
    lines = [f"{name:20s}=  {value:e}" for name, value in POWER_FIGURES.items()]
    lines = [line + "  from=  3.505000e-07 to=  1.635051e-05" if line.startswith("iv") else line for line in lines]
    log.write_text("\n".join(lines))
    done = subprocess.run([sys.executable, str(SCRIPT), "power", str(log)], capture_output=True, text=True,
                          env={"SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "1.2", "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert measure.read_figures(done.stdout)["power_uw"] == pytest.approx(43.5, abs=0.01)


# Decisions and the trip point

def sar_record(inputs, trip=0.3):
    """Residue before each of the eleven decisions of an ideal SAR with its trip point at trip LSB."""
    codes, residues, decisions = [], [], []
    for level in inputs:
        residue = level - 512
        row_residues, row_decisions, code = [], [], 0
        for step in range(11):
            decision = int(residue > trip)
            row_residues.append(residue)
            row_decisions.append(decision)
            if step < 10:
                code = 2 * code + decision
                size = 2 ** (8 - step) if step < 9 else 0.5
                residue += -size if decision else size
        codes.append(code)
        residues.append(row_residues)
        decisions.append(row_decisions)
    return codes, np.array(residues), np.array(decisions)


def decision_lines(residues, decisions):
    lines = []
    for index, (row_residues, row_decisions) in enumerate(zip(residues, decisions)):
        for step, (residue, decision) in enumerate(zip(row_residues, row_decisions)):
            lines += [f"residue_{index}_{step} = {residue}", f"decision_{index}_{step} = {decision}"]
    return lines


def test_ideal_sar_has_no_trip_spread():
    _, residues, decisions = sar_record([100.2, 511.9, 700.55, 900.8])
    result = measure.trip_spread(residues, decisions)
    assert result["trip_spread_lsb"] < 0
    assert result["trip_low_lsb"] <= 0.3 < result["trip_high_lsb"]


def test_one_wrong_decision_shows_as_spread():
    _, residues, decisions = sar_record([100.2, 511.9, 700.55, 900.8])
    residues[2, 4] = 1.0
    decisions[2, 4] = 0
    result = measure.trip_spread(residues, decisions)
    assert result["trip_low_lsb"] == 1.0
    assert result["trip_spread_lsb"] == pytest.approx(1.0 - residues[decisions == 1].min())
    assert result["trip_spread_lsb"] > 0.5


def test_spread_takes_the_worst_in_either_order():
    _, residues, decisions = sar_record([100.2, 511.9, 700.55, 900.8])
    residues[0, 9], decisions[0, 9] = 0.9, 0
    residues[3, 9], decisions[3, 9] = -0.5, 1
    forward = measure.trip_spread(residues, decisions)
    backward = measure.trip_spread(residues[::-1], decisions[::-1])
    assert forward == backward
    assert forward["trip_spread_lsb"] == pytest.approx(1.4)


def test_one_sided_decisions_fail():
    residues = np.ones((2, 11))
    with pytest.raises(measure.MeasureError, match="same way"):
        measure.trip_spread(residues, np.ones((2, 11), dtype=int))


def test_decisions_must_give_the_code():
    codes, residues, decisions = sar_record([300.4, 640.7])
    measure.check_decisions(np.array(codes), decisions[:, 10], decisions)
    with pytest.raises(measure.MeasureError, match="conversion 1"):
        measure.check_decisions(np.array([codes[0], codes[1] + 1]), decisions[:, 10], decisions)


def test_random_bit_must_be_the_last_decision():
    codes, _, decisions = sar_record([300.4, 640.7])
    with pytest.raises(measure.MeasureError, match="RND"):
        measure.check_decisions(np.array(codes), 1 - decisions[:, 10], decisions)


def test_a_decision_that_is_no_bit_fails():
    _, residues, decisions = sar_record([300.4])
    lines = decision_lines(residues, decisions.astype(float) * 1.8)
    with pytest.raises(measure.MeasureError, match="neither"):
        measure.decision_record(measure.read_figures("\n".join(lines)), 1)


def test_a_missing_residue_fails():
    _, residues, decisions = sar_record([300.4])
    lines = [line for line in decision_lines(residues, decisions) if not line.startswith("residue_0_7 ")]
    with pytest.raises(measure.MeasureError, match="residue_0_7"):
        measure.decision_record(measure.read_figures("\n".join(lines)), 1)


# Sine record

def test_sine_figures_from_a_log():
    levels = 511.5 + 500 * np.sin(2 * np.pi * 3 * np.arange(16) / 16) + 0.3
    codes, residues, decisions = sar_record(levels)
    lines = [f"code_{index} = {code}" for index, code in enumerate(codes)]
    lines += [f"rnd_{index} = {row[10]}" for index, row in enumerate(decisions)]
    lines += decision_lines(residues, decisions)
    result = measure.sine(measure.read_figures("\n".join(lines)))
    assert result["sndr_db"] > 54
    assert result["trip_spread_lsb"] < 0
    assert result["rnd_ones"] == int(decisions[:, 10].sum())
    assert -0.2 <= result["random_residue_min_lsb"] <= result["random_residue_max_lsb"] <= 0.8


def test_transfer_reads_the_trip_spread(tmp_path):
    levels = np.array(LEVELS)
    codes, residues, decisions = sar_record(levels / LSB + 0.3)
    lines = [f"level_{index} = {level}" for index, level in enumerate(LEVELS)]
    lines += [f"code_{index} = {code}" for index, code in enumerate(codes)]
    lines += decision_lines(residues, decisions)
    result = measure.transfer(measure.read_figures("\n".join(lines)), VREF)
    assert result["inl_lsb"] <= 1.0
    assert result["trip_spread_lsb"] < 0


# Demonstration table

DEMO_LEVELS = [0.15, 0.45, 0.75, 1.05]
# Codes on a line of 1.039 codes per ideal LSB through 512 at 0.5971 V, as the transfer gives at tt
DEMO_CODES = [115, 381, 647, 913]


def demo_lines(levels, codes, bits):
    lines = [f"{name} = {value}" for name, value in POWER_FIGURES.items()]
    for index, (level, code, bit) in enumerate(zip(levels, codes, bits)):
        lines += [f"level_{index} = {level}", f"code_{index} = {code}", f"rnd_{index} = {bit}"]
    return "\n".join(lines)


def run_demo(tmp_path, codes, levels=DEMO_LEVELS):
    log = tmp_path / "run.log"
    log.write_text(demo_lines(levels, codes, [1, 0, 1, 0]))
    print(f"demo of codes {codes}")
    return subprocess.run([sys.executable, str(SCRIPT), "demo", str(log)], capture_output=True, text=True,
                          env={"SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "1.2", "PATH": "/usr/bin:/bin"})


def table_rows(text):
    return [line.split() for line in text.splitlines()[1:5]]


def test_demo_table_lists_each_conversion():
    text, faults = measure.demo(measure.read_figures(demo_lines(DEMO_LEVELS, DEMO_CODES, [1, 0, 1, 0])), 1.8, 1.2, 2)
    assert table_rows(text) == [["0.1500", "115", "128", "1"], ["0.4500", "381", "384", "0"],
                                ["0.7500", "647", "640", "1"], ["1.0500", "913", "896", "0"]]
    assert "1.039 codes per ideal LSB" in text
    assert "43.5 uW" in text
    assert "no device noise" in text
    assert faults == []


def test_demo_without_codes_fails():
    with pytest.raises(measure.MeasureError, match="no code"):
        measure.demo(measure.read_figures(demo_lines([], [], [])), 1.8, 1.2, 2)


def test_demo_of_good_codes_passes(tmp_path):
    done = run_demo(tmp_path, DEMO_CODES)
    assert done.returncode == 0, done.stderr
    assert table_rows(done.stdout)[2] == ["0.7500", "647", "640", "1"]
    assert "error" not in done.stderr


def test_demo_of_equal_codes_fails_with_its_levels_and_codes(tmp_path):
    done = run_demo(tmp_path, [330, 330, 330, 330])
    assert done.returncode == 1
    assert [row[:2] for row in table_rows(done.stdout)] == [["0.1500", "330"], ["0.4500", "330"],
                                                           ["0.7500", "330"], ["1.0500", "330"]]
    assert "error: the end-point line has 0.000 codes per ideal LSB" in done.stderr


@pytest.mark.parametrize("shift", [3, -3])
def test_demo_of_one_code_three_lsb_off_the_line_fails(tmp_path, shift):
    codes = list(DEMO_CODES)
    codes[1] += shift
    done = run_demo(tmp_path, codes)
    assert done.returncode == 1
    assert table_rows(done.stdout)[1][:2] == ["0.4500", str(381 + shift)]
    assert f"error: code {381 + shift} at 0.4500 V lies {shift:+.2f} LSB from the end-point line" in done.stderr
    assert done.stderr.count("error:") == 1


def test_two_lsb_off_the_line_is_within_the_row():
    codes = list(DEMO_CODES)
    codes[2] -= 2
    assert measure.transfer_faults(DEMO_LEVELS, codes, VREF, 2) == []
    assert len(measure.transfer_faults(DEMO_LEVELS, codes, VREF, 1.5)) == 1


def test_faults_do_not_depend_on_the_order_of_conversions():
    codes = [115, 384, 644, 913]
    forward = measure.transfer_faults(DEMO_LEVELS, codes, VREF, 2)
    backward = measure.transfer_faults(DEMO_LEVELS[::-1], codes[::-1], VREF, 2)
    assert forward == backward
    assert [fault.split()[1] for fault in forward] == ["384", "644"]


@pytest.mark.parametrize("gain, passes", [(1.0, False), (1.015, False), (1.025, True), (1.039, True),
                                          (1.055, True), (1.065, False), (2.078, False), (0.5, False)])
def test_demo_gain_window(gain, passes):
    codes = [min(max(math.floor(512 + gain * (level - 0.5971) / LSB), 0), 1023) for level in DEMO_LEVELS]
    faults = measure.transfer_faults(DEMO_LEVELS, codes, VREF, 2)
    assert (faults == []) == passes, faults


# Limit of the function row

def test_function_limit_is_read_from_the_locked_limits():
    assert measure.function_limit() == 2.0


def function_row(**fields):
    row = {"name": '"function"', "figure": '"transfer.inl_lsb"', "unit": '"LSB"', "max": "2"}
    row.update(fields)
    return "[[spec]]\n" + "".join(f"{name} = {value}\n" for name, value in row.items() if value is not None)


def test_function_limit_follows_the_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(function_row(max="1.5"))
    assert measure.function_limit(path) == 1.5


@pytest.mark.parametrize("text, message", [
    (None, "can't read"),
    ("[[spec]\nname = function\n", "can't read"),
    ('[[spec]]\nname = "power"\nmax = 150\n', "0 function rows"),
    (function_row() + function_row(), "2 function rows"),
    (function_row(max=None), "no end-point INL limit"),
    (function_row(max='"2"'), "no end-point INL limit"),
    (function_row(unit='"mV"'), "no end-point INL limit"),
    (function_row(figure='"transfer.gain"'), "no end-point INL limit"),
])
def test_function_limit_fails_on_a_missing_or_garbled_file(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.function_limit(path)


def test_decisions_without_rnd_still_check_the_code():
    codes, _, decisions = sar_record([300.4, 640.7])
    measure.check_decisions(np.array(codes), None, decisions)
    with pytest.raises(measure.MeasureError, match="conversion 0"):
        measure.check_decisions(np.array([codes[0] - 1, codes[1]]), None, decisions)
