"""Check a channel's transient pulse against the inverse FFT of its measured S21."""

import numpy as np


def trapezoid_spectrum(freqs, width, edge):
    """Fourier transform of a unit pulse of the given width (50 % to 50 %) and linear edges, starting at t = 0."""
    freqs = np.asarray(freqs, float)
    w = 2 * np.pi * freqs
    shape = np.sinc(freqs * width) * width * np.sinc(freqs * edge)
    return shape * np.exp(-1j * w * (edge / 2 + width / 2))


def pulse_from_s21(freqs, s21, width, edge, time):
    """The pulse at the load predicted from S21 on a uniform grid k*df (k = 1..K), divided by 2 for a matched source.

    S21 at DC is taken as the real part of its lowest point. time must lie within one period 1/df.
    """
    freqs, s21 = np.asarray(freqs, float), np.asarray(s21, complex)
    if freqs.ndim != 1 or freqs.shape != s21.shape or len(freqs) < 16:
        raise ValueError("S21 needs matching frequency and value arrays")
    step = freqs[0]
    if step <= 0 or not np.allclose(np.diff(freqs), step, rtol=1e-6):
        raise ValueError("S21 must lie on a uniform grid k*df starting at df")
    spectrum = np.concatenate([[s21[0].real], s21]) * trapezoid_spectrum(np.concatenate([[0.0], freqs]), width, edge)
    period = 1.0 / step
    if np.max(time) >= period:
        raise ValueError("the time window is longer than 1/df")
    n = 2 * len(spectrum)
    waveform = np.fft.irfft(spectrum, n) * n * step
    grid = np.arange(n) / (n * step)
    return 0.5 * np.interp(time, grid, waveform)


def pulse_error(freqs, s21, width, edge, time, pulse):
    """Largest difference between the transient pulse and the one from S21, as a share of the transient peak."""
    time, pulse = np.asarray(time, float), np.asarray(pulse, float)
    if time.shape != pulse.shape or len(time) < 2 or not np.isfinite(pulse).all():
        raise ValueError("the transient pulse needs matching, finite time and voltage")
    predicted = pulse_from_s21(freqs, s21, width, edge, time)
    peak = np.max(np.abs(pulse))
    if peak == 0:
        raise ValueError("the transient pulse is zero")
    return float(np.max(np.abs(predicted - pulse)) / peak)
