"""Blocker bench"""

import concurrent.futures
import math
import os
import sys

from measure import MeasurementError, run_folder
from model_bench import ROOT, environment, log, simulate, top_level

FIGURES = ["gain_db", "gm_ms", "core_db", "tia_db", "supply_ma", "rf_blocker_mv", "tia_blocker_mv", "ratio"]
SWINGS = ["rf_node_min", "rf_node_max", "tia_input_min", "tia_input_max", "output_min", "output_max"]


def blocker_offset():
    """The blocker's offset from the LO that signoff set for this row, or None for the deck's own."""
    value = os.environ.get("SIGNOFF_BLOCKER_OFFSET")
    if not value:
        return None
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_BLOCKER_OFFSET is not a number: {value}") from None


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


def main():
    folder = run_folder()
    base = folder / "runs"
    base.mkdir(parents=True, exist_ok=True)
    top = top_level(base)
    offset = blocker_offset()
    shared = {} if offset is None else {"blocker_offset": offset}
    log(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, blocker offset {offset if offset is not None else 'of the deck'}, runs in {base}")

    # run the quiet and the blocked mixer side by side
    quiet_deck = write_deck(base / "quiet", dict(shared, blocker_amp=0), top)
    blocked_deck = write_deck(base / "blocked", shared, top)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        quiet_run = pool.submit(simulate, quiet_deck, FIGURES)
        blocked_run = pool.submit(simulate, blocked_deck, FIGURES + SWINGS)
        quiet = quiet_run.result()
        blocked = blocked_run.result()

    # print the gain change and its shares
    print(f"gain_quiet_db = {quiet['gain_db']:.4f}")
    print(f"gain_blocked_db = {blocked['gain_db']:.4f}")
    print(f"gm_quiet_ms = {quiet['gm_ms']:.4f}")
    print(f"gm_blocked_ms = {blocked['gm_ms']:.4f}")
    print(f"supply_quiet_ma = {quiet['supply_ma']:.4f}")
    print(f"supply_blocked_ma = {blocked['supply_ma']:.4f}")
    print(f"settling_quiet = {quiet['ratio']:.4f}")
    print(f"settling_blocked = {blocked['ratio']:.4f}")
    print(f"rf_blocker_mv = {blocked['rf_blocker_mv']:.3f}")
    print(f"tia_blocker_mv = {blocked['tia_blocker_mv']:.4f}")
    for name in SWINGS:
        print(f"{name}_v = {blocked[name]:.4f}")
    print(f"gm_change_db = {20 * math.log10(blocked['gm_ms'] / quiet['gm_ms']):.4f}")
    print(f"core_change_db = {blocked['core_db'] - quiet['core_db']:.4f}")
    print(f"tia_change_db = {blocked['tia_db'] - quiet['tia_db']:.4f}")
    print(f"gain_change_db = {blocked['gain_db'] - quiet['gain_db']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"blocker: {error}")
