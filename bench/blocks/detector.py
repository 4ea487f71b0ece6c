"""Gated detector bench on transistors."""
import pathlib
import sys

import numpy as np

from common import ROOT, STANDARD_CELLS, BenchError, figure, ngspice

T_REF = 10e-9
EDGE = 100e-12
SOURCE_OHMS = 300
DIV_WIDTH = 2.3e-9
FIRST_RISE = 2e-9              # first ref_in rising edge, 50 % point
Q = 20
CODE = 175
FIRST_CYCLE = 2
SPACING = 4                    # cycles between comparisons that need no q = 20 window
OFFSET_PROBES = (-50e-12, 50e-12)
CP_LEVELS = (("low", 0.4), ("mid", 0.85), ("high", 1.3))
WIDE_CASES = (("wide_lead1p5", 1.5e-9), ("wide_0p3", 0.3e-9), ("wide_lag1p5", -1.5e-9))
LAG_CASE = -3e-9
ARM_DELAY = 0.3e-9             # logic output delay after the falling ref edge
LOAD_WIDTH = 158               # cap_mim_m3_1 of about 50 pF on cp
IREF_LENGTH = 49               # res_high_po from vdd, about 20 uA into the pump diode
STEP = 500e-12
LEVEL_BAND = (0.2, 0.8)



# MEASUREMENTS

def charge(time, current, start, stop):
    """Charge in coulombs of a sampled current over [start, stop], trapezoidal."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise BenchError("charge: time and current must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise BenchError("charge: samples are not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("charge: time is not increasing")
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"charge: window {start:.3e} to {stop:.3e} lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def zero_crossing(delay_a, charge_a, delay_b, charge_b, bound=500e-12):
    """Delay at which the net charge is zero, from two points on a straight line."""
    values = (delay_a, charge_a, delay_b, charge_b)
    if not all(np.isfinite(v) for v in values):
        raise BenchError("zero crossing: a point is not finite")
    if delay_a == delay_b or charge_a == charge_b:
        raise BenchError("zero crossing: the two points do not define a slope")
    crossing = delay_a - charge_a * (delay_b - delay_a) / (charge_b - charge_a)
    if abs(crossing) > bound:
        raise BenchError(f"zero crossing at {crossing:.3e} s lies past the {bound:.0e} s bound")
    return crossing


def worst_magnitude(values):
    values = list(values)
    if not values or not all(np.isfinite(v) for v in values):
        raise BenchError("worst magnitude: no values or a value is not finite")
    return max(abs(v) for v in values)


def wrong_way(lead, net_charge):
    """1 when the charge would move the VCO further from lock, with a negative VCO gain.

    A leading divider means a fast VCO, which needs cp to rise, so the right charge has the
    same sign as the divider lead.
    """
    if not (np.isfinite(lead) and np.isfinite(net_charge)) or lead == 0 or net_charge == 0:
        raise BenchError("wrong way: lead and charge must be finite and non-zero")
    return int(np.sign(lead) != np.sign(net_charge))


def logic_level(value, vdd):
    if not (np.isfinite(value) and vdd > 0):
        raise BenchError("logic level: no value")
    fraction = value / vdd
    if LEVEL_BAND[0] < fraction < LEVEL_BAND[1]:
        raise BenchError(f"logic level: {value:.3f} V is neither high nor low")
    return int(fraction >= LEVEL_BAND[1])


# STIMULUS

def ref_rise(cycle):
    return FIRST_RISE + cycle * T_REF


def pwl(points):
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def div_wave(leads, cycles, vdd):
    """One divider pulse a reference cycle; leads maps the cycle compared to its lead."""
    points = [(0, 0)]
    lead = 0.0
    for cycle in range(cycles):
        lead = leads.get(cycle, lead)
        rise = ref_rise(cycle) - lead - EDGE / 2
        if rise <= points[-1][0]:
            continue
        fall = rise + DIV_WIDTH
        points += [(rise, 0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0)]
    return points


def arm_wave(compared, vdd):
    """arm is launched one falling ref edge before the one that opens change."""
    points = [(0, 0)]
    for cycle in compared:
        up = ref_rise(cycle - 2) + T_REF / 2 + ARM_DELAY
        down = up + T_REF
        points += [(up, 0), (up + EDGE, vdd), (down, vdd), (down + EDGE, 0)]
    return points


def schedule(compared_leads):
    """Divider lead for every cycle: each comparison's lead holds from the cycle after the last one."""
    leads = {}
    previous = -1
    for cycle, lead in compared_leads:
        for c in range(previous + 1, cycle + 1):
            leads[c] = lead
        previous = cycle
    return leads


def buffer_cell():
    text = STANDARD_CELLS.read_text() if STANDARD_CELLS.exists() else ""
    start = text.find(".subckt sky130_fd_sc_hd__buf_2 ")
    if start < 0:
        raise BenchError(f"no sky130_fd_sc_hd__buf_2 in {STANDARD_CELLS}")
    return text[start:text.index(".ends", start) + 5] + "\n"


def parent_netlist(corner):
    """gated_detector is a parent cell, so signoff leaves it out of the corner's netlist."""
    text = corner.netlist.read_text() if corner.netlist.exists() else ""
    if ".subckt gated_detector " in text:
        return ""
    path = ROOT / "build" / "netlist" / "gated_detector.spice"
    if not path.exists():
        raise BenchError(f"no {path}; run make netlists")
    return f".include {path}\n"


def deck(corner, vcp, compared_leads, stop, data, title, probes=()):
    vdd = corner.vdd
    cycles = int(stop / T_REF) + 2
    compared = [cycle for cycle, _ in compared_leads]
    leads = schedule(compared_leads)
    codes = " ".join("vdd" if CODE >> k & 1 else "vss" for k in range(8))
    return f"""* {title}
{corner.preamble()}{parent_netlist(corner)}{buffer_cell()}
* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* REFERENCE AND DIVIDER THROUGH THE SOURCE IMPEDANCE
vref ref_src 0 pulse(0 {vdd} {FIRST_RISE - EDGE / 2:.6e} {EDGE} {EDGE} {T_REF / 2 - EDGE:.6e} {T_REF})
rref ref_src ref_in {SOURCE_OHMS}
vdiv div_src 0 pwl({pwl(div_wave(leads, cycles, vdd))})
rdiv div_src div {SOURCE_OHMS}

* LOGIC OUTPUTS THROUGH KIT BUFFERS
varm arm_src 0 pwl({pwl(arm_wave(compared, vdd))})
xarm arm_src vss vss vbench vbench arm sky130_fd_sc_hd__buf_2
xungated vss vss vss vbench vbench ungated sky130_fd_sc_hd__buf_2

* PUMP REFERENCE, A RESISTOR FROM THE SUPPLY IN PLACE OF THE BIAS BLOCK
xriref vbench iref vss sky130_fd_pr__res_high_po W=0.35 L={IREF_LENGTH} mult=1 m=1

* DETECTOR AND ITS LOADS
xdet ref_in div arm ungated {codes} iref cp ref ref_b wide change up dn vdd vss gated_detector
xlogic_clock ref_b vss vss vbench vbench ref_b_load sky130_fd_sc_hd__buf_2
xlogic_wide wide vss vss vbench vbench wide_load sky130_fd_sc_hd__buf_2
vsense cp cp_load 0
xload cp_load vss sky130_fd_pr__cap_mim_m3_1 W={LOAD_WIDTH} L={LOAD_WIDTH} MF=1 m=1
.ic v(cp_load)={vcp} v(cp)={vcp}
.ic v(xdet.xpfd.uq)=0 v(xdet.xpfd.dq)=0 v(xdet.xpfd.w)=0 v(xdet.xflop.q1)=0 v(xdet.xflop.q2)=0

.option method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
option numdgt=9
tran {STEP} {stop:.6e}
wrdata {data} i(vsense) i(vdd) v(wide) v(change){''.join(' ' + probe for probe in probes)}
.endc
.end
"""


# RUNS

def window(cycle, length):
    """Charge window of a comparison: from the falling ref edge that opens change, length cycles."""
    start = ref_rise(cycle) - T_REF / 2
    return start, start + length * T_REF


def run_deck(corner, name, vcp, compared_leads, stop):
    data = corner.workdir / f"{name}.data"
    if data.exists():
        data.unlink()
    ngspice(deck(corner, vcp, compared_leads, stop + 1e-9, data, f"detector bench {name}"), name, corner)
    return read_data(data)


def read_data(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"no waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable waveform file") from error
    if table.shape[1] != 5 or table.shape[0] < 2:
        raise BenchError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected 5 columns")
    return table[:, 0], table[:, 1], table[:, 2], table[:, 3], table[:, 4]


def offset(corner, label, vcp):
    """Lead of the divider at which a comparison leaves no net charge on cp."""
    compared = [(FIRST_CYCLE, OFFSET_PROBES[0]), (FIRST_CYCLE + SPACING, OFFSET_PROBES[1])]
    stop = window(compared[-1][0], SPACING)[1]
    time, into_cp, _, _, _ = run_deck(corner, f"detector_offset_{label}", vcp, compared, stop)
    charges = [charge(time, into_cp, *window(cycle, SPACING)) for cycle, _ in compared]
    return zero_crossing(OFFSET_PROBES[0], charges[0], OFFSET_PROBES[1], charges[1])


def cases(corner):
    """wide cases a short gating period apart, then a q = 20 period for power, then the 3 ns lag."""
    compared = [(FIRST_CYCLE + SPACING * k, lead) for k, (_, lead) in enumerate(WIDE_CASES)]
    power_cycle = compared[-1][0] + SPACING
    lag_cycle = power_cycle + Q
    compared += [(power_cycle, 0.0), (lag_cycle, LAG_CASE)]
    stop = window(lag_cycle, Q)[1]
    time, into_cp, supply, wide, _ = run_deck(corner, "detector_cases", CP_LEVELS[1][1], compared, stop)

    flags = {}
    for (name, _), (cycle, _) in zip(WIDE_CASES, compared):
        sample = ref_rise(cycle) + T_REF / 2
        flags[name] = logic_level(float(np.interp(sample, time, wide)), corner.vdd)
    start, end = window(power_cycle, Q)
    power = -charge(time, supply, start, end) / (end - start) * corner.vdd
    lag_charge = charge(time, into_cp, *window(lag_cycle, Q))
    return flags, power, lag_charge


def run(corner):
    offsets = {label: offset(corner, label, vcp) for label, vcp in CP_LEVELS}
    signed = ", ".join(f"{label} {value * 1e12:+.2f} ps" for label, value in offsets.items())
    print(f"divider lead at zero charge: {signed}", file=sys.stderr)
    for label, _ in CP_LEVELS:
        figure(f"offset_ps_{label}", abs(offsets[label]) * 1e12)
    figure("offset_ps", worst_magnitude(offsets.values()) * 1e12)

    # a mismatch sample is judged on the offset alone
    if corner.seed:
        return
    flags, power, lag_charge = cases(corner)
    figure("lag3ns_charge_pc", lag_charge * 1e12)
    figure("lag3ns_wrong_way", wrong_way(LAG_CASE, lag_charge))
    for name, _ in WIDE_CASES:
        figure(name, flags[name])
    figure("detector_power_mw", power * 1e3)
