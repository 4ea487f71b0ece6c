import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from common import BenchError  # noqa: E402
from blocks import detector, divider, model  # noqa: E402

CASES = ROOT / "tests" / "cases"
INDUCTANCE = 5e-9
LOSS = 8.0
LOSS_LIMIT = 22.0
LEVELS = model.grid_control(1.8)
MIDDLE = LEVELS.index(model.MID_CONTROL)


def varactor(control):
    """An S-shaped varactor of 0.3 pF swing and its change per band step."""
    return 150e-15 * math.tanh((control - 0.9) / 0.35), -5e-15 * math.tanh((control - 0.9) / 0.35)


# Bits, then the varactor at each level with the fixed part, then its change per band step
# relative to the middle level, which the bits carry.
BITS = np.array([-46e-15, -92e-15, -185e-15, -371e-15])
SLOPES = np.array([varactor(level)[1] for level in LEVELS])
TANK = np.concatenate([BITS + SLOPES[MIDDLE] * 2.0 ** np.arange(4),
                       [2.02e-12 + varactor(level)[0] for level in LEVELS],
                       np.delete(SLOPES - SLOPES[MIDDLE], MIDDLE)])
FILTER = (36.7e3, 54.5e-12, 2.2e-12, 48.0e3, 0.17e-12)


# TANK FIT

def tank_points(solution=TANK, loss=LOSS, inductance=INDUCTANCE):
    settings = model.vco_points(LEVELS)
    capacitance = np.array([np.dot(model.tank_terms(band, control, LEVELS), solution)
                            for band, control in settings])
    omega = np.sqrt(1 / (inductance * capacitance) - (loss / inductance) ** 2)
    return [(band, control, w / (2 * math.pi)) for (band, control), w in zip(settings, omega)]


def test_tank_frequency_of_a_plain_lc():
    solution = np.zeros(TANK.size)
    solution[4 + MIDDLE] = 2e-12
    frequency = model.tank_frequency(solution, 0.0, INDUCTANCE, [(0, 0.85)], LEVELS)[0]
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(INDUCTANCE * 2e-12)), rel=1e-12)


def test_tank_frequency_falls_with_the_loss():
    solution = np.zeros(TANK.size)
    solution[4 + MIDDLE] = 2e-12
    lossless = model.tank_frequency(solution, 0.0, INDUCTANCE, [(0, 0.85)], LEVELS)[0]
    lossy = model.tank_frequency(solution, 10.0, INDUCTANCE, [(0, 0.85)], LEVELS)[0]
    expected = math.sqrt(1 - 10.0 ** 2 * 2e-12 / INDUCTANCE)
    assert lossy / lossless == pytest.approx(expected, rel=1e-12)


def test_tank_fit_recovers_known_capacitances_and_loss():
    solution, loss, error_ppm = model.tank_fit(tank_points(), INDUCTANCE, LOSS_LIMIT, LEVELS)
    assert loss == pytest.approx(LOSS, rel=1e-6)
    assert solution == pytest.approx(TANK, rel=1e-6)
    assert error_ppm < 1e-3


def test_tank_fit_of_a_lossless_tank():
    solution, loss, error_ppm = model.tank_fit(tank_points(loss=0.0), INDUCTANCE, LOSS_LIMIT, LEVELS)
    assert loss < 1e-3
    assert solution == pytest.approx(TANK, rel=1e-6)
    assert error_ppm < 1e-3


def test_tank_fit_scales_with_the_inductance():
    solution, loss, _ = model.tank_fit(tank_points(loss=0.0), 2 * INDUCTANCE, LOSS_LIMIT, LEVELS)
    assert solution == pytest.approx(TANK / 2, rel=1e-6)


def test_tank_fit_reports_a_disturbed_point_either_way():
    for sign in (1, -1):
        points = tank_points()
        band, control, frequency = points[7]
        points[7] = (band, control, frequency * (1 + sign * 3000e-6))
        _, _, error_ppm = model.tank_fit(points, INDUCTANCE, LOSS_LIMIT, LEVELS)
        assert 500 < error_ppm < 3000


def test_tuning_grid_keeps_the_signs():
    grid = model.tuning_grid(TANK, LOSS, INDUCTANCE, LEVELS, (0.45, 1.25))
    assert grid.shape == (16, len(LEVELS))
    assert LEVELS[0] == 0.05 and LEVELS[-1] == pytest.approx(1.75)
    assert grid[15, 0] > grid[0, 0]
    assert grid[8, 0] > grid[8, -1]
    assert grid[3, MIDDLE] == pytest.approx(model.tank_frequency(TANK, LOSS, INDUCTANCE, [(3, 0.85)], LEVELS)[0])


def test_tuning_grid_with_a_rising_control_fails():
    rising = TANK.copy()
    rising[4:4 + len(LEVELS)] = rising[4:4 + len(LEVELS)][::-1]
    with pytest.raises(BenchError, match="vctrl"):
        model.tuning_grid(rising, LOSS, INDUCTANCE, LEVELS, (0.45, 1.25))


# A turnover below the lowest tap is the VCO's own, so the grid takes it and reports where the
# curve starts to fall; inside the taps it fails.
def test_tuning_grid_takes_a_turnover_outside_the_taps():
    turned = TANK.copy()
    turned[4] = turned[5] + 5e-15
    grid = model.tuning_grid(turned, LOSS, INDUCTANCE, LEVELS, (0.45, 1.25))
    assert np.all(grid[:, 0] < grid[:, 1])
    assert model.falling_from(grid, LEVELS) == LEVELS[1]
    assert model.falling_from(model.tuning_grid(TANK, LOSS, INDUCTANCE, LEVELS, (0.45, 1.25)), LEVELS) == LEVELS[0]
    with pytest.raises(BenchError, match="vctrl"):
        model.tuning_grid(turned, LOSS, INDUCTANCE, LEVELS, (0.05, 1.25))


def test_tuning_grid_with_a_reversed_bank_fails():
    reversed_bank = TANK.copy()
    reversed_bank[:4] = -reversed_bank[:4]
    reversed_bank[4:4 + len(LEVELS)] -= 0.8e-12
    with pytest.raises(BenchError, match="band"):
        model.tuning_grid(reversed_bank, LOSS, INDUCTANCE, LEVELS, (0.45, 1.25))


def test_tank_terms_refuse_a_level_off_the_grid():
    with pytest.raises(BenchError, match="control levels"):
        model.tank_terms(3, 0.6, LEVELS)


def test_tank_fit_with_a_lost_point_fails():
    points = tank_points()
    points[3] = (points[3][0], points[3][1], float("nan"))
    with pytest.raises(BenchError):
        model.tank_fit(points, INDUCTANCE, LOSS_LIMIT, LEVELS)


def test_tank_fit_without_the_bit_bands_fails():
    points = [point for point in tank_points() if point[0] in model.FIT_BANDS]
    with pytest.raises(BenchError, match="bank bit"):
        model.tank_fit(points, INDUCTANCE, LOSS_LIMIT, LEVELS)


# FILTER FIT

def synthetic_filter(frequency, r1, c1, c2, r3, c3):
    s = 2j * np.pi * frequency
    zero_branch = 1 / (r1 + 1 / (s * c1))
    output_branch = 1 / (r3 + 1 / (s * c3))
    return s * c2 + zero_branch + output_branch, 1 / r3 + s * c3


def test_filter_fit_recovers_a_known_network():
    frequency = np.logspace(3, 7, 81)
    network, error = model.filter_fit(frequency, *synthetic_filter(frequency, *FILTER))
    assert network == pytest.approx(FILTER, rel=1e-6)
    assert error < 1e-6


def test_filter_fit_keeps_r1_and_r3_apart():
    frequency = np.logspace(3, 7, 81)
    swapped = (FILTER[3], FILTER[1], FILTER[2], FILTER[0], FILTER[4])
    network, _ = model.filter_fit(frequency, *synthetic_filter(frequency, *swapped))
    assert network == pytest.approx(swapped, rel=1e-6)


def test_filter_fit_without_a_network_fails():
    frequency = np.logspace(3, 7, 81)
    at_cp, at_vctrl = synthetic_filter(frequency, *FILTER)
    with pytest.raises(BenchError):
        model.filter_fit(frequency, at_cp, -at_vctrl)


def test_filter_run_output_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError):
        model.read_filter_ac(tmp_path / "filter_ac.txt")
    with pytest.raises(BenchError):
        model.read_filter_ac(CASES / "model_fit_garbled.txt")


def test_filter_run_output_reads_complex_columns(tmp_path):
    frequency = np.logspace(3, 7, 20)
    at_cp, at_vctrl = synthetic_filter(frequency, *FILTER)
    ratio = 1 / (1 + 2j * np.pi * frequency * FILTER[3] * FILTER[4])
    table = np.column_stack([frequency, at_cp.real, at_cp.imag, at_vctrl.real, at_vctrl.imag,
                             ratio.real, ratio.imag])
    path = tmp_path / "filter_ac.txt"
    np.savetxt(path, table)
    read = model.read_filter_ac(path)
    assert read[1] == pytest.approx(at_cp, rel=1e-12)
    assert read[2] == pytest.approx(at_vctrl, rel=1e-12)


# FORCED SETTLING

def test_equivalent_tau_of_an_exponential():
    tau = 80e-9
    settle = tau * math.log(0.8 / 1e-3)
    assert model.equivalent_tau(settle, 0.8) == pytest.approx(tau, rel=1e-9)
    assert model.equivalent_tau(settle, -0.8) == pytest.approx(tau, rel=1e-9)


def test_equivalent_tau_without_a_step_fails():
    with pytest.raises(BenchError):
        model.equivalent_tau(1e-6, 0.0005)
    with pytest.raises(BenchError):
        model.equivalent_tau(float("nan"), 0.8)


# PUMP AND DETECTOR

PUMP_CURRENT = 700e-6          # at the bench's code
FIXED = 3e-15
LEAK = 2e-9
CENTROID = 0.9e-9              # of every comparison's pulse, after the reference edge
RESET = 250e-12
WINDOW = 0.9e-9


def pulse(time, start, stop, height=1.0):
    return np.where((time >= start) & (time < stop), height, 0.0)


def synthetic_detector(vdd=1.8, lead_charge=None):
    compared, idle = model.detector_plan()
    stop = detector.window(compared[-1][0], detector.SPACING)[1] + 1e-9
    time = np.arange(0, stop, 1e-12)
    into_cp = np.full(time.size, LEAK)
    wide = np.zeros(time.size)
    up = np.zeros(time.size)
    dn = np.zeros(time.size)
    either = np.zeros(time.size)
    delayed = np.zeros(time.size)
    for number, (cycle, lead) in enumerate(compared):
        edge = detector.ref_rise(cycle)
        charge = PUMP_CURRENT * lead + FIXED
        if lead_charge is not None and number in (1, 2):
            charge = lead_charge[number - 1]
        spread = 50e-12
        shape = np.exp(-0.5 * ((time - edge - CENTROID) / spread) ** 2) / (spread * math.sqrt(2 * math.pi))
        into_cp += charge * shape
        if number == 0:
            up += pulse(time, edge + 0.8e-9, edge + 0.8e-9 + RESET + 50e-12, vdd)
            dn += pulse(time, edge + 0.85e-9, edge + 0.85e-9 + RESET, vdd)
        if number == 3:
            start = edge - lead + 0.6e-9
            either += pulse(time, start, start + 2e-9, vdd)
            delayed += pulse(time, start + WINDOW, start + WINDOW + 2e-9, vdd)
            wide += pulse(time, start + WINDOW + 0.1e-9, time[-1] + 1, vdd)
    return (time, into_cp, wide, up, dn, either, delayed, compared, idle, vdd)


def test_pump_figures_of_a_known_waveform():
    result = model.pump_figures(*synthetic_detector())
    window = detector.SPACING * detector.T_REF
    assert result["pump_lsb_a"] == pytest.approx(PUMP_CURRENT / detector.CODE, rel=1e-3)
    assert result["cp_leak_a"] == pytest.approx(LEAK, rel=1e-3)
    assert result["pump_fixed_c"] == pytest.approx(FIXED, rel=1e-3)
    assert result["cmp_charge_c"] == pytest.approx(FIXED + LEAK * window, rel=1e-3)
    assert result["cmp_moment_cs"] == pytest.approx(FIXED * CENTROID, rel=1e-2)
    assert result["pump_reset_s"] == pytest.approx(RESET, abs=2e-12)
    assert result["wide_window_s"] == pytest.approx(WINDOW, abs=2e-12)


def test_pump_line_of_the_wrong_sign_fails():
    charges = (-PUMP_CURRENT * model.PUMP_PROBE, PUMP_CURRENT * model.PUMP_PROBE)
    with pytest.raises(BenchError, match="falls"):
        model.pump_figures(*synthetic_detector(lead_charge=charges))


def test_wide_missing_after_the_wide_lead_fails():
    data = list(synthetic_detector())
    data[2] = np.zeros(data[0].size)
    with pytest.raises(BenchError, match="wide"):
        model.pump_figures(*data)


def test_pump_figures_without_a_reset_pulse_fails():
    data = list(synthetic_detector())
    data[3] = np.zeros(data[0].size)
    with pytest.raises(BenchError, match="pulse"):
        model.pump_figures(*data)


def test_detector_output_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError):
        model.read_detector(tmp_path / "model_detector.data")
    with pytest.raises(BenchError):
        model.read_detector(CASES / "detector_garbled.data")
    with pytest.raises(BenchError, match="columns"):
        model.read_detector(CASES / "detector_pulse.data")


# PUMP INTO THE LOOP FILTER

LOOP_RATIO = 0.7
LOOP_FIXED = 4e-15
LSB = 4e-6


def loop_charge(lead, ratio=LOOP_RATIO, fixed=LOOP_FIXED):
    return ratio * detector.CODE * LSB * lead + fixed


def synthetic_loop(ratio=LOOP_RATIO, fixed=LOOP_FIXED):
    compared = model.loop_plan()
    stop = detector.window(compared[-1][0], model.LOOP_SPACING)[1] + 1e-9
    time = np.arange(0, stop, 2e-12)
    into_cp = np.zeros(time.size)
    spread = 80e-12
    for cycle, lead in compared:
        centre = detector.ref_rise(cycle) + 0.5e-9
        shape = np.exp(-0.5 * ((time - centre) / spread) ** 2) / (spread * math.sqrt(2 * math.pi))
        into_cp += loop_charge(lead, ratio, fixed) * shape
    return time, into_cp, compared


def test_gain_line_of_known_charges():
    leads = [0.5e-9, -0.5e-9, 0.5e-9, -0.5e-9]
    ratio, fixed = model.gain_line(leads, [loop_charge(lead) for lead in leads], LSB)
    assert ratio == pytest.approx(LOOP_RATIO, rel=1e-9)
    assert fixed == pytest.approx(LOOP_FIXED, rel=1e-9)


def test_gain_line_with_the_lag_first():
    leads = [-0.5e-9, 0.3e-9, 0.5e-9]
    ratio, fixed = model.gain_line(leads, [loop_charge(lead, 0.56, -1e-15) for lead in leads], LSB)
    assert ratio == pytest.approx(0.56, rel=1e-9)
    assert fixed == pytest.approx(-1e-15, rel=1e-9)


def test_gain_line_scales_with_the_lsb():
    leads = [0.5e-9, -0.5e-9]
    charges = [loop_charge(lead) for lead in leads]
    assert model.gain_line(leads, charges, LSB / 2)[0] == pytest.approx(2 * LOOP_RATIO, rel=1e-9)
    assert model.gain_line(leads, charges, 2 * LSB)[0] == pytest.approx(LOOP_RATIO / 2, rel=1e-9)


def test_gain_line_of_the_wrong_sign_fails():
    leads = [0.5e-9, -0.5e-9]
    with pytest.raises(BenchError, match="outside"):
        model.gain_line(leads, [loop_charge(-lead) for lead in leads], LSB)


def test_gain_line_over_twice_the_code_fails():
    leads = [0.5e-9, -0.5e-9]
    with pytest.raises(BenchError, match="outside"):
        model.gain_line(leads, [loop_charge(lead, 2.2) for lead in leads], LSB)


def test_gain_line_of_garbled_input_fails():
    leads = [0.5e-9, -0.5e-9]
    charges = [loop_charge(lead) for lead in leads]
    for bad_leads, bad_charges, lsb in (([0.5e-9], charges[:1], LSB), (leads, charges[:1], LSB),
                                        (leads, [charges[0], math.nan], LSB), ([0.5e-9, 0.5e-9], charges, LSB),
                                        (leads, charges, 0.0), (leads, charges, math.inf)):
        with pytest.raises(BenchError):
            model.gain_line(bad_leads, bad_charges, lsb)


def test_loop_charges_of_a_known_waveform():
    leads, charges = model.loop_charges(*synthetic_loop())
    assert leads == [lead for _, lead in model.loop_plan()]
    assert charges == pytest.approx([loop_charge(lead) for lead in leads], rel=1e-6)
    ratio, fixed = model.gain_line(leads, charges, LSB)
    assert ratio == pytest.approx(LOOP_RATIO, rel=1e-6)
    assert fixed == pytest.approx(LOOP_FIXED, rel=1e-4)


def test_loop_plan_leads_and_lags_alike():
    leads = [lead for _, lead in model.loop_plan()]
    assert sum(lead > 0 for lead in leads) == sum(lead < 0 for lead in leads) >= 2
    assert max(abs(lead) for lead in leads) == model.PUMP_PROBE


def test_loop_include_has_the_stimulus():
    class Corner:
        vdd = 1.8
    compared = model.loop_plan()
    text = model.loop_include(Corner(), compared, 1e-7)
    assert "vdiv div_src 0 pwl(" in text and "varm arm_src 0 pwl(" in text
    assert "code0=1 code1=1 code2=1 code3=1 code4=0 code5=1 code6=0 code7=1" in text
    assert "set tstop=1.000000e-07" in text


def test_pump_output_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError):
        model.read_pump(tmp_path / "pump.txt")
    with pytest.raises(BenchError):
        model.read_pump(CASES / "detector_garbled.data")
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0.9\n1e-9 0 1e-9 0.9\n")
    with pytest.raises(BenchError, match="samples"):
        model.read_pump(short)


# DIVIDERS

def square(time, period, delay=0.0, vdd=1.8):
    phase = np.mod(time - delay, period) / period
    return np.where(phase < 0.5, vdd, 0.0)


def test_halves_of_a_clean_divide_by_two():
    time = np.arange(0, 20e-9, 2e-12)
    clock = square(time, 0.5e-9)
    assert model.halves(time, clock, square(time, 1e-9, 0.1e-9), 1.8, 4e-9)


def test_halves_rejects_a_divide_by_three_or_a_stuck_output():
    time = np.arange(0, 20e-9, 2e-12)
    clock = square(time, 0.5e-9)
    assert not model.halves(time, clock, square(time, 1.5e-9, 0.1e-9), 1.8, 4e-9)
    assert not model.halves(time, clock, np.full(time.size, 0.9), 1.8, 4e-9)
    assert not model.halves(time, clock, square(time, 1e-9, 0.1e-9, vdd=1.2), 1.8, 4e-9)


def test_divider_timing_without_its_figures_fails(monkeypatch):
    monkeypatch.setattr(divider, "main_divider", lambda corner, periods: print("count_errors = 0"))
    with pytest.raises(BenchError, match="div_delay_ps"):
        model.divider_timing(None)


def test_divider_timing_with_miscounts_fails(monkeypatch):
    def printed(corner, periods):
        print("count_errors = 1\ndiv_width_ns = 2.36\ndiv_delay_ps = 339")
    monkeypatch.setattr(divider, "main_divider", printed)
    with pytest.raises(BenchError, match="miscounts"):
        model.divider_timing(None)


def test_divider_timing_in_seconds(monkeypatch):
    def printed(corner, periods):
        print("count_errors = 0\ndiv_width_ns = 2.36\ndiv_delay_ps = 339")
    monkeypatch.setattr(divider, "main_divider", printed)
    delay, width = model.divider_timing(None)
    assert delay == pytest.approx(339e-12)
    assert width == pytest.approx(2.36e-9)


# CORNER TEMPERATURE

class FakeCorner:
    def __init__(self, header, temperature):
        self.header = header
        self.temp = temperature


def test_drift_temperature_stays_in_range():
    assert model.drift_temperature(27) == 37
    assert model.drift_temperature(-40) == -30
    assert model.drift_temperature(85) == 75


def test_shifted_corner_replaces_the_temperature(tmp_path):
    header = tmp_path / "tt.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    shifted = model.shifted_corner(FakeCorner(header, 27), 37, tmp_path / "warm")
    assert shifted.temp == 37
    assert shifted.header.read_text() == "* tt\n.temp 37\n.param vdd=1.8\n"
    assert header.read_text() == "* tt\n.temp 27\n.param vdd=1.8\n"


def test_shifted_corner_with_two_temperatures_fails(tmp_path):
    header = tmp_path / "tt.spice"
    header.write_text(".temp 27\n.temp 85\n")
    with pytest.raises(BenchError, match="temp"):
        model.shifted_corner(FakeCorner(header, 27), 37, tmp_path / "warm")


def test_quiet_returns_the_printed_figures():
    result, figures = model.quiet(lambda value: print(f"a_b = {value}") or value * 2, 1.5)
    assert result == 3.0
    assert figures == {"a_b": 1.5}


def test_fixed_charge_line_known_answer():
    # 3.8 fC at code 21 and 8.5 fC at code 175
    slope, intercept = model.fixed_charge_line(21, 3.8e-15, 175, 8.5e-15)
    assert slope == pytest.approx(4.7e-15 / 154, rel=1e-9, abs=0)
    assert intercept + slope * 21 == pytest.approx(3.8e-15, rel=1e-9, abs=0)
    assert intercept + slope * 175 == pytest.approx(8.5e-15, rel=1e-9, abs=0)
    falling, _ = model.fixed_charge_line(21, 8.5e-15, 175, 3.8e-15)
    assert falling == pytest.approx(-slope, rel=1e-9, abs=0)


@pytest.mark.parametrize("low, high", [(175, 21), (0, 175), (30, 30)])
def test_fixed_charge_line_refuses_bad_codes(low, high):
    with pytest.raises(BenchError):
        model.fixed_charge_line(low, 1e-15, high, 2e-15)


def test_fixed_charge_line_refuses_nan():
    with pytest.raises(BenchError):
        model.fixed_charge_line(21, float("nan"), 175, 2e-15)


# CHANNEL RUNS

SET = list(model.CHANNELS) + [(8, 19)]


def test_lock_cases_cover_every_channel_and_hop_at_every_release():
    cases = model.lock_cases(SET)
    starts = {((case.s, case.q), case.release) for case in cases}
    assert starts == {(channel, release) for channel in SET + [(13, 20)] for release in model.RELEASES}
    assert len(cases) == len(starts)
    hops = [(case.s, case.q, case.hop) for case in cases if case.hop]
    assert sorted(hops) == sorted([(1, 4, (13, 20)), (13, 20, (1, 4))] * len(model.RELEASES))
    assert len(model.RELEASES) >= 4 and len(set(model.RELEASES)) == len(model.RELEASES)


def test_row_cases_fill_in_the_row_channels():
    locks = model.lock_cases(SET)
    rows_only = model.row_cases(locks)
    covered = {(case.s, case.q) for case in locks + rows_only if case.release == 0.0}
    wanted = {(s, q) for q in (4, 10, 20) for s in range(q) if 5 * s <= 4 * q}
    assert wanted <= covered and len(wanted) == 30
    assert not {(case.s, case.q) for case in rows_only} & {(case.s, case.q) for case in locks}


def line(s, q, lock_us, release=0.0, hop=0):
    return {"s": s, "q": q, "lock_us": lock_us, "release": release, "hop": hop}


def test_lock_time_is_the_worst_either_order():
    lines = [line(1, 4, 24.0), line(1, 4, 27.5, 0.5), line(13, 20, 26.0, 0.25, 1)]
    assert model.lock_time(lines) == 27.5
    assert model.lock_time(lines[::-1]) == 27.5


def test_lock_time_counts_a_run_without_lock_as_its_length():
    assert model.lock_time([line(1, 4, 24.0), line(13, 20, -1.0, 0.75, 1)]) == model.RUN_US


def test_lock_time_without_lines_fails():
    with pytest.raises(BenchError):
        model.lock_time([])


def test_first_lines_take_release_zero_only():
    cases = [model.rn_run.Case(1, 4, release=0.5), model.rn_run.Case(1, 4, hop=(13, 20))]
    lines = [[line(1, 4, 25.0, 0.5)], [line(1, 4, 24.0), line(13, 20, 26.0, 0.0, 1)]]
    assert model.first_lines(cases, lines) == [line(1, 4, 24.0)]
