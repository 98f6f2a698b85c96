#!/usr/bin/env python3
"""Tests of the spacing bench's measurement on waveforms with known answers."""
import importlib.machinery
import importlib.util
import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path[:0] = [str(ROOT / "benches" / "lib"), str(ROOT / "benches" / "spacing")]

from bench import BenchError, guard_reading, read_wrdata, search_band  # noqa: E402
from measure import (chain_spacings, differential, duty, duty_split, edges, falling_spacings,  # noqa: E402
                     front_delays, guard_code, high_times, mean_value, output_figures, referred_spacings,
                     spacing_error, spacings, tap_figures)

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


def line(delays):
    """c0 to c8 with fronts launched each period, the n-th front taking delays[n]."""
    launches = [0.5e-9 + n * T for n in range(len(delays))]
    return [[launch + tap * delay / 8 for launch, delay in zip(launches, delays)] for tap in range(9)]


class LineDelay(unittest.TestCase):
    def test_delay_beyond_a_period(self):
        found = front_delays(line([1.2 * T] * 6), 0.0)
        self.assertEqual(len(found), 6)
        for _, delay in found:
            self.assertAlmostEqual(delay / PS, 1.2 * T / PS, places=6)

    def test_fronts_in_order(self):
        found = front_delays(line([T + 40 * PS, T + 10 * PS, T]), 0.0)
        self.assertEqual([round(delay / PS - T / PS, 6) for _, delay in found], [40.0, 10.0, 0.0])
        self.assertAlmostEqual(found[1][0] / PS, (0.5e-9 + T) / PS, places=6)

    def test_start_skips_earlier_fronts(self):
        found = front_delays(line([T + 30 * PS, T, T, T]), 0.6e-9)
        self.assertEqual(len(found), 3)
        self.assertAlmostEqual(found[0][1] / PS, T / PS, places=6)

    def test_front_that_does_not_arrive(self):
        taps = line([T] * 3)
        self.assertEqual(len(front_delays(taps, 0.0, end=0.5e-9 + 2 * T + T / 2)), 2)
        taps[8] = taps[8][:1]
        self.assertEqual(len(front_delays(taps, 0.0)), 1)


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

    def test_scaled_to_another_delay(self):
        # a line 2% slow throughout, scaled back by 1/1.02
        data = self.line([0] * 9, [0] * 9)
        slow = {name: [moment * 1.02 for moment in values] if name == "time" else values
                for name, values in data.items()}
        found = tap_figures(slow, VDD, T, 0.2e-9, 4, scale=1 / 1.02)
        self.assertAlmostEqual(found["clock"][0] / PS, 0.0, places=6)
        found = tap_figures(slow, VDD, T, 0.2e-9, 4)
        self.assertAlmostEqual(found["clock"][0] / PS, 0.02 * T / 8 / PS, places=6)

    def test_stage_one_at_the_nodes(self):
        # tap 0 is a line node like the others, in both orders of two errors
        data = self.line([4, 0, 0, 0, 0, 0, 3, 0, 0], [0] * 9)
        found = tap_figures(data, VDD, T, 0.2e-9, 4)
        self.assertAlmostEqual(found["node"][0] / PS, 4.0, places=6)
        self.assertEqual(found["node"][1], 1)
        data = self.line([2, 0, 0, 0, 0, 0, 5, 0, 0], [0] * 9)
        found = tap_figures(data, VDD, T, 0.2e-9, 4)
        self.assertAlmostEqual(found["node"][0] / PS, 5.0, places=6)
        self.assertEqual(found["node"][1], 6)

    def test_missing_tap_zero(self):
        data = self.line([0] * 9, [0] * 9)
        del data["v(xcore.t0n)"]
        with self.assertRaises(BenchError):
            tap_figures(data, VDD, T, 0.2e-9, 4)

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


class Referred(unittest.TestCase):
    # Stage delays of a line with unequal stages, and fixed output path offsets
    # that do not scale with vctrl. At D = T the stages are SHARES * T.
    SHARES = [0.130, 0.120, 0.125, 0.128, 0.122, 0.125, 0.131, 0.119]
    PATHS = [0, 2, -3, 1, 0, 4, -1, 2]

    def cycle(self, delay):
        """Stage delays and output spacings of a line scaled to delay D."""
        stages = [share * delay for share in self.SHARES]
        outputs = [sum(stages[:k]) + path * PS for k, path in zip(range(1, 9), self.PATHS)]
        means = [later - earlier for earlier, later in zip(outputs, outputs[1:])]
        return stages, means + [T + outputs[0] - outputs[7]]

    def test_from_both_sides(self):
        _, wanted = self.cycle(T)
        for delay in (T - 16 * PS, T + 67 * PS):
            stages, means = self.cycle(delay)
            found = referred_spacings(means, stages, delay, T)
            for k, (one, other) in enumerate(zip(found, wanted), start=1):
                self.assertAlmostEqual(one / PS, other / PS, places=6, msg=f"spacing {k} from {delay / PS:.0f} ps")

    def test_sum_is_kept(self):
        stages, means = self.cycle(T + 10 * PS)
        self.assertAlmostEqual(sum(referred_spacings(means, stages, T + 10 * PS, T)) / PS, T / PS, places=6)

    def test_at_lock_nothing_moves(self):
        stages, means = self.cycle(T)
        self.assertEqual(referred_spacings(means, stages, T, T), means)

    def test_wrong_lengths(self):
        stages, means = self.cycle(T)
        with self.assertRaises(BenchError):
            referred_spacings(means[:7], stages, T, T)
        with self.assertRaises(BenchError):
            referred_spacings(means, stages[:7], T, T)
        with self.assertRaises(BenchError):
            referred_spacings(means, stages, 0.0, T)


class Guard(unittest.TestCase):
    def data(self, high):
        return {"time": [0.0, 1.0]} | {f"v(q{k})": [0.0, VDD if k in high else 0.0] for k in (1, 2, 3, 5, 6)}

    def test_codes(self):
        self.assertEqual(guard_code(self.data({5, 6}), VDD), "window")
        self.assertEqual(guard_code(self.data({1, 5, 6}), VDD), "above")
        self.assertEqual(guard_code(self.data({3}), VDD), "above")
        self.assertEqual(guard_code(self.data({5}), VDD), "below")
        self.assertEqual(guard_code(self.data(set()), VDD), "below")

    def test_missing_pin(self):
        data = self.data({5, 6})
        del data["v(q6)"]
        with self.assertRaises(BenchError):
            guard_code(data, VDD)


class Duty(unittest.TestCase):
    def chain(self, highs, offset=0.0):
        """Rising and falling edges of eight taps, tap k rising at kT/8 and high for highs[k]."""
        found = []
        for k, high in enumerate(highs):
            rises = [offset + n * T + k * T / 8 for n in range(3)]
            found.append((rises, [rise + high for rise in rises]))
        return found

    def test_high_times(self):
        highs = [T / 2 + one * PS for one in (0, 3, -2, 0, 5, 0, 0, 1)]
        found = high_times(self.chain(highs, offset=0.2e-9), 0.1e-9, T)
        for one, other in zip(found, highs):
            self.assertAlmostEqual(one / PS, other / PS, places=6)

    def test_taps_follow_one_another(self):
        # start falls between taps 3 and 4 of the first cycle, so every tap is
        # read in the second cycle, where tap 4 is 6 ps longer
        chain = self.chain([T / 2] * 8, offset=0.2e-9)
        rises, falls = chain[4]
        chain[4] = (rises, [falls[0], falls[1] + 6 * PS, falls[2]])
        found = high_times(chain, 0.2e-9 + 0.45 * T, T)
        self.assertAlmostEqual(found[4] / PS, T / 2 / PS + 6, places=6)

    def test_no_whole_pulse(self):
        chain = self.chain([T / 2] * 8)
        chain[4] = (chain[4][0], [])
        with self.assertRaises(BenchError):
            high_times(chain, 0.0, T)
        # tap 4 stays high through its first cycle
        chain = self.chain([T / 2] * 8, offset=0.2e-9)
        chain[4] = (chain[4][0], chain[4][1][1:])
        with self.assertRaises(BenchError):
            high_times(chain, 0.1e-9, T)

    def test_falling_from_rising(self):
        rising = [T / 8 + one * PS for one in (1, 0, 0, 0, 0, 0, 0, -1)]
        highs = [T / 2 + one * PS for one in (0, 3, 0, 0, 0, 0, 0, 5)]
        found = falling_spacings(rising, highs)
        self.assertEqual([round(one / PS - T / 8 / PS, 6) for one in found], [4, -3, 0, 0, 0, 0, 5, -6])
        with self.assertRaises(BenchError):
            falling_spacings(rising[:7], highs)

    def test_split_by_level(self):
        # tap 3 gains 4 ps of high time in the line, the receiver takes 1 ps
        # from tap 4 and the buffer adds 2 ps to tap 3, in both orders
        line = [0, 0, 4, 0, 0, 0, 0, 0]
        receiver = [0, 0, 4, -1, 0, 0, 0, 0]
        gate = receiver
        buffer = [0, 0, 6, -1, 0, 0, 0, 0]
        levels = {"line": line, "receiver": receiver, "gate": gate, "buffer": buffer}
        self.assertEqual(duty_split(levels, 3), [-4, -1, 0, -2])
        self.assertEqual(duty_split(levels, 2), [4, 0, 0, 2])
        self.assertEqual(duty_split({"line": [1, 0, 0, 0, 0, 0, 0, 7]}, 8), [-6])



class OutputDuty(unittest.TestCase):
    HIGHS = [T / 2 + one * PS for one in (-7, 30, 0, 0, 0, 0, 0, 12)]

    def test_known_duty(self):
        self.assertAlmostEqual(duty(self.HIGHS, T, 2), 51.2, places=9)
        self.assertAlmostEqual(duty(self.HIGHS, T, 1), 49.72, places=9)
        self.assertAlmostEqual(duty(self.HIGHS, T, 8), 50.48, places=9)

    def test_bad_input(self):
        with self.assertRaises(BenchError):
            duty(self.HIGHS[:7], T, 2)
        for output in (0, 9):
            with self.assertRaises(BenchError):
                duty(self.HIGHS, T, output)
        for high in (float("nan"), 0.0, -1 * PS, T, 1.5 * T):
            with self.assertRaises(BenchError):
                duty(self.HIGHS[:1] + [high] + self.HIGHS[2:], T, 2)


def bench_script():
    loader = importlib.machinery.SourceFileLoader("spacing_run", str(ROOT / "benches" / "spacing" / "run"))
    module = importlib.util.module_from_spec(importlib.util.spec_from_loader(loader.name, loader))
    loader.exec_module(module)
    return module


def pulses(rises, high, width=40 * PS):
    """Corners of a clock with linear edges, rising at the given times and high for high."""
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise - width / 2, rise + width / 2, rise + high - width / 2, rise + high + width / 2]
        values += [0.0, VDD, VDD, 0.0]
    return times, values


class Figures(unittest.TestCase):
    """The bench's whole measurement on a core whose line has equal stages.
    out k rises RISE[k] ps late and is high HIGH[k] ps longer than T/2, while
    the gates before it are high for T/2. Tap 1's node of the measured front
    comes 3 ps late, which only the line figure sees."""

    RISE = [0, 0, 4, 1, 0, -2, 0, 0]
    HIGH = [0, 6, 0, 0, 0, 0, 0, 0]
    RISING = [0, 4, -3, -1, -2, 2, 0, 0]
    FALLING = [6, -2, -3, -1, -2, 2, 0, 0]

    def data(self, rise, high, delay=T, periods=5):
        waves = {}
        for k in range(9):
            launches = [0.4e-9 + n * T + k * delay / 8 for n in range(periods)]
            nodes = [moment - 200 * PS + (3 * PS if (k, n) == (1, 1) else 0) for n, moment in enumerate(launches)]
            times, values = pulses(nodes, T / 2, width=120 * PS)
            waves[f"v(xcore.t{k}p)"] = (times, values)
            waves[f"v(xcore.t{k}n)"] = (times, [VDD - value for value in values])
            waves[f"v(xcore.c{k})"] = pulses(launches, T / 2)
            if k:
                late = [moment + rise[k - 1] * PS for moment in launches]
                waves[f"v(xcore.g{k})"] = pulses([moment + 150 * PS for moment in late], T / 2)
                waves[f"v(out{k})"] = pulses([moment + 300 * PS for moment in late], T / 2 + high[k - 1] * PS)
        return sampled(waves)

    def measure(self, rise, high, delay=T, data=None):
        taps = [0.4e-9 + T + k * delay / 8 for k in range(9)]
        lines = bench_script().figures(data or self.data(rise, high, delay), VDD, T, taps, delay)
        found = {}
        for line in lines:
            name, value = line.split(" = ")
            found[name] = float(value)
        return found

    def check(self, found):
        for k in range(8):
            self.assertAlmostEqual(found[f"spacing{k + 1}_ps"], T / 8 / PS + self.RISING[k], places=2,
                                   msg=f"spacing {k + 1}")
            self.assertAlmostEqual(found[f"fall_spacing{k + 1}_ps"], T / 8 / PS + self.FALLING[k], places=2,
                                   msg=f"falling spacing {k + 1}")
        self.assertEqual(found["spacing_error_ps"], 4.0)
        self.assertEqual(found["worst_spacing"], 2)
        self.assertEqual(found["fall_error_ps"], 6.0)
        self.assertEqual(found["worst_fall_spacing"], 1)
        self.assertEqual(found["duty2_pct"], 50.24)
        self.assertEqual(found["buffer_duty_spread_ps"], 6.0)
        self.assertEqual(found["gate_duty_spread_ps"], 0.0)
        self.assertEqual(found["tap_clock_error_ps"], 0.0)

    def test_known_figures(self):
        found = self.measure(self.RISE, self.HIGH)
        self.check(found)
        self.assertEqual(found["delay_error_ps"], 0.0)
        self.assertEqual(found["line_error_ps"], 3.0)
        self.assertEqual(found["worst_line_stage"], 1)

    def test_referred_from_a_long_line(self):
        # every stage 2 ps long, so the outputs are measured 16 ps off T/8 in sum
        found = self.measure(self.RISE, self.HIGH, delay=T + 16 * PS)
        self.check(found)
        self.assertEqual(found["delay_error_ps"], 16.0)
        self.assertEqual(found["measured_spacing_error_ps"], 14.0)

    def test_duty_of_out2_only(self):
        found = self.measure([0] * 8, [9, 0, -5, 0, 0, 0, 0, 0])
        self.assertEqual(found["duty2_pct"], 50.0)
        self.assertEqual(found["fall_spacing1_ps"], round(T / 8 / PS - 9, 2))
        self.assertEqual(found["fall_spacing2_ps"], round(T / 8 / PS - 5, 2))
        self.assertEqual(found["fall_spacing8_ps"], round(T / 8 / PS + 9, 2))

    def test_missing_column(self):
        data = self.data(self.RISE, self.HIGH)
        del data["v(xcore.g5)"]
        with self.assertRaises(BenchError):
            self.measure(self.RISE, self.HIGH, data=data)

    def test_garbled_number(self):
        data = self.data(self.RISE, self.HIGH)
        data["v(out2)"][len(data["time"]) // 2] = float("nan")
        with self.assertRaises(BenchError):
            self.measure(self.RISE, self.HIGH, data=data)


class Band(unittest.TestCase):
    def test_reset_band_kept_inside_the_window(self):
        self.assertEqual(search_band({0: 0.90 * T, 1: 1.05 * T, 2: 1.30 * T}, T), 1)
        self.assertEqual(search_band({0: 0.95 * T, 1: 1.10 * T, 2: 1.30 * T}, T), 1)

    def test_walks_to_the_first_band_inside(self):
        # slower from band 1: band 2 is taken although band 3 is nearer T
        self.assertEqual(search_band({0: 0.3 * T, 1: 0.5 * T, 2: 0.81 * T, 3: 0.96 * T}, T), 2)
        # faster from band 1
        self.assertEqual(search_band({0: 0.95 * T, 1: 1.40 * T}, T), 0)
        self.assertEqual(search_band({0: 1.10 * T, 1: None}, T), 0)

    def test_window_edges(self):
        self.assertEqual(search_band({0: 0.80 * T, 1: 1.32 * T, 2: None}, T), 1)
        with self.assertRaises(BenchError):
            search_band({0: 0.5 * T, 1: 0.8 * T, 2: 1.34 * T, 3: None}, T)

    def test_guard_readings_override_the_window(self):
        # the guard reads band 1 above at D/T 1.29, under the window's 4/3
        self.assertEqual(search_band({0: 0.95 * T, 1: 1.29 * T}, T, {0: "window", 1: "above"}), 0)
        self.assertEqual(search_band({0: 0.95 * T, 1: 1.29 * T}, T), 1)
        with self.assertRaises(BenchError):
            search_band({0: 0.95 * T, 1: 1.10 * T}, T, {0: "below", 1: "above"})

    def test_unmeasured_band_fails(self):
        with self.assertRaises(BenchError):
            search_band({1: 0.5 * T}, T)
        with self.assertRaises(BenchError):
            search_band({1: None}, T, {1: "window"})

    def test_guard_decode(self):
        self.assertEqual(guard_reading({1: False, 2: False, 3: False, 5: True, 6: True}), "window")
        self.assertEqual(guard_reading({1: False, 2: True, 3: False, 5: True, 6: True}), "above")
        self.assertEqual(guard_reading({1: False, 2: False, 3: False, 5: True, 6: False}), "below")
        self.assertEqual(guard_reading({1: False, 2: False, 3: False, 5: False, 6: True}), "below")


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
