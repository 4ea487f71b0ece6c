"""Models of the locked loop: averaged for presets and run lengths, sampled for the agreement with the decks."""
from dataclasses import dataclass

import numpy as np


@dataclass
class Loop:
    r1: float           # ohm
    c1: float           # F
    c2: float           # F
    r3: float           # ohm
    c3: float           # F, with the varactor wells
    pump: float         # A, pump current at the code
    compare: float      # s, time between comparisons
    kvco: float         # Hz/V, signed
    fvco: float         # Hz

    def __post_init__(self):
        for name in ("r1", "c1", "c2", "r3", "c3", "pump", "compare", "fvco"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive, not {value}")
        if not (np.isfinite(self.kvco) and self.kvco != 0):
            raise ValueError(f"kvco must be non-zero, not {self.kvco}")

    def matrix(self):
        """State x = (divider lag in s, C1 node, pump node, vctrl), deviations from lock.

        dlag/dt = -Kvco v3 / fvco, because a fast VCO brings the divider edge earlier.
        The pump gives sign(Kvco) Icp lag / Tcmp on average, the sign that cancels the lag."""
        gain = np.sign(self.kvco) * self.pump / self.compare
        return np.array([
            [0, 0, 0, -self.kvco / self.fvco],
            [0, -1 / (self.r1 * self.c1), 1 / (self.r1 * self.c1), 0],
            [gain / self.c2, 1 / (self.r1 * self.c2),
             -(1 / self.r1 + 1 / self.r3) / self.c2, 1 / (self.r3 * self.c2)],
            [0, 0, 1 / (self.r3 * self.c3), -1 / (self.r3 * self.c3)],
        ])

    def modes(self):
        values, right = np.linalg.eig(self.matrix())
        return values, right, np.linalg.inv(right)

    def slow_mode(self):
        """Index, eigenvalue and left eigenvector of the slowest mode, real or one of a pair."""
        values, _, left = self.modes()
        slowest = min(range(values.size), key=lambda k: abs(values[k].real))
        return slowest, values[slowest], left[slowest]

    def fast_preset(self, lag):
        """C1 node offset that excites the slow mode least for a starting lag.

        A real slow mode is cancelled exactly. A slow pair can't be cancelled with one node,
        so its amplitude is made as small as the C1 node allows."""
        _, _, weights = self.slow_mode()
        if abs(weights[1]) < 1e-30:
            raise ValueError("the C1 node does not reach the slow mode")
        return -float(np.real(np.conj(weights[1]) * weights[0])) * lag / abs(weights[1]) ** 2

    def response(self, start, times):
        """State at each time from the start state, by the modes."""
        values, right, left = self.modes()
        amplitudes = left @ np.asarray(start, dtype=float)
        return np.real(np.array([right @ (amplitudes * np.exp(values * t)) for t in times]))

    def settled_after(self, start, window, limit_ppm, horizon, points=4000):
        """First end of a frequency window after which every window's mean error stays under limit.

        The mean frequency error over a window is the lag's change across it over its length."""
        times = np.linspace(0, horizon, points)
        lag = self.response(start, times)[:, 0]
        shift = int(round(window / (times[1] - times[0])))
        ends = times[shift:]
        error_ppm = np.abs(lag[:-shift] - lag[shift:]) / window * 1e6
        bad = np.nonzero(error_ppm >= limit_ppm)[0]
        if bad.size == 0:
            return ends[0]
        if bad[-1] == ends.size - 1:
            raise ValueError(f"not settled to {limit_ppm} ppm within {horizon:g} s")
        return ends[bad[-1] + 1]

    # SAMPLED PUMP

    def drift(self, state, spans):
        """State after each span from one state with the pump silent.

        The filter's charge spreads over its capacitors and the lag follows the VCO's error,
        which is the integral of vctrl."""
        state = np.asarray(state, dtype=float)
        spans = np.asarray(spans, dtype=float)[:, None]
        values, right = np.linalg.eig(self.matrix()[1:, 1:])
        amplitudes = np.linalg.solve(right, state[1:])

        # one filter mode is the shared level, whose eigenvalue is zero
        still = np.abs(values) * self.compare < 1e-9
        rates = np.where(still, 1.0, values)
        growth = np.exp(values * spans)
        integral = np.where(still, spans, np.expm1(values * spans) / rates)
        nodes = np.real((growth * amplitudes) @ right.T)
        area = np.real((integral * amplitudes) @ right.T)[:, 2]
        return np.column_stack([state[0] - self.kvco / self.fvco * area, nodes])

    def sampled_response(self, start, times, charge):
        """State at each time with the pump as one charge at each comparison, the first at time 0.

        charge(lag) is the filter's charge at a comparison for the lag from the static one, so
        the pump can bend with the lag where the averaged model takes one gain."""
        times = np.asarray(times, dtype=float)
        state = np.asarray(start, dtype=float).copy()
        if state.shape != (4,) or not np.all(np.isfinite(state)):
            raise ValueError("the start needs a lag and three filter node levels")
        if times.ndim != 1 or times.size == 0 or times[0] < 0 or np.any(np.diff(times) < 0):
            raise ValueError("times must be a rising array from zero on")
        states = np.empty((times.size, 4))
        slots = np.floor(times / self.compare).astype(int)
        for slot in range(slots[-1] + 1):
            kick = charge(state[0])
            if not np.isfinite(kick):
                raise ValueError(f"no pump charge for a lag of {state[0]:g} s")
            state[2] += kick / self.c2
            inside = slots == slot
            if np.any(inside):
                states[inside] = self.drift(state, times[inside] - slot * self.compare)
            state = self.drift(state, [self.compare])[0]
        return states


class PumpCurve:
    """Filter charge a comparison against the lag, linear between measured points.

    Beyond the outer points each end's own slope carries on."""

    def __init__(self, lags, charges):
        lags = np.asarray(lags, dtype=float)
        charges = np.asarray(charges, dtype=float)
        if lags.ndim != 1 or lags.shape != charges.shape or lags.size < 2:
            raise ValueError("one charge for each lag, and two points at least")
        if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(charges))):
            raise ValueError("a lag or charge is not a number")
        order = np.argsort(lags)
        self.lags, self.charges = lags[order], charges[order]
        if np.any(np.diff(self.lags) <= 0):
            raise ValueError("two points share a lag")

    def slopes(self):
        return np.diff(self.charges) / np.diff(self.lags)

    def __call__(self, lag):
        slopes = self.slopes()
        if lag < self.lags[0]:
            return float(self.charges[0] + slopes[0] * (lag - self.lags[0]))
        if lag > self.lags[-1]:
            return float(self.charges[-1] + slopes[-1] * (lag - self.lags[-1]))
        return float(np.interp(lag, self.lags, self.charges))


@dataclass
class SampledLoop:
    """The loop with the pump as one charge a comparison, taken from a pump curve."""
    loop: Loop
    charge: PumpCurve

    def response(self, start, times):
        return self.loop.sampled_response(start, times, self.charge)
