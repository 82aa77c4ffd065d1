import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "logic" / "netlist.py"


def convert(case):
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "gates.spice"
        result = subprocess.run([sys.executable, SCRIPT, CASES / case, CASES / "gates_cells.spice", "counter_gates",
                                 output], capture_output=True, text=True)
        text = output.read_text() if output.exists() else None
    return result, text


class Netlist(unittest.TestCase):
    def test_counter(self):
        result, text = convert("gates.json")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("8 of the 10 transistors in these cells carry no ad, as, pd or ps", result.stdout)
        lines = [line for line in text.splitlines() if not line.startswith("*")]
        self.assertEqual(lines, [
            ".subckt counter_gates vccd vss clk rst q1 q0",
            "x1 clk n8 n7 vss vss vccd vccd q0 test_dff",
            "x2 clk n6 n7 vss vss vccd vccd q1 test_dff",
            "x3 rst vss vss vccd vccd n7 test_inv",
            "x4 q0 vss vss vccd vccd n8 test_inv",
            "x5 q1 vss vss vccd vccd unconnected1 test_inv",
            ".ends counter_gates",
        ])

    def test_bad_netlists(self):
        for case in ("gates_unknown_cell.json", "gates_constant.json", "no_such_file.json"):
            with self.subTest(case=case):
                result, text = convert(case)
                self.assertNotEqual(result.returncode, 0)
                self.assertIsNone(text)


if __name__ == "__main__":
    unittest.main()
