import math
from dataclasses import dataclass

import numpy as np

from rousehold.measure import MeasureError, settle_time

BOLTZMANN = 1.380649e-23
BAND_V = 1e-3
FULL_SCALE_V = 1.0


@dataclass
class Parameters:
    temperature_k: float
    loop_frequency_hz: np.ndarray
    loop_gain: np.ndarray
    loop_gain_zero: float
    loop_gain_full_scale: float
    hold_delay_s: float
    hold_gate_ohm: float
    slew_rate_v_per_s: float
    sampling_capacitance_f: float
    gain: float
    offset_v: float = 0.0
    amplifier_noise_v: float = 0.0


# Levels, steps and errors are output voltages. In hold the sampling capacitance Cs of a side
# (its four units) splits into the feedback capacitance Cf = Cs / gain, from the output to the top
# plates, and the rest, which goes to the cross nodes, a ground for the difference. The sampled
# charge therefore reaches the output multiplied by the gain. The feedback factor, Cf over all the
# capacitance on the top plates and so a little under 1 / gain, is inside the loop gain T that
# hold_loop measures at the gain's code.


def feedback_factor(parameters):
    """Share of the sampling capacitance that feeds back in hold, parasitics left out."""
    if not parameters.gain >= 1:
        raise MeasureError(f"a flip-around gain is at least 1, not {parameters.gain}")
    return 1 / parameters.gain


def feedback_capacitance(parameters):
    """Cf of one side in hold, F."""
    return feedback_factor(parameters) * parameters.sampling_capacitance_f


@dataclass
class Settling:
    delay_s: float
    slewing_s: float
    linear_s: float
    linear_start_v: float

    @property
    def total_s(self):
        return self.delay_s + self.slewing_s + self.linear_s


def interpolated_loop_gain(frequency_hz, loop_frequency_hz, loop_gain):
    """T(j 2 pi f) between the measured points, log magnitude and unwrapped phase against log f.

    Below the first point T keeps its first value, above the last it is zero.
    """
    log_f = np.log(loop_frequency_hz)
    log_magnitude = np.log(np.abs(loop_gain))
    phase = np.unwrap(np.angle(loop_gain))
    where = np.log(np.clip(frequency_hz, loop_frequency_hz[0], None))
    value = np.exp(np.interp(where, log_f, log_magnitude) + 1j * np.interp(where, log_f, phase))
    return np.where(frequency_hz > loop_frequency_hz[-1], 0, value)


def closed_loop_step(loop_frequency_hz, loop_gain, span_s=4e-6, points=2 ** 16):
    """Step response of T/(1 + T) normalised to its final value, and its slope in 1/s.

    A causal impulse response is twice the even part of itself after t = 0, and the even part
    is the inverse transform of Re{T/(1 + T)}, which falls faster than the whole response
    above the loop's bandwidth, so the band edge of the record adds little error. The step is
    the running sum (the first sample already holds half the jump at t = 0). The span must hold
    the slowest tail of the loop.
    """
    loop_frequency_hz = np.asarray(loop_frequency_hz, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_frequency_hz.size < 3 or loop_frequency_hz.size != loop_gain.size:
        raise MeasureError("loop gain record is missing or too short")
    if np.any(np.diff(loop_frequency_hz) <= 0) or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain record is garbled")
    if abs(loop_gain[0]) <= 1 or loop_gain[0].real <= 0:
        raise MeasureError("loop gain at the lowest frequency is not a negative-feedback gain above one")
    frequency = np.arange(points // 2 + 1) / span_s
    loop = interpolated_loop_gain(frequency, loop_frequency_hz, loop_gain)
    closed = loop / (1 + loop)
    even = np.fft.irfft(closed.real, points)
    impulse = np.concatenate([even[:1], 2 * even[1:points // 2], np.zeros(points - points // 2)])
    step = np.cumsum(impulse) - impulse / 2
    step_s = span_s / points
    times = np.arange(points // 2) * step_s
    final = closed[0].real
    return times, step[:points // 2] / final, impulse[:points // 2] / step_s / final


def linear_settling(times, response, band):
    """Time for the normalised step response to stay within band of its final value."""
    error = np.abs(1 - response)
    late = times > 0.75 * times[-1]
    if np.max(error[late]) > band:
        raise MeasureError("the loop's step response is not settled within the span")
    return settle_time(list(times), list(error), 0.0, 0.0, band, stop=0.75 * times[-1])


def loop_response(parameters):
    """Normalised step response of the hold loop and its steepest slope, 1/s."""
    times, response, slope = closed_loop_step(parameters.loop_frequency_hz, parameters.loop_gain)
    return times, response, np.max(slope[1:])


def check_timing(parameters):
    if parameters.slew_rate_v_per_s <= 0 or parameters.hold_delay_s < 0:
        raise MeasureError("slew rate must be positive and the hold delay not negative")


def settling(parameters, step_v=FULL_SCALE_V, band_v=BAND_V):
    """0.1% settling of a hold step: hold delay, slewing, then linear settling of T(s).

    The loop slews until the remaining step is small enough for the steepest part of its
    linear response to stay within the slew rate.
    """
    check_timing(parameters)
    times, response, steepest = loop_response(parameters)
    linear_start = parameters.slew_rate_v_per_s / steepest
    if step_v <= linear_start:
        slewing, remaining = 0.0, step_v
    else:
        slewing, remaining = (step_v - linear_start) / parameters.slew_rate_v_per_s, linear_start
    linear = linear_settling(times, response, band_v / remaining)
    return Settling(parameters.hold_delay_s, slewing, linear, remaining)


def step_waveform(parameters, times, steps_v=FULL_SCALE_V):
    """Output of the model for steps from 0, against time from the clk edge."""
    check_timing(parameters)
    loop_times, response, steepest = loop_response(parameters)
    rate = parameters.slew_rate_v_per_s
    steps = np.abs(np.asarray(steps_v, dtype=float)) * np.ones_like(np.asarray(times, dtype=float))
    since_edge = np.asarray(times, dtype=float) - parameters.hold_delay_s
    remaining = np.minimum(steps, rate / steepest)
    slewing = (steps - remaining) / rate
    slewed = np.clip(since_edge, 0, None) * rate
    linear = steps - remaining * (1 - np.interp(since_edge - slewing, loop_times, response, left=0.0))
    output = np.where(since_edge <= slewing, np.minimum(slewed, steps - remaining), linear)
    return np.copysign(output, np.asarray(steps_v, dtype=float) * np.ones_like(output))


def gate_time_constant(parameters):
    """Hold gates of the feedback parts against the feedback capacitance that they carry, s.

    The gates are inside the measured T(s) already, so this is a check that they add no term of their own.
    """
    return parameters.hold_gate_ohm * feedback_capacitance(parameters)


def loop_gain_at(parameters, level_v):
    """DC loop gain at a held level, even in the level, between 0 V and full scale."""
    share = (level_v / FULL_SCALE_V) ** 2
    inverse = 1 / parameters.loop_gain_zero + share * (1 / parameters.loop_gain_full_scale - 1 / parameters.loop_gain_zero)
    return 1 / inverse


def gain_error(parameters, level_v):
    """Held value minus the ideal output level_v (gain times the sampled input), from the finite loop gain.

    The held output is level_v T / (1 + T), where T = A beta is the loop gain at this gain's feedback
    factor beta: hold_loop measures T at the code, so beta is not applied a second time here.
    """
    return -level_v / (1 + loop_gain_at(parameters, level_v))


def sampled_noise(capacitance_f, temperature_k):
    """kT/C noise on one capacitor, volts rms."""
    return math.sqrt(BOLTZMANN * temperature_k / capacitance_f)


def differential_noise(parameters):
    """Sampled noise of the differential output: kT/C on both sides and the amplifier's.

    The charge noise sqrt(kT Cs) of each side's sampling capacitance reaches the output through Cf,
    as gain times the kT/C of Cs. The amplifier's noise is at the output already.
    """
    kt_c = sampled_noise(parameters.sampling_capacitance_f, parameters.temperature_k)
    charge_noise = kt_c / feedback_factor(parameters)
    return math.sqrt(2 * charge_noise ** 2 + parameters.amplifier_noise_v ** 2)


def coherent_cycles(samples, fraction=0.25):
    """Odd number of cycles near the fraction of the sample rate, so every code is distinct."""
    cycles = int(samples * fraction)
    while math.gcd(cycles, samples) != 1:
        cycles -= 1
    return cycles


def held_record(parameters, amplitude_v, samples=4096, hold_s=200e-9, seed=1):
    """Held outputs of a sampled sine of output amplitude amplitude_v (gain times the input's):
    finite loop gain, offset, incomplete settling and noise.

    Each hold starts from the equalised output, so its step is the ideal output itself.
    """
    cycles = coherent_cycles(samples)
    phase = 2 * math.pi * cycles * np.arange(samples) / samples
    sample = amplitude_v * np.sin(phase)
    reached = step_waveform(parameters, np.full(samples, hold_s), sample)
    held = reached + gain_error(parameters, sample) + parameters.offset_v
    noise = np.random.default_rng(seed).normal(0.0, differential_noise(parameters), samples)
    return held + noise, cycles


def sndr(record, cycles):
    """Signal to noise and distortion of a coherent record, DC left out, in dB."""
    record = np.asarray(record, dtype=float)
    if record.size < 16 or not np.all(np.isfinite(record)):
        raise MeasureError("record is missing, too short or garbled")
    power = np.abs(np.fft.rfft(record - np.mean(record))) ** 2
    if not 0 < cycles < power.size - 1:
        raise MeasureError("signal bin outside the record")
    signal = power[cycles]
    rest = np.sum(power[1:]) - signal
    if rest <= 0:
        raise MeasureError("record has no noise or distortion to compare with")
    return 10 * math.log10(signal / rest)


def sndr_against_amplitude(parameters, amplitudes_v, samples=4096, seed=1):
    figures = []
    for amplitude in amplitudes_v:
        record, cycles = held_record(parameters, amplitude, samples, seed=seed)
        figures.append(sndr(record, cycles))
    return figures
