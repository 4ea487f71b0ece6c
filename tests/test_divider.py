import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import edges  # noqa: E402
from common import BenchError  # noqa: E402
from blocks import divider  # noqa: E402

VDD = 1.8
PERIOD = 1e-9
CASES = ROOT / "tests" / "cases"


# SIGNALS

def trapezoid(time, rises, falls, edge=50e-12):
    """Full-swing pulses with linear edges centred on the given crossing times."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / edge + 0.5, 0.0, 1.0)
        down = np.clip((time - fall) / edge + 0.5, 0.0, 1.0)
        value += up - down
    return VDD * value


def clock_and_divider(counts, widths, delay=0.3e-9, start=3):
    """A 1 GHz clock and a divider whose periods hold the given counts and whose pulses the widths."""
    cycles = start + sum(counts) + 3
    time = np.arange(0.0, cycles * PERIOD, PERIOD / 57)
    clock = trapezoid(time, np.arange(cycles) * PERIOD + 0.1e-9, np.arange(cycles) * PERIOD + 0.6e-9)
    launches = start + np.concatenate(([0], np.cumsum(counts)))
    rises = launches * PERIOD + 0.1e-9 + delay
    falls = rises + np.array(list(widths) + [widths[-1]]) * PERIOD
    return time, clock, trapezoid(time, rises, falls), rises


def write_wrdata(path, time, *signals):
    np.savetxt(path, np.column_stack([column for signal in signals for column in (time, signal)]))


# EDGES

def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert edges.crossings(time, value, 0.25) == pytest.approx([0.25])
    assert edges.crossings(time, value, 0.25, rising=False) == pytest.approx([2.75])


def test_counts_known_answer(tmp_path):
    counts = [17, 18, 17, 17, 18]
    time, clock, div, _ = clock_and_divider(counts, [4, 5, 4, 5, 4])
    path = tmp_path / "wave.txt"
    write_wrdata(path, time, clock, div)
    assert list(edges.count_cycles(path, VDD)) == counts


def test_swapped_divider_edge_gives_other_counts(tmp_path):
    counts = [17, 18, 17, 17, 18]
    time, clock, div, _ = clock_and_divider(counts, [4, 5, 4, 5, 4])
    path = tmp_path / "wave.txt"
    write_wrdata(path, time, clock, div)
    assert list(edges.count_cycles(path, VDD, divider_rising=False)) != counts


def test_swapped_signals_fail(tmp_path):
    counts = [17, 18, 17, 17]
    time, clock, div, _ = clock_and_divider(counts, [4, 5, 4, 5])
    path = tmp_path / "wave.txt"
    write_wrdata(path, time, div, clock)
    with pytest.raises(BenchError):
        edges.count_cycles(path, VDD)


def test_half_rate_clock_halves_counts():
    counts = [17, 18]
    time, clock, div, _ = clock_and_divider(counts, [4, 4])
    every_other = edges.crossings(time, clock, VDD / 2)[::2]
    assert list(edges.cycles_per_period(every_other, edges.crossings(time, div, VDD / 2))) != counts


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        edges.count_cycles(tmp_path / "absent.txt", VDD)


def test_garbled_file_fails():
    with pytest.raises(BenchError):
        edges.count_cycles(CASES / "divider_garbled.txt", VDD)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "three.txt"
    np.savetxt(path, np.ones((10, 3)))
    with pytest.raises(BenchError):
        edges.count_cycles(path, VDD)


def test_clock_not_spanning_fails():
    with pytest.raises(BenchError):
        edges.cycles_per_period(np.array([5.0, 6.0]), np.array([1.0, 7.0]))


# BENCH MEASUREMENTS

def test_expected_counts_follow_carry():
    rises = np.array([10e-9, 20e-9, 30e-9, 40e-9])
    time = np.array([0.0, 15e-9, 15.1e-9, 25e-9, 25.1e-9, 50e-9])
    carry = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0])
    assert list(divider.expected_counts(rises, time, carry, VDD)) == [17, 18, 17]


def test_expected_counts_reject_carry_at_edge():
    rises = np.array([10e-9, 20e-9])
    time = np.array([0.0, 9.9e-9, 10.1e-9, 30e-9])
    carry = np.array([0.0, 0.0, VDD, VDD])
    with pytest.raises(BenchError):
        divider.expected_counts(rises, time, carry, VDD)


def test_division_finds_a_wrong_period():
    counts = [17, 17, 17, 18, 17, 17, 17, 18, 17]
    time, clock, div, rises = clock_and_divider(counts, [5] * len(counts))
    carry = trapezoid(time, rises[[2, 6]] + 3e-9, rises[[3, 7]] + 3e-9)
    errors, _ = divider.division(time, clock, div, carry, VDD, 5)
    assert errors == 0
    wrong = [17, 17, 17, 17, 17, 17, 17, 18, 17]
    time, clock, div, rises = clock_and_divider(wrong, [5] * len(wrong))
    carry = trapezoid(time, rises[[2, 6]] + 3e-9, rises[[3, 7]] + 3e-9)
    errors, _ = divider.division(time, clock, div, carry, VDD, 5)
    assert errors == 1


def test_gated_count_known_answer():
    rises = np.arange(40) * PERIOD
    falls = rises + PERIOD / 2
    assert divider.gated_count(rises, falls, 10.25e-9, 20.25e-9, PERIOD) == {10}
    assert divider.gated_count(rises / 2, falls / 2, 5.1e-9, 10.1e-9, PERIOD / 2) == {10}


def test_gated_count_near_sampling_edge_allows_both():
    rises = np.arange(40) * PERIOD
    falls = rises + PERIOD / 2
    assert divider.gated_count(rises, falls, 10.47e-9, 20.25e-9, PERIOD) == {9, 10}


def test_read_count_and_rails():
    time = np.array([0.0, 1.0])
    value = 44
    bits = [np.full(2, VDD * ((value >> k) & 1)) for k in range(6)]
    assert divider.read_count(time, bits, 0.5, VDD) == 44
    bits[3] = np.full(2, VDD / 2)
    assert divider.read_count(time, bits, 0.5, VDD) is None


def test_count_error_wraps_and_takes_nearest():
    assert divider.count_error(63, {0}) == 1
    assert divider.count_error(0, {63}) == 1
    assert divider.count_error(9, {3, 10}) == 1
    assert divider.count_error(9, {10, 3}) == 1
    assert divider.count_error(4, {10, 3}) == 1
    assert divider.count_error(None, {3}) == 1
    assert divider.count_error(44, {44}) == 0


def test_average_of_known_waveform():
    time = np.linspace(0.0, 1.0, 101)
    assert divider.average(time, 2.0 * time, 0.0, 1.0) == pytest.approx(1.0)
    assert divider.average(time, np.full_like(time, -3.0), 0.2, 0.6) == pytest.approx(-3.0)
    with pytest.raises(BenchError):
        divider.average(time, time, 2.0, 3.0)


def test_bisect_stays_below_the_limit():
    result = divider.bisect(lambda mhz: mhz < 3000.0, 1740.0, 5000.0, 5)
    assert 3000.0 - 102.0 < result < 3000.0
    assert divider.bisect(lambda mhz: mhz < 1800.0, 1740.0, 5000.0, 5) == 1740.0
