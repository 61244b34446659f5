# Tests of the random bit and code error measurements

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bit_measure as measure  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "bit_measure.py"
QUARTER = [0, 0, 0, 1] * 250
THREE_QUARTERS = [1, 1, 0, 1] * 250
ALTERNATING = [0, 1] * 500
RUNS = ([0] * 10 + [1] * 10) * 50


def record_text(records):
    lines = ["Doing analysis at TEMP = 27.000000", "entropy of the record follows"]
    for index, (vin, rnd, dout0) in enumerate(records):
        lines.append(f"bits {index} {vin:.6e} {''.join(map(str, rnd))} {''.join(map(str, dout0))}")
    return "\n".join(lines) + "\n"


def small_records():
    return [(0.6 + index * 0.3e-3, [0, 1, 1, 0, 1, 0, 0, 1], [0, 1, 0, 0, 1, 1, 0, 1]) for index in range(4)]


def run_command(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# Entropy and bias of one stream

def test_quarter_ones_has_known_entropy():
    assert measure.shannon_entropy(QUARTER) == pytest.approx(0.811278, abs=1e-6)
    assert measure.min_entropy(QUARTER) == pytest.approx(0.415037, abs=1e-6)


def test_three_quarters_ones_has_the_same_entropy():
    assert measure.shannon_entropy(THREE_QUARTERS) == pytest.approx(0.811278, abs=1e-6)
    assert measure.min_entropy(THREE_QUARTERS) == pytest.approx(0.415037, abs=1e-6)


def test_bias_is_positive_for_more_ones():
    assert measure.bias(QUARTER) == pytest.approx(-0.25, abs=1e-12)
    assert measure.bias(THREE_QUARTERS) == pytest.approx(0.25, abs=1e-12)


def test_balanced_stream_has_one_bit():
    assert measure.shannon_entropy(ALTERNATING) == pytest.approx(1.0, abs=1e-12)
    assert measure.min_entropy(ALTERNATING) == pytest.approx(1.0, abs=1e-12)
    assert measure.bias(ALTERNATING) == 0.0


def test_stuck_bit_has_no_entropy():
    for level in (0, 1):
        assert measure.shannon_entropy([level] * 100) == 0.0
        assert measure.min_entropy([level] * 100) == 0.0


def test_seeded_fair_stream_is_near_ideal():
    bits = np.random.default_rng(1).integers(0, 2, 10_000)
    assert measure.shannon_entropy(bits) > 0.999
    assert abs(measure.lag1_correlation(bits)) < 0.03


# Lag-1 correlation

def test_alternating_stream_is_fully_anticorrelated():
    assert measure.lag1_correlation(ALTERNATING) == pytest.approx(-1.0, abs=1e-12)


def test_long_runs_are_positively_correlated():
    # 99 changes in 999 pairs of a balanced stream give 1 - 2 * 99 / 999
    assert measure.lag1_correlation(RUNS) == pytest.approx(0.8018, abs=0.001)


def test_stuck_bit_gives_zero_correlation():
    assert measure.lag1_correlation([1] * 100) == 0.0
    assert measure.lag1_correlation([0] * 100) == 0.0


def test_bit_that_flips_only_at_the_end_gives_zero_correlation():
    assert measure.lag1_correlation([0] * 99 + [1]) == 0.0


def test_one_bit_has_no_correlation_to_measure():
    with pytest.raises(measure.MeasureError, match="one bit"):
        measure.lag1_correlation([1])


# Agreement of RND with DOUT[0]

def test_stream_agrees_with_itself_and_not_with_its_complement():
    assert measure.agreement(RUNS, RUNS) == 1.0
    assert measure.agreement(RUNS, [1 - bit for bit in RUNS]) == 0.0


def test_agreement_counts_equal_bits():
    assert measure.agreement([0, 1, 1, 0], [0, 1, 0, 0]) == 0.75


def test_rnd_that_copies_its_lsb_leaves_nothing_to_someone_who_knows_it():
    lsbs = np.array([0, 1] * 500)
    assert measure.shannon_entropy(lsbs) == pytest.approx(1.0)
    assert measure.entropy_given_lsb(lsbs, lsbs) == 0.0
    assert measure.entropy_given_lsb(1 - lsbs, lsbs) == 0.0


def test_entropy_given_lsb_weights_each_lsb_value():
    # A quarter of the bits have LSB 1 and a fair RND; the rest have LSB 0 and RND stuck at 0
    lsbs = np.array([1] * 200 + [0] * 600)
    bits = np.array([0, 1] * 100 + [0] * 600)
    assert measure.entropy_given_lsb(bits, lsbs) == pytest.approx(0.25)
    assert measure.entropy_given_lsb(bits, lsbs) < measure.shannon_entropy(bits)


def test_entropy_given_lsb_of_unequal_lengths_fails():
    with pytest.raises(measure.MeasureError):
        measure.entropy_given_lsb(np.array([0, 1, 1]), np.array([0, 1]))


def test_agreement_of_unequal_lengths_fails():
    with pytest.raises(measure.MeasureError, match="DOUT"):
        measure.agreement([0, 1, 1], [0, 1])


def test_agreement_of_empty_streams_fails():
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.agreement([], [])


# Streams that are not bits

def test_empty_stream_fails():
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.shannon_entropy([])


def test_two_in_a_stream_fails():
    with pytest.raises(measure.MeasureError, match="other than 0 and 1"):
        measure.bias([0, 1, 2, 1])


def test_fractional_bits_fail():
    with pytest.raises(measure.MeasureError, match="float"):
        measure.min_entropy([0.0, 0.5, 1.0])


# Figures over the inputs

def test_entropy_is_averaged_over_the_inputs():
    figures = measure.bit_figures([(0.6, ALTERNATING[:4 * 250], QUARTER), (0.6003, QUARTER, QUARTER)])
    assert figures["entropy"] == pytest.approx(0.905639, abs=1e-6)
    assert figures["entropy_worst"] == pytest.approx(0.811278, abs=1e-6)
    assert figures["min_entropy"] == pytest.approx((1 + 0.415037) / 2, abs=1e-6)
    assert figures["bias"] == pytest.approx(-0.125, abs=1e-12)


def test_worst_entropy_is_found_first_or_last():
    low, high = (0.6, QUARTER, QUARTER), (0.6003, ALTERNATING, ALTERNATING)
    for records in ([low, high, high], [high, high, low]):
        assert measure.bit_figures(records)["entropy_worst"] == pytest.approx(0.811278, abs=1e-6)


def test_worst_bias_keeps_its_negative_sign_in_either_order():
    # Biases of -0.25 and +0.125
    slight = [1, 1, 1, 1, 1, 0, 0, 0] * 125
    records = [(0.6, QUARTER, QUARTER), (0.6003, slight, slight)]
    for order in (records, records[::-1]):
        figures = measure.bit_figures(order)
        assert figures["bias_worst"] == pytest.approx(-0.25, abs=1e-12)
        assert figures["bias"] == pytest.approx(-0.0625, abs=1e-12)


def test_worst_bias_keeps_its_positive_sign_in_either_order():
    # Biases of +0.25 and -0.125
    slight = [0, 0, 0, 0, 0, 1, 1, 1] * 125
    records = [(0.6, THREE_QUARTERS, QUARTER), (0.6003, slight, slight)]
    for order in (records, records[::-1]):
        assert measure.bit_figures(order)["bias_worst"] == pytest.approx(0.25, abs=1e-12)


def test_worst_correlation_keeps_its_sign_in_either_order():
    negative = [(0.6, ALTERNATING, ALTERNATING), (0.6003, RUNS, RUNS)]
    for order in (negative, negative[::-1]):
        figures = measure.bit_figures(order)
        assert figures["lag1_worst"] == pytest.approx(-1.0, abs=1e-12)
        assert figures["lag1_correlation"] == pytest.approx((0.8018 - 1.0) / 2, abs=0.001)
    fair = np.random.default_rng(1).integers(0, 2, 1000)
    positive = [(0.6, fair, fair), (0.6003, RUNS, RUNS)]
    for order in (positive, positive[::-1]):
        assert measure.bit_figures(order)["lag1_worst"] == pytest.approx(0.8018, abs=0.001)


def test_agreement_is_pooled_over_every_bit():
    # 2 of 2 bits agree at one input and 0 of 8 at the other, so 2 of 10 in all
    records = [(0.6, [0, 1], [0, 1]), (0.6003, [0, 1] * 4, [1, 0] * 4)]
    assert measure.bit_figures(records)["rnd_lsb_agreement"] == pytest.approx(0.2, abs=1e-12)


def test_figures_of_no_input_fail():
    with pytest.raises(measure.MeasureError, match="no input"):
        measure.bit_figures([])


def test_figures_of_a_bad_stream_fail():
    with pytest.raises(measure.MeasureError, match="other than 0 and 1"):
        measure.bit_figures([(0.6, QUARTER, QUARTER), (0.6003, [0, 2, 1, 1], [0, 1, 1, 1])])


# Reading the model's record

def test_record_is_read_in_index_order():
    records = small_records()
    lines = record_text(records).splitlines()
    lines[2], lines[5] = lines[5], lines[2]
    read = measure.read_bit_record("\n".join(lines), count=4, bits=8)
    assert [vin for vin, _, _ in read] == pytest.approx([vin for vin, _, _ in records])
    assert read[1][1].tolist() == records[1][1]
    assert read[1][2].tolist() == records[1][2]


def test_two_in_a_bit_string_fails():
    text = record_text(small_records()).replace("bits 2 6.006000e-01 01101001", "bits 2 6.006000e-01 01121001")
    with pytest.raises(measure.MeasureError, match="other than 0 and 1.*bits 2"):
        measure.read_bit_record(text, count=4, bits=8)


def test_missing_index_fails():
    text = record_text(small_records()).replace("bits 2 ", "bits 5 ")
    with pytest.raises(measure.MeasureError, match=r"\[2\] missing"):
        measure.read_bit_record(text, count=4, bits=8)


def test_repeated_index_fails():
    text = record_text(small_records()).replace("bits 2 ", "bits 1 ")
    with pytest.raises(measure.MeasureError, match="index 1 is repeated"):
        measure.read_bit_record(text, count=4, bits=8)


def test_unequal_string_lengths_fail():
    text = record_text(small_records()).replace(" 01001101\n", " 0100110\n", 1)
    with pytest.raises(measure.MeasureError, match="RND has 8 bits but DOUT"):
        measure.read_bit_record(text, count=4, bits=8)


def test_garbled_voltage_fails():
    text = record_text(small_records()).replace("6.003000e-01", "6.00x000e-01")
    with pytest.raises(measure.MeasureError, match="voltage.*bits 1"):
        measure.read_bit_record(text, count=4, bits=8)


def test_short_line_fails():
    text = record_text(small_records()) + "bits 4 6.012000e-01 01101001\n"
    with pytest.raises(measure.MeasureError, match="two bit strings"):
        measure.read_bit_record(text, count=5, bits=8)


def test_wrong_input_count_fails():
    with pytest.raises(measure.MeasureError, match="4 inputs where 5"):
        measure.read_bit_record(record_text(small_records()), count=5, bits=8)


def test_wrong_bit_count_fails():
    with pytest.raises(measure.MeasureError, match="8 bits where 9"):
        measure.read_bit_record(record_text(small_records()), count=4, bits=9)


def test_record_defaults_to_64_inputs_of_ten_thousand_bits():
    stream = [0, 1] * 5000
    records = [(0.6 + index * 1.8e-5, stream, stream) for index in range(64)]
    assert len(measure.read_bit_record(record_text(records))) == 64
    with pytest.raises(measure.MeasureError, match="64"):
        measure.read_bit_record(record_text(records[:63]))


# Code error of the model

def test_code_error_is_the_largest_difference():
    assert measure.code_error([100, 512, 900], [100, 514, 899]) == 2


def test_signed_code_error_is_model_less_transistors():
    assert measure.code_error_signed([100, 512, 900], [100, 514, 899]) == -2
    assert measure.code_error_signed([100, 514, 899], [100, 512, 900]) == 2


def test_worst_code_error_is_found_first_or_last():
    model = [10, 500, 800, 1023]
    assert measure.code_error_signed(model, [13, 501, 799, 1023]) == -3
    assert measure.code_error_signed(model, [10, 501, 799, 1020]) == 3
    assert measure.code_error(model, [13, 501, 799, 1023]) == 3
    assert measure.code_error(model, [10, 501, 799, 1020]) == 3


def test_equal_codes_have_no_error():
    assert measure.code_error([0, 1023], [0, 1023]) == 0


def test_codes_of_unequal_length_fail():
    with pytest.raises(measure.MeasureError, match="3 model codes against 2"):
        measure.code_error([1, 2, 3], [1, 2])


@pytest.mark.parametrize("code", [1024, -1, 3.5, float("nan")])
def test_code_out_of_range_or_not_whole_fails(code):
    with pytest.raises(measure.MeasureError, match="not a 10-bit code"):
        measure.code_error([512, 100], [512, code])
    with pytest.raises(measure.MeasureError, match="not a 10-bit code"):
        measure.code_error_signed([code, 100], [512, 100])


def test_empty_codes_fail():
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.code_error([], [])


# Command

def test_command_prints_bit_figures(tmp_path):
    record = tmp_path / "bits.txt"
    record.write_text(record_text(small_records()))
    done = run_command("bits", record, "--count", 4, "--bits", 8)
    assert done.returncode == 0, done.stderr
    assert "bit_measure: reading" in done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["entropy", "entropy_worst", "min_entropy", "bias", "bias_worst", "lag1_correlation",
                             "lag1_worst", "rnd_lsb_agreement", "entropy_given_lsb"]
    assert float(figures["entropy"]) == pytest.approx(1.0, abs=1e-6)
    assert float(figures["rnd_lsb_agreement"]) == pytest.approx(0.75, abs=1e-6)


def test_command_prints_the_model_code_error(tmp_path):
    model, transistors = tmp_path / "model.txt", tmp_path / "transistors.txt"
    model.write_text("85 938 254\n770 382 642 509 514\n")
    transistors.write_text("85 937 254 770 383 642 507 514\n")
    done = run_command("codes", model, transistors)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "model_error_lsb = 2\n"


def test_command_fails_on_a_missing_file(tmp_path):
    done = run_command("bits", tmp_path / "none.txt")
    assert done.returncode != 0
    assert "bit_measure: error:" in done.stderr


def test_command_fails_on_a_bad_record(tmp_path):
    record = tmp_path / "bits.txt"
    record.write_text(record_text(small_records()))
    done = run_command("bits", record, "--bits", 8)
    assert done.returncode != 0
    assert "bit_measure: error: the record holds 4 inputs where 64" in done.stderr
    assert done.stdout == ""


def test_command_fails_on_a_garbled_code(tmp_path):
    model, transistors = tmp_path / "model.txt", tmp_path / "transistors.txt"
    model.write_text("85 9x8\n")
    transistors.write_text("85 938\n")
    done = run_command("codes", model, transistors)
    assert done.returncode != 0
    assert "bit_measure: error: unreadable code '9x8'" in done.stderr


def test_command_fails_on_a_missing_code_file(tmp_path):
    model = tmp_path / "model.txt"
    model.write_text("85 938\n")
    done = run_command("codes", model, tmp_path / "none.txt")
    assert done.returncode != 0
    assert "bit_measure: error:" in done.stderr
