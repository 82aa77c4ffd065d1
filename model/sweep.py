import csv
import math
from dataclasses import dataclass

from model.trim import bit_density

TEMPS = tuple(float(temp) for temp in range(-20, 81, 5))
COLUMNS = ("temp-sweep", "v(vs)", "v(vref)", "v(v1)", "v(v2)")
TABLE_COLUMNS = ("vdd", "temp", "vs", "vref", "v1", "v2", "mu", "count_mu", "running")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
# the loop is closed with the op amp's offset well under a millivolt
LOOP_ERROR_MAX = 0.02


@dataclass(frozen=True)
class Point:
    vdd: float
    temp: float
    vs: float
    vref: float
    v1: float
    v2: float

    @property
    def running(self):
        """vs near its PTAT value and the op amp holding v2 at v1."""
        ptat = BOLTZMANN * (self.temp + 273.15) / CHARGE * math.log(8.0)
        return self.vs > 0.8 * ptat and self.vref > 0.0 and abs(self.v2 - self.v1) < LOOP_ERROR_MAX


def read_sweep(path, vdd, temps=TEMPS):
    """Points of one ngspice wrdata file (single scale, vector names) of a temperature sweep."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise ValueError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = lines[1:]
    if len(rows) != len(temps):
        raise ValueError(f"{path}: {len(rows)} temperatures, expected {len(temps)}")

    points = []
    for number, (fields, temp) in enumerate(zip(rows, temps), start=2):
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: {' '.join(fields)}")
        if abs(values[0] - temp) > 1e-6:
            raise ValueError(f"{path}:{number}: temperature {values[0]:g}, expected {temp:g}")
        points.append(Point(vdd, temp, *values[1:]))
    return points


def write_table(path, points, readings):
    """The points with their dc bit density and the converted reading from readings[vdd, temp]."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TABLE_COLUMNS)
        for point in points:
            mu = bit_density(point.vs, point.vref) if point.running else float("nan")
            count_mu = readings[point.vdd, point.temp] if point.running else float("nan")
            writer.writerow([f"{point.vdd:g}", f"{point.temp:g}", f"{point.vs:.9e}", f"{point.vref:.9e}",
                             f"{point.v1:.9e}", f"{point.v2:.9e}", f"{mu:.9f}", f"{count_mu:.9f}",
                             int(point.running)])


def read_table(path):
    """Rows of a table written by write_table, as dicts of floats with running as a bool."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != TABLE_COLUMNS:
            raise ValueError(f"{path}: header is not {','.join(TABLE_COLUMNS)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(TABLE_COLUMNS):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(TABLE_COLUMNS)}")
            try:
                row = {name: float(field) for name, field in zip(TABLE_COLUMNS[:-1], fields)}
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {','.join(fields)}") from None
            if fields[-1] not in ("0", "1"):
                raise ValueError(f"{path}:{number}: running is {fields[-1]!r}, expected 0 or 1")
            row["running"] = fields[-1] == "1"
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows
