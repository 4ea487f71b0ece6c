import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import behav_loop  # noqa: E402
import edges  # noqa: E402
from common import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_VCO = 1.725e9
F_LO = F_VCO / 2


# TUNING TABLE

def test_table_follows_the_fit_with_falling_frequency():
    fit = [-10e6, -52.7e6, 1.7696e9]
    levels, frequencies = behav_loop.frequency_table(fit)
    assert levels[0] == pytest.approx(0.40) and levels[-1] == pytest.approx(1.30)
    assert np.all(np.diff(levels) > 0)
    assert np.all(np.diff(frequencies) < 0)
    assert frequencies[levels.tolist().index(0.85)] == pytest.approx(np.polyval(fit, 0.85), rel=1e-12)


def test_table_refuses_a_fit_that_turns_over():
    with pytest.raises(BenchError):
        behav_loop.frequency_table([200e6, -340e6, 1.8e9])    # vertex at 0.85 V


def test_table_refuses_a_garbled_fit():
    with pytest.raises(BenchError):
        behav_loop.frequency_table([np.nan, -52.7e6, 1.77e9])
    with pytest.raises(BenchError):
        behav_loop.frequency_table([-52.7e6, 1.77e9])


def test_tuning_level_known_answer():
    fit = [0.0, -50e6, 1.7675e9]                   # 1.725 GHz at 0.85 V
    assert behav_loop.tuning_level(fit, F_VCO, 0.85) == pytest.approx(0.85, abs=1e-9)
    assert behav_loop.tuning_level(fit, F_VCO + 5e6, 0.85) == pytest.approx(0.75, abs=1e-9)
    with pytest.raises(BenchError):
        behav_loop.tuning_level(fit, 2.0e9, 0.85)


# DELAYS AND COMPARISONS

def test_clock_to_divider_known_delay():
    clock = np.arange(100) * 580e-12
    divider = clock[[17, 34, 52, 69]] + 340e-12
    assert behav_loop.clock_to_divider(clock, divider) == pytest.approx(340e-12, abs=1e-15)
    assert behav_loop.clock_to_divider(clock, divider + 100e-12) == pytest.approx(440e-12, abs=1e-15)


def test_clock_to_divider_needs_edges():
    with pytest.raises(edges.EdgeError):
        behav_loop.clock_to_divider([1e-9, 2e-9], [0.5e-9])
    with pytest.raises(edges.EdgeError):
        behav_loop.clock_to_divider([], [1e-9])


@pytest.mark.parametrize("target, measured, change", [
    (340e-12, 471e-12, -131e-12),
    (471e-12, 340e-12, 131e-12),
    (435.5e-12, 22.3e-12, -166.8e-12),      # the measured delay wrapped past one VCO period
    (22.3e-12, 435.5e-12, 166.8e-12),
])
def test_delay_correction_wraps_at_one_period(target, measured, change):
    assert behav_loop.delay_correction(target, measured, 580e-12) == pytest.approx(change, abs=1e-16)


def test_predicted_comparison_lag_and_lead():
    reference = 6.3e-9 + np.arange(14) * 10e-9      # ungated mux edges, last at 136.3 ns
    switch = 141.56e-9
    path = 0.25e-9                                 # div to div_g
    for lag in (0.5e-9, -0.5e-9, 2.9e-9):
        divider = 146.3e-9 - path + lag + np.arange(-14, 2) * 9.86e-9
        gated = divider[divider < switch - path] + path
        compared, found = behav_loop.predicted_comparison(reference, divider, gated, switch)
        assert compared == pytest.approx(146.3e-9, abs=1e-15)
        assert found == pytest.approx(lag, abs=1e-15)


def test_predicted_comparison_needs_regular_edges():
    with pytest.raises(edges.EdgeError):
        behav_loop.predicted_comparison([6.3e-9], [10e-9], [10.2e-9], 20e-9)
    with pytest.raises(edges.EdgeError):
        behav_loop.predicted_comparison([6.3e-9, 21.3e-9], [10e-9], [10.2e-9], 30e-9)
    with pytest.raises(edges.EdgeError):
        behav_loop.predicted_comparison([6.3e-9, 16.3e-9], [10e-9], [], 20e-9)


def test_gated_comparisons_from_the_first_on():
    reference = np.array([100e-9, 140e-9, 180e-9, 220e-9])
    divider = reference + np.array([0.9e-9, 0.7e-9, -0.2e-9, 0.1e-9])
    times, errors = behav_loop.gated_comparisons(reference, divider, 140e-9)
    assert times == pytest.approx([0.0, 40e-9, 80e-9])
    assert errors == pytest.approx([0.7e-9, -0.2e-9, 0.1e-9])


# LO FREQUENCY

def lo_edges(ppm, stop=3e-6):
    return np.arange(0.0, stop, 1 / (F_LO * (1 + ppm * 1e-6)))


@pytest.mark.parametrize("ppm", [12.0, -12.0, 24.0])
def test_lo_error_known_answer(ppm):
    edge_times = lo_edges(ppm) + 5e-9
    assert behav_loop.lo_error(edge_times, 5e-9, 1.0e-6, 0.5e-6, 3e-6) == pytest.approx(ppm, abs=0.05)


def test_lo_error_sees_the_last_window_only():
    early = lo_edges(500.0, 1.2e-6)
    late = early[-1] + np.arange(1, 2000) / F_LO
    edge_times = np.concatenate((early, late))
    assert behav_loop.lo_error(edge_times, 0.0, 2.0e-6, 0.5e-6, 2.5e-6) == pytest.approx(0.0, abs=0.05)
    assert behav_loop.lo_error(edge_times, 0.0, 1.0e-6, 0.5e-6, 2.5e-6) == pytest.approx(500.0, abs=0.05)


def test_lo_error_window_outside_the_run_fails():
    with pytest.raises(BenchError):
        behav_loop.lo_error(lo_edges(0.0), 0.0, 3.0e-6, 0.5e-6, 2.0e-6)
    with pytest.raises(BenchError):
        behav_loop.lo_error(lo_edges(0.0), 0.0, 1.0e-6, 1.5e-6, 3.0e-6)


# EDGE LOG

def test_edge_log_known_answer():
    vco, lo = behav_loop.read_edge_log(CASES / "behav_edges.txt")
    assert vco.size == 40 and lo.size == 19
    measured = (vco.size - 1) / (vco[-1] - vco[0])
    assert (measured / F_VCO - 1) * 1e6 == pytest.approx(10.0, abs=0.5)
    assert (lo.size - 1) / (lo[-1] - lo[0]) == pytest.approx(measured / 2, rel=1e-7)


def test_edge_log_garbled_or_missing_fails(tmp_path):
    with pytest.raises(edges.EdgeError):
        behav_loop.read_edge_log(CASES / "behav_edges_garbled.txt")
    with pytest.raises(edges.EdgeError):
        behav_loop.read_edge_log(tmp_path / "none.edges")
    empty = tmp_path / "empty.edges"
    empty.write_text("")
    with pytest.raises(edges.EdgeError):
        behav_loop.read_edge_log(empty)


# DECK

TRANSISTOR_DECK = """* settle
* SUPPLIES
vdd vdd 0 1.8
xtop ref_in band0 lo vdd vss lisfrac
alogic [rst_d clk_d high_d] [carry_d nsel1_d nsel0_d arm_d ungated_d] accumulator
.model accumulator d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=200p
.control
tran 1.1594e-11 1.5e-06 0 1.1594e-11 uic
wrdata settle.dat v(lo) i(vdd)
.endc
"""


def test_deck_swaps_the_cell_and_moves_the_logic_delay():
    table = behav_loop.frequency_table([0.0, -50e6, 1.7675e9])
    deck = behav_loop.behavioural_deck(TRANSISTOR_DECK, table, "cosim.vvp", 140e-12, "run.edges",
                                       "run.dat", 2e-6)
    assert "xtop ref_in band0 lo vdd vss vco_d div_d lisfrac_behav" in deck
    assert "[rst_d clk_d high_d vco_d] [carry_r nsel1_r nsel0_r arm_r ungated_r div_r]" in deck
    assert "delay=1.000e-10" in deck                       # d_cosim
    assert "logic_delay d_buffer(rise_delay=1.0000e-10" in deck
    assert "divider_delay d_buffer(rise_delay=1.4000e-10" in deck
    assert "abuf_carry carry_r carry_d logic_delay" in deck
    assert "+edge_log:run.edges" in deck
    assert " uic" not in deck
    assert "wrdata run.dat v(xtop.xdet.ref_g)" in deck
    assert "freq_array=[1.747500e+09" in deck


def test_deck_without_the_logic_fails():
    deck = TRANSISTOR_DECK.replace("alogic", "alogik")
    table = behav_loop.frequency_table([0.0, -50e6, 1.7675e9])
    with pytest.raises(BenchError):
        behav_loop.behavioural_deck(deck, table, "cosim.vvp", 140e-12, "run.edges", "run.dat", 2e-6)
    with pytest.raises(BenchError):
        behav_loop.behavioural_deck(TRANSISTOR_DECK, table, "cosim.vvp", -5e-12, "run.edges", "run.dat",
                                    2e-6)
