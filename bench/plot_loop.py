"""Lock-transient plot of the whole transistor loop: python3 bench/plot_loop.py RUN_FOLDER."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edges  # noqa: E402
import loop_measure  # noqa: E402
from blocks import loop  # noqa: E402

OUTPUT = pathlib.Path(__file__).resolve().parents[1] / "doc" / "plots" / "lock_transient.png"


def main(folder):
    runs = sorted(pathlib.Path(folder).glob("settle_*/loop.dat"))
    if not runs:
        sys.exit(f"no settling run in {folder}")
    time, signals = edges.load_wrdata(runs[-1], len(loop.PROBES) + 1)
    wave = dict(zip(loop.PROBES + ["i(vdd)"], signals))
    vdd = float(np.max(wave["xtop.clk"]))
    reference = edges.crossings(time, wave["xtop.xdet.ref_g"], vdd / 2)
    divider = edges.crossings(time, wave["xtop.xdet.div_g"], vdd / 2)
    when, lag = loop_measure.comparisons(reference, divider, 3e-9)
    start = when[0]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot((when - start) * 1e6, lag * 1e12, ".", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("divider lag (ps)")
    top.set_title("Whole loop on transistors, tt, gated, s/q = 1/4 (schematic)")
    # vctrl carries ripple at twice the VCO frequency, so it is shown as its mean over 11 ns
    grid = np.arange(start - 20e-9, time[-1], 0.1e-9)
    span = int(round(loop.QUIET / 0.1e-9))
    kernel = np.ones(span) / span
    vctrl = np.convolve(np.interp(grid, time, wave["xtop.vctrl"]), kernel, mode="valid")
    zero = np.interp(grid, time, wave["xtop.xfilt.zero"])[span - 1:]
    moments = grid[span - 1:]
    bottom.plot((moments - start) * 1e6, vctrl, linewidth=1, label="vctrl, 11 ns mean")
    bottom.plot((moments - start) * 1e6, zero, linewidth=1, label="C1 node")
    bottom.set_xlabel("time from the first gated comparison (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="lower right")
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: plot_loop.py RUN_FOLDER")
    main(sys.argv[1])
