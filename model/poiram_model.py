"""Poiram converter model"""
import os
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicSpline, RectBivariateSpline
from scipy.optimize import brentq
from scipy.signal import lfilter

# take the endpoint line from the ramp bench's own measurement
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
from ramp_inl import endpoint_error  # noqa: E402,F401

BOLTZMANN = 1.380649e-23
PERIOD = 10e-9
COUNTS = 1023
SYNC_STAGES = 2
COMPARATOR_DELAY = 2
LATENCY = 5
SETTLING_FRAMES = 16


@dataclass
class RampCore:
    """Source and ramp-node capacitance of the ramp core, as the block runs give them."""

    sweep_level_v: np.ndarray
    sweep_vctrl_v: np.ndarray
    current_a: np.ndarray
    cap_level_v: np.ndarray
    c0_f: np.ndarray
    varactor_f: np.ndarray
    other_f: np.ndarray
    conductance_scale: float = 1.0
    varactor_scale: float = 1.0

    def __post_init__(self):
        self._current = RectBivariateSpline(self.sweep_vctrl_v, self.sweep_level_v, self.current_a)
        self._capacitance = CubicSpline(self.cap_level_v, self.c0_f + self.other_f)
        self._varactor = CubicSpline(self.cap_level_v, self.varactor_f)
        self._reference_v = self.sweep_level_v[0]

    def current(self, level, vctrl):
        """Source current I(V), whose fall with V is the output conductance."""
        current = self._current(vctrl, level, grid=False)
        if self.conductance_scale != 1.0:
            start = self._current(vctrl, self._reference_v, grid=False)
            current = start + self.conductance_scale * (current - start)
        return current

    def capacitance(self, level, varactor=True):
        """C0 plus the other ramp-node capacitance, plus the varactor's C(V) unless left out."""
        total = self._capacitance(level)
        if varactor:
            total = total + self.varactor_scale * self._varactor(level)
        return total


def ramp(core, vctrl, start_v, varactor=True, period=PERIOD, counts=COUNTS):
    """Ramp at counts 0 to 1023 from dV/dt = I(V)/C(V), starting at start_v when the reset opens."""

    def slope(_, level):
        return core.current(level, vctrl) / core.capacitance(level, varactor)

    instants = period * np.arange(counts + 1)
    solution = solve_ivp(slope, (0.0, instants[-1]), [start_v], t_eval=instants,
                         method="DOP853", rtol=1e-11, atol=1e-13)
    if not solution.success:
        raise RuntimeError(f"ramp integration failed: {solution.message}")
    return solution.y[0]


def signed_peak(error):
    """The error of largest magnitude, with its sign."""
    error = np.asarray(error)
    return float(error[np.argmax(np.abs(error))])


def lock_vctrl(core, top_v, start_v, offset_v=0.0, varactor=True, bounds=(0.9, 2.2)):
    """vctrl at which the ramp ends on VRT plus the servo's own offset."""

    def end_error(vctrl):
        return ramp(core, vctrl, start_v, varactor)[-1] - top_v - offset_v

    return brentq(end_error, *bounds, xtol=1e-7)


@dataclass
class Servo:
    """Per-conversion update of vctrl: -gain times the ramp-end error, plus the step at zero error."""

    gain: float
    rest_step_v: float

    def update(self, vctrl, end_v, top_v):
        return vctrl - self.gain * (end_v - top_v) + self.rest_step_v

    def offset_v(self):
        """Ramp-end error at which the update is zero."""
        return self.rest_step_v / self.gain


def settle(core, servo, top_v, start_v, initial_vctrl, frames=SETTLING_FRAMES):
    """Ramp-end error of each conversion after servo_init, which leaves vctrl at initial_vctrl."""
    vctrl = initial_vctrl
    errors = []
    for _ in range(frames):
        end = ramp(core, vctrl, start_v)[-1]
        errors.append(end - top_v)
        vctrl = servo.update(vctrl, end, top_v)
    return np.array(errors)


@dataclass
class Noise:
    """Random parts of a conversion, each in V rms."""

    comparator_v: float
    ramp_source_end_v: float
    hold_ktc_v: float
    ramp_ktc_v: float


def ktc(capacitance, temperature_c):
    """kT/C noise in V rms."""
    return np.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)


@dataclass
class Pedestal:
    """Held voltage less the input, linear between the bench's levels and flat beyond them."""

    level_v: np.ndarray
    pedestal_v: np.ndarray

    def __call__(self, level):
        return np.interp(level, self.level_v, self.pedestal_v)

    def bow(self, bottom_v, top_v, points=1501):
        """Largest distance from the line through the pedestal at the two ends of the span."""
        levels = np.union1d(np.linspace(bottom_v, top_v, points),
                            self.level_v[(self.level_v > bottom_v) & (self.level_v < top_v)])
        values = self(levels)
        line = values[0] + (values[-1] - values[0]) * (levels - bottom_v) / (top_v - bottom_v)
        return float(np.max(np.abs(values - line)))


def code_from_trip(trip):
    """Code register value for a ramp passing the threshold at count trip.

    The comparator's delay on the ramp, in whole periods, and the 2-FF synchroniser come
    before the logic sees it, and the logic's LATENCY takes both back.
    """
    observed = np.asarray(trip) + COMPARATOR_DELAY + 1 + SYNC_STAGES
    return np.clip(observed - LATENCY, 0, COUNTS)


@dataclass
class Converter:
    """Sample-and-hold, ramp, comparator and servo, one conversion a frame."""

    levels: np.ndarray
    end_gain: float
    servo: Servo
    noise: Noise
    offset_v: float = 0.0
    window: int = 3
    pedestal: Pedestal = None

    def vctrl_jitter(self, count, rng):
        """vctrl less its lock point, one value a conversion, from the servo correcting noisy ramp ends."""
        end_noise = np.hypot(self.noise.ramp_source_end_v, self.noise.ramp_ktc_v)
        drive = -self.servo.gain * end_noise * rng.standard_normal(count)
        pole = 1.0 - self.servo.gain * self.end_gain
        return lfilter([0.0, 1.0], [1.0, -pole], drive)

    def convert(self, inputs, rng):
        """Codes for a sequence of held inputs."""
        inputs = np.asarray(inputs, dtype=float)
        count = inputs.size
        bottom = self.levels[0]
        swing = self.levels[-1] - bottom
        scale = 1.0 + self.end_gain * self.vctrl_jitter(count, rng) / swing

        # refer the pedestal, hold, reset and source noise and the offset to the comparator input
        held = inputs + self.noise.hold_ktc_v * rng.standard_normal(count)
        if self.pedestal is not None:
            held = held + self.pedestal(inputs)
        threshold = held + self.offset_v - self.noise.ramp_ktc_v * rng.standard_normal(count)
        relative = (threshold - bottom) / scale + bottom
        nearest = np.searchsorted(self.levels, relative)
        walk = rng.standard_normal(count)

        # decide on the edges around the crossing, each with its own comparator noise
        trip = np.full(count, COUNTS)
        decided = np.zeros(count, dtype=bool)
        for offset in range(-self.window, self.window + 1):
            edge = np.clip(nearest + offset, 0, COUNTS)
            source = self.noise.ramp_source_end_v * np.sqrt(edge / COUNTS) * walk
            ramp_level = bottom + (self.levels[edge] - bottom) * scale + source
            decision = ramp_level + self.noise.comparator_v * rng.standard_normal(count) > threshold
            first = decision & ~decided & (nearest + offset >= 0) & (nearest + offset <= COUNTS)
            trip = np.where(first, edge, trip)
            decided |= first

        # a frame without a hit gives 1023
        return np.where(decided, code_from_trip(trip), COUNTS)


def quiet_codes(converter, inputs):
    """Codes without noise and without the comparator's offset, as a transistor run without mismatch gives them."""
    quiet = replace(converter, noise=Noise(comparator_v=0.0, ramp_source_end_v=0.0, hold_ktc_v=0.0, ramp_ktc_v=0.0),
                    offset_v=0.0)
    return quiet.convert(inputs, np.random.default_rng(0))


def sine_histogram(codes, centre_v, amplitude_v):
    """Transition levels T(1) to T(1023) from the code density of a random-phase sine.

    T(k) = centre - amplitude * cos(pi * H(k) / N), with H(k) the samples below code k.
    """
    counts = np.bincount(codes, minlength=COUNTS + 1)
    if counts[0] == 0 or counts[COUNTS] == 0:
        raise ValueError("the sine must overrange both ends of the span")
    below = np.cumsum(counts)[:-1]
    return centre_v - amplitude_v * np.cos(np.pi * below / codes.size), counts


def linearity(transitions):
    """DNL of codes 1 to 1022 and INL of transitions 1 to 1023, in LSB of the endpoint line."""
    transitions = np.asarray(transitions)
    lsb = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    dnl = np.diff(transitions) / lsb - 1.0
    inl = (transitions - transitions[0]) / lsb - np.arange(transitions.size)
    return dnl, inl, lsb


def snr(codes, cycles, harmonics=5):
    """SNR and SINAD in dB of a coherent sine record, harmonics 2 to 5 left out of the noise."""
    record = codes - np.mean(codes)
    power = np.abs(np.fft.rfft(record)) ** 2
    power[0] = 0.0
    signal = power[cycles]
    distortion = 0.0
    for order in range(2, harmonics + 1):
        alias = (order * cycles) % codes.size
        alias = min(alias, codes.size - alias)
        distortion += power[alias]
        power[alias] = 0.0
    noise = power.sum() - signal
    return 10 * np.log10(signal / noise), 10 * np.log10(signal / (noise + distortion))


def with_errors(core, conductance=1.0, varactor=1.0):
    """The same core with its output conductance or its varactor scaled, for the sensitivity runs."""
    return replace(core, conductance_scale=conductance, varactor_scale=varactor)
