"""Fits of block simulations to the model's terms."""

import math

import numpy as np

from model.errors import MeasureError

SLOPES = np.round(np.arange(0.6, 1.6001, 0.005), 3)
MAX_RESIDUAL = 0.05


def fit_flicker(freq, psd):
    """(white, flicker, slope, residual) of psd = white + flicker / f^slope.

    For each slope on a grid the two amplitudes are a linear least-squares fit
    weighted by 1/psd, so that every decade counts alike. The slope with the
    least relative residual wins. A fit with a negative term or a residual of
    more than 5 % rms fails.
    """
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.shape != psd.shape or len(freq) < 4:
        raise MeasureError(f"noise fit needs matching spectra of 4 points or more, got {len(freq)} and {len(psd)}")
    if not (np.all(np.isfinite(psd)) and np.all(psd > 0) and np.all(freq > 0)):
        raise MeasureError("noise fit needs a positive, finite spectrum")

    # least squares at each slope
    best = None
    for slope in SLOPES:
        basis = np.column_stack([np.ones_like(freq), freq ** -slope]) / psd[:, None]
        terms, *_ = np.linalg.lstsq(basis, np.ones_like(freq), rcond=None)
        residual = math.sqrt(float(np.mean((basis @ terms - 1) ** 2)))
        if best is None or residual < best[3]:
            best = (float(terms[0]), float(terms[1]), float(slope), residual)

    white, flicker, slope, residual = best
    if white < 0 or flicker < 0:
        raise MeasureError(f"noise fit gives a negative term (white {white:.3g}, flicker {flicker:.3g})")
    if residual > MAX_RESIDUAL:
        raise MeasureError(f"noise fit misses the spectrum by {100 * residual:.1f} % rms")
    return white, flicker, slope, residual


def conductance(freq, current, voltage):
    """Small-signal conductance in S from the real part of I/V at the lowest frequency."""
    admittance = np.asarray(current) / np.asarray(voltage)
    g = float(np.real(admittance[0]))
    if not math.isfinite(g) or g <= 0:
        raise MeasureError(f"conductance at {freq[0]:g} Hz is {g:g} S, not positive")
    return g
