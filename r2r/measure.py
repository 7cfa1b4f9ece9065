# ---------------------------------------------------------------------------
# measure.py  figures computed from bench waveforms
# ---------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(ValueError):
    """The record cannot establish the figure, so no figure is printed."""


def _finite(*arrays):
    for array in arrays:
        if len(array) == 0 or not np.all(np.isfinite(array)):
            raise MeasureError("empty record or a value that is not a number")


# ---------------------------------------------------------------- loop gain

def double_injection(vx, vy, ix, iy):
    """Loop gain from Middlebrook's two injections at one break.

    vx, vy: voltages on the amplifier and return sides under voltage
    injection; ix, iy: currents from the injection node into the two sides
    under current injection.
    """
    tv = -vy / vx
    ti = iy / ix
    return (tv * ti - 1) / (tv + ti + 2)


def loop_margin(frequency, loop_gain):
    """Unity-gain frequency (Hz) and phase margin (deg) of a loop gain that
    is positive at low frequency. Exactly one 0 dB crossing is required."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    _finite(frequency, loop_gain.real, loop_gain.imag)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise over at least three points")

    magnitude = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 100:
        raise MeasureError(f"loop gain starts at {phase[0]:.0f} deg, so its sign is wrong")

    above = magnitude > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) != 1:
        raise MeasureError(f"{len(crossings)} crossings of 0 dB, not exactly one")
    k = crossings[0]

    # interpolate on log frequency
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_f = math.log10(frequency[k]) + share * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    return 10 ** log_f, 180 + phase_at


# ---------------------------------------------------------------- transients

def window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _finite(time, value)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the record ({time[0]:g} to {time[-1]:g} s) does not cover {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise MeasureError("fewer than five samples in the window")
    return time[inside], value[inside]


def final_value(time, value, start, stop, flat=0.25e-3):
    """Time-weighted mean of the last 20% of [start, stop], which must stay
    within flat (peak to peak)."""
    t, v = window(time, value, stop - 0.2 * (stop - start), stop)
    spread = v.max() - v.min()
    if spread > flat:
        raise MeasureError(f"final window moves by {spread * 1e3:.3g} mV")
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def settling_time(time, value, start, stop, band=1e-3, flat=0.25e-3):
    """Time from start until value last leaves final +- band, and the final
    value. The run must last three times the time it measures."""
    final = final_value(time, value, start, stop, flat)
    t, v = window(time, value, start, stop)
    outside = np.flatnonzero(np.abs(v - final) > band)
    if len(outside) == 0:
        return 0.0, final
    k = outside[-1]
    if k == len(t) - 1:
        raise MeasureError("still outside the band at the end of the window")

    # interpolate the exit into the band
    error_before = abs(v[k] - final) - band
    error_after = abs(v[k + 1] - final) - band
    share = error_before / (error_before - error_after)
    settled_at = t[k] + share * (t[k + 1] - t[k]) - start
    if 3 * settled_at > stop - start:
        raise MeasureError("the window is shorter than three times the settling time")
    return float(settled_at), final


def entry_time(time, value, target, band):
    """Last time that value enters target +- band. It must end inside."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _finite(time, value)
    outside = np.flatnonzero(np.abs(value - target) > band)
    if len(outside) and outside[-1] == len(time) - 1:
        raise MeasureError(f"ends at {value[-1]:.6g}, outside {target:.6g} +- {band:.3g}")
    if len(outside) == 0:
        return float(time[0])
    return float(time[outside[-1] + 1])


# ---------------------------------------------------------------- sweeps

def variation_pct(values, expected):
    """(max - min) / mean in percent, only when every point is there."""
    values = np.asarray(values, dtype=float)
    if len(values) != expected:
        raise MeasureError(f"{len(values)} points, not {expected}")
    _finite(values)
    if np.any(values <= 0):
        raise MeasureError("a gm that is not positive")
    return float((values.max() - values.min()) / values.mean() * 100)


# ---------------------------------------------------------------- spectra

def worst_harmonic_dbc(time, value, frequency, start, periods, harmonics=5):
    """Largest of harmonics 2 to N against the fundamental, from a record
    resampled on an integer number of periods."""
    stop = start + periods / frequency
    t, v = window(time, value, start, stop)
    points = 64 * periods
    grid = start + np.arange(points) * (stop - start) / points
    samples = np.interp(grid, t, v)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    if len(spectrum) <= harmonics * periods:
        raise MeasureError("too few samples for the harmonics asked")
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError("no fundamental")
    worst = max(spectrum[n * periods] for n in range(2, harmonics + 1))
    return float(20 * np.log10(worst / fundamental))
