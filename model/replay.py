import math

import numpy as np

from model.params import need

# SEQUENCER AND TRIM CONSTANTS
BAND_WINDOW = 128
COARSE_WINDOW = 64             # first two bits of the band search
GAIN_WINDOW = 320
GAIN_RANGE = (20, 400)
TRIM_A = 509                   # A with 4 fractional bits, the register's reset value
# A comes from the lock points of every channel at the three corners, with the pump swept at
# lock at the codes in use (rows.balance_trim, run by bench/regenerate.py).
NINT = 17
MODULUS_RANGE = (17.0, 17.8)
Q_RANGE = (4, 20)


class ReplayError(ValueError):
    pass


def legal_channels(q):
    """Every s of one q whose N = 17 + s/q lies in 17.0 to 17.8."""
    return [(s, q) for s in range(q) if 5 * s <= 4 * q]


def all_channels():
    return [channel for q in range(Q_RANGE[0], Q_RANGE[1] + 1) for channel in legal_channels(q)]


def counts(frequency, window, reference):
    """The two counts a gate of window reference cycles can give: floor and floor + 1."""
    cycles = frequency * window / reference
    low = math.floor(cycles)
    return (low,) if cycles == low else (low, low + 1)


def trim_code(modulus, gain, trim_a=TRIM_A):
    """lisfrac_trim's code: A (q nint + s) / gain rounded to the nearest, clamped to 1 to 255."""
    quotient = (trim_a * modulus + gain * 8) // (gain * 16)
    return min(max(quotient, 1), 255)


def replay_channel(frequencies, s, q, nint=NINT, reference=1e8, trim_a=TRIM_A):
    """Every (band, code) that the band search, the gain counts and the trim can give.

    frequencies maps (band, tap) to the VCO frequency with vctrl forced to that tap, tap being
    "low", "mid" or "high". Each count can fall either side of its fractional cycle, so every
    pair of outcomes is followed. An outcome that ends in a calibration error is left out."""
    modulus = q * nint + s
    target = modulus * 128
    results = set()

    def gain_stage(band, mid_count, mid_below):
        for low in counts(frequencies[band, "low"], GAIN_WINDOW, reference):
            for high in counts(frequencies[band, "high"], GAIN_WINDOW, reference):
                difference = low - high
                if not GAIN_RANGE[0] <= difference <= GAIN_RANGE[1]:
                    continue
                results.add((band, trim_code(modulus, difference, trim_a)))

    def neighbour_stage(kept_band, kept_count, kept_scaled, kept_below):
        if kept_below and kept_band == 15:
            return
        band = kept_band + 1 if kept_below else kept_band - 1
        kept_distance = abs(target - kept_scaled)
        for count in counts(frequencies[band, "mid"], BAND_WINDOW, reference):
            scaled = count * q
            below = scaled < target
            if abs(target - scaled) < kept_distance:
                chosen, mid_count, mid_below = band, count, below
            else:
                chosen, mid_count, mid_below = kept_band, kept_count, kept_below
            if (chosen == 0 and not mid_below) or (chosen == 15 and mid_below):
                continue
            gain_stage(chosen, mid_count, mid_below)

    def search(band, bit):
        coarse = bit >= 4
        window = COARSE_WINDOW if coarse else BAND_WINDOW
        for count in counts(frequencies[band, "mid"], window, reference):
            scaled = count * q * (2 if coarse else 1)
            below = scaled < target
            if bit != 1:
                search((band if below else band & ~bit) | (bit >> 1), bit >> 1)
            else:
                neighbour_stage(band, count, scaled, below)

    search(8, 8)
    return results


def tap_frequencies(params, curves):
    taps = dict(zip(("low", "mid", "high"), need(params, "tap_low_v", "tap_mid_v", "tap_high_v")))
    return {(band, name): float(curves[band](voltage)) for band in range(16) for name, voltage in taps.items()}


# LOCK POINT

def lock_point(curve, target_hz, span, start_v, points=2001):
    """vctrl where the band's curve meets the target on a falling stretch, nearest start_v.

    The crossing is found on a dense grid and refined by two Newton steps. Returns None when
    no falling crossing lies inside the span."""
    control = np.linspace(span[0], span[1], points)
    error = curve(control) - target_hz
    slope = curve.deriv()
    found = []
    for k in np.nonzero(np.sign(error[:-1]) != np.sign(error[1:]))[0]:
        voltage = control[k] - error[k] * (control[k + 1] - control[k]) / (error[k + 1] - error[k])
        for _ in range(2):
            gain = float(slope(voltage))
            if gain != 0:
                voltage = float(np.clip(voltage - (float(curve(voltage)) - target_hz) / gain,
                                        control[k], control[k + 1]))
        if slope(voltage) < 0:
            found.append(float(voltage))
    if not found:
        return None
    return min(found, key=lambda voltage: abs(voltage - start_v))


# CHECK AGAINST THE MODELS

def mismatches(replayed, channels):
    """Row channels whose band and code from the models are not among the replay's outcomes."""
    wrong = []
    for channel in channels:
        key = (int(channel["s"]), int(channel["q"]))
        if key not in replayed:
            raise ReplayError(f"channel {key[0]}/{key[1]} was not replayed")
        if (int(channel["band"]), int(channel["code"])) not in replayed[key]:
            wrong.append(channel)
    return wrong
