import unittest

from model.modulator import incremental_count
from model.trim import SUPPLIES, Curve, figures, one_point_trim, two_point_trim, worst

# a straight line in x = mu / (1 + mu), so every reading below has an answer worked by hand
LINE = Curve(-300.0, 1500.0, 0.0)
TEMPS = [float(temp) for temp in range(-20, 81, 5)]
# one count of 8192 moves the reading by about 0.11 C on this line
COUNT_C = 0.15


def density(temp, shift=0.0):
    x = (temp + 300.0) / 1500.0 + shift
    return x / (1.0 - x)


def converted(mu):
    return incremental_count(mu) / 8192


def readings(shifts):
    return {(supply, temp): converted(density(temp, shifts.get(supply, 0.0)))
            for supply in SUPPLIES for temp in TEMPS}


class Modulator(unittest.TestCase):
    def test_counts(self):
        self.assertEqual(incremental_count(0.0), 0)
        self.assertIn(incremental_count(0.25), (2047, 2048))
        self.assertIn(incremental_count(0.6), (4914, 4915))
        self.assertIn(incremental_count(1.0), (8191, 8192))

    def test_density_outside_range(self):
        for mu in (-0.01, 1.01, float("nan")):
            with self.assertRaises(ValueError):
                incremental_count(mu)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(worst([1.0, -2.0]), -2.0)
        self.assertEqual(worst([-2.0, 1.0]), -2.0)
        self.assertEqual(worst([-1.0, 2.0]), 2.0)
        self.assertEqual(worst([2.0, -1.0]), 2.0)

    def test_empty(self):
        with self.assertRaises(ValueError):
            worst([])


class Figures(unittest.TestCase):
    def test_typical_sample(self):
        result = figures(readings({}), LINE)
        for name in ("error_c", "untrimmed_c", "supply_shift_c"):
            self.assertLess(abs(result[name]), COUNT_C, name)

    def test_low_supply_shift(self):
        # x 0.001 higher at 1.62 V reads 1.5 C high there
        result = figures(readings({1.62: 0.001}), LINE)
        self.assertAlmostEqual(result["error_c"], 1.5, delta=COUNT_C)
        self.assertAlmostEqual(result["supply_shift_c"], 1.5, delta=COUNT_C)
        self.assertAlmostEqual(result["untrimmed_c"], 1.5, delta=COUNT_C)
        self.assertLess(abs(result["error_1v8_c"]), COUNT_C)

    def test_unequal_shifts_in_both_orders(self):
        result = figures(readings({1.62: 0.001, 1.98: -0.002}), LINE)
        self.assertAlmostEqual(result["error_c"], -3.0, delta=COUNT_C)
        self.assertAlmostEqual(result["supply_shift_c"], -3.0, delta=COUNT_C)
        result = figures(readings({1.62: -0.002, 1.98: 0.001}), LINE)
        self.assertAlmostEqual(result["error_c"], -3.0, delta=COUNT_C)
        result = figures(readings({1.62: 0.002, 1.98: -0.001}), LINE)
        self.assertAlmostEqual(result["error_c"], 3.0, delta=COUNT_C)

    def test_offset_removed_by_trim(self):
        # 2 C high at every supply before the trim, exact after it
        result = figures(readings({supply: 2.0 / 1500.0 for supply in SUPPLIES}), LINE)
        self.assertAlmostEqual(result["untrimmed_c"], 2.0, delta=COUNT_C)
        self.assertLess(abs(result["error_c"]), COUNT_C)

    def test_gain_and_offset_removed_by_trim(self):
        sample = {key: converted(1.04 * density(key[1]) - 0.01) for key in readings({})}
        result = figures(sample, LINE)
        self.assertGreater(abs(result["untrimmed_c"]), 2.0)
        self.assertLess(abs(result["error_c"]), COUNT_C)
        self.assertAlmostEqual(result["trim_gain"], 1 / 1.04, delta=1e-3)

    def test_curved_master_curve_is_exact_at_trim_points(self):
        curve = Curve(-266.0, 1075.0, -350.0)
        trim = two_point_trim(0.98 * curve.density(25.0), 0.98 * curve.density(70.0), curve)
        self.assertAlmostEqual(curve.temperature(trim.apply(0.98 * curve.density(25.0))), 25.0, places=9)
        self.assertAlmostEqual(curve.temperature(trim.apply(0.98 * curve.density(70.0))), 70.0, places=9)
        self.assertAlmostEqual(curve.temperature(curve.density(-20.0)), -20.0, places=9)

    def test_swapped_trim_points(self):
        with self.assertRaises(ValueError):
            two_point_trim(density(70.0), density(25.0), LINE)
        sample = readings({})
        sample[1.8, 25.0], sample[1.8, 70.0] = sample[1.8, 70.0], sample[1.8, 25.0]
        with self.assertRaises(ValueError):
            figures(sample, LINE)

    def test_missing_reading(self):
        sample = readings({})
        del sample[1.98, -20.0]
        with self.assertRaises(ValueError):
            figures(sample, LINE)
        sample = {key: value for key, value in readings({}).items() if key[1] != 70.0}
        with self.assertRaises(ValueError):
            figures(sample, LINE)


class OnePoint(unittest.TestCase):
    def test_gain_error_removed(self):
        sample = {key: converted(1.04 * density(key[1])) for key in readings({})}
        result = figures(sample, LINE)
        self.assertGreater(abs(result["untrimmed_c"]), 2.0)
        self.assertLess(abs(result["one_point_error_c"]), COUNT_C)
        self.assertAlmostEqual(result["one_point_gain"], 1 / 1.04, delta=1e-3)

    def test_offset_left_by_gain(self):
        # mu 0.01 high: at 25 C mu is 0.276596 against 0.286596, so the gain is 0.96511, and at 80 C
        # 0.96511 * 0.349286 = 0.337098 gives x = 0.252112, which reads 78.17 C
        sample = {key: converted(density(key[1]) + 0.01) for key in readings({})}
        result = figures(sample, LINE)
        self.assertAlmostEqual(result["one_point_error_c"], -1.83, delta=COUNT_C)
        self.assertLess(abs(result["error_c"]), COUNT_C)

    def test_trim_point_on_curve(self):
        curve = Curve(-266.0, 1075.0, -350.0)
        trim = one_point_trim(0.93 * curve.density(25.0), curve)
        self.assertAlmostEqual(curve.temperature(trim.apply(0.93 * curve.density(25.0))), 25.0, places=9)
        self.assertEqual(trim.offset, 0.0)

    def test_missing_trim_point(self):
        for reading in (0.0, -0.1, float("nan")):
            with self.assertRaises(ValueError):
                one_point_trim(reading, LINE)
        sample = readings({})
        with self.assertRaises(ValueError):
            figures(sample, LINE, {70.0: sample[1.8, 70.0]})


if __name__ == "__main__":
    unittest.main()
