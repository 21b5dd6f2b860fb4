"""Edge-by-edge model of the MDLL around its logic, one reference cycle a step.

The ring runs at T(band, fine), stretched by temperature drift and by an optional
sinusoidal disturbance. With injection off it runs free and the counter gives a
div edge every N ring edges. With injection on, the reference edge takes the
place of the N-th ring edge after the last injection, so the phase error is
thrown away each cycle. The error of that edge against the reference is

    e = t_natural - t_reference        (positive: ring slow, reference early)

The injected cycle's deviation from the others is -e, since the path from
the reference to p0 is the same at every injection. The detector balances
where e = -skew, with skew the static skew of the injected edge from the skew
bench, so it reads the sign of e + skew plus its own noise, and the deviation
settles at the skew in lock. A reference earlier than the early capture limit
is not captured: the capture flag stays low and the ring keeps its own phase.
"""
import math

import numpy as np

REFERENCE = 4e-9


class Mdll:
    def __init__(self, dco, skew=0.0, capture_limit=50e-12, noise=0.0, seed=1,
                 phase=0.0, drift_per_s=0.0):
        self.dco = dco
        self.skew = float(skew)
        self.capture_limit = float(capture_limit)
        self.noise = float(noise)
        self.random = np.random.default_rng(seed)
        self.drift_per_s = float(drift_per_s)
        self.drift_from = 0.0
        self.scale = 1.0
        self.scale_start = math.inf
        self.disturbance = None
        self.capture_stuck = False
        self.time = 0.0
        # time of the ring's next rising edge and ring edges since the last div edge
        self.next_edge = phase * REFERENCE / 16
        self.count = int(phase * 16) % 16
        self.injecting = False
        self.last_injection = None
        # error of the last injected reference, captured or missed
        self.error = None

    def scale_from(self, time, factor):
        """Stretch every period by factor from the given time on (a supply or load step)."""
        self.scale = float(factor)
        self.scale_start = float(time)

    def set_disturbance(self, amplitude, frequency):
        """A sinusoidal period change of the given amplitude in seconds."""
        self.disturbance = (float(amplitude), float(frequency))

    def period(self, band, fine, time):
        period = self.dco.period(band, fine) * (1.0 + self.drift_per_s * (time - self.drift_from))
        if time >= self.scale_start:
            period *= self.scale
        if self.disturbance is not None:
            amplitude, frequency = self.disturbance
            period += amplitude * math.sin(2 * math.pi * frequency * time)
        return period

    def _free_run(self, period, ratio, stop):
        edges = []
        while self.next_edge <= stop:
            self.count += 1
            if self.count >= ratio:
                self.count = 0
                edges.append(self.next_edge)
            self.next_edge += period
        return edges

    def step(self, band, fine, ratio, inj_en):
        """Advance one reference cycle with the logic's outputs after the edge.

        Returns (bb, capt, div_edges, deviation) for the reference edge that ends
        the cycle. div_edges are absolute times of divided rising edges within the
        cycle, and deviation is None where that reference was not injected.
        """
        start = self.time
        stop = start + REFERENCE
        period = self.period(band, fine, start)
        ratio = max(1, int(ratio))
        self.time = stop
        self.error = None

        if not inj_en:
            # the detector still fires, at an arbitrary ring phase
            self.injecting = False
            div_edges = self._free_run(period, ratio, stop)
            return int(self.random.integers(2)), 0, div_edges, None

        if not self.injecting:
            # The counter restarts short after inj_en rises, so sel is open before
            # this reference, which holds the ring and reads it as fast.
            div_edges = self._free_run(period, ratio, stop)
            self.injecting = True
            self.last_injection = stop
            self.next_edge = stop + period
            self.count = 0
            return 0, 1, div_edges, None

        natural = self.last_injection + ratio * period
        error = natural - stop
        self.error = error
        noise = self.noise * self.random.standard_normal() if self.noise else 0.0
        bb = 1 if error + self.skew + noise > 0 else 0

        if error > self.capture_limit:
            # missed: the ring keeps its own phase and the counter runs on
            div_edges = self._free_run(period, ratio, stop)
            self.last_injection = natural
            return 1, 0, div_edges, None

        # N ring edges in the interval, and the counter's one div edge
        div_edges = [min(self.last_injection + period, stop)]
        self.last_injection = stop
        self.next_edge = stop + period
        self.count = 0
        return bb, 0 if self.capture_stuck else 1, div_edges, -error
