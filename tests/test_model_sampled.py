import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.sampled import Filter, SampledLoop, expm, frequency_step, third_order  # noqa: E402

KVCO = -53.2e6
FVCO = 1.705e9
REFERENCE = 1e8
LANDED = Filter(36.6e3, 54.5e-12, 2.2e-12, 47.6e3, 0.15e-12 + 0.5e-12)


def capacitor_loop(gain, capacitance=60e-12, period=200e-9, kvco=KVCO):
    matrix = np.array([[0, -kvco / FVCO], [0, 0]])
    return SampledLoop(matrix, [0, 1 / capacitance], gain, period, kvco, FVCO)


def series_loop(gain, resistance=36.6e3, capacitance=60e-12, period=200e-9):
    """R and C in series: a charge lifts vctrl by Q R for an instant, so the lag jumps."""
    matrix = np.array([[0, -KVCO / FVCO], [0, 0]])
    inject = [-KVCO / FVCO * resistance, 1 / capacitance]
    return SampledLoop(matrix, inject, gain, period, KVCO, FVCO)


# MATRIX EXPONENTIAL
def test_expm_against_eigenvectors():
    matrix = np.array([[0.3, 2.0, 0.1], [-1.5, -0.7, 0.4], [0.2, 0.0, -3.0]]) * 7
    values, vectors = np.linalg.eig(matrix)
    expected = np.real(vectors @ np.diag(np.exp(values)) @ np.linalg.inv(vectors))
    assert np.allclose(expm(matrix), expected, rtol=1e-12, atol=1e-12)


def test_expm_rotation_jordan_and_stiff():
    angle = 2.5
    rotation = expm([[0, angle], [-angle, 0]])
    assert np.allclose(rotation, [[np.cos(angle), np.sin(angle)], [-np.sin(angle), np.cos(angle)]], atol=1e-14)
    assert np.allclose(expm([[0, 3.0], [0, 0]]), [[1, 3.0], [0, 1]], atol=1e-15)
    stiff = expm(np.diag([-1e4, -1.0, 0.5]))
    assert np.allclose(np.diag(stiff), np.exp([-1e4, -1.0, 0.5]), rtol=1e-10, atol=1e-300)
    assert np.array_equal(expm(np.zeros((2, 2))), np.eye(2))


@pytest.mark.parametrize("matrix", [np.ones((2, 3)), [[0, np.nan], [0, 0]], np.ones(3)])
def test_expm_garbled(matrix):
    with pytest.raises(ValueError):
        expm(matrix)


# KNOWN SAMPLED LOOPS
def test_capacitor_loop_closed_form():
    # L = -K / (4 sin^2(wT/2)) with K = gain |Kvco| T / (fvco C): real and negative, no margin
    loop = capacitor_loop(gain=400e-6)
    k = loop.gain * abs(KVCO) * loop.period / (FVCO * 60e-12)
    angle = 2 * np.pi * np.array([1e4, 2e5, 1e6, 2.4e6]) * loop.period
    assert np.allclose(loop.open_loop(angle / (2 * np.pi * loop.period)), -k / (4 * np.sin(angle / 2) ** 2), rtol=1e-9)
    crossing = 2 * np.arcsin(np.sqrt(k) / 2) / (2 * np.pi * loop.period)
    assert loop.bandwidth() == pytest.approx(crossing, rel=1e-9, abs=0)
    assert abs(loop.phase_margin()) < 1e-6
    assert np.allclose(np.abs(loop.closed_poles()), 1, atol=1e-7)


def test_series_loop_closed_form():
    loop = series_loop(gain=300e-6)
    jump = -KVCO / FVCO * 36.6e3
    ramp = -KVCO / FVCO * loop.period / 60e-12
    freq = np.array([3e4, 3e5, 1.1e6])
    z = np.exp(2j * np.pi * freq * loop.period)
    expected = loop.gain * (jump / (z - 1) + ramp * z / (z - 1) ** 2)
    assert np.allclose(loop.open_loop(freq), expected, rtol=1e-9)

    # (z - 1)^2 + gain jump (z - 1) + gain ramp z = 0
    poles = np.roots([1, loop.gain * (jump + ramp) - 2, 1 - loop.gain * jump])
    assert np.allclose(np.sort_complex(loop.closed_poles()), np.sort_complex(poles), atol=1e-9)
    assert np.all(np.abs(poles) < 1)
    assert 0 < loop.phase_margin() < 90


def test_third_order_reduces_to_series_loop():
    # tiny C2 and C3 and a small R3 leave R1 and C1 alone
    small = Filter(36.6e3, 60e-12, 1e-16, 1.0, 1e-16)
    loop = SampledLoop.build(small, KVCO, FVCO, 300e-6, 200e-9)
    reference = series_loop(gain=300e-6, capacitance=60e-12 + 2e-16)
    assert loop.bandwidth() == pytest.approx(reference.bandwidth(), rel=1e-4, abs=0)
    assert loop.phase_margin() == pytest.approx(reference.phase_margin(), abs=0.01)


def test_continuous_limit():
    # with the mean current held, L(e^jwT) tends to I P(jw). The lag and its slope start at
    # zero after a charge, so the gap falls much faster than T (no T/2 delay).
    current = 2e-3
    gaps = []
    for period in (40e-9, 4e-9, 4e-10):
        loop = SampledLoop.build(LANDED, KVCO, FVCO, current * period, period)
        ratio = loop.open_loop(400e3)[0] / (current * loop.continuous(400e3)[0])
        gaps.append(abs(ratio - 1))
    assert gaps[-1] < 1e-10
    assert gaps[0] / gaps[1] > 100
    assert gaps[0] > 1e-6


def test_sign_of_kvco():
    stable = SampledLoop.build(LANDED, KVCO, FVCO, 0.73 * 136 * 4e-6, 200e-9)
    flipped = SampledLoop.build(LANDED, -KVCO, FVCO, 0.73 * 136 * 4e-6, 200e-9)
    assert np.max(np.abs(stable.closed_poles())) < 1
    assert np.max(np.abs(flipped.closed_poles())) > 1
    with pytest.raises(ValueError, match="unstable"):
        flipped.settle_time(frequency_step(0.45))

    # a lagging divider takes charge off cp, so vctrl falls and the VCO speeds up
    times, states = stable.response([100e-12, 0, 0, 0], 1, points=8)
    assert states[0, 0] == pytest.approx(100e-12, rel=1e-6, abs=0)
    assert states[1, 2] < 0 and states[-1, 3] < 0
    assert stable.frequency_ppm(states[-1]) > 0


# FILTER
def test_impedance_against_state_space():
    matrix, inject = third_order(LANDED, KVCO, FVCO)
    freq = np.array([1e3, 8e4, 5e6, 4e7])
    s = 2j * np.pi * freq
    filter_part = matrix[1:, 1:]
    solved = [np.linalg.solve(x * np.eye(3) - filter_part, inject[1:])[-1] for x in s]
    assert np.allclose(LANDED.impedance(freq), solved, rtol=1e-10)
    total = LANDED.c1 + LANDED.c2 + LANDED.c3
    assert LANDED.impedance(10.0) == pytest.approx(1 / (2j * np.pi * 10.0 * total), rel=1e-3, abs=0)


def test_impedance_at_the_comparison_rate():
    # the plan's spur budget takes |Z| near 8.7 kOhm at 5 MHz with 0.56 pF on vctrl
    plan = Filter(36.6e3, 54.5e-12, 2.2e-12, 47.6e3, 0.56e-12)
    assert abs(plan.impedance(5e6)) == pytest.approx(8.7e3, rel=0.02, abs=0)


def test_charge_shares_over_every_capacitor():
    loop = SampledLoop.build(LANDED, KVCO, FVCO, 1e-9, 200e-9)
    state = expm(loop.matrix * 20e-6) @ (1e-13 * loop.inject)
    total = LANDED.c1 + LANDED.c2 + LANDED.c3
    assert np.allclose(state[1:], 1e-13 / total, rtol=1e-6)


@pytest.mark.parametrize("field", ["r1", "c1", "c2", "r3", "c3"])
def test_filter_garbled(field):
    values = dict(r1=1.0, c1=1.0, c2=1.0, r3=1.0, c3=1.0)
    for bad in (0.0, -1.0, np.nan):
        with pytest.raises(ValueError, match=field):
            Filter(**{**values, field: bad})


def test_loop_garbled():
    with pytest.raises(ValueError):
        SampledLoop.build(LANDED, 0.0, FVCO, 1e-4, 2e-7)
    with pytest.raises(ValueError):
        SampledLoop.build(LANDED, KVCO, FVCO, -1e-4, 2e-7)
    with pytest.raises(ValueError):
        SampledLoop(np.zeros((4, 4)), np.zeros(3), 1e-4, 2e-7, KVCO, FVCO)
    with pytest.raises(ValueError, match="unity"):
        SampledLoop.build(LANDED, KVCO, FVCO, 1e-12, 2e-7).bandwidth()


# DESIGN REVIEW FIGURES
@pytest.mark.parametrize("q, code, nint", [(4, 28, 17.25), (10, 71, 17.7), (20, 136, 17.05)])
@pytest.mark.parametrize("wells", [0.23e-12, 0.75e-12])
def test_review_bandwidth_figures(q, code, nint, wells):
    # the design review, R15: 455 to 477 kHz and 53 to 63 deg at 53.2 MHz/V with code x 4 uA
    landed = Filter(36.6e3, 54.5e-12, 2.2e-12, 47.6e3, 0.15e-12 + wells)
    loop = SampledLoop.build(landed, KVCO, nint * REFERENCE, code * 4e-6, q / REFERENCE)
    assert 445e3 < loop.bandwidth() < 485e3
    assert 53 < loop.phase_margin() < 64


def test_review_gated_settling():
    # the design review, R18: q = 20 gated from 0.6 step low is within 20 ppm at 9.8 us
    loop = SampledLoop.build(LANDED, KVCO, 17.05 * REFERENCE, 0.73 * 136 * 4e-6, 20 / REFERENCE)
    assert loop.settle_time(frequency_step(-0.45)) == pytest.approx(9.8e-6, rel=0.05, abs=0)


def test_sampling_beats_half_period_delay():
    # the plan: a T/2 delay on the continuous loop is about 10 deg pessimistic at q = 20
    loop = SampledLoop.build(LANDED, KVCO, 17.05 * REFERENCE, 136 * 4e-6, 20 / REFERENCE)
    freq = np.geomspace(1e5, 2e6, 40001)
    delayed = loop.gain / loop.period * loop.continuous(freq) * np.exp(-1j * np.pi * freq * loop.period)
    crossing = np.argmin(np.abs(np.abs(delayed) - 1))
    pessimism = loop.phase_margin() - np.degrees(np.angle(-delayed[crossing]))
    assert 8 < pessimism < 16


# STEP RESPONSE
def test_response_at_comparisons_follows_closed_poles():
    loop = SampledLoop.build(LANDED, KVCO, FVCO, 0.73 * 136 * 4e-6, 200e-9)
    start = np.array([50e-12, 0.01, -0.02, 0.03])
    times, states = loop.response(start, 6, points=4)
    update = loop.transition @ (np.eye(4) - loop.gain * np.outer(loop.inject, loop.output))
    expected = start
    for n in range(6):
        assert times[4 * n] == pytest.approx(n * loop.period, rel=1e-6, abs=0)
        assert np.allclose(states[4 * n], expected, rtol=1e-12, atol=1e-18)
        expected = update @ expected
    assert np.all(np.diff(times) > 0)


def test_settle_time_known_decay():
    # loop left almost open with vctrl decaying on its own: 20 ppm at tau ln(E0 / 20 ppm)
    tau = 1e-6
    kvco = -50e6
    matrix = np.array([[-1 / tau, -kvco / FVCO], [0, -1 / tau]])
    loop = SampledLoop(matrix, [0, 1.0], 1e-15, 10e-9, kvco, FVCO)
    start = np.array([0.0, 0.1])
    first = abs(kvco) * 0.1 / FVCO * 1e6
    expected = tau * np.log(first / 20)
    assert expected <= loop.settle_time(start, 20, points=10) < expected + 1e-9
    assert loop.settle_time(start, 2 * first) == 0.0
    with pytest.raises(ValueError, match="not settled"):
        loop.settle_time(start, 20, spans=2)
    with pytest.raises(ValueError):
        loop.settle_time(start, 0.0)
    with pytest.raises(ValueError):
        loop.settle_time([0.0, 0.1, 0.2], 20)


def test_frequency_step():
    assert list(frequency_step(0.45)) == [0.0, 0.45, 0.45, 0.45]
