import contextlib
import io
import math
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from logic import power

CASES = Path(__file__).resolve().parent / "cases"
COLUMNS = (*power.INPUTS, power.SUPPLY)


class Waves(unittest.TestCase):
    def test_clock(self):
        times, waves = power.read_waves(CASES / "logic_clock.txt", COLUMNS)
        self.assertEqual(len(times), 18)
        self.assertEqual(set(waves["v(osr2)"]), {1.8})

        corners = power.pwl(times, waves["v(clkg)"])
        expected = [(0, 0), (250e-9, 0), (252e-9, 1.8), (500e-9, 1.8), (502e-9, 0), (750e-9, 0), (752e-9, 1.8),
                    (1000e-9, 1.8)]
        self.assertEqual(len(corners), len(expected))
        for (time_point, value), (expected_time, expected_value) in zip(corners, expected):
            self.assertAlmostEqual(time_point, expected_time, delta=1e-15)
            self.assertAlmostEqual(value, expected_value, delta=1e-6)

    def test_constant(self):
        times, waves = power.read_waves(CASES / "logic_clock.txt", COLUMNS)
        corners = power.pwl(times, waves[power.SUPPLY])
        self.assertEqual(corners, [(0.0, 1.8), (1e-6, 1.8)])

    def test_every_sample_within_tolerance(self):
        times = [index * 1e-9 for index in range(2000)]
        values = [0.9 + 0.9 * math.sin(2 * math.pi * time_point / 400e-9) ** 3 for time_point in times]
        corners = power.pwl(times, values)
        self.assertLess(len(corners), len(times) / 4)
        for time_point, value in zip(times, values):
            self.assertLessEqual(abs(power.value_at(corners, time_point) - value), power.PWL_VOLTS * 1.0001)

    def test_shifted_text(self):
        text = power.pwl_text([(0, 0), (250e-9, 0), (252e-9, 1.8), (500e-9, 1.8)], 251e-9)
        points = [float(field) for field in text.replace("pwl(", "").replace(")", "").replace("+", "").split()]
        self.assertEqual(points[:2], [0, 0.9])
        self.assertAlmostEqual(points[2], 1e-9, delta=1e-18)
        self.assertEqual(len(points), 6)

    def test_bad_files(self):
        for name in ("logic_waves_garbled.txt", "logic_waves_no_vccd.txt", "logic_waves_backwards.txt",
                     "no_such_file.txt"):
            with self.subTest(name=name), self.assertRaises(power.Failure):
                power.read_waves(CASES / name, COLUMNS)


class Window(unittest.TestCase):
    def test_good(self):
        values = power.read_values(CASES / "logic_window_chain.txt", ("t_pd", "t_done", "analog_uw"))
        self.assertEqual(values["analog_uw"], 62.9)
        self.assertAlmostEqual(values["t_done"], 99.50308e-6, delta=1e-15)

    def test_meas_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "logic.log"
            path.write_text("logic_iccd          =  -1.447156e-06 from=  2.000000e-06 to=  1.000000e-05\n")
            self.assertEqual(power.read_values(path, ("logic_iccd",)), {"logic_iccd": -1.447156e-06})

    def test_bad_files(self):
        for name in ("logic_window_garbled.txt", "no_such_file.txt"):
            with self.subTest(name=name), self.assertRaises(power.Failure):
                power.read_values(CASES / name, ("t_pd", "t_done", "analog_uw"))


class Post(unittest.TestCase):
    def run_post(self, folder, bench="chain"):
        output = io.StringIO()
        environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(Path(folder) / "header.spice"),
                       "SIGNOFF_CORNER": "tt"}
        with mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(output):
            with self.assertRaises(SystemExit) as stop:
                power.main(bench)
        self.assertNotEqual(stop.exception.code, 0)
        self.assertEqual(output.getvalue(), "")
        return str(stop.exception.code)

    def test_missing_files(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertIn("run.sp", self.run_post(folder))
            (Path(folder) / "header.spice").write_text("* corner\n")
            self.assertIn(power.WINDOW, self.run_post(folder))
            self.assertIn(power.WINDOW, self.run_post(folder, "idle"))
            (Path(folder) / power.WINDOW).write_text((CASES / "logic_window_chain.txt").read_text())
            self.assertIn(power.WAVES, self.run_post(folder))

    def test_corner_without_row(self):
        output = io.StringIO()
        with tempfile.TemporaryDirectory() as folder:
            environment = {"SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "ss"}
            with mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(output):
                power.main("chain")
        self.assertEqual(output.getvalue(), "")

    def test_row_corners(self):
        self.assertEqual(power.row_corners("chain.active_uw"), {"tt"})
        self.assertEqual(power.row_corners("chain.count_error"), {"tt", "ss", "ff"})
        with self.assertRaises(power.Failure):
            power.row_corners("chain.no_such_figure")

    def test_garbled_window(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "header.spice").write_text("* corner\n")
            (Path(folder) / power.WINDOW).write_text((CASES / "logic_window_garbled.txt").read_text())
            self.assertIn("t_done", self.run_post(folder))

    def test_ngspice_failure(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = "logic power failure case\n.include no_such_file.spice\n.end\n"
            with self.assertRaises(power.Failure):
                power.simulate(Path(folder), deck, ("logic_iccd",))


if __name__ == "__main__":
    unittest.main()
