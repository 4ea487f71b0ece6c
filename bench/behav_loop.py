#!/usr/bin/env python3
"""Settling from a phase error with the VCO and dividers behavioural, and the loop model's agreement."""
import math
import pathlib
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from common import ROOT, BenchError, Corner, figure, run_deck  # noqa: E402
import edges  # noqa: E402
import loop_measure  # noqa: E402
import loop_setup as transistor_loop  # noqa: E402

sys.path.insert(0, str(ROOT))
from model.loop import Loop  # noqa: E402

BEHAV = ROOT / "bench" / "behav"
COSIM_SOURCES = [ROOT / "rtl" / "lisfrac_accum.sv", ROOT / "rtl" / "lisfrac_loop_cosim.sv",
                 BEHAV / "divider_behav.sv", BEHAV / "loop_behav_cosim.sv"]
COSIM_IMAGE = "behav.vvp"      # lower case, because ngspice lowercases the d_cosim path
EDGE_LOG = "edges.txt"

TABLE_LEVELS = np.round(np.arange(0.40, 1.30001, 0.025), 4)
STEP = 80e-12                  # below the cosim's 100 ps output delay
PROBE_DELAY = 6e-9
PROBE_LENGTH = 150e-9
LAG = 0.2e-9                   # inside the detector's linear range, beyond every static lag seen
LAG_TOLERANCE = 30e-12
WINDOW = 0.12e-6               # as the whole-loop run: three gated periods at q = 4

# LENGTH
# The loop model at the code's current on the corner's LSB sets the length. The loop settles
# toward a static lag that is measured only later, up to about 100 ps at the logic's codes, and
# the averaged model's tail ran under the deck's, so the model must fall under 15 ppm.
STATIC_ALLOWANCE = 0.1e-9
SETTLED_PPM = 15
SETTLE_MARGIN = 0.05e-6
SHORTEST = 1.6e-6
LONGEST = 4.0e-6               # holds the bench within its CPU time in CI
HORIZON = 12e-6
AVERAGE = 40e-9                # one comparison period at q = 4
GRID = 1e-9
SMALLEST_PEAK = 0.1e-3
COMPARISON_WINDOW = 3e-9

# ACQUISITION
ACQUIRE_LEVEL_STEP = 0.025
ACQUIRE_LAG = 7.5e-9           # pumps vctrl down first, clear of the next reference edge
ACQUIRE_LAG_TOLERANCE = 0.1e-9
ACQUIRE_PROBE_LENGTH = 30e-9
ACQUIRE_LENGTH = 1.2e-6        # the fitted VCO at ff_cold turns back within 1 us
ACQUIRE_MEAN = 10e-9           # one ungated comparison period
RECOVERY_MARGIN = 0.05         # V back toward the lock level from the lowest point

PROBES = ["xtop.xdet.ref_g", "xtop.xdet.div_g", "xtop.vctrl", "xtop.cp", "xtop.xfilt.zero", "xtop.div",
          "carry", "ungated_a", "xtop.ref", "xtop.xdet.div_buf", "xtop.xdet.xpump.vbp", "xtop.xdet.xpump.vcn",
          "xtop.iref"]


# TUNING TABLE

def tuning_fit(points):
    """Quadratic fit of frequency against the mean vctrl of the transistor VCO's preset points."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 3 or not np.all(np.isfinite(points)):
        raise BenchError("three or more finite (frequency, vctrl) points are needed for the tuning fit")
    if np.unique(np.round(points[:, 1], 4)).size < 3:
        raise BenchError("the tuning points sit at fewer than three control levels")
    return np.polyfit(points[:, 1], points[:, 0], 2)


def frequency_table(fit, levels=TABLE_LEVELS):
    """The fit sampled as d_osc control and frequency arrays, checked for one tuning sign."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise BenchError("control levels must rise")
    fit = np.asarray(fit, dtype=float)
    if fit.shape != (3,) or not np.all(np.isfinite(fit)):
        raise BenchError(f"tuning fit {fit} is not a quadratic")
    frequencies = np.polyval(fit, levels)
    steps = np.diff(frequencies)
    if np.any(frequencies <= 0) or not (np.all(steps < 0) or np.all(steps > 0)):
        raise BenchError("tuning fit is not monotonic over the control range")
    return levels, frequencies


def acquisition_table(fit, top, step=ACQUIRE_LEVEL_STEP):
    """The fit sampled from 0 V to the supply, so every level vctrl can reach is in the table, turnover and all."""
    fit = np.asarray(fit, dtype=float)
    if fit.shape != (3,) or not np.all(np.isfinite(fit)):
        raise BenchError(f"tuning fit {fit} is not a quadratic")
    if not (np.isfinite(top) and top > step):
        raise BenchError(f"table top {top} V is not a supply level")
    levels = np.round(step * np.arange(math.ceil(top / step - 1e-9) + 1), 4)
    frequencies = np.polyval(fit, levels)
    if np.any(frequencies <= 0):
        raise BenchError("tuning fit gives no positive frequency somewhere from 0 V to the supply")
    return levels, frequencies


def turnover_level(fit, lock, sign, top, step=1e-3):
    """Lowest vctrl from which the fit's slope keeps the given sign up to the lock level."""
    fit = np.asarray(fit, dtype=float)
    if fit.shape != (3,) or not np.all(np.isfinite(fit)) or sign not in (-1, 1):
        raise BenchError("a quadratic fit and a slope sign of -1 or 1 are needed")
    if not 0 <= lock <= top:
        raise BenchError(f"lock level {lock} V is outside 0 V to {top} V")
    levels = np.arange(0.0, lock + step / 2, step)
    wrong = np.nonzero(np.sign(np.polyval(np.polyder(fit), levels)) != sign)[0]
    if wrong.size == 0:
        return 0.0
    if wrong[-1] == levels.size - 1:
        raise BenchError(f"the fit's slope has the wrong sign at the lock level {lock:.3f} V")
    return float(levels[wrong[-1] + 1])


def tuning_level(fit, frequency, near):
    """The control voltage nearest `near` at which the fit gives `frequency`."""
    roots = [r.real for r in np.roots(np.asarray(fit) - np.array([0, 0, frequency]))
             if abs(r.imag) < 1e-9 and TABLE_LEVELS[0] <= r.real <= TABLE_LEVELS[-1]]
    if not roots:
        raise BenchError(f"the fit does not reach {frequency / 1e6:.3f} MHz in the control range")
    return min(roots, key=lambda root: abs(root - near))


# EDGE LOG

def read_edge_log(path):
    """VCO and LO rising edge times in seconds from the cosim's log of 'kind time_ps' lines."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise edges.EdgeError(f"no edge log {path}")
    kinds, times = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("0", "1"):
            raise edges.EdgeError(f"{path}:{number}: unreadable line {line!r}")
        try:
            value = float(fields[1])
        except ValueError as error:
            raise edges.EdgeError(f"{path}:{number}: unreadable time {fields[1]!r}") from error
        if not np.isfinite(value):
            raise edges.EdgeError(f"{path}:{number}: unreadable time {fields[1]!r}")
        kinds.append(int(fields[0]))
        times.append(value * 1e-12)
    kinds, times = np.array(kinds), np.array(times)
    vco, lo = times[kinds == 0], times[kinds == 1]
    if vco.size < 2 or lo.size < 2:
        raise edges.EdgeError(f"{path}: too few edges")
    if np.any(np.diff(vco) <= 0) or np.any(np.diff(lo) <= 0):
        raise edges.EdgeError(f"{path}: edge times do not increase")
    return vco, lo


def lo_error(lo_edges, stop, window):
    """LO frequency error in ppm over the window that ends at stop."""
    lo_edges = np.asarray(lo_edges, dtype=float)
    if window <= 0 or lo_edges.size == 0 or stop > lo_edges[-1] + 2 / transistor_loop.F_LO:
        raise BenchError(f"a window of {window:g} s ending at {stop:g} s is not inside the logged edges")
    frequency = loop_measure.frequency(lo_edges, stop - window, stop)
    return loop_measure.ppm(frequency, transistor_loop.F_LO)


# MODEL AGREEMENT

def window_means(time, value, centres, width):
    """Mean of a sampled signal over a window of the given width around each centre."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    low, high = np.asarray(centres) - width / 2, np.asarray(centres) + width / 2
    return (np.interp(high, time, area) - np.interp(low, time, area)) / width


def control_wave(time, vctrl):
    """time and vctrl as arrays, checked to be a finite signal on a rising time axis."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if time.ndim != 1 or time.shape != vctrl.shape or time.size < 2:
        raise BenchError("time and vctrl must be equal arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vctrl)) and np.all(np.diff(time) > 0)):
        raise BenchError("vctrl is not a finite signal on a rising time axis")
    return time, vctrl


def model_error(time, vctrl, first, model, start, final, average=AVERAGE, grid=GRID):
    """Largest difference between the model's vctrl and the deck's after a phase step, in percent.

    Both are averaged over one comparison period, which takes the pump's pulses and the
    varactors' ripple out of the deck, and the difference is taken over the peak excursion of
    the deck's response from its final level. The model starts at the first comparison from
    `start`, the state of the loop model there. Returns the error and the peak excursion."""
    time, vctrl = control_wave(time, vctrl)
    start = np.asarray(start, dtype=float)
    if start.shape != (4,) or not np.all(np.isfinite(start)) or not np.isfinite(final):
        raise BenchError("the model's start needs a lag and three filter node levels")
    if first < time[0] or time[-1] - first < 4 * average:
        raise BenchError("the run is too short after the first comparison for the comparison")
    centres = np.arange(first + average / 2, time[-1] - average / 2, grid)

    deck = window_means(time, vctrl, centres, average) - final
    fine = np.arange(first, time[-1] + grid / 4, grid / 4)
    modelled = window_means(fine, model.response(start, fine - first)[:, 3], centres, average)
    peak = float(np.max(np.abs(deck)))
    if not peak > SMALLEST_PEAK:
        raise BenchError(f"vctrl moves {peak * 1e3:.3f} mV after the phase step, too little to compare")
    return float(np.max(np.abs(modelled - deck)) / peak * 100), peak


def model_start(run, first, lag, static, final):
    """Loop model state at the first comparison: lag from the static one, filter nodes from the final level."""
    nodes = [run.mean(node, first - transistor_loop.QUIET, first) - final
             for node in ("xtop.xfilt.zero", "xtop.cp", "xtop.vctrl")]
    return [lag - static] + nodes


def agreement(run, first, lag, model, static, stop):
    """model_error_pct of one run against a loop model with the pump the bench measured."""
    final = run.mean("xtop.vctrl", stop - WINDOW, stop)
    start = model_start(run, first, lag, static, final)
    inside = (run.time >= first - AVERAGE) & (run.time <= stop)
    return model_error(run.time[inside], run.wave["xtop.vctrl"][inside], first, model, start, final)


def comparison_line(run, first, stop, capacitance, period=AVERAGE):
    """Pump gain and fixed charge a comparison from each comparison of a run, and the static lag.

    A comparison's charge is the filter's charge between the quiet windows before it and before
    the next one, so the line holds at the lags the run went through."""
    when, lags = loop_measure.comparisons(run.edges("xtop.xdet.ref_g"), run.edges("xtop.xdet.div_g"),
                                          COMPARISON_WINDOW)
    keep = (when >= first - 1e-12) & (when + period <= stop)
    if np.count_nonzero(keep) < 3:
        raise BenchError(f"only {np.count_nonzero(keep)} comparisons between {first:g} and {stop:g} s")
    charges = [run.filter_charge(edge - 1e-9, edge + period - 1e-9, capacitance) for edge in when[keep]]
    try:
        gain, fixed = loop_measure.charge_line(charges, lags[keep], np.ones(len(charges)))
        static = loop_measure.static_lag(gain, fixed)
    except ValueError as error:
        raise BenchError(f"pump line of the run: {error}") from error
    return gain, fixed, static


# ACQUISITION

def first_lag(reference_edges, divider_edges):
    """Lag of the divider behind the first reference edge, which the detector must see first."""
    period = transistor_loop.T_REF
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if reference_edges.size == 0 or divider_edges.size == 0:
        raise BenchError("no reference or divider edge in the acquisition run")
    first = reference_edges[0]
    if np.any((divider_edges < first) & (divider_edges > first - period)):
        raise BenchError("a divider edge reaches the detector before the first reference edge")
    after = divider_edges[divider_edges >= first]
    if after.size == 0:
        raise BenchError("no divider edge after the first reference edge")
    return first, float(after[0] - first)


def recovery(time, vctrl, start, lock, final_window, average=ACQUIRE_MEAN, margin=RECOVERY_MARGIN):
    """Lowest and final mean vctrl after start, and whether the loop came back toward lock.

    Both are means over one comparison period. The loop has come back when the final level lies
    closer to the lock level than the lowest one did, by the margin."""
    time, vctrl = control_wave(time, vctrl)
    if start < time[0] or time[-1] - start < final_window + average or final_window < average:
        raise BenchError("the acquisition run is too short for its final window")
    centres = np.arange(start + average / 2, time[-1] - average / 2, average / 4)
    means = window_means(time, vctrl, centres, average)
    lowest = float(np.min(means))
    final = float(np.mean(means[centres >= time[-1] - final_window]))
    return lowest, final, bool(abs(final - lock) < abs(lowest - lock) - margin)


# RUNS

def compile_cosim(folder):
    """The loop logic and the behavioural dividers as one Icarus image for d_cosim."""
    image = pathlib.Path(folder) / "loop_behav_cosim.vvp"
    image.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "loop_behav_cosim", "-o", str(image)]
                            + [str(source) for source in COSIM_SOURCES], capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed on the behavioural cosim: {result.stderr.strip()}")
    return image


def behav_include(band, code, table, start, ref_delay, stop, ungated=0):
    levels, frequencies = table
    return (f".param {transistor_loop.bits('band', band, 4)}\n"
            f".param {transistor_loop.bits('code', code, 8)}\n"
            f".param ref_delay={ref_delay:.6e} ungated={ungated}\n"
            f".param step={STEP:.4e} stop={stop:.6e}\n"
            f".model accumulator d_cosim simulation=\"ivlng\" sim_args=[\"{COSIM_IMAGE}\" "
            f"\"+edge_log:{EDGE_LOG}\"] delay=100p\n"
            ".model vco_curve d_osc(cntl_array=[" + " ".join(f"{v:.4f}" for v in levels) + "]\n"
            "+ freq_array=[" + " ".join(f"{f:.6e}" for f in frequencies) + "]\n"
            "+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)\n"
            + transistor_loop.initial_conditions(start))


def settle_length(end, margin=SETTLE_MARGIN, shortest=SHORTEST, longest=LONGEST):
    """The run's length from the model's settling time, bounded both ways."""
    if not (np.isfinite(end) and end >= 0):
        raise BenchError(f"the loop model's settling time {end} is not a time")
    return min(max(end + margin, shortest), longest)


class Behavioural:
    """The corner's behavioural loop: fitted table, band, code and the analog start."""

    def __init__(self, corner, band, code, points, start_name="behav_start"):
        self.corner, self.band, self.code = corner, band, code
        self.fit = tuning_fit(points)
        self.table = frequency_table(self.fit)
        self.level = tuning_level(self.fit, transistor_loop.F_VCO, transistor_loop.TAP_MID * corner.vdd)
        self.image = compile_cosim(corner.workdir)

        # detector, pump and bias at their operating point, filter nodes at the channel
        analog, figures = transistor_loop.analog_point(corner, band, code, self.level, start_name)
        self.lsb = transistor_loop.pump_lsb(figures)
        self.start = {node: value for node, value in analog.items()
                      if not node.startswith("xtop.xvco.") and node not in ("xtop.tankp", "xtop.tankn")}
        self.start.update({node: self.level for node in transistor_loop.FILTER_NODES})
        self.operating_point = {node: self.start[node] for node in transistor_loop.BIAS_NODES.values()}

    def run(self, ref_delay, stop, name, code=None, table=None, start=None, ungated=0):
        folder = self.corner.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(self.image, folder / COSIM_IMAGE)
        (folder / EDGE_LOG).unlink(missing_ok=True)
        run_deck("loop_behav.sp", folder, self.corner,
                 behav_include(self.band, self.code if code is None else code,
                               self.table if table is None else table,
                               self.start if start is None else start, ref_delay, stop, ungated))
        time, signals = edges.load_wrdata(folder / "loop.dat", len(PROBES))
        run = transistor_loop.Run(time, dict(zip(PROBES, signals)), self.corner.vdd, ref_delay)
        run.vco_edges, run.lo_edges = read_edge_log(folder / EDGE_LOG)
        return run

    def check_bias(self, run, name):
        errors = run.bias_errors(run.gated_switch(), self.operating_point)
        worst = max(errors, key=lambda node: abs(errors[node]))
        figure(f"{name}_bias_error_mv", errors[worst] * 1e3)
        if abs(errors[worst]) > transistor_loop.BIAS_TOLERANCE:
            raise BenchError(f"{name}: {worst} is {errors[worst] * 1e3:.1f} mV off its operating point "
                             "at the first comparison")

    def model(self, network):
        """The averaged loop model of this run: the corner's filter, the code on the corner's LSB
        and the fitted VCO's gain at the channel."""
        return Loop(network.r1, network.c1, network.c2, network.r3, network.c3, self.code * self.lsb,
                    transistor_loop.Q * transistor_loop.T_REF, self.slope(), transistor_loop.F_VCO)

    def settle_length(self, network, lag=LAG):
        """The settling run's length from the loop model, and the model's own settling time.

        The model starts at the asked lag plus the static lag allowed for, with the filter
        nodes at one level as the run starts them. A model that has not settled within the
        horizon gives the longest run."""
        try:
            end = self.model(network).settled_after([lag + STATIC_ALLOWANCE, 0, 0, 0], WINDOW, SETTLED_PPM,
                                                    HORIZON)
        except ValueError as error:
            print(f"behav: {error}, the run takes the longest length", file=sys.stderr)
            return LONGEST, HORIZON
        return settle_length(end), float(end)

    def settle(self, length, lag_asked=LAG):
        """A probe to the first gated comparison, then one run from the asked lag.

        The dividers and the VCO do not depend on the reference until the pump acts, so the
        reference and the logic's reset move by the probe's lag less the asked one."""
        probe = self.run(PROBE_DELAY, PROBE_DELAY + transistor_loop.RESET_RELEASE + PROBE_LENGTH,
                         "behav_probe")
        self.check_bias(probe, "behav_probe")
        compared, lag = probe.first_comparison()
        ref_delay = PROBE_DELAY + lag - lag_asked
        if ref_delay < 0:
            raise BenchError(f"behav: the probe lag {lag * 1e9:.2f} ns leaves no room")

        stop = ref_delay + (compared - PROBE_DELAY) + length
        run = self.run(ref_delay, stop, "behav_settle")
        self.check_bias(run, "behav_settle")
        first, lag = run.first_comparison()
        if abs(lag - lag_asked) > LAG_TOLERANCE:
            raise BenchError(f"behav: first comparison at {lag * 1e12:.0f} ps lag, not {lag_asked * 1e12:.0f} ps")
        end = min(stop, run.lo_edges[-1])
        return {"run": run, "first": first, "lag": lag, "stop": end, "slope": self.slope(),
                "error_ppm": lo_error(run.lo_edges, end, WINDOW)}

    def slope(self):
        """Gain of the fitted VCO at the channel, which the behavioural runs lock with."""
        return float(np.polyval(np.polyder(self.fit), self.level))

    def acquire(self, tap, code, lag_asked=ACQUIRE_LAG, length=ACQUIRE_LENGTH):
        """Ungated acquisition at the trim's code/q from the filter forced to a tap, the divider lagging first.

        The table runs from 0 V so that the fit's own turnover is in the run. A probe places the
        first divider edge, which does not depend on the reference, and the run moves the
        reference to the asked lag before it."""
        if not 1 <= code <= self.code:
            raise BenchError(f"acquire: code {code} is not an ungated code under {self.code}")
        table = acquisition_table(self.fit, self.corner.vdd)
        analog = transistor_loop.analog_start(self.corner, self.band, code, tap, "acquire_tap")
        start = {node: value for node, value in analog.items()
                 if not node.startswith("xtop.xvco.") and node not in ("xtop.tankp", "xtop.tankn")}
        start.update({node: tap for node in transistor_loop.FILTER_NODES})
        operating_point = {node: start[node] for node in transistor_loop.BIAS_NODES.values()}

        probe = self.run(PROBE_DELAY, PROBE_DELAY + ACQUIRE_PROBE_LENGTH, "acquire_probe",
                         code, table, start, ungated=1)
        reference, divider = probe.edges("xtop.xdet.ref_g"), probe.edges("xtop.xdet.div_g")
        if reference.size == 0 or divider.size == 0:
            raise BenchError("acquire_probe: no reference or divider edge")
        ref_delay = divider[0] - lag_asked - (reference[0] - PROBE_DELAY)
        if ref_delay < 0:
            raise BenchError(f"acquire: the first divider edge at {divider[0] * 1e9:.2f} ns leaves no room")

        run = self.run(ref_delay, ref_delay + length, "acquire", code, table, start, ungated=1)
        first, lag = first_lag(run.edges("xtop.xdet.ref_g"), run.edges("xtop.xdet.div_g"))
        if abs(lag - lag_asked) > ACQUIRE_LAG_TOLERANCE:
            raise BenchError(f"acquire: first comparison at {lag * 1e9:.2f} ns lag, not {lag_asked * 1e9:.2f} ns")
        errors = run.bias_errors(first, operating_point)
        worst = max(errors, key=lambda node: abs(errors[node]))
        if abs(errors[worst]) > transistor_loop.BIAS_TOLERANCE:
            raise BenchError(f"acquire: {worst} is {errors[worst] * 1e3:.1f} mV off its operating point "
                             "at the first comparison")

        lowest, final, recovered = recovery(run.time, run.wave["xtop.vctrl"], first, self.level, WINDOW)
        turnover = turnover_level(self.fit, self.level, transistor_loop.KVCO_SIGN, self.corner.vdd)
        return {"code": code, "start": tap, "lag": lag, "lowest": lowest, "final": final,
                "lock": self.level, "turnover": turnover, "recovered": recovered}


def main():
    """A design run of the behavioural settling alone at a corner, with the preset and the logic's code."""
    corner_name = sys.argv[1] if len(sys.argv) > 1 else "tt"
    try:
        corner = Corner(corner_name, "behav")
        trim = transistor_loop.LogicTrim(corner.workdir / "trim")
        with ThreadPoolExecutor(transistor_loop.pool_size()) as pool:
            fit = pool.submit(transistor_loop.filter_fit, corner)
            preset = transistor_loop.find_preset(corner, pool, trim)
            network = transistor_loop.with_wells(*fit.result(), preset.vctrl)
        behavioural = Behavioural(corner, preset.band, preset.calibration.code, preset.points)
        length, end = behavioural.settle_length(network)
        figure("behav_model_settled_us", end * 1e6)
        settled = behavioural.settle(length)
        figure("behav_first_lag_ps", settled["lag"] * 1e12)
        figure("behav_length_us", (settled["stop"] - settled["first"]) * 1e6)
        figure("settle_ppm", abs(settled["error_ppm"]))
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
