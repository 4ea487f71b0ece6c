"""Gated detector bench on transistors."""
import os
import pathlib
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import edges
from common import ROOT, STANDARD_CELLS, BenchError, figure, ngspice, run_deck as run_plain_deck

T_REF = 10e-9
EDGE = 100e-12
SOURCE_OHMS = 300
DIV_WIDTH = 2.3e-9
FIRST_RISE = 2e-9              # first ref_in rising edge, 50 % point
Q = 20
CODE = 175
FIRST_CYCLE = 2
SPACING = 4                    # cycles between comparisons that need no q = 20 window
# The offset is read at the block's own ports through the comparisons within OFFSET_WINDOW of the
# zero, and a short run with comparisons 20 ns apart finds where to put them. Comparisons half a
# q = 20 period apart read within 1.5 ps of whole periods at ss_hot (two mismatch samples at the
# three cp levels) for half the CPU, where 40 ns apart read 2 to 4 ps low, because the bias has
# not settled from the comparison before. Every run opens with one comparison at the
# middle lead that only settles the PFD.
OFFSET_SPACING = Q // 2
PROBE_SPACING = 2
OFFSET_PROBES = (-30e-12, 30e-12)
OFFSET_LEADS = (-20e-12, 0.0, 20e-12)
OFFSET_WINDOW = 40e-12
OFFSET_POINTS = 3
OFFSET_BOUND = 200e-12
# Lowest code the logic picks at q = 20 at each corner, from the bench model's replay of the
# calibration over all 174 legal channels with TRIM_A 509. The bench can't run the model, so the
# codes are kept here, and the bench model fails when its replay gives a lower one. The crossing
# ss_rc_low has no replay. Its code is ss_hot's scaled by the Kvco of band 8 at the two, -58.6
# and -64.3 MHz/V in the crossing runs of commit 97c6d4f, because the logic's code follows its
# gain count and nothing of the pump.
OFFSET_CODE = {"tt": 78, "ss_hot": 74, "ff_cold": 81, "ss_rc_low": 67}
CONTROL_RANGE = (0.4, 1.3)     # vctrl span the pump must serve, from the VCO's tuning curve
CP_LEVELS = (("low", CONTROL_RANGE[0]), ("mid", sum(CONTROL_RANGE) / 2), ("high", CONTROL_RANGE[1]))
WIDE_CASES = (("wide_lead1p5", 1.5e-9), ("wide_0p3", 0.3e-9), ("wide_lag1p5", -1.5e-9))
LAG_CASE = -3e-9
ARM_DELAY = 0.3e-9             # logic output delay after the falling ref edge
LOAD_WIDTH = 158               # cap_mim_m3_1 of about 50 pF on cp
IREF_LENGTH = 49               # res_high_po from vdd, about 20 uA into the pump diode
STEP = 500e-12
LEVEL_BAND = (0.2, 0.8)
UNITS_IN_DIODE = 5             # the pump's reference diode is five array units
FRACTION_CODES = (30, CODE)    # q = 4 and q = 20 at about nominal gain
FRACTION_LEADS = (0.5e-9, -0.5e-9)
# cp relaxes through R1 with about 90 ns, and until it has, the detector's own capacitance on cp
# holds part of the charge. Comparisons 24 cycles apart leave cp within about 10 mV of its start.
FRACTION_SPACING = 24
# cp levels at the bottom of the pump's compliance; the highest is the reference of each half's ratio
COMPLIANCE_LEVELS = (0.1, 0.2, 0.3, 0.4)
COMPLIANCE_CODE = FRACTION_CODES[0]
# The sink's current falls fastest near 0.1 V, so its two lags go first, at the level itself, and
# the leads follow about 15 mV lower. Twelve cycles apart, each comparison leaves cp a few
# millivolts off for the next.
COMPLIANCE_LEADS = (-0.5e-9, -1e-9, 0.5e-9, 1e-9)
COMPLIANCE_SPACING = 12
COMPLIANCE_START_WINDOW = 5e-3 # V, within which the first comparison must find its level
UNGATED_CYCLES = 12            # comparisons at each lead while Change is held open
UNGATED_AVERAGED = 6           # the last ones of each lead, after cp has found its ripple
CODE_STEPS = (("q4", 31 // 4, 31), ("q20", CODE // Q, CODE))
STEP_ACQUIRED = 6              # ungated comparisons before the gated switch
STEP_AFTER = 12                # cycles run after the switch; the last 5 ns give the settled bias
BIAS_WINDOW = 10e-3            # V, within which the bias nodes count as settled
DUMP_WINDOW = 1e-3             # V, within which dump counts as back on cp
RUNS_AT_ONCE = 3               # runs of the bench side by side
# Design runs of many samples at once may run fewer ngspice a sample; CI never sets it.
POOL_VARIABLE = "LISFRAC_DETECTOR_POOL"
PRODUCT_COLUMNS = ("into_cp", "supply", "wide", "change", "iref_current", "vbp", "vcn", "iref", "cp", "dump",
                   "ref_g", "div_g", "ref_in", "div")
# The counters' output stage drives div in lisfrac, with their own 5 fF and the 10 fF of wire to
# the detector. bench/detector.sp holds the same lines.
DIVIDER_STAGE = """xstagep divb div_src vbench vbench sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
xstagen divb div_src divbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
xstagen2 divbn div_src vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
xlatchp latch divb vbench vbench sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 mult=1 m=1
xlatchn latch divb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
cdivb divb vss 1.5f
xoutp div divb vbench vbench sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xoutn div divb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
cdiv_counters div vss 5f
cdiv_wire div vss 10f
"""



# MEASUREMENTS

def paired(first, second, words):
    """Two equal 1-D arrays of two or more finite samples."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < 2:
        raise BenchError(f"{words} must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise BenchError(f"{words} are not finite")
    return first, second


def charge(time, current, start, stop):
    """Charge in coulombs of a sampled current over [start, stop], trapezoidal."""
    time, current = paired(time, current, "charge: time and current")
    if np.any(np.diff(time) <= 0):
        raise BenchError("charge: time is not increasing")
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"charge: window {start:.3e} to {stop:.3e} lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


class TooFewNear(BenchError):
    """Fewer comparisons than needed lie near the zero; estimate holds the zero found so far."""

    def __init__(self, message, estimate):
        super().__init__(message)
        self.estimate = estimate


def line_zero(leads, charges):
    """Lead at which the line through every comparison leaves no charge."""
    leads, charges = paired(leads, charges, "zero lead: leads and charges")
    if np.unique(leads).size < 2:
        raise BenchError("zero lead: every comparison has the same lead")
    slope, intercept = np.polyfit(leads, charges, 1)
    if not slope > 0:
        raise BenchError(f"zero lead: the charge does not rise with the divider lead ({slope:.3g} A)")
    return float(-intercept / slope)


def zero_lead(leads, charges, window=OFFSET_WINDOW, points=OFFSET_POINTS, bound=OFFSET_BOUND):
    """Lead at which a comparison leaves no net charge, from the line through the comparisons
    within window of it.

    The first estimate is the line through every comparison. The line through those within the
    window then moves it, until the window holds the same comparisons twice."""
    leads, charges = paired(leads, charges, "zero lead: leads and charges")
    estimate = line_zero(leads, charges)
    chosen = None
    for _ in range(10):
        if not abs(estimate) <= bound:
            raise BenchError(f"zero lead at {estimate * 1e12:.1f} ps lies past the {bound * 1e12:.0f} ps bound")
        near = np.abs(leads - estimate) <= window * (1 + 1e-9)
        if near.sum() < points or np.unique(leads[near]).size < 2:
            raise TooFewNear(f"zero lead: {near.sum()} comparisons within {window * 1e12:.0f} ps of "
                             f"{estimate * 1e12:.1f} ps, {points} needed", estimate)
        if chosen is not None and np.array_equal(near, chosen):
            return float(estimate)
        chosen = near
        slope, intercept = np.polyfit(leads[near], charges[near], 1)
        if not slope > 0:
            raise BenchError(f"zero lead: the charge does not rise with the divider lead near "
                             f"{estimate * 1e12:.1f} ps ({slope:.3g} A)")
        estimate = -intercept / slope
    raise BenchError("zero lead: the comparisons near the zero do not settle")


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


def div_wave(leads, cycles, vdd, delay=0.0):
    """One divider pulse a reference cycle; leads maps the cycle compared to its lead, and every
    pulse comes delay early, so that it reaches the port at its lead."""
    points = [(0, 0)]
    lead = 0.0
    for cycle in range(cycles):
        lead = leads.get(cycle, lead)
        rise = ref_rise(cycle) - lead - delay - EDGE / 2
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
    delay = divider_delay(corner)
    codes = " ".join("vdd" if CODE >> k & 1 else "vss" for k in range(8))
    return f"""* {title}
{corner.preamble()}{parent_netlist(corner)}{buffer_cell()}
* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* REFERENCE THROUGH THE SOURCE IMPEDANCE
vref ref_src 0 pulse(0 {vdd} {FIRST_RISE - EDGE / 2:.6e} {EDGE} {EDGE} {T_REF / 2 - EDGE:.6e} {T_REF})
rref ref_src ref_in {SOURCE_OHMS}

* DIVIDER FROM A COPY OF THE COUNTERS' OUTPUT STAGE
vdiv div_src 0 pwl({pwl(div_wave(leads, cycles, vdd, delay))})
{DIVIDER_STAGE}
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
.ic v(xdet.xpfd.uq)=0 v(xdet.xpfd.dq)=0 v(xdet.xpfd.w)=0 v(xdet.xflop.q1)=0 v(xdet.xflop.q2)=0 v(xdet.xflop.am1)=0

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


# DIVIDER STAGE DELAY
# Every deck places the divider's source edges early by the stage's delay, so that the lead set at
# the sources is the divider's lead at the block's ports. The offset itself is read against the
# lead measured there.

DELAY_EDGE = 1e-9
_delays = {}
_delay_lock = threading.Lock()


def delay_deck(corner):
    vdd = corner.vdd
    edge = f"pwl(0 0 {DELAY_EDGE:.3e} 0 {DELAY_EDGE + EDGE:.3e} {vdd})"
    return f"""* divider stage delay against the reference at the detector's ports
{corner.preamble()}
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}
vref ref_src 0 {edge}
rref ref_src ref_in {SOURCE_OHMS}
vdiv div_src 0 {edge}
{DIVIDER_STAGE}xref_load ref_in ref_load ref_load_b vdd vss ref_buffer
xdiv_load div div_load div_load_b vdd vss ref_buffer

.control
set num_threads=1
tran 1p {DELAY_EDGE + 2e-9:.3e}
meas tran ref_mid when v(ref_in)={vdd / 2:.4f} rise=1
meas tran div_mid when v(div)={vdd / 2:.4f} rise=1
let divider_delay = div_mid - ref_mid
print divider_delay
.endc
.end
"""


def divider_delay(corner):
    """Rise of div after that of ref_in at vdd/2 for source edges at the same time, once a corner."""
    key = str(corner.workdir)
    with _delay_lock:
        if key not in _delays:
            found = ngspice(delay_deck(corner), "detector_divider_delay", corner).get("divider_delay")
            if found is None or not 0 < found < 1e-9:
                raise BenchError(f"divider stage delay: {found} s, expected 0 to 1 ns")
            print(f"divider stage delay {found * 1e12:.1f} ps", file=sys.stderr)
            _delays[key] = found
        return _delays[key]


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


def load_table(path, columns):
    """A wrdata table with the given number of columns and two rows or more."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"no waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable waveform file") from error
    if table.shape[1] != columns or table.shape[0] < 2:
        raise BenchError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {columns} columns")
    return table


def read_data(path):
    table = load_table(path, 5)
    return table[:, 0], table[:, 1], table[:, 2], table[:, 3], table[:, 4]


# PRODUCT LOADS
# The plain deck bench/detector.sp puts the loop filter on cp and feeds the pump from the bias block.

def bit_wave(values, bit, vdd):
    """Logic source of one code bit from (time, code) pairs, each change with the bench's edge."""
    points = [(0, vdd * (values[0][1] >> bit & 1))]
    for time, code in values[1:]:
        level = vdd * (code >> bit & 1)
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return points


def level_wave(changes, vdd):
    """Logic source from (time, level) pairs, level 0 or 1."""
    return bit_wave([(time, level) for time, level in changes], 0, vdd)


def held(points, stop):
    """A source's points carried to the end of the run at their last level."""
    return pwl(points + [(stop, points[-1][1])] if points[-1][0] < stop else points)


def product_include(corner, start, compared_leads, stop, codes, ungated=((0, 0),), leads=None):
    cycles = int(stop / T_REF) + 2
    vdd = corner.vdd
    leads = schedule(compared_leads) if leads is None else leads
    arm = arm_wave([cycle for cycle, _ in compared_leads], vdd)
    delay = divider_delay(corner)
    lines = [f".param t_ref={T_REF:g} edge={EDGE:g} first_rise={FIRST_RISE:g} start={start:.4f}",
             f"vdiv div_src 0 pwl({held(div_wave(leads, cycles, vdd, delay), stop)})",
             f"varm arm_src 0 pwl({held(arm, stop)})",
             f"vungated ungated_src 0 pwl({held(level_wave(list(ungated), vdd), stop)})"]
    lines += [f"vcode{k} code{k}_src 0 pwl({held(bit_wave(list(codes), k, vdd), stop)})" for k in range(8)]
    lines += [".control", f"set tstop={stop:.6e}", ".endc"]
    return "\n".join(lines) + "\n"


def read_product(path):
    """Columns of bench/detector.sp's wrdata by name, with time."""
    table = load_table(path, len(PRODUCT_COLUMNS) + 1)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: samples are not finite")
    columns = {name: table[:, k + 1] for k, name in enumerate(PRODUCT_COLUMNS)}
    columns["time"] = table[:, 0]
    return columns


def run_product(corner, name, start, compared_leads, stop, codes, ungated=((0, 0),), leads=None):
    folder = corner.workdir / name
    (folder / "detector.data").unlink(missing_ok=True)
    run_plain_deck("detector.sp", folder, corner,
                   product_include(corner, start, compared_leads, stop + 1e-9, codes, ungated, leads))
    return read_product(folder / "detector.data")


def unit_current(time, iref_current, start, stop):
    """Mean current of one array unit over a window, from the bias block's current into the diode."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise BenchError("unit current: no samples in the window")
    mean = float(np.mean(iref_current[inside])) / UNITS_IN_DIODE
    if not mean > 0:
        raise BenchError(f"unit current: {mean:.3g} A does not flow into the pump")
    return mean


def delivered_fraction(leads, charges, code, lsb):
    """Slope of charge against code x LSB x lead, and the fixed charge a comparison at zero lead."""
    leads, charges = paired(leads, charges, "delivered fraction: leads and charges")
    if not (np.isfinite(lsb) and lsb > 0 and code > 0):
        raise BenchError(f"delivered fraction: no usable LSB ({lsb} A) or code ({code})")
    if np.ptp(leads) == 0:
        raise BenchError("delivered fraction: every comparison has the same lead")
    slope, fixed = np.polyfit(leads, charges, 1)
    return float(slope / (code * lsb)), float(fixed)


def leads_into_filter(corner, name, code, start, leads=FRACTION_LEADS, spacing=FRACTION_SPACING):
    """Comparisons spacing cycles apart at the given leads: each one's lead, charge into the filter
    and cp as it opens, and the run's LSB."""
    compared = [(FIRST_CYCLE + spacing * k, lead) for k, lead in enumerate(leads)]
    stop = window(compared[-1][0], spacing)[1]
    data = run_product(corner, name, start, compared, stop, [(0, code)])
    charges = [charge(data["time"], data["into_cp"], *window(cycle, spacing)) for cycle, _ in compared]
    lsb = unit_current(data["time"], data["iref_current"], 0, stop)
    levels = [float(np.interp(window(cycle, spacing)[0], data["time"], data["cp"])) for cycle, _ in compared]
    return [lead for _, lead in compared], charges, levels, lsb


def fraction(corner, code):
    leads, charges, _, lsb = leads_into_filter(corner, f"detector_fraction_{code}", code, CP_LEVELS[1][1])
    ratio, fixed = delivered_fraction(leads, charges, code, lsb)
    return ratio, fixed, lsb


# COMPLIANCE

def compliance_point(corner, level, code=COMPLIANCE_CODE):
    return leads_into_filter(corner, f"detector_compliance_{code}_{round(level * 1e3)}mv", code, level,
                             COMPLIANCE_LEADS, COMPLIANCE_SPACING)


def half_slopes(leads, charges):
    """Each half's current, as the charge's slope over the two leads (source) and the two lags (sink).

    Both halves are on for the reset width at every lead, so the slope over one sign of lead is
    that half's current alone. Both come out positive for a working pump."""
    leads, charges = paired(leads, charges, "half slopes: leads and charges")
    halves = []
    for side in (leads > 0, leads < 0):
        if side.sum() != 2 or np.ptp(leads[side]) == 0:
            raise BenchError("half slopes: two distinct leads and two distinct lags are needed")
        slope = float(np.diff(charges[side])[0] / np.diff(leads[side])[0])
        halves.append(slope)
    return tuple(halves)


def compliance_table(levels, points, code=COMPLIANCE_CODE):
    """Delivered fraction at each cp level, and each half's current against its own at the highest level.

    points holds leads_into_filter's result at each level, whose first comparison must open at
    the level. Returns (level, fraction, source ratio, sink ratio) rising in level."""
    levels = [float(level) for level in levels]
    if len(levels) < 2 or len(points) != len(levels):
        raise BenchError("compliance: two or more levels, each with its run, are needed")
    if not all(np.isfinite(level) and level > 0 for level in levels) or len(set(levels)) != len(levels):
        raise BenchError("compliance: levels must be distinct, finite and positive")
    found = {}
    for level, (leads, charges, start_levels, lsb) in zip(levels, points):
        if not abs(start_levels[0] - level) <= COMPLIANCE_START_WINDOW:
            raise BenchError(f"compliance at {level} V: cp starts at {start_levels[0]:.4f} V")
        print(f"compliance at {level} V: cp at each comparison "
              + ", ".join(f"{value:.4f}" for value in start_levels) + " V", file=sys.stderr)
        ratio, _ = delivered_fraction(leads, charges, code, lsb)
        source, sink = half_slopes(leads, charges)
        if not (source > 0 and sink > 0):
            raise BenchError(f"compliance at {level} V: a half pumps the wrong way "
                             f"({source:.3g} A, {sink:.3g} A)")
        found[level] = (ratio, source / lsb, sink / lsb)
    top = found[max(levels)]
    return [(level, found[level][0], found[level][1] / top[1], found[level][2] / top[2]) for level in sorted(levels)]


def compliance_parameters(table):
    """Model parameter entries of compliance_table's result."""
    values = {}
    for k, (level, _, source, sink) in enumerate(table):
        values.update({f"pump_compliance_v_k{k}": level, f"pump_compliance_source_k{k}": source,
                       f"pump_compliance_sink_k{k}": sink})
    return values


def ungated_fraction(corner, code=CODE // Q):
    """Fraction with Change held open, so every reference cycle compares (acquisition at code/q)."""
    lead_cycles = [(FIRST_CYCLE + k, FRACTION_LEADS[0]) for k in range(UNGATED_CYCLES)]
    lag_cycles = [(FIRST_CYCLE + UNGATED_CYCLES + k, FRACTION_LEADS[1]) for k in range(UNGATED_CYCLES)]
    leads = schedule(lead_cycles + lag_cycles)
    stop = window(lag_cycles[-1][0], 1)[1]
    data = run_product(corner, f"detector_ungated_{code}", CP_LEVELS[1][1], [], stop, [(0, code)],
                       [(0, 1)], leads)
    averaged = {}
    for name, group in (("lead", lead_cycles), ("lag", lag_cycles)):
        kept = group[-UNGATED_AVERAGED:]
        averaged[name] = np.mean([charge(data["time"], data["into_cp"], *window(cycle, 1)) for cycle, _ in kept])
    lsb = unit_current(data["time"], data["iref_current"], 0, stop)
    return delivered_fraction(FRACTION_LEADS[:2], [averaged["lead"], averaged["lag"]], code, lsb)


def settle_figures(time, trace, step, compared, settled_from):
    """Offset of a bias node from its settled value at the compared edge, and the time after the
    step until it stays within BIAS_WINDOW."""
    if not (time[0] <= step < compared < settled_from < time[-1]):
        raise BenchError("bias settling: the step, the comparison and the settled window are out of order")
    settled = float(np.mean(trace[time >= settled_from]))
    at_compare = abs(float(np.interp(compared, time, trace)) - settled)
    outside = (np.abs(trace - settled) > BIAS_WINDOW) & (time >= step)
    settle = float(time[outside].max() - step) if outside.any() else 0.0
    return at_compare, settle


def code_step(corner, label, low, high):
    """Ungated acquisition at code/q, then the gated switch with the code step at the same edge.

    The bias is judged at the first rising reference edge after the step, half a cycle on, which
    is the earliest edge that can compare."""
    switch_cycle = FIRST_CYCLE + STEP_ACQUIRED
    switch = ref_rise(switch_cycle) - T_REF / 2 + ARM_DELAY
    gated_cycle = switch_cycle + 1
    stop = ref_rise(gated_cycle) + STEP_AFTER * T_REF
    data = run_product(corner, f"detector_step_{label}", CP_LEVELS[1][1], [(gated_cycle, 0.0)], stop,
                       [(0, low), (switch, high)], [(0, 1), (switch, 0)])
    results = {}
    for node in ("vbp", "vcn", "iref"):
        results[node] = settle_figures(data["time"], data[node], switch, ref_rise(switch_cycle), stop - 5e-9)
    return results


def runs_at_once():
    text = os.environ.get(POOL_VARIABLE, "")
    if not text:
        return RUNS_AT_ONCE
    if not text.isdigit() or not 1 <= int(text) <= RUNS_AT_ONCE:
        raise BenchError(f"{POOL_VARIABLE}={text!r} is not a pool of 1 to {RUNS_AT_ONCE} runs")
    return int(text)


def offset_code(corner):
    code = OFFSET_CODE.get(corner.name)
    if not isinstance(code, int) or not 1 <= code <= 255:
        raise BenchError(f"no offset code for the corner {corner.name!r}")
    return code


def rise_lead(time, reference, divided, level, start, stop):
    """First rise of reference less the first rise of divided through level within [start, stop]."""
    found = []
    for name, value in (("reference", reference), ("divider", divided)):
        keep = (time >= start) & (time <= stop)
        rises = edges.crossings(time[keep], value[keep], level) if keep.sum() >= 2 else np.array([])
        if rises.size == 0:
            raise BenchError(f"no {name} rise through {level:.3g} V between {start:.4g} and {stop:.4g} s")
        found.append(float(rises[0]))
    return found[0] - found[1]


def offset_run(corner, name, vcp, code, leads, spacing=OFFSET_SPACING):
    """Asked leads, the leads measured at the ports and at the PFD's inputs, and each comparison's
    charge into the filter over its spacing. The first comparison only settles the PFD."""
    compared = [(FIRST_CYCLE, float(np.mean(leads)))]
    compared += [(FIRST_CYCLE + min(spacing, SPACING) + spacing * k, lead) for k, lead in enumerate(leads)]
    stop = window(compared[-1][0], spacing)[1]
    data = run_product(corner, name, vcp, compared, stop, [(0, code)])
    time, level = data["time"], corner.vdd / 2
    ports, inputs, charges = [], [], []
    for cycle, _ in compared[1:]:
        start = window(cycle, 1)[0]
        ports.append(rise_lead(time, data["ref_in"], data["div"], level, start, start + T_REF))
        inputs.append(rise_lead(time, data["ref_g"], data["div_g"], level, start, start + T_REF))
        charges.append(charge(time, data["into_cp"], *window(cycle, spacing)))
    return list(leads), ports, inputs, charges


def centred(asked, ports, centre, steps=OFFSET_LEADS):
    """Leads to ask so that they land about centre at the ports."""
    shift = float(np.mean(np.subtract(ports, asked)))
    return [centre - shift + step for step in steps]


def offset(corner, label, vcp, code):
    """Divider lead at the block's ports, and at the PFD's inputs, at which a comparison leaves no
    net charge on cp. One more run, centred on the zero found, follows when too few
    comparisons lie near it."""
    name = f"detector_offset_{label}_{code}"
    asked, ports, _, charges = offset_run(corner, f"{name}_probe", vcp, code, OFFSET_PROBES, PROBE_SPACING)
    first = line_zero(ports, charges)
    if not abs(first) <= OFFSET_BOUND:
        raise BenchError(f"offset at {label}: the short run puts the zero at {first * 1e12:.1f} ps")
    leads = centred(asked, ports, first)
    asked, ports, inputs, charges = offset_run(corner, name, vcp, code, leads)
    try:
        found = zero_lead(ports, charges)
    except TooFewNear as error:
        more = centred(asked, ports, error.estimate)
        _, more_ports, more_inputs, more_charges = offset_run(corner, f"{name}_centred", vcp, code, more)
        ports, inputs, charges = ports + more_ports, inputs + more_inputs, charges + more_charges
        found = zero_lead(ports, charges)
    # the PFD's inputs follow the ports with their buffers' delays, nearly one to one
    return found, float(np.polyval(np.polyfit(ports, inputs, 1), found))


def dump_settle(time, dump, cp, start, stop):
    """Time after start until dump stays within DUMP_WINDOW of cp, against its own settled offset."""
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError("dump settling: window outside the run")
    inside = (time >= start) & (time <= stop)
    difference = dump[inside] - cp[inside]
    settled = float(np.mean(difference[time[inside] >= stop - 10e-9]))
    outside = np.abs(difference - settled) > DUMP_WINDOW
    return float(time[inside][outside].max() - start) if outside.any() else 0.0


def cases(corner):
    """wide cases a short gating period apart, then a q = 20 period for power, then the 3 ns lag."""
    compared = [(FIRST_CYCLE + SPACING * k, lead) for k, (_, lead) in enumerate(WIDE_CASES)]
    power_cycle = compared[-1][0] + SPACING
    lag_cycle = power_cycle + Q
    compared += [(power_cycle, 0.0), (lag_cycle, LAG_CASE)]
    stop = window(lag_cycle, Q)[1]
    data = run_product(corner, "detector_cases", CP_LEVELS[1][1], compared, stop, [(0, CODE)])
    time = data["time"]

    flags = {}
    for (name, _), (cycle, _) in zip(WIDE_CASES, compared):
        sample = ref_rise(cycle) + T_REF / 2
        flags[name] = logic_level(float(np.interp(sample, time, data["wide"])), corner.vdd)
    start, end = window(power_cycle, Q)
    power = -charge(time, data["supply"], start, end) / (end - start) * corner.vdd
    lag_window = window(lag_cycle, Q)
    lag_charge = charge(time, data["into_cp"], *lag_window)
    settle = dump_settle(time, data["dump"], data["cp"], ref_rise(lag_cycle), lag_window[1])
    return flags, power, lag_charge, settle


def offset_figures(found, suffix=""):
    offsets = {label: ports for label, (ports, _) in found.items()}
    signed = ", ".join(f"{label} {value * 1e12:+.2f} ps" for label, value in offsets.items())
    print(f"divider lead at zero charge{suffix}: {signed}", file=sys.stderr)
    inputs = ", ".join(f"{label} {value * 1e12:+.2f} ps" for label, (_, value) in found.items())
    print(f"the same at the PFD's inputs{suffix}: {inputs}", file=sys.stderr)
    for label, _ in CP_LEVELS:
        figure(f"offset_ps{suffix}_{label}", abs(offsets[label]) * 1e12)
    figure(f"offset_ps{suffix}", worst_magnitude(offsets.values()) * 1e12)


def run(corner):
    code = offset_code(corner)
    figure("offset_code", code)

    # A mismatch sample is judged on the offset alone. signoff runs as many samples as there are
    # cores, so a sample's levels run one after another.
    if corner.seed:
        offset_figures({label: offset(corner, label, vcp, code) for label, vcp in CP_LEVELS})
        return

    # Long runs go first, so the short ones fill in behind them. The compliance levels and the
    # ungated fraction are left to the bench model, which runs the same decks for its parameters.
    jobs = {"cases": (cases, corner)}
    jobs.update({f"fraction_{fraction_code}": (fraction, corner, fraction_code) for fraction_code in FRACTION_CODES})
    jobs.update({f"step_{label}": (code_step, corner, label, low, high) for label, low, high in CODE_STEPS})
    jobs.update({f"offset_{label}": (offset, corner, label, vcp, code) for label, vcp in CP_LEVELS})
    jobs.update({f"offset175_{label}": (offset, corner, label, vcp, CODE) for label, vcp in CP_LEVELS})
    with ThreadPoolExecutor(runs_at_once()) as pool:
        futures = {name: pool.submit(*job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    # STATIC OFFSET
    offset_figures({label: results[f"offset_{label}"] for label, _ in CP_LEVELS})
    offset_figures({label: results[f"offset175_{label}"] for label, _ in CP_LEVELS}, f"_code{CODE}")

    flags, power, lag_charge, settle = results["cases"]
    figure("lag3ns_charge_pc", lag_charge * 1e12)
    figure("lag3ns_wrong_way", wrong_way(LAG_CASE, lag_charge))
    figure("lag3ns_dump_settle_ns", settle * 1e9)
    for name, _ in WIDE_CASES:
        figure(name, flags[name])
    figure("detector_power_mw", power * 1e3)

    # DELIVERED FRACTION
    for fraction_code in FRACTION_CODES:
        ratio, fixed, lsb = results[f"fraction_{fraction_code}"]
        figure(f"pump_fraction_{fraction_code}", ratio)
        figure(f"pump_fixed_fc_{fraction_code}", fixed * 1e15)
    figure("pump_lsb_ua", lsb * 1e6)

    # CODE STEP AT THE GATED SWITCH
    for label, _, _ in CODE_STEPS:
        steps = results[f"step_{label}"]
        for node, (offset_at_edge, settle_time) in steps.items():
            figure(f"code_step_{label}_{node}_mv", offset_at_edge * 1e3)
            figure(f"code_step_{label}_{node}_ns", settle_time * 1e9)
        figure(f"code_step_{label}_mv", worst_magnitude(value for value, _ in steps.values()) * 1e3)
