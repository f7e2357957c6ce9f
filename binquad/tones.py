# ------------------------------------------------------------------
# tones.py   coherent single-bin tone amplitudes from transients
# ------------------------------------------------------------------

import numpy as np


class MeasureError(Exception):
    """A measurement that the record cannot support."""


# A window is whole when every frequency fits it to this fraction of a period.
COHERENCE_TOLERANCE = 1e-6

# Uniform samples for each period of the highest frequency, and the least
# number of raw points a period of it must have.
SAMPLES_PER_PERIOD = 64
MIN_RAW_POINTS_PER_PERIOD = 8


def check_coherent(frequencies, window):
    for frequency in frequencies:
        if frequency <= 0:
            raise MeasureError(f"frequency {frequency:g} Hz is not positive")
        cycles = frequency * window
        if abs(cycles - round(cycles)) > COHERENCE_TOLERANCE * max(1.0, cycles):
            raise MeasureError(f"window of {window:g} s holds {cycles:.6g} periods of"
                               f" {frequency:g} Hz, not a whole number")


def last_window(time, signal, window):
    """The last stretch of the record that is exactly one window long."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError("time and signal vectors differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time vector is not monotonic")
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, signal = time[keep], signal[keep]
    if len(time) < 2 or time[-1] - time[0] < window * (1 - 1e-9):
        span = time[-1] - time[0] if len(time) else 0.0
        raise MeasureError(f"record of {span:g} s is shorter than the {window:g} s window")
    return time[-1] - window, time, signal


def resample(time, signal, start, window, count):
    """Cubic interpolation of a non-uniform record onto count uniform points."""
    grid = start + window * np.arange(count) / count
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 1, len(time) - 3)
    # Lagrange cubic through the two raw points on either side of each grid point
    nodes = [index - 1, index, index + 1, index + 2]
    result = np.zeros(count)
    for j, node_j in enumerate(nodes):
        weight = np.ones(count)
        for k, node_k in enumerate(nodes):
            if k != j:
                weight *= (grid - time[node_k]) / (time[node_j] - time[node_k])
        result += weight * signal[node_j]
    return grid, result


def tone_amplitudes(time, signal, frequencies, window, coherent_with=()):
    """Peak amplitude of each frequency over the last whole window.

    The window must be a whole number of periods of every frequency given,
    and of every one in coherent_with (products that are not measured).
    """
    return np.abs(tone_phasors(time, signal, frequencies, window, coherent_with))


def tone_phasors(time, signal, frequencies, window, coherent_with=()):
    """Complex peak amplitude of each frequency, phase taken at the window's start.

    Phasors of several signals of one record share that start, so their
    ratios hold the phases between them.
    """
    frequencies = [float(f) for f in frequencies]
    check_coherent(frequencies + [float(f) for f in coherent_with], window)
    start, time, signal = last_window(time, signal, window)
    highest = max(frequencies + [float(f) for f in coherent_with])
    inside = np.count_nonzero(time >= start - 1e-15 * abs(start))
    if len(time) < 4 or inside < MIN_RAW_POINTS_PER_PERIOD * highest * window:
        raise MeasureError(f"{inside} points in the window are too few for {highest:g} Hz")
    count = int(max(4096, SAMPLES_PER_PERIOD * highest * window, 2 * inside))
    grid, uniform = resample(time, signal, start, window, count)
    phase = np.exp(-2j * np.pi * np.outer(frequencies, grid - start))
    return (phase @ uniform) * 2.0 / count
