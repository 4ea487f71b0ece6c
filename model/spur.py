import numpy as np

LO_DIVIDE_DB = 20 * np.log10(2)


# FUNDAMENTALS

def fundamental(times, current, period):
    """Complex coefficient c1 of exp(j w t) of a current over one period; its peak is 2 |c1|."""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    if times.ndim != 1 or times.shape != current.shape or times.size < 3:
        raise ValueError("fundamental needs equal 1-D time and current arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(current))):
        raise ValueError("fundamental needs finite samples")
    if np.any(np.diff(times) <= 0):
        raise ValueError("time does not increase")
    if not np.isclose(times[-1] - times[0], period, rtol=1e-6):
        raise ValueError("samples do not span exactly one period")
    product = current * np.exp(-2j * np.pi * (times - times[0]) / period)
    return np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(times)) / period


def impulse_fundamental(charges, times, period):
    """c1 of charge impulses at the given times within one period."""
    charges = np.asarray(charges, dtype=float)
    times = np.asarray(times, dtype=float)
    if charges.shape != times.shape or charges.size == 0:
        raise ValueError("charges and times must be equal non-empty arrays")
    return np.sum(charges * np.exp(-2j * np.pi * times / period)) / period


def gated_current(charge, moment, leak, gain, period):
    """c1 of the net pump current in gated lock (A).

    In lock the static lag cancels the mean charge, so the pulse at the comparison carries
    -leak x period whatever the zero-lag charge, and the leakage makes a sawtooth. The pulse's
    own spread enters through its first moment about the reference edge, -j w moment / period.
    The lag's own pulse (width equal to the static lag, starting at the reference edge) adds
    -Q^2 / (2 gain) to the moment."""
    for name, value in (("charge", charge), ("moment", moment), ("leak", leak)):
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    if not (np.isfinite(gain) and gain > 0 and np.isfinite(period) and period > 0):
        raise ValueError("gain and period must be positive")
    lag_charge = -(charge + leak * period)
    lag_moment = -lag_charge ** 2 / (2 * gain)
    omega = 2 * np.pi / period
    return (-leak * period - 1j * omega * (moment + lag_moment)) / period


def static_lag(charge, leak, gain, period):
    """Divider lag in lock (s), positive when the divider lags and the pump sinks."""
    return (charge + leak * period) / gain


def ungated_charges(code_gain, q, s, fvco):
    """Charges of the q comparisons of one accumulator cycle, ungated, from the phase ramp.

    Each divide by N brings the divider edge s/q of a VCO period earlier and each carry takes
    it back, so the lag follows -acc/q of a VCO period. The mean is cancelled by the static
    lag and carries no fundamental."""
    if not (1 <= s < q):
        raise ValueError(f"ungated ramp needs 1 <= s < q, not s={s} q={q}")
    accumulator = (np.arange(q) * s) % q
    lag = -accumulator / q / fvco
    lag = lag - lag.mean()
    return -code_gain * lag


# SPUR AT THE LO

def spur_dbc(current, impedance, kvco, offset):
    """Sideband at the LO from a current fundamental c1 into cp (narrowband FM, dBc).

    Peak vctrl is 2 |c1| |Z|, the VCO's peak deviation |Kvco| times that, and each sideband
    is half the modulation index; the divide-by-2 takes 6 dB off."""
    peak_volts = 2 * abs(current) * abs(impedance)
    if peak_volts == 0:
        raise ValueError("zero spur current leaves the spur undefined")
    index = abs(kvco) * peak_volts / offset
    return float(20 * np.log10(index / 2) - LO_DIVIDE_DB)


def gated_spur(loop, filter, charge, moment, leak):
    """Spur at the comparison rate at the LO, gated (dBc)."""
    current = gated_current(charge, moment, leak, loop.gain, loop.period)
    offset = 1 / loop.period
    return spur_dbc(current, filter.impedance(offset)[()], loop.kvco, offset)


def ungated_spur(loop, filter, q, s):
    """Spur at the accumulator rate at the LO with every reference cycle compared (dBc).

    loop is the ungated loop (period one reference cycle, gain at code/q). The ramp's charges
    are reduced by the loop at the spur frequency, 1 / (1 + L)."""
    charges = ungated_charges(loop.gain, q, s, loop.fvco)
    cycle = q * loop.period
    current = impulse_fundamental(charges, np.arange(q) * loop.period, cycle)
    offset = 1 / cycle
    current = current / (1 + loop.open_loop(offset)[0])
    return spur_dbc(current, filter.impedance(offset)[()], loop.kvco, offset)
