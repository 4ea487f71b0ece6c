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


# FIGURE PARSING
def test_measure_lines_are_read_with_their_window():
    text = "vctrl_mean          =  8.4e-01 from=  2.7e-08 to=  4.5e-08\nfrequency = 1.7e9\n"
    assert common.parse_figures(text) == {"vctrl_mean": 0.84, "frequency": 1.7e9}


def test_garbled_figure_is_not_read():
    assert common.parse_figures("frequency = 1.7e9 GHz\nwidth = x\n") == {}
