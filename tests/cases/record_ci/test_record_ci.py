#!/usr/bin/env python3
"""Tests of runs/record_ci.py on a made-up CI clone whose CPU times are known."""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
RECORD = HERE.parents[2] / "runs" / "record_ci.py"

LOG = "setup lines\nsignoff 1.6c: bietap (models, sky130)\nPASS  lock\nOpen items (signoff/pending):\nrows\n"

# bench, run folder, files: the lock and agreement folders hold cpu.txt, los_return prints cpu_s, logic neither
RUNS = {
    ("lock", "ff_cold"): {"command.log": "locked = 1\nphase_error_ps = 1.16\nlock bench: a note\n",
                          "cpu.txt": "open_loop 368.1 s\nlock 764.4 s\n"},
    ("lock", "tt"): {"command.log": "locked = 1\n", "cpu.txt": "open_loop 142.1 s\nlock 597.3 s\n"},
    ("agreement", "tt"): {"command.log": "step_error_pct = 9.22\n",
                          "cpu.txt": "bias 5.4 s\nmodel lock 0.0 s\ncore 430.2 s\nmodel agreement 0.0 s\n"},
    ("spacing", "tt_sample_1"): {"command.log": "spacing_error_ps = 21.11\n", "cpu.txt": "spacing 144.1 s\n"},
    ("spacing", "tt_sample_2"): {"command.log": "spacing_error_ps = 17.08\n", "cpu.txt": "spacing 140.9 s\n"},
    ("gates", "ff_cold_fref_mhz_250"): {"command.log": "min_pulse_pct = 48.90\n", "cpu.txt": "modes 1002.8 s\n"},
    ("los_return", "ss_hot"): {"command.log": "min_pulse_pct = 49.53\ncpu_s = 251\n"},
    ("los_return", "tt_passive_high"): {"command.log": "min_pulse_pct = 49.37\n"},
    ("logic", "run"): {"command.log": "failures = 0\n", "command.log.cmd": "cd . && benches/logic/run\n"},
}


class RecordCi(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="record_ci_"))
        spec = self.folder / "clone" / "build" / "signoff" / "bietap" / "spec"
        for (bench, run), files in RUNS.items():
            (spec / bench / run).mkdir(parents=True)
            for name, text in files.items():
                (spec / bench / run / name).write_text(text)
        # the logic bench ran from 100 s to 115 s
        logic = spec / "logic" / "run"
        os.utime(logic / "command.log.cmd", (100, 100))
        os.utime(logic / "command.log", (115, 115))
        (self.folder / "ci.log").write_text(LOG)
        self.spec = spec

    def tearDown(self):
        shutil.rmtree(self.folder)

    def record(self):
        output = self.folder / "ci.txt"
        result = subprocess.run([sys.executable, str(RECORD), str(self.folder / "clone"), str(self.folder / "ci.log"),
                                 "abc1234", "a summary", str(output)], capture_output=True, text=True)
        return result, output.read_text() if output.exists() else ""

    def row(self, text, bench, corner, point="-"):
        for line in text.splitlines():
            fields = line.lstrip("# ").split()
            if fields[:3] == [bench, corner, point] and len(fields) == 5:
                return (None if fields[3] == "n/a" else float(fields[3])), fields[4]
        self.fail(f"no table row for {bench} {corner} {point}")

    def test_known_minutes(self):
        result, text = self.record()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.row(text, "lock", "ff_cold"), (18.88, "cpu.txt"))
        self.assertEqual(self.row(text, "lock", "tt"), (12.32, "cpu.txt"))
        self.assertEqual(self.row(text, "agreement", "tt"), (7.26, "cpu.txt"))
        self.assertEqual(self.row(text, "spacing", "tt", "sample_1"), (2.40, "cpu.txt"))
        self.assertEqual(self.row(text, "gates", "ff_cold", "fref_mhz_250"), (16.71, "cpu.txt"))
        self.assertEqual(self.row(text, "los_return", "ss_hot"), (4.18, "cpu_s"))
        self.assertEqual(self.row(text, "logic", "run"), (0.25, "wall"))

    def test_corner_names(self):
        _, text = self.record()
        self.assertEqual(self.row(text, "los_return", "tt_passive_high"), (None, "none"))
        self.assertIn("# los_return bench at tt_passive_high:", text)

    def test_totals_and_longest(self):
        _, text = self.record()
        self.assertIn("lock 31.2,", text)
        self.assertIn("spacing 4.8,", text)
        self.assertIn("logic 0.2 (wall)", text)
        self.assertIn("# Longest run: lock at ff_cold, 18.9 CPU minutes", text)
        # two spacing samples at tt add up in the corner grid
        grid = next(line for line in text.splitlines() if line.startswith("#   spacing") and "(2)" in line)
        self.assertIn("4.8 (2)", grid)

    def test_missing_cpu_is_named(self):
        _, text = self.record()
        self.assertIn("No CPU or wall time found for: los_return tt_passive_high", text)
        self.assertIn("los_return tt_passive_high -                  n/a  none", text)

    def test_garbled_cpu_file_fails(self):
        (self.spec / "lock" / "tt" / "cpu.txt").write_text("open_loop 142.1 s\nlock twelve s\n")
        result, _ = self.record()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unreadable line", result.stderr)

    def test_log_without_signoff_run_fails(self):
        (self.folder / "ci.log").write_text("the run stopped early\n")
        result, _ = self.record()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no signoff run", result.stderr)


if __name__ == "__main__":
    unittest.main()
