import numpy as np


class LinearLoop:
    """Charge-pump loop averaged over the reference cycle: pump, R1 C1 zero with C2 across, oscillator, /N."""

    def __init__(self, icp, kvco, r1, c1, c2, ratio=32):
        if min(icp, r1, c1, c2) <= 0:
            raise ValueError("pump current and filter parts must be positive")
        if kvco <= 0:
            raise ValueError(f"oscillator gain {kvco:.4g} Hz/V: the loop would not close with negative feedback")
        self.icp, self.kvco, self.r1, self.c1, self.c2, self.ratio = icp, kvco, r1, c1, c2, ratio

    def impedance(self, s):
        c = self.c1 + self.c2
        return (1 + s * self.r1 * self.c1) / (s * c * (1 + s * self.r1 * self.c1 * self.c2 / c))

    def gain(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.icp * self.kvco * self.impedance(s) / (self.ratio * s)

    def crossover(self):
        # |G| falls monotonically, so bisect on a log scale
        low, high = 1e3, 1e10
        for _ in range(200):
            middle = np.sqrt(low * high)
            if abs(self.gain(middle)) > 1:
                low = middle
            else:
                high = middle
        return np.sqrt(low * high)

    def phase_margin(self):
        return 180 + float(np.degrees(np.angle(self.gain(self.crossover()))))

    def bandwidth(self):
        """-3 dB frequency of the closed loop G / (1 + G), above its peak."""
        grid = np.logspace(3, 10, 7001)
        g = self.gain(grid)
        closed = np.abs(g / (1 + g))
        below = np.nonzero(closed < 1 / np.sqrt(2))[0]
        first = below[below > np.argmax(closed)][0]
        # refine between the two grid points by bisection
        low, high = grid[first - 1], grid[first]
        for _ in range(100):
            middle = np.sqrt(low * high)
            gm = self.gain(middle)
            if abs(gm / (1 + gm)) > 1 / np.sqrt(2):
                low = middle
            else:
                high = middle
        return np.sqrt(low * high)

    def step_response(self, t):
        """Feedback minus reference, per unit step of the feedback's lag at t = 0: e(s) = 1 / (s (1 + G))."""
        c = self.c1 + self.c2
        tau1 = self.r1 * self.c1
        tau2 = self.r1 * self.c1 * self.c2 / c
        k = self.icp * self.kvco
        numerator = np.array([self.ratio * c * tau2, self.ratio * c, 0.0])
        denominator = np.array([self.ratio * c * tau2, self.ratio * c, k * tau1, k])
        poles = np.roots(denominator)
        derivative = np.polyder(denominator)
        residues = np.polyval(numerator, poles) / np.polyval(derivative, poles)
        t = np.asarray(t, dtype=float)
        return np.real(np.sum(residues[:, None] * np.exp(poles[:, None] * t[None, :]), axis=0))
