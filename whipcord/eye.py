"""Inner eyes of a PAM4 waveform at given sampling instants: noiseless worst case over the samples."""

import numpy as np


def _values(time, voltage, instants):
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise ValueError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, voltage)


def heights(time, voltage, instants, levels, offset=0.0):
    """Height of each inner eye (lower level index 0, 1, 2) at instants + offset.

    levels: the level index 0..3 (for -3, -1, +1, +3) sent for the symbol sampled at each instant.
    Height = lowest sample of the upper level - highest sample of the lower level.
    """
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    instants, levels = np.asarray(instants, float), np.asarray(levels)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise and match the voltage")
    if instants.shape != levels.shape or not len(instants):
        raise ValueError("one level per sampling instant")
    if not np.isin(levels, (0, 1, 2, 3)).all():
        raise ValueError("levels are indices 0..3")
    if not np.isfinite(voltage).all():
        raise ValueError("the waveform holds a non-finite value")
    samples = _values(time, voltage, instants + offset)
    result = []
    for lower in range(3):
        low, high = samples[levels == lower], samples[levels == lower + 1]
        if not len(low) or not len(high):
            raise ValueError(f"no symbol of level {lower} or {lower + 1} among the samples")
        result.append(float(high.min() - low.max()))
    return result


def opening(time, voltage, instants, levels, index, step=1e-12, reach=250e-12):
    """Offsets of the left and right edges of one inner eye around the instants: the span, contiguous around 0
    and within +-reach, over which it stays open."""
    edges = []
    for direction in (-1, 1):
        offset = 0.0
        while abs(offset) < reach:
            trial = offset + direction * step
            if heights(time, voltage, instants, levels, trial)[index] <= 0:
                break
            offset = trial
        edges.append(offset)
    return edges[0], edges[1]


def eye(time, voltage, instants, levels, step=1e-12, reach=250e-12):
    """Smallest inner eye height at the instants, and the smallest inner eye width around them.

    Returns (height, width, per-eye heights, per-eye widths).
    """
    at_zero = heights(time, voltage, instants, levels)
    widths = []
    for index in range(3):
        if at_zero[index] <= 0:
            widths.append(0.0)
            continue
        left, right = opening(time, voltage, instants, levels, index, step, reach)
        widths.append(right - left)
    return min(at_zero), min(widths), at_zero, widths
