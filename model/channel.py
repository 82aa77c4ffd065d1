from dataclasses import dataclass, field

from model.converter import Converter, convert
from model.modulator import CYCLES
from model.noise import record

# the two trim temperatures are reached in separate tester insertions, taken here as an hour apart
TRIM_INTERVAL = 3600.0
TRIM_CONVERSIONS = 32


def interpolate(table, temp):
    """Piecewise-linear value of {temp: value} at temp, held flat beyond the ends."""
    temps = sorted(table)
    if not temps:
        raise ValueError("empty table")
    if temp <= temps[0]:
        return table[temps[0]]
    if temp >= temps[-1]:
        return table[temps[-1]]
    for low, high in zip(temps, temps[1:]):
        if low <= temp <= high:
            weight = (temp - low) / (high - low)
            return table[low] + weight * (table[high] - table[low])
    raise ValueError(f"no interval holds {temp}")


@dataclass
class Channel:
    """The converter's model with the parameters of its block simulations.

    front gives dVGS and VGS1 at each supply and temperature, otas maps temperature to the
    int_ota's gain, offset and bandwidth, and departure holds the end-of-phase departures of vs and
    vref (zero where they were not simulated).
    """
    front: object
    arrays: object
    otas: dict
    comparator_trip: float
    departure: dict = field(default_factory=lambda: {"vs": 0.0, "vref": 0.0})

    def converter(self, temp):
        gains = {t: ota.gain for t, ota in self.otas.items()}
        offsets = {t: ota.offset for t, ota in self.otas.items()}
        return Converter(self.arrays, interpolate(gains, temp), interpolate(offsets, temp), self.comparator_trip,
                         self.departure["vs"], self.departure["vref"])

    def count(self, supply, temp, cycles=CYCLES, noise=None, start=0):
        dvgs, vgs1 = self.front.at(supply, temp)
        return convert(self.converter(temp), dvgs, vgs1, cycles, noise, start)

    def reading(self, supply, temp, cycles=CYCLES):
        return self.count(supply, temp, cycles) / cycles

    def noisy_readings(self, supply, temp, spectra, conversions, generator, low, cycles=CYCLES):
        """Readings of back-to-back conversions with noise from a seeded generator.

        spectra holds the .noise densities of vs, vref and the OTA's input at temp, and the OTA's
        closed-loop bandwidth; 1/f noise reaches down to frequency low.
        """
        noise = record(spectra, self.arrays, temp, conversions * cycles, generator, low)
        return [self.count(supply, temp, cycles, noise, index * cycles) / cycles for index in range(conversions)]


def trim_point_reading(channel, supply, temp, spectra, generator):
    """Average of the trim point's conversions, with 1/f noise down to the interval between insertions."""
    readings = channel.noisy_readings(supply, temp, spectra, TRIM_CONVERSIONS, generator, 1.0 / TRIM_INTERVAL)
    return sum(readings) / len(readings)
