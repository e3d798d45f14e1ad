"""Start-up settling time and settled levels"""

import argparse
import sys

import numpy as np

from measure import MeasurementError, final_value, read_columns, run_folder, settle_time

BLOCKS = ("bias", "gm", "tia_i", "tia_q")


def pair_list(text, option):
    """Parse LOW:HIGH or EDGE:END pairs separated by commas into (float, float) tuples, the second larger."""
    try:
        pairs = [tuple(float(word) for word in pair.split(":")) for pair in text.split(",")]
    except ValueError:
        raise MeasurementError(f"{option} {text!r} is not a list of pairs of numbers") from None
    if any(len(pair) != 2 or pair[0] >= pair[1] for pair in pairs):
        raise MeasurementError(f"{option} {text!r} holds a pair that is not two numbers with the second larger")
    return pairs


def block_floors(text):
    """Parse NAME=UA entries, one for every block."""
    floors = {}
    for entry in text.split(","):
        name, _, value = entry.partition("=")
        try:
            floors[name.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"--least-ua entry {entry!r} is not NAME=NUMBER") from None
    if sorted(floors) != sorted(BLOCKS):
        raise MeasurementError(f"--least-ua must name exactly {', '.join(BLOCKS)}")
    return floors


def faults(arguments, floors, time, current, outputs, inputs, blocks, edge, end):
    """Every way the settled state at the end of [edge, end) differs from a running design."""
    found = []
    if current < arguments.idle_ma:
        found.append(f"supply current {current:.3f} mA is below the idle {arguments.idle_ma} mA, so the bias never started")
    for name, block in zip(BLOCKS, blocks):
        level = final_value(time, block * 1e6, edge, end)
        if level < floors[name]:
            found.append(f"{name} draws {level:.2f} uA, below its least {floors[name]:g} uA")
    low, high = arguments.output_band
    levels = [final_value(time, output, edge, end) for output in outputs]
    for number, level in enumerate(levels):
        if not low <= level <= high:
            found.append(f"output {number + 1} settles at {level:.3f} V, outside {low:g} to {high:g} V")
    for number, signal in enumerate(inputs):
        common = (levels[2 * (number // 2)] + levels[2 * (number // 2) + 1]) / 2
        ratio = final_value(time, signal, edge, end) / common if common > 0 else np.inf
        if abs(ratio / arguments.input_ratio - 1) > arguments.ratio_tolerance:
            found.append(f"input {number + 1} settles at {ratio:.3f} of its output level, not {arguments.input_ratio:g}")
    return levels, found


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling time and settled levels after each start-up event")
    parser.add_argument("--windows", required=True, help="comma-separated EDGE:END pairs in s, one for each event")
    parser.add_argument("--idle-ma", type=float, required=True, help="least settled supply current of a live bias, in mA")
    parser.add_argument("--least-ua", required=True, help="least settled current of each block, as bias=UA,gm=UA,tia_i=UA,tia_q=UA")
    parser.add_argument("--output-band", required=True, help="LOW:HIGH band of every settled output, in V")
    parser.add_argument("--input-ratio", type=float, required=True, help="settled input over its TIA's output level")
    parser.add_argument("--ratio-tolerance", type=float, default=0.1, help="share by which that ratio may differ")
    parser.add_argument("--current-tolerance", type=float, default=0.02, help="share of the settled current")
    parser.add_argument("--voltage-tolerance", type=float, default=0.01, help="output band in V")
    arguments = parser.parse_args(argv)
    windows = pair_list(arguments.windows, "--windows")
    arguments.output_band = pair_list(arguments.output_band, "--output-band")[0]
    floors = block_floors(arguments.least_ua)

    # read the run
    folder = run_folder()
    print(f"settle: reading {folder}/startup.txt", file=sys.stderr)
    time, columns = read_columns(folder / "startup.txt", 13)
    supply, outputs, inputs, blocks = columns[0], columns[1:5], columns[5:9], columns[9:13]

    # measure each event up to the next
    worst = 0.0
    for number, (edge, end) in enumerate(windows, 1):
        current = final_value(time, supply * 1e3, edge, end)
        current_time = settle_time(time, supply * 1e3, edge, end, arguments.current_tolerance * abs(current))
        output_time = max(settle_time(time, output, edge, end, arguments.voltage_tolerance) for output in outputs)
        levels, found = faults(arguments, floors, time, current, outputs, inputs, blocks, edge, end)
        shown = ", ".join(f"{level:.3f}" for level in levels)
        print(f"settle: event {number} at {edge * 1e6:g} us: current {current:.3f} mA after {current_time * 1e6:.3f} us, "
              f"outputs {shown} V after {output_time * 1e6:.3f} us", file=sys.stderr)

        # a wrong settled state counts as never settling
        for fault in found:
            print(f"settle: event {number}: {fault}", file=sys.stderr)
        if found:
            current_time = output_time = end - edge
        print(f"event{number}_current_us = {current_time * 1e6:.4f}")
        print(f"event{number}_outputs_us = {output_time * 1e6:.4f}")
        print(f"event{number}_faults = {len(found)}")
        worst = max(worst, current_time, output_time)

    print(f"settle_us = {worst * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"settle: {error}")
