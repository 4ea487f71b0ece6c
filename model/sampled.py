from dataclasses import dataclass

import numpy as np

LAG = 0                                  # state index of the divider lag


# MATRIX EXPONENTIAL

PADE = (1.0, 1 / 2, 5 / 44, 1 / 66, 1 / 792, 1 / 15840, 1 / 665280)     # [6/6] coefficients


def expm(matrix):
    """exp(matrix) by scaling and squaring of the [6/6] Pade approximant."""
    matrix = np.asarray(matrix, dtype=float)
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1]:
        raise ValueError("expm needs a square matrix")
    if not np.all(np.isfinite(matrix)):
        raise ValueError("expm needs a finite matrix")
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(np.ceil(np.log2(norm / 0.5)))) if norm > 0.5 else 0
    scaled = matrix / 2.0 ** squarings

    identity = np.eye(matrix.shape[0])
    power = identity
    even = PADE[0] * identity
    odd = np.zeros_like(identity)
    for order, weight in enumerate(PADE[1:], 1):
        power = power @ scaled
        if order % 2:
            odd = odd + weight * power
        else:
            even = even + weight * power
    result = np.linalg.solve(even - odd, even + odd)

    for _ in range(squarings):
        result = result @ result
    return result


# FILTER AND VCO

@dataclass
class Filter:
    r1: float           # ohm, cp to the C1 node
    c1: float           # F
    c2: float           # F, on cp
    r3: float           # ohm, cp to vctrl
    c3: float           # F, on vctrl with the varactor wells

    def __post_init__(self):
        for name in ("r1", "c1", "c2", "r3", "c3"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"filter {name} must be positive, not {value}")

    def impedance(self, freq):
        """Transimpedance from a current into cp to vctrl (ohm)."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        zero_branch = self.r1 + 1 / (s * self.c1)
        control_branch = self.r3 + 1 / (s * self.c3)
        pump_node = 1 / (s * self.c2 + 1 / zero_branch + 1 / control_branch)
        return pump_node / (1 + s * self.r3 * self.c3)


def third_order(filter, kvco, fvco):
    """State matrix and charge input of (lag, C1 node, cp, vctrl).

    The lag is the divider edge's delay behind the reference (s). It grows as -Kvco vctrl / fvco,
    because a slow VCO brings its edges later."""
    if not (np.isfinite(kvco) and kvco != 0):
        raise ValueError(f"kvco must be non-zero, not {kvco}")
    if not (np.isfinite(fvco) and fvco > 0):
        raise ValueError(f"fvco must be positive, not {fvco}")
    f = filter
    matrix = np.array([
        [0, 0, 0, -kvco / fvco],
        [0, -1 / (f.r1 * f.c1), 1 / (f.r1 * f.c1), 0],
        [0, 1 / (f.r1 * f.c2), -(1 / f.r1 + 1 / f.r3) / f.c2, 1 / (f.r3 * f.c2)],
        [0, 0, 1 / (f.r3 * f.c3), -1 / (f.r3 * f.c3)],
    ])
    inject = np.array([0, 0, 1 / f.c2, 0])
    return matrix, inject


def resistor_inputs(filter):
    """Inputs of a noise voltage in series with R1 and with R3 (per volt)."""
    f = filter
    series_r1 = np.array([0, -1 / (f.r1 * f.c1), 1 / (f.r1 * f.c2), 0])
    series_r3 = np.array([0, 0, 1 / (f.r3 * f.c2), -1 / (f.r3 * f.c3)])
    return {"r1": series_r1, "r3": series_r3}


# SAMPLED LOOP

class SampledLoop:
    """A lag read at each comparison takes gain x lag of charge off cp at that instant.

    The pump's direction is fixed (a lagging divider sinks), so the loop is stable only for a
    negative Kvco. Between comparisons the state evolves freely by exp(A t)."""

    def __init__(self, matrix, inject, gain, period, kvco, fvco):
        self.matrix = np.asarray(matrix, dtype=float)
        self.inject = np.asarray(inject, dtype=float)
        size = self.matrix.shape[0]
        if self.matrix.shape != (size, size) or self.inject.shape != (size,):
            raise ValueError("matrix and inject do not agree in size")
        for name, value in (("gain", gain), ("period", period), ("fvco", fvco)):
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive, not {value}")
        self.gain = float(gain)          # A, charge per second of lag
        self.period = float(period)      # s, between comparisons
        self.kvco = float(kvco)          # Hz/V, signed
        self.fvco = float(fvco)          # Hz
        self.transition = expm(self.matrix * self.period)
        self.output = np.zeros(size)
        self.output[LAG] = 1.0

    @classmethod
    def build(cls, filter, kvco, fvco, gain, period):
        matrix, inject = third_order(filter, kvco, fvco)
        return cls(matrix, inject, gain, period, kvco, fvco)

    # OPEN LOOP
    def open_loop(self, freq):
        """L(e^jwT), broken at the charge: the lag samples that follow a unit charge, times gain."""
        z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(freq, dtype=float)) * self.period)
        size = self.matrix.shape[0]
        systems = z[:, None, None] * np.eye(size) - self.transition
        after = np.broadcast_to(self.transition @ self.inject, (z.size, size))[..., None]
        return self.gain * (np.linalg.solve(systems, after)[..., 0] @ self.output)

    def continuous(self, freq, inject=None):
        """Lag per unit input with the loop open, c (jwI - A)^-1 b, for a continuous input."""
        inject = self.inject if inject is None else np.asarray(inject, dtype=float)
        s = 2j * np.pi * np.atleast_1d(np.asarray(freq, dtype=float))
        size = self.matrix.shape[0]
        systems = s[:, None, None] * np.eye(size) - self.matrix
        right = np.broadcast_to(inject.astype(complex), (s.size, size))[..., None]
        return np.linalg.solve(systems, right)[..., 0] @ self.output

    def bandwidth(self, points=2000):
        """Lowest frequency below half the comparison rate where |L| falls through 1 (Hz)."""
        nyquist = 0.5 / self.period
        grid = np.geomspace(nyquist * 1e-5, nyquist * (1 - 1e-6), points)
        excess = np.log(np.abs(self.open_loop(grid)))
        falls = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
        if falls.size == 0:
            raise ValueError("open-loop gain does not cross unity below half the comparison rate")
        # The bracket is refined on grids of 64 points at a time, because one scalar call of
        # open_loop costs nearly as much as a vector of them.
        low, high = np.log(grid[falls[0]]), np.log(grid[falls[0] + 1])
        for _ in range(4):
            inner = np.linspace(low, high, 64)
            excess = np.log(np.abs(self.open_loop(np.exp(inner))))
            fall = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
            if fall.size == 0:
                break
            low, high = inner[fall[0]], inner[fall[0] + 1]
        return float(np.exp(0.5 * (low + high)))

    def phase_margin(self, bandwidth=None):
        """180 deg plus the angle of L at the unity-gain frequency (deg)."""
        bandwidth = self.bandwidth() if bandwidth is None else bandwidth
        return float(np.degrees(np.angle(-self.open_loop(bandwidth)[0])))

    # CLOSED LOOP
    def closed_poles(self):
        update = self.transition @ (np.eye(self.matrix.shape[0]) - self.gain * np.outer(self.inject, self.output))
        return np.linalg.eigvals(update)

    def frequency_ppm(self, states):
        return self.kvco * np.asarray(states)[..., -1] / self.fvco * 1e6

    def response(self, start, comparisons, points=8):
        """Times and states from start, which is the state just before the first comparison.

        Each period is sampled at its comparison (before the charge) and at points - 1 instants
        after it, so the comparisons sit at every points-th sample."""
        if comparisons < 1 or points < 1:
            raise ValueError("response needs at least one comparison and one point")
        state = np.asarray(start, dtype=float).copy()
        if state.shape != self.inject.shape:
            raise ValueError("start state has the wrong size")
        steps = np.array([expm(self.matrix * self.period * k / points) for k in range(1, points)])
        kick = np.eye(state.size) - self.gain * np.outer(self.inject, self.output)
        times, states = [], []
        for n in range(comparisons):
            times.append(n * self.period)
            states.append(state.copy())
            state = kick @ state
            if points > 1:
                times.extend(n * self.period + self.period * np.arange(1, points) / points)
                states.extend(steps @ state)
            state = self.transition @ state
        return np.array(times), np.array(states)

    def slowest_time(self):
        radius = np.max(np.abs(self.closed_poles()))
        if radius >= 1:
            raise ValueError(f"closed loop is unstable (pole radius {radius:.6f})")
        return -self.period / np.log(radius)

    def settle_time(self, start, limit_ppm=20.0, points=8, spans=30):
        """Time after which the VCO's frequency error stays under limit_ppm (s).

        The error is read from vctrl at every point, between comparisons too. The run lasts
        spans slowest closed-loop time constants, and a crossing in its last third raises."""
        if not (np.isfinite(limit_ppm) and limit_ppm > 0):
            raise ValueError("limit must be positive")
        length = spans * self.slowest_time()
        comparisons = int(np.ceil(length / self.period)) + 2
        if comparisons > 2_000_000:
            raise ValueError("settling run too long for the comparison rate")
        times, states = self.response(start, comparisons, points)
        outside = np.nonzero(np.abs(self.frequency_ppm(states)) >= limit_ppm)[0]
        if outside.size == 0:
            return 0.0
        if times[outside[-1]] > 2 / 3 * times[-1]:
            raise ValueError(f"not settled to {limit_ppm} ppm within {times[-1]:.3g} s")
        return float(times[outside[-1] + 1])


def frequency_step(offset_v, size=4):
    """Start state of a forced start: every filter node offset_v from lock, no lag."""
    start = np.full(size, float(offset_v))
    start[LAG] = 0.0
    return start
