import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from common import BenchError  # noqa: E402
from blocks import detector  # noqa: E402

CASES = ROOT / "tests" / "cases"


# CHARGE
def test_charge_of_a_constant_current():
    time = np.linspace(0, 10e-9, 11)
    current = np.full_like(time, 1e-3)
    assert detector.charge(time, current, 2e-9, 3e-9) == pytest.approx(1e-12, rel=1e-9)


def test_charge_of_a_pump_pulse_keeps_its_sign():
    # 650 uA for 0.4 ns, sampled at 10 ps with 10 ps edges
    time = np.arange(0, 2e-9, 10e-12)
    pulse = np.where((time >= 0.5e-9) & (time <= 0.9e-9), 650e-6, 0.0)
    window = (0.2e-9, 1.5e-9)
    expected = 650e-6 * 0.41e-9
    assert detector.charge(time, pulse, *window) == pytest.approx(expected, rel=1e-6)
    assert detector.charge(time, -pulse, *window) == pytest.approx(-expected, rel=1e-6)


def test_charge_window_between_samples_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    ramp = np.array([0.0, 1e-3, 2e-3])
    # ramp from 0.5 to 1.5 ns averages 1 mA
    assert detector.charge(time, ramp, 0.5e-9, 1.5e-9) == pytest.approx(1e-12, rel=1e-9)


@pytest.mark.parametrize("time, current, window", [
    ([0, 1e-9, 2e-9], [0, 0, 0], (0.5e-9, 3e-9)),
    ([0, 1e-9, 2e-9], [0, np.nan, 0], (0.5e-9, 1.5e-9)),
    ([0, 2e-9, 1e-9], [0, 0, 0], (0.5e-9, 1.5e-9)),
    ([0, 1e-9, 2e-9], [0, 0], (0.5e-9, 1.5e-9)),
    ([0, 1e-9, 2e-9], [0, 0, 0], (1.5e-9, 0.5e-9)),
])
def test_charge_refuses_bad_input(time, current, window):
    with pytest.raises(BenchError):
        detector.charge(np.array(time), np.array(current), *window)


# ZERO LEAD
SLOPE, ZERO = 0.27e-3, 27e-12          # C per s of lead at code 75, and the offset


def line(leads, slope=SLOPE, zero=ZERO):
    return [slope * (lead - zero) for lead in leads]


def test_zero_lead_of_a_known_line():
    leads = [-40e-12, -20e-12, 0.0, 20e-12, 40e-12]
    assert detector.zero_lead(leads, line(leads)) == pytest.approx(ZERO, abs=1e-16)


def test_zero_lead_in_both_orders_and_signs():
    leads = [60e-12, -20e-12, 20e-12, 0.0, 40e-12]
    assert detector.zero_lead(leads, line(leads, zero=-13e-12)) == pytest.approx(-13e-12, abs=1e-16)
    assert detector.zero_lead(leads[::-1], line(leads[::-1], zero=-13e-12)) == pytest.approx(-13e-12, abs=1e-16)
    assert detector.zero_lead(leads, line(leads, zero=13e-12)) == pytest.approx(13e-12, abs=1e-16)


def test_zero_lead_takes_only_the_comparisons_near_it():
    # the charge bends past 50 ps, so a line through every comparison would miss the zero
    leads = [-60e-12, -40e-12, -20e-12, 0.0, 20e-12, 40e-12, 60e-12]
    charges = [SLOPE * (lead - 10e-12) + (3 * SLOPE * (lead - 50e-12) if lead > 50e-12 else 0) for lead in leads]
    slope, intercept = np.polyfit(leads, charges, 1)
    assert abs(-intercept / slope - 10e-12) > 2e-12
    assert detector.zero_lead(leads, charges) == pytest.approx(10e-12, abs=1e-16)


def test_zero_lead_far_from_its_comparisons_asks_for_more():
    leads = [-40e-12, -20e-12, 0.0, 20e-12, 40e-12]
    with pytest.raises(detector.TooFewNear) as error:
        detector.zero_lead(leads, line(leads, zero=95e-12))
    assert error.value.estimate == pytest.approx(95e-12, abs=1e-16)


@pytest.mark.parametrize("leads, charges", [
    ([-20e-12, 0.0, 20e-12], line([-20e-12, 0.0, 20e-12], slope=-SLOPE)),
    ([-20e-12, 0.0, 20e-12], [1e-15, np.nan, 3e-15]),
    ([0.0, 0.0, 0.0], [1e-15, 2e-15, 3e-15]),
    ([-20e-12, 20e-12], [1e-15]),
    ([-20e-12, 0.0, 20e-12], line([-20e-12, 0.0, 20e-12], zero=400e-12)),
])
def test_zero_lead_refuses_bad_comparisons(leads, charges):
    with pytest.raises(BenchError):
        detector.zero_lead(leads, charges)


def fake_offset_runs(runs, zero, probe_error):
    """Runs whose ports see each lead 3 ps late and the PFD 8 ps later still; the short run's
    line is probe_error off the q = 20 one."""
    def fake_run(corner, name, vcp, code, leads, spacing=detector.OFFSET_SPACING):
        runs.append((spacing, list(leads)))
        ports = [lead - 3e-12 for lead in leads]
        shown = zero + (probe_error if spacing != detector.OFFSET_SPACING else 0)
        return list(leads), ports, [lead - 8e-12 for lead in ports], line(ports, zero=shown)
    return fake_run


def test_offset_centres_its_q20_run_on_the_short_one(monkeypatch):
    runs = []
    monkeypatch.setattr(detector, "offset_run", fake_offset_runs(runs, 85e-12, 2e-12))
    ports, inputs = detector.offset(None, "low", 0.4, 75)
    assert ports == pytest.approx(85e-12, abs=1e-16)
    assert inputs == pytest.approx(77e-12, abs=1e-16)
    assert [spacing for spacing, _ in runs] == [detector.PROBE_SPACING, detector.OFFSET_SPACING]
    assert runs[0][1] == list(detector.OFFSET_PROBES)
    assert runs[1][1] == pytest.approx([90e-12 + step for step in detector.OFFSET_LEADS], abs=1e-18)


def test_offset_runs_again_when_the_short_run_misleads(monkeypatch):
    runs = []
    monkeypatch.setattr(detector, "offset_run", fake_offset_runs(runs, -31e-12, 50e-12))
    assert detector.offset(None, "high", 1.3, 75)[0] == pytest.approx(-31e-12, abs=1e-16)
    assert len(runs) == 3
    assert runs[2][1] == pytest.approx([-28e-12 + step for step in detector.OFFSET_LEADS], abs=1e-18)


def test_offset_refuses_a_short_run_far_off(monkeypatch):
    monkeypatch.setattr(detector, "offset_run", fake_offset_runs([], 10e-12, 400e-12))
    with pytest.raises(BenchError):
        detector.offset(None, "mid", 0.85, 75)


# LEAD AT THE PORTS
def test_rise_lead_of_the_product_file():
    # div crosses 0.9 V at 11.8 ns and ref_in at 11.95 ns, in the reference cycle 1
    data = detector.read_product(CASES / "detector_product.data")
    start = detector.window(1, 1)[0]
    found = detector.rise_lead(data["time"], data["ref_in"], data["div"], 0.9, start, start + detector.T_REF)
    assert found == pytest.approx(150e-12, abs=1e-16)
    swapped = detector.rise_lead(data["time"], data["div"], data["ref_in"], 0.9, start, start + detector.T_REF)
    assert swapped == pytest.approx(-150e-12, abs=1e-16)


def test_rise_lead_refuses_a_missing_edge():
    data = detector.read_product(CASES / "detector_product.data")
    start = detector.window(2, 1)[0]
    with pytest.raises(BenchError, match="reference"):
        detector.rise_lead(data["time"], data["ref_in"], data["div"], 0.9, start, start + detector.T_REF)
    with pytest.raises(BenchError, match="divider"):
        detector.rise_lead(data["time"], data["ref_g"], data["div"], 0.9, 11.85e-9, 20e-9)


# DIVIDER STAGE DELAY
class DelayCorner:
    vdd = 1.71

    def __init__(self, workdir):
        self.workdir = workdir


@pytest.mark.parametrize("printed", [{}, {"divider_delay": 1.3e-9}, {"divider_delay": -5e-12}])
def test_divider_delay_refuses_a_missing_or_odd_delay(monkeypatch, tmp_path, printed):
    monkeypatch.setattr(detector, "delay_deck", lambda corner: "")
    monkeypatch.setattr(detector, "ngspice", lambda deck, name, corner: printed)
    with pytest.raises(BenchError):
        detector.divider_delay(DelayCorner(tmp_path / str(len(printed))))


def test_divider_delay_runs_once_a_corner(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(detector, "delay_deck", lambda corner: "")
    monkeypatch.setattr(detector, "ngspice", lambda deck, name, corner: calls.append(name) or {"divider_delay": 144e-12})
    corner = DelayCorner(tmp_path / "once")
    assert detector.divider_delay(corner) == detector.divider_delay(corner) == 144e-12
    assert len(calls) == 1


# WORST OF THE THREE
@pytest.mark.parametrize("values", [(3e-12, -7e-12, 5e-12), (-7e-12, 5e-12, 3e-12), (5e-12, 3e-12, -7e-12)])
def test_worst_magnitude_in_every_order(values):
    assert detector.worst_magnitude(values) == pytest.approx(7e-12)


def test_worst_magnitude_of_two_unequal_values_both_orders():
    assert detector.worst_magnitude([2e-12, 9e-12]) == pytest.approx(9e-12)
    assert detector.worst_magnitude([9e-12, 2e-12]) == pytest.approx(9e-12)


@pytest.mark.parametrize("values", [[], [1e-12, np.nan, 2e-12]])
def test_worst_magnitude_refuses_missing_values(values):
    with pytest.raises(BenchError):
        detector.worst_magnitude(values)


# SIGN OF THE CORRECTION
@pytest.mark.parametrize("lead, net, expected", [
    (-3e-9, 40e-12, 1),
    (-3e-9, -40e-12, 0),
    (1.5e-9, 1e-12, 0),
    (1.5e-9, -1e-12, 1),
])
def test_wrong_way(lead, net, expected):
    assert detector.wrong_way(lead, net) == expected


@pytest.mark.parametrize("lead, net", [(0.0, 1e-12), (-3e-9, 0.0), (-3e-9, np.nan)])
def test_wrong_way_refuses_no_sign(lead, net):
    with pytest.raises(BenchError):
        detector.wrong_way(lead, net)


# LOGIC LEVEL
def test_logic_level():
    assert detector.logic_level(1.75, 1.8) == 1
    assert detector.logic_level(0.05, 1.8) == 0
    assert detector.logic_level(1.60, 1.71) == 1


@pytest.mark.parametrize("value", [0.9, np.nan])
def test_logic_level_refuses_a_middle_value(value):
    with pytest.raises(BenchError):
        detector.logic_level(value, 1.8)


# STIMULUS
def test_divider_pulse_sits_at_the_lead():
    leads = detector.schedule([(2, 1.5e-9), (6, -0.3e-9)])
    assert leads[0] == leads[2] == 1.5e-9
    assert leads[3] == leads[6] == -0.3e-9
    points = detector.div_wave(leads, 8, 1.8)
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0 and w == 1.8]
    mids = np.array(rises) + detector.EDGE / 2
    assert mids[2] == pytest.approx(detector.ref_rise(2) - 1.5e-9)
    assert mids[6] == pytest.approx(detector.ref_rise(6) + 0.3e-9)


def test_divider_pulse_comes_early_by_the_stage_delay():
    leads = detector.schedule([(3, 20e-12)])
    plain = detector.div_wave(leads, 5, 1.8)
    early = detector.div_wave(leads, 5, 1.8, delay=144e-12)
    assert len(plain) == len(early)
    assert [t - u for (t, _), (u, _) in zip(plain[1:], early[1:])] == pytest.approx([144e-12] * (len(plain) - 1))


def test_arm_spans_the_falling_edge_before_the_comparison():
    points = detector.arm_wave([5], 1.8)
    up = points[1][0] + detector.EDGE / 2
    down = points[3][0] + detector.EDGE / 2
    opening = detector.ref_rise(5) - detector.T_REF / 2
    assert up < opening < down
    assert opening - up == pytest.approx(detector.T_REF - detector.ARM_DELAY - detector.EDGE / 2)


# WAVEFORM FILES
def test_read_data_and_integrate_a_written_case():
    time, into_cp, supply, wide, _ = detector.read_data(CASES / "detector_pulse.data")
    # 0.5 mA from 2 to 3 ns, sampled every 0.1 ns, so the ramps add 0.05 ns
    assert detector.charge(time, into_cp, 1e-9, 5e-9) == pytest.approx(0.55e-12, rel=1e-6)
    assert -detector.charge(time, supply, 0, 10e-9) / 10e-9 == pytest.approx(1e-3)
    assert detector.logic_level(np.interp(8e-9, time, wide), 1.8) == 1


@pytest.mark.parametrize("name", ["detector_garbled.data", "detector_four_columns.data", "no_such_file.data"])
def test_read_data_refuses_bad_files(name):
    with pytest.raises(BenchError):
        detector.read_data(CASES / name)


# PRODUCT LOADS
def test_cp_levels_follow_the_control_range():
    levels = dict(detector.CP_LEVELS)
    assert levels["low"] == detector.CONTROL_RANGE[0]
    assert levels["high"] == detector.CONTROL_RANGE[1]
    assert levels["mid"] == pytest.approx(sum(detector.CONTROL_RANGE) / 2)


def test_code_bits_step_at_their_time():
    # 8 to 175 at 30 ns: bit 7 rises, bit 3 stays high and bit 4 low; 8 to 7 drops bit 3
    steps = [(0, 8), (30e-9, 175)]
    assert detector.bit_wave(steps, 7, 1.8) == [(0, 0.0), (30e-9, 0.0), (30e-9 + detector.EDGE, 1.8)]
    assert detector.bit_wave(steps, 3, 1.8) == [(0, 1.8)]
    assert detector.bit_wave(steps, 4, 1.8) == [(0, 0.0)]
    falling = [(0, 8), (30e-9, 7)]
    assert detector.bit_wave(falling, 3, 1.8) == [(0, 1.8), (30e-9, 1.8), (30e-9 + detector.EDGE, 0.0)]


def test_level_wave_falls_once():
    assert detector.level_wave([(0, 1), (25e-9, 0)], 1.8) == [(0, 1.8), (25e-9, 1.8), (25e-9 + detector.EDGE, 0.0)]


def test_held_source_reaches_the_end():
    assert detector.held([(0, 0.0)], 5e-9) == detector.pwl([(0, 0.0), (5e-9, 0.0)])
    assert detector.held([(0, 0.0), (6e-9, 1.8)], 5e-9) == detector.pwl([(0, 0.0), (6e-9, 1.8)])


def test_read_product_names_its_columns():
    data = detector.read_product(CASES / "detector_product.data")
    assert set(detector.PRODUCT_COLUMNS) <= set(data)
    # 0.7 mA for 0.5 ns
    assert detector.charge(data["time"], data["into_cp"], 1e-9, 4e-9) == pytest.approx(0.35e-12, rel=1e-6)
    assert detector.unit_current(data["time"], data["iref_current"], 0, 40e-9) == pytest.approx(4.1e-6)


@pytest.mark.parametrize("name", ["detector_product_garbled.data", "detector_product_ten_columns.data",
                                  "detector_pulse.data", "no_such_file.data"])
def test_read_product_refuses_bad_files(name):
    with pytest.raises(BenchError):
        detector.read_product(CASES / name)


def test_unit_current_refuses_current_out_of_the_pump():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(BenchError):
        detector.unit_current(time, np.full_like(time, -20e-6), 0, 10e-9)
    with pytest.raises(BenchError):
        detector.unit_current(time, np.full_like(time, 20e-6), 20e-9, 30e-9)


# DELIVERED FRACTION
def test_delivered_fraction_of_a_known_pump():
    # 0.92 of code 175 at 4 uA, with 6 fC a comparison
    lsb, code, ratio, fixed = 4e-6, 175, 0.92, 6e-15
    leads = [0.5e-9, -0.5e-9, 0.5e-9, -0.5e-9]
    charges = [ratio * code * lsb * lead + fixed for lead in leads]
    found, found_fixed = detector.delivered_fraction(leads, charges, code, lsb)
    assert found == pytest.approx(ratio, rel=1e-9)
    assert found_fixed == pytest.approx(fixed, rel=1e-9)


def test_delivered_fraction_sign_follows_the_charge():
    found, _ = detector.delivered_fraction([-0.5e-9, 0.5e-9], [0.35e-12, -0.35e-12], 175, 4e-6)
    assert found == pytest.approx(-1.0)


@pytest.mark.parametrize("leads, charges, code, lsb", [
    ([0.5e-9], [1e-13], 175, 4e-6),
    ([0.5e-9, 0.5e-9], [1e-13, 2e-13], 175, 4e-6),
    ([0.5e-9, -0.5e-9], [1e-13, np.nan], 175, 4e-6),
    ([0.5e-9, -0.5e-9], [1e-13, -1e-13], 0, 4e-6),
    ([0.5e-9, -0.5e-9], [1e-13, -1e-13], 175, 0.0),
])
def test_delivered_fraction_refuses_bad_input(leads, charges, code, lsb):
    with pytest.raises(BenchError):
        detector.delivered_fraction(leads, charges, code, lsb)


# BIAS AND DUMP SETTLING
def test_bias_settling_of_a_known_decay():
    data = detector.read_product(CASES / "detector_product.data")
    # 30 mV decaying with 4 ns from 5 ns: 30 exp(-5/4) = 8.6 mV at 10 ns, within 10 mV after 4 ln 3 ns
    offset, settle = detector.settle_figures(data["time"], data["vbp"], 5e-9, 10e-9, 35e-9)
    assert offset == pytest.approx(0.03 * np.exp(-5 / 4), rel=2e-3)
    assert settle == pytest.approx(4e-9 * np.log(3), abs=0.1e-9)
    flat, never = detector.settle_figures(data["time"], data["vcn"], 5e-9, 10e-9, 35e-9)
    assert flat == pytest.approx(0, abs=1e-12) and never == 0


def test_bias_settling_refuses_events_out_of_order():
    data = detector.read_product(CASES / "detector_product.data")
    with pytest.raises(BenchError):
        detector.settle_figures(data["time"], data["vbp"], 10e-9, 5e-9, 35e-9)


def test_dump_settling_of_a_known_decay():
    data = detector.read_product(CASES / "detector_product.data")
    # 20 mV decaying with 2 ns from 10 ns falls under 1 mV after 2 ln 20 ns
    settle = detector.dump_settle(data["time"], data["dump"], data["cp"], 10e-9, 40e-9)
    assert settle == pytest.approx(2e-9 * np.log(20), abs=0.1e-9)
    assert detector.dump_settle(data["time"], data["cp"], data["cp"], 10e-9, 40e-9) == 0


# POOL
def test_pool_defaults_and_takes_a_smaller_one(monkeypatch):
    monkeypatch.delenv(detector.POOL_VARIABLE, raising=False)
    assert detector.runs_at_once() == detector.RUNS_AT_ONCE
    monkeypatch.setenv(detector.POOL_VARIABLE, "1")
    assert detector.runs_at_once() == 1


@pytest.mark.parametrize("text", ["0", "4", "two", "-1"])
def test_pool_refuses_a_bad_size(monkeypatch, text):
    monkeypatch.setenv(detector.POOL_VARIABLE, text)
    with pytest.raises(BenchError):
        detector.runs_at_once()


# OFFSET CODE
class Named:
    def __init__(self, name):
        self.name = name


def test_offset_code_is_the_corners_own():
    for name, code in detector.OFFSET_CODE.items():
        assert detector.offset_code(Named(name)) == code
        assert 1 <= code < detector.CODE


@pytest.mark.parametrize("table, name", [
    ({"tt": 98}, "nokit"),
    ({"tt": 0}, "tt"),
    ({"tt": 256}, "tt"),
    ({"tt": 98.5}, "tt"),
])
def test_offset_code_refuses_a_missing_or_bad_code(monkeypatch, table, name):
    monkeypatch.setattr(detector, "OFFSET_CODE", table)
    with pytest.raises(BenchError):
        detector.offset_code(Named(name))


# COMPLIANCE
# A pump whose halves are on together for the reset width at every lead, with a fixed charge.
WIDTH, FIXED, LSB, CODE = 0.3e-9, -5e-15, 4e-6, 30


def pump_point(level, source, sink, leads=detector.COMPLIANCE_LEADS, lsb=LSB):
    charges = []
    for lead in leads:
        dn, up = (abs(lead) + WIDTH, WIDTH) if lead > 0 else (WIDTH, abs(lead) + WIDTH)
        charges.append(source * CODE * lsb * dn - sink * CODE * lsb * up + FIXED)
    return list(leads), charges, [level] * len(leads), lsb


def test_half_slopes_find_each_half_alone():
    leads, charges, _, _ = pump_point(0.1, 0.96, 0.30)
    source, sink = detector.half_slopes(leads, charges)
    assert source == pytest.approx(0.96 * CODE * LSB, rel=1e-9)
    assert sink == pytest.approx(0.30 * CODE * LSB, rel=1e-9)
    # swapped halves come out swapped, in any order of the comparisons
    leads, charges, _, _ = pump_point(0.1, 0.30, 0.96, leads=(1e-9, -0.5e-9, 0.5e-9, -1e-9))
    assert detector.half_slopes(leads, charges) == pytest.approx((0.30 * CODE * LSB, 0.96 * CODE * LSB))


@pytest.mark.parametrize("leads", [(0.5e-9, 1e-9, -0.5e-9), (0.5e-9, 0.5e-9, -0.5e-9, -1e-9),
                                   (0.5e-9, 1e-9, 1.5e-9, -1e-9)])
def test_half_slopes_refuse_a_missing_width(leads):
    with pytest.raises(BenchError):
        detector.half_slopes(leads, [1e-15] * len(leads))


def test_compliance_table_of_a_known_pump():
    halves = {0.1: (0.97, 0.25), 0.2: (0.99, 0.60), 0.3: (1.0, 0.85), 0.4: (1.0, 0.95)}
    levels = list(halves)
    points = [pump_point(level, *halves[level]) for level in levels]
    table = detector.compliance_table(levels, points, CODE)
    assert [row[0] for row in table] == levels
    for level, fraction, source, sink in table:
        assert source == pytest.approx(halves[level][0] / 1.0, rel=1e-9)
        assert sink == pytest.approx(halves[level][1] / 0.95, rel=1e-9)
    # equal halves give their own fraction
    level, fraction, _, _ = detector.compliance_table([0.1, 0.4], [pump_point(0.1, 0.8, 0.8),
                                                                   pump_point(0.4, 1.0, 1.0)], CODE)[0]
    assert fraction == pytest.approx(0.8, rel=1e-9)


def test_compliance_table_sorts_its_levels_and_keeps_each_runs_lsb():
    points = {0.4: pump_point(0.4, 1.0, 1.0, lsb=4e-6), 0.1: pump_point(0.1, 0.9, 0.3, lsb=5e-6)}
    for order in ([0.1, 0.4], [0.4, 0.1]):
        table = detector.compliance_table(order, [points[level] for level in order], CODE)
        assert [row[0] for row in table] == [0.1, 0.4]
        assert table[0][2:] == pytest.approx((0.9, 0.3))
        assert table[1][2:] == (1.0, 1.0)


def test_compliance_table_refuses_bad_runs():
    good = [pump_point(0.1, 0.9, 0.3), pump_point(0.4, 1.0, 1.0)]
    with pytest.raises(BenchError):
        detector.compliance_table([0.1, 0.4], good[:1], CODE)
    with pytest.raises(BenchError):
        detector.compliance_table([0.4, 0.4], good, CODE)
    with pytest.raises(BenchError):
        detector.compliance_table([0.1, 0.4], [pump_point(0.1, 0.9, -0.3), good[1]], CODE)
    leads, charges, levels, lsb = good[0]
    with pytest.raises(BenchError):
        detector.compliance_table([0.1, 0.4], [(leads, charges[:3], levels, lsb), good[1]], CODE)
    with pytest.raises(BenchError):
        detector.compliance_table([0.1, 0.4], [(leads, charges, [0.12] * 4, lsb), good[1]], CODE)
    with pytest.raises(BenchError):
        detector.compliance_table([0.1, 0.4], [(leads, charges[:3] + [np.nan], levels, lsb), good[1]], CODE)


def test_compliance_parameters_name_every_level():
    table = [(0.1, 0.6, 0.97, 0.26), (0.4, 0.98, 1.0, 1.0)]
    assert detector.compliance_parameters(table) == {
        "pump_compliance_v_k0": 0.1, "pump_compliance_source_k0": 0.97, "pump_compliance_sink_k0": 0.26,
        "pump_compliance_v_k1": 0.4, "pump_compliance_source_k1": 1.0, "pump_compliance_sink_k1": 1.0}
