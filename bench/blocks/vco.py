import concurrent.futures
import pathlib
import re
import sys

import numpy as np

import bands
import edges
from common import ROOT, STANDARD_CELLS, BenchError, figure, read_columns, run_ngspice

DECK = ROOT / "bench" / "vco.sp"
BANDS = range(16)
CONTROL = (0.4, 0.85, 1.3)
MIDDLE_BAND = 8
RIPPLE_BANDS = (0, MIDDLE_BAND, 15)
KVCO_POINTS = (0.75, 0.95)
SEARCH_TAP = 0.444             # of vdd, the band search's tap
RAIL_MARGIN = 0.05             # the pump and the tap buffer drive vctrl to within this of each rail
GRID = (0.25, 0.4, 0.55, 0.7, 0.85, 1.0, 1.15, 1.3, 1.45)
DENSE_BANDS = (0, MIDDLE_BAND, 15)
LOCK_HALF_WIDTH = 0.75         # band steps either side of the search tap
SKIP_NS = 14.0
RUN_NS = 34.0
SETTLED = 5e-4                 # largest change between the two halves of the window
PROCESSES = 3
CELLS = ("coil_pi", "lc_vco", "div2", "lo_buffer", "loop_filter")
CLOCK_LOADS = ("prescaler45", "freq_counter")
OUTPUT = "vco.txt"
SIGNALS = ("out", "clk_b", "i_vco", "i_div", "i_buf", "vctrl", "cp")


# MEASUREMENTS

def check_waveform(time, *values):
    time = np.asarray(time, dtype=float)
    values = [np.asarray(value, dtype=float) for value in values]
    if time.ndim != 1 or time.size < 3 or any(value.shape != time.shape for value in values):
        raise BenchError("waveform has no usable samples")
    if not all(np.all(np.isfinite(array)) for array in [time] + values):
        raise BenchError("waveform holds non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise BenchError("waveform time does not increase")
    return time, values


def cycle_edges(time, value, threshold, skip, minimum_cycles):
    keep = time >= skip
    crossings = edges.crossings(time[keep], value[keep], threshold)
    if crossings.size < minimum_cycles + 1:
        raise BenchError(f"only {crossings.size} rising crossings of {threshold:.3g} after {skip:.3g} s")
    return crossings


def frequency(time, value, threshold, skip, minimum_cycles=10):
    """Mean frequency over the whole cycles after skip, from interpolated rising crossings."""
    time, (value,) = check_waveform(time, value)
    crossings = cycle_edges(time, value, threshold, skip, minimum_cycles)
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def ripple(time, value, clock, threshold, skip, minimum_cycles=10):
    """Ripple of value over the whole clock cycles after skip.

    Returns the largest peak-to-peak swing within one clock cycle, and the rate of the ripple's
    rising crossings of its running mean over the clock frequency (2 for a ripple at twice the
    clock)."""
    time, (value, clock) = check_waveform(time, value, clock)
    cycles = cycle_edges(time, clock, threshold, skip, minimum_cycles)

    # Drift over a cycle is taken out along the line through the cycle's end values, because
    # with the filter floating vctrl creeps by tens of millivolts during the run.
    swings = []
    for start, stop in zip(cycles[:-1], cycles[1:]):
        inside = (time > start) & (time < stop)
        if np.count_nonzero(inside) < 4:
            raise BenchError(f"only {np.count_nonzero(inside)} samples in the clock cycle at {start:.4g} s")
        moments = np.concatenate(([start], time[inside], [stop]))
        samples = np.interp(moments, time, value)
        samples -= np.interp(moments, [start, stop], samples[[0, -1]])
        swings.append(samples.max() - samples.min())
    swing = max(swings)
    if swing <= 0:
        raise BenchError("no ripple within the clock cycles")

    period = (cycles[-1] - cycles[0]) / (cycles.size - 1)
    points = 64
    grid = np.linspace(cycles[0], cycles[-1], points * (cycles.size - 1) + 1)
    uniform = np.interp(grid, time, value)
    weights = np.ones(points + 1)
    weights[[0, -1]] = 0.5
    local_mean = np.convolve(uniform, weights / points, mode="valid")
    wave = uniform[points // 2:points // 2 + local_mean.size] - local_mean
    moments = grid[points // 2:points // 2 + local_mean.size]

    # Hysteresis is a quarter of the median swing, so that one disturbed cycle can't widen it.
    band = np.median(swings) / 4
    rises = []
    low = False
    for moment, sample in zip(moments, wave):
        if sample < -band:
            low = True
        elif sample > band and low:
            rises.append(moment)
            low = False
    if len(rises) < 3:
        raise BenchError(f"ripple crosses its mean only {len(rises)} times")
    rate = (len(rises) - 1) / (rises[-1] - rises[0])
    return swing, rate * period


def worst_ripple(results):
    """The result of largest swing among (point, swing, harmonic) results."""
    if not results:
        raise BenchError("no ripple results")
    for point, swing, harmonic in results:
        if not (np.isfinite(swing) and np.isfinite(harmonic)) or swing <= 0 or harmonic <= 0:
            raise BenchError(f"unusable ripple at {point}")
    return max(results, key=lambda result: result[1])


def average(time, value):
    area = np.sum((value[1:] + value[:-1]) * np.diff(time)) / 2
    return area / (time[-1] - time[0])


def analyse(time, out, clock, currents, vdd, skip):
    """LO frequency and the supply power of each current, checked for a settled, clean divide-by-2."""
    time = np.asarray(time, dtype=float)
    lo = frequency(time, out, vdd / 2, skip)
    keep = time >= skip
    lo_edges = edges.crossings(time[keep], np.asarray(out, dtype=float)[keep], vdd / 2)
    clock_edges = edges.crossings(time[keep], np.asarray(clock, dtype=float)[keep], vdd / 2)
    inside = np.count_nonzero((clock_edges >= lo_edges[0]) & (clock_edges < lo_edges[-1]))
    if inside != 2 * (lo_edges.size - 1):
        raise BenchError(f"{inside} clk_b cycles in {lo_edges.size - 1} LO cycles")

    half = lo_edges.size // 2
    first = half / (lo_edges[half] - lo_edges[0])
    second = (lo_edges.size - 1 - half) / (lo_edges[-1] - lo_edges[half])
    if abs(second / first - 1) > SETTLED:
        raise BenchError(f"LO still moving: {first / 1e6:.3f} then {second / 1e6:.3f} MHz")

    swing = np.asarray(out, dtype=float)[keep]
    if swing.max() < 0.9 * vdd or swing.min() > 0.1 * vdd:
        raise BenchError(f"LO swings only from {swing.min():.2f} to {swing.max():.2f} V")
    power = [-average(time[keep], np.asarray(i, dtype=float)[keep]) * vdd for i in currents]
    return lo, power


def band_overlap(table):
    """Worst overlap of adjacent bands, in percent of the step between their mid-control frequencies.

    table maps band code to (f_low_control, f_mid_control, f_high_control) or any sequence whose
    middle entry is the mid-control frequency. Returns (worst percent, lower band of that pair)."""
    codes = sorted(table)
    if len(codes) < 2:
        raise BenchError("overlap needs at least two bands")
    worst = None
    for lower, upper in zip(codes, codes[1:]):
        a = np.asarray(table[lower], dtype=float)
        b = np.asarray(table[upper], dtype=float)
        if a.size < 3 or b.size < 3 or a.size % 2 == 0 or b.size % 2 == 0:
            raise BenchError(f"bands {lower} and {upper} need an odd number of control points")
        if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
            raise BenchError(f"bands {lower} and {upper} hold non-finite frequencies")
        step = b[b.size // 2] - a[a.size // 2]
        if step <= 0:
            raise BenchError(f"band {upper} is not above band {lower} at mid control")
        shared = min(a.max(), b.max()) - max(a.min(), b.min())
        percent = 100.0 * shared / step
        if worst is None or percent < worst[0]:
            worst = (percent, lower)
    return worst


def tuning_curve(controls, frequencies):
    """Control levels and frequencies of one band as arrays sorted by control, checked."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.ndim != 1 or controls.shape != frequencies.shape or controls.size < 3:
        raise BenchError("a tuning curve needs at least three control levels, each with a frequency")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequencies))):
        raise BenchError("tuning curve holds non-finite values")
    order = np.argsort(controls)
    controls, frequencies = controls[order], frequencies[order]
    if np.any(np.diff(controls) <= 0):
        raise BenchError("tuning curve repeats a control level")
    if np.any(frequencies <= 0):
        raise BenchError("tuning curve holds a frequency of zero or less")
    return controls, frequencies


def local_gains(controls, frequencies):
    """Midpoints and slopes (Hz/V) between adjacent control levels."""
    controls, frequencies = tuning_curve(controls, frequencies)
    return (controls[1:] + controls[:-1]) / 2, np.diff(frequencies) / np.diff(controls)


def monotonic_down_to(controls, frequencies, sign=-1):
    """Lowest control level down to which every slope above it has the given sign.

    Returns the top level when even the highest interval has the wrong sign or no slope."""
    controls, frequencies = tuning_curve(controls, frequencies)
    lowest = controls[-1]
    for index in range(controls.size - 2, -1, -1):
        slope = (frequencies[index + 1] - frequencies[index]) / (controls[index + 1] - controls[index])
        if slope * sign <= 0:
            break
        lowest = controls[index]
    return lowest


def lock_span(controls, frequencies, search, step, half_width=0.75):
    """Control levels at which the band sits half_width band steps either side of its search-tap frequency.

    An end beyond the curve is clipped to the curve's end and flagged, returning (low, high, clipped)."""
    controls, frequencies = tuning_curve(controls, frequencies)
    if not (np.isfinite(step) and step > 0):
        raise BenchError(f"band step of {step} Hz is unusable")
    if not controls[0] <= search <= controls[-1]:
        raise BenchError(f"search tap at {search:.3f} V lies outside the curve")
    # only the part whose slope keeps the negative sign down from the top counts
    keep = controls >= monotonic_down_to(controls, frequencies)
    if np.count_nonzero(keep) < 2 or not controls[keep][0] <= search:
        raise BenchError(f"slope changes sign above the search tap at {search:.3f} V")
    controls, frequencies = controls[keep], frequencies[keep]
    centre = np.interp(search, controls, frequencies)
    falling = frequencies[::-1]
    # A band too narrow for its step is clipped here, because band_overlap is the row that judges it.
    targets = [centre + half_width * step, centre - half_width * step]
    clipped = targets[0] > falling[-1] or targets[1] < falling[0]
    low, high = np.interp(targets, falling, controls[::-1])
    return low, high, clipped


def gain_spread(controls, frequencies, span):
    """Largest over smallest magnitude of the local gains whose midpoints lie in span, less one, in percent."""
    middles, slopes = local_gains(controls, frequencies)
    low, high = span
    inside = (middles >= low) & (middles <= high)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"fewer than two local gains between {low:.3f} and {high:.3f} V")
    magnitude = np.abs(slopes[inside])
    if magnitude.min() <= 0:
        raise BenchError("a local gain of zero in the lock span")
    return 100.0 * (magnitude.max() / magnitude.min() - 1)


def worst_by_band(results, largest=True):
    """(band, value) of the largest value, or of the smallest with largest False."""
    if not results:
        raise BenchError("no band results")
    for band, value in results:
        if not np.isfinite(value):
            raise BenchError(f"band {band} gave a non-finite value")
    pick = max if largest else min
    return pick(results, key=lambda result: result[1])


# DECKS

def defined_cells(path):
    text = pathlib.Path(path).read_text()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def subcircuit(text, name):
    """Lines of one .subckt, continuation lines joined."""
    match = re.search(rf"^\s*\.subckt\s+{name}\s.*?^\s*\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        return None
    lines = []
    for line in match.group(0).strip().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def clock_load(text, cell, prefix):
    """Copies of the transistors whose gate is the cell's clk pin, drain and source on their own rail."""
    lines = subcircuit(text, cell)
    if lines is None:
        raise BenchError(f"no netlist for {cell}, whose clock input loads clk")
    ports = lines[0].split()[2:]
    if "clk" not in ports or "vdd" not in ports or "vss" not in ports:
        raise BenchError(f"{cell} has no clk, vdd or vss port")
    copies = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or "fet" not in fields[5].lower():
            continue
        if fields[2] != "clk":
            continue
        rail = "0" if "nfet" in fields[5].lower() else "vlogic"
        body = {"vdd": "vlogic", "vss": "0"}.get(fields[4], rail)
        copies.append(" ".join([f"{fields[0]}_{prefix}", rail, "clk", rail, body] + fields[5:]))
    if not copies:
        raise BenchError(f"{cell} has no transistor gated by clk")
    return "\n".join(copies)


def includes(corner):
    """The corner's netlist, plus any cell of the path or standard cell it does not define."""
    present = defined_cells(corner.netlist)
    lines = [corner.preamble()]
    for cell in CELLS:
        if cell not in present:
            path = ROOT / "build" / "netlist" / f"{cell}.spice"
            if not path.exists():
                raise BenchError(f"no netlist for {cell}; run make netlists")
            lines.append(f".include {path}\n")
    if "sky130_fd_sc_hd__inv_1" not in present:
        if not STANDARD_CELLS.exists():
            raise BenchError(f"no standard-cell netlist at {STANDARD_CELLS}")
        # one cell copied, because reading the whole library costs about 0.4 s a run
        inverter = subcircuit(STANDARD_CELLS.read_text(), "sky130_fd_sc_hd__inv_1")
        if inverter is None:
            raise BenchError(f"no sky130_fd_sc_hd__inv_1 in {STANDARD_CELLS}")
        lines.append("\n".join(inverter) + "\n")
    return "".join(lines)


def corner_include(corner):
    """Models, netlists and the next stages' clock-input copies, shared by every point of a corner."""
    netlist = pathlib.Path(corner.netlist).read_text()
    for cell in CLOCK_LOADS:
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if subcircuit(netlist, cell) is None and path.exists():
            netlist += "\n" + path.read_text()
    loads = "\n".join(clock_load(netlist, cell, cell) for cell in CLOCK_LOADS)
    return f"{includes(corner)}.subckt vco_clock_load clk vlogic\n{loads}\n.ends\n"


def point_include(code, control, force, output, stop_ns=RUN_NS, warm=True):
    bits = " ".join(f"band{k}={(code >> k) & 1}" for k in range(4))
    return (f".param {bits}\n"
            f".param control={control} force={1 if force else 0}\n"
            f".control\nset outfile={output}\nset stop={stop_ns:g}n\n"
            + ("" if warm else "set cold\n") + ".endc\n")


def load_waveform(path, count):
    try:
        return read_columns(path, count)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable waveform ({error})") from error


def simulate(folder, code, control, force, stop_ns=RUN_NS, warm=True):
    """Run the deck once for one point in its own folder under the corner's folder."""
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / OUTPUT
    output.unlink(missing_ok=True)
    (folder / "vco_point.spice").write_text(point_include(code, control, force, OUTPUT, stop_ns, warm))
    run_ngspice(DECK, folder, folder / "ngspice.log", folder.name)
    time, values = load_waveform(output, len(SIGNALS))
    return time, dict(zip(SIGNALS, values))


# BENCH

def grid(vdd):
    """Control levels of a dense band, from the lowest to the highest level vctrl can reach."""
    return (RAIL_MARGIN,) + GRID + (round(vdd - RAIL_MARGIN, 3),)


def plan(vdd):
    """Forced points of every band, the dense bands over the whole reach, then the free points."""
    points = []
    for code in BANDS:
        levels = set(CONTROL)
        if code in DENSE_BANDS:
            levels |= set(grid(vdd))
        if code == MIDDLE_BAND:
            levels |= set(KVCO_POINTS)
        points += [(code, control, True) for control in sorted(levels)]
    points += [(code, control, False) for code in RIPPLE_BANDS for control in CONTROL]
    return points


def band_step(table, code, control):
    """Larger distance from the band to a neighbour at one control level, from the three-level table."""
    levels = np.array(CONTROL)
    here = np.interp(control, levels, table[code])
    steps = [abs(np.interp(control, levels, table[other]) - here) for other in (code - 1, code + 1) if other in table]
    if not steps:
        raise BenchError(f"band {code} has no neighbour")
    return max(steps)


def dense_figures(curves, table, search):
    """Worst gain spread over the lock spans and worst monotonic limit, each with its band and detail."""
    spreads, limits, spans = [], [], {}
    for code, (controls, frequencies) in sorted(curves.items()):
        try:
            limits.append((code, monotonic_down_to(controls, frequencies)))
            spans[code] = lock_span(controls, frequencies, search, band_step(table, code, search), LOCK_HALF_WIDTH)
            spreads.append((code, gain_spread(controls, frequencies, spans[code][:2])))
        except BenchError as error:
            raise BenchError(f"band {code}: {error}") from error
    return worst_by_band(spreads), worst_by_band(limits), spans


def run_points(corner, points, name="vco"):
    """Every (band, control, forced) point on PROCESSES ngspice runs at a time, as a dict of results."""
    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vco_corner.spice").write_text(corner_include(corner))

    def measure(point):
        code, control, force = point
        label = f"band{code}_{control:.3f}_{'forced' if force else 'free'}"
        time, wave = simulate(folder / label, code, control, force)
        try:
            if force:
                currents = [wave["i_vco"], wave["i_div"], wave["i_buf"]]
                return analyse(time, wave["out"], wave["clk_b"], currents, corner.vdd, SKIP_NS * 1e-9)
            return ripple(time, wave["vctrl"], wave["clk_b"], corner.vdd / 2, SKIP_NS * 1e-9)
        except BenchError as error:
            raise BenchError(f"band {code} at {control} V, {label}: {error}") from error

    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        return dict(zip(points, pool.map(measure, points)))


def run(corner):
    points = plan(corner.vdd)
    outcomes = run_points(corner, points)

    # TUNING
    table = {code: tuple(2 * outcomes[(code, control, True)][0] for control in CONTROL) for code in BANDS}
    bands_file = corner.workdir / "vco_bands.csv"
    bands.write_bands(bands_file, CONTROL, {code: [f / 1e6 for f in table[code]] for code in BANDS}, 2)
    try:
        bands.plot(bands_file, corner.workdir / "vco_tuning.png", corner.name)
    except ValueError as error:
        raise BenchError(f"tuning plot: {error}") from error

    every = np.array([table[code] for code in BANDS]) / 2
    overlap, pair = band_overlap(table)
    low, high = KVCO_POINTS
    gain = 2 * (outcomes[(MIDDLE_BAND, high, True)][0] - outcomes[(MIDDLE_BAND, low, True)][0]) / (high - low)
    power = outcomes[(MIDDLE_BAND, CONTROL[1], True)][1]

    # GAIN OVER THE LOCK SPAN AND MONOTONIC REACH
    curves = {}
    for code in DENSE_BANDS:
        levels = grid(corner.vdd)
        curves[code] = (np.array(levels), np.array([2 * outcomes[(code, control, True)][0] for control in levels]))
    search = SEARCH_TAP * corner.vdd
    (spread_band, spread), (monotonic_band, monotonic), spans = dense_figures(curves, table, search)
    dense = ["band,vctrl_v,f_mhz"]
    dense += [f"{code},{control:.3f},{f / 1e6:.3f}" for code, (levels, frequencies) in curves.items()
              for control, f in zip(levels, frequencies)]
    (corner.workdir / "vco_dense.csv").write_text("\n".join(dense) + "\n")

    # RIPPLE IN LOCK
    (code, control), swing, harmonic = worst_ripple(
        [((code, control), *outcomes[(code, control, False)]) for code in RIPPLE_BANDS for control in CONTROL])

    print(f"worst overlap between bands {pair} and {pair + 1}", file=sys.stderr)
    print(f"largest vctrl ripple in band {code} from {control} V", file=sys.stderr)
    for band, (start, stop, clipped) in spans.items():
        print(f"band {band}: lock span {start:.3f} to {stop:.3f} V around the search tap at {search:.3f} V"
              + (", clipped at the end of the curve" if clipped else ""), file=sys.stderr)
    print(f"largest gain spread in band {spread_band}; the slope keeps its sign down to {monotonic:.3f} V "
          f"in band {monotonic_band}", file=sys.stderr)
    figure("lo_min_mhz", every.min() / 1e6)
    figure("lo_max_mhz", every.max() / 1e6)
    figure("overlap_min_pct", overlap)
    figure("kvco_mid_mhz_per_v", gain / 1e6)
    figure("kvco_spread_pct", spread)
    figure("vctrl_monotonic_min_v", monotonic)
    figure("vco_power_mw", power[0] * 1e3)
    figure("div2_power_mw", power[1] * 1e3)
    figure("lo_buffer_power_mw", power[2] * 1e3)
    figure("vctrl_ripple_mv", swing * 1e3)
    figure("vctrl_ripple_harmonic", harmonic)
