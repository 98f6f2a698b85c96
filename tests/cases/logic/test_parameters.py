#!/usr/bin/env python3
"""Circuit digest and the logic bench's refusal of stale parameter files."""
import hashlib
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
from digest import circuits_digest  # noqa: E402

STALE = HERE / "stale" / "tt.txt"
failed = 0


def check(name, good, detail=""):
    global failed
    print(("pass  " if good else "FAIL  ") + name + ("" if good or not detail else f": {detail}"))
    failed += not good


def bench_check(*paths):
    run = subprocess.run([str(ROOT / "benches" / "logic" / "run"), "--check", *map(str, paths)],
                         capture_output=True, text=True)
    return run.returncode, run.stderr.strip()


def refused(name, path, reason):
    status, message = bench_check(path)
    check(name, status != 0 and reason in message, f"exit {status}, '{message}'")


with tempfile.TemporaryDirectory() as scratch:
    scratch = Path(scratch)

    # known answer, and the order of names counts
    circuits = scratch / "circuits"
    circuits.mkdir()
    (circuits / "b.spice").write_text("x\n")
    (circuits / "a.spice").write_text("y\n")
    (circuits / "notes.txt").write_text("left out\n")
    expected = hashlib.sha256(b"a.spice\0y\n\0b.spice\0x\n\0").hexdigest()
    check("digest of two blocks", circuits_digest(circuits) == expected)
    (circuits / "b.spice").write_text("y\n")
    (circuits / "a.spice").write_text("x\n")
    check("swapped contents change the digest", circuits_digest(circuits) != expected)
    empty = scratch / "empty"
    empty.mkdir()
    try:
        circuits_digest(empty)
        check("a folder without blocks fails", False, "no error")
    except FileNotFoundError:
        check("a folder without blocks fails", True)

    # the kept stale file, and the same file made current
    refused("stale file fails", STALE, "is stale")
    lines = STALE.read_text().splitlines()
    digest_line = next(k for k, line in enumerate(lines) if line.startswith("# circuits sha256 "))

    def variant(name, edit):
        path = scratch / name
        path.write_text("\n".join(edit(list(lines))) + "\n")
        return path

    def current(text):
        text[digest_line] = f"# circuits sha256 {circuits_digest()}"
        return text
    fresh = variant("tt.txt", current)
    status, message = bench_check(fresh)
    check("current digest passes", status == 0, message)

    (scratch / "no_digest").mkdir()
    refused("file without a digest fails",
            variant("no_digest/tt.txt", lambda text: text[:digest_line] + text[digest_line + 1:]), "0 circuit digests")
    (scratch / "twice").mkdir()
    refused("file with two digests fails",
            variant("twice/tt.txt", lambda text: current(text) + [text[digest_line]]), "2 circuit digests")
    (scratch / "garbled").mkdir()
    refused("garbled digest fails",
            variant("garbled/tt.txt", lambda text: text[:digest_line] + [text[digest_line][:-1] + "g"]
                    + text[digest_line + 1:]), "garbled circuit digest")
    (scratch / "no_generator").mkdir()
    refused("file without its generator fails",
            variant("no_generator/tt.txt", lambda text: current(text)[1:]), "names its generator 0 times")
    refused("file of another corner fails", variant("ss_hot.txt", current), "generated at tt, not at ss_hot")
    refused("missing file fails", scratch / "ff_cold.txt", "is missing")

print("digest tests: " + ("all passed" if not failed else f"{failed} failed"))
sys.exit(1 if failed else 0)
