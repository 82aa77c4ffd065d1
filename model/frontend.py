from dataclasses import dataclass

import numpy

DEGREE = 3


@dataclass(frozen=True)
class Polynomial:
    """y = c0 + c1 T + c2 T^2 + c3 T^3 with T in degC."""
    coefficients: tuple

    def __call__(self, temp):
        return sum(c * temp ** power for power, c in enumerate(self.coefficients))


def fit(temps, values, degree=DEGREE):
    temps = list(temps)
    values = list(values)
    if len(temps) != len(values):
        raise ValueError(f"{len(temps)} temperatures and {len(values)} values")
    if len(set(temps)) < degree + 2:
        raise ValueError(f"{len(set(temps))} distinct temperatures, a degree-{degree} fit needs {degree + 2}")
    coefficients = numpy.polynomial.polynomial.polyfit(temps, values, degree)
    return Polynomial(tuple(float(c) for c in coefficients))


@dataclass(frozen=True)
class FrontEnd:
    """dVGS(T) and VGS1(T) at each simulated supply, fitted to the front end's DC sweep."""
    dvgs: dict
    vgs1: dict

    def at(self, supply, temp):
        if supply not in self.dvgs:
            raise ValueError(f"no fit at {supply} V; the sweep has {sorted(self.dvgs)}")
        return self.dvgs[supply](temp), self.vgs1[supply](temp)

    def residual(self, points):
        """Worst departure of the fit from the swept points, in volts."""
        return max(max(abs(self.dvgs[p.vdd](p.temp) - p.vs), abs(self.vgs1[p.vdd](p.temp) - p.vref))
                   for p in points)


def fit_front_end(points):
    """Fits of a sweep's points (model.sweep.Point), every point running."""
    stopped = [point for point in points if not point.running]
    if stopped:
        raise ValueError(f"{len(stopped)} points not running, first at {stopped[0].vdd:g} V, {stopped[0].temp:g} C")
    supplies = sorted({point.vdd for point in points})
    if not supplies:
        raise ValueError("no points to fit")
    dvgs = {}
    vgs1 = {}
    for supply in supplies:
        chosen = [point for point in points if point.vdd == supply]
        temps = [point.temp for point in chosen]
        dvgs[supply] = fit(temps, [point.vs for point in chosen])
        vgs1[supply] = fit(temps, [point.vref for point in chosen])
    return FrontEnd(dvgs, vgs1)
