"""Figures of the loop runs: frequency, comparison errors, filter charge and supply power."""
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
