"""Wanted and image sidebands of I + jQ"""

import argparse
import math
import sys

from measure import MeasurementError, period_means, read_columns, read_number, ratio_db, run_folder, tone_fit


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain and sideband ratio of a tone in I + jQ")
    parser.add_argument("--tone", type=float, required=True, help="baseband tone frequency in Hz")
    parser.add_argument("--lo", type=float, required=True, help="LO frequency in Hz, over whose periods the outputs are averaged")
    parser.add_argument("--start", type=float, required=True, help="start of the analysis window in s")
    parser.add_argument("--stop", type=float, required=True, help="end of the analysis window in s")
    arguments = parser.parse_args(argv)

    # read the run
    folder = run_folder()
    print(f"sideband: reading {folder}/baseband.txt", file=sys.stderr)
    time, (i_out, q_out) = read_columns(folder / "baseband.txt", 2)
    rf_amplitude = read_number(folder / "rf_amplitude.txt")
    if rf_amplitude <= 0:
        raise MeasurementError("the RF amplitude is not positive")
    time, (i_out, q_out) = period_means(time, [i_out, q_out], 1 / arguments.lo, arguments.start, arguments.stop)

    # fit the tone, its level and the settling tail
    wanted, image, settling = tone_fit(time, i_out + 1j * q_out, arguments.tone)
    i_amplitude = 2 * abs(tone_fit(time, i_out, arguments.tone)[0])
    q_amplitude = 2 * abs(tone_fit(time, q_out, arguments.tone)[0])

    # print figures
    print(f"gain_i_db = {20 * math.log10(i_amplitude / rf_amplitude):.4f}")
    print(f"gain_q_db = {20 * math.log10(q_amplitude / rf_amplitude):.4f}")
    print(f"gain_db = {20 * math.log10(abs(wanted) / rf_amplitude):.4f}")
    print(f"sideband_db = {ratio_db(wanted, image):.4f}")
    print(f"settling_ns = {settling * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"sideband: {error}")
