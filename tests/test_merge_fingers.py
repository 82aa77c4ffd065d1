import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import merge  # noqa: E402


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X"):
            fields = line.split()
            found[(fields[1], fields[3])] = dict(item.split("=") for item in fields[6:])
    return found


class MergeFingers(unittest.TestCase):
    def setUp(self):
        self.lines = merge((CASES / "fingers.spice").read_text().splitlines())

    def test_parallel_fingers_merged(self):
        merged = devices(self.lines)[("a", "s")]
        self.assertAlmostEqual(float(merged["w"]), 20.0)
        self.assertEqual(merged["nf"], "2")

    def test_flipped_finger_areas_follow_their_nets(self):
        merged = devices(self.lines)[("a", "s")]
        self.assertAlmostEqual(float(merged["ad"]), 2 + 4)
        self.assertAlmostEqual(float(merged["as"]), 1 + 3)
        self.assertAlmostEqual(float(merged["pd"]), 10 + 14)
        self.assertAlmostEqual(float(merged["ps"]), 5 + 12)

    def test_other_length_kept_apart(self):
        other = devices(self.lines)[("b", "s")]
        self.assertAlmostEqual(float(other["w"]), 5.0)
        self.assertAlmostEqual(float(other["l"]), 1.0)

    def test_shorted_dummy_dropped(self):
        self.assertEqual(len(devices(self.lines)), 2)
        self.assertFalse(any(line.startswith("X") and " vss vss vss vss " in line for line in self.lines))

    def test_capacitors_kept(self):
        self.assertIn("Cw0 a b 7.6492e-16", self.lines)
        self.assertIn("Cw1 c vss 2.5e-15", self.lines)
        self.assertEqual(self.lines[0], ".subckt cell a b c vss")
        self.assertEqual(self.lines[-1], ".ends cell")

    def test_passives_kept_one_by_one(self):
        lines = merge((CASES / "serpentine.spice").read_text().splitlines())
        bodies = [" ".join(line.split()[1:]) for line in lines if line.startswith("X")]
        self.assertIn("a m vss sky130_fd_pr__res_high_po_0p35 l=16.37", bodies)
        self.assertIn("m b vss sky130_fd_pr__res_high_po_0p35 l=16.37", bodies)
        self.assertIn("b out sky130_fd_pr__cap_mim_m3_1 l=20 w=20", bodies)
        self.assertIn("b a vss sky130_fd_pr__res_high_po w=1.41 l=112", bodies)
        self.assertIn("C0 b out 1.1e-13", lines)
        self.assertEqual(len(bodies), 5)
        self.assertEqual(len({line.split()[0] for line in lines if line.startswith("X")}), 5)

    def test_bad_netlists_fail(self):
        for name in ("fingers_garbled.spice", "fingers_no_width.spice"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                merge((CASES / name).read_text().splitlines())
        with self.assertRaises(ValueError):
            merge([])


class MergePassives(unittest.TestCase):
    def setUp(self):
        self.lines = merge((CASES / "passives.spice").read_text().splitlines())

    def test_resistor_segments_kept(self):
        self.assertIn("X1 rs1 vs vss sky130_fd_pr__res_high_po_1p41 l=17.66", self.lines)
        self.assertIn("X2 vss rs1 vss sky130_fd_pr__res_high_po_1p41 l=17.66", self.lines)

    def test_dummy_segment_dropped(self):
        self.assertEqual(sum("res_high_po" in line for line in self.lines), 2)

    def test_mim_kept_with_top_plate_first(self):
        self.assertIn("X3 en vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20", self.lines)
        self.assertIn("C0 vs vss 1.5e-15", self.lines)


if __name__ == "__main__":
    unittest.main()
