import math
from dataclasses import dataclass

from model.modulator import CYCLES, incremental_count

K = 3
TRIM_SUPPLY = 1.8
SUPPLIES = (1.62, 1.8, 1.98)
TRIM_TEMPS = (25.0, 70.0)


@dataclass(frozen=True)
class Curve:
    """T = c0 + c1 x + c2 x^2 in degC with x = mu / (1 + mu), which is 3 dVGS / (VGS1 + 3 dVGS)."""
    c0: float
    c1: float
    c2: float

    def temperature(self, mu):
        x = mu / (1.0 + mu)
        return self.c0 + self.c1 * x + self.c2 * x * x

    def density(self, temp):
        # root nearest the straight line, which is the branch the fit covers
        linear = (temp - self.c0) / self.c1
        if self.c2 == 0.0:
            x = linear
        else:
            discriminant = self.c1 * self.c1 - 4.0 * self.c2 * (self.c0 - temp)
            if discriminant < 0.0:
                raise ValueError(f"master curve never reaches {temp} C")
            root = math.sqrt(discriminant)
            roots = ((-self.c1 + root) / (2.0 * self.c2), (-self.c1 - root) / (2.0 * self.c2))
            x = min(roots, key=lambda value: abs(value - linear))
        if not 0.0 <= x < 1.0:
            raise ValueError(f"master curve reaches {temp} C outside the bit density's range")
        return x / (1.0 - x)


@dataclass(frozen=True)
class Trim:
    gain: float
    offset: float

    def apply(self, mu):
        return self.gain * mu + self.offset


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst from")
    return max(values, key=abs)


def bit_density(vs, vref):
    if not vref > 0.0:
        raise ValueError(f"vref of {vref} V")
    return K * vs / vref


def reading(mu, cycles=CYCLES):
    return incremental_count(mu, cycles) / cycles


def two_point_trim(low, high, curve):
    """Gain and offset that put the readings at both trim temperatures exactly on the curve."""
    if not high > low:
        raise ValueError(f"reading at {TRIM_TEMPS[1]:g} C ({high}) is not above the one at "
                         f"{TRIM_TEMPS[0]:g} C ({low}); the trim points are swapped or the sensor is dead")
    target_low = curve.density(TRIM_TEMPS[0])
    target_high = curve.density(TRIM_TEMPS[1])
    gain = (target_high - target_low) / (high - low)
    return Trim(gain, target_low - gain * low)


def one_point_trim(reading, curve):
    """Gain alone that puts the reading at the first trim temperature on the curve."""
    if not reading > 0.0:
        raise ValueError(f"reading of {reading} at {TRIM_TEMPS[0]:g} C; the sensor is dead or the trim point is missing")
    return Trim(curve.density(TRIM_TEMPS[0]) / reading, 0.0)


def errors(readings, curve, trim):
    """(supply, temperature, untrimmed error, trimmed error) in degC for every reading."""
    return [(supply, temp, curve.temperature(mu) - temp, curve.temperature(trim.apply(mu)) - temp)
            for (supply, temp), mu in sorted(readings.items())]


def figures(readings, curve, trim_points=None):
    """Trimmed error, untrimmed error, supply shift and one-point error in degC, and both trims.

    readings maps (supply, temperature) to the converted bit density, with every supply of
    SUPPLIES at one common set of temperatures that holds both trim temperatures. trim_points maps
    each trim temperature to the reading that the trim is taken from, the 1.8 V readings if None.
    """
    temps = sorted({temp for _, temp in readings})
    for supply in SUPPLIES:
        for temp in temps:
            if (supply, temp) not in readings:
                raise ValueError(f"no reading at {supply} V and {temp:g} C")
    for temp in TRIM_TEMPS:
        if temp not in temps:
            raise ValueError(f"no reading at the trim temperature {temp:g} C")
    extra = set(readings) - {(supply, temp) for supply in SUPPLIES for temp in temps}
    if extra:
        raise ValueError(f"readings at supplies outside {SUPPLIES}: {sorted(extra)}")

    if trim_points is None:
        trim_points = {temp: readings[TRIM_SUPPLY, temp] for temp in TRIM_TEMPS}
    if set(trim_points) != set(TRIM_TEMPS):
        raise ValueError(f"trim points at {sorted(trim_points)}, expected {TRIM_TEMPS}")
    trim = two_point_trim(trim_points[TRIM_TEMPS[0]], trim_points[TRIM_TEMPS[1]], curve)
    trimmed = {key: curve.temperature(trim.apply(mu)) for key, mu in readings.items()}
    gain = one_point_trim(trim_points[TRIM_TEMPS[0]], curve)
    one_point = worst(curve.temperature(gain.apply(mu)) - key[1] for key, mu in readings.items())

    error = worst(trimmed[key] - key[1] for key in readings)
    error_trim_supply = worst(trimmed[TRIM_SUPPLY, temp] - temp for temp in temps)
    untrimmed = worst(curve.temperature(mu) - key[1] for key, mu in readings.items())
    shift = worst(trimmed[supply, temp] - trimmed[TRIM_SUPPLY, temp]
                  for supply in SUPPLIES if supply != TRIM_SUPPLY for temp in temps)
    return {"error_c": error, "untrimmed_c": untrimmed, "supply_shift_c": shift,
            "error_1v8_c": error_trim_supply, "trim_gain": trim.gain, "trim_offset": trim.offset,
            "one_point_error_c": one_point, "one_point_gain": gain.gain}
