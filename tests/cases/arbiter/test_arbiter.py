#!/usr/bin/env python3
"""Tests of the arbiter bench's reading of its log, on made-up logs with a known tau and aperture."""
import importlib.machinery
import importlib.util
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
loader = importlib.machinery.SourceFileLoader("arbiter", str(ROOT / "benches" / "gates" / "arbiter"))
spec = importlib.util.spec_from_loader("arbiter", loader)
arbiter = importlib.util.module_from_spec(spec)
loader.exec_module(arbiter)

DECK = "let lo = expiry_gap - 400p\nlet hi = expiry_gap + 100p\nlet bisections = 19\n"
DISTANCES = [10e-12, 3.16e-12, 1e-12, 316e-15, 100e-15, 31.6e-15, 10e-15, 3.16e-15]


def delay(distance, nominal, tau, crossing):
    """Undisturbed grant, plus tau for each factor of e inside the crossing distance."""
    return nominal + max(0.0, tau * math.log(crossing / distance))


def make_log(time=(50e-12, 10e-12), edge=(40e-12, 6e-12), decision=-158.8345e-12,
             nominal_time=320e-12, nominal_edge=480e-12, probes=True):
    lines = []
    if probes:
        lines.append(f"probe expiry_gap 1.4457e-08 nominal_grant {nominal_time:.6e}")
        lines.append(f"probe nominal_edge_grant {nominal_edge:.6e}")
    low, high = -400e-12, 100e-12
    refc = 250e-12

    def line(number, offset, gap):
        distance = gap - decision
        if distance > 0:
            expired = refc + 60e-12
            grant = expired + delay(distance, nominal_time, *time)
            return (f"arbiter run {number} offset {offset:.6g} flag 1 both 0 edge {refc:.6g} "
                    f"expired {expired:.6g} grant_time {grant:.9g} grant_edge -2e-08")
        grant = refc + delay(-distance, nominal_edge, *edge)
        return (f"arbiter run {number} offset {offset:.6g} flag 0 both 0 edge {refc:.6g} "
                f"expired {refc + 60e-12:.6g} grant_time -2e-08 grant_edge {grant:.9g}")

    for number in range(1, 20):
        gap = (low + high) / 2
        lines.append(line(number, 0, gap))
        if gap > decision:
            high = gap
        else:
            low = gap
    centre = (low + high) / 2
    number = 19
    for side in (1, -1):
        for distance in DISTANCES:
            number += 1
            lines.append(line(number, side * distance, centre + side * distance))
    return "\n".join(lines) + "\n"


class Figures(unittest.TestCase):
    def test_known_tau_and_aperture(self):
        values, _, _ = arbiter.figures(make_log(), DECK)
        self.assertAlmostEqual(values["decision_offset_ps"], -158.8345, places=3)
        self.assertAlmostEqual(values["tau_time_ps"], 50.0, delta=0.5)
        self.assertAlmostEqual(values["tau_edge_ps"], 40.0, delta=0.4)
        self.assertAlmostEqual(values["tau_ps"], 50.0, delta=0.5)
        self.assertAlmostEqual(values["aperture_ps"], 16.0, delta=0.3)
        self.assertAlmostEqual(values["resolution_ps"], 1520.0, delta=0.01)

    def test_slower_side_in_both_orders(self):
        for time, edge in (((30e-12, 10e-12), (60e-12, 10e-12)), ((60e-12, 10e-12), (30e-12, 10e-12))):
            values, _, _ = arbiter.figures(make_log(time=time, edge=edge), DECK)
            self.assertAlmostEqual(values["tau_ps"], 60.0, delta=0.6)

    def test_mtbf(self):
        # e^(t_r/tau) / (T_w * 500 MHz * 1/s), with t_r = 2 ns less the later
        # undisturbed grant (480 ps), from the fitted tau and aperture
        values, _, _ = arbiter.figures(make_log(), DECK)
        tau, aperture = values["tau_ps"] * 1e-12, values["aperture_ps"] * 1e-12
        expected = math.exp(1520e-12 / tau) / (aperture * 500e6) / (365.25 * 24 * 3600)
        self.assertAlmostEqual(values["mtbf_years"] / expected, 1.0, delta=1e-6)
        self.assertGreater(values["mtbf_years"], 1e7)

    def test_missing_probe_fails(self):
        with self.assertRaises(SystemExit):
            arbiter.figures(make_log(probes=False), DECK)

    def test_garbled_record_fails(self):
        garbled = make_log().replace("flag 1", "flag one", 1)
        with self.assertRaises(SystemExit):
            arbiter.figures(garbled, DECK)

    def test_missing_run_fails(self):
        lines = make_log().splitlines()
        with self.assertRaises(SystemExit):
            arbiter.figures("\n".join(lines[:5] + lines[6:]) + "\n", DECK)

    def test_one_sided_bisection_fails(self):
        with self.assertRaises(SystemExit):
            arbiter.figures(make_log(decision=-450e-12), DECK)

    def test_missing_deck_settings_fail(self):
        with self.assertRaises(SystemExit):
            arbiter.figures(make_log(), DECK.replace("bisections", "steps"))


if __name__ == "__main__":
    unittest.main()
