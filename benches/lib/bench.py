"""Run folders, corner models, ngspice runs and waveforms for the command benches."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class BenchError(Exception):
    pass


def fail(bench, message):
    print(f"{bench} bench: {message}", file=sys.stderr)
    sys.exit(1)


class Run:
    """One bench run at one corner: its folder, models, cells, supply and rate.

    Under signoff the folder, header and netlist are signoff's. Run by hand,
    CORNER names a corner of benches/corner and the cells come from circuits/.
    kit_cells replaces the kit's plain standard-cell netlist.
    """

    def __init__(self, bench, cells, core=False, kit_cells=None):
        self.bench = bench
        if "SIGNOFF_DIR" in os.environ:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.corner = os.environ.get("SIGNOFF_CORNER", "signoff")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.fref_mhz = float(os.environ.get("SIGNOFF_FREF_MHZ", "400"))
            self.temp = float(os.environ.get("SIGNOFF_TEMP", "25"))
        else:
            self.corner = os.environ.get("CORNER", "tt")
            self.folder = Path(os.environ.get("RUN_DIR", ROOT / "build" / bench / self.corner))
            header = subprocess.run([str(ROOT / "benches" / "corner"), self.corner], check=True,
                                    capture_output=True, text=True).stdout
            netlist = "".join((ROOT / "circuits" / f"{name}.spice").read_text() for name in cells)
            self.vdd = float(re.search(r"\.param vdd=(\S+)", header)[1])
            self.temp = float(re.search(r"\.temp (\S+)", header)[1])
            self.fref_mhz = float(os.environ.get("FREF_MHZ", "400"))
        self.folder.mkdir(parents=True, exist_ok=True)
        if kit_cells:
            # signoff's netlist carries the plain kit cells it uses, and ngspice keeps the first definition
            netlist = re.sub(r"(?ims)^\.subckt\s+sky130_fd_sc_hd__.*?^\.ends\b[^\n]*\n?", "", netlist)
        netlist += f"\n.include {kit_cells or Path(os.environ['PDK_ROOT']) / KIT_CELLS}\n"
        if core:
            netlist += (ROOT / "circuits" / "bietap_core.spice").read_text()
        (self.folder / "header.spice").write_text(header)
        (self.folder / "cells.spice").write_text(netlist)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.cpu = {}

    @property
    def period(self):
        return 1e-6 / self.fref_mhz

    def params(self, name, **values):
        """A parameter file that a deck includes, one .param a value."""
        text = "".join(f".param {key}={value:.6g}\n" if isinstance(value, (int, float)) else
                       f".param {key}={value}\n" for key, value in values.items())
        (self.folder / name).write_text(text)

    def simulate(self, deck, name=None, replace=None, pauses=False):
        """Copies benches/BENCH/DECK into the run folder as NAME.spice and runs it.

        replace maps text of the deck to what this run needs (file names of
        its parameter and data files). The CPU time goes to cpu.txt. pauses
        says that the deck stops itself with `stop when`, so each interruption
        that follows one of its own conditions is no failure.
        """
        source = ROOT / "benches" / deck if "/" in deck else ROOT / "benches" / self.bench / deck
        text = source.read_text()
        for old, new in (replace or {}).items():
            if old not in text:
                fail(self.bench, f"{deck} has no '{old}' to replace")
            text = text.replace(old, new)
        name = name or Path(deck).stem
        (self.folder / f"{name}.spice").write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            status = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=self.folder, stdout=out,
                                    stderr=subprocess.STDOUT,
                                    env=dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))).returncode
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.cpu[name] = seconds
        with open(self.folder / "cpu.txt", "a") as out:
            out.write(f"{name} {seconds:.1f} s\n")
        words = log.read_text(errors="replace")
        if pauses:
            stops = len(re.findall(r"condition met: stop", words))
            if len(re.findall(r"simulation interrupted", words)) != stops:
                fail(self.bench, f"ngspice was interrupted on {name} other than at its own stops, see {log}")
            words = re.sub(r"(?m)^.*simulation interrupted.*$", "", words)
        if status or re.search(r"(?im)^error|timestep too small|singular matrix|simulation interrupted|"
                               r"no such vector|measure.*failed", words):
            fail(self.bench, f"ngspice failed on {name}, see {log}")
        return words


def measures(log):
    """name = value lines that a deck printed, as floats."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Rows must be whole and complete. Time may repeat where ngspice cut its
    step below the printed precision, but never fall.
    """
    lines = Path(path).read_text().split("\n")
    if len(lines) < 3 or lines[-1] != "":
        raise BenchError(f"{path}: empty or cut short")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:-1], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number")
        if len(rows) > 1 and rows[-1][0] < rows[-2][0]:
            raise BenchError(f"{path}:{number}: time falls")
    if not rows:
        raise BenchError(f"{path}: no rows")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def column(data, node):
    """The column of a node whatever wrdata made of its name (v(x.y), x.y)."""
    wanted = node.lower()
    for name in data:
        bare = name.lower()
        if bare.startswith("v(") and bare.endswith(")"):
            bare = bare[2:-1]
        if bare == wanted:
            return data[name]
    raise BenchError(f"no column for {node} (columns: {' '.join(data)})")


def crossings(times, values, level, rising=True, after=0.0):
    """Times at which values cross level in one direction, interpolated."""
    found = []
    for k in range(1, len(times)):
        v0, v1 = values[k - 1], values[k]
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            if times[k] > after:
                t0, t1 = times[k - 1], times[k]
                found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1)
    return found


# Bias generator ladder taps as fractions of vdd (9, 11, 16, 21 and 23 units of 36)
LADDER = {"vout_low": 9 / 36, "vin_low": 11 / 36, "vmid": 16 / 36, "vin_high": 21 / 36, "vout_high": 23 / 36}

# Guard window on D/T
GUARD_WINDOW = (0.8, 4.0 / 3.0)

# The logic's band after reset
RESET_BAND = 1


def window_reading(delay, period, window=GUARD_WINDOW):
    """The guard's reading of a line delay placed on a window of D/T: above where the clock did not reach tap 8."""
    if delay is None or delay / period >= window[1]:
        return "above"
    return "window" if delay / period > window[0] else "below"


def guard_reading(levels):
    """The guard's reading as the logic decodes q1, q2, q3, q5 and q6 (True for high):
    above when q1, q2 or q3 is set, window when q5 and q6 are, else below."""
    if levels[1] or levels[2] or levels[3]:
        return "above"
    return "window" if levels[5] and levels[6] else "below"


def search_band(delays, period, readings=None):
    """The band that the search settles in, walked from the reset band as the logic walks it.

    delays maps each measured band to its line delay at vmid, or to None where
    the clock did not reach tap 8. readings maps bands to the guard's own
    reading where a bench has it, and the other bands are placed on the window.
    A band that reads below is followed by the next slower one and a band that
    reads above by the next faster one, and the search fails where it would
    leave the four bands or come back to a band already tried.
    """
    band, tried = RESET_BAND, set()
    while band in range(4) and band not in tried:
        tried.add(band)
        reading = (readings or {}).get(band)
        if reading is None:
            if band not in delays:
                raise BenchError(f"the search needs band {band}, which was not measured")
            reading = window_reading(delays[band], period)
        if reading == "window":
            if delays.get(band) is None:
                raise BenchError(f"band {band} reads inside the window but its clock did not reach tap 8")
            return band
        band += 1 if reading == "below" else -1
    raise BenchError("no band reads inside the guard window at vmid")
