#!/usr/bin/env python3
"""Writes runs/ci.txt from a CI run's log and its run folders.

usage: runs/record_ci.py CLONE LOG COMMIT "SUMMARY"
CLONE is the clean clone that .ci/run ran in, LOG its captured output.
"""
import glob
import os
import re
import sys
from pathlib import Path

BENCHES = ["lock", "line", "model", "agreement", "spacing", "gates", "los_return", "logic", "reset"]
LOS_RETURN = ("cases_crossed", "gaps_run", "min_pulse_pct", "worst_gap_ns", "worst_case",
              "los_min_width_periods", "part_pulses", "clear_lead_ps")
SPACING = ("spacing_error_ps", "fall_error_ps", "line_error_ps", "tap_clock_error_ps", "band")
LINE = r"^(f_low|f_high|overlap|window_margin|kdl_ps|line_power|bias_power|supply|spread)"

clone, log_file, commit, summary = sys.argv[1:5]
log = Path(log_file).read_text(errors="replace")
spec = Path(clone) / "build" / "signoff" / "bietap" / "spec"

out = [f"# CI run of commit {commit}: bash .ci/run in a fresh clone with an empty HOME, CI=true, on the 8-core development host.",
       "# Schematic with junction areas and estimated wire loads; model figures from the loop model. "
       "Written by runs/record_ci.py from the run's log and run folders.",
       f"# {summary}",
       "# signoff run signoff/bietap.toml:"]
start = log.index("signoff ")
end = log.index("Open items (signoff/pending)")
out += log[start:end].rstrip().splitlines()

figure = re.compile(r"^[a-z][a-z0-9_]* = [-+0-9.eE]+$")
for bench in BENCHES:
    for folder in sorted(glob.glob(f"{spec}/{bench}/*")):
        name = os.path.basename(folder)
        source = next((f"{folder}/{file}" for file in ("command.log", "run.log") if os.path.exists(f"{folder}/{file}")), None)
        if source is None:
            out.append(f"# {bench} bench at {name}: no command.log or run.log")
            continue
        lines = [line for line in Path(source).read_text(errors="replace").splitlines() if figure.match(line)]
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
Path(__file__).with_name("ci.txt").write_text("\n".join(out) + "\n")
