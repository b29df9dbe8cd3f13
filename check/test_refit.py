"""Tests of the independent refit"""

import contextlib
import io
import json
import shutil
import tempfile
import unittest
from pathlib import Path

import refit

CASE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "extract" / "nfet_01v8_025C.csv"


class RefitTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        sweeps = self.folder / "tt" / "sweeps"
        sweeps.mkdir(parents=True)
        shutil.copy(CASE, sweeps / CASE.name)
        vg, current = refit.read_sweep(CASE)
        self.n, self.vt, self.beta = refit.paper_extraction(vg, current, 25)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write_card(self, n_scale):
        print(f"card with n scaled by {n_scale}")
        channel = {"n": self.n * n_scale, "vt": self.vt, "beta": self.beta, "theta": 0.0}
        cards = {"nfet_01v8": {"25": {"paper": {"channels": [channel]}}}}
        (self.folder / "tt" / "cards.json").write_text(json.dumps(cards))

    def run_check(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            status = refit.main([str(self.folder)])
        return status, output.getvalue()

    def test_n_off_by_one_and_a_half_percent_fails(self):
        self.write_card(1.015)
        status, output = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("refit: 1 compared, 1 outside", output)

    def test_n_off_by_half_a_percent_passes(self):
        self.write_card(1.005)
        status, output = self.run_check()
        self.assertEqual(status, 0)
        self.assertIn("refit: 1 compared, 0 outside", output)

    def test_missing_sweep_file_fails(self):
        self.write_card(1.0)
        (self.folder / "tt" / "sweeps" / CASE.name).unlink()
        status, output = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("no sweeps", output)

    def test_missing_cards_file_fails(self):
        status, output = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("no cards.json", output)

    def test_garbled_line_fails(self):
        self.write_card(1.0)
        path = self.folder / "tt" / "sweeps" / CASE.name
        path.write_text(path.read_text() + "0.5,abc,1e-6\n")
        status, output = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("not a number", output)


if __name__ == "__main__":
    unittest.main()
