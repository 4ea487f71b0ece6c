"""Corner set-up, ngspice runs and figure printing shared by the block benches."""
import contextlib
import fcntl
import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARENTS = {"gated_detector", "lisfrac"}
STANDARD_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    os.environ.get("PDK", "sky130A") / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# the ngspice settings signoff's runs use, for design runs outside signoff
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BenchError(RuntimeError):
    pass


class Corner:
    """The corner a bench runs at, as signoff sets it, or a local header for design runs."""

    def __init__(self, name=None, bench="bench"):
        if os.environ.get("SIGNOFF_HEADER"):
            self.name = os.environ["SIGNOFF_CORNER"]
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.coil_scale = float(os.environ.get("SIGNOFF_COIL_SCALE", "1"))
            self.seed = os.environ.get("SIGNOFF_SEED") or ""
        else:
            # design runs: header copied from a signoff sim run, every netlist built by make
            self.name = name or "tt"
            self.header = ROOT / "build" / "header" / f"{self.name}.spice"
            if not self.header.exists():
                raise BenchError(f"no header {self.header}; run signoff sim once at {self.name}")
            self.workdir = ROOT / "build" / "work" / bench / self.name
            self.workdir.mkdir(parents=True, exist_ok=True)
            self.netlist = self.workdir / "cells.spice"
            cells = sorted(path for path in (ROOT / "build" / "netlist").glob("*.spice")
                           if path.stem not in PARENTS)
            self.netlist.write_text("".join(p.read_text() + "\n" for p in cells))
            text = self.header.read_text()
            self.vdd = float(re.search(r"\.param vdd=([\d.]+)", text).group(1))
            self.temp = float(re.search(r"\.temp ([-\d.]+)", text).group(1))
            self.process = self.name[:2]
            self.coil_scale = float(re.search(r"\.param coil_scale=([\d.]+)", text).group(1))
            self.seed = ""
            # ngspice reads $HOME/.spiceinit; without signoff's settings the figures differ
            home = ROOT / "build" / "header" / "home"
            home.mkdir(parents=True, exist_ok=True)
            (home / ".spiceinit").write_text(SPICEINIT)
            os.environ["HOME"] = str(home)
        self.workdir.mkdir(parents=True, exist_ok=True)

    def preamble(self):
        return f".include {self.header}\n.include {self.netlist}\n"


# CORES
# signoff runs up to one bench a core, and most benches run several ngspice at once. So that the
# benches side by side never run more simulators than cores, every ngspice run of every bench on
# the machine holds one of as many slots as there are cores, each a lock file in one folder.
SLOT_FOLDER = pathlib.Path(tempfile.gettempdir()) / "lisfrac-cores"
SLOT_LOOK = 0.2                # s between looks for a free slot


@contextlib.contextmanager
def core_slot(count=None, folder=SLOT_FOLDER, patience=None):
    """Hold one of count slots (the cores this process may use) while the block runs.

    Waits for a free slot, without end unless patience (s) is given."""
    count = len(os.sched_getaffinity(0)) if count is None else count
    if not isinstance(count, int) or count < 1:
        raise BenchError(f"core slots: {count!r} is not a count of one or more")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    while True:
        for index in range(count):
            handle = open(folder / f"core{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        if patience is not None and time.monotonic() - start > patience:
            raise BenchError(f"core slots: none of {count} in {folder} came free within {patience} s")
        time.sleep(SLOT_LOOK)


def run_ngspice(deck, folder, log, label):
    """Run ngspice on a deck file in a folder; any exit code or error line fails. Returns its output."""
    with core_slot():
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{label}: ngspice exited {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BenchError(f"{label}: {line.strip()} (see {log})")
    return result.stdout


def ngspice(deck, name, corner):
    """Run one deck in the corner's folder and return the 'name = number' lines it printed."""
    path = corner.workdir / f"{name}.sp"
    path.write_text(deck)
    return parse_figures(run_ngspice(path, corner.workdir, corner.workdir / f"{name}.out", name))


def run_deck(deck, folder, corner, run_include):
    """Run a plain deck of bench/ in its own folder beside the corner and run includes it reads.

    corner.inc holds the models, the cells, the parents and the standard cells; run.inc holds the
    parameters and initial conditions of this run. Returns the 'name = number' lines it printed."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(corner.preamble() + "".join(
        f".include {path}\n" for path in corner_extras()))
    (folder / "run.inc").write_text(run_include)
    return parse_figures(run_ngspice(ROOT / "bench" / deck, folder, folder / "ngspice.out",
                                     f"{deck} in {folder}"))


def corner_extras():
    """Parent netlists and the standard cells that the loop decks include beside the leaf cells."""
    return [ROOT / "build" / "netlist" / f"{parent}.spice" for parent in sorted(PARENTS)] + [STANDARD_CELLS]


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s+(from|at|targ|trig)=.*)?\s*$", line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def read_columns(path, count):
    """Read a wrdata file: pairs of (time, value) columns, returned as time and each value."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise BenchError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def figure(name, value):
    if value is None or not np.isfinite(value):
        raise BenchError(f"figure {name} has no value")
    print(f"{name} = {value:.6g}", flush=True)


def cpu_minutes(start, end):
    """User and system time of this process and its finished children between two pairs of
    resource.getrusage results (self, children), in minutes."""
    spent = 0.0
    for before, after in zip(start, end):
        used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        if not (np.isfinite(used) and used >= 0):
            raise BenchError(f"CPU time went backwards: {used} s")
        spent += used
    return spent / 60


def usage():
    return resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)


def main(run, bench):
    """Entry point of a bench: run(corner) prints its figures; any failure exits non-zero."""
    corner_name = sys.argv[1] if len(sys.argv) > 1 else None
    start = usage()
    try:
        run(Corner(corner_name, bench))
        figure("cpu_minutes", cpu_minutes(start, usage()))
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
