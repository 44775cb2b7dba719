# ---------------------------------------------------------------------------
# frontend.py       front end, calibration search and settling
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field, replace

import numpy as np

MID_CODE = 32
BITS     = 6


# ---------------------------------------------------------------------------
# parameters
# ---------------------------------------------------------------------------

@dataclass
class FrontEnd:
    """Front end at one corner. Offsets and steps are at the shunt input."""

    ref_v:          float = 0.5
    ratio:          float = 20.0       # R2/R1 of the gain network
    loop_gain_dc:   float = 1.0e3      # A0 * beta at DC, beta = 1 / (1 + ratio)
    offset_v:       float = 0.0        # pair, loads and DAC mid-code error
    bit_steps_v:    np.ndarray = field(
        default_factory=lambda: 0.40e-3 * 2.0 ** np.arange(BITS))
    shift_v:        float = 0.20e-3    # search unit, raises OUT by half a step
    cmp_offset_v:   float = 0.0        # at the comparator's input (OUT against REF)
    cmp_noise_v:    float = 0.0        # rms, each decision, at OUT
    crossover_hz:   float = 0.7e6      # loop gain of 1
    pole2_hz:       float = 2.0e6      # second pole, from the phase margin
    slew_rise:      float = 9.0e6      # V/s at OUT
    slew_fall:      float = 9.0e6
    swing_out_v:    list = None        # OUT of the open-loop gain table
    swing_gain:     list = None        # op-amp gain at each OUT

    @classmethod
    def design(cls):
        """Typical design values, before any block run."""
        return cls()

    def with_draw(self, **values):
        return replace(self, **values)

    # -----------------------------------------------------------------------
    # static transfer
    # -----------------------------------------------------------------------

    @property
    def gain(self):
        return self.ratio / (1.0 + 1.0 / self.loop_gain_dc)

    @property
    def step_v(self):
        """Mean code step at the shunt input."""
        return np.sum(self.bit_steps_v, axis=-1) / (2 ** BITS - 1)

    def trim_v(self, code):
        """Offset removed by a code, zero at mid-code."""
        code = np.asarray(code)
        bits = (code[..., None] >> np.arange(BITS)) & 1
        mid = (MID_CODE >> np.arange(BITS)) & 1
        return np.sum((bits - mid) * self.bit_steps_v, axis=-1)

    def residual_v(self, code, shift=0):
        return self.offset_v - self.trim_v(code) + shift * self.shift_v

    def out_v(self, shunt_v, code):
        """OUT in operation, CAL low."""
        return self.ref_v + self.gain * (shunt_v + self.residual_v(code))

    def out_cal_v(self, code, shift):
        """OUT during calibration, both legs on the shunt's supply side."""
        return self.ref_v + self.gain * self.residual_v(code, shift)

    def out_static_v(self, shunt_v):
        """OUT in operation with the op-amp's gain along the output range.

        Holding OUT takes an input of the integral of 1/A from REF, and the
        loop divides OUT's error by the feedback factor, so the ideal OUT
        is OUT + (1 + ratio) times that integral. It is inverted on a grid.
        """
        if self.swing_out_v is None:
            return self.out_v(shunt_v, MID_CODE)
        table_out = np.asarray(self.swing_out_v)
        table_gain = np.asarray(self.swing_gain)
        grid = np.linspace(table_out.min(), table_out.max(), 4001)
        inverse = 1.0 / np.interp(grid, table_out, table_gain)
        held = np.concatenate([[0.0], np.cumsum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(grid))])
        held -= np.interp(self.ref_v, grid, held)
        ideal = grid + (1.0 + self.ratio) * held
        return np.interp(self.ref_v + self.ratio * np.asarray(shunt_v), ideal, grid)

    # -----------------------------------------------------------------------
    # comparator and search
    # -----------------------------------------------------------------------

    def decide(self, out_v, rng=None):
        """1 when the comparator reads OUT above REF."""
        noise = 0.0
        if rng is not None and self.cmp_noise_v > 0:
            noise = rng.normal(0.0, self.cmp_noise_v, np.shape(out_v))
        return (np.asarray(out_v) - self.ref_v - self.cmp_offset_v + noise > 0).astype(int)

    def search(self, rng=None):
        """Six-bit search as the logic runs it, with the search unit in."""
        code = np.full(np.shape(self.offset_v), MID_CODE)
        mask = MID_CODE
        while mask:
            keep = self.decide(self.out_cal_v(code, 1), rng)
            code = np.where(keep == 1, code, code & ~mask) | (mask >> 1)
            mask >>= 1
        return code

    def ideal_code(self):
        """Code that leaves the smallest residual."""
        codes = np.arange(2 ** BITS)
        rest = np.abs(self.offset_v - self.trim_v(codes))
        return int(codes[np.argmin(rest)])

    # -----------------------------------------------------------------------
    # settling
    # -----------------------------------------------------------------------

    def loop_unity_hz(self):
        """Unity frequency of the loop gain without its second pole."""
        ratio = self.crossover_hz / self.pole2_hz
        return self.crossover_hz * np.sqrt(1.0 + ratio ** 2)

    def step_response(self, t, shunt_v):
        """OUT for a shunt waveform, CAL low, by fourth-order Runge-Kutta.

        The first stage drives the Miller node at the loop's unity rate
        until it reaches a slew limit, and the output follows it through
        the second pole.
        """
        beta = 1.0 / (1.0 + self.ratio)
        unity = 2 * np.pi * self.loop_unity_hz() / beta
        pole2 = 2 * np.pi * self.pole2_hz

        def slope(time, state):
            miller, out = state
            target = self.ref_v + self.ratio * np.interp(time, t, shunt_v)
            drive = unity * beta * (target - out)
            limit = self.slew_rise if drive > 0 else self.slew_fall
            return np.array([limit * np.tanh(drive / limit), pole2 * (miller - out)])

        start = self.ref_v + self.ratio * shunt_v[0]
        state = np.array([start, start])
        out = np.empty(len(t))
        out[0] = start
        for i in range(1, len(t)):
            # substeps keep the second pole within the method's stable region
            count = int(np.ceil((t[i] - t[i - 1]) * max(pole2, unity * beta) / 0.5))
            h = (t[i] - t[i - 1]) / count
            for step in range(count):
                now = t[i - 1] + step * h
                k1 = slope(now, state)
                k2 = slope(now + h / 2, state + h / 2 * k1)
                k3 = slope(now + h / 2, state + h / 2 * k2)
                k4 = slope(now + h, state + h * k3)
                state = state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            out[i] = state[1]
        return out
