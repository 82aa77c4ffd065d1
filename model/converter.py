import math
from dataclasses import dataclass

from model.modulator import CYCLES

UNIT_CAPACITANCE = 25e-15
CLOCK_PERIOD = 500e-9


@dataclass(frozen=True)
class Arrays:
    """Capacitances of the sampler, in farads, as they transfer charge to each summing node, and the
    input arrays' whole capacitance as vs charges them (both sides, with their bottom-plate nets)."""
    input_p: float
    input_n: float
    five_p: float
    four_p: float
    five_n: float
    four_n: float
    integrating_p: float
    integrating_n: float
    at_vs: float = 0.0

    @property
    def input(self):
        return (self.input_p + self.input_n) / 2.0

    @property
    def feedback(self):
        """Net feedback capacitance, nominally C, from the difference of the 5C and 4C arrays."""
        return ((self.five_p - self.four_p) + (self.five_n - self.four_n)) / 2.0

    @property
    def integrating(self):
        return (self.integrating_p + self.integrating_n) / 2.0

    @property
    def summing(self):
        """Capacitance that meets one summing node in phase 2, besides the integrating capacitor."""
        return (self.input_p + self.five_p + self.four_p + self.input_n + self.five_n + self.four_n) / 2.0


NOMINAL_ARRAYS = Arrays(*(units * UNIT_CAPACITANCE for units in (3, 3, 5, 4, 5, 4, 8, 8)))


@dataclass(frozen=True)
class Converter:
    """First-order incremental converter with its error terms.

    Each cycle the integrator output u (the comparator's differential input) moves by
        u <- (1 - leak) u + (1 - gain_error) (Cin (vs' + 2 s Vos) - b Cfb vref') / Cint
    with vs' and vref' the end-of-phase samples, s the chop sign and b = 1 when u lies above the
    comparator's trip point.
    """
    arrays: Arrays = NOMINAL_ARRAYS
    ota_gain: float = math.inf
    ota_offset: float = 0.0
    comparator_trip: float = 0.0
    vs_departure: float = 0.0
    vref_departure: float = 0.0

    @property
    def leak(self):
        # the summing node's charge is shared at every transfer, so the state decays by Cs / (Cint A)
        return self.arrays.summing / (self.arrays.integrating * self.ota_gain)

    @property
    def gain_error(self):
        return (1.0 + self.arrays.summing / self.arrays.integrating) / self.ota_gain

    def density(self, vs, vref):
        """Bit density that the converter settles to, without the chopped offset."""
        return (self.arrays.input * vs * (1.0 + self.vs_departure)
                / (self.arrays.feedback * vref * (1.0 + self.vref_departure)))


@dataclass
class Noise:
    """Per-cycle noise sequences in volts: on vs, on vref, at the OTA's input, and the sampled kT/C
    charge referred to vs (input arrays every cycle, feedback arrays when b = 1)."""
    vs: list
    vref: list
    ota: list
    sampled: list
    sampled_feedback: list

    def __post_init__(self):
        lengths = {len(self.vs), len(self.vref), len(self.ota), len(self.sampled), len(self.sampled_feedback)}
        if len(lengths) != 1:
            raise ValueError(f"noise sequences of unequal lengths {sorted(lengths)}")

    def __len__(self):
        return len(self.vs)


def convert(converter, vs, vref, cycles=CYCLES, noise=None, start=0):
    """Ones counted in one conversion of cycles, from a reset integrator; noise from cycle start on."""
    if not vref > 0.0:
        raise ValueError(f"vref of {vref} V")
    if cycles < 2:
        raise ValueError(f"conversion of {cycles} cycles")
    if noise is not None and start + cycles > len(noise):
        raise ValueError(f"{len(noise)} noise samples, {start + cycles} needed")

    arrays = converter.arrays
    keep = 1.0 - converter.leak
    scale = (1.0 - converter.gain_error) / arrays.integrating
    vs_sampled = vs * (1.0 + converter.vs_departure)
    vref_sampled = vref * (1.0 + converter.vref_departure)
    trip = converter.comparator_trip
    offset = converter.ota_offset

    state = 0.0
    ones = 0
    for cycle in range(cycles):
        chop = 1.0 if cycle < cycles // 2 else -1.0
        bit = 1 if state > trip else 0
        ones += bit
        if noise is None:
            signal = vs_sampled + 2.0 * chop * offset
            reference = vref_sampled
        else:
            index = start + cycle
            signal = (vs_sampled + noise.vs[index] + noise.sampled[index] + bit * noise.sampled_feedback[index]
                      + 2.0 * chop * (offset + noise.ota[index]))
            reference = vref_sampled + noise.vref[index]
        state = keep * state + scale * (arrays.input * signal - bit * arrays.feedback * reference)
    return ones
