"""Mixer measurements"""

import math
import os
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def read_columns(path, pairs, least=2):
    """Read an ngspice wrdata file of `pairs` vectors, each written as a scale column and a value column."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 2 * pairs:
            raise MeasurementError(f"{path}:{number}: {len(values)} columns where {2 * pairs} were expected")
        rows.append(values)
    if len(rows) < least:
        raise MeasurementError(f"{path} holds {len(rows)} rows, fewer than {least}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: the scale column does not rise")
    return scale, [table[:, 2 * k + 1] for k in range(pairs)]


def read_number(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    words = path.read_text().split()
    try:
        value = float(words[0])
    except (IndexError, ValueError):
        raise MeasurementError(f"{path} does not hold a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path} does not hold a finite number")
    return value


def window(time, values, start, stop):
    """The samples within [start, stop], which must lie inside the record."""
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasurementError(f"the window {start:g} to {stop:g} s is not inside the record, {time[0]:g} to {time[-1]:g} s")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 8:
        raise MeasurementError(f"the window {start:g} to {stop:g} s holds fewer than 8 samples")
    return time[keep], [value[keep] for value in values]


def coefficient(time, signal, frequency):
    """Complex Fourier coefficient of `signal` at `frequency` over its record: mean of signal * exp(-j w t)."""
    phase = np.exp(-2j * np.pi * frequency * time)
    span = time[-1] - time[0]
    return np.trapezoid(signal * phase, time) / span


def tone_fit(time, signal, frequency):
    """Least-squares fit of a + b t + c exp(j w t) + d exp(-j w t) to `signal`, real or complex.

    Returns (c, d). The record may hold part of a period only; a level and a straight drift are fitted
    with the tone, so a settling tail does not leak into it. For a real signal, c is half the tone's
    complex amplitude, the same as the projection that `coefficient` gives over whole periods.
    """
    if frequency <= 0:
        raise MeasurementError(f"the tone frequency {frequency:g} Hz is not positive")
    centre = (time[0] + time[-1]) / 2
    span = time[-1] - time[0]
    if span * frequency < 0.25:
        raise MeasurementError(f"the record of {span:g} s holds less than a quarter period of {frequency:g} Hz")
    turn = np.exp(2j * np.pi * frequency * time)
    basis = np.column_stack([np.ones_like(time), (time - centre) / span, turn, np.conj(turn)])
    solution, _, rank, _ = np.linalg.lstsq(basis.astype(complex), np.asarray(signal, dtype=complex), rcond=None)
    if rank < 4:
        raise MeasurementError("the tone fit is singular over this record")
    return solution[2], solution[3]


def sidebands(time, i_out, q_out, frequency):
    """Coefficients of I + jQ at +frequency (wanted) and -frequency (image)."""
    complex_out = i_out + 1j * q_out
    return coefficient(time, complex_out, frequency), coefficient(time, complex_out, -frequency)


def ratio_db(wanted, unwanted):
    if unwanted == 0:
        return math.inf
    return 20 * math.log10(abs(wanted) / abs(unwanted))


def image_rejection_db(window_i, window_q, gain_i, gain_q):
    """Image rejection of a quadrature path.

    window_i and window_q are the complex fundamentals of the I and Q conduction patterns (W0 - W2 and
    W3 - W1), gain_i and gain_q the complex baseband gains. A tone above the LO gives I = Re(a_i exp(jwt))
    and Q = Re(a_q exp(jwt)) with a = gain * conj(window); I + jQ then holds (a_i + j a_q)/2 at +w and
    conj(a_i - j a_q)/2 at -w.
    """
    a_i = gain_i * np.conj(window_i)
    a_q = gain_q * np.conj(window_q)
    return ratio_db(a_i + 1j * a_q, a_i - 1j * a_q)


def quadrature_errors(window_i, window_q, gain_i, gain_q):
    """Gain ratio in dB and phase error in degrees of Q against I, where Q ideally lags I by 90 degrees."""
    a_i = gain_i * np.conj(window_i)
    a_q = gain_q * np.conj(window_q)
    relative = a_q / a_i * 1j
    return 20 * math.log10(abs(relative)), math.degrees(np.angle(relative))


def final_value(time, signal, edge, end):
    """Mean of `signal` over the last tenth of [edge, end)."""
    keep = (time >= end - 0.1 * (end - edge)) & (time < end)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"the end of the interval {edge:g} to {end:g} s holds fewer than 2 samples")
    return float(np.mean(signal[keep]))


def settle_time(time, signal, edge, end, tolerance):
    """Time from `edge` until `signal` stays within `tolerance` of its final value in [edge, end)."""
    keep = (time >= edge) & (time < end)
    if np.count_nonzero(keep) < 8:
        raise MeasurementError(f"the interval {edge:g} to {end:g} s holds fewer than 8 samples")
    times, values = time[keep], signal[keep]
    final = final_value(time, signal, edge, end)
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == times.size - 1:
        return end - edge
    return float(times[outside[-1] + 1] - edge)
