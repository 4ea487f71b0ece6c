import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from model import replay, rn_run, rows  # noqa: E402
from model.params import parse_params  # noqa: E402
from test_rn_run import params_text  # noqa: E402

# Straight lines: band B at 1600 + 20 B MHz at 0.85 V, -50 MHz/V, taps at 0.45, 0.85 and 1.25 V.
STRAIGHT = parse_params(params_text())


def straight_frequencies():
    curves = [rows.band_curve(STRAIGHT, band) for band in range(16)]
    return replay.tap_frequencies(STRAIGHT, curves)


# CHANNELS
def test_legal_channels():
    assert [len(replay.legal_channels(q)) for q in (4, 10, 20)] == [4, 9, 17]
    assert replay.legal_channels(4) == [(0, 4), (1, 4), (2, 4), (3, 4)]
    assert len(replay.all_channels()) == 174
    assert max(s / q for s, q in replay.all_channels()) == 0.8


# COUNTS AND TRIM
def test_counts_either_side_of_the_fraction():
    assert replay.counts(1725e6, 128, 1e8) == (2208,)
    assert replay.counts(1720e6, 128, 1e8) == (2201, 2202)


@pytest.mark.parametrize("modulus, gain, code", [
    (341, 98, 175),      # 1/20 at the nominal gain, the reset value's own case
    (69, 100, 35), (69, 102, 34), (69, 106, 33),
    (341, 20, 255),      # clamped at the top
    (68, 400, 9),
])
def test_trim_code_known_answers(modulus, gain, code):
    assert replay.trim_code(modulus, gain, trim_a=805) == code


def test_trim_code_rounds_to_the_nearest():
    # 805 x 16 / (16 x 161) = 5 exactly, so a hair either side rounds back to 5
    assert replay.trim_code(16, 161, trim_a=805) == 5
    assert replay.trim_code(16, 2 * 161, trim_a=805) == 3       # 2.5 rounds up


# BAND SEARCH AND GAIN
# At 1/4 the target is 1725 MHz: band 6 (1720 MHz) is 5 MHz low and band 7 15 MHz high, so
# band 6 is kept. The taps 0.8 V apart give 320 x 40 MHz / 100 MHz = 128 counts exactly, and
# the code is (669 x 69 + 128 x 8) // (128 x 16) = 23, and with A = 805 it is 27.
def test_replay_of_a_known_channel():
    outcomes = replay.replay_channel(straight_frequencies(), 1, 4, trim_a=669)
    assert {band for band, _ in outcomes} == {6}
    assert {code for _, code in outcomes} == {23}
    assert replay.replay_channel(straight_frequencies(), 1, 4, trim_a=805) == {(6, 27)}


def test_replay_picks_the_nearer_band_either_side():
    # 1/20 (1705 MHz) lies 5 MHz above band 5 and 15 MHz below band 6; 3/20 (1715 MHz) the reverse
    assert {band for band, _ in replay.replay_channel(straight_frequencies(), 1, 20)} == {5}
    assert {band for band, _ in replay.replay_channel(straight_frequencies(), 3, 20)} == {6}


def test_replay_without_gain_gives_no_outcome():
    frequencies = {key: (1600e6 + 20e6 * key[0]) for key in straight_frequencies()}
    assert replay.replay_channel(frequencies, 1, 4) == set()


def test_replay_agrees_with_the_models(tmp_path):
    path = tmp_path / "params_straight.txt"
    path.write_text(params_text())
    channels = [(1, 4), (3, 20), (7, 10)]
    results = rn_run.run_channels(path, channels, tmp_path)
    replayed = {channel: replay.replay_channel(straight_frequencies(), *channel) for channel in channels}
    assert replay.mismatches(replayed, results) == []
    changed = [dict(result, code=result["code"] + 5) for result in results]
    assert [(c["s"], c["q"]) for c in replay.mismatches(replayed, changed)] == channels


def test_mismatch_of_a_channel_not_replayed_fails():
    with pytest.raises(replay.ReplayError):
        replay.mismatches({}, [{"s": 1, "q": 4, "band": 6, "code": 34}])


# LOCK POINT
def test_lock_point_on_a_line():
    curve = rows.band_curve(STRAIGHT, 6)
    assert replay.lock_point(curve, 1725e6, (0.05, 1.75), 0.85) == pytest.approx(0.75, abs=1e-9)
    assert replay.lock_point(curve, 1900e6, (0.05, 1.75), 0.85) is None


def test_lock_point_skips_the_rising_side_of_a_turnover():
    # a peak at 0.4 V: the curve meets 1745 MHz on both sides, and only the falling side holds
    control = [0.05, 0.2, 0.4, 0.55, 0.85, 1.3, 1.75]
    frequency = [1735e6, 1745e6, 1750e6, 1745e6, 1730e6, 1705e6, 1690e6]
    curve = rows.MonotoneCurve(control, frequency)
    found = replay.lock_point(curve, 1745e6, (0.05, 1.75), 0.1)
    assert found == pytest.approx(0.55, abs=1e-6)
    assert curve.deriv()(found) < 0


def test_grid_levels_must_run_without_a_gap():
    params = dict(STRAIGHT)
    del params["vco_ctrl_v_k4"]
    with pytest.raises(KeyError, match="vco_ctrl_v_k5"):
        rows.grid_levels(params)
    params = dict(STRAIGHT, vco_ctrl_v_k3=0.3)
    with pytest.raises(ValueError, match="rise"):
        rows.grid_levels(params)


def test_wells_are_held_beyond_their_levels():
    low, high = STRAIGHT["cwell_low_f"], STRAIGHT["cwell_high_f"]
    assert rows.well_capacitance(STRAIGHT, 0.05) == pytest.approx(low)
    assert rows.well_capacitance(STRAIGHT, 1.75) == pytest.approx(high)
    assert rows.well_capacitance(STRAIGHT, 0.85) == pytest.approx((low + high) / 2)
    assert np.isfinite(rows.gain_at(STRAIGHT, 3, 0.1)["kvco"])


def test_trim_constant_is_the_register_reset():
    for name in ("lisfrac_ctrl.sv", "lisfrac_regs.sv"):
        text = (ROOT / "rtl" / name).read_text()
        assert len(re.findall(r"TRIM_A_RESET = 12'd(\d+)", text)) == 1, name
        assert f"TRIM_A_RESET = 12'd{replay.TRIM_A}" in text, name
