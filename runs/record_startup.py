#!/usr/bin/env python3
"""Writes runs/startup.txt from a make startup run, or runs/startup_hold.txt from make startup-hold.

usage: runs/record_startup.py OUT LOG [OUTPUT]
       runs/record_startup.py --holds OUTPUT FOLDER [FOLDER ...]
OUT is the run's folder (build/signoff/startup), LOG the captured output of signoff run.
With --holds each FOLDER is one point's signoff sim folder, named hHOLD_tTEMP_fRATE, with
its output in FOLDER.log beside it.
"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
from digest import circuits_digest  # noqa: E402

FIGURES = ("hold_us", "locked", "cal_fail", "band", "lock_us")


def point(folder):
    """Figures, stderr notes and CPU minutes of one bench run."""
    log = folder / "command.log"
    if not log.exists():
        sys.exit(f"record_startup: no {log}")
    text = log.read_text(errors="replace")
    # The first runs printed their figures as startup.NAME
    figures = dict(re.findall(r"(?m)^(?:startup\.)?(hold_us|locked|cal_fail|band|lock_us) = (\S+)$", text))
    cpu = folder / "cpu.txt"
    seconds = sum(float(value) for value in re.findall(r"(?m) ([0-9.]+) s$", cpu.read_text())) if cpu.exists() else None
    notes = [line for line in text.splitlines() if line.startswith("startup bench: cal_fail")]
    return figures, seconds, notes


def header(title, source):
    """The record's first lines: what made it, and from which circuits."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "circuits", "rtl", "benches/startup"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return [
        f"# {title} (benches/startup), schematic, logic in co-simulation",
        f"# Written by runs/record_startup.py from {source}.",
        f"# Commit {commit}{' with local changes to circuits, rtl or the bench' if dirty else ''}, "
        f"circuits digest {circuits_digest()}.",
        "",
    ]


def holds(output, folders):
    """One row a point of the hold search, from signoff sim folders named hHOLD_tTEMP_fRATE."""
    lines = header("Shortest reset hold after a supply ramp at ss, 1.71 V",
                   "the folders of signoff sim benches/startup/startup.toml startup --corner ss_hot "
                   "--at temp=TEMP --at fref_mhz=RATE -D hold_ns=HOLD, one a point, as make startup-hold runs them")
    lines += ["| Point | Temperature (C) | Rate (MHz) | Hold (us) | Locked | cal_fail | Band | "
              "Lock after rst_n (us) | CPU (min) | Rows missed |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    notes, unmeasured = [], []
    for folder in folders:
        named = re.fullmatch(r"h([0-9.]+)_t(-?[0-9.]+)_f([0-9.]+)", folder.name)
        runs = sorted((folder / "spec" / "startup").glob("*")) if (folder / "spec" / "startup").is_dir() else []
        log = folder.parent / f"{folder.name}.log"
        if not named or len(runs) != 1 or not log.exists():
            sys.exit(f"record_startup: {folder} is not one point named hHOLD_tTEMP_fRATE with its log beside it")
        figures, seconds, point_notes = point(runs[0])
        verdict = log.read_text(errors="replace")
        if not verdict.strip():
            sys.exit(f"record_startup: {log} is empty")
        missed = ", ".join(re.findall(r"(?m)^row (\S+), missed", verdict)) or "none"
        cells = [figures.get(name, "not measured") for name in FIGURES]
        if figures.get("locked") == "0" and "lock_us" not in figures:
            cells[FIGURES.index("lock_us")] = "no lock"
        if "locked" not in figures or "cal_fail" not in figures:
            unmeasured.append(folder.name)
        cpu = f"{seconds / 60:.1f}" if seconds is not None else "not recorded"
        _, temp, rate = named.groups()
        lines.append(f"| {folder.name} | {temp} | {rate} | " + " | ".join(cells)
                     + f" | {cpu} | {missed} |")
        notes += [f"{folder.name}: {note.removeprefix('startup bench: ')}" for note in point_notes]
    if notes:
        lines += [""] + notes
    output.write_text("\n".join(lines + [""]))
    if unmeasured:
        sys.exit(f"record_startup: no locked or cal_fail figure from {', '.join(unmeasured)}, see their command.log")


def main():
    if sys.argv[1:2] == ["--holds"]:
        if len(sys.argv) < 4:
            sys.exit(__doc__)
        holds(Path(sys.argv[2]), [Path(folder) for folder in sys.argv[3:]])
        return
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    out, log = Path(sys.argv[1]), Path(sys.argv[2])
    output = Path(sys.argv[3]) if len(sys.argv) > 3 else ROOT / "runs" / "startup.txt"
    folders = sorted((out / "spec" / "startup").glob("*")) if (out / "spec" / "startup").is_dir() else []
    if not folders or not log.exists():
        sys.exit(f"record_startup: no run in {out} or no log {log}")
    verdict = [line for line in log.read_text(errors="replace").splitlines() if line.strip()]

    lines = header("Cold start from a supply ramp",
                   f"{out} after `make startup` (signoff run benches/startup/startup.toml)")
    lines += [
        "| Point | Hold (us) | Locked | cal_fail | Band | Lock after rst_n (us) | CPU (min) |",
        "|---|---|---|---|---|---|---|",
    ]
    notes = []
    for folder in folders:
        figures, seconds, point_notes = point(folder)
        cells = [figures.get(name, "not measured") for name in FIGURES]
        if figures.get("locked") == "0" and "lock_us" not in figures:
            cells[FIGURES.index("lock_us")] = "no lock"
        cpu = f"{seconds / 60:.1f}" if seconds is not None else "not recorded"
        lines.append(f"| {folder.name} | " + " | ".join(cells) + f" | {cpu} |")
        notes += [f"{folder.name}: {note.removeprefix('startup bench: ')}" for note in point_notes]
    if notes:
        lines += [""] + notes
    lines += ["", "signoff's output:", ""] + [f"    {line}" for line in verdict] + [""]
    output.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
