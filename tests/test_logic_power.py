import contextlib
import io
import json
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


GATES = """* gate netlist case
.subckt tsense_ctrl_gates vccd vss b clkg pd osr3 osr2 osr1 osr0 run rst_int chop count13 count12 count11 count10
+ count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done
x1 n9 vss vss vccd vccd n10 sky130_fd_sc_hd__clkinv_1
{flops}
.ends tsense_ctrl_gates
"""
COUNTER_BITS = 7


def gate_netlist(folder, extra=""):
    flops = [f"x{10 + bit} clkg n{60 + bit} n32 vss vss vccd vccd n{50 + bit} sky130_fd_sc_hd__dfrtp_1"
             for bit in range(COUNTER_BITS)]
    flops.append("x20 clkg n70 n32 vss vss vccd vccd rst_int sky130_fd_sc_hd__dfstp_1")
    path = Path(folder) / "gates.spice"
    path.write_text(GATES.format(flops="\n".join(flops + ([extra] if extra else []))))
    return path


def design(folder, bits=tuple(50 + bit for bit in range(COUNTER_BITS)), tops=1):
    modules = {f"top{index}": {"attributes": {"top": "1"}, "netnames": {power.COUNTER: {"bits": list(bits)}}}
               for index in range(tops)}
    path = Path(folder) / "design.json"
    path.write_text(json.dumps({"modules": modules}))
    return path


class Clock(unittest.TestCase):
    def test_crossings(self):
        times, waves = power.read_waves(CASES / "logic_clock.txt", COLUMNS)
        rising, falling = power.crossings(times, waves["v(clkg)"], 0.9)
        self.assertEqual([round(moment * 1e9, 6) for moment in rising], [251, 751])
        self.assertEqual([round(moment * 1e9, 6) for moment in falling], [501])

    def test_quiet_points(self):
        times, waves = power.read_waves(CASES / "logic_clock.txt", COLUMNS)
        points = power.quiet_points(times, waves["v(clkg)"], 0.9, 300e-9)
        self.assertEqual([round(moment * 1e9, 6) for moment in points], [626])

    def test_rise_without_fall(self):
        times = [0, 1e-9, 2e-9, 3e-9, 4e-9]
        with self.assertRaises(power.Failure):
            power.quiet_points(times, [0, 1.8, 1.8, 0.9, 1.8], 0.9, 0)


class Registers(unittest.TestCase):
    def test_flip_flops(self):
        with tempfile.TemporaryDirectory() as folder:
            flops = power.flip_flops(gate_netlist(folder))
        self.assertEqual(len(flops), COUNTER_BITS + 1)
        self.assertEqual(flops[0], ("x10", "sky130_fd_sc_hd__dfrtp_1", "n50"))
        self.assertEqual(flops[-1], ("x20", "sky130_fd_sc_hd__dfstp_1", "rst_int"))

    def test_unknown_latch(self):
        with tempfile.TemporaryDirectory() as folder:
            path = gate_netlist(folder, "x30 n1 clkg vss vss vccd vccd n80 sky130_fd_sc_hd__dlxtp_1")
            with self.assertRaises(power.Failure) as failure:
                power.flip_flops(path)
        self.assertIn("x30", str(failure.exception))

    def test_counter_nets(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(power.counter_nets(design(folder))[:2], ["n50", "n51"])
            for path in (design(folder, tops=2), design(folder, bits=(50, "0")), Path(folder) / "missing.json"):
                with self.subTest(path=path), self.assertRaises(power.Failure):
                    power.counter_nets(path)


def clock_waves(path, period=500e-9, cycles=200, supply=1.8):
    """A clock rising at a quarter period and falling at the period, with b, pd and osr low."""
    rows = [" time v(clkg) v(pd) v(b) v(osr3) v(osr2) v(osr1) v(osr0) v(vccd)"]
    for cycle in range(cycles):
        base = cycle * period
        for moment, level in ((0, 0), (period / 2, 0), (period / 2 + 2e-9, supply), (period - 2e-9, supply)):
            rows.append(f" {base + moment:.10e} {level} 0 0 0 0 0 0 {supply}")
    Path(path).write_text("\n".join(rows) + "\n")


class ShortWindow(unittest.TestCase):
    """The short window's bookkeeping, with ngspice replaced by fixed figures."""

    T_PD = 2.1e-6

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        folder = Path(self.folder.name)
        clock_waves(folder / power.WAVES)
        # the deck's done at the 195th rising edge after pd release, which the first rises at 2.251 us
        self.t_done = 2.251e-6 + 194 * 500e-9
        (folder / power.WINDOW).write_text(f"t_pd = {self.T_PD}\nt_done = {self.t_done}\nanalog_uw = 60\n")
        patches = [mock.patch.object(power, "GATES", gate_netlist(folder)),
                   mock.patch.object(power, "DESIGN", design(folder)),
                   mock.patch.dict(os.environ, {"PDK_ROOT": "/pdk"})]
        for patch in patches:
            patch.start()
            self.addCleanup(patch.stop)
        self.decks = {}
        self.counted = 21
        self.done_late = 2e-9

    def fake_simulate(self, folder, text, names, stem="logic"):
        self.decks[stem] = text
        if stem == "logic_settle":
            values = {"startup_charge": -1e-6 * self.span("startup"), "startup_vccd": 1.8,
                      "settle_charge": -2e-6 * self.span("settle"), "settle_vccd": 1.8}
            levels = {f"q_x{10 + bit}": 1.8 * (self.counted >> bit & 1) for bit in range(COUNTER_BITS)}
            return {**values, **levels, "q_x20": 1.8}, 60.0
        resume = self.quiet[power.SETTLE_START + power.SETTLE_WINDOW + 128 - power.TAKEOVER - self.counted]
        values = {"counting_charge": -3e-6 * (self.t_done - resume), "counting_vccd": 1.8,
                  "logic_done": self.t_done + self.done_late - resume, "logic_count": 28}
        return values, 120.0

    def span(self, name):
        first = self.quiet[power.SETTLE_START]
        last = self.quiet[power.SETTLE_START + power.SETTLE_WINDOW]
        return first - self.T_PD if name == "startup" else last - first

    @property
    def quiet(self):
        return [2.125e-6 + index * 500e-9 for index in range(200)]

    def run_short(self):
        folder = Path(self.folder.name)
        with mock.patch.object(power, "simulate", self.fake_simulate):
            return power.chain_short(folder, folder, folder / "header.spice")

    def test_figures(self):
        figures = self.run_short()
        resume = self.quiet[24 + 128 - 2 - self.counted]
        first = self.quiet[8]
        joules = 1.8 * (1e-6 * (first - self.T_PD) + 2e-6 * (resume - first) + 3e-6 * (self.t_done - resume))
        self.assertAlmostEqual(figures["logic_uw"], joules / (self.t_done - self.T_PD) * 1e6, places=9)
        self.assertAlmostEqual(figures["active_uw"], 60 + figures["logic_uw"], places=9)
        self.assertEqual(figures["logic_count"], 28)
        self.assertAlmostEqual(figures["logic_done_ns"], 2.0, places=6)
        self.assertEqual(figures["logic_minutes"], 3.0)

    def test_windows(self):
        self.run_short()
        settle, counting = self.decks["logic_settle"], self.decks["logic_counting"]
        start = self.T_PD - power.LEAD_SECONDS
        self.assertIn(f"from={self.quiet[8] - start:.9e} to={self.quiet[24] - start:.9e}", settle)
        self.assertIn(f"meas tran q_x10 find v(xlogic.n50) at={self.quiet[24] - start:.9e}", settle)
        self.assertIn("find v(rst_int)", settle)
        self.assertNotIn(".ic", settle)
        resume = self.quiet[24 + 128 - 2 - self.counted]
        self.assertIn(f"tran 1e-09 {self.t_done + power.DONE_SECONDS - resume:.9e}", counting)
        self.assertIn("meas tran logic_done when v(done)=half rise=1", counting)

    def test_registers_carried_over(self):
        self.run_short()
        counting = self.decks["logic_counting"]
        # 126, two settle cycles before the counting, on the counter and the rest as the first run left them
        for bit in range(COUNTER_BITS):
            high = 126 >> bit & 1
            self.assertIn(f".ic v(xlogic.x{10 + bit}.a_1108_47#)={1.8 * high:.4f}", counting)
            self.assertIn(f".ic v(xlogic.x{10 + bit}.a_1283_21#)={1.8 * (1 - high):.4f}", counting)
        self.assertIn(".ic v(xlogic.x20.a_1032_413#)=1.8000", counting)
        self.assertIn(".ic v(xlogic.x20.a_1182_261#)=0.0000", counting)

    def test_late_done(self):
        self.done_late = 12e-9
        with self.assertRaises(power.Failure) as failure:
            self.run_short()
        self.assertIn("done rose 12.0 ns", str(failure.exception))

    def test_register_between_levels(self):
        original = self.fake_simulate

        def halfway(folder, text, names, stem="logic"):
            values, seconds = original(folder, text, names, stem)
            if stem == "logic_settle":
                values["q_x20"] = 0.9
            return values, seconds

        with mock.patch.object(self, "fake_simulate", halfway), self.assertRaises(power.Failure) as failure:
            self.run_short()
        self.assertIn("x20", str(failure.exception))

    def test_counter_past_settle(self):
        self.counted = 127
        with self.assertRaises(power.Failure) as failure:
            self.run_short()
        self.assertIn("read 127", str(failure.exception))


if __name__ == "__main__":
    unittest.main()
