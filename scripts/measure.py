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


def period_means(time, values, period, start, stop):
    """Means of each value over every whole period from `start` to `stop`, by the trapezoid rule.

    Returns the middle of each period and the means. The samples may be unevenly spaced.
    """
    count = int(math.floor((stop - start) / period * (1 + 1e-9)))
    if count < 8:
        raise MeasurementError(f"the window {start:g} to {stop:g} s holds {count} periods of {period:g} s, fewer than 8")
    if start < time[0] or start + count * period > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"the window {start:g} to {stop:g} s is not inside the record, {time[0]:g} to {time[-1]:g} s")
    edges = start + period * np.arange(count + 1)
    means = []
    for value in values:
        # integrate to every sample and to every edge
        running = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
        at_edges = np.interp(edges, time, running)
        # correct the linear interpolation of the integral inside the sample that holds each edge
        index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, len(time) - 2)
        fraction = (edges - time[index]) / (time[index + 1] - time[index])
        slope = value[index + 1] - value[index]
        at_edges += (time[index + 1] - time[index]) * slope * fraction * (fraction - 1) / 2
        means.append(np.diff(at_edges) / period)
    return (edges[:-1] + edges[1:]) / 2, means


def coefficient(time, signal, frequency):
    """Complex Fourier coefficient of `signal` at `frequency` over its record: mean of signal * exp(-j w t)."""
    phase = np.exp(-2j * np.pi * frequency * time)
    span = time[-1] - time[0]
    return np.trapezoid(signal * phase, time) / span


def tone_fit(time, signal, frequency, settling=(30e-9, 1e-6)):
    """Least-squares fit of a + c exp(j w t) + d exp(-j w t) + e exp(-(t - t0) / tau) to `signal`.

    Returns (c, d, tau). The signal may be real or complex, and the record may hold part of a period
    only. The exponential is the tail of the loop that settles after the tone starts, and its time
    constant tau is searched within `settling`. For a real signal, c is half the tone's complex
    amplitude, the same as the projection that `coefficient` gives over whole periods.
    """
    if frequency <= 0:
        raise MeasurementError(f"the tone frequency {frequency:g} Hz is not positive")
    span = time[-1] - time[0]
    if span * frequency < 0.25:
        raise MeasurementError(f"the record of {span:g} s holds less than a quarter period of {frequency:g} Hz")
    signal = np.asarray(signal, dtype=complex)
    turn = np.exp(2j * np.pi * frequency * time)

    def solve(tau):
        tail = np.exp(-(time - time[0]) / tau)
        basis = np.column_stack([np.ones_like(time), turn, np.conj(turn), tail]).astype(complex)
        solution, _, rank, _ = np.linalg.lstsq(basis, signal, rcond=None)
        if rank < 4:
            raise MeasurementError("the tone fit is singular over this record")
        return solution, float(np.sum(np.abs(signal - basis @ solution) ** 2))

    # search the time constant
    # A coarse logarithmic grid finds the valley, and golden sections close on its floor.
    grid = np.geomspace(settling[0], settling[1], 61)
    errors = [solve(tau)[1] for tau in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if solve(left)[1] < solve(right)[1]:
            high = right
        else:
            low = left
    tau = (low + high) / 2
    solution = solve(tau)[0]

    # refuse a tail at the end of the search range
    # A tail that large and that far from the loop's time constant would bias the tone.
    at_edge = tau < settling[0] * 1.05 or tau > settling[1] / 1.05
    if at_edge and abs(solution[3]) > 1e-3 * max(abs(solution[1]), abs(solution[2])):
        raise MeasurementError(f"the settling tail's time constant runs to {tau:g} s, the end of its search range")
    return solution[1], solution[2], tau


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


def tones_fit(time, signal, frequencies, settling=(30e-9, 1e-6)):
    """Least-squares fit of a sum of complex tones and one settling tail to a complex record.

    The record holds sum(c_k exp(j w_k t)) + e exp(-(t - t0) / tau), with every frequency given and
    tau searched within `settling`. Returns the complex amplitudes c_k in the order of `frequencies`.
    The record need not hold whole periods, but it must be long enough to part the closest pair.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=complex)
    if time.size != signal.size or time.size < 4 * len(frequencies):
        raise MeasurementError(f"the record holds {time.size} samples for {len(frequencies)} tones")
    frequencies = np.asarray(frequencies, dtype=float)
    gaps = np.diff(np.sort(frequencies))
    span = time[-1] - time[0]
    if np.any(gaps * span < 0.9):
        raise MeasurementError(f"the record of {span:g} s is too short to part tones {gaps.min():g} Hz apart")
    turns = np.exp(2j * np.pi * np.outer(time, frequencies))

    def solve(tau):
        basis = np.column_stack([turns, np.exp(-(time - time[0]) / tau)])
        solution, _, rank, _ = np.linalg.lstsq(basis, signal, rcond=None)
        if rank < basis.shape[1]:
            raise MeasurementError("the tone fit is singular over this record")
        return solution, float(np.sum(np.abs(signal - basis @ solution) ** 2))

    # search the time constant on a logarithmic grid, then by golden sections
    grid = np.geomspace(settling[0], settling[1], 41)
    errors = [solve(tau)[1] for tau in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(30):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if solve(left)[1] < solve(right)[1]:
            high = right
        else:
            low = left
    return solve((low + high) / 2)[0][:-1]
