import math
from dataclasses import dataclass

import numpy

from model.converter import CLOCK_PERIOD, Noise

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Spectrum:
    """One-sided noise density in V^2/Hz from .noise, tabulated at rising frequencies."""
    frequencies: tuple
    densities: tuple

    def __post_init__(self):
        if len(self.frequencies) != len(self.densities) or len(self.frequencies) < 4:
            raise ValueError(f"spectrum of {len(self.frequencies)} frequencies and {len(self.densities)} densities")
        if any(not (f > 0.0 and math.isfinite(f)) for f in self.frequencies):
            raise ValueError("spectrum frequencies must be positive")
        if any(b <= a for a, b in zip(self.frequencies, self.frequencies[1:])):
            raise ValueError("spectrum frequencies must rise")
        if any(not (s > 0.0 and math.isfinite(s)) for s in self.densities):
            raise ValueError("spectrum densities must be positive and finite")

    @property
    def flicker(self):
        """K of the 1/f part, S = K / f, from the lowest tabulated frequency."""
        return self.densities[0] * self.frequencies[0]

    def density(self, frequencies):
        """Log-log interpolation inside the table, 1/f below it and nothing above it."""
        frequencies = numpy.asarray(frequencies, dtype=float)
        log_f = numpy.log(self.frequencies)
        log_s = numpy.log(self.densities)
        inside = numpy.exp(numpy.interp(numpy.log(numpy.maximum(frequencies, self.frequencies[0])), log_f, log_s))
        below = self.flicker / numpy.maximum(frequencies, 1e-30)
        result = numpy.where(frequencies < self.frequencies[0], below, inside)
        return numpy.where(frequencies > self.frequencies[-1], 0.0, result)

    def rms(self, low, high):
        """rms in volts from low to high, integrated on the table's own log grid."""
        grid = numpy.geomspace(low, high, 2000)
        values = self.density(grid)
        return math.sqrt(float(numpy.sum((values[1:] + values[:-1]) / 2.0 * numpy.diff(grid))))


def white(spectrum, low=10e3, high=100e3):
    """Mean density over a band above the 1/f corner, V^2/Hz."""
    grid = numpy.geomspace(low, high, 50)
    return float(numpy.mean(spectrum.density(grid)))


def sequence(spectrum, cycles, generator, low, period=CLOCK_PERIOD):
    """Per-cycle samples of noise with the spectrum, from frequency low up to half the clock.

    The record's own bins are shaped by the spectrum. Below the record's lowest bin the 1/f noise
    from low upwards changes little over the record, so it is added as one constant.
    """
    if cycles < 2:
        raise ValueError(f"noise record of {cycles} cycles")
    step = 1.0 / (cycles * period)
    bins = numpy.arange(1, cycles // 2 + 1) * step
    sigma = numpy.sqrt(spectrum.density(bins) * step) * cycles / 2.0
    spectrum_bins = numpy.zeros(cycles // 2 + 1, dtype=complex)
    spectrum_bins[1:] = sigma * (generator.standard_normal(bins.size) + 1j * generator.standard_normal(bins.size))
    record = numpy.fft.irfft(spectrum_bins, n=cycles)

    if low < step:
        record += generator.standard_normal() * math.sqrt(spectrum.flicker * math.log(step / low))
    return record


def flicker_part(spectrum):
    """The spectrum less its white floor, kept positive."""
    floor = white(spectrum)
    densities = tuple(max(density - floor, density * 1e-6) for density in spectrum.densities)
    return Spectrum(spectrum.frequencies, densities)


def record(spectra, arrays, temp, cycles, generator, low):
    """Noise of every source for a record of cycles.

    spectra holds the .noise densities of vs, vref and the OTA's input, and the OTA's closed-loop
    -3 dB frequency in Hz as 'ota_bandwidth'. The OTA's white noise is folded into each cycle.
    The sampled charge is referred to vs through the input arrays: each array samples twice a cycle
    and every top plate once.
    """
    vs = sequence(spectra["vs"], cycles, generator, low)
    vref = sequence(spectra["vref"], cycles, generator, low)
    ota = sequence(flicker_part(spectra["ota"]), cycles, generator, low)
    # a first-order closed loop has a noise bandwidth of pi/2 times its -3 db frequency
    ota += generator.standard_normal(cycles) * math.sqrt(white(spectra["ota"]) * math.pi / 2 * spectra["ota_bandwidth"])

    kelvin = temp + 273.15
    input_total = arrays.input_p + arrays.input_n
    top_plates = 2.0 * arrays.summing
    feedback_total = arrays.five_p + arrays.four_p + arrays.five_n + arrays.four_n
    input_sigma = math.sqrt(BOLTZMANN * kelvin * (2.0 * input_total + top_plates)) / input_total
    feedback_sigma = math.sqrt(BOLTZMANN * kelvin * 2.0 * feedback_total) / input_total
    sampled = generator.standard_normal(cycles) * input_sigma
    sampled_feedback = generator.standard_normal(cycles) * feedback_sigma
    return Noise(vs.tolist(), vref.tolist(), ota.tolist(), sampled.tolist(), sampled_feedback.tolist())
