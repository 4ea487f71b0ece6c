import io

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402


def write_bands(path, controls, frequencies, digits):
    """Band table: a header of control levels, then each band's frequencies in MHz, one row a band."""
    rows = ["band," + ",".join(f"f_{control:.{digits}f}_mhz" for control in controls)]
    rows += [f"{code}," + ",".join(f"{value:.3f}" for value in values) for code, values in frequencies.items()]
    path.write_text("\n".join(rows) + "\n")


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
    if np.any(np.diff(controls) <= 0):
        raise ValueError(f"{path}: control levels do not increase")
    return np.array(controls), rows[:, 0].astype(int), rows[:, 1:]


def plot(table, image, corner="tt"):
    controls, codes, frequencies = read_bands(table)

    figure, (axis, gain_axis) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 6.4), dpi=100,
                                             gridspec_kw={"height_ratios": [3, 2]})
    axis.axhspan(1700, 1780, color="0.88", label="VCO in use (LO 850 to 890 MHz)")
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(codes)))
    middles = (controls[1:] + controls[:-1]) / 2
    gains = np.diff(frequencies, axis=1) / np.diff(controls)
    for code, row, gain, colour in zip(codes, frequencies, gains, colours):
        axis.plot(controls, row, marker="o", markersize=2, color=colour, linewidth=1)
        axis.annotate(str(code), (controls[-1], row[-1]), xytext=(4, -3), textcoords="offset points", fontsize=7)
        gain_axis.plot(middles, gain, marker="o", markersize=2, color=colour, linewidth=1)

    axis.set_ylabel("VCO frequency (MHz)")
    axis.set_xlim(controls[0] - 0.05, controls[-1] + 0.15)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=7)
    lo = axis.secondary_yaxis("right", functions=(lambda f: f / 2, lambda f: f * 2))
    lo.set_ylabel("LO frequency (MHz)")
    axis.set_title(f"Bands 0 to 15, schematic at {corner}", fontsize=9)
    gain_axis.set_xlabel("vctrl (V)")
    gain_axis.set_ylabel("local gain (MHz/V)")
    gain_axis.grid(True, linewidth=0.3)
    figure.tight_layout()

    # a 64-colour palette keeps the committed plot small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(image, format="png", optimize=True)
