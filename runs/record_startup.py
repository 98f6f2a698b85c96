#!/usr/bin/env python3
"""Writes runs/startup.txt from a make startup run.

usage: runs/record_startup.py OUT LOG [OUTPUT]
OUT is the run's folder (build/signoff/startup), LOG the captured output of signoff run.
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


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    out, log = Path(sys.argv[1]), Path(sys.argv[2])
    output = Path(sys.argv[3]) if len(sys.argv) > 3 else ROOT / "runs" / "startup.txt"
    folders = sorted((out / "spec" / "startup").glob("*")) if (out / "spec" / "startup").is_dir() else []
    if not folders or not log.exists():
        sys.exit(f"record_startup: no run in {out} or no log {log}")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "circuits", "rtl", "benches/startup"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    verdict = [line for line in log.read_text(errors="replace").splitlines() if line.strip()]

    lines = [
        "# Cold start from a supply ramp (benches/startup), schematic, logic in co-simulation",
        f"# Written by runs/record_startup.py from {out} after `make startup` "
        "(signoff run benches/startup/startup.toml).",
        f"# Commit {commit}{' with local changes to circuits, rtl or the bench' if dirty else ''}, "
        f"circuits digest {circuits_digest()}.",
        "",
        "| Point | Hold (us) | Locked | cal_fail | Band | Lock after rst_n (us) | CPU (min) |",
        "|---|---|---|---|---|---|---|",
    ]
    notes = []
    for folder in folders:
        figures, seconds, point_notes = point(folder)
        cells = [figures.get(name, "not measured") for name in FIGURES]
        cpu = f"{seconds / 60:.1f}" if seconds is not None else "not recorded"
        lines.append(f"| {folder.name} | " + " | ".join(cells) + f" | {cpu} |")
        notes += [f"{folder.name}: {note.removeprefix('startup bench: ')}" for note in point_notes]
    if notes:
        lines += [""] + notes
    lines += ["", "signoff's output:", ""] + [f"    {line}" for line in verdict] + [""]
    output.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
