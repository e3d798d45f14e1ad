"""Model parameter fits"""

import math

import numpy as np

from measure import MeasurementError

SOURCE_OHM = 100.0
CONVERSION = math.sqrt(2) / math.pi


def available_dbm(emf_peak):
    """Available power in dBm of a differential source of `emf_peak` volts peak behind 100 ohm."""
    if emf_peak <= 0:
        raise MeasurementError(f"the source amplitude {emf_peak:g} V is not positive")
    return 10 * math.log10(emf_peak**2 / (8 * SOURCE_OHM) / 1e-3)


def emf_peak(dbm):
    """Peak differential source voltage behind 100 ohm for an available power of `dbm`."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def phasors(samples, step, frequencies):
    """Complex amplitudes of a real, evenly sampled record at each frequency.

    The record must hold a whole number of periods of every frequency, so that the tones do not leak
    into one another.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 16:
        raise MeasurementError(f"the record holds {count} samples, fewer than 16")
    span = count * step
    time = step * np.arange(count)
    amplitudes = []
    for frequency in frequencies:
        periods = frequency * span
        if abs(periods - round(periods)) > 1e-6 * max(periods, 1):
            raise MeasurementError(f"the record of {span:g} s holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
        amplitudes.append(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * time)))
    return amplitudes


def envelope_amplitude(record, step, frequency):
    """Complex amplitude at `frequency` of a complex envelope record that holds whole periods of it."""
    record = np.asarray(record, dtype=complex)
    if record.size < 16:
        raise MeasurementError(f"the record holds {record.size} samples, fewer than 16")
    periods = frequency * record.size * step
    if abs(periods - round(periods)) > 1e-6 * max(abs(periods), 1):
        raise MeasurementError(f"the record holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    time = step * np.arange(record.size)
    return complex(np.mean(record * np.exp(-2j * np.pi * frequency * time)))


def intercept_dbm(tone_dbm, drive, gain, product):
    """Input third-order intercept in dBm of available power.

    `tone_dbm` and `drive` are each tone's available power and its amplitude at the block input,
    `gain` the small-signal gain at the product's frequency and `product` the product's output amplitude.
    """
    if product <= 0 or gain <= 0 or drive <= 0:
        raise MeasurementError("a two-tone intercept needs a positive drive, gain and product")
    return tone_dbm + 20 * math.log10(drive * gain / product) / 2


def two_tone_terms(low, high):
    """Envelope terms of a cubic stage under two tones of complex amplitudes `low` and `high`.

    For y = g1 x + g3 |x|^2 x, the tone at the low frequency is g1 low + g3 (|low|^2 + 2|high|^2) low
    and the product at twice the low frequency less the high one is g3 low^2 conj(high). The high side
    mirrors both. Returns, for the outputs (low tone, high tone, low product, high product), the
    factors of g1 and of g3.
    """
    return (
        (low, (abs(low) ** 2 + 2 * abs(high) ** 2) * low),
        (high, (abs(high) ** 2 + 2 * abs(low) ** 2) * high),
        (0, low**2 * np.conj(high)),
        (0, high**2 * np.conj(low)),
    )


def fit_cubic(levels):
    """Least-squares fit of the envelope coefficients g1 and g3 to two-tone records.

    `levels` holds, for each drive level, the input amplitudes (low, high) and the output amplitudes
    (low tone, high tone, low product, high product). Each equation is weighted by the size of its
    measured output, so that the small products count as much as the tones.
    """
    if len(levels) < 2:
        raise MeasurementError(f"the cubic fit needs two levels or more, and got {len(levels)}")
    rows, targets = [], []
    for (low, high), outputs in levels:
        if abs(low) == 0 or abs(high) == 0:
            raise MeasurementError("a two-tone record has a tone of zero amplitude")
        for (linear, cubic), measured in zip(two_tone_terms(low, high), outputs):
            if abs(measured) == 0:
                raise MeasurementError("a two-tone record has an output of zero amplitude")
            rows.append([linear / abs(measured), cubic / abs(measured)])
            targets.append(measured / abs(measured))
    solution, _, rank, _ = np.linalg.lstsq(np.array(rows, dtype=complex), np.array(targets, dtype=complex), rcond=None)
    if rank < 2:
        raise MeasurementError("the cubic fit is singular")
    return complex(solution[0]), complex(solution[1])


def cubic_intercept(linear, cubic):
    """Input amplitude of each tone at which the two-tone products would equal the tones, from g1 and g3."""
    if cubic == 0:
        return math.inf
    return math.sqrt(abs(linear) / abs(cubic))


def measured_intercept(low, high, outputs):
    """Two-tone intercept amplitude from one level's tones and products, both sides averaged."""
    tone = (abs(outputs[0]) + abs(outputs[1])) / 2
    product = (abs(outputs[2]) + abs(outputs[3])) / 2
    if product == 0:
        raise MeasurementError("a two-tone record has no third-order product")
    drive = (abs(low) + abs(high)) / 2
    return drive * math.sqrt(tone / product)


def turning_point(linear, cubic):
    """Input amplitude at which a compressive cubic reaches its peak, or infinity if it does not compress."""
    ratio = (cubic / linear).real
    if ratio >= 0:
        return math.inf
    return math.sqrt(-1 / (3 * ratio))


def fit_single_pole(frequency, response, highest):
    """Least-squares fit of R / (1 + j f / fp) to a complex response up to `highest` hertz.

    Returns R, fp and the largest error of the fit in dB over the fitted band.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    keep = frequency <= highest
    if np.count_nonzero(keep) < 4:
        raise MeasurementError(f"the response holds {np.count_nonzero(keep)} points up to {highest:g} Hz, fewer than 4")
    f, z = frequency[keep], response[keep]
    # solve z = R - j f z / fp, linear in R and 1/fp
    basis = np.column_stack([np.ones_like(f), -1j * f * z]) / np.abs(z)[:, None]
    solution, _, rank, _ = np.linalg.lstsq(basis, z / np.abs(z), rcond=None)
    if rank < 2:
        raise MeasurementError("the pole fit is singular")
    gain, inverse_pole = solution
    if inverse_pole.real <= 0 or abs(gain) == 0:
        raise MeasurementError("the response does not fall like a single pole")
    gain, pole = abs(gain), 1 / inverse_pole.real
    fitted = gain / (1 + 1j * f / pole)
    worst = float(np.max(np.abs(20 * np.log10(np.abs(fitted) / np.abs(z)))))
    return gain, pole, worst
