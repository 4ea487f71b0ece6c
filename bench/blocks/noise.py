"""Noise sources of the synthesizer, estimated from transients and from .noise at frozen bias points."""
import concurrent.futures
import pathlib
import re
import resource
import sys
import time as clock

import numpy as np

import edges
from blocks import detector, vco
from common import ROOT, BenchError, figure, run_ngspice

PROCESSES = 3
BOLTZMANN = 1.380649e-23

# VCO AT THE 1/20 CHANNEL
BAND = 7                       # 1712 MHz at 0.85 V at tt; 1/20 locks in band 7 at 0.98 V
CONTROL = 0.85
F_GUESS = 1.704e9              # only spaces the kicks; every phase is read back from the run
KICKS = 20
KICK_SPACING = 8               # whole cycles between kicks, plus 1/KICKS of a cycle
KICK_CURRENT = 6.67e-3         # 13 fC a kick, under 5 mrad at the tank's most sensitive phase
KICK_EDGE = 1e-12
KICK_WIDTH = 1e-12
FIRST_KICK = 6e-9              # the tank swing settles within 5 ns of the start
VCO_STEP = 3e-12               # about 200 steps a cycle
BEFORE = 3                     # crossings fitted before a kick
SKIP = 2                       # crossings left out after it while the swing recovers
AFTER = 4
HARMONICS = 6
BIAS_PHASES = 16
TANK_NODES = ("tankp", "tankn", "xvco.top")
OFFSETS = np.logspace(3, 8, 51)
FLICKER_HZ = 10e3
WHITE_HZ = 1e9                 # white density of the edge nodes, far above their flicker corners

# DETECTOR, DIVIDER AND PUMP
T_REF = 10e-9
Q = 20
CODE = 175
STATIC_LAG = 67e-12            # static lag of the whole loop at tt (bench loop, CI run, schematic)
EDGE_STEP = 5e-12              # the edges themselves hold the time step far shorter
DETECTOR_EDGE = 3e-9           # first reference edge, 50 % point of ref_in; the start is an operating point
DETECTOR_STOP = 6e-9
DIVIDER_FROM = 12e-9           # the divider output edge analysed is the first after this
DIVIDER_STOP = 24e-9
CP_LEVEL = 0.9
DETECTOR_CELLS = ("ref_buffer", "gate_mux", "change_flop", "pfd", "charge_pump")
PUMP_OFFSETS = np.logspace(3, 8, 26)

RAILS = {"0", "vdd", "vss", "vdd_vco", "vdd_div", "vdd_buf", "vlogic", "vbench"}
WINDOW = 2e-9                  # span around an edge for its swing and its launching input
LEAVE = 0.1                    # fraction of the swing at which a node leaves its rail


class Waves(dict):
    """Transient vectors by node name, with the time axis under 'time'."""

    def voltage(self, node):
        key = f"v({node})"
        if key not in self:
            raise BenchError(f"node {node} was not saved in the transient")
        return self[key]


# RAW FILES

def read_raw(path):
    """Read an ngspice binary raw file of one real plot into Waves."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace")
    variables = re.search(r"^No\. Variables:\s*(\d+)", header, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)", header, re.MULTILINE)
    if not variables or not points or "\nVariables:" not in header or "Flags: real" not in header:
        raise BenchError(f"{path}: garbled raw header")
    count, rows = int(variables.group(1)), int(points.group(1))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", header.split("\nVariables:")[1], re.MULTILINE)
    if len(names) != count or rows < 2:
        raise BenchError(f"{path}: {len(names)} names for {count} variables, {rows} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * rows:
        raise BenchError(f"{path}: {len(body)} bytes for {rows} points of {count} variables")
    table = np.frombuffer(body, dtype="<f8", count=count * rows).reshape(rows, count)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: non-finite samples")
    waves = Waves((name.lower(), table[:, k].copy()) for k, name in enumerate(names))
    if "time" not in waves or np.any(np.diff(waves["time"]) <= 0):
        raise BenchError(f"{path}: no increasing time axis")
    return waves


def read_density(path):
    """Frequency and output density (V/rtHz) from a wrdata file of onoise_spectrum."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no noise density file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable noise density ({error})") from error
    if table.shape[1] != 2 or table.shape[0] < 2:
        raise BenchError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected 2 columns")
    frequency, density = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(table)) and np.all(np.diff(frequency) > 0) and np.all(density >= 0)):
        raise BenchError(f"{path}: noise density is not finite, positive and sorted")
    return frequency, density


def density_at(frequency, density, at):
    """Current density (A^2/Hz) at a frequency, log-interpolated in a sweep of V/rtHz through 1 ohm."""
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:.3g} Hz lies outside the noise sweep")
    power = np.maximum(density, 1e-40) ** 2
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(power))))


# IMPULSE SENSITIVITY

def phase_steps(crossings, kick_times, before=BEFORE, skip=SKIP, after=AFTER):
    """Phase of each kick in the cycle (0 to 1) and the phase step it left (rad).

    Each kick is fitted on its own: the crossings before it and those after it, the first skip
    of them left out, share a period and a slow drift, and differ by a time shift. A kick that
    advances the oscillation moves the later crossings earlier and gives a positive step."""
    crossings = np.asarray(crossings, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if crossings.ndim != 1 or crossings.size < before + skip + after or np.any(np.diff(crossings) <= 0):
        raise BenchError("too few or unordered crossings for the kick fits")
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise BenchError("no kicks or unordered kick times")
    phases, steps = [], []
    settled = 0
    for kick in kick_times:
        first = int(np.searchsorted(crossings, kick))
        if first - before < 0 or first + skip + after > crossings.size:
            raise BenchError(f"kick at {kick:.4g} s has too few crossings around it")
        if first - before < settled:
            raise BenchError(f"kick at {kick:.4g} s follows the one before too closely")
        index = np.r_[np.arange(-before, 0), np.arange(skip, skip + after)].astype(float)
        times = crossings[first + index.astype(int)]
        columns = np.column_stack([np.ones_like(index), index, index ** 2, (index >= 0).astype(float)])
        (start, period, drift, shift), *_ = np.linalg.lstsq(columns, times, rcond=None)
        if not period > 0:
            raise BenchError(f"no period in the fit around the kick at {kick:.4g} s")
        last = start - period + drift
        phases.append(((kick - last) / period) % 1.0)
        steps.append(-2 * np.pi * shift / period)
        settled = first + skip
    return np.array(phases), np.array(steps)


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients (mean, cos 1, sin 1, cos 2, ...) of a Fourier series through samples over a cycle."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    harmonics = min(harmonics, (phases.size - 1) // 2)
    if harmonics < 1 or phases.shape != values.shape or not np.all(np.isfinite(values)):
        raise BenchError("too few or unusable samples for a Fourier fit")
    coefficients, *_ = np.linalg.lstsq(fourier_columns(phases, harmonics), values, rcond=None)
    return coefficients


def fourier_columns(phases, harmonics):
    columns = [np.ones_like(phases)]
    for m in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * m * phases), np.sin(2 * np.pi * m * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    return fourier_columns(phases, (len(coefficients) - 1) // 2) @ coefficients


def vco_phase_noise(offsets, sensitivity, white, flicker, coil, flicker_hz=FLICKER_HZ, tail=None):
    """SSB phase noise (dBc/Hz) of a differential tank and its 1/f^3 corner (Hz).

    sensitivity holds h(phi) = dphi/dq at tankp (rad/C) at the bias phases, which span one
    cycle evenly; white holds the device current density (A^2/Hz) into tankp at those phases,
    and flicker one row for each flicker source into tankp, at flicker_hz. A source's flicker is
    correlated over the cycle, so it adds as its mean weighted by h; different sources add in
    power. coil is the coil's white density, which enters tankp and leaves tankn. tankn sees
    the same at half a cycle later. tail, if given, holds the sensitivity, the white density and
    the flicker density of the tail node's own source at the same phases."""
    h = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    if h.ndim != 1 or h.size < 4 or h.size % 2 or white.shape != h.shape or flicker.shape[1] != h.size:
        raise BenchError("phase noise needs an even number of bias phases, equal for every input")
    if np.any(white < 0) or np.any(flicker < 0) or coil < 0 or not np.all(np.isfinite(h)):
        raise BenchError("phase noise: negative density or non-finite sensitivity")
    opposite = np.roll(h, -h.size // 2)
    white_term = 2 * np.mean(h ** 2 * white) + np.mean((h - opposite) ** 2) * coil
    flicker_term = 2 * np.sum(np.mean(h * np.sqrt(flicker), axis=1) ** 2)
    if tail is not None:
        h_tail, tail_white, tail_flicker = (np.asarray(a, dtype=float) for a in tail)
        if any(a.shape != h.shape for a in (h_tail, tail_white, tail_flicker)):
            raise BenchError("phase noise: the tail source needs the same bias phases")
        if np.any(tail_white < 0) or np.any(tail_flicker < 0) or not np.all(np.isfinite(h_tail)):
            raise BenchError("phase noise: negative tail density or non-finite tail sensitivity")
        white_term += np.mean(h_tail ** 2 * tail_white)
        flicker_term += np.mean(h_tail * np.sqrt(tail_flicker)) ** 2
    offsets = np.asarray(offsets, dtype=float)
    phase_density = (white_term + flicker_term * flicker_hz / offsets) / (2 * np.pi * offsets) ** 2
    corner = flicker_term * flicker_hz / white_term if white_term > 0 else np.inf
    return 10 * np.log10(phase_density / 2), corner


# EDGE JITTER

def edge_jitter(density, window, current):
    """rms time error (s) of an edge from a white current density (A^2/Hz) charging its node.

    The noise charge gathered over the window is sqrt(S*T/2), the same as the density over a
    noise bandwidth of 1/(2T), and the charging current I turns it into time."""
    if not (np.isfinite(density) and np.isfinite(window) and np.isfinite(current)):
        raise BenchError("edge jitter: input is not finite")
    if density < 0 or window <= 0 or current == 0:
        raise BenchError(f"edge jitter: density {density:.3g}, window {window:.3g} s, current {current:.3g} A")
    return float(np.sqrt(density * window / 2) / abs(current))


def path_jitter(jitters):
    jitters = list(jitters)
    if not jitters or not all(np.isfinite(j) and j >= 0 for j in jitters):
        raise BenchError("path jitter: no stages or an unusable stage")
    return float(np.sqrt(np.sum(np.square(jitters))))


def worst_edge(rising, falling):
    if not (np.isfinite(rising) and np.isfinite(falling)) or rising < 0 or falling < 0:
        raise BenchError("worst edge: unusable jitter")
    return max(rising, falling)


def swing(time, value, at, span=WINDOW):
    inside = (time > at - span) & (time < at + span)
    if np.count_nonzero(inside) < 4:
        raise BenchError(f"too few samples around {at:.4g} s")
    low, high = value[inside].min(), value[inside].max()
    return low, high


def last_crossing(time, value, before, span=WINDOW, least=0.3):
    """Latest crossing of the node's mid swing before a moment, or None if it did not switch."""
    low, high = swing(time, value, before, span)
    if high - low < least:
        return None
    inside = (time > before - span) & (time <= before)
    level = (low + high) / 2
    times = np.concatenate([edges.crossings(time[inside], value[inside], level, rising)
                            for rising in (True, False)])
    return times.max() if times.size else None


def leave_time(time, value, crossing):
    """Moment before a crossing at which the node left its rail by LEAVE of its swing."""
    low, high = swing(time, value, crossing)
    rising = np.interp(crossing + 1e-12, time, value) > np.interp(crossing - 1e-12, time, value)
    earlier = time < crossing
    if rising:
        outside = np.nonzero(earlier & (value < low + LEAVE * (high - low)))[0]
    else:
        outside = np.nonzero(earlier & (value > high - LEAVE * (high - low)))[0]
    if outside.size == 0:
        raise BenchError(f"edge at {crossing:.4g} s never left its rail")
    return time[outside[-1]]


# NETLISTS

def joined_lines(text):
    lines = []
    for line in text.splitlines():
        line = re.sub(r"'[^']*'", "0", line.split(";")[0]).rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuits(texts):
    cells = {}
    for text in texts:
        name = None
        for line in joined_lines(text):
            fields = line.split()
            if fields[0].lower() == ".subckt":
                name = fields[1].lower()
                cells[name] = ([f.lower() for f in fields[2:] if "=" not in f], [])
            elif fields[0].lower() == ".ends":
                name = None
            elif name:
                cells[name][1].append(line)
    return cells


def instance_cell(fields):
    plain = [f for f in fields[1:] if "=" not in f]
    return plain[-1].lower(), [f.lower() for f in plain[:-1]]


def flatten(deck_text, cells):
    """Transistors and resistors of the deck's instances as (kind, name, nodes) with flat node names."""
    devices = []

    def expand(lines, prefix, ports):
        def net(node):
            node = node.lower()
            if node in ports:
                return ports[node]
            return node if node in ("0", "gnd") or not prefix else prefix + node
        for line in lines:
            fields = line.split()
            kind = fields[0][0].lower()
            if kind == "x":
                cell, nodes = instance_cell(fields)
                name = prefix + fields[0].lower()
                if cell in cells:
                    formal, body = cells[cell]
                    if len(formal) != len(nodes):
                        raise BenchError(f"{name}: {len(nodes)} nodes for {cell} of {len(formal)} ports")
                    expand(body, name + ".", {f: net(n) for f, n in zip(formal, nodes)})
                elif "fet" in cell:
                    devices.append(("fet", name, [net(n) for n in nodes[:4]]))
                elif "res" in cell:
                    devices.append(("res", name, [net(n) for n in nodes[:2]]))
            elif kind in "rl":
                devices.append(("res", prefix + fields[0].lower(), [net(n) for n in fields[1:3]]))

    expand(joined_lines(deck_text), "", {})
    return devices


def stage_inputs(devices, node):
    """Nodes that set the current into a node: gates of its transistors and logic nodes on their far side."""
    gates = {d[2][1] for d in devices if d[0] == "fet"}
    inputs = set()
    for kind, _, nodes in devices:
        if kind == "fet" and node in (nodes[0], nodes[2]):
            inputs.add(nodes[1])
            other = nodes[2] if nodes[0] == node else nodes[0]
            if other in gates:
                inputs.add(other)
        elif kind == "res" and node in nodes:
            inputs.add(nodes[1] if nodes[0] == node else nodes[0])
    return sorted(inputs - RAILS - {node})


def device_nodes(devices, prefixes):
    nodes = set()
    for _, name, terminals in devices:
        if any(name.startswith(prefix) for prefix in prefixes):
            nodes.update(terminals)
    return sorted(nodes - RAILS)


def trace(waves, devices, output, crossing, stop, depth=24):
    """Stages from a block's input to its output edge, as (node, crossing time), output last.

    Going back from the output, the launching input of each stage is the input that switched
    last before the stage's own crossing."""
    time = waves["time"]
    path = [(output, crossing)]
    node, moment = output, crossing
    for _ in range(depth):
        launched = []
        for candidate in stage_inputs(devices, node):
            key = f"v({candidate})"
            if key not in waves:
                continue
            last = last_crossing(time, waves[key], moment)
            if last is not None and last < moment:
                launched.append((last, candidate))
        if not launched:
            raise BenchError(f"no input of {node} switched before {moment:.4g} s")
        moment, node = max(launched)
        if node == stop:
            return path[::-1]
        path.append((node, moment))
    raise BenchError(f"no path from {stop} to {output} within {depth} stages")


def frozen_point(waves, devices, node, moment):
    """Held node voltages for the stage driving node, at the moment it crosses."""
    held = {node: float(np.interp(moment, waves["time"], waves.voltage(node)))}
    for other in stage_inputs(devices, node):
        if f"v({other})" in waves:
            held[other] = float(np.interp(moment, waves["time"], waves[f"v({other})"]))
    return held


# RUNS

def hold_include(nodes, snapshots, outputs):
    """Held sources on every node, the values of each frozen point, and the output of each."""
    lines = []
    for j, node in enumerate(nodes):
        lines += [f"vhold_{j} {node} 0 dc 0", f"hsense_{j} sense_{j} 0 vhold_{j} 1"]
    lines += [".control", "let transient = 0", f"let points = {len(snapshots)}", f"let nodes = {len(nodes)}"]
    # Each value is bracketed, because compose reads "0.75 -0.01" as one difference.
    lines += [f"compose point_{k} values " + " ".join(f"({snapshot[node]:.6g})" for node in nodes)
              for k, snapshot in enumerate(snapshots)]
    lines += ["compose outputs values " + " ".join(str(nodes.index(output)) for output in outputs), ".endc"]
    return "\n".join(lines) + "\n"


def transient_include(saved, stop, step):
    return (".save " + " ".join(f"v({node})" for node in saved) + "\n"
            f".control\nlet transient = 1\nset step={step:.4g}\nset stop={stop:.6g}\n.endc\n")


def run_point(deck, folder, shared, include):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("density_*"), *folder.glob("flicker_*"), *folder.glob("*.raw"),
                  *folder.glob("noise_density.txt")]:
        stale.unlink()
    (folder / "corner.inc").write_text(shared)
    (folder / "run.inc").write_text(include)
    return run_ngspice(ROOT / "bench" / deck, folder, folder / "ngspice.out", f"{deck} in {folder}")


def frozen_batch(deck, folder, shared, parameters, waves, points):
    """Charging current (A) and current density (frequency, V/rtHz through 1 ohm) at frozen points.

    points holds (moment, output, nodes). Every node that any point holds is held at every
    point, at its transient value at that point's moment, so that one run serves them all."""
    nodes = sorted(set(node for _, output, held in points for node in held) | {p[1] for p in points})
    time = waves["time"]
    snapshots = [{node: float(np.interp(moment, time, waves.voltage(node))) for node in nodes}
                 for moment, _, _ in points]
    include = parameters + hold_include(nodes, snapshots, [output for _, output, _ in points])
    text = run_point(deck, folder, shared, include)
    currents = dict(re.findall(r"^hold_current_(\d+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE))
    results = []
    for k in range(len(points)):
        if str(k) not in currents:
            raise BenchError(f"{deck} in {folder}: no hold current for point {k}")
        frequency, density = read_density(pathlib.Path(folder) / f"density_{k}")
        results.append((float(currents[str(k)]), frequency, density))
    return results


def kick_parameters(tank=0.0, tail=0.0):
    period = (KICK_SPACING + 1 / KICKS) / F_GUESS
    return (f".param kick_tank={tank:.6g} kick_tail={tail:.6g} kick_start={FIRST_KICK:.6g}"
            f" kick_edge={KICK_EDGE:.4g} kick_width={KICK_WIDTH:.4g} kick_period={period:.9g}\n"), period


def kick_moments(period):
    """Charge centroid of every kick in the train."""
    return FIRST_KICK + KICK_EDGE + KICK_WIDTH / 2 + period * np.arange(KICKS)


def corner_text(corner, cells, parents=False):
    """Models and cells, any of cells that the corner's netlist lacks, and with parents the
    gated_detector and the kit buffer.

    The buffer is copied alone, because reading the whole standard-cell library costs seconds
    a run."""
    text = corner.preamble()
    present = vco.defined_cells(corner.netlist)
    for cell in cells:
        if cell not in present:
            path = ROOT / "build" / "netlist" / f"{cell}.spice"
            if not path.exists():
                raise BenchError(f"no netlist for {cell}; run make netlists")
            text += f".include {path}\n"
    if parents:
        text += detector.parent_netlist(corner) + detector.buffer_cell()
    return text


def coil_density(corner, frequency):
    """White current density of the coil's series resistance shorted at the tank nodes (A^2/Hz)."""
    text = corner.netlist.read_text()
    if vco.subcircuit(text, "coil_pi") is None:
        text = (ROOT / "build" / "netlist" / "coil_pi.spice").read_text()
    inductance = re.search(r"^L1 \S+ \S+ '([\d.]+)n\*coil_scale'", text, re.MULTILINE)
    resistance = re.search(r"^R1 \S+ \S+ '([\d.]+)\*coil_scale'", text, re.MULTILINE)
    if not inductance or not resistance:
        raise BenchError("coil_pi no longer has its L1 and R1 lines")
    l_coil = float(inductance.group(1)) * 1e-9 * corner.coil_scale
    r_coil = float(resistance.group(1)) * corner.coil_scale
    kelvin = corner.temp + 273.15
    return 4 * BOLTZMANN * kelvin * r_coil / (r_coil ** 2 + (2 * np.pi * frequency * l_coil) ** 2)


def deck_devices(corner, deck_text):
    """Flat devices of a deck, from the corner's cells over those that make builds."""
    texts = [path.read_text() for path in sorted((ROOT / "build" / "netlist").glob("*.spice"))]
    return flatten(deck_text, subcircuits(texts + [corner.netlist.read_text()]))


def parallel(jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        return list(pool.map(lambda job: job(), jobs))


# VCO AND LO PATH

def vco_context(corner):
    """Devices, corner text and frozen-point parameters of the VCO deck, and the kick spacing."""
    devices = deck_devices(corner, (ROOT / "bench" / "noise_vco.sp").read_text())
    bits = " ".join(f"band{k}={(BAND >> k) & 1}" for k in range(4))
    base = f".param {bits} control={CONTROL}\n"
    frozen, period = kick_parameters()
    return devices, vco.corner_include(corner), base, base + frozen, period


def vco_kicks(corner, folder, context, node):
    """Kicked transient of the VCO deck, the kicks into tankp ("tank") or the tail node ("tail")."""
    devices, shared, base, _, period = context
    kicks, _ = kick_parameters(**{node: KICK_CURRENT})
    stop = FIRST_KICK + (KICKS + 1) * period
    saved = set(TANK_NODES) | set(device_nodes(devices, ("xdiv.", "xbuf."))) | {"clk_b", "out", "lo"}
    run_point("noise_vco.sp", folder, shared, base + kicks + transient_include(sorted(saved), stop, VCO_STEP))
    return read_raw(folder / "noise_vco.raw")


def sensitivity(waves, period):
    """Fourier coefficients of h = dphi/dq (rad/C) from a kicked transient, and the tank's crossings."""
    crossings = edges.crossings(waves["time"], waves.voltage("tankp") - waves.voltage("tankn"), 0.0)
    phases, steps = phase_steps(crossings, kick_moments(period))
    return fourier_fit(phases, steps / (KICK_CURRENT * (KICK_WIDTH + KICK_EDGE))), crossings


def bias_points(crossings):
    """Moments of BIAS_PHASES evenly spread phases in the last whole cycle before the first kick."""
    quiet = crossings[crossings < FIRST_KICK]
    if quiet.size < 2:
        raise BenchError("no whole tank cycle before the first kick")
    start, cycle = quiet[-2], quiet[-1] - quiet[-2]
    bias = np.arange(BIAS_PHASES) / BIAS_PHASES
    return bias, start + bias * cycle, cycle


def core_columns(folder, index, frequency_vco):
    """Densities (A^2/Hz) from one frozen point's device columns: flicker of M1 and M3 at
    FLICKER_HZ, and the whole of M1 and M2 at the VCO frequency and at FLICKER_HZ."""
    path = pathlib.Path(folder) / f"flicker_{index}"
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: no device densities ({error})") from error
    if table.shape[1] != 8 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: {table.shape[1]} columns, expected 8")
    frequency = table[:, 0]
    flicker = [density_at(frequency, table[:, k], FLICKER_HZ) for k in (1, 3)]
    pair = [sum(density_at(frequency, table[:, k], at) for k in (5, 7)) for at in (frequency_vco, FLICKER_HZ)]
    return flicker, pair


def vco_result(corner, folder, tank, tail, bias, cycle, results):
    """Phase noise from the two sensitivities and the frozen points, tankp ones first, then the tail node's."""
    frequency_vco = 1 / cycle
    coil_white = coil_density(corner, frequency_vco)
    coil_low = coil_density(corner, FLICKER_HZ)
    count = len(bias)
    white, flicker, tail_white, tail_flicker = [], [], [], []
    for k, (_, frequency, density) in enumerate(results[:count]):
        core, _ = core_columns(folder, k, frequency_vco)
        device = max(density_at(frequency, density, frequency_vco) - coil_white, 0.0)
        low = density_at(frequency, density, FLICKER_HZ) - coil_low
        white.append(device)
        flicker.append(core + [max(low - device - sum(core), 0.0)])

    # the tail's own share: the current into the tail node less that of the pair above it
    for k, (_, frequency, density) in enumerate(results[count:2 * count], start=count):
        _, (pair_white, pair_low) = core_columns(folder, k, frequency_vco)
        own = max(density_at(frequency, density, frequency_vco) - pair_white, 0.0)
        tail_white.append(own)
        tail_flicker.append(max(density_at(frequency, density, FLICKER_HZ) - pair_low - own, 0.0))
    h = fourier_value(tank, bias)
    h_tail = fourier_value(tail, bias)
    dbc, corner_hz = vco_phase_noise(OFFSETS, h, white, np.transpose(flicker), coil_white,
                                     tail=(h_tail, tail_white, tail_flicker))
    return {"offset_hz": OFFSETS.tolist(), "dbc_hz": dbc.tolist()}, corner_hz, frequency_vco, h, h_tail


def edge_stages(waves, devices, output, crossing, stop):
    """Frozen points of every stage from stop to output, as (moment, node, held nodes), and their windows."""
    time = waves["time"]
    points, windows = [], []
    for node, moment in trace(waves, devices, output, crossing, stop):
        windows.append((node, moment - leave_time(time, waves.voltage(node), moment)))
        points.append((moment, node, tuple(frozen_point(waves, devices, node, moment))))
    return points, windows


def stage_jitters(stages, results):
    """White jitter of every stage (s), and the time-error density (s^2/Hz) of its flicker at FLICKER_HZ.

    A current far slower than the edge shifts it by i T / I, so the flicker excess over the
    white density is scaled by (T/I)^2."""
    jitters = []
    for (node, window), (current, frequency, density) in zip(stages, results):
        white = density_at(frequency, density, WHITE_HZ)
        excess = max(density_at(frequency, density, FLICKER_HZ) - white, 0.0)
        jitters.append((node, edge_jitter(white, window, current), excess * (window / current) ** 2))
    return jitters


def split(groups, results):
    """(name, windows, results) for consecutive groups of stages run in one batch."""
    rows, start = [], 0
    for name, windows in groups:
        rows.append((name, windows, results[start:start + len(windows)]))
        start += len(windows)
    if start != len(results):
        raise BenchError(f"{len(results)} frozen points for {start} stages")
    return rows


def output_edge(waves, node, after, rising):
    time = waves["time"]
    value = waves.voltage(node)
    low, high = swing(time, value, after + WINDOW)
    found = edges.crossings(time, value, (low + high) / 2, rising)
    found = found[found > after]
    if found.size == 0:
        raise BenchError(f"no {'rising' if rising else 'falling'} edge of {node} after {after:.4g} s")
    return float(found[0])


# DETECTOR, DIVIDER AND PUMP

def detector_runs(corner, folder, code=CODE):
    deck = "noise_detector.sp"
    text = (ROOT / "bench" / deck).read_text()
    devices = deck_devices(corner, text)
    shared = corner_text(corner, DETECTOR_CELLS + ("bias",), parents=True)
    base = (f".param ref_edge={DETECTOR_EDGE:.6g} lag={STATIC_LAG:.6g}\n"
            + "".join(f".param code{k}={(code >> k) & 1}\n" for k in range(8)))
    saved = device_nodes(devices, ("xdet.",)) + ["ref_in", "div", "up", "dn"]
    run_point(deck, folder / "transient", shared,
              base + transient_include(sorted(set(saved)), DETECTOR_STOP, EDGE_STEP))
    return read_raw(folder / "transient" / "noise_detector.raw"), devices, shared, base


def divider_runs(corner, folder):
    deck = "noise_divider.sp"
    text = (ROOT / "bench" / deck).read_text()
    devices = deck_devices(corner, text)
    shared = corner_text(corner, ("prescaler45", "counters", "ref_buffer"))
    base = f".param f_clock={F_GUESS:.6g}\n"
    saved = device_nodes(devices, ("xpre.", "xcnt.")) + ["clk", "div"]
    run_point(deck, folder / "transient", shared,
              base + transient_include(sorted(set(saved)), DIVIDER_STOP, EDGE_STEP))
    return read_raw(folder / "transient" / "noise_divider.raw"), devices, shared, base


def pulse_width(waves, node, after):
    time = waves["time"]
    value = waves.voltage(node)
    rise = output_edge(waves, node, after, True)
    fall = edges.crossings(time, value, (value.min() + value.max()) / 2, rising=False)
    fall = fall[fall > rise]
    if fall.size == 0:
        raise BenchError(f"{node} never falls after {rise:.4g} s")
    return float(fall[0] - rise), rise


def pump_density(corner, folder, code=CODE):
    parameters = "".join(f".param code{k}={(code >> k) & 1}\n" for k in range(8))
    parameters += f".param cp_level={CP_LEVEL}\n"
    text = run_point("noise_pump.sp", folder / "pump", corner_text(corner, ("charge_pump", "bias")), parameters)
    match = re.search(r"^hold_current = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError("noise_pump.sp: no held cp current printed")
    frequency, density = read_density(folder / "pump" / "noise_density.txt")
    return float(match.group(1)), [density_at(frequency, density, f) for f in PUMP_OFFSETS]


# ESTIMATE

def noise_sources(corner, folder, code=CODE):
    """Noise sources of the loop at one corner, every figure an estimate.

    VCO. A train of KICKS charge kicks dq into tankp, spaced KICK_SPACING + 1/KICKS cycles so
    that they walk once across the cycle, gives the impulse sensitivity in Hajimiri's form,

        h(phi) = dphi/dq = Gamma(phi)/q_max,

    where dphi is read from the tank's zero crossings a few cycles after each kick against those
    before it, and h is fitted by a Fourier series. At BIAS_PHASES bias points of one undisturbed
    cycle, .noise with tankp, tankn and the tail node held at their transient values gives the
    current density S(phi, f) into tankp. The coil's own density S_c is taken out of it and
    counted apart, because it enters tankp and leaves tankn. With tankn half a cycle later,

        S_phi(f) = [2 <h^2 S_w> + <(h(phi) - h(phi + 1/2))^2> S_c] / (2 pi f)^2
                 + 2 sum_k <h sqrt(S_fl,k)>^2 (f_fl / f) / (2 pi f)^2,
        L(f) = 10 log10(S_phi(f) / 2),

    with S_w the white density at the VCO frequency, <> the mean over the cycle, and S_fl,k the
    flicker density at f_fl = FLICKER_HZ of source k, taken as 1/f: M1 and M3 each from their
    own .noise contribution, and the rest of the excess over the white level as one more source.
    The first term is the 1/f^2 region (Gamma_rms), the second the 1/f^3 region (Gamma_dc, with
    the noise modulating function of each device). A second train of kicks into the tail node
    (xvco.top) gives h_t, and the tail's own current S_t into that node (the current with the
    tail node held, less that of M1 and M2) adds

        [<h_t^2 S_t,w> + <h_t sqrt(S_t,fl)>^2 (f_fl / f)] / (2 pi f)^2.

    The squaring inverters, the supply and the share of M1 and M2 in the tail node's voltage are
    left out.

    Edges. Each stage on the path to an edge is found from a transient by going back from the
    output to the input that switched last. At the moment its output crosses mid-swing, .noise
    with the stage's output and inputs held at their transient values gives the white current
    density S (at WHITE_HZ) into the output and the charging current I. Over the time T the node
    takes from leaving its rail to the crossing,

        sigma_t^2 = S T / (2 I^2),

    which is the density integrated over a noise bandwidth of 1/(2T) and divided by the slope.
    Stages add in power. The stages' flicker is not in these figures. Its time-error density at
    FLICKER_HZ, (T/I)^2 times the excess over the white density, is given apart among the
    details. The reference edge is ref_in to ref, the divider edge clk to div, and the detector
    edge is the difference of the up and dn edges from ref and from div at the detector (its
    divider buffer, both gate multiplexers and the PFD). lo_edges_s is the worse of the rising
    and falling LO edges from clk_b to the LO buffer's output.

    Pump. .noise of the current into cp held at CP_LEVEL with both halves on at the loop's code and the
    bias block on, and on_fraction is the longer of the up and dn pulses, from edges lagging by
    STATIC_LAG, over the comparison period at q = Q."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # TRANSIENTS
    # The kicked VCO runs are the longest, so the detector, divider and pump runs follow the
    # tail-kick run in its lane.
    context = vco_context(corner)
    tank_waves, (tail_waves, detector_run, divider_run, pump) = parallel([
        lambda: vco_kicks(corner, folder / "vco" / "tank", context, "tank"),
        lambda: (vco_kicks(corner, folder / "vco" / "tail", context, "tail"),
                 detector_runs(corner, folder / "detector", code), divider_runs(corner, folder / "divider"),
                 pump_density(corner, folder, code))])

    # FROZEN POINTS
    devices, shared, _, parameters, period = context
    tank, crossings = sensitivity(tank_waves, period)
    tail, _ = sensitivity(tail_waves, period)
    bias, moments, cycle = bias_points(crossings)
    core = [(moment, "tankp", TANK_NODES) for moment in moments]
    core += [(moment, "xvco.top", TANK_NODES) for moment in moments]
    waves = tank_waves
    after = FIRST_KICK + 2 * KICK_SPACING * period
    lo_rise = edge_stages(waves, devices, "out", output_edge(waves, "out", after, True), "clk_b")
    lo_fall = edge_stages(waves, devices, "out", output_edge(waves, "out", after, False), "clk_b")

    d_waves, d_devices, d_shared, d_parameters = detector_run
    edge_ref = output_edge(d_waves, "ref_in", DETECTOR_EDGE - 1e-9, True)
    reference = edge_stages(d_waves, d_devices, "ref", output_edge(d_waves, "ref", edge_ref, True), "ref_in")
    up = edge_stages(d_waves, d_devices, "up", output_edge(d_waves, "up", edge_ref, True), "ref")
    dn = edge_stages(d_waves, d_devices, "dn", output_edge(d_waves, "dn", edge_ref, True), "div")

    v_waves, v_devices, v_shared, v_parameters = divider_run
    divider = edge_stages(v_waves, v_devices, "div", output_edge(v_waves, "div", DIVIDER_FROM, True), "clk")

    vco_points = core + lo_rise[0] + lo_fall[0]
    detector_points = reference[0] + up[0] + dn[0]
    vco_results, detector_results, divider_results = parallel([
        lambda: frozen_batch("noise_vco.sp", folder / "vco" / "frozen", shared, parameters, waves, vco_points),
        lambda: frozen_batch("noise_detector.sp", folder / "detector" / "frozen", d_shared, d_parameters,
                             d_waves, detector_points),
        lambda: frozen_batch("noise_divider.sp", folder / "divider" / "frozen", v_shared, v_parameters,
                             v_waves, divider[0])])

    # FIGURES
    vco_noise, corner_hz, frequency_vco, h, h_tail = vco_result(
        corner, folder / "vco" / "frozen", tank, tail, bias, cycle, vco_results[:len(core)])
    batches = (split([("lo_rise", lo_rise[1]), ("lo_fall", lo_fall[1])], vco_results[len(core):])
               + split([("ref", reference[1]), ("up", up[1]), ("dn", dn[1])], detector_results)
               + split([("div", divider[1])], divider_results))
    stages = {name: stage_jitters(windows, results) for name, windows, results in batches}
    width_up, _ = pulse_width(d_waves, "up", edge_ref)
    width_dn, _ = pulse_width(d_waves, "dn", edge_ref)
    pump_current, a2 = pump
    white = {name: path_jitter(j for _, j, _ in rows) for name, rows in stages.items()}
    flicker = {name: float(sum(f for _, _, f in rows)) for name, rows in stages.items()}
    return {
        "vco": vco_noise,
        "pump_current": {"offset_hz": PUMP_OFFSETS.tolist(), "a2_hz": a2,
                         "on_fraction": max(width_up, width_dn) / (Q * T_REF)},
        "edges_s": {"reference": white["ref"], "divider": white["div"],
                    "pfd": path_jitter([white["up"], white["dn"]])},
        "lo_edges_s": worst_edge(white["lo_rise"], white["lo_fall"]),
        "run": (f"estimate at {corner.name} from noise_vco.sp (band {BAND}, {CONTROL} V, {KICKS} kicks "
                "on tankp and on the tail node), "
                "noise_detector.sp, noise_divider.sp and noise_pump.sp, schematic"),
        "details": {
            "edge_flicker_s2_hz": {"reference": flicker["ref"], "divider": flicker["div"],
                                   "pfd": flicker["up"] + flicker["dn"],
                                   "lo": max(flicker["lo_rise"], flicker["lo_fall"])},
            "vco_hz": frequency_vco, "flicker_corner_hz": corner_hz,
            "isf_rms": float(np.sqrt(np.mean(h ** 2))), "isf_mean": float(np.mean(h)),
            "tail_isf_rms": float(np.sqrt(np.mean(h_tail ** 2))), "tail_isf_mean": float(np.mean(h_tail)),
            "pump_current_a": pump_current, "pulse_widths_s": (width_up, width_dn), "stages": stages},
    }


def run(corner):
    started = clock.process_time()
    result = noise_sources(corner, corner.workdir / "noise")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    details = result["details"]
    for name, stages in details["stages"].items():
        listed = ", ".join(f"{node} {jitter * 1e15:.1f}" for node, jitter, _ in stages)
        print(f"{name} stages (fs): {listed}", file=sys.stderr)
    offsets = np.log(result["vco"]["offset_hz"])
    for offset in (1e4, 1e5, 1e6, 1e7):
        level = np.interp(np.log(offset), offsets, result["vco"]["dbc_hz"])
        figure(f"vco_dbc_hz_{int(offset / 1e3)}k", float(level))
    figure("vco_mhz", details["vco_hz"] / 1e6)
    figure("vco_flicker_corner_khz", details["flicker_corner_hz"] / 1e3)
    figure("isf_rms_rad_per_pc", details["isf_rms"] * 1e-12)
    figure("isf_mean_rad_per_pc", details["isf_mean"] * 1e-12)
    figure("tail_isf_rms_rad_per_pc", details["tail_isf_rms"] * 1e-12)
    figure("tail_isf_mean_rad_per_pc", details["tail_isf_mean"] * 1e-12)
    pump = result["pump_current"]
    density = np.interp(6, np.log10(pump["offset_hz"]), pump["a2_hz"])
    figure("pump_noise_pa_rthz_1m", float(np.sqrt(density)) * 1e12)
    figure("pump_on_fraction", pump["on_fraction"])
    for name, value in result["edges_s"].items():
        figure(f"edge_{name}_fs", value * 1e15)
    figure("lo_edges_fs", result["lo_edges_s"] * 1e15)
    for name, value in details["edge_flicker_s2_hz"].items():
        figure(f"edge_{name}_flicker_fs2_hz_10k", value * 1e30)
    figure("cpu_s", clock.process_time() - started + children.ru_utime + children.ru_stime)
