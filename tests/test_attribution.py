import unittest

import numpy

from model.attribution import attribute

TEMPS = numpy.arange(-20.0, 81.0, 5.0)
KELVIN = (TEMPS + 273.15) / 298.15


def table(pair=(), mirrors=(), offsets=(), weight=0.5):
    """Samples of a front end whose vs departs by a constant, a ratio and an op amp offset."""
    count = max(len(pair), len(mirrors), len(offsets))
    pair = numpy.resize(numpy.asarray(pair or [0.0], float), count)
    mirrors = numpy.resize(numpy.asarray(mirrors or [0.0], float), count)
    offsets = numpy.resize(numpy.asarray(offsets or [0.0], float), count)
    vs_nominal = 0.0642 * KELVIN
    vref = numpy.tile(0.6 - 0.0015 * TEMPS, (count, 1))
    vs = vs_nominal + pair[:, None] + numpy.outer(mirrors, KELVIN) + weight * offsets[:, None]
    v1 = vref.copy()
    v2 = v1 + offsets[:, None]
    mu = 3 * vs / vref
    return {"vs": vs, "vref": vref, "v1": v1, "v2": v2, "mu": mu, "untrimmed": mu * 0.0}


class Attribution(unittest.TestCase):
    def test_constant_is_pair(self):
        terms, total, _ = attribute(TEMPS, table(pair=[-1e-3, 0.0, 1e-3, 0.5e-3]))
        self.assertGreater(terms["pair"].std(), 0.1)
        for name in ("mirrors", "op_amp", "replica"):
            self.assertLess(terms[name].std(), 1e-9, name)
        self.assertTrue(numpy.allclose(terms["pair"], total))

    def test_ratio_is_mirrors(self):
        terms, total, _ = attribute(TEMPS, table(mirrors=[-1e-3, 0.0, 1e-3, 0.4e-3]))
        for name in ("pair", "op_amp", "replica"):
            self.assertLess(terms[name].std(), 1e-9, name)
        self.assertTrue(numpy.allclose(terms["mirrors"], total))

    def test_offset_is_op_amp(self):
        offsets = [-2e-3, 1e-3, 0.0, 2e-3, -0.5e-3]
        terms, total, weight = attribute(TEMPS, table(pair=[1e-4, 0.0, -1e-4, 0.0, 0.0], offsets=offsets))
        self.assertAlmostEqual(weight, 0.5, delta=0.05)
        self.assertGreater(terms["op_amp"].std(), terms["pair"].std())

    def test_missing_trim_temperature(self):
        with self.assertRaises(ValueError):
            attribute(TEMPS[TEMPS != 25.0], {key: value[:, TEMPS != 25.0] for key, value in table(pair=[0.0, 1e-3]).items()})


if __name__ == "__main__":
    unittest.main()
