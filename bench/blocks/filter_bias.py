import numpy as np

from common import BenchError, figure, ngspice, read_columns

SETTLE_TOLERANCE_V = 1e-3
STEP_TIME_S = 1e-6
DROOP_WINDOW_S = (2.5e-6, 7.5e-6)
STARTUP_TOLERANCE = 0.05
TAP_CODES = {"low": (0, 0), "mid": (1, 0), "high": (0, 1)}


def settle_time(time, value, step_time, tolerance=SETTLE_TOLERANCE_V, final_span=0.2e-6):
    """Time from step_time until value stays within tolerance of its final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 10 or time.size != value.size or not np.all(np.isfinite(value)):
        raise BenchError("settle: too few or invalid samples")
    if step_time <= time[0] or time[-1] - step_time < 4 * final_span:
        raise BenchError("settle: step not inside the record")
    tail = time >= time[-1] - final_span
    final = value[tail].mean()
    if np.ptp(value[tail]) > tolerance / 2:
        raise BenchError("settle: still moving at the end of the record")
    after = time >= step_time
    start = value[after][0]
    if abs(start - final) < 10 * tolerance:
        raise BenchError("settle: no step seen")
    outside = np.nonzero(after & (np.abs(value - final) > tolerance))[0]
    return time[outside[-1] + 1] - step_time


def drift_rate(time, value, window):
    """Magnitude of the least-squares slope over the window, in mV/us."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or not np.all(np.isfinite(value)):
        raise BenchError("drift: invalid samples")
    if window[0] < time[0] or window[1] > time[-1] or window[1] <= window[0]:
        raise BenchError("drift: window outside the record")
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 10:
        raise BenchError("drift: too few samples in the window")
    slope = np.polyfit(time[inside], value[inside], 1)[0]
    return abs(slope) * 1e-3


def startup_ok(current, nominal, tolerance=STARTUP_TOLERANCE):
    if not (np.isfinite(current) and np.isfinite(nominal)) or nominal <= 0:
        raise BenchError("start-up: no valid current")
    return 1 if abs(current - nominal) <= tolerance * nominal else 0


def logic(name, level, vdd, edge_at=None, final=None):
    """A logic input with 80 ps edges behind 300 Ohm."""
    high = f"{vdd}" if level else "0"
    if edge_at is None:
        wave = f"dc {high}"
    else:
        low_or_high = f"{vdd}" if final else "0"
        wave = f"pwl(0 {high} {edge_at:g} {high} {edge_at + 80e-12:g} {low_or_high})"
    return f"V{name} {name}_src 0 {wave}\nR{name} {name}_src {name} 300\n"


def deck(corner, title, sources, control, supply="dc {vdd}"):
    vdd = corner.vdd
    return f"""* {title}
{corner.preamble()}
.option method=trap
Vdd vdd 0 {supply.format(vdd=vdd)}
Vddb vddb 0 {supply.format(vdd=vdd)}
{sources}
Xbias en tap0 tap1 iref vforce vddb 0 bias
Xfilter cp vctrl force vforce vdd 0 loop_filter

* LOADS: PUMP REFERENCE DIODE, VCO VARACTOR PAIR WITH ITS GATES AT VSS
Vsense iref idiode 0
Xdiode idiode idiode dsource 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xdummy dsource vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xvaractor vctrl 0 vctrl vctrl sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=40 m=40
{control}
.end
"""


def static_deck(corner):
    vdd = corner.vdd
    sources = (logic("en", 1, vdd) + logic("force", 1, vdd) + logic("tap0", 0, vdd) + logic("tap1", 0, vdd)
               + f"""
* R1 AND R3 BY TEST CURRENT
Vtest_force test_vforce 0 {vdd / 2}
Itest 0 test_cp 100u
Xtest test_cp test_vctrl vdd test_vforce vdd 0 loop_filter
""")
    steps = []
    for name, (tap0, tap1) in TAP_CODES.items():
        steps.append(f"""alter vtap0 dc = {tap0 * vdd}
alter vtap1 dc = {tap1 * vdd}
op
let tap_{name} = v(vctrl)
let iref_{name} = i(vsense)
let iref_pin_{name} = v(iref)
let power_{name} = -i(vddb) * {vdd} * 1e3
print tap_{name} iref_{name} iref_pin_{name} power_{name}""")
    control = """.control
set num_threads=1
""" + "\n".join(steps) + """
let r1 = abs((v(test_cp) - v(xtest.zero)) / @r.xtest.xr1_1.rbody[i])
let r3 = abs((v(test_cp) - v(test_vctrl)) / @r.xtest.xr3_1.rbody[i])
print r1 r3
.endc"""
    return deck(corner, "bias and filter operating points", sources, control)


def settle_deck(corner, path):
    vdd = corner.vdd
    sources = (logic("en", 1, vdd) + logic("force", 1, vdd) + logic("tap0", 0, vdd)
               + logic("tap1", 0, vdd, STEP_TIME_S, 1))
    control = f""".control
set num_threads=1
tran 1n 4.5u 0 2n
wrdata {path} v(vctrl)
.endc"""
    return deck(corner, "forced settling from the low to the high tap", sources, control)


def droop_deck(corner, path):
    vdd = corner.vdd
    sources = (logic("en", 1, vdd) + logic("force", 1, vdd, 1e-6, 0) + logic("tap0", 0, vdd)
               + logic("tap1", 0, vdd, 1.5e-6, 1))
    control = f""".control
set num_threads=1
tran 2n 8u 0 5n
wrdata {path} v(vctrl)
.endc"""
    return deck(corner, "vctrl drift with force low and the buffer at the far tap", sources, control)


def startup_deck(corner):
    sources = ("Ven_src en_src 0 pwl(0 0 10u {vdd})\nRen en_src en 300\n".format(vdd=corner.vdd)
               + logic("force", 1, corner.vdd) + logic("tap0", 1, corner.vdd) + logic("tap1", 0, corner.vdd))
    control = """.control
set num_threads=1
tran 5n 16u 0 20n uic
meas tran start_iref avg i(vsense) from=15u to=16u
meas tran start_vctrl avg v(vctrl) from=15u to=16u
print start_iref start_vctrl
.endc"""
    return deck(corner, "start-up from a 10 us supply ramp", sources, control,
                supply="pwl(0 0 10u {vdd})")


def load_wave(path):
    try:
        time, (value,) = read_columns(path, 1)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable ({error})") from error
    return time, value


def need(figures, name, run):
    if name not in figures:
        raise BenchError(f"{run}: no {name} in the output")
    return figures[name]


def run(corner):
    static = ngspice(static_deck(corner), "filter_bias_static", corner)
    iref = need(static, "iref_mid", "static")
    r1 = need(static, "r1", "static")
    figure("iref_ua", iref * 1e6)
    figure("iref_times_r1_v", iref * r1)
    figure("r1_kohm", r1 * 1e-3)
    figure("r3_kohm", need(static, "r3", "static") * 1e-3)
    for name in TAP_CODES:
        figure(f"tap_{name}_v", need(static, f"tap_{name}", "static"))

    settle_path = corner.workdir / "filter_bias_settle.dat"
    settle_path.unlink(missing_ok=True)
    ngspice(settle_deck(corner, settle_path), "filter_bias_settle", corner)
    time, vctrl = load_wave(settle_path)
    figure("force_settle_us", settle_time(time, vctrl, STEP_TIME_S + 40e-12) * 1e6)

    droop_path = corner.workdir / "filter_bias_droop.dat"
    droop_path.unlink(missing_ok=True)
    ngspice(droop_deck(corner, droop_path), "filter_bias_droop", corner)
    time, vctrl = load_wave(droop_path)
    figure("droop_mv_per_us", drift_rate(time, vctrl, DROOP_WINDOW_S))

    start = ngspice(startup_deck(corner), "filter_bias_start", corner)
    started = startup_ok(need(start, "start_iref", "start-up"), iref)
    if abs(need(start, "start_vctrl", "start-up") - need(static, "tap_mid", "static")) > 0.01:
        started = 0
    figure("startup_ok", started)

    figure("bias_power_mw", max(need(static, f"power_{name}", "static") for name in TAP_CODES))
