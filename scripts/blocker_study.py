"""Blocker side study"""

import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasurementError

CONFIG = "studies/by_hand.toml"
BENCH = "blocker_side"
ABOVE = {"blocker_offset": 5e6}
BELOW = {"blocker_offset": -5e6}
QUIET = {"blocker_amp": 0}
REAL_LIKE_TIA = {"tia_stand_in": 1, "linear_gbw": 130e6, "linear_second_pole": 12e6}

# study cases
# Each variant has a quiet run and a run with the blocker on each side. The linear TIA's two
# poles give it the real TIA's input impedance at the blocker offset (about 17+9j ohm at 5 MHz).
VARIANTS = [
    ("transistors", {}),
    ("linear Gm", {"gm_stand_in": 1}),
    ("linear TIA", REAL_LIKE_TIA),
    ("linear Gm and TIA", dict(REAL_LIKE_TIA, gm_stand_in=1)),
    ("windows reversed", {"window_order": -1}),
    ("TIA output common mode held", {"cm_stand_in": 0.02}),
]
BLOCKER_ALONE = [("blocker alone above", dict(ABOVE, rf_amp=0)), ("blocker alone below", dict(BELOW, rf_amp=0))]

# A print line ends on its number, and a measure line goes on with its from= and to= window.
PRINTED = re.compile(r"^(\w+)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?:\s+from=.*)?\s*$")
LEVELS = ["i_out_a", "i_out_b", "i_out_c", "q_out_a", "q_out_b", "q_out_c"]
BLOCKER_FIGURES = ["core_blocker_ma", "rf_blocker_mv", "tia_blocker_mv"]


def log(message):
    print(f"blocker_study: {message}", file=sys.stderr, flush=True)


def folder_name(parameters):
    return "_".join(f"{name}_{value:g}" for name, value in sorted(parameters.items())) or "default"


def read_values(log_path):
    """The values that a run printed on lines of their own, as 'name = number'."""
    if not log_path.is_file():
        raise MeasurementError(f"{log_path} is missing")
    values = {}
    for line in log_path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def settled_level(values, name):
    """Magnitude of I + jQ extrapolated from three window means, as the blocker bench does."""
    missing = [key for key in LEVELS if key not in values]
    if missing:
        raise MeasurementError(f"{name}: no value of {', '.join(missing)}")
    i_a, i_b, i_c, q_a, q_b, q_c = (values[key] for key in LEVELS)
    step = (i_b - i_a) ** 2 + (q_b - q_a) ** 2
    if step == 0:
        raise MeasurementError(f"{name}: the outputs did not move between windows")
    ratio = ((i_c - i_b) * (i_b - i_a) + (q_c - q_b) * (q_b - q_a)) / step
    if not 0.1 <= ratio <= 0.8:
        raise MeasurementError(f"{name}: the settling ratio {ratio:.3f} is not that of the TIA")
    rest = ratio / (1 - ratio)
    return math.hypot(i_c + (i_c - i_b) * rest, q_c + (q_c - q_b) * rest)


def run_case(out, corner, parameters, reuse=False):
    """One signoff sim run of the study bench, and its printed values."""
    name = folder_name(parameters)
    target = out / name
    logs = sorted(target.glob(f"spec/{BENCH}/*/run.log"))
    if reuse and logs:
        log(f"reading {name}")
        return read_values(logs[0])
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str(target)]
    for key, value in sorted(parameters.items()):
        command += ["--at", f"{key}={value:g}"]
    log(f"running {name}")
    result = subprocess.run(command, capture_output=True, text=True)
    logs = sorted(target.glob(f"spec/{BENCH}/*/run.log"))
    if not logs:
        raise MeasurementError(f"{name}: signoff sim left no run log ({result.stdout.strip()[-200:]})")
    values = read_values(logs[0])
    log(f"finished {name}")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/studies/blocker_side"))
    parser.add_argument("--corner", default="slow_cold")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--table", type=Path, required=True)
    parser.add_argument("--run", required=True, help="the command and commit that made the runs")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out instead of running them again")
    arguments = parser.parse_args()

    # list every run
    cases = {}
    for variant, parameters in VARIANTS:
        for side, side_parameters in (("quiet", QUIET), ("above", ABOVE), ("below", BELOW)):
            cases[(variant, side)] = dict(parameters, **side_parameters)
    for name, parameters in BLOCKER_ALONE:
        cases[(name, "alone")] = parameters

    # run them side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {key: pool.submit(run_case, arguments.out, arguments.corner, parameters, arguments.reuse) for key, parameters in cases.items()}
        values = {key: future.result() for key, future in futures.items()}

    # tabulate the gain change and the blocker levels
    rows = []
    for variant, _ in VARIANTS:
        quiet = settled_level(values[(variant, "quiet")], f"{variant}, quiet")
        for side in ("above", "below"):
            run = values[(variant, side)]
            change = 20 * math.log10(settled_level(run, f"{variant}, {side}") / quiet)
            missing = [key for key in BLOCKER_FIGURES if key not in run]
            if missing:
                raise MeasurementError(f"{variant}, {side}: no value of {', '.join(missing)}")
            rows.append([variant, side, f"{change:.2f}"] + [f"{run[key]:.3f}" for key in BLOCKER_FIGURES])
            log(f"{variant}, {side}: {change:+.2f} dB")
    quiet = settled_level(values[("transistors", "quiet")], "transistors, quiet")
    for name, _ in BLOCKER_ALONE:
        run = values[(name, "alone")]
        if "i_out_c" not in run or "q_out_c" not in run:
            raise MeasurementError(f"{name}: no output level")
        share = math.hypot(run["i_out_c"], run["q_out_c"]) / quiet
        rows.append([name, "alone", f"{20 * math.log10(share):.1f} dBc"] + [f"{run.get(key, float('nan')):.3f}" for key in BLOCKER_FIGURES])

    lines = [f"# Generated by scripts/blocker_study.py from {arguments.run}, at {arguments.corner}.",
             "variant,side,gain_change_db,core_blocker_ma,rf_blocker_mv,tia_blocker_mv"]
    lines += [",".join(row) for row in rows]
    arguments.table.write_text("\n".join(lines) + "\n")
    log(f"wrote {arguments.table}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"blocker_study: {error}")
