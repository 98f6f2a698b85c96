"""Edges, line delay and tap spacing from the waveforms of the spacing bench."""
import math
from bisect import bisect_right

from bench import BenchError, column, guard_reading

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


def output_figures(data, vdd, period, start, cycles, kinds=("rise", "fall")):
    """Spacing figures of out1 to out8 from wrdata columns, rising and falling edges apart."""
    times = column(data, "time")
    outputs = [column(data, f"out{k}") for k in range(1, 9)]
    figures = {}
    for edge in kinds:
        rising = edge == "rise"
        means, spread = spacings([edges(times, values, vdd, rising) for values in outputs], start, cycles, period)
        error, worst = spacing_error(means, period)
        figures[edge] = {"spacings": means, "spread": spread, "error": error, "worst": worst}
    return figures


def differential(positive, negative, vdd):
    """p - n moved up by vdd/2, so that edges() finds the crossings of the two sides."""
    return [p - n + vdd / 2 for p, n in zip(positive, negative)]


def tap_figures(data, vdd, period, start, cycles, scale=1.0):
    """Worst spacing error and its stage along the line, each spacing times
    scale first (T/D refers them to a line delay of exactly T).

    "node" is taken at the crossings of the two sides of taps 0 to 8, which
    is the line alone, and "clock" at c0 to c8, which adds the receivers.
    """
    times = column(data, "time")
    nodes = [edges(times, differential(column(data, f"xcore.t{k}p"), column(data, f"xcore.t{k}n"), vdd), vdd)
             for k in range(9)]
    clocks = [edges(times, column(data, f"xcore.c{k}"), vdd) for k in range(9)]
    return {"node": worst_error([scale * one for one in chain_spacings(nodes, start, cycles)], period),
            "clock": worst_error([scale * one for one in chain_spacings(clocks, start, cycles)], period)}


def guard_code(data, vdd):
    """The lock guard's reading at the end of a run, as the logic decodes it:
    above when q1, q2 or q3 is set, window when q5 and q6 are, else below."""
    return guard_reading({k: column(data, f"q{k}")[-1] > vdd / 2 for k in (1, 2, 3, 5, 6)})


def referred_spacings(means, stages, delay, period):
    """Output spacings moved from a line delay near T to exactly T.

    Every stage delay scales with the line delay as vctrl moves, so spacing k
    (out k to out k+1) gains (T - D) times stage k+1's share of D, and spacing
    8 (out8 to the next out1) loses what the other seven gained. stages holds
    the eight stage delays c1 - c0 to c8 - c7 of the front that drove the
    cycle, and delay is their sum.
    """
    if len(means) != 8 or len(stages) != 8:
        raise BenchError("referring the spacings to T needs eight spacings and eight stage delays")
    if delay <= 0:
        raise BenchError("the line delay must be positive")
    shifts = [(period - delay) * stage / delay for stage in stages[1:]]
    return [spacing + shift for spacing, shift in zip(means, shifts)] + [means[7] - sum(shifts)]


def high_times(chain, start, period):
    """Time from the first rising edge after start to the falling edge that
    follows it, for each signal of a chain. chain holds (rising, falling) edge
    lists, and each signal's rising edge is the first after the previous one's."""
    highs = []
    after = start
    for rising, falling in chain:
        rise = next_edge(rising, after)
        fall = None if rise is None else next_edge(falling, rise)
        if fall is None or fall - rise > period:
            raise BenchError("a tap has no whole pulse after the measured edge")
        highs.append(fall - rise)
        after = rise
    return highs


def falling_spacings(rising, highs):
    """Falling-edge spacings from the rising ones and the high times of the
    eight taps, taking tap 1's high time for the next cycle's too."""
    if len(rising) != 8 or len(highs) != 8:
        raise BenchError("falling spacings need eight rising spacings and eight high times")
    return [spacing + highs[(k + 1) % 8] - highs[k] for k, spacing in enumerate(rising)]


def duty(highs, period, output):
    """Duty of one output in percent, from the high times of out1 to out8."""
    if len(highs) != 8:
        raise BenchError(f"the duty needs the high times of out1 to out8, not {len(highs)}")
    if output not in range(1, 9):
        raise BenchError(f"there is no out{output}")
    high = highs[output - 1]
    if not 0 < high < period:
        raise BenchError(f"out{output} is high for {high * 1e12:.1f} ps, not a pulse within the period")
    return 100 * high / period


def duty_split(levels, spacing):
    """Parts of a falling-edge spacing error from each stage of the path.

    levels maps each point of the path in order (tap node, receiver, gate,
    buffer) to the high times of its eight taps. The falling spacing k is the
    rising one plus the change of high time from tap k to tap k+1 (tap 1 of
    the next cycle for k = 8), and that change is split into what each point
    adds to the one before, in the order of levels.
    """
    first, second = spacing - 1, spacing % 8
    parts = []
    before = None
    for highs in levels.values():
        step = highs[second] - highs[first]
        parts.append(step if before is None else step - before)
        before = step
    return parts
