"""What the transistor and behavioural loop runs share: the channel, the analog start, the runs'
waveforms, the corner's filter, and the band and code the logic's calibration gives at the corner."""
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from common import ROOT, BenchError, figure, run_deck
import edges
import loop_measure
from blocks import detector, model as model_bench

sys.path.insert(0, str(ROOT))
from model import replay  # noqa: E402

F_REF = 100e6
T_REF = 1 / F_REF
S, Q = 1, 4
NINT = 17
MODULUS = Q * NINT + S
N_MEAN = NINT + S / Q
F_VCO = N_MEAN * F_REF
F_LO = F_VCO / 2
TAP_LOW, TAP_MID, TAP_HIGH = 9 / 36, 16 / 36, 23 / 36   # bias ladder taps, fractions of vdd
GAIN_STEP = 0.1                # either side of the lock point, for the local gain
PUMP_LSB = 4e-6
STEP = 1 / F_VCO / 50          # trap, 50 steps a VCO cycle
RESET_RELEASE = 2e-9
PRESET_STOP = 45e-9            # VCO preset runs: settle, then count
PRESET_WINDOW = 18e-9
PRESET_CYCLES = 25
TANK_KICK = 0.04               # preset runs under uic: differential tank start
KVCO_SIGN = -1                 # varactor well on vctrl: frequency falls as vctrl rises
QUIET = 11e-9                  # averaging window for the filter nodes
BIAS_NODES = {"vbp": "xtop.xdet.xpump.vbp", "vcn": "xtop.xdet.xpump.vcn", "iref": "xtop.iref"}
BIAS_TOLERANCE = 10e-3
BIAS_WINDOW = 2e-9
FILTER_NODES = ("xtop.xfilt.zero", "xtop.cp", "xtop.vctrl")

# Design runs on a machine with fewer cores may run fewer ngspice at a time; CI never sets it.
# Four, so the four ten-cycle runs go at once; the core slots keep the machine from running more
# simulators than cores.
POOL_VARIABLE = "LISFRAC_LOOP_POOL"
POOL = 4

TRIM_SOURCES = (ROOT / "rtl" / "lisfrac_trim.sv", ROOT / "bench" / "trim_driver.sv")
CTRL_SOURCE = ROOT / "rtl" / "lisfrac_ctrl.sv"
TRIM_TIMEOUT = 60              # s, for a run of about 45 clock cycles


def pool_size():
    text = os.environ.get(POOL_VARIABLE, "")
    if not text:
        return POOL
    if not text.isdigit() or not 1 <= int(text) <= POOL:
        raise BenchError(f"{POOL_VARIABLE}={text!r} is not a pool of 1 to {POOL} runs")
    return int(text)


# FILTER AT THE CORNER

@dataclass(frozen=True)
class Network:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float                  # with the VCO's varactor wells at the lock point

    def capacitances(self):
        """C1, C2 and C3 in the order of FILTER_NODES."""
        return dict(zip(FILTER_NODES, (self.c1, self.c2, self.c3)))


def filter_fit(corner):
    """The filter's AC fit at the corner and the varactor wells at both ends of the control range."""
    network, _, _, cwell_low, cwell_high = model_bench.filter_run(corner)
    return network, (cwell_low, cwell_high)


def with_wells(network, wells, level):
    """The fitted network with the wells' capacitance at the lock level added to C3.

    The wells are measured at the two ends of the control range and taken as linear between."""
    values = np.asarray(network, dtype=float)
    low, high = wells
    if values.shape != (5,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError(f"filter network {network} is not five positive values")
    if not (np.isfinite(low) and np.isfinite(high) and low > 0 and high > 0):
        raise BenchError(f"varactor wells {low:g} and {high:g} F are not positive")
    bottom, top = model_bench.WELL_LEVELS
    if not bottom <= level <= top:
        raise BenchError(f"lock level {level:.3f} V is outside the wells' range")
    r1, c1, c2, r3, c3 = values
    return Network(r1, c1, c2, r3, c3 + low + (high - low) * (level - bottom) / (top - bottom))


# RUN INCLUDES

def bits(name, value, count):
    return " ".join(f"{name}{bit}={(value >> bit) & 1}" for bit in range(count))


def initial_conditions(start):
    items = list(start.items())
    return "".join(".ic " + " ".join(f"v({node})={level:.5f}" for node, level in items[first:first + 8])
                   + "\n" for first in range(0, len(items), 8))


# ANALOG START

def analog_point(corner, band, code, level, name="start"):
    """Operating point of the VCO, bias, pump and filter, with the filter forced to the preset.

    The dividers' dynamic nodes leave the whole loop without an operating point of its own, so
    these blocks' nodes are held at this one while ngspice finds the loop's start. Logic nodes
    find their own levels. Returns the start levels and the deck's figures."""
    include = f".param {bits('band', band, 4)}\n.param {bits('code', code, 8)}\n.param level={level:.5f}\n"
    figures = run_deck("loop_start.sp", corner.workdir / f"{name}_op", corner, include)
    return start_levels(figures), figures


def analog_start(corner, band, code, level, name="start"):
    return analog_point(corner, band, code, level, name)[0]


def start_levels(figures):
    start = {}
    for node_name, value in figures.items():
        node = node_name[2:-1] if node_name.startswith("v(") else node_name
        if node.startswith(("xdet.xpump.", "xbias.", "xvco.")) or node in ("iref", "vforce", "tankp", "tankn"):
            start[f"xtop.{node}"] = value
    for node in ("xtop.iref", "xtop.tankp", "xtop.tankn", "xtop.xdet.xpump.vbp", "xtop.xdet.xpump.vcn"):
        if node not in start:
            raise BenchError(f"analog start point has no {node}")
    return start


def pump_lsb(figures):
    """The corner's LSB: the bias block's current into the pump's reference diode over its units."""
    current = figures.get("iref_current")
    if current is None or not np.isfinite(current):
        raise BenchError("analog start point has no iref current")
    lsb = current / detector.UNITS_IN_DIODE
    if not lsb > 0:
        raise BenchError(f"iref current {current:.3g} A does not flow into the pump")
    return lsb


# RUNS

class Run:
    def __init__(self, time, wave, vdd, ref_delay):
        self.time, self.wave, self.vdd, self.ref_delay = time, wave, vdd, ref_delay

    def edges(self, probe, rising=True):
        return edges.crossings(self.time, self.wave[probe], self.vdd / 2, rising)

    def value_at(self, probe, when):
        return float(np.interp(when, self.time, self.wave[probe]))

    def mean(self, probe, start, stop):
        inside = (self.time >= start) & (self.time <= stop)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"no samples of {probe} between {start:g} and {stop:g} s")
        time, value = self.time[inside], self.wave[probe][inside]
        return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)) / (time[-1] - time[0]))

    def gated_switch(self):
        falls = self.edges("ungated_a", rising=False)
        falls = falls[falls > self.ref_delay + RESET_RELEASE]
        if falls.size == 0:
            raise BenchError("the logic never left ungated mode")
        return falls[0]

    def first_comparison(self):
        """The first reference edge compared after the gated switch, and the divider's lag there.

        A divider pulse already high when Change opens closes Change before ref_g rises. The
        lag is then taken at the multiplexers' inputs, whose two paths are drawn alike."""
        switch = self.gated_switch()
        reference = self.edges("xtop.xdet.ref_g")
        gated_divider = self.edges("xtop.xdet.div_g")
        after = reference[reference > switch]
        if after.size and gated_divider.size and np.min(np.abs(gated_divider - after[0])) < T_REF / 2:
            nearest = gated_divider[np.argmin(np.abs(gated_divider - after[0]))]
            return after[0], nearest - after[0]

        inputs = self.edges("xtop.ref")
        inputs = inputs[inputs > switch]
        divider = self.edges("xtop.xdet.div_buf")
        if inputs.size == 0 or divider.size == 0:
            raise BenchError("no reference or divider edge after the gated switch")
        nearest = divider[np.argmin(np.abs(divider - inputs[0]))]
        return inputs[0], nearest - inputs[0]

    def cycle_frequency(self, stop):
        """VCO frequency and the mean vctrl over the last accumulator cycle before stop."""
        frequency, first, last = loop_measure.cycle_frequency(self.edges("xtop.clk"), self.edges("xtop.div"), stop, Q)
        return frequency, self.mean("xtop.vctrl", first, last)

    def filter_charge(self, start, stop, capacitance):
        """Charge added to the filter between two quiet windows that end at start and at stop.

        vctrl carries about 0.2 V of ripple at twice the VCO frequency from the varactors, so
        each node is averaged over some twenty VCO cycles instead of read at an instant."""
        steps = [self.mean(node, stop - QUIET, stop) - self.mean(node, start - QUIET, start)
                 for node in FILTER_NODES]
        return loop_measure.filter_charge(steps, [capacitance[node] for node in FILTER_NODES])

    def bias_errors(self, when, operating_point):
        """Each bias node's mean just before a moment, less its operating point."""
        return {name: self.mean(node, when - BIAS_WINDOW, when) - operating_point[node]
                for name, node in BIAS_NODES.items()}


# VCO PRESET RUNS

def vco_start(corner, band, level, name):
    """The VCO's nodes at its operating point with the filter at the level, the tank kicked apart."""
    start = {node[len("xtop."):]: value for node, value in analog_start(corner, band, 0, level, name).items()
             if node.startswith(("xtop.xvco.", "xtop.tank"))}
    start.update({"vctrl": level, "cp": level, "xfilt.zero": level})
    start["tankp"] += TANK_KICK / 2
    start["tankn"] -= TANK_KICK / 2
    return start


def vco_point(corner, band, level, name, forced=False):
    """VCO frequency and the mean vctrl it ran at, from a preset of the filter nodes.

    The VCO starts from its operating point with the same tank kick as the loop runs. A forced
    run holds the filter at the level through its force switch, as the logic's counts do."""
    include = (f".param {bits('band', band, 4)}\n"
               f".param forced={int(forced)} force_level={level:.5f}\n"
               f".param step={STEP:.4e} stop={PRESET_STOP:.4e} "
               f"window_start={PRESET_STOP - PRESET_WINDOW:.4e} cycles={PRESET_CYCLES}\n"
               + initial_conditions(vco_start(corner, band, level, name)))
    figures = run_deck("loop_preset.sp", corner.workdir / name, corner, include)
    if "frequency" not in figures or "vctrl_mean" not in figures:
        raise BenchError(f"{name}: no frequency or vctrl for band {band} from {level:.3f} V")
    return figures["frequency"], figures["vctrl_mean"]


# THE LOGIC'S TRIM

def reset_trim_a(path=CTRL_SOURCE):
    """TRIM_A's reset value, read from the control logic's localparam."""
    path = os.fspath(path)
    try:
        text = open(path).read()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error}") from error
    found = re.findall(r"\blocalparam\b[^;=]*\bTRIM_A_RESET\s*=\s*([^;]+);", text)
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} definitions of TRIM_A_RESET, not one")
    literal = found[0].replace("_", "").strip()
    match = re.fullmatch(r"(?:(\d+)\s*)?'\s*([sS]?)([dDhHbBoO])\s*([0-9a-fA-F]+)|(\d+)", literal)
    if not match:
        raise BenchError(f"{path}: TRIM_A_RESET is {found[0].strip()!r}, not a number")
    if match.group(5) is not None:
        value = int(match.group(5))
    else:
        base = {"d": 10, "h": 16, "b": 2, "o": 8}[match.group(3).lower()]
        try:
            value = int(match.group(4), base)
        except ValueError as error:
            raise BenchError(f"{path}: TRIM_A_RESET is {found[0].strip()!r}, not a number") from error
    if not 0 < value < 1 << 12:
        raise BenchError(f"{path}: TRIM_A_RESET {value} does not fit the 12-bit register")
    return value


def parse_trim(text):
    """code_full and code_acquire from the trim driver's output."""
    codes = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(code_full|code_acquire)\s*=\s*(\d+)\s*", line)
        if match:
            if match.group(1) in codes:
                raise BenchError(f"trim driver printed {match.group(1)} twice")
            codes[match.group(1)] = int(match.group(2))
    missing = {"code_full", "code_acquire"} - set(codes)
    if missing:
        raise BenchError(f"trim driver printed no {', '.join(sorted(missing))}")
    if not all(1 <= value <= 255 for value in codes.values()):
        raise BenchError(f"trim driver codes {codes} are not 1 to 255")
    return codes["code_full"], codes["code_acquire"]


class LogicTrim:
    """lisfrac_trim compiled with its driver, run in Icarus on one gain count at a time."""

    def __init__(self, folder, trim_a=None):
        self.trim_a = reset_trim_a() if trim_a is None else trim_a
        folder = os.fspath(folder)
        os.makedirs(folder, exist_ok=True)
        self.image = os.path.join(folder, "trim_driver.vvp")
        if os.path.exists(self.image):
            os.unlink(self.image)
        result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "trim_driver", "-o", self.image]
                                + [os.fspath(source) for source in TRIM_SOURCES],
                                capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(self.image):
            raise BenchError(f"iverilog failed on the trim driver: {result.stderr.strip()}")

    def codes(self, gain, modulus=MODULUS, q=Q):
        """code_full and code_acquire that the trim gives for a gain count."""
        try:
            result = subprocess.run(["vvp", "-n", self.image, f"+trim_a={self.trim_a}", f"+modulus={modulus}",
                                     f"+q={q}", f"+gain={gain}"], capture_output=True, text=True,
                                    timeout=TRIM_TIMEOUT)
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"trim driver ran past {TRIM_TIMEOUT} s at gain {gain}") from error
        if result.returncode != 0:
            raise BenchError(f"trim driver failed at gain {gain}: {(result.stdout + result.stderr).strip()}")
        return parse_trim(result.stdout)


# CALIBRATION AT THE CORNER
# The bench runs at the band and code the counts give most often and fails unless they hold
# more than half the chance, because a gate can give its count on either side of its
# fractional cycle.
MAJORITY = 0.5
ROUNDING = 1e-9                # the chances' sums and products carry rounding; an even split must fail


@dataclass
class Calibration:
    band: int
    search: tuple              # (band, window, count) of each count of the likeliest search to the band
    count_low: int
    count_high: int
    gain: int
    code: int
    acquire: int               # code/q, as the trim divides it
    replay_code: int
    trim_a: int
    outcomes: int              # ends of the band search over both roundings
    band_chance: float
    chance: float              # of the band and code together
    others: list               # every other result with its chance


def codes_of(trim, gains, modulus=MODULUS, q=Q):
    """The trim's codes in Icarus for each valid gain count, checked against the replay's arithmetic."""
    codes, acquire = {}, {}
    for gain in gains:
        if not loop_measure.gain_valid(gain):
            continue
        codes[gain], acquire[gain] = trim.codes(gain, modulus, q)
        expected = replay.trim_code(modulus, gain, trim.trim_a)
        if codes[gain] != expected:
            raise BenchError(f"lisfrac_trim gives code {codes[gain]} at gain count {gain}, "
                             f"the replay's trim_code {expected}")
        if acquire[gain] != max(1, codes[gain] // q):
            raise BenchError(f"lisfrac_trim gives code/q {acquire[gain]} for code {codes[gain]} at q = {q}")
    return codes, acquire


def likeliest_band(outcomes):
    """The band the search ends on most often, its chance, and its likeliest search."""
    chances = loop_measure.band_chances(outcomes)
    band = max(chances, key=chances.get)
    if band < 0:
        raise BenchError(f"the band search ends in a calibration error with a chance of {chances[band]:.3f}")
    path = max((outcome for outcome in outcomes if outcome.band == band), key=lambda outcome: outcome.chance)
    return band, chances[band], path.counts


def calibrate(outcomes, taps, trim, modulus=MODULUS, q=Q, reference=F_REF):
    """Band and code from the search's ends and the chosen band's two tap frequencies.

    Every count is followed both ways with its chance through the search, the gain counts and
    the trim, and the band and code with the largest chance are taken."""
    band, band_chance, search = likeliest_band(outcomes)
    low_tap, high_tap = taps
    gains = loop_measure.gain_counts(low_tap, high_tap, reference)
    codes, acquire = codes_of(trim, sorted(gains), modulus, q)
    try:
        chances = loop_measure.calibration_chances(outcomes, band, gains, codes)
    except ValueError as error:
        raise BenchError(f"calibration: {error}") from error
    valid = {key: chance for key, chance in chances.items() if key[0] == band and key[1] > 0}
    if not valid:
        raise BenchError(f"no gain count in band {band} lies within {loop_measure.GAIN_RANGE}")
    _, code = max(valid, key=valid.get)
    gain = max((gain for gain in codes if codes[gain] == code), key=gains.get)

    # the likeliest pair of tap counts behind that gain count
    pairs = [(low, high, low_share * high_share)
             for low, low_share in loop_measure.both_counts(low_tap, loop_measure.GAIN_WINDOW, reference)
             for high, high_share in loop_measure.both_counts(high_tap, loop_measure.GAIN_WINDOW, reference)
             if low - high == gain]
    count_low, count_high, _ = max(pairs, key=lambda pair: pair[2])

    others = []
    for (other_band, other_code), chance in sorted(chances.items(), key=lambda item: -item[1]):
        if (other_band, other_code) == (band, code):
            continue
        if other_band < 0:
            others.append(f"a calibration error at {chance:.3f}")
        elif other_band != band:
            others.append(f"band {other_band} at {chance:.3f}")
        elif other_code < 0:
            others.append(f"a gain count outside {loop_measure.GAIN_RANGE} at {chance:.3f}")
        else:
            others.append(f"code {other_code} at {chance:.3f}")
    return Calibration(band, search, int(count_low), int(count_high), gain, code, acquire[gain],
                       replay.trim_code(modulus, gain, trim.trim_a), trim.trim_a, len(outcomes), band_chance,
                       chances[(band, code)], others)


def print_calibration(calibration):
    """The calibration's figures, then a failure where the band and code are not the likely result."""
    figure("trim_a_reset", calibration.trim_a)
    for step, (band, _, count) in enumerate(calibration.search, 1):
        figure(f"search_{step}_band", band)
        figure(f"search_{step}_count", count)
    figure("search_outcomes", calibration.outcomes)
    figure("preset_band", calibration.band)
    figure("band_chance", calibration.band_chance)
    figure("gain_count_low", calibration.count_low)
    figure("gain_count_high", calibration.count_high)
    figure("gain_count", calibration.gain)
    figure("pump_code", calibration.code)
    figure("pump_code_acquire", calibration.acquire)
    figure("replay_code", calibration.replay_code)
    figure("calibration_chance", calibration.chance)
    if calibration.code != calibration.replay_code:
        raise BenchError(f"lisfrac_trim gives code {calibration.code}, the replay's trim_code "
                         f"{calibration.replay_code}")
    if not calibration.chance > MAJORITY + ROUNDING:
        raise BenchError(f"band {calibration.band} and code {calibration.code} come with a chance of only "
                         f"{calibration.chance:.3f}, beside {'; '.join(calibration.others)}")


def search_bands(corner, pool, level, mid=None):
    """The logic's band search on VCO runs forced to the level, measuring only the bands it visits.

    Every branch that a count rounded either way can take is followed, a round of runs at a
    time. Returns the mid points by band and the search's ends."""
    mid = {} if mid is None else mid
    while True:
        frequencies = {band: point[0] for band, point in mid.items()}
        try:
            outcomes, missing = loop_measure.band_search(frequencies, MODULUS, Q, F_REF)
        except ValueError as error:
            raise BenchError(f"band search: {error}") from error
        if not missing:
            return mid, outcomes
        bands = sorted(missing)
        for band, point in zip(bands, pool.map(
                lambda band: vco_point(corner, band, level, f"cal_band{band}", forced=True), bands)):
            mid[band] = point


@dataclass
class Preset:
    band: int
    vctrl: float               # filter start for the channel in the band
    local: float               # VCO gain at the lock point, Hz/V
    secant: float              # VCO gain between the gain taps
    points: list               # (frequency, mean vctrl) of the band's runs
    calibration: Calibration
    job: object = None


def find_preset(corner, pool, trim, beside=None):
    """The logic's band and code at the corner, printed, then vctrl for the channel in that band.

    A job of the band and lock level, if given, runs beside the last round of runs and its
    future is kept in the preset."""
    middle = TAP_MID * corner.vdd
    gain_taps = (TAP_LOW * corner.vdd, TAP_HIGH * corner.vdd)
    _, outcomes = search_bands(corner, pool, middle)
    band, band_chance, _ = likeliest_band(outcomes)
    if not band_chance > MAJORITY + ROUNDING:
        raise BenchError(f"the band search ends on band {band} with a chance of only {band_chance:.3f}")

    # the gain taps forced as the logic counts them, and the band's preset points left floating
    runs = [(f"cal_tap{index}", level, True) for index, level in enumerate(gain_taps)] + \
        [(f"preset_band{band}", middle, False)] + \
        [(f"preset_tap{index}", level, False) for index, level in enumerate(gain_taps)]
    measured = list(pool.map(lambda run: vco_point(corner, band, run[1], run[0], forced=run[2]), runs))
    calibration = calibrate(outcomes, [point[0] for point in measured[:2]], trim)
    print_calibration(calibration)

    points = measured[2:]
    taps = points[1:]
    frequencies, levels = [p[0] for p in points], [p[1] for p in points]
    fit = np.polyfit(levels, frequencies, 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, F_VCO]))
             if abs(r.imag) < 1e-9 and gain_taps[0] - 0.15 <= r.real <= gain_taps[1] + 0.15]
    if not roots:
        raise BenchError(f"band {band} does not reach {F_VCO / 1e6:.1f} MHz within the control range")
    vctrl = min(roots, key=lambda r: abs(r - middle))

    # the filter nodes start this far from where the VCO settles
    offset = np.mean([level - point[1] for level, point in zip((middle,) + gain_taps, points)])

    # gain between the taps, and at the lock point
    secant = (taps[1][0] - taps[0][0]) / (taps[1][1] - taps[0][1])
    job = pool.submit(beside, band, vctrl + offset) if beside else None
    around = list(pool.map(lambda item: vco_point(corner, band, vctrl + offset + item[1],
                                                  f"preset_lock{item[0]}"),
                           enumerate((-GAIN_STEP, GAIN_STEP))))
    local = (around[1][0] - around[0][0]) / (around[1][1] - around[0][1])
    return Preset(band, vctrl + offset, local, secant, points + around, calibration, job)
