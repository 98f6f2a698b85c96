#!/usr/bin/env python3
"""Writes the wrdata cases of the spacing measurement into this folder."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.8
PERIOD = 2.5e-9
RAMP = 50e-12
PERIODS = 12
START = 0.3e-9

# Rising and falling offsets of out1 to out8 from k*T/8, in ps
RISE = [0, 0, 0, 7, 2, 0, 0, -4]
FALL = [0, 3, 1, 0, 0, 0, 0, 0]


def clock(rise, fall, periods=PERIODS, skip=(), extra=None, stop_after=None, wobble=0.0):
    """Corners of a piecewise-linear clock: rising at rise + nT, falling at fall + nT.

    skip leaves out the pulses of those cycles, extra adds a 100 ps pulse at
    that time, stop_after holds the clock low from that cycle on, and wobble
    moves the rising edge of odd cycles later and of even ones earlier.
    """
    pulses = [(rise + n * PERIOD + wobble * (-1) ** (n + 1), fall + n * PERIOD) for n in range(periods)
              if n not in skip and (stop_after is None or n < stop_after)]
    if extra is not None:
        pulses = sorted(pulses + [(extra, extra + 100e-12)])
    corners = [(0.0, 0.0)]
    for up, down in pulses:
        corners += [(up - RAMP / 2, 0.0), (up + RAMP / 2, VDD), (down - RAMP / 2, VDD), (down + RAMP / 2, 0.0)]
    return corners


def at(corners, moment):
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return corners[-1][1]


def outputs(changes=None):
    """out1 to out8 with the RISE and FALL offsets. changes maps an output
    number to the keyword arguments of clock() that it takes instead."""
    waves = {}
    for k in range(1, 9):
        rise = START + (k - 1) * PERIOD / 8 + RISE[k - 1] * 1e-12
        fall = START + PERIOD / 2 + (k - 1) * PERIOD / 8 + FALL[k - 1] * 1e-12
        waves[f"v(out{k})"] = clock(rise, fall, **(changes or {}).get(k, {}))
    return waves


def write(name, waves, stop=PERIODS * PERIOD + START, glitch=None):
    """Every column at the union of all corners, so linear interpolation is exact."""
    moments = sorted({round(t, 18) for corners in waves.values() for t, _ in corners if t <= stop} | {stop})
    if glitch:
        column, moment = glitch
        corners = waves[column]
        bump = [(moment - 40e-12, at(corners, moment - 40e-12)), (moment, 0.55 * VDD),
                (moment + 40e-12, at(corners, moment + 40e-12))]
        waves[column] = sorted(corners + bump)
        moments = sorted(set(moments) | {t for t, _ in bump})
    lines = [" ".join(["time"] + list(waves))]
    lines += [" ".join([f"{t:.16e}"] + [f"{at(corners, t):.8e}" for corners in waves.values()]) for t in moments]
    (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n")


def main():
    good = outputs()
    write("basic", good)

    # A dip on out6 to 55% of vdd while it is low is ringing, not an edge
    write("ringing", outputs(), glitch=("v(out6)", START + 3 * PERIOD / 8 + 3 * PERIOD))

    # out4 rises 0.5 ps early and late in turn, so only the mean over the cycles gives 7 ps
    write("alternating", outputs({4: {"wobble": 0.5e-12}}))

    # Other column spellings, as wrdata writes a node without v()
    waves = outputs()
    write("bare_names", {name[2:-1]: corners for name, corners in waves.items()})

    # Fewer than the nine out1 edges that eight whole cycles need after 1 ns
    write("short_run", outputs(), stop=8.5 * PERIOD)

    # out5 stops toggling after six cycles
    write("out5_stops", outputs({5: {"stop_after": 6}}))

    # out7 drops one pulse, so one cycle runs two periods
    write("out7_drops_pulse", outputs({7: {"skip": (5,)}}))

    # out3 gives one extra pulse between out2 and its own edge
    extra = START + PERIOD / 8 + 60e-12 + 4 * PERIOD
    write("out3_extra_pulse", outputs({3: {"extra": extra}}))

    # out5 missing from the file
    waves = outputs()
    del waves["v(out5)"]
    write("no_out5", waves)

    # Damaged files
    text = (HERE / "basic.txt").read_text()
    lines = text.split("\n")
    (HERE / "truncated.txt").write_text(text[: len(text) - 40])
    (HERE / "garbled_number.txt").write_text("\n".join(lines[:30] + [lines[30].replace("e-", "e-e", 1)] + lines[31:]))
    fields = lines[40].split()
    (HERE / "garbled_fields.txt").write_text("\n".join(lines[:40] + [" ".join(fields[:-1])] + lines[41:]))
    fields = lines[50].split()
    fields[4] = "nan"
    (HERE / "not_finite.txt").write_text("\n".join(lines[:50] + [" ".join(fields)] + lines[51:]))
    (HERE / "header_only.txt").write_text(lines[0] + "\n")


if __name__ == "__main__":
    main()
