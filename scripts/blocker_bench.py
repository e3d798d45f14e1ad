"""Blocker bench"""

import concurrent.futures
import math
import sys

import model_bench
from measure import MeasurementError
from model_bench import ROOT, environment, run_base, simulate, wait_for

BLOCKER_OFFSET_HZ = 5e6
FIGURES = ["gain_db", "gm_ms", "core_db", "tia_db", "supply_ma", "rf_blocker_mv", "tia_blocker_mv", "ratio"]
SWINGS = ["rf_node_min", "rf_node_max", "tia_input_min", "tia_input_max", "output_min", "output_max"]

# Names of each side's figures
# The blocker above the LO is the specification's row and keeps the plain names.
SIDES = {"": BLOCKER_OFFSET_HZ, "_below": -BLOCKER_OFFSET_HZ}


def write_deck(folder, parameters, top):
    """benches/blocker.sp behind the corner's header and netlist, with its own includes replaced."""
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "benches" / "blocker.sp").read_text().splitlines()
    head = [text[0], f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}", f".include {top}"]
    head += [f".include {ROOT / 'benches' / 'parts' / part}" for part in ("rig.sp", "lo_running.sp")]
    body = [line for line in text[1:] if not line.lower().startswith(".include")]
    tail = [f".param {name}={value:.9g}" for name, value in parameters.items()]
    deck = folder / "deck.sp"
    deck.write_text("\n".join(head + body + tail) + "\n")
    return deck


def report(quiet, blocked, suffix):
    """Print one side's gain change, its shares and the swings under its blocker."""
    print(f"gain_blocked{suffix}_db = {blocked['gain_db']:.4f}")
    print(f"gm_blocked{suffix}_ms = {blocked['gm_ms']:.4f}")
    print(f"supply_blocked{suffix}_ma = {blocked['supply_ma']:.4f}")
    print(f"settling_blocked{suffix} = {blocked['ratio']:.4f}")
    print(f"rf_blocker{suffix}_mv = {blocked['rf_blocker_mv']:.3f}")
    print(f"tia_blocker{suffix}_mv = {blocked['tia_blocker_mv']:.4f}")
    for name in SWINGS:
        print(f"{name}{suffix}_v = {blocked[name]:.4f}")
    print(f"gm_change{suffix}_db = {20 * math.log10(blocked['gm_ms'] / quiet['gm_ms']):.4f}")
    print(f"core_change{suffix}_db = {blocked['core_db'] - quiet['core_db']:.4f}")
    print(f"tia_change{suffix}_db = {blocked['tia_db'] - quiet['tia_db']:.4f}")
    print(f"gain_change{suffix}_db = {blocked['gain_db'] - quiet['gain_db']:.4f}")


def main():
    model_bench.LOG_NAME = "blocker"
    _, base, top = run_base()

    # run the quiet mixer and the blocker on each side at once
    decks = {"quiet": write_deck(base / "quiet", {"blocker_amp": 0}, top)}
    for suffix, offset in SIDES.items():
        decks[f"blocked{suffix}"] = write_deck(base / f"blocked{suffix or '_above'}", {"blocker_offset": offset}, top)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = {name: pool.submit(simulate, deck, FIGURES + ([] if name == "quiet" else SWINGS)) for name, deck in decks.items()}
        wait_for(runs.values())
        values = {name: run.result() for name, run in runs.items()}

    # print the quiet levels and each side
    quiet = values["quiet"]
    print(f"gain_quiet_db = {quiet['gain_db']:.4f}")
    print(f"gm_quiet_ms = {quiet['gm_ms']:.4f}")
    print(f"supply_quiet_ma = {quiet['supply_ma']:.4f}")
    print(f"settling_quiet = {quiet['ratio']:.4f}")
    for suffix in SIDES:
        report(quiet, values[f"blocked{suffix}"], suffix)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"blocker: {error}")
