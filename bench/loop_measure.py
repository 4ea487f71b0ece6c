"""Figures of the loop runs (frequency, comparison errors, filter charge, supply power) and the logic's
calibration replayed on measured VCO frequencies."""
import math
from dataclasses import dataclass

import numpy as np

from edges import EdgeError


def frequency(edges, start, stop):
    """Mean frequency of the rising edges that fall between start and stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise EdgeError(f"only {inside.size} edges between {start:g} and {stop:g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def ppm(measured, target):
    return (measured - target) / target * 1e6


def comparisons(reference_edges, divider_edges, window):
    """Divider edge minus reference edge for each reference edge with a divider edge within window."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if divider_edges.size == 0:
        raise EdgeError("no divider edges")
    times, errors = [], []
    for edge in reference_edges:
        nearest = divider_edges[np.argmin(np.abs(divider_edges - edge))]
        if abs(nearest - edge) <= window:
            times.append(edge)
            errors.append(nearest - edge)
    return np.array(times), np.array(errors)


def mean_power(time, supply_current, vdd, start, stop):
    """Mean power drawn from a supply whose source current ngspice reports as negative."""
    time = np.asarray(time, dtype=float)
    supply_current = np.asarray(supply_current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise EdgeError(f"no samples between {start:g} and {stop:g} s")
    t, i = time[inside], supply_current[inside]
    energy = -vdd * np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))
    return energy / (t[-1] - t[0])


def filter_charge(node_steps, capacitances):
    """Charge added to the loop filter from the voltage change on each of its capacitors."""
    if len(node_steps) != len(capacitances) or not node_steps:
        raise ValueError("one voltage step for each capacitor")
    return float(sum(c * dv for c, dv in zip(capacitances, node_steps)))


def correction_right(charge, divider_lag, kvco_sign):
    """True when the charge moves the VCO toward the reference.

    A lagging divider (positive lag) needs a faster VCO, so the control voltage must move
    the way that raises frequency: up for a positive Kvco, down for a negative one."""
    if divider_lag == 0 or charge == 0 or kvco_sign == 0:
        return False
    return np.sign(charge) * kvco_sign == np.sign(divider_lag)


def charge_line(charges, lag_sums, counts):
    """Pump gain and fixed charge a comparison from runs that start at different lags.

    Each run's filter charge is taken as gain times the sum of its comparisons' lags plus
    the fixed charge times their count. The gain is signed as the charge a lag gives."""
    rows = np.column_stack([np.asarray(lag_sums, dtype=float), np.asarray(counts, dtype=float)])
    charges = np.asarray(charges, dtype=float)
    if rows.shape[0] != charges.size or charges.size < 2:
        raise ValueError("one lag sum and count for each charge, and two runs at least")
    if not (np.all(np.isfinite(rows)) and np.all(np.isfinite(charges))):
        raise ValueError("a charge, lag sum or count is not a number")
    if np.linalg.matrix_rank(rows) < 2:
        raise ValueError("the runs' lags do not tell the gain from the fixed charge")
    (gain, fixed), *_ = np.linalg.lstsq(rows, charges, rcond=None)
    return float(gain), float(fixed)


def static_lag(gain, fixed):
    """The lag at which a comparison gives no charge."""
    if gain == 0 or not np.isfinite(gain):
        raise ValueError("the pump gives no charge for a lag")
    return -fixed / gain


def cycle_frequency(clock_edges, divider_edges, stop, periods):
    """Mean VCO frequency over the last whole accumulator cycle of divider periods before stop.

    Both ends sit at the same point of the divider's pattern, so the load steps that the
    divider puts on the VCO's edges cancel, which a window of clock edges alone does not do."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    divider_edges = divider_edges[divider_edges <= stop]
    if periods < 1 or divider_edges.size < periods + 1:
        raise EdgeError(f"fewer than {periods + 1} divider edges before {stop:g} s")
    first, last = divider_edges[-1 - periods], divider_edges[-1]
    after_first, after_last = clock_edges[clock_edges > first], clock_edges[clock_edges > last]
    if after_first.size == 0 or after_last.size == 0:
        raise EdgeError("no clock edge after the divider edges")
    cycles = np.count_nonzero((clock_edges > first) & (clock_edges <= last))
    return cycles / (after_last[0] - after_first[0]), first, last


# CALIBRATION
# The sequencer's band search and gain counts, as lisfrac_sequencer does them
BAND_WINDOW = 128
COARSE_WINDOW = 64             # first two bits of the band search
GAIN_WINDOW = 320
GAIN_RANGE = (20, 400)
FIRST_BAND = 8
TOP_BAND = 15


def gate_cycles(frequency, window, reference):
    """VCO cycles inside a gate of window reference cycles."""
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"no VCO frequency to count: {frequency}")
    if not (np.isfinite(reference) and reference > 0 and window > 0):
        raise ValueError(f"no gate of {window} cycles at {reference} Hz")
    return frequency * window / reference


def nearest_count(frequency, window, reference):
    """The gate's cycles rounded to the nearest, as one count of chance 1."""
    return ((math.floor(gate_cycles(frequency, window, reference) + 0.5), 1.0),)


def both_counts(frequency, window, reference):
    """The counts a gate can give and their chances: the cycles rounded down and up.

    The VCO's phase at the gate's opening is taken as uniform, so the count rounds up with a
    chance equal to the cycles' fraction."""
    cycles = gate_cycles(frequency, window, reference)
    low = math.floor(cycles)
    fraction = cycles - low
    return ((low, 1.0),) if fraction == 0 else ((low, 1.0 - fraction), (low + 1, fraction))


@dataclass(frozen=True)
class BandOutcome:
    band: int                  # the chosen band, or -1 after a calibration error
    error: str                 # empty unless the search ended at an end stop
    counts: tuple              # (band, window, count) of every count, in order
    chance: float = 1.0


def band_search(mid, modulus, q, reference, rounding=both_counts):
    """Every end of the logic's band search on mid-tap frequencies, and the bands it still needs.

    Binary over four bits from band 8, 64-cycle counts for the first two bits and 128 after,
    then one count of the neighbour on the target's side, keeping the nearer of the two (a tie
    keeps the searched band). A count below the target asks for a higher band. Both sides are
    scaled by q, so the target is the modulus times 128. Every count the rounding gives is
    followed with its chance. A branch that reaches a band missing from mid stops there and the
    band is returned."""
    target = modulus * BAND_WINDOW
    outcomes, missing = [], set()

    def counted(band, window):
        if band not in mid:
            missing.add(band)
            return ()
        return rounding(mid[band], window, reference)

    def search(band, bit, path, chance):
        coarse = bit >= 4
        window = COARSE_WINDOW if coarse else BAND_WINDOW
        for count, share in counted(band, window):
            scaled = count * q * (2 if coarse else 1)
            below = scaled < target
            step = path + ((band, window, count),)
            if bit != 1:
                search((band if below else band & ~bit) | (bit >> 1), bit >> 1, step, chance * share)
            elif below and band == TOP_BAND:
                outcomes.append(BandOutcome(-1, "band above the top", step, chance * share))
            else:
                neighbour(band, scaled, below, step, chance * share)

    def neighbour(kept, kept_scaled, kept_below, path, chance):
        band = kept + 1 if kept_below else kept - 1
        for count, share in counted(band, BAND_WINDOW):
            scaled = count * q
            below = scaled < target
            chosen, chosen_below = (band, below) if abs(target - scaled) < abs(target - kept_scaled) \
                else (kept, kept_below)
            step = path + ((band, BAND_WINDOW, count),)
            if chosen == 0 and not chosen_below:
                outcomes.append(BandOutcome(-1, "band below the bottom", step, chance * share))
            elif chosen == TOP_BAND and chosen_below:
                outcomes.append(BandOutcome(-1, "band above the top", step, chance * share))
            else:
                outcomes.append(BandOutcome(chosen, "", step, chance * share))

    search(FIRST_BAND, FIRST_BAND, (), 1.0)
    return outcomes, missing


def band_chances(outcomes):
    """Chance of each band the search can end on, with -1 for every calibration error."""
    chances = {}
    for outcome in outcomes:
        chances[outcome.band] = chances.get(outcome.band, 0.0) + outcome.chance
    return chances


def gain_counts(low_tap, high_tap, reference, rounding=both_counts):
    """Count at the low tap less the count at the high tap, with its chance, for every pair of counts.

    The VCO's gain is negative, so the low tap gives the higher count."""
    chances = {}
    for low, low_share in rounding(low_tap, GAIN_WINDOW, reference):
        for high, high_share in rounding(high_tap, GAIN_WINDOW, reference):
            chances[low - high] = chances.get(low - high, 0.0) + low_share * high_share
    return chances


def gain_valid(gain):
    return GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]


def calibration_chances(outcomes, band, gains, codes):
    """Chance of every calibration the counts can give, keyed by (band, code).

    outcomes are the band search's ends, gains the chances of the gain counts in the chosen
    band, and codes maps each valid gain count to its code. Another band, a calibration error
    and a gain count outside its range are keyed with the code -1."""
    if not outcomes or not gains:
        raise ValueError("no outcome of the band search or the gain counts to compare")
    bands = band_chances(outcomes)
    if band not in bands:
        raise ValueError(f"band {band} is not an end of the search")
    chances = {(other, -1): chance for other, chance in bands.items() if other != band}
    for gain, chance in gains.items():
        if gain_valid(gain) and gain not in codes:
            raise ValueError(f"no code for the gain count {gain}")
        key = (band, codes[gain] if gain_valid(gain) else -1)
        chances[key] = chances.get(key, 0.0) + bands[band] * chance
    return chances
