#!/usr/bin/env python3
import math
import statistics
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model.channel import Channel  # noqa: E402
from model.converter import CLOCK_PERIOD  # noqa: E402
from model.frontend import fit_front_end  # noqa: E402
from model.modulator import CYCLES  # noqa: E402

CONVERSIONS = 64
SEED = 1
# the slope is taken over +-5 C, and the front end's fit needs five temperatures
SLOPE_SPAN = 5.0
FIT_TEMPS = (-10.0, -5.0, 0.0, 5.0, 10.0)


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    found = blocks.environment("noise", names)
    folder, header, netlist = (Path(found[name]) for name in names[:3])
    temp = blocks.number("noise", "SIGNOFF_TEMP", found["SIGNOFF_TEMP"])
    supply = blocks.number("noise", "SIGNOFF_VDD", found["SIGNOFF_VDD"])

    try:
        points = blocks.frontend_sweeps(folder, header, netlist, (supply,), tuple(temp + step for step in FIT_TEMPS))
        otas = blocks.ota(folder, header, netlist, supply, (temp,), (temp,))
        channel = Channel(fit_front_end(points), blocks.arrays(folder, header, netlist, supply), otas,
                          blocks.comparator(folder, header, netlist, supply))
        front = blocks.frontend_noise(folder, header, netlist, supply, (temp,))[temp]
    except (blocks.SimulationError, ValueError) as error:
        raise SystemExit(f"noise: {error}") from None

    # repeated conversions, back to back, with 1/f noise down to the record's length
    spectra = {"vs": front["vs"], "vref": front["vref"], "ota": otas[temp].noise,
               "ota_bandwidth": otas[temp].bandwidth}
    generator = numpy.random.default_rng(SEED)
    lowest = 1.0 / (CONVERSIONS * CYCLES * CLOCK_PERIOD)
    readings = channel.noisy_readings(supply, temp, spectra, CONVERSIONS, generator, lowest)

    slope = (channel.reading(supply, temp + SLOPE_SPAN) - channel.reading(supply, temp - SLOPE_SPAN)) / (2 * SLOPE_SPAN)
    if not slope > 0.0:
        raise SystemExit(f"noise: reading does not rise with temperature (slope {slope:.4g} per C)")
    figures = {
        "resolution_c": statistics.stdev(readings) / slope,
        "slope_ppm_per_c": slope * 1e6,
        "frontend_noise_uv": front["vs"].rms(0.1, 1e3) * 1e6,
        "vref_noise_uv": front["vref"].rms(0.1, 1e3) * 1e6,
        "ota_noise_uv": otas[temp].noise.rms(0.1, 1e3) * 1e6,
        "ota_bandwidth_mhz": otas[temp].bandwidth / 1e6,
        "ota_gain_db": 20 * math.log10(otas[temp].gain),
        "leak_per_cycle": channel.converter(temp).leak,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
