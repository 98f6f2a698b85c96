#!/usr/bin/env python3
"""Tests of the arbiter bench's fit on made-up logs with a known tau and aperture."""
import importlib.machinery
import importlib.util
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
loader = importlib.machinery.SourceFileLoader("arbiter", str(ROOT / "benches" / "gates" / "arbiter"))
spec = importlib.util.spec_from_loader("arbiter", loader)
arbiter = importlib.util.module_from_spec(spec)
loader.exec_module(arbiter)

DECK = "let lo = expiry_gap - 90p\nlet hi = expiry_gap + 30p\nlet bisections = {count}\n"
DISTANCES = [0.3e-12, 0.7e-12, 1.5e-12, 3e-12, 7e-12, 15e-12]


def delay(distance, nominal, tau, aperture):
    """Undisturbed grant, plus tau for each factor of e inside the aperture."""
    return nominal + max(0.0, tau * (1 + math.log(aperture / distance)))


def make_log(time=(50e-12, 2e-12), edge=(40e-12, 1e-12), decision=-41.2345e-12, count=24,
             nominal_time=300e-12, nominal_edge=500e-12, probes=True):
    lines = []
    if probes:
        lines.append(f"probe expiry_gap 1.1e-08 nominal_grant {nominal_time:.6e}")
        lines.append(f"probe nominal_edge_grant {nominal_edge:.6e}")
    low, high = -90e-12, 30e-12
    edge_at = 150e-12

    def line(number, offset, gap):
        distance = gap - decision
        if distance > 0:
            expired = edge_at - 20e-12
            grant = expired + delay(distance, nominal_time, *time)
            return (f"arbiter run {number} offset {offset} flag 1 both 0 edge {edge_at} expired {expired} "
                    f"grant_time {grant} grant_edge 0")
        grant = edge_at + delay(-distance, nominal_edge, *edge)
        return f"arbiter run {number} offset {offset} flag 0 both 0 edge {edge_at} expired 0 grant_time 0 grant_edge {grant}"

    for number in range(1, count + 1):
        gap = (low + high) / 2
        lines.append(line(number, 0, gap))
        if gap > decision:
            high = gap
        else:
            low = gap
    centre = (low + high) / 2
    number = count
    for side in (1, -1):
        for distance in DISTANCES:
            number += 1
            lines.append(line(number, side * distance, centre + side * distance))
    return "\n".join(lines) + "\n", DECK.format(count=count)


class Fit(unittest.TestCase):
    def test_known_tau_and_aperture(self):
        log, deck = make_log()
        decision, nominal_time, nominal_edge, time_fit, edge_fit, *_ = arbiter.analyse(log, deck)
        self.assertAlmostEqual(decision * 1e12, -41.2345, places=3)
        self.assertAlmostEqual(time_fit[0] * 1e12, 50.0, delta=0.5)
        self.assertAlmostEqual(time_fit[1] * 1e12, 2.0, delta=0.04)
        self.assertAlmostEqual(edge_fit[0] * 1e12, 40.0, delta=0.4)
        self.assertAlmostEqual(edge_fit[1] * 1e12, 1.0, delta=0.02)
        self.assertAlmostEqual(nominal_edge * 1e12, 500.0, places=3)

    def test_slower_side_in_both_orders(self):
        for time, edge, slower in (((30e-12, 2e-12), (60e-12, 2e-12), 60.0), ((60e-12, 2e-12), (30e-12, 2e-12), 60.0)):
            log, deck = make_log(time=time, edge=edge)
            _, _, _, time_fit, edge_fit, *_ = arbiter.analyse(log, deck)
            worst = max(time_fit, edge_fit, key=lambda side: side[0])
            self.assertAlmostEqual(worst[0] * 1e12, slower, delta=0.6)

    def test_mtbf(self):
        # e^30 / (2 ps * 500 MHz * 1/s) = 1.069e16 s = 3.39e8 years
        self.assertAlmostEqual(arbiter.mtbf_log10_years(50e-12, 2e-12, 1.5e-9), 8.53, delta=0.01)

    def test_missing_probe_fails(self):
        log, deck = make_log(probes=False)
        with self.assertRaises(SystemExit):
            arbiter.analyse(log, deck)

    def test_garbled_runs_fail(self):
        log, deck = make_log()
        garbled = log.replace("flag 1", "flag", 3)
        with self.assertRaises(SystemExit):
            arbiter.analyse(garbled, deck)

    def test_one_sided_bisection_fails(self):
        log, deck = make_log(decision=-95e-12)
        with self.assertRaises(SystemExit):
            arbiter.analyse(log, deck)

    def test_missing_deck_settings_fail(self):
        log, deck = make_log()
        with self.assertRaises(SystemExit):
            arbiter.analyse(log, deck.replace("bisections", "steps"))


if __name__ == "__main__":
    unittest.main()
