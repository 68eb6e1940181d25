import numpy as np


class MeasureError(Exception):
    pass


SAMPLES_PER_PERIOD = 8
CONDITION_LIMIT = 1e3


def amplitude_of(power_dbm, resistance=50.0):
    """Peak open-circuit voltage of a source with this available power."""
    return float(np.sqrt(8 * resistance * 1e-3 * 10 ** (power_dbm / 10)))


def tone_amplitudes(time, values, frequencies, start, stop):
    """Peak amplitude of each tone in the window, by a least-squares fit with a DC term."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the record holds a value that is not finite")
    if not np.all(frequencies > 0):
        raise MeasureError("tone frequencies must be positive")
    if not start < stop or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record "
                           f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    count = int(np.count_nonzero(inside))
    if count < SAMPLES_PER_PERIOD * (stop - start) * frequencies.max():
        raise MeasureError(f"{count} samples are too few for {frequencies.max() / 1e9:g} GHz")

    phase = 2 * np.pi * np.outer(time[inside], frequencies)
    basis = np.column_stack([np.ones(count), np.cos(phase), np.sin(phase)])
    if np.linalg.cond(basis) > CONDITION_LIMIT:
        raise MeasureError("the tones cannot be told apart in this window")
    solution = np.linalg.lstsq(basis, values[inside], rcond=None)[0]
    size = len(frequencies)
    return np.hypot(solution[1:1 + size], solution[1 + size:])


def transducer_gain_db(source_amplitude, output_amplitude):
    """Power gain from a source into an equal load, from the source's open-circuit amplitude."""
    if source_amplitude <= 0 or output_amplitude <= 0:
        raise MeasureError("amplitudes must be positive")
    return float(20 * np.log10(2 * output_amplitude / source_amplitude))


def intercept_dbm(input_dbm, fundamentals, products):
    """Input third-order intercept from two tones, the lower of the two sides.

    fundamentals holds the output at f1 and f2, products at 2 f1 - f2 and 2 f2 - f1.
    """
    fundamentals = np.asarray(fundamentals, dtype=float)
    products = np.asarray(products, dtype=float)
    if fundamentals.shape != (2,) or products.shape != (2,):
        raise MeasureError("two fundamentals and two products are needed")
    if np.any(fundamentals <= 0) or np.any(products <= 0):
        raise MeasureError("amplitudes must be positive")
    sides = input_dbm + 10 * np.log10(fundamentals / products)
    return float(sides.min())


def worst_error(errors):
    """Largest magnitude among the band errors, with its key."""
    if not errors:
        raise MeasureError("no band error to judge")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, abs(errors[key])
