#!/usr/bin/env python3
"""Writes runs/ci.txt from a CI run's log and its run folders.

usage: runs/record_ci.py CLONE LOG COMMIT "SUMMARY" [OUTPUT]
CLONE is the clean clone that .ci/run ran in, LOG its captured output.
"""
import glob
import os
import re
import sys
from pathlib import Path

BENCHES = ["lock", "power", "line", "model", "agreement", "spacing", "spacing_nominal", "gates", "los_return", "retime", "logic", "reset"]
LOS_RETURN = ("cases_crossed", "gaps_run", "min_pulse_pct", "worst_gap_ns", "worst_case",
              "los_min_width_periods", "part_pulses", "clear_lead_ps")
SPACING = ("spacing_error_ps", "fall_error_ps", "line_error_ps", "tap_clock_error_ps", "band")
LINE = r"^(f_low|f_high|overlap|window_margin|kdl_ps|line_power|bias_power|supply|spread)"

# Longest first, so that tt_passive_high is not read as tt
CORNERS = sorted(["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot_low", "tt_passive_high", "tt_passive_low"],
                 key=len, reverse=True)
FIGURE = re.compile(r"^[a-z][a-z0-9_]* = [-+0-9.eE]+$")
CPU_LINE = re.compile(r"(?m)^cpu_s = ([0-9.eE+]+)$")
CPU_ENTRY = re.compile(r"^(.+) ([0-9.]+) s$")


def split_point(name):
    """Corner and the rest of a run folder's name (a sample or an `at` such as fref_mhz_250)."""
    for corner in CORNERS:
        if name == corner:
            return corner, ""
        if name.startswith(corner + "_"):
            return corner, name[len(corner) + 1:]
    return name, ""


def cpu_of(folder, log_text):
    """CPU seconds of one bench run and where they were read: cpu.txt, a cpu_s line, or else signoff's
    wall time, marked as such so that a bench that records no CPU never reads as free."""
    cpu_file = Path(folder) / "cpu.txt"
    if cpu_file.exists():
        total = 0.0
        for line in cpu_file.read_text().splitlines():
            if not line.strip():
                continue
            match = CPU_ENTRY.match(line.strip())
            if not match:
                raise SystemExit(f"record_ci: {cpu_file}: unreadable line '{line}'")
            total += float(match[2])
        return total, "cpu.txt"
    printed = CPU_LINE.findall(log_text or "")
    if printed:
        return float(printed[-1]), "cpu_s"
    start, end = Path(folder) / "command.log.cmd", Path(folder) / "command.log"
    if start.exists() and end.exists():
        return end.stat().st_mtime - start.stat().st_mtime, "wall"
    return None, "none"


def cpu_table(rows):
    """Lines of the CPU table: one a run, then each bench by corner, the totals and the longest run."""
    out = ["# CPU by bench run, from the run folders (minutes; cpu.txt and cpu_s are ngspice's and the model's CPU, "
           "wall is signoff's time for a bench that records no CPU):",
           f"#   {'bench':<11}{'corner':<16}{'point':<14}{'minutes':>8}  source"]
    for bench, corner, point, seconds, source in rows:
        shown = f"{seconds / 60:8.2f}" if seconds is not None else "     n/a"
        out.append(f"#   {bench:<11}{corner:<16}{point or '-':<14}{shown}  {source}")

    # bench by corner
    corners = [corner for corner in dict.fromkeys(row[1] for row in rows)]
    grid = {}
    for bench, corner, _, seconds, source in rows:
        cell = grid.setdefault((bench, corner), [0.0, 0, False])
        if seconds is None:
            cell[2] = True
        else:
            cell[0] += seconds
            cell[1] += 1
    out.append("# CPU minutes by bench and corner (runs in brackets where a corner has more than one):")
    out.append("#   " + f"{'bench':<11}" + "".join(f"{corner:>12}" for corner in corners))
    for bench in dict.fromkeys(row[0] for row in rows):
        cells = []
        for corner in corners:
            if (bench, corner) not in grid:
                cells.append(f"{'':>12}")
                continue
            seconds, count, missing = grid[(bench, corner)]
            text = "n/a" if missing else f"{seconds / 60:.1f}" + (f" ({count})" if count > 1 else "")
            cells.append(f"{text:>12}")
        out.append(f"#   {bench:<11}" + "".join(cells))

    totals, missing, walls = {}, [], set()
    for bench, corner, point, seconds, source in rows:
        if seconds is None:
            missing.append(f"{bench} {corner} {point}".strip())
            continue
        totals[bench] = totals.get(bench, 0.0) + seconds
        if source == "wall":
            walls.add(bench)
    out.append("# CPU minutes by bench: " + ", ".join(f"{bench} {seconds / 60:.1f}" + (" (wall)" if bench in walls else "")
                                                   for bench, seconds in totals.items())
               + f"; all runs {sum(totals.values()) / 60:.1f}")
    timed = [row for row in rows if row[3] is not None and row[4] != "wall"]
    if timed:
        bench, corner, point, seconds, _ = max(timed, key=lambda row: row[3])
        out.append(f"# Longest run: {bench} at {corner}{' ' + point if point else ''}, {seconds / 60:.1f} CPU minutes")
    if missing:
        out.append("# No CPU or wall time found for: " + ", ".join(missing))
    return out


def main():
    if len(sys.argv) not in (5, 6):
        raise SystemExit(__doc__.strip())
    clone, log_file, commit, summary = sys.argv[1:5]
    output = Path(sys.argv[5]) if len(sys.argv) == 6 else Path(__file__).with_name("ci.txt")
    log = Path(log_file).read_text(errors="replace")
    spec = Path(clone) / "build" / "signoff" / "bietap" / "spec"

    out = [f"# CI run of commit {commit}: bash .ci/run in a fresh clone with an empty HOME, CI=true, on the 8-core development host.",
           "# Schematic with junction areas and estimated wire loads; model figures from the loop model. "
           "Written by runs/record_ci.py from the run's log and run folders.",
           f"# {summary}",
           "# signoff run signoff/bietap.toml:"]
    try:
        start = log.index("signoff ")
        end = log.index("Open items (signoff/pending)")
    except ValueError:
        raise SystemExit(f"record_ci: {log_file} has no signoff run followed by the open items")
    out += log[start:end].rstrip().splitlines()

    rows = []
    for bench in BENCHES:
        for folder in sorted(glob.glob(f"{spec}/{bench}/*")):
            if not os.path.isdir(folder):
                continue
            name = os.path.basename(folder)
            corner, point = split_point(name)
            source = next((f"{folder}/{file}" for file in ("command.log", "run.log") if os.path.exists(f"{folder}/{file}")), None)
            text = Path(source).read_text(errors="replace") if source else ""
            rows.append((bench, corner, point, *cpu_of(folder, text)))
            if source is None:
                out.append(f"# {bench} bench at {name}: no command.log or run.log")
                continue
            lines = [line for line in text.splitlines() if FIGURE.match(line)]
            if bench == "los_return":
                lines = [line for line in lines if line.split(" =")[0] in LOS_RETURN]
            if bench == "spacing":
                lines = [line for line in lines if line.split(" =")[0] in SPACING]
            if bench == "line":
                lines = [line for line in lines if re.match(LINE, line)]
            out.append(f"# {bench} bench at {name}:")
            out += ["#   " + line for line in lines]
            cpu = Path(folder) / "cpu.txt"
            if cpu.exists():
                out.append("#   CPU seconds: " + cpu.read_text().replace("\n", " "))
    out += cpu_table(rows)
    output.write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
