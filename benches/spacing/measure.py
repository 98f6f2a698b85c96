"""Edges, line delay and tap spacing from the waveforms of the spacing bench."""
import math
from bisect import bisect_right

from bench import BenchError, column

# An edge counts once the signal is this share of vdd past vdd/2
HYSTERESIS = 0.1

# Largest change of a spacing over the measured cycles of a settled run
SETTLED = 2e-12


def edges(times, values, vdd, rising=True):
    """Times at which values pass vdd/2, interpolated, with hysteresis against ringing.

    An edge is confirmed when the signal has gone HYSTERESIS * vdd past vdd/2,
    and it is timed at the last pass through vdd/2 before that.
    """
    if len(times) != len(values) or len(times) < 2:
        raise BenchError("a waveform needs two or more samples and one value a time")
    middle, band = vdd / 2, HYSTERESIS * vdd
    sign = 1 if rising else -1
    armed = None
    crossing = None
    found = []
    for k in range(len(times)):
        level = sign * (values[k] - middle)
        if not math.isfinite(values[k]) or not math.isfinite(times[k]):
            raise BenchError(f"not a finite sample at row {k}")
        if k and sign * (values[k - 1] - middle) < 0 <= level:
            v0, v1, t0, t1 = values[k - 1], values[k], times[k - 1], times[k]
            crossing = t0 + (middle - v0) * (t1 - t0) / (v1 - v0)
        if level <= -band:
            armed = True
        elif level >= band:
            if armed:
                found.append(crossing)
            armed = False
    return found


def next_edge(edge_times, after):
    """The first edge later than after, or None."""
    k = bisect_right(edge_times, after)
    return edge_times[k] if k < len(edge_times) else None


def front(chain, start, end=math.inf):
    """One wave front down a chain of signals: the first edge of chain[0] after
    start, then the first edge of each next signal after the one before.

    None when the front does not reach the last signal by end.
    """
    times = []
    after = start
    for edge_times in chain:
        edge = next_edge(edge_times, after)
        if edge is None or edge > end:
            return None
        times.append(edge)
        after = edge
    return times


def front_delays(taps, start, end=math.inf):
    """Launch time and delay from tap 0 to tap 8 of each front launched after
    start, in order, up to the first that does not reach tap 8 by end.

    taps holds the edge times of c0 to c8. Each front is followed tap by tap,
    so a delay beyond T is not folded back.
    """
    if len(taps) != 9:
        raise BenchError("the line delay needs c0 to c8")
    found = []
    launch = start
    while True:
        times = front(taps, launch, end)
        if times is None:
            return found
        found.append((times[0], times[-1] - times[0]))
        launch = times[0]


def line_delay(taps, start, cycles, end=math.inf):
    """Mean delay of the first cycles fronts launched after start, and its drift
    (later half less earlier half), or None when fewer fronts reach tap 8."""
    if cycles < 1:
        raise BenchError("the line delay needs one cycle or more")
    delays = [delay for _, delay in front_delays(taps, start, end)[:cycles]]
    if len(delays) < cycles:
        return None
    half = len(delays) // 2
    drift = sum(delays[-half:]) / half - sum(delays[:half]) / half if half else 0.0
    return sum(delays) / len(delays), drift


def settled_front(delays, tolerance, tail=4):
    """Index of the first front from which every delay lies within tolerance of
    the mean of the last tail fronts, or None when those last fronts still
    spread wider than tolerance."""
    if len(delays) < tail:
        return None
    final = delays[-tail:]
    if max(final) - min(final) > tolerance:
        return None
    mean = sum(final) / tail
    index = len(delays)
    while index and abs(delays[index - 1] - mean) <= tolerance:
        index -= 1
    return index


def corrected_delay(delays, transient, fronts):
    """Settled delay estimated from some early fronts of a short run, each less
    the transient that a long run near the same vctrl showed at that front."""
    if not fronts or max(fronts) >= min(len(delays), len(transient)):
        raise BenchError(f"a short run needs fronts {', '.join(map(str, fronts))}, "
                         f"and {len(delays)} reached tap 8")
    return sum(delays[k] - transient[k] for k in fronts) / len(fronts)


def chain_spacings(chain, start, cycles):
    """Mean spacing of each adjacent pair of a chain (c0 to c8) over the
    first cycles fronts launched after start."""
    fronts = []
    launch = start
    for cycle in range(cycles):
        times = front(chain, launch)
        if times is None:
            raise BenchError(f"front {cycle + 1} of {cycles} does not reach the end of the chain")
        fronts.append(times)
        launch = times[0]
    return [sum(times[k + 1] - times[k] for times in fronts) / cycles for k in range(len(chain) - 1)]


def spacings(outputs, start, cycles, period):
    """Mean spacing of out1 to out2, ..., out7 to out8 and out8 to the next out1.

    outputs holds the edge times of out1 to out8. Cycles follow one another,
    each starting at the out1 edge that closed the one before, so the eight
    spacings of a cycle add up to its length. A cycle that is not one period
    long within T/8 means a lost edge, and a spacing that moves by more than
    SETTLED over the cycles means an extra edge or a line still settling.
    Both fail the measurement. Returns the mean spacings and the largest
    change of any spacing over the cycles.
    """
    if len(outputs) != 8:
        raise BenchError(f"the spacing needs out1 to out8, not {len(outputs)} outputs")
    if cycles < 1:
        raise BenchError("the spacing needs one cycle or more")
    first = next_edge(outputs[0], start)
    if first is None:
        raise BenchError("out1 has no edge after the settling time")
    chain = outputs[1:] + outputs[:1]
    cycle_spacings = []
    launch = first
    for cycle in range(cycles):
        times = front(chain, launch)
        if times is None:
            raise BenchError(f"the outputs stop before cycle {cycle + 1} of {cycles} is whole")
        times = [launch] + times
        if abs(times[-1] - times[0] - period) > period / 8:
            raise BenchError(f"cycle {cycle + 1} is {(times[-1] - times[0]) * 1e12:.1f} ps long, not one period")
        cycle_spacings.append([later - earlier for earlier, later in zip(times, times[1:])])
        launch = times[-1]
    means = [sum(cycle[k] for cycle in cycle_spacings) / cycles for k in range(8)]
    spread = max(max(cycle[k] for cycle in cycle_spacings) - min(cycle[k] for cycle in cycle_spacings)
                 for k in range(8))
    if spread > SETTLED:
        raise BenchError(f"a spacing moves by {spread * 1e12:.2f} ps over the measured cycles, so the outputs are not settled")
    return means, spread


def worst_error(means, period, first=1):
    """The worst |spacing - T/8| and its index, counted from first."""
    if not means:
        raise BenchError("no spacing to judge")
    errors = [abs(spacing - period / 8) for spacing in means]
    worst = max(range(len(errors)), key=lambda k: errors[k])
    return errors[worst], worst + first


def spacing_error(means, period):
    """The worst |spacing - T/8| and its index, 1 for out1 to out2 and 8 for out8 to out1."""
    if len(means) != 8:
        raise BenchError(f"eight spacings are needed, not {len(means)}")
    return worst_error(means, period)


def mean_value(times, values, start, end):
    """Time average of a waveform from start to end, trapezoidal, with interpolated ends."""
    if not times[0] <= start < end <= times[-1]:
        raise BenchError(f"the waveform does not cover {start * 1e9:.3f} to {end * 1e9:.3f} ns")

    def at(moment):
        k = min(max(bisect_right(times, moment), 1), len(times) - 1)
        t0, t1 = times[k - 1], times[k]
        return values[k - 1] if t1 == t0 else values[k - 1] + (values[k] - values[k - 1]) * (moment - t0) / (t1 - t0)

    points = [(start, at(start))]
    points += [(times[k], values[k]) for k in range(bisect_right(times, start), len(times)) if times[k] < end]
    points.append((end, at(end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def output_figures(data, vdd, period, start, cycles):
    """Spacing figures of out1 to out8 from wrdata columns, rising and falling edges apart."""
    times = column(data, "time")
    outputs = [column(data, f"out{k}") for k in range(1, 9)]
    figures = {}
    for edge, rising in (("rise", True), ("fall", False)):
        means, spread = spacings([edges(times, values, vdd, rising) for values in outputs], start, cycles, period)
        error, worst = spacing_error(means, period)
        figures[edge] = {"spacings": means, "spread": spread, "error": error, "worst": worst}
    return figures


def differential(positive, negative, vdd):
    """p - n moved up by vdd/2, so that edges() finds the crossings of the two sides."""
    return [p - n + vdd / 2 for p, n in zip(positive, negative)]


def tap_figures(data, vdd, period, start, cycles):
    """Worst spacing error and its stage along the line.

    "node" is taken at the crossings of the two sides of taps 1 to 8, so
    stages 2 to 8. Tap 0 comes from the reference receiver's CMOS edges, and
    its crossing sits apart from where its receiver switches, so stage 1 is
    judged only at the receivers' outputs. "clock" is taken at c0 to c8.
    """
    times = column(data, "time")
    nodes = [edges(times, differential(column(data, f"xcore.t{k}p"), column(data, f"xcore.t{k}n"), vdd), vdd)
             for k in range(1, 9)]
    clocks = [edges(times, column(data, f"xcore.c{k}"), vdd) for k in range(9)]
    return {"node": worst_error(chain_spacings(nodes, start, cycles), period, first=2),
            "clock": worst_error(chain_spacings(clocks, start, cycles), period)}
