import os

import numpy as np

import edges
from common import ROOT, STANDARD_CELLS, BenchError, figure, ngspice

VCO_MHZ = 1740.0
STEPS_PER_CYCLE = 50
NSEL = 1                        # nsel1 nsel0 = 01, N = 17 or 18
SKIP_PERIODS = 3
MAIN_PERIODS = 20
SWEEP_PERIODS = 6
SWEEP_TOP_MHZ = 5000.0
BISECT_STEPS = 5                # about 100 MHz resolution
SETTLE_NS = 4.0
SOURCE_DELAY = 0.2e-9
EDGE = 60e-12
AMBIGUOUS = 0.1                 # en this close to a sampling edge, in clock periods, allows either count
MAIN_WINDOWS = ((10e-9, 45), (55e-9, 70))
SWEEP_WINDOWS = ((10e-9, 40),)


# DECKS

def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def en_edges(period, windows):
    """en moves a quarter period after a source rising edge, away from the falling sampling edges."""
    result = []
    for start, cycles in windows:
        rise = SOURCE_DELAY + round((start - SOURCE_DELAY) / period) * period + period / 4
        result.append((rise, rise + cycles * period))
    return result


def source(corner, period):
    vdd = corner.vdd
    return [corner.preamble(), f".include {STANDARD_CELLS}",
            f"vsup vdd 0 {vdd}", f"vcell vdd_cell 0 {vdd}", "vss vss 0 0",
            f"vsrc src 0 pulse(0 {vdd} {SOURCE_DELAY} {EDGE} {EDGE} {period / 2 - EDGE} {period})",
            "xsource1 src vss vss vdd vdd srcb sky130_fd_sc_hd__inv_2",
            "xsource2 srcb vss vss vdd vdd clk sky130_fd_sc_hd__inv_4"]


def control(period, stop, signals):
    step = period / STEPS_PER_CYCLE
    return [".option method=trap", ".control", "set num_threads=1",
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            f"wrdata {{stem}}.txt {' '.join(signals)}", ".endc", ".end"]


def divider_deck(corner, period, stop, carry_delay):
    lines = ["* feedback divider bench"] + source(corner, period)

    # prescaler45 and counters on their own supply; a kit inverter matches the freq counter's clock input
    lines += ["xprescaler clk mc pclk vdd_cell vss prescaler45",
              "xcounters pclk nsel0 nsel1 carry mc div vdd_cell vss counters",
              "xcounterload clk vss vss vdd vdd counterload sky130_fd_sc_hd__inv_1"]

    # gate mux and change flop stand in as two kit inverter inputs on div
    lines += ["xdivload1 div vss vss vdd vdd divb sky130_fd_sc_hd__inv_1",
              "xdivload2 div vss vss vdd vdd divload sky130_fd_sc_hd__inv_2"]

    # modulus inputs through kit buffers
    lines += [f"xnsel0 {'vdd' if NSEL & 1 else 'vss'} vss vss vdd vdd nsel0 sky130_fd_sc_hd__buf_2",
              f"xnsel1 {'vdd' if NSEL & 2 else 'vss'} vss vss vdd vdd nsel1 sky130_fd_sc_hd__buf_2"]

    # carry high one div period in four, launched at the falling div edge
    lines += ["xjohnson1 divb j2b vss vss vdd vdd j1 j1b sky130_fd_sc_hd__dfxbp_1",
              "xjohnson2 divb j1 vss vss vdd vdd j2 j2b sky130_fd_sc_hd__dfxbp_1",
              "xcarry j1 j2b vss vss vdd vdd carry0 sky130_fd_sc_hd__and2_1"]
    if carry_delay:
        # delay cells move the carry change to about 4 ns after the div edge, near where the loop has it;
        # dlygate4sd3 is avoided because its long hvt devices fail model checks at ss
        lines += ["xdelay1 carry0 vss vss vdd vdd carry1 sky130_fd_sc_hd__dlymetal6s6s_1",
                  "xdelay2 carry1 vss vss vdd vdd carry2 sky130_fd_sc_hd__dlymetal6s6s_1",
                  "xdelay3 carry2 vss vss vdd vdd carry3 sky130_fd_sc_hd__dlymetal6s6s_1",
                  "xcarrybuf carry3 vss vss vdd vdd carry sky130_fd_sc_hd__buf_2"]
    else:
        lines += ["xcarrybuf carry0 vss vss vdd vdd carry sky130_fd_sc_hd__buf_2"]
    return "\n".join(lines + control(period, stop, ["v(clk)", "v(div)", "v(pclk)", "v(carry)",
                                                    "i(vcell)"])) + "\n"


def counter_deck(corner, period, stop, windows):
    lines = ["* freq counter bench"] + source(corner, period)
    lines += ["xfreq clk en clear q0 q1 q2 q3 q4 q5 vdd_cell vss freq_counter"]

    # prescaler as the other load on the VCO clock, dividing by 4
    lines += ["xprescaler clk vss pclk vdd vss prescaler45"]

    # synchronizer flops of the logic stand in as kit inverter inputs
    lines += [f"xqload{k} q{k} vss vss vdd vdd qload{k} sky130_fd_sc_hd__inv_1" for k in range(6)]

    # en and clear through kit buffers, a clear pulse ahead of each window
    vdd = corner.vdd
    en_points = [(0.0, 0.0)]
    clear_points = [(0.0, vdd), (2e-9, vdd), (2e-9 + EDGE, 0.0)]
    for rise, fall in en_edges(period, windows):
        en_points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
        clear_points += [(rise - 6e-9, 0.0), (rise - 6e-9 + EDGE, vdd), (rise - 3e-9, vdd),
                         (rise - 3e-9 + EDGE, 0.0)]
    lines += [f"ven en_in 0 pwl({pwl(en_points)})", f"vclear clear_in 0 pwl({pwl(clear_points)})",
              "xenbuf en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2",
              "xclearbuf clear_in vss vss vdd vdd clear sky130_fd_sc_hd__buf_2"]
    signals = ["v(clk)", "v(en)", "i(vcell)"] + [f"v(q{k})" for k in range(6)]
    return "\n".join(lines + control(period, stop, signals)) + "\n"


def run_deck(corner, stem, text, signals):
    ngspice(text.replace("{stem}", stem), stem, corner)
    time, values = edges.load_wrdata(corner.workdir / f"{stem}.txt", signals)
    return time, values


# MEASUREMENTS

def expected_counts(divider_rises, carry_time, carry, vdd):
    """Modulus asked for in each div period: the carry level at the div edge that opens it."""
    level = np.interp(divider_rises[:-1], carry_time, carry)
    if np.any(np.abs(level - vdd / 2) < 0.3 * vdd):
        raise BenchError("carry is moving at a div edge")
    return 16 + NSEL + (level > vdd / 2).astype(int)


def gated_count(clock_rises, clock_falls, en_rise, en_fall, period):
    """Counts the gate allows: rising edges between the falling edges that sample en high and low.

    Returns the set of valid answers, two where en moves within the sampling edge's window."""
    after_rise = clock_falls[clock_falls > en_rise]
    after_fall = clock_falls[clock_falls > en_fall]
    if after_rise.size < 2 or after_fall.size < 2:
        raise BenchError("no clock edge after an en edge")
    answers = set()
    for shift_rise in (0, 1):
        for shift_fall in (0, 1):
            if shift_rise and after_rise[0] - en_rise > AMBIGUOUS * period:
                continue
            if shift_fall and after_fall[0] - en_fall > AMBIGUOUS * period:
                continue
            first, last = after_rise[shift_rise], after_fall[shift_fall]
            answers.add(int(np.sum((clock_rises > first) & (clock_rises < last))))
    return answers


def read_count(time, bits, moment, vdd):
    """The 6-bit value at moment; a bit that is not at a rail reads as None."""
    value = 0
    for k, bit in enumerate(bits):
        level = float(np.interp(moment, time, bit))
        if 0.1 * vdd < level < 0.9 * vdd:
            return None
        value |= int(level > vdd / 2) << k
    return value


def count_error(value, answers):
    """Distance of a 6-bit reading from the nearest valid count, a bit off a rail counting one."""
    if value is None:
        return 1
    return min(min((value - a) % 64, (a - value) % 64) for a in answers)


def average(time, value, begin, end):
    keep = (time >= begin) & (time <= end)
    if np.count_nonzero(keep) < 2:
        raise BenchError("no samples in the averaging window")
    t, v = time[keep], value[keep]
    return np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0])


def full_swing(time, clock, vdd):
    settled = time > SETTLE_NS * 1e-9
    return clock[settled].min() < 0.1 * vdd and clock[settled].max() > 0.9 * vdd


def division(time, clock, divider, carry, vdd, periods):
    """Periods whose count differs from the modulus asked for, with the div edges used."""
    clock_rises = edges.crossings(time, clock, vdd / 2)
    rises = edges.crossings(time, divider, vdd / 2)[SKIP_PERIODS:]
    if rises.size < periods + 1:
        return periods, rises
    rises = rises[:periods + 1]
    counts = edges.cycles_per_period(clock_rises, rises)
    wanted = expected_counts(rises, time, carry, vdd)
    if not (np.any(wanted == 16 + NSEL + 1) and np.any(wanted == 16 + NSEL)):
        raise BenchError("carry pattern did not reach both moduli")
    return int(np.count_nonzero(counts != wanted)), rises


def counter_errors(time, clock, en, bits, vdd, period, reads):
    clock_rises = edges.crossings(time, clock, vdd / 2)
    clock_falls = edges.crossings(time, clock, vdd / 2, rising=False)
    en_rises = edges.crossings(time, en, vdd / 2)
    en_falls = edges.crossings(time, en, vdd / 2, rising=False)
    if en_rises.size != len(reads) or en_falls.size != len(reads):
        raise BenchError("en windows not found in the waveform")
    errors = 0
    for rise, fall, moment in zip(en_rises, en_falls, reads):
        answers = {a % 64 for a in gated_count(clock_rises, clock_falls, rise, fall, period)}
        errors += count_error(read_count(time, bits, moment, vdd), answers)
    return errors


# RUNS

def divider_stop(period, periods):
    return SETTLE_NS * 1e-9 + (periods + SKIP_PERIODS + 1.5) * (16 + NSEL + 1) * period


def counter_stop(period, windows):
    return en_edges(period, windows)[-1][1] + 6e-9


def counter_reads(period, windows):
    """Each window is read just before the clear of the next one, the last at the end."""
    ends = [fall for _, fall in en_edges(period, windows)]
    starts = [rise for rise, _ in en_edges(period, windows)]
    return [start - 7e-9 for start in starts[1:]] + [ends[-1] + 5e-9]


def main_divider(corner, periods=MAIN_PERIODS):
    period = 1e-6 / VCO_MHZ
    stop = divider_stop(period, periods)
    text = divider_deck(corner, period, stop, carry_delay=True)
    time, (clock, divider, pclk, carry, current) = run_deck(corner, "divider_main", text, 5)
    errors, rises = division(time, clock, divider, carry, corner.vdd, periods)
    if rises.size < periods + 1:
        raise BenchError(f"only {rises.size} div periods at {VCO_MHZ} MHz")
    figure("count_errors", errors)

    # width, and delay from the VCO edge that launched the prescaler output
    falls = edges.crossings(time, divider, corner.vdd / 2, rising=False)
    clock_rises = edges.crossings(time, clock, corner.vdd / 2)
    pclk_rises = edges.crossings(time, pclk, corner.vdd / 2)
    widths, delays = [], []
    for rise in rises[:-1]:
        widths.append(falls[falls > rise][0] - rise)
        launch = pclk_rises[pclk_rises < rise][-1]
        delays.append(rise - clock_rises[clock_rises < launch][-1])
    figure("div_width_ns", np.mean(widths) * 1e9)
    figure("div_width_spread_ps", np.ptp(widths) * 1e12)
    figure("div_delay_ps", np.mean(delays) * 1e12)
    figure("div_delay_spread_ps", np.ptp(delays) * 1e12)
    return -average(time, current, rises[0], rises[-1]) * corner.vdd


def main_counter(corner):
    period = 1e-6 / VCO_MHZ
    text = counter_deck(corner, period, counter_stop(period, MAIN_WINDOWS), MAIN_WINDOWS)
    time, (clock, en, current, *bits) = run_deck(corner, "divider_counter", text, 9)
    reads = counter_reads(period, MAIN_WINDOWS)
    figure("counter_errors", counter_errors(time, clock, en, bits, corner.vdd, period, reads))

    # idle while en is low between the windows, and counting in the second window
    (_, first_end), (second_start, _) = en_edges(period, MAIN_WINDOWS)
    idle = -average(time, current, first_end + 2e-9, second_start - 8e-9) * corner.vdd
    counting = -average(time, current, second_start + 2e-9, second_start + 60 * period) * corner.vdd
    return idle, counting


def divider_passes(corner, mhz):
    period = 1e-6 / mhz
    text = divider_deck(corner, period, divider_stop(period, SWEEP_PERIODS), carry_delay=False)
    time, (clock, divider, _, carry, _) = run_deck(corner, f"divider_sweep_{mhz:.0f}", text, 5)
    if not full_swing(time, clock, corner.vdd):
        return False
    try:
        errors, rises = division(time, clock, divider, carry, corner.vdd, SWEEP_PERIODS)
    except BenchError:
        # a divider that has broken down leaves edges the check cannot use
        return False
    return errors == 0 and rises.size == SWEEP_PERIODS + 1


def counter_passes(corner, mhz):
    period = 1e-6 / mhz
    text = counter_deck(corner, period, counter_stop(period, SWEEP_WINDOWS), SWEEP_WINDOWS)
    time, (clock, en, _, *bits) = run_deck(corner, f"divider_counter_sweep_{mhz:.0f}", text, 9)
    if not full_swing(time, clock, corner.vdd):
        return False
    reads = counter_reads(period, SWEEP_WINDOWS)
    try:
        return counter_errors(time, clock, en, bits, corner.vdd, period, reads) == 0
    except BenchError:
        return False


def bisect(passes, low, high, steps):
    """Highest passing frequency between a passing low and a high end, in a fixed number of steps."""
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def run(corner):
    if not os.environ.get("SIGNOFF_DIR"):
        corner.workdir = ROOT / "build" / "work" / "divider" / corner.name
        corner.workdir.mkdir(parents=True, exist_ok=True)
    divider_power = main_divider(corner)
    idle_power, counting_power = main_counter(corner)
    figure("divider_power_mw", (divider_power + idle_power) * 1e3)
    figure("freq_counter_counting_mw", counting_power * 1e3)
    figure("divider_fmax_mhz",
           bisect(lambda mhz: divider_passes(corner, mhz), VCO_MHZ, SWEEP_TOP_MHZ, BISECT_STEPS))
    figure("freq_counter_fmax_mhz",
           bisect(lambda mhz: counter_passes(corner, mhz), VCO_MHZ, SWEEP_TOP_MHZ, BISECT_STEPS))
