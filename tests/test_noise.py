import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
from common import BenchError  # noqa: E402
from blocks import noise  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 1.7e9


def kicked_crossings(sensitivity, kicks=24, spacing=8, charge=10e-15, drift=0.0):
    """Rising crossings of an oscillator whose phase steps by sensitivity(phase) * charge at each kick."""
    count = kicks * spacing + 40
    period = PERIOD * (1 + drift * np.arange(count))
    crossings = np.cumsum(period)
    kick_times = crossings[8] + 0.01 * PERIOD + (spacing + 1 / kicks) * PERIOD * np.arange(kicks)
    expected = []
    for kick in kick_times:
        last = crossings[crossings < kick][-1]
        following = crossings[crossings > last][0]
        phase = (kick - last) / (following - last)
        step = sensitivity(phase) * charge
        crossings[crossings > kick] -= step / (2 * np.pi) * PERIOD
        expected.append((phase, step))
    return crossings, kick_times, np.array(expected)


def write_raw(path, names, table, points=None):
    header = ["Title: * test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or table.shape[0]}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


# IMPULSE SENSITIVITY

def test_phase_steps_recover_a_known_sensitivity():
    crossings, kicks, expected = kicked_crossings(lambda phase: 2e11 * np.sin(2 * np.pi * phase) + 3e10)
    phases, steps = noise.phase_steps(crossings, kicks)
    assert phases == pytest.approx(expected[:, 0], abs=1e-6)
    assert steps == pytest.approx(expected[:, 1], rel=1e-6, abs=1e-9)


def test_an_advance_is_positive_and_a_delay_negative():
    _, _, expected = kicked_crossings(lambda phase: 1e11)
    crossings, kicks, _ = kicked_crossings(lambda phase: 1e11)
    phases, steps = noise.phase_steps(crossings, kicks)
    assert np.all(steps > 0) and steps == pytest.approx(expected[:, 1], rel=1e-6)
    crossings, kicks, _ = kicked_crossings(lambda phase: -1e11)
    assert np.all(noise.phase_steps(crossings, kicks)[1] < 0)


def test_phase_steps_hold_under_a_slow_drift():
    sensitivity = lambda phase: 2e11 * np.cos(2 * np.pi * phase)  # noqa: E731
    crossings, kicks, expected = kicked_crossings(sensitivity, drift=2e-6)
    _, steps = noise.phase_steps(crossings, kicks)
    assert steps == pytest.approx(expected[:, 1], rel=1e-3, abs=1e-3 * 2e11 * 10e-15)


def test_fourier_fit_gives_rms_and_mean():
    crossings, kicks, _ = kicked_crossings(lambda phase: 2e11 * np.sin(2 * np.pi * phase) + 3e10)
    phases, steps = noise.phase_steps(crossings, kicks)
    coefficients = noise.fourier_fit(phases, steps / 10e-15)
    grid = np.arange(64) / 64
    h = noise.fourier_value(coefficients, grid)
    assert np.mean(h) == pytest.approx(3e10, rel=1e-4)
    assert np.sqrt(np.mean((h - np.mean(h)) ** 2)) == pytest.approx(2e11 / np.sqrt(2), rel=1e-4)
    assert noise.fourier_value(coefficients, 0.25)[0] == pytest.approx(2.3e11, rel=1e-4)


def test_kicks_too_close_or_too_few_crossings_fail():
    crossings, kicks, _ = kicked_crossings(lambda phase: 1e11, spacing=4)
    with pytest.raises(BenchError):
        noise.phase_steps(crossings, kicks)
    crossings, kicks, _ = kicked_crossings(lambda phase: 1e11)
    with pytest.raises(BenchError):
        noise.phase_steps(crossings[:100], kicks)
    with pytest.raises(BenchError):
        noise.phase_steps(crossings, kicks[::-1])


# PHASE NOISE

def test_white_phase_noise_of_an_odd_sensitivity():
    phases = np.arange(16) / 16
    h = 2e11 * np.cos(2 * np.pi * phases)
    white, coil = 1e-22, 4e-23
    dbc, _ = noise.vco_phase_noise([1e6], h, np.full(16, white), np.zeros(16), coil)
    term = 2 * 0.5 * 2e11 ** 2 * white + 4 * 0.5 * 2e11 ** 2 * coil
    assert dbc[0] == pytest.approx(10 * np.log10(term / (2 * np.pi * 1e6) ** 2 / 2), abs=1e-6)
    doubled, _ = noise.vco_phase_noise([1e6], h, np.full(16, 2 * white), np.zeros(16), 2 * coil)
    assert doubled[0] - dbc[0] == pytest.approx(10 * np.log10(2), abs=1e-6)
    assert noise.vco_phase_noise([1e5], h, np.full(16, white), np.zeros(16), coil)[0][0] - dbc[0] \
        == pytest.approx(20, abs=1e-6)


def test_flicker_follows_the_mean_sensitivity():
    h = np.full(8, 1e11)
    dbc, corner = noise.vco_phase_noise([1e3, 1e6], h, np.full(8, 1e-22), np.full(8, 5e-21), 0.0, 10e3)
    assert corner == pytest.approx(5e-21 * 10e3 / 1e-22)
    expected = 10 * np.log10((2e22 * 1e-22 + 2e22 * 5e-21 * 10e3 / 1e3) / (2 * np.pi * 1e3) ** 2 / 2)
    assert dbc[0] == pytest.approx(expected, abs=1e-6)
    odd = np.cos(2 * np.pi * np.arange(8) / 8) * 1e11
    assert noise.vco_phase_noise([1e3], odd, np.full(8, 1e-22), np.full(8, 5e-21), 0.0)[1] \
        == pytest.approx(0, abs=1e-9)


def test_flicker_sources_add_in_power_and_a_source_adds_coherently():
    h = np.full(8, 1e11)
    one = np.full(8, 5e-21)
    split = noise.vco_phase_noise([1e3], h, np.full(8, 1e-22), [one / 2, one / 2], 0.0)[1]
    whole = noise.vco_phase_noise([1e3], h, np.full(8, 1e-22), [one], 0.0)[1]
    assert split == pytest.approx(whole)
    # half the cycle loud and half quiet: the source's own mean is weighted by h
    half = np.r_[np.full(4, 4e-21), np.zeros(4)]
    ramp = np.r_[np.full(4, 1e11), np.full(4, -1e11)]
    corner = noise.vco_phase_noise([1e3], ramp, np.full(8, 1e-22), [half], 0.0)[1]
    assert corner == pytest.approx(2 * (0.5 * 1e11 * np.sqrt(4e-21)) ** 2 * 10e3 / (2 * 1e22 * 1e-22))


def test_tail_source_adds_once_with_its_own_sensitivity():
    h = np.full(8, 1e11)
    base, base_corner = noise.vco_phase_noise([1e6], h, np.full(8, 1e-22), np.zeros((1, 8)), 0.0)
    tail = (np.full(8, 2e11), np.full(8, 1e-22), np.zeros(8))
    with_tail, _ = noise.vco_phase_noise([1e6], h, np.full(8, 1e-22), np.zeros((1, 8)), 0.0, tail=tail)
    assert with_tail[0] - base[0] == pytest.approx(10 * np.log10(3), abs=1e-9)
    tail = (np.full(8, -1e11), np.zeros(8), np.full(8, 1e-21))
    _, corner = noise.vco_phase_noise([1e6], h, np.full(8, 1e-22), np.zeros((1, 8)), 0.0, 10e3, tail)
    assert corner == pytest.approx(1e22 * 1e-21 * 10e3 / (2 * 1e22 * 1e-22))
    with pytest.raises(BenchError):
        noise.vco_phase_noise([1e6], h, np.full(8, 1e-22), np.zeros((1, 8)), 0.0, tail=(h[:4], h[:4], h[:4]))


def test_phase_noise_rejects_bad_inputs():
    with pytest.raises(BenchError):
        noise.vco_phase_noise([1e6], np.ones(7), np.ones(7), np.zeros(7), 0.0)
    with pytest.raises(BenchError):
        noise.vco_phase_noise([1e6], np.ones(8), -np.ones(8), np.zeros(8), 0.0)


# EDGE JITTER

def test_edge_jitter_of_a_known_stage():
    assert noise.edge_jitter(4e-24, 20e-12, 100e-6) == pytest.approx(63.2456e-15, rel=1e-5)
    assert noise.edge_jitter(4e-24, 20e-12, -100e-6) == pytest.approx(63.2456e-15, rel=1e-5)
    assert noise.edge_jitter(4e-24, 20e-12, 200e-6) == pytest.approx(31.6228e-15, rel=1e-5)
    assert noise.edge_jitter(4e-24, 80e-12, 100e-6) == pytest.approx(126.491e-15, rel=1e-5)


@pytest.mark.parametrize("density, window, current", [(1e-24, 0.0, 1e-4), (-1e-24, 1e-11, 1e-4),
                                                      (1e-24, 1e-11, 0.0), (np.nan, 1e-11, 1e-4)])
def test_edge_jitter_rejects_unusable_inputs(density, window, current):
    with pytest.raises(BenchError):
        noise.edge_jitter(density, window, current)


def test_stages_add_in_power_and_the_worse_edge_wins():
    assert noise.path_jitter([30e-15, 40e-15]) == pytest.approx(50e-15)
    assert noise.worst_edge(70e-15, 50e-15) == 70e-15
    assert noise.worst_edge(50e-15, 70e-15) == 70e-15
    with pytest.raises(BenchError):
        noise.path_jitter([])


def test_stage_jitters_split_white_and_flicker():
    frequency = np.logspace(3, 10, 71)
    density = np.sqrt(4e-24 + 4e-20 / frequency)
    stages = [("b", 20e-12), ("c", 40e-12)]
    results = [(100e-6, frequency, density), (-200e-6, frequency, density)]
    (_, white_b, flicker_b), (_, white_c, flicker_c) = noise.stage_jitters(stages, results)
    assert white_b == pytest.approx(63.2456e-15, rel=1e-4)
    assert white_c == pytest.approx(44.7214e-15, rel=1e-4)
    assert flicker_b == pytest.approx(4e-24 * (20e-12 / 100e-6) ** 2, rel=1e-3)
    assert flicker_c == pytest.approx(flicker_b, rel=1e-3)


def ramp(time, start, rising, length=40e-12, vdd=1.8):
    position = np.clip((time - start) / length, 0, 1)
    return vdd * (position if rising else 1 - position)


def chain():
    """Three inverters a -> b -> c -> d, with an enable e on the second that switched long before."""
    devices = [("fet", "m1n", ["b", "a", "0", "0"]), ("fet", "m1p", ["b", "a", "vdd", "vdd"]),
               ("fet", "m2n", ["c", "b", "s2", "0"]), ("fet", "m2e", ["s2", "e", "0", "0"]),
               ("fet", "m2p", ["c", "b", "vdd", "vdd"]),
               ("fet", "m3n", ["d", "c", "0", "0"]), ("fet", "m3p", ["d", "c", "vdd", "vdd"])]
    time = np.linspace(0, 4e-9, 40001)
    waves = noise.Waves(time=time, **{"v(a)": ramp(time, 2.0e-9, True), "v(b)": ramp(time, 2.03e-9, False),
                                      "v(c)": ramp(time, 2.07e-9, True), "v(d)": ramp(time, 2.10e-9, False),
                                      "v(e)": ramp(time, 0.5e-9, True), "v(s2)": np.zeros_like(time)})
    return waves, devices


def test_trace_follows_the_last_switching_input():
    waves, devices = chain()
    crossing = 2.12e-9
    path = noise.trace(waves, devices, "d", crossing, "a")
    assert [node for node, _ in path] == ["b", "c", "d"]
    assert [moment for _, moment in path] == pytest.approx([2.05e-9, 2.09e-9, 2.12e-9], abs=1e-13)
    # s2 is a stack node, so it is left free and e, which only gates it, is not held
    held = noise.frozen_point(waves, devices, "c", 2.09e-9)
    assert set(held) == {"b", "c"}
    assert held["c"] == pytest.approx(0.9, abs=1e-3) and held["b"] == pytest.approx(0.0, abs=1e-3)


def test_trace_without_a_switching_input_fails():
    waves, devices = chain()
    with pytest.raises(BenchError):
        noise.trace(waves, devices, "d", 1.0e-9, "a")


def test_leave_time_of_rising_and_falling_edges():
    waves, _ = chain()
    time = waves["time"]
    assert noise.leave_time(time, waves["v(a)"], 2.02e-9) == pytest.approx(2.004e-9, abs=2e-13)
    assert noise.leave_time(time, waves["v(b)"], 2.05e-9) == pytest.approx(2.034e-9, abs=2e-13)


# NETLISTS

def test_flatten_maps_ports_and_keeps_quoted_parameters_whole():
    cells = noise.subcircuits([""".subckt inv in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2 * (W + 0.29)' m=1
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 m=1
.ends
.subckt pair a y vdd vss
x1 a mid vdd vss inv
x2 mid y vdd vss inv
XR mid y vss sky130_fd_pr__res_high_po W=1 L=1 m=1
.ends
"""])
    devices = noise.flatten("xtop in out vdd 0 pair\n", cells)
    assert ("fet", "xtop.x1.xmn", ["xtop.mid", "in", "0", "0"]) in devices
    assert ("fet", "xtop.x2.xmp", ["out", "xtop.mid", "vdd", "vdd"]) in devices
    assert ("res", "xtop.xr", ["xtop.mid", "out"]) in devices
    assert noise.stage_inputs(devices, "out") == ["xtop.mid"]


def test_flatten_rejects_a_wrong_port_count():
    cells = noise.subcircuits([".subckt inv in out vdd vss\n.ends\n"])
    with pytest.raises(BenchError):
        noise.flatten("x1 a b 0 inv\n", cells)


# NGSPICE INPUT AND OUTPUT

def test_hold_include_brackets_every_value_and_indexes_the_outputs():
    text = noise.hold_include(["a", "b"], [{"a": 0.75, "b": -0.0148}, {"a": 1.8, "b": 0.9}], ["b", "a"])
    assert "compose point_0 values (0.75) (-0.0148)\n" in text
    assert "compose point_1 values (1.8) (0.9)\n" in text
    assert "compose outputs values 1 0\n" in text
    assert "vhold_1 b 0 dc 0\nhsense_1 sense_1 0 vhold_1 1\n" in text


def test_density_of_a_resistor_from_ngspice():
    frequency, density = noise.read_density(CASES / "noise_density_resistor.txt")
    kelvin = 300.15
    assert noise.density_at(frequency, density, 2e4) == pytest.approx(4 * 1.380649e-23 * kelvin / 10e3, rel=1e-5)
    with pytest.raises(BenchError):
        noise.density_at(frequency, density, 1e7)


@pytest.mark.parametrize("name", ["noise_density_garbled.txt", "missing_noise_density.txt"])
def test_garbled_or_missing_density_fails(name):
    with pytest.raises(BenchError):
        noise.read_density(CASES / name)


def test_raw_file_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    table = np.column_stack([time, np.sin(time * 1e9), np.cos(time * 1e9)])
    write_raw(tmp_path / "run.raw", ["time", "v(tankp)", "v(xvco.top)"], table)
    waves = noise.read_raw(tmp_path / "run.raw")
    assert waves.voltage("xvco.top") == pytest.approx(np.cos(time * 1e9))
    with pytest.raises(BenchError):
        waves.voltage("tankn")


def test_truncated_garbled_or_missing_raw_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "short.raw", ["time", "v(a)"], np.column_stack([time, time]), points=20)
    for path in (tmp_path / "short.raw", CASES / "noise_garbled_rawfile.txt", tmp_path / "none.raw"):
        with pytest.raises(BenchError):
            noise.read_raw(path)
