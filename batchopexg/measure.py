"""Figures computed from the bench waveforms and spectra."""

import math

import numpy as np


class MeasureError(Exception):
    """A figure that can't be computed from the data given."""


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the names in `columns` (the scale
    first). Every value must parse as a finite number.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error

    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    header, rows = lines[0], lines[1:]
    if len(header) != len(columns):
        raise MeasureError(f"{path}: header {header} does not match {columns}")

    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(columns)}


def _check_window(t, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    if len(t) < 2 or t[0] > start or t[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"data from {t[0] if len(t) else None} to "
                           f"{t[-1] if len(t) else None} does not cover {start} to {stop}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")


def _clip(t, v, start, stop):
    """Samples within [start, stop], with both ends interpolated."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return times, values


def average(t, v, start, stop):
    """Time average of v over [start, stop], trapezoidal."""
    _check_window(t, start, stop)
    times, values = _clip(t, v, start, stop)
    return np.trapezoid(values, times) / (stop - start)


def period_average(t, v, stop, period, count):
    """Average over `count` whole periods that end at `stop`."""
    if count < 1:
        raise MeasureError("at least one period is needed")
    return average(t, v, stop - count * period, stop)


def fourier(t, v, frequency, start, stop):
    """Complex amplitude of v at `frequency` over whole periods [start, stop].

    A cosine of amplitude A and phase p returns A exp(j p).
    """
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"window holds {cycles} periods, not a whole number")
    _check_window(t, start, stop)
    times, values = _clip(t, v, start, stop)
    kernel = np.exp(-2j * math.pi * frequency * times)
    return 2 * np.trapezoid(values * kernel, times) / (stop - start)


def signed_db(ratio):
    """20 log10 |ratio|, negated when the ratio is negative."""
    if not np.isfinite(ratio) or ratio == 0:
        raise MeasureError(f"gain ratio {ratio} has no dB value")
    return math.copysign(20 * math.log10(abs(ratio)), ratio)


def phase_gain_db(response):
    """Gain in dB of a complex response, negated when it is inverting.

    An in-phase response (|phase| < 90 degrees) counts as positive.
    """
    phase = math.degrees(np.angle(response))
    ratio = abs(response) if abs(phase) < 90 else -abs(response)
    return signed_db(ratio)


def edges(t, v, level, rising):
    """Times at which v crosses level upwards (rising) or downwards, interpolated."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def first_pulse(t, v, level, start):
    """Start and end of the first pulse of v above level that begins after start."""
    rising = edges(t, v, level, True)
    rising = rising[rising > start]
    if len(rising) == 0:
        raise MeasureError(f"no pulse above {level:g} after {start:g}")
    falling = edges(t, v, level, False)
    falling = falling[falling > rising[0]]
    if len(falling) == 0:
        raise MeasureError(f"the pulse from {rising[0]:g} does not end")
    return rising[0], falling[0]


def settle_time(t, v, final, tolerance, start, hold):
    """Time after `start` from which v stays within tolerance * |final| of final.

    The waveform must be seen inside the band for at least `hold` before the
    run ends, or it is not taken as settled.
    """
    if final == 0 or tolerance <= 0:
        raise MeasureError("settling needs a nonzero final value and tolerance")
    _check_window(t, start, t[-1])
    band = tolerance * abs(final)
    after = t >= start
    outside = np.nonzero(after & (np.abs(v - final) > band))[0]
    settled = start if len(outside) == 0 else t[min(outside[-1] + 1, len(t) - 1)]
    if t[-1] - settled < hold:
        raise MeasureError("the waveform has not settled by the end of the run")
    return settled - start


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first fall of |T| through 1.

    T is the return ratio of a negative feedback loop, positive at low frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(loop_gain):
        raise MeasureError("loop gain data is missing")
    if not np.all(np.isfinite(loop_gain)) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop gain data is garbled")
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(crossings) == 0:
        raise MeasureError("|T| never falls through 1")
    index = crossings[0]

    # where the loop gain peaks, a negative loop lies between 0 and -90 degrees
    # (a resistive feedback path into a capacitive input gives -90); a
    # positive one lies near 180 or +90
    peak = np.argmax(magnitude[:index + 1])
    if abs(np.degrees(np.angle(loop_gain[peak])) + 45) >= 90:
        raise MeasureError(f"phase {np.degrees(np.angle(loop_gain[peak])):.0f} deg at the peak "
                           "of |T|: the loop is not negative")
    phase = phase - 360 * round(phase[peak] / 360)
    fraction = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return 180.0 + crossing_phase


def double_injection(voltage_loop, current_loop):
    """Loop gain T from Middlebrook's voltage and current injections at one break.

    voltage_loop is -v(driver side) / v(load side) under a series voltage;
    current_loop is the current into the driver over the current into the load
    under a shunt current. Neither needs the driver to be stiff against the load.
    """
    tv = np.asarray(voltage_loop, dtype=complex)
    ti = np.asarray(current_loop, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError("voltage and current injections differ in length")
    denominator = tv + ti + 2
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))) or np.any(denominator == 0):
        raise MeasureError("injection data is garbled")
    return (tv * ti - 1) / denominator


def power_spectrum(frequency, density):
    """Power density at any frequency inside the data, interpolated on log-log axes from V/rtHz samples."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise MeasureError("noise data is missing")
    if not np.all(np.isfinite(density)) or np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise data is garbled")

    def spectrum(at):
        at = np.asarray(at, dtype=float)
        if at.min() < frequency[0] * (1 - 1e-9) or at.max() > frequency[-1] * (1 + 1e-9):
            raise MeasureError(f"noise data does not reach {at.min():g} to {at.max():g} Hz")
        return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density ** 2)))

    return spectrum


def harmonic_noise(frequency, density, chop_frequency, highest=15):
    """White floor of a chopped amplifier from its unchopped input noise.

    density is the input-referred voltage noise in V/rtHz. The chopped floor is
    sqrt(sum over odd k <= highest of 8 / (pi^2 k^2) S(k f_chop)), with S the
    power density interpolated on a log-log scale.
    """
    orders = np.arange(1, highest + 1, 2)
    power = power_spectrum(frequency, density)(orders * chop_frequency)
    weights = 8 / (math.pi ** 2 * orders ** 2)
    return math.sqrt(np.sum(weights * power))


def worst(values, key=abs):
    """The value that is largest by `key`."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick from")
    return max(values, key=key)
