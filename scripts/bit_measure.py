# Random bit and code error measurements

import argparse
import math
import sys
from pathlib import Path

import numpy as np

BITS = 10
INPUTS = 64
CONVERSIONS = 10_000
# Longest part of a record line quoted in an error
QUOTE = 80


class MeasureError(Exception):
    pass


def bit_stream(bits, name="bit stream"):
    """The stream as an integer array, which must hold at least one bit and nothing but 0 and 1."""
    stream = np.asarray(bits)
    if stream.ndim != 1 or stream.size == 0:
        raise MeasureError(f"{name} is empty or not one sequence")
    if stream.dtype.kind not in "iu":
        raise MeasureError(f"{name} holds {stream.dtype} values, not 0/1 integers")
    if np.any((stream != 0) & (stream != 1)):
        others = sorted(set(stream[(stream != 0) & (stream != 1)].tolist()))
        raise MeasureError(f"{name} holds values other than 0 and 1: {others[:5]}")
    return stream.astype(np.int8)


def ones_fraction(bits):
    return float(np.mean(bit_stream(bits)))


def shannon_entropy(bits):
    p = ones_fraction(bits)
    if p in (0.0, 1.0):
        return 0.0
    return -p * math.log2(p) - (1 - p) * math.log2(1 - p)


def min_entropy(bits):
    p = ones_fraction(bits)
    return math.log2(1 / max(p, 1 - p))


def bias(bits):
    return ones_fraction(bits) - 0.5


def lag1_correlation(bits):
    """Pearson correlation of each bit with the next, 0.0 for a stuck bit, which has none defined."""
    stream = bit_stream(bits).astype(float)
    if stream.size < 2:
        raise MeasureError("a stream of one bit has no pair to correlate")
    first = stream[:-1] - stream[:-1].mean()
    second = stream[1:] - stream[1:].mean()

    # Return 0.0 also where one side of the pairs has no spread (a bit that flips only at one end), because
    # no correlation is defined there either
    spread = math.sqrt(float(np.dot(first, first)) * float(np.dot(second, second)))
    if spread == 0:
        return 0.0
    return min(1.0, max(-1.0, float(np.dot(first, second)) / spread))


def matches(bits, lsbs):
    """Bits that equal their LSB, and the length of both streams."""
    bits = bit_stream(bits, "RND stream")
    lsbs = bit_stream(lsbs, "DOUT[0] stream")
    if bits.size != lsbs.size:
        raise MeasureError(f"RND has {bits.size} bits but DOUT[0] has {lsbs.size}")
    return int(np.sum(bits == lsbs)), bits.size


def agreement(bits, lsbs):
    agreeing, total = matches(bits, lsbs)
    return agreeing / total


def entropy_given_lsb(bits, lsbs):
    """Shannon entropy of RND left to someone who knows DOUT[0]: the mean of H(RND) over each LSB value."""
    bits = bit_stream(bits, "RND stream")
    lsbs = bit_stream(lsbs, "DOUT[0] stream")
    if bits.size != lsbs.size:
        raise MeasureError(f"RND has {bits.size} bits but DOUT[0] has {lsbs.size}")
    total = 0.0
    for value in (0, 1):
        chosen = bits[lsbs == value]
        if chosen.size:
            total += chosen.size / bits.size * shannon_entropy(chosen)
    return total


def worst_magnitude(values):
    """The value of largest magnitude with its sign, the first one on a tie."""
    return values[int(np.argmax(np.abs(values)))]


def bit_figures(records):
    """Figures of the random bit over every DC input of a record."""
    if len(records) == 0:
        raise MeasureError("the record holds no input")

    # Measure each input
    entropies, min_entropies, biases, correlations, conditional = [], [], [], [], []
    agreeing = total = 0
    for index, (vin, rnd, dout0) in enumerate(records):
        try:
            finite = math.isfinite(vin)
        except TypeError:
            finite = False
        if not finite:
            raise MeasureError(f"input {index} has no finite voltage: {vin!r}")
        entropies.append(shannon_entropy(rnd))
        min_entropies.append(min_entropy(rnd))
        biases.append(bias(rnd))
        correlations.append(lag1_correlation(rnd))
        conditional.append(entropy_given_lsb(rnd, dout0))
        same, length = matches(rnd, dout0)
        agreeing += same
        total += length

    # Average over the inputs and pick the worst
    return {
        "entropy": float(np.mean(entropies)),
        "entropy_worst": float(min(entropies)),
        "min_entropy": float(np.mean(min_entropies)),
        "bias": float(np.mean(biases)),
        "bias_worst": float(worst_magnitude(biases)),
        "lag1_correlation": float(np.mean(correlations)),
        "lag1_worst": float(worst_magnitude(correlations)),
        "rnd_lsb_agreement": agreeing / total,
        "entropy_given_lsb": float(np.mean(conditional)),
    }


def quoted(number, line):
    text = line.strip()
    if len(text) > QUOTE:
        text = text[:QUOTE] + "..."
    return f"line {number}: {text}"


def bit_string(text, number, line):
    if not text or text.strip("01"):
        raise MeasureError(f"a bit string holds characters other than 0 and 1 in {quoted(number, line)}")
    return np.frombuffer(text.encode("ascii"), dtype=np.uint8).astype(np.int8) - ord("0")


def read_bit_record(text, count=INPUTS, bits=CONVERSIONS):
    """(vin, RND bits, DOUT[0] bits) for every input of the model's record, in index order."""
    records = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "bits":
            continue

        # Read the index, the input and both strings
        if len(fields) != 5:
            raise MeasureError(f"a record line needs an index, a voltage and two bit strings, {quoted(number, line)}")
        try:
            index = int(fields[1])
        except ValueError:
            raise MeasureError(f"unreadable index in {quoted(number, line)}") from None
        try:
            vin = float(fields[2])
        except ValueError:
            raise MeasureError(f"unreadable input voltage in {quoted(number, line)}") from None
        if not math.isfinite(vin):
            raise MeasureError(f"input voltage is not finite in {quoted(number, line)}")
        rnd = bit_string(fields[3], number, line)
        dout0 = bit_string(fields[4], number, line)

        # Check the lengths and the index
        if rnd.size != dout0.size:
            raise MeasureError(f"RND has {rnd.size} bits but DOUT[0] has {dout0.size} in {quoted(number, line)}")
        if rnd.size != bits:
            raise MeasureError(f"{rnd.size} bits where {bits} are expected in {quoted(number, line)}")
        if index in records:
            raise MeasureError(f"index {index} is repeated in {quoted(number, line)}")
        records[index] = (vin, rnd, dout0)

    # Check that the indices run from 0 with none missing
    if len(records) != count:
        raise MeasureError(f"the record holds {len(records)} inputs where {count} are expected")
    missing = sorted(set(range(count)) - set(records))
    if missing:
        unexpected = sorted(set(records) - set(range(count)))
        raise MeasureError(f"indices must run from 0 to {count - 1}: {missing[:5]} missing, {unexpected[:5]} found")
    return [records[index] for index in range(count)]


def code_array(codes, name):
    values = np.asarray(codes)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name} codes are empty or not one sequence")
    if values.dtype.kind not in "iuf":
        raise MeasureError(f"{name} codes hold {values.dtype} values, not numbers")
    bad = (values < 0) | (values > 2**BITS - 1)
    if values.dtype.kind == "f":
        bad |= ~np.isfinite(values) | (values != np.round(values))
    if np.any(bad):
        raise MeasureError(f"{name} code {values[bad][0]} at position {int(np.argmax(bad))} is not a {BITS}-bit code")
    return values.astype(np.int64)


def code_difference(model_codes, transistor_codes):
    model = code_array(model_codes, "model")
    transistors = code_array(transistor_codes, "transistor")
    if model.size != transistors.size:
        raise MeasureError(f"{model.size} model codes against {transistors.size} transistor codes")
    return model - transistors


def code_error(model_codes, transistor_codes):
    """Largest code difference in LSB, whichever its sign."""
    return int(np.max(np.abs(code_difference(model_codes, transistor_codes))))


def code_error_signed(model_codes, transistor_codes):
    """Model less transistor code of largest magnitude, the first one on a tie."""
    return int(worst_magnitude(code_difference(model_codes, transistor_codes)))


def read_codes(path):
    codes = []
    for token in Path(path).read_text().split():
        try:
            codes.append(float(token))
        except ValueError:
            raise MeasureError(f"unreadable code {token!r} in {path}") from None
    if not codes:
        raise MeasureError(f"{path} holds no code")
    return np.array(codes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bit_measure", description="Random bit figures and model code error")
    commands = parser.add_subparsers(dest="command", required=True)
    bits_command = commands.add_parser("bits", help="entropy, bias and correlation of the model's bit record")
    bits_command.add_argument("record")
    bits_command.add_argument("--count", type=int, default=INPUTS, help="DC inputs in the record")
    bits_command.add_argument("--bits", type=int, default=CONVERSIONS, help="conversions at each input")
    codes_command = commands.add_parser("codes", help="largest code difference of the model against the transistors")
    codes_command.add_argument("model")
    codes_command.add_argument("transistors")
    arguments = parser.parse_args(argv)

    try:
        # Measure the random bit
        if arguments.command == "bits":
            print(f"bit_measure: reading {arguments.record}", file=sys.stderr)
            records = read_bit_record(Path(arguments.record).read_text(), arguments.count, arguments.bits)
            for name, value in bit_figures(records).items():
                print(f"{name} = {value:.6g}")
            return 0

        # Compare the codes
        print(f"bit_measure: comparing {arguments.model} with {arguments.transistors}", file=sys.stderr)
        error = code_error(read_codes(arguments.model), read_codes(arguments.transistors))
        print(f"model_error_lsb = {error}")
        return 0
    except (OSError, MeasureError) as error:
        print(f"bit_measure: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
