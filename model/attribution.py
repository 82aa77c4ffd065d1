import argparse
import csv
import re
import sys
from pathlib import Path

import numpy

SUPPLY = 1.8
REFERENCE_K = 298.15
TEMPS_SHOWN = (-20.0, 25.0, 80.0)
TERMS = ("pair", "mirrors", "op_amp", "replica")


def read_rows(path, supply=SUPPLY):
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if abs(float(row["vdd"]) - supply) < 1e-9]
    if not rows:
        raise ValueError(f"{path}: no rows at {supply:g} V")
    return {float(row["temp"]): row for row in rows}


def read_corner(folder, corner):
    """Per-sample operating points and untrimmed errors at 1.8 V from a trim run's sample folders."""
    folders = sorted((path for path in Path(folder).iterdir() if re.fullmatch(rf"{corner}_sample_\d+", path.name)),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) < 10:
        raise ValueError(f"{folder}: {len(folders)} samples at {corner}, at least 10 needed")
    samples = []
    for path in folders:
        sweep = read_rows(path / "sweep.csv")
        errors = read_rows(path / "trimmed.csv")
        if sorted(sweep) != sorted(errors):
            raise ValueError(f"{path}: sweep and trimmed tables hold other temperatures")
        if not all(row["running"] == "1" for row in sweep.values()):
            raise ValueError(f"{path}: a point is not running")
        samples.append((sweep, errors))
    temps = sorted(samples[0][0])
    if any(sorted(sweep) != temps for sweep, _ in samples):
        raise ValueError(f"{folder}: samples at {corner} hold different temperatures")

    def column(table, name):
        return numpy.array([[float(part[table][temp][name]) for temp in temps] for part in samples])

    return numpy.array(temps), {"vs": column(0, "vs"), "vref": column(0, "vref"), "v1": column(0, "v1"),
                                "v2": column(0, "v2"), "mu": column(0, "mu"),
                                "untrimmed": column(1, "untrimmed_c")}


def attribute(temps, table, trim_temp=25.0):
    """Each sample's departure from the corner's mean, in degC at every temperature, split into its terms.

    The pair's threshold mismatch and the op amp's offset shift vs by a constant, and the mirrors'
    ratio error by nVt times a ratio, so the part of vs's departure proportional to absolute temperature
    is read as the mirrors', and the constant part is split between the op amp (by regression on its
    offset v2 - v1 at the trim temperature) and the pair. The replica's and its mirror's mismatch is
    vref's departure.
    """
    if trim_temp not in temps:
        raise ValueError(f"no point at {trim_temp:g} C")
    vs_mean = table["vs"].mean(axis=0)
    vref_mean = table["vref"].mean(axis=0)
    mu_mean = table["mu"].mean(axis=0)
    slope = numpy.gradient(mu_mean, temps)
    to_c = mu_mean / slope

    vs_shift = table["vs"] - vs_mean
    basis = numpy.vstack([numpy.ones_like(temps), (temps + 273.15) / REFERENCE_K]).T
    (constant, ptat), *_ = numpy.linalg.lstsq(basis, vs_shift.T, rcond=None)

    # vs sets the core's current and so vref, which follows it by k; what is left of vref is the replica's own
    vs_relative = vs_shift / vs_mean
    vref_relative = (table["vref"] - vref_mean) / vref_mean
    follow = (vs_relative * vref_relative).sum(axis=0) / (vs_relative * vs_relative).sum(axis=0)
    own = vref_relative - follow * vs_relative
    to_c = to_c * (1.0 - follow)

    offset = (table["v2"] - table["v1"])[:, list(temps).index(trim_temp)]
    offset = offset - offset.mean()
    spread = numpy.dot(offset, offset)
    weight = numpy.dot(offset, constant - constant.mean()) / spread if spread > 0.0 else 0.0

    terms = {
        "op_amp": numpy.outer(weight * offset, 1.0 / vs_mean) * to_c,
        "pair": numpy.outer(constant - constant.mean() - weight * offset, 1.0 / vs_mean) * to_c,
        "mirrors": numpy.outer(ptat - ptat.mean(), (temps + 273.15) / REFERENCE_K / vs_mean) * to_c,
        "replica": -own * mu_mean / slope,
    }
    total = (table["mu"] - mu_mean) / slope
    return terms, total, weight


def report(folder, corners):
    lines = []
    for corner in corners:
        temps, table = read_corner(folder, corner)
        terms, total, weight = attribute(temps, table)
        untrimmed = table["untrimmed"] - table["untrimmed"].mean(axis=0)
        lines.append(f"{corner}: {len(total)} samples, op amp weight on vs {weight:.3f}")
        lines.append("temp_c  " + "  ".join(f"{name:>8}" for name in (*TERMS, "sum", "total", "untrimmed")) +
                     "   (standard deviation, degC)")
        for temp in TEMPS_SHOWN:
            index = list(temps).index(temp)
            parts = [terms[name][:, index].std() for name in TERMS]
            summed = sum(terms[name][:, index] for name in TERMS).std()
            values = (*parts, summed, total[:, index].std(), untrimmed[:, index].std())
            lines.append(f"{temp:6g}  " + "  ".join(f"{value:8.3f}" for value in values))
        index = list(temps).index(25.0)
        variance = total[:, index].var()
        shares = ", ".join(f"{name} {terms[name][:, index].var() / variance * 100:.0f} %" for name in TERMS)
        lines.append(f"share of the variance at 25 C: {shares}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="untrimmed spread split into pair, mirrors, op amp and replica")
    parser.add_argument("folder", help="a trim run's folder of <corner>_sample_<n> runs")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    arguments = parser.parse_args(argv)
    try:
        print(report(arguments.folder, arguments.corners))
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"attribution: {error}")


if __name__ == "__main__":
    main()
