#!/usr/bin/env python3
"""Tests of the retime bench's fit on logs with known answers (written by generate.py)."""
import math
import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT / "benches" / "retime"))

import fit  # noqa: E402

PS = 1e-12
CLOCK_HZ = 500e6


def figures(case):
    return fit.figures((HERE / f"{case}.log").read_text(), CLOCK_HZ, 1.0)


class KnownCurves(unittest.TestCase):
    def check(self, result, tau):
        self.assertAlmostEqual(result["tau_ps"], tau, delta=0.001 * tau)
        # both sides of the balance point, twice the 200 ps crossing
        self.assertAlmostEqual(result["aperture_ps"], 400, delta=0.5)
        self.assertAlmostEqual(result["nominal_ps"], 500, places=6)
        self.assertAlmostEqual(result["setup_ps"], 150.0003, places=3)
        self.assertAlmostEqual(result["resolution_ps"], 2000 - 150.0003 - 500, places=3)
        # 100 ps bends into the nominal and 30 ps lies under two tau, the last two sit on the floor
        self.assertEqual(result["fit_points"], 6)
        self.assertAlmostEqual(result["fit_decades"], 2.5, places=2)
        expected = math.exp(result["resolution_ps"] / result["tau_ps"]) / (400 * PS * CLOCK_HZ) / fit.SECONDS_A_YEAR
        self.assertAlmostEqual(result["mtbf_years"] / expected, 1, delta=0.01)

    def test_known(self):
        self.check(figures("known"), 30)

    def test_twice_the_tau(self):
        self.check(figures("double_tau"), 60)

    def test_order_of_points(self):
        self.check(figures("reversed"), 30)

    def test_mtbf_formula(self):
        # one tau of resolution time gains exactly a factor of e
        self.assertAlmostEqual(fit.mtbf(30 * PS, 400 * PS, 31 * 30 * PS, CLOCK_HZ, 1.0)
                               / fit.mtbf(30 * PS, 400 * PS, 30 * 30 * PS, CLOCK_HZ, 1.0), math.e, places=9)
        self.assertAlmostEqual(fit.mtbf(30 * PS, 400 * PS, 0, CLOCK_HZ, 1.0), 1 / (400 * PS * CLOCK_HZ), places=6)


class ClearLevels(unittest.TestCase):
    def levels(self, case):
        return fit.clear_levels((HERE / f"{case}.log").read_text(), 1.8)

    def test_worst_in_either_phase(self):
        for case in ("clear_high_phase", "clear_low_phase"):
            cleared, captured, delay = self.levels(case)
            self.assertAlmostEqual(cleared, 0.2, places=9, msg=case)
            self.assertAlmostEqual(captured, 0.9, places=9, msg=case)
            self.assertAlmostEqual(delay / PS, 470, places=6, msg=case)

    def test_garbled_or_missing(self):
        for case in ("clear_garbled", "clear_never", "known", "empty"):
            with self.assertRaises(fit.FitError, msg=case):
                self.levels(case)


class BadInputs(unittest.TestCase):
    def fails(self, case, words):
        with self.assertRaises(fit.FitError) as caught:
            figures(case)
        self.assertIn(words, str(caught.exception))

    def test_too_few_decades(self):
        self.fails("few_decades", "decades")

    def test_delay_falling_towards_balance(self):
        self.fails("falling", "does not grow")

    def test_one_side_only(self):
        self.fails("one_side", "both sides")

    def test_point_not_captured(self):
        self.fails("not_captured", "not captured")

    def test_missing_nominal(self):
        self.fails("no_nominal", "nominal")

    def test_no_points(self):
        self.fails("no_points", "no points")

    def test_garbled_number(self):
        self.fails("garbled", "unreadable")

    def test_empty(self):
        self.fails("empty", "nominal")

    def test_missing_file(self):
        with self.assertRaises(OSError):
            figures("absent")


if __name__ == "__main__":
    unittest.main()
