"""Closed loop on transistors: preset search, alignment, ten-cycle runs and the settling run at tt."""
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from common import ROOT, STANDARD_CELLS, BenchError, figure, ngspice
import edges
import loop_measure

F_REF = 100e6
T_REF = 1 / F_REF
S, Q = 1, 4
N_MEAN = 17 + S / Q
F_VCO = N_MEAN * F_REF
F_LO = F_VCO / 2
CODE_PER_Q = 35e-6             # pump current per unit of q at nominal gain
KVCO_NOMINAL = 38e6
GAIN_TAPS = (0.45, 1.25)
PUMP_LSB = 4e-6
STEP = 1 / F_VCO / 50          # trap, 50 steps a VCO cycle
RESET_RELEASE = 2e-9
TEN_CYCLE_LAG = (0.5e-9, 0.25e-9)   # divider lag at the first gated comparison, and its tolerance
SETTLE_LAG = (0.08e-9, 0.06e-9)
SETTLE_STOP = 1.4e-6           # settling run length after the first comparison
WINDOW = 0.4e-6                # frequency and power window at the end of the settling run
START_DRIFT = 0.6              # share of the preset's frequency correction seen by the first edge
PRESET_STOP = 45e-9            # VCO preset runs: settle, then count
PRESET_WINDOW = 18e-9
PRESET_CYCLES = 25
ALIGN_PASSES = 2
TANK_KICK = 0.04
PROBE_LENGTH = 160e-9          # reset release to past the first gated comparison
KVCO_SIGN = -1                 # varactor well on vctrl: frequency falls as vctrl rises
C1, C2, C3 = 54.5e-12, 2.2e-12, 0.56e-12   # C3 with the varactors at mid control
QUIET = 11e-9                  # averaging window for the filter nodes
VCO_SLOW_NODES = ("gatep", "gaten", "top", "nbias", "nref")
STALL_AT_START = 1e-12

COSIM_VVP = ROOT / "build" / "rtl" / "lisfrac_loop_cosim.vvp"

LOGIC_OUT = ["carry", "nsel1", "nsel0", "arm", "ungated"]
PROBES = ["lo", "xtop.xdet.ref_g", "xtop.xdet.div_g", "xtop.vctrl", "xtop.cp", "xtop.xfilt.zero",
          "xtop.clk", "xtop.div", "carry", "ungated"]


# DECK PIECES

def buffered(net, source_node):
    """A logic output reaching the IP through a kit buffer on the bench supply."""
    return f"xbuf_{net} {source_node} 0 0 vdl vdl {net} sky130_fd_sc_hd__buf_2\n"


def preset_level(net, level, vdd):
    """A preset control held through a source resistance."""
    return f"v{net} {net}_src 0 {vdd if level else 0}\nr{net} {net}_src {net} 1k\n"


def loop_deck(corner, band, code, start, ref_delay, code_time, stop, save, title):
    vdd = corner.vdd
    lines = [f"* {title}\n", corner.preamble(),
             f".include {ROOT}/build/netlist/gated_detector.spice\n",
             f".include {ROOT}/build/netlist/lisfrac.spice\n",
             f".include {STANDARD_CELLS}\n\n"]

    lines.append("* SUPPLIES\n")
    lines.append(f"vdd vdd 0 {vdd}\nvdl vdl 0 {vdd}\n\n")

    # 100 MHz reference, 100 ps edges through 200 ohm
    lines.append("* REFERENCE\n")
    lines.append(f"vref ref_src 0 pulse(0 {vdd} {ref_delay:.6e} 100p 100p 4.9n 10n)\n")
    lines.append("rref ref_src ref_in 200\n\n")

    lines.append("* BENCH CONTROLS\n")
    for bit in range(4):
        lines.append(preset_level(f"band{bit}", (band >> bit) & 1, vdd))
    # the code steps from zero in the idle half cycle after the gated switch, as the trim will
    for bit in range(8):
        if (code >> bit) & 1 and code_time < stop:
            lines.append(f"vcode{bit} code{bit}_src 0 pwl(0 0 {code_time:.6e} 0 "
                         f"{code_time + 50e-12:.6e} {vdd})\nrcode{bit} code{bit}_src code{bit} 1k\n")
        else:
            lines.append(preset_level(f"code{bit}", 0, vdd))
    statics = {"force": 0, "tap0": 1, "tap1": 0, "count_en": 0, "count_clear": 1,
               "vco_en": 1, "bias_en": 1}
    for net, level in statics.items():
        lines.append(preset_level(net, level, vdd))
    lines.append("\n")

    lines.append("* IP\n")
    ports = (["ref_in"] + [f"band{b}" for b in range(4)] + [f"code{b}" for b in range(8)] +
             ["nsel0", "nsel1", "carry", "arm", "ungated", "force", "tap0", "tap1",
              "count_en", "count_clear", "vco_en", "bias_en"] +
             [f"count_q{b}" for b in range(6)] + ["wide", "ref_b", "lo", "vdd", "vss"])
    lines.append("xtop " + " ".join(ports) + " lisfrac\n")
    lines.append("vss vss 0 0\n")
    lines.append("* mixer load\n")
    lines.append("xmixer lo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n\n")

    # s/q = 1/4, gated, reset released with the reference
    lines.append("* LOGIC\n")
    release = ref_delay + RESET_RELEASE
    lines.append(f"vrst rst_n 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {vdd})\n")
    lines.append(f"vhigh logic_high 0 {vdd}\nvlow logic_low 0 0\n")
    lines.append("abridge_in [rst_n ref_b logic_high logic_low] [rst_d clk_d high_d low_d] adc_in\n")
    lines.append(f".model adc_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} "
                 "rise_delay=10p fall_delay=10p)\n")
    s_bits = [(S >> b) & 1 for b in range(4, -1, -1)]
    q_bits = [(Q >> b) & 1 for b in range(4, -1, -1)]
    din = ["rst_d", "clk_d", "high_d"] + ["high_d" if b else "low_d" for b in q_bits + s_bits]
    dout = [f"{net}_d" for net in LOGIC_OUT]
    lines.append(f"alogic [{' '.join(din)}] [{' '.join(dout)}] accumulator\n")
    lines.append(f".model accumulator d_cosim simulation=\"ivlng\" sim_args=[\"{COSIM_VVP}\"] "
                 "delay=200p\n")
    lines.append(f"abridge_out [{' '.join(dout)}] [{' '.join(n + '_a' for n in LOGIC_OUT)}] dac_out\n")
    lines.append(f".model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
                 "input_load=1f t_rise=50p t_fall=50p)\n")
    for net in LOGIC_OUT:
        lines.append(buffered(net, f"{net}_a"))
    lines.append("\n")

    lines.append("* START\n")
    lines += initial_conditions(start)
    lines.append(".option method=trap klu\n\n")

    lines.append(".control\nset num_threads=1\n")
    lines.append(f"tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e} uic\n")
    lines.append(f"wrdata {save} " + " ".join(f"v({p})" for p in PROBES) + " i(vdd)\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def initial_conditions(start):
    items = list(start.items())
    return [".ic " + " ".join(f"v({node})={level:.5f}" for node, level in items[first:first + 8]) + "\n"
            for first in range(0, len(items), 8)]


# PRESET

def vco_deck(corner, band, level, name):
    """VCO with its real loads and the loop filter on vctrl, preset and left floating.

    The VCO starts from its operating point with the same tank kick as the loop runs."""
    start = {node[len("xtop."):]: value for node, value in analog_start(corner, band, level).items()
             if node.startswith(("xtop.xvco.", "xtop.tank"))}
    start.update({"vctrl": level, "cp": level, "xfilt.zero": level})
    vdd = corner.vdd
    lines = [f"* vco preset search {name}\n", corner.preamble(),
             f"vdd vdd 0 {vdd}\nvss vss 0 0\nven en 0 {vdd}\nvforce vforce 0 0.85\nvforce_en force 0 0\n"]
    for bit in range(4):
        lines.append(f"vband{bit} band{bit} 0 {vdd if (band >> bit) & 1 else 0}\n")
    lines.append("xvco vctrl band0 band1 band2 band3 en tankp tankn clk clk_b vdd vss lc_vco\n")
    lines.append("xfilt cp vctrl force vforce vdd vss loop_filter\n")
    lines.append("xdiv2 clk_b lo_int lo_b vdd vss div2\nxlobuf lo_int lo vdd vss lo_buffer\n")
    lines.append("xmixer lo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n")
    lines.append("xpre clk mc pclk vdd vss prescaler45\n")
    lines.append("xcnt pclk vdd vss vss mc div vdd vss counters\n")
    lines.append("xfc clk vss vdd q0 q1 q2 q3 q4 q5 vdd vss freq_counter\n")
    lines += initial_conditions(start)
    lines.append(".option method=trap klu\n.control\nset num_threads=1\n")
    lines.append(f"tran {STEP:.4e} {PRESET_STOP:.4e} 0 {STEP:.4e} uic\n")
    start = PRESET_STOP - PRESET_WINDOW
    lines.append(f"meas tran t_first when v(clk)={vdd / 2} rise=1 td={start:.4e}\n")
    lines.append(f"meas tran t_last when v(clk)={vdd / 2} rise={PRESET_CYCLES + 1} td={start:.4e}\n")
    lines.append(f"meas tran vctrl_mean avg v(vctrl) from={start:.4e} to={PRESET_STOP:.4e}\n")
    lines.append(f"let frequency = {PRESET_CYCLES}/(t_last - t_first)\nprint frequency\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def vco_point(corner, band, level, name):
    """VCO frequency and the mean vctrl it ran at, from a preset of the filter nodes."""
    figures = ngspice(vco_deck(corner, band, level, name), name, corner)
    if "frequency" not in figures or "vctrl_mean" not in figures:
        raise BenchError(f"{name}: no frequency or vctrl for band {band} from {level:.3f} V")
    return figures["frequency"], figures["vctrl_mean"]


def find_preset(corner):
    """The band nearest the channel at mid control, then vctrl for the channel in that band."""
    mid = {}
    low, high = 0, 15
    while high - low > 1:
        middle = (low + high) // 2
        mid[middle] = vco_point(corner, middle, 0.85, f"preset_band{middle}")
        if mid[middle][0] > F_VCO:
            high = middle
        else:
            low = middle
    for end in (low, high):
        if end not in mid:
            mid[end] = vco_point(corner, end, 0.85, f"preset_band{end}")
    band = min((low, high), key=lambda code: abs(mid[code][0] - F_VCO))

    points = [mid[band]] + [vco_point(corner, band, level, f"preset_tap{index}")
                            for index, level in enumerate(GAIN_TAPS)]
    frequencies, levels = [p[0] for p in points], [p[1] for p in points]
    fit = np.polyfit(levels, frequencies, 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, F_VCO]))
             if abs(r.imag) < 1e-9 and 0.3 <= r.real <= 1.4]
    if not roots:
        raise BenchError(f"band {band} does not reach {F_VCO / 1e6:.1f} MHz within the control range")
    vctrl = min(roots, key=lambda r: abs(r - 0.85))
    slope = np.polyval(np.polyder(fit), vctrl)

    # the filter nodes start this far from where the VCO settles
    offset = np.mean([level - point[1] for level, point in zip((0.85,) + GAIN_TAPS, points)])

    # the trim's code from the gain between the taps, as the logic will measure it
    secant = (frequencies[2] - frequencies[1]) / (levels[2] - levels[1])
    code = int(round(Q * CODE_PER_Q * (KVCO_NOMINAL / abs(secant)) * (N_MEAN / 17.4) / PUMP_LSB))
    return band, vctrl + offset, slope, min(code, 255), secant


# ANALOG START

def analog_start(corner, band, level):
    """Operating point of the VCO, bias, pump and filter, with the filter forced to the preset.

    The whole loop has no operating point because of the dividers' dynamic nodes, the bias
    needs some hundreds of ns to start from zero, and a VCO started from zero kicks vctrl
    through its varactors. These blocks therefore start the loop runs from their own
    operating point, with a small differential kick on the tank. Logic nodes start from zero."""
    vdd = corner.vdd
    lines = [f"* analog start point\n", corner.preamble(),
             f".include {ROOT}/build/netlist/gated_detector.spice\n",
             f"vdd vdd 0 {vdd}\nvss vss 0 0\nvlevel vforce_set 0 {level:.5f}\n"]
    controls = {"ref_in": 0, "div": 0, "arm": 0, "ungated": 0, "bias_en": vdd, "vco_en": vdd,
                "tap0": vdd, "tap1": 0, "force": vdd}
    controls.update({f"band{bit}": vdd if (band >> bit) & 1 else 0 for bit in range(4)})
    controls.update({f"code{bit}": 0 for bit in range(8)})
    for net, value in controls.items():
        lines.append(f"v{net} {net} 0 {value}\n")
    lines.append("xdet ref_in div arm ungated " + " ".join(f"code{b}" for b in range(8)) +
                 " iref cp ref ref_b wide change up dn vdd vss gated_detector\n")
    lines.append("xfilt cp vctrl force vforce_set vdd vss loop_filter\n")
    lines.append("xbias bias_en tap0 tap1 iref vforce vdd vss bias\n")
    lines.append("xvco vctrl band0 band1 band2 band3 vco_en tankp tankn clk clk_b vdd vss lc_vco\n")
    lines.append(".control\nset num_threads=1\nop\nprint all\n.endc\n.end\n")
    figures = ngspice("".join(lines), "analog_start", corner)
    start = {}
    for name, value in figures.items():
        node = name[2:-1] if name.startswith("v(") else name
        if node.startswith(("xdet.xpump.", "xbias.", "xvco.")) or node in (
                "iref", "vforce", "tankp", "tankn"):
            start[f"xtop.{node}"] = value
    for node in ("xtop.iref", "xtop.tankp", "xtop.tankn"):
        if node not in start:
            raise BenchError(f"analog start point has no {node}")
    start["xtop.tankp"] += TANK_KICK / 2
    start["xtop.tankn"] -= TANK_KICK / 2
    return start


# RUNS

FILTER_NODES = ("xtop.xfilt.zero", "xtop.cp", "xtop.vctrl")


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
        falls = self.edges("ungated", rising=False)
        falls = falls[falls > self.ref_delay + RESET_RELEASE]
        if falls.size == 0:
            raise BenchError("the logic never left ungated mode")
        return falls[0]

    def first_comparison(self):
        """The first reference edge compared after the gated switch, and the divider's lag there.

        A divider pulse already high when Change opens closes Change before ref_g rises, so
        that edge is then taken from the ungated cycles before the switch, and the divider's
        from its own output with the path delay those cycles show."""
        switch = self.gated_switch()
        reference = self.edges("xtop.xdet.ref_g")
        gated_divider = self.edges("xtop.xdet.div_g")
        after = reference[reference > switch]
        if after.size and np.min(np.abs(gated_divider - after[0])) < T_REF / 2:
            nearest = gated_divider[np.argmin(np.abs(gated_divider - after[0]))]
            return after[0], nearest - after[0]

        before = reference[reference < switch]
        if before.size == 0:
            raise BenchError("no reference edge before the gated switch")
        compared = before[-1] + T_REF * np.ceil((switch - before[-1]) / T_REF)
        divider = self.edges("xtop.div")
        paired = [(edge, divider[np.argmin(np.abs(divider - edge))]) for edge in gated_divider
                  if edge < switch]
        if not paired:
            raise BenchError("no ungated divider edge to take the path delay from")
        delay = np.median([gated - raw for gated, raw in paired])
        nearest = divider[np.argmin(np.abs(divider - compared))]
        return compared, nearest + delay - compared

    def vco_frequency(self, start, stop):
        return loop_measure.frequency(self.edges("xtop.clk"), start, stop)

    def filter_charge(self, start, stop):
        """Charge added to the filter between two quiet windows that end at start and at stop.

        vctrl carries about 0.2 V of ripple at twice the VCO frequency from the varactors, so
        each node is averaged over some twenty VCO cycles instead of read at an instant."""
        steps = [self.mean(node, stop - QUIET, stop) - self.mean(node, start - QUIET, start)
                 for node in FILTER_NODES]
        return loop_measure.filter_charge(steps, [C1, C2, C3])


def run_loop(corner, band, code, start, ref_delay, code_time, stop, name):
    """One loop run. Where the start stalls at t = 0, the VCO keeps only its slow bias nodes.

    A device's internal drain and source nodes take no initial condition, so a node preset far
    from them can stall the first time step, as the VCO's squarer did at ss_hot."""
    save = corner.workdir / f"{name}.dat"
    try:
        ngspice(loop_deck(corner, band, code, start, ref_delay, code_time, stop, save, name), name, corner)
    except BenchError:
        stall = re.search(r"Timestep too small; time = ([-+0-9.eE]+)",
                          (corner.workdir / f"{name}.out").read_text())
        if not stall or float(stall.group(1)) > STALL_AT_START:
            raise
        reduced = {node: level for node, level in start.items()
                   if not node.startswith("xtop.xvco.") or node[len("xtop.xvco."):] in VCO_SLOW_NODES}
        ngspice(loop_deck(corner, band, code, reduced, ref_delay, code_time, stop, save, name), name,
                corner)
    time, signals = edges.load_wrdata(save, len(PROBES) + 1)
    return Run(time, dict(zip(PROBES + ["i(vdd)"], signals)), corner.vdd, ref_delay)


class Plan:
    """What a probe run with the pump idle tells about the start.

    The divider and VCO do not depend on the reference until the pump acts, so moving the
    reference (with the logic's reset) by the measured lag less the wanted one places the
    first gated comparison at the wanted lag. The start-up charge that the filter nodes take
    is the same in every run, so it is taken off their starting voltages, and the VCO
    frequency seen before that comparison corrects the preset."""

    PROBE_DELAY = 6e-9

    def __init__(self, corner, band, code, vctrl, slope):
        self.corner, self.band, self.code = corner, band, code
        start = analog_start(corner, band, vctrl)
        start.update({node: vctrl for node in FILTER_NODES})
        self.start = start
        stop = self.PROBE_DELAY + RESET_RELEASE + PROBE_LENGTH
        probe = run_loop(corner, band, code, start, self.PROBE_DELAY, 1.0, stop, "probe")
        self.switch = probe.gated_switch() - self.PROBE_DELAY
        self.compared, self.lag = probe.first_comparison()
        self.compared -= self.PROBE_DELAY
        edge = self.compared + self.PROBE_DELAY
        frequency = probe.vco_frequency(edge - 30e-9, edge - 1e-9)
        target = vctrl - (frequency - F_VCO) / slope
        self.vco_error_ppm = loop_measure.ppm(frequency, F_VCO)
        # a faster VCO after the correction brings the first divider edge earlier
        self.lag += START_DRIFT * self.vco_error_ppm * 1e-6 * self.compared
        self.final_start = dict(start)
        for node in FILTER_NODES:
            self.final_start[node] = target - (probe.value_at(node, edge) - vctrl)

    def run(self, lag_asked, after, name):
        """A run whose first gated comparison sees the asked lag, correcting the shift once."""
        error, tolerance = lag_asked
        for attempt in range(ALIGN_PASSES):
            ref_delay = self.PROBE_DELAY + self.lag - error
            if ref_delay < 0:
                raise BenchError(f"{name}: the probe lag {self.lag * 1e9:.2f} ns leaves no room")
            code_time = ref_delay + self.switch + 1e-9
            stop = ref_delay + self.compared + after
            run = run_loop(self.corner, self.band, self.code, self.final_start, ref_delay, code_time,
                           stop, f"{name}_{attempt}")
            compared, lag = run.first_comparison()
            if not run.gated_switch() < code_time < compared:
                raise BenchError(f"{name}: the pump code did not step between the switch and the edge")
            if abs(lag - error) <= tolerance:
                figure(f"{name}_first_lag_ps", lag * 1e12)
                return run, compared
            self.lag += lag - error
        raise BenchError(f"{name}: first comparison at {lag * 1e9:.3f} ns lag, "
                         f"not {error * 1e9:.3f} ns, after {ALIGN_PASSES} runs")


def ten_cycles(plan, name):
    """Count check and filter charge over ten reference cycles from the first gated comparison."""
    run, compared = plan.run(TEN_CYCLE_LAG, 10 * T_REF + 2e-9, name)
    error = run.first_comparison()[1]
    stop = compared + 10 * T_REF

    divider = run.edges("xtop.div")
    divider = divider[(divider > compared - T_REF) & (divider < stop)]
    counts = edges.cycles_per_period(run.edges("xtop.clk"), divider)
    asked = [17 + int(run.value_at("carry", edge + 1e-9) > run.vdd / 2) for edge in divider[:-1]]
    count_errors = int(np.sum(np.asarray(counts) != np.asarray(asked)))

    # the pump's charge against what the code and each comparison's lag ask for
    when, lags = loop_measure.comparisons(run.edges("xtop.xdet.ref_g"), run.edges("xtop.xdet.div_g"),
                                          3e-9)
    counted = (when >= compared - 1e-12) & (when < stop - QUIET - 1e-9)
    charge = run.filter_charge(compared - 1e-9, stop - 1e-9)
    expected = plan.code * PUMP_LSB * np.sum(lags[counted])
    return count_errors, charge, KVCO_SIGN * charge / expected, error


def settle(plan):
    run, _ = plan.run(SETTLE_LAG, SETTLE_STOP, "settle")
    stop = run.time[-1]
    start = stop - WINDOW
    error = loop_measure.ppm(loop_measure.frequency(run.edges("lo"), start, stop), F_LO)
    power = loop_measure.mean_power(run.time, run.wave["i(vdd)"], run.vdd, start, stop)
    return error, power


def run(corner):
    if not COSIM_VVP.exists():
        raise BenchError(f"no logic image {COSIM_VVP}; run make rtl")
    band, vctrl, slope, code, secant = find_preset(corner)
    figure("preset_band", band)
    figure("preset_vctrl_v", vctrl)
    figure("kvco_local_mhz_per_v", slope / 1e6)
    figure("kvco_taps_mhz_per_v", secant / 1e6)
    figure("pump_code", code)

    plan = Plan(corner, band, code, vctrl, slope)
    figure("probe_vco_error_ppm", plan.vco_error_ppm)

    # at tt the settling run goes on beside the ten cycles, one ngspice thread each
    with ThreadPoolExecutor(2) as pool:
        settling = pool.submit(settle, plan) if corner.name == "tt" else None
        count_errors, charge, ratio, lag = ten_cycles(plan, "ten_cycles")
        settled = settling.result() if settling else None
    right = loop_measure.correction_right(charge, lag, KVCO_SIGN) and 0.5 < ratio < 2
    figure("count_errors", count_errors)
    figure("ten_cycle_charge_fc", charge * 1e15)
    figure("ten_cycle_charge_ratio", ratio)
    figure("correction_right", int(right))

    if settled:
        error, power = settled
        figure("full_lock_ppm", abs(error))
        figure("full_lock_signed_ppm", error)
        figure("power_mw", power * 1e3)
