#!/usr/bin/env python3
"""Tests of the spacing bench's measurement on waveforms with known answers."""
import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path[:0] = [str(ROOT / "benches" / "lib"), str(ROOT / "benches" / "spacing")]

from bench import BenchError, read_wrdata, search_band  # noqa: E402
from measure import (chain_spacings, corrected_delay, differential, edges, front_delays, line_delay,  # noqa: E402
                     mean_value, output_figures, settled_front, spacing_error, spacings, tap_figures)

T = 2.5e-9
VDD = 1.8
PS = 1e-12

# The cases of generate.py: rising offsets 0 0 0 7 2 0 0 -4 ps and falling
# offsets 0 3 1 0 0 0 0 0 ps on out1 to out8
RISE_SPACINGS = [0, 0, 7, -5, -2, 0, -4, 4]
FALL_SPACINGS = [3, -2, -1, 0, 0, 0, 0, 0]


def figures(case, start=1e-9, cycles=8):
    return output_figures(read_wrdata(HERE / f"{case}.txt"), VDD, T, start, cycles)


def ramp(rises, width=50 * PS):
    """Corners of a clock with linear edges, rising at the given times and falling T/2 later."""
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise - width / 2, rise + width / 2, rise + T / 2 - width / 2, rise + T / 2 + width / 2]
        values += [0.0, VDD, VDD, 0.0]
    return times, values


class KnownWaveforms(unittest.TestCase):
    def check(self, result, expected, worst, error):
        for k, (found, offset) in enumerate(zip(result["spacings"], expected), start=1):
            self.assertAlmostEqual(found / PS, T / 8 / PS + offset, places=6, msg=f"spacing {k}")
        self.assertEqual(result["worst"], worst)
        self.assertAlmostEqual(result["error"] / PS, error, places=6)
        self.assertLess(result["spread"], 1e-3 * PS)

    def test_basic(self):
        result = figures("basic")
        self.check(result["rise"], RISE_SPACINGS, 3, 7.0)
        self.check(result["fall"], FALL_SPACINGS, 1, 3.0)

    def test_ringing_is_not_an_edge(self):
        result = figures("ringing")
        self.check(result["rise"], RISE_SPACINGS, 3, 7.0)
        self.check(result["fall"], FALL_SPACINGS, 1, 3.0)

    def test_mean_over_cycles(self):
        result = figures("alternating")["rise"]
        for k, (found, offset) in enumerate(zip(result["spacings"], RISE_SPACINGS), start=1):
            self.assertAlmostEqual(found / PS, T / 8 / PS + offset, places=6, msg=f"spacing {k}")
        self.assertAlmostEqual(result["spread"] / PS, 1.0, places=6)

    def test_bare_column_names(self):
        self.check(figures("bare_names")["rise"], RISE_SPACINGS, 3, 7.0)

    def test_later_start(self):
        self.check(figures("basic", start=2.6e-9)["rise"], RISE_SPACINGS, 3, 7.0)


class Failures(unittest.TestCase):
    def fails(self, case, words):
        with self.assertRaises(BenchError) as caught:
            figures(case)
        self.assertIn(words, str(caught.exception))

    def test_short_run(self):
        self.fails("short_run", "stop before cycle")

    def test_output_stops(self):
        self.fails("out5_stops", "stop before cycle")

    def test_dropped_pulse(self):
        self.fails("out7_drops_pulse", "not one period")

    def test_extra_pulse(self):
        self.fails("out3_extra_pulse", "not settled")

    def test_missing_column(self):
        self.fails("no_out5", "no column for out5")

    def test_truncated(self):
        self.fails("truncated", "cut short")

    def test_garbled_number(self):
        self.fails("garbled_number", "not a number")

    def test_garbled_fields(self):
        self.fails("garbled_fields", "fields where the header has")

    def test_not_finite(self):
        self.fails("not_finite", "not a finite sample")

    def test_header_only(self):
        self.fails("header_only", "empty or cut short")

    def test_missing_file(self):
        with self.assertRaises(OSError):
            figures("no_such_case")

    def test_too_few_outputs(self):
        with self.assertRaises(BenchError):
            spacings([[0.0]] * 7, 0.0, 8, T)


class Worst(unittest.TestCase):
    def test_larger_error_later(self):
        means = [T / 8 + offset * PS for offset in (0, 0, 5, 0, 0, -9, 0, 0)]
        error, worst = spacing_error(means, T)
        self.assertAlmostEqual(error / PS, 9.0, places=6)
        self.assertEqual(worst, 6)

    def test_larger_error_earlier(self):
        means = [T / 8 + offset * PS for offset in (0, 0, -9, 0, 0, 5, 0, 0)]
        error, worst = spacing_error(means, T)
        self.assertAlmostEqual(error / PS, 9.0, places=6)
        self.assertEqual(worst, 3)

    def test_wrap_spacing(self):
        means = [T / 8 + offset * PS for offset in (1, 0, 0, 0, 0, 0, 0, -6)]
        self.assertEqual(spacing_error(means, T)[1], 8)

    def test_seven_spacings(self):
        with self.assertRaises(BenchError):
            spacing_error([T / 8] * 7, T)


class Edges(unittest.TestCase):
    def test_rising_and_falling(self):
        times, values = ramp([1e-9, 3.5e-9])
        self.assertEqual([round(t / PS, 6) for t in edges(times, values, VDD)], [1000.0, 3500.0])
        self.assertEqual([round(t / PS, 6) for t in edges(times, values, VDD, rising=False)], [2250.0, 4750.0])

    def test_last_pass_before_confirming(self):
        # up through vdd/2, back below it without reaching 40%, then up for good
        times = [0, 1, 2, 3, 4, 5]
        values = [0.0, 1.0, 0.8, 1.0, 1.8, 1.8]
        self.assertAlmostEqual(edges(times, values, VDD)[0], 2.5)

    def test_not_finite(self):
        with self.assertRaises(BenchError):
            edges([0, 1, 2], [0.0, float("inf"), 1.8], VDD)


class LineDelay(unittest.TestCase):
    def taps(self, delays):
        """c0 to c8 with fronts launched each period, the n-th front taking delays[n]."""
        launches = [0.5e-9 + n * T for n in range(len(delays))]
        return [[launch + tap * delay / 8 for launch, delay in zip(launches, delays)] for tap in range(9)]

    def test_delay_beyond_a_period(self):
        mean, drift = line_delay(self.taps([1.2 * T] * 6), 0.0, 4)
        self.assertAlmostEqual(mean / PS, 1.2 * T / PS, places=6)
        self.assertAlmostEqual(drift / PS, 0.0, places=6)

    def test_drift_in_both_orders(self):
        mean, drift = line_delay(self.taps([T + 10 * PS] * 2 + [T + 20 * PS] * 2), 0.0, 4)
        self.assertAlmostEqual(mean / PS, T / PS + 15, places=6)
        self.assertAlmostEqual(drift / PS, 10, places=6)
        mean, drift = line_delay(self.taps([T + 20 * PS] * 2 + [T + 10 * PS] * 2), 0.0, 4)
        self.assertAlmostEqual(drift / PS, -10, places=6)

    def test_start_skips_earlier_fronts(self):
        mean, _ = line_delay(self.taps([T + 30 * PS, T, T, T]), 0.6e-9, 2)
        self.assertAlmostEqual(mean / PS, T / PS, places=6)

    def test_front_that_does_not_arrive(self):
        taps = self.taps([T] * 3)
        self.assertIsNone(line_delay(taps, 0.0, 3, end=0.5e-9 + 2 * T + T / 2))
        taps[8] = taps[8][:1]
        self.assertIsNone(line_delay(taps, 0.0, 2))


def sampled(waves):
    """Waves given as (times, values) corners, all sampled at the union of their corners."""
    moments = sorted({moment for times, _ in waves.values() for moment in times})

    def at(times, values, moment):
        for k in range(1, len(times)):
            if times[k - 1] <= moment <= times[k]:
                span = times[k] - times[k - 1]
                return values[k - 1] if span == 0 else values[k - 1] + (values[k] - values[k - 1]) * (moment - times[k - 1]) / span
        return values[-1]

    data = {"time": moments}
    data.update({name: [at(times, values, moment) for moment in moments] for name, (times, values) in waves.items()})
    return data


class Taps(unittest.TestCase):
    def line(self, node_offsets, clock_offsets, periods=6):
        waves = {}
        for k in range(9):
            launch = [0.4e-9 + n * T + k * T / 8 for n in range(periods)]
            times, values = ramp([moment + node_offsets[k] * PS for moment in launch], width=120 * PS)
            waves[f"v(xcore.t{k}p)"] = (times, values)
            waves[f"v(xcore.t{k}n)"] = (times, [VDD - value for value in values])
            waves[f"v(xcore.c{k})"] = ramp([moment + clock_offsets[k] * PS for moment in launch])
        return sampled(waves)

    def test_nodes_and_clocks(self):
        data = self.line([0, 0, 5, 1, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 0, 3, -6])
        found = tap_figures(data, VDD, T, 0.2e-9, 4)
        self.assertAlmostEqual(found["node"][0] / PS, 5.0, places=6)
        self.assertEqual(found["node"][1], 2)
        self.assertAlmostEqual(found["clock"][0] / PS, 9.0, places=6)
        self.assertEqual(found["clock"][1], 8)

    def test_tap_zero_crossing_left_out(self):
        data = self.line([-40, 0, 0, 0, 0, 0, 3, 1, 0], [7, 0, 0, 0, 0, 0, 0, 0, 0])
        found = tap_figures(data, VDD, T, 0.2e-9, 4)
        self.assertAlmostEqual(found["node"][0] / PS, 3.0, places=6)
        self.assertEqual(found["node"][1], 6)
        self.assertAlmostEqual(found["clock"][0] / PS, 7.0, places=6)
        self.assertEqual(found["clock"][1], 1)

    def test_differential_crossing(self):
        # the sides cross at 1.0 ns although neither passes vdd/2 there
        times = [0, 0.9e-9, 1.1e-9, 2e-9]
        positive, negative = [0.2, 0.2, 1.4, 1.4], [1.4, 1.4, 0.2, 0.2]
        self.assertAlmostEqual(edges(times, differential(positive, negative, VDD), VDD)[0] / PS, 1000.0, places=6)

    def test_chain_stops(self):
        chain = [[0.1e-9 + n * T + k * T / 8 for n in range(4)] for k in range(9)]
        self.assertEqual(len(chain_spacings(chain, 0.0, 3)), 8)
        chain[5] = chain[5][:2]
        with self.assertRaises(BenchError):
            chain_spacings(chain, 0.0, 3)


class Settling(unittest.TestCase):
    def test_fronts_in_order(self):
        taps = LineDelay().taps([T + 40 * PS, T + 10 * PS, T])
        found = front_delays(taps, 0.0)
        self.assertEqual([round(delay / PS - T / PS, 6) for _, delay in found], [40.0, 10.0, 0.0])
        self.assertAlmostEqual(found[1][0] / PS, (0.5e-9 + T) / PS, places=6)

    def test_from_above_and_below(self):
        # 0.7 a front towards 20 ps, as the line bias recovers from the first edges
        rising = [20 - 30 * 0.7 ** n for n in range(30)]
        falling = [20 + 30 * 0.7 ** n for n in range(30)]
        for delays in (rising, falling):
            self.assertEqual(settled_front(delays, 0.5), 12)

    def test_late_outlier(self):
        delays = [5.0] * 10 + [6.0] + [5.0] * 10
        self.assertEqual(settled_front(delays, 0.5), 11)

    def test_short_run_correction(self):
        # a long run settling to 2500 ps from below, and a short run 30 ps slower
        long_run = [2500 - 20 * 0.7 ** n for n in range(25)]
        transient = [delay - 2500 for delay in long_run]
        short_run = [delay + 30 for delay in long_run[:6]]
        self.assertAlmostEqual(corrected_delay(short_run, transient, (3, 4, 5)), 2530.0, places=9)
        with self.assertRaises(BenchError):
            corrected_delay(short_run[:5], transient, (3, 4, 5))

    def test_still_moving(self):
        self.assertIsNone(settled_front([n * 0.2 for n in range(30)], 0.5))
        self.assertIsNone(settled_front([1.0, 1.0, 1.0], 0.5))


class Band(unittest.TestCase):
    def test_nearest_one_in_both_orders(self):
        self.assertEqual(search_band({0: 0.90 * T, 1: 1.05 * T, 2: 1.30 * T}, T), 1)
        self.assertEqual(search_band({0: 0.95 * T, 1: 1.10 * T, 2: 1.30 * T}, T), 0)

    def test_window_edges(self):
        self.assertEqual(search_band({0: 0.80 * T, 1: 1.32 * T, 2: None}, T), 1)
        with self.assertRaises(BenchError):
            search_band({0: 0.5 * T, 1: 0.8 * T, 2: 1.34 * T, 3: None}, T)


class MeanValue(unittest.TestCase):
    def test_uneven_samples(self):
        # 1 V for 1 ns then a ramp to 3 V over 3 ns: the sample mean would be 2 V
        self.assertAlmostEqual(mean_value([0, 1e-9, 4e-9], [1.0, 1.0, 3.0], 0, 4e-9), 1.75)

    def test_interpolated_ends(self):
        self.assertAlmostEqual(mean_value([0, 2e-9], [0.0, 2.0], 0.5e-9, 1.5e-9), 1.0)

    def test_outside(self):
        with self.assertRaises(BenchError):
            mean_value([0, 1e-9], [0.0, 1.0], 0, 2e-9)


if __name__ == "__main__":
    unittest.main(verbosity=1)
