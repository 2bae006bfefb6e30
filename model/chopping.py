# Lervane chopper noise folding

import math

import numpy as np


def chopped_band_rms(band_hz, unchopped, chopped_white, harmonic_flicker):
    """Input-referred rms noise in V over band_hz of a front end whose first stage is chopped.

    unchopped and chopped_white are densities squared (V^2/Hz) on band_hz: every source outside the
    choppers, and the chopped devices without their flicker. harmonic_flicker is the chopped devices'
    flicker density squared at fchop, 3 fchop, 5 fchop and on, one entry a harmonic.

    Chopping moves a chopped device's noise to the odd harmonics k fchop, each weighted by
    (2 / (pi k))^2 for k of either sign, so over a band far below fchop its flicker is replaced by the
    flat sum of 2 (2 / (pi k))^2 S(k fchop) over k = 1, 3, 5 and on. The white parts stay as they are,
    because the same weights sum to 1.
    """
    band = np.asarray(band_hz, dtype=float)
    outside = np.asarray(unchopped, dtype=float)
    white = np.asarray(chopped_white, dtype=float)
    flicker = np.asarray(harmonic_flicker, dtype=float)

    # refuse a band or a spectrum that can't be integrated
    if band.ndim != 1 or band.size < 2:
        raise ValueError("the band needs at least two frequencies")
    if not (np.all(np.isfinite(band)) and band[0] > 0 and np.all(np.diff(band) > 0)):
        raise ValueError("the band's frequencies must be positive and rising")
    for name, density in (("unchopped", outside), ("chopped white", white)):
        if density.shape != band.shape:
            raise ValueError(f"the {name} density has {density.size} points for a band of {band.size}")
    if flicker.ndim != 1 or flicker.size < 1:
        raise ValueError("no flicker density at the chopping harmonics")
    for name, density in (("unchopped", outside), ("chopped white", white), ("harmonic flicker", flicker)):
        if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
            raise ValueError(f"the {name} density must be finite and not negative")

    # fold each odd harmonic onto the band, both sidebands
    order = 2 * np.arange(flicker.size) + 1
    folded = float(np.sum(2 * (2 / (math.pi * order)) ** 2 * flicker))

    # integrate the density in trapezoids
    density = outside + white + folded
    return math.sqrt(float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(band))))
