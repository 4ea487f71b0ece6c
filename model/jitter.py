import json
import pathlib

import numpy as np

from model.sampled import resistor_inputs

BOLTZMANN = 1.380649e-23
BAND_HZ = (1e4, 5e7)
REFERENCE_HZ = 1e8
REFERENCE_CLOSE_DBC = -140.0     # at 10 kHz, falling as 1/f^2
REFERENCE_FLOOR_DBC = -155.0
EDGE_NAMES = ("reference", "divider", "pfd")


# NOISE SOURCES

def check_sources(sources):
    """The noise source dict with every field present, finite and in range; raises otherwise."""
    try:
        vco = sources["vco"]
        pump = sources["pump_current"]
        edges = sources["edges_s"]
        lo_edge = float(sources["lo_edges_s"])
        run = sources["run"]
        curves = {
            "vco": (np.asarray(vco["offset_hz"], dtype=float), np.asarray(vco["dbc_hz"], dtype=float)),
            "pump_current": (np.asarray(pump["offset_hz"], dtype=float), np.asarray(pump["a2_hz"], dtype=float)),
        }
        on_fraction = float(pump["on_fraction"])
        edge_values = {name: float(edges[name]) for name in EDGE_NAMES}
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"noise sources incomplete or garbled: {error!r}") from None

    if not isinstance(run, str) or not run.strip():
        raise ValueError("noise sources must name their runs")
    for name, (offset, value) in curves.items():
        if offset.ndim != 1 or offset.shape != value.shape or offset.size < 2:
            raise ValueError(f"{name}: offsets and values must be equal 1-D arrays")
        if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(value))):
            raise ValueError(f"{name}: values not finite")
        if np.any(offset <= 0) or np.any(np.diff(offset) <= 0):
            raise ValueError(f"{name}: offsets must be positive and increasing")
        if offset[0] > BAND_HZ[0] * (1 + 1e-9) or offset[-1] < BAND_HZ[1] * (1 - 1e-9):
            raise ValueError(f"{name}: offsets must cover {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz")
    if np.any(curves["pump_current"][1] < 0):
        raise ValueError("pump_current: negative noise density")
    if not 0 < on_fraction <= 1:
        raise ValueError(f"pump_current: on_fraction must lie in (0, 1], not {on_fraction}")
    for name, value in list(edge_values.items()) + [("lo_edges_s", lo_edge)]:
        if not (np.isfinite(value) and value >= 0):
            raise ValueError(f"{name}: rms jitter must be finite and not negative")
    return {"curves": curves, "on_fraction": on_fraction, "edges": edge_values,
            "lo_edge": lo_edge, "run": run}


def read_sources(path):
    path = pathlib.Path(path)
    try:
        sources = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON: {error}") from None
    check_sources(sources)
    return sources


def log_interpolate(offset, value, grid, in_db):
    if in_db:
        return np.interp(np.log(grid), np.log(offset), value)
    floor = np.maximum(value, 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(offset), np.log(floor)))


def reference_dbc(offset):
    close = 10 ** (REFERENCE_CLOSE_DBC / 10) * (BAND_HZ[0] / offset) ** 2
    return 10 * np.log10(close + 10 ** (REFERENCE_FLOOR_DBC / 10))


def dbc_to_lag(dbc, carrier):
    """One-sided time-error density (s^2/Hz) of an SSB phase noise at carrier."""
    return 2 * 10 ** (np.asarray(dbc) / 10) / (2 * np.pi * carrier) ** 2


def lag_to_dbc(density, carrier):
    return 10 * np.log10(np.maximum(density, 1e-300) * (2 * np.pi * carrier) ** 2 / 2)


# BUDGET

def budget(loop, filter, sources, temp_c, f_lo, points=3000):
    """Time-error density at the LO by source and its rms over the band.

    Everything is carried as the divider's time error (s), which equals the LO's. The loop
    samples at each comparison, so with A = (gain P / T) / (1 + L):
    - a noise that adds to the VCO's phase (VCO, filter resistors) is shaped by 1 - A;
    - a time error at the sampler (reference, its buffer, the dividers, the PFD) by A;
    - the pump's noise charge sits at the comparison, shaped by P / (1 + L).
    The images of continuous sources around multiples of the comparison rate are left out,
    because the VCO's noise is tens of dB lower there and A is small. The pump's noise is gated,
    so its density is on_fraction x a2 (exact for white noise, high for its flicker part)."""
    checked = check_sources(sources)
    grid = np.geomspace(*BAND_HZ, points)
    # L has a pole at every multiple of the comparison rate, so no point may sit on one
    cycles = grid * loop.period
    grid[np.isclose(cycles, np.round(cycles), rtol=0, atol=1e-9)] *= 1 - 1e-7

    open_loop = loop.open_loop(grid)
    charge_to_lag = loop.continuous(grid)
    sampler = loop.gain * charge_to_lag / loop.period / (1 + open_loop)
    suppression = np.abs(1 - sampler) ** 2
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise ValueError("temperature below absolute zero")

    density = {}
    vco_offset, vco_dbc = checked["curves"]["vco"]
    density["vco"] = dbc_to_lag(log_interpolate(vco_offset, vco_dbc, grid, True), loop.fvco) * suppression

    pump_offset, pump_a2 = checked["curves"]["pump_current"]
    pump_a2 = log_interpolate(pump_offset, pump_a2, grid, False)
    density["pump"] = np.abs(charge_to_lag / (1 + open_loop)) ** 2 * checked["on_fraction"] * pump_a2

    for name, inject in resistor_inputs(filter).items():
        resistance = getattr(filter, name)
        volts_to_lag = loop.continuous(grid, inject)
        density[name] = np.abs(volts_to_lag) ** 2 * 4 * BOLTZMANN * kelvin * resistance * suppression

    # a white sequence of edge errors at the comparison rate is 2 sigma^2 T one-sided. The pfd
    # figure is taken as the whole comparison's, up and dn paths together, as the noise bench gives it.
    for name, sigma in checked["edges"].items():
        density[f"{name}_edges"] = 2 * sigma ** 2 * loop.period * np.abs(sampler) ** 2
    density["reference"] = dbc_to_lag(reference_dbc(grid), REFERENCE_HZ) * np.abs(sampler) ** 2

    density["lo_edges"] = np.full(grid.shape, 2 * checked["lo_edge"] ** 2 / f_lo)

    rms = {name: float(np.sqrt(np.trapezoid(value, grid))) for name, value in density.items()}
    total = float(np.sqrt(sum(value ** 2 for value in rms.values())))
    return {"offset_hz": grid, "density": density, "rms_s": rms, "total_s": total,
            "f_lo": f_lo, "run": checked["run"]}


# PLOT

def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    offset = result["offset_hz"]
    total = sum(result["density"].values())
    for name, value in result["density"].items():
        label = f"{name} ({result['rms_s'][name] * 1e12:.2f} ps)"
        axes.semilogx(offset, lag_to_dbc(value, result["f_lo"]), linewidth=1, label=label)
    axes.semilogx(offset, lag_to_dbc(total, result["f_lo"]), "k", linewidth=1.6,
                  label=f"total ({result['total_s'] * 1e12:.2f} ps rms)")
    axes.set_xlabel("offset from the LO (Hz)")
    axes.set_ylabel("phase noise at the LO (dBc/Hz)")
    axes.set_title(f"Estimate, not a noise simulation of the loop\n{result['run']}", fontsize=8)
    axes.set_ylim(bottom=lag_to_dbc(total, result["f_lo"]).min() - 40)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
