#!/usr/bin/env python3
"""Writes the retime fit's test logs in the deck's record format."""
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
PS = 1e-12

NOMINAL = 500 * PS
CROSSING = 200 * PS
DISTANCES = [100e-12, 30e-12, 10e-12, 3.16e-12, 1e-12, 316e-15, 100e-15, 31.6e-15, 10e-15, 3.16e-15]
FLOOR = 2


def delay(distance, tau):
    """The log line, bent into the nominal delay where it would fall under 1.5 tau of excess."""
    excess = tau * math.log(CROSSING / distance)
    return NOMINAL + max(excess, 1.5 * tau - 10 * PS)


def setup(distance):
    """Setup grows away from the balance point, so only the deepest point gives 150 ps."""
    return 150 * PS + distance / 10


def log(tau, distances=DISTANCES, floor=FLOOR, sides=(1, 0, 1, 1, 0), order=1, captured=1):
    lines = ["Circuit: Retime bench", f"retime nominal {NOMINAL:.6E}"]
    lines += [f"retime bisection {k} captured {side}" for k, side in enumerate(sides, start=1)]
    points = []
    for k, distance in enumerate(distances):
        # the deepest points sit on the numerical floor, at one delay
        value = delay(distances[len(distances) - floor], tau) if k >= len(distances) - floor else delay(distance, tau)
        points.append(f"retime point {distance:.6g} captured {captured} delay {value:.6E} setup {setup(distance):.6E}")
    lines += points[::order]
    return "\n".join(lines) + "\n"


CASES = {
    "known": log(30 * PS),
    "double_tau": log(60 * PS),
    "reversed": log(30 * PS, order=-1),
    "few_decades": log(30 * PS, distances=[1e-12, 316e-15, 100e-15, 31.6e-15, 10e-15], floor=1),
    "falling": log(-30 * PS),
    "one_side": log(30 * PS, sides=(1, 1, 1, 1, 1)),
    "not_captured": log(30 * PS, captured=0),
    "no_nominal": log(30 * PS).replace(f"retime nominal {NOMINAL:.6E}\n", ""),
    "no_points": log(30 * PS, distances=[]),
    "garbled": log(30 * PS).replace("delay 5.", "delay 5.O", 1),
    "empty": "",
    "clear_high_phase": "clear set 1.8 cleared 0.36 0.01 set 1.71 cleared 0.018 0.02 set 1.62 delay 4.7E-10 2.1E-10\n",
    "clear_low_phase": "clear set 1.62 cleared 0.018 0.02 set 1.71 cleared 0.01 0.36 set 1.8 delay 2.1E-10 4.7E-10\n",
    "clear_garbled": "clear set 1.8 cleared 0.36 0.01 set 1.71 cleared nan 0.02 set 1.62 delay 4.7E-10 2.1E-10\n",
    "clear_never": "clear set 1.8 cleared 0.36 0.01 set 1.71 cleared 0.018 0.02 set 1.62 delay 4.7E-10 -7.8E-09\n",
}

if __name__ == "__main__":
    for name, text in CASES.items():
        (HERE / f"{name}.log").write_text(f"* written by tests/cases/retime/generate.py\n{text}")
