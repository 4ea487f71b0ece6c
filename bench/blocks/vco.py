import concurrent.futures
import pathlib
import re
import sys

import numpy as np

import edges
from common import ROOT, STANDARD_CELLS, BenchError, figure, ngspice, read_columns

BANDS = range(16)
CONTROL = (0.4, 0.85, 1.3)
MIDDLE_BAND = 8
KVCO_POINTS = (0.75, 0.95)
STOP_NS = 44.0
SKIP_NS = 20.0
SETTLED = 5e-4                 # largest change between the two halves of the window
STEP_PS = 9.0                  # 50 steps a cycle up to 2.2 GHz
PROCESSES = 2
CELLS = ("coil_pi", "lc_vco", "div2", "lo_buffer")
CLOCK_LOADS = ("prescaler45", "freq_counter")


# MEASUREMENTS

def frequency(time, value, threshold, skip, minimum_cycles=10):
    """Mean frequency over the whole cycles after skip, from interpolated rising crossings."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise BenchError("waveform has no usable samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("waveform holds non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise BenchError("waveform time does not increase")
    keep = time >= skip
    crossings = edges.crossings(time[keep], value[keep], threshold)
    if crossings.size < minimum_cycles + 1:
        raise BenchError(f"only {crossings.size} rising crossings of {threshold:.3g} after {skip:.3g} s")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def average(time, value):
    area = np.sum((value[1:] + value[:-1]) * np.diff(time)) / 2
    return area / (time[-1] - time[0])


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
        lines.append(f".include {STANDARD_CELLS}\n")
    return "".join(lines)


def deck(corner, code, points, stem):
    bits = "\n".join(
        f"Vband{k} band{k}_src 0 dc {{{(code >> k) & 1}*vdd}}\n"
        f"XRband{k} band{k}_src band{k} 0 sky130_fd_pr__res_high_po W=1 L=1 mult=1 m=1"
        for k in range(4))
    netlist = pathlib.Path(corner.netlist).read_text()
    for cell in CLOCK_LOADS:
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if subcircuit(netlist, cell) is None and path.exists():
            netlist += "\n" + path.read_text()
    loads = "\n".join(clock_load(netlist, cell, cell) for cell in CLOCK_LOADS)
    runs = []
    for k, control in enumerate(points):
        runs.append(f"alter vcontrol dc = {control}\n"
                    f"tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p\n"
                    f"wrdata {stem}_{k}.txt v(out) v(clk_b) i(vvco) i(vdiv) i(vbuf)\n")
    return f"""* VCO band {code}
{includes(corner)}
Vvco vdd_vco 0 dc {{vdd}}
Vdiv vdd_div 0 dc {{vdd}}
Vbuf vdd_buf 0 dc {{vdd}}
Vlogic vlogic 0 dc {{vdd}}

* control voltage as the forced filter presents it, through its switch and buffer
Vcontrol control_src 0 dc {points[0]}
XR3 control_src vctrl 0 sky130_fd_pr__res_high_po W=1 L=2.5 mult=1 m=1
XC3 vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1

* static logic inputs through a buffer's output resistance
{bits}
Ven en_src 0 dc {{vdd}}
XRen en_src en 0 sky130_fd_pr__res_high_po W=1 L=1 mult=1 m=1

* path under test
Xvco vctrl band0 band1 band2 band3 en tankp tankn clk clk_b vdd_vco 0 lc_vco
Xdiv clk_b lo lo_b vdd_div 0 div2
Xbuf lo out vdd_buf 0 lo_buffer

* clock inputs of the prescaler and the frequency counter
{loads}

* lo_b and the mixer
Xcomplement lo_b 0 0 vlogic vlogic complement sky130_fd_sc_hd__inv_1
XCmixer out 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1

* estimated wire loads
Cwire_clk clk 0 11f
Cwire_clkb clk_b 0 6f
Cwire_out out 0 11f

* Start-up kick: 40 mV across the tank leaves about 7 mA in the coil after the operating point,
* close to the final swing. A larger step stalls the time step in the first nanosecond.
.ic v(tankp)=0.67 v(tankn)=0.63
.option method=trap

.control
set num_threads=1
set wr_vecnames=0
{"".join(runs)}quit
.endc
.end
"""


def load_waveform(path, count):
    try:
        return read_columns(path, count)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable waveform ({error})") from error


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


def simulate(corner, code, points):
    stem = f"vco_band{code}"
    ngspice(deck(corner, code, points, stem), stem, corner)
    results = []
    for k, control in enumerate(points):
        time, (out, clock, *currents) = load_waveform(corner.workdir / f"{stem}_{k}.txt", 5)
        try:
            lo, power = analyse(time, out, clock, currents, corner.vdd, SKIP_NS * 1e-9)
        except BenchError as error:
            raise BenchError(f"band {code} at {control} V: {error}") from error
        results.append((control, lo, power))
    return code, results


# BENCH

def run(corner):
    middle = tuple(sorted(CONTROL + KVCO_POINTS))
    jobs = [(MIDDLE_BAND, middle)] + [(code, CONTROL) for code in BANDS if code != MIDDLE_BAND]
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = [pool.submit(simulate, corner, code, points) for code, points in jobs]
        outcomes = dict(future.result() for future in futures)

    table = {}
    for code in BANDS:
        measured = {control: 2 * lo for control, lo, _ in outcomes[code]}
        table[code] = tuple(measured[control] for control in CONTROL)
    middle_vco = {control: (2 * lo, power) for control, lo, power in outcomes[MIDDLE_BAND]}
    low, high = KVCO_POINTS
    gain = (middle_vco[high][0] - middle_vco[low][0]) / (high - low)
    power = middle_vco[CONTROL[1]][1]

    rows = ["band,f_0.40_mhz,f_0.85_mhz,f_1.30_mhz"]
    rows += [f"{code}," + ",".join(f"{f / 1e6:.3f}" for f in table[code]) for code in BANDS]
    (corner.workdir / "vco_bands.csv").write_text("\n".join(rows) + "\n")

    every = np.array([table[code] for code in BANDS]) / 2
    overlap, pair = band_overlap(table)
    print(f"worst overlap between bands {pair} and {pair + 1}", file=sys.stderr)
    figure("lo_min_mhz", every.min() / 1e6)
    figure("lo_max_mhz", every.max() / 1e6)
    figure("overlap_min_pct", overlap)
    figure("kvco_mid_mhz_per_v", gain / 1e6)
    figure("vco_power_mw", power[0] * 1e3)
    figure("div2_power_mw", power[1] * 1e3)
    figure("lo_buffer_power_mw", power[2] * 1e3)
