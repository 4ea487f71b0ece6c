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


# PUMP GAIN AT LOCK

SLOPE = 0.1e-3                 # A: 20 x 4.08 uA x 1.23
STATIC = 40e-12
SWEPT = [lead * 1e-12 for lead in (0, -50, 50, -100, 100, 40, 30, 20, 60)]


def bent(lead, below=0.8, above=1.5):
    """Charge with a bend at zero lag: its slope is SLOPE within 25 ps of STATIC, far from both."""
    charge = SLOPE * (lead - STATIC)
    if lead < 0:
        charge += (below - 1) * SLOPE * lead
    if lead > STATIC + 40e-12:
        charge += (above - 1) * SLOPE * (lead - STATIC - 40e-12)
    return charge


def test_lock_slope_of_a_bent_line():
    leads = list(SWEPT)
    static, slope, fixed = model.lock_slope(leads, [bent(lead) for lead in leads])
    assert static == pytest.approx(STATIC, abs=1e-15)
    assert slope == pytest.approx(SLOPE, rel=1e-9)
    assert fixed == pytest.approx(-SLOPE * STATIC, rel=1e-9)


def test_lock_slope_keeps_its_sign_in_any_order():
    leads = [lead * 1e-12 for lead in (-100, -20, -10, 0, 10, 20, 100)]
    charges = [5e-6 * (lead + 3e-12) for lead in leads]
    static, slope, fixed = model.lock_slope(leads[::-1], charges[::-1])
    assert static == pytest.approx(-3e-12, abs=1e-16)
    assert slope == pytest.approx(5e-6, rel=1e-9)
    assert fixed == pytest.approx(5e-6 * 3e-12, rel=1e-9)


def test_lock_slope_with_too_few_points_near_the_lag_fails():
    leads = [lead * 1e-12 for lead in (-100, -60, 0, 10, 20, 60, 100)]
    with pytest.raises(BenchError, match="within"):
        model.lock_slope(leads, [bent(lead) for lead in leads])


def test_lock_slope_of_a_falling_or_missing_zero_fails():
    leads = list(SWEPT)
    with pytest.raises(BenchError, match="rise"):
        model.lock_slope(leads, [-bent(lead) for lead in leads])
    with pytest.raises(BenchError, match="zero"):
        model.lock_slope(leads, [bent(lead) + 1e-13 for lead in leads])


def test_lock_slope_of_garbled_input_fails():
    leads = list(SWEPT)
    charges = [bent(lead) for lead in leads]
    for bad_leads, bad_charges in ((leads[:1], charges[:1]), (leads, charges[:-1]),
                                   (leads, charges[:-1] + [math.nan]), (leads[:-1] + [leads[0]], charges)):
        with pytest.raises(BenchError):
            model.lock_slope(bad_leads, bad_charges)


def test_crossing_between_the_points_in_any_order():
    leads = [lead * 1e-12 for lead in (0, -50, 50, -100, 100)]
    assert model.crossing(leads, [bent(lead) for lead in leads]) == pytest.approx(STATIC, abs=1e-15)
    with pytest.raises(BenchError, match="rise"):
        model.crossing(leads, [-bent(lead) for lead in leads])
    with pytest.raises(BenchError):
        model.crossing(leads, [bent(lead) for lead in leads[:-1]])


@pytest.mark.parametrize("lag", [90e-12, -30e-12])
def test_crossing_past_the_points_follows_the_outer_pair(lag):
    leads = [lead * 1e-12 for lead in (0, 50)]
    charges = [SLOPE * (lead - lag) for lead in leads]
    assert model.crossing(leads, charges) == pytest.approx(lag, abs=1e-16)
    assert model.crossing(leads[::-1], charges[::-1]) == pytest.approx(lag, abs=1e-16)

    # a third point, off the line and away from the lag, does not move it
    far = -100e-12 if lag > 0 else 100e-12
    assert model.crossing(leads + [far], charges + [2 * SLOPE * (far - lag)]) == pytest.approx(lag, abs=1e-16)


def test_crossing_too_far_from_the_points_fails():
    leads = [0.0, 50e-12]
    assert model.crossing(leads, [SLOPE * (lead - 240e-12) for lead in leads], reach=200e-12) == \
        pytest.approx(240e-12, abs=1e-16)
    with pytest.raises(BenchError, match="within 200 ps"):
        model.crossing(leads, [SLOPE * (lead - 260e-12) for lead in leads], reach=200e-12)
    with pytest.raises(BenchError, match="within 200 ps"):
        model.crossing(leads, [SLOPE * (lead + 210e-12) for lead in leads], reach=200e-12)


def test_fine_leads_sit_about_the_lag_and_skip_those_run():
    coarse = [lead * 1e-12 for lead in (0, -50, 50, -100, 100)]
    assert model.fine_leads(17.6e-12, coarse) == pytest.approx([18e-12, 8e-12, 28e-12, 38e-12], abs=1e-18)
    assert model.fine_leads(-31.2e-12, coarse) == pytest.approx([-31e-12, -41e-12, -21e-12, -11e-12], abs=1e-18)


class Corner:
    vdd = 1.8


def gated_edges(time, compared, shift, vdd=1.8, edge=40e-12):
    """ref_g and div_g of gated comparisons: one pulse each a comparison, div_g's rise ahead of
    ref_g's by the asked lead plus shift(lead)."""
    ref_g, div_g = np.zeros(time.size), np.zeros(time.size)
    for cycle, lead in compared:
        rise = detector.ref_rise(cycle)
        for wave, at in ((ref_g, rise), (div_g, rise - lead - shift(lead))):
            wave += np.interp(time, [at - edge / 2, at + edge / 2, at + 2e-9, at + 2e-9 + edge], [0, vdd, vdd, 0])
    return ref_g, div_g


def fake_product(leads, code, shift=lambda lead: 0.0, charge=bent):
    """A product run whose charge follows the measured lead, and whose first comparison reads low."""
    def run(corner, name, start, compared, stop, codes):
        assert [lead for _, lead in compared] == [leads[0]] + leads and codes == [(0, code)]
        time = np.arange(0, stop + 1e-9, 1e-12)
        into_cp = np.zeros(time.size)
        for number, (cycle, lead) in enumerate(compared):
            centre = detector.ref_rise(cycle) + 0.5e-9
            shape = np.exp(-0.5 * ((time - centre) / 80e-12) ** 2) / (80e-12 * math.sqrt(2 * math.pi))
            into_cp += (charge(lead + shift(lead)) - (0.5e-15 if number == 0 else 0.0)) * shape
        ref_g, div_g = gated_edges(time, compared, shift)
        return {"time": time, "into_cp": into_cp, "iref_current": np.full(time.size, 20.4e-6),
                "ref_g": ref_g, "div_g": div_g}
    return run


def test_sweep_run_drops_the_opening_comparison(monkeypatch):
    leads = [lead * 1e-12 for lead in (0, -50, 50)]
    monkeypatch.setattr(detector, "run_product", fake_product(leads, 25))
    asked, measured, charges, lsb = model.sweep_run(Corner(), "sweep", 25, leads)
    assert asked == leads
    assert measured == pytest.approx(leads, abs=1e-15)
    assert charges == pytest.approx([bent(lead) for lead in leads], rel=1e-6)
    assert lsb == pytest.approx(4.08e-6, rel=1e-9)


def test_measured_lead_follows_the_edges_not_the_asked_lead(monkeypatch):
    leads = [lead * 1e-12 for lead in (0, -50, 50)]
    monkeypatch.setattr(detector, "run_product", fake_product(leads, 25, lambda lead: 7e-12 - 0.02 * lead))
    _, measured, charges, _ = model.sweep_run(Corner(), "sweep", 25, leads)
    assert measured == pytest.approx([7e-12, -42e-12, 56e-12], abs=1e-15)
    assert charges == pytest.approx([bent(lead) for lead in measured], rel=1e-6)


def test_measured_lead_without_an_edge_fails(monkeypatch):
    leads = [lead * 1e-12 for lead in (0, -50, 50)]
    for column in ("ref_g", "div_g"):
        def product(*arguments, column=column):
            data = fake_product(leads, 25)(*arguments)
            stuck = data["time"] > detector.ref_rise(model.sweep_plan(leads)[2][0]) - 1e-9
            data[column] = np.where(stuck, 0.0, data[column])
            return data
        monkeypatch.setattr(detector, "run_product", product)
        with pytest.raises(BenchError, match="cycle"):
            model.sweep_run(Corner(), "sweep", 25, leads)


def test_measured_lead_of_the_product_file():
    # div_g crosses 0.9 V at 11.9 ns and ref_g at 12.0 ns, the reference edge of cycle 1
    data = detector.read_product(CASES / "detector_product.data")
    assert model.measured_lead(data, 1, 1.8) == pytest.approx(100e-12, abs=1e-16)
    with pytest.raises(BenchError, match="cycle 2"):
        model.measured_lead(data, 2, 1.8)


def test_pump_sweep_fits_against_the_measured_lead(monkeypatch):
    # The PFD sees each lead 6 ps late and 3 % compressed, so a fit against the asked lead would
    # put the lag 6 ps off and the slope 3 % high.
    def shift(lead):
        return -6e-12 - 0.03 * lead

    runs = []

    def fake_run(corner, name, code, leads):
        runs.append(list(leads))
        measured = [lead + shift(lead) for lead in leads]
        return list(leads), measured, [bent(lead) for lead in measured], 4.1e-6

    monkeypatch.setattr(model, "sweep_run", fake_run)
    result = model.pump_sweep(None, 25)
    assert result["static_s"] == pytest.approx(STATIC, abs=1e-15)
    assert result["slope_a"] == pytest.approx(SLOPE, rel=1e-9)
    assert result["fixed_c"] == pytest.approx(-SLOPE * STATIC, rel=1e-9)
    assert result["fraction"] == pytest.approx(SLOPE / (25 * 4.1e-6), rel=1e-9)
    # the fine leads are asked so that they land about the measured lag
    assert runs[1] == pytest.approx([lead * 1e-12 for lead in (46, 36, 56, 26, 66)], abs=1e-18)
    assert result["asked"] == runs[0] + runs[1]
    assert model.lead_shifts([result]) == pytest.approx((shift(66e-12), shift(-50e-12)), abs=1e-18)


def test_lead_shifts_refuse_a_sweep_without_leads():
    with pytest.raises(BenchError):
        model.lead_shifts([{"asked": [], "leads": []}])
    with pytest.raises(BenchError):
        model.lead_shifts([{"asked": [0.0], "leads": [math.nan]}])


def test_pump_sweep_runs_coarse_then_fine(monkeypatch):
    runs = []

    def fake_run(corner, name, code, leads):
        runs.append((name, list(leads)))
        return list(leads), list(leads), [bent(lead) for lead in leads], 4e-6 if len(runs) == 1 else 4.2e-6

    monkeypatch.setattr(model, "sweep_run", fake_run)
    result = model.pump_sweep(None, 25)
    assert [name for name, _ in runs] == ["model_sweep_25", "model_sweep_25_fine"]
    assert runs[0][1] == pytest.approx([0.0, -50e-12, 50e-12], abs=1e-18)
    # 50 ps was run coarse, so the fine run leaves it out
    assert runs[1][1] == pytest.approx([40e-12, 30e-12, 20e-12, 60e-12], abs=1e-18)
    assert result["static_s"] == pytest.approx(STATIC, abs=1e-15)
    assert result["slope_a"] == pytest.approx(SLOPE, rel=1e-9)
    assert result["lsb_a"] == pytest.approx(4.1e-6, rel=1e-9)
    assert result["fraction"] == pytest.approx(SLOPE / (25 * 4.1e-6), rel=1e-9)
    assert len(result["leads"]) == len(result["charges"]) == 7


def test_pump_sweep_from_a_guess_runs_fine_leads_alone(monkeypatch):
    runs = []

    def fake_run(corner, name, code, leads):
        runs.append((name, list(leads)))
        return list(leads), list(leads), [bent(lead) for lead in leads], 4.1e-6

    monkeypatch.setattr(model, "sweep_run", fake_run)
    result = model.pump_sweep(None, 25, guess=STATIC + 2.4e-12)
    assert [name for name, _ in runs] == ["model_sweep_25"]
    # the coarse run's 50 ps lies within 25 ps of the guess, so it is run and 52 ps is not
    assert runs[0][1] == pytest.approx([lead * 1e-12 for lead in (50, 42, 32, 22, 62)], abs=1e-18)
    assert result["static_s"] == pytest.approx(STATIC, abs=1e-15)
    assert result["slope_a"] == pytest.approx(SLOPE, rel=1e-9)


def test_pump_sweep_from_a_poor_guess_adds_a_fine_run(monkeypatch):
    runs = []

    def fake_run(corner, name, code, leads):
        runs.append((name, list(leads)))
        return list(leads), list(leads), [bent(lead) for lead in leads], 4.1e-6

    monkeypatch.setattr(model, "sweep_run", fake_run)
    result = model.pump_sweep(None, 25, guess=STATIC - 30e-12)
    assert [name for name, _ in runs] == ["model_sweep_25", "model_sweep_25_fine"]
    assert result["static_s"] == pytest.approx(STATIC, abs=1e-15)
    assert result["slope_a"] == pytest.approx(SLOPE, rel=1e-9)


def test_guide_codes_take_the_ends_and_the_middle():
    assert model.guide_codes((16, 18, 41, 45, 82, 86, 88, 91)) == ([16, 41, 91], [18, 45, 82, 86, 88])
    assert model.guide_codes((91, 45, 16, 18)) == ([16, 45, 91], [18])
    assert model.guide_codes((16, 91)) == ([16, 91], [])


def test_lag_guess_is_linear_in_the_inverse_code_either_order():
    swept = [(20, 50e-12), (80, -10e-12)]
    # 1/40 lies a third of the way from 1/20 to 1/80
    for order in (1, -1):
        assert model.lag_guess(40, swept[::order]) == pytest.approx(10e-12, abs=1e-18)
    assert model.lag_guess(10, swept) == pytest.approx(50e-12, abs=1e-18)
    assert model.lag_guess(160, swept) == pytest.approx(-10e-12, abs=1e-18)


@pytest.mark.parametrize("code, swept", [(40, [(20, 50e-12)]), (40, [(20, 50e-12), (80, math.nan)]),
                                         (0, [(20, 50e-12), (80, -10e-12)])])
def test_lag_guess_without_two_swept_lags_fails(code, swept):
    with pytest.raises(BenchError):
        model.lag_guess(code, swept)


def far_lag(lead, lag=110e-12):
    """A charge that steepens by a half above 50 ps, so the coarse line puts the lag at 140 ps."""
    offset = 1.5 * SLOPE * (lag - 50e-12)
    return (1.5 if lead > 50e-12 else 1.0) * SLOPE * (lead - 50e-12) - offset


def test_pump_sweep_adds_a_fine_run_when_the_lag_moves(monkeypatch):
    runs = []

    def fake_run(corner, name, code, leads):
        runs.append((name, list(leads)))
        return list(leads), list(leads), [far_lag(lead) for lead in leads], 4e-6

    monkeypatch.setattr(model, "sweep_run", fake_run)
    result = model.pump_sweep(None, 25)
    assert [name for name, _ in runs] == ["model_sweep_25", "model_sweep_25_fine", "model_sweep_25_fine2"]
    assert runs[1][1] == pytest.approx([lead * 1e-12 for lead in (140, 130, 150, 120, 160)], abs=1e-18)
    assert runs[2][1] == pytest.approx([lead * 1e-12 for lead in (110, 100, 90)], abs=1e-18)
    assert result["static_s"] == pytest.approx(110e-12, abs=1e-15)
    assert result["slope_a"] == pytest.approx(1.5 * SLOPE, rel=1e-9)

    runs.clear()
    with pytest.raises(BenchError, match="within"):
        model.pump_sweep(None, 25, runs=1)
    assert len(runs) == 2


def sweep(code, fraction):
    return {"code": code, "fraction": fraction}


@pytest.mark.parametrize("low, high, worst", [(1.13, 1.2, 1.2), (1.2, 1.13, 1.2), (0.9, 1.08, 0.9),
                                              (1.08, 0.9, 0.9)])
def test_pump_fractions_worst_either_order(low, high, worst):
    for order in (1, -1):
        found = model.pump_fractions([sweep(24, low), sweep(60, 1.0), sweep(175, high)][::order])
        assert found == (low, high, worst)


@pytest.mark.parametrize("sweeps", [[sweep(24, 1.1)], [sweep(24, 1.1), sweep(24, 1.0)],
                                    [sweep(24, 0.0), sweep(175, 1.0)], [sweep(24, math.nan), sweep(175, 1.0)]])
def test_pump_fractions_refuse_bad_sweeps(sweeps):
    with pytest.raises(BenchError):
        model.pump_fractions(sweeps)


REPLAYED = {(1, 4): {(5, 17), (5, 18)}, (3, 4): {(6, 16)}, (2, 5): {(5, 21)}, (1, 10): {(4, 41)},
            (7, 10): {(3, 45)}, (1, 20): {(4, 87)}, (7, 20): {(3, 86)}, (16, 20): {(5, 82)},
            (10, 20): {(4, 91)}, (19, 20): set()}
RANKED = {(1, 20, 4, 87): 460e3, (7, 20, 3, 86): 496e3, (16, 20, 5, 82): 507e3, (10, 20, 4, 91): 470e3,
          (1, 4, 5, 17): 350e3, (3, 4, 6, 16): 339e3}


def test_sweep_codes_take_each_row_span_and_the_q20_ends():
    assert model.sweep_codes(REPLAYED, RANKED) == (16, 18, 41, 45, 82, 87, 91)


def test_sweep_codes_follow_the_ranking_either_way():
    lowest = {**RANKED, (7, 20, 3, 86): 300e3}
    assert model.sweep_codes(REPLAYED, lowest) == (16, 18, 41, 45, 82, 86, 91)
    highest = {**RANKED, (7, 20, 3, 86): 520e3}
    assert model.sweep_codes(REPLAYED, highest) == (16, 18, 41, 45, 82, 86, 87, 91)


@pytest.mark.parametrize("replayed, ranked", [
    ({(1, 4): set()}, RANKED),
    ({key: value for key, value in REPLAYED.items() if key[1] != 10}, RANKED),
    (REPLAYED, {key: value for key, value in RANKED.items() if key[1] != 20}),
    ({(1, 4): {(5, 21)}, (1, 10): {(5, 21)}, (1, 20): {(5, 21)}}, {(1, 20, 5, 21): 400e3}),
])
def test_sweep_codes_without_a_row_or_a_ranking_fail(replayed, ranked):
    with pytest.raises(BenchError):
        model.sweep_codes(replayed, ranked)


def test_ranking_params_replace_the_swept_pump_alone():
    values = {"r1_ohm": 36.9e3, "pump_unit_a": 4e-6, "pump_code_k0": 16, "pump_gain_a_k0": 4.6e-6,
              "pump_fixed_c_k0": 1e-15, "pump_code_k1": 88, "pump_gain_a_k1": 4.9e-6, "pump_fixed_c_k1": 1e-15,
              "pump_code_k2": 120, "pump_gain_a_k2": 5e-6, "pump_fixed_c_k2": 1e-15}
    ranked = model.ranking_params(values)
    assert ranked["r1_ohm"] == values["r1_ohm"] and ranked["pump_unit_a"] == values["pump_unit_a"]
    assert [ranked[f"pump_code_k{k}"] for k in range(2)] == list(model.RANKING_CODES)
    assert {ranked[f"pump_gain_a_k{k}"] for k in range(2)} == {model.RANKING_GAIN_A}
    assert "pump_code_k2" not in ranked and values["pump_code_k2"] == 120


def test_lowest_code_at_q20_and_the_offset_check(monkeypatch):
    replayed = {(1, 4): {(5, 21)}, (1, 20): {(4, 107), (4, 108)}, (16, 20): {(11, 99)}}
    assert model.lowest_code(replayed, 20) == 99
    with pytest.raises(BenchError):
        model.lowest_code(replayed, 10)
    monkeypatch.setattr(detector, "OFFSET_CODE", {"tt": 99, "ss_hot": 100})
    model.offset_code_check("tt", 99)
    model.offset_code_check("tt", 120)
    with pytest.raises(BenchError, match="below"):
        model.offset_code_check("ss_hot", 99)
    with pytest.raises(BenchError, match="no offset code"):
        model.offset_code_check("ff_cold", 120)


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


# CHANNEL RUNS

SET = list(model.CHANNELS) + [(8, 19)]


def test_lock_cases_cover_every_channel_and_hop_at_every_release():
    cases = model.lock_cases(SET)
    starts = {((case.s, case.q), case.release) for case in cases}
    assert starts == ({(channel, release) for channel in SET + [(13, 20)] for release in model.RELEASES}
                      | {((17, 19), 0.0)})
    hops = [(case.s, case.q, case.hop) for case in cases if case.hop]
    assert sorted(hops) == sorted([(1, 4, (13, 20)), (13, 20, (1, 4)), (1, 20, (19, 20))] * len(model.RELEASES))
    stored = [(case.s, case.q, case.release) for case in cases if case.stored]
    assert sorted(stored) == sorted((s, q, release) for s, q in SET for release in model.RELEASES)

    # every channel of the set starts a stored relock, so only the refused cold start runs alone
    plain = [((case.s, case.q), case.release) for case in cases if not case.hop and not case.stored]
    assert plain == [((17, 19), 0.0)]
    assert len(cases) == len(plain) + len(hops) + len(stored)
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


def test_longest_first_puts_two_stage_runs_first_and_rows_last():
    cold = model.rn_run.Case(1, 4, stop_us=80.0)
    hop = model.rn_run.Case(1, 4, hop=(13, 20), stop_us=80.0)
    stored = model.rn_run.Case(1, 20, stored=True, stop_us=80.0)
    row = model.rn_run.Case(2, 4, hold_us=2.0, stop_us=80.0)
    for cases in ([row, cold, hop, stored], [stored, hop, cold, row][::-1]):
        order = model.longest_first(cases)
        assert sorted(order) == list(range(len(cases)))
        ranked = [cases[index] for index in order]
        assert set(ranked[:2]) == {hop, stored}
        assert ranked[2:] == [cold, row]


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


# NOISE INPUTS FOR THE PLOT
def test_noise_inputs_read_back(tmp_path):
    from model import jitter, rows
    sources = jitter.read_sources(ROOT / "tests" / "cases" / "model_noise_synthetic.json")
    noisy = dict(sources, vco={name: np.asarray(value) if isinstance(value, list) else value
                               for name, value in sources["vco"].items()},
                 lo_edges_s=np.float64(sources["lo_edges_s"]))
    line = {"s": 1, "q": 20, "nint": 17, "band": 7, "gain": 120, "code": 80, "lock_us": 12.5,
            "error_ppm": -3.25, "vctrl_v": 0.75, "assertions": 0, "release": 0.25, "hop": 0}
    model.write_noise_inputs(tmp_path, noisy, [line, dict(line, s=3, code=90)])
    assert jitter.read_sources(tmp_path / "noise_sources.json") == sources
    back = rows.parse_channels((tmp_path / "row_channels.txt").read_text())
    assert [(channel["s"], channel["code"], channel["error_ppm"]) for channel in back] == [(1, 80, -3.25), (3, 90, -3.25)]


def test_noise_inputs_refuse_other_objects(tmp_path):
    with pytest.raises(TypeError, match="set is not JSON"):
        model.write_noise_inputs(tmp_path, {"vco": {1, 2}}, [])


def parabola(lead, bend):
    """Charge whose slope is SLOPE at STATIC and changes by 2 * bend * SLOPE a second of lead."""
    return SLOPE * (lead - STATIC) + bend * SLOPE * (lead - STATIC) ** 2


def test_local_slope_of_a_parabola_bent_either_way():
    # points to one side of the lag, where the line through them reads the slope of their middle
    leads = [STATIC + offset * 1e-12 for offset in (-5, 3, 9, 15, 21, 24)]
    for bend in (1e10, -1e10):
        charges = [parabola(lead, bend) for lead in leads]
        line = np.polyfit(leads, charges, 1)[0]
        assert line == pytest.approx(SLOPE * (1 + bend * 2 * 11.17e-12), rel=0.05)
        zero, slope = model.local_slope(leads, charges, STATIC + 2e-12)
        assert zero == pytest.approx(STATIC, abs=1e-18)
        assert slope == pytest.approx(SLOPE, rel=1e-6)


def test_local_slope_of_a_line_is_its_slope_and_not_twice():
    leads = [STATIC + offset * 1e-12 for offset in (-20, -10, 0, 10, 20, 60)]
    charges = [2 * SLOPE * (lead - STATIC) for lead in leads]
    assert model.local_slope(leads, charges, STATIC)[1] == pytest.approx(2 * SLOPE, rel=1e-9)
    # the point 60 ps off lies outside the window and does not bend the fit
    charges[-1] += 1e-12
    assert model.local_slope(leads, charges, STATIC)[1] == pytest.approx(2 * SLOPE, rel=1e-9)


def test_local_slope_of_falling_short_or_garbled_input_fails():
    leads = [STATIC + offset * 1e-12 for offset in (-20, -10, 0, 10, 20)]
    charges = [parabola(lead, 0.0) for lead in leads]
    with pytest.raises(BenchError, match="not positive"):
        model.local_slope(leads, [-charge for charge in charges], STATIC)
    with pytest.raises(BenchError, match="within"):
        model.local_slope(leads, charges, STATIC + 60e-12)
    for bad_leads, bad_charges, static in ((leads, charges[:-1], STATIC), (leads, charges[:-1] + [math.nan], STATIC),
                                           (leads, charges, math.nan), ([STATIC] * 5, charges, STATIC)):
        with pytest.raises(BenchError):
            model.local_slope(bad_leads, bad_charges, static)


def test_pump_sweep_gives_the_local_slope_beside_the_line(monkeypatch):
    def fake_run(corner, name, code, leads):
        return list(leads), list(leads), [parabola(lead, 2e10) for lead in leads], 4e-6

    monkeypatch.setattr(model, "sweep_run", fake_run)
    result = model.pump_sweep(None, 25, guess=STATIC)
    assert result["local_a"] == pytest.approx(SLOPE, rel=1e-6)
    assert result["local_s"] == pytest.approx(STATIC, abs=1e-18)
    # the fraction keeps the line through the window
    assert result["fraction"] == pytest.approx(result["slope_a"] / (25 * 4e-6), rel=1e-12)
