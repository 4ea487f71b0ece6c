"""Model parameters fitted to short block runs at the corner, then the models that read them."""
import concurrent.futures
import contextlib
import copy
import io
import json
import math
import re
import resource
import sys
from time import monotonic

import numpy as np

import edges
from common import ROOT, BenchError, figure, ngspice, parse_figures, run_deck
from blocks import detector, divider, filter_bias, vco

sys.path.insert(0, str(ROOT))
from model import replay, rn_run, rows as loop_rows  # noqa: E402
from model.params import read_params, write_params  # noqa: E402

PROCESSES = 4                  # ngspice runs at a time, within the machine's core slots
PARAMS_FILE = "model_params.txt"
REF_HZ = 100e6

# VCO
FIT_BANDS = (0, 5, 10, 15)
BIT_BANDS = (1, 2, 4, 8)       # one point each at mid control, so every bank bit has its own weight
# Forced control levels of the grid. The pump can take vctrl to within about 50 mV of either
# rail, so the grid spans that and the models never extrapolate. A new VCO needs only this list.
GRID_CONTROL = (0.05, 0.2, 0.4, 0.55, 0.7, 0.85, 1.0, 1.15, 1.3, 1.5)
RAIL_MARGIN = 0.05             # top level below vdd
MID_CONTROL = 0.85
DRIFT_BAND = 8
DRIFT_STEP_C = 10.0
TEMPERATURE_RANGE = (-40.0, 85.0)
COIL_HENRY = 5e-9              # coil_pi's nominal L and series R, both scaled by coil_scale
COIL_OHM = 5.47
LOSS_SPAN = 4                  # the fitted loss may reach this many times the coil's own
FIT_LIMIT_PPM = 2000.0

# FILTER
CP_BIAS = 0.85
WELL_LEVELS = (0.4, 1.3)
WELL_PROBE_HZ = 1e6
FILTER_BAND_HZ = (1e3, 10e6)   # R1 and R3 are distributed, which bends the admittance above
FILTER_LIMIT = 0.01            # worst relative admittance error of the fitted network

# PUMP AND DETECTOR
DETECTOR_CP = 0.9
PUMP_PROBE = 0.5e-9            # lead and lag either side of zero, inside the linear range
WIDE_LEAD = 1.5e-9
PROBES = ("v(up)", "v(dn)", "v(xdet.xpfd.x)", "v(xdet.xpfd.xd)")
# Gated comparisons at lock: a coarse run at three leads finds the static lag, then a fine run
# places five leads about that lag. A comparison's charge is taken over 12 cycles, which held
# 99.7 % of the 24-cycle charge at codes 20 to 113 at tt, and its tail into the next one is small.
# The charge bends at zero lag, so a lag within 50 ps is interpolated across the bend, and one
# beyond is extrapolated along the straight part. That found the lag within 3.1 ps even at
# 90 ps (the swept codes at the three corners in the CI run of commit 968e675), so all five fine
# leads lie within 25 ps of it.
COARSE_LEADS = tuple(lead * 1e-12 for lead in (0, -50, 50))
FINE_OFFSETS = tuple(offset * 1e-12 for offset in (0, -10, 10, -20, 20))
FINE_RUNS = 3                  # fine runs at most a code, each about the lag found so far
REACH = 200e-12                # farthest a lag may lie from the coarse leads
SWEEP_SPACING = 12
LOCK_WINDOW = 25e-12           # the slope at lock is taken within this of the static lag
LOCK_POINTS = 5                # fewest comparisons inside that window
# The lock points are ranked by bandwidth before the sweep with a flat gain a code, about the
# pump's at tt. Only their order is used.
RANKING_CODES = (1, 255)
RANKING_GAIN_A = 5e-6

# DIVIDERS
DIVIDER_PERIODS = 4            # one carry period of the bench's Johnson counter
FMAX_STEPS = 4                 # about 200 MHz, kept as the lower end of the last bracket
DIV2_SETTLE = 4e-9
DIV2_PERIODS = 16
DIV2_STEPS_PER_CYCLE = 50
DIV2_EDGE = 60e-12


# TANK FIT

def grid_control(vdd):
    return GRID_CONTROL + (round(vdd - RAIL_MARGIN, 4),)


def bank_bits(band):
    return [(band >> k) & 1 for k in range(4)]


def level_index(control, levels):
    matches = [k for k, level in enumerate(levels) if abs(level - control) < 1e-9]
    if len(matches) != 1:
        raise BenchError(f"tank fit: {control} V is not one of the grid's control levels")
    return matches[0]


def tank_terms(band, control, levels):
    """Row of the tank's capacitance: the four bank bits, the varactor at each control level,
    then its change per band step at each level but the middle one.

    The varactor's average capacitance depends on the swing, which grows toward the top of the
    bank, so its term moves with the band code. At the middle level that change cannot be told
    from the bank bits, which therefore carry it."""
    k = level_index(control, levels)
    middle = level_index(MID_CONTROL, levels)
    level = [0.0] * len(levels)
    level[k] = 1.0
    slope = [0.0] * len(levels)
    slope[k] = float(band)
    return bank_bits(band) + level + slope[:middle] + slope[middle + 1:]


def tank_capacitance(frequency, loss, inductance):
    """Capacitance that resonates with L and its series loss R at frequency: w^2 = 1/(L C) - (R/L)^2."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (inductance * (omega ** 2 + (loss / inductance) ** 2))


def tank_frequency(solution, loss, inductance, settings, levels):
    capacitance = np.array([np.dot(tank_terms(band, control, levels), solution) for band, control in settings])
    if np.any(capacitance <= 0):
        raise BenchError("tank fit: negative tank capacitance")
    square = 1 / (inductance * capacitance) - (loss / inductance) ** 2
    if np.any(square <= 0):
        raise BenchError("tank fit: the loss stops the tank from resonating")
    return np.sqrt(square) / (2 * np.pi)


def tank_solve(points, loss, inductance, levels):
    """Capacitance terms for one loss, and the relative frequency errors at the points."""
    terms = np.array([tank_terms(band, control, levels) for band, control, _ in points])
    measured = np.array([frequency for _, _, frequency in points])
    capacitance = tank_capacitance(measured, loss, inductance)

    # Rows are weighted by 1/C, so the fit spreads relative, not absolute, error.
    weight = 1 / capacitance
    solution, _, rank, _ = np.linalg.lstsq(terms * weight[:, None], capacitance * weight, rcond=None)
    if rank < terms.shape[1]:
        raise BenchError("tank fit: the points do not fix every bank bit and control term")
    try:
        fitted = tank_frequency(solution, loss, inductance, [(band, control) for band, control, _ in points],
                                levels)
    except BenchError:
        return solution, np.full(measured.size, np.inf)
    return solution, fitted / measured - 1


def tank_fit(points, inductance, loss_limit, levels):
    """Fit the lossy tank to (band, vctrl, f) points, with its series loss between 0 and loss_limit.

    Returns the capacitance terms (F, and F per band step), the loss (ohm) and the worst error
    in ppm."""
    points = list(points)
    if len(points) < len(tank_terms(0, MID_CONTROL, levels)) + 1:
        raise BenchError(f"tank fit: {len(points)} points are too few")
    for band, control, frequency in points:
        if not (0 <= band <= 15 and np.isfinite(control) and np.isfinite(frequency) and frequency > 0):
            raise BenchError(f"tank fit: unusable point band {band} at {control} V, {frequency} Hz")
    if not (np.isfinite(inductance) and inductance > 0 and np.isfinite(loss_limit) and loss_limit > 0):
        raise BenchError("tank fit: inductance and loss limit must be positive")

    def spread(loss):
        return float(np.sqrt(np.mean(tank_solve(points, loss, inductance, levels)[1] ** 2)))

    # LOSS BY SCAN, THEN GOLDEN SECTION
    scan = np.linspace(0, loss_limit, 41)
    best = int(np.argmin([spread(loss) for loss in scan]))
    low, high = scan[max(best - 1, 0)], scan[min(best + 1, scan.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        inner_low = high - ratio * (high - low)
        inner_high = low + ratio * (high - low)
        if spread(inner_low) <= spread(inner_high):
            high = inner_high
        else:
            low = inner_low
    loss = (low + high) / 2
    solution, errors = tank_solve(points, loss, inductance, levels)
    return solution, loss, float(np.max(np.abs(errors)) * 1e6)


def tuning_grid(solution, loss, inductance, levels, working):
    """Frequency of every band at every control level, checked for the signs of the gains.

    The frequency must rise with the band code everywhere and fall with vctrl between the levels
    inside the working range (the outer taps). Outside it the curve may turn over, and the models
    take it as it is."""
    grid = np.array([tank_frequency(solution, loss, inductance, [(band, control) for control in levels], levels)
                     for band in range(16)])
    levels = np.asarray(levels)
    inside = (levels[:-1] >= working[0]) & (levels[1:] <= working[1])
    if np.any(np.diff(grid, axis=1)[:, inside] >= 0):
        raise BenchError(f"tank fit: frequency does not fall with vctrl from {working[0]:.3f} to "
                         f"{working[1]:.3f} V in every band")
    if np.any(np.diff(grid, axis=0) <= 0):
        raise BenchError("tank fit: frequency does not rise with the band code")
    return grid


def falling_from(grid, levels):
    """Lowest control level from which every band's grid falls all the way up."""
    falling = np.all(np.diff(grid, axis=1) < 0, axis=0)
    k = len(levels) - 1
    while k > 0 and falling[k - 1]:
        k -= 1
    return levels[k]


# FILTER FIT

def read_filter_ac(path):
    """Frequency, admittance at cp (vctrl free), admittance at vctrl (cp held), vctrl over cp."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable filter run ({error})") from error
    if table.shape[1] != 7 or table.shape[0] < 10:
        raise BenchError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected 7 columns")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: non-finite values")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError(f"{path}: frequency does not increase")
    return (frequency, table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4],
            table[:, 5] + 1j * table[:, 6])


def filter_admittances(frequency, r1, c1, c2, r3, c3):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    at_cp = s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    at_vctrl = 1 / r3 + s * c3
    return at_cp, at_vctrl


def scaled_lstsq(terms, values):
    """Least squares with every column scaled to unit norm first, since s and s^2 differ by decades."""
    scale = np.linalg.norm(terms, axis=0)
    if np.any(scale == 0):
        raise BenchError("fit: a term is zero at every point")
    solution, _, rank, _ = np.linalg.lstsq(terms / scale, values, rcond=None)
    if rank < terms.shape[1]:
        raise BenchError("fit: the points do not fix every term")
    return solution / scale


def filter_fit(frequency, at_cp, at_vctrl):
    """R1, C1, C2, R3, C3 of the filter from its two admittances, and the worst relative error.

    R3 and C3 come from vctrl with cp held. Their branch is then taken off the admittance at cp,
    and what remains, s C2 + s C1 / (1 + s R1 C1), is fitted linearly in C1 + C2, R1 C1 C2 and R1 C1."""
    frequency = np.asarray(frequency, dtype=float)
    at_cp = np.asarray(at_cp, dtype=complex)
    at_vctrl = np.asarray(at_vctrl, dtype=complex)
    if frequency.size < 6 or at_cp.shape != frequency.shape or at_vctrl.shape != frequency.shape:
        raise BenchError("filter fit: too few or unequal points")
    if not (np.all(np.isfinite(at_cp)) and np.all(np.isfinite(at_vctrl))):
        raise BenchError("filter fit: non-finite admittance")
    omega = 2 * np.pi * frequency
    s = 1j * omega

    # R3 AND C3
    weight = 1 / np.abs(at_vctrl)
    rows = np.vstack([np.column_stack([weight, 0 * omega]), np.column_stack([0 * omega, omega * weight])])
    conductance, c3 = scaled_lstsq(rows, np.concatenate([at_vctrl.real * weight, at_vctrl.imag * weight]))
    if conductance <= 0 or c3 <= 0:
        raise BenchError(f"filter fit: R3 branch gives 1/R3 = {conductance:.3g} S and C3 = {c3:.3g} F")
    r3 = 1 / conductance

    # R1, C1 AND C2
    rest = at_cp - s * c3 / (1 + s * r3 * c3)
    weight = 1 / np.abs(rest)
    terms = np.column_stack([s, s * s, -s * rest]) * weight[:, None]
    target = rest * weight
    total, product, tau = scaled_lstsq(np.vstack([terms.real, terms.imag]),
                                       np.concatenate([target.real, target.imag]))
    if tau <= 0 or product <= 0:
        raise BenchError(f"filter fit: R1 C1 = {tau:.3g} s and R1 C1 C2 = {product:.3g} give no network")
    c2 = product / tau
    c1 = total - c2
    if c1 <= 0 or c2 <= 0:
        raise BenchError(f"filter fit: C1 = {c1:.3g} F, C2 = {c2:.3g} F")
    r1 = tau / c1

    fitted_cp, fitted_vctrl = filter_admittances(frequency, r1, c1, c2, r3, c3)
    error = max(np.max(np.abs(fitted_cp / at_cp - 1)), np.max(np.abs(fitted_vctrl / at_vctrl - 1)))
    return (r1, c1, c2, r3, c3), float(error)


def filter_run(corner):
    low, high = WELL_LEVELS
    include = (f".param cp_bias={CP_BIAS} well_low={low}\n"
               f".control\nset probe_hz={WELL_PROBE_HZ:g}\nset well_high={high}\n.endc\n")
    folder = corner.workdir / "model_filter"
    (folder / "filter_ac.txt").unlink(missing_ok=True)
    wells = run_deck("model_filter.sp", folder, corner, include)
    frequency, at_cp, at_vctrl, ratio = read_filter_ac(folder / "filter_ac.txt")
    keep = (frequency >= FILTER_BAND_HZ[0]) & (frequency <= FILTER_BAND_HZ[1])
    network, error = filter_fit(frequency[keep], at_cp[keep], at_vctrl[keep])
    if error > FILTER_LIMIT:
        raise BenchError(f"filter fit: worst admittance error {100 * error:.2f} % "
                         f"over the limit of {100 * FILTER_LIMIT:.0f} %")
    for name in ("cwell_low", "cwell_high"):
        if not wells.get(name, 0) > 0:
            raise BenchError(f"model_filter.sp: no positive {name} in its output")

    # The lumped R3 C3 is checked against the measured vctrl/cp, which the fit did not use.
    r3, c3 = network[3], network[4]
    lumped = 1 / (1 + 2j * np.pi * frequency[keep] * r3 * c3)
    transfer_error = float(np.max(np.abs(lumped / ratio[keep] - 1)))
    return network, error, transfer_error, wells["cwell_low"], wells["cwell_high"]


# TAPS AND FORCED SETTLING

def equivalent_tau(settle, step, tolerance=filter_bias.SETTLE_TOLERANCE_V):
    """Time constant of the single pole that reaches the tolerance at the measured settle time."""
    if not (np.isfinite(settle) and settle > 0 and np.isfinite(step)) or abs(step) <= tolerance:
        raise BenchError(f"forced settling: no usable settle time {settle} for a {step} V step")
    return settle / math.log(abs(step) / tolerance)


def taps_run(corner):
    static = ngspice(filter_bias.static_deck(corner), "model_taps", corner)
    taps = [filter_bias.need(static, f"tap_{name}", "taps") for name in ("low", "mid", "high")]
    path = corner.workdir / "model_force_settle.dat"
    path.unlink(missing_ok=True)
    ngspice(filter_bias.settle_deck(corner, path), "model_force_settle", corner)
    time, vctrl = filter_bias.load_wave(path)
    settle = filter_bias.settle_time(time, vctrl, filter_bias.STEP_TIME_S + 40e-12)
    return taps, equivalent_tau(settle, taps[2] - taps[0])


# PUMP AND DETECTOR

def detector_plan():
    """An idle window for leakage, then zero lag, a lead and a lag for the pump line, and a wide lead.

    The idle window comes first because the pump current rings for about 60 ns after the charge
    of a wide lead, and tens of nanoamps of that tail would read as leakage."""
    idle = detector.FIRST_CYCLE
    leads = (0.0, PUMP_PROBE, -PUMP_PROBE, WIDE_LEAD)
    compared = [(idle + detector.SPACING * (k + 1), lead) for k, lead in enumerate(leads)]
    return compared, idle


def read_detector(path):
    """Time, current into cp, wide, up, dn, and the pfd's OR and delayed OR nodes."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable detector run ({error})") from error
    if table.shape[1] != 5 + len(PROBES) or table.shape[0] < 10:
        raise BenchError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, "
                         f"expected {5 + len(PROBES)} columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: non-finite samples or time that does not increase")
    return table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 6], table[:, 7], table[:, 8]


def pulse_width(time, value, level, start, stop):
    """Length of the first pulse above level within [start, stop], from interpolated crossings."""
    keep = (time >= start) & (time <= stop)
    rises = edges.crossings(time[keep], value[keep], level)
    falls = edges.crossings(time[keep], value[keep], level, rising=False)
    if rises.size == 0 or not np.any(falls > rises[0]):
        raise BenchError(f"no whole pulse above {level:.3g} V between {start:.4g} and {stop:.4g} s")
    return float(falls[falls > rises[0]][0] - rises[0])


def first_rise(time, value, level, start, stop):
    keep = (time >= start) & (time <= stop)
    rises = edges.crossings(time[keep], value[keep], level)
    if rises.size == 0:
        raise BenchError(f"no rise through {level:.3g} V between {start:.4g} and {stop:.4g} s")
    return float(rises[0])


def pump_figures(time, into_cp, wide, up, dn, either, delayed, compared, idle, vdd):
    """Pump line, fixed charge, leakage, reset width, moment and wide window from one detector run."""
    length = detector.SPACING
    (zero, _), (lead_cycle, lead), (lag_cycle, lag), (wide_cycle, _) = compared
    idle_start, idle_stop = detector.window(idle, length)
    leak = detector.charge(time, into_cp, idle_start, idle_stop) / (idle_stop - idle_start)
    charges = {cycle: detector.charge(time, into_cp, *detector.window(cycle, length))
               for cycle, _ in compared}
    slope = (charges[lead_cycle] - charges[lag_cycle]) / (lead - lag)
    if not slope > 0:
        raise BenchError(f"pump line: charge falls with the divider lead ({slope:.3g} A)")

    start, stop = detector.window(zero, length)
    fixed = charges[zero] - leak * (stop - start)
    edge = detector.ref_rise(zero)
    inside = (time > start) & (time < stop)
    moment_time = np.concatenate(([start], time[inside], [stop]))
    moment_current = np.interp(moment_time, time, into_cp) - leak
    weighted = moment_current * (moment_time - edge)
    moment = float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(moment_time)))

    level = vdd / 2
    reset = min(pulse_width(time, up, level, start, stop), pulse_width(time, dn, level, start, stop))
    if detector.logic_level(float(np.interp(detector.ref_rise(zero) + detector.T_REF / 2, time, wide)), vdd):
        raise BenchError("wide is set at zero lag")
    wide_start, wide_stop = detector.window(wide_cycle, length)
    if not detector.logic_level(float(np.interp(detector.ref_rise(wide_cycle) + detector.T_REF / 2,
                                                time, wide)), vdd):
        raise BenchError(f"wide is not set by a {WIDE_LEAD * 1e9:.1f} ns lead")
    window = (first_rise(time, delayed, level, wide_start, wide_stop)
              - first_rise(time, either, level, wide_start, wide_stop))
    if not 0 < window < WIDE_LEAD:
        raise BenchError(f"wide window {window:.3g} s lies outside 0 to {WIDE_LEAD:.3g} s")
    return {"pump_lsb_a": slope / detector.CODE, "pump_fixed_c": fixed, "cp_leak_a": leak,
            "cmp_charge_c": charges[zero], "cmp_moment_cs": moment, "pump_reset_s": reset,
            "wide_window_s": window}


def detector_run(corner):
    compared, idle = detector_plan()
    stop = detector.window(compared[-1][0], detector.SPACING)[1] + 1e-9
    data = corner.workdir / "model_detector.data"
    data.unlink(missing_ok=True)
    text = detector.deck(corner, DETECTOR_CP, compared, stop, data, "detector for the model's pump terms",
                         probes=PROBES)
    ngspice(text, "model_detector", corner)
    return pump_figures(*read_detector(data), compared, idle, corner.vdd)


# PUMP GAIN AT LOCK

def grid_params(grid, levels, taps):
    """The parameters the replay reads: the VCO grid and the taps."""
    values = {"ref_hz": REF_HZ, "tap_low_v": taps[0], "tap_mid_v": taps[1], "tap_high_v": taps[2]}
    for k, control in enumerate(levels):
        values[f"vco_ctrl_v_k{k}"] = control
    for band in range(16):
        for k in range(len(levels)):
            values[f"vco_hz_b{band}_k{k}"] = grid[band, k]
    return values


def ranking_params(values):
    """The values with a flat pump gain in place of the swept one, to rank the lock points
    before the pump sweep has run."""
    ranked = {name: value for name, value in values.items() if not name.startswith(("pump_code_k", "pump_gain_a_k",
                                                                                    "pump_fixed_c_k"))}
    for k, code in enumerate(RANKING_CODES):
        ranked.update({f"pump_code_k{k}": code, f"pump_gain_a_k{k}": RANKING_GAIN_A, f"pump_fixed_c_k{k}": 0.0})
    return ranked


def filter_params(network, cwell_low, cwell_high):
    r1, c1, c2, r3, c3 = network
    return {"r1_ohm": r1, "c1_f": c1, "c2_f": c2, "r3_ohm": r3, "c3_f": c3,
            "cwell_low_f": cwell_low, "cwell_high_f": cwell_high,
            "cwell_low_v": WELL_LEVELS[0], "cwell_high_v": WELL_LEVELS[1]}


def sweep_codes(replayed, bandwidths):
    """Codes of the pump sweep, rising: the lowest and highest over every replayed outcome and over
    the outcomes of each row q, and the codes of the lowest and highest bandwidth at the largest
    row q, bandwidths being keyed (s, q, band, code) as the replay's loops give them."""
    codes = {code for outcomes in replayed.values() for _, code in outcomes}
    if not codes:
        raise BenchError("pump sweep: the replay gives no code at any channel")
    chosen = {min(codes), max(codes)}
    for q in loop_rows.ROW_QS:
        row = [code for (_, channel_q), outcomes in replayed.items() if channel_q == q for _, code in outcomes]
        if not row:
            raise BenchError(f"pump sweep: the replay gives no code at q = {q}")
        chosen.update((min(row), max(row)))
    largest = [key for key in bandwidths if key[1] == max(loop_rows.ROW_QS)]
    if not largest:
        raise BenchError(f"pump sweep: no lock point at q = {max(loop_rows.ROW_QS)} to rank")
    chosen.update(pick(largest, key=bandwidths.get)[3] for pick in (min, max))
    if len(chosen) < 2:
        raise BenchError(f"pump sweep: the replay gives code {min(chosen)} alone")
    return tuple(sorted(chosen))


def lowest_code(replayed, q):
    codes = [code for (_, channel_q), outcomes in replayed.items() if channel_q == q for _, code in outcomes]
    if not codes:
        raise BenchError(f"the replay gives no code at q = {q}")
    return min(codes)


def offset_code_check(corner_name, lowest):
    """The detector bench's offset code must not lie above the replay's lowest q = 20 code."""
    if corner_name not in detector.OFFSET_CODE:
        raise BenchError(f"the detector bench has no offset code for {corner_name}")
    held = detector.OFFSET_CODE[corner_name]
    if lowest < held:
        raise BenchError(f"the replay gives code {lowest} at q = {detector.Q}, below the detector bench's "
                         f"offset code {held} at {corner_name}")


def lock_slope(leads, charges, window=LOCK_WINDOW, points=LOCK_POINTS):
    """Static lag (the divider lead of zero charge), the slope of charge against lead within
    window of it (A) and that line's charge at zero lead (C).

    The first static lag is the crossing of the measured points. The line through the points
    within the window then moves it, until the window holds the same points twice."""
    leads, charges = detector.paired(leads, charges, "lock slope: leads and charges")
    order = np.argsort(leads)
    leads, charges = leads[order], charges[order]
    if np.any(np.diff(leads) == 0):
        raise BenchError("lock slope: two comparisons have the same lead")
    if np.any(np.diff(charges) <= 0):
        raise BenchError("lock slope: the charge does not rise with the divider lead at every step")
    if not charges[0] < 0 < charges[-1]:
        raise BenchError(f"lock slope: no zero charge between {leads[0] * 1e12:.0f} and "
                         f"{leads[-1] * 1e12:.0f} ps")
    static = float(np.interp(0.0, charges, leads))
    chosen = None
    for _ in range(10):
        near = np.abs(leads - static) <= window * (1 + 1e-9)
        if near.sum() < points:
            raise BenchError(f"lock slope: {near.sum()} comparisons within {window * 1e12:.0f} ps of the "
                             f"static lag {static * 1e12:.1f} ps, {points} needed")
        if chosen is not None and np.array_equal(near, chosen):
            return static, slope, intercept
        chosen = near
        slope, intercept = (float(value) for value in np.polyfit(leads[near], charges[near], 1))
        static = -intercept / slope
    raise BenchError("lock slope: the points within the window do not settle")


def local_slope(leads, charges, static, window=LOCK_WINDOW, points=LOCK_POINTS):
    """Zero charge of the parabola through the comparisons within window of the static lag, and
    the parabola's slope there.

    In lock each comparison sees the static lag and a few picoseconds about it, so the loop's
    small-signal gain is the charge's slope there. The line through the window weighs the far
    points as much as the near ones and reads low where the charge bends near the lag."""
    leads, charges = detector.paired(leads, charges, "local slope: leads and charges")
    if not math.isfinite(static):
        raise BenchError("local slope: the static lag is not finite")
    near = np.abs(leads - static) <= window * (1 + 1e-9)
    if near.sum() < max(points, 3):
        raise BenchError(f"local slope: {near.sum()} comparisons within {window * 1e12:.0f} ps of the "
                         f"static lag {static * 1e12:.1f} ps, {points} needed")
    if np.unique(leads[near]).size < 3:
        raise BenchError("local slope: fewer than three distinct leads near the static lag")
    parabola = np.polyfit((leads[near] - static) / window, charges[near], 2)
    roots = [float(root.real) for root in np.roots(parabola) if abs(root.imag) < 1e-9 and abs(root.real) <= 1]
    if not roots:
        raise BenchError("local slope: the parabola has no zero within the window")
    root = min(roots, key=abs)
    slope = float(np.polyval(np.polyder(parabola), root) / window)
    if not slope > 0:
        raise BenchError(f"local slope: {slope:.3g} A at the zero, not positive")
    return static + root * window, slope


def crossing(leads, charges, reach=REACH):
    """Divider lead at which the charge crosses zero, rising with the lead, or a BenchError.

    Between the measured points it is interpolated. Past them it is extrapolated along the two
    outermost points on that side, at most reach beyond the last one."""
    leads, charges = detector.paired(leads, charges, "pump sweep: leads and charges")
    order = np.argsort(leads)
    leads, charges = leads[order], charges[order]
    if np.any(np.diff(leads) == 0) or np.any(np.diff(charges) <= 0):
        raise BenchError("pump sweep: the charge does not rise with the divider lead at every step")
    if charges[0] < 0 < charges[-1]:
        return float(np.interp(0.0, charges, leads))
    pair = slice(-2, None) if charges[-1] <= 0 else slice(0, 2)
    (lead_a, lead_b), (charge_a, charge_b) = leads[pair], charges[pair]
    found = float(lead_a - charge_a * (lead_b - lead_a) / (charge_b - charge_a))
    if not leads[0] - reach <= found <= leads[-1] + reach:
        raise BenchError(f"pump sweep: no zero charge within {reach * 1e12:.0f} ps of "
                         f"{leads[0] * 1e12:.0f} to {leads[-1] * 1e12:.0f} ps")
    return found


def near_lag(leads, charges, window=LOCK_WINDOW):
    """Comparisons within window of the lag found so far."""
    static = crossing(leads, charges)
    return int(np.sum(np.abs(np.asarray(leads) - static) <= window * (1 + 1e-9)))


def fine_leads(static, taken):
    """Leads about the static lag on a 1 ps grid, leaving out any within 3 ps of one already run."""
    leads = [round((static + offset) / 1e-12) * 1e-12 for offset in FINE_OFFSETS]
    return [lead for lead in leads if all(abs(lead - other) > 3e-12 for other in taken)]


def guide_codes(codes):
    """The lowest, highest and the code nearest their geometric mean, swept from the coarse run,
    and the rest, swept about the lag the first give."""
    codes = sorted(codes)
    if len(codes) < 3:
        return codes, []
    middle = min(codes[1:-1], key=lambda code: abs(math.log(code / math.sqrt(codes[0] * codes[-1]))))
    return [codes[0], middle, codes[-1]], [code for code in codes if code not in (codes[0], middle, codes[-1])]


def lag_guess(code, swept):
    """Static lag at a code from swept (code, lag) pairs, linear in 1/code between them and held
    beyond them."""
    pairs = sorted((1 / sweep_code, lag) for sweep_code, lag in swept)
    if len(pairs) < 2 or not all(math.isfinite(lag) for _, lag in pairs) or code <= 0:
        raise BenchError(f"pump sweep: no lag at code {code} from {len(pairs)} swept codes")
    return float(np.interp(1 / code, [inverse for inverse, _ in pairs], [lag for _, lag in pairs]))


def sweep_plan(leads):
    return [(detector.FIRST_CYCLE + SWEEP_SPACING * k, lead) for k, lead in enumerate(leads)]


def measured_lead(data, cycle, vdd):
    """Divider lead of one comparison at the multiplexers' outputs: the rise of ref_g less that of
    div_g at vdd/2, both within the reference cycle after Change opens."""
    start = detector.window(cycle, SWEEP_SPACING)[0]
    stop = start + detector.T_REF
    try:
        reference = first_rise(data["time"], data["ref_g"], vdd / 2, start, stop)
        divided = first_rise(data["time"], data["div_g"], vdd / 2, start, stop)
    except BenchError as error:
        raise BenchError(f"pump sweep: comparison at cycle {cycle}: {error}") from error
    return reference - divided


def sweep_run(corner, name, code, leads):
    """Asked leads, the leads measured at the PFD's inputs, charges into the filter and the bias
    block's LSB of one run of gated comparisons.

    The run opens with one more comparison at the first lead, whose charge is dropped, because
    the first comparison after the start read up to 0.5 fC low at code 113 at tt."""
    compared = sweep_plan([leads[0]] + list(leads))
    stop = detector.window(compared[-1][0], SWEEP_SPACING)[1]
    data = detector.run_product(corner, name, detector.CP_LEVELS[1][1], compared, stop, [(0, code)])
    measured = [measured_lead(data, cycle, corner.vdd) for cycle, _ in compared[1:]]
    charges = [detector.charge(data["time"], data["into_cp"], *detector.window(cycle, SWEEP_SPACING))
               for cycle, _ in compared[1:]]
    return list(leads), measured, charges, detector.unit_current(data["time"], data["iref_current"], 0, stop)


def pump_sweep(corner, code, runs=FINE_RUNS, guess=None):
    """Static lag, slope at lock (A), its line's charge at zero lead (C) and the LSB at one code,
    all against the lead measured at the PFD's inputs.

    The first run is the coarse one, or with a guess of the lag the fine leads about it and any
    coarse lead within LOCK_WINDOW of it, so that the slope is fitted to the same leads either way.
    A fine run is added while fewer than LOCK_POINTS comparisons lie within LOCK_WINDOW of the lag
    that all the runs so far give, so a lag far from the first leads costs a run, not a wrong
    slope. A fine run asks for its leads less the mean amount by which the measured leads have
    exceeded the asked ones, so that they land about the measured lag."""
    if guess is None:
        first = list(COARSE_LEADS)
    else:
        first = [lead for lead in COARSE_LEADS if abs(lead - guess) <= LOCK_WINDOW]
        first += fine_leads(guess, first)
    asked, leads, charges, lsb = sweep_run(corner, f"model_sweep_{code}", code, first)
    units = [lsb]
    for number in range(runs):
        if near_lag(leads, charges) >= LOCK_POINTS:
            break
        shift = float(np.mean(np.subtract(leads, asked)))
        fine = fine_leads(crossing(leads, charges) - shift, asked)
        if not fine:
            raise BenchError(f"pump sweep at code {code}: no new lead about the static lag")
        name = f"model_sweep_{code}_fine" + (f"{number + 1}" if number else "")
        more_asked, more_leads, more_charges, more_lsb = sweep_run(corner, name, code, fine)
        asked, leads, charges = asked + more_asked, leads + more_leads, charges + more_charges
        units.append(more_lsb)
    lsb = float(np.mean(units))
    static, slope, fixed = lock_slope(leads, charges)
    local_static, local = local_slope(leads, charges, static)
    return {"code": code, "static_s": static, "slope_a": slope, "fixed_c": fixed, "lsb_a": lsb,
            "local_s": local_static, "local_a": local, "fraction": slope / (code * lsb), "asked": asked, "leads": leads,
            "charges": charges}


def lead_shifts(sweeps):
    """Lowest and highest measured less asked lead over every comparison of the sweeps."""
    shifts = [measured - asked for sweep in sweeps for asked, measured in zip(sweep["asked"], sweep["leads"])]
    if not shifts or not all(math.isfinite(shift) for shift in shifts):
        raise BenchError("pump sweep: no measured leads")
    return min(shifts), max(shifts)


def pump_fractions(sweeps):
    """Fractions at the lowest and highest swept codes, and the one farther from 1 in ratio."""
    if len(sweeps) < 2:
        raise BenchError("pump fraction: fewer than two swept codes")
    ordered = sorted(sweeps, key=lambda sweep: sweep["code"])
    if ordered[0]["code"] == ordered[-1]["code"]:
        raise BenchError("pump fraction: the swept codes are all alike")
    low, high = ordered[0]["fraction"], ordered[-1]["fraction"]
    if not all(math.isfinite(value) and value > 0 for value in (low, high)):
        raise BenchError(f"pump fraction: {low} and {high} are not both positive")
    return low, high, max((low, high), key=lambda value: abs(math.log(value)))


# DIVIDERS

def quiet(function, *arguments):
    """Run a block bench's function and return its result with the figures it printed."""
    # redirect_stdout swaps sys.stdout for every thread, so no other job may print while this runs
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        result = function(*arguments)
    return result, parse_figures(text.getvalue())


def divider_timing(corner):
    _, figures = quiet(divider.main_divider, corner, DIVIDER_PERIODS)
    for name in ("count_errors", "div_delay_ps", "div_width_ns"):
        if name not in figures:
            raise BenchError(f"divider run printed no {name}")
    if figures["count_errors"] != 0:
        raise BenchError(f"divider miscounts at {divider.VCO_MHZ:.0f} MHz, the lowest sweep frequency")
    return figures["div_delay_ps"] * 1e-12, figures["div_width_ns"] * 1e-9


def prescaler_fmax(corner):
    return 1e6 * divider.bisect(lambda mhz: divider.divider_passes(corner, mhz),
                                divider.VCO_MHZ, divider.SWEEP_TOP_MHZ, FMAX_STEPS)


def halves(time, clock, output, vdd, settle):
    """True when output toggles once every two clock cycles at full swing after settle."""
    keep = time >= settle
    if not divider.full_swing(time, clock, vdd):
        return False
    swing = output[keep]
    if swing.max() < 0.8 * vdd or swing.min() > 0.2 * vdd:
        return False
    clock_rises = edges.crossings(time[keep], clock[keep], vdd / 2)
    output_rises = edges.crossings(time[keep], output[keep], vdd / 2)
    if clock_rises.size < 2:
        return False
    output_rises = output_rises[(output_rises > clock_rises[0]) & (output_rises < clock_rises[-1])]
    if output_rises.size < 4 or clock_rises.size < 2 * (output_rises.size - 1):
        return False
    try:
        counts = edges.cycles_per_period(clock_rises, output_rises)
    except BenchError:
        return False
    return bool(np.all(counts == 2))


def div2_passes(corner, mhz):
    period = 1e-6 / mhz
    step = period / DIV2_STEPS_PER_CYCLE
    stop = DIV2_SETTLE + 2 * DIV2_PERIODS * period
    folder = corner.workdir / f"model_div2_{mhz:.0f}"
    (folder / "div2.txt").unlink(missing_ok=True)
    include = (f".param period={period:.6g} edge={DIV2_EDGE:g}\n"
               f".control\nset tstep={step:.4g}\nset tstop={stop:.6g}\n.endc\n")
    run_deck("model_div2.sp", folder, corner, include)
    time, (clock, output) = edges.load_wrdata(folder / "div2.txt", 2)
    return halves(time, clock, output, corner.vdd, DIV2_SETTLE)


def div2_fmax(corner):
    if not div2_passes(corner, divider.VCO_MHZ):
        raise BenchError(f"div2 fails at {divider.VCO_MHZ:.0f} MHz, the lowest sweep frequency")
    return 1e6 * divider.bisect(lambda mhz: div2_passes(corner, mhz),
                                divider.VCO_MHZ, divider.SWEEP_TOP_MHZ, FMAX_STEPS)


# VCO RUNS

def vco_points(levels):
    points = [(band, control) for band in FIT_BANDS for control in levels]
    return points + [(band, MID_CONTROL) for band in BIT_BANDS]


def drift_temperature(temperature):
    """Ten degrees warmer, or cooler where that would leave the specified range."""
    if temperature + DRIFT_STEP_C <= TEMPERATURE_RANGE[1]:
        return temperature + DRIFT_STEP_C
    return temperature - DRIFT_STEP_C


def shifted_corner(corner, temperature, folder):
    """A copy of the corner whose header sets another temperature."""
    text = corner.header.read_text()
    if len(re.findall(r"^\.temp\s", text, re.MULTILINE)) != 1:
        raise BenchError(f"{corner.header}: expected exactly one .temp line")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(re.sub(r"^\.temp\s.*$", f".temp {temperature:g}", text, flags=re.MULTILINE))
    shifted = copy.copy(corner)
    shifted.header = header
    shifted.temp = temperature
    return shifted


def vco_frequency(corner, folder, band, control):
    name = f"band{band}_{control:.3f}"
    time, wave = vco.simulate(folder / name, band, control, True)
    try:
        lo, _ = vco.analyse(time, wave["out"], wave["clk_b"], [wave["i_vco"], wave["i_div"], wave["i_buf"]],
                            corner.vdd, vco.SKIP_NS * 1e-9)
    except BenchError as error:
        raise BenchError(f"VCO band {band} at {control:.3f} V, {name}: {error}") from error
    return 2 * lo


def vco_folder(corner, name):
    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vco_corner.spice").write_text(vco.corner_include(corner))
    return folder


# BENCH

def timed(name, function, *arguments):
    start = monotonic()
    result = function(*arguments)
    return name, monotonic() - start, result


def parameters(corner):
    """Run every block at the corner, fit, and write the parameter file. Returns its path."""
    folder = vco_folder(corner, "model_vco")
    warm_temperature = drift_temperature(corner.temp)
    warm = shifted_corner(corner, warm_temperature, corner.workdir / "model_vco_warm")
    warm_folder = vco_folder(warm, "model_vco_warm")
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall_start = monotonic()

    # The VCO points and the taps go first, since the replay's codes wait on them and the pump
    # sweeps on those codes. The other runs follow the sweeps, longest first, so that the lanes
    # end together. Each compliance level is a run of its own for the same reason.
    levels = grid_control(corner.vdd)
    grid_jobs = [("taps", taps_run, corner), ("filter", filter_run, corner)]
    grid_jobs += [(("vco", band, control), vco_frequency, corner, folder, band, control)
                  for band, control in vco_points(levels)]
    jobs = [("prescaler_fmax", prescaler_fmax, corner)]
    jobs += [(("pump_compliance", level), detector.compliance_point, corner, level)
             for level in detector.COMPLIANCE_LEVELS]
    jobs += [("pump_ungated", detector.ungated_fraction, corner), ("divider_timing", divider_timing, corner),
             ("detector", detector_run, corner),
             (("vco", DRIFT_BAND, MID_CONTROL, "warm"), vco_frequency, warm, warm_folder, DRIFT_BAND, MID_CONTROL),
             ("div2_fmax", div2_fmax, corner)]
    inductance = COIL_HENRY * corner.coil_scale
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = [pool.submit(timed, *job) for job in grid_jobs]
        try:
            done = [future.result() for future in futures]
            results = {name: result for name, _, result in done}
            measured = [(band, control, results[("vco", band, control)]) for band, control in vco_points(levels)]
            solution, loss, error_ppm = tank_fit(measured, inductance, LOSS_SPAN * COIL_OHM * corner.coil_scale,
                                                 levels)
            taps, tau = results["taps"]
            grid = tuning_grid(solution, loss, inductance, levels, (taps[0], taps[2]))
            (r1, c1, c2, r3, c3), _, _, cwell_low, cwell_high = results["filter"]
            ranking = ranking_params({**grid_params(grid, levels, taps), **filter_params(
                (r1, c1, c2, r3, c3), cwell_low, cwell_high)})
            replayed, curves = loop_rows.replay_all(ranking)
            codes = sweep_codes(replayed, loop_rows.replay_loops(ranking, replayed, curves)[0])

            # The other codes take their first leads about the lag that the outer codes and the
            # middle one give, which saves their coarse runs.
            first, rest = guide_codes(codes)
            futures = [pool.submit(timed, *job) for job in
                       [(("sweep", code), pump_sweep, corner, code) for code in first] + jobs]
            done += [future.result() for future in futures[:len(first)]]
            swept = [(result["code"], result["static_s"]) for _, _, result in done[-len(first):]]
            futures += [pool.submit(timed, ("sweep", code), pump_sweep, corner, code, FINE_RUNS,
                                    lag_guess(code, swept)) for code in rest]
            done += [future.result() for future in futures[len(first):]]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    results = {name: result for name, _, result in done}
    spent = {}
    for name, seconds, _ in done:
        part = name[0] if isinstance(name, tuple) else name
        spent[part] = spent.get(part, 0.0) + seconds
    cpu_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = cpu_end.ru_utime + cpu_end.ru_stime - cpu_start.ru_utime - cpu_start.ru_stime
    print("model fit run times (s): " + ", ".join(f"{part} {seconds:.0f}" for part, seconds in spent.items())
          + f"; ngspice CPU {cpu:.0f} s; wall {monotonic() - wall_start:.0f} s", file=sys.stderr)
    compliance = detector.compliance_table(
        detector.COMPLIANCE_LEVELS, [results[("pump_compliance", level)] for level in detector.COMPLIANCE_LEVELS])

    # TANK
    figure("vco_fit_error_ppm", error_ppm)
    figure("tank_loss_ohm", loss)
    if error_ppm > FIT_LIMIT_PPM:
        raise BenchError(f"tank fit misses its measured points by {error_ppm:.0f} ppm, "
                         f"over the limit of {FIT_LIMIT_PPM:.0f} ppm")
    figure("vco_falling_from_v", falling_from(grid, levels))
    drift = ((results[("vco", DRIFT_BAND, MID_CONTROL, "warm")] - results[("vco", DRIFT_BAND, MID_CONTROL)])
             / (warm_temperature - corner.temp))

    # FILTER, PUMP AND DIVIDERS
    (r1, c1, c2, r3, c3), filter_error, transfer_error, cwell_low, cwell_high = results["filter"]
    pump = results["detector"]
    sweeps = [results[("sweep", code)] for code in codes]
    low_fraction, high_fraction, worst_fraction = pump_fractions(sweeps)
    unit = float(np.mean([sweep["lsb_a"] for sweep in sweeps]))
    ungated_ratio, ungated_fixed = results["pump_ungated"]
    delay, width = results["divider_timing"]
    fmax = min(results["prescaler_fmax"], results["div2_fmax"])

    values = {"vdd": corner.vdd, "temp_c": corner.temp, **grid_params(grid, levels, taps)}
    values.update({"vco_drift_hz_per_c": drift, "force_tau_s": tau,
                   **filter_params((r1, c1, c2, r3, c3), cwell_low, cwell_high),
                   "pump_unit_a": unit, "pump_ungated_gain_ratio": ungated_ratio,
                   "pump_ungated_fixed_c": ungated_fixed, "pump_reset_s": pump["pump_reset_s"],
                   "cp_leak_a": pump["cp_leak_a"], "cmp_charge_c": pump["cmp_charge_c"],
                   "cmp_moment_cs": pump["cmp_moment_cs"], "wide_window_s": pump["wide_window_s"],
                   "div_delay_s": delay, "div_width_s": width, "divider_fmax_hz": fmax})
    for k, sweep in enumerate(sweeps):
        values.update({f"pump_code_k{k}": sweep["code"], f"pump_gain_a_k{k}": sweep["local_a"] / sweep["code"],
                       f"pump_fixed_c_k{k}": -sweep["local_a"] * sweep["local_s"]})
    values.update(detector.compliance_parameters(compliance))
    note = (f"Schematic block runs at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C).\n"
            f"VCO grid from the tank fit to {len(measured)} forced points at {len(levels)} control levels, "
            f"worst error {error_ppm:.0f} ppm.\n"
            f"vco_drift_hz_per_c from band {DRIFT_BAND} at {MID_CONTROL:.3f} V and {warm_temperature:g} C.\n"
            f"Leakage, comparison charge and moment, reset and wide window at code {detector.CODE}, cp {DETECTOR_CP} V.\n"
            f"pump_code_kN are the lowest and highest code of the replayed calibration over every legal channel\n"
            f"and over the channels of each q of {', '.join(map(str, loop_rows.ROW_QS))}, and the codes of the lowest "
            f"and highest bandwidth at q = {max(loop_rows.ROW_QS)}\n"
            f"with a flat pump gain. At each, gated comparisons {SWEEP_SPACING} cycles apart through the detector "
            f"bench's product deck,\n"
            f"{len(COARSE_LEADS)} at 0 and +-50 ps and {len(FINE_OFFSETS)} about the static lag (the coarse ones only at "
            f"the lowest, highest and middle codes),\n"
            f"each against its lead measured from div_g to ref_g at vdd/2,\n"
            f"give the static lag, and over the code the slope at its zero of the parabola through the comparisons "
            f"within {LOCK_WINDOW * 1e12:.0f} ps of it (pump_gain_a_kN)\n"
            f"and the charge at zero lag of the line of that slope through that zero (pump_fixed_c_kN). "
            f"The models take both linear in the code\n"
            f"between the swept codes and held beyond them.\n"
            f"pump_unit_a is the bias block's iref/5 in those runs.\n"
            f"pump_ungated_gain_ratio and pump_ungated_fixed_c from the detector bench's product deck with Change "
            f"held open,\n"
            f"comparisons 10 ns apart at code {detector.CODE // detector.Q}, against the same iref/5.\n"
            f"pump_compliance_* are each half's current at the bottom of cp against its own at "
            f"{detector.COMPLIANCE_LEVELS[-1]:g} V, at code {detector.COMPLIANCE_CODE}.\n"
            f"wide_window_s is the pfd's delay from its OR node to the delayed OR node.\n"
            f"divider_fmax_hz is the passing end of a {FMAX_STEPS}-step bisection from "
            f"{divider.VCO_MHZ:g} to {divider.SWEEP_TOP_MHZ:g} MHz.")
    path = corner.workdir / PARAMS_FILE
    write_params(path, values, note)

    figure("vco_drift_khz_per_c", drift * 1e-3)
    figure("r1_kohm", r1 * 1e-3)
    figure("c1_pf", c1 * 1e12)
    figure("c2_pf", c2 * 1e12)
    figure("r3_kohm", r3 * 1e-3)
    figure("c3_ff", c3 * 1e15)
    figure("filter_fit_error_pct", filter_error * 100)
    figure("filter_transfer_error_pct", transfer_error * 100)
    figure("cwell_low_ff", cwell_low * 1e15)
    figure("cwell_high_ff", cwell_high * 1e15)
    figure("force_tau_ns", tau * 1e9)

    # PUMP AT LOCK
    figure("pump_lsb_ua", unit * 1e6)
    for sweep in sweeps:
        code = sweep["code"]
        print(f"pump sweep at code {code}, asked and measured lead: " + ", ".join(
            f"{asked * 1e12:+.0f} ps {lead * 1e12:+.2f} ps {charge * 1e15:+.2f} fC"
            for asked, lead, charge in sorted(zip(sweep["asked"], sweep["leads"], sweep["charges"]))),
            file=sys.stderr)
        figure(f"pump_static_lag_ps_{code}", sweep["static_s"] * 1e12)
        figure(f"pump_slope_ua_per_code_{code}", sweep["slope_a"] / code * 1e6)
        figure(f"pump_local_ua_per_code_{code}", sweep["local_a"] / code * 1e6)
        figure(f"pump_fraction_{code}", sweep["fraction"])
        figure(f"pump_fixed_at_lock_fc_{code}", sweep["fixed_c"] * 1e15)
    shift_low, shift_high = lead_shifts(sweeps)
    figure("pump_lead_shift_low_ps", shift_low * 1e12)
    figure("pump_lead_shift_high_ps", shift_high * 1e12)
    figure("pump_fraction_low_code", low_fraction)
    figure("pump_fraction_high_code", high_fraction)
    figure("pump_fraction_worst", worst_fraction)
    figure("q20_lowest_code", lowest_code(replayed, detector.Q))

    figure("pump_detector_line_ua_per_code", pump["pump_lsb_a"] * 1e6)
    figure("pump_fixed_fc", pump["pump_fixed_c"] * 1e15)
    figure("pump_ungated_gain_ratio", ungated_ratio)
    figure("pump_ungated_fixed_fc", ungated_fixed * 1e15)
    for level, ratio, source, sink in compliance:
        figure(f"pump_fraction_cp{round(level * 1e3)}mv", ratio)
        figure(f"pump_source_ratio_cp{round(level * 1e3)}mv", source)
        figure(f"pump_sink_ratio_cp{round(level * 1e3)}mv", sink)
    figure("cp_leak_na", pump["cp_leak_a"] * 1e9)
    figure("cmp_charge_fc", pump["cmp_charge_c"] * 1e15)
    figure("cmp_moment_fc_ns", pump["cmp_moment_cs"] * 1e24)
    figure("pump_reset_ps", pump["pump_reset_s"] * 1e12)
    figure("wide_window_ps", pump["wide_window_s"] * 1e12)
    figure("div_delay_ps", delay * 1e12)
    figure("div_width_ns", width * 1e9)
    figure("prescaler_fmax_mhz", results["prescaler_fmax"] * 1e-6)
    figure("div2_fmax_mhz", results["div2_fmax"] * 1e-6)
    figure("divider_fmax_mhz", fmax * 1e-6)
    return path


# CHANNEL SET

CHANNELS = ((1, 4), (7, 10), (1, 20), (3, 8), (8, 20), (0, 4))
MODULUS_RANGE = (17.0, 17.8)
LARGEST_Q = 20
RUN_US = 80.0                  # stop time of every stage of a channel run
NOISE_CORNERS = ("tt",)        # the jitter row binds at typical only
RELEASES = (0.0, 0.25, 0.5, 0.75)              # divider phase at the start, in periods
HOPS = (((1, 4), (13, 20)), ((13, 20), (1, 4)))
REFUSED_HOPS = (((1, 20), (19, 20)),)          # N = 17.95 is out of range
REFUSED_STARTS = ((17, 19),)                   # N = 17.895, written before enable
REFUSED_ERROR = 5
RESET_CHANNEL = (0, 4)
ROW_HOLD_US = 2.0              # row runs need the lock point only


def midway_channel(params):
    """The legal channel nearest to midway between the mid-control frequencies of two adjacent bands.

    Of the band pairs whose midpoint lies in the channel range, the pair nearest the range's
    centre is taken. Returns (s, q)."""
    reference = params["ref_hz"]
    middle = level_index(MID_CONTROL, loop_rows.grid_levels(params))
    mids = [params[f"vco_hz_b{band}_k{middle}"] for band in range(16)]
    low, high = (MODULUS_RANGE[0] * reference, MODULUS_RANGE[1] * reference)
    centre = (low + high) / 2
    midpoints = [(mids[band] + mids[band + 1]) / 2 for band in range(15)]
    inside = [point for point in midpoints if low <= point <= high]
    if not inside:
        raise BenchError("no band pair has its midpoint inside the channel range")
    target = min(inside, key=lambda point: abs(point - centre)) / reference - 17
    fractions = [(s, q) for q in range(4, LARGEST_Q + 1) for s in range(q) if 5 * s <= 4 * q]
    return min(fractions, key=lambda fraction: (abs(fraction[0] / fraction[1] - target), fraction[1]))


def lock_time(results, run_us=RUN_US):
    """Worst lock time over the channel lines; a channel that never locked counts as the run length."""
    if not results:
        raise BenchError("no channel results")
    times = []
    for result in results:
        if result["lock_us"] < 0:
            print(f"channel {result['s']}/{result['q']} (release {result['release']}, hop {result['hop']}, "
                  f"stored {result.get('stored', 0)}) did not lock within {run_us:g} us", file=sys.stderr)
            times.append(run_us)
        else:
            times.append(result["lock_us"])
    return max(times)


def stored_lock(results, run_us=RUN_US):
    """Worst lock time over the relocks from stored calibration."""
    chosen = [result for result in results if result.get("stored")]
    if not chosen:
        raise BenchError("no relock from stored calibration")
    return lock_time(chosen, run_us)


def lock_cases(channels):
    """Cold starts of the channel set, the hops, the refused writes and the relocks from stored
    calibration, each at every release phase.

    The first stage of every other run is a cold start of its first channel, so that channel
    needs no run of its own at the same phase. Every channel of the set relocks from its own
    stored calibration, so no cold start runs alone."""
    cases = [rn_run.Case(*first, release=release, hop=second, stop_us=RUN_US) for first, second in HOPS
             for release in RELEASES] + write_cases(channels)
    started = {((case.s, case.q), case.release) for case in cases}
    cases += [rn_run.Case(*channel, release=release, stop_us=RUN_US) for channel in channels
              for release in RELEASES if (channel, release) not in started]
    return cases


def write_cases(channels):
    """The refused hops and the relocks from stored calibration of every channel, each at every
    release phase, and the refused cold starts once."""
    cases = [rn_run.Case(*first, release=release, hop=second, stop_us=RUN_US) for first, second in REFUSED_HOPS
             for release in RELEASES]
    cases += [rn_run.Case(*channel, stop_us=RUN_US) for channel in REFUSED_STARTS]
    return cases + [rn_run.Case(*channel, release=release, stored=True, stop_us=RUN_US)
                    for channel in channels for release in RELEASES]


def row_cases(lock_runs):
    """One cold start of every legal channel of the row q values that the lock runs lack."""
    started = {((case.s, case.q), case.release) for case in lock_runs}
    return [rn_run.Case(s, q, hold_us=ROW_HOLD_US, stop_us=RUN_US) for q in loop_rows.ROW_QS
            for s, _ in replay.legal_channels(q) if ((s, q), 0.0) not in started]


def longest_first(cases):
    """Indices of the cases with the runs of most stages first, then those of the longest hold, so
    that the short row runs fill the lanes at the end."""
    return sorted(range(len(cases)), key=lambda index: (-len(cases[index].expected()), -cases[index].hold_us))


def first_lines(cases, lines):
    """The cold-start line at release 0 of every channel, once a channel; a refused one is left out."""
    chosen = {}
    for case, stages in zip(cases, lines):
        if case.release == 0.0 and not stages[0].get("refused"):
            chosen.setdefault((case.s, case.q, case.nint), stages[0])
    return list(chosen.values())


def stage_name(case, line):
    name = f"{line['s']}_{line['q']}_r{round(100 * case.release):02d}"
    if line["hop"]:
        return f"hop_{case.s}_{case.q}_to_{name}"
    return f"stored_{name}" if line.get("stored") else name


def stage_figures(cases, lines):
    """The figures of every stage of the lock runs, by name, and the cold-start and hop lines by
    name for the lock time.

    A cold start that a refused hop or a stored relock repeats must give the same line, and is
    named once."""
    figures, timed = {}, {}
    for case, stages in zip(cases, lines):
        for line in stages:
            name = stage_name(case, line)
            if line["refused"]:
                found = {f"cal_error_{name}": line["cal_error"], f"lost_cycles_{name}": line["lost_cycles"]}
            else:
                found = {f"lock_us_{name}": line["lock_us"]}
                if not line["stored"]:
                    if name in timed and timed[name] != line:
                        raise BenchError(f"two runs of the cold start {name} disagree")
                    timed[name] = line
            figures.update(found)
    return figures, timed


def refusal_faults(cases, lines):
    """What is wrong with the channel writes, as a list. A refused hop must come back refused with
    cal_error 5, its first channel kept and in lock at every reference cycle of the hold. A
    refused cold start must come back refused with cal_error 5, the reset channel kept and the
    loop never started. Every other write must be taken."""
    faults = []
    for case, stages in zip(cases, lines):
        if not case.hop:
            faults += start_refusal_faults(case, stages[0])
            continue
        name = f"hop {case.s}/{case.q} to {case.hop[0]}/{case.hop[1]} at release {case.release:g}"
        line = stages[-1]
        if ((case.s, case.q), case.hop) not in REFUSED_HOPS:
            if line["refused"]:
                faults.append(f"{name} refused with cal_error {line['cal_error']}")
        elif not line["refused"]:
            faults.append(f"{name} taken, not refused")
        elif (line["cal_error"] != REFUSED_ERROR or (line["held_s"], line["held_q"]) != (case.s, case.q)
              or line["lost_cycles"] > 0):
            faults.append(f"{name} refused with cal_error {line['cal_error']}, channel "
                          f"{line['held_s']}/{line['held_q']} kept, {line['lost_cycles']} reference cycles "
                          f"out of lock")
    return faults


def start_refusal_faults(case, line):
    name = f"cold start of {case.s}/{case.q} at release {case.release:g}"
    if (case.s, case.q) not in REFUSED_STARTS:
        return [f"{name} refused with cal_error {line['cal_error']}"] if line["refused"] else []
    if not line["refused"]:
        return [f"{name} taken, not refused"]
    if (line["cal_error"] != REFUSED_ERROR or (line["held_s"], line["held_q"]) != RESET_CHANNEL
            or line["lost_cycles"] > 0):
        return [f"{name} refused with cal_error {line['cal_error']}, channel {line['held_s']}/{line['held_q']} "
                f"kept, {line['lost_cycles']} reference cycles started"]
    return []


def plain(value):
    """JSON form of NumPy values."""
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON")


def write_noise_inputs(folder, noise, row_lines):
    """Noise sources and row channels, from which `make phase-noise-plot` draws the estimate."""
    (folder / "noise_sources.json").write_text(json.dumps(noise, default=plain))
    text = "".join("channel " + " ".join(f"{name}={line[name]}" for name in loop_rows.CHANNEL_FIELDS) + "\n"
                   for line in row_lines)
    (folder / "row_channels.txt").write_text(text)


def run(corner):
    params_path = parameters(corner)
    params = read_params(params_path)

    # REAL-NUMBER MODELS
    # The midway channel can be one of the set (3/8 at ss_hot), and then runs once.
    midway = midway_channel(params)
    channels = list(dict.fromkeys(list(CHANNELS) + [midway]))
    locks = lock_cases(channels)
    rows_only = row_cases(locks)
    cases = locks + rows_only
    order = longest_first(cases)
    ran = rn_run.run_cases(params_path, [cases[index] for index in order], corner.workdir / "rn")
    lines = [None] * len(cases)
    for index, found in zip(order, ran):
        lines[index] = found
    values, timed = stage_figures(locks, lines)
    for name, value in values.items():
        figure(name, value)
    for line in first_lines(locks, lines):
        if line["hop"] == 0:
            name = f"{line['s']}_{line['q']}"
            figure(f"band_{name}", line["band"])
            figure(f"code_{name}", line["code"])
            figure(f"vctrl_v_{name}", line["vctrl_v"])
    figure("midway_s", midway[0])
    figure("midway_q", midway[1])
    figure("lock_runs", len(timed))
    figure("lock_time_us", lock_time(list(timed.values())))
    stored = [line for stages in lines[:len(locks)] for line in stages if line.get("stored")]
    figure("stored_lock_us", stored_lock(stored))
    figure("model_runs", len(cases))
    figure("assertion_failures", sum(stages[-1]["assertions"] for stages in lines))
    faults = refusal_faults(locks, lines)
    if faults:
        raise BenchError("channel writes: " + "; ".join(faults))

    # LOOP MODEL
    # The pump's noise and the detector's edges are taken at the code the logic chose for the
    # jitter channel, because the pump's noise against its current changes with the code.
    noise = None
    row_lines = first_lines(cases, lines)
    if corner.name in NOISE_CORNERS:
        from blocks import noise as noise_runs
        jitter_code = int(loop_rows.find_channel(row_lines, loop_rows.SPUR_Q, 1)["code"])
        if not 1 <= jitter_code <= 255:
            raise BenchError(f"no pump code for the jitter channel 1/{loop_rows.SPUR_Q}: {jitter_code}")
        figure("jitter_code", jitter_code)
        noise = noise_runs.noise_sources(corner, corner.workdir / "noise", jitter_code)
        write_noise_inputs(corner.workdir, noise, row_lines)
    rows, unusable, wrong = loop_rows.model_rows(params, row_lines, noise)
    for name, value in rows.items():
        figure(name, value)

    # A row channel that did not lock leaves its q's rows unprinted, so they fail, while the
    # other rows keep their figures. A replay that disagrees with the models stops the bench.
    for line in unusable:
        print(f"row channel {line['s']}/{line['q']} unusable (band {line['band']}, code {line['code']}, "
              f"{line['vctrl_v']:.3f} V, lock {line['lock_us']} us), its rows are left out", file=sys.stderr)
    if wrong:
        described = ", ".join(f"{line['s']}/{line['q']} (band {line['band']}, code {line['code']})" for line in wrong)
        raise BenchError(f"row channels whose band and code differ from the replayed calibration: {described}")

    # The offset row must hold the lowest code the logic picks at q = 20 here.
    offset_code_check(corner.name, lowest_code(loop_rows.replay_all(params)[0], detector.Q))
