# Block runs that set the real-number model

import resource
import subprocess
from pathlib import Path

import numpy as np

import adc_measure as measure
import cdac_linearity
from bench_run import ROOT, BenchError, environment, has_mismatch, simulate, write_deck

MODEL = ROOT / "build/model/sar_adc_model"
MODEL_SOURCES = [ROOT / "model/sar_adc_model.sv", ROOT / "model/sar_adc_model_tb.sv", ROOT / "rtl/sar_ctrl.sv"]
TIMEOUT = 600
# Input steps of the track bench, from the level held before its first one
TRACK_LEVELS = [0.0, 1.2, 0.0, 0.67, 0.81, 0.1, 1.1]
# Each sample of the track bench held for 120 ns, long enough to read it 94 ns after its step and 10 ns
# after the switch opens, from 200 ns, after the first track phase
TRACK_TIMES = {"step1": "200e-9", "droop_hold": "120e-9", "frame": "120e-9"}
# Comparator in place of the track bench's wire estimate
# As the switch opens the comparator enters its reset, and its floating tail draws charge from the held top
# plate that grows with VIN: 1.8 LSB/V of pedestal slope at ff_hot, a 0.2 % gain error of the conversion.
TRACK_LOAD = {"track_load.spice": "track_comparator.spice"}
# The sample's own search with ideal inputs, over the noise bench's 40 mV on each side in 12 halvings,
# down to 20 uV, 0.017 LSB; three trials fewer than the noise bench's own save 2.5 s of a model run
SAMPLE_SEARCH = {"trials": 12}
# Search the nominal comparator's trip point with ideal inputs over 2.5 mV on each side in 7 halvings,
# down to 39 uV, and stop before the .noise. Without mismatch it trips within 0.03 mV of zero at tt,
# ss_cold and ff_hot.
NOMINAL_SEARCH = {"trip_centre": 0, "trip_range": 0.0025, "trials": 7, "search_only": 1}
# Search the trip point on the top plate over 2.5 mV on each side of that point in 7 halvings, which
# leave the last two trials 0.033 LSB apart at 1.2 V. Without mismatch the top plate trips 0.3 mV below
# the trip point with ideal inputs at tt, 0.1 mV above it at ss_cold and 1.0 mV below it at ff_hot.
TRIP_RANGE_V = 0.0025
TRIP_TRIALS = 7
PARASITICS = ("c_parasitic_ff", "c_parasitic_slope_ff_per_v")


def need(figures, names, block):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"the {block} run printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def array_capacitance(values):
    """Sum of the array's capacitors in fF: every c_ figure but the parasitics and their slope."""
    return sum(value for name, value in values.items() if name.startswith("c_") and name not in PARASITICS)


def capacitances(output):
    """Every half, the half-LSB pair, the dummy and the parasitics, with the parasitics' slope over the level."""
    try:
        figures, units = cdac_linearity.read_log(output)
        array = cdac_linearity.array_of(figures, units)
    except cdac_linearity.MeasureError as error:
        raise BenchError(f"cdac: {error}")
    low, high = need(figures, ["top_low_ff", "top_high_ff"], "cdac")
    values = {f"c_p{index}_ff": value for index, value in enumerate(array.positive)}
    values.update({f"c_n{index}_ff": value for index, value in enumerate(array.negative)})
    values.update({
        "c_hp_ff": array.half_positive,
        "c_hn_ff": array.half_negative,
        "c_dummy_ff": array.dummy,
        "c_parasitic_ff": array.parasitic,
        # The bench reads the whole top plate at 0.1 and 1.1 V
        "c_parasitic_slope_ff_per_v": (high - low) / 1.0,
    })
    return values


def common_mode(output, vref):
    """VCM as the divider of the cdac run gives it."""
    (vcm,) = need(measure.read_figures(output), ["vcm_v"], "cdac")
    if abs(vcm - vref / 2) > vref / 20:
        raise BenchError(f"cdac: VCM of {vcm} V lies more than 5 % of VREF from VREF/2")
    return vcm


def noise(output):
    """Input-referred noise, and the trip point with ideal inputs, both of the run's own draw."""
    trip, noise = need(measure.read_figures(output), ["trip_mv", "noise_mv"], "cmp_noise")
    if noise <= 0:
        raise BenchError(f"cmp_noise: noise of {noise} mV is not positive")
    return {"noise_v": noise * 1e-3}, trip * 1e-3


def trip_search(output):
    """Trip point with ideal inputs of a cmp_noise run that stopped after its search."""
    (trip,) = need(measure.read_figures(output), ["trip_mv"], "cmp_noise_nominal")
    return trip * 1e-3


def sample_offset(trip, top_nominal, ideal_nominal):
    """Offset on the top plate of a sample, and the shift that the top plate and VCM node give the trip point.

    The sample's trip point with ideal inputs takes the shift measured without mismatch, the top plate's
    trip point less the trip point with ideal inputs.
    """
    shift = top_nominal - ideal_nominal
    return trip + shift, shift


def trip_point(output, lsb, capacitances, vref):
    """Trip point against VCM on the top plate, the shift that each outcome leaves on both inputs, the part
    of a top-plate step that reaches VCM by the next decision, and the parasitics that the MSB steps see,
    less the array of the same draw."""
    names = ["trip_side_0_lsb", "trip_side_1_lsb", "msb_step_0_v", "msb_step_1_v", "shift_top_0_lsb",
             "shift_top_1_lsb", "shift_vcm_0_lsb", "shift_vcm_1_lsb", "vcm_coupling_0", "vcm_coupling_1"]
    figures = need(measure.read_figures(output), names, "cmp_trip")
    low, high, up, down, top_0, top_1, vcm_0, vcm_1, coupling_0, coupling_1 = figures
    # The last two trials lie about 0.035 LSB apart
    if not low < high <= low + 0.1:
        raise BenchError(f"cmp_trip: the trip point lies between {low} and {high} LSB")
    if not up > 0 > down:
        raise BenchError(f"cmp_trip: the MSB steps moved the top plate by {up} and {down} V")

    # Whole top-plate capacitance from the two steps, less the array
    # Both inputs drift together over the reset after a decision, as the comparator's floating tail takes
    # charge back from them (about 2 mV at ff_hot). The drift adds to both steps alike, so the steps' difference
    # leaves it out, where their separate ratios read the capacitance 0.3 % (20 fF) low there.
    total = (capacitances["c_n8_ff"] + capacitances["c_p8_ff"]) * vref / (up - down)
    array = array_capacitance(capacitances)

    # Keep only the part of each input's move that differs with the outcome
    # Both runs start from the trial step through 10 fF, and the switch in hold settles after it, which
    # moves the top plate by about 0.02 LSB in the 41 ns before the MSB step with either outcome. The
    # kickback bench, with no trial step, finds a common shift of 0.0002 LSB.
    top_common = (top_0 + top_1) / 2
    vcm_common = (vcm_0 + vcm_1) / 2
    return {
        "c_parasitic_ff": total - array,
        "trip_v": (low + high) / 2 * lsb,
        "kick_top_0_v": (top_0 - top_common) * lsb,
        "kick_top_1_v": (top_1 - top_common) * lsb,
        "kick_vcm_0_v": (vcm_0 - vcm_common) * lsb,
        "kick_vcm_1_v": (vcm_1 - vcm_common) * lsb,
        "vcm_coupling": (coupling_0 * up - coupling_1 * down) / (up - down),
    }


def tracking(output, lsb):
    """Pedestal as a line over the input, and the part of the previous sample that one track phase leaves.

    Each held level less its input is fitted, in volts, as a + b VIN + m (held before - VIN).
    """
    figures = measure.read_figures(output)
    held = np.array(need(figures, [f"held{index}" for index in range(1, len(TRACK_LEVELS))], "track"))
    inputs = np.array(TRACK_LEVELS[1:])
    before = np.concatenate([[TRACK_LEVELS[0]], held[:-1]])
    design = np.column_stack([np.ones_like(inputs), inputs, before - inputs])
    (offset, slope, memory), *_ = np.linalg.lstsq(design, held - inputs, rcond=None)
    if not 0 <= memory < 0.1:
        raise BenchError(f"track: a track phase leaves {memory:.3g} of the previous sample")
    residual = np.max(np.abs(design @ [offset, slope, memory] - (held - inputs))) / lsb
    return {"pedestal_v": offset, "pedestal_slope": slope, "track_memory": memory}, residual


def block_figures(folder, label):
    """Run the block benches at the sign-off's corner and seed; the model's parameters, and figures to print.

    Each block of a sample is one draw: the array's capacitors and VCM come from the sample's cdac run, and the
    comparator's offset with ideal inputs and its noise from its cmp_noise run. The top plate's shift of the
    trip point, the kicks, the VCM coupling and the parasitics, and the pedestal and track memory of the switch
    with the comparator on the top plate, come from runs without mismatch, whose decks end in _nominal. A
    nominal run is its own nominal cdac and cmp_noise run.
    """
    vref = measure.corner_volts("SIGNOFF_VREF")
    lsb = vref / 1024
    benches = ROOT / "benches"
    sample = has_mismatch()
    parameters = {}

    # Array and VCM of the sample
    output = simulate(write_deck(benches / "cdac.sp", folder, "cdac"), label)
    array = capacitances(output)
    parameters.update(array)
    parameters["vcm_v"] = common_mode(output, vref)

    # Comparator of the sample, offset with ideal inputs and noise from one draw
    output = simulate(write_deck(benches / "cmp_noise.sp", folder, "cmp_noise", parameters=SAMPLE_SEARCH), label)
    values, trip = noise(output)
    parameters.update(values)

    # Array and trip point with ideal inputs without mismatch
    if sample:
        output = simulate(write_deck(benches / "cdac.sp", folder, "cdac_nominal", nominal=True), label)
        nominal_array = capacitances(output)
        output = simulate(write_deck(benches / "cmp_noise.sp", folder, "cmp_noise_nominal", parameters=NOMINAL_SEARCH,
                                     nominal=True), label)
        ideal_nominal = trip_search(output)
    else:
        nominal_array, ideal_nominal = array, trip

    # Top plate and VCM node without mismatch, searched about the trip point with ideal inputs
    search = {"trip_centre": f"{ideal_nominal:.6e}", "trip_range": TRIP_RANGE_V, "trials": TRIP_TRIALS}
    output = simulate(write_deck(benches / "cmp_trip.sp", folder, "cmp_trip_nominal", parameters=search,
                                 nominal=True), label)
    top = trip_point(output, lsb, nominal_array, vref)
    parameters["offset_v"], shift = sample_offset(trip, top.pop("trip_v"), ideal_nominal)
    parameters.update(top)

    # Switch and comparator on the top plate without mismatch
    # The comparator's reset moves the sample with VIN, and that charge would come from a draw of its own. The
    # switch's mismatch moves the pedestal by about 0.01 LSB, so the run takes neither.
    output = simulate(write_deck(benches / "track.sp", folder, "track_nominal", swaps=TRACK_LOAD,
                                 parameters=TRACK_TIMES, nominal=True), label)
    values, residual = tracking(output, lsb)
    parameters.update(values)

    printed = {
        "noise_lsb": parameters["noise_v"] / lsb,
        "offset_mv": parameters["offset_v"] * 1e3,
        "offset_ideal_inputs_mv": trip * 1e3,
        "offset_shift_mv": shift * 1e3,
        "vcm_error_lsb": (parameters["vcm_v"] - vref / 2) / lsb,
        "vcm_coupling": parameters["vcm_coupling"],
        "decision_shift_lsb": ((parameters["kick_top_1_v"] - parameters["kick_vcm_1_v"])
                               - (parameters["kick_top_0_v"] - parameters["kick_vcm_0_v"])) / lsb,
        "pedestal_lsb": parameters["pedestal_v"] / lsb,
        "pedestal_slope_lsb_per_v": parameters["pedestal_slope"] / lsb,
        "track_memory": parameters["track_memory"],
        "track_fit_residual_lsb": residual,
        "c_parasitic_ff": parameters["c_parasitic_ff"],
        "c_parasitic_small_signal_ff": array["c_parasitic_ff"],
    }
    return parameters, printed


def array_fraction(parameters):
    """The array's share of the whole top plate, which is the width of a code in ideal LSB."""
    array = array_capacitance(parameters)
    return array / (array + parameters["c_parasitic_ff"])


def corner_arguments(parameters):
    """Plusargs of the model: block figures, supplies, temperature and seed."""
    arguments = [f"+{name}={value:.9e}" for name, value in parameters.items()]
    arguments += [
        f"+vdd={measure.corner_volts('SIGNOFF_VDD'):.6f}",
        f"+vref={measure.corner_volts('SIGNOFF_VREF'):.6f}",
        f"+temperature_c={float(environment('SIGNOFF_TEMP')):.3f}",
    ]
    return arguments


def run_model(arguments, folder, name, label):
    """Run the built model with plusargs; the path of the record it wrote."""
    if not MODEL.is_file():
        raise BenchError(f"{MODEL.relative_to(ROOT)} is missing: build it with make model")
    stale = [source.name for source in MODEL_SOURCES if source.stat().st_mtime > MODEL.stat().st_mtime]
    if stale:
        raise BenchError(f"{MODEL.relative_to(ROOT)} is older than {' and '.join(stale)}: rebuild it with make model")
    record = folder / f"{name}.txt"
    log = folder / f"{name}.log"
    print(f"{label}: running the model ({name}) ...", flush=True)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run([str(MODEL), f"+record={record}", *arguments], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model ran longer than {TIMEOUT} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "done" not in done.stdout:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise BenchError(f"the model failed (exit {done.returncode}), log in {log}\n{tail}")
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
    print(f"{label}: model ({name}) done in {seconds:.1f} s of CPU", flush=True)
    return record


def read_codes(path):
    """Codes of a model record, in conversion order, with the level each one sampled."""
    levels, codes = [], []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"can't read the model record {path}: {error.strerror}")
    for line in lines:
        words = line.split()
        if not words or words[0] != "code":
            continue
        try:
            index, level, code = int(words[1]), float(words[2]), int(words[3])
        except (IndexError, ValueError):
            raise BenchError(f"garbled model record line: {line[:80]}") from None
        if len(words) != 5 or index != len(codes) or not np.isfinite(level):
            raise BenchError(f"garbled model record line: {line[:80]}")
        levels.append(level)
        codes.append(code)
    if not codes:
        raise BenchError(f"no code in the model record {path}")
    return np.array(levels), np.array(codes)


def read_transition(path, code, trials, resolution):
    """Input of the transition to a code from a model record of its bisection: the middle of the last pair.

    The record holds the two bounds and then each trial with its level and code, and the pair of levels
    that the last trial left about the transition, which must lie within resolution of each other.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"can't read the model record {path}: {error.strerror}")
    found, pairs = 0, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "trial" and len(words) == 4:
                index, level = int(words[1]), float(words[2])
                if index != found or not np.isfinite(level) or int(words[3]) < 0:
                    raise ValueError
                found += 1
            elif words[0] == "transition" and len(words) == 4:
                pairs.append((int(words[1]), float(words[2]), float(words[3])))
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"garbled model record line: {line[:80]}") from None
    if found != trials + 2 or len(pairs) != 1:
        raise BenchError(f"the model record {path} holds {found} trials and {len(pairs)} transitions, "
                         f"not {trials + 2} and 1")
    target, low, high = pairs[0]
    if target != code:
        raise BenchError(f"the model record {path} holds the transition to code {target}, not {code}")
    if not (np.isfinite(low) and np.isfinite(high) and 0 < high - low <= resolution):
        raise BenchError(f"the transition to code {code} lies between {low} and {high} V, not within {resolution} V")
    return (low + high) / 2

