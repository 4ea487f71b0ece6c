import math

import numpy as np

from model import jitter, replay, spur
from model.params import need
from model.sampled import Filter, SampledLoop, frequency_step

ROW_QS = (4, 10, 20)
ROW_CHANNELS = {4: 1, 10: 7, 20: 1}      # q: s of the figures at the ends of the control range
SPUR_Q = 20
TARGET_HZ = 400e3
LIMITS_HZ = (320e3, 480e3)               # bandwidth rows, 400 kHz +- 20 %
CONTROL_V = (0.4, 1.3)
ACQUIRE_STEP_V = 0.45                     # 0.6 band step
SETTLE_PPM = 20.0
EXTREMES = ("low_gain", "high_gain")


# VCO GAIN FROM THE GRID

class MonotoneCurve:
    """Piecewise cubic Hermite curve whose slopes follow Fritsch and Carlson, so a monotone
    tuning curve keeps the sign of its slope between the grid points."""

    def __init__(self, x, y):
        self.x, self.y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
        if self.x.size < 3 or np.any(np.diff(self.x) <= 0):
            raise ValueError("a curve needs three or more increasing points")
        h = np.diff(self.x)
        secant = np.diff(self.y) / h
        slopes = np.zeros_like(self.y)
        for k in range(1, self.x.size - 1):
            if secant[k - 1] * secant[k] > 0:
                w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
                slopes[k] = (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k])
        slopes[0] = self.end_slope(h[0], h[1], secant[0], secant[1])
        slopes[-1] = self.end_slope(h[-1], h[-2], secant[-1], secant[-2])
        self.slopes = slopes

    @staticmethod
    def end_slope(h0, h1, s0, s1):
        # A slope that would change sign at a flat end is taken as half the end secant, so the
        # flat end keeps a small gain of the right sign.
        slope = ((2 * h0 + h1) * s0 - h0 * s1) / (h0 + h1)
        if slope * s0 <= 0:
            return s0 / 2
        if s0 * s1 <= 0 and abs(slope) > abs(3 * s0):
            return 3 * s0
        return slope

    def segment(self, value):
        value = np.asarray(value, dtype=float)
        index = np.clip(np.searchsorted(self.x, value) - 1, 0, self.x.size - 2)
        h = self.x[index + 1] - self.x[index]
        return index, h, (value - self.x[index]) / h

    def __call__(self, value):
        k, h, t = self.segment(value)
        return ((2 * t**3 - 3 * t**2 + 1) * self.y[k] + (t**3 - 2 * t**2 + t) * h * self.slopes[k]
                + (-2 * t**3 + 3 * t**2) * self.y[k + 1] + (t**3 - t**2) * h * self.slopes[k + 1])

    def deriv(self):
        def slope(value):
            k, h, t = self.segment(value)
            return ((6 * t**2 - 6 * t) * self.y[k] / h + (3 * t**2 - 4 * t + 1) * self.slopes[k]
                    + (-6 * t**2 + 6 * t) * self.y[k + 1] / h + (3 * t**2 - 2 * t) * self.slopes[k + 1])
        return slope


def grid_levels(params):
    """Control levels of the VCO grid, k0 upward without a gap."""
    prefix = "vco_ctrl_v_k"
    levels = []
    while f"{prefix}{len(levels)}" in params:
        levels.append(params[f"{prefix}{len(levels)}"])
    stray = [name for name in params if name.startswith(prefix) and not
             (name[len(prefix):].isdigit() and int(name[len(prefix):]) < len(levels))]
    if len(levels) < 3 or stray:
        raise KeyError(f"control levels: {len(levels)} in a row from k0, stray {', '.join(stray) or 'none'}")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("control levels must rise")
    return np.array(levels)


def band_curve(params, band):
    """F(vctrl) in Hz through the band's grid points."""
    control = grid_levels(params)
    names = [f"vco_hz_b{band}_k{k}" for k in range(control.size)]
    return MonotoneCurve(control, np.array(need(params, *names)))


def well_capacitance(params, vctrl):
    """Wells' capacitance, linear between its two measured levels and held beyond them."""
    low, high, low_v, high_v = need(params, "cwell_low_f", "cwell_high_f", "cwell_low_v", "cwell_high_v")
    if high_v <= low_v:
        raise ValueError("the wells' levels must rise")
    fraction = np.clip((vctrl - low_v) / (high_v - low_v), 0.0, 1.0)
    return low + (high - low) * fraction


def gain_at(params, band, vctrl):
    """Local Kvco and wells at one vctrl of one band."""
    kvco = float(band_curve(params, band).deriv()(vctrl))
    return {"kvco": kvco, "vctrl": float(vctrl), "cwell": float(well_capacitance(params, vctrl))}


def local_gains(params, band, control=CONTROL_V, points=181):
    """Lowest and highest |dF/dvctrl| over the control range, each with its vctrl and wells."""
    slope = band_curve(params, band).deriv()
    control = np.linspace(*control, points)
    gains = slope(control)
    if np.any(gains >= 0):
        worst = np.argmax(gains)
        raise ValueError(f"band {band}: Kvco must be negative over the control range, "
                         f"{gains[worst] / 1e6:+.1f} MHz/V at {control[worst]:.3f} V")
    result = {}
    for name, index in (("low_gain", np.argmin(np.abs(gains))), ("high_gain", np.argmax(np.abs(gains)))):
        result[name] = {"kvco": float(gains[index]), "vctrl": float(control[index]),
                        "cwell": float(well_capacitance(params, control[index]))}
    return result


def secant_gain(params, band):
    low, high = need(params, "tap_low_v", "tap_high_v")
    curve = band_curve(params, band)
    return float((curve(high) - curve(low)) / (high - low))


# LOOPS

def loop_filter(params, cwell):
    r1, c1, c2, r3, c3 = need(params, "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")
    return Filter(r1, c1, c2, r3, c3 + cwell)


def sweep_points(params):
    """Swept codes, rising, with the pump's gain per code step (A) and fixed charge (C) at each."""
    codes, gains, fixed = [], [], []
    while f"pump_code_k{len(codes)}" in params:
        k = len(codes)
        code, gain, charge = need(params, f"pump_code_k{k}", f"pump_gain_a_k{k}", f"pump_fixed_c_k{k}")
        codes.append(code)
        gains.append(gain)
        fixed.append(charge)
    if len(codes) < 2 or np.any(np.diff(codes) <= 0) or not all(gain > 0 for gain in gains):
        raise ValueError(f"pump sweep: {len(codes)} codes from k0, rising with positive gains needed")
    return codes, gains, fixed


def pump_at(params, code):
    """Gain per code step and fixed charge a comparison at a code, linear in the code between the
    swept codes and held beyond them."""
    codes, gains, fixed = sweep_points(params)
    return float(np.interp(code, codes, gains)), float(np.interp(code, codes, fixed))


def pump_gain(params, code):
    return code * pump_at(params, code)[0]


def ungated_gain(params, code):
    unit, ratio = need(params, "pump_unit_a", "pump_ungated_gain_ratio")
    return ratio * code * unit


def build(params, channel, gain, gated=True):
    """Sampled loop and filter at a channel and one local gain, gated or ungated."""
    (reference,) = need(params, "ref_hz")
    q, s, nint, code = (channel[key] for key in ("q", "s", "nint", "code"))
    fvco = (nint + s / q) * reference
    filter = loop_filter(params, gain["cwell"])
    if gated:
        loop = SampledLoop.build(filter, gain["kvco"], fvco, pump_gain(params, code), q / reference)
    else:
        loop = SampledLoop.build(filter, gain["kvco"], fvco, ungated_gain(params, max(1, code // q)), 1 / reference)
    return loop, filter


def find_channel(channels, q, s):
    for channel in channels:
        missing = [key for key in ("s", "q", "nint", "band", "code", "vctrl_v", "lock_us") if key not in channel]
        if missing:
            raise KeyError(f"channel {channel} lacks {', '.join(missing)}")
        if int(channel["q"]) == q and int(channel["s"]) == s:
            result = {key: int(channel[key]) for key in ("s", "q", "nint", "band", "code")}
            result.update(vctrl_v=float(channel["vctrl_v"]), lock_us=float(channel["lock_us"]))
            # A run that never locked may end with the pump idle at code 0, and is judged apart.
            if result["lock_us"] < 0:
                return result
            if not 1 <= result["code"] <= 255:
                raise ValueError(f"channel {s}/{q}: code {result['code']} out of range")
            if not 0 <= result["band"] <= 15:
                raise ValueError(f"channel {s}/{q}: band {result['band']} out of range")
            return result
    raise KeyError(f"no channel {s}/{q} in the model run")


# WORST PICKS

def worst_bandwidth(values):
    """The bandwidth farther from 400 kHz in ratio."""
    values = list(values)
    if not values or any(not (np.isfinite(value) and value > 0) for value in values):
        raise ValueError("bandwidths must be positive")
    return max(values, key=lambda value: abs(math.log(value / TARGET_HZ)))


def worst_margin(values):
    values = list(values)
    if not values or any(not np.isfinite(value) for value in values):
        raise ValueError("phase margins must be finite")
    return min(values)


# ROWS

def loop_figures(params, channel, gain):
    loop, filter = build(params, channel, gain)
    bandwidth = loop.bandwidth()
    return loop, filter, bandwidth, loop.phase_margin(bandwidth)


def lock_point_rows(params, channels):
    """Bandwidth and margin at the lock point of every legal channel of q = 4, 10 and 20.

    Returns the rows, the loop of each channel and the row channels that could not be used:
    a channel that never locked, or whose curve rises where it locked."""
    rows, loops, unusable = {}, {}, []
    for q in ROW_QS:
        bandwidths, margins, usable = {}, {}, True
        for s, _ in replay.legal_channels(q):
            channel = find_channel(channels, q, s)
            if channel["lock_us"] < 0:
                unusable.append(channel)
                usable = False
                continue
            gain = gain_at(params, channel["band"], channel["vctrl_v"])
            rows[f"kvco_q{q}_s{s}_mhz_per_v"] = gain["kvco"] / 1e6
            if gain["kvco"] >= 0:
                unusable.append(channel)
                usable = False
                continue
            loop, filter, bandwidths[s], margins[s] = loop_figures(params, channel, gain)
            loops[q, s] = (loop, filter, channel, gain)
            rows[f"bw_q{q}_s{s}_khz"] = bandwidths[s] / 1e3
        if not usable:
            continue
        worst = worst_channel(bandwidths)
        rows[f"bw_q{q}_khz"] = bandwidths[worst] / 1e3
        rows[f"bw_q{q}_worst_s"] = worst
        for name, pick in (("low", min), ("high", max)):
            s = pick(bandwidths, key=bandwidths.get)
            rows[f"bw_q{q}_{name}_khz"] = bandwidths[s] / 1e3
            rows[f"bw_q{q}_{name}_s"] = s
        s = min(margins, key=margins.get)
        rows[f"pm_q{q}_deg"] = margins[s]
        rows[f"pm_q{q}_s"] = s
    return rows, loops, unusable


def control_end_rows(params, channels):
    """Figures at the two ends of the control range at 1/4, 7/10 and 1/20, printed only."""
    rows = {}
    for q, s in ROW_CHANNELS.items():
        channel = find_channel(channels, q, s)
        if channel["lock_us"] < 0:
            continue
        for name, vctrl in zip(("low_end", "high_end"), CONTROL_V):
            gain = gain_at(params, channel["band"], vctrl)
            rows[f"kvco_q{q}_{name}_mhz_per_v"] = gain["kvco"] / 1e6
            if gain["kvco"] < 0:
                _, _, bandwidth, margin = loop_figures(params, channel, gain)
                rows[f"bw_q{q}_{name}_khz"] = bandwidth / 1e3
                rows[f"pm_q{q}_{name}_deg"] = margin
    return rows


def replay_all(params, trim_a=None):
    """Band and code outcomes of the replayed calibration for every legal channel, at trim_a or
    the TRIM_A in use when called."""
    trim_a = replay.TRIM_A if trim_a is None else trim_a
    curves = [band_curve(params, band) for band in range(16)]
    (reference,) = need(params, "ref_hz")
    frequencies = replay.tap_frequencies(params, curves)
    return {channel: replay.replay_channel(frequencies, *channel, reference=reference, trim_a=trim_a)
            for channel in replay.all_channels()}, curves


def replay_loops(params, replayed, curves):
    """Bandwidth and margin at the lock point of every replayed outcome, and how many channels
    or outcomes could not lock."""
    reference, middle = need(params, "ref_hz", "tap_mid_v")
    span = (grid_levels(params)[0], grid_levels(params)[-1])
    bandwidths, margins, unlockable = {}, {}, 0
    for (s, q), outcomes in replayed.items():
        if not outcomes:
            unlockable += 1
            continue
        target = (replay.NINT + s / q) * reference
        for band, code in sorted(outcomes):
            vctrl = replay.lock_point(curves[band], target, span, middle)
            if vctrl is None:
                unlockable += 1
                continue
            channel = {"s": s, "q": q, "nint": replay.NINT, "band": band, "code": code}
            _, _, bandwidth, margin = loop_figures(params, channel, gain_at(params, band, vctrl))
            bandwidths[s, q, band, code] = bandwidth
            margins[s, q, band, code] = margin
    return bandwidths, margins, unlockable


def all_channel_rows(params, replayed, curves):
    """Worst bandwidth and lowest margin over every legal channel and every replayed outcome."""
    bandwidths, margins, unlockable = replay_loops(params, replayed, curves)
    rows = {"all_channels": len(replayed), "all_unlockable": unlockable}
    if bandwidths:
        worst = worst_channel(bandwidths)
        rows.update({"bw_all_khz": bandwidths[worst] / 1e3, "bw_all_s": worst[0], "bw_all_q": worst[1],
                     "bw_all_low_khz": min(bandwidths.values()) / 1e3,
                     "bw_all_high_khz": max(bandwidths.values()) / 1e3,
                     "pm_all_deg": min(margins.values())})
        inside = sum(abs(math.log(value / TARGET_HZ)) <= math.log(1.2) for value in bandwidths.values())
        rows["bw_all_outcomes"] = len(bandwidths)
        rows["bw_all_outcomes_in_20pct"] = inside
    return rows


def trim_spread(corners, trim_a):
    """Lowest and highest bandwidth over every replayed outcome of every corner's parameters."""
    values = []
    for params in corners:
        replayed, curves = replay_all(params, trim_a)
        values += replay_loops(params, replayed, curves)[0].values()
    if not values:
        raise ValueError(f"no outcome locks at A = {trim_a}")
    return min(values), max(values)


def centre_trim(corners, start=None):
    """A (4 fractional bits) whose lowest and highest bandwidth over the corners have their
    geometric mean nearest 400 kHz, with that spread.

    The centre rises with A, so A is first scaled by the centre's miss and then stepped by one
    until the miss changes sign."""
    def miss(trim_a):
        low, high = trim_spread(corners, trim_a)
        return math.log(math.sqrt(low * high) / TARGET_HZ), (low, high)

    trim_a = int(replay.TRIM_A if start is None else start)
    error, _ = miss(trim_a)
    for _ in range(3):
        trim_a = max(1, round(trim_a * math.exp(-error)))
        error, _ = miss(trim_a)
    step = -1 if error > 0 else 1
    tried = {trim_a: miss(trim_a)}
    while len(tried) <= 60:
        following = trim_a + step
        tried[following] = miss(following)
        if (tried[following][0] > 0) != (tried[trim_a][0] > 0):
            break
        trim_a = following
    best = min(tried, key=lambda value: abs(tried[value][0]))
    return best, tried[best][1]


def balance_trim(corners, start=None, reach=16):
    """A within reach of the centred one whose lowest and highest bandwidth over the corners leave
    the largest margin to the nearer limit, in ratio, with that spread.

    The codes are integers, so the lowest bandwidth (q = 4, codes near 16) moves in steps with A
    while the highest moves almost smoothly, and the centred A can sit on a step's wrong side.
    Equal margins go to the A nearest the centred one."""
    centre, _ = centre_trim(corners, start)
    found = {}
    for trim_a in range(max(1, centre - reach), centre + reach + 1):
        low, high = trim_spread(corners, trim_a)
        found[trim_a] = (min(math.log(low / LIMITS_HZ[0]), math.log(LIMITS_HZ[1] / high)), (low, high))
    best = max(found, key=lambda trim_a: (found[trim_a][0], -abs(trim_a - centre)))
    return best, found[best][1]


def worst_channel(bandwidths):
    """Key of the bandwidth farthest from 400 kHz in ratio."""
    if not bandwidths:
        raise ValueError("no bandwidths")
    worst = worst_bandwidth(bandwidths.values())
    return next(key for key, value in bandwidths.items() if value == worst)


def model_rows(params, channels, noise=None):
    """Every figure of the bench `model` that the loop model owns, the row channels it could not
    use (their q's rows are left out) and those that differ from the replayed calibration.
    channels holds one run of every legal channel of q = 4, 10 and 20."""
    rows, loops, unusable = lock_point_rows(params, channels)
    rows.update(control_end_rows(params, channels))

    replayed, curves = replay_all(params)
    locked = [find_channel(channels, q, s) for q in ROW_QS for s, _ in replay.legal_channels(q)]
    wrong = replay.mismatches(replayed, [channel for channel in locked if channel["lock_us"] >= 0])
    rows["replay_mismatches"] = len(wrong)
    rows["row_channels_unlocked"] = sum(channel["lock_us"] < 0 for channel in unusable)
    rows.update(all_channel_rows(params, replayed, curves))

    spur_channel = (SPUR_Q, ROW_CHANNELS[SPUR_Q])
    if spur_channel in loops:
        charge, moment, leak = need(params, "cmp_charge_c", "cmp_moment_cs", "cp_leak_a")
        loop, filter, channel, gain = loops[spur_channel]
        rows["spur_gated_dbc"] = spur.gated_spur(loop, filter, charge, moment, leak)
        slow, slow_filter = build(params, channel, gain, gated=False)
        rows["spur_ungated_dbc"] = spur.ungated_spur(slow, slow_filter, channel["q"], channel["s"])
        if noise is not None:
            (temp_c,) = need(params, "temp_c")
            rows["jitter_ps"] = jitter.budget(loop, filter, noise, temp_c, loop.fvco / 2)["total_s"] * 1e12

    levels = grid_levels(params)
    grid = need(params, *(f"vco_hz_b{band}_k{k}" for band in range(16) for k in range(levels.size)))
    (fmax,) = need(params, "divider_fmax_hz")
    rows["divider_margin_pct"] = 100 * (fmax / max(grid) - 1)
    return rows, unusable, wrong


def noise_budget(params, channels, noise):
    """The jitter budget at s/q = 1/20 at its lock point, for the plot and the per-source table."""
    channel = find_channel(channels, SPUR_Q, ROW_CHANNELS[SPUR_Q])
    loop, filter = build(params, channel, gain_at(params, channel["band"], channel["vctrl_v"]))
    (temp_c,) = need(params, "temp_c")
    return jitter.budget(loop, filter, noise, temp_c, loop.fvco / 2)


# SEQUENCER SETTLE TIMES

def search_band(params, target_hz):
    """Band whose mid-tap frequency lies nearest the target, as the band search leaves it."""
    (middle,) = need(params, "tap_mid_v")
    return min(range(16), key=lambda band: abs(band_curve(params, band)(middle) - target_hz))


def trimmed_code(params, channel, band):
    """Code that puts the bandwidth at 400 kHz at the secant gain, the trim's aim, 1 to 255."""
    gain = {"kvco": secant_gain(params, band), "cwell": well_capacitance(params, sum(CONTROL_V) / 2)}

    def bandwidth(code):
        return build(params, {**channel, "code": code}, gain)[0].bandwidth()

    low, high = 1, 255
    if bandwidth(high) < TARGET_HZ:
        return high
    if bandwidth(low) > TARGET_HZ:
        return low
    while high - low > 1:
        middle = (low + high) // 2
        if bandwidth(middle) < TARGET_HZ:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda code: abs(bandwidth(code) - TARGET_HZ))


def switch_step(params, channel, gated, ungated):
    """Largest lag step the gated switch can meet with the loop settled ungated (s).

    The comparison is placed at g floor(q / 2g), half a state from the ramp's mean, and the
    fixed charge and leakage hold a different static lag at code/q every cycle than at the
    full code every q cycles. Their magnitudes are added because their signs vary."""
    reference, ungated_fixed, leak = need(params, "ref_hz", "pump_ungated_fixed_c", "cp_leak_a")
    q, s = channel["q"], channel["s"]
    g = math.gcd(s, q) if s else q
    placement = (g * (q // (2 * g)) - (q - g) / 2) / q / gated.fvco
    code = channel["code"]
    fixed_part = ungated_fixed / ungated.gain - pump_at(params, code)[1] / gated.gain
    leak_part = leak * (ungated.period / ungated.gain - gated.period / gated.gain)
    return abs(placement) + abs(fixed_part) + abs(leak_part)


def sequencer_settle(params, channels=None, control=CONTROL_V):
    """Worst times to 20 ppm over q = 4, 10, 20 and both local gains (s).

    acquire: ungated from a forced start 0.45 V from lock. The sequencer restarts its count at
    every wide comparison, so acquire_cycles counts from the last lag beyond wide_window_s
    (acquire_quiet_s). gated: after the gated switch, from the lag step of switch_step with the
    filter settled. Channels, where given, supply the band and code; otherwise the band search
    and the trim are imitated from the parameter file."""
    reference, window = need(params, "ref_hz", "wide_window_s")
    acquire, quiet, gated_settle, peak_lag = 0.0, 0.0, 0.0, 0.0
    details = {}
    for q, s in ROW_CHANNELS.items():
        if channels is not None:
            channel = find_channel(channels, q, s)
        else:
            channel = {"q": q, "s": s, "nint": 17}
            channel["band"] = search_band(params, (17 + s / q) * reference)
            channel["code"] = trimmed_code(params, channel, channel["band"])
        gains = local_gains(params, channel["band"], control)
        for extreme in EXTREMES:
            fast, _ = build(params, channel, gains[extreme])
            slow, _ = build(params, channel, gains[extreme], gated=False)

            start = frequency_step(ACQUIRE_STEP_V)
            time = slow.settle_time(start, SETTLE_PPM)
            times, states = slow.response(start, int(np.ceil(time / slow.period)) + 1, points=1)
            lags = np.abs(states[:, 0])
            peak_lag = max(peak_lag, float(lags.max()))
            wide = np.nonzero(lags >= window)[0]
            last_wide = times[wide[-1]] if wide.size else 0.0
            acquire = max(acquire, time)
            quiet = max(quiet, float(time - last_wide))

            start = np.zeros(4)
            start[0] = switch_step(params, channel, fast, slow)
            step_time = fast.settle_time(start, SETTLE_PPM)
            gated_settle = max(gated_settle, step_time)
            details[f"q{q}_{extreme}"] = {"band": channel["band"], "code": channel["code"],
                                          "acquire_s": time, "acquire_quiet_s": float(time - last_wide),
                                          "gated_s": step_time, "step_s": float(start[0])}
    return {"acquire_s": acquire, "acquire_quiet_s": quiet, "gated_s": gated_settle,
            "acquire_peak_lag_s": peak_lag, "acquire_cycles": int(np.ceil(quiet * reference)),
            "gated_cycles": int(np.ceil(gated_settle * reference)), "cases": details}


# CHANNEL LINES AND COMMAND

CHANNEL_FIELDS = ("s", "q", "nint", "band", "gain", "code", "lock_us", "error_ppm", "vctrl_v", "assertions",
                  "release", "hop")


def parse_channels(text):
    """Channel lines of the real-number model run, as dicts of numbers; other lines are skipped."""
    channels = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "channel":
            continue
        values = {}
        for field in fields[1:]:
            name, _, value = field.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                raise ValueError(f"line {number}: {field!r} is not name=number") from None
        missing = [name for name in CHANNEL_FIELDS if name not in values]
        if missing or not all(math.isfinite(value) for value in values.values()):
            raise ValueError(f"line {number}: channel line lacks {', '.join(missing) or 'finite values'}")
        channels.append(values)
    if not channels:
        raise ValueError("no channel lines")
    return channels


def main(argv=None):
    import argparse
    import pathlib
    import sys

    from model.params import read_params

    parser = argparse.ArgumentParser(description="Loop model rows from a parameter file and the channel lines.")
    parser.add_argument("params")
    parser.add_argument("channels")
    parser.add_argument("--noise", help="noise source JSON")
    parser.add_argument("--plot", help="phase noise PNG, needs --noise")
    args = parser.parse_args(argv)

    params = read_params(args.params)
    channels = parse_channels(pathlib.Path(args.channels).read_text())
    noise = jitter.read_sources(args.noise) if args.noise else None
    rows, unusable, wrong = model_rows(params, channels, noise)
    for name, value in rows.items():
        print(f"{name} = {value:.6g}")
    for label, group in (("unusable", unusable), ("differs from the replay", wrong)):
        for channel in group:
            print(f"row channel {channel['s']}/{channel['q']} {label}: band {channel['band']}, code {channel['code']}, "
                  f"{channel['vctrl_v']:.4f} V, lock {channel['lock_us']} us", file=sys.stderr)
    if wrong:
        sys.exit(1)
    if args.plot:
        if noise is None:
            parser.error("--plot needs --noise")
        jitter.plot(noise_budget(params, channels, noise), args.plot)


if __name__ == "__main__":
    main()
