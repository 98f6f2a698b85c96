#!/usr/bin/env python3
"""Lock transient plot: vctrl and per-cycle phase error against time, from a lock bench run."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    lines = open(path).read().split("\n")
    names = lines[0].split()
    rows = [list(map(float, line.split())) for line in lines[1:] if line.strip()]
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def rising(times, values, level):
    return [times[k - 1] + (level - values[k - 1]) * (times[k] - times[k - 1]) / (values[k] - values[k - 1])
            for k in range(1, len(times)) if values[k - 1] < level <= values[k]]


def main():
    data_path, png_path, run_name, period_ns, vdd = sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4]), float(sys.argv[5])
    data = read(data_path)
    names = list(data)
    times = data[names[0]]
    period = period_ns * 1e-9
    ref = rising(times, data[names[1]], vdd / 2)
    fb = rising(times, data[names[2]], vdd / 2)

    # each c8 edge against the c0 edge one period earlier
    edges, errors = [], []
    for edge in fb:
        nearest = min(ref, key=lambda one: abs(one - (edge - period)))
        if abs(nearest - (edge - period)) < period / 2:
            edges.append(edge * 1e9)
            errors.append((edge - nearest - period) * 1e12)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot([t * 1e9 for t in times], data[names[5]], linewidth=1)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Lock transient, {run_name}", fontsize=10)
    bottom.plot(edges, errors, ".-", markersize=2, linewidth=0.8)
    bottom.axhline(30, color="grey", linewidth=0.5, linestyle="--")
    bottom.axhline(-30, color="grey", linewidth=0.5, linestyle="--")
    bottom.set_ylabel("c8 - c0 - T (ps)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    main()
