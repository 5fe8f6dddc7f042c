#!/usr/bin/env python3
import contextlib
import io
import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import study_report

HEADER = "case\tcell\trouted\tasked\tgenerated\tlicon9\titerations\tspares\tcpu_s\tmetal1_um2\treason"
FILLERS = [f"fill{number}" for number in range(9)]


def routed(name, asked=3, generated=4, licon9="pass", reason="-", iterations="12", spares="1", cpu="0.50",
           metal="1.2500"):
    return f"{name}\tgasc_{name}\tyes\t{asked}\t{generated}\t{licon9}\t{iterations}\t{spares}\t{cpu}\t{metal}\t{reason}"


def unrouted(name, reason="does not route; open nets: Y"):
    return f"{name}\tgasc_{name}\tno\t5\t-\t-\t40\t2\t1.25\t-\t{reason}"


def items(*cells, failing=()):
    return [{"name": name, "status": "fail" if name in failing else "pass", "text": "seen"}
            for name in cells]


# clean cases beside the one under test, so that one miss keeps the share at 90%
def with_fillers(rows, checks, count=9):
    names = FILLERS[:count]
    checks = dict(checks)
    for check in ("drc", "lvs"):
        checks[check] = checks.get(check, []) + items(*[f"gasc_{name}" for name in names])
    return rows + [routed(name) for name in names], checks


class StudyReportTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.table = self.folder / "cases.tsv"
        self.report = self.folder / "report.json"
        self.pending = self.folder / "pending"

    def run_gate(self, rows, drc=None, lvs=None, pending=(), header=HEADER):
        self.table.write_text("\n".join([header, *rows]) + "\n")
        checks = {}
        if drc is not None:
            checks["drc"] = {"status": "pass", "items": drc}
        if lvs is not None:
            checks["lvs"] = {"status": "pass", "items": lvs}
        self.report.unlink(missing_ok=True)
        if checks:
            self.report.write_text(json.dumps({"verdict": "PARTIAL", "checks": checks}))
        if pending is not None:
            self.pending.write_text("".join(f"{key}  reason\n" for key in pending))
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = study_report.main([str(self.table), str(self.report), str(self.pending)])
        return status, output.getvalue()

    def clean_inv(self, **changes):
        arguments = {"drc": items("gasc_inv"), "lvs": items("gasc_inv", "gasc_inv/port_order")}
        arguments.update(changes)
        return arguments

    def test_clean_case_passes(self):
        status, output = self.run_gate([routed("inv")], **self.clean_inv())
        self.assertEqual(status, 0, output)
        self.assertRegex(output, r"inv .* clean\n")

    def test_listed_misses_pass(self):
        misses = {
            "routed no": ([unrouted("inv")], {}),
            "drc fail": ([routed("inv")], self.clean_inv(drc=items("gasc_inv", failing=["gasc_inv"]))),
            "drc rule items": ([routed("inv")], self.clean_inv(
                drc=items("gasc_inv/li.3", "gasc_inv/li.c2", failing=["gasc_inv/li.3", "gasc_inv/li.c2"]))),
            "port order": ([routed("inv")], self.clean_inv(
                lvs=items("gasc_inv", "gasc_inv/port_order", failing=["gasc_inv/port_order"]))),
            "licon9 fail": ([routed("inv", licon9="fail", reason="licon 0.05 um from PSDM")], self.clean_inv()),
        }
        for label, (rows, checks) in misses.items():
            with self.subTest(label):
                rows, checks = with_fillers(rows, checks)
                status, output = self.run_gate(rows, pending=["brief:study:gasc_inv"], **checks)
                self.assertEqual(status, 0, output)
                self.assertIn("listed miss", output)

    def test_unlisted_miss_fails(self):
        rows, checks = with_fillers([unrouted("inv")], {})
        status, output = self.run_gate(rows, pending=["brief:study:gasc_nand"], **checks)
        self.assertEqual(status, 1)
        self.assertIn("gasc_inv is a miss", output)

    def test_stale_row_fails(self):
        status, output = self.run_gate([routed("inv")], pending=["brief:study:gasc_inv"], **self.clean_inv())
        self.assertEqual(status, 1)
        self.assertIn("must leave", output)

    def test_other_cells_items_do_not_count(self):
        drc = items("gasc_inv", "gasc_inv_2", failing=["gasc_inv_2"])
        status, output = self.run_gate([routed("inv")], **self.clean_inv(drc=drc))
        self.assertEqual(status, 0, output)

    def test_missing_report_fails_once_a_case_routed(self):
        status, output = self.run_gate([routed("inv")])
        self.assertEqual(status, 1)
        self.assertIn("cannot read", output)

        # with nothing routed no report is read, and the share fails the gate instead
        status, output = self.run_gate([unrouted("inv")], pending=["brief:study:gasc_inv"])
        self.assertEqual(status, 1)
        self.assertNotIn("cannot read", output)
        self.assertIn("0 of 1 cases clean, under the 90%", output)

    def test_report_without_lvs_fails(self):
        status, output = self.run_gate([routed("inv")], drc=items("gasc_inv"))
        self.assertEqual(status, 1)
        self.assertIn("no drc and lvs checks", output)

    def test_routed_case_absent_from_items_fails(self):
        for check in ("drc", "lvs"):
            with self.subTest(check):
                arguments = self.clean_inv(**{check: items("gasc_tap")})
                status, output = self.run_gate([routed("inv")], pending=["brief:study:gasc_inv"], **arguments)
                self.assertEqual(status, 1)
                self.assertIn(f"no {check} item gasc_inv", output)

    def test_garbled_table_fails(self):
        garbled = {
            "columns": [routed("inv") + "\textra"],
            "routed value": [routed("inv").replace("\tyes\t", "\tmaybe\t")],
            "sites": [routed("inv", asked="3.5")],
            "licon9 value": [routed("inv", licon9="ok")],
            "iterations": [routed("inv", iterations="1.5")],
            "spares": [routed("inv", spares="-1")],
            "cpu time": [routed("inv", cpu="0,5")],
            "met1 area": [routed("inv", metal="big")],
            "routed without figures": [routed("inv", iterations="-")],
            "no case": [],
        }
        for label, rows in garbled.items():
            with self.subTest(label):
                status, _ = self.run_gate(rows, pending=["brief:study:gasc_inv"], **self.clean_inv())
                self.assertEqual(status, 1)
        status, _ = self.run_gate([routed("inv")], header=HEADER.replace("reason", "why"), **self.clean_inv())
        self.assertEqual(status, 1)

    def test_missing_pending_fails(self):
        status, output = self.run_gate([routed("inv")], pending=None, **self.clean_inv())
        self.assertEqual(status, 1)
        self.assertIn("cannot read", output)

    def test_share_and_ratio(self):
        rows = [routed("inv", asked=3, generated=4, cpu="0.25"),
                routed("nand", asked=5, generated=7, licon9="fail", reason="near", iterations="30", spares="2"),
                unrouted("nor")]
        drc = items("gasc_inv", "gasc_nand")
        lvs = items("gasc_inv", "gasc_nand")
        status, output = self.run_gate(rows, drc=drc, lvs=lvs, pending=["brief:study:gasc_nand", "brief:study:gasc_nor"])
        self.assertEqual(status, 1, output)
        self.assertIn("clean: 1 of 3 cases (33.3%)", output)
        self.assertIn("width: 11 sites generated for 8 asked over 2 routed cases (ratio 1.38)", output)
        self.assertIn("router: 82 iterations, 5 spare columns, 2.00 s of CPU over 3 cases; "
                      "met1 2.500 um2 over 2 routed cases", output)

    # 9 of 10 clean is exactly the share, 8 of 9 just below it
    def test_share_at_and_below_the_gate(self):
        for count, expected in ((9, 0), (8, 1)):
            with self.subTest(clean=count):
                rows, checks = with_fillers([unrouted("nor")], {}, count)
                status, output = self.run_gate(rows, pending=["brief:study:gasc_nor"], **checks)
                self.assertEqual(status, expected, output)
                self.assertEqual("under the 90%" in output, bool(expected), output)

if __name__ == "__main__":
    unittest.main()
