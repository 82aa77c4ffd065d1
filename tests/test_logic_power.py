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

# register, its flip-flops' first instance number and Q nets, as the case's gate netlist and design hold them
CASE_REGISTERS = {"cycles": (10, [f"n{50 + bit}" for bit in range(7)]),
                  "count": (30, [f"count{bit}" for bit in range(14)]),
                  "osr_held": (50, [f"n{40 + bit}" for bit in range(4)]),
                  "chop": (60, ["chop"]),
                  "rst_int": (70, ["rst_int"])}
PORTS = ("count", "chop", "rst_int")


def gate_netlist(folder, extra=""):
    flops = []
    for name, (first, nets) in CASE_REGISTERS.items():
        for bit, net in enumerate(nets):
            cell = "dfstp_1" if name == "rst_int" or (name == "osr_held" and bit in (1, 2)) else "dfrtp_1"
            flops.append(f"x{first + bit} clkg d{first + bit} n32 vss vss vccd vccd {net} sky130_fd_sc_hd__{cell}")
    path = Path(folder) / "gates.spice"
    path.write_text(GATES.format(flops="\n".join(flops + ([extra] if extra else []))))
    return path


def design(folder, tops=1, cycles_bits=None, name="design.json"):
    bits = {name: [100 + 10 * index + bit for bit in range(len(nets))]
            for index, (name, (_, nets)) in enumerate(CASE_REGISTERS.items())}
    for name, (_, nets) in CASE_REGISTERS.items():
        if name not in PORTS:
            bits[name] = [int(net[1:]) for net in nets]
    if cycles_bits is not None:
        bits["cycles"] = cycles_bits
    module = {"attributes": {"top": "1"}, "ports": {name: {"bits": bits[name]} for name in PORTS},
              "netnames": {name: {"bits": value} for name, value in bits.items()}}
    path = Path(folder) / name
    path.write_text(json.dumps({"modules": {f"top{index}": module for index in range(tops)}}))
    return path


def register_values(registers, supply=1.8):
    """q_ figures of the case's flip-flops for the given register values."""
    values = {}
    for name, (first, nets) in CASE_REGISTERS.items():
        for bit in range(len(nets)):
            values[f"q_x{first + bit}"] = supply * (registers.get(name, 0) >> bit & 1)
    return values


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

    def test_sampled_ones(self):
        corners = [(0, 0), (100e-9, 0), (101e-9, 1.8), (300e-9, 1.8)]
        self.assertEqual(power.sampled_ones(corners, [50e-9, 150e-9, 250e-9], 0.9), 2)
        with self.assertRaises(power.Failure):
            power.sampled_ones(corners, [95e-9], 0.9)


class Registers(unittest.TestCase):
    def test_flip_flops(self):
        with tempfile.TemporaryDirectory() as folder:
            flops = power.flip_flops(gate_netlist(folder))
        self.assertEqual(len(flops), sum(len(nets) for _, nets in CASE_REGISTERS.values()))
        self.assertEqual(flops[0], ("x10", "sky130_fd_sc_hd__dfrtp_1", "n50"))
        self.assertEqual(flops[-1], ("x70", "sky130_fd_sc_hd__dfstp_1", "rst_int"))

    def test_unknown_latch(self):
        with tempfile.TemporaryDirectory() as folder:
            path = gate_netlist(folder, "x90 n1 clkg vss vss vccd vccd n80 sky130_fd_sc_hd__dlxtp_1")
            with self.assertRaises(power.Failure) as failure:
                power.flip_flops(path)
        self.assertIn("x90", str(failure.exception))

    def test_register_nets(self):
        with tempfile.TemporaryDirectory() as folder:
            path = design(folder)
            self.assertEqual(power.register_nets(path, "cycles")[:2], ["n50", "n51"])
            self.assertEqual(power.register_nets(path, "count")[:2], ["count0", "count1"])
            self.assertEqual(power.register_nets(path, "chop"), ["chop"])
            cases = ((design(folder, tops=2, name="two.json"), "cycles"),
                     (design(folder, cycles_bits=[50, "0"], name="constant.json"), "cycles"),
                     (path, "no_such_register"), (Path(folder) / "missing.json", "cycles"))
            for path, name in cases:
                with self.subTest(path=path, name=name), self.assertRaises(power.Failure):
                    power.register_nets(path, name)

    def test_write_register(self):
        owner = {"n1": "x1", "n2": "x2"}
        levels = {"x1": False, "x2": False}
        power.write_register(levels, owner, ["n1", "n2"], 2)
        self.assertEqual(levels, {"x1": False, "x2": True})
        self.assertEqual(power.read_register(levels, owner, ["n1", "n2"]), 2)
        with self.assertRaises(power.Failure):
            power.write_register(levels, owner, ["n1", "n2"], 4)


def clock_waves(path, b_high, period=500e-9, cycles=200, supply=1.8, b_delay=30e-9):
    """A clock rising a quarter period in and falling at the period, and b set b_delay after each rise."""
    rows = [" time v(clkg) v(pd) v(b) v(osr3) v(osr2) v(osr1) v(osr0) v(vccd)"]
    for cycle in range(cycles):
        base = cycle * period
        before, after = supply * b_high(cycle - 1), supply * b_high(cycle)
        for moment, clock, b in ((0, 0, before), (period / 2, 0, before), (period / 2 + 2e-9, supply, before),
                                 (period / 2 + b_delay, supply, before), (period / 2 + b_delay + 2e-9, supply, after),
                                 (period - 2e-9, supply, after)):
            rows.append(f" {base + moment:.10e} {clock} 0 {b} 0 0 0 0 {supply}")
    Path(path).write_text("\n".join(rows) + "\n")


class ShortWindow(unittest.TestCase):
    """The short window's bookkeeping, with ngspice replaced by fixed figures."""

    T_PD = 2.1e-6
    # the k-th clock edge after pd release rises at 2.251 us + k periods, and each quiet point is 125 ns ahead
    EDGE = 2.251e-6
    QUIET = 2.125e-6

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.b_delay = 30e-9
        self.counted = 21
        self.done_late = 2e-9
        self.done_edge = 194
        self.decks = {}

    def prepare(self):
        folder = Path(self.folder.name)
        clock_waves(folder / power.WAVES, lambda cycle: cycle % 3 == 0, b_delay=self.b_delay)
        self.t_done = self.EDGE + self.done_edge * 500e-9 + 1e-9
        (folder / power.WINDOW).write_text(f"t_pd = {self.T_PD}\nt_done = {self.t_done}\nanalog_uw = 60\n")
        patches = [mock.patch.object(power, "GATES", gate_netlist(folder)),
                   mock.patch.object(power, "DESIGN", design(folder)),
                   mock.patch.dict(os.environ, {"PDK_ROOT": "/pdk"}),
                   mock.patch.object(power, "simulate", self.fake_simulate)]
        for patch in patches:
            patch.start()
            self.addCleanup(patch.stop)

    def quiet(self, index):
        return self.QUIET + index * 500e-9

    def fake_simulate(self, folder, text, names, stem="logic"):
        self.decks[stem] = text
        if stem == "logic_settle":
            values = {"settle_run_charge": -1e-6 * (self.quiet(24) - self.T_PD), "settle_run_vccd": 1.8,
                      "settle_charge": -2e-6 * (self.quiet(24) - self.quiet(8)), "settle_vccd": 1.8}
            registers = {"cycles": self.counted, "osr_held": 6, "rst_int": 1}
            return {**values, **register_values(registers)}, 60.0
        if stem == "logic_entry":
            values = {"entry_charge": -3e-6 * (self.quiet(135) - self.quiet(129)), "entry_vccd": 1.8}
            return {**values, **register_values({"cycles": 4, "count": 2, "osr_held": 6})}, 30.0
        values = {"counting_charge": -4e-6 * (self.quiet(194) - self.quiet(178)), "counting_vccd": 1.8,
                  "final_charge": -4e-6 * (self.t_done - self.quiet(178)), "final_vccd": 1.8,
                  "logic_done": self.t_done + self.done_late - self.quiet(178), "logic_count": 28}
        return values, 90.0

    def run_short(self):
        self.prepare()
        folder = Path(self.folder.name)
        return power.chain_short(folder, folder, folder / "header.spice")

    def ic(self, stem, instance, node, volts):
        return f".ic v(xlogic.{instance}.{node})={volts:.4f}" in self.decks[stem]

    def test_figures(self):
        figures = self.run_short()
        amperes = {(self.T_PD, self.quiet(24)): 1e-6, (self.quiet(24), self.quiet(129)): 2e-6,
                   (self.quiet(129), self.quiet(135)): 3e-6, (self.quiet(135), self.t_done): 4e-6}
        joules = sum(1.8 * current * (last - first) for (first, last), current in amperes.items())
        self.assertAlmostEqual(figures["logic_uw"], joules / (self.t_done - self.T_PD) * 1e6, places=9)
        self.assertAlmostEqual(figures["active_uw"], 60 + figures["logic_uw"], places=9)
        self.assertEqual(figures["logic_count"], 28)
        self.assertAlmostEqual(figures["logic_done_ns"], 2.0, places=6)
        self.assertEqual(figures["logic_minutes"], 3.0)

    def test_windows(self):
        self.run_short()
        settle, entry, counting = (self.decks[stem] for stem in ("logic_settle", "logic_entry", "logic_counting"))
        start = self.T_PD - power.LEAD_SECONDS
        self.assertIn(f"from={self.quiet(8) - start:.9e} to={self.quiet(24) - start:.9e}", settle)
        self.assertIn(f"meas tran q_x10 find v(xlogic.n50) at={self.quiet(24) - start:.9e}", settle)
        self.assertIn("find v(rst_int)", settle)
        self.assertNotIn(".ic", settle)
        self.assertIn(f"tran 1e-09 {self.quiet(135) + power.DONE_SECONDS - self.quiet(129):.9e}", entry)
        self.assertIn(f"from=0.000000000e+00 to={self.quiet(194) - self.quiet(178):.9e}", counting)
        self.assertIn(f"tran 1e-09 {self.t_done + power.DONE_SECONDS - self.quiet(178):.9e}", counting)
        self.assertIn("meas tran logic_done when v(done)=half rise=1", counting)

    def test_registers_carried_over(self):
        self.run_short()
        for stem, registers in (("logic_entry", {"cycles": 126, "osr_held": 6, "rst_int": 1}),
                                ("logic_counting", {"cycles": 47, "count": 2 + 15, "osr_held": 6, "chop": 1})):
            for name, (first, nets) in CASE_REGISTERS.items():
                for bit in range(len(nets)):
                    high = registers.get(name, 0) >> bit & 1
                    cell = "dfstp_1" if name == "rst_int" or (name == "osr_held" and bit in (1, 2)) else "dfrtp_1"
                    follower, complement = power.SLAVES[f"sky130_fd_sc_hd__{cell}"]
                    with self.subTest(stem=stem, name=name, bit=bit):
                        self.assertTrue(self.ic(stem, f"x{first + bit}", follower, 1.8 * high))
                        self.assertTrue(self.ic(stem, f"x{first + bit}", complement, 1.8 * (1 - high)))

    def test_late_done(self):
        self.done_late = 12e-9
        with self.assertRaises(power.Failure) as failure:
            self.run_short()
        self.assertIn("done rose 12.0 ns", str(failure.exception))

    def test_done_at_another_edge(self):
        self.done_edge = 195
        with self.assertRaises(power.Failure) as failure:
            self.run_short()
        self.assertIn("is not at the clock edge", str(failure.exception))
        self.assertNotIn("logic_counting", self.decks)

    def test_b_at_an_edge(self):
        self.b_delay = 5e-9
        with self.assertRaises(power.Failure) as failure:
            self.run_short()
        self.assertIn("b changes within", str(failure.exception))

    def test_register_between_levels(self):
        original = self.fake_simulate

        def halfway(folder, text, names, stem="logic"):
            values, seconds = original(folder, text, names, stem)
            values["q_x70"] = 0.9
            return values, seconds

        self.fake_simulate = halfway
        with self.assertRaises(power.Failure) as failure:
            self.run_short()
        self.assertIn("x70", str(failure.exception))

    def test_counter_past_settle(self):
        self.counted = 127
        with self.assertRaises(power.Failure) as failure:
            self.run_short()
        self.assertIn("read 127", str(failure.exception))


if __name__ == "__main__":
    unittest.main()
