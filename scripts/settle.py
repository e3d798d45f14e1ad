"""Start-up settling time"""

import argparse
import sys

from measure import MeasurementError, final_value, read_columns, run_folder, settle_time


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling time of the supply current and the outputs after each start-up event")
    parser.add_argument("--windows", required=True, help="comma-separated EDGE:END pairs in s, one for each event")
    parser.add_argument("--idle-ma", type=float, required=True, help="least settled supply current of a live bias, in mA")
    parser.add_argument("--current-tolerance", type=float, default=0.02, help="share of the settled current")
    parser.add_argument("--voltage-tolerance", type=float, default=0.01, help="output band in V")
    arguments = parser.parse_args(argv)
    try:
        windows = [tuple(float(word) for word in pair.split(":")) for pair in arguments.windows.split(",")]
    except ValueError:
        raise MeasurementError(f"--windows {arguments.windows!r} is not a list of EDGE:END pairs") from None
    if any(len(pair) != 2 or pair[0] >= pair[1] for pair in windows):
        raise MeasurementError(f"--windows {arguments.windows!r} holds a pair that is not EDGE:END with END later")

    # read the run
    folder = run_folder()
    print(f"settle: reading {folder}/startup.txt", file=sys.stderr)
    time, (supply, *outputs) = read_columns(folder / "startup.txt", 5)

    # measure each event up to the next
    worst = 0.0
    for number, (edge, end) in enumerate(windows, 1):
        current = final_value(time, supply * 1e3, edge, end)
        current_time = settle_time(time, supply * 1e3, edge, end, arguments.current_tolerance * abs(current))
        if current < arguments.idle_ma:
            print(f"settle: event {number} ends at {current:.3f} mA, below the idle {arguments.idle_ma} mA, so the bias never started",
                  file=sys.stderr)
            current_time = end - edge
        output_time = max(settle_time(time, output, edge, end, arguments.voltage_tolerance) for output in outputs)
        levels = ", ".join(f"{final_value(time, output, edge, end):.3f}" for output in outputs)
        print(f"settle: event {number} at {edge * 1e6:g} us: current {current:.3f} mA after {current_time * 1e6:.3f} us, "
              f"outputs {levels} V after {output_time * 1e6:.3f} us", file=sys.stderr)
        print(f"event{number}_current_us = {current_time * 1e6:.4f}")
        print(f"event{number}_outputs_us = {output_time * 1e6:.4f}")
        worst = max(worst, current_time, output_time)

    print(f"settle_us = {worst * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"settle: {error}")
