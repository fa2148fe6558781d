# ---------------------------------------------------------------------------
# synthetic.py  closed-loop records with known answers
# ---------------------------------------------------------------------------

import math

import numpy as np

HEADER = ["time", "v(vout)", "v(xdut.clk)", "v(xdut.gate)", "v(sw)", "v(en)", "v(sink_on)",
          "v(xdut.vc)", "v(xstage.oc)", "v(xstage.coil_in)"]


class Record:
    """A clock of the given frequency and an output built from per-cycle means."""

    def __init__(self, frequency=2e6, stop=225e-6, release=25e-6, step=165e-6, points_per_cycle=100,
                 pulse=40e-9, vin=0.5):
        self.period = 1 / frequency
        self.release = release
        self.step = step
        self.vin = vin
        self.pulse = pulse
        self.time = np.arange(0, stop, self.period / points_per_cycle)
        # the first edge lies a quarter period in, so no edge sits on a window bound
        self.offset = self.period / 4
        self.edges = np.arange(self.offset, stop, self.period)
        self.vout = np.full_like(self.time, 1.8)
        self.gate = np.zeros_like(self.time)
        self.sw = np.full_like(self.time, vin)
        self.vc = np.full_like(self.time, 1.3)
        self.current = np.zeros_like(self.time)

    def ring(self, zeta=0.5, natural=2 * math.pi * 40e3, depth=0.002):
        """Add the second-order answer of the loop to the load step."""
        later = np.clip(self.time - self.step, 0, None)
        damped = natural * math.sqrt(1 - zeta**2)
        shape = np.cos(damped * later) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * later)
        self.vout -= depth * (1 - np.exp(-zeta * natural * later) * shape)
        return self

    def clock(self):
        # a linear rise over two samples puts the mid-rail crossing exactly on the edge
        sample = self.time[1] - self.time[0]
        local = np.mod(self.time - self.offset + sample, self.period)
        rise = np.clip(local / (2 * sample), 0, 1)
        return np.where(local < self.pulse, 1.8 * rise, 0.0)

    def write(self, path, columns=None):
        en = np.where(self.time > self.release, 1.8, 0.0)
        sink = np.where(self.time > self.step, 1.0, 0.0)
        table = np.column_stack([self.time, self.vout, self.clock(), self.gate, self.sw, en, sink, self.vc,
                                 np.full_like(self.time, self.vin), self.vin - 5.0 * self.current])
        header = HEADER if columns is None else columns
        with open(path, "w") as handle:
            handle.write(" ".join(header) + "\n")
            for row in table:
                handle.write(" ".join(f"{value:.12e}" for value in row[: len(header)]) + "\n")
        return path

    def cycle_index(self):
        """Index of the clock cycle that each sample falls in, -1 before the first edge."""
        return np.floor((self.time - self.offset) / self.period).astype(int)
