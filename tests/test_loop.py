import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import common  # noqa: E402
import edges  # noqa: E402
import loop_measure  # noqa: E402


def square(frequency, stop, step=10e-12, delay=0.0, vdd=1.8):
    time = np.arange(0, stop, step)
    phase = (time - delay) * frequency
    return time, np.where((phase % 1.0) < 0.5, vdd, 0.0)


# FREQUENCY
def test_frequency_of_known_square():
    time, wave = square(862.5e6, 200e-9)
    rising = edges.crossings(time, wave, 0.9)
    assert loop_measure.frequency(rising, 50e-9, 150e-9) == pytest.approx(862.5e6, rel=1e-4)


def test_frequency_not_half_or_double():
    time, wave = square(862.5e6, 200e-9)
    both = np.sort(np.concatenate([edges.crossings(time, wave, 0.9, True),
                                   edges.crossings(time, wave, 0.9, False)]))
    assert loop_measure.frequency(both, 50e-9, 150e-9) == pytest.approx(2 * 862.5e6, rel=1e-3)


def test_frequency_needs_edges_in_window():
    with pytest.raises(edges.EdgeError):
        loop_measure.frequency([1e-9, 2e-9], 0, 10e-9)


def test_ppm_sign_and_scale():
    assert loop_measure.ppm(862.5e6 * (1 + 20e-6), 862.5e6) == pytest.approx(20, rel=1e-6)
    assert loop_measure.ppm(862.5e6 * (1 - 20e-6), 862.5e6) == pytest.approx(-20, rel=1e-6)


# COMPARISONS
def test_comparison_lag_is_divider_minus_reference():
    reference = np.array([10e-9, 20e-9, 30e-9])
    divider = np.array([10.5e-9, 19.7e-9, 35e-9])
    times, lags = loop_measure.comparisons(reference, divider, 3e-9)
    assert list(times) == [10e-9, 20e-9]
    assert lags == pytest.approx([0.5e-9, -0.3e-9])


def test_comparison_without_divider_fails():
    with pytest.raises(edges.EdgeError):
        loop_measure.comparisons([10e-9], [], 3e-9)


# POWER
def test_mean_power_of_constant_draw():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, -5e-3)
    assert loop_measure.mean_power(time, current, 1.8, 0.2e-6, 0.8e-6) == pytest.approx(9e-3)


def test_mean_power_weights_by_time():
    time = np.array([0.0, 1e-9, 3e-9])
    current = np.array([-1e-3, -1e-3, -3e-3])
    # 1 ns at 1 mA, then 2 ns ramping to 3 mA: 5 pC over 3 ns
    assert loop_measure.mean_power(time, current, 1.0, 0, 3e-9) == pytest.approx(5e-12 / 3e-9)


def test_mean_power_outside_run_fails():
    with pytest.raises(edges.EdgeError):
        loop_measure.mean_power([0, 1e-9], [-1e-3, -1e-3], 1.8, 2e-9, 3e-9)


# CHARGE AND SIGN
def test_filter_charge_sums_each_capacitor():
    assert loop_measure.filter_charge([0.01, -0.02], [50e-12, 2e-12]) == pytest.approx(0.46e-12)


def test_filter_charge_needs_matching_lists():
    with pytest.raises(ValueError):
        loop_measure.filter_charge([0.01], [50e-12, 2e-12])


@pytest.mark.parametrize("charge, lag, kvco, right", [
    (-1e-13, 0.5e-9, -1, True),    # slow VCO, negative gain: pull vctrl down
    (1e-13, 0.5e-9, -1, False),
    (1e-13, -0.5e-9, -1, True),
    (1e-13, 0.5e-9, 1, True),
    (0.0, 0.5e-9, -1, False),
])
def test_correction_sign(charge, lag, kvco, right):
    assert loop_measure.correction_right(charge, lag, kvco) == right



# PUMP LINE
def test_charge_line_of_known_pump():
    # 60 uA of gain (sink for a lag) and 6 fC a comparison, three comparisons a run
    gain, fixed = -60e-6, 6e-15
    lags = [3 * 0.5e-9, 3 * -0.5e-9]
    charges = [gain * lag + fixed * 3 for lag in lags]
    assert loop_measure.charge_line(charges, lags, [3, 3]) == pytest.approx((gain, fixed), rel=1e-9)
    assert loop_measure.charge_line(charges[::-1], lags[::-1], [3, 3]) == pytest.approx((gain, fixed), rel=1e-9)
    assert loop_measure.static_lag(gain, fixed) == pytest.approx(0.1e-9)


def test_static_lag_sign_follows_fixed_charge():
    assert loop_measure.static_lag(-60e-6, -6e-15) == pytest.approx(-0.1e-9)
    assert loop_measure.static_lag(60e-6, 6e-15) == pytest.approx(-0.1e-9)


@pytest.mark.parametrize("charges, lags, counts", [
    ([1e-15], [1e-9], [3]),                          # one run
    ([1e-15, 2e-15], [1e-9, 2e-9], [3]),             # counts missing
    ([1e-15, 2e-15], [1e-9, 2e-9], [2, 4]),          # lags in proportion to counts
    ([1e-15, float("nan")], [1e-9, -1e-9], [3, 3]),  # garbled charge
])
def test_charge_line_needs_two_telling_runs(charges, lags, counts):
    with pytest.raises(ValueError):
        loop_measure.charge_line(charges, lags, counts)


def test_static_lag_needs_gain():
    with pytest.raises(ValueError):
        loop_measure.static_lag(0.0, 6e-15)

# FIGURE PARSING
def test_measure_lines_are_read_with_their_window():
    text = "vctrl_mean          =  8.4e-01 from=  2.7e-08 to=  4.5e-08\nfrequency = 1.7e9\n"
    assert common.parse_figures(text) == {"vctrl_mean": 0.84, "frequency": 1.7e9}


def test_garbled_figure_is_not_read():
    assert common.parse_figures("frequency = 1.7e9 GHz\nwidth = x\n") == {}


# LOOP BENCH
from blocks import loop  # noqa: E402
import loop_setup  # noqa: E402


def loop_run(switch=100e-9, reference=105e-9, divider=105.3e-9, gated_divider=True, bias=(0.0, 0.0, 0.0)):
    """A run whose signals are steps at the given edges, sampled every ps."""
    time = np.arange(0, 200000) * 1e-12
    step = lambda edge: np.where(time >= edge, 1.8, 0.0)  # noqa: E731
    wave = {probe: np.zeros_like(time) for probe in loop.PROBES}
    wave["ungated_a"] = 1.8 - step(switch)
    wave["xtop.xdet.ref_g"] = step(reference)
    wave["xtop.ref"] = step(reference - 40e-12)
    wave["xtop.xdet.div_buf"] = step(divider - 40e-12)
    if gated_divider:
        wave["xtop.xdet.div_g"] = step(divider)
    for (name, node), offset in zip(loop.BIAS_NODES.items(), bias):
        wave[node] = np.full_like(time, 0.5) + offset
    return loop_setup.Run(time, wave, 1.8, 0.0)


@pytest.mark.parametrize("divider,lag", [(105.3e-9, 0.3e-9), (104.6e-9, -0.4e-9)])
def test_first_comparison_lag_sign(divider, lag):
    compared, measured = loop_run(divider=divider).first_comparison()
    assert compared == pytest.approx(105e-9, abs=2e-12)
    assert measured == pytest.approx(lag, abs=2e-12)


def test_first_comparison_from_inputs_without_gated_divider():
    compared, measured = loop_run(divider=103e-9, gated_divider=False).first_comparison()
    assert measured == pytest.approx(-2e-9, abs=2e-12)


def test_first_comparison_needs_the_switch():
    with pytest.raises(common.BenchError):
        loop_run(switch=300e-9).first_comparison()


@pytest.mark.parametrize("offset", [0.012, -0.012])
def test_bias_check_fails_either_way(offset):
    plan = loop.Plan.__new__(loop.Plan)
    plan.operating_point = {node: 0.5 for node in loop.BIAS_NODES.values()}
    plan.check_bias(loop_run(), 105e-9, "quiet")
    with pytest.raises(common.BenchError):
        plan.check_bias(loop_run(bias=(0.0, offset, 0.0)), 105e-9, "off")


@pytest.mark.parametrize("charge,expected,lag,ratio,right", [
    (-100e-15, 100e-15, 0.5e-9, 1.0, True),       # lag: charge down on vctrl speeds the VCO
    (100e-15, -100e-15, -0.5e-9, 1.0, True),      # lead: charge up slows it
    (100e-15, 100e-15, 0.5e-9, -1.0, False),      # wrong way
    (-250e-15, 100e-15, 0.5e-9, 2.5, False),      # too large
    (-40e-15, 100e-15, 0.5e-9, 0.4, False),       # too small
])
def test_correction_sign_and_size(charge, expected, lag, ratio, right):
    got_ratio, got_right = loop.correction(charge, expected, lag)
    assert got_ratio == pytest.approx(ratio)
    assert got_right is right


def test_correction_needs_expected_charge():
    with pytest.raises(common.BenchError):
        loop.correction(-1e-15, 0.0, 0.5e-9)


@pytest.mark.parametrize("lag_right,lead_right", [(1, 0), (0, 1)])
def test_both_cases_must_be_right(lag_right, lead_right):
    assert loop.both_right({"lag": {"right": 1}, "lead": {"right": 1}}) == 1
    assert loop.both_right({"lag": {"right": lag_right}, "lead": {"right": lead_right}}) == 0


def test_missing_case_fails():
    with pytest.raises(common.BenchError):
        loop.both_right({"lag": {"right": 1}})


def test_logic_image_is_named_in_lower_case_in_the_run_folder():
    # ngspice lowercases the d_cosim path, so the deck names a copy in its own folder
    include = loop.loop_include(8, 21, {"xtop.cp": 0.9}, 6e-9, 158e-9)
    assert f'sim_args=["{loop.LOGIC_IMAGE}"]' in include
    assert loop.LOGIC_IMAGE == loop.LOGIC_IMAGE.lower() and "/" not in loop.LOGIC_IMAGE


def ten_cycle_result(lag, current, fixed, count=3):
    return {"charge": loop.KVCO_SIGN * current * lag * count + fixed * count,
            "lag_sum": lag * count, "comparisons": count}


def test_pump_line_of_known_pump():
    results = {"lag": ten_cycle_result(0.5e-9, 60e-6, 6e-15), "lead": ten_cycle_result(-0.5e-9, 60e-6, 6e-15)}
    current, fixed, static = loop.pump_line(results)
    assert current == pytest.approx(60e-6)
    assert fixed == pytest.approx(6e-15)
    assert static == pytest.approx(0.1e-9)


def test_pump_line_fails_for_a_pump_of_the_wrong_sign():
    results = {"lag": ten_cycle_result(0.5e-9, -60e-6, 0.0), "lead": ten_cycle_result(-0.5e-9, -60e-6, 0.0)}
    with pytest.raises(common.BenchError):
        loop.pump_line(results)


# PUMP NEAR THE STATIC LAG
CENTRE = -43e-12


def bent_charge(lag, count, fixed=-4e-15, below=110e-6, above=160e-6):
    """Charge of a pump whose gain bends at zero lag, as the ten-cycle runs read it."""
    current = above if lag > 0 else below
    return loop.KVCO_SIGN * current * lag * count + fixed * count


def small_result(lag, current=120e-6, fixed=None, count=3, lags=None):
    # a pump of 120 uA whose charge cancels at -38 ps
    fixed = loop.KVCO_SIGN * current * 38e-12 if fixed is None else fixed
    lags = np.full(count, lag) if lags is None else np.asarray(lags)
    return {"charge": loop.KVCO_SIGN * current * float(np.sum(lags)) + fixed * count,
            "lag_sum": float(np.sum(lags)), "comparisons": count, "first_lag": float(lags[0]), "lags": lags}


def small_results(lag_first=True, **changes):
    cases = [("small_lag", small_result(CENTRE + 13e-12, **changes)),
             ("small_lead", small_result(CENTRE - 13e-12, **changes))]
    return dict(cases if lag_first else cases[::-1])


def test_small_signal_line_of_known_pump():
    current, fixed, static = loop.small_signal_line(small_results(), CENTRE)
    assert current == pytest.approx(120e-6, rel=1e-9)
    assert fixed == pytest.approx(loop.KVCO_SIGN * 120e-6 * 38e-12, rel=1e-9)
    assert static == pytest.approx(-38e-12, rel=1e-9)


@pytest.mark.parametrize("lag_first", [True, False])
def test_small_signal_line_takes_a_lead_and_a_lag_in_either_order(lag_first):
    current, fixed, static = loop.small_signal_line(small_results(lag_first), CENTRE)
    assert (current, fixed, static) == pytest.approx((120e-6, loop.KVCO_SIGN * 120e-6 * 38e-12, -38e-12))


def test_small_signal_line_sees_the_bend_the_ten_cycle_line_averages():
    # below zero lag the pump gives 110 uA and above it 160 uA; the 0.5 ns line takes the mean
    line = {case: {"charge": bent_charge(lag, 3), "lag_sum": 3 * lag, "comparisons": 3}
            for case, lag in loop.TEN_CYCLE_LAGS.items()}
    line_current, _, _ = loop.pump_line(line)
    small = {case: {"charge": bent_charge(CENTRE + offset, 3), "lag_sum": 3 * (CENTRE + offset),
                    "comparisons": 3, "first_lag": CENTRE + offset, "lags": np.full(3, CENTRE + offset)}
             for case, offset in loop.SMALL_LAGS.items()}
    current, _, static = loop.small_signal_line(small, CENTRE)
    assert line_current == pytest.approx(135e-6, rel=1e-9)
    assert current == pytest.approx(110e-6, rel=1e-9)
    assert static == pytest.approx(-4e-15 / 110e-6, rel=1e-9)


def test_small_signal_line_refuses_cases_on_the_wrong_side():
    results = small_results()
    swapped = {"small_lag": results["small_lead"], "small_lead": results["small_lag"]}
    with pytest.raises(common.BenchError, match="wrong side"):
        loop.small_signal_line(swapped, CENTRE)


def test_small_signal_line_refuses_a_comparison_beyond_reach():
    results = small_results()
    results["small_lag"] = small_result(CENTRE + 13e-12, lags=[CENTRE + 13e-12, CENTRE + 30e-12, CENTRE + 8e-12])
    with pytest.raises(common.BenchError, match="more than 25 ps"):
        loop.small_signal_line(results, CENTRE)


@pytest.mark.parametrize("case", ["small_lag", "small_lead"])
def test_small_signal_line_needs_both_cases(case):
    results = small_results()
    del results[case]
    with pytest.raises(common.BenchError, match=case):
        loop.small_signal_line(results, CENTRE)


@pytest.mark.parametrize("key, value", [("lags", np.array([])), ("lags", np.array([np.nan, -40e-12, -41e-12])),
                                        ("first_lag", np.nan), ("charge", np.nan), ("lag_sum", np.inf)])
def test_small_signal_line_refuses_garbled_results(key, value):
    results = small_results()
    results["small_lead"][key] = value
    with pytest.raises(common.BenchError):
        loop.small_signal_line(results, CENTRE)


def test_small_signal_line_fails_for_a_pump_of_the_wrong_sign():
    with pytest.raises(common.BenchError):
        loop.small_signal_line(small_results(current=-120e-6), CENTRE)


# PUMP CURVE
def curve_results(above=160e-6, below=110e-6, fixed=-4e-15):
    # every case's comparisons all at the case's own lag, on a pump that bends at zero lag
    lags = {**loop.TEN_CYCLE_LAGS, **loop.STEP_LAGS, **{case: CENTRE + offset for case, offset in loop.SMALL_LAGS.items()}}
    return {case: {"charge": bent_charge(lag, 3, fixed, below, above), "lag_sum": 3 * lag, "comparisons": 3}
            for case, lag in lags.items()}


def test_pump_curve_follows_the_bend_through_every_run():
    static = -38e-12
    curve = loop.pump_curve(curve_results(), static)
    assert curve.lags == pytest.approx(sorted(lag - static for lag in (-0.5e-9, CENTRE - 13e-12, CENTRE + 13e-12,
                                                                       0.1e-9, 0.2e-9, 0.5e-9)))
    assert curve(0.2e-9 - static) == pytest.approx(loop.KVCO_SIGN * 160e-6 * 0.2e-9 - 4e-15, rel=1e-9)
    assert curve(-0.3e-9 - static) == pytest.approx(loop.KVCO_SIGN * 110e-6 * -0.3e-9 - 4e-15, rel=1e-9)
    assert curve.slopes()[-1] == pytest.approx(loop.KVCO_SIGN * 160e-6, rel=1e-9)
    assert curve.slopes()[0] == pytest.approx(loop.KVCO_SIGN * 110e-6, rel=1e-9)


def test_pump_curve_uses_each_run_mean_and_the_static_lag():
    results = curve_results()
    # two comparisons at 200 and 190 ps giving 36 and 34 fC
    results["step"] = {"charge": -36e-15 - 34e-15, "lag_sum": 0.2e-9 + 0.19e-9, "comparisons": 2}
    curve = loop.pump_curve(results, 10e-12)
    assert np.min(np.abs(curve.lags - 0.185e-9)) < 1e-18
    assert curve(0.185e-9) == pytest.approx(-35e-15)


def test_pump_curve_takes_its_cases_in_either_order():
    results = curve_results()
    backward = dict(reversed(list(results.items())))
    one, other = loop.pump_curve(results, -38e-12), loop.pump_curve(backward, -38e-12)
    assert list(one.lags) == pytest.approx(list(other.lags))
    assert list(one.charges) == pytest.approx(list(other.charges))


def test_pump_curve_of_a_pump_that_adds_to_the_lag_fails():
    results = curve_results()
    results["half_step"]["charge"] = -results["half_step"]["charge"]
    with pytest.raises(common.BenchError, match="cancel"):
        loop.pump_curve(results, -38e-12)


@pytest.mark.parametrize("case", ["lag", "step", "half_step", "small_lead"])
def test_pump_curve_needs_every_case(case):
    results = curve_results()
    del results[case]
    with pytest.raises(common.BenchError, match=case):
        loop.pump_curve(results, -38e-12)


@pytest.mark.parametrize("key, value", [("charge", np.nan), ("lag_sum", np.inf), ("comparisons", 0)])
def test_pump_curve_of_garbled_results_fails(key, value):
    results = curve_results()
    results["step"][key] = value
    with pytest.raises(common.BenchError):
        loop.pump_curve(results, -38e-12)


def test_pump_curve_needs_a_static_lag():
    with pytest.raises(common.BenchError):
        loop.pump_curve(curve_results(), np.nan)


def test_step_runs_take_the_behavioural_step_and_half_of_it():
    import behav_loop
    assert loop.STEP_LAGS["step"] == behav_loop.LAG
    assert loop.STEP_LAGS["half_step"] == pytest.approx(behav_loop.LAG / 2)
    assert loop.STEP_TOLERANCE < loop.STEP_LAGS["half_step"] / 2


def test_small_lag_runs_are_placed_about_the_line_static_lag(monkeypatch):
    asked = {}

    def fake_ten_cycles(plan, name, lag, tolerance, estimate):
        asked[name] = (lag, tolerance, estimate)
        return name

    class Now:
        def submit(self, function, *args):
            return function(*args)

    monkeypatch.setattr(loop, "ten_cycles", fake_ten_cycles)
    results = {case: dict(ten_cycle_result(lag, 60e-6, 6e-15), probe_lag=probe)
               for (case, lag), probe in zip(loop.TEN_CYCLE_LAGS.items(), (1.20e-9, 1.22e-9))}
    static, jobs = loop.small_lag_runs(None, Now(), results)
    assert static == pytest.approx(0.1e-9)
    assert set(jobs) == set(loop.SMALL_LAGS)
    assert asked["ten_cycles_small_lag"] == pytest.approx((0.113e-9, loop.SMALL_TOLERANCE, 1.21e-9))
    assert asked["ten_cycles_small_lead"] == pytest.approx((0.087e-9, loop.SMALL_TOLERANCE, 1.21e-9))


# CORNER LSB
def test_pump_lsb_is_the_iref_current_over_the_diode_units():
    assert loop_setup.pump_lsb({"iref_current": 25.5e-6}) == pytest.approx(5.1e-6)


@pytest.mark.parametrize("figures", [{}, {"iref_current": np.nan}, {"iref_current": -20e-6},
                                     {"iref_current": 0.0}])
def test_pump_lsb_refuses_a_missing_or_garbled_current(figures):
    with pytest.raises(common.BenchError):
        loop_setup.pump_lsb(figures)


def test_start_deck_prints_the_iref_current():
    deck = (ROOT / "bench" / "loop_start.sp").read_text()
    assert "viref iref_bias iref 0" in deck and "print iref_current" in deck


# PLACEMENT
class PlacedRun:
    """A run whose divider edge lies at a fixed time, so its lag follows the reference delay."""

    def __init__(self, ref_delay, divider):
        self.lag = divider - ref_delay

    def first_comparison(self):
        return 150e-9, self.lag

    def gated_switch(self):
        return 140e-9


def placing_plan(monkeypatch, divider):
    plan = loop.Plan.__new__(loop.Plan)
    plan.corner, plan.band, plan.code, plan.final_start = None, 7, 24, {"xtop.xfilt.zero": 0.8}
    plan.lag, plan.compared = 0.30e-9, 140e-9
    plan.check_bias = lambda *args: None
    runs = []

    def fake_run_loop(corner, band, code, start, ref_delay, stop, name):
        runs.append(ref_delay)
        return PlacedRun(ref_delay, divider)

    monkeypatch.setattr(loop, "run_loop", fake_run_loop)
    return plan, runs


def test_run_keeps_the_probe_lag_its_placement_implies(monkeypatch):
    # the probe read 0.30 ns, but the divider edge sits 0.32 ns after the probe's reference
    plan, runs = placing_plan(monkeypatch, loop.PROBE_DELAY + 0.32e-9)
    run, _, lag = plan.run(0.5e-9, 100e-9, "lag")
    assert len(runs) == 1 and lag == pytest.approx(0.52e-9)
    assert run.probe_lag == pytest.approx(0.32e-9)


def test_small_lag_run_takes_a_second_pass_for_its_tolerance(monkeypatch):
    plan, runs = placing_plan(monkeypatch, loop.PROBE_DELAY + 0.32e-9)
    _, _, lag = plan.run(-30e-12, 100e-9, "small", tolerance=loop.SMALL_TOLERANCE)
    assert len(runs) == 2 and lag == pytest.approx(-30e-12, abs=1e-15)
    plan, runs = placing_plan(monkeypatch, loop.PROBE_DELAY + 0.32e-9)
    _, _, lag = plan.run(-30e-12, 100e-9, "small", tolerance=loop.SMALL_TOLERANCE, estimate=0.32e-9)
    assert len(runs) == 1 and lag == pytest.approx(-30e-12, abs=1e-15)


# VCO FREQUENCY OVER AN ACCUMULATOR CYCLE
def divided(frequency, counts, cycles, wobble=0.0):
    """VCO edges with a load step after each divider edge, and the divider edges."""
    clock, divider, index = [], [], 0
    for _ in range(cycles):
        for count in counts:
            divider.append(index / frequency + 0.1e-12)
            for step in range(count):
                clock.append(index / frequency + (wobble if step == 1 else 0.0))
                index += 1
    return np.array(clock), np.array(divider)


def test_cycle_frequency_of_known_vco():
    clock, divider = divided(1.725e9, [17, 17, 17, 18], 6)
    frequency, first, last = loop_measure.cycle_frequency(clock, divider, divider[-1], 4)
    assert frequency == pytest.approx(1.725e9, rel=1e-9)
    assert last - first == pytest.approx(69 / 1.725e9)


def test_cycle_frequency_cancels_the_divider_pattern():
    # a 2 ps step on the edge after each divider edge fools a plain window of edges
    clock, divider = divided(1.725e9, [17, 17, 17, 18], 6, wobble=2e-12)
    frequency, _, _ = loop_measure.cycle_frequency(clock, divider, divider[-1], 4)
    assert frequency == pytest.approx(1.725e9, rel=1e-9)
    window = (clock > divider[-5]) & (clock < divider[-1] + 1.2e-9)
    plain = loop_measure.frequency(clock[window], divider[-5], divider[-1] + 1.2e-9)
    assert abs(plain / 1.725e9 - 1) > 20e-6


def test_cycle_frequency_counts_rising_edges_only():
    clock, divider = divided(1.725e9, [17, 17, 17, 18], 6)
    both = np.sort(np.concatenate([clock, clock + 0.5 / 1.725e9]))
    frequency, _, _ = loop_measure.cycle_frequency(both, divider, divider[-1], 4)
    assert frequency == pytest.approx(2 * 1.725e9, rel=1e-6)


def test_cycle_frequency_needs_a_whole_cycle():
    clock, divider = divided(1.725e9, [17, 17, 17, 18], 1)
    with pytest.raises(edges.EdgeError):
        loop_measure.cycle_frequency(clock, divider, divider[-1], 4)


# FILTER AT THE CORNER
FITTED = (36.6e3, 54.5e-12, 2.2e-12, 47.6e3, 0.12e-12)


def test_wells_are_added_to_c3_at_the_lock_level():
    network = loop_setup.with_wells(FITTED, (0.23e-12, 0.75e-12), 0.85)
    assert network.c3 == pytest.approx(0.12e-12 + 0.49e-12, rel=1e-9)
    assert (network.r1, network.c1, network.c2, network.r3) == pytest.approx(FITTED[:4])
    assert loop_setup.with_wells(FITTED, (0.23e-12, 0.75e-12), 0.4).c3 == pytest.approx(0.35e-12, rel=1e-9)
    assert loop_setup.with_wells(FITTED, (0.23e-12, 0.75e-12), 1.3).c3 == pytest.approx(0.87e-12, rel=1e-9)


def test_capacitances_follow_the_filter_nodes():
    network = loop_setup.with_wells(FITTED, (0.23e-12, 0.75e-12), 0.85)
    assert network.capacitances() == {"xtop.xfilt.zero": 54.5e-12, "xtop.cp": 2.2e-12, "xtop.vctrl": network.c3}


@pytest.mark.parametrize("fitted, wells, level", [
    (FITTED[:4], (0.23e-12, 0.75e-12), 0.85),
    ((36.6e3, np.nan, 2.2e-12, 47.6e3, 0.12e-12), (0.23e-12, 0.75e-12), 0.85),
    ((36.6e3, -54.5e-12, 2.2e-12, 47.6e3, 0.12e-12), (0.23e-12, 0.75e-12), 0.85),
    (FITTED, (0.0, 0.75e-12), 0.85),
    (FITTED, (0.23e-12, np.nan), 0.85),
    (FITTED, (0.23e-12, 0.75e-12), 1.5),
])
def test_wells_refuse_a_garbled_fit_or_level(fitted, wells, level):
    with pytest.raises(common.BenchError):
        loop_setup.with_wells(fitted, wells, level)


def test_loop_model_takes_the_corner_network():
    network = loop_setup.with_wells(FITTED, (0.23e-12, 0.75e-12), 0.85)
    model = loop.loop_model(network, 20e-6, -55e6)
    assert (model.r1, model.c1, model.c2, model.r3, model.c3) == (network.r1, network.c1, network.c2,
                                                                  network.r3, network.c3)
    assert model.compare == pytest.approx(4 * loop.T_REF)


def test_filter_charge_takes_the_corner_capacitance():
    run = loop_run()
    time = run.time
    run.wave["xtop.xfilt.zero"] = np.where(time > 100e-9, 0.01, 0.0)
    run.wave["xtop.cp"] = np.where(time > 100e-9, 0.02, 0.0)
    run.wave["xtop.vctrl"] = np.where(time > 100e-9, 0.03, 0.0)
    network = loop_setup.with_wells(FITTED, (0.23e-12, 0.75e-12), 0.85)
    charge = run.filter_charge(60e-9, 180e-9, network.capacitances())
    assert charge == pytest.approx(0.01 * 54.5e-12 + 0.02 * 2.2e-12 + 0.03 * network.c3, rel=1e-6)


def test_start_shift_weighs_the_steps_by_the_corner_capacitance():
    # nodes that meet at the capacitance-weighted mean of their steps move vctrl by that mean
    capacitance = {"xtop.xfilt.zero": 50e-12, "xtop.cp": 2e-12, "xtop.vctrl": 0.5e-12}
    steps = {"xtop.xfilt.zero": 0.0, "xtop.cp": 0.0, "xtop.vctrl": -0.105}
    settled = -0.105 * 0.5 / 52.5
    shift = loop.start_shift(loop.F_VCO, 0.8, 0.8, steps, -50e6, capacitance)
    assert shift == pytest.approx(-settled, rel=1e-9)
    with pytest.raises(common.BenchError):
        loop.start_shift(loop.F_VCO, 0.8, 0.8, steps, -50e6, {"xtop.cp": 2e-12})


def test_probe_gain_between_two_probes():
    # -55 MHz/V between the probes, against -62 MHz/V from the preset
    gain = loop.probe_gain((1.7260e9, 0.600), (1.7260e9 - 1.375e6, 0.625), -62e6)
    assert gain == pytest.approx(-55e6, rel=1e-9)
    assert loop.probe_gain((1.7260e9 - 1.375e6, 0.625), (1.7260e9, 0.600), -62e6) == pytest.approx(-55e6, rel=1e-9)


def test_probe_gain_falls_back_to_the_preset():
    # vctrl seen within 1 mV, a gain of the wrong sign, and one over twice the preset's
    assert loop.probe_gain((1.726e9, 0.6000), (1.725e9, 0.6005), -62e6) == -62e6
    assert loop.probe_gain((1.726e9, 0.600), (1.727e9, 0.625), -62e6) == -62e6
    assert loop.probe_gain((1.726e9, 0.600), (1.726e9 - 4e6, 0.625), -62e6) == -62e6


# VCO WARM-UP
def warm_figures(**changes):
    figures = {node: 0.1 * index for index, node in enumerate(loop.WARM_NODES)}
    figures.update(tankp=0.84, tankn=0.80)
    figures.update(changes)
    return figures


def fake_warm(monkeypatch, figures):
    monkeypatch.setattr(loop, "vco_start", lambda *args: {"tankp": 0.9})
    monkeypatch.setattr(loop, "run_deck", lambda *args: dict(figures))


def test_warm_levels_go_to_the_vco_nodes(monkeypatch, tmp_path):
    fake_warm(monkeypatch, warm_figures(bias0=0.117, top=1.297))
    levels = loop.warm_vco(type("Corner", (), {"workdir": tmp_path})(), 7, 0.6)
    assert levels["xtop.xvco.bias0"] == pytest.approx(0.117)
    assert levels["xtop.xvco.top"] == pytest.approx(1.297)
    assert len(levels) == len(loop.WARM_NODES) + 2


def test_warm_tank_takes_its_mean_on_one_side(monkeypatch, tmp_path):
    fake_warm(monkeypatch, warm_figures(tankp=0.84, tankn=0.80))
    levels = loop.warm_vco(type("Corner", (), {"workdir": tmp_path})(), 7, 0.6)
    assert levels["xtop.tankp"] == levels[loop.COIL_MIDDLE] == pytest.approx(0.82)
    assert "xtop.tankn" not in levels


@pytest.mark.parametrize("missing", ["wellp0", "tankn"])
def test_warm_run_without_a_level_fails(monkeypatch, tmp_path, missing):
    figures = warm_figures()
    del figures[missing]
    fake_warm(monkeypatch, figures)
    with pytest.raises(common.BenchError, match=missing):
        loop.warm_vco(type("Corner", (), {"workdir": tmp_path})(), 7, 0.6)


def test_warm_start_replaces_the_operating_point_and_frees_one_tank_side():
    start = {"xtop.tankp": 0.73, "xtop.tankn": 0.73, loop.COIL_MIDDLE: 0.73,
             "xtop.xvco.bias0": 0.118, "xtop.iref": 0.74}
    warm = {"xtop.tankp": 0.60, loop.COIL_MIDDLE: 0.60, "xtop.xvco.bias0": 0.117}
    begin = loop.warm_start(start, warm)
    assert begin == {"xtop.tankp": 0.60, loop.COIL_MIDDLE: 0.60, "xtop.xvco.bias0": 0.117, "xtop.iref": 0.74}
    assert start["xtop.tankn"] == 0.73


# CALIBRATION AS THE LOGIC DOES IT
from model import replay  # noqa: E402

MODULUS = 4 * 17 + 1           # 1/4: the target is 69 x 128 scaled counts


def bands(first, step, bottom=0):
    """Mid-tap frequencies rising by a step a band, from the first band's."""
    return {band: first + step * (band - bottom) for band in range(16)}


def test_counts_round_both_ways_with_their_chances_or_to_the_nearest():
    (low, low_chance), (high, high_chance) = loop_measure.both_counts(1725.3e6, 128, 1e8)   # 2208.384 cycles
    assert (low, high) == (2208, 2209)
    assert (low_chance, high_chance) == pytest.approx((0.616, 0.384))
    assert loop_measure.nearest_count(1725.3e6, 128, 1e8) == ((2208, 1.0),)
    assert loop_measure.nearest_count(1725.5e6, 128, 1e8) == ((2209, 1.0),)
    assert loop_measure.both_counts(1725e6, 64, 1e8) == ((1104, 1.0),)
    assert loop_measure.both_counts(1725e6, 320, 1e8) == ((5520, 1.0),)


@pytest.mark.parametrize("frequency", [np.nan, 0.0, -1.7e9, np.inf])
def test_counts_refuse_a_garbled_frequency(frequency):
    with pytest.raises(ValueError):
        loop_measure.both_counts(frequency, 128, 1e8)
    with pytest.raises(ValueError):
        loop_measure.nearest_count(frequency, 128, 1e8)


def ends(outcomes):
    return sorted({(outcome.band, outcome.error) for outcome in outcomes})


def test_band_search_known_answer_keeps_the_nearer_searched_band():
    # 8 is fast, 4 slow, 6 slow, 7 fast by 1 MHz: its neighbour 6 is 17 MHz slow, so 7 stays
    mid = bands(1600e6, 18e6)
    outcomes, missing = loop_measure.band_search(mid, MODULUS, 4, 1e8)
    assert not missing
    assert ends(outcomes) == [(7, "")]
    assert sum(outcome.chance for outcome in outcomes) == pytest.approx(1.0)
    (used,), _ = loop_measure.band_search(mid, MODULUS, 4, 1e8, loop_measure.nearest_count)
    assert [band for band, _, _ in used.counts] == [8, 4, 6, 7, 6]
    assert [window for _, window, _ in used.counts] == [64, 64, 128, 128, 128]
    assert used.counts[0][2] == 1116 and used.counts[3][2] == 2209


def test_band_search_takes_the_nearer_neighbour_below():
    # the search ends on 7, 15 MHz fast, and 6 is 3 MHz slow
    outcomes, _ = loop_measure.band_search(bands(1614e6, 18e6), MODULUS, 4, 1e8)
    assert ends(outcomes) == [(6, "")]


def test_band_search_takes_the_nearer_neighbour_above():
    # the search ends on 7, 15 MHz slow, and 8 is 3 MHz fast
    outcomes, _ = loop_measure.band_search(bands(1584e6, 18e6), MODULUS, 4, 1e8)
    assert ends(outcomes) == [(8, "")]
    assert all(outcome.counts[-1][0] == 8 for outcome in outcomes)


def test_band_search_midway_between_two_bands_gives_both_with_their_chances():
    # 1725 MHz sits 5 MHz from 7 and from 8: 8 only when 7 counts 2201 (0.4) and 8 counts 2214 (0.6)
    mid = bands(1650e6, 10e6)
    outcomes, _ = loop_measure.band_search(mid, MODULUS, 4, 1e8)
    assert ends(outcomes) == [(7, ""), (8, "")]
    assert loop_measure.band_chances(outcomes) == pytest.approx({7: 0.76, 8: 0.24})
    (used,), _ = loop_measure.band_search(mid, MODULUS, 4, 1e8, loop_measure.nearest_count)
    assert used.band == 7   # 2202 and 2214 lie 6 counts either side: a tie keeps the searched band


def test_band_search_scales_the_target_by_q():
    # 3/8 at q = 8: 17.375 x 100 MHz, nearest band 8 of a 10 MHz grid from 1657.5 MHz
    outcomes, _ = loop_measure.band_search(bands(1657.5e6, 10e6), 8 * 17 + 3, 8, 1e8)
    assert ends(outcomes) == [(8, "")]


def test_band_search_asks_only_for_the_bands_it_visits():
    mid = bands(1600e6, 18e6)
    assert loop_measure.band_search({}, MODULUS, 4, 1e8) == ([], {8})
    assert loop_measure.band_search({8: mid[8]}, MODULUS, 4, 1e8) == ([], {4})
    # a coarse count at band 8 that rounds either side of the target asks for both branches
    straddle = 1103.5e8 / 64
    assert loop_measure.band_search({8: straddle}, MODULUS, 4, 1e8)[1] == {4, 12}


def test_band_search_ends_at_the_stops():
    outcomes, _ = loop_measure.band_search(bands(1000e6, 10e6), MODULUS, 4, 1e8)
    assert ends(outcomes) == [(-1, "band above the top")]
    outcomes, _ = loop_measure.band_search(bands(2500e6, 10e6), MODULUS, 4, 1e8)
    assert ends(outcomes) == [(-1, "band below the bottom")]
    assert loop_measure.band_chances(outcomes) == pytest.approx({-1: 1.0})


def test_band_search_refuses_a_garbled_frequency():
    mid = bands(1600e6, 18e6)
    mid[4] = np.nan
    with pytest.raises(ValueError):
        loop_measure.band_search(mid, MODULUS, 4, 1e8)


def test_gain_counts_low_tap_less_high_tap_both_ways():
    # 5559.04 and 5426.88 cycles in 320 reference cycles
    gains = loop_measure.gain_counts(1737.2e6, 1695.9e6, 1e8)
    assert gains == pytest.approx({132: 0.96 * 0.88, 133: 0.96 * 0.12 + 0.04 * 0.88, 134: 0.04 * 0.12})
    assert loop_measure.gain_counts(1737.2e6, 1695.9e6, 1e8, loop_measure.nearest_count) == {132: 1.0}
    assert loop_measure.gain_counts(1695.9e6, 1737.2e6, 1e8, loop_measure.nearest_count) == {-132: 1.0}


def outcome(band, error="", chance=1.0):
    return loop_measure.BandOutcome(band, error, ((8, 64, 1116), (4, 64, 1070)), chance)


def test_chances_of_one_band_and_one_code():
    chances = loop_measure.calibration_chances([outcome(7, chance=0.3), outcome(7, chance=0.7)], 7,
                                               {131: 0.2, 132: 0.5, 133: 0.3}, {131: 17, 132: 17, 133: 17})
    assert chances == pytest.approx({(7, 17): 1.0})


def test_chances_of_another_band_code_error_and_gain_out_of_range():
    chances = loop_measure.calibration_chances(
        [outcome(7, chance=0.6), outcome(8, chance=0.3), outcome(-1, "band above the top", 0.1)], 7,
        {136: 0.5, 137: 0.4, 401: 0.1}, {136: 17, 137: 16})
    assert chances == pytest.approx({(7, 17): 0.3, (7, 16): 0.24, (7, -1): 0.06, (8, -1): 0.3, (-1, -1): 0.1})


def test_chances_need_outcomes_the_band_and_a_code_for_each_gain():
    with pytest.raises(ValueError):
        loop_measure.calibration_chances([], 7, {132: 1.0}, {132: 17})
    with pytest.raises(ValueError):
        loop_measure.calibration_chances([outcome(7)], 7, {}, {})
    with pytest.raises(ValueError):
        loop_measure.calibration_chances([outcome(7)], 7, {132: 0.5, 133: 0.5}, {132: 17})
    with pytest.raises(ValueError):
        loop_measure.calibration_chances([outcome(8)], 7, {132: 1.0}, {132: 17})


# the logic's trim in Icarus
@pytest.fixture(scope="module")
def trim(tmp_path_factory):
    return loop_setup.LogicTrim(tmp_path_factory.mktemp("trim"))


@pytest.mark.parametrize("gain", [20, 132, 136, 137, 400])
def test_icarus_trim_matches_the_replay(trim, gain):
    code, acquire = trim.codes(gain)
    assert code == replay.trim_code(MODULUS, gain, trim.trim_a)
    assert acquire == max(1, code // 4)


def test_icarus_trim_known_answers_at_the_reset_constant(tmp_path):
    at_522 = loop_setup.LogicTrim(tmp_path, trim_a=522)
    assert at_522.codes(132) == (17, 4)       # 522 x 69 / (16 x 132) = 17.05
    assert at_522.codes(137) == (16, 4)       # 16.43
    assert at_522.codes(20) == (113, 28)
    assert loop_setup.LogicTrim(tmp_path, trim_a=4095).codes(20) == (255, 63)


@pytest.mark.parametrize("gain", [600, -1])
def test_icarus_trim_refuses_a_gain_off_its_port(trim, gain):
    with pytest.raises(common.BenchError):
        trim.codes(gain)


def write_ctrl(tmp_path, line):
    path = tmp_path / "ctrl.sv"
    path.write_text("module lisfrac_ctrl;\n" + line + "\n    lisfrac_regs #(.TRIM_A_RESET(TRIM_A_RESET)) regs ();\n"
                    "endmodule\n")
    return path


@pytest.mark.parametrize("literal,value", [("12'd522", 522), ("12'h20A", 522), ("600", 600), ("12'd1_000", 1000)])
def test_trim_a_is_read_from_the_reset_localparam(tmp_path, literal, value):
    line = f"    localparam logic [11:0] TRIM_A_RESET = {literal};   // centred"
    assert loop_setup.reset_trim_a(write_ctrl(tmp_path, line)) == value


@pytest.mark.parametrize("line", [
    "",
    "    localparam logic [11:0] TRIM_A_RESET = FOO;",
    "    localparam logic [11:0] TRIM_A_RESET = 13'd5000;",
    "    localparam logic [11:0] TRIM_A_RESET = 12'd522;\n    localparam logic [11:0] TRIM_A_RESET = 12'd523;",
])
def test_trim_a_missing_or_garbled_fails(tmp_path, line):
    with pytest.raises(common.BenchError):
        loop_setup.reset_trim_a(write_ctrl(tmp_path, line))


def test_trim_a_of_the_tree_fits_its_register():
    assert 0 < loop_setup.reset_trim_a() < 4096


def test_trim_output_is_read_once_and_in_range():
    assert loop_setup.parse_trim("code_full = 17\ncode_acquire = 4\ncycles = 42\n") == (17, 4)
    for text in ("code_full = 17\n", "code_full = 0\ncode_acquire = 1\n", "code_full = 17\ncode_acquire = x\n",
                 "code_full = 17\ncode_full = 18\ncode_acquire = 4\n"):
        with pytest.raises(common.BenchError):
            loop_setup.parse_trim(text)


class ReplayTrim:
    """A trim that answers with the replay's arithmetic, or with its own codes where given."""

    def __init__(self, trim_a=522, codes=None):
        self.trim_a, self.fixed = trim_a, codes or {}

    def codes(self, gain, modulus=MODULUS, q=4):
        return self.fixed.get(gain) or (replay.trim_code(modulus, gain, self.trim_a),
                                        max(1, replay.trim_code(modulus, gain, self.trim_a) // q))


def test_trim_codes_differing_from_the_replay_fail():
    with pytest.raises(common.BenchError, match="replay"):
        loop_setup.codes_of(ReplayTrim(codes={132: (18, 4)}), [131, 132])
    with pytest.raises(common.BenchError, match="code/q"):
        loop_setup.codes_of(ReplayTrim(codes={132: (17, 5)}), [132])
    codes, acquire = loop_setup.codes_of(ReplayTrim(), [10, 132, 450])
    assert codes == {132: 17} and acquire == {132: 4}


def calibration(mid, taps, trim=None):
    outcomes, _ = loop_measure.band_search(mid, MODULUS, 4, 1e8)
    return loop_setup.calibrate(outcomes, taps, trim or ReplayTrim())


def test_calibration_known_answer():
    result = calibration(bands(1600e6, 18e6), (1737.2e6, 1695.9e6))
    assert (result.band, result.count_low, result.count_high) == (7, 5559, 5427)
    assert (result.gain, result.code, result.acquire) == (132, 17, 4)
    assert result.replay_code == 17 and result.chance == pytest.approx(1.0) and result.others == []
    assert [band for band, _, _ in result.search] == [8, 4, 6, 7, 6]


def test_calibration_takes_the_likelier_code(capsys):
    # 5596.405 and 5468.822 cycles: gain count 129 (code 17) only when the low tap rounds up
    # and the high tap down; 127 and 128 give 18
    result = calibration(bands(1600e6, 18e6), (5596.4054288e8 / 320, 5468.8215648e8 / 320))
    assert (result.code, result.gain, result.count_low, result.count_high) == (18, 127, 5596, 5469)
    assert result.chance == pytest.approx(1 - 0.4054288 * (1 - 0.8215648))
    assert result.others == ["code 17 at 0.072"]
    loop_setup.print_calibration(result)
    assert "calibration_chance = 0.92" in capsys.readouterr().out


def test_calibration_with_a_code_either_side_at_even_chances_fails(capsys):
    # 5525.5 - 5389.0 cycles: gain counts 136 and 137, codes 17 and 16, half the chance each
    result = calibration(bands(1600e6, 18e6), (5525.5e8 / 320, 5389.0e8 / 320))
    assert result.chance == pytest.approx(0.5)
    with pytest.raises(common.BenchError, match="chance of only"):
        loop_setup.print_calibration(result)
    assert "pump_code = " in capsys.readouterr().out


def test_calibration_midway_between_bands_takes_the_likelier():
    result = calibration(bands(1650e6, 10e6), (1737.2e6, 1695.9e6))
    assert (result.band, result.code) == (7, 17)
    assert result.chance == pytest.approx(0.76) and result.others == ["band 8 at 0.240"]


def test_calibration_between_bands_at_even_chances_fails():
    # 7 counts 2201 and 8 counts 2214 or 2215 (half each): 8 is nearer only at 2214
    mid = bands(1650e6, 10e6)
    mid[7], mid[8] = 2201.0e8 / 128, 2214.5e8 / 128
    result = calibration(mid, (1737.2e6, 1695.9e6))
    assert result.band_chance == pytest.approx(0.5)
    with pytest.raises(common.BenchError):
        loop_setup.print_calibration(result)


def test_calibration_refuses_a_gain_out_of_range_or_an_error_end():
    with pytest.raises(common.BenchError, match="gain count"):
        calibration(bands(1600e6, 18e6), (1737.2e6, 1736.0e6))
    with pytest.raises(common.BenchError, match="error"):
        calibration(bands(1000e6, 10e6), (1737.2e6, 1695.9e6))


def test_calibration_code_unlike_the_replay_fails():
    result = calibration(bands(1600e6, 18e6), (1737.2e6, 1695.9e6))
    result.replay_code = 18
    with pytest.raises(common.BenchError, match="replay"):
        loop_setup.print_calibration(result)


def test_calibration_in_icarus_known_answer(trim):
    result = calibration(bands(1600e6, 18e6), (1737.2e6, 1695.9e6), trim)
    assert (result.code, result.acquire) == (replay.trim_code(MODULUS, 132, trim.trim_a),
                                             max(1, replay.trim_code(MODULUS, 132, trim.trim_a) // 4))


class SerialPool:
    def map(self, function, items):
        return [function(item) for item in items]


def test_search_runs_only_the_bands_the_search_visits(monkeypatch):
    mid = bands(1600e6, 18e6)
    asked = []

    def point(corner, band, level, name, forced=False):
        assert forced
        asked.append(band)
        return mid[band], level
    monkeypatch.setattr(loop_setup, "vco_point", point)
    measured, outcomes = loop_setup.search_bands(None, SerialPool(), 0.76)
    assert asked == [8, 4, 6, 7]
    assert sorted(measured) == [4, 6, 7, 8]
    assert ends(outcomes) == [(7, "")]


@pytest.mark.parametrize("text,size", [("", 4), ("1", 1), ("3", 3)])
def test_pool_size_from_the_environment(monkeypatch, text, size):
    monkeypatch.setenv(loop_setup.POOL_VARIABLE, text)
    assert loop_setup.pool_size() == size


@pytest.mark.parametrize("text", ["0", "5", "two", "-1"])
def test_pool_size_refuses_a_garbled_value(monkeypatch, text):
    monkeypatch.setenv(loop_setup.POOL_VARIABLE, text)
    with pytest.raises(common.BenchError):
        loop_setup.pool_size()


@pytest.mark.parametrize("forced", [True, False])
def test_vco_point_forces_the_filter_only_when_asked(monkeypatch, tmp_path, forced):
    seen = {}

    def deck(name, folder, corner, include):
        seen["include"] = include
        return {"frequency": 1.72e9, "vctrl_mean": 0.76}
    monkeypatch.setattr(loop_setup, "run_deck", deck)
    monkeypatch.setattr(loop_setup, "vco_start", lambda corner, band, level, name: {"vctrl": level})
    corner = type("Corner", (), {"workdir": tmp_path})()
    assert loop_setup.vco_point(corner, 11, 0.76, "cal_band11", forced=forced) == (1.72e9, 0.76)
    assert f".param forced={int(forced)} force_level=0.76000" in seen["include"]


def test_preset_deck_takes_the_force_switch_and_level_from_the_include():
    deck = (ROOT / "bench" / "loop_preset.sp").read_text()
    assert "vforce vforce 0 {force_level}" in deck
    assert "vforce_en force 0 {forced*vdd}" in deck
