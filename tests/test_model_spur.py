import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import spur  # noqa: E402
from model.sampled import Filter, SampledLoop  # noqa: E402

PERIOD = 200e-9
FVCO = 1.705e9
LANDED = Filter(36.6e3, 54.5e-12, 2.2e-12, 47.6e3, 0.65e-12)


def samples(points=200001):
    return np.linspace(0, PERIOD, points)


# FUNDAMENTALS
@pytest.mark.parametrize("phase", [0.0, 0.7, -2.0])
def test_fundamental_of_a_sinusoid(phase):
    times = samples()
    current = 3e-7 * np.cos(2 * np.pi * times / PERIOD + phase) + 1e-6
    c1 = spur.fundamental(times, current, PERIOD)
    assert 2 * abs(c1) == pytest.approx(3e-7, rel=1e-6, abs=0)
    assert np.angle(c1) == pytest.approx(phase, abs=1e-6)


def test_sawtooth_of_a_balanced_leak():
    # leak all period, its charge taken back by a 1 ns pulse at the comparison: peak 2 x leak
    leak = 2e-9
    times = samples()
    current = np.full(times.shape, leak)
    pulse = times < 1e-9
    current[pulse] -= leak * PERIOD / 1e-9
    numeric = spur.fundamental(times, current, PERIOD)
    assert 2 * abs(numeric) == pytest.approx(2 * leak, rel=1e-3, abs=0)
    model = spur.gated_current(charge=0.0, moment=0.0, leak=leak, gain=1.0, period=PERIOD)
    assert 2 * abs(model) == pytest.approx(2 * leak, rel=1e-3, abs=0)
    assert model.real == pytest.approx(-leak, rel=1e-3, abs=0)


def test_moment_of_a_zero_charge_pulse():
    # +Q for 0.3 ns then -Q for 0.3 ns: no net charge, moment -Q x 0.3 ns
    width, charge = 0.3e-9, 10e-15
    times = samples(2000001)
    current = np.zeros(times.shape)
    current[times < width] = charge / width
    current[(times >= width) & (times < 2 * width)] = -charge / width
    moment = np.trapezoid(times * current, times)
    assert moment == pytest.approx(-charge * width, rel=1e-3, abs=0)
    numeric = spur.fundamental(times, current, PERIOD)
    model = spur.gated_current(charge=0.0, moment=moment, leak=0.0, gain=1e6, period=PERIOD)
    assert model.imag == pytest.approx(numeric.imag, rel=1e-3, abs=0)
    assert abs(model - numeric) < 0.03 * abs(numeric)       # second moment left out
    assert model.imag > 0          # a late sink after an early source leads by 90 deg


def test_static_lag_pulse_moment():
    # 40 fC at the reference edge taken back by the sink for its static lag of 100 ps
    charge, gain = 40e-15, 400e-6
    lag = spur.static_lag(charge, 0.0, gain, PERIOD)
    times = samples(2000001)
    current = np.zeros(times.shape)
    current[times < 20e-12] = charge / 20e-12
    current[times < lag] -= gain
    numeric = spur.fundamental(times, current, PERIOD)
    model = spur.gated_current(charge=charge, moment=charge * 10e-12, leak=0.0, gain=gain, period=PERIOD)
    assert model.imag == pytest.approx(numeric.imag, rel=0.02, abs=0)


def test_static_lag_sign_and_size():
    # charge that raises cp needs a lagging divider, whose sink takes it back
    assert spur.static_lag(4e-15, 0.0, 400e-6, PERIOD) == pytest.approx(10e-12, rel=1e-6, abs=0)
    assert spur.static_lag(0.0, 1e-9, 400e-6, PERIOD) == pytest.approx(0.5e-12, rel=1e-6, abs=0)
    assert spur.static_lag(-4e-15, 0.0, 400e-6, PERIOD) < 0


def test_ungated_ramp_fundamental():
    q, gain = 20, 17.5e-6
    charges = spur.ungated_charges(gain, q, 1, FVCO)
    assert abs(charges.sum()) < 1e-12 * np.abs(charges).max()
    c1 = spur.impulse_fundamental(charges, np.arange(q) * 10e-9, q * 10e-9)
    expected = gain / (q * FVCO) / (q * 10e-9) * q / (2 * np.sin(np.pi / q))
    assert abs(c1) == pytest.approx(expected, rel=1e-9, abs=0)
    assert sorted(spur.ungated_charges(gain, 10, 7, FVCO)) == pytest.approx(sorted(spur.ungated_charges(gain, 10, 1, FVCO)), rel=1e-6, abs=0)


@pytest.mark.parametrize("q, s", [(20, 0), (4, 4), (4, 5)])
def test_ungated_ramp_garbled(q, s):
    with pytest.raises(ValueError):
        spur.ungated_charges(1e-5, q, s, FVCO)


def test_fundamental_garbled():
    times = samples(101)
    with pytest.raises(ValueError):
        spur.fundamental(times, np.zeros(100), PERIOD)
    with pytest.raises(ValueError):
        spur.fundamental(times, np.full(101, np.nan), PERIOD)
    with pytest.raises(ValueError):
        spur.fundamental(times[::-1], np.zeros(101), PERIOD)
    with pytest.raises(ValueError):
        spur.fundamental(times, np.zeros(101), 2 * PERIOD)
    with pytest.raises(ValueError):
        spur.gated_current(np.nan, 0.0, 0.0, 1e-4, PERIOD)
    with pytest.raises(ValueError):
        spur.gated_current(0.0, 0.0, 1e-9, 0.0, PERIOD)


# SPUR AT THE LO
def test_spur_through_a_known_impedance():
    # 1 uA peak through 10 kOhm is 10 mV, 0.5 MHz at 50 MHz/V, index 0.1 at 5 MHz: -26 dBc, -32 at the LO
    assert spur.spur_dbc(0.5e-6, 10e3, -50e6, 5e6) == pytest.approx(20 * np.log10(0.05) - 20 * np.log10(2), abs=1e-9)
    assert spur.spur_dbc(0.5e-6, 10e3, -50e6, 5e6) == pytest.approx(-32.04, abs=0.01)
    assert spur.spur_dbc(1e-6, 10e3, -50e6, 5e6) - spur.spur_dbc(0.5e-6, 10e3, -50e6, 5e6) == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(0.5e-6, 10e3j, 50e6, 5e6) == spur.spur_dbc(0.5e-6, -10e3, -50e6, 5e6)
    with pytest.raises(ValueError):
        spur.spur_dbc(0.0, 10e3, -50e6, 5e6)


def test_plan_spur_budget():
    # the plan: 0.6 uA of fundamental and 8.7 kOhm give 5.5 mV at vctrl, about -40 dBc at 38 MHz/V
    assert spur.spur_dbc(0.3e-6, 8.7e3, -38e6, 5e6) == pytest.approx(-40, abs=0.6)


def test_gated_spur_from_the_leak():
    loop = SampledLoop.build(LANDED, -53e6, FVCO, 0.73 * 136 * 4e-6, PERIOD)
    dbc = spur.gated_spur(loop, LANDED, 4.1e-15, 0.0, 1e-9)
    by_hand = spur.spur_dbc(1e-9, abs(LANDED.impedance(5e6)), -53e6, 5e6)
    assert dbc == pytest.approx(by_hand, abs=0.01)
    assert spur.gated_spur(loop, LANDED, 4.1e-15, 0.0, 2e-9) == pytest.approx(dbc + 6.02, abs=0.01)


def test_ungated_spur_is_the_ramp_reduced_by_the_loop():
    slow = SampledLoop.build(LANDED, -53e6, FVCO, 0.73 * 6 * 4e-6, 10e-9)
    dbc = spur.ungated_spur(slow, LANDED, 20, 1)
    charges = spur.ungated_charges(slow.gain, 20, 1, FVCO)
    open_current = spur.impulse_fundamental(charges, np.arange(20) * 10e-9, PERIOD)
    open_dbc = spur.spur_dbc(open_current, LANDED.impedance(5e6), -53e6, 5e6)
    assert -45 < dbc < -35
    assert abs(dbc - open_dbc) < 1.0
    assert dbc != open_dbc
