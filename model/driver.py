"""Behavioural model of the Rouvane driver."""
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal, special

# Modulator photocurrent, from cathode to anode
PHOTO_MEAN_A = 2e-3
PHOTO_SPAN_A = 1e-3
PHOTO_SLOPE_PER_V = 1.333
PHOTO_KNEE_V = 0.4

STEP_S = 2.5e-12        # 16 samples a bit at 25 Gb/s, Nyquist at the top of the responses
TAPS = 1024             # 2.56 ns of impulse response
PHOTO_ITERATIONS = 8    # the photocurrent loop gain is under 0.1


class ModelError(Exception):
    pass


def photocurrent(reverse_v, scale=1.0):
    """Photocurrent (A) at a reverse voltage; scale stands for the optical power."""
    return scale * (PHOTO_MEAN_A + PHOTO_SPAN_A * np.tanh(PHOTO_SLOPE_PER_V * (np.asarray(reverse_v) - PHOTO_KNEE_V)))


def q_factor(ber):
    """Gaussian Q at which one level crosses the threshold with the given probability."""
    return np.sqrt(2) * special.erfcinv(2 * ber)


def eye_at_ber(height_v, noise_v, ber):
    """Eye height left when each level spreads by Q sigma towards the other."""
    return height_v - 2 * q_factor(ber) * noise_v


@dataclass
class Limiter:
    """A static transfer, output against input, from a DC sweep."""
    input_v: np.ndarray
    output_v: np.ndarray

    def __post_init__(self):
        order = np.argsort(self.input_v)
        self.input_v, self.output_v = np.asarray(self.input_v)[order], np.asarray(self.output_v)[order]
        if len(self.input_v) < 8 or np.any(np.diff(self.input_v) <= 0):
            raise ModelError("a limiter needs a DC sweep of at least 8 distinct inputs")

    @property
    def levels(self):
        return self.output_v[-1], self.output_v[0]

    @property
    def midpoint(self):
        return sum(self.levels) / 2

    @property
    def half_swing(self):
        return (self.levels[0] - self.levels[1]) / 2

    def slope(self):
        """Small-signal gain at the input's zero."""
        return np.interp(0, self.input_v, np.gradient(self.output_v, self.input_v))

    def __call__(self, value):
        return np.interp(value, self.input_v, self.output_v)


@dataclass
class Response:
    """A linear transfer from an AC sweep, complex gain against frequency."""
    frequency_hz: np.ndarray
    gain: np.ndarray

    def __post_init__(self):
        if len(self.frequency_hz) < 8 or np.any(np.diff(self.frequency_hz) <= 0):
            raise ModelError("a response needs an AC sweep of at least 8 rising frequencies")

    @property
    def dc(self):
        return abs(self.gain[0])

    def normalized(self):
        return Response(self.frequency_hz, self.gain / self.dc)

    def __mul__(self, other):
        if not np.array_equal(self.frequency_hz, other.frequency_hz):
            raise ModelError("responses on different frequency grids")
        return Response(self.frequency_hz, self.gain * other.gain)

    def __truediv__(self, other):
        if not np.array_equal(self.frequency_hz, other.frequency_hz):
            raise ModelError("responses on different frequency grids")
        return Response(self.frequency_hz, self.gain / other.gain)

    def bandwidth_hz(self):
        """First frequency 3 dB under the gain at the lowest frequency."""
        relative = np.abs(self.gain) / abs(self.gain[0])
        below = np.nonzero(relative < 1 / np.sqrt(2))[0]
        if not len(below) or below[0] == 0:
            raise ModelError("the response does not cross 3 dB down within its sweep")
        k = below[0]
        return np.interp(1 / np.sqrt(2), [relative[k], relative[k - 1]], [self.frequency_hz[k], self.frequency_hz[k - 1]])

    def peaking_db(self):
        return 20 * np.log10(np.abs(self.gain).max() / abs(self.gain[0]))

    def taps(self, step_s=STEP_S, count=TAPS):
        """Impulse response sampled at step_s.

        Below the sweep the gain stays at its first value with its phase run down to zero,
        and above it a raised cosine takes it to zero, so the taps hold no wrap-around ringing.
        """
        grid = np.fft.rfftfreq(count, step_s)
        phase = np.unwrap(np.angle(self.gain))
        magnitude = np.abs(self.gain)
        low = grid < self.frequency_hz[0]
        gain = np.interp(grid, self.frequency_hz, magnitude) * np.exp(1j * np.interp(grid, self.frequency_hz, phase))
        gain[low] = magnitude[0] * np.exp(1j * phase[0] * grid[low] / self.frequency_hz[0])
        top = self.frequency_hz[-1]
        taper = np.clip((top - grid) / (0.3 * top), 0, 1)
        gain *= np.sin(np.pi / 2 * taper) ** 2
        return np.fft.irfft(gain, count)

    def apply(self, value, step_s=STEP_S, count=TAPS):
        """The response to a record that starts from rest at its first value."""
        taps = self.taps(step_s, count)
        start = value[0]
        return start * taps.sum() + signal.oaconvolve(value - start, taps)[: len(value)]


@dataclass
class Bias:
    """The static part: rails, trim and photocurrent set the reverse bias.

    Each held level is the unloaded level less the photocurrent across the loads. The
    unloaded midpoint is the rail difference plus the trim current across the anode-side
    load, with a small rest (base currents, keep-alive sinks, mismatch).
    """
    loads_ohm: float            # photocurrent path, both loads and series coils
    trim_ohm: float             # anode-side cascode emitter current to the output
    trim_lsb_a: float
    half_swing_v: float
    offset_v: float

    def unloaded_midpoint(self, rail_difference_v, code):
        return rail_difference_v + self.trim_ohm * code * self.trim_lsb_a + self.offset_v

    def loaded(self, unloaded_v, scale=1.0):
        """Reverse voltage V that solves V = unloaded - loads x Iph(V)."""
        def balance(v):
            return unloaded_v - self.loads_ohm * photocurrent(v, scale) - v
        drop = self.loads_ohm * (PHOTO_MEAN_A + PHOTO_SPAN_A) * max(scale, 0) + 1e-3
        return optimize.brentq(balance, unloaded_v - drop, unloaded_v + 1e-3)

    def levels(self, rail_difference_v, code, scale=1.0):
        """Reverse voltage of the held high and low levels."""
        middle = self.unloaded_midpoint(rail_difference_v, code)
        return self.loaded(middle + self.half_swing_v, scale), self.loaded(middle - self.half_swing_v, scale)

    def reverse_bias(self, rail_difference_v, code, scale=1.0):
        """Midpoint of the two held levels."""
        return sum(self.levels(rail_difference_v, code, scale)) / 2

    def midpoint(self, vlp, vln, polarity, code, scale=1.0):
        """Midpoint of V(outp) - V(outn) for the two rails and pol, the trim on the anode side.

        The parameters come from pol = 0 runs, and pol = vcc takes them mirrored.
        """
        unloaded = unloaded_differential(vlp, vln, polarity, code, self.trim_ohm, self.trim_ohm, self.trim_lsb_a, self.offset_v)
        middle = differential(unloaded, polarity)
        levels = self.loaded(middle + self.half_swing_v, scale), self.loaded(middle - self.half_swing_v, scale)
        return differential(sum(levels) / 2, polarity)

    def code_for(self, target_v, rail_difference_v=None, scale=1.0):
        """The trim code, 0 to 63, that puts the reverse bias nearest |target|, rails |target| apart."""
        rails = abs(target_v) if rail_difference_v is None else rail_difference_v
        errors = [abs(self.reverse_bias(rails, code, scale) - abs(target_v)) for code in range(64)]
        return int(np.argmin(errors))


def differential(reverse_v, polarity):
    """V(outp) - V(outn) for a reverse voltage; pol = 0 has the cathode on outp."""
    return reverse_v if polarity == 0 else -reverse_v


def unloaded_differential(vlp, vln, polarity, code, trim_ohm_p, trim_ohm_n, trim_lsb_a, offset_v=0.0):
    """Unloaded midpoint of V(outp) - V(outn): the rails, and the trim current on the anode side."""
    if polarity == 0:
        return vlp - vln + trim_ohm_n * code * trim_lsb_a + offset_v
    return vlp - vln - trim_ohm_p * code * trim_lsb_a - offset_v


@dataclass
class Driver:
    """Input buffer and predriver, the output switch, the output network and the modulator."""
    front: Response             # source EMF to switch bases, small signal
    front_limit: Limiter        # source EMF to switch bases, DC
    output: Response            # switch bases to modulator, small signal, no photocurrent
    output_limit: Limiter       # switch bases to modulator, DC, no photocurrent
    photo: Response             # current from cathode to anode to reverse voltage
    bias: Bias
    noise_v: float              # rms at the modulator, an estimate from .noise
    rail_difference_v: float    # at which the block runs measured the levels
    code: int

    def small_signal(self, scale=1.0):
        """Source EMF to modulator, with the photocurrent's own feedback at the balanced level."""
        chain = self.front.normalized() * self.output.normalized()
        gain = self.front_limit.slope() * self.output_limit.slope()
        middle = self.bias.reverse_bias(self.rail_difference_v, self.code, scale)
        slope = scale * PHOTO_SPAN_A * PHOTO_SLOPE_PER_V / np.cosh(PHOTO_SLOPE_PER_V * (middle - PHOTO_KNEE_V)) ** 2
        return Response(chain.frequency_hz, gain * chain.gain / (1 + slope * self.photo.gain))

    def waveform(self, source_v, scale=1.0, step_s=STEP_S):
        """Reverse voltage at the modulator for a record of the source EMF, pol = 0."""
        bases = self.front_limit(self.front.normalized().apply(source_v, step_s))
        unloaded = self.output.normalized().apply(self.output_limit(bases), step_s)
        reverse = unloaded
        for _ in range(PHOTO_ITERATIONS):
            reverse = unloaded - self.photo.apply(photocurrent(reverse, scale), step_s)
        return reverse


def nrz(bits, rate_gbps, amplitude_v, edge_s, step_s=STEP_S, hold_s=0.0):
    """Source EMF: held high and low for hold_s each, then the bits, with linear edges."""
    period = 1e-9 / rate_gbps
    levels = np.concatenate([[1, -1] if hold_s else [], 2 * np.asarray(bits, dtype=int) - 1])
    starts = np.concatenate([[0, hold_s] if hold_s else [], 2 * hold_s + period * np.arange(len(bits))])
    time = np.arange(0, starts[-1] + period, step_s)
    k = np.searchsorted(starts, time, side="right") - 1
    previous = np.concatenate([[levels[0]], levels[:-1]])
    ramp = np.clip((time - starts[k]) / edge_s, 0, 1)
    return time, amplitude_v * (previous[k] + (levels[k] - previous[k]) * ramp)
