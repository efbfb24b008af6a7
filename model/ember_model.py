import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import nnls

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
BRIDGE_ARM = 10e3
BAND = (0.5, 150.0)
SIGNAL_HZ = 20.0
NOMINAL_GAIN_DB = 40.0
GAIN_WINDOW_DB = 1.0
DC_WINDOW = 0.06


class ModelError(ValueError):
    pass


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(value):
        raise ModelError(f"{name}: not finite")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise ModelError(f"{name}: must be positive, not {value:g}")
    return value


def record(values, name, kind=float, least=2, error=ModelError):
    """A one-dimensional record of finite numbers, or the error named."""
    try:
        array = np.asarray(values)
        if kind is float and np.iscomplexobj(array):
            raise TypeError("complex values where real ones are expected")
        array = array.astype(kind)
    except (TypeError, ValueError) as reason:
        raise error(f"{name}: not numeric ({reason})") from None
    if array.ndim != 1 or array.size < least:
        raise error(f"{name}: needs a one-dimensional record of at least {least} values")
    if not np.all(np.isfinite(array)):
        raise error(f"{name}: holds a value that is not finite")
    return array


# noise densities

@dataclass(frozen=True)
class Spectrum:
    """A density of the form white + flicker / f, in units squared per Hz."""

    white: float
    flicker: float

    def density(self, frequency):
        return self.white + self.flicker / np.asarray(frequency, dtype=float)

    def integral(self, low, high):
        return self.white * (high - low) + self.flicker * math.log(high / low)

    def integral_over_f2(self, low, high):
        """The integral of density / f^2, for a current that meets a capacitor."""
        return self.white * (1 / low - 1 / high) + self.flicker * (1 / low**2 - 1 / high**2) / 2


def fit_spectrum(frequency, density):
    """White and flicker parts of a density, each at least zero, fitted with equal weight for every
    point's relative error."""
    frequency = record(frequency, "frequency")
    density = record(density, "density")
    if frequency.size != density.size:
        raise ModelError("frequency and density differ in length")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise ModelError("frequency and density must be positive")
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    (white, flicker), _ = nnls(basis, np.ones_like(frequency))
    if white == 0 and flicker == 0:
        raise ModelError("no white or flicker part fits the density")
    return Spectrum(float(white), float(flicker))


def fit_error(spectrum, frequency, density):
    """Largest relative error of a fitted density over the points it was fitted to."""
    return float(np.max(np.abs(spectrum.density(frequency) / np.asarray(density) - 1)))


# open-loop gain

@dataclass(frozen=True)
class TwoPole:
    """a(s) = a0 / (1 + a1 s + a2 s^2), the core's gain from INN with its sign taken out."""

    a0: float
    a1: float
    a2: float

    def response(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return self.a0 / (1 + self.a1 * s + self.a2 * s * s)


def fit_two_pole(frequency, response, beta):
    """Two-pole fit over the band where the loop gain beta * |a| is above 0.1.

    a0 / a(s) - 1 = a1 s + a2 s^2 is linear in a1 and a2; a0 is the response at the lowest
    frequency, which must lie below the dominant pole.
    """
    frequency = record(frequency, "frequency")
    response = record(response, "response", complex)
    beta = _positive(beta, "beta")
    if frequency.size != response.size:
        raise ModelError("frequency and response differ in length")
    a0 = response[0].real
    if a0 <= 0 or abs(response[0].imag) > 0.2 * a0:
        raise ModelError("the response at the lowest frequency is not a positive real gain")
    used = beta * np.abs(response) > 0.1
    if used.sum() < 4:
        raise ModelError("too few points where the loop gain exceeds 0.1")
    s = 2j * math.pi * frequency[used]
    target = a0 / response[used] - 1
    system = np.vstack([np.column_stack([s.real, (s * s).real]), np.column_stack([s.imag, (s * s).imag])])
    (a1, a2), *_ = np.linalg.lstsq(system, np.concatenate([target.real, target.imag]), rcond=None)
    return TwoPole(float(a0), float(a1), float(a2))


def closed_loop_damping(gain, beta):
    """Natural frequency (rad/s) and damping of the closed loop 1 + beta a(s) = 0."""
    constant = 1 + beta * gain.a0
    if gain.a2 == 0:
        return math.inf, math.copysign(math.inf, gain.a1)
    if gain.a2 < 0:
        return math.inf, -math.inf
    natural = math.sqrt(constant / gain.a2)
    return natural, gain.a1 / (2 * math.sqrt(gain.a2 * constant))


def phase_margin(gain, beta, points=4001):
    """Phase margin of the two-pole loop beta a(s), in degrees.

    With both poles in the left half plane it is read from the loop gain where its magnitude
    falls through one. Where the fit puts a pole in the right half plane (a1 or a2 negative), the
    closed loop's damping is negative and a phase reading means nothing, so the margin of the
    second-order loop with that damping is given instead: always negative.
    """
    if gain.a1 > 0 and gain.a2 >= 0:
        natural, _ = closed_loop_damping(gain, beta)
        frequency = np.logspace(-6, math.log10(100 * natural / (2 * math.pi)), points)
        loop = beta * gain.response(frequency)
        below = np.flatnonzero(np.abs(loop) < 1)
        if below.size == 0 or below[0] == 0:
            raise ModelError("the loop gain does not fall through one")
        index = below[0]
        level = np.log(np.abs(loop[index - 1:index + 1]))
        fraction = level[0] / (level[0] - level[1])
        phase = np.unwrap(np.angle(loop[:index + 1]))
        return 180 + math.degrees(phase[index - 1] + fraction * (phase[index] - phase[index - 1]))
    _, damping = closed_loop_damping(gain, beta)
    if math.isinf(damping):
        return -90.0
    square = damping * damping
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * square * square) - 2 * square)))


def upper_corner(gain, beta):
    """-3 dB frequency of the closed loop, in Hz."""
    natural, damping = closed_loop_damping(gain, beta)
    if not math.isfinite(natural) or damping <= 0:
        raise ModelError("the closed loop has no upper corner: it is not stable")
    square = damping * damping
    return natural * math.sqrt(1 - 2 * square + math.sqrt(4 * square * square - 4 * square + 2)) / (2 * math.pi)


# input nodes

def balance(level, network_current, well_current):
    """The input level at which the network's current balances the well's.

    Both currents are those that flow out of the node into a source holding it, so the node
    settles where their sum crosses zero; one crossing only.
    """
    level = record(level, "level")
    total = record(network_current, "network current") + record(well_current, "well current")
    if not (level.size == total.size):
        raise ModelError("levels and currents differ in length")
    if np.any(np.diff(level) <= 0):
        raise ModelError("levels must rise")
    sign = np.sign(total)
    changes = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    if changes.size != 1:
        raise ModelError(f"the input currents balance {changes.size} times in the sweep, not once")
    index = changes[0]
    fraction = total[index] / (total[index] - total[index + 1])
    return float(level[index] + fraction * (level[index + 1] - level[index]))


def shot_density(currents):
    """2q times the sum of the magnitudes of junction currents, A^2/Hz."""
    return 2 * ELECTRON * float(np.sum(np.abs(np.asarray(currents, dtype=float))))


def harmonic_levels(time, signal, frequency, periods, count=9):
    """Amplitudes of the fundamental and its harmonics over the last whole periods."""
    time = record(time, "time")
    signal = record(signal, "signal")
    frequency = _positive(frequency, "frequency")
    if time.size != signal.size:
        raise ModelError("time and signal differ in length")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise ModelError(f"the record is shorter than {periods} periods")
    points = 64 * count
    grid = np.linspace(time[-1] - span, time[-1], periods * points, endpoint=False)
    values = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(values) / grid.size * 2
    return np.abs(spectrum[periods * np.arange(1, count + 1)])


# the front end

@dataclass(frozen=True)
class FrontEnd:
    """Parameters of the front end at one corner, each from a block simulation there.

    The sides are the non-inverting input (p, at INP) and the inverting one (n, at INN).
    """

    temperature_c: float
    vdd: float
    c_in_p: float
    c_in_n: float
    c_f_p: float
    c_f_n: float
    c_total_p: float
    c_total_n: float
    gain_p: complex
    gain_n: complex
    open_loop: TwoPole
    gm1: float
    ota_noise: Spectrum
    input_noise_p: Spectrum
    input_noise_n: Spectrum
    vref_noise: Spectrum
    servo_sense_gm: float
    servo_correction_gm: float
    servo_correction_max: float
    c_state: float
    input_conductance_n: float
    distortion_levels: tuple
    distortion_amplitude: float
    headroom: float = 0.05

    @property
    def beta(self):
        return self.c_f_n / self.c_total_n

    @property
    def noise_gain(self):
        return 1 / self.beta

    @property
    def kt(self):
        return BOLTZMANN * (self.temperature_c + 273.15)

    def closed_loop_gain(self):
        """Bridge differential voltage to OUT at the signal frequency.

        OUT = a_p INP - a_n INN, with INP = Cin_p BRP / Ctot_p and INN = (Cin_n BRN + Cf_n OUT) / Ctot_n,
        and the bridge split evenly over BRP and -BRN.
        """
        drive = (self.gain_p * self.c_in_p / self.c_total_p + self.gain_n * self.c_in_n / self.c_total_n) / 2
        return drive / (1 + self.gain_n * self.beta)

    def gain_db(self):
        return 20 * math.log10(abs(self.closed_loop_gain()))

    def phase_margin(self):
        return phase_margin(self.open_loop, self.beta)

    def f_high(self):
        return upper_corner(self.open_loop, self.beta)

    def servo_crossing(self):
        """Crossing of the servo loop: sense gm into the state capacitor, the correction pair's gm
        referred to the input by gm1, and the main loop's noise gain up to OUT."""
        return (abs(self.servo_sense_gm * self.servo_correction_gm) * self.noise_gain
                / (2 * math.pi * self.c_state * self.gm1))

    def servo_range(self):
        """The largest input offset that the servo's correction current can cancel."""
        return self.servo_correction_max / self.gm1

    def noise_parts(self, low=BAND[0], high=BAND[1]):
        """Mean square input-referred noise at the bridge from each source, V^2."""
        return {
            "ota": (self.c_total_n / self.c_in_n) ** 2 * self.ota_noise.integral(low, high),
            "input_p": self.input_noise_p.integral_over_f2(low, high) / (2 * math.pi * self.c_in_p) ** 2,
            "input_n": self.input_noise_n.integral_over_f2(low, high) / (2 * math.pi * self.c_in_n) ** 2,
            "vref": (self.c_f_p / self.c_in_p) ** 2 * self.vref_noise.integral(low, high),
            "bridge": 4 * self.kt * BRIDGE_ARM * (high - low),
        }

    def input_noise(self, low=BAND[0], high=BAND[1]):
        return math.sqrt(sum(self.noise_parts(low, high).values()))

    def noise_density(self, frequency):
        """Input-referred density at the bridge, V^2/Hz."""
        frequency = np.asarray(frequency, dtype=float)
        return ((self.c_total_n / self.c_in_n) ** 2 * self.ota_noise.density(frequency)
                + self.input_noise_p.density(frequency) / (2 * math.pi * frequency * self.c_in_p) ** 2
                + self.input_noise_n.density(frequency) / (2 * math.pi * frequency * self.c_in_n) ** 2
                + (self.c_f_p / self.c_in_p) ** 2 * self.vref_noise.density(frequency)
                + 4 * self.kt * BRIDGE_ARM)

    def distortion(self):
        """Second- and third-harmonic coefficients of OUT's static curve, k2 (1/V) and k3 (1/V^2).

        distortion_levels holds OUT's fundamental and then the harmonics of the input error in a
        block that swings OUT by distortion_amplitude with its inputs at mid-rail. The front end
        needs the same error for the same swing, and its loop multiplies it by the noise gain.
        """
        fundamental, second, third = self.distortion_levels[:3]
        amplitude = self.distortion_amplitude
        hd2 = self.noise_gain * second / fundamental
        hd3 = self.noise_gain * third / fundamental
        return 2 * hd2 / amplitude, 4 * hd3 / amplitude**2

    def thd(self, swing):
        """THD at OUT for a swing peak to peak, from k2 and k3."""
        k2, k3 = self.distortion()
        amplitude = swing / 2
        return math.hypot(k2 * amplitude / 2, k3 * amplitude**2 / 4)

    def channel(self):
        """The behavioural parameters that long records run on."""
        k2, k3 = self.distortion()
        noise = (self.c_total_n / self.c_in_n) ** 2
        return {
            "vdd": self.vdd,
            "gain": abs(self.closed_loop_gain()),
            "f_low": self.servo_crossing(),
            "f_high": self.f_high(),
            "k2": k2,
            "k3": k3,
            "headroom": self.headroom,
            "noise_white": noise * self.ota_noise.white + 4 * self.kt * BRIDGE_ARM,
            "noise_flicker": noise * self.ota_noise.flicker,
            "servo_range": self.servo_range(),
            "f_bias": self.input_conductance_n / (2 * math.pi * self.c_total_n),
        }

    def as_dict(self):
        values = asdict(self)
        for name in ("gain_p", "gain_n"):
            values[name] = [values[name].real, values[name].imag]
        return values


# mismatch

@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float


def spread(values, name):
    values = record(values, name, least=3)
    return Spread(float(np.mean(values)), float(np.std(values, ddof=1)))


def yield_estimate(gain_db, out_error, state, state_limit, samples=1000, seed=1):
    """Fraction of draws with the gain within 1 dB of 40 dB and OUT within 60 mV of mid-rail.

    OUT's error is the servo's residue while the servo's state stays inside its own swing; a draw
    beyond it has run out of range, and the input bias path's DC gain then takes OUT to a rail,
    which fails.
    """
    state_limit = _positive(state_limit, "state limit")
    generator = np.random.default_rng(seed)
    gains = generator.normal(gain_db.mean, gain_db.sigma, samples)
    errors = generator.normal(out_error.mean, out_error.sigma, samples)
    states = generator.normal(state.mean, state.sigma, samples)
    passed = ((np.abs(gains - NOMINAL_GAIN_DB) <= GAIN_WINDOW_DB) & (np.abs(errors) <= DC_WINDOW)
              & (np.abs(states) <= state_limit))
    return float(np.mean(passed))
