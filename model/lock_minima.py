"""Shortest SETTLE and QUIET fields that lock soundly over the channel set at every corner."""
import argparse
import concurrent.futures
import dataclasses
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from model import rn_run  # noqa: E402
from model.params import read_params  # noqa: E402
from blocks import model as bench_model  # noqa: E402

CORNERS = ("ss_hot", "tt", "ff_cold")         # the corner that failed most often first
FOLDER = ROOT / "build" / "lock_minima"
LOCK_PPM = 20.0

# name, register, lowest bit, width, reference cycles a unit
FIELDS = {
    "start": ("SETTLE", 0, 5, 4),
    "acquisition": ("SETTLE", 5, 5, 20),
    "settle": ("SETTLE", 10, 5, 25),
    "quiet": ("QUIET", 0, 6, 25),
}
RESET = {"start": 25, "acquisition": 25, "settle": 14, "quiet": 14}
PARTNER = {"settle": "quiet", "quiet": "settle"}
ENABLE, FORCE_UNGATED = 0x1, 0x5


class SweepError(RuntimeError):
    pass


def params_path(corner):
    return ROOT / "tests" / "cases" / f"model_params_{corner}.txt"


# SETTINGS
@dataclasses.dataclass(frozen=True)
class Point:
    """One setting of the four counts, in register units, and CTRL at each enable."""
    start: int
    acquisition: int
    settle: int
    quiet: int
    control: int = ENABLE

    def __post_init__(self):
        for name, (_, _, width, _) in FIELDS.items():
            if not 1 <= getattr(self, name) < 1 << width:
                raise ValueError(f"{name} {getattr(self, name)} outside 1 to {(1 << width) - 1}")

    @property
    def settle_word(self):
        return self.start | self.acquisition << 5 | self.settle << 10

    @property
    def key(self):
        return f"settle_{self.settle_word:04x}_quiet_{self.quiet}_ctrl_{self.control}"

    def cycles(self):
        return {name: getattr(self, name) * FIELDS[name][3] for name in FIELDS}

    def label(self):
        text = ", ".join(f"{name} {cycles}" for name, cycles in self.cycles().items())
        return text + (", forced ungated" if self.control == FORCE_UNGATED else "")


def channel_set(corner):
    """The lock runs of bench model at the corner without its refused writes: every channel of
    the set relocked from its own stored calibration and the hops, at every release phase."""
    channels = list(dict.fromkeys(list(bench_model.CHANNELS)
                                  + [bench_model.midway_channel(read_params(params_path(corner)))]))
    return [case for case in bench_model.lock_cases(channels)
            if (case.s, case.q) not in bench_model.REFUSED_STARTS
            and ((case.s, case.q), case.hop) not in bench_model.REFUSED_HOPS]


def stage_name(case, line):
    kind = "hop" if line["hop"] else "stored" if line["stored"] else "cold"
    return f"{line['s']}/{line['q']} {kind} r{round(100 * case.release):02d}"


def run_faults(case, lines):
    """What makes one run unsound: a stage without a lock within 20 ppm held through its hold,
    or lock asserted with the LO more than 20 ppm off, with the stage where it first fired."""
    faults = []
    fired = 0
    for line in lines:
        name = stage_name(case, line)
        if line["refused"]:
            faults.append((name, "refused", None))
            continue
        if line["lock_off"] > fired:
            faults.append((name, "lock off", line["lock_off_ppm"]))
            fired = line["lock_off"]
        if line["lock_us"] < 0:
            faults.append((name, "no lock", line["error_ppm"]))
    return faults


def lock_figures(case, lines, figures):
    """Worst lock time over the cold starts and hops, and over the stored relocks, by corner as
    bench model takes them; a stage without lock counts as its length."""
    for line in lines:
        name = "stored_lock_us" if line["stored"] else "lock_time_us"
        value = line["lock_us"] if line["lock_us"] >= 0 else case.stop_us
        figures[name] = max(figures.get(name, 0.0), value)


def describe(fault):
    corner, (name, kind, ppm) = fault
    if kind == "lock off":
        return f"{corner} {name}: lock {ppm:+.1f} ppm off"
    if kind == "no lock":
        return f"{corner} {name}: no lock, {ppm:+.1f} ppm at the stage's end"
    return f"{corner} {name}: {kind}"


# RUNS
def run_point(point, corners, jobs, image, stop_early=True):
    """Every run of the channel set at every corner with the point's counts. Returns the runs
    made, the runs planned, the faults found as (corner, fault) and the lock figures by corner.
    With stop_early, runs not yet started are dropped once a fault is found."""
    work = []
    for corner in corners:
        folder = FOLDER / point.key / corner
        folder.mkdir(parents=True, exist_ok=True)
        for case in channel_set(corner):
            work.append((corner, folder, dataclasses.replace(
                case, settle=point.settle_word, quiet=point.quiet, control=point.control)))
    faults, runs, figures = [], 0, {corner: {} for corner in corners}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(rn_run.run_case, image, params_path(corner).resolve(), case, folder): (corner, case)
                   for corner, folder, case in work}
        for future in concurrent.futures.as_completed(futures):
            corner, case = futures[future]
            if future.cancelled():
                continue
            runs += 1
            try:
                lines = future.result()
                found = run_faults(case, lines)
                lock_figures(case, lines, figures[corner])
            except rn_run.ModelRunError as error:
                found = [(case.name, f"run failed ({error})", None)]
            faults += [(corner, fault) for fault in found]
            if found and stop_early:
                for other in futures:
                    other.cancel()
    return runs, len(work), faults, figures


class Sweep:
    """Points already run, kept in a JSON file so that a sweep can be taken up again."""

    def __init__(self, corners, jobs, fresh, stop_early):
        self.corners, self.jobs, self.stop_early = corners, jobs, stop_early
        self.path = FOLDER / "results.json"
        self.results = {} if fresh or not self.path.exists() else json.loads(self.path.read_text())
        self.rows = []
        FOLDER.mkdir(parents=True, exist_ok=True)
        sources = rn_run.model_sources() + rn_run.rtl_sources() + [ROOT / "tb" / "tb_channels.sv"]
        self.image = rn_run.compile_bench("tb_channels", FOLDER, sources)

    def sound(self, point, purpose):
        if point.key not in self.results:
            runs, planned, faults, figures = run_point(point, self.corners, self.jobs, self.image,
                                                       self.stop_early)
            self.results[point.key] = {"runs": runs, "planned": planned,
                                       "faults": [describe(fault) for fault in faults], "figures": figures}
            self.path.write_text(json.dumps(self.results, indent=1))
        result = self.results[point.key]
        if (purpose, point) not in [(row[0], row[1]) for row in self.rows]:
            self.rows.append((purpose, point, result))
        print(f"{purpose}: {point.label()}: {'sound' if not result['faults'] else 'unsound'} "
              f"({result['runs']} of {result['planned']} runs)", flush=True)
        return not result["faults"]

    def shortest(self, name, minima):
        """The shortest sound value of one field, with the other fields at their minima and its
        partner count at 1. The field's present minimum is tried first with the value below it,
        and a bisection follows only when they do not bound the shortest sound value."""
        def point(value):
            fields = dict(minima, **{name: value})
            if name in PARTNER:
                fields[PARTNER[name]] = 1
            return Point(**fields)

        high, top = minima[name], (1 << FIELDS[name][2]) - 1
        while not self.sound(point(high), f"{name} search"):
            if high == top:
                raise SweepError(f"no sound {name} up to {high}")
            high += 1
        if high == 1 or (high == minima[name] and not self.sound(point(high - 1), f"{name} search")):
            return high
        low = 0
        while high - low > 1:
            middle = (low + high) // 2
            if self.sound(point(middle), f"{name} search"):
                high = middle
            else:
                low = middle
        return high


def table(rows):
    lines = ["| purpose | start | acquisition | gated settle | QUIET | result | first faults |",
             "|---|---|---|---|---|---|---|"]
    for purpose, point, result in rows:
        cycles = point.cycles()
        verdict = "sound" if not result["faults"] else "unsound"
        shown = "; ".join(result["faults"][:3]) + (" and more" if len(result["faults"]) > 3 else "")
        ungated = " (forced ungated)" if point.control == FORCE_UNGATED else ""
        lines.append(f"| {purpose}{ungated} | {point.start} ({cycles['start']}) | {point.acquisition} "
                     f"({cycles['acquisition']}) | {point.settle} ({cycles['settle']}) | {point.quiet} "
                     f"({cycles['quiet']}) | {verdict}, {result['runs']} of {result['planned']} runs | {shown} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=rn_run.JOBS)
    parser.add_argument("--fresh", action="store_true", help="forget the points run before")
    parser.add_argument("--full", action="store_true", help="run every run of an unsound point")
    parser.add_argument("--guess", nargs=4, type=int, metavar=("START", "ACQUISITION", "SETTLE", "QUIET"),
                        default=[RESET[name] for name in FIELDS], help="minima to try first")
    options = parser.parse_args()

    sweep = Sweep(options.corners, options.jobs, options.fresh, not options.full)
    minima = dict(zip(FIELDS, options.guess))

    # Each field is searched with the others at their minima, and the gated settle and QUIET,
    # which both count from the switch, each with the other at 1. Rounds repeat until no
    # minimum moves.
    for _ in range(4):
        before = dict(minima)
        for name in ("start", "acquisition", "settle", "quiet"):
            minima[name] = sweep.shortest(name, minima)
        if minima == before:
            break
    else:
        raise SweepError(f"minima still moving after four rounds: {minima}")

    lowest = Point(**minima)
    checks = [(lowest, "every field at its minimum"),
              (dataclasses.replace(lowest, acquisition=31), "longest acquisition, shortest waits"),
              (dataclasses.replace(lowest, control=FORCE_UNGATED), "every field at its minimum"),
              (Point(**RESET), "reset values")]
    sound = [sweep.sound(point, purpose) for point, purpose in checks]

    print()
    print(table(sweep.rows))
    print()
    for point, purpose in checks:
        for corner, found in sweep.results[point.key].get("figures", {}).items():
            print(f"{purpose}{' (forced ungated)' if point.control == FORCE_UNGATED else ''}, {corner}: "
                  + ", ".join(f"{name} {value:.2f}" for name, value in sorted(found.items())))
    print()
    print("minima: " + ", ".join(f"{name} {value} ({value * FIELDS[name][3]} cycles)"
                                 for name, value in minima.items()))
    (FOLDER / "table.md").write_text(table(sweep.rows) + "\n")
    if not all(sound):
        raise SweepError("a check at the minima is unsound")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, rn_run.ModelRunError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
