#!/usr/bin/env python3
"""Regenerate the committed model parameter files, TRIM_A and the detector bench's offset codes
from design runs of bench model: python3 bench/regenerate.py [--passes N] [--jobs N]."""
import argparse
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from model import replay, rows  # noqa: E402
from model.params import read_params  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "regenerate"
TRIM_FILES = {
    ROOT / "rtl" / "lisfrac_ctrl.sv": r"(TRIM_A_RESET = 12'd)(\d+)(;\s*// )([\d.]+)",
    ROOT / "rtl" / "lisfrac_regs.sv": r"(TRIM_A_RESET = 12'd)(\d+)()()",
    ROOT / "model" / "replay.py": r"(TRIM_A = )(\d+)()()",
}
DETECTOR = ROOT / "bench" / "blocks" / "detector.py"
# Files this script writes. Any other change to the tree would leave a run that no commit names.
WRITTEN = {path.relative_to(ROOT).as_posix() for path in TRIM_FILES} | {DETECTOR.relative_to(ROOT).as_posix()} | {
    f"tests/cases/model_params_{corner}.txt" for corner in CORNERS}


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, check=True, capture_output=True, text=True).stdout


def clean_commit():
    """The commit a run stands on; fails when a tracked file other than those written here differs."""
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    stray = sorted(set(changed) - WRITTEN)
    if stray:
        sys.exit(f"uncommitted changes in {', '.join(stray)}: commit them first, so the files name their run")
    if set(changed) & {path.relative_to(ROOT).as_posix() for path in TRIM_FILES}:
        sys.exit("TRIM_A is changed but not committed: commit it first, so the files name their run")
    return git("rev-parse", "--short", "HEAD").strip()


def run_corner(corner, jobs):
    folder = RUNS / corner
    log = RUNS / f"{corner}.txt"
    RUNS.mkdir(parents=True, exist_ok=True)
    with log.open("w") as out:
        result = subprocess.run(["nice", "signoff", "sim", "signoff/lisfrac.toml", "model", "--corner", corner,
                                 "-j", str(jobs), "--out", str(folder)], cwd=ROOT, stdout=out,
                                stderr=subprocess.STDOUT)
    written = sorted(folder.glob("spec/model/*/model_params.txt"))
    if len(written) != 1:
        sys.exit(f"bench model at {corner}: {len(written)} parameter files in {folder} (exit {result.returncode}, "
                 f"see {log})")
    # The rows may miss while the figures are still being moved, so only a missing file stops here.
    print(f"bench model at {corner}: exit {result.returncode}, see {log}")
    return written[0]


def keep_params(corner, written, commit):
    values = read_params(written)
    line = f"# Written by bench model (bench/blocks/model.py) at {corner} in a design run of commit {commit}.\n"
    (CASES / f"model_params_{corner}.txt").write_text(line + written.read_text())
    return values


def set_trim(trim_a):
    for path, pattern in TRIM_FILES.items():
        text = path.read_text()

        def replace(match):
            value = f"{trim_a / 16:g}" if match.group(4) else ""
            return match.group(1) + str(trim_a) + match.group(3) + value
        text, count = re.subn(pattern, replace, text)
        if count != 1:
            sys.exit(f"{path}: {count} definitions of TRIM_A, not one")
        path.write_text(text)
    replay.TRIM_A = trim_a


def set_offset_codes(codes):
    text = DETECTOR.read_text()
    # a crossing's code, which no replay gives, is kept
    table = re.search(r"^OFFSET_CODE = \{[^}]*\}", text, flags=re.M)
    held = dict(re.findall(r'"(\w+)": (\d+)', table.group(0))) if table else {}
    entries = ", ".join(f'"{corner}": {code}' for corner, code in {**held, **codes}.items())
    text, count = re.subn(r"^OFFSET_CODE = \{[^}]*\}", f"OFFSET_CODE = {{{entries}}}", text, flags=re.M)
    text, other = re.subn(r"(with TRIM_A )\d+", rf"\g<1>{replay.TRIM_A}", text)
    if count != 1 or other != 1:
        sys.exit(f"{DETECTOR}: OFFSET_CODE or its TRIM_A note not found once")
    DETECTOR.write_text(text)


def lowest_q20_code(values):
    replayed, _ = rows.replay_all(values)
    return min(code for (_, q), outcomes in replayed.items() if q == 20 for _, code in outcomes)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--passes", type=int, default=2, help="runs of the three corners at most")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time in each corner's run; the three corners run side by side")
    arguments = parser.parse_args()

    moved = None
    for number in range(1, arguments.passes + 1):
        commit = clean_commit()
        with ThreadPoolExecutor(len(CORNERS)) as pool:
            written = dict(zip(CORNERS, pool.map(lambda corner: run_corner(corner, arguments.jobs), CORNERS)))
        files = {corner: keep_params(corner, written[corner], commit) for corner in CORNERS}
        trim_a, (low, high) = rows.balance_trim(list(files.values()))
        print(f"pass {number} at commit {commit}, TRIM_A {replay.TRIM_A}: balanced A {trim_a}, "
              f"{low / 1e3:.1f} to {high / 1e3:.1f} kHz over every lock point of the three corners")
        moved = trim_a if trim_a != replay.TRIM_A else None
        if moved is None or number == arguments.passes:
            break
        set_trim(trim_a)
        git("commit", "-q", "-m", f"TRIM_A {trim_a}, balanced on the design runs of bench model at commit {commit}",
            *[str(path) for path in TRIM_FILES])
        print(f"TRIM_A {trim_a} committed; the three corners run again at it")

    # The files stay those swept at the TRIM_A in use, so the offset codes follow them.
    codes = {corner: lowest_q20_code(values) for corner, values in files.items()}
    set_offset_codes(codes)
    print("offset codes: " + ", ".join(f"{corner} {code}" for corner, code in codes.items()))
    if moved is not None:
        sys.exit(f"TRIM_A left at {replay.TRIM_A}, where the files were swept; the balanced A is {moved}, "
                 f"so run again with more passes")


if __name__ == "__main__":
    main()
