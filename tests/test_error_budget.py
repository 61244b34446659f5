# Tests of the error budget

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import error_budget as budget  # noqa: E402

VREF = 1.2
LSB = VREF / 1024
UNIT = 3.645
# An array of 2048 units of this size holds exactly 10 pF
TEN_PF_UNIT = 10_000 / 2048


def model_figures(unit=UNIT, parasitic=0.0, half_positive=1.0, half_negative=1.0, msb_error=0.0, noise_v=0.0,
                  temperature_c=-273.15, kick_top=(0.0, 0.0), kick_vcm=(0.0, 0.0), sndr_db=57.0, bias=0.0):
    """Figures of a model run on an ideal binary array, every cause of error off unless it is given."""
    figures = {}
    for bit in range(budget.HALVES):
        figures[f"model_c_p{bit}_ff"] = unit * 2 ** (bit + 1)
        figures[f"model_c_n{bit}_ff"] = unit * 2 ** (bit + 1)
    figures["model_c_p8_ff"] *= 1 + msb_error
    figures.update({
        "model_c_hp_ff": unit * half_positive,
        "model_c_hn_ff": unit * half_negative,
        "model_c_dummy_ff": 2 * unit,
        "model_c_parasitic_ff": parasitic,
        "model_noise_v": noise_v,
        "model_kick_top_0_v": kick_top[0] * LSB,
        "model_kick_top_1_v": kick_top[1] * LSB,
        "model_kick_vcm_0_v": kick_vcm[0] * LSB,
        "model_kick_vcm_1_v": kick_vcm[1] * LSB,
        "vref_v": VREF,
        "temperature_c": temperature_c,
        "sndr_db": sndr_db,
        "bias": bias,
    })
    return figures


def command_log(figures, drop=None, garble=None):
    lines = ["model: running ngspice on cdac.sp ...", "model: running the model (sine) ..."]
    for name, value in figures.items():
        if name == drop:
            continue
        lines.append(f"{name} = {'5x.2' if name == garble else f'{value:.9g}'}")
    return "\n".join(lines) + "\n"


def write_runs(folder, runs):
    """Model runs by folder name, each with its command.log."""
    for name, figures in runs.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "command.log").write_text(figures if isinstance(figures, str) else command_log(figures))
    return folder


def every_corner(**samples):
    runs = {corner: model_figures() for corner in budget.CORNERS}
    runs.update(samples)
    return runs


# Gain and the noise terms

def test_ideal_array_has_unit_gain_and_no_dac_error():
    result = budget.budget(model_figures(noise_v=0.35e-3), "tt")
    assert result["rms"]["comparator"] == pytest.approx(0.35e-3 / LSB, rel=1e-9)
    assert result["rms"]["dac_mismatch"] < 1e-6
    assert result["rms"]["quantisation"] == pytest.approx(0.288675, abs=1e-6)


def test_comparator_noise_grows_with_the_gain():
    # A parasitic of 5 % of the array gives 1.05 codes per ideal LSB
    result = budget.budget(model_figures(parasitic=0.05 * 2048 * UNIT, noise_v=0.35e-3), "tt")
    assert result["rms"]["comparator"] == pytest.approx(0.298667 * 1.05, abs=1e-5)


def test_ktc_of_10_pf_at_27_c():
    # kT/C of 10 pF at 300.15 K is 20.357 uV
    result = budget.budget(model_figures(unit=TEN_PF_UNIT, temperature_c=27.0), "tt")
    assert result["rms"]["ktc"] == pytest.approx(20.357e-6 / LSB, rel=1e-4)


def test_ktc_grows_with_temperature():
    cold = budget.budget(model_figures(unit=TEN_PF_UNIT, temperature_c=-40.0), "ss_cold")["rms"]["ktc"]
    hot = budget.budget(model_figures(unit=TEN_PF_UNIT, temperature_c=85.0), "ff_hot")["rms"]["ktc"]
    assert cold == pytest.approx(17.941e-6 / LSB, rel=1e-3)
    assert hot == pytest.approx(22.237e-6 / LSB, rel=1e-3)


def test_ktc_counts_the_parasitics_and_the_gain():
    # 2 % of the 10 pF array again as parasitics: 10.2 pF and 1.02 codes per ideal LSB
    result = budget.budget(model_figures(unit=TEN_PF_UNIT, parasitic=200.0, temperature_c=27.0), "tt")
    assert result["rms"]["ktc"] == pytest.approx(20.357e-6 / math.sqrt(1.02) / LSB * 1.02, rel=1e-4)


def test_msb_error_gives_its_known_dac_error():
    # A step of h LSB at mid-scale leaves h sqrt(1/4 - 2/pi^2) rms over a sine after the line fit,
    # and 0.2 % of the MSB half is a step of 0.512 LSB
    for error in (0.002, -0.002):
        result = budget.budget(model_figures(msb_error=error), "tt")
        assert result["rms"]["dac_mismatch"] == pytest.approx(0.2177 * 0.512, abs=0.003)


def test_kickback_is_half_the_decision_dependent_shift():
    result = budget.budget(model_figures(kick_top=(-0.1, 0.1)), "tt")
    assert result["rms"]["kickback"] == pytest.approx(0.1, abs=1e-9)
    result = budget.budget(model_figures(kick_top=(0.1, -0.1)), "tt")
    assert result["rms"]["kickback"] == pytest.approx(0.1, abs=1e-9)
    result = budget.budget(model_figures(kick_vcm=(0.0, 0.2), parasitic=0.05 * 2048 * UNIT), "tt")
    assert result["rms"]["kickback"] == pytest.approx(0.1 * 1.05, abs=1e-9)


def test_equal_kicks_shift_nothing():
    result = budget.budget(model_figures(kick_top=(0.1, 0.1), kick_vcm=(0.3, 0.3)), "tt")
    assert result["rms"]["kickback"] == pytest.approx(0.0, abs=1e-9)


# SNDR

def test_quantisation_alone_gives_60_4_db():
    result = budget.budget(model_figures(sndr_db=60.0), "tt")
    assert result["sndr_db"] == pytest.approx(60.383, abs=0.001)
    assert result["model_sndr_db"] == 60.0


def test_gain_raises_the_quantisation_limit():
    # 1.05 codes per ideal LSB add 20 log10(1.05) = 0.424 dB of signal
    result = budget.budget(model_figures(parasitic=0.05 * 2048 * UNIT), "tt")
    assert result["sndr_db"] == pytest.approx(60.383 + 0.424, abs=0.001)


def test_terms_add_as_powers():
    # 0.288675 and 0.35 mV (0.298667 LSB) of comparator noise give 0.415373 LSB rms
    result = budget.budget(model_figures(noise_v=0.35e-3), "tt")
    assert result["sndr_db"] == pytest.approx(20 * math.log10(301.699 / 0.415373), abs=0.001)


# Bias of the random bit

def test_small_positive_half_biases_the_bit_up():
    result = budget.budget(model_figures(half_positive=0.9, half_negative=1.1), "tt")
    assert result["bias"]["dac_mismatch"] == pytest.approx(0.05, abs=1e-9)
    assert result["bias"]["kickback"] == 0.0


def test_small_negative_half_biases_the_bit_down():
    result = budget.budget(model_figures(half_positive=1.1, half_negative=0.9), "tt")
    assert result["bias"]["dac_mismatch"] == pytest.approx(-0.05, abs=1e-9)


def test_top_plate_charge_biases_the_bit_with_its_sign():
    positive = budget.budget(model_figures(kick_top=(0.04, 0.06), parasitic=0.05 * 2048 * UNIT), "tt")
    assert positive["bias"]["kickback"] == pytest.approx(0.05 * 1.05, abs=1e-9)
    negative = budget.budget(model_figures(kick_top=(-0.06, -0.04)), "tt")
    assert negative["bias"]["kickback"] == pytest.approx(-0.05, abs=1e-9)


def test_vcm_kick_does_not_bias_the_bit():
    result = budget.budget(model_figures(kick_vcm=(0.1, 0.1)), "tt")
    assert result["bias"]["kickback"] == 0.0


def test_model_bias_is_passed_through():
    assert budget.budget(model_figures(bias=-0.02), "tt")["model_bias"] == -0.02


# Runs and the worst sample

def test_runs_are_read_by_corner_and_sample(tmp_path):
    runs = every_corner(tt_sample_3=model_figures(sndr_db=55.0), ss_cold_sample_12=model_figures(sndr_db=56.0))
    found = budget.read_runs(write_runs(tmp_path, runs))
    assert sorted(found) == [("ff_hot", 0), ("ss_cold", 0), ("ss_cold", 12), ("tt", 0), ("tt", 3)]
    assert found[("tt", 3)]["sndr_db"] == 55.0


def test_folders_without_a_log_are_skipped(tmp_path):
    write_runs(tmp_path, every_corner())
    (tmp_path / "tt_sample_1").mkdir()
    assert ("tt", 1) not in budget.read_runs(tmp_path)


def test_worst_sample_has_the_lowest_model_sndr(tmp_path):
    runs = every_corner(tt_sample_1=model_figures(sndr_db=56.0), tt_sample_2=model_figures(sndr_db=55.0))
    rows = budget.table(budget.read_runs(write_runs(tmp_path / "first", runs)))
    assert [(corner, label) for corner, label, _ in rows] == [
        ("tt", "nominal"), ("tt", "sample 2"), ("ss_cold", "nominal"), ("ff_hot", "nominal")]
    assert rows[1][2]["model_sndr_db"] == 55.0

    # Swap the two samples' figures
    runs = every_corner(tt_sample_1=model_figures(sndr_db=55.0), tt_sample_2=model_figures(sndr_db=56.0))
    rows = budget.table(budget.read_runs(write_runs(tmp_path / "second", runs)))
    assert rows[1][1] == "sample 1"
    assert rows[1][2]["model_sndr_db"] == 55.0


def test_corner_with_samples_only_keeps_its_worst():
    runs = {(corner, 0): model_figures() for corner in ("tt", "ss_cold")}
    runs.update({("ff_hot", 4): model_figures(sndr_db=57.0), ("ff_hot", 7): model_figures(sndr_db=58.0)})
    rows = budget.table(runs)
    assert [(corner, label) for corner, label, _ in rows][-1:] == [("ff_hot", "sample 4")]


# Missing and garbled inputs

def test_missing_corner_fails(tmp_path):
    runs = every_corner()
    del runs["ff_hot"]
    with pytest.raises(budget.BudgetError, match="no model run at ff_hot"):
        budget.table(budget.read_runs(write_runs(tmp_path, runs)))


def test_missing_figure_fails(tmp_path):
    for name in ["model_noise_v", "model_c_p4_ff", "model_kick_vcm_1_v", "temperature_c", "bias"]:
        runs = every_corner(tt=command_log(model_figures(), drop=name))
        with pytest.raises(budget.BudgetError, match=f"tt nominal: the model run printed no {name}"):
            budget.table(budget.read_runs(write_runs(tmp_path / name, runs)))


def test_sample_without_sndr_fails(tmp_path):
    runs = every_corner(tt_sample_1=command_log(model_figures(), drop="sndr_db"), tt_sample_2=model_figures())
    with pytest.raises(budget.BudgetError, match="printed no sndr_db"):
        budget.table(budget.read_runs(write_runs(tmp_path, runs)))


def test_garbled_number_fails(tmp_path):
    runs = every_corner(ss_cold=command_log(model_figures(), garble="model_c_hn_ff"))
    with pytest.raises(budget.BudgetError, match="ss_cold/command.log: unreadable value"):
        budget.read_runs(write_runs(tmp_path, runs))


def test_infinite_figure_fails(tmp_path):
    runs = every_corner(tt=command_log(model_figures()).replace("sndr_db = 57", "sndr_db = inf"))
    with pytest.raises(budget.BudgetError, match="not finite"):
        budget.read_runs(write_runs(tmp_path, runs))


def test_clipping_array_fails():
    # A third of the top plate in parasitics lets a 1 Vpp sine run past the codes
    with pytest.raises(budget.BudgetError, match="tt nominal: the sine clips"):
        budget.budget(model_figures(parasitic=1024 * UNIT), "tt nominal")


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="no model runs in"):
        budget.read_runs(tmp_path / "none")
    (tmp_path / "tt").mkdir()
    with pytest.raises(budget.BudgetError, match="no model run with a command.log"):
        budget.read_runs(tmp_path)


# Table and command

def test_table_keeps_its_columns_and_signs():
    rows = [("tt", "nominal", budget.budget(model_figures(sndr_db=58.0, bias=-0.02, half_positive=0.9,
                                                          half_negative=1.1), "tt"))]
    lines = budget.render(rows).splitlines()
    assert lines[0] == ("| Corner | Run | Quantisation | kT/C | Comparator | DAC mismatch | Kickback | Budget SNDR "
                        "| Model SNDR | Difference | Bias from DAC | Bias from kickback | Model bias |")
    cells = [cell.strip() for cell in lines[2].strip("|").split("|")]
    assert len(cells) == 13
    assert cells[:3] == ["tt", "nominal", "0.289"]
    assert cells[7:] == ["60.4 dB", "58.0 dB", "+2.4 dB", "+0.0500", "+0.0000", "-0.0200"]


def test_command_prints_the_table(tmp_path, capsys):
    assert budget.main([str(write_runs(tmp_path, every_corner()))]) == 0
    output = capsys.readouterr()
    assert "reading" in output.err
    assert output.out.count("| nominal |") == 3


def test_command_fails_on_a_missing_corner(tmp_path, capsys):
    runs = every_corner()
    del runs["ss_cold"]
    assert budget.main([str(write_runs(tmp_path, runs))]) == 1
    assert "error: no model run at ss_cold" in capsys.readouterr().err
