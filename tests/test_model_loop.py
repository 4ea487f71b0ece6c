import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.loop import Loop  # noqa: E402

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
