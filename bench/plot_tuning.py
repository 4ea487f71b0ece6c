#!/usr/bin/env python3
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_bands(path):
    with open(path) as handle:
        header = handle.readline().strip().split(",")
        if header[0] != "band" or len(header) < 3:
            raise ValueError(f"{path}: not a band table")
        controls = [float(name.split("_")[1]) for name in header[1:]]
        rows = np.loadtxt(handle, delimiter=",", ndmin=2)
    if rows.shape[0] != 16 or rows.shape[1] != len(controls) + 1:
        raise ValueError(f"{path}: expected 16 bands of {len(controls)} points")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: non-finite frequencies")
    return np.array(controls), rows[:, 0].astype(int), rows[:, 1:]


def plot(table, image, corner="tt"):
    controls, codes, frequencies = read_bands(table)

    figure, axis = plt.subplots(figsize=(5.5, 4.2), dpi=100)
    axis.axhspan(1700, 1780, color="0.88", label="VCO in use (LO 850 to 890 MHz)")
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(codes)))
    for code, row, colour in zip(codes, frequencies, colours):
        axis.plot(controls, row, marker="o", markersize=3, color=colour, linewidth=1)
        axis.annotate(str(code), (controls[-1], row[-1]), xytext=(4, -3), textcoords="offset points", fontsize=7)

    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("VCO frequency (MHz)")
    axis.set_xlim(controls[0] - 0.05, controls[-1] + 0.15)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=7)
    lo = axis.secondary_yaxis("right", functions=(lambda f: f / 2, lambda f: f * 2))
    lo.set_ylabel("LO frequency (MHz)")
    axis.set_title(f"Bands 0 to 15, schematic at {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(image)
    plt.close(figure)


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_tuning.py CSV PNG [CORNER]")
    try:
        plot(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
