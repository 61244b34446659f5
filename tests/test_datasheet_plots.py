# Tests of the datasheet plots' readers

import math
import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import adc_measure as measure  # noqa: E402
import datasheet_plots as plots  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
VREF = 1.2
LSB = VREF / 1024


# Writers of a fake sign-off run

def transfer_codes(gain=1.04, bow=0.0):
    """Codes at the bench's levels on a line of the given gain about mid-scale, bowed by up to bow LSB."""
    codes = []
    for level in plots.LEVELS:
        x = (level - 0.1) / 1.0
        codes.append(round(512 + gain * (level - 0.6) / LSB + bow * 4 * x * (1 - x)))
    return codes


def transfer_log(codes, model_codes, drop=None, inl=None, garble=None):
    figures = measure.end_point_inl(plots.LEVELS, codes, VREF)
    if inl is not None:
        figures["inl_lsb"] = inl
    lines = ["transfer: running ngspice on transfer.sp ...", "transfer: running the model (model_transfer) ..."]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    for index, (code, model_code) in enumerate(zip(codes, model_codes)):
        lines += [f"code_{index} = {code}", f"model_code_{index} = {model_code}"]
    lines = [line for line in lines if drop is None or not line.startswith(f"{drop} =")]
    if garble:
        lines = [f"{garble} = 12x" if line.startswith(f"{garble} =") else line for line in lines]
    return "\n".join(lines) + "\n"


def sine_codes(amplitude=442.0, cycles=83, count=1024, harmonic=0.0):
    phase = 2 * np.pi * cycles * np.arange(count) / count
    return 512 + amplitude * np.sin(phase) + harmonic * np.sin(2 * phase)


def sine_record(codes):
    lines = ["sar_adc_model_tb: sine"]
    for index, code in enumerate(codes):
        lines.append(f"code {index} {0.6 + index * 1e-6:.9e} {int(code)} {index % 2}")
    return "\n".join(lines) + "\n"


def bit_record(streams, vin=None):
    vin = vin or [0.6 + index * 18e-6 for index in range(len(streams))]
    lines = [f"bits {index} {level:.9e} {stream} {stream[::-1]}" for index, (level, stream) in
             enumerate(zip(vin, streams))]
    return "\n".join(lines) + "\n"


def values_csv(rows):
    lines = ["row,where,value,unit,netlist"] + [",".join(map(str, row)) for row in rows]
    return "\n".join(lines) + "\n"


NOISE_ROWS = [("comparator_noise", "tt", 0.305, "LSB", "configured"),
              ("comparator_noise", "ss_cold", 0.302, "LSB", "configured"),
              ("comparator_noise", "ff_hot", 0.353, "LSB", "configured")]
FUNCTION_ROWS = [("function", corner, 0.3, "LSB", "configured") for corner in plots.CORNERS]


def write_run(root, rng=None):
    """A sign-off run folder with every file that the plots read, at the model bench's full size."""
    rng = rng or np.random.default_rng(5)
    spec = Path(root) / "spec"
    for number, corner in enumerate(plots.CORNERS):
        folder = spec / "transfer" / corner
        folder.mkdir(parents=True)
        codes = transfer_codes(gain=1.03 + 0.01 * number, bow=0.8 * number)
        model_codes = [code - 1 - number % 2 for code in codes]
        (folder / "command.log").write_text(transfer_log(codes, model_codes))

        # Random bit across one code, with the residue crossing the trip point at mid-code
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        residue = (np.arange(plots.INPUTS) + 0.5) / plots.INPUTS - 0.5
        ones = 0.5 * (1 + np.vectorize(math.erf)(residue / (0.3 + 0.03 * number) / math.sqrt(2)))
        streams = ["".join("1" if bit else "0" for bit in rng.random(plots.BITS_PER_INPUT) < p) for p in ones]
        (folder / "entropy.txt").write_text(bit_record(streams))

    codes = np.clip(np.round(sine_codes(harmonic=0.3) + rng.normal(0, 0.3, 1024)), 0, 1023)
    (spec / "model" / "tt" / "sine.txt").write_text(sine_record(codes))
    (spec / "values.csv").write_text(values_csv(FUNCTION_ROWS + NOISE_ROWS))
    return Path(root)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          cwd=ROOT)


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# End-point INL at each level

def test_residue_of_a_code_above_the_line_is_positive():
    levels, codes, residues = plots.end_point_residues([0.1, 1.1, 0.6], [100, 1100, 650])
    assert levels.tolist() == [0.1, 0.6, 1.1]
    assert codes.tolist() == [100, 650, 1100]
    assert residues == pytest.approx([0.0, 50.0, 0.0], abs=1e-9)


def test_residue_of_a_code_below_the_line_is_negative():
    _, _, residues = plots.end_point_residues([1.1, 0.6, 0.1], [1100, 550, 100])
    assert residues == pytest.approx([0.0, -50.0, 0.0], abs=1e-9)


def test_residues_follow_a_line_of_any_slope():
    _, _, residues = plots.end_point_residues([0.0, 0.25, 0.5, 1.0], [10, 260, 505, 1010])
    assert residues == pytest.approx([0.0, 0.0, -5.0, 0.0], abs=1e-9)


def test_too_few_or_repeated_levels_fail():
    with pytest.raises(plots.PlotError, match="at least three levels"):
        plots.end_point_residues([0.1, 1.1], [100, 1000])
    with pytest.raises(plots.PlotError, match="same level"):
        plots.end_point_residues([0.1, 0.1, 1.1], [100, 101, 1000])
    with pytest.raises(plots.PlotError, match="do not rise"):
        plots.end_point_residues([0.1, 0.6, 1.1], [1000, 500, 100])


# Transfer log of one corner

def test_transfer_corner_reads_both_sets_in_level_order(tmp_path):
    codes = transfer_codes()
    codes[plots.LEVELS.index(0.4481)] += 3
    model_codes = [code - 2 for code in transfer_codes()]
    log = tmp_path / "command.log"
    log.write_text(transfer_log(codes, model_codes))
    data = plots.transfer_corner(log)
    assert data["levels"].tolist() == sorted(plots.LEVELS)
    assert data["codes"].tolist() == sorted(codes)

    # The bumped level stands 3 LSB above the line, give or take the rounding of the codes
    bumped = list(data["levels"]).index(0.4481)
    assert data["residues"][bumped] == pytest.approx(3.0, abs=0.6)
    assert data["residues"][bumped] == pytest.approx(data["inl_lsb"], abs=1e-4)
    assert np.max(np.abs(data["model_residues"])) < 0.6
    assert data["gain"] == pytest.approx(1.04, abs=0.002)


def test_transfer_with_a_missing_or_garbled_code_fails(tmp_path):
    codes = transfer_codes()
    log = tmp_path / "command.log"
    log.write_text(transfer_log(codes, codes, drop="model_code_3"))
    with pytest.raises(plots.PlotError, match="model_code_3"):
        plots.transfer_corner(log)
    log.write_text(transfer_log(codes, codes, garble="code_2"))
    with pytest.raises(plots.PlotError, match="unreadable value"):
        plots.transfer_corner(log)


def test_transfer_without_a_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(transfer_log(transfer_codes(), transfer_codes(), drop="vin_max_v"))
    with pytest.raises(plots.PlotError, match="vin_max_v"):
        plots.transfer_corner(log)


def test_transfer_whose_inl_disagrees_with_the_levels_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(transfer_log(transfer_codes(bow=2.0), transfer_codes(), inl=0.2))
    with pytest.raises(plots.PlotError, match="bench printed 0.2000"):
        plots.transfer_corner(log)


def test_missing_transfer_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="can't read"):
        plots.transfer_corner(tmp_path / "command.log")


# Spectrum of the model's sine

def test_half_scale_sine_reads_minus_6_dbfs():
    bins, dbfs = plots.spectrum_dbfs(sine_codes(amplitude=256.0))
    assert bins[0] == 1 and bins[-1] == 512
    assert dbfs[83 - 1] == pytest.approx(-6.021, abs=0.01)
    assert np.max(np.delete(dbfs, 83 - 1)) < -150


def test_full_scale_sine_reads_0_dbfs():
    _, dbfs = plots.spectrum_dbfs(sine_codes(amplitude=512.0))
    assert dbfs[83 - 1] == pytest.approx(0.0, abs=0.01)


def test_sine_with_a_harmonic_40_db_down_has_40_db_sndr():
    sine = plots.sine_figures(sine_codes(amplitude=400.0, harmonic=4.0))
    assert sine["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert sine["dbfs"][2 * 83 - 1] == pytest.approx(20 * math.log10(4.0 / 512), abs=0.01)
    assert sine["count"] == 1024


def test_sine_record_is_read_in_order(tmp_path):
    codes = np.round(sine_codes())
    path = tmp_path / "sine.txt"
    path.write_text(sine_record(codes))
    assert plots.read_sine(path).tolist() == codes.astype(int).tolist()


def test_short_garbled_or_missing_sine_record_fails(tmp_path):
    path = tmp_path / "sine.txt"
    path.write_text(sine_record(np.round(sine_codes())[:1000]))
    with pytest.raises(plots.PlotError, match="1000 codes where 1024"):
        plots.read_sine(path)
    path.write_text(sine_record(np.round(sine_codes())).replace("code 7 ", "code 7x "))
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.read_sine(path)
    path.write_text(sine_record([1024] + [512] * 1023))
    with pytest.raises(plots.PlotError, match="not a 10-bit code"):
        plots.read_sine(path)
    with pytest.raises(plots.PlotError):
        plots.read_sine(tmp_path / "missing.txt")


# Random bit record

def test_entropy_and_ones_of_each_input(tmp_path):
    path = tmp_path / "entropy.txt"
    path.write_text(bit_record(["00000000", "01010101", "00010001", "11101110"]))
    data = plots.read_entropy(path, count=4, bits=8)
    assert data["entropy"] == pytest.approx([0.0, 1.0, 0.811278, 0.811278], abs=1e-6)
    assert data["ones"] == pytest.approx([0.0, 0.5, 0.25, 0.75], abs=1e-12)
    assert data["average"] == pytest.approx((1.0 + 2 * 0.811278) / 4, abs=1e-6)
    assert data["vin"][0] == pytest.approx(0.6, abs=1e-12)


def test_entropy_record_with_falling_inputs_fails(tmp_path):
    path = tmp_path / "entropy.txt"
    path.write_text(bit_record(["0101", "0011"], vin=[0.6001, 0.6]))
    with pytest.raises(plots.PlotError, match="do not rise"):
        plots.read_entropy(path, count=2, bits=4)


def test_garbled_or_short_entropy_record_fails(tmp_path):
    path = tmp_path / "entropy.txt"
    path.write_text(bit_record(["0101", "01x1"]))
    with pytest.raises(plots.PlotError, match="other than 0 and 1"):
        plots.read_entropy(path, count=2, bits=4)
    path.write_text(bit_record(["0101"]))
    with pytest.raises(plots.PlotError, match="1 inputs where 2"):
        plots.read_entropy(path, count=2, bits=4)


# Sign-off values and limits

def write_values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text(values_csv(rows))
    return plots.read_values(path)


def test_comparator_noise_at_each_corner(tmp_path):
    rows = [("comparator_noise", "tt vin=0.1", 9.0, "LSB", "configured"),
            ("kickback", "tt", 0.001, "LSB", "configured")]
    noise = plots.comparator_noise(write_values(tmp_path, rows + NOISE_ROWS[::-1]))
    assert noise["noise"] == {"tt": 0.305, "ss_cold": 0.302, "ff_hot": 0.353}
    assert list(noise["noise"]) == plots.CORNERS
    assert noise["netlist"] == "comparator extracted"


def test_netlist_words_name_a_schematic_run():
    assert plots.netlist_words({"tt": (0.3, "LSB", "schematic")}) == "leaves as schematics, comparator extracted"
    assert plots.netlist_words({"tt": (0.3, "LSB", "schematic"), "ff_hot": (0.3, "LSB", "layout")}) == \
        "comparator extracted and leaves as schematics, comparator extracted"
    with pytest.raises(plots.PlotError, match="unknown netlist"):
        plots.netlist_words({"tt": (0.3, "LSB", "")})


def test_missing_corner_or_garbled_value_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no value of comparator_noise at ff_hot"):
        plots.comparator_noise(write_values(tmp_path, NOISE_ROWS[:2]))
    garbled = NOISE_ROWS[:2] + [("comparator_noise", "ff_hot", "0.3.5", "LSB", "configured")]
    with pytest.raises(plots.PlotError, match="unreadable value"):
        plots.comparator_noise(write_values(tmp_path, garbled))
    with pytest.raises(plots.PlotError, match="given twice"):
        plots.comparator_noise(write_values(tmp_path, NOISE_ROWS + NOISE_ROWS[:1]))


def test_noise_in_another_unit_fails(tmp_path):
    rows = NOISE_ROWS[:2] + [("comparator_noise", "ff_hot", 0.41, "mV", "configured")]
    with pytest.raises(plots.PlotError, match="not LSB"):
        plots.comparator_noise(write_values(tmp_path, rows))


def test_values_without_a_column_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\ncomparator_noise,tt,0.3,LSB\n")
    with pytest.raises(plots.PlotError, match="no column netlist"):
        plots.read_values(path)


def test_noise_limits_of_the_specification():
    assert plots.spec_limits(plots.LIMITS, "comparator_noise") == (0.2, 0.45)


def test_limits_without_a_bound_or_garbled_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "comparator_noise"\nmin = 0.2\n')
    with pytest.raises(plots.PlotError, match="no min and max"):
        plots.spec_limits(path, "comparator_noise")
    path.write_text('[[spec]\nname = "comparator_noise"\n')
    with pytest.raises(plots.PlotError):
        plots.spec_limits(path, "comparator_noise")


# Whole script

def test_readers_need_no_matplotlib():
    code = f"import sys; sys.path.insert(0, {str(ROOT / 'scripts')!r}); import datasheet_plots; " \
           "print('matplotlib' in sys.modules)"
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "False"


def test_run_without_a_corner_fails_before_any_plot(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "spec/model/ff_hot/entropy.txt").unlink()
    out = tmp_path / "doc"
    out.mkdir()
    done = run_script("--run", run, "--out", out)
    assert done.returncode == 1
    assert "error: can't read" in done.stderr and "ff_hot/entropy.txt" in done.stderr
    assert list(out.iterdir()) == []


def test_missing_run_fails(tmp_path):
    done = run_script("--run", tmp_path / "none", "--out", tmp_path)
    assert done.returncode == 1
    assert "values.csv" in done.stderr


def test_every_plot_is_written_small(tmp_path):
    run = write_run(tmp_path / "run")
    out = tmp_path / "doc"
    out.mkdir()
    done = run_script("--run", run, "--out", out)
    assert done.returncode == 0, done.stderr
    for name in ["transfer_inl.png", "sndr_spectrum.png", "entropy_inputs.png", "comparator_noise.png"]:
        assert f"wrote {out / name}" in done.stdout
        assert png_size(out / name) == (640, 400)
        assert (out / name).stat().st_size < 100_000


def test_make_plots_draws_from_the_run_folder(tmp_path):
    tree = tmp_path / "tree"
    tree.mkdir()
    for name in ["Makefile", "logic.mk"]:
        shutil.copy(ROOT / name, tree / name)
    for name in ["scripts", "signoff"]:
        shutil.copytree(ROOT / name, tree / name, ignore=shutil.ignore_patterns("__pycache__"))
    write_run(tree / "build" / "signoff" / "sar_adc")
    (tree / "doc").mkdir()
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    print("make plots on a fake sign-off run")
    done = subprocess.run(["make", "--no-print-directory", "plots", f"PYTHON={sys.executable}"], cwd=tree,
                          env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert sorted(path.name for path in (tree / "doc").iterdir()) == ["comparator_noise.png", "entropy_inputs.png",
                                                                      "sndr_spectrum.png", "transfer_inl.png"]
