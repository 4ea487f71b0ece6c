#!/usr/bin/env python3
import concurrent.futures
import sys

import numpy as np

from common import BenchError, Corner
from blocks import vco

BAND = 8
LEVELS = (0.4, 0.85, 1.3)
LONG_NS = 1000.0
LONG_WINDOW_NS = 40.0          # the wells are within a few ppm of settled by then
LIMIT_PPM = 200.0
PROCESSES = 2
SHORT_WINDOW_NS = vco.RUN_NS - vco.SKIP_NS
RUNS = {"warm": (vco.RUN_NS, SHORT_WINDOW_NS, True), "cold": (vco.RUN_NS, SHORT_WINDOW_NS, False),
        "long": (LONG_NS, LONG_WINDOW_NS, False)}


# MEASUREMENTS

def offset_ppm(frequency, reference):
    """Offset of a frequency from its reference in ppm, positive when it reads high."""
    if not (np.isfinite(frequency) and np.isfinite(reference)) or frequency <= 0 or reference <= 0:
        raise BenchError(f"unusable frequencies {frequency} and {reference} Hz")
    return 1e6 * (frequency / reference - 1)


def late_frequency(time, wave, vdd, window):
    """VCO frequency from the LO over the last window of a run, with the bench's own checks."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3 or not np.isfinite(time[-1]):
        raise BenchError("run has no usable time axis")
    skip = time[-1] - window
    if skip <= time[0]:
        raise BenchError(f"run of {time[-1] - time[0]:.3g} s is shorter than the {window:.3g} s window")
    currents = [wave["i_vco"], wave["i_div"], wave["i_buf"]]
    return 2 * vco.analyse(time, wave["out"], wave["clk_b"], currents, vdd, skip)[0]


def worst_offset(offsets):
    """(level, ppm) of the largest offset in magnitude among (level, ppm) pairs."""
    if not offsets:
        raise BenchError("no offsets")
    for level, ppm in offsets:
        if not np.isfinite(ppm):
            raise BenchError(f"offset at {level} V is not finite")
    return max(offsets, key=lambda item: abs(item[1]))


# RUNS

def frequency(corner, level, kind):
    stop_ns, window_ns, warm = RUNS[kind]
    folder = corner.workdir / "vco_settled" / f"band{BAND}_{level:.3f}_{kind}"
    time, wave = vco.simulate(folder, BAND, level, True, stop_ns, warm)
    try:
        return late_frequency(time, wave, corner.vdd, window_ns * 1e-9)
    except BenchError as error:
        raise BenchError(f"band {BAND} at {level} V, {kind} run: {error}") from error


def main():
    corner = Corner(sys.argv[1] if len(sys.argv) > 1 else "tt", bench="vco_settled")
    folder = corner.workdir / "vco_settled"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vco_corner.spice").write_text(vco.corner_include(corner))

    # long runs first, so the short ones fill in beside them
    jobs = [(level, kind) for kind in ("long", "warm", "cold") for level in LEVELS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        found = dict(zip(jobs, pool.map(lambda job: frequency(corner, *job), jobs)))

    warm, cold = [], []
    print(f"band {BAND} at {corner.name}: {vco.RUN_NS:g} ns runs against a {LONG_NS:g} ns run from the "
          f"operating point over its last {LONG_WINDOW_NS:g} ns")
    for level in LEVELS:
        reference = found[(level, "long")]
        warm.append((level, offset_ppm(found[(level, "warm")], reference)))
        cold.append((level, offset_ppm(found[(level, "cold")], reference)))
        print(f"{level:.2f} V: settled {reference / 1e6:.4f} MHz, warm start {warm[-1][1]:+.1f} ppm, "
              f"cold start {cold[-1][1]:+.1f} ppm")
    level, ppm = worst_offset(warm)
    verdict = "within" if abs(ppm) <= LIMIT_PPM else "outside"
    print(f"worst warm start {ppm:+.1f} ppm at {level:.2f} V, {verdict} {LIMIT_PPM:g} ppm")
    return 0 if verdict == "within" else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        sys.exit(f"check failed: {error}")
