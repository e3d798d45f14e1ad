"""Transistor records"""

import argparse
import concurrent.futures
import math
import os
import sys

import numpy as np

import model_bench
import model_fit
from measure import MeasurementError, period_means, read_columns, run_folder, tones_fit
from model_bench import (BLOCKER_OFFSET_HZ, LO_HZ, PRODUCT_OFFSET_HZ, TWO_TONE_OFFSETS_HZ, blocker_run, change_db, log,
                         run_base, simulate, tone_run, wait_for, write_deck)

# two-tone record
# The fit window starts once the TIA has settled from the tones' start and holds just over one
# period of the 300 kHz product.
TWO_TONE_START_S = 0.4e-6
TWO_TONE_STOP_S = 3.7e-6
FLOOR_OFFSET_HZ = 0.7e6
LEAST_FLOOR_MARGIN_DB = 6
LEAST_SIDE_RATIO_DB = 20


def envelope_frequencies():
    """Every offset in the fit: the tones, their images, products up to fifth order and the floor's."""
    low, high = TWO_TONE_OFFSETS_HZ
    offsets = {0.0, FLOOR_OFFSET_HZ, -FLOOR_OFFSET_HZ}
    # add odd-order products and their images
    for m, n in ((1, 0), (0, 1), (2, -1), (-1, 2), (3, -2), (-2, 3)):
        offsets |= {m * low + n * high, -(m * low + n * high)}
    # add even-order products, which leak through the LO's second harmonic
    offsets |= {high - low, low - high}
    return sorted(offsets)


def read_two_tone(time, signal):
    """Tone, product and floor amplitudes of I + jQ from a two-tone record.

    Returns the two tones' amplitudes, the product's at 300 kHz and the larger of the amplitudes at
    plus and minus FLOOR_OFFSET_HZ, where no product falls. The tones must fall above the LO.
    """
    frequencies = envelope_frequencies()
    amplitudes = dict(zip(frequencies, np.abs(tones_fit(time, signal, frequencies))))
    low, high = TWO_TONE_OFFSETS_HZ
    tones = (amplitudes[low], amplitudes[high])
    images = (amplitudes[-low], amplitudes[-high])
    if min(tones) == 0 or 20 * math.log10(min(tones) / max(max(images), 1e-300)) < LEAST_SIDE_RATIO_DB:
        raise MeasurementError("the tones do not stand above their images in I + jQ, so they are not above the LO")
    floor = max(amplitudes[FLOOR_OFFSET_HZ], amplitudes[-FLOOR_OFFSET_HZ])
    return tones, amplitudes[PRODUCT_OFFSET_HZ], floor


def workers(runs):
    """One worker a run, or fewer where MODEL_BENCH_WORKERS caps them."""
    return min(runs, int(os.environ.get("MODEL_BENCH_WORKERS", "0")) or runs)


def floor_margin_db(product, floor):
    """How far the product stands above the numerical floor, in dB."""
    if product <= 0:
        raise MeasurementError("the record holds no product at 300 kHz")
    return math.inf if floor == 0 else 20 * math.log10(product / floor)


def two_tone(arguments, base, top):
    tone_amplitude = model_fit.emf_peak(arguments.level)
    folder = base / f"two_tone_{-arguments.level:g}dbm"
    deck = write_deck(folder, "mixer_two_tone.sp", ["rig.sp", "lo_running.sp"], {"tone_amp": tone_amplitude}, top)

    # run the pair and the gain at 300 kHz side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers(2)) as pool:
        pair = pool.submit(simulate, deck, ["low_amp_v", "high_amp_v"])
        gain = pool.submit(tone_run, base, top)
        values = pair.result()
        compare_amplitude, transistor_gain = gain.result()

    # read the tones and the product from the LO-period means
    time, (i_out, q_out) = read_columns(folder / "baseband.txt", 2)
    time, (i_out, q_out) = period_means(time, [i_out, q_out], 1 / LO_HZ, TWO_TONE_START_S, TWO_TONE_STOP_S)
    tones, product, floor = read_two_tone(time, i_out + 1j * q_out)
    margin = floor_margin_db(product, floor)
    log(f"product {product * 1e3:.4f} mV, floor {floor * 1e3:.4f} mV, {margin:.1f} dB apart")
    if margin < LEAST_FLOOR_MARGIN_DB:
        raise MeasurementError(f"the product stands only {margin:.1f} dB above the numerical floor")
    drive = (values["low_amp_v"] + values["high_amp_v"]) / 2

    # print figures
    print(f"tone_dbm = {arguments.level:.2f}")
    print(f"gain_300k_db = {20 * math.log10(transistor_gain):.4f}")
    print(f"product_mv = {product * 1e3:.6f}")
    print(f"floor_mv = {floor * 1e3:.6f}")
    print(f"floor_margin_db = {margin:.2f}")
    print(f"iip3_dbm = {model_fit.intercept_dbm(arguments.level, drive, transistor_gain, product):.3f}")


def blocker_levels(arguments, base, top):
    levels = [float(word) for word in arguments.levels.split(",")]
    log(f"{len(levels) + 1} runs on {workers(len(levels) + 1)} workers")

    # run every level and the quiet reference side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers(len(levels) + 1)) as pool:
        runs = {level: pool.submit(blocker_run, base, top, f"{-level:g}dbm_above", level, BLOCKER_OFFSET_HZ) for level in levels}
        quiet = pool.submit(blocker_run, base, top, "quiet", None, BLOCKER_OFFSET_HZ)
        wait_for(list(runs.values()) + [quiet])

    # print each level's gain change and keep the table for the plot
    quiet_gain = quiet.result()[1]
    lines = []
    for level in levels:
        change = change_db(runs[level].result()[1], quiet_gain)
        print(f"change_{-level:g}dbm_db = {change:.4f}")
        lines.append(f"{level:g} {change:.4f}")
    (run_folder() / "blocker_levels.txt").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor records of the whole mixer beyond the model bench")
    records = parser.add_subparsers(dest="record", required=True)
    pair = records.add_parser("two_tone", help="two tones at 5.3 and 10.3 MHz above the LO, product at 300 kHz")
    pair.add_argument("--level", type=float, default=-20, help="available power of each tone in dBm")
    blocker = records.add_parser("blocker", help="gain change of a -40 dBm tone under a blocker 5 MHz above the LO")
    blocker.add_argument("--levels", default="-18,-15,-12,-9", help="blocker levels in dBm, with commas between them")
    arguments = parser.parse_args(argv)
    model_bench.LOG_NAME = "transistor_records"
    _, base, top = run_base()
    {"two_tone": two_tone, "blocker": blocker_levels}[arguments.record](arguments, base, top)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"transistor_records: {error}")
