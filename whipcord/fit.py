"""The CTLE's zero from its ac response: a one-zero, two-pole fit H(s) = K (1 + s/wz) / (1 + d1 s + d2 s^2)."""

import argparse
import math
import sys

import numpy as np

# Nyquist of 2 GBd: above it a two-pole model leaves out the output pole's neighbours and biases the zero
BAND = (10e6, 1e9)
ITERATIONS = 8


def _checked(frequency, response):
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise ValueError("one complex response per frequency")
    if len(frequency) < 8:
        raise ValueError(f"{len(frequency)} points: too few for a fit")
    if not (np.isfinite(frequency).all() and np.isfinite(response).all()):
        raise ValueError("a frequency or response is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rise")
    return frequency, response


def fit(frequency, response, band=BAND):
    """Zero, poles (Hz) and DC gain of the one-zero, two-pole model over the band.

    Linear least squares on N - H D = 0 (Levy), then Sanathanan-Koerner steps that weight each
    point by 1/|D| of the previous step, so that the high-frequency points are not over-weighted.
    Returns {"zero_hz", "poles_hz" (two, complex when the poles pair), "gain", "rms_error"}.
    """
    frequency, response = _checked(frequency, response)
    keep = (frequency >= band[0]) & (frequency <= band[1])
    if keep.sum() < 8:
        raise ValueError(f"{keep.sum()} points between {band[0]:.3g} and {band[1]:.3g} Hz: too few for a fit")
    # s in rad/ns keeps the columns of one order of magnitude
    s = 2j * math.pi * frequency[keep] * 1e-9
    h = response[keep]
    weight = np.ones(len(s))
    for _ in range(ITERATIONS):
        columns = np.stack([np.ones_like(s), s, -h * s, -h * s * s], axis=1) * weight[:, None]
        target = h * weight
        rows = np.concatenate([columns.real, columns.imag])
        values = np.concatenate([target.real, target.imag])
        (n0, n1, d1, d2), *_ = np.linalg.lstsq(rows, values, rcond=None)
        weight = 1 / np.abs(1 + d1 * s + d2 * s * s)
    if n0 == 0 or n1 == 0 or n0 / n1 <= 0:
        raise ValueError("the fitted zero is not on the negative real axis")
    model = (n0 + n1 * s) / (1 + d1 * s + d2 * s * s)
    poles = np.roots([d2, d1, 1]) if d2 != 0 else np.array([-1 / d1])
    return {
        "zero_hz": n0 / n1 / (2 * math.pi) * 1e9,
        "poles_hz": sorted((_real(-pole / (2 * math.pi) * 1e9) for pole in poles), key=abs),
        "gain": float(n0),
        "rms_error": float(np.sqrt(np.mean(np.abs(model - h) ** 2)) / np.max(np.abs(h))),
    }


def _real(value):
    return float(value.real) if abs(value.imag) <= 1e-9 * abs(value) else complex(value)


def read(path):
    """Frequency and complex response from an ngspice wrdata file (frequency, real, imaginary per line)."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 3:
                raise ValueError(f"{path}:{number}: {len(words)} columns, not frequency, real, imaginary")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def main():
    parser = argparse.ArgumentParser(description="zero of each response file (ngspice wrdata: f, re, im)")
    parser.add_argument("files", nargs="+")
    args = parser.parse_args()
    for path in args.files:
        try:
            result = fit(*read(path))
        except (OSError, ValueError) as error:
            sys.exit(f"{path}: {error}")
        low, high = result["poles_hz"]
        print(f"{path}: zero_mhz = {result['zero_hz'] / 1e6:.2f} pole1_ghz = {abs(low) / 1e9:.3f} "
              f"pole2_ghz = {abs(high) / 1e9:.3f} rms_error = {result['rms_error']:.2e}")


if __name__ == "__main__":
    main()
