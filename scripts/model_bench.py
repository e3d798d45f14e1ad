"""Model bench"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_fit
from measure import MeasurementError, period_means, read_columns, read_number, run_folder, tone_fit

ROOT = Path(__file__).resolve().parent.parent
LO_HZ = 920e6
TONE_OFFSET_HZ = 300e3

# transconductor two-tone runs
# Available power of each tone. The lowest level gives the block's own intercept. The load stands
# for the core's input impedance, which the small in-band level reads in the whole mixer.
GM_LEVELS_DBM = (-25, -20, -15)
GM_TONES_HZ = (915e6, 925e6)
GM_PRODUCTS_HZ = (905e6, 935e6)
GM_STEP_S = 20e-12
GM_START_S = 100e-9

# whole-mixer runs
# The small in-band level sets the core's loss. The large one follows it, at the drive that would
# give 1.2 V at the output without a limit, 2.8 to 5.8 dB above where the TIA's output stops
# rising in the inband_level sweep (0.61 V at slow_hot to 0.87 V at fast_cold), and sets that
# limit. The tone run at -40 dBm is the transistor gain that the model is held to.
SMALL_DBM = -30
LARGE_OUTPUT_V = 1.2
COMPARE_DBM = -40
TONE_START_S = 0.2e-6
TONE_STOP_S = 1.05e-6

# whole-mixer blocker runs, only for the blocker agreement row
# The runs at the fit level set the core's blocker terms on each side, and those at the compare
# level hold the model to the transistors.
BLOCKER_OFFSET_HZ = 5e6
BLOCKER_WANTED_DBM = -40
BLOCKER_FIT_DBM = -15
BLOCKER_COMPARE_DBM = -12
SIDES = {"above": BLOCKER_OFFSET_HZ, "below": -BLOCKER_OFFSET_HZ}

# TIA pole fit
TIA_FIT_HIGHEST_HZ = 3e6

# model runs
MODEL_SETTLE_S = 3e-6
MODEL_RECORD_S = 10e-6
MODEL_STEP_S = 1e-9
TWO_TONE_DBM = -30
TWO_TONE_OFFSETS_HZ = (5.3e6, 10.3e6)
PRODUCT_OFFSET_HZ = 2 * TWO_TONE_OFFSETS_HZ[0] - TWO_TONE_OFFSETS_HZ[1]
LIMIT_SEARCH_V = (0.02, 5.0)
BLOCKER_SETTLE_S = 2e-6
BLOCKER_RECORD_S = 2e-6
CORE_FIT_TOLERANCE_DB = 0.002
CORE_FIT_STEPS = 8


# name on the progress lines, which a script that borrows these runs replaces with its own
LOG_NAME = "model"


def log(message):
    print(f"{LOG_NAME}: {message}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


def top_level(folder):
    """The TIA and whole-mixer subcircuits without their includes, which the netlist replaces."""
    lines = []
    for name in ("tia.spice", "quadmix.spice"):
        for line in (ROOT / "cells" / name).read_text().splitlines():
            if not line.lower().startswith(".include"):
                lines.append(line)
    path = folder / "top.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_base():
    """The run folder, its runs folder and the top-level subcircuits, announced on a progress line."""
    folder = run_folder()
    base = folder / "runs"
    base.mkdir(parents=True, exist_ok=True)
    top = top_level(base)
    log(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, runs in {base}")
    return folder, base, top


def wait_for(jobs):
    """Wait for every job, and fail with all of their errors at once."""
    failures = []
    for job in jobs:
        try:
            job.result()
        except (MeasurementError, OSError) as error:
            failures.append(str(error))
    if failures:
        raise MeasurementError("; ".join(failures))


def write_deck(folder, template, parts, parameters, top):
    """A run folder with the template deck behind the corner's header, the cells and the bench parts."""
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "benches" / "model" / template).read_text().splitlines()
    head = [text[0], f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}", f".include {top}"]
    head += [f".include {ROOT / 'benches' / 'parts' / part}" for part in parts]
    head += [f".param {name}={value:.9g}" for name, value in parameters.items()]
    deck = folder / "deck.sp"
    deck.write_text("\n".join(head + text[1:]) + "\n")
    return deck


FAILED = re.compile(r"\berror\b|fatal|timestep too small|aborted|interrupted|no such command|undefined parameter|"
                    r"unable to open|is not a valid|too (few|many) parameters|failed!", re.IGNORECASE)
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_log(text, needed, name):
    """The named values that a run printed. An error line or a missing value fails."""
    errors = [line for line in text.splitlines() if FAILED.search(line)]
    if errors:
        raise MeasurementError(f"{name}: {errors[0].strip()}")
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [value for value in needed if value not in values]
    if missing:
        raise MeasurementError(f"{name}: the log holds no value of {', '.join(missing)}")
    return values


def simulate(deck, needed):
    """Run one deck in its folder and return the named values that it printed."""
    folder = deck.parent
    log(f"running {folder.name}")
    result = subprocess.run(["ngspice", "-b", "-o", "deck.log", "deck.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"{folder.name}: ngspice exited with {result.returncode}; see {folder}/deck.log")
    if not (folder / "deck.log").is_file():
        raise MeasurementError(f"{folder.name}: ngspice wrote no log")
    values = read_log((folder / "deck.log").read_text(errors="replace"), needed, folder.name)
    log(f"finished {folder.name}")
    return values


def core_stand_in(impedance):
    """Resistance and series capacitance of one side's stand-in for the core at the LO frequency."""
    if impedance.real <= 0 or impedance.imag >= 0:
        raise MeasurementError(f"the core's input impedance of {impedance:.1f} ohm per side is not a resistance with a series capacitance")
    return impedance.real, -1 / (2 * math.pi * LO_HZ * impedance.imag)


def gm_runs(base, top, core_impedance):
    """Two-tone records of the transconductor into the core's stand-in, one run for each level."""
    load_r, load_c = core_stand_in(core_impedance)
    levels = []
    for dbm in GM_LEVELS_DBM:
        folder = base / f"gm_{-dbm}dbm"
        deck = write_deck(folder, "gm_two_tone.sp", [], {"tone_amp": model_fit.emf_peak(dbm), "load_r": load_r, "load_c": load_c}, top)
        simulate(deck, ["supply_ma"])
        time, (rf_in, out_current) = read_columns(folder / "two_tone.txt", 2, least=100)
        start = int(round(GM_START_S / GM_STEP_S))
        count = int(round(1 / math.gcd(*[int(f) for f in GM_TONES_HZ + GM_PRODUCTS_HZ]) / GM_STEP_S))
        if time.size < start + count:
            raise MeasurementError(f"{folder.name}: the record holds {time.size} samples, fewer than {start + count}")
        rf_in, out_current = rf_in[start:start + count], out_current[start:start + count]
        low, high = model_fit.phasors(rf_in, GM_STEP_S, GM_TONES_HZ)
        outputs = model_fit.phasors(out_current, GM_STEP_S, GM_TONES_HZ + GM_PRODUCTS_HZ)
        levels.append((dbm, (low, high), outputs))
    return levels


def tia_run(base, top):
    folder = base / "tia"
    deck = write_deck(folder, "tia_response.sp", ["core_source.sp"], {}, top)
    simulate(deck, ["idle_ma"])
    frequency, (real_part, imaginary_part) = read_columns(folder / "transimpedance.txt", 2, least=10)
    return model_fit.fit_single_pole(frequency, real_part + 1j * imaginary_part, TIA_FIT_HIGHEST_HZ)


def level_run(base, top, name, source_amplitude):
    """Block-input amplitude, settled output level and the core's input impedance per side."""
    folder = base / f"level_{name}"
    deck = write_deck(folder, "mixer_level.sp", ["rig.sp", "lo_running.sp"], {"rf_amp": source_amplitude}, top)
    areas = ["core_v_sine_area", "core_v_cosine_area", "core_i_sine_area", "core_i_cosine_area"]
    values = simulate(deck, ["rf_amp_v", "i_level", "q_level"] + areas)
    return values["rf_amp_v"], complex(values["i_level"], values["q_level"]), core_impedance(*[values[name] for name in areas])


def core_impedance(voltage_sine, voltage_cosine, current_sine, current_cosine):
    """Impedance per side from the differential voltage and current projected on the LO's sine and cosine."""
    current = current_cosine - 1j * current_sine
    if abs(current) == 0:
        raise MeasurementError("the core's input current has no part at the LO frequency")
    # The current difference is twice the circulating current, as the voltage difference is twice
    # one side's, so their ratio is one side's impedance.
    return (voltage_cosine - 1j * voltage_sine) / current


def blocker_run(base, top, name, blocker_dbm, offset):
    """Block-input wanted amplitude and settled gain of the wanted tone, with a blocker or without one."""
    # The blocker bench's own deck serves, and its import waits until here because that bench
    # borrows this one's helpers.
    from blocker_bench import write_deck as write_blocker_deck

    folder = base / f"blocker_{name}"
    parameters = {
        "rf_amp": model_fit.emf_peak(BLOCKER_WANTED_DBM),
        "blocker_amp": 0.0 if blocker_dbm is None else model_fit.emf_peak(blocker_dbm),
        "blocker_offset": offset,
    }
    deck = write_blocker_deck(folder, parameters, top)
    values = simulate(deck, ["rf_amp_v", "gain_db"])
    return values["rf_amp_v"], 10 ** (values["gain_db"] / 20)


def blocker_row():
    """Whether this run serves the blocker agreement row, which sets model_blocker.

    The blocker runs cost five Gear runs of the whole mixer, so the runs of the other rows, and
    the planted faults' reruns of them, leave the core's blocker terms at zero.
    """
    value = os.environ.get("SIGNOFF_MODEL_BLOCKER")
    if not value:
        return False
    try:
        return float(value) != 0
    except ValueError:
        raise MeasurementError(f"SIGNOFF_MODEL_BLOCKER is not a number: {value}") from None


def change_db(blocked, quiet):
    """Gain change in dB of a blocked gain over its quiet gain."""
    if blocked <= 0 or quiet <= 0:
        raise MeasurementError(f"a gain of {min(blocked, quiet):g} is not positive")
    return 20 * math.log10(blocked / quiet)


def worst_error(model, transistors):
    """Largest magnitude of the model's departure from the transistors over matched lists of figures."""
    if not model or len(model) != len(transistors):
        raise MeasurementError(f"{len(model)} model figures against {len(transistors)} transistor figures")
    return max(abs(ours - theirs) for ours, theirs in zip(model, transistors))


def tone_run(base, top):
    folder = base / f"tone_{-COMPARE_DBM}dbm"
    deck = write_deck(folder, "mixer_tone.sp", ["rig.sp", "lo_running.sp"], {"rf_amp": model_fit.emf_peak(COMPARE_DBM)}, top)
    simulate(deck, ["rf_amp_v"])
    time, (i_out, q_out) = read_columns(folder / "baseband.txt", 2)
    amplitude = read_number(folder / "rf_amplitude.txt")
    time, (i_out, q_out) = period_means(time, [i_out, q_out], 1 / LO_HZ, TONE_START_S, TONE_STOP_S)
    wanted, _, _ = tone_fit(time, i_out + 1j * q_out, TONE_OFFSET_HZ)
    return amplitude, abs(wanted) / amplitude


class Model:
    """The SystemVerilog model, compiled once and run in Icarus."""

    def __init__(self, folder):
        self.folder = folder
        self.program = folder / "quadmix.vvp"
        sources = [str(ROOT / "model" / "quadmix.sv"), str(ROOT / "model" / "quadmix_bench.sv")]
        result = subprocess.run(["iverilog", "-g2012", "-o", str(self.program)] + sources, capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")
        self.runs = 0

    def run(self, coefficients, tones, settle=MODEL_SETTLE_S, record=MODEL_RECORD_S):
        """Outputs I + jQ over the record for up to two tones given as (offset in Hz, amplitude in V)."""
        tones = list(tones) + [(0.0, 0.0)] * (2 - len(tones))
        self.runs += 1
        output = self.folder / f"model_{self.runs}.txt"
        arguments = [f"+{name}={value:.15e}" for name, value in coefficients.items()]
        arguments += [f"+tone_a_hz={tones[0][0]:.15e}", f"+tone_a_v={tones[0][1]:.15e}"]
        arguments += [f"+tone_b_hz={tones[1][0]:.15e}", f"+tone_b_v={tones[1][1]:.15e}"]
        arguments += [f"+settle_s={settle:.15e}", f"+record_s={record:.15e}", f"+output={output}"]
        result = subprocess.run(["vvp", "-n", str(self.program)] + arguments, capture_output=True, text=True)
        if result.returncode != 0 or "wrote" not in result.stdout:
            raise MeasurementError(f"the model run failed: {(result.stdout + result.stderr).strip()[-300:]}")
        try:
            table = np.loadtxt(output, ndmin=2)
        except (OSError, ValueError) as error:
            raise MeasurementError(f"{output} cannot be read: {error}") from None
        expected = int(round(record / MODEL_STEP_S))
        if table.shape != (expected, 2) or not np.all(np.isfinite(table)):
            raise MeasurementError(f"{output} does not hold {expected} finite rows of I and Q")
        return table[:, 0] + 1j * table[:, 1]


def blocker_change(model, coefficients, wanted, blocker, offset):
    """The model's gain change in dB of a wanted tone at the LO under a blocker at `offset`."""
    records = [model.run(coefficients, tones, settle=BLOCKER_SETTLE_S, record=BLOCKER_RECORD_S)
               for tones in ([(0.0, wanted)], [(0.0, wanted), (offset, blocker)])]
    quiet, blocked = [abs(model_fit.envelope_amplitude(record, MODEL_STEP_S, 0.0)) for record in records]
    return change_db(blocked, quiet)


def fit_core(model, coefficients, wanted, blocker, targets):
    """The core's even and odd blocker terms that give the transistors' gain changes above and below.

    Newton steps on both terms together, from finite differences of the model itself. The terms are
    scaled by the blocker's current, so that a unit term costs the order of a decibel.
    """
    scale = 1 / abs(complex(coefficients["gm_linear_re"], coefficients["gm_linear_im"]) * blocker) ** 2
    target = np.array([targets["above"], targets["below"]])

    def changes(terms):
        trial = dict(coefficients, core_even=terms[0] * scale, core_odd=terms[1] * scale)
        return np.array([blocker_change(model, trial, wanted, blocker, SIDES[side]) for side in ("above", "below")])

    terms = np.zeros(2)
    for step in range(CORE_FIT_STEPS):
        reached = changes(terms)
        miss = reached - target
        log(f"core fit step {step}: above {reached[0]:.3f} dB, below {reached[1]:.3f} dB, against {target[0]:.3f} and {target[1]:.3f} dB")
        if np.max(np.abs(miss)) < CORE_FIT_TOLERANCE_DB:
            return terms[0] * scale, terms[1] * scale
        delta = 0.01
        slopes = np.column_stack([(changes(terms + delta * unit) - reached) / delta for unit in np.eye(2)])
        if abs(np.linalg.det(slopes)) < 1e-9:
            raise MeasurementError("the core's blocker terms do not move the model's gain change")
        terms = terms - np.linalg.solve(slopes, miss)
    raise MeasurementError(f"the core's blocker terms missed the transistors by {np.max(np.abs(miss)):.3f} dB after {CORE_FIT_STEPS} steps")


def fit_limit(model, coefficients, amplitude, target):
    """The TIA output limit at which the model's settled in-band output matches `target` at `amplitude`."""

    def level(limit):
        settled = model.run(dict(coefficients, tia_limit_v=limit), [(0.0, amplitude)], settle=2e-6, record=100e-9)
        return abs(np.mean(settled))

    low, high = LIMIT_SEARCH_V
    if level(high) < abs(target):
        raise MeasurementError(f"the large in-band level shows less compression than a {high} V limit gives, so the limit cannot be fitted")
    if level(low) > abs(target):
        raise MeasurementError(f"the large in-band level is below what a {low} V limit gives")
    # bisect on a log scale
    for _ in range(30):
        middle = math.sqrt(low * high)
        if level(middle) < abs(target):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def main():
    folder, base, top = run_base()

    # run the blocks and the whole mixer
    # Every run has a worker of its own unless MODEL_BENCH_WORKERS caps them. The long Gear runs
    # with a blocker go first. The large level and the block runs wait for the small level, which
    # gives the one its drive and the other the core's input impedance.
    blocker_runs = blocker_row()
    jobs = {}
    if blocker_runs:
        for level, dbm in (("fit", BLOCKER_FIT_DBM), ("compare", BLOCKER_COMPARE_DBM)):
            for side, offset in SIDES.items():
                jobs[f"{level}_{side}"] = (blocker_run, base, top, f"{-dbm}dbm_{side}", dbm, offset)
        jobs["quiet"] = (blocker_run, base, top, "quiet", None, BLOCKER_OFFSET_HZ)
    runs = len(jobs) + (3 if blocker_runs else 4)
    workers = int(os.environ.get("MODEL_BENCH_WORKERS", "0")) or runs
    log(f"{runs} runs on {workers} workers")
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(*job) for name, job in jobs.items()}
        small = pool.submit(level_run, base, top, "small", model_fit.emf_peak(SMALL_DBM))

        def large_level():
            small_amplitude, small_level, _ = small.result()
            return level_run(base, top, "large", model_fit.emf_peak(SMALL_DBM) * LARGE_OUTPUT_V / abs(small_level))

        large = pool.submit(large_level)

        # leave out the tone run in the blocker row's runs
        # The gain rows read it in the corner's own runs, so here it would only add 1.2 us of whole mixer.
        compare = None if blocker_runs else pool.submit(tone_run, base, top)

        def blocks():
            return gm_runs(base, top, small.result()[2]), tia_run(base, top)

        block = pool.submit(blocks)
        wait_for(list(futures.values()) + [small, large, block] + ([compare] if compare else []))
    (small_amplitude, small_level, core_input), (large_amplitude, large_level, _) = small.result(), large.result()
    if compare:
        compare_amplitude, transistor_gain = compare.result()
    else:
        compare_amplitude, transistor_gain = small_amplitude * model_fit.emf_peak(COMPARE_DBM) / model_fit.emf_peak(SMALL_DBM), None
    gm_levels, (tia_gain, tia_pole, tia_fit_error) = block.result()
    log(f"core input impedance {core_input.real:.1f}{core_input.imag:+.1f}j ohm per side")

    # fit the transconductor
    gm_linear, gm_cubic = model_fit.fit_cubic([(inputs, outputs) for _, inputs, outputs in gm_levels])
    dbm, (low, high), outputs = gm_levels[0]
    divider = (abs(low) + abs(high)) / 2 / model_fit.emf_peak(dbm)
    gm_iip3 = model_fit.available_dbm(model_fit.measured_intercept(low, high, outputs) / divider)
    fit_iip3 = model_fit.available_dbm(model_fit.cubic_intercept(gm_linear, gm_cubic) / divider)
    log(f"transconductor g1 {abs(gm_linear) * 1e3:.3f} mS, own IIP3 {gm_iip3:.2f} dBm, fitted {fit_iip3:.2f} dBm")

    # hold the drive at the cubic's turning point
    # An expansive cubic has none, and a drive limit of 1 kV then never acts.
    gm_limit = min(model_fit.turning_point(gm_linear, gm_cubic), 1e3)

    # set the core's loss from the small in-band level
    small_gain = small_level / small_amplitude
    core_loss = small_gain / (gm_linear * model_fit.CONVERSION * tia_gain)
    coefficients = {
        "gm_linear_re": gm_linear.real, "gm_linear_im": gm_linear.imag,
        "gm_cubic_re": gm_cubic.real, "gm_cubic_im": gm_cubic.imag,
        "gm_limit_v": gm_limit,
        "core_loss_re": core_loss.real, "core_loss_im": core_loss.imag,
        "core_even": 0.0, "core_odd": 0.0, "core_offset_hz": BLOCKER_OFFSET_HZ,
        "tia_gain_ohm": tia_gain, "tia_pole_hz": tia_pole,
        "tia_limit_v": LIMIT_SEARCH_V[1],
    }
    model = Model(folder)
    divider = compare_amplitude / model_fit.emf_peak(COMPARE_DBM)

    # fit the core's blocker terms and the TIA output limit
    # Each fit holds the other's last value, and a second pass settles both. Without the blocker
    # runs the core's conversion stays constant.
    if blocker_runs:
        wanted_amplitude, quiet_gain = futures["quiet"].result()
        blocker = model_fit.emf_peak(BLOCKER_FIT_DBM) * divider
        fit_targets = {side: change_db(futures[f"fit_{side}"].result()[1], quiet_gain) for side in SIDES}
    for _ in range(2 if blocker_runs else 1):
        if blocker_runs:
            coefficients["core_even"], coefficients["core_odd"] = fit_core(model, coefficients, wanted_amplitude, blocker, fit_targets)
        coefficients["tia_limit_v"] = fit_limit(model, coefficients, large_amplitude, large_level)
    log(f"core loss {20 * math.log10(abs(core_loss)):.3f} dB, terms {coefficients['core_even']:.4g} and {coefficients['core_odd']:.4g} per A^2, "
        f"TIA {tia_gain:.1f} ohm to {tia_pole / 1e6:.3f} MHz, limit {coefficients['tia_limit_v']:.4f} V")

    # keep the coefficients for longer records on the model
    lines = [f"{name} {value:.9e}" for name, value in coefficients.items()]
    lines.append(f"input_divider {divider:.9e}")
    (folder / "coefficients.txt").write_text("\n".join(lines) + "\n")

    # hold the model's gain to the transistors
    wanted = model.run(coefficients, [(TONE_OFFSET_HZ, compare_amplitude)])
    model_gain = abs(model_fit.envelope_amplitude(wanted, MODEL_STEP_S, TONE_OFFSET_HZ)) / compare_amplitude

    # two tones, product at 300 kHz
    drive = model_fit.emf_peak(TWO_TONE_DBM) * compare_amplitude / model_fit.emf_peak(COMPARE_DBM)
    pair = model.run(coefficients, [(offset, drive) for offset in TWO_TONE_OFFSETS_HZ])
    product = abs(model_fit.envelope_amplitude(pair, MODEL_STEP_S, PRODUCT_OFFSET_HZ))
    iip3 = model_fit.intercept_dbm(TWO_TONE_DBM, drive, model_gain, product)

    # hold the model's blocker loss to the transistors at the compare level
    if blocker_runs:
        blocker = model_fit.emf_peak(BLOCKER_COMPARE_DBM) * divider
        blocker_figures = {}
        for side, offset in SIDES.items():
            blocker_figures[side] = (blocker_change(model, coefficients, wanted_amplitude, blocker, offset),
                                     change_db(futures[f"compare_{side}"].result()[1], quiet_gain))
            log(f"blocker {side} the LO at {BLOCKER_COMPARE_DBM} dBm: model {blocker_figures[side][0]:.3f} dB, transistors {blocker_figures[side][1]:.3f} dB")

    # print figures
    print(f"core_input_re_ohm = {core_input.real:.3f}")
    print(f"core_input_im_ohm = {core_input.imag:.3f}")
    print(f"gm_g1_ms = {abs(gm_linear) * 1e3:.4f}")
    print(f"gm_iip3_dbm = {gm_iip3:.3f}")
    print(f"gm_fit_iip3_dbm = {fit_iip3:.3f}")
    print(f"gm_fit_error_db = {abs(fit_iip3 - gm_iip3):.3f}")
    print(f"tia_gain_ohm = {tia_gain:.2f}")
    print(f"tia_pole_mhz = {tia_pole / 1e6:.4f}")
    print(f"tia_fit_error_db = {tia_fit_error:.4f}")
    print(f"core_loss_db = {20 * math.log10(abs(core_loss)):.4f}")
    print(f"core_even_per_ma2 = {coefficients['core_even'] * 1e-6:.6g}")
    print(f"core_odd_per_ma2 = {coefficients['core_odd'] * 1e-6:.6g}")
    print(f"tia_limit_v = {coefficients['tia_limit_v']:.4f}")
    print(f"large_level_dbm = {model_fit.available_dbm(large_amplitude / (small_amplitude / model_fit.emf_peak(SMALL_DBM))):.3f}")
    print(f"inband_compression_db = {20 * math.log10(abs(large_level) / large_amplitude / abs(small_gain)):.4f}")
    print(f"model_gain_db = {20 * math.log10(model_gain):.4f}")
    if transistor_gain:
        print(f"transistor_gain_db = {20 * math.log10(transistor_gain):.4f}")
        print(f"gain_error_db = {abs(20 * math.log10(model_gain / transistor_gain)):.4f}")
    print(f"iip3_dbm = {iip3:.3f}")
    if blocker_runs:
        for side in SIDES:
            print(f"transistor_fit_{side}_db = {fit_targets[side]:.4f}")
        for side, (ours, theirs) in blocker_figures.items():
            print(f"model_blocker_{side}_db = {ours:.4f}")
            print(f"transistor_blocker_{side}_db = {theirs:.4f}")
            print(f"blocker_error_{side}_db = {abs(ours - theirs):.4f}")
        print(f"blocker_error_db = {worst_error(*zip(*blocker_figures.values())):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model: {error}")
