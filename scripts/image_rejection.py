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
    print(f"image_rejection: reading {folder}/windows_positive.txt, windows_negative.txt and tia_gain.txt", file=sys.stderr)
    stop = arguments.start + arguments.periods / arguments.lo
    fundamentals = []
    for name in ("windows_positive.txt", "windows_negative.txt"):
        time, currents = read_columns(folder / name, 2)
        time, currents = window(time, currents, arguments.start, stop)
        fundamentals.append([coefficient(time, current, arguments.lo) for current in currents])
    frequency, (i_real, i_imaginary, q_real, q_imaginary) = read_columns(folder / "tia_gain.txt", 4, least=1)

    # window fundamentals and baseband gains
    # Half the difference of the two signs drops the LO charge that reaches the baseband whatever the RF current.
    window_i = (fundamentals[0][0] - fundamentals[1][0]) / 2
    window_q = (fundamentals[0][1] - fundamentals[1][1]) / 2
    gain_i = complex(i_real[0], i_imaginary[0])
    gain_q = complex(q_real[0], q_imaginary[0])
    if min(abs(window_i), abs(window_q), abs(gain_i), abs(gain_q)) == 0:
        raise MeasurementError("a window fundamental or a TIA gain is zero")

    # print figures
    gain_error, phase_error = quadrature_errors(window_i, window_q, gain_i, gain_q)
    window_gain_error, window_phase_error = quadrature_errors(window_i, window_q, 1.0, 1.0)
    print(f"window_gain_error_db = {window_gain_error:.4f}")
    print(f"window_phase_error_deg = {window_phase_error:.4f}")
    print(f"tia_gain_error_db = {gain_error - window_gain_error:.4f}")
    print(f"tia_phase_error_deg = {phase_error - window_phase_error:.4f}")
    print(f"iq_gain_error_db = {gain_error:.4f}")
    print(f"iq_phase_error_deg = {phase_error:.4f}")
    print(f"irr_db = {image_rejection_db(window_i, window_q, gain_i, gain_q):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"image_rejection: {error}")
