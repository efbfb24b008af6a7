#!/usr/bin/env python3
import argparse
import json
import math
import numbers
import re
import shlex
import sys
from dataclasses import dataclass, fields
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ember_model import record  # noqa: E402

# the rate must stay at four times f_high or more, and f_high reaches about 450 Hz at fast_hot
RATE = 2000.0
MINIMUM_RATE_RATIO = 4.0

FULL_SCALE = 0.3
TONE_HZ = 20.0
TONE_PERIODS = 20
HARMONICS = range(2, 10)
SWING_TOLERANCE = 1e-4
SWING_ATTEMPTS = 12

SEGMENT_SECONDS = 32.0
PEAK_HALF_WIDTH = 2
PEAK_LOWEST_BIN = 3
PEAK_COUNT = 6

RECOVERY_WINDOW = 0.06
RECOVERY_AVERAGE = 1.0
RANGE_MARGIN = 1e-3

THD_GOAL_PCT = 1.0
RECOVERY_GOAL = 3.0
IN_RANGE_GOAL = 0.99

# synthetic bridge
PULSE_HZ = 1.2
PULSE_PP = 1e-3
PULSE_HARMONICS = ((1.0, 0.0), (0.55, -1.1), (0.3, -2.3), (0.15, -3.2))
BREATHING_HZ = 0.25
BREATHING_PP = 0.5e-3
BREATHING_HARMONICS = ((1.0, 0.0), (0.1, 0.4))
WANDER_RMS = 1.5e-3
WANDER_TOP_HZ = 0.05
STATIC_OFFSET = 8e-3
ARTEFACTS_PER_MINUTE = 1.0
SHIFT_SHARE = 0.3
EXCURSION_RANGE = (2e-3, 30e-3)
EXCURSION_LENGTH = (0.1, 2.0)
SHIFT_RANGE = (10e-3, 50e-3)
SHIFT_LENGTH = (0.1, 0.5)
# every artefact keeps this far from the next one and from both ends of the record, so that a
# recovery can be told from one cut short by the next artefact
ARTEFACT_SPACING = 10.0

MINIMUM_MINUTES = 10.0
RECORD_SEED = 1


class RecordError(ValueError):
    pass


def _record(values, name):
    return record(values, name, least=1, error=RecordError)


class SwingError(RecordError):
    pass


# channel parameters

POSITIVE = ("vdd", "gain", "f_low", "f_high", "headroom", "noise_white", "noise_flicker",
            "servo_range", "f_bias")


@dataclass(frozen=True)
class Channel:
    vdd: float
    gain: float
    f_low: float
    f_high: float
    k2: float
    k3: float
    headroom: float
    noise_white: float
    noise_flicker: float
    servo_range: float
    f_bias: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise RecordError(f"channel {field.name}: not a number ({value!r})")
            value = float(value)
            if not math.isfinite(value):
                raise RecordError(f"channel {field.name}: not finite ({value})")
            if field.name in POSITIVE and value <= 0:
                raise RecordError(f"channel {field.name}: must be positive, got {value:g}")
            object.__setattr__(self, field.name, value)
        if self.headroom >= self.vdd / 2:
            raise RecordError(
                f"channel headroom {self.headroom:g} V leaves no range on a {self.vdd:g} V supply")
        if self.f_low >= self.f_high:
            raise RecordError(
                f"channel f_low {self.f_low:g} Hz is not below f_high {self.f_high:g} Hz")

    @property
    def swing(self):
        """Largest deviation of OUT from VDD/2."""
        return self.vdd / 2 - self.headroom

    @classmethod
    def from_json(cls, source):
        """Channel from a model file, or from its parsed contents.

        A dict is taken either as the whole file, when it holds the key "channel", or as the
        channel object itself.
        """
        if isinstance(source, dict):
            data = source.get("channel", source)
            where = ""
        else:
            path = Path(source)
            data = _read_json(path)
            if "channel" not in data:
                raise RecordError(f"{path}: no key 'channel'")
            data = data["channel"]
            where = f"{path}: "
        if not isinstance(data, dict):
            raise RecordError(f"{where}channel: expected an object, got {type(data).__name__}")
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in data]
        unknown = sorted(set(data) - set(names))
        if missing:
            raise RecordError(f"{where}channel: missing {', '.join(missing)}")
        if unknown:
            raise RecordError(f"{where}channel: unknown {', '.join(unknown)}")
        try:
            return cls(**data)
        except RecordError as error:
            raise RecordError(f"{where}{error}") from None


class Model(NamedTuple):
    corner: str
    channel: Channel


def _read_json(path):
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RecordError(f"{path}: cannot read ({error})") from None
    if not isinstance(data, dict):
        raise RecordError(f"{path}: expected a JSON object")
    return data


def read_model(path):
    """Corner name and channel of one file written by the model's bench; other keys are ignored."""
    path = Path(path)
    data = _read_json(path)
    corner = data.get("corner")
    if not isinstance(corner, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", corner):
        raise RecordError(f"{path}: corner must be a name, got {corner!r}")
    return Model(corner, Channel.from_json(path))


# input checks

def _positive(value, name):
    if isinstance(value, bool):
        raise RecordError(f"{name}: not a number ({value!r})")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise RecordError(f"{name}: not a number ({value!r})") from None
    if not (math.isfinite(value) and value > 0):
        raise RecordError(f"{name}: must be positive and finite, got {value}")
    return value


def _seed(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 0:
        raise RecordError(f"seed: must be a whole number of at least 0, got {value!r}")
    return int(value)


def _rate(channel, rate):
    rate = _positive(rate, "rate")
    if rate < MINIMUM_RATE_RATIO * channel.f_high:
        raise RecordError(
            f"rate {rate:g} Hz is under {MINIMUM_RATE_RATIO:g} times f_high ({channel.f_high:g} Hz)")
    return rate


# front end

class Output(NamedTuple):
    out: np.ndarray
    servo: np.ndarray


def input_noise(channel, count, rate, seed):
    """Input-referred noise of one-sided density noise_white + noise_flicker / f.

    The spectrum of seeded white noise is shaped in one FFT, so the 1/f part reaches down to the
    record's lowest bin and has no DC.
    """
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 2:
        raise RecordError(f"count: must be a whole number of at least 2, got {count!r}")
    rate = _positive(rate, "rate")
    generator = np.random.default_rng(_seed(seed))
    spectrum = np.fft.rfft(generator.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1 / rate)
    density = np.zeros_like(frequency)
    density[1:] = channel.noise_white + channel.noise_flicker / frequency[1:]
    return np.fft.irfft(spectrum * np.sqrt(density * rate / 2), count)


def simulate(channel, bridge, rate=RATE, noise_seed=None):
    """OUT and the servo's state for a bridge record sampled at rate, noiseless without a seed.

    The record starts settled, so its first bridge sample is already held on the input
    capacitors, the servo state is zero and OUT sits at VDD/2.
    """
    rate = _rate(channel, rate)
    bridge = _record(bridge, "bridge")

    # input capacitors and bias path
    decay = math.exp(-2 * math.pi * channel.f_bias / rate)
    v_in = signal.lfilter([1.0, -1.0], [1.0, -decay], bridge - bridge[0])
    if noise_seed is not None:
        v_in = v_in + input_noise(channel, bridge.size, rate, noise_seed)

    # pole by the bilinear transform, warped onto f_high
    warped = math.tan(math.pi * channel.f_high / rate)
    feed = warped / (1 + warped)
    hold = (1 - warped) / (1 + warped)
    integrate = 2 * math.pi * channel.f_low / rate / channel.gain

    gain, k2, k3 = channel.gain, channel.k2, channel.k3
    top, limit = channel.swing, channel.servo_range
    deviation = [0.0] * bridge.size
    servo = [0.0] * bridge.size
    state = pole = previous = 0.0
    for index, value in enumerate(v_in.tolist()):
        linear = gain * (value - state)
        pole = feed * (linear + previous) + hold * pole
        previous = linear
        seen = pole + k2 * pole * pole + k3 * pole * pole * pole
        if seen > top:
            seen = top
        elif seen < -top:
            seen = -top
        deviation[index] = seen
        servo[index] = state
        state += integrate * seen
        if state > limit:
            state = limit
        elif state < -limit:
            state = -limit

    return Output(out=channel.vdd / 2 + np.array(deviation), servo=np.array(servo))


# synthetic bridge

class Artefact(NamedTuple):
    start: float
    end: float
    amplitude: float
    lasting: bool


class BridgeRecord(NamedTuple):
    time: np.ndarray
    bridge: np.ndarray
    artefacts: tuple


def _periodic(time, frequency, peak_to_peak, harmonics, phase):
    def wave(angle):
        return sum(weight * np.sin(order * angle + shift)
                   for order, (weight, shift) in enumerate(harmonics, start=1))

    cycle = np.linspace(0, 2 * math.pi, 4001)
    return peak_to_peak * wave(2 * math.pi * frequency * time + phase) / np.ptp(wave(cycle))


def _wander(count, rate, rms, generator):
    spectrum = np.fft.rfft(generator.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1 / rate)
    shape = np.zeros_like(frequency)
    band = (frequency > 0) & (frequency <= WANDER_TOP_HZ)
    shape[band] = 1 / frequency[band]
    wander = np.fft.irfft(spectrum * shape, count)
    spread = np.std(wander)
    return wander * (rms / spread) if spread > 0 else wander


def _artefacts(duration, per_minute, shift_share, generator):
    artefacts = []
    if per_minute == 0:
        return artefacts
    # the spacing is part of the mean gap, so the rate stays near per_minute
    extra = max(60 / per_minute - ARTEFACT_SPACING, 0.0)
    start = 0.0
    while True:
        start += ARTEFACT_SPACING + generator.exponential(extra)
        lasting = bool(generator.random() < shift_share)
        size, length = (SHIFT_RANGE, SHIFT_LENGTH) if lasting else (EXCURSION_RANGE, EXCURSION_LENGTH)
        amplitude = generator.uniform(*size) * generator.choice((-1.0, 1.0))
        end = start + generator.uniform(*length)
        if end > duration - ARTEFACT_SPACING:
            return artefacts
        artefacts.append(Artefact(float(start), float(end), float(amplitude), lasting))
        start = end


def bridge_record(duration, rate=RATE, seed=RECORD_SEED, offset=STATIC_OFFSET,
                  pulse_hz=PULSE_HZ, pulse_pp=PULSE_PP, breathing_hz=BREATHING_HZ,
                  breathing_pp=BREATHING_PP, wander_rms=WANDER_RMS,
                  artefacts_per_minute=ARTEFACTS_PER_MINUTE, shift_share=SHIFT_SHARE):
    """Bridge differential voltage: pulse, breathing strain, baseline wander, offset, artefacts.

    An excursion is a half sine of its amplitude between start and end. A lasting shift rises
    as a half cosine between start and end and then stays.
    """
    duration = _positive(duration, "duration")
    rate = _positive(rate, "rate")
    for value, name in ((offset, "offset"), (pulse_pp, "pulse_pp"), (breathing_pp, "breathing_pp"),
                        (wander_rms, "wander_rms"), (artefacts_per_minute, "artefacts_per_minute"),
                        (shift_share, "shift_share")):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise RecordError(f"{name}: not a finite number ({value!r})")
    for value, name in ((pulse_pp, "pulse_pp"), (breathing_pp, "breathing_pp"),
                        (wander_rms, "wander_rms"), (artefacts_per_minute, "artefacts_per_minute")):
        if value < 0:
            raise RecordError(f"{name}: must not be negative, got {value}")
    if not 0 <= shift_share <= 1:
        raise RecordError(f"shift_share: must lie in 0 to 1, got {shift_share}")
    pulse_hz = _positive(pulse_hz, "pulse_hz")
    breathing_hz = _positive(breathing_hz, "breathing_hz")
    count = int(round(duration * rate))
    if count < 2:
        raise RecordError(f"duration {duration:g} s holds fewer than two samples")

    pulse_generator, wander_generator, artefact_generator = (
        np.random.default_rng(child) for child in np.random.SeedSequence(_seed(seed)).spawn(3))
    time = np.arange(count) / rate

    phases = pulse_generator.uniform(0, 2 * math.pi, 2)
    bridge = offset + _periodic(time, pulse_hz, pulse_pp, PULSE_HARMONICS, phases[0])
    bridge += _periodic(time, breathing_hz, breathing_pp, BREATHING_HARMONICS, phases[1])
    bridge += _wander(count, rate, wander_rms, wander_generator)

    artefacts = _artefacts(duration, artefacts_per_minute, shift_share, artefact_generator)
    for artefact in artefacts:
        inside = (time >= artefact.start) & (time < artefact.end)
        phase = (time[inside] - artefact.start) / (artefact.end - artefact.start)
        if artefact.lasting:
            bridge[inside] += artefact.amplitude * (1 - np.cos(math.pi * phase)) / 2
            bridge[time >= artefact.end] += artefact.amplitude
        else:
            bridge[inside] += artefact.amplitude * np.sin(math.pi * phase)
    return BridgeRecord(time=time, bridge=bridge, artefacts=tuple(artefacts))


# output spectrum

class Spectrum(NamedTuple):
    frequency: np.ndarray
    density: np.ndarray


class Peak(NamedTuple):
    frequency: float
    rms: float


def output_spectrum(out, rate=RATE, segment=SEGMENT_SECONDS):
    """Welch density of OUT in V^2/Hz, Hann segments of about segment seconds, half overlapped."""
    out = _record(out, "OUT")
    rate = _positive(rate, "rate")
    segment = _positive(segment, "segment")
    length = 2 ** int(round(math.log2(max(segment * rate, 2))))
    if out.size < length:
        raise RecordError(
            f"OUT holds {out.size} samples, fewer than one segment of {length}")
    frequency, density = signal.welch(out, fs=rate, window="hann", nperseg=length,
                                      detrend="constant", scaling="density")
    return Spectrum(frequency=frequency, density=density)


def spectral_peaks(spectrum, count=PEAK_COUNT):
    """The largest local peaks of a density, largest first, with the rms and centroid of five bins."""
    frequency = _record(spectrum.frequency, "frequency")
    density = _record(spectrum.density, "density")
    if frequency.size != density.size:
        raise RecordError(f"frequency and density differ in length: {frequency.size}, {density.size}")
    if frequency.size < 2 * PEAK_LOWEST_BIN:
        raise RecordError("spectrum too short for peaks")
    step = np.diff(frequency)
    if step[0] <= 0 or not np.allclose(step, step[0], rtol=1e-6, atol=0):
        raise RecordError("frequency: not evenly spaced and increasing")
    if np.any(density < 0):
        raise RecordError("density: negative values")
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
        raise RecordError(f"count: must be a whole number of at least 1, got {count!r}")

    indices, _ = signal.find_peaks(density, distance=2 * PEAK_HALF_WIDTH + 1)
    indices = indices[(indices >= PEAK_LOWEST_BIN) & (indices < density.size - PEAK_HALF_WIDTH)]
    peaks = []
    for index in indices:
        around = slice(index - PEAK_HALF_WIDTH, index + PEAK_HALF_WIDTH + 1)
        power = density[around].sum() * step[0]
        centre = float(np.sum(frequency[around] * density[around]) / density[around].sum()) \
            if power > 0 else float(frequency[index])
        peaks.append(Peak(frequency=centre, rms=math.sqrt(power)))
    peaks.sort(key=lambda peak: peak.rms, reverse=True)
    return peaks[:count]


# distortion

class Distortion(NamedTuple):
    swing: float
    amplitude: float
    thd_pct: float
    hd2_pct: float
    hd3_pct: float


def _linear_gain(channel, frequency):
    low = frequency / channel.f_low
    bias = frequency / channel.f_bias
    return (channel.gain * low / math.hypot(1, low) * bias / math.hypot(1, bias)
            / math.hypot(1, frequency / channel.f_high))


def _tone(channel, amplitude, frequency, rate, settle_periods, periods, per_period):
    count = (settle_periods + periods) * per_period
    time = np.arange(count) / rate
    out = simulate(channel, amplitude * np.sin(2 * math.pi * frequency * time), rate).out
    window = out[-periods * per_period:] - channel.vdd / 2
    spectrum = np.abs(np.fft.rfft(window)) * 2 / window.size
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise RecordError("OUT has no component at the tone")
    orders = [order for order in HARMONICS if order * periods < window.size // 2]
    harmonics = {order: spectrum[order * periods] / fundamental for order in orders}
    return fundamental, harmonics


def distortion(channel, swing=FULL_SCALE, frequency=TONE_HZ, rate=RATE, settle=None,
               periods=TONE_PERIODS):
    """THD of OUT with the bridge tone set so that OUT's fundamental is swing peak to peak.

    The tone runs without noise. The last whole periods are taken after settle seconds, by
    default ten time constants of f_low. The amplitude is corrected from run to run until the
    fundamental is within 0.01 % of its target, and a swing that the rails do not allow raises.
    """
    swing = _positive(swing, "swing")
    frequency = _positive(frequency, "frequency")
    rate = _rate(channel, rate)
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral) or periods < 1:
        raise RecordError(f"periods: must be a whole number of at least 1, got {periods!r}")
    per_period = rate / frequency
    if abs(per_period - round(per_period)) > 1e-9 * per_period or per_period < 8:
        raise RecordError(
            f"rate {rate:g} Hz does not hold a whole number of at least 8 samples "
            f"in a period of {frequency:g} Hz")
    per_period = int(round(per_period))
    if frequency >= rate / 4:
        raise RecordError(f"tone {frequency:g} Hz leaves no harmonics under half the rate")
    if settle is None:
        settle = 10 / (2 * math.pi * channel.f_low)
    elif isinstance(settle, bool) or not isinstance(settle, numbers.Real) or not (
            math.isfinite(settle) and settle >= 0):
        raise RecordError(f"settle: must be a finite time of at least 0, got {settle!r}")
    settle_periods = int(math.ceil(settle * frequency))

    target = swing / 2
    amplitude = target / _linear_gain(channel, frequency)
    for _ in range(SWING_ATTEMPTS):
        fundamental, harmonics = _tone(channel, amplitude, frequency, rate, settle_periods,
                                       periods, per_period)
        if abs(fundamental / target - 1) <= SWING_TOLERANCE:
            thd = math.sqrt(sum(value ** 2 for value in harmonics.values()))
            return Distortion(swing=swing, amplitude=float(amplitude), thd_pct=100 * float(thd),
                              hd2_pct=100 * float(harmonics.get(2, 0.0)),
                              hd3_pct=100 * float(harmonics.get(3, 0.0)))
        amplitude *= target / fundamental
    raise SwingError(
        f"OUT's fundamental stays at {2e3 * fundamental:.1f} mV pp against {1e3 * swing:.1f} mV pp "
        f"after {SWING_ATTEMPTS} runs, beyond what its range allows")


def thd_300(channel, rate=RATE, settle=None):
    return distortion(channel, FULL_SCALE, TONE_HZ, rate, settle)


def thd_curve(channel, swings, frequency=TONE_HZ, rate=RATE, settle=None):
    """Distortion at each swing in the given order, None where OUT cannot reach that swing."""
    try:
        swings = [float(value) for value in swings]
    except (TypeError, ValueError):
        raise RecordError(f"swings: not a list of numbers ({swings!r})") from None
    if not swings:
        raise RecordError("swings: empty list")
    for value in swings:
        _positive(value, "swing")
    curve = []
    for value in swings:
        try:
            curve.append(distortion(channel, value, frequency, rate, settle))
        except SwingError:
            curve.append(None)
    return curve


# recovery and range

class Recovery(NamedTuple):
    times: tuple
    median: float
    largest: float
    never: int


def _artefact(item, index):
    try:
        artefact = Artefact(*item)
        values = [float(artefact.start), float(artefact.end), float(artefact.amplitude)]
    except (TypeError, ValueError):
        raise RecordError(f"artefact {index}: not (start, end, amplitude, lasting): {item!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise RecordError(f"artefact {index}: not finite: {item!r}")
    if values[1] < values[0]:
        raise RecordError(f"artefact {index}: ends at {values[1]:g} s, before its start {values[0]:g} s")
    return Artefact(values[0], values[1], values[2], bool(artefact.lasting))


def recovery(time, out, vdd, artefacts, window=RECOVERY_WINDOW, average=RECOVERY_AVERAGE):
    """Recovery after each artefact, and their median and largest, math.inf counting as never.

    A recovery is the time after the artefact's end from which the mean of OUT over the next
    average seconds stays within window of VDD/2, up to the next artefact's start or the end of
    the record. OUT must be evenly sampled.
    """
    time = _record(time, "time")
    out = _record(out, "OUT")
    if time.size != out.size:
        raise RecordError(f"time and OUT differ in length: {time.size}, {out.size}")
    vdd = _positive(vdd, "vdd")
    window = _positive(window, "window")
    average = _positive(average, "average")
    if time.size < 2:
        raise RecordError("time: fewer than two samples")
    step = np.diff(time)
    if step[0] <= 0 or not np.allclose(step, step[0], rtol=1e-6, atol=0):
        raise RecordError("time: not evenly spaced and increasing")
    artefacts = [_artefact(item, index) for index, item in enumerate(artefacts)]
    if not artefacts:
        raise RecordError("no artefacts to recover from")
    for index, (first, second) in enumerate(zip(artefacts, artefacts[1:])):
        if second.start < first.end:
            raise RecordError(f"artefacts {index} and {index + 1} overlap or are out of order")
    if artefacts[0].start < time[0] or artefacts[-1].end > time[-1]:
        raise RecordError("an artefact lies outside the record")

    span = int(round(average / step[0]))
    running = np.concatenate(([0.0], np.cumsum(out - vdd / 2)))
    mean = (running[span:] - running[:-span]) / span
    inside = np.abs(mean) <= window

    times = []
    for index, artefact in enumerate(artefacts):
        limit = artefacts[index + 1].start if index + 1 < len(artefacts) else time[-1] + step[0]
        first = int(np.searchsorted(time, artefact.end - 1e-9 * step[0]))
        last = int(np.searchsorted(time, limit - 1e-9 * step[0])) - span
        if last < first:
            raise RecordError(
                f"artefact {index}: under {average:g} s from its end at {artefact.end:g} s "
                f"to {limit:g} s, so its recovery cannot be judged")
        stretch = inside[first:last + 1]
        if not stretch[-1]:
            times.append(None)
            continue
        outside = np.flatnonzero(~stretch)
        entry = first + (outside[-1] + 1 if outside.size else 0)
        times.append(max(float(time[entry] - artefact.end), 0.0))

    counted = [math.inf if value is None else value for value in times]
    return Recovery(times=tuple(times), median=float(np.median(counted)), largest=max(counted),
                    never=sum(value is None for value in times))


def fraction_in_range(out, vdd, headroom, margin=RANGE_MARGIN):
    """Share of samples with OUT more than margin inside [headroom, vdd - headroom]."""
    out = _record(out, "OUT")
    vdd = _positive(vdd, "vdd")
    headroom = _positive(headroom, "headroom")
    margin = _positive(margin, "margin")
    if headroom + margin >= vdd / 2:
        raise RecordError(f"headroom {headroom:g} V leaves no range on a {vdd:g} V supply")
    inside = (out > headroom + margin) & (out < vdd - headroom - margin)
    return float(np.count_nonzero(inside) / out.size)


# one corner

class CornerResult(NamedTuple):
    corner: str
    distortion: Distortion
    recovery: Recovery
    in_range: float
    peaks: list
    spectrum: Spectrum


def run_corner(model, record, rate=RATE, noise_seed=RECORD_SEED + 1):
    channel = model.channel
    out = simulate(channel, record.bridge, rate, noise_seed).out
    spectrum = output_spectrum(out, rate)
    return CornerResult(
        corner=model.corner,
        distortion=thd_300(channel, rate),
        recovery=recovery(record.time, out, channel.vdd, record.artefacts),
        in_range=fraction_in_range(out, channel.vdd, channel.headroom),
        peaks=spectral_peaks(spectrum),
        spectrum=spectrum,
    )


# report

def _seconds(value):
    return "never" if math.isinf(value) else f"{value:.2f}"


def _marked(text, missed):
    return f"{text} (missed)" if missed else text


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def _wrap(text, width=100):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


def page(results, record, minutes, rate, seed, command, run):
    """The reStructuredText page of one run over the corners."""
    shifts = sum(artefact.lasting for artefact in record.artefacts)
    excursions = len(record.artefacts) - shifts
    first = (
        f"The behavioural model of the front end was run on a synthetic bridge record of "
        f"{minutes:g} minutes sampled at {rate / 1e3:g} kHz, once for each corner's parameters. "
        f"The bridge holds a pulse at {PULSE_HZ:g} Hz with three harmonics "
        f"({1e3 * PULSE_PP:g} mV peak to peak), breathing strain at {BREATHING_HZ:g} Hz "
        f"({1e3 * BREATHING_PP:g} mV peak to peak), baseline wander below {WANDER_TOP_HZ:g} Hz "
        f"({1e3 * WANDER_RMS:g} mV rms), a static offset of {1e3 * STATIC_OFFSET:g} mV and "
        f"{len(record.artefacts)} motion artefacts. Of these, {excursions} are excursions of "
        f"{1e3 * EXCURSION_RANGE[0]:g} to {1e3 * EXCURSION_RANGE[1]:g} mV lasting "
        f"{EXCURSION_LENGTH[0]:g} to {EXCURSION_LENGTH[1]:g} s and {shifts} are baseline shifts of "
        f"{1e3 * SHIFT_RANGE[0]:g} to {1e3 * SHIFT_RANGE[1]:g} mV that stay. The record uses seed "
        f"{seed}, and each corner's input-referred noise is added with seed {seed + 1}.")
    second = (
        f"THD is taken from a separate noiseless {TONE_HZ:g} Hz tone whose bridge amplitude gives "
        f"{1e3 * FULL_SCALE:g} mV peak to peak at OUT, over {TONE_PERIODS} periods after ten time "
        f"constants of the lower corner. The recovery from an artefact is the time after its end "
        f"from which the mean of OUT over the next {RECOVERY_AVERAGE:g} s stays within "
        f"{1e3 * RECOVERY_WINDOW:g} mV of VDD/2 up to the next artefact or the end of the record. "
        f"OUT counts as in range when it lies more than {1e3 * RANGE_MARGIN:g} mV inside its "
        f"saturation limits. The goals are THD of at most {THD_GOAL_PCT:g} %, every recovery within "
        f"{RECOVERY_GOAL:g} s and at least {IN_RANGE_GOAL:g} of the time in range, and a value that "
        f"misses its goal is marked as missed.")
    third = f"The page was written by ``{command}``. {run}"

    lines = ["Model records", "=============", ""]
    for paragraph in (first, second, third):
        lines += _wrap(paragraph) + [""]

    rows = []
    for result in results:
        thd = result.distortion.thd_pct
        rows.append([
            result.corner,
            _marked(f"{thd:.3f}", thd > THD_GOAL_PCT),
            _marked(_seconds(result.recovery.median), result.recovery.median > RECOVERY_GOAL),
            _marked(_seconds(result.recovery.largest), result.recovery.largest > RECOVERY_GOAL),
            _marked(f"{result.in_range:.4f}", result.in_range < IN_RANGE_GOAL),
            _marked(f"{result.recovery.never} of {len(result.recovery.times)}",
                    result.recovery.never > 0),
        ])
    lines += _table(["Corner", "THD at 300 mV pp, %", "Recovery, median, s",
                     "Recovery, largest, s", "Fraction in range", "Never recovered"], rows)
    lines.append("")

    typical = next((result for result in results if result.corner == "tt"), None)
    lines += ["Spectrum", "--------", ""]
    if typical is None:
        lines += _wrap("No corner named tt was run, so no spectral peaks are listed.")
    else:
        step = typical.spectrum.frequency[1] - typical.spectrum.frequency[0]
        lines += _wrap(
            f"The largest peaks of OUT's spectrum at tt are listed below, from a Welch density "
            f"with a resolution of {step:.3g} Hz. The rms is summed over "
            f"{2 * PEAK_HALF_WIDTH + 1} bins around each peak.") + [""]
        lines += _table(["Frequency, Hz", "RMS at OUT, mV"],
                        [[f"{peak.frequency:.3f}", f"{1e3 * peak.rms:.3f}"] for peak in typical.peaks])
    return "\n".join(lines) + "\n"


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    for result in results:
        frequency, density = result.spectrum.frequency[1:], result.spectrum.density[1:]
        # the upper decades hold thousands of bins a pixel, so keep only each pixel's largest
        edges = np.unique(np.searchsorted(frequency, np.geomspace(frequency[0], frequency[-1], 600)))
        density = np.maximum.reduceat(density, edges)
        axes.loglog(frequency[edges], 1e6 * np.sqrt(density), linewidth=0.8, label=result.corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(r"OUT ($\mu$V/$\sqrt{\mathrm{Hz}}$)")
    axes.grid(True, which="major", linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# command line

def _parser():
    parser = argparse.ArgumentParser(
        description="Long bridge records through the front end's behavioural model, one per "
                    "corner file, written as a reStructuredText page.")
    parser.add_argument("models", nargs="+", metavar="MODEL_JSON",
                        help="the model bench's output for one corner")
    parser.add_argument("--minutes", type=float, default=MINIMUM_MINUTES,
                        help=f"record length, at least {MINIMUM_MINUTES:g}")
    parser.add_argument("--out", required=True, help="reStructuredText page to write")
    parser.add_argument("--plot", help="PNG of OUT's spectrum to write")
    parser.add_argument("--run", required=True, help="revision and origin of the parameters")
    parser.add_argument("--rate", type=float, default=RATE, help="sample rate in Hz")
    parser.add_argument("--seed", type=int, default=RECORD_SEED, help="record seed")
    return parser


def main(arguments=None):
    options = _parser().parse_args(arguments)
    try:
        if not (math.isfinite(options.minutes) and options.minutes >= MINIMUM_MINUTES):
            raise RecordError(f"--minutes must be at least {MINIMUM_MINUTES:g}, got {options.minutes:g}")
        if not options.run.strip():
            raise RecordError("--run is empty")
        models = [read_model(path) for path in options.models]
        corners = [model.corner for model in models]
        if len(set(corners)) != len(corners):
            raise RecordError(f"corners repeat: {', '.join(corners)}")
        for model in models:
            _rate(model.channel, options.rate)

        record = bridge_record(60 * options.minutes, options.rate, options.seed)
        results = [run_corner(model, record, options.rate, options.seed + 1) for model in models]

        command = ["python3", "model/records.py", *options.models, "--minutes", f"{options.minutes:g}",
                   "--out", options.out]
        if options.plot:
            command += ["--plot", options.plot]
        if options.rate != RATE:
            command += ["--rate", f"{options.rate:g}"]
        if options.seed != RECORD_SEED:
            command += ["--seed", str(options.seed)]
        text = page(results, record, options.minutes, options.rate, options.seed,
                    shlex.join(command), options.run.strip())
        Path(options.out).write_text(text)
        if options.plot:
            plot(results, options.plot)
    except (RecordError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
