import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from common import BenchError  # noqa: E402
from blocks.filter_bias import drift_rate, load_wave, settle_time, startup_ok  # noqa: E402

CASES = ROOT / "tests" / "cases"
TAU = 100e-9
STEP = 1e-6


def exponential_step(start, final, tau=TAU, spacing=1e-9, stop=4e-6):
    time = np.arange(0, stop, spacing)
    value = np.where(time < STEP, start, final + (start - final) * np.exp(-(time - STEP) / tau))
    return time, value


# SETTLING
def test_settle_known_answer_from_file():
    time, value = load_wave(CASES / "filter_bias_settle_tau100ns.dat")
    expected = TAU * math.log(0.8 / 1e-3)
    assert settle_time(time, value, STEP) == pytest.approx(expected, rel=0.01)


def test_settle_scales_with_tau():
    fast = settle_time(*exponential_step(0.45, 1.25, tau=TAU), STEP)
    slow = settle_time(*exponential_step(0.45, 1.25, tau=2 * TAU), STEP)
    assert slow / fast == pytest.approx(2.0, rel=0.01)


def test_settle_falling_step_equals_rising():
    rising = settle_time(*exponential_step(0.45, 1.25), STEP)
    falling = settle_time(*exponential_step(1.25, 0.45), STEP)
    assert falling == pytest.approx(rising, rel=0.01)


def test_settle_counts_a_late_excursion():
    time, value = exponential_step(0.45, 1.25)
    value = value.copy()
    value[(time > 2.5e-6) & (time < 2.6e-6)] += 5e-3
    assert settle_time(time, value, STEP) == pytest.approx(1.6e-6, abs=2e-9)


def test_settle_without_a_step_fails():
    time = np.arange(0, 4e-6, 1e-9)
    with pytest.raises(BenchError):
        settle_time(time, np.full(time.size, 1.25), STEP)


def test_settle_still_moving_fails():
    with pytest.raises(BenchError):
        settle_time(*exponential_step(0.45, 1.25, tau=2e-6), STEP)


def test_settle_step_outside_record_fails():
    time, value = exponential_step(0.45, 1.25)
    with pytest.raises(BenchError):
        settle_time(time, value, 3.9e-6)


def test_settle_nan_fails():
    time, value = exponential_step(0.45, 1.25)
    value = value.copy()
    value[100] = np.nan
    with pytest.raises(BenchError):
        settle_time(time, value, STEP)


# DRIFT
def ramp(slope_mv_per_us):
    time = np.arange(0, 8e-6, 5e-9)
    return time, 0.85 + slope_mv_per_us * 1e3 * time


def test_drift_known_slope():
    assert drift_rate(*ramp(0.5), (2.5e-6, 7.5e-6)) == pytest.approx(0.5, rel=1e-6)


def test_drift_sign_ignored_and_scaled():
    assert drift_rate(*ramp(-0.5), (2.5e-6, 7.5e-6)) == pytest.approx(0.5, rel=1e-6)
    assert drift_rate(*ramp(1.0), (2.5e-6, 7.5e-6)) == pytest.approx(1.0, rel=1e-6)


def test_drift_ignores_what_lies_before_the_window():
    time, value = ramp(0.2)
    value = value + np.where(time < 2e-6, 0.1, 0.0)
    assert drift_rate(time, value, (2.5e-6, 7.5e-6)) == pytest.approx(0.2, rel=1e-6)


def test_drift_window_outside_record_fails():
    with pytest.raises(BenchError):
        drift_rate(*ramp(0.5), (2.5e-6, 9e-6))


def test_drift_nan_fails():
    time, value = ramp(0.5)
    value[5] = np.nan
    with pytest.raises(BenchError):
        drift_rate(time, value, (2.5e-6, 7.5e-6))


# START-UP
def test_startup_within_and_outside_tolerance():
    assert startup_ok(20.4e-6, 20.5e-6) == 1
    assert startup_ok(10e-6, 20.5e-6) == 0
    assert startup_ok(41e-6, 20.5e-6) == 0


def test_startup_without_nominal_fails():
    with pytest.raises(BenchError):
        startup_ok(20e-6, float("nan"))


# WAVEFORM FILES
def test_missing_wave_fails(tmp_path):
    with pytest.raises(BenchError):
        load_wave(tmp_path / "none.dat")


def test_garbled_wave_fails():
    with pytest.raises(BenchError):
        load_wave(CASES / "filter_bias_garbled.dat")
