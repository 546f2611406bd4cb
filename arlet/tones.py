"""Tone amplitudes and third-order intercept from a multi-tone transient."""

import numpy as np

from arlet.errors import MeasurementError
from arlet.series import check_step, check_window, resample, time_series


def tone_amplitudes(t, v, freqs, t_from, t_to, samples_per_cycle=16, steps_per_cycle=10,
                    tolerance=1e-3):
    """Peak amplitude of each tone in freqs over the window [t_from, t_to]."""
    return np.abs(tone_phasors(t, v, freqs, t_from, t_to, samples_per_cycle, steps_per_cycle,
                               tolerance))


def tone_phasors(t, v, freqs, t_from, t_to, samples_per_cycle=16, steps_per_cycle=10,
                 tolerance=1e-3):
    """Peak phasor of each tone in freqs over the window [t_from, t_to].

    A phasor X stands for Re(X exp(j 2 pi f (t - t_from))). The window must
    hold a whole number of cycles of every tone, within tolerance cycles, so
    that tones and their products are orthogonal over it. The waveform is
    resampled uniformly and fitted by least squares with a constant and a
    cosine and sine at each tone, which for one tone is its single-bin DFT.
    """
    t, v = time_series(t, v)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if freqs.ndim != 1 or not np.all(freqs > 0):
        raise MeasurementError("tone frequencies must be positive")
    check_window(t, t_from, t_to)
    span = t_to - t_from
    cycles = freqs * span
    whole = np.round(cycles)
    for frequency, count, nearest in zip(freqs, cycles, whole):
        if nearest < 1 or abs(count - nearest) > tolerance:
            raise MeasurementError(
                f"window of {span:g} s holds {count:.4f} cycles of {frequency:g} Hz, "
                "not a whole number"
            )
    if np.unique(whole).size != whole.size:
        raise MeasurementError("two tones fall on the same frequency over this window")
    highest = float(np.max(freqs))
    check_step(t, t_from, t_to, highest, steps_per_cycle)

    points = int(np.ceil(samples_per_cycle * highest * span))
    offset = np.arange(points) * (span / points)
    values = resample(t, v, t_from + offset)
    angle = 2 * np.pi * np.outer(offset, whole / span)
    basis = np.hstack([np.ones((points, 1)), np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    count = freqs.size
    return coefficients[1 : count + 1] - 1j * coefficients[count + 1 :]


def iip3_dbm(p_in_dbm, fund_amplitude, im3_amplitude):
    """Input third-order intercept from one power level and its tone amplitudes.

    IIP3 = P_in + (P_fund - P_im3) / 2, with both output amplitudes taken in
    the same load.
    """
    fund = np.asarray(fund_amplitude, dtype=float)
    im3 = np.asarray(im3_amplitude, dtype=float)
    if not (np.all(fund > 0) and np.all(im3 > 0)):
        raise MeasurementError("tone amplitudes must be positive")
    return np.asarray(p_in_dbm, dtype=float) + 10 * np.log10(fund / im3)
