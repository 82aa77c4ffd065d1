import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


class Summary(unittest.TestCase):
    def test_known(self):
        self.assertEqual(logic.read_summary(case("logic_bench_two_failures.log"), "failures"), 2)
        self.assertEqual(logic.read_summary(case("logic_reset_clean.log"), "unknown_outputs"), 0)

    def test_missing(self):
        with self.assertRaises(ValueError):
            logic.read_summary(case("logic_bench_no_summary.log"), "failures")

    def test_garbled(self):
        for name in ("logic_bench_garbled.log", "logic_bench_no_checks.log"):
            with self.subTest(name), self.assertRaises(ValueError):
                logic.read_summary(case(name), "failures")
        with self.assertRaises(ValueError):
            logic.read_summary(case("logic_reset_clean.log"), "failures")

    def test_two_summaries(self):
        text = case("logic_bench_two_failures.log") + case("logic_bench_two_failures.log")
        with self.assertRaises(ValueError):
            logic.read_summary(text, "failures")


if __name__ == "__main__":
    unittest.main()
