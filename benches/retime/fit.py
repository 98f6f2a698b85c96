"""Resolution time constant, aperture and MTBF from the retime deck's log."""
import math
import re

import numpy as np

SECONDS_A_YEAR = 365.25 * 24 * 3600

# The deepest runs sit on a numerical floor, where the clock-to-output no
# longer grows, so points within PLATEAU of the deepest delay are left out.
# Points less than EXCESS time constants above the nominal delay are still
# bending into the logarithm and are left out as well.
PLATEAU = 2e-12
EXCESS = 2.0
MIN_POINTS = 4
MIN_DECADES = 2.0
MAX_RESIDUAL = 0.25

NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
NOMINAL = re.compile(rf"^retime nominal {NUMBER}\s*$", re.M)
BISECTION = re.compile(rf"^retime bisection (\d+) captured {NUMBER}\s*$", re.M)
POINT = re.compile(rf"^retime point {NUMBER} captured {NUMBER} delay {NUMBER} setup {NUMBER}\s*$", re.M)


class FitError(Exception):
    pass


def parse(log):
    """The nominal delay and every point (distance, delay, setup) of a log.

    Every line that starts like a record must parse, the bisection must
    have seen both sides of the balance point, and every point must have
    been captured.
    """
    for line in log.splitlines():
        if line.startswith("retime ") and not (NOMINAL.match(line) or BISECTION.match(line) or POINT.match(line)):
            raise FitError(f"unreadable record: {line.strip()}")
    nominal = NOMINAL.findall(log)
    if len(nominal) != 1:
        raise FitError(f"{len(nominal)} nominal records, one expected")
    nominal = float(nominal[0])
    if not 0 < nominal < 1e-8:
        raise FitError(f"nominal clock to output {nominal:g} s is not a delay")

    sides = {float(captured) > 0.5 for _, captured in BISECTION.findall(log)}
    if sides != {True, False}:
        raise FitError("the bisection did not see both sides of the balance point")

    points = []
    for distance, captured, delay, setup in POINT.findall(log):
        if float(captured) < 0.5:
            raise FitError(f"the point {float(distance):g} s ahead of the balance point was not captured")
        points.append((float(distance), float(delay), float(setup)))
    if not points:
        raise FitError("no points")
    return nominal, points


def line(points):
    """Least squares of delay on ln(distance): slope (negative) and intercept."""
    x = np.log([distance for distance, _ in points])
    y = np.array([delay for _, delay in points])
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept


def fit(nominal, points):
    """tau, the intercept distance and the points used, from (distance, delay) pairs.

    The delay is fitted as intercept - tau*ln(distance) over the points
    between the nominal bend and the numerical floor. The intercept distance
    is where that line meets the nominal delay.
    """
    points = sorted(points)
    deepest = points[0][1]
    usable = [point for point in points if point[1] < deepest - PLATEAU]
    if len(usable) < MIN_POINTS:
        raise FitError(f"{len(usable)} points off the floor, {MIN_POINTS} needed")

    chosen = usable
    for _ in range(10):
        slope, intercept = line(chosen)
        tau = -slope
        if tau <= 0:
            raise FitError("the delay does not grow towards the balance point")
        wanted = [point for point in usable if point[1] >= nominal + EXCESS * tau]
        if wanted == chosen:
            break
        if len(wanted) < MIN_POINTS:
            raise FitError(f"{len(wanted)} points lie {EXCESS} time constants above the nominal delay, "
                           f"{MIN_POINTS} needed")
        chosen = wanted
    else:
        raise FitError("the choice of points did not settle")

    decades = math.log10(chosen[-1][0] / chosen[0][0])
    if decades < MIN_DECADES:
        raise FitError(f"the fitted points span {decades:.2f} decades, {MIN_DECADES} needed")
    residual = max(abs(intercept - tau * math.log(distance) - delay) for distance, delay in chosen)
    if residual > MAX_RESIDUAL * tau:
        raise FitError(f"a point lies {residual * 1e12:.2f} ps off the line, over {MAX_RESIDUAL} tau")
    crossing = math.exp((intercept - nominal) / tau)
    return tau, crossing, chosen


def mtbf(tau, aperture, resolution, clock_hz, event_hz):
    """Mean time between failures in seconds."""
    return math.exp(resolution / tau) / (aperture * clock_hz * event_hz)


def figures(log, clock_hz, event_hz):
    """Every figure the bench prints, from the deck's log.

    The aperture counts both sides of the balance point, twice the fit's
    intercept distance, since a late edge is resolved the same way as an
    early one. The resolution time is the period less the second stage's
    setup and the first stage's nominal clock to output. The setup is the
    data-to-clock distance at the balance point, read from the deepest
    point.
    """
    nominal, points = parse(log)
    tau, crossing, chosen = fit(nominal, [(distance, delay) for distance, delay, _ in points])
    aperture = 2 * crossing
    setup = min(points)[2]
    resolution = 1 / clock_hz - setup - nominal
    if resolution <= 0:
        raise FitError(f"no resolution time is left: setup {setup * 1e12:.1f} ps, clock to output "
                       f"{nominal * 1e12:.1f} ps")
    seconds = mtbf(tau, aperture, resolution, clock_hz, event_hz)
    return {
        "tau_ps": tau * 1e12,
        "aperture_ps": aperture * 1e12,
        "nominal_ps": nominal * 1e12,
        "setup_ps": setup * 1e12,
        "resolution_ps": resolution * 1e12,
        "fit_points": len(chosen),
        "fit_decades": math.log10(chosen[-1][0] / chosen[0][0]),
        "mtbf_years": seconds / SECONDS_A_YEAR,
    }
