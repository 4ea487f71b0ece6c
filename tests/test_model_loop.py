import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.loop import Loop, PumpCurve, SampledLoop  # noqa: E402

TT = dict(r1=36.6e3, c1=54.5e-12, c2=2.2e-12, r3=47.6e3, c3=0.56e-12,
          pump=96e-6, compare=40e-9, kvco=-54.2e6, fvco=1.725e9)


def second_order(kvco):
    """C2 and C3 so small and R3 so low that only the R1-C1 branch is left."""
    return Loop(r1=36.6e3, c1=54.5e-12, c2=1e-18, r3=1.0, c3=1e-18,
                pump=96e-6, compare=40e-9, kvco=kvco, fvco=1.725e9)


# MODES
@pytest.mark.parametrize("kvco", [-54.2e6, 54.2e6])
def test_second_order_limit(kvco):
    loop = second_order(kvco)
    gain = loop.pump * abs(kvco) / (loop.compare * loop.fvco)
    wn2, two_zeta_wn = gain / loop.c1, gain * loop.r1
    values = np.linalg.eigvals(loop.matrix())
    slow = sorted(values, key=abs)[:2]
    expected = np.roots([1, two_zeta_wn, wn2])
    assert sorted(np.real(slow)) == pytest.approx(sorted(np.real(expected)), rel=1e-3)
    assert sorted(np.abs(np.imag(slow))) == pytest.approx(sorted(np.abs(np.imag(expected))), rel=1e-3, abs=1)


@pytest.mark.parametrize("kvco", [-54.2e6, 54.2e6])
def test_lag_decays_for_either_gain_sign(kvco):
    loop = Loop(**{**TT, "kvco": kvco})
    assert np.all(np.real(np.linalg.eigvals(loop.matrix())) < 0)
    lag = loop.response([50e-12, 0, 0, 0], [0, 30e-6])[:, 0]
    assert lag[0] == pytest.approx(50e-12)
    assert abs(lag[1]) < 1e-14


def test_lag_drives_vctrl_down_for_negative_gain():
    # a lagging divider needs a faster VCO, so vctrl falls when frequency falls with vctrl
    loop = Loop(**TT)
    vctrl = loop.response([50e-12, 0, 0, 0], [20e-9])[0, 3]
    assert vctrl < 0
    assert Loop(**{**TT, "kvco": 54.2e6}).response([50e-12, 0, 0, 0], [20e-9])[0, 3] > 0


# PRESET
def test_fast_preset_leaves_slow_mode_unexcited():
    loop = Loop(**TT)
    index, value, left = loop.slow_mode()
    preset = loop.fast_preset(50e-12)
    assert abs(left @ np.array([50e-12, preset, 0, 0])) < 1e-9 * abs(left[0] * 50e-12)
    assert loop.fast_preset(-50e-12) == pytest.approx(-preset)
    assert value < 0 and abs(value) < min(abs(v) for k, v in enumerate(loop.modes()[0]) if k != index)


def test_preset_removes_slow_tail():
    loop = Loop(**TT)
    plain = loop.response([50e-12, 0, 0, 0], [2e-6])[0, 0]
    preset = loop.response([50e-12, loop.fast_preset(50e-12), 0, 0], [2e-6])[0, 0]
    assert abs(plain) > 2e-12
    assert abs(preset) < 0.2e-12
    assert loop.settled_after([50e-12, loop.fast_preset(50e-12), 0, 0], 0.2e-6, 2, 10e-6) < \
        0.7 * loop.settled_after([50e-12, 0, 0, 0], 0.2e-6, 2, 10e-6)



def test_preset_for_a_slow_pair_is_least_excitation():
    # a weaker pump turns the slow real mode into a slow pair, which one node can't cancel
    loop = Loop(**{**TT, "pump": 53e-6, "kvco": -62.8e6})
    _, value, left = loop.slow_mode()
    assert abs(value.imag) > 0
    preset = loop.fast_preset(30e-12)

    def amplitude(offset):
        return abs(left @ np.array([30e-12, offset, 0, 0]))

    assert amplitude(preset) < amplitude(0.0)
    assert amplitude(preset) <= min(amplitude(1.1 * preset), amplitude(0.9 * preset))
    assert loop.fast_preset(-30e-12) == pytest.approx(-preset)

# SETTLING
def test_settled_after_orders_limits_and_lags():
    loop = Loop(**TT)
    start = [50e-12, loop.fast_preset(50e-12), 0, 0]
    loose = loop.settled_after(start, 0.2e-6, 20, 10e-6)
    tight = loop.settled_after(start, 0.2e-6, 2, 10e-6)
    assert loose < tight
    assert loop.settled_after([200e-12, 0, 0, 0], 0.2e-6, 8, 10e-6) > \
        loop.settled_after([20e-12, 0, 0, 0], 0.2e-6, 8, 10e-6)


def test_window_error_of_known_lag_step():
    # a lag that falls 1.6 ps over a 0.2 us window is a mean error of 8 ppm
    loop = Loop(**TT)
    times = np.linspace(0, 10e-6, 4000)
    lag = loop.response([50e-12, 0, 0, 0], times)[:, 0]
    end = loop.settled_after([50e-12, 0, 0, 0], 0.2e-6, 8, 10e-6)
    shift = int(round(0.2e-6 / (times[1] - times[0])))
    k = np.searchsorted(times, end)
    assert abs(lag[k - shift] - lag[k]) / 0.2e-6 * 1e6 < 8
    assert abs(lag[k - 1 - shift] - lag[k - 1]) / 0.2e-6 * 1e6 >= 8 * 0.98


def test_unsettled_horizon_fails():
    with pytest.raises(ValueError):
        Loop(**TT).settled_after([50e-12, 0, 0, 0], 0.2e-6, 8, 0.5e-6)


# INPUTS
@pytest.mark.parametrize("name,value", [("c1", 0.0), ("r1", -1.0), ("pump", float("nan")), ("kvco", 0.0)])
def test_garbled_parameters_fail(name, value):
    with pytest.raises(ValueError):
        Loop(**{**TT, name: value})


# SAMPLED PUMP
def linear_pump(current=96e-6, kvco=-54.2e6):
    # the charge that cancels a lag: a lagging divider needs a faster VCO
    return PumpCurve([-1e-9, 1e-9], [np.sign(kvco) * current * -1e-9, np.sign(kvco) * current * 1e-9])


def test_drift_spreads_a_charge_over_the_filter():
    loop = Loop(**TT)
    charge = 20e-15
    state = loop.drift([0, 0, charge / loop.c2, 0], [0, 1e-12, 10e-6])
    total = loop.c1 + loop.c2 + loop.c3
    assert state[0, 2] == pytest.approx(charge / loop.c2)
    held = state[:, 1:] @ np.array([loop.c1, loop.c2, loop.c3])
    assert held == pytest.approx(np.full(3, charge), rel=1e-9)
    assert state[2, 1:] == pytest.approx(np.full(3, charge / total), rel=1e-6)


@pytest.mark.parametrize("kvco", [-54.2e6, 54.2e6])
def test_drift_moves_the_lag_by_the_gain_times_a_held_vctrl(kvco):
    # with every node at 10 mV the VCO runs kvco x 10 mV off for 40 ns
    loop = Loop(**{**TT, "kvco": kvco})
    state = loop.drift([5e-12, 0.01, 0.01, 0.01], [40e-9])[0]
    assert state[0] == pytest.approx(5e-12 - kvco * 0.01 / loop.fvco * 40e-9, rel=1e-9)
    assert state[1:] == pytest.approx([0.01] * 3, rel=1e-9)


@pytest.mark.parametrize("kvco", [-54.2e6, 54.2e6])
def test_sampled_linear_pump_follows_the_averaged_model(kvco):
    loop = Loop(**{**TT, "kvco": kvco})
    times = np.linspace(0, 3e-6, 3001)
    averaged = loop.response([50e-12, 0, 0, 0], times)
    sampled = loop.sampled_response([50e-12, 0, 0, 0], times, linear_pump(kvco=kvco))
    peak = np.max(np.abs(averaged[:, 3]))
    assert np.sign(sampled[300, 3]) == np.sign(averaged[300, 3]) == np.sign(kvco)
    assert np.max(np.abs(sampled[:, 3] - averaged[:, 3])) < 0.25 * peak
    late = loop.sampled_response([50e-12, 0, 0, 0], [20e-6], linear_pump(kvco=kvco))
    assert abs(late[0, 0]) < 0.1e-12


def test_sampled_first_charge_lands_at_time_zero():
    loop = Loop(**TT)
    state = loop.sampled_response([50e-12, 0, 0, 0], [0.0, 39e-9], linear_pump())
    assert state[0, 2] == pytest.approx(-96e-6 * 50e-12 / loop.c2, rel=1e-9)
    held = state[1, 1:] @ np.array([loop.c1, loop.c2, loop.c3])
    assert held == pytest.approx(-96e-6 * 50e-12, rel=1e-9)


def test_sampled_pump_twice_as_strong_moves_vctrl_twice_as_far_at_first():
    loop = Loop(**TT)
    one = loop.sampled_response([50e-12, 0, 0, 0], [20e-9], linear_pump())[0, 3]
    two = loop.sampled_response([50e-12, 0, 0, 0], [20e-9], linear_pump(2 * 96e-6))[0, 3]
    assert two == pytest.approx(2 * one, rel=1e-9)


@pytest.mark.parametrize("lag", [50e-12, -50e-12])
def test_sampled_pump_takes_the_side_of_the_bend_its_lag_lies_on(lag):
    # twice the gain above zero lag: only a lagging start sees it at first
    loop = Loop(**TT)
    bent = SampledLoop(loop, PumpCurve([-1e-9, 0.0, 1e-9], [96e-6 * 1e-9, 0.0, -2 * 96e-6 * 1e-9]))
    plain = SampledLoop(loop, linear_pump())
    ratio = bent.response([lag, 0, 0, 0], [20e-9])[0, 3] / plain.response([lag, 0, 0, 0], [20e-9])[0, 3]
    assert ratio == pytest.approx(2.0 if lag > 0 else 1.0, rel=1e-9)


@pytest.mark.parametrize("start,times", [([50e-12, 0, 0], [0.0]), ([np.nan, 0, 0, 0], [0.0]),
                                         ([50e-12, 0, 0, 0], [-1e-9, 0.0]), ([50e-12, 0, 0, 0], [2e-9, 1e-9]),
                                         ([50e-12, 0, 0, 0], [])])
def test_sampled_response_of_garbled_start_or_times_fails(start, times):
    with pytest.raises(ValueError):
        Loop(**TT).sampled_response(start, times, linear_pump())


def test_sampled_response_fails_without_a_charge():
    with pytest.raises(ValueError):
        Loop(**TT).sampled_response([50e-12, 0, 0, 0], [0.0, 50e-9], lambda lag: float("nan"))


def test_pump_curve_between_and_beyond_its_points():
    curve = PumpCurve([0.0, -20e-12, 300e-12], [0.0, 3e-15, -60e-15])
    assert curve(-10e-12) == pytest.approx(1.5e-15)
    assert curve(150e-12) == pytest.approx(-30e-15)
    assert curve(600e-12) == pytest.approx(-120e-15)
    assert curve(-40e-12) == pytest.approx(6e-15)
    assert curve.slopes() == pytest.approx([-150e-6, -200e-6])


def test_pump_curve_takes_its_points_in_either_order():
    one = PumpCurve([-20e-12, 0.0, 300e-12], [3e-15, 0.0, -60e-15])
    other = PumpCurve([300e-12, 0.0, -20e-12], [-60e-15, 0.0, 3e-15])
    for lag in (-50e-12, -5e-12, 100e-12, 400e-12):
        assert one(lag) == pytest.approx(other(lag))


@pytest.mark.parametrize("lags,charges", [([0.0], [0.0]), ([0.0, 1e-12], [0.0]), ([0.0, np.nan], [0.0, 1e-15]),
                                          ([0.0, 1e-12], [0.0, np.inf]), ([1e-12, 1e-12], [0.0, 1e-15])])
def test_garbled_pump_curve_fails(lags, charges):
    with pytest.raises(ValueError):
        PumpCurve(lags, charges)
