"""Closed loop: preset, ten cycles from a lead and a lag, settling on transistors at tt and behavioural."""
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from common import ROOT, BenchError, figure, run_deck
import behav_loop
import edges
import loop_measure
import loop_setup
from loop_setup import (BIAS_NODES, BIAS_TOLERANCE, F_LO, F_VCO, FILTER_NODES, KVCO_SIGN, PUMP_LSB, Q, QUIET,
                        RESET_RELEASE, STEP, T_REF, TAP_LOW, Run, analog_point, bits, filter_fit,
                        initial_conditions, pump_lsb, vco_start, with_wells)

sys.path.insert(0, str(ROOT))
from model.loop import Loop, PumpCurve, SampledLoop  # noqa: E402

ACQUIRE_CORNERS = ("ff_cold",)  # where the VCO's curve turns over inside the reach of vctrl
TEN_CYCLE_LAGS = {"lag": 0.5e-9, "lead": -0.5e-9}
TEN_CYCLE_TOLERANCE = 0.25e-9
SMALL_LAGS = {"small_lag": 13e-12, "small_lead": -13e-12}   # from the ten-cycle line's static lag
SMALL_TOLERANCE = 12e-12       # so the first comparison stays on its side, within 25 ps
SMALL_REACH = 25e-12           # where a settled loop works
STEP_LAGS = {"step": 0.2e-9, "half_step": 0.1e-9}   # the behavioural settling run's first lag and half of it
STEP_TOLERANCE = 30e-12
SETTLE_LAG = 15e-12            # first lag of the settling run
STATIC_ALLOWANCE = 30e-12      # static lag the settling run's length allows for
LINEAR_RANGE = 1.5e-9          # inside the gated detector's linear range of about 2.4 ns
WINDOW = 0.12e-6               # frequency and power window: three gated periods at q = 4
SETTLED_PPM = 20               # the model's error at the window's end sets the run length
SETTLE_MARGIN = 0.05e-6
SETTLE_SHORTEST = 0.6e-6       # the model's own settling from a good preset is far shorter
SETTLE_LONGEST = 1.6e-6
ALIGN_PASSES = 2
WARM_STOP = 400e-9             # four time constants of the varactor wells' bias
WARM_WINDOW = 20e-9
PROBE_LENGTH = 150e-9          # reset release to past the first gated comparison
PROBE_DELAY = 6e-9
PROBE_STEP = 25e-3             # second probe's start, about the shift the VCO's start-up asks for
WARM_NODES = ("bias0", "bias1", "bias2", "bias3", "bias4", "ladder_foot",
              "wellp0", "wellp1", "wellp2", "wellp3", "wellp4", "welln0", "welln1", "welln2", "welln3", "welln4",
              "xp0", "xp1", "xp2", "xp3", "xn0", "xn1", "xn2", "xn3", "top", "nbias")
VCO_SLOW_NODES = WARM_NODES + ("nref",)
COIL_MIDDLE = "xtop.xvco.x1.mid"  # between the coil's inductance and its resistance

COSIM_VVP = ROOT / "build" / "rtl" / "lisfrac_loop_cosim.vvp"
LOGIC_IMAGE = "logic.vvp"      # copied into each run folder: ngspice lowercases the model's path

PROBES = ["lo", "xtop.xdet.ref_g", "xtop.xdet.div_g", "xtop.vctrl", "xtop.cp", "xtop.xfilt.zero",
          "xtop.clk", "xtop.div", "carry", "ungated_a", "xtop.ref", "xtop.xdet.div_buf"] + \
    list(BIAS_NODES.values())


# RUN INCLUDES

def loop_include(band, code, start, ref_delay, stop):
    return (f".param {bits('band', band, 4)}\n.param {bits('code', code, 8)}\n"
            f".param ref_delay={ref_delay:.6e}\n"
            f".param step={STEP:.4e} stop={stop:.6e}\n"
            f".model accumulator d_cosim simulation=\"ivlng\" sim_args=[\"{LOGIC_IMAGE}\"] delay=200p\n"
            + initial_conditions(start))


# WARM VCO

def warm_vco(corner, band, level, name="warm"):
    """Mean levels of the VCO's slow nodes once it has run at the lock level.

    Once the tank oscillates its mean sits below the operating point, which pulls the varactor
    wells down through their capacitors, and their resistors bring them back with a time
    constant of about 100 ns while the VCO speeds up by a few thousand ppm. The product's VCO
    has run for microseconds of calibration by acquisition, so every loop run starts here."""
    include = (f".param {bits('band', band, 4)}\n.param level={level:.5f}\n"
               f".param step={STEP:.4e} stop={WARM_STOP:.4e} window_start={WARM_STOP - WARM_WINDOW:.4e}\n"
               + initial_conditions(vco_start(corner, band, level, name)))
    figures = run_deck("vco_warm.sp", corner.workdir / name, corner, include)
    missing = [node for node in WARM_NODES + ("tankp", "tankn") if node not in figures]
    if missing:
        raise BenchError(f"{name}: no level for {', '.join(missing)}")
    levels = {f"xtop.xvco.{node}": figures[node] for node in WARM_NODES}
    levels["xtop.tankp"] = levels[COIL_MIDDLE] = (figures["tankp"] + figures["tankn"]) / 2
    return levels


def warm_start(start, warm):
    """The loop's start with the VCO's warm levels in place of its operating point.

    The coil shorts the tank in DC, so one side and the coil's inner node take the tank's mean
    and the other side is left free. A node held apart across the coil stops the first step."""
    begin = {node: level for node, level in start.items() if node != "xtop.tankn"}
    begin.update(warm)
    return begin


# RUNS

def run_loop(corner, band, code, start, ref_delay, stop, name):
    """One loop run. Where the start fails, the VCO keeps only its slow bias nodes.

    A device's internal drain and source nodes take no initial condition, so a node held far
    from them can stop the operating point or the first step, as the VCO's squarer did at ss_hot."""
    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(COSIM_VVP, folder / LOGIC_IMAGE)
    try:
        run_deck("loop.sp", folder, corner, loop_include(band, code, start, ref_delay, stop))
    except BenchError as error:
        print(f"{name}: whole start failed, the VCO keeps its slow nodes: {error}", file=sys.stderr)
        reduced = {node: level for node, level in start.items()
                   if not node.startswith("xtop.xvco.") or node[len("xtop.xvco."):] in VCO_SLOW_NODES}
        run_deck("loop.sp", folder, corner, loop_include(band, code, reduced, ref_delay, stop))
    time, signals = edges.load_wrdata(folder / "loop.dat", len(PROBES) + 1)
    return Run(time, dict(zip(PROBES + ["i(vdd)"], signals)), corner.vdd, ref_delay)


def start_shift(frequency, vctrl_seen, level, steps, slope, capacitance):
    """How far to move the filter's common start so the VCO ends at the channel.

    The probe starts every filter node at one level, and the VCO's start-up takes charge from
    vctrl, so at the gated switch the nodes are apart and still meeting. Once they meet they
    sit at the capacitance-weighted mean of their steps, and the VCO's frequency there is the
    one seen plus the gain times what vctrl has still to move."""
    if set(steps) != set(FILTER_NODES) or set(capacitance) != set(FILTER_NODES):
        raise BenchError("a step for each filter node is needed")
    settled = sum(capacitance[node] * steps[node] for node in steps) / sum(capacitance.values())
    final = frequency + slope * (level + settled - vctrl_seen)
    return (F_VCO - final) / slope


def probe_gain(first, second, preset):
    """VCO gain between two probes' (frequency, vctrl) before the switch, or the preset's.

    The preset's gain stands where the probes' vctrl lie within 1 mV or their gain is off it
    by a factor of 2 or more."""
    (low, low_seen), (high, high_seen) = first, second
    if abs(high_seen - low_seen) <= 1e-3:
        return preset
    local = (high - low) / (high_seen - low_seen)
    return local if 0.5 < local / preset < 2 else preset


class Plan:
    """What two probe runs tell about the start, with the loop open up to the first comparison.

    The divider and VCO do not depend on the reference until the pump acts, so moving the
    reference (with the logic's reset) by the measured lag less the wanted one places the
    first gated comparison at the wanted lag. Every run starts its filter nodes at one level,
    as the probes do, so they all see the probes' start-up, shifted by what the VCO's
    frequency before the switch asks for. The probes start 25 mV apart, and the VCO's gain
    between them, over the same start-up, sets the shift."""

    def __init__(self, corner, band, code, vctrl, slope, network, pool, warm):
        self.corner, self.band, self.code, self.network = corner, band, code, network
        point, figures = analog_point(corner, band, code, vctrl)
        self.lsb = pump_lsb(figures)
        start = warm_start(point, warm)
        self.operating_point = {node: start[node] for node in BIAS_NODES.values()}
        stop = PROBE_DELAY + RESET_RELEASE + PROBE_LENGTH
        levels = {"probe": vctrl, "probe_step": vctrl + PROBE_STEP}

        def probe(name):
            begin = dict(start)
            begin.update({node: levels[name] for node in FILTER_NODES})
            return run_loop(corner, band, code, begin, PROBE_DELAY, stop, name)

        seen = {}
        for name, run in zip(levels, pool.map(probe, levels)):
            switch = run.gated_switch()
            self.check_bias(run, switch, name)
            compared, lag = run.first_comparison()

            # read while the loop is still open: a divider pulse high when Change opens pumps at once
            edge = switch - 1e-9
            frequency, vctrl_seen = run.cycle_frequency(edge)
            steps = {node: run.mean(node, edge - QUIET, edge) - levels[name] for node in FILTER_NODES}
            seen[name] = (frequency, vctrl_seen, steps, compared - PROBE_DELAY, lag, switch - PROBE_DELAY)
        self.vco_error_ppm = loop_measure.ppm(seen["probe"][0], F_VCO)

        low, low_seen, *_ = seen["probe"]
        high, high_seen, steps, self.compared, self.lag, self.switch = seen["probe_step"]
        self.slope = probe_gain((low, low_seen), (high, high_seen), slope)
        shift = start_shift(high, high_seen, levels["probe_step"], steps, self.slope, network.capacitances())

        # the shifted VCO runs faster by the gain times the shift from the first cycle on
        self.level = levels["probe_step"] + shift
        self.lag -= self.slope * shift / F_VCO * self.compared
        self.final_start = dict(start)
        for node in FILTER_NODES:
            self.final_start[node] = self.level
        figure("probe_gain_mhz_per_v", self.slope / 1e6)
        figure("probe_step_shift_mv", shift * 1e3)

    def run(self, lag_asked, after, name, passes=ALIGN_PASSES, zero_offset=0.0,
            tolerance=TEN_CYCLE_TOLERANCE, estimate=None):
        """A run whose first gated comparison sees the asked lag, correcting the shift once.

        The lag of a single-pass run is only checked to lie inside the linear range. The run
        keeps the probe lag its own placement implies, which later runs can start from."""
        lag_estimate = self.lag if estimate is None else estimate
        start = dict(self.final_start)
        start["xtop.xfilt.zero"] += zero_offset
        for attempt in range(passes):
            ref_delay = PROBE_DELAY + lag_estimate - lag_asked
            if ref_delay < 0:
                raise BenchError(f"{name}: the probe lag {lag_estimate * 1e9:.2f} ns leaves no room")
            stop = ref_delay + self.compared + after
            run = run_loop(self.corner, self.band, self.code, start, ref_delay, stop, f"{name}_{attempt}")
            compared, lag = run.first_comparison()
            self.check_bias(run, run.gated_switch(), name)
            run.probe_lag = lag_estimate + lag - lag_asked
            if passes == 1:
                if abs(lag) > LINEAR_RANGE:
                    raise BenchError(f"{name}: first comparison at {lag * 1e9:.3f} ns, outside the linear range")
                return run, compared, lag
            if abs(lag - lag_asked) <= tolerance:
                return run, compared, lag
            lag_estimate += lag - lag_asked
        raise BenchError(f"{name}: first comparison at {lag * 1e9:.3f} ns lag, "
                         f"not {lag_asked * 1e9:.3f} ns, after {passes} runs")

    def check_bias(self, run, switch, name):
        """The pump's and the bias block's nodes must sit at their operating point when the loop closes.

        They are read just before the gated switch that opens the first comparison, because a
        divider pulse already high when Change opens starts the pump before the reference edge."""
        errors = run.bias_errors(switch, self.operating_point)
        for node, error in errors.items():
            figure(f"{name}_{node}_error_mv", error * 1e3)
        worst = max(errors, key=lambda node: abs(errors[node]))
        if abs(errors[worst]) > BIAS_TOLERANCE:
            raise BenchError(f"{name}: {worst} is {errors[worst] * 1e3:.1f} mV off its operating point "
                             "at the first comparison")


def ten_cycles(plan, name, lag_asked, tolerance=TEN_CYCLE_TOLERANCE, estimate=None):
    """Count check and filter charge over ten reference cycles from the first gated comparison."""
    run, compared, lag = plan.run(lag_asked, 10 * T_REF + 2e-9, name, tolerance=tolerance, estimate=estimate)
    stop = compared + 10 * T_REF

    divider = run.edges("xtop.div")
    divider = divider[(divider > compared - T_REF) & (divider < stop)]
    counts = edges.cycles_per_period(run.edges("xtop.clk"), divider)
    asked = [17 + int(run.value_at("carry", edge + 1e-9) > run.vdd / 2) for edge in divider[:-1]]
    count_errors = int(np.sum(np.asarray(counts) != np.asarray(asked)))

    # the pump's charge against what the code and each comparison's lag ask for
    when, lags = loop_measure.comparisons(run.edges("xtop.xdet.ref_g"), run.edges("xtop.xdet.div_g"), 3e-9)
    counted = (when >= compared - 1e-12) & (when < stop - QUIET - 1e-9)
    charge = run.filter_charge(compared - 1e-9, stop - 1e-9, plan.network.capacitances())
    lag_sum = float(np.sum(lags[counted]))
    ratio, right = correction(charge, plan.code * PUMP_LSB * lag_sum, lag)
    return {"first_lag_ps": lag * 1e12, "count_errors": count_errors, "charge_fc": charge * 1e15,
            "charge_ratio": ratio, "right": int(right), "charge": charge, "lag_sum": lag_sum,
            "comparisons": int(np.count_nonzero(counted)), "first_lag": lag, "lags": lags[counted],
            "probe_lag": run.probe_lag}


def correction(charge, expected, lag):
    """Ratio of the filter's charge to the code times the lags, and whether it corrects the lag.

    Right means the sign that moves the VCO toward the reference and a size within a factor of 2."""
    if expected == 0 or not np.isfinite(expected) or not np.isfinite(charge):
        raise BenchError("no charge expected from the comparisons")
    ratio = KVCO_SIGN * charge / expected
    return ratio, bool(loop_measure.correction_right(charge, lag, KVCO_SIGN) and 0.5 < ratio < 2)


def both_right(results):
    """1 only when the leading and the lagging divider both give the right charge."""
    missing = set(TEN_CYCLE_LAGS) - set(results)
    if missing:
        raise BenchError(f"no ten-cycle result for {', '.join(sorted(missing))}")
    return int(all(results[case]["right"] for case in TEN_CYCLE_LAGS))


def charge_line(cases, name):
    """Pump current, fixed charge and static lag of a line through the runs' charges and lags."""
    try:
        gain, fixed = loop_measure.charge_line([case["charge"] for case in cases],
                                               [case["lag_sum"] for case in cases],
                                               [case["comparisons"] for case in cases])
        static = loop_measure.static_lag(gain, fixed)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from error
    return KVCO_SIGN * gain, fixed, static


def pump_line(results):
    """Pump current and static lag as the leading and lagging runs show them in the loop.

    Charge sharing at the pump's switches and their injection give a gain below the code's
    and a fixed charge at each comparison, so the loop settles where that charge is cancelled."""
    current, fixed, static = charge_line([results[case] for case in TEN_CYCLE_LAGS], "pump line")
    if current <= 0:
        raise BenchError("the pump's charge does not cancel a lag, so the loop can't settle")
    if abs(static) > LINEAR_RANGE / 2:
        raise BenchError(f"static lag {static * 1e12:.0f} ps, far into the detector's range")
    return current, fixed, static


def small_signal_line(results, centre, reach=SMALL_REACH):
    """Pump current, fixed charge and static lag from a lead and a lag close to a static lag.

    The pump's charge bends at zero lag, so the line through the ten-cycle runs at 0.5 ns
    misses the gain a settled loop sees. These two runs start either side of that line's
    static lag, and every comparison they count must stay within reach of it."""
    missing = set(SMALL_LAGS) - set(results)
    if missing:
        raise BenchError(f"no small-lag result for {', '.join(sorted(missing))}")
    for case, offset in SMALL_LAGS.items():
        lags = np.asarray(results[case]["lags"], dtype=float)
        first = results[case]["first_lag"]
        if lags.size == 0 or not (np.all(np.isfinite(lags)) and np.isfinite(first)):
            raise BenchError(f"{case}: no comparison to take")
        if np.sign(first - centre) != np.sign(offset):
            raise BenchError(f"{case}: first comparison at {first * 1e12:.1f} ps, on the wrong side "
                             f"of the static lag {centre * 1e12:.1f} ps")
        if np.max(np.abs(lags - centre)) > reach:
            raise BenchError(f"{case}: a comparison lies more than {reach * 1e12:.0f} ps "
                             f"from the static lag {centre * 1e12:.1f} ps")
    current, fixed, static = charge_line([results[case] for case in SMALL_LAGS], "small-signal line")
    if current <= 0:
        raise BenchError("the pump's charge near the static lag does not cancel a lag")
    return current, fixed, static


def small_lag_runs(plan, pool, results):
    """The two small-lag runs, placed about the ten-cycle line's static lag.

    The placement starts from the probe lag the two ten-cycle runs imply, so one pass is
    usually enough for the tighter tolerance."""
    _, _, static = pump_line(results)
    estimate = float(np.mean([results[case]["probe_lag"] for case in TEN_CYCLE_LAGS]))
    return static, {case: pool.submit(ten_cycles, plan, f"ten_cycles_{case}", static + offset,
                                      SMALL_TOLERANCE, estimate)
                    for case, offset in SMALL_LAGS.items()}


def pump_curve(results, static):
    """Filter charge a comparison against the lag from the static lag, through every ten-cycle run.

    Each run gives its mean lag and mean charge a comparison. The pump's gain changes with the
    lag, most at zero lag, so the loop model takes the charge at each comparison's own lag
    instead of one line."""
    cases = list(TEN_CYCLE_LAGS) + list(STEP_LAGS) + list(SMALL_LAGS)
    missing = [case for case in cases if case not in results]
    if missing:
        raise BenchError(f"no ten-cycle result for {', '.join(missing)}")
    if not np.isfinite(static):
        raise BenchError("no static lag for the pump curve")
    lags, charges = [], []
    for case in cases:
        count = results[case]["comparisons"]
        if not count > 0:
            raise BenchError(f"{case}: no comparison counted")
        lags.append(results[case]["lag_sum"] / count - static)
        charges.append(results[case]["charge"] / count)
    try:
        curve = PumpCurve(lags, charges)
    except ValueError as error:
        raise BenchError(f"pump curve: {error}") from error
    if np.any(np.sign(curve.slopes()) != KVCO_SIGN):
        raise BenchError("the pump's charge does not cancel the lag all along the curve")
    return curve


def loop_model(network, current, slope):
    return Loop(network.r1, network.c1, network.c2, network.r3, network.c3, current, Q * T_REF, slope, F_VCO)


def settle(plan, model):
    """The whole-loop settling run, once, from a small lag with the C1 node preset.

    It needs nothing from the ten-cycle runs, so it runs beside them. The loop settles toward
    its own static lag, which is not known yet, so the preset is for the lag asked and the
    length, from the model at the code's nominal current, allows for a static lag too."""
    zero_offset = model.fast_preset(SETTLE_LAG)
    excursion = SETTLE_LAG + STATIC_ALLOWANCE
    end = model.settled_after([excursion, model.fast_preset(excursion), 0, 0], WINDOW, SETTLED_PPM,
                              3 * SETTLE_LONGEST)
    length = min(max(end + SETTLE_MARGIN, SETTLE_SHORTEST), SETTLE_LONGEST)
    run, compared, lag = plan.run(SETTLE_LAG, length, "settle", passes=1, zero_offset=zero_offset)
    stop = run.time[-1]
    start = stop - WINDOW
    error = loop_measure.ppm(loop_measure.frequency(run.edges("lo"), start, stop), F_LO)
    power = loop_measure.mean_power(run.time, run.wave["i(vdd)"], run.vdd, start, stop)
    when, lags = loop_measure.comparisons(run.edges("xtop.xdet.ref_g"), run.edges("xtop.xdet.div_g"), 3e-9)
    last = lags[when >= start]
    if last.size == 0:
        raise BenchError("settle: no comparison in the last window")
    return {"first_lag_ps": lag * 1e12, "last_lag_ps": float(np.mean(last)) * 1e12,
            "zero_preset_mv": zero_offset * 1e3, "length_us": length * 1e6,
            "error_ppm": error, "power_w": power, "run": run, "compared": compared, "lag": lag}


def behavioural_settle(corner, band, code, points, network):
    behavioural = behav_loop.Behavioural(corner, band, code, points)
    length, end = behavioural.settle_length(network)
    return {**behavioural.settle(length), "model_settled": end}


def behavioural_acquire(corner, band, code, acquire_code, points):
    behavioural = behav_loop.Behavioural(corner, band, code, points, "acquire_start")
    return behavioural.acquire(TAP_LOW * corner.vdd, acquire_code)


def run(corner):
    if not COSIM_VVP.exists():
        raise BenchError(f"no logic image {COSIM_VVP}; run make rtl")
    trim = loop_setup.LogicTrim(corner.workdir / "trim")
    with ThreadPoolExecutor(loop_setup.pool_size()) as pool:
        fit = pool.submit(filter_fit, corner)
        preset = loop_setup.find_preset(corner, pool, trim, lambda band, level: warm_vco(corner, band, level))
        band, vctrl, local, points = preset.band, preset.vctrl, preset.local, preset.points
        network = with_wells(*fit.result(), vctrl)
        figure("filter_r1_kohm", network.r1 / 1e3)
        figure("filter_c1_pf", network.c1 * 1e12)
        figure("filter_c2_pf", network.c2 * 1e12)
        figure("filter_r3_kohm", network.r3 / 1e3)
        figure("filter_c3_wells_ff", network.c3 * 1e15)
        code = preset.calibration.code
        figure("preset_vctrl_v", vctrl)
        figure("kvco_lock_mhz_per_v", local / 1e6)
        figure("kvco_taps_mhz_per_v", preset.secant / 1e6)

        # the behavioural settling run needs only the preset, so it runs beside the transistor runs
        # the acquisition case follows it on the same thread, so it adds no process
        side = ThreadPoolExecutor(1)
        behavioural = side.submit(behavioural_settle, corner, band, code, points, network)
        acquisition = (side.submit(behavioural_acquire, corner, band, code, preset.calibration.acquire, points)
                       if corner.name in ACQUIRE_CORNERS else None)
        side.shutdown(wait=False)

        plan = Plan(corner, band, code, vctrl, local, network, pool, preset.job.result())
        figure("probe_vco_error_ppm", plan.vco_error_ppm)

        # the settling run at tt needs only the probes, so it runs beside the ten cycles
        settling = (pool.submit(settle, plan, loop_model(network, code * PUMP_LSB, local))
                    if corner.name == "tt" else None)
        cases = {case: pool.submit(ten_cycles, plan, f"ten_cycles_{case}", lag)
                 for case, lag in TEN_CYCLE_LAGS.items()}
        step_jobs = {case: pool.submit(ten_cycles, plan, f"ten_cycles_{case}", lag, STEP_TOLERANCE)
                     for case, lag in STEP_LAGS.items()}
        results = {case: job.result() for case, job in cases.items()}

        # near the static lag, beside the settling or behavioural run that takes longer
        centre, small_jobs = small_lag_runs(plan, pool, results)
        small = {case: job.result() for case, job in small_jobs.items()}
        steps = {case: job.result() for case, job in step_jobs.items()}
        settled = settling.result() if settling else None

    for case, result in results.items():
        for key in ("first_lag_ps", "charge_fc", "charge_ratio"):
            figure(f"ten_cycles_{case}_{key}", result[key])
    figure("count_errors", sum(result["count_errors"] for result in results.values()))
    figure("correction_right", both_right(results))

    line_current, fixed, line_static = pump_line(results)
    figure("pump_gain_ratio", line_current / (code * PUMP_LSB))
    figure("pump_fixed_charge_fc", fixed * 1e15)
    figure("static_lag_ps", line_static * 1e12)

    # PUMP NEAR THE STATIC LAG
    figure("pump_lsb_ua", plan.lsb * 1e6)
    figure("pump_gain_ratio_corner_lsb", line_current / (code * plan.lsb))
    for case, result in small.items():
        for key in ("first_lag_ps", "charge_fc"):
            figure(f"ten_cycles_{case}_{key}", result[key])
    figure("count_errors_small_lags", sum(result["count_errors"] for result in small.values()))
    current, small_fixed, static = small_signal_line(small, centre)
    figure("small_signal_current_ua", current * 1e6)
    figure("small_signal_ratio", current / (code * plan.lsb))
    figure("small_signal_fixed_charge_fc", small_fixed * 1e15)
    figure("small_signal_static_lag_ps", static * 1e12)

    # PUMP OVER THE STEP
    for case, result in steps.items():
        for key in ("first_lag_ps", "charge_fc", "charge_ratio"):
            figure(f"ten_cycles_{case}_{key}", result[key])
    figure("count_errors_step_lags", sum(result["count_errors"] for result in steps.values()))
    curve = pump_curve({**results, **steps, **small}, static)
    slopes = KVCO_SIGN * curve.slopes() / (code * plan.lsb)
    figure("pump_curve_slope_least_ratio", float(np.min(slopes)))
    figure("pump_curve_slope_most_ratio", float(np.max(slopes)))

    # the loop model takes the pump curve at each comparison; the averaged models are printed beside
    averaged_model = loop_model(network, current, local)
    model = SampledLoop(averaged_model, curve)
    line_model = loop_model(network, line_current, local)
    if settled:
        figure("settle_first_lag_ps", settled["first_lag_ps"])
        figure("settle_last_lag_ps", settled["last_lag_ps"])
        figure("settle_zero_preset_mv", settled["zero_preset_mv"])
        figure("settle_length_us", settled["length_us"])
        figure("full_lock_ppm", abs(settled["error_ppm"]))
        figure("full_lock_signed_ppm", settled["error_ppm"])
        figure("power_mw", settled["power_w"] * 1e3)

    # BEHAVIOURAL SETTLING AND MODEL AGREEMENT
    behaviour = behavioural.result()
    behaviour_run = behaviour["run"]
    when, lags = loop_measure.comparisons(behaviour_run.edges("xtop.xdet.ref_g"),
                                          behaviour_run.edges("xtop.xdet.div_g"), 3e-9)
    last = lags[when >= behaviour["stop"] - behav_loop.WINDOW]
    if last.size == 0:
        raise BenchError("behav_settle: no comparison in the last window")
    figure("behav_first_lag_ps", behaviour["lag"] * 1e12)
    figure("behav_last_lag_ps", float(np.mean(last)) * 1e12)
    figure("behav_model_settled_us", behaviour["model_settled"] * 1e6)
    figure("behav_length_us", (behaviour["stop"] - behaviour["first"]) * 1e6)
    figure("settle_ppm", abs(behaviour["error_ppm"]))
    figure("settle_signed_ppm", behaviour["error_ppm"])

    # The quadratic fit's slope at the channel is not the transistor VCO's local gain, so the
    # model of the behavioural run takes the slope that run has.
    figure("behav_kvco_mhz_per_v", behaviour["slope"] / 1e6)
    behaviour_averaged = loop_model(network, current, behaviour["slope"])
    behaviour_model = SampledLoop(behaviour_averaged, curve)
    behaviour_error, behaviour_peak = behav_loop.agreement(behaviour_run, behaviour["first"], behaviour["lag"],
                                                           behaviour_model, static, behaviour["stop"])
    figure("behav_model_error_pct", behaviour_error)
    figure("behav_model_peak_mv", behaviour_peak * 1e3)
    behaviour_line_error, _ = behav_loop.agreement(behaviour_run, behaviour["first"], behaviour["lag"],
                                                   loop_model(network, line_current, behaviour["slope"]),
                                                   line_static, behaviour["stop"])
    behaviour_averaged_error, _ = behav_loop.agreement(behaviour_run, behaviour["first"], behaviour["lag"],
                                                       behaviour_averaged, static, behaviour["stop"])
    if corner.name == "tt":
        step_run, step_first, step_lag = settled["run"], settled["compared"], settled["lag"]
        step_stop = step_run.time[-1]
        error, peak = behav_loop.agreement(step_run, step_first, step_lag, model, static, step_stop)
        line_error, _ = behav_loop.agreement(step_run, step_first, step_lag, line_model, line_static, step_stop)
        averaged_error, _ = behav_loop.agreement(step_run, step_first, step_lag, averaged_model, static, step_stop)
    else:
        step_run, step_first, step_stop = behaviour_run, behaviour["first"], behaviour["stop"]
        error, peak = behaviour_error, behaviour_peak
        line_error, averaged_error = behaviour_line_error, behaviour_averaged_error
    figure("model_error_pct", error)
    figure("model_peak_mv", peak * 1e3)
    figure("averaged_model_error_pct", averaged_error)
    figure("line_model_error_pct", line_error)

    # the pump at the lags of that run, beside the ten-cycle line the model takes
    step_gain, _, step_static = behav_loop.comparison_line(step_run, step_first, step_stop,
                                                           network.capacitances())
    figure("step_pump_gain_ratio", KVCO_SIGN * step_gain / (code * PUMP_LSB))
    figure("step_static_lag_ps", step_static * 1e12)

    # ACQUISITION FROM THE LOWEST TAP
    if acquisition is not None:
        acquired = acquisition.result()
        figure("acquire_code", acquired["code"])
        figure("acquire_start_vctrl_v", acquired["start"])
        figure("acquire_first_lag_ns", acquired["lag"] * 1e9)
        figure("acquire_min_vctrl_v", acquired["lowest"])
        figure("acquire_final_vctrl_v", acquired["final"])
        figure("acquire_lock_vctrl_v", acquired["lock"])
        figure("acquire_fit_turnover_v", acquired["turnover"])
        figure("acquire_recovered", int(acquired["recovered"]))
