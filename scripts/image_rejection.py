"""Image rejection from LO-path windows and TIA gains"""

import argparse
import sys

from measure import MeasurementError, coefficient, image_rejection_db, quadrature_errors, read_columns, run_folder, window


def main(argv=None):
    parser = argparse.ArgumentParser(description="image rejection of one mismatch sample")
    parser.add_argument("--lo", type=float, required=True, help="LO frequency in Hz")
    parser.add_argument("--start", type=float, required=True, help="start of the window in s, whole LO periods to the end")
    parser.add_argument("--periods", type=int, required=True, help="LO periods in the window")
    arguments = parser.parse_args(argv)

    # read the run
    folder = run_folder()
    print(f"image_rejection: reading {folder}/windows.txt and {folder}/tia_gain.txt", file=sys.stderr)
    time, (i_current, q_current) = read_columns(folder / "windows.txt", 2)
    stop = arguments.start + arguments.periods / arguments.lo
    time, (i_current, q_current) = window(time, [i_current, q_current], arguments.start, stop)
    frequency, (i_real, i_imaginary, q_real, q_imaginary) = read_columns(folder / "tia_gain.txt", 4, least=1)

    # window fundamentals and baseband gains
    window_i = coefficient(time, i_current, arguments.lo)
    window_q = coefficient(time, q_current, arguments.lo)
    gain_i = complex(i_real[0], i_imaginary[0])
    gain_q = complex(q_real[0], q_imaginary[0])
    if min(abs(window_i), abs(window_q), abs(gain_i), abs(gain_q)) == 0:
        raise MeasurementError("a window fundamental or a TIA gain is zero")

    # print figures
    gain_error, phase_error = quadrature_errors(window_i, window_q, gain_i, gain_q)
    print(f"iq_gain_error_db = {gain_error:.4f}")
    print(f"iq_phase_error_deg = {phase_error:.4f}")
    print(f"irr_db = {image_rejection_db(window_i, window_q, gain_i, gain_q):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"image_rejection: {error}")
