import pathlib
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import edges  # noqa: E402
from common import BenchError  # noqa: E402
from blocks import vco  # noqa: E402


def uneven_time(stop, steps, seed=1):
    rng = np.random.default_rng(seed)
    return np.cumsum(rng.uniform(0.5, 1.5, steps)) * stop / steps


def square(time, frequency, duty, vdd=1.8, edge=50e-12):
    phase = (time * frequency) % 1.0
    period = 1.0 / frequency
    rise = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase * period - duty * period) / edge, 0, 1)
    return vdd * (rise - fall)


# FREQUENCY

def test_sine_of_known_frequency():
    time = uneven_time(60e-9, 30000)
    value = 0.9 + 0.8 * np.sin(2 * np.pi * 870e6 * time + 0.3)
    assert vco.frequency(time, value, 0.9, 10e-9) == pytest.approx(870e6, rel=1e-4)


def test_square_with_short_high_counts_rising_edges_only():
    time = uneven_time(60e-9, 40000, seed=2)
    value = square(time, 855e6, duty=0.3)
    assert vco.frequency(time, value, 0.9, 5e-9) == pytest.approx(855e6, rel=1e-4)


def test_rising_crossing_is_placed_on_the_rising_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert edges.crossings(time, value, 0.5) == pytest.approx([0.25])


def test_start_up_before_skip_is_ignored():
    time = uneven_time(60e-9, 40000, seed=3)
    value = np.where(time < 20e-9, square(time, 400e6, 0.5), square(time, 900e6, 0.5))
    assert vco.frequency(time, value, 0.9, 25e-9) == pytest.approx(900e6, rel=1e-4)


def test_flat_waveform_fails():
    time = np.linspace(0, 50e-9, 5000)
    with pytest.raises(BenchError):
        vco.frequency(time, np.full_like(time, 0.9), 0.9, 10e-9)


def test_non_finite_waveform_fails():
    time = np.linspace(0, 50e-9, 5000)
    value = square(time, 870e6, 0.5)
    value[100] = np.nan
    with pytest.raises(BenchError):
        vco.frequency(time, value, 0.9, 10e-9)


# DIVIDE-BY-2 CHECK AND POWER

def test_analyse_accepts_a_clean_divide_by_two_and_signs_power():
    time = uneven_time(50e-9, 40000, seed=4)
    out = square(time - 120e-12, 880e6, 0.5)
    clock = square(time, 1760e6, 0.5)
    lo, power = vco.analyse(time, out, clock, [np.full_like(time, -2e-3)], 1.8, 25e-9)
    assert lo == pytest.approx(880e6, rel=1e-4)
    assert power[0] == pytest.approx(3.6e-3, rel=1e-6)


@pytest.mark.parametrize("ratio", [1.0, 4.0])
def test_analyse_rejects_a_wrong_division(ratio):
    time = uneven_time(50e-9, 40000, seed=5)
    out = square(time, 880e6, 0.5)
    clock = square(time, 880e6 * ratio, 0.5)
    with pytest.raises(BenchError):
        vco.analyse(time, out, clock, [np.zeros_like(time)], 1.8, 25e-9)


def test_analyse_rejects_a_missed_clock_cycle():
    time = uneven_time(50e-9, 40000, seed=7)
    out = square(time - 120e-12, 880e6, 0.5)
    clock = np.where((time > 33.4e-9) & (time < 34.2e-9), 0.0, square(time, 1760e6, 0.5))
    with pytest.raises(BenchError):
        vco.analyse(time, out, clock, [np.zeros_like(time)], 1.8, 25e-9)


def test_analyse_rejects_a_drifting_lo():
    time = uneven_time(50e-9, 60000, seed=8)
    rate = 880e6 * (1 + 0.01 * (time - 25e-9) / 25e-9)
    phase = np.cumsum(np.concatenate(([0.0], rate[:-1] * np.diff(time))))
    out = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    clock = 0.9 + 0.9 * np.sin(4 * np.pi * phase + 0.5)
    with pytest.raises(BenchError, match="moving"):
        vco.analyse(time, out, clock, [np.zeros_like(time)], 1.8, 25e-9)


def test_analyse_rejects_a_partial_swing():
    time = uneven_time(50e-9, 40000, seed=6)
    out = 0.5 + 0.5 * square(time, 880e6, 0.5)
    clock = square(time, 1760e6, 0.5)
    with pytest.raises(BenchError):
        vco.analyse(time, out, clock, [np.zeros_like(time)], 1.8, 25e-9)


# WAVEFORM FILES

def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(BenchError):
        vco.load_waveform(tmp_path / "absent.txt", 5)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("1e-12 0.1 1e-12 0.2\nnot a number here\n")
    with pytest.raises(BenchError):
        vco.load_waveform(path, 2)


def test_waveform_file_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 0.2 1e-12 0.3\n")
    with pytest.raises(BenchError):
        vco.load_waveform(path, 5)


# BAND OVERLAP

def test_overlap_known_answer():
    table = {0: (110.0, 105.0, 100.0), 1: (116.0, 111.0, 106.0)}
    assert vco.band_overlap(table) == pytest.approx((100 * 4 / 6, 0))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_overlap_picks_the_worst_pair_in_either_order(order):
    bands = {0: (110.0, 105.0, 100.0), 1: (116.0, 111.0, 106.0), 2: (120.0, 119.0, 114.0)}
    table = {code: bands[code] for code in order}
    percent, pair = vco.band_overlap(table)
    assert percent == pytest.approx(100 * 2 / 8)
    assert pair == 1


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_overlap_worst_pair_first(order):
    bands = {0: (110.0, 105.0, 100.0), 1: (113.0, 112.0, 107.0), 2: (119.0, 116.0, 110.0)}
    table = {code: bands[code] for code in order}
    percent, pair = vco.band_overlap(table)
    assert percent == pytest.approx(100 * 3 / 7)
    assert pair == 0


def test_gap_gives_negative_overlap():
    table = {0: (110.0, 105.0, 100.0), 1: (125.0, 120.0, 115.0)}
    percent, _ = vco.band_overlap(table)
    assert percent == pytest.approx(-100 * 5 / 15)


def test_band_below_its_neighbour_fails():
    table = {0: (110.0, 105.0, 100.0), 1: (108.0, 103.0, 98.0)}
    with pytest.raises(BenchError):
        vco.band_overlap(table)


@pytest.mark.parametrize("table", [
    {0: (110.0, 105.0, 100.0)},
    {0: (110.0, 105.0, 100.0), 1: (116.0, float("nan"), 106.0)},
    {0: (110.0, 100.0), 1: (116.0, 106.0)},
])
def test_unusable_band_table_fails(table):
    with pytest.raises(BenchError):
        vco.band_overlap(table)


# DECK

NEXT_STAGE = """.subckt prescaler45 clk mc pclk vdd vss
XM3 a1 clk a1p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1
+ mult=1 m=1
XM4 a1p mc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 mult=1 m=1
XM8 a2n clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 m=1
C1 a1 vss 1f m=1
.ends
.subckt freq_counter clk en clear q0 q1 q2 q3 q4 q5 vdd vss
XM1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 mult=1 m=1
XM2 clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 mult=1 m=1
.ends
"""


def test_clock_load_copies_only_clock_gated_transistors_onto_rails():
    text = vco.clock_load(NEXT_STAGE, "prescaler45", "pre").splitlines()
    assert text == [
        "XM3_pre vlogic clk vlogic vlogic sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 mult=1 m=1",
        "XM8_pre 0 clk 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 m=1",
    ]


def test_clock_load_of_a_missing_cell_fails():
    with pytest.raises(BenchError):
        vco.clock_load(NEXT_STAGE, "counters", "x")


def test_clock_load_without_clock_transistors_fails():
    text = ".subckt prescaler45 clk mc pclk vdd vss\nC1 clk vss 1f\n.ends\n"
    with pytest.raises(BenchError):
        vco.clock_load(text, "prescaler45", "x")


def test_deck_sets_band_bits_least_significant_first(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in vco.CELLS) + NEXT_STAGE
                       + ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    corner = types.SimpleNamespace(netlist=netlist, preamble=lambda: f".include {netlist}\n")
    text = vco.deck(corner, 5, (0.4, 0.85, 1.3), "probe")
    assert "Vband0 band0_src 0 dc {1*vdd}" in text
    assert "Vband1 band1_src 0 dc {0*vdd}" in text
    assert "Vband2 band2_src 0 dc {1*vdd}" in text
    assert "Vband3 band3_src 0 dc {0*vdd}" in text
    assert "set num_threads=1" in text and ".option method=trap" in text
    assert text.count("tran ") == 3
    assert "XM1_freq_counter vlogic clk vlogic vlogic" in text
