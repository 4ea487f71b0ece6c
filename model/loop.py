"""Averaged continuous-time model of the locked loop, for presets and run lengths of the loop runs."""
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
