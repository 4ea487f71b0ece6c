import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import behav_loop  # noqa: E402
import edges  # noqa: E402
from common import BenchError  # noqa: E402
from model.loop import Loop  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_VCO = 1.725e9
F_LO = F_VCO / 2


# TUNING TABLE

def test_fit_of_known_quadratic():
    fit = [-25e6, -6.5e6, 1.7526e9]
    levels = [0.46, 0.84, 0.92, 1.03, 1.22]
    points = [(np.polyval(fit, level), level) for level in levels]
    assert behav_loop.tuning_fit(points) == pytest.approx(fit, rel=1e-6)


@pytest.mark.parametrize("points", [
    [(1.74e9, 0.46), (1.72e9, 1.03)],
    [(1.74e9, 0.46), (1.74e9, 0.46), (1.72e9, 1.03)],
    [(1.74e9, 0.46), (np.nan, 0.84), (1.72e9, 1.03)],
    [1.74e9, 1.73e9, 1.72e9],
])
def test_fit_refuses_too_few_or_garbled_points(points):
    with pytest.raises(BenchError):
        behav_loop.tuning_fit(points)


def test_table_follows_the_fit_with_falling_frequency():
    fit = [-10e6, -52.7e6, 1.7696e9]
    levels, frequencies = behav_loop.frequency_table(fit)
    assert levels[0] == pytest.approx(0.40) and levels[-1] == pytest.approx(1.30)
    assert np.all(np.diff(levels) > 0)
    assert np.all(np.diff(frequencies) < 0)
    assert frequencies[levels.tolist().index(0.85)] == pytest.approx(np.polyval(fit, 0.85), rel=1e-12)


def test_table_refuses_a_fit_that_turns_over():
    with pytest.raises(BenchError):
        behav_loop.frequency_table([200e6, -340e6, 1.8e9])    # vertex at 0.85 V


def test_table_refuses_a_garbled_fit():
    with pytest.raises(BenchError):
        behav_loop.frequency_table([np.nan, -52.7e6, 1.77e9])
    with pytest.raises(BenchError):
        behav_loop.frequency_table([-52.7e6, 1.77e9])


def test_tuning_level_known_answer():
    fit = [0.0, -50e6, 1.7675e9]                   # 1.725 GHz at 0.85 V
    assert behav_loop.tuning_level(fit, F_VCO, 0.85) == pytest.approx(0.85, abs=1e-9)
    assert behav_loop.tuning_level(fit, F_VCO + 5e6, 0.85) == pytest.approx(0.75, abs=1e-9)
    with pytest.raises(BenchError):
        behav_loop.tuning_level(fit, 2.0e9, 0.85)


# RUN INCLUDE

def test_include_holds_the_table_the_logic_and_the_start():
    table = behav_loop.frequency_table([0.0, -50e6, 1.7675e9])
    text = behav_loop.behav_include(8, 21, table, {"xtop.vctrl": 0.85, "xtop.iref": 0.746}, 8.7e-9, 2.4e-6)
    assert ".param band0=0 band1=0 band2=0 band3=1" in text
    assert ".param code0=1 code1=0 code2=1 code3=0 code4=1 code5=0 code6=0 code7=0" in text
    assert "ref_delay=8.700000e-09" in text and "stop=2.400000e-06" in text
    assert 'sim_args=["behav.vvp" "+edge_log:edges.txt"]' in text
    assert "freq_array=[1.747500e+09" in text
    assert ".ic v(xtop.vctrl)=0.85000 v(xtop.iref)=0.74600" in text


# LO FREQUENCY

def lo_edges(ppm, stop=3e-6):
    return np.arange(0.0, stop, 1 / (F_LO * (1 + ppm * 1e-6)))


@pytest.mark.parametrize("ppm", [12.0, -12.0, 24.0])
def test_lo_error_known_answer(ppm):
    assert behav_loop.lo_error(lo_edges(ppm), 2.5e-6, 0.12e-6) == pytest.approx(ppm, abs=0.5)


def test_lo_error_sees_the_last_window_only():
    early = lo_edges(500.0, 1.2e-6)
    late = early[-1] + np.arange(1, 2000) / F_LO
    edge_times = np.concatenate((early, late))
    assert behav_loop.lo_error(edge_times, 2.0e-6, 0.5e-6) == pytest.approx(0.0, abs=0.05)
    assert behav_loop.lo_error(edge_times, 1.0e-6, 0.5e-6) == pytest.approx(500.0, abs=0.05)


def test_lo_error_window_outside_the_edges_fails():
    with pytest.raises(BenchError):
        behav_loop.lo_error(lo_edges(0.0, 2.0e-6), 3.0e-6, 0.5e-6)
    with pytest.raises(BenchError):
        behav_loop.lo_error(lo_edges(0.0), 2.0e-6, 0.0)
    with pytest.raises(BenchError):
        behav_loop.lo_error([], 2.0e-6, 0.5e-6)


# EDGE LOG

def test_edge_log_known_answer():
    vco, lo = behav_loop.read_edge_log(CASES / "behav_edges.txt")
    assert vco.size == 40 and lo.size == 19
    measured = (vco.size - 1) / (vco[-1] - vco[0])
    assert (measured / F_VCO - 1) * 1e6 == pytest.approx(10.0, abs=0.5)
    assert (lo.size - 1) / (lo[-1] - lo[0]) == pytest.approx(measured / 2, rel=1e-7)


def test_edge_log_garbled_or_missing_fails(tmp_path):
    with pytest.raises(edges.EdgeError):
        behav_loop.read_edge_log(CASES / "behav_edges_garbled.txt")
    with pytest.raises(edges.EdgeError):
        behav_loop.read_edge_log(tmp_path / "none.edges")
    empty = tmp_path / "empty.edges"
    empty.write_text("")
    with pytest.raises(edges.EdgeError):
        behav_loop.read_edge_log(empty)


# MODEL AGREEMENT

MODEL = Loop(36.6e3, 54.5e-12, 2.2e-12, 47.6e3, 0.56e-12, 61e-6, 40e-9, -62.8e6, F_VCO)
START = [31e-12, 0.8e-3, -3.2e-3, -4.4e-3]
FIRST = 200e-9
FINAL = 0.93


def deck(scale=1.0, extra=None, ripple=0.0):
    """A vctrl trace of the model's response from the first comparison on, with pump ripple."""
    time = np.arange(0.0, 1.2e-6, 0.1e-9)
    response = MODEL.response(START, np.maximum(time - FIRST, 0.0))[:, 3]
    response[time < FIRST] = START[3]
    # pump pulses once a comparison, 2 ns long, that average to nothing over the period
    phase = ((time - FIRST) % 40e-9) < 2e-9
    wave = FINAL + scale * response + ripple * np.where(phase, 19.0, -1.0)
    if extra is not None:
        wave = wave + extra(time)
    return time, wave


def test_window_means_of_a_ramp_and_a_period():
    time = np.linspace(0, 1e-6, 10001)
    centres = np.array([0.2e-6, 0.5e-6])
    assert behav_loop.window_means(time, 3.0 * time / 1e-6, centres, 40e-9) == pytest.approx([0.6, 1.5])
    sine = np.sin(2 * np.pi * time / 40e-9)
    assert behav_loop.window_means(time, sine, centres, 40e-9) == pytest.approx([0, 0], abs=1e-6)


def test_model_against_itself_agrees_under_pump_ripple():
    time, wave = deck(ripple=1e-3)
    error, peak = behav_loop.model_error(time, wave, FIRST, MODEL, START, FINAL)
    assert error < 2.0
    assert 3e-3 < peak < 4.4e-3


def test_model_error_of_a_response_twice_as_large():
    time, wave = deck()
    _, single = behav_loop.model_error(time, wave, FIRST, MODEL, START, FINAL)
    time, wave = deck(scale=2.0)
    error, peak = behav_loop.model_error(time, wave, FIRST, MODEL, START, FINAL)
    assert error == pytest.approx(50.0, abs=1.0)
    assert peak == pytest.approx(2 * single, rel=1e-3)


def test_model_error_of_a_response_of_the_wrong_sign():
    time, wave = deck(scale=-1.0)
    error, _ = behav_loop.model_error(time, wave, FIRST, MODEL, START, FINAL)
    assert error == pytest.approx(200.0, abs=2.0)


def bump(centre, height):
    return lambda time: height * np.exp(-((time - centre) / 30e-9) ** 2)


@pytest.mark.parametrize("early, late", [(1.0e-3, 0.5e-3), (0.5e-3, 1.0e-3)])
def test_model_error_takes_the_larger_difference_in_either_order(early, late):
    both = lambda time: bump(0.4e-6, early)(time) + bump(0.9e-6, late)(time)  # noqa: E731
    time, wave = deck(extra=both)
    error, peak = behav_loop.model_error(time, wave, FIRST, MODEL, START, FINAL)
    # the larger bump as a 40 ns mean sees it
    averaged = max(early, late) * math.sqrt(math.pi) * 30e-9 / 40e-9 * math.erf(20 / 30)
    assert error == pytest.approx(averaged / peak * 100, rel=0.02)


@pytest.mark.parametrize("change", ["nan", "short", "length", "flat", "start", "early"])
def test_model_error_of_a_garbled_run_fails(change):
    time, wave = deck()
    start, first = list(START), FIRST
    if change == "nan":
        wave[5000] = np.nan
    elif change == "short":
        time, wave = time[time < FIRST + 50e-9], wave[time < FIRST + 50e-9]
    elif change == "length":
        wave = wave[:-1]
    elif change == "flat":
        wave = np.full_like(wave, FINAL)
    elif change == "start":
        start = start[1:]
    else:
        first = -1e-9
    with pytest.raises(BenchError):
        behav_loop.model_error(time, wave, first, MODEL, start, FINAL)


# BIAS CHECK

class BiasRun:
    def __init__(self, errors):
        self.errors = errors

    def gated_switch(self):
        return 100e-9

    def bias_errors(self, when, operating_point):
        return self.errors


@pytest.mark.parametrize("errors", [{"vbp": 12e-3, "vcn": 1e-3, "iref": 0.0},
                                    {"vbp": 1e-3, "vcn": -12e-3, "iref": 0.0},
                                    {"vbp": 0.0, "vcn": 1e-3, "iref": 12e-3}])
def test_bias_check_fails_on_any_node(errors):
    behavioural = object.__new__(behav_loop.Behavioural)
    behavioural.operating_point = {}
    with pytest.raises(BenchError):
        behavioural.check_bias(BiasRun(errors), "behav_probe")


def test_bias_check_passes_near_the_operating_point(capsys):
    behavioural = object.__new__(behav_loop.Behavioural)
    behavioural.operating_point = {}
    behavioural.check_bias(BiasRun({"vbp": 2e-3, "vcn": -4e-3, "iref": 1e-3}), "behav_probe")
    assert "behav_probe_bias_error_mv = -4" in capsys.readouterr().out


# AGREEMENT OF A RUN

def model_run():
    """A run long enough to settle, whose filter nodes follow the model from START after the first comparison."""
    import loop_setup as transistor_loop
    time = np.arange(0.0, 2.5e-6, 0.1e-9)
    state = MODEL.response(START, np.maximum(time - FIRST, 0.0))
    waves = {node: FINAL + state[:, column] for column, node in
             ((1, "xtop.xfilt.zero"), (2, "xtop.cp"), (3, "xtop.vctrl"))}
    return transistor_loop.Run(time, waves, 1.8, 0.0)


def test_model_start_reads_each_node_and_the_lag_from_the_static_one():
    start = behav_loop.model_start(model_run(), FIRST, START[0] + 67e-12, 67e-12, FINAL)
    assert start == pytest.approx(START, rel=1e-6, abs=1e-15)


def test_agreement_of_a_run_that_follows_the_model():
    run = model_run()
    error, peak = behav_loop.agreement(run, FIRST, START[0] + 67e-12, MODEL, 67e-12, run.time[-1])
    assert error < 3.0              # the slow mode's tail still moves the final level
    assert peak > 3e-3


def test_agreement_with_the_static_lag_of_the_wrong_sign_fails_the_limit():
    run = model_run()
    error, _ = behav_loop.agreement(run, FIRST, START[0] + 67e-12, MODEL, -67e-12, run.time[-1])
    assert error > 20.0


# DECK

def test_deck_writes_the_probes_the_script_reads():
    deck = (ROOT / "bench" / "loop_behav.sp").read_text()
    line = next(line for line in deck.splitlines() if line.startswith("wrdata loop.dat"))
    assert line.split()[2:] == [f"v({probe})" for probe in behav_loop.PROBES]


# PUMP LINE OF A RUN

def network():
    import loop_setup as transistor_loop
    return transistor_loop.Network(36.6e3, 54.5e-12, 2.2e-12, 47.6e3, 0.56e-12)


NETWORK = network()


def pumped_run(gain, fixed, lags):
    """Edges a comparison apart with the given lags, and filter nodes that step by gain * lag + fixed."""
    import loop_setup as transistor_loop
    time = np.arange(0.0, 150e-9 + 40e-9 * (len(lags) + 1), 1e-12)
    compared = 100e-9 + 40e-9 * np.arange(len(lags))
    reference = np.zeros_like(time)
    divider = np.zeros_like(time)
    level = np.full_like(time, FINAL)
    total = sum(NETWORK.capacitances().values())
    for edge, lag in zip(compared, lags):
        reference[(time >= edge) & (time < edge + 1e-9)] = 1.8
        divider[(time >= edge + lag) & (time < edge + lag + 1e-9)] = 1.8
        level[time >= edge + 0.5e-9] += (gain * lag + fixed) / total
    waves = {"xtop.xdet.ref_g": reference, "xtop.xdet.div_g": divider,
             "xtop.xfilt.zero": level, "xtop.cp": level.copy(), "xtop.vctrl": level.copy()}
    return transistor_loop.Run(time, waves, 1.8, 0.0), compared[0]


@pytest.mark.parametrize("gain, fixed", [(-61e-6, 4.1e-15), (-47e-6, -0.5e-15), (61e-6, 4.1e-15)])
def test_comparison_line_of_known_pump(gain, fixed):
    lags = np.linspace(200e-12, 20e-12, 12)
    run, first = pumped_run(gain, fixed, lags)
    found_gain, found_fixed, static = behav_loop.comparison_line(run, first, run.time[-1],
                                                                NETWORK.capacitances())
    assert found_gain == pytest.approx(gain, rel=0.02)
    assert found_fixed == pytest.approx(fixed, abs=0.05e-15)
    assert static == pytest.approx(-fixed / gain, abs=1.5e-12)


def test_comparison_line_needs_comparisons_that_tell_gain_from_charge():
    run, first = pumped_run(-61e-6, 4.1e-15, [100e-12, 90e-12])
    with pytest.raises(BenchError):
        behav_loop.comparison_line(run, first, run.time[-1], NETWORK.capacitances())
    run, first = pumped_run(-61e-6, 4.1e-15, [100e-12] * 6)
    with pytest.raises(BenchError):
        behav_loop.comparison_line(run, first, run.time[-1], NETWORK.capacitances())


def test_comparison_line_takes_the_corner_capacitance():
    # the same run read with every capacitor 14 % larger gives a gain 14 % larger
    import loop_setup as transistor_loop
    run, first = pumped_run(-61e-6, 4.1e-15, np.linspace(200e-12, 20e-12, 12))
    larger = transistor_loop.Network(36.6e3, 1.14 * 54.5e-12, 1.14 * 2.2e-12, 47.6e3, 1.14 * 0.56e-12)
    gain, _, _ = behav_loop.comparison_line(run, first, run.time[-1], larger.capacitances())
    assert gain == pytest.approx(1.14 * -61e-6, rel=0.02)


# ACQUISITION

# slope -160 MHz/V^2 (v - 0.35), so the curve turns over at 0.35 V
TURNING = [-80e6, 56e6, 1.78e9]


def test_acquisition_table_spans_zero_to_the_supply_with_the_turnover():
    levels, frequencies = behav_loop.acquisition_table(TURNING, 1.89)
    assert levels[0] == 0.0 and levels[-1] == pytest.approx(1.9)
    assert np.all(np.diff(levels) == pytest.approx(0.025))
    assert frequencies == pytest.approx(np.polyval(TURNING, levels))
    # the curve rises up to its vertex and falls after it
    assert np.argmax(frequencies) == 14


@pytest.mark.parametrize("fit, top", [([1.0, 2.0], 1.8), ([np.nan, 0, 1.7e9], 1.8),
                                      ([-2e9, 0, 1.7e9], 1.8), (TURNING, 0.0)])
def test_acquisition_table_refuses_a_garbled_fit_or_supply(fit, top):
    with pytest.raises(BenchError):
        behav_loop.acquisition_table(fit, top)


def test_turnover_is_the_vertex_of_a_falling_fit():
    assert behav_loop.turnover_level(TURNING, 0.95, -1, 1.89) == pytest.approx(0.35, abs=1.5e-3)


def test_turnover_of_a_fit_falling_everywhere_is_zero():
    assert behav_loop.turnover_level([10e6, -60e6, 1.78e9], 0.95, -1, 1.89) == 0.0


def test_turnover_follows_the_sign_asked():
    # the mirrored curve rises above its vertex, so the right sign there is +1
    mirrored = [-value for value in TURNING[:2]] + [1.7e9]
    assert behav_loop.turnover_level(mirrored, 0.95, 1, 1.89) == pytest.approx(0.35, abs=1.5e-3)
    with pytest.raises(BenchError):
        behav_loop.turnover_level(mirrored, 0.95, -1, 1.89)


@pytest.mark.parametrize("fit, lock, sign", [(TURNING, 0.2, -1), (TURNING, 2.0, -1), (TURNING, 0.95, 0),
                                             ([np.nan, 0, 1.7e9], 0.95, -1)])
def test_turnover_needs_the_right_slope_at_lock_and_a_whole_fit(fit, lock, sign):
    with pytest.raises(BenchError):
        behav_loop.turnover_level(fit, lock, sign, 1.89)


def test_first_lag_of_a_lagging_divider():
    first, lag = behav_loop.first_lag([3e-9, 13e-9, 23e-9], [10.5e-9, 20.6e-9])
    assert first == pytest.approx(3e-9)
    assert lag == pytest.approx(7.5e-9)


@pytest.mark.parametrize("reference, divider", [([3e-9, 13e-9], [2.5e-9, 12.5e-9]),   # divider first
                                                ([3e-9], []), ([], [10e-9]),
                                                ([30e-9], [10e-9, 20e-9])])
def test_first_lag_fails_unless_the_reference_comes_first(reference, divider):
    with pytest.raises(BenchError):
        behav_loop.first_lag(reference, divider)


def acquisition(lowest, final, stop=2.0e-6, start=0.45):
    """vctrl falling from start to lowest at 0.5 us, then moving linearly to final, with pump ripple."""
    time = np.arange(0.0, stop, 0.1e-9)
    wave = np.interp(time, [0, 0.5e-6, stop], [start, lowest, final])
    wave += 5e-3 * np.sin(2 * np.pi * time / 10e-9)
    return time, wave


def test_recovery_of_a_loop_coming_back():
    time, wave = acquisition(0.30, 0.70)
    lowest, final, recovered = behav_loop.recovery(time, wave, 1e-9, 1.03, 0.12e-6)
    assert lowest == pytest.approx(0.30, abs=2e-3)
    assert final == pytest.approx(0.70 - 0.4 * 0.06e-6 / 1.5e-6, abs=2e-3)
    assert recovered


def test_recovery_of_a_loop_held_at_the_rail():
    time, wave = acquisition(0.02, 0.01)
    lowest, final, recovered = behav_loop.recovery(time, wave, 1e-9, 1.03, 0.12e-6)
    assert lowest == pytest.approx(0.01, abs=2e-3)
    assert not recovered


@pytest.mark.parametrize("lowest, final, recovered", [(0.30, 0.34, False), (0.30, 0.40, True)])
def test_recovery_needs_the_margin(lowest, final, recovered):
    time, wave = acquisition(lowest, final)
    assert behav_loop.recovery(time, wave, 1e-9, 1.03, 0.12e-6)[2] is recovered


def test_recovery_toward_a_lock_level_below():
    # with the lock level under the start, rising away from it is no recovery
    time, wave = acquisition(0.30, 0.70)
    assert not behav_loop.recovery(time, wave, 1e-9, 0.1, 0.12e-6)[2]


@pytest.mark.parametrize("change", ["nan", "short", "length", "backwards"])
def test_recovery_of_a_garbled_run_fails(change):
    time, wave = acquisition(0.30, 0.70)
    if change == "nan":
        wave[100] = np.nan
    elif change == "short":
        time, wave = time[:1000], wave[:1000]
    elif change == "length":
        wave = wave[:-1]
    else:
        time = time[::-1].copy()
    with pytest.raises(BenchError):
        behav_loop.recovery(time, wave, 1e-9, 1.03, 0.12e-6)


def test_deck_holds_ungated_from_the_run_include():
    deck = (ROOT / "bench" / "loop_behav.sp").read_text()
    assert "vungated ungated_src 0 {ungated*vdd}" in deck
    include = behav_loop.behav_include(3, 6, ([0.0, 1.0], [1.75e9, 1.70e9]), {}, 2e-9, 1e-6, ungated=1)
    assert "ungated=1" in include
    assert "code1=1 code2=1" in include


def test_slope_of_the_fitted_vco_at_the_channel():
    behavioural = object.__new__(behav_loop.Behavioural)
    behavioural.fit = np.array([-25e6, -6.5e6, 1.7526e9])
    behavioural.level = 0.9
    assert behavioural.slope() == pytest.approx(-2 * 25e6 * 0.9 - 6.5e6, rel=1e-9)


# RUN LENGTH FROM THE LOOP MODEL
@pytest.mark.parametrize("end,length", [(0.5e-6, behav_loop.SHORTEST), (2.5e-6, 2.5e-6 + behav_loop.SETTLE_MARGIN),
                                        (9e-6, behav_loop.LONGEST)])
def test_settle_length_bounded_both_ways(end, length):
    assert behav_loop.settle_length(end) == pytest.approx(length)


@pytest.mark.parametrize("end", [np.nan, -1e-6, np.inf])
def test_settle_length_refuses_a_garbled_time(end):
    with pytest.raises(BenchError):
        behav_loop.settle_length(end)


def fitted_loop(code, lsb=3.34e-6):
    behavioural = object.__new__(behav_loop.Behavioural)
    behavioural.fit = np.array([-25e6, -20e6, 1.7526e9])
    behavioural.level = 0.5
    behavioural.code, behavioural.lsb = code, lsb
    return behavioural


def test_model_takes_the_code_on_the_corner_lsb_and_the_fitted_gain():
    behavioural = fitted_loop(16)
    model = behavioural.model(network())
    assert model.pump == pytest.approx(16 * 3.34e-6)
    assert model.kvco == pytest.approx(behavioural.slope())
    assert model.compare == pytest.approx(40e-9)
    assert (model.r1, model.c1, model.c3) == (network().r1, network().c1, network().c3)


def test_settle_length_is_the_model_settling_from_the_lag_and_static_allowance():
    behavioural = fitted_loop(16)
    length, end = behavioural.settle_length(network())
    start = [behav_loop.LAG + behav_loop.STATIC_ALLOWANCE, 0, 0, 0]
    expected = behavioural.model(network()).settled_after(start, behav_loop.WINDOW, behav_loop.SETTLED_PPM,
                                                          behav_loop.HORIZON)
    assert end == pytest.approx(expected)
    assert length == pytest.approx(behav_loop.settle_length(expected))
    # half the allowance's lag settles sooner
    shorter, _ = behavioural.settle_length(network(), lag=-behav_loop.STATIC_ALLOWANCE / 2)
    assert shorter <= length


def test_settle_length_of_a_model_that_never_settles_is_the_longest(monkeypatch):
    monkeypatch.setattr(behav_loop, "HORIZON", 0.2e-6)
    length, end = fitted_loop(16).settle_length(network())
    assert length == behav_loop.LONGEST and end == pytest.approx(0.2e-6)


@pytest.mark.parametrize("code", [0, 17])
def test_acquisition_refuses_a_code_that_is_not_code_over_q(code):
    with pytest.raises(BenchError):
        fitted_loop(16).acquire(0.43, code)
