"""Line spectrum of a phase from its edge times, and the highest power in any band of it."""

import math

import numpy as np

BAND_HZ = 120e3
CHUNK = 256


class SpectrumError(ValueError):
    pass


def pulses(rises, falls, start, stop):
    """Each high interval (rise, fall) wholly inside [start, stop]."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    rises = rises[(rises >= start) & (rises < stop)]
    falls = falls[(falls > start) & (falls <= stop)]
    if rises.size == 0 or falls.size == 0:
        raise SpectrumError("no whole pulse in the record")
    falls = falls[falls > rises[0]]
    rises = rises[rises < falls[-1]]
    if rises.size != falls.size or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise SpectrumError(f"{rises.size} rises and {falls.size} falls do not pair into pulses")
    return rises, falls


def transform(rises, falls, frequencies):
    """Fourier transform of the unit pulses at each frequency (Hz), in volt-seconds."""
    result = np.empty(len(frequencies), complex)
    rises, falls = rises[None, :], falls[None, :]
    for first in range(0, len(frequencies), CHUNK):
        f = np.asarray(frequencies[first:first + CHUNK], float)[:, None]
        turns = -2j * math.pi * f
        result[first:first + CHUNK] = ((np.exp(turns * falls) - np.exp(turns * rises)) / turns).sum(axis=1)
    return result


def lines(rises, falls, start, stop, low_hz, high_hz):
    """(frequencies, powers) of the record's lines between low_hz and high_hz, on the grid 1/(stop - start).

    The record is taken through a Hann window, so that a sweep which does not close on itself at the
    record's ends leaks no further than the neighbouring lines; the window's loss is the same with the
    spread on and off, so it drops out of any ratio of the two."""
    length = stop - start
    rises, falls = pulses(rises, falls, start, stop)
    spacing = 1.0 / length
    grid = np.arange(math.floor(low_hz / spacing) - 1, math.ceil(high_hz / spacing) + 2) * spacing
    plain = transform(rises - start, falls - start, grid)
    windowed = 0.5 * plain[1:-1] - 0.25 * plain[:-2] - 0.25 * plain[2:]
    return grid[1:-1], np.abs(windowed / length) ** 2


def highest_band(frequencies, powers, band_hz=BAND_HZ):
    """(power, lowest frequency) of the band_hz window, a sum of whole lines, that holds the most power."""
    if len(frequencies) < 2:
        raise SpectrumError("fewer than two lines")
    spacing = frequencies[1] - frequencies[0]
    width = max(1, int(round(band_hz / spacing)))
    if width > len(powers):
        raise SpectrumError(f"the {band_hz / 1e3:g} kHz band is wider than the {len(powers)} lines given")
    sums = np.convolve(powers, np.ones(width), mode="valid")
    best = int(np.argmax(sums))
    return float(sums[best]), float(frequencies[best])


def reduction_db(spread, steady, centre_hz, half_span_hz, band_hz=BAND_HZ):
    """Highest band of a steady record over that of a spread one, about centre_hz, in dB.

    Each record is (rises, falls, start, stop), and half_span_hz must hold the whole spread."""
    bands = []
    for rises, falls, start, stop in (steady, spread):
        frequencies, powers = lines(rises, falls, start, stop, centre_hz - half_span_hz, centre_hz + half_span_hz)
        bands.append(highest_band(frequencies, powers, band_hz)[0])
    if bands[1] <= 0:
        raise SpectrumError("no power in the spread record's band")
    return 10 * math.log10(bands[0] / bands[1])
