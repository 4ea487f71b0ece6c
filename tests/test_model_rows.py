import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import rows  # noqa: E402
from model.jitter import read_sources  # noqa: E402
from model.params import read_params  # noqa: E402

CASES = ROOT / "tests" / "cases"
PROVISIONAL = CASES / "model_params_provisional.txt"
NOISE = CASES / "model_noise_synthetic.json"
CHANNELS = [
    {"s": 1, "q": 4, "nint": 17, "band": 5, "code": 28, "lock_us": 21.0},
    {"s": 7, "q": 10, "nint": 17, "band": 7, "code": 71, "lock_us": 22.0},
    {"s": 1, "q": 20, "nint": 17, "band": 4, "code": 136, "lock_us": 23.0},
    {"s": 8, "q": 20, "nint": 17, "band": 6, "code": 140, "lock_us": 23.5},
]


@pytest.fixture
def params():
    return read_params(PROVISIONAL)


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
def test_rows_of_the_provisional_values(params):
    result = rows.model_rows(params, CHANNELS, read_sources(NOISE))
    for q in (4, 10, 20):
        low, high = result[f"bw_q{q}_low_gain_khz"], result[f"bw_q{q}_high_gain_khz"]
        assert low < high
        assert result[f"bw_q{q}_khz"] == rows.worst_bandwidth((low, high))
        assert result[f"pm_q{q}_deg"] == min(result[f"pm_q{q}_low_gain_deg"], result[f"pm_q{q}_high_gain_deg"])
        assert result[f"kvco_q{q}_low_gain_mhz_per_v"] == pytest.approx(-53, rel=1e-4, abs=0)
        assert 300 < low < 420 and 50 < result[f"pm_q{q}_deg"] < 70
    assert result["spur_gated_dbc"] == max(result["spur_gated_low_gain_dbc"], result["spur_gated_high_gain_dbc"])
    assert result["spur_ungated_dbc"] > result["spur_gated_dbc"]
    assert result["jitter_ps"] == max(result["jitter_low_gain_ps"], result["jitter_high_gain_ps"])
    grid_top = max(value for name, value in params.items() if name.startswith("vco_hz_b"))
    assert result["divider_margin_pct"] == pytest.approx(100 * (2.2e9 / grid_top - 1), rel=1e-6, abs=0)
    assert "jitter_ps" not in rows.model_rows(params, CHANNELS)


def test_review_bandwidth_with_the_plain_code(params):
    # the design review, R15, took the pump at code x 4 uA: 455 to 477 kHz at the tt local gain
    params["pump_gain_ratio"] = 1.0
    result = rows.model_rows(sloped(params, -53.2e6, -53.2e6 - 1e3), CHANNELS)
    for q in (4, 10, 20):
        assert 445 < result[f"bw_q{q}_khz"] < 490


def test_row_follows_the_farther_bandwidth(params):
    # a steep band puts the high-gain bandwidth farther from 400 kHz than the low one
    steep = rows.model_rows(sloped(params, -60e6, -110e6), CHANNELS)
    assert steep["bw_q20_khz"] == steep["bw_q20_high_gain_khz"]
    shallow = rows.model_rows(sloped(params, -30e6, -63e6), CHANNELS)
    assert shallow["bw_q20_khz"] == shallow["bw_q20_low_gain_khz"]


def test_missing_channel_fails(params):
    with pytest.raises(KeyError, match="7/10"):
        rows.model_rows(params, [c for c in CHANNELS if c["q"] != 10])


@pytest.mark.parametrize("key", ["code", "band", "nint"])
def test_channel_without_a_field_fails(params, key):
    broken = [dict(c) for c in CHANNELS]
    del broken[0][key]
    with pytest.raises(KeyError, match=key):
        rows.model_rows(params, broken)


@pytest.mark.parametrize("field, value", [("code", 0), ("code", 300), ("band", 16)])
def test_channel_out_of_range_fails(params, field, value):
    broken = [dict(c) for c in CHANNELS]
    broken[2][field] = value
    with pytest.raises((ValueError, KeyError)):
        rows.model_rows(params, broken)


@pytest.mark.parametrize("key", ["c1_f", "pump_gain_ratio", "cmp_moment_cs", "divider_fmax_hz", "vco_hz_b15_k0", "ref_hz"])
def test_missing_parameter_fails(params, key):
    del params[key]
    with pytest.raises(KeyError, match=key):
        rows.model_rows(params, CHANNELS)


def test_missing_temperature_fails_only_with_noise(params):
    del params["temp_c"]
    rows.model_rows(params, CHANNELS)
    with pytest.raises(KeyError, match="temp_c"):
        rows.model_rows(params, CHANNELS, read_sources(NOISE))


# SEQUENCER SETTLE TIMES
def test_switch_step_placement(params):
    quiet = dict(params, pump_fixed_c=0.0, cp_leak_a=0.0)
    for (q, s), states in {(20, 1): 0.5, (4, 1): 0.5, (4, 0): 0.0, (20, 8): 0.0, (6, 2): 0.0}.items():
        channel = {"q": q, "s": s, "nint": 17, "band": 5, "code": 28}
        gain = rows.local_gains(params, 5)["low_gain"]
        fast, _ = rows.build(quiet, channel, gain)
        slow, _ = rows.build(quiet, channel, gain, gated=False)
        assert rows.switch_step(quiet, channel, fast, slow) == pytest.approx(states / q / fast.fvco, abs=1e-18)


def test_switch_step_fixed_charge(params):
    channel = {"q": 4, "s": 0, "nint": 17, "band": 5, "code": 28}
    gain = rows.local_gains(params, 5)["low_gain"]
    charged = dict(params, pump_fixed_c=4.1e-15, cp_leak_a=0.0)
    fast, _ = rows.build(charged, channel, gain)
    slow, _ = rows.build(charged, channel, gain, gated=False)
    lsb = params["pump_lsb_a"] * params["pump_gain_ratio"]
    expected = 4.1e-15 * (1 / (7 * lsb) - 1 / (28 * lsb))
    assert rows.switch_step(charged, channel, fast, slow) == pytest.approx(expected, rel=1e-9, abs=0)
    flipped = dict(charged, pump_fixed_c=-4.1e-15)
    assert rows.switch_step(flipped, channel, fast, slow) == pytest.approx(expected, rel=1e-9, abs=0)


def test_switch_step_leak(params):
    channel = {"q": 4, "s": 0, "nint": 17, "band": 5, "code": 30}
    gain = rows.local_gains(params, 5)["low_gain"]
    leaking = dict(params, pump_fixed_c=0.0, cp_leak_a=2e-9)
    fast, _ = rows.build(leaking, channel, gain)
    slow, _ = rows.build(leaking, channel, gain, gated=False)
    lsb = params["pump_lsb_a"] * params["pump_gain_ratio"]
    expected = 2e-9 * abs(10e-9 / (7 * lsb) - 40e-9 / (30 * lsb))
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
channel s=1 q=4 nint=17 band=5 gain=98 code=28 lock_us=21.0 error_ppm=3.1 vctrl_v=0.82 assertions=0
channel s=7 q=10 nint=17 band=7 gain=97 code=71 lock_us=22.0 error_ppm=-2.0 vctrl_v=0.91 assertions=0
channel s=1 q=20 nint=17 band=4 gain=99 code=136 lock_us=-1 error_ppm=1.2 vctrl_v=0.77 assertions=1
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
])
def test_parse_channels_garbled(text):
    with pytest.raises(ValueError):
        rows.parse_channels(text)


def test_command(tmp_path, capsys):
    channels = tmp_path / "channels.txt"
    channels.write_text(LINES)
    plot = tmp_path / "phase_noise.png"
    rows.main([str(PROVISIONAL), str(channels), "--noise", str(NOISE), "--plot", str(plot)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bw_q20_khz"]) == pytest.approx(rows.model_rows(read_params(PROVISIONAL), CHANNELS)["bw_q20_khz"], rel=1e-5, abs=0)
    assert "jitter_ps" in printed
    assert plot.stat().st_size > 1000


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
