#!/usr/bin/env python3
import csv
import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, sweep, trim  # noqa: E402
from model.channel import Channel, trim_point_reading  # noqa: E402
from model.frontend import fit_front_end  # noqa: E402

# the ota's gain and offset are taken at the trim temperatures, interpolated between them and held beyond
OTA_TEMPS = trim.TRIM_TEMPS


def master_curve():
    try:
        from model import master_curve
    except ImportError:
        raise SystemExit("trim: model/master_curve.py is missing; run make master-curve") from None
    return trim.Curve(master_curve.C0, master_curve.C1, master_curve.C2)


def main():
    found = blocks.environment("trim", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    folder, header, netlist = (Path(found[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))

    # a run without mismatch has an empty sample seed, and its trim-point noise takes seed 0
    seed = os.environ.get("SIGNOFF_SEED") or "0"
    seed = int(blocks.number("trim", "SIGNOFF_SEED", seed))

    try:
        arrays = blocks.arrays(folder, header, netlist, trim.TRIM_SUPPLY)
        points = blocks.frontend_sweeps(folder, header, netlist, trim.SUPPLIES, load=blocks.sampled_load(arrays))
        channel = Channel(fit_front_end(points), arrays,
                          blocks.ota(folder, header, netlist, trim.TRIM_SUPPLY, OTA_TEMPS, trim.TRIM_TEMPS),
                          blocks.comparator(folder, header, netlist, trim.TRIM_SUPPLY))
        noise = blocks.frontend_noise(folder, header, netlist, trim.TRIM_SUPPLY, trim.TRIM_TEMPS)
    except (blocks.SimulationError, ValueError) as error:
        raise SystemExit(f"trim: {error}") from None

    readings = {(point.vdd, point.temp): channel.reading(point.vdd, point.temp) for point in points}
    sweep.write_table(folder / "sweep.csv", points, readings)

    # trim-point noise, seeded by the sample and the trim temperature
    trim_points = {}
    for index, temp in enumerate(trim.TRIM_TEMPS):
        spectra = {"vs": noise[temp]["vs"], "vref": noise[temp]["vref"], "ota": channel.otas[temp].noise,
                   "ota_bandwidth": channel.otas[temp].bandwidth}
        generator = numpy.random.default_rng([seed, index])
        trim_points[temp] = trim_point_reading(channel, trim.TRIM_SUPPLY, temp, spectra, generator)

    try:
        results = trim.figures(readings, master_curve(), trim_points)
        quiet = trim.figures(readings, master_curve())
    except ValueError as error:
        raise SystemExit(f"trim: {error}") from None
    with open(folder / "trimmed.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("vdd", "temp", "untrimmed_c", "trimmed_c", "one_point_c"))
        trim_used = trim.Trim(results["trim_gain"], results["trim_offset"])
        gain_used = trim.Trim(results["one_point_gain"], 0.0)
        for row, one_point in zip(trim.errors(readings, master_curve(), trim_used),
                                  trim.errors(readings, master_curve(), gain_used)):
            writer.writerow([f"{row[0]:g}", f"{row[1]:g}"] + [f"{value:.6f}" for value in (*row[2:], one_point[3])])
    results["error_noiseless_c"] = quiet["error_c"]
    results["one_point_noiseless_c"] = quiet["one_point_error_c"]
    results["fit_residual_uv"] = channel.front.residual(points) * 1e6
    results["ota_offset_mv"] = channel.otas[trim.TRIM_TEMPS[0]].offset * 1e3
    results["comparator_trip_mv"] = channel.comparator_trip * 1e3
    results["feedback_error_pct"] = (channel.arrays.feedback / (channel.arrays.input / trim.K) - 1.0) * 100
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
