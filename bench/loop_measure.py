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
