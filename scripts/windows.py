"""LO gate clocks and window gaps"""

import argparse
import sys

import numpy as np

from measure import MeasurementError, read_columns, run_folder, window

PHASES = ("ip", "in", "qp", "qn")

# Window handovers in LO order: (closing window, opening window, gate that closes it, gate that opens the next).
# W0 = ip.qn, W1 = qp.ip, W2 = in.qp, W3 = qn.in; each window opens on its RF-side gate and closes on
# its baseband-side gate.
HANDOVERS = (
    ("01", "qn", "qp"),
    ("12", "ip", "in"),
    ("23", "qp", "qn"),
    ("30", "in", "ip"),
)


def crossings(time, signal, level, rising):
    """Times at which `signal` crosses `level` upward (rising) or downward, by linear interpolation."""
    above = signal > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = signal[found], signal[found + 1]
    return time[found] + (level - start) / (stop - start) * (time[found + 1] - time[found])


def edge_times(time, signal, low, high, rising):
    """10 to 90 % times of every complete edge in the record."""
    near, far = (0.1, 0.9) if rising else (0.9, 0.1)
    first = crossings(time, signal, low + near * (high - low), rising)
    last = crossings(time, signal, low + far * (high - low), rising)
    times = []
    for start in first:
        later = last[last > start]
        if later.size:
            times.append(later[0] - start)
    return np.array(times)


def gate_figures(time, signal, phase, periods, least_swing):
    """Duty cycle at mid-swing, and mean rise and fall times, of one gate clock."""
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low < least_swing:
        raise MeasurementError(f"gate {phase} swings {high - low:.3f} V, less than {least_swing:.3f} V, so it does not switch")
    middle = (low + high) / 2
    rises = crossings(time, signal, middle, True)
    falls = crossings(time, signal, middle, False)
    if abs(rises.size - periods) > 1 or abs(falls.size - periods) > 1:
        raise MeasurementError(f"gate {phase} crosses mid-swing {rises.size} times up and {falls.size} times down in {periods} periods")
    duty = np.trapezoid((signal > middle).astype(float), time) / (time[-1] - time[0])
    rise = edge_times(time, signal, low, high, True)
    fall = edge_times(time, signal, low, high, False)
    if rise.size == 0 or fall.size == 0:
        raise MeasurementError(f"gate {phase} has no complete rising or falling edge in the record")
    return 100 * duty, float(np.mean(rise)), float(np.mean(fall))


def handover_gap(time, closing, opening, threshold, period):
    """Mean time from the closing gate's fall through `threshold` to the opening gate's nearest rise through it.

    Positive is a gap, in which neither window conducts; negative is an overlap, in which both do.
    """
    falls = crossings(time, closing, threshold, False)
    rises = crossings(time, opening, threshold, True)
    gaps = []
    for fall in falls:
        if rises.size == 0:
            break
        nearest = rises[np.argmin(np.abs(rises - fall))]
        if abs(nearest - fall) < period / 4:
            gaps.append(nearest - fall)
    if not gaps:
        raise MeasurementError(f"no handover within a quarter period at {threshold:.3f} V")
    return float(np.mean(gaps))


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty, edges and window gaps of the four LO gate clocks")
    parser.add_argument("--lo", type=float, required=True, help="LO frequency in Hz")
    parser.add_argument("--start", type=float, required=True, help="start of the window in s, whole LO periods to the end")
    parser.add_argument("--periods", type=int, required=True, help="LO periods in the window")
    parser.add_argument("--threshold", type=float, required=True, help="gate level in V at which a handover is timed")
    arguments = parser.parse_args(argv)
    if arguments.lo <= 0 or arguments.periods < 1 or arguments.threshold <= 0:
        raise MeasurementError("the LO frequency, the period count and the threshold must be positive")

    # read the gate clocks
    folder = run_folder()
    print(f"windows: reading {folder}/gates.txt", file=sys.stderr)
    period = 1 / arguments.lo
    time, gates = read_columns(folder / "gates.txt", 4)
    time, gates = window(time, gates, arguments.start, arguments.start + arguments.periods * period)
    gates = dict(zip(PHASES, gates))

    # duty and edges of each gate
    swing = max(float(np.max(signal)) for signal in gates.values())
    for phase in PHASES:
        print(f"windows: gate {phase}", file=sys.stderr)
        duty, rise, fall = gate_figures(time, gates[phase], phase, arguments.periods, swing / 2)
        print(f"gate_duty_{phase}_pct = {duty:.3f}")
        print(f"gate_rise_{phase}_ps = {rise * 1e12:.2f}")
        print(f"gate_fall_{phase}_ps = {fall * 1e12:.2f}")

    # gaps between adjacent windows
    gaps = []
    for name, closing, opening in HANDOVERS:
        print(f"windows: handover {name}, {closing} closes and {opening} opens", file=sys.stderr)
        gap = handover_gap(time, gates[closing], gates[opening], arguments.threshold, period)
        gaps.append(gap)
        print(f"window_gap_{name}_ps = {gap * 1e12:.2f}")
    print(f"window_threshold_v = {arguments.threshold:.3f}")
    print(f"window_gap_ps = {min(gaps) * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"windows: {error}")
