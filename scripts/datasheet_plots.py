"""Datasheet plots"""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

from measure import MeasurementError, read_columns

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "quadmix.limits.toml"

# sweeps of the tia_ac and noise decks
RESPONSE_SWEEP = (10e3, 100e6, 401)
NOISE_SWEEP = (30e3, 2e6, 21)
NOISE_POINT = 300e3

# figure size, 640 by 400 pixels
SIZE_INCHES = (6.4, 4.0)
DPI = 100


def progress(text):
    print(f"datasheet_plots: {text}", file=sys.stderr)


def check_sweep(path, frequency, start, stop, points):
    """A whole sweep: its point count, first point and last point as the deck asks."""
    if len(frequency) != points:
        raise MeasurementError(f"{path} holds {len(frequency)} points where the sweep has {points}")
    if abs(frequency[0] / start - 1) > 1e-3 or not stop / 1.25 < frequency[-1] < stop * 1.001:
        raise MeasurementError(f"{path} runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not over the sweep of {start:g} to {stop:g} Hz")


def read_response(path):
    """Frequency and differential transimpedance in dB ohm from a tia_ac run."""
    frequency, (zt_db,) = read_columns(path, 1)
    check_sweep(path, frequency, *RESPONSE_SWEEP)
    return frequency, zt_db


def band_edge(frequency, zt_db):
    """First frequency 3 dB below the first point, interpolated on a log scale."""
    edge_db = zt_db[0] - 3
    below = np.nonzero(zt_db < edge_db)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasurementError(f"the response never falls 3 dB below its {zt_db[0]:.2f} dB ohm at {frequency[0]:g} Hz")
    k = below[0]
    share = (zt_db[k - 1] - edge_db) / (zt_db[k - 1] - zt_db[k])
    return 10 ** (math.log10(frequency[k - 1]) + share * math.log10(frequency[k] / frequency[k - 1])), edge_db


def read_table(path):
    """The rows of a spec/values.csv below its header, each with its line number."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0][:4] != ["row", "where", "value", "unit"]:
        raise MeasurementError(f"{path} does not begin with the header row,where,value,unit")
    for number, line in enumerate(table[1:], 2):
        if len(line) < 4:
            raise MeasurementError(f"{path}:{number}: {len(line)} fields where 4 or more were expected")
    return list(enumerate(table[1:], 2))


def read_samples(path, row, samples):
    """Values of one mismatch row at tt from a spec/values.csv, one for each sample 1 to `samples`."""
    values = {}
    for number, line in read_table(path):
        if line[0] != row:
            continue
        sample = re.fullmatch(r"tt sample (\d+)", line[1])
        if not sample:
            raise MeasurementError(f"{path}:{number}: {line[1]!r} is not a sample at tt")
        try:
            value = float(line[2])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: the value is not finite")
        seed = int(sample[1])
        if seed in values:
            raise MeasurementError(f"{path}:{number}: sample {seed} appears twice")
        values[seed] = value
    if sorted(values) != list(range(1, samples + 1)):
        raise MeasurementError(f"{path} holds {row} for {len(values)} samples where samples 1 to {samples} were expected")
    return [values[seed] for seed in range(1, samples + 1)]


def read_noise(path):
    """Offset frequency and the noise_offset columns, with the index of the 300 kHz point."""
    frequency, columns = read_columns(path, 5)
    check_sweep(path, frequency, *NOISE_SWEEP)
    if np.any(np.concatenate(columns) <= 0):
        raise MeasurementError(f"{path} holds a noise or gain value that is not positive")
    near = np.nonzero(np.abs(frequency / NOISE_POINT - 1) < 1e-3)[0]
    if len(near) != 1:
        raise MeasurementError(f"{path} has no point at {NOISE_POINT:g} Hz")
    names = ("output_noise_nv", "offset_gain", "rf_part_nv", "baseband_part_nv", "total_nv")
    return frequency, dict(zip(names, columns)), int(near[0])


def read_sweep(path, sweep):
    """Levels and values of one sweep of a model_sweep.py table."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0] != "sweep,level_dbm,value,iip3_dbm":
        raise MeasurementError(f"{path} does not begin with the header sweep,level_dbm,value,iip3_dbm")
    levels, values = [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != 4:
            raise MeasurementError(f"{path}: row {number} holds {len(fields)} fields where 4 were expected")
        if fields[0] != sweep:
            continue
        try:
            levels.append(float(fields[1]))
            values.append(float(fields[2]))
        except ValueError:
            raise MeasurementError(f"{path}: row {number} is not a level and a value: {line[:60]!r}") from None
    if len(levels) < 4:
        raise MeasurementError(f"{path} holds {len(levels)} {sweep} rows, fewer than 4")
    return np.array(levels), np.array(values)


def limit(row, bound):
    """A bound of one row of the locked specification."""
    rows = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    if bound not in rows.get(row, {}):
        raise MeasurementError(f"{LIMITS} gives row {row} no {bound}")
    return rows[row][bound]


def git(*words):
    done = subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True)
    if done.returncode:
        raise MeasurementError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def footer(target, command):
    """Two lines that name the run: the make target and commit, then the simulation command.

    The figures and the model's sweep table are left out of the status, since remaking them changes
    the tree and nothing that they show depends on them.
    """
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", ".", ":(exclude)doc/plots", ":(exclude)doc/*.png", ":(exclude)doc/model_sweep.csv")
    state = ", uncommitted changes" if changed else ""
    return f"make {target}, commit {commit}{state}\n{command}"


def new_figure(title):
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=0.22)
    axes.set_title(title, fontsize=11)
    axes.grid(True, which="major", alpha=0.4)
    return figure, axes


def save(figure, output, target, command):
    figure.text(0.01, 0.015, footer(target, command), fontsize=6.5, color="0.35", family="monospace")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    progress(f"wrote {output}")


def plot_response(arguments):
    # read every corner before drawing
    curves = {}
    for corner in arguments.corners.split(","):
        path = Path(arguments.run) / "spec" / "tia_ac" / corner / "tia_response_high.txt"
        progress(f"reading {path}")
        curves[corner] = read_response(path)
    progress(f"drawing {arguments.output}")
    figure, axes = new_figure("TIA baseband response, 1210 ohm core source resistance")

    # curves and band edges
    for corner, (frequency, zt_db) in curves.items():
        edge_hz, edge_db = band_edge(frequency, zt_db)
        line, = axes.semilogx(frequency, zt_db, linewidth=1.4, label=f"{corner}, -3 dB at {edge_hz / 1e6:.2f} MHz")
        axes.plot(edge_hz, edge_db, "o", color=line.get_color(), markersize=5)
        axes.axvline(edge_hz, color=line.get_color(), linestyle=":", linewidth=0.9)
        print(f"f3db_mhz_{corner} = {edge_hz / 1e6:.4f}")
    axes.set_xlim(*RESPONSE_SWEEP[:2])
    axes.set_xlabel("baseband frequency (Hz)")
    axes.set_ylabel("transimpedance (dB ohm)")
    axes.grid(True, which="minor", alpha=0.15)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, arguments.output, arguments.target, arguments.command)


def plot_image(arguments):
    path = Path(arguments.run) / "spec" / "values.csv"
    progress(f"reading {path}")
    values = read_samples(path, "image_rejection", arguments.samples)
    least = limit("image_rejection", "min")
    progress(f"drawing {arguments.output}")
    figure, axes = new_figure(f"Image rejection at tt, {arguments.samples} mismatch samples")

    # one bar a sample, the worst in red
    seeds = np.arange(1, len(values) + 1)
    worst = int(np.argmin(values))
    colours = ["tab:blue"] * len(values)
    colours[worst] = "tab:red"
    bars = axes.bar(seeds, values, color=colours, width=0.7)
    axes.axhline(least, color="black", linestyle="--", linewidth=1, label=f"limit {least:g} dB")
    bars[worst].set_label(f"worst, seed {seeds[worst]} at {values[worst]:.1f} dB")
    axes.set_axisbelow(True)
    axes.set_xticks(seeds)
    axes.tick_params(axis="x", labelsize=8)
    axes.set_xlim(0.3, len(values) + 0.7)
    axes.set_ylim(0, max(values) + 15)
    axes.set_xlabel("mismatch sample (fixed seed)")
    axes.set_ylabel("image rejection (dB)")
    axes.legend(fontsize=8, loc="upper center", ncol=2)

    # print figures
    for seed, value in zip(seeds, values):
        print(f"irr_db_seed_{seed} = {value:.3f}")
    print(f"worst_irr_db = {values[worst]:.3f}")
    print(f"worst_seed = {seeds[worst]}")
    save(figure, arguments.output, arguments.target, arguments.command)


def plot_noise(arguments):
    path = Path(arguments.run) / "spec" / "noise" / "tt" / "noise_offset.txt"
    progress(f"reading {path}")
    frequency, columns, point = read_noise(path)
    most = limit("noise", "max")
    total = columns["total_nv"]
    progress(f"drawing {arguments.output}")
    figure, axes = new_figure("Input-referred noise at tt")

    # estimate, its two parts and the limit
    axes.semilogx(frequency, total, "o-", markersize=3, linewidth=1.4, label="estimate")
    axes.semilogx(frequency, columns["rf_part_nv"], linestyle="--", linewidth=1, label="RF part")
    axes.semilogx(frequency, columns["baseband_part_nv"], linestyle=":", linewidth=1.2, label="baseband part")
    axes.axhline(most, color="black", linestyle="--", linewidth=1, label=f"limit {most:g} nV/\u221aHz at {NOISE_POINT / 1e3:g} kHz")
    axes.plot(frequency[point], total[point], "o", color="tab:red", markersize=6)
    axes.annotate(f"{total[point]:.2f} nV/\u221aHz at {NOISE_POINT / 1e3:g} kHz", (frequency[point], total[point]),
                  xytext=(6, -16), textcoords="offset points", fontsize=8, color="tab:red")
    axes.set_xlim(frequency[0] / 1.1, frequency[-1] * 1.1)
    axes.set_ylim(0, max(total.max(), most) * 1.15)
    axes.set_xlabel("baseband offset frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/\u221aHz)")
    axes.grid(True, which="minor", alpha=0.15)
    axes.legend(fontsize=8, loc="upper right")

    # print figures
    print(f"vn_nv_300k = {total[point]:.4f}")
    save(figure, arguments.output, arguments.target, arguments.command)


def read_levels(path):
    """Blocker levels in dBm and gain changes in dB from a blocker_levels run, four levels or more."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    levels, changes = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            level, change = (float(word) for word in words)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a level and a change: {line[:60]!r}") from None
        if not (math.isfinite(level) and math.isfinite(change)):
            raise MeasurementError(f"{path}:{number}: a value is not finite")
        levels.append(level)
        changes.append(change)
    if len(levels) < 3:
        raise MeasurementError(f"{path} holds {len(levels)} levels, fewer than 3")
    return np.array(levels), np.array(changes)


def plot_blocker(arguments):
    path = Path(arguments.run) / "spec" / "blocker_levels" / "slow_cold" / "blocker_levels.txt"
    progress(f"reading {arguments.sweep} and {path}")
    levels, changes = read_sweep(arguments.sweep, "blocker_above")
    below_levels, below_changes = read_sweep(arguments.sweep, "blocker_below")
    transistor_levels, transistor_changes = read_levels(path)
    least = limit("blocker_desense", "min")
    progress(f"drawing {arguments.output}")
    figure, axes = new_figure("Wanted-tone gain change against blocker level at slow_cold")

    # model sweeps, transistor points and limit
    axes.plot(levels, changes, "o-", markersize=3, linewidth=1.4, label="model, blocker 5 MHz above the LO")
    axes.plot(below_levels, below_changes, "--", linewidth=1.1, color="tab:green", label="model, blocker 5 MHz below the LO")
    axes.plot(transistor_levels, transistor_changes, "s", color="tab:red", markersize=6, label="transistors, extracted core, above the LO")
    axes.axhline(least, color="black", linestyle="--", linewidth=1, label=f"limit {least:g} dB at -12 dBm")
    axes.axvline(-12, color="0.5", linestyle=":", linewidth=0.9)
    axes.set_xlabel("blocker available power (dBm)")
    axes.set_ylabel("gain change of a -40 dBm tone (dB)")
    axes.legend(fontsize=8, loc="lower left")

    # print figures
    for level, change in zip(transistor_levels, transistor_changes):
        print(f"model_change_{-level:g}dbm = {float(np.interp(level, levels, changes)):.4f}")
        print(f"transistor_change_{-level:g}dbm = {change:.4f}")
    save(figure, arguments.output, arguments.target, arguments.command)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet's plots from simulation runs")
    commands = parser.add_subparsers(dest="plot", required=True)
    response = commands.add_parser("response", help="TIA baseband response at several corners")
    response.add_argument("--corners", default="tt,slow_cold,fast_cold", help="corners, with commas between them")
    image = commands.add_parser("image", help="image rejection of each mismatch sample")
    image.add_argument("--samples", type=int, default=20, help="mismatch samples in the run")
    commands.add_parser("noise", help="input-referred noise against offset")
    blocker = commands.add_parser("blocker", help="gain change against blocker level on the model, with the transistor points")
    blocker.add_argument("--sweep", required=True, help="the table that scripts/model_sweep.py wrote")
    for one in commands.choices.values():
        one.add_argument("run", help="the --out folder of the signoff sim run")
        one.add_argument("output", help="PNG file to write")
        one.add_argument("--target", required=True, help="make target, for the footer")
        one.add_argument("--command", required=True, help="simulation command, for the footer")
    arguments = parser.parse_args(argv)
    {"response": plot_response, "image": plot_image, "noise": plot_noise, "blocker": plot_blocker}[arguments.plot](arguments)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"datasheet_plots: {error}")
