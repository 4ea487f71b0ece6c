import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import replay, rows  # noqa: E402
from model.jitter import read_sources  # noqa: E402
from model.params import read_params  # noqa: E402

CASES = ROOT / "tests" / "cases"
PROVISIONAL = CASES / "model_params_provisional.txt"
NOISE = CASES / "model_noise_synthetic.json"
CHANNELS = [
    {"s": 1, "q": 4, "nint": 17, "band": 5, "code": 28, "lock_us": 21.0, "vctrl_v": 0.8},
    {"s": 7, "q": 10, "nint": 17, "band": 7, "code": 71, "lock_us": 22.0, "vctrl_v": 0.9},
    {"s": 1, "q": 20, "nint": 17, "band": 4, "code": 136, "lock_us": 23.0, "vctrl_v": 0.7},
    {"s": 8, "q": 20, "nint": 17, "band": 6, "code": 140, "lock_us": 23.5, "vctrl_v": 0.75},
]


@pytest.fixture
def params():
    return read_params(PROVISIONAL)


def flat_pump(params, gain, fixed=None):
    """The swept pump's gain per code step (and fixed charge) alike at every code."""
    values = dict(params)
    for k in range(3):
        values[f"pump_gain_a_k{k}"] = gain
        if fixed is not None:
            values[f"pump_fixed_c_k{k}"] = fixed
    return values


def sloped(params, low_slope, high_slope):
    """Every band a quadratic whose slope runs from low_slope at 0.4 V to high_slope at 1.3 V."""
    values = dict(params)
    for band in range(16):
        middle = 1.62e9 * 1.013 ** band
        for k in range(5):
            v = 0.4 + 0.225 * k
            slope_change = (high_slope - low_slope) / 0.9
            values[f"vco_hz_b{band}_k{k}"] = middle + low_slope * (v - 0.85) + slope_change / 2 * ((v - 0.4) ** 2 - 0.45 ** 2)
    return values


# WORST PICKS
@pytest.mark.parametrize("pair, worst", [((330e3, 470e3), 330e3), ((350e3, 470e3), 470e3), ((390e3, 405e3), 390e3)])
def test_worst_bandwidth_either_order(pair, worst):
    assert rows.worst_bandwidth(pair) == worst
    assert rows.worst_bandwidth(pair[::-1]) == worst


def test_worst_margin_either_order():
    assert rows.worst_margin((57.5, 52.1)) == 52.1
    assert rows.worst_margin((52.1, 57.5)) == 52.1


@pytest.mark.parametrize("values", [(), (0.0, 4e5), (-4e5,), (np.nan, 4e5)])
def test_worst_bandwidth_garbled(values):
    with pytest.raises(ValueError):
        rows.worst_bandwidth(values)


def test_worst_margin_garbled():
    with pytest.raises(ValueError):
        rows.worst_margin((55.0, np.nan))
    with pytest.raises(ValueError):
        rows.worst_margin(())


# LOCAL GAIN
@pytest.mark.parametrize("low_slope, high_slope", [(-53e6, -63e6), (-63e6, -53e6)])
def test_local_gains_either_direction(params, low_slope, high_slope):
    gains = rows.local_gains(sloped(params, low_slope, high_slope), 8)
    weak, strong = sorted([(low_slope, 0.4), (high_slope, 1.3)], key=lambda pair: abs(pair[0]))
    assert gains["low_gain"]["kvco"] == pytest.approx(weak[0], rel=1e-6, abs=0)
    assert gains["low_gain"]["vctrl"] == pytest.approx(weak[1], rel=1e-6, abs=0)
    assert gains["high_gain"]["kvco"] == pytest.approx(strong[0], rel=1e-6, abs=0)
    assert gains["high_gain"]["vctrl"] == pytest.approx(strong[1], rel=1e-6, abs=0)
    wells = {0.4: params["cwell_low_f"], 1.3: params["cwell_high_f"]}
    assert gains["low_gain"]["cwell"] == pytest.approx(wells[weak[1]], rel=1e-6, abs=0)
    assert gains["high_gain"]["cwell"] == pytest.approx(wells[strong[1]], rel=1e-6, abs=0)


def test_wells_are_linear_in_vctrl(params):
    middle = rows.well_capacitance(params, 0.85)
    assert middle == pytest.approx((params["cwell_low_f"] + params["cwell_high_f"]) / 2, rel=1e-6, abs=0)


def test_secant_gain(params):
    # the slope is linear in vctrl, so the secant over the taps is the slope at their middle
    assert rows.secant_gain(params, 3) == pytest.approx(-53e6 - 10e6 * (0.85 - 0.4) / 0.9, rel=1e-4, abs=0)


def test_positive_gain_fails(params):
    with pytest.raises(ValueError, match="negative"):
        rows.local_gains(sloped(params, 53e6, 63e6), 8)


def test_missing_grid_point_fails(params):
    del params["vco_hz_b8_k2"]
    with pytest.raises(KeyError, match="vco_hz_b8_k2"):
        rows.local_gains(params, 8)


# ROWS
def row_channels(params, pick=min):
    """Every row channel locked where the replayed calibration puts it."""
    replayed, curves = rows.replay_all(params)
    channels = []
    for q in rows.ROW_QS:
        for s, _ in replay.legal_channels(q):
            band, code = pick(replayed[s, q])
            vctrl = replay.lock_point(curves[band], (17 + s / q) * params["ref_hz"], (0.4, 1.3), 0.85)
            channels.append({"s": s, "q": q, "nint": 17, "band": band, "code": code, "vctrl_v": vctrl,
                             "lock_us": 20.0})
    return channels


@pytest.fixture
def no_sweep(monkeypatch):
    """The sweep over all 174 channels, left out where a test is not about it."""
    monkeypatch.setattr(rows, "all_channel_rows", lambda *arguments: {})


@pytest.fixture(scope="module")
def provisional_rows():
    params = read_params(PROVISIONAL)
    channels = row_channels(params)
    return params, channels, rows.model_rows(params, channels, read_sources(NOISE))


def test_rows_of_the_provisional_values(provisional_rows):
    params, channels, (result, unusable, wrong) = provisional_rows
    assert unusable == [] and wrong == [] and result["replay_mismatches"] == 0
    for q in rows.ROW_QS:
        picked = {s: result[f"bw_q{q}_s{s}_khz"] for s, _ in replay.legal_channels(q)}
        assert result[f"bw_q{q}_low_khz"] == min(picked.values()) == picked[result[f"bw_q{q}_low_s"]]
        assert result[f"bw_q{q}_high_khz"] == max(picked.values()) == picked[result[f"bw_q{q}_high_s"]]
        assert result[f"bw_q{q}_khz"] == rows.worst_bandwidth(picked.values())
        assert 300 < result[f"bw_q{q}_low_khz"] and result[f"bw_q{q}_high_khz"] < 520
        assert 50 < result[f"pm_q{q}_deg"] < 70
    assert result["all_channels"] == 174 and result["all_unlockable"] == 0
    assert result["bw_all_low_khz"] <= min(result[f"bw_q{q}_low_khz"] for q in rows.ROW_QS)
    assert result["bw_all_high_khz"] >= max(result[f"bw_q{q}_high_khz"] for q in rows.ROW_QS)
    assert result["spur_ungated_dbc"] > result["spur_gated_dbc"]
    assert 0 < result["jitter_ps"] < 10
    grid_top = max(value for name, value in params.items() if name.startswith("vco_hz_b"))
    assert result["divider_margin_pct"] == pytest.approx(100 * (2.2e9 / grid_top - 1), rel=1e-6, abs=0)


def test_no_jitter_without_noise(provisional_rows, no_sweep):
    params, channels, _ = provisional_rows
    assert "jitter_ps" not in rows.model_rows(params, channels)[0]


def test_ends_of_the_control_range_are_printed_apart(provisional_rows):
    _, _, (result, _, _) = provisional_rows
    # each band falls from -53 MHz/V at 0.4 V to -63 MHz/V at 1.3 V
    for q in rows.ROW_QS:
        assert result[f"kvco_q{q}_low_end_mhz_per_v"] == pytest.approx(-53, rel=1e-3, abs=0)
        assert result[f"kvco_q{q}_high_end_mhz_per_v"] == pytest.approx(-63, rel=1e-3, abs=0)
        assert result[f"bw_q{q}_low_end_khz"] < result[f"bw_q{q}_high_end_khz"]


def codes_by_s(params, codes):
    """q = 20 channels on straight -58 MHz/V lines, every code 140 but those given."""
    straight = sloped(params, -58e6, -58e6 - 1.0)
    channels = [dict(c) for c in row_channels(straight)]
    for channel in channels:
        if channel["q"] == 20:
            channel["code"] = codes.get(channel["s"], 140)
    return straight, channels


@pytest.mark.parametrize("reverse", [False, True])
def test_row_picks_the_channel_farthest_from_400_khz(params, reverse):
    # codes chosen for a pump of 3.64 uA a code step, one bandwidth either side of 400 kHz
    params = flat_pump(params, 3.64e-6)
    straight, channels = codes_by_s(params, {3: 80, 12: 160})
    if reverse:
        channels = channels[::-1]
    result, _, _ = rows.lock_point_rows(straight, channels)
    assert (result["bw_q20_low_s"], result["bw_q20_high_s"]) == (3, 12)
    assert result["bw_q20_worst_s"] == 3
    assert result["bw_q20_khz"] == result["bw_q20_low_khz"]

    straight, channels = codes_by_s(params, {3: 120, 12: 204})
    if reverse:
        channels = channels[::-1]
    result, _, _ = rows.lock_point_rows(straight, channels)
    assert result["bw_q20_worst_s"] == 12
    assert result["bw_q20_khz"] == result["bw_q20_high_khz"]


@pytest.mark.parametrize("reverse", [False, True])
def test_margin_row_is_the_lowest(params, reverse):
    # the highest code puts the crossover nearest the filter's upper pole and the sampling delay
    straight, channels = codes_by_s(params, {5: 255})
    if reverse:
        channels = channels[::-1]
    result, loops, _ = rows.lock_point_rows(straight, channels)
    margins = {s: loops[20, s][0].phase_margin() for s, _ in replay.legal_channels(20)}
    assert result["pm_q20_s"] == 5
    assert result["pm_q20_deg"] == pytest.approx(min(margins.values()), rel=1e-9, abs=0)


def test_review_bandwidth_with_the_plain_code(params):
    # the design review, R15, took the pump at code x 4 uA: 455 to 477 kHz at the tt local gain
    flat = sloped(flat_pump(params, 4e-6), -53.2e6, -53.2e6 - 1e3)
    channels = [dict(c, code={4: 28, 10: 71, 20: 136}[c["q"]]) for c in row_channels(flat)]
    result, _, _ = rows.lock_point_rows(flat, channels)
    for q in rows.ROW_QS:
        assert 440 < result[f"bw_q{q}_low_khz"] and result[f"bw_q{q}_high_khz"] < 490


def test_unlocked_channel_leaves_its_row_out(provisional_rows, no_sweep):
    params, channels, _ = provisional_rows
    # a run that never locked can end with the pump idle at code 0
    broken = [dict(c, lock_us=-1.0, code=0) if (c["s"], c["q"]) == (4, 10) else c for c in channels]
    result, unusable, wrong = rows.model_rows(params, broken)
    assert "bw_q10_khz" not in result and "pm_q10_deg" not in result
    assert "bw_q4_khz" in result and "bw_q20_khz" in result
    assert result["row_channels_unlocked"] == 1 and result["replay_mismatches"] == 0
    assert [(c["s"], c["q"]) for c in unusable] == [(4, 10)] and wrong == []


def test_replay_mismatch_is_returned(provisional_rows, no_sweep):
    params, channels, _ = provisional_rows
    for field, change in (("code", 9), ("band", 1)):
        broken = [dict(c, **{field: c[field] + change}) if (c["s"], c["q"]) == (9, 20) else c for c in channels]
        result, _, wrong = rows.model_rows(params, broken)
        assert result["replay_mismatches"] == 1
        assert [(c["s"], c["q"]) for c in wrong] == [(9, 20)]


def test_missing_channel_fails(provisional_rows):
    params, channels, _ = provisional_rows
    with pytest.raises(KeyError, match="7/10"):
        rows.model_rows(params, [c for c in channels if (c["s"], c["q"]) != (7, 10)])


@pytest.mark.parametrize("key", ["code", "band", "nint", "vctrl_v", "lock_us"])
def test_channel_without_a_field_fails(provisional_rows, key):
    params, channels, _ = provisional_rows
    broken = [dict(c) for c in channels]
    del broken[0][key]
    with pytest.raises(KeyError, match=key):
        rows.model_rows(params, broken)


@pytest.mark.parametrize("field, value", [("code", 0), ("code", 300), ("band", 16)])
def test_channel_out_of_range_fails(provisional_rows, field, value):
    params, channels, _ = provisional_rows
    broken = [dict(c) for c in channels]
    broken[2][field] = value
    with pytest.raises((ValueError, KeyError)):
        rows.model_rows(params, broken)


@pytest.mark.parametrize("key", ["c1_f", "pump_gain_a_k1", "pump_fixed_c_k2", "cmp_moment_cs", "divider_fmax_hz", "vco_hz_b15_k0",
                                 "ref_hz", "cwell_high_v", "tap_mid_v"])
def test_missing_parameter_fails(provisional_rows, key, no_sweep):
    params, channels, _ = provisional_rows
    params = dict(params)
    del params[key]
    with pytest.raises(KeyError, match=key):
        rows.model_rows(params, channels)


def test_missing_temperature_fails_only_with_noise(provisional_rows, no_sweep):
    params, channels, _ = provisional_rows
    params = dict(params)
    del params["temp_c"]
    rows.model_rows(params, channels)
    with pytest.raises(KeyError, match="temp_c"):
        rows.model_rows(params, channels, read_sources(NOISE))


# SEQUENCER SETTLE TIMES
def test_switch_step_placement(params):
    quiet = dict(flat_pump(params, 3.64e-6, 0.0), pump_ungated_fixed_c=0.0, cp_leak_a=0.0)
    for (q, s), states in {(20, 1): 0.5, (4, 1): 0.5, (4, 0): 0.0, (20, 8): 0.0, (6, 2): 0.0}.items():
        channel = {"q": q, "s": s, "nint": 17, "band": 5, "code": 28}
        gain = rows.local_gains(params, 5)["low_gain"]
        fast, _ = rows.build(quiet, channel, gain)
        slow, _ = rows.build(quiet, channel, gain, gated=False)
        assert rows.switch_step(quiet, channel, fast, slow) == pytest.approx(states / q / fast.fvco, abs=1e-18)


def test_switch_step_fixed_charge(params):
    channel = {"q": 4, "s": 0, "nint": 17, "band": 5, "code": 28}
    gain = rows.local_gains(params, 5)["low_gain"]
    charged = dict(flat_pump(params, 3.64e-6, 4.1e-15), pump_ungated_fixed_c=-3.1e-15, cp_leak_a=0.0)
    fast, _ = rows.build(charged, channel, gain)
    slow, _ = rows.build(charged, channel, gain, gated=False)
    ungated = params["pump_unit_a"] * params["pump_ungated_gain_ratio"]
    expected = abs(-3.1e-15 / (7 * ungated) - 4.1e-15 / (28 * 3.64e-6))
    assert rows.switch_step(charged, channel, fast, slow) == pytest.approx(expected, rel=1e-9, abs=0)
    flipped = dict(flat_pump(charged, 3.64e-6, -4.1e-15), pump_ungated_fixed_c=3.1e-15)
    assert rows.switch_step(flipped, channel, fast, slow) == pytest.approx(expected, rel=1e-9, abs=0)


def test_switch_step_leak(params):
    channel = {"q": 4, "s": 0, "nint": 17, "band": 5, "code": 30}
    gain = rows.local_gains(params, 5)["low_gain"]
    leaking = dict(flat_pump(params, 3.64e-6, 0.0), pump_ungated_fixed_c=0.0, cp_leak_a=2e-9)
    fast, _ = rows.build(leaking, channel, gain)
    slow, _ = rows.build(leaking, channel, gain, gated=False)
    ungated = params["pump_unit_a"] * params["pump_ungated_gain_ratio"]
    expected = 2e-9 * abs(10e-9 / (7 * ungated) - 40e-9 / (30 * 3.64e-6))
    assert rows.switch_step(leaking, channel, fast, slow) == pytest.approx(expected, rel=1e-9, abs=0)


def test_search_band(params):
    for band in (0, 4, 15):
        assert rows.search_band(params, 1.62e9 * 1.013 ** band + 1e6) == band


def test_sequencer_settle(params):
    result = rows.sequencer_settle(params, CHANNELS)
    assert 5e-6 < result["acquire_s"] < 15e-6
    assert 0 < result["gated_s"] < result["acquire_s"]
    assert 0 < result["acquire_quiet_s"] < result["acquire_s"]
    assert result["acquire_cycles"] == int(np.ceil(result["acquire_quiet_s"] * 1e8))
    assert result["acquire_peak_lag_s"] > params["wide_window_s"]
    assert result["gated_cycles"] == int(np.ceil(result["gated_s"] * 1e8))
    assert result["acquire_s"] == max(case["acquire_s"] for case in result["cases"].values())
    assert result["gated_s"] == max(case["gated_s"] for case in result["cases"].values())
    assert len(result["cases"]) == 6


def test_sequencer_settle_from_the_parameters_alone(params):
    result = rows.sequencer_settle(params)
    bands = {name[:3].rstrip("_"): case["band"] for name, case in result["cases"].items()}
    assert bands == {"q4": 5, "q10": 7, "q20": 4}
    codes = {case["code"] for case in result["cases"].values()}
    assert all(1 <= code <= 255 for code in codes)
    assert 5e-6 < result["acquire_s"] < 15e-6


# CHANNEL LINES
LINES = """lock run at tt
channel s=1 q=4 nint=17 band=5 gain=98 code=28 lock_us=21.0 error_ppm=3.1 vctrl_v=0.82 assertions=0 release=0 hop=0
channel s=7 q=10 nint=17 band=7 gain=97 code=71 lock_us=22.0 error_ppm=-2.0 vctrl_v=0.91 assertions=0 release=0 hop=0
channel s=1 q=20 nint=17 band=4 gain=99 code=136 lock_us=-1 error_ppm=1.2 vctrl_v=0.77 assertions=1 release=0 hop=0
"""


def test_parse_channels():
    channels = rows.parse_channels(LINES)
    assert [c["q"] for c in channels] == [4, 10, 20]
    assert channels[1]["error_ppm"] == -2.0 and channels[2]["lock_us"] == -1
    assert rows.find_channel(channels, 10, 7)["code"] == 71


@pytest.mark.parametrize("text", [
    "",
    "lock run at tt\n",
    LINES.replace("code=71 ", ""),
    LINES.replace("band=4", "band=four"),
    LINES.replace("gain=98", "gain98"),
    LINES.replace("vctrl_v=0.82", "vctrl_v=nan"),
    LINES.replace(" hop=0\n", "\n", 1),
])
def test_parse_channels_garbled(text):
    with pytest.raises(ValueError):
        rows.parse_channels(text)


def test_command(tmp_path, capsys, provisional_rows, no_sweep):
    params, channels, (result, _, _) = provisional_rows
    path = tmp_path / "channels.txt"
    path.write_text("".join(f"channel s={c['s']} q={c['q']} nint=17 band={c['band']} gain=98 code={c['code']} "
                            f"lock_us=20.0 error_ppm=0.1 vctrl_v={c['vctrl_v']:.6f} assertions=0 release=0 hop=0\n"
                            for c in channels))
    plot = tmp_path / "phase_noise.png"
    rows.main([str(PROVISIONAL), str(path), "--noise", str(NOISE), "--plot", str(plot)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bw_q20_khz"]) == pytest.approx(result["bw_q20_khz"], rel=1e-5, abs=0)
    assert "jitter_ps" in printed
    assert plot.stat().st_size > 1000


def test_command_with_an_unusable_channel_fails(tmp_path, provisional_rows, no_sweep):
    _, channels, _ = provisional_rows
    path = tmp_path / "channels.txt"
    path.write_text("".join(f"channel s={c['s']} q={c['q']} nint=17 band={c['band']} gain=98 code={c['code'] + 20} "
                            f"lock_us=20.0 error_ppm=0.1 vctrl_v={c['vctrl_v']:.6f} assertions=0 release=0 hop=0\n"
                            for c in channels))
    with pytest.raises(SystemExit):
        rows.main([str(PROVISIONAL), str(path)])


def test_local_gains_over_a_narrower_range(params):
    gains = rows.local_gains(sloped(params, -53e6, -63e6), 8, control=(0.5, 1.2))
    assert gains["low_gain"]["vctrl"] == pytest.approx(0.5, rel=1e-9, abs=0)
    assert gains["low_gain"]["kvco"] == pytest.approx(-53e6 - 10e6 * 0.1 / 0.9, rel=1e-3, abs=0)
    assert gains["high_gain"]["vctrl"] == pytest.approx(1.2, rel=1e-9, abs=0)


def test_rising_end_of_the_tuning_curve_fails(params):
    rising = dict(params)
    rising["vco_hz_b8_k0"] = params["vco_hz_b8_k1"] - 1e6
    with pytest.raises(ValueError, match="0.400 V"):
        rows.local_gains(rising, 8)


def test_monotone_curve_exact_on_a_line():
    curve = rows.MonotoneCurve([0.4, 0.625, 0.85, 1.075, 1.3], [5.0, 4.0, 3.0, 2.0, 1.0])
    assert curve(0.7) == pytest.approx(5.0 - (0.7 - 0.4) / 0.225, rel=1e-12, abs=0)
    assert curve.deriv()(np.array([0.4, 0.9, 1.3])) == pytest.approx([-1 / 0.225] * 3, rel=1e-12, abs=0)


def test_monotone_curve_keeps_its_sign_where_flat():
    # an S-shaped varactor: flat near 0.4 V, steep in the middle
    control = [0.4, 0.625, 0.85, 1.075, 1.3]
    frequency = [1858.0e6, 1856.7e6, 1847.7e6, 1834.4e6, 1819.9e6]
    slope = rows.MonotoneCurve(control, frequency).deriv()(np.linspace(0.4, 1.3, 181))
    assert np.all(slope <= 0)
    assert np.polynomial.Polynomial.fit(control, frequency, 4).deriv()(0.4) > 0   # what a polynomial does


def test_monotone_curve_refuses_bad_points():
    with pytest.raises(ValueError):
        rows.MonotoneCurve([0.4, 0.85], [1.0, 2.0])
    with pytest.raises(ValueError):
        rows.MonotoneCurve([0.4, 0.4, 1.3], [1.0, 2.0, 3.0])


# PUMP AT LOCK
def swept(params):
    values = dict(params)
    for k, (code, gain, fixed) in enumerate(((20, 4e-6, -5e-15), (60, 5e-6, -3e-15), (200, 4.5e-6, 1e-15))):
        values.update({f"pump_code_k{k}": code, f"pump_gain_a_k{k}": gain, f"pump_fixed_c_k{k}": fixed})
    return values


@pytest.mark.parametrize("code, gain, fixed", [(40, 4.5e-6, -4e-15), (130, 4.75e-6, -1e-15), (60, 5e-6, -3e-15),
                                               (8, 4e-6, -5e-15), (255, 4.5e-6, 1e-15)])
def test_pump_at_is_linear_between_the_codes_and_held_beyond(params, code, gain, fixed):
    assert rows.pump_at(swept(params), code) == pytest.approx((gain, fixed), rel=1e-9)
    assert rows.pump_gain(swept(params), code) == pytest.approx(code * gain, rel=1e-9)


def test_ungated_gain_takes_the_unit_and_its_own_ratio(params):
    assert rows.ungated_gain(dict(params, pump_unit_a=5e-6, pump_ungated_gain_ratio=1.1), 7) == \
        pytest.approx(7 * 5.5e-6, rel=1e-9)


@pytest.mark.parametrize("change", [{"pump_code_k1": 250}, {"pump_gain_a_k2": 0.0}, {"pump_gain_a_k0": -4e-6}])
def test_pump_sweep_out_of_order_or_not_positive_fails(params, change):
    with pytest.raises(ValueError, match="pump sweep"):
        rows.pump_at({**swept(params), **change}, 40)


def test_pump_sweep_of_one_code_fails(params):
    one = {name: value for name, value in swept(params).items() if not name.endswith(("_k1", "_k2"))}
    with pytest.raises(ValueError, match="pump sweep"):
        rows.pump_at(one, 40)


def test_trim_spread_spans_the_corners_either_order(params, monkeypatch):
    monkeypatch.setattr(replay, "all_channels", lambda: replay.legal_channels(4) + replay.legal_channels(20))
    strong = flat_pump(params, 2 * 3.64e-6)
    low, high = rows.trim_spread([params], 669)
    both = rows.trim_spread([params, strong], 669)
    assert both == rows.trim_spread([strong, params], 669)
    assert both[0] == pytest.approx(low, rel=1e-9)
    # twice the pump's gain raises every bandwidth, by well under twice
    assert 1.2 * high < both[1] < 2 * high


def test_centre_trim_of_a_known_spread(monkeypatch):
    monkeypatch.setattr(rows, "trim_spread", lambda corners, trim_a: (300e3 * trim_a / 600, 500e3 * trim_a / 600))
    # the centre sqrt(300 x 500) = 387.3 kHz at 600 reaches 400 kHz at 619.7
    trim_a, (low, high) = rows.centre_trim([None], start=669)
    assert trim_a == 620
    assert (low, high) == pytest.approx((310e3, 516.67e3), rel=1e-4)
    assert rows.centre_trim([None], start=300)[0] == 620


def test_balance_trim_keeps_the_low_end_off_its_step(monkeypatch):
    # The low end steps from 340 to 320 kHz below A = 610 and the high end follows A. From 610
    # up the low end's 6.1 % binds until the high end reaches 480 kHz / 1.061 = 451.8 kHz at
    # 612.4, so 612 is balanced where the centred 620 would leave 4.3 % to 480 kHz.
    def spread(corners, trim_a):
        return 340e3 if trim_a >= 610 else 320e3, 450e3 * trim_a / 610

    monkeypatch.setattr(rows, "centre_trim", lambda corners, start: (620, None))
    monkeypatch.setattr(rows, "trim_spread", spread)
    trim_a, (low, high) = rows.balance_trim([None], start=620)
    assert trim_a == 612
    assert (low, high) == pytest.approx((340e3, 450e3 * 612 / 610))


def test_balance_trim_follows_the_nearer_limit_either_way(monkeypatch):
    monkeypatch.setattr(rows, "centre_trim", lambda corners, start: (600, None))
    monkeypatch.setattr(rows, "trim_spread", lambda corners, trim_a: (330e3 * trim_a / 600, 430e3 * trim_a / 600))
    # sqrt(320 x 480) = 391.9 kHz is the balanced centre, against sqrt(330 x 430) = 376.7 kHz at 600
    assert rows.balance_trim([None], start=600)[0] == 616
    monkeypatch.setattr(rows, "trim_spread", lambda corners, trim_a: (350e3 * trim_a / 600, 470e3 * trim_a / 600))
    assert rows.balance_trim([None], start=600)[0] == 584
