import pathlib
import re
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import edges  # noqa: E402
from common import BenchError  # noqa: E402
from blocks import vco  # noqa: E402
import bands  # noqa: E402
import plot_tuning  # noqa: E402
import vco_settled  # noqa: E402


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


CELLS = "".join(f".subckt {cell} a b\n.ends\n" for cell in vco.CELLS) + NEXT_STAGE + \
    ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"


def test_point_include_sets_band_bits_least_significant_first():
    text = vco.point_include(5, 0.85, False, "probe.txt")
    assert ".param band0=1 band1=0 band2=1 band3=0" in text
    assert ".param control=0.85 force=0" in text
    assert "set outfile=probe.txt" in text
    assert ".param band0=0 band1=1 band2=0 band3=1" in vco.point_include(10, 0.4, True, "x")
    assert "force=1" in vco.point_include(10, 0.4, True, "x")


def test_point_include_sets_run_length_and_start():
    warm = vco.point_include(8, 0.85, True, "x")
    assert "set stop=34n" in warm and "set cold" not in warm
    cold = vco.point_include(8, 0.85, True, "x", 1000, warm=False)
    assert "set stop=1000n" in cold and "set cold" in cold


def test_corner_include_holds_the_clock_loads(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    corner = types.SimpleNamespace(netlist=netlist, preamble=lambda: f".include {netlist}\n")
    text = vco.corner_include(corner)
    assert text.startswith(f".include {netlist}\n")
    assert ".subckt vco_clock_load clk vlogic" in text
    assert "XM1_freq_counter vlogic clk vlogic vlogic" in text
    assert "XM3_prescaler45 vlogic clk vlogic vlogic" in text
    assert "XM4_prescaler45" not in text


def test_deck_reads_every_point_parameter_and_writes_every_signal():
    text = vco.DECK.read_text()
    assert text.startswith("* ")
    assert ".include ../vco_corner.spice" in text and ".include vco_point.spice" in text
    for name in ("{band0*vdd}", "{band3*vdd}", "{control}", "{force*vdd}"):
        assert name in text
    assert "set num_threads=1" in text and ".option method=trap" in text
    assert "Xnext clk vlogic vco_clock_load" in text
    written = next(line for line in text.splitlines() if line.startswith("wrdata $outfile"))
    assert len(written.split()) - 2 == len(vco.SIGNALS)
    assert "tran 9p $stop 0 9p" in text and "if $?cold = 0" in text


def warm_start_nodes(text):
    """Slow nodes the control block compensates, their parameters and their .ic lines."""
    listed = re.search(r"^set slow = \( (.*) \)$", text, re.MULTILINE).group(1).split()
    params = re.findall(r"\bstart_(\w+)=0\b", text)
    held = re.findall(r"v\(xvco\.(\w+)\)=\{start_(\w+)\}", text)
    return listed, params, held


def test_warm_start_holds_every_listed_node_once():
    listed, params, held = warm_start_nodes(vco.DECK.read_text())
    assert len(listed) == 18 and len(set(listed)) == len(listed)
    assert sorted(params) == sorted(listed)
    assert sorted(held) == sorted((node, node) for node in listed)


def test_preset_warm_start_overrides_the_run_include_in_both_runs():
    text = (vco.ROOT / "bench" / "loop_preset.sp").read_text()
    names = ("start_tankp", "start_tankn", "start_mid", "start_top")
    held = text.index(".ic v(tankp)={start_tankp}")
    assert text.index(".include run.inc") < held
    for name in names:
        assert f"={{{name}}}" in text[held:text.index("\n", held)]
        assert text.count(f"alterparam {name} =") == 2
    assert text.count("\nreset\n") == 2 and text.count(" uic\n") == 2


def test_plan_covers_every_band_and_the_free_points():
    points = vco.plan(1.8)
    assert len(points) == len(set(points))
    for code in vco.BANDS:
        for control in vco.CONTROL:
            assert (code, control, True) in points
    for control in vco.KVCO_POINTS:
        assert (vco.MIDDLE_BAND, control, True) in points
    free = [point for point in points if not point[2]]
    assert sorted(free) == sorted((code, control, False) for code in vco.RIPPLE_BANDS for control in vco.CONTROL)


# RUNS

def fake_deck(tmp_path, monkeypatch, control):
    deck = tmp_path / "fake.sp"
    deck.write_text("* fake\n.include vco_point.spice\nV1 a 0 1\nR1 a 0 1k\n"
                    ".control\nset num_threads=1\n" + control + "quit\n.endc\n.end\n")
    monkeypatch.setattr(vco, "DECK", deck)


def test_run_without_waveform_fails(tmp_path, monkeypatch):
    fake_deck(tmp_path, monkeypatch, "op\n")
    with pytest.raises(BenchError, match="no waveform"):
        vco.simulate(tmp_path / "point", 8, 0.85, True)


def test_run_with_short_waveform_fails(tmp_path, monkeypatch):
    fake_deck(tmp_path, monkeypatch, "tran 1n 10n\nwrdata $outfile v(a) v(a)\n")
    with pytest.raises(BenchError, match="columns"):
        vco.simulate(tmp_path / "point", 8, 0.85, True)


def test_run_with_an_ngspice_error_fails(tmp_path, monkeypatch):
    fake_deck(tmp_path, monkeypatch, "tran 1n 10n\nwrdata $outfile v(nowhere)\n")
    with pytest.raises(BenchError, match="nowhere"):
        vco.simulate(tmp_path / "point", 8, 0.85, True)


# RIPPLE

F_VCO = 1.73e9


def ripple_case(amplitude, harmonic, drift=0.0, seed=11, stop=34e-9, steps=20000):
    time = uneven_time(stop, steps, seed=seed)
    clock = square(time, F_VCO, 0.5)
    value = 0.85 + drift * time / stop + amplitude * np.sin(2 * np.pi * harmonic * F_VCO * time + 0.7)
    return time, value, clock


def test_ripple_at_twice_the_clock_gives_its_swing_and_harmonic():
    time, value, clock = ripple_case(0.07, 2)
    swing, harmonic = vco.ripple(time, value, clock, 0.9, 14e-9)
    assert swing == pytest.approx(0.14, rel=0.01)
    assert harmonic == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("rate", [1, 3])
def test_ripple_harmonic_follows_the_ripple_rate(rate):
    time, value, clock = ripple_case(0.03, rate)
    swing, harmonic = vco.ripple(time, value, clock, 0.9, 14e-9)
    assert swing == pytest.approx(0.06, rel=0.01)
    assert harmonic == pytest.approx(rate, abs=0.01)


def test_ripple_ignores_slow_drift():
    time, value, clock = ripple_case(0.05, 2, drift=-0.04)
    swing, harmonic = vco.ripple(time, value, clock, 0.9, 14e-9)
    assert swing == pytest.approx(0.10, rel=0.01)
    assert harmonic == pytest.approx(2.0, abs=0.01)


def test_ripple_takes_the_largest_cycle():
    time = uneven_time(34e-9, 20000, seed=12)
    clock = square(time, F_VCO, 0.5)
    amplitude = np.where(time > 55 / F_VCO, 0.05, 0.02)
    value = 0.85 + amplitude * np.sin(2 * np.pi * 2 * F_VCO * time)
    swing, harmonic = vco.ripple(time, value, clock, 0.9, 14e-9)
    assert swing == pytest.approx(0.10, rel=0.01)
    assert harmonic == pytest.approx(2.0, abs=0.01)


def test_ripple_before_skip_is_ignored():
    time, value, clock = ripple_case(0.02, 2)
    value = np.where(time < 10e-9, value + 0.2 * np.sin(2 * np.pi * 2 * F_VCO * time), value)
    swing, _ = vco.ripple(time, value, clock, 0.9, 14e-9)
    assert swing == pytest.approx(0.04, rel=0.01)


def test_flat_control_has_no_ripple():
    time, _, clock = ripple_case(0.0, 2)
    with pytest.raises(BenchError):
        vco.ripple(time, np.full_like(time, 0.85), clock, 0.9, 14e-9)


def test_ripple_without_a_clock_fails():
    time, value, _ = ripple_case(0.07, 2)
    with pytest.raises(BenchError, match="crossings"):
        vco.ripple(time, value, np.zeros_like(time), 0.9, 14e-9)


def test_ripple_sampled_too_coarsely_fails():
    time, value, clock = ripple_case(0.07, 2, steps=200)
    with pytest.raises(BenchError):
        vco.ripple(time, value, clock, 0.9, 2e-9, minimum_cycles=5)


@pytest.mark.parametrize("garble", ["nan", "short", "time"])
def test_garbled_ripple_input_fails(garble):
    time, value, clock = ripple_case(0.07, 2)
    if garble == "nan":
        value[5000] = np.nan
    elif garble == "short":
        clock = clock[:-1]
    else:
        time[5000] = time[4999]
    with pytest.raises(BenchError):
        vco.ripple(time, value, clock, 0.9, 14e-9)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_ripple_in_any_order(order):
    results = [((0, 0.4), 0.031, 2.0), ((8, 0.85), 0.139, 2.0), ((15, 1.3), 0.078, 2.0)]
    assert vco.worst_ripple([results[k] for k in order]) == ((8, 0.85), 0.139, 2.0)


@pytest.mark.parametrize("results", [
    [],
    [((8, 0.85), float("nan"), 2.0)],
    [((8, 0.85), 0.1, 2.0), ((0, 0.4), 0.0, 2.0)],
    [((8, 0.85), 0.1, float("inf"))],
])
def test_unusable_ripple_results_fail(results):
    with pytest.raises(BenchError):
        vco.worst_ripple(results)


# TUNING PLOT

def band_table(path, rows=16, value="1700.0"):
    lines = ["band,f_0.40_mhz,f_0.85_mhz,f_1.30_mhz"]
    lines += [f"{code},{1760 + 20 * code},{value},{1740 + 20 * code}" for code in range(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_tuning_plot_reads_the_band_table(tmp_path):
    controls, codes, frequencies = bands.read_bands(band_table(tmp_path / "bands.csv"))
    assert controls.tolist() == [0.4, 0.85, 1.3]
    assert codes.tolist() == list(range(16))
    assert frequencies[3].tolist() == [1820.0, 1700.0, 1800.0]
    bands.plot(tmp_path / "bands.csv", tmp_path / "bands.png", "tt")
    assert (tmp_path / "bands.png").stat().st_size > 1000


def test_tuning_plot_takes_a_dense_table_with_gains(tmp_path):
    levels = np.round(np.linspace(0.05, 1.75, 21), 3)
    lines = ["band," + ",".join(f"f_{level:.3f}_mhz" for level in levels)]
    lines += [f"{code}," + ",".join(f"{1800 + 25 * code - 60 * level:.3f}" for level in levels) for code in range(16)]
    (tmp_path / "dense.csv").write_text("\n".join(lines) + "\n")
    controls, _, frequencies = bands.read_bands(tmp_path / "dense.csv")
    assert controls.tolist() == pytest.approx(levels.tolist())
    assert np.diff(frequencies[5]) / np.diff(controls) == pytest.approx(np.full(20, -60.0))
    bands.plot(tmp_path / "dense.csv", tmp_path / "dense.png", "tt")
    assert (tmp_path / "dense.png").stat().st_size > 1000


def test_band_table_written_as_read(tmp_path):
    frequencies = {code: [1760.0 + 20 * code, 1700.0 + 0.0004 * code, 1740.0 + 20 * code] for code in range(16)}
    bands.write_bands(tmp_path / "bands.csv", vco.CONTROL, frequencies, 2)
    assert (tmp_path / "bands.csv").read_text().splitlines()[:2] == ["band,f_0.40_mhz,f_0.85_mhz,f_1.30_mhz",
                                                                     "0,1760.000,1700.000,1740.000"]
    controls, codes, found = bands.read_bands(tmp_path / "bands.csv")
    assert controls.tolist() == [0.4, 0.85, 1.3] and codes.tolist() == list(range(16))
    assert found[15].tolist() == [2060.0, 1700.006, 2040.0]


def test_tuning_script_plots_a_band_table(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["plot_tuning.py", str(band_table(tmp_path / "bands.csv")),
                                      str(tmp_path / "bands.png"), "ss_hot"])
    plot_tuning.main()
    assert (tmp_path / "bands.png").stat().st_size > 1000


@pytest.mark.parametrize("rows, value", [(15, "1700.0"), (16, "nan"), (16, "x")])
def test_tuning_plot_rejects_a_broken_table(tmp_path, rows, value):
    with pytest.raises(ValueError):
        bands.read_bands(band_table(tmp_path / "bands.csv", rows, value))


# WHOLE BENCH ON SYNTHETIC WAVEFORMS

def synthetic_lo(code, control):
    return 800e6 + 10e6 * code - 30e6 * control


def test_bench_figures_from_synthetic_points(tmp_path, monkeypatch, capsys):
    def simulate(folder, code, control, force):
        time = uneven_time(34e-9, 12000, seed=code + 1)
        lo = synthetic_lo(code, control)
        delay = 0.25 / (2 * lo)
        amplitude = 0.01 * (1 + code) * (1 + control)
        wave = {
            "out": square(time - delay, lo, 0.5),
            "clk_b": square(time, 2 * lo, 0.5),
            "i_vco": np.full_like(time, -2e-3),
            "i_div": np.full_like(time, -1e-4),
            "i_buf": np.full_like(time, -5e-4),
            "vctrl": control + amplitude * np.sin(2 * np.pi * 4 * lo * time),
            "cp": np.full_like(time, control),
        }
        return time, wave

    monkeypatch.setattr(vco, "simulate", simulate)
    monkeypatch.setattr(vco, "corner_include", lambda corner: "")
    corner = types.SimpleNamespace(workdir=tmp_path, vdd=1.8, name="tt")
    vco.run(corner)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in printed.items()}
    assert figures["lo_min_mhz"] == pytest.approx(synthetic_lo(0, 1.3) / 1e6, rel=1e-4)
    assert figures["lo_max_mhz"] == pytest.approx(synthetic_lo(15, 0.4) / 1e6, rel=1e-4)
    assert figures["kvco_mid_mhz_per_v"] == pytest.approx(-60.0, rel=1e-3)
    assert figures["overlap_min_pct"] == pytest.approx(170.0, rel=1e-3)
    assert figures["vco_power_mw"] == pytest.approx(3.6, rel=1e-6)
    assert figures["div2_power_mw"] == pytest.approx(0.18, rel=1e-6)
    assert figures["lo_buffer_power_mw"] == pytest.approx(0.9, rel=1e-6)
    assert figures["vctrl_ripple_mv"] == pytest.approx(2e3 * 0.01 * 16 * 2.3, rel=0.01)
    assert figures["vctrl_ripple_harmonic"] == pytest.approx(2.0, abs=0.01)
    assert figures["kvco_spread_pct"] == pytest.approx(0.0, abs=0.5)
    assert figures["vctrl_monotonic_min_v"] == pytest.approx(0.05)
    assert (tmp_path / "vco_tuning.png").exists()
    assert (tmp_path / "vco_dense.csv").read_text().count("\n") == 1 + 3 * 11


# LOCAL GAIN, LOCK SPAN AND MONOTONIC REACH

def line(controls, gain=-60e6, start=1.75e9):
    controls = np.asarray(controls, dtype=float)
    return start + gain * controls


LEVELS = np.array([0.05, 0.25, 0.4, 0.55, 0.7, 0.85, 1.0, 1.15, 1.3, 1.45, 1.75])


def test_local_gains_of_a_line():
    middles, slopes = vco.local_gains(LEVELS, line(LEVELS))
    assert middles == pytest.approx((LEVELS[1:] + LEVELS[:-1]) / 2)
    assert slopes == pytest.approx(np.full(LEVELS.size - 1, -60e6))


def test_local_gains_sort_the_levels():
    shuffled = LEVELS[[3, 0, 10, 5, 1, 2, 9, 4, 6, 8, 7]]
    _, slopes = vco.local_gains(shuffled, line(shuffled, gain=-45e6))
    assert slopes == pytest.approx(np.full(LEVELS.size - 1, -45e6))


def bent(controls, turn):
    """Falling line whose slope turns positive below turn."""
    controls = np.asarray(controls, dtype=float)
    return line(controls) - np.where(controls < turn, 150e6 * (turn - controls), 0.0)


def test_monotonic_curve_reaches_the_lowest_level():
    assert vco.monotonic_down_to(LEVELS, line(LEVELS)) == pytest.approx(0.05)


def test_turnover_stops_the_monotonic_reach_above_it():
    assert vco.monotonic_down_to(LEVELS, bent(LEVELS, 0.47)) == pytest.approx(0.55)


def test_rising_curve_has_no_monotonic_reach():
    assert vco.monotonic_down_to(LEVELS, line(LEVELS, gain=60e6)) == pytest.approx(1.75)


def test_flat_interval_counts_as_the_wrong_sign():
    frequencies = line(LEVELS)
    frequencies[1] = frequencies[2]
    assert vco.monotonic_down_to(LEVELS, frequencies) == pytest.approx(0.4)


def test_lock_span_of_a_line():
    low, high, clipped = vco.lock_span(LEVELS, line(LEVELS), 0.8, 24e6)
    assert (low, high) == pytest.approx((0.5, 1.1))
    assert not clipped


def test_lock_span_scales_with_the_band_step():
    low, high, clipped = vco.lock_span(LEVELS, line(LEVELS), 0.8, 48e6)
    assert (low, high) == pytest.approx((0.2, 1.4))
    assert not clipped


def test_lock_span_past_the_curve_is_clipped_and_flagged():
    low, high, clipped = vco.lock_span(LEVELS, line(LEVELS), 0.8, 100e6)
    assert (low, high) == pytest.approx((0.05, 1.75))
    assert clipped


def test_lock_span_over_a_turnover_fails():
    with pytest.raises(BenchError):
        vco.lock_span(LEVELS, bent(LEVELS, 0.9), 0.8, 24e6)


@pytest.mark.parametrize("step", [0.0, -24e6, float("nan")])
def test_unusable_band_step_fails(step):
    with pytest.raises(BenchError):
        vco.lock_span(LEVELS, line(LEVELS), 0.8, step)


def stepped(gains):
    """Curve over LEVELS whose interval slopes are the given gains (Hz/V), falling."""
    steps = np.diff(LEVELS) * -np.asarray(gains, dtype=float)
    return 1.75e9 + np.concatenate(([0.0], np.cumsum(steps)))


@pytest.mark.parametrize("inside", [(50e6, 55e6, 60e6, 55e6), (60e6, 55e6, 50e6, 55e6)])
def test_gain_spread_known_answer_in_either_order(inside):
    # intervals with midpoints 0.475, 0.625, 0.775 and 0.925 V lie inside, the others far off and ignored
    gains = [10e6, 20e6, *inside, 200e6, 200e6, 200e6, 5e6]
    spread = vco.gain_spread(LEVELS, stepped(gains), (0.45, 0.95))
    assert spread == pytest.approx(20.0)


def test_gain_spread_needs_two_gains_in_the_span():
    with pytest.raises(BenchError):
        vco.gain_spread(LEVELS, line(LEVELS), (0.5, 0.6))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_by_band_in_either_order(order):
    values = {0: 12.0, 8: 31.0, 15: 7.0}
    results = [list(values.items())[index] for index in order]
    assert vco.worst_by_band(results) == (8, 31.0)
    assert vco.worst_by_band(results, largest=False) == (15, 7.0)


def test_worst_by_band_rejects_a_missing_value():
    with pytest.raises(BenchError):
        vco.worst_by_band([(0, 5.0), (8, float("nan"))])
    with pytest.raises(BenchError):
        vco.worst_by_band([])


@pytest.mark.parametrize("controls, frequencies", [
    ([0.05, 0.4], [1.75e9, 1.73e9]),
    ([0.05, 0.4, 0.4], [1.75e9, 1.73e9, 1.72e9]),
    ([0.05, 0.4, 0.85], [1.75e9, float("nan"), 1.70e9]),
    ([0.05, 0.4, 0.85], [1.75e9, 1.73e9]),
    ([0.05, 0.4, 0.85], [1.75e9, 0.0, 1.70e9]),
])
def test_garbled_tuning_curve_fails(controls, frequencies):
    with pytest.raises(BenchError):
        vco.monotonic_down_to(controls, frequencies)


def test_band_step_takes_the_larger_neighbour():
    table = {7: (1739e6, 1712e6, 1686e6), 8: (1766e6, 1738e6, 1711e6), 9: (1793e6, 1763e6, 1735e6)}
    assert vco.band_step(table, 8, 0.85) == pytest.approx(26e6)
    assert vco.band_step(table, 9, 0.4) == pytest.approx(27e6)


def test_dense_figures_pick_the_worst_band():
    table = {code: tuple(line(vco.CONTROL, start=1.6e9 + 25e6 * code)) for code in vco.BANDS}
    curves = {0: (LEVELS, line(LEVELS, start=1.6e9)),
              8: (LEVELS, bent(LEVELS, 0.3) + 1.6e9 + 25e6 * 8 - 1.75e9),
              15: (LEVELS, stepped([60e6, 60e6, 60e6, 48e6, 60e6, 60e6, 60e6, 60e6, 60e6, 60e6])
                   + 1.6e9 + 25e6 * 15 - 1.75e9)}
    (spread_band, spread), (limit_band, limit), spans = vco.dense_figures(curves, table, 0.8)
    assert (spread_band, spread) == (15, pytest.approx(25.0))
    assert (limit_band, limit) == (8, pytest.approx(0.25))
    assert spans[0][:2] == pytest.approx((0.8 - 0.75 * 25 / 60, 0.8 + 0.75 * 25 / 60))
    assert not spans[0][2]


def test_plan_covers_the_reach_of_the_dense_bands():
    points = vco.plan(1.71)
    for code in vco.DENSE_BANDS:
        levels = [control for band, control, force in points if band == code and force]
        assert min(levels) == pytest.approx(0.05)
        assert max(levels) == pytest.approx(1.66)
    assert len(points) == len(set(points))


# SETTLED CHECK

def stepped_lo(stop, early, late, change, steps=120000, seed=21):
    """LO and clk_b whose frequency steps from early to late at change, phase continuous."""
    time = uneven_time(stop, steps, seed=seed)
    rate = np.where(time < change, early, late)
    phase = np.cumsum(np.concatenate(([0.0], rate[:-1] * np.diff(time))))
    wave = {"out": 0.9 + 0.9 * np.sin(2 * np.pi * phase), "clk_b": 0.9 + 0.9 * np.sin(4 * np.pi * phase + 0.5)}
    wave.update({name: np.full_like(time, -1e-3) for name in ("i_vco", "i_div", "i_buf")})
    return time, wave


def test_late_frequency_reads_only_the_last_window():
    time, wave = stepped_lo(200e-9, 869e6, 870e6, 120e-9)
    assert vco_settled.late_frequency(time, wave, 1.8, 40e-9) == pytest.approx(1740e6, rel=2e-6)


def test_late_frequency_across_the_step_fails():
    time, wave = stepped_lo(200e-9, 866e6, 870e6, 170e-9)
    with pytest.raises(BenchError, match="moving"):
        vco_settled.late_frequency(time, wave, 1.8, 40e-9)


def test_late_frequency_of_a_short_run_fails():
    time, wave = stepped_lo(30e-9, 870e6, 870e6, 0.0, steps=20000)
    with pytest.raises(BenchError, match="shorter"):
        vco_settled.late_frequency(time, wave, 1.8, 40e-9)


def test_late_frequency_of_a_garbled_run_fails():
    time, wave = stepped_lo(200e-9, 870e6, 870e6, 0.0)
    wave["out"][-500] = np.nan
    with pytest.raises(BenchError):
        vco_settled.late_frequency(time, wave, 1.8, 40e-9)
    with pytest.raises(KeyError):
        vco_settled.late_frequency(time, {"out": wave["out"]}, 1.8, 40e-9)


def test_offset_is_positive_when_the_run_reads_high():
    assert vco_settled.offset_ppm(1741.74e6, 1740e6) == pytest.approx(1000.0, rel=1e-6)
    assert vco_settled.offset_ppm(1740e6, 1741.74e6) == pytest.approx(-999.0, rel=1e-3)


@pytest.mark.parametrize("pair", [(np.nan, 1740e6), (1740e6, 0.0), (-1.0, 1740e6)])
def test_unusable_offset_inputs_fail(pair):
    with pytest.raises(BenchError):
        vco_settled.offset_ppm(*pair)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_worst_offset_takes_the_largest_magnitude_in_any_order(order):
    offsets = [(0.4, 30.0), (0.85, -150.0), (1.3, 90.0)]
    assert vco_settled.worst_offset([offsets[k] for k in order]) == (0.85, -150.0)


@pytest.mark.parametrize("offsets", [[], [(0.4, 10.0), (0.85, np.nan)]])
def test_unusable_offsets_fail(offsets):
    with pytest.raises(BenchError):
        vco_settled.worst_offset(offsets)
