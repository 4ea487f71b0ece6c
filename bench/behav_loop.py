#!/usr/bin/env python3
import argparse
import json
import os
from concurrent.futures import ThreadPoolExecutor
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from common import ROOT, BenchError, Corner, figure, ngspice  # noqa: E402
import edges  # noqa: E402
import loop_measure  # noqa: E402
from blocks import loop as transistor_loop  # noqa: E402

BEHAV = ROOT / "bench" / "behav"
COSIM_SOURCES = [ROOT / "rtl" / "lisfrac_accum.sv", ROOT / "rtl" / "lisfrac_loop_cosim.sv",
                 BEHAV / "divider_behav.sv", BEHAV / "loop_behav_cosim.sv"]

FIT_LEVELS = [0.6, 0.85, 1.1]    # as the transistor loop's preset search
TABLE_LEVELS = np.round(np.arange(0.40, 1.30001, 0.025), 4)
TMAX = 20e-12                  # below COSIM_DELAY, and LTE steps are 5 to 20 ps anyway
COSIM_DELAY = 100e-12          # shorter d_cosim delays let ngspice step back past a cosim input
PATH_GUESS = 130e-12           # bridge edge and kit buffer, taken off the first divider delay
DELAY_TOLERANCE = 3e-12
ALIGN_TOLERANCE = 30e-12

PROBE_DELAY = 6e-9
PROBE_LIMIT = 200e-9           # a first probe that sees no gated switch by then fails
PROBE_AFTER = 5e-9
ALIGN_ATTEMPTS = 5
START_PPM = 10.0               # VCO error allowed at the first comparison
COMPARISON_WINDOW = 4e-9

CODE = 35                      # q = 4 at nominal gain, for runs given a fit without a preset search
SETTLE_ERROR = 0.5e-9
SETTLE_LENGTH = 3.0e-6
SETTLE_WINDOW = 0.5e-6

PROBES = ["xtop.xdet.ref_g", "xtop.xdet.div_g", "xtop.vctrl", "xtop.cp", "xtop.xfilt.zero",
          "xtop.div", "carry", "ungated"]
LOGIC_NETS = ["carry", "nsel1", "nsel0", "arm", "ungated"]


# FITTED TABLE

def preset_fit(corner):
    """The transistor loop's preset band and pump code, and the quadratic tuning fit of that band."""
    with ThreadPoolExecutor(3) as pool:
        band, _, local, _ = transistor_loop.find_preset(corner, pool)
    code = transistor_loop.trim_code(local)
    points = [transistor_loop.vco_point(corner, band, level, f"behav_curve{index}")
              for index, level in enumerate(FIT_LEVELS)]
    frequencies, levels = [point[0] for point in points], [point[1] for point in points]
    fit = np.polyfit(levels, frequencies, 2)
    return band, tuning_level(fit, transistor_loop.F_VCO, 0.85), fit, code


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


def tuning_level(fit, frequency, near):
    """The control voltage nearest `near` at which the fit gives `frequency`."""
    roots = [r.real for r in np.roots(np.asarray(fit) - np.array([0, 0, frequency]))
             if abs(r.imag) < 1e-9 and TABLE_LEVELS[0] <= r.real <= TABLE_LEVELS[-1]]
    if not roots:
        raise BenchError(f"the fit does not reach {frequency / 1e6:.3f} MHz in the control range")
    return min(roots, key=lambda root: abs(root - near))


# DIVIDER DELAY

def clock_to_divider(clock_edges, divider_edges, after=0.0):
    """Mean delay from the last clock edge before each divider edge, over divider edges past `after`.

    The delay is known modulo one clock period. A whole cycle more only moves the locked phase."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    delays = []
    for edge in divider_edges[divider_edges > after]:
        before = clock_edges[clock_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise edges.EdgeError("no divider edge with a clock edge before it")
    return float(np.mean(delays))


def delay_correction(target, measured, period):
    """The smallest change that takes `measured` to `target` when both are known modulo `period`."""
    if period <= 0:
        raise ValueError("period must be positive")
    return (target - measured + period / 2) % period - period / 2


def counters_delay(corner, band, vctrl):
    """clk to div of the transistor VCO, prescaler and counters at the preset, div loaded as in lisfrac."""
    vdd = corner.vdd
    save = corner.workdir / "behav_delay.dat"
    lines = [f"* counters delay at the preset\n{corner.preamble()}",
             f".include {transistor_loop.STANDARD_CELLS}\n",
             f"vdd vdd 0 {vdd}\nvss vss 0 0\nvctrl vctrl 0 {vctrl:.5f}\nven en 0 {vdd}\n"]
    for bit in range(4):
        lines.append(f"vband{bit} band{bit} 0 {vdd if (band >> bit) & 1 else 0}\n")
    lines.append("xvco vctrl band0 band1 band2 band3 en tankp tankn clk clk_b vdd vss lc_vco\n"
                 "xdiv2 clk_b lo_int lo_b vdd vss div2\nxlobuf lo_int lo vdd vss lo_buffer\n"
                 "xmixer lo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n"
                 "xpre clk mc pclk vdd vss prescaler45\n"
                 "xcnt pclk vdd vss vss mc div vdd vss counters\n"
                 "xfc clk vss vdd q0 q1 q2 q3 q4 q5 vdd vss freq_counter\n"
                 "* div load as in gated_detector, with its wire\n"
                 "xload div div_buf div_buf_b vdd vss ref_buffer\ncwdiv div vss 10f\n"
                 f".ic v(tankp)={vdd * 0.65:.3f} v(tankn)={vdd * 0.35:.3f}\n"
                 ".option method=trap klu\n.control\nset num_threads=1\n"
                 f"tran {transistor_loop.STEP:.4e} 50n 0 {transistor_loop.STEP:.4e} uic\n"
                 f"wrdata {save} v(clk) v(div)\n.endc\n.end\n")
    ngspice("".join(lines), "behav_delay", corner)
    time_axis, (clock, divider) = edges.load_wrdata(save, 2)
    return clock_to_divider(edges.crossings(time_axis, clock, vdd / 2),
                            edges.crossings(time_axis, divider, vdd / 2), after=15e-9)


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


# DECK

def compile_cosim(corner):
    """The loop logic and the behavioural dividers as one Icarus image for d_cosim."""
    image = corner.workdir / "loop_behav_cosim.vvp"
    image.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "loop_behav_cosim", "-o", str(image)]
                            + [str(source) for source in COSIM_SOURCES], capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed on the behavioural cosim: {result.stderr.strip()}")
    return image


def replace_once(text, pattern, replacement):
    result, count = re.subn(pattern, lambda match: match.expand(replacement), text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"loop deck: expected one match of {pattern!r}, found {count}")
    return result


def behavioural_deck(transistor_deck, table, image, divider_delay, edge_log, save, stop):
    """The transistor loop deck with lisfrac swapped for lisfrac_behav.

    The logic's d_cosim instance also runs the dividers, so it takes the VCO clock and returns div
    as well. Its output delay moves to digital buffers after it, one value for the logic and one
    for div."""
    match = re.search(r"^\.model accumulator d_cosim .*delay=(\d+(?:\.\d+)?)p\s*$", transistor_deck,
                      flags=re.MULTILINE)
    if not match:
        raise BenchError("loop deck: no accumulator d_cosim model with a delay in ps")
    logic_delay = float(match.group(1)) * 1e-12 - COSIM_DELAY
    if divider_delay <= 0 or logic_delay <= 0:
        raise BenchError(f"delays must be positive: divider {divider_delay:g} s, logic {logic_delay:g} s")

    raw = " ".join(f"{net}_r" for net in LOGIC_NETS)
    deck = replace_once(transistor_deck, r"^(xtop .*) lisfrac$", r"\1 vco_d div_d lisfrac_behav")
    deck = replace_once(deck, r"^(alogic \[.*)\] \[.*\] accumulator$", rf"\1 vco_d] [{raw} div_r] accumulator")

    levels, frequencies = table
    models = [f'.model accumulator d_cosim simulation="ivlng" sim_args=["{image}" "+edge_log:{edge_log}"] '
              f"delay={COSIM_DELAY:.3e}"]
    for net in LOGIC_NETS:
        models.append(f"abuf_{net} {net}_r {net}_d logic_delay")
    models.append(f".model logic_delay d_buffer(rise_delay={logic_delay:.4e} fall_delay={logic_delay:.4e})")
    models.append("abuf_div div_r div_d divider_delay")
    models.append(f".model divider_delay d_buffer(rise_delay={divider_delay:.4e} "
                  f"fall_delay={divider_delay:.4e})")
    deck = replace_once(deck, r"^\.model accumulator d_cosim .*$", "\n".join(models))

    vco = ("* BEHAVIOURAL MODELS\n"
           f".include {BEHAV / 'vco_behav.sp'}\n.include {BEHAV / 'lisfrac_behav.sp'}\n"
           ".model vco_curve d_osc(cntl_array=[" + " ".join(f"{v:.4f}" for v in levels) + "]\n"
           "+ freq_array=[" + " ".join(f"{f:.6e}" for f in frequencies) + "]\n"
           "+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)\n\n")
    deck = replace_once(deck, r"^\* SUPPLIES$", vco + "* SUPPLIES")
    deck = replace_once(deck, r"^tran .* uic$", f"tran {TMAX:.4e} {stop:.6e} 0 {TMAX:.4e}")
    # wrdata prints six digits by default, which repeats time points past 1 us
    deck = replace_once(deck, r"^wrdata .*$", f"set numdgt=12\nwrdata {save} " + " ".join(f"v({p})" for p in PROBES))
    return deck


class Bench:
    """What a behavioural run at one corner needs besides its start and timing."""

    def __init__(self, corner, band, fit, code):
        self.corner, self.band, self.code = corner, band, code
        self.fit = np.asarray(fit, dtype=float)
        self.table = frequency_table(self.fit)
        self.image = compile_cosim(corner)

    def run(self, start, ref_delay, code_time, stop, name, divider_delay):
        save = self.corner.workdir / f"{name}.dat"
        edge_log = self.corner.workdir / f"{name}.edges"
        edge_log.unlink(missing_ok=True)
        transistor = transistor_loop.loop_deck(corner=self.corner, band=self.band, code=self.code,
                                               start=start, ref_delay=ref_delay, code_time=code_time,
                                               stop=stop, save=save, title=name)
        deck = behavioural_deck(transistor, self.table, self.image, divider_delay, edge_log, save, stop)
        before = os.times()
        ngspice(deck, name, self.corner)
        after = os.times()
        cpu = (after.children_user + after.children_system
               - before.children_user - before.children_system)
        time_axis, signals = edges.load_wrdata(save, len(PROBES))
        run = transistor_loop.Run(time_axis, dict(zip(PROBES, signals)), self.corner.vdd, ref_delay)
        run.vco_edges, run.lo_edges = read_edge_log(edge_log)
        run.cpu, run.stop = cpu, stop
        return run


# ALIGNMENT

class Alignment:
    def __init__(self, start, ref_delay, code_time, compared, divider_delay, probes):
        self.start, self.ref_delay, self.code_time = start, ref_delay, code_time
        self.compared, self.divider_delay, self.probes = compared, divider_delay, probes


def predicted_comparison(reference_edges, divider_edges, gated_divider_edges, switch):
    """The first reference edge past the gated switch and the divider lag there, at the mux outputs.

    The edge follows the gated mux edges seen while ungated, and the divider edge is the nearest
    div edge plus the div to div_g delay seen while ungated. So the lag is known even when it lies
    outside the detector's range and the gated comparison itself does not happen."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    gated_divider_edges = np.asarray(gated_divider_edges, dtype=float)
    before = reference_edges[reference_edges < switch]
    if before.size < 2 or divider_edges.size == 0:
        raise edges.EdgeError("no reference or divider edges before the gated switch")
    period = transistor_loop.T_REF
    if abs(before[-1] - before[-2] - period) > 1e-12 * 100:
        raise edges.EdgeError("reference edges before the gated switch are not one period apart")
    path = clock_to_divider(divider_edges, gated_divider_edges[gated_divider_edges < switch])
    compared = before[-1] + np.ceil((switch - before[-1]) / period) * period
    nearest = divider_edges[np.argmin(np.abs(divider_edges - compared))]
    return compared, nearest + path - compared


def align(bench, vctrl, error, transistor_delay, name):
    """Start voltages, reference delay, pump code time and divider delay that put the first gated
    comparison at the asked lag, with the VCO on frequency and clk to div as on transistors.

    The deck starts from its operating point with the filter nodes pinned to their start. Until the pump code steps up, the VCO and divider do not depend on the reference, so moving
    the reference (and the logic's reset with it) by the lag error moves the comparison. Each
    probe repeats the run up to the comparison with the last corrections, until all hold."""
    start = {node: vctrl for node in transistor_loop.FILTER_NODES}
    period = 1 / transistor_loop.F_VCO
    ref_delay, code_time = PROBE_DELAY, None
    divider_delay = max(transistor_delay - COSIM_DELAY - PATH_GUESS, 1e-12)
    stop = PROBE_DELAY + PROBE_LIMIT
    for attempt in range(ALIGN_ATTEMPTS):
        probe = bench.run(start, ref_delay, code_time or 1.0, stop, f"{name}_probe{attempt}",
                          divider_delay)
        switch = probe.gated_switch()
        compared, lag = predicted_comparison(probe.edges("xtop.xdet.ref_g"), probe.edges("xtop.div"),
                                             probe.edges("xtop.xdet.div_g"), switch)
        level = probe.value_at("xtop.vctrl", compared)
        start_ppm = loop_measure.ppm(np.interp(level, *bench.table), transistor_loop.F_VCO)
        measured = clock_to_divider(probe.vco_edges, probe.edges("xtop.div"), after=ref_delay + 10e-9)
        print(f"{name} probe {attempt}: lag {lag * 1e12:.1f} ps, vctrl {level:.5f} V ({start_ppm:.1f} ppm), "
              f"clk to div {measured * 1e12:.1f} ps", file=sys.stderr)

        lag_ok = abs(lag - error) <= ALIGN_TOLERANCE
        ppm_ok = abs(start_ppm) <= START_PPM
        delay_ok = abs(delay_correction(transistor_delay, measured, period)) <= DELAY_TOLERANCE
        if code_time is not None and lag_ok and ppm_ok and delay_ok:
            if abs(probe.first_comparison()[1] - error) > ALIGN_TOLERANCE:
                raise BenchError(f"{name}: the first gated comparison is not the predicted one")
            return Alignment(start, ref_delay, code_time, compared - ref_delay, divider_delay,
                             attempt + 1)

        # corrections for the next probe
        # The filter nodes move together, so that the correction itself puts no charge between them.
        # both delays are known modulo one VCO period
        delay_change = delay_correction(transistor_delay, measured, period)
        divider_delay += delay_change
        if divider_delay <= 0:
            divider_delay += period
        start = {node: value + vctrl - level for node, value in start.items()}
        shift = lag + delay_change - error
        if ref_delay + shift < 0:
            raise BenchError(f"{name}: lag {lag * 1e9:.2f} ns leaves no room for the reference")
        code_time = switch + shift + 1e-9
        stop = compared + shift + PROBE_AFTER
        ref_delay += shift
    raise BenchError(f"{name}: first comparison not aligned after {ALIGN_ATTEMPTS} probe runs")


# SETTLING

class Settling:
    def __init__(self, run, compared, ppm, times, errors, probes):
        self.run, self.compared, self.ppm = run, compared, ppm
        self.times, self.errors, self.probes = times, errors, probes


def lo_error(lo_edges, compared, end, window, run_stop):
    """LO frequency error in ppm over the window that ends `end` after the first comparison."""
    stop = compared + end
    if window <= 0 or window > end or stop > run_stop + 1e-12:
        raise BenchError(f"window of {window:g} s ending {end:g} s after the comparison is not in the run")
    frequency = loop_measure.frequency(lo_edges, stop - window, stop)
    return loop_measure.ppm(frequency, transistor_loop.F_LO)


def gated_comparisons(reference_edges, divider_edges, first):
    """Times from the first gated comparison and divider lags of every compared edge pair."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    reference_edges = reference_edges[reference_edges >= first - 1e-12]
    if reference_edges.size == 0:
        raise edges.EdgeError("no compared reference edge")
    times, errors = loop_measure.comparisons(reference_edges, divider_edges, COMPARISON_WINDOW)
    return times - first, errors


def settle_behavioural(corner, band, fit, error, length, window, vctrl=None, transistor_delay=None,
                       code=CODE):
    """Settling from a divider lag of `error` at the first gated comparison, run for `length` after
    it. Returns a Settling with the LO error in ppm over the last `window` and the comparisons."""
    bench = Bench(corner, band, fit, code)
    if vctrl is None:
        vctrl = tuning_level(bench.fit, transistor_loop.F_VCO, 0.85)
    if transistor_delay is None:
        transistor_delay = counters_delay(corner, band, vctrl)
    name = f"behav_{int(round(error * 1e12))}ps"
    plan = align(bench, vctrl, error, transistor_delay, name)
    run = bench.run(plan.start, plan.ref_delay, plan.code_time,
                    plan.ref_delay + plan.compared + length, name, plan.divider_delay)
    first, lag = run.first_comparison()
    if abs(lag - error) > ALIGN_TOLERANCE:
        raise BenchError(f"{name}: first comparison at {lag * 1e9:.3f} ns lag, not {error * 1e9:.3f} ns")
    times, errors = gated_comparisons(run.edges("xtop.xdet.ref_g"), run.edges("xtop.xdet.div_g"), first)
    ppm = lo_error(run.lo_edges, first, length, window, run.stop)
    return Settling(run, first, ppm, times, errors, plan.probes)


def run(corner):
    """The settling row at one corner: preset and fit from the transistor VCO, then the run."""
    band, vctrl, fit, code = preset_fit(corner)
    figure("behav_band", band)
    figure("behav_vctrl_v", vctrl)
    figure("behav_pump_code", code)
    settling = settle_behavioural(corner, band, fit, SETTLE_ERROR, SETTLE_LENGTH, SETTLE_WINDOW, vctrl,
                                  code=code)
    figure("settle_ppm", abs(settling.ppm))
    figure("settle_signed_ppm", settling.ppm)


# STUDY

def study(corner, lags, ends, window, preset=None):
    if preset:
        band, fit, code = preset["band"], np.asarray(preset["fit"], dtype=float), preset["code"]
        vctrl = tuning_level(fit, transistor_loop.F_VCO, 0.85)
    else:
        band, vctrl, fit, code = preset_fit(corner)
    if preset and "counters_delay" in preset:
        transistor_delay = preset["counters_delay"]
    else:
        transistor_delay = counters_delay(corner, band, vctrl)
    figure("behav_band", band)
    figure("behav_vctrl_v", vctrl)
    figure("behav_kvco_mhz_per_v", np.polyval(np.polyder(fit), vctrl) / 1e6)
    figure("counters_delay_ps", transistor_delay * 1e12)
    figure("behav_pump_code", code)
    for lag in lags:
        settling = settle_behavioural(corner, band, fit, lag, max(ends), window, vctrl, transistor_delay,
                                      code)
        tag = f"lag{int(round(lag * 1e12))}ps"
        errors = [lo_error(settling.run.lo_edges, settling.compared, end, window, settling.run.stop)
                  for end in ends]
        for end, value in zip(ends, errors):
            figure(f"{tag}_ppm_{int(round(end * 1e9))}ns", value)
        figure(f"{tag}_cpu_s_per_us", settling.run.cpu / (settling.run.stop * 1e6))
        figure(f"{tag}_probes", settling.probes)

        # comparison errors for the plot
        record = {"corner": corner.name, "band": band, "code": code, "vctrl": vctrl, "fit": list(fit),
                  "counters_delay": transistor_delay, "lag": lag, "ends": list(ends), "window": window,
                  "ppm": errors, "cpu": settling.run.cpu, "simulated": settling.run.stop,
                  "times": list(settling.times), "errors": list(settling.errors)}
        (corner.workdir / f"behav_study_{tag}.json").write_text(json.dumps(record, indent=1))


def main():
    parser = argparse.ArgumentParser(description="settling with behavioural VCO and dividers")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--lags", type=float, nargs="*", help="divider lags in ns, for the study")
    parser.add_argument("--ends", type=float, nargs="*", default=[1.0, 1.5, 2.0, 3.0],
                        help="window ends in us after the first comparison")
    parser.add_argument("--window", type=float, default=0.5, help="window in us")
    parser.add_argument("--preset", help="json file with band and fit, instead of the preset search")
    arguments = parser.parse_args()
    try:
        corner = Corner(arguments.corner, "behav")
        if arguments.lags:
            preset = json.loads(pathlib.Path(arguments.preset).read_text()) if arguments.preset else None
            study(corner, [lag * 1e-9 for lag in arguments.lags],
                  [end * 1e-6 for end in arguments.ends], arguments.window * 1e-6, preset)
        else:
            run(corner)
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
