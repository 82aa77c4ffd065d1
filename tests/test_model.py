import math
import os
import statistics
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

from model import blocks
from model.channel import interpolate
from model.converter import NOMINAL_ARRAYS, UNIT_CAPACITANCE, Arrays, Converter, convert
from model.frontend import Polynomial, fit, fit_front_end
from model.modulator import incremental_count
from model.noise import BOLTZMANN, Spectrum, record, sequence
from model.sweep import Point
from model.trim import SUPPLIES, Curve, figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import chain_post  # noqa: E402
VREF = 0.45


def vs_for(mu):
    return mu * VREF / 3.0


class Converting(unittest.TestCase):
    def test_ideal_matches_modulator(self):
        for mu in (0.2, 0.4313, 0.6):
            with self.subTest(mu=mu):
                self.assertEqual(convert(Converter(), vs_for(mu), VREF, 8192), incremental_count(mu))

    def test_departure_scales_density(self):
        converter = Converter(vs_departure=0.01, vref_departure=0.002)
        self.assertAlmostEqual(converter.density(vs_for(0.4), VREF), 0.4 * 1.01 / 1.002, places=12)
        count = convert(converter, vs_for(0.4), VREF, 8192)
        self.assertLessEqual(abs(count - 8192 * 0.4 * 1.01 / 1.002), 1.0)

    def test_feedback_mismatch(self):
        # one unit of each 5c array is 1 % large, so the net feedback grows by 1 % of a unit
        unit = UNIT_CAPACITANCE
        arrays = Arrays(3 * unit, 3 * unit, 5.01 * unit, 4 * unit, 5.01 * unit, 4 * unit, 8 * unit, 8 * unit)
        self.assertAlmostEqual(arrays.feedback / unit, 1.01, places=12)
        self.assertAlmostEqual(Converter(arrays).density(vs_for(0.5), VREF), 0.5 / 1.01, places=12)

    def test_finite_gain(self):
        converter = Converter(ota_gain=1000.0)
        # 12 units meet each summing node against 8 integrating units
        self.assertAlmostEqual(converter.leak, 1.5e-3, places=12)
        self.assertAlmostEqual(converter.gain_error, 2.5e-3, places=12)
        self.assertEqual(Converter().leak, 0.0)

    def test_chopped_offset_enters_twice(self):
        # vos = vs puts 3 mu in the first half and -mu in the second, where the modulator gives zeros
        mu = 0.2
        count = convert(Converter(ota_offset=vs_for(mu)), vs_for(mu), VREF, 8192)
        self.assertLessEqual(abs(count - 8192 * 3 * mu / 2), 2)

    def test_chopped_offset_cancels(self):
        ideal = convert(Converter(), vs_for(0.43), VREF, 8192)
        self.assertLessEqual(abs(convert(Converter(ota_offset=2e-3), vs_for(0.43), VREF, 8192) - ideal), 1)

    def test_comparator_trip(self):
        # a feedback step is 0.45 v x 25 ff / 200 ff = 56.25 mv at the integrator output
        mu = 0.4
        self.assertEqual(convert(Converter(), vs_for(mu), VREF, 3), 1)
        self.assertEqual(convert(Converter(comparator_trip=-0.05), vs_for(mu), VREF, 3), 2)
        self.assertEqual(convert(Converter(comparator_trip=0.05), vs_for(mu), VREF, 3), 0)

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            convert(Converter(), 0.06, 0.0, 64)
        with self.assertRaises(ValueError):
            convert(Converter(), 0.06, VREF, 1)


def flat(density, low=1.0, high=1e6):
    frequencies = tuple(numpy.geomspace(low, high, 61))
    return Spectrum(frequencies, tuple(density for _ in frequencies))


class Noise(unittest.TestCase):
    def test_white_sequence(self):
        # flat to 1 mhz, the whole band of a 2 mhz clock: 1e-12 v^2/hz gives 1 mv rms
        values = sequence(flat(1e-12), 1 << 16, numpy.random.default_rng(3), 1.0)
        self.assertAlmostEqual(float(numpy.std(values)), 1e-3, delta=0.05e-3)

    def test_flicker_below_record(self):
        # below the record's lowest bin, 1/f noise from low upwards adds k ln(bin / low) as one constant
        spectrum = Spectrum((1e5, 2e5, 4e5, 8e5), (1e-20, 1e-20, 1e-20, 1e-20))
        cycles = 1024
        step = 1.0 / (cycles * 500e-9)
        low = step / math.e ** 4
        means = [float(numpy.mean(sequence(spectrum, cycles, numpy.random.default_rng(seed), low)))
                 for seed in range(400)]
        expected = math.sqrt(spectrum.flicker * 4)
        self.assertAlmostEqual(statistics.pstdev(means), expected, delta=0.1 * expected)

    def test_sampled_charge(self):
        quiet = flat(1e-30)
        spectra = {"vs": quiet, "vref": quiet, "ota": quiet, "ota_bandwidth": 0.0}
        noise = record(spectra, NOMINAL_ARRAYS, 27.0, 40000, numpy.random.default_rng(5), 1.0)
        # 2 x 150 ff of input array samples and 600 ff of top plates, referred through 150 ff
        expected = math.sqrt(BOLTZMANN * 300.15 * 900e-15) / 150e-15
        self.assertAlmostEqual(statistics.pstdev(noise.sampled), expected, delta=0.03 * expected)

    def test_bad_spectrum(self):
        with self.assertRaises(ValueError):
            Spectrum((1.0, 2.0, 3.0, 2.5), (1.0, 1.0, 1.0, 1.0))
        with self.assertRaises(ValueError):
            Spectrum((1.0, 2.0, 3.0, 4.0), (1.0, -1.0, 1.0, 1.0))


class FrontEnd(unittest.TestCase):
    def points(self, supply=1.8, stop_at=None):
        ptat = Polynomial((0.0600, 2.0e-4, 1.0e-7, -2.0e-10))
        ctat = Polynomial((0.4900, -1.1e-3, 1.0e-7, 0.0))
        return [Point(supply, temp, ptat(temp) if temp != stop_at else 0.0, ctat(temp), 0.45, 0.45)
                for temp in range(-20, 81, 5)]

    def test_known_cubic(self):
        front = fit_front_end(self.points())
        dvgs, vgs1 = front.at(1.8, 42.0)
        self.assertAlmostEqual(dvgs, Polynomial((0.0600, 2.0e-4, 1.0e-7, -2.0e-10))(42.0), places=12)
        self.assertAlmostEqual(vgs1, 0.4900 - 1.1e-3 * 42.0 + 1.0e-7 * 42.0 ** 2, places=12)
        self.assertLess(front.residual(self.points()), 1e-12)

    def test_bad_fits(self):
        with self.assertRaises(ValueError):
            fit([0.0, 10.0, 20.0, 30.0], [1.0, 2.0, 3.0, 4.0])
        with self.assertRaises(ValueError):
            fit_front_end(self.points(stop_at=25))
        with self.assertRaises(ValueError):
            fit_front_end(self.points()).at(1.62, 25.0)


class Parsing(unittest.TestCase):
    def test_values(self):
        text = "ota_offset = 1.5e-03\nota_gain_db = 7.8e+01\nota_gain_db = 7.9e+01\n"
        self.assertEqual(blocks.values(text, ("ota_offset", "ota_gain_db")), {"ota_offset": 1.5e-3, "ota_gain_db": 79.0})
        with self.assertRaises(blocks.SimulationError):
            blocks.values(text, ("ota_bandwidth",))
        with self.assertRaises(blocks.SimulationError):
            blocks.values("ota_offset = nan\n", ("ota_offset",))
        with self.assertRaises(blocks.SimulationError):
            blocks.values("ota_offset = 1.5e-0x\n", ("ota_offset",))

    def test_spectrum_files(self):
        spectrum = blocks.read_spectrum(CASES / "noise_good.txt")
        self.assertEqual(len(spectrum.frequencies), 6)
        # the file holds densities in v/sqrt(hz), kept as v^2/hz
        self.assertAlmostEqual(spectrum.densities[0], (2.0e-6) ** 2, places=20)
        for name in ("noise_garbled.txt", "noise_short.txt"):
            with self.subTest(name), self.assertRaises(blocks.SimulationError):
                blocks.read_spectrum(CASES / name)
        with self.assertRaises(OSError):
            blocks.read_spectrum(CASES / "no_such_file.txt")

    def test_post_header(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.sp").write_text((CASES / "post_run.sp").read_text())
            header = blocks.post_header(folder, Path(folder) / "header.spice")
            self.assertEqual(header.read_text().splitlines()[-1], ".param vdd=1.8")
            self.assertIn(".temp 27", header.read_text())
            (Path(folder) / "run.sp").write_text((CASES / "post_run_no_cells.sp").read_text())
            with self.assertRaises(SystemExit):
                blocks.post_header(folder, Path(folder) / "header.spice")
            (Path(folder) / "run.sp").unlink()
            with self.assertRaises(SystemExit):
                blocks.post_header(folder, Path(folder) / "header.spice")

    def test_environment(self):
        with self.assertRaises(SystemExit):
            blocks.environment("test", ("SIGNOFF_NO_SUCH_VARIABLE",))
        with self.assertRaises(SystemExit):
            blocks.number("test", "SIGNOFF_SEED", "one")


class Benches(unittest.TestCase):
    def test_chain_count(self):
        self.assertEqual(chain_post.chain_count("mu_dc = 4.3e-01\ncount = 2.8000000000e+01\n"), 28)
        for text in ("count = 2.85e+01\n", "count = 2.8e+01\ncount = 2.8e+01\n", "count = 6.5e+01\n",
                     "count = twenty\n", "mu_dc = 0.43\n"):
            with self.subTest(text=text), self.assertRaises(SystemExit):
                chain_post.chain_count(text)

    def test_missing_environment(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        for script in ("chain_post.py", "noise.py", "trim.py"):
            with self.subTest(script):
                result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=environment,
                                        capture_output=True, text=True, timeout=60)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("SIGNOFF_DIR", result.stderr)


class Trimming(unittest.TestCase):
    def test_interpolate(self):
        table = {25.0: 1.0, 70.0: 10.0}
        self.assertEqual(interpolate(table, 47.5), 5.5)
        self.assertEqual(interpolate(table, -20.0), 1.0)
        self.assertEqual(interpolate(table, 80.0), 10.0)

    def test_trim_point_noise(self):
        # a straight master curve, T = -300 + 1500 x, read exactly at every point
        curve = Curve(-300.0, 1500.0, 0.0)
        temps = [float(temp) for temp in range(-20, 81, 5)]
        readings = {(supply, temp): curve.density(temp) for supply in SUPPLIES for temp in temps}
        self.assertAlmostEqual(figures(readings, curve)["error_c"], 0.0, places=9)

        # both trim points read 0.1 c high, so every trimmed reading is 0.1 c low
        high = {temp: curve.density(temp + 0.1) for temp in (25.0, 70.0)}
        self.assertAlmostEqual(figures(readings, curve, high)["error_c"], -0.1, delta=0.005)

        # only the 25 c point reads high, so the error grows towards -20 c
        tilted = {25.0: curve.density(25.1), 70.0: curve.density(70.0)}
        self.assertAlmostEqual(figures(readings, curve, tilted)["error_c"], -0.2, delta=0.01)

        with self.assertRaises(ValueError):
            figures(readings, curve, {25.0: 0.4})


if __name__ == "__main__":
    unittest.main()
