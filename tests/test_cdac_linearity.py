# Tests of the C-DAC linearity script

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cdac_linearity as linearity  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "cdac_linearity.py"
UNIT = 2.645
VREF = 1.2


def bench_log(array, parasitic=220.0, drop=None, garble=None, dummy_listing=True):
    """A cdac run's output for an array, as the deck and ngspice's show command print it."""
    lines = ["Doing analysis at TEMP = 27.000000"]
    figures = {}
    for bit in range(linearity.HALVES):
        figures[f"c_p{bit}_ff"] = array.positive[bit]
        figures[f"c_n{bit}_ff"] = array.negative[bit]
    figures["c_hp_ff"] = array.half_positive
    figures["c_hn_ff"] = array.half_negative
    figures["top_total_ff"] = array.total - array.parasitic + parasitic
    for name, value in figures.items():
        if name == drop:
            continue
        lines.append(f"{name} = {'1.2.3' if name == garble else f'{value:.9g}'}")
    if dummy_listing:
        for index in range(2):
            lines += [" Capacitor: Fixed capacitor", f"     device      c.xdac.xcd[{index}].c1",
                      "      model                     C", f"capacitance             {array.dummy / 2 * 1e-15:.6e}", ""]
    return "\n".join(lines)


def run_script(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(log), "--vref", str(VREF)],
                          capture_output=True, text=True)


def printed(output):
    figures, _ = linearity.read_log(output)
    return figures


# Ideal array

def test_ideal_array_is_linear():
    result = linearity.linearity(linearity.ideal_array(UNIT))
    assert result["dnl_lsb"] < 1e-9
    assert result["inl_lsb"] < 1e-9
    assert result["missing_codes"] == 0
    assert result["gain"] == pytest.approx(1.0, abs=1e-9)
    assert linearity.dac_error(linearity.ideal_array(UNIT), VREF) < 1e-9


def test_parasitics_attenuate_every_step():
    # 5 % of the array on the top plate gives 1.05 codes for each ideal LSB
    array = linearity.ideal_array(UNIT, parasitic=0.05 * 2048 * UNIT)
    result = linearity.linearity(array)
    assert result["gain"] == pytest.approx(1.05, abs=1e-9)
    assert result["dnl_lsb"] < 1e-9


def test_searched_codes_fall_within_their_edges():
    rng = np.random.default_rng(3)
    array = linearity.ideal_array(UNIT, parasitic=200.0)
    array.positive *= 1 + 0.01 * rng.standard_normal(linearity.HALVES)
    array.negative *= 1 + 0.01 * rng.standard_normal(linearity.HALVES)
    lower, upper = linearity.code_edges(array)
    inputs = np.linspace(-530, 530, 100001)
    codes = linearity.convert(array, inputs)
    assert np.all(inputs >= lower[codes] - 1e-9)
    assert np.all(inputs <= upper[codes] + 1e-9)
    assert np.all(np.diff(codes) >= 0)


# Known errors of the MSB halves

def test_msb_half_one_lsb_large_doubles_code_512():
    # A positive MSB half 2u too large moves every code above 512 up by one LSB
    array = linearity.ideal_array(UNIT)
    array.positive[8] += 2 * UNIT
    result = linearity.linearity(array)
    assert result["dnl_max_lsb"] == pytest.approx(1.0, abs=0.01)
    assert result["dnl_min_lsb"] == pytest.approx(0.0, abs=0.01)
    assert result["inl_lsb"] == pytest.approx(0.5, abs=0.01)
    assert result["missing_codes"] == 0


def test_msb_half_short_gives_missing_code():
    # A positive MSB half 3u too small leaves code 512 half an LSB below nothing
    array = linearity.ideal_array(UNIT)
    array.positive[8] -= 3 * UNIT
    result = linearity.linearity(array)
    assert result["dnl_min_lsb"] == pytest.approx(-1.5, abs=0.01)
    assert result["missing_codes"] == 1
    assert result["dnl_lsb"] == pytest.approx(1.5, abs=0.01)


def test_negative_half_moves_the_code_below_midscale():
    # The same error on the negative half widens code 511, not 512
    array = linearity.ideal_array(UNIT)
    array.negative[8] += 2 * UNIT
    lower, upper = linearity.code_edges(array)
    step = 2 * UNIT * 1024 / array.total
    assert (upper[511] - lower[511]) / step == pytest.approx(2.0, abs=0.01)
    assert (upper[512] - lower[512]) / step == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_largest_dnl_is_picked_whatever_its_sign(sign):
    # The MSB half moves code 512 by 1.0 or -0.8 LSB, and a smaller half moves two other codes by 0.5 LSB
    array = linearity.ideal_array(UNIT)
    array.positive[8] += 2 * UNIT if sign > 0 else -1.6 * UNIT
    array.positive[6] += -sign * UNIT
    result = linearity.linearity(array)
    if sign > 0:
        assert result["dnl_lsb"] == pytest.approx(1.0, abs=0.01)
        assert result["dnl_max_lsb"] == pytest.approx(1.0, abs=0.01)
        assert result["dnl_min_lsb"] == pytest.approx(-0.5, abs=0.01)
    else:
        assert result["dnl_lsb"] == pytest.approx(0.8, abs=0.01)
        assert result["dnl_max_lsb"] == pytest.approx(0.5, abs=0.01)
        assert result["dnl_min_lsb"] == pytest.approx(-0.8, abs=0.01)


def test_dac_error_of_a_midscale_step():
    # A 1 LSB step at midscale over a sine leaves (1/2) sqrt(1 - 8/pi^2) LSB rms after a line fit
    array = linearity.ideal_array(UNIT)
    array.positive[8] += 2 * UNIT
    expected = 0.5 * np.sqrt(1 - 8 / np.pi**2)
    assert linearity.dac_error(array, VREF) == pytest.approx(expected, rel=0.03)

    # Twice the step, twice the error
    array.positive[8] += 2 * UNIT
    assert linearity.dac_error(array, VREF) == pytest.approx(2 * expected, rel=0.03)


def test_sine_that_clips_fails():
    with pytest.raises(linearity.MeasureError):
        linearity.dac_error(linearity.ideal_array(UNIT), 0.9)


# Whole script on a run's output

def test_script_prints_every_capacitor_and_figure(tmp_path):
    array = linearity.ideal_array(UNIT)
    array.positive[8] += 2 * UNIT
    result = run_script(tmp_path, bench_log(array, parasitic=220.0))
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["c_dummy_ff"] == pytest.approx(2 * UNIT, rel=1e-5)
    assert figures["c_parasitic_ff"] == pytest.approx(220.0, rel=1e-5)
    assert figures["dnl_max_lsb"] == pytest.approx(1.0, abs=0.01)
    assert figures["gain"] == pytest.approx(1 + 220.0 / (2050 * UNIT), rel=1e-4)
    assert figures["missing_codes"] == 0
    assert "searching 1024 codes" in result.stderr


@pytest.mark.parametrize("damage", ["drop", "garble"])
def test_missing_or_garbled_half_fails(tmp_path, damage):
    array = linearity.ideal_array(UNIT)
    text = bench_log(array, drop="c_p3_ff") if damage == "drop" else bench_log(array, garble="c_n5_ff")
    result = run_script(tmp_path, text)
    assert result.returncode != 0
    assert "dnl_lsb" not in result.stdout


def test_missing_dummy_listing_fails(tmp_path):
    result = run_script(tmp_path, bench_log(linearity.ideal_array(UNIT), dummy_listing=False))
    assert result.returncode != 0
    assert "c.xdac.xcd" in result.stderr


def test_top_plate_smaller_than_its_array_fails(tmp_path):
    result = run_script(tmp_path, bench_log(linearity.ideal_array(UNIT), parasitic=-10.0))
    assert result.returncode != 0


def test_negative_half_fails(tmp_path):
    array = linearity.ideal_array(UNIT)
    array.negative[2] = -array.negative[2]
    result = run_script(tmp_path, bench_log(array))
    assert result.returncode != 0


def test_half_lsb_pair_with_nothing_attached_reads_zero_and_is_accepted(tmp_path):
    array = linearity.ideal_array(UNIT)
    array.half_positive = 0.0
    array.half_negative = 0.0
    result = run_script(tmp_path, bench_log(array))
    assert result.returncode == 0, result.stderr
    assert "c_dummy_ff" in result.stdout


def test_empty_log_fails(tmp_path):
    result = run_script(tmp_path, "")
    assert result.returncode != 0


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.log"), "--vref", "1.2"],
                            capture_output=True, text=True)
    assert result.returncode != 0
