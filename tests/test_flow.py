import contextlib
import io
import shutil
import tempfile
import unittest
from pathlib import Path

from flow import reports

CASES = Path(__file__).resolve().parent / "cases"


class Reports(unittest.TestCase):
    def work(self, folder, **replaced):
        """A flow work folder holding the known reports, with some swapped or left out (None)."""
        work = Path(folder)
        places = {
            "drc": (work / "reports" / reports.STAGES / "5_route_drc.rpt", "flow_route_drc.rpt"),
            "antennas": (work / "reports" / reports.STAGES / "drt_antennas.log", "flow_antennas.log"),
            "metrics": (work / "logs" / reports.STAGES / "5_2_route.json", "flow_route.json"),
            "slow": (work / "sta" / "slow.log", "flow_sta_slow.log"),
            "fast": (work / "sta" / "fast.log", "flow_sta_fast.log"),
        }
        for key, (path, case) in places.items():
            case = replaced.get(key, case)
            if case is not None:
                path.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(CASES / case, path)
        return work

    def run_main(self, work):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = reports.main([str(work)])
        return status, output.getvalue()

    def test_known(self):
        with tempfile.TemporaryDirectory() as folder:
            found = reports.figures(self.work(folder))
            status, output = self.run_main(folder)
        self.assertEqual((found["drc"], found["antennas"], found["route_violations"]), (2, 1, 3))
        self.assertAlmostEqual(found["setup_slack_ns"], 292.928)
        self.assertAlmostEqual(found["hold_slack_ns"], -0.0149)
        self.assertEqual(status, 0)
        self.assertIn("route_violations = 3\n", output)
        self.assertIn("hold_slack_ns = -0.0149\n", output)

    def test_missing(self):
        for key in ("drc", "antennas", "metrics", "slow", "fast"):
            with self.subTest(key), tempfile.TemporaryDirectory() as folder:
                status, output = self.run_main(self.work(folder, **{key: None}))
                self.assertEqual((status, output), (1, ""))

    def test_garbled(self):
        cases = {
            "drc": "flow_route_drc_garbled.rpt",
            "antennas": "flow_antennas_garbled.log",
            "slow": "flow_sta_garbled.log",
            "fast": "flow_sta_unconstrained.log",
            "metrics": "flow_sta_slow.log",
        }
        for key, case in cases.items():
            with self.subTest(key), tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(reports.ReportError):
                    reports.figures(self.work(folder, **{key: case}))
                self.assertEqual(self.run_main(folder), (1, ""))

    def test_reports_disagree_with_router(self):
        with tempfile.TemporaryDirectory() as folder:
            work = self.work(folder)
            (work / "reports" / reports.STAGES / "5_route_drc.rpt").write_text("")
            with self.assertRaises(reports.ReportError):
                reports.figures(work)


if __name__ == "__main__":
    unittest.main()
