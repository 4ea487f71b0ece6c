#!/usr/bin/env python3
import argparse
import concurrent.futures
import importlib
import os
import pathlib
import subprocess
import sys
import time
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from common import ROOT, SPICEINIT, BenchError, Corner, figure, parse_figures, run_ngspice  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
FOLDER = ROOT / "build" / "work" / "crossings"
CONFIG = ROOT / "signoff" / "lisfrac.toml"
LIMITS = ROOT / "signoff" / "lisfrac.limits.toml"
STARTUP_DECK = ROOT / "bench" / "startup.sp"

# CROSSINGS
# Slow and fast keep the passives that their CI corners pair them with. The two passive
# crossings turn that pairing round, each at the supply and temperature that hurt its weakest row.
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high", "coil_scale": 1.03},
    "ff_hot": {"process": "ff", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low", "coil_scale": 0.97},
    "ff_rc_high": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high", "coil_scale": 0.97},
    "ss_rc_low": {"process": "ss", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low", "coil_scale": 1.03},
}
BENCHES = ("startup", "vco", "divider", "detector")     # longest first in each crossing
LANES = 2                      # one ngspice per job
PROCESS_NAMES = ("tt", "ss", "ff", "sf", "fs")
VDD_RANGE = (1.71, 1.89)
TEMP_RANGE = (-40, 85)
RESCAP = ("low", "high")
DIVIDER_MARGIN_MIN = 10.0      # the specification's divider_margin row, in percent
COUNT_ROWS = (("divider_counts", "count_errors"), ("counter_reads", "counter_errors"))


# HEADERS

def header_text(name, corner, seed=None):
    """A corner header laid out as signoff writes its own, for one crossing; with a seed, one
    mismatch sample of it, as signoff writes its samples."""
    keys = {"process", "vdd", "temp", "res", "cap", "coil_scale"}
    if set(corner) != keys:
        raise BenchError(f"{name}: corner keys {sorted(corner)}, expected {sorted(keys)}")
    process, res, cap = corner["process"], corner["res"], corner["cap"]
    if process not in PROCESS_NAMES:
        raise BenchError(f"{name}: unknown process {process!r}")
    if res not in RESCAP or cap not in RESCAP or res != cap:
        raise BenchError(f"{name}: res {res!r} and cap {cap!r} must be both low or both high")
    try:
        vdd, temp, coil = float(corner["vdd"]), float(corner["temp"]), float(corner["coil_scale"])
    except (TypeError, ValueError) as error:
        raise BenchError(f"{name}: {error}") from error
    if not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        raise BenchError(f"{name}: {vdd} V is outside {VDD_RANGE[0]} to {VDD_RANGE[1]} V")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise BenchError(f"{name}: {temp} C is outside {TEMP_RANGE[0]} to {TEMP_RANGE[1]} C")
    if not 0.9 <= coil <= 1.1:
        raise BenchError(f"{name}: coil_scale {coil} is not near 1")

    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    missing = [path for path in files if not (KIT / path).exists()]
    if missing:
        raise BenchError(f"{name}: no {missing[0]} under {KIT}")

    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise BenchError(f"{name}: seed {seed!r} is not a count of one or more")
    lines = [f"* {name}" if seed is None else f"* {name} sample {seed}"]
    lines += [f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0"]
    lines += [f".param {factor}=1" for factor in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {KIT / path}" for path in files]
    lines += [f".option seed={seed or 1} ", f".temp {temp:g}", f".param vdd={vdd:g}", f".param coil_scale={coil:g}"]
    return "\n".join(lines) + "\n"


def write_header(folder, name, corner, seed=None):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{run_name(name, seed)}.spice"
    path.write_text(header_text(name, corner, seed))
    return path


def write_cells(path):
    """Every leaf cell of the library, as the design runs of common.Corner include them."""
    cells = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    texts = []
    for cell in cells:
        netlist = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not netlist.exists():
            raise BenchError(f"no netlist for {cell}; run make netlists")
        texts.append(f"* {cell}\n{netlist.read_text()}\n")
    path.write_text("".join(texts))
    return path


def run_name(name, seed=None):
    """A crossing's or a bench's name, or that of its mismatch sample."""
    return name if seed is None else f"{name}_sample_{seed}"


def environment(name, folder, seed=None):
    """The SIGNOFF_* variables a command bench reads, pointed at a crossing's own files."""
    corner = CROSSINGS[name]
    home = FOLDER / "home"
    home.mkdir(parents=True, exist_ok=True)
    (home / ".spiceinit").write_text(SPICEINIT)
    return {
        "SIGNOFF_CORNER": name,
        "SIGNOFF_PROCESS": corner["process"],
        "SIGNOFF_VDD": f"{corner['vdd']:g}",
        "SIGNOFF_TEMP": f"{corner['temp']:g}",
        "SIGNOFF_COIL_SCALE": f"{corner['coil_scale']:g}",
        "SIGNOFF_SEED": "" if seed is None else str(seed),
        "SIGNOFF_HEADER": str(FOLDER / "header" / f"{run_name(name, seed)}.spice"),
        "SIGNOFF_NETLIST": str(FOLDER / name / "cells.spice"),
        "SIGNOFF_DIR": str(folder),
        "HOME": str(home),
    }


# ONE BENCH

def startup(corner):
    deck = STARTUP_DECK.read_text().splitlines()
    title = f"* startup at {corner.name}, {corner.process}, {corner.vdd:g} V, {corner.temp:g} C"
    text = "\n".join([title, f".include {corner.header}", f".include {corner.netlist}"] + deck[1:]) + "\n"
    path = corner.workdir / "run.sp"
    path.write_text(text)
    figures = parse_figures(run_ngspice(path, corner.workdir, corner.workdir / "run.log", "startup"))
    if not figures:
        raise BenchError("startup printed no figures")
    for key, value in figures.items():
        figure(key, value)


def run_one(bench):
    # without the variables Corner would fall back to a design run at tt
    if not os.environ.get("SIGNOFF_HEADER"):
        raise BenchError("no SIGNOFF_HEADER; a crossing bench is started by run_all")
    corner = Corner(bench=bench)
    if bench == "startup":
        startup(corner)
        return
    module = importlib.import_module(f"blocks.{bench}")

    # The vco bench runs three points at once and the detector three runs. One keeps this job
    # to a single ngspice.
    if hasattr(module, "PROCESSES"):
        module.PROCESSES = 1
    if hasattr(module, "RUNS_AT_ONCE"):
        module.RUNS_AT_ONCE = 1
    module.run(corner)


# ALL CROSSINGS

def job(name, bench, seed=None):
    folder = FOLDER / name / run_name(bench, seed)
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, **environment(name, folder, seed))
    start = time.monotonic()
    result = subprocess.run([sys.executable, __file__, "--one", name, bench], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    seconds = time.monotonic() - start
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    return name, bench, result.returncode, seconds


def prepare(names, seeds=(None,)):
    """Each crossing's headers (nominal, or one a seed) and its cells, before any job starts."""
    for name in names:
        for seed in seeds:
            write_header(FOLDER / "header", name, CROSSINGS[name], seed)
        (FOLDER / name).mkdir(parents=True, exist_ok=True)
        write_cells(FOLDER / name / "cells.spice")


def run_samples(names, count):
    """The detector's mismatch samples 1 to count at each crossing, seeded as signoff seeds its own."""
    seeds = range(1, count + 1)
    prepare(names, seeds)
    jobs = [(name, "detector", seed) for name in names for seed in seeds]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        results = list(pool.map(lambda triple: job(*triple), jobs))
    failed = sum(code != 0 for *_, code, _ in results)
    print(f"crossings: {len(results) - failed} samples ran, {failed} failed")
    missed = sum(judge_samples(name, count) for name in names)
    return 1 if failed or missed else 0


def judge_samples(name, count, figure_name="offset_ps"):
    """Hold the worst of the detector's samples at one crossing to its row; a sample with no
    figure is a miss. Returns the count of misses (0 or 1)."""
    row, low, high = limits()[("detector", figure_name)]
    values = {}
    for seed in range(1, count + 1):
        log = FOLDER / name / run_name("detector", seed) / "bench.log"
        values[seed] = parse_figures(log.read_text()).get(figure_name) if log.exists() else None
    lines = ["crossing,sample,figure,value"]
    lines += [f"{name},{seed},detector.{figure_name},{'' if value is None else f'{value:.6g}'}"
              for seed, value in values.items()]
    absent = [seed for seed, value in values.items() if value is None]
    found = [value for value in values.values() if value is not None]
    worst = max(found) if found else None
    outcome = "no figure" if absent or worst is None else verdict(worst, low, high)
    lines.append(f"{name},worst,detector.{figure_name},{'' if worst is None else f'{worst:.6g}'},{outcome}")
    (FOLDER / f"{name}_samples.csv").write_text("\n".join(lines) + "\n")
    shown = "-" if worst is None else f"{worst:.6g}"
    print(f"{name} {row} over {count} samples: worst {shown}, samples without a figure {absent or 'none'}: {outcome}")
    return int(outcome != "pass")


def limits():
    """(bench, figure) to (row, min, max) for the specification's rows on these benches.

    A row bound to named corners is left out, because a crossing is none of them."""
    rows = {}
    for path in (LIMITS, CONFIG):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            bench, _, name = spec.get("figure", "").partition(".")
            if bench in BENCHES and ("min" in spec or "max" in spec) and "corners" not in spec:
                rows[(bench, name)] = (spec["name"], spec.get("min"), spec.get("max"))
    return rows


def verdict(value, low, high):
    if value is None:
        return "no figure"
    if (low is not None and value < low) or (high is not None and value > high):
        return "miss"
    return "pass"


def divider_margin(figures):
    """Prescaler toggle-rate margin over the highest VCO frequency (twice the highest LO), in percent."""
    fmax = figures.get(("divider", "divider_fmax_mhz"))
    lo_max = figures.get(("vco", "lo_max_mhz"))
    if fmax is None or lo_max is None:
        return None
    return 100.0 * (fmax / (2 * lo_max) - 1)


def run_all(names, benches):
    prepare(names)

    jobs = [(name, bench) for name in names for bench in benches]
    with concurrent.futures.ThreadPoolExecutor(max_workers=LANES) as pool:
        results = list(pool.map(lambda pair: job(*pair), jobs))

    failed = 0
    times = ["crossing,bench,exit,seconds"]
    for name, bench, code, seconds in results:
        times.append(f"{name},{bench},{code},{seconds:.0f}")
        print(f"{name} {bench}: exit {code}, {seconds / 60:.1f} min")
        failed += code != 0
    (FOLDER / "times.csv").write_text("\n".join(times) + "\n")
    missed = judge(names, benches)
    print(f"crossings: {len(results) - failed} benches ran, {failed} failed, {missed} rows missed")
    return 1 if failed or missed else 0


def judge(names, benches):
    """Hold the figures in each bench's log to the rows; returns the count of rows not passed."""
    rows = ["crossing,row,figure,value,min,max,verdict"]
    missed = 0
    for name in names:
        found = {}
        for bench in benches:
            log = FOLDER / name / bench / "bench.log"
            printed = parse_figures(log.read_text()) if log.exists() else {}
            found.update({(bench, key): value for key, value in printed.items()})
        checks = [(row, f"{bench}.{key}", found.get((bench, key)), low, high)
                  for (bench, key), (row, low, high) in limits().items() if bench in benches]
        if "divider" in benches:
            checks += [(row, f"divider.{key}", found.get(("divider", key)), None, 0) for row, key in COUNT_ROWS]
        if "divider" in benches and "vco" in benches:
            checks.append(("divider_margin", "divider_margin_pct", divider_margin(found), DIVIDER_MARGIN_MIN, None))
        for row, key, value, low, high in checks:
            outcome = verdict(value, low, high)
            missed += outcome != "pass"
            shown = "" if value is None else f"{value:.6g}"
            rows.append(f"{name},{row},{key},{shown},{'' if low is None else low},{'' if high is None else high},"
                        f"{outcome}")
            print(f"{name} {row} {key} = {shown or '-'}: {outcome}")
    (FOLDER / "results.csv").write_text("\n".join(rows) + "\n")
    return missed


def main():
    parser = argparse.ArgumentParser(description="Shortest block benches at the corner crossings")
    parser.add_argument("--one", nargs=2, metavar=("CROSSING", "BENCH"))
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS))
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--headers", action="store_true", help="write the headers only")
    parser.add_argument("--judge", action="store_true", help="judge the logs of the last run only")
    parser.add_argument("--samples", type=int, metavar="N",
                        help="the detector's mismatch samples 1 to N in place of its nominal run")
    arguments = parser.parse_args()
    try:
        if arguments.one:
            if arguments.one[1] not in BENCHES:
                raise BenchError(f"unknown bench {arguments.one[1]!r}")
            run_one(arguments.one[1])
            return 0
        names = arguments.crossing or list(CROSSINGS)
        if arguments.headers:
            for name in names:
                print(write_header(FOLDER / "header", name, CROSSINGS[name]))
            return 0
        benches = [bench for bench in BENCHES if bench in (arguments.bench or BENCHES)]
        if arguments.samples is not None:
            if benches != ["detector"] or arguments.samples < 1:
                raise BenchError("--samples needs --bench detector alone and a count of one or more")
            if arguments.judge:
                return 1 if sum(judge_samples(name, arguments.samples) for name in names) else 0
            return run_samples(names, arguments.samples)
        if arguments.judge:
            return 1 if judge(names, benches) else 0
        return run_all(names, benches)
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
