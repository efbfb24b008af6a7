import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "measure.py"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPT.parent))

import measure  # noqa: E402
from measure import MeasurementError  # noqa: E402


def write_columns(path, *columns):
    table = np.column_stack(columns)
    path.write_text("".join(" ".join(f"{value: .8e}" for value in row) + "\n" for row in table))
    return path


def run_command(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def figures(stdout):
    lines = stdout.splitlines()
    for line in lines:
        assert re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]* = \S+", line), line
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def names(stdout):
    return [line.split(" = ")[0] for line in stdout.splitlines()]


# synthetic tone

TONE_HZ = 20.0
OMEGA = 2 * math.pi * TONE_HZ
GAIN = 100.0
PHASE = 0.7
SECOND = 0.01
THIRD = 0.005


def tone_record(periods=6, points_per_period=400, seed=3):
    rng = np.random.default_rng(seed)
    count = periods * points_per_period
    step = 1 / (TONE_HZ * points_per_period)
    time = step * (np.arange(count + 1) + rng.uniform(-0.4, 0.4, count + 1))
    time[0], time[-1] = 0.0, count * step
    reference = 0.01 * np.sin(OMEGA * time)
    out = 0.4 + GAIN * 0.01 * (np.sin(OMEGA * time + PHASE)
                               + SECOND * np.sin(2 * OMEGA * time + 0.3)
                               + THIRD * np.sin(3 * OMEGA * time - 1.1))
    return time, out, reference


def tone_peak_to_peak():
    phase = np.linspace(0, 1, 200001)
    wave = np.sin(2 * math.pi * phase + PHASE) + SECOND * np.sin(4 * math.pi * phase + 0.3) \
        + THIRD * np.sin(6 * math.pi * phase - 1.1)
    return GAIN * 0.01 * (wave.max() - wave.min())


def test_tone_gain_distortion_and_swing():
    time, out, reference = tone_record()
    assert np.ptp(np.diff(time)) > 0.5 * np.mean(np.diff(time))
    result = measure.tone(time, out, reference, TONE_HZ, 4)
    assert result.gain_db == pytest.approx(40.0, abs=1e-3)
    assert abs(result.signal / result.reference) == pytest.approx(GAIN, rel=1e-4)
    assert np.angle(result.signal / result.reference) == pytest.approx(PHASE, abs=1e-4)
    assert result.thd_pct == pytest.approx(100 * math.hypot(SECOND, THIRD), abs=2e-3)
    assert result.peak_to_peak == pytest.approx(tone_peak_to_peak(), rel=1e-4)


def test_tone_distortion_of_a_clean_sine_is_small():
    time, _, reference = tone_record()
    result = measure.tone(time, 3 * reference, reference, TONE_HZ, 4)
    assert result.gain_db == pytest.approx(20 * math.log10(3), abs=1e-4)
    assert result.thd_pct < 1e-3


def test_tone_analyses_only_the_last_periods():
    time, out, reference = tone_record(periods=8)
    settling = np.where(time < 3 / TONE_HZ, 2.0, 1.0)
    result = measure.tone(time, 0.4 + settling * (out - 0.4), reference, TONE_HZ, 4)
    assert result.gain_db == pytest.approx(40.0, abs=1e-3)
    with_start = measure.tone(time, 0.4 + settling * (out - 0.4), reference, TONE_HZ, 8)
    assert with_start.gain_db > 41


@pytest.mark.parametrize("change", ["uncovered", "sparse", "reversed", "repeated", "nan",
                                    "no_periods", "fractional_periods", "lengths", "silent",
                                    "complex", "text"])
def test_tone_rejects_bad_records(change):
    time, out, reference = tone_record()
    periods = 4
    if change == "uncovered":
        periods = 7
    elif change == "sparse":
        time, out, reference = tone_record(points_per_period=10)
    elif change == "reversed":
        time = time[::-1].copy()
    elif change == "repeated":
        time[100] = time[99]
    elif change == "nan":
        out[500] = np.nan
    elif change == "no_periods":
        periods = 0
    elif change == "fractional_periods":
        periods = 2.5
    elif change == "lengths":
        out = out[:-1]
    elif change == "silent":
        reference = np.zeros_like(reference)
    elif change == "complex":
        out = out + 0j
    elif change == "text":
        out = ["0.1"] * (out.size - 1) + ["garbled"]
    with pytest.raises(MeasurementError):
        measure.tone(time, out, reference, TONE_HZ, periods)


# band

LOW_HZ = 0.2
HIGH_HZ = 300.0


def band_pass(frequency):
    low = 1j * frequency / LOW_HZ
    return 100 * low / (1 + low) / (1 + 1j * frequency / HIGH_HZ)


def exact_corner(lower, upper):
    target = 20 * math.log10(abs(band_pass(20.0))) - 10 * math.log10(2)
    return brentq(lambda frequency: 20 * math.log10(abs(band_pass(frequency))) - target,
                  lower, upper, xtol=1e-12, rtol=1e-12)


def test_band_corners_of_a_first_order_band_pass():
    frequency = np.logspace(-2, 5, 351)
    result = measure.band(frequency, band_pass(frequency), 20.0)
    assert result.gain_db == pytest.approx(20 * math.log10(abs(band_pass(20.0))), abs=1e-3)
    assert result.gain_db == pytest.approx(40.0, abs=0.05)
    assert result.low == pytest.approx(exact_corner(0.01, 20.0), rel=1e-3)
    assert result.high == pytest.approx(exact_corner(20.0, 1e5), rel=1e-3)
    assert result.low == pytest.approx(LOW_HZ, rel=0.02)
    assert result.high == pytest.approx(HIGH_HZ, rel=0.02)


def test_band_ignores_the_response_sign_and_scale():
    frequency = np.logspace(-2, 5, 351)
    result = measure.band(frequency, -0.5 * band_pass(frequency), 20.0)
    assert result.gain_db == pytest.approx(40.0 - 20 * math.log10(2), abs=0.05)
    assert result.low == pytest.approx(exact_corner(0.01, 20.0), rel=1e-3)


@pytest.mark.parametrize("sweep, reference", [((0, 5), 20.0), ((-2, 2), 20.0), ((-2, 5), 2e5)])
def test_band_without_a_crossing_raises(sweep, reference):
    frequency = np.logspace(*sweep, 200)
    with pytest.raises(MeasurementError):
        measure.band(frequency, band_pass(frequency), reference)


def test_band_rejects_nan_and_reversed_frequency():
    frequency = np.logspace(-2, 5, 351)
    response = band_pass(frequency)
    response[10] = np.nan
    with pytest.raises(MeasurementError):
        measure.band(frequency, response, 20.0)
    with pytest.raises(MeasurementError):
        measure.band(frequency[::-1], band_pass(frequency[::-1]), 20.0)


# margins

def test_margins_of_a_single_pole_loop():
    frequency = np.logspace(-1, 6, 701)
    gain, pole = 1000.0, 10.0
    result = measure.margins(frequency, gain / (1 + 1j * frequency / pole))
    crossing = pole * math.sqrt(gain ** 2 - 1)
    assert result.unity_gain_frequency == pytest.approx(crossing, rel=1e-3)
    assert result.phase_margin == pytest.approx(180 - math.degrees(math.atan(crossing / pole)), abs=0.01)
    assert result.phase_margin == pytest.approx(90.0, abs=0.1)


def test_margins_of_a_two_pole_loop():
    frequency = np.logspace(-1, 6, 701)
    gain, first, second = 1000.0, 10.0, 5000.0
    loop_gain = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    result = measure.margins(frequency, loop_gain)

    # (1 + x/p1^2)(1 + x/p2^2) = gain^2 with x = f^2
    roots = np.roots([1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2])
    crossing = math.sqrt(max(roots.real))
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    assert result.unity_gain_frequency == pytest.approx(crossing, rel=1e-3)
    assert result.phase_margin == pytest.approx(margin, abs=0.05)
    assert 30 < margin < 50


def test_margins_take_the_falling_crossing_of_an_ac_coupled_loop():
    frequency = np.logspace(-2, 6, 801)
    zero, pole = 1.0, 2000.0
    shape = (1j * frequency / zero) / (1 + 1j * frequency / zero) / (1 + 1j * frequency / pole)
    result = measure.margins(frequency, 50 * shape)

    def magnitude(f):
        return 50 * abs((1j * f / zero) / (1 + 1j * f / zero) / (1 + 1j * f / pole)) - 1
    crossing = brentq(magnitude, 1e3, 1e6, xtol=1e-9, rtol=1e-12)
    margin = 180 + 90 - math.degrees(math.atan(crossing / zero) + math.atan(crossing / pole))
    assert result.unity_gain_frequency == pytest.approx(crossing, rel=1e-3)
    assert result.phase_margin == pytest.approx(margin, abs=0.05)


def test_margins_see_the_loop_sign():
    frequency = np.logspace(-1, 6, 701)
    with pytest.raises(MeasurementError, match="leads"):
        measure.margins(frequency, -1000 / (1 + 1j * frequency / 10))


def test_margins_raise_on_right_half_plane_poles():
    # three poles at 10 Hz in the right half plane: the phase leads by about 248 degrees
    # where the gain of 500 falls through one, near 79 Hz
    frequency = np.logspace(-1, 6, 701)
    with pytest.raises(MeasurementError, match="leads"):
        measure.margins(frequency, 500 / (1 - 1j * frequency / 10) ** 3)


def test_margins_of_an_unstable_lagging_loop_are_negative():
    # three equal poles lag by 248 degrees at the crossing, a margin of -68 degrees
    frequency = np.logspace(-1, 6, 701)
    result = measure.margins(frequency, 500 / (1 + 1j * frequency / 10) ** 3)
    crossing = 10 * math.sqrt(500 ** (2 / 3) - 1)
    assert result.unity_gain_frequency == pytest.approx(crossing, rel=1e-3)
    assert result.phase_margin == pytest.approx(180 - 3 * math.degrees(math.atan(crossing / 10)), abs=0.1)
    assert result.phase_margin < -60


def servo_and_main_loop(frequency):
    """Return ratio at OUT of a main loop of 20 in the band with a DC servo path in parallel.

    The servo path, 400 with three poles at 1 mHz, turns the phase through -360 degrees below
    the band while the gain stays above one.
    """
    s = 1j * frequency
    return 20 * (s / 0.05) / (1 + s / 0.05) / (1 + s / 200) + 400 / (1 + s / 1e-3) ** 3


def test_margins_follow_the_phase_from_a_reference_in_the_band():
    frequency = np.logspace(-6, 6, 241)
    crossing = brentq(lambda f: abs(servo_and_main_loop(f)) - 1, 100, 1e5, xtol=1e-9, rtol=1e-12)
    margin = 180 + math.degrees(np.angle(servo_and_main_loop(crossing)))
    assert margin == pytest.approx(92.87, abs=0.01)

    result = measure.margins(frequency, servo_and_main_loop(frequency), reference=20.0)
    assert result.unity_gain_frequency == pytest.approx(crossing, rel=1e-3)
    assert result.phase_margin == pytest.approx(margin, abs=0.05)

    # followed from the lowest frequency, the servo's turn is counted against the main loop
    whole = measure.margins(frequency, servo_and_main_loop(frequency))
    assert whole.phase_margin == pytest.approx(margin - 360, abs=0.05)


def test_margins_take_the_first_falling_crossing_above_the_reference():
    # the single-pole loop of 1000 falls through one near 10 kHz whatever the reference below it
    frequency = np.logspace(-1, 6, 701)
    loop_gain = 1000 / (1 + 1j * frequency / 10)
    low = measure.margins(frequency, loop_gain, reference=0.1)
    high = measure.margins(frequency, loop_gain, reference=5000.0)
    assert low.unity_gain_frequency == pytest.approx(high.unity_gain_frequency, rel=1e-9)
    assert high.unity_gain_frequency == pytest.approx(10 * math.sqrt(1000 ** 2 - 1), rel=1e-3)


def test_margins_with_a_reference_still_raise_on_a_lead():
    frequency = np.logspace(-1, 6, 701)
    with pytest.raises(MeasurementError, match="leads"):
        measure.margins(frequency, 500 / (1 - 1j * frequency / 10) ** 3, reference=0.2)


@pytest.mark.parametrize("reference", [0.01, 2e6, float("nan")])
def test_margins_refuse_a_reference_outside_the_sweep(reference):
    frequency = np.logspace(-1, 6, 701)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        measure.margins(frequency, 1000 / (1 + 1j * frequency / 10), reference=reference)


def test_margins_refuse_a_reference_where_the_gain_is_below_one():
    frequency = np.logspace(-1, 6, 701)
    with pytest.raises(MeasurementError, match="not above one"):
        measure.margins(frequency, 1000 / (1 + 1j * frequency / 10), reference=1e5)


def test_margins_raise_when_the_gain_never_falls_through_one():
    frequency = np.logspace(-1, 6, 701)
    with pytest.raises(MeasurementError):
        measure.margins(frequency, 0.5 / (1 + 1j * frequency / 10))
    with pytest.raises(MeasurementError):
        measure.margins(frequency, 1e9 / (1 + 1j * frequency / 10))


# Tian probe on a two-port
#
# The loop cut by the probe is described by its admittance matrix at the two
# probe nodes, [[y11, y12], [y21, y22]] with currents flowing into the network.
# For 'vprobe p m' with 'iprobe 0 p', the voltage run gives v(p) = (y12 + y22) / s
# and i(vprobe) = (y12 y21 - y11 y22) / s, the current run v(p) = 1 / s and
# i(vprobe) = (y21 + y22) / s, where s = y11 + y12 + y21 + y22 and index 1 is p.

def probe_runs(y11, y12, y21, y22):
    total = y11 + y12 + y21 + y22
    return ((y12 + y22) / total, (y12 * y21 - y11 * y22) / total, 1 / total, (y21 + y22) / total)


def transconductor_loop(frequency):
    s = 2j * math.pi * frequency
    output = 1e-7 + s * 10e-12
    gate = 1e-6 + s * 100e-12
    return output, 10e-6, 0 * s, gate


def test_tian_matches_the_return_ratio_of_a_transconductor():
    frequency = np.logspace(0, 7, 141)
    output, transconductance, _, gate = transconductor_loop(frequency)
    expected = transconductance / (output + gate)

    toward_output = measure.tian_loop_gain(*probe_runs(*transconductor_loop(frequency)))
    y11, y12, y21, y22 = transconductor_loop(frequency)
    toward_gate = measure.tian_loop_gain(*probe_runs(y22, y21, y12, y11))
    np.testing.assert_allclose(toward_output, expected, rtol=1e-12)
    np.testing.assert_allclose(toward_gate, expected, rtol=1e-12)
    assert expected[0].real > 9


def test_tian_is_independent_of_probe_orientation_with_reverse_transmission():
    s = 2j * math.pi * np.logspace(0, 7, 141)
    transconductance, feedback, miller = 10e-6, 1e-6, 5e-12
    internal = 1e-7 + s * 10e-12 + feedback + s * miller
    y11 = feedback * (1 - feedback / internal)
    y12 = feedback * (transconductance - s * miller) / internal
    y21 = -s * miller * feedback / internal
    y22 = 1e-6 + s * 100e-12 + s * miller + s * miller * (transconductance - s * miller) / internal
    forward = measure.tian_loop_gain(*probe_runs(y11, y12, y21, y22))
    backward = measure.tian_loop_gain(*probe_runs(y22, y21, y12, y11))
    np.testing.assert_allclose(forward, backward, rtol=1e-10)
    assert np.max(np.abs(y21 / y12)) > 0.1


def test_tian_rejects_nan():
    runs = list(probe_runs(*transconductor_loop(np.logspace(0, 3, 4))))
    runs[2] = runs[2].copy()
    runs[2][1] = np.nan
    with pytest.raises(MeasurementError):
        measure.tian_loop_gain(*runs)


# Tian probe on real ngspice runs (tests/cases/tian_rc.sp)

def closed_form_loop(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    output = 1 / (1 / 10e6 + s * 10e-12)
    gate = 1 / 1e6 + s * 100e-12
    return 10e-6 * output / (1 + gate * (output + 1e6))


def test_tian_on_ngspice_runs_of_an_rc_loop():
    frequency, voltage_run = measure.read_wrdata(CASES / "tian_voltage.txt", ["v", "i"])
    current_frequency, current_run = measure.read_wrdata(CASES / "tian_current.txt", ["v", "i"])
    np.testing.assert_array_equal(frequency, current_frequency)
    loop_gain = measure.tian_loop_gain(voltage_run["v"], voltage_run["i"],
                                       current_run["v"], current_run["i"])
    expected = closed_form_loop(frequency)
    significant = np.abs(expected) > 1e-2
    np.testing.assert_allclose(loop_gain[significant], expected[significant], rtol=1e-6)

    crossing = brentq(lambda f: abs(closed_form_loop(f)) - 1, 1e3, 1e5, xtol=1e-9, rtol=1e-12)
    margin = 180 + math.degrees(np.angle(closed_form_loop(crossing)))
    result = measure.margins(frequency, loop_gain)
    assert result.unity_gain_frequency == pytest.approx(crossing, rel=2e-3)
    assert result.phase_margin == pytest.approx(margin, abs=0.1)


# settling time

def test_settling_time_interpolates_the_signed_deviation():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.settling_time(time, [0.0, 0.1, -0.02, 0.0], 0.06, 0.0) == pytest.approx(4 / 3)
    assert measure.settling_time(time, [0.0, -0.1, 0.02, 0.0], 0.06, 0.0) == pytest.approx(4 / 3)


def test_settling_time_counts_from_start_and_ignores_earlier_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    deviation = [0.2, 0.1, 0.0, 0.0]
    assert measure.settling_time(time, deviation, 0.06, 0.0) == pytest.approx(1.4)
    assert measure.settling_time(time, deviation, 0.06, 0.5) == pytest.approx(0.9)
    assert measure.settling_time(time, deviation, 0.06, 1.2) == pytest.approx(0.2)
    assert measure.settling_time(time, deviation, 0.06, 1.5) == 0.0


@pytest.mark.parametrize("start", [-0.1, 3.1, float("nan")])
def test_settling_time_refuses_a_start_outside_the_record(start):
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.settling_time([0.0, 1.0, 2.0, 3.0], [0.2, 0.1, 0.0, 0.0], 0.06, start)


# power-on settling

RAMP = 1e-3
STOP = 20e-3
TAU = 2e-3
SUPPLY = 1.8
WINDOW = 0.06
OFFSET = 0.02


def power_on_record(deviation, count=4000, seed=5):
    """OUT stays at 0 V during a 1 ms ramp of VDD and then follows VDD/2 + deviation(t - RAMP).

    VDD droops by up to 100 mV after the ramp, so a settling figure taken against the
    nominal supply is off by far more than the tolerances below.
    """
    rng = np.random.default_rng(seed)
    step = (STOP - RAMP) / count
    tail = RAMP + step * (np.arange(1, count + 1) + rng.uniform(-0.4, 0.4, count))
    tail[-1] = STOP
    time = np.concatenate((np.linspace(0, RAMP, 51), tail))
    after = np.clip((time - RAMP) / 1e-3, 0, None)
    supply = SUPPLY * np.minimum(time / RAMP, 1) - 0.1 * after * np.exp(1 - after)
    out = np.where(time < RAMP, 0.0, supply / 2 + deviation(time - RAMP))
    return time, out, supply


def decay(sign, offset=OFFSET):
    return lambda elapsed: sign * (offset + 0.2 * np.exp(-elapsed / TAU))


def triangle(elapsed, centre, width, peak):
    return peak * np.clip(1 - np.abs(elapsed - centre) / width, 0, None)


def settle(time, out, supply, nodes=(), stop=STOP, margin=0.1):
    return measure.power_on_settling(time, out, supply, nodes, RAMP, stop, WINDOW, margin)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_an_exponential_after_the_ramp(sign):
    time, out, supply = power_on_record(decay(sign))
    result = settle(time, out, supply)
    assert result.settle_time == pytest.approx(TAU * math.log(0.2 / (WINDOW - OFFSET)), rel=1e-5)
    assert result.final_offset == pytest.approx(
        sign * (OFFSET + 0.2 * math.exp(-(STOP - RAMP) / TAU)), rel=1e-9)


def test_settling_ignores_the_ramp():
    time, out, supply = power_on_record(lambda elapsed: OFFSET + 0 * elapsed)
    assert abs(out[time < RAMP] - supply[time < RAMP] / 2).max() > 0.8
    assert settle(time, out, supply).settle_time == 0.0


@pytest.mark.parametrize("peaks", [(0.1, -0.15), (-0.15, 0.1)])
def test_settling_takes_the_last_entry_into_the_window(peaks):
    early, late = peaks
    centres, width = (6e-3, 13e-3), 0.5e-3

    def excursions(elapsed):
        return (decay(1)(elapsed) + triangle(elapsed, centres[0], width, early)
                + triangle(elapsed, centres[1], width, late))
    time, out, supply = power_on_record(excursions)
    edge = math.copysign(WINDOW, late)
    expected = brentq(lambda elapsed: excursions(elapsed) - edge, centres[1], centres[1] + width,
                      xtol=1e-15, rtol=1e-12)
    assert settle(time, out, supply).settle_time == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("offset, settles", [(0.05, True), (-0.05, True),
                                             (0.07, False), (-0.07, False)])
def test_settling_needs_the_record_to_end_inside_the_window(offset, settles):
    time, out, supply = power_on_record(decay(1, offset))
    if settles:
        assert settle(time, out, supply).final_offset == pytest.approx(offset, abs=1e-4)
    else:
        with pytest.raises(MeasurementError, match="outside the 60 mV window"):
            settle(time, out, supply)


def test_settling_refuses_a_record_that_ends_before_stop():
    time, out, supply = power_on_record(decay(1))
    settle(time, out, supply, stop=STOP * (1 + 1e-7))
    with pytest.raises(MeasurementError, match="before the stop time"):
        settle(time, out, supply, stop=STOP * (1 + 1e-5))
    with pytest.raises(MeasurementError, match="before the stop time"):
        settle(time[:-100], out[:-100], supply[:-100])


@pytest.mark.parametrize("position", [25, 2000])
@pytest.mark.parametrize("side, excess, passes", [("above", 0.15, False), ("below", 0.15, False),
                                                  ("above", 0.05, True), ("below", 0.05, True)])
def test_settling_keeps_every_node_inside_the_rails(position, side, excess, passes):
    time, out, supply = power_on_record(decay(1))
    nodes = [0.3 * supply, 0.7 * supply]
    nodes[1][position] = supply[position] + excess if side == "above" else -excess
    if passes:
        settle(time, out, supply, nodes)
    else:
        message = f"vector 4 is {excess:.4g} V {side} .* at {time[position]:.6g} s"
        with pytest.raises(MeasurementError, match=message):
            settle(time, out, supply, nodes)


def test_settling_checks_out_against_the_rails():
    time, out, supply = power_on_record(decay(1))
    out[-10] = supply[-10] + 0.15
    with pytest.raises(MeasurementError, match="vector 1 is"):
        settle(time, out, supply)


# the power-on pulse's release and the record's steps through it

RELEASE = 12.3e-3
PULSE_STEP = 4e-6


def pulse_record(gaps=(), release=RELEASE, slope=50.0):
    """VDD ramps over 1 ms to 0.8 V, then droops; the pulse is at VDD until shortly before the
    release and falls linearly through VDD/2 at `release`, so that interpolation finds it exactly.
    Samples are 4 us apart after the ramp, with the samples inside each (start, stop) of gaps
    left out."""
    tail = np.arange(RAMP, STOP, PULSE_STEP)
    time = np.concatenate((np.linspace(0, RAMP, 51)[:-1], tail, [STOP]))
    for start, stop in gaps:
        time = time[(time <= start) | (time >= stop)]
    after = np.clip((time - RAMP) / 1e-3, 0, None)
    supply = 0.8 * np.minimum(time / RAMP, 1) - 0.05 * after * np.exp(1 - after)
    pulse = np.clip(supply / 2 - slope * (time - release), 0, supply)
    return time, pulse, supply


def test_pulse_release_is_where_the_pulse_crosses_half_the_supply():
    time, pulse, supply = pulse_record()
    assert measure.pulse_release(time, pulse, supply, RAMP, 5e-6) == pytest.approx(RELEASE, abs=1e-12)


# a gap leaves out the one sample near 8.004 ms (an 8 us step), the samples of 14.002 to
# 14.018 ms (after the release), or the first two samples after the ramp's end
@pytest.mark.parametrize("gap, max_step, passes", [((8.001e-3, 8.0062e-3), 5e-6, False),
                                                   ((8.001e-3, 8.0062e-3), 10e-6, True),
                                                   ((14.001e-3, 14.019e-3), 5e-6, True),
                                                   ((0.9999e-3, 1.0061e-3), 5e-6, False)])
def test_pulse_release_refuses_a_long_step_before_the_release(gap, max_step, passes):
    time, pulse, supply = pulse_record([gap])
    assert np.diff(time).max() > 7e-6
    if passes:
        assert measure.pulse_release(time, pulse, supply, RAMP, max_step) == pytest.approx(RELEASE)
    else:
        with pytest.raises(MeasurementError, match="is longer than 5e-06 s"):
            measure.pulse_release(time, pulse, supply, RAMP, max_step)


@pytest.mark.parametrize("gaps", [[(3e-3, 3.01e-3), (7e-3, 7.03e-3)], [(3e-3, 3.03e-3), (7e-3, 7.01e-3)]])
def test_pulse_release_names_the_longest_step(gaps):
    time, pulse, supply = pulse_record(gaps)
    widest = max(gaps, key=lambda gap: gap[1] - gap[0])
    before = time[time <= widest[0]][-1]
    with pytest.raises(MeasurementError, match=f"at {before:.6g} s"):
        measure.pulse_release(time, pulse, supply, RAMP, 5e-6)


def test_pulse_release_refuses_a_pulse_that_never_falls_or_is_low_at_the_ramp():
    time, pulse, supply = pulse_record(release=2 * STOP)
    with pytest.raises(MeasurementError, match="never falls"):
        measure.pulse_release(time, pulse, supply, RAMP, 5e-6)
    time, pulse, supply = pulse_record(release=0.5e-3)
    with pytest.raises(MeasurementError, match="already low"):
        measure.pulse_release(time, pulse, supply, RAMP, 5e-6)


def test_pulse_release_refuses_records_of_unequal_length():
    time, pulse, supply = pulse_record()
    with pytest.raises(MeasurementError):
        measure.pulse_release(time, pulse[:-1], supply, RAMP, 5e-6)


def test_command_settle_with_the_pulse(tmp_path):
    time, pulse, supply = pulse_record()
    out = supply / 2 + 0.01
    path = write_columns(tmp_path / "settle.txt", time, out, time, supply, time, pulse)
    result = run_command("settle", path, "--ramp", RAMP, "--stop", STOP, "--pulse", 3, "--max-step", 5e-6)
    assert result.returncode == 0, result.stderr
    assert names(result.stdout) == ["settle_s", "out_end_mv", "release_ms"]
    assert figures(result.stdout)["release_ms"] == pytest.approx(1e3 * RELEASE, rel=1e-9)
    for extra in (["--pulse", 3], ["--max-step", 5e-6], ["--pulse", 2, "--max-step", 5e-6],
                  ["--pulse", 4, "--max-step", 5e-6], ["--pulse", 3, "--max-step", 3e-6]):
        result = run_command("settle", path, "--ramp", RAMP, "--stop", STOP, *extra)
        assert result.returncode == 1, extra
        assert result.stdout == ""


# recovery after a bridge step

STEP_START = 1.5
STEP_END = 2.0
RECORD_END = 3.0
LEVEL = 0.1
RECOVERY_TAU = 0.05


def bridge_record(artefact, time=None, tau=RECOVERY_TAU):
    """OUT - VDD/2 is 0.3 V early on, LEVEL through the second before STEP_START, and after
    STEP_END returns to LEVEL as artefact * exp(-t / tau). VDD carries a 20 mV ripple.

    Like ngspice at the corners of a PWL source, the record has samples on the step edges,
    with the level before the step at STEP_START and the level after it at STEP_END.
    """
    if time is None:
        rng = np.random.default_rng(11)
        count = 6000
        time = RECORD_END * (np.arange(count + 1) + rng.uniform(-0.4, 0.4, count + 1)) / count
        time[0], time[-1] = 0.0, RECORD_END
        time = np.union1d(time, [0.25, STEP_START, STEP_END])
    supply = SUPPLY + 0.02 * np.sin(2 * math.pi * 3 * time)
    deviation = np.select([time < 0.25, time <= STEP_START, time < STEP_END],
                          [0.3, LEVEL, LEVEL + 0.4],
                          LEVEL + artefact * np.exp(-(time - STEP_END) / tau))
    return time, supply / 2 + deviation, supply


def recover(time, out, supply, start=STEP_START, end=STEP_END):
    return measure.recovery_time(time, out, supply, start, end, WINDOW)


@pytest.mark.parametrize("artefact", [0.3, -0.3])
def test_recovery_after_a_bridge_step(artefact):
    time, out, supply = bridge_record(artefact)
    expected = RECOVERY_TAU * math.log(abs(artefact) / WINDOW)
    assert recover(time, out, supply) == pytest.approx(expected, rel=1e-4)


def test_recovery_is_zero_when_out_stays_in_the_window():
    time, out, supply = bridge_record(0.05)
    assert recover(time, out, supply) == 0.0


@pytest.mark.parametrize("change, message", [
    ("reversed", "not after start"),
    ("equal", "not after start"),
    ("late_end", "outside the record"),
    ("early_start", "less than 1 s before"),
    ("sparse", "only 4 samples"),
    ("unsettled", "outside the 60 mV window"),
])
def test_recovery_refuses_bad_records(change, message):
    time, out, supply = bridge_record(0.3)
    start, end = STEP_START, STEP_END
    if change == "reversed":
        start, end = STEP_END, STEP_START
    elif change == "equal":
        end = start
    elif change == "late_end":
        end = RECORD_END + 0.1
    elif change == "early_start":
        start = 0.8
    elif change == "sparse":
        coarse = np.concatenate(([0.0, 0.3, 0.6, 0.9, 1.2], np.linspace(STEP_START, RECORD_END, 1501)))
        time, out, supply = bridge_record(0.3, time=coarse)
    elif change == "unsettled":
        time, out, supply = bridge_record(0.3, tau=5.0)
    with pytest.raises(MeasurementError, match=message):
        recover(time, out, supply, start, end)


# mismatch sample: a tone whose gain and OUT DC are known

MISMATCH_SUPPLY = 0.65


def mismatch_record(gain=100.0, offset=0.02, ripple=0.0, periods=6, points_per_period=400):
    time, _, reference = tone_record(periods, points_per_period)
    supply = MISMATCH_SUPPLY + ripple * np.sin(2 * OMEGA * time)
    out = supply / 2 + offset + gain * reference
    return time, out, reference, supply


@pytest.mark.parametrize("gain, offset", [(100.0, 0.02), (100.0, -0.02), (10 ** (39.2 / 20), 0.05)])
def test_mismatch_sample_gain_and_dc(gain, offset):
    time, out, reference, supply = mismatch_record(gain, offset, ripple=0.01)
    result = measure.mismatch_sample(time, out, reference, supply, TONE_HZ, 4)
    assert result.gain_db == pytest.approx(20 * math.log10(gain), abs=1e-3)
    assert result.out_dc == pytest.approx(offset, abs=2e-5)
    assert result.passed


@pytest.mark.parametrize("gain, offset", [
    (10 ** (38.9 / 20), 0.0),     # gain 1.1 dB low
    (10 ** (41.1 / 20), 0.0),     # gain 1.1 dB high
    (100.0, 0.061),               # OUT above the window
    (100.0, -0.061),              # OUT below it
    (50.0, 0.0),                  # a factor of 2 in gain
])
def test_mismatch_sample_fails_outside_the_limits(gain, offset):
    time, out, reference, supply = mismatch_record(gain, offset)
    assert not measure.mismatch_sample(time, out, reference, supply, TONE_HZ, 4).passed


def test_mismatch_dc_is_read_over_the_last_periods_only():
    time, out, reference, supply = mismatch_record(offset=0.0)
    out = out + np.where(time < 1.5 / TONE_HZ, 0.3, 0.01)
    result = measure.mismatch_sample(time, out, reference, supply, TONE_HZ, 4)
    assert result.out_dc == pytest.approx(0.01, abs=2e-5)


def test_mismatch_command_prints_three_figures(tmp_path):
    time, out, reference, supply = mismatch_record(offset=-0.03)
    path = write_columns(tmp_path / "tone.dat", time, out, time, reference, time, supply)
    result = run_command("mismatch", path, "--frequency", TONE_HZ, "--periods", 4)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert names(result.stdout) == ["gain_db", "out_dc_mv", "pass"]
    assert printed["gain_db"] == pytest.approx(40.0, abs=1e-3)
    assert printed["out_dc_mv"] == pytest.approx(-30.0, abs=0.02)
    assert printed["pass"] == 1


@pytest.mark.parametrize("change", ["missing", "two_vectors", "garbled", "short"])
def test_mismatch_command_refuses_bad_files(tmp_path, change):
    time, out, reference, supply = mismatch_record()
    path = tmp_path / "tone.dat"
    if change == "two_vectors":
        write_columns(path, time, out, time, reference)
    elif change == "garbled":
        write_columns(path, time, out, time, reference, time, supply)
        path.write_text(path.read_text() + " 0.5 oops 0.5 0.1 0.5 0.65\n")
    elif change == "short":
        keep = time < 2 / TONE_HZ
        write_columns(path, time[keep], out[keep], time[keep], reference[keep], time[keep], supply[keep])
    result = run_command("mismatch", path, "--frequency", TONE_HZ, "--periods", 4)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("measure mismatch:")


# wrdata reader on ngspice output (tests/cases/wrdata_layout.sp)

def test_read_wrdata_transient_vectors():
    time, vectors = measure.read_wrdata(CASES / "wrdata_tran.txt", ["half", "supply"])
    assert time[0] == 0 and time[-1] == pytest.approx(1e-3)
    assert not np.iscomplexobj(vectors["half"])
    np.testing.assert_allclose(vectors["half"], 0.5 * np.sin(2e3 * np.pi * time), atol=1e-6)
    np.testing.assert_allclose(vectors["supply"], -np.sin(2e3 * np.pi * time) / 2e3, atol=1e-9)


@pytest.mark.parametrize("name", ["wrdata_ac.txt", "wrdata_ac_names.txt"])
def test_read_wrdata_complex_vectors(name):
    frequency, vectors = measure.read_wrdata(CASES / name, ["out", "supply"])
    s = 2j * np.pi * frequency
    assert frequency[0] == pytest.approx(10) and frequency[-1] == pytest.approx(1e4)
    np.testing.assert_allclose(vectors["out"], 1 / (1 + s * 1e-3), rtol=1e-7)
    np.testing.assert_allclose(vectors["supply"], -s * 1e-6 / (1 + s * 1e-3), rtol=1e-7)


def test_read_wrdata_single_scale_without_header(tmp_path):
    time = np.linspace(0, 1, 5)
    path = write_columns(tmp_path / "single.txt", time, 2 * time, 3 * time)
    scale, vectors = measure.read_wrdata(path, ["two", "three"])
    np.testing.assert_array_equal(scale, time)
    np.testing.assert_allclose(vectors["three"], 3 * time)


@pytest.mark.parametrize("case, count", [("wrdata_ac.txt", 3), ("wrdata_ac.txt", 1),
                                         ("wrdata_tran.txt", 1), ("wrdata_tran.txt", 3),
                                         ("wrdata_ac_names.txt", 1)])
def test_read_wrdata_rejects_a_wrong_vector_count(case, count):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / case, [f"vector{index}" for index in range(count)])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5\n garbled output here\n",
    " 0.0 1.0 0.0 2.0\n 1.0 1.5e 1.0 2.5\n",
    " 0.0 1.0 0.0 2.0\n 1.0 nan 1.0 2.5\n",
    " 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0\n",
    " 0.0 1.0 0.0 2.0\n 1.0 1.5 2.0 2.5\n",
    "time v(a) time\n 0.0 1.0 0.0 2.0\n",
    "Error: no such vector v(a)\n",
])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, ["a", "b"])


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


# command line

def test_command_tone(tmp_path):
    time, out, reference = tone_record()
    path = write_columns(tmp_path / "tone.txt", time, out, time, reference)
    result = run_command("tone", path, "--frequency", 20, "--periods", 4)
    assert result.returncode == 0, result.stderr
    assert names(result.stdout) == ["gain_db", "thd_pct", "out_pp_mv"]
    values = figures(result.stdout)
    assert values["gain_db"] == pytest.approx(40.0, abs=1e-3)
    assert values["thd_pct"] == pytest.approx(100 * math.hypot(SECOND, THIRD), abs=2e-3)
    assert values["out_pp_mv"] == pytest.approx(1e3 * tone_peak_to_peak(), rel=1e-4)


def test_command_band(tmp_path):
    frequency = np.logspace(-2, 5, 351)
    response = band_pass(frequency)
    path = write_columns(tmp_path / "band.txt", frequency, response.real, response.imag)
    result = run_command("band", path, "--reference", 20)
    assert result.returncode == 0, result.stderr
    assert names(result.stdout) == ["gain_db", "f_low_hz", "f_high_hz"]
    values = figures(result.stdout)
    assert values["f_low_hz"] == pytest.approx(exact_corner(0.01, 20.0), rel=1e-3)
    assert values["f_high_hz"] == pytest.approx(exact_corner(20.0, 1e5), rel=1e-3)

    source = 0.5j * np.ones_like(frequency)
    output = response * source
    path = write_columns(tmp_path / "band_input.txt", frequency, output.real, output.imag,
                         frequency, source.real, source.imag)
    result = run_command("band", path, "--reference", 20, "--input")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_db"] == pytest.approx(values["gain_db"], abs=1e-4)


@pytest.mark.parametrize("options, expected", [
    ([], ["pm_deg", "ugf_hz"]),
    (["--prefix", "pm"], ["pm_deg", "pm_ugf_hz"]),
    (["--pm-name", "replica_pm"], ["replica_pm_deg", "ugf_hz"]),
    (["--pm-name", "servo_pm", "--ugf-name", "servo_ugf_hz"], ["servo_pm_deg", "servo_ugf_hz"]),
    (["--reference", "100"], ["pm_deg", "ugf_hz"]),
])
def test_command_loop(options, expected):
    result = run_command("loop", CASES / "tian_voltage.txt", CASES / "tian_current.txt", *options)
    assert result.returncode == 0, result.stderr
    assert names(result.stdout) == expected
    values = figures(result.stdout)
    crossing = brentq(lambda f: abs(closed_form_loop(f)) - 1, 1e3, 1e5, xtol=1e-9, rtol=1e-12)
    assert values[expected[0]] == pytest.approx(180 + math.degrees(np.angle(closed_form_loop(crossing))), abs=0.1)
    assert values[expected[1]] == pytest.approx(crossing, rel=2e-3)


def test_command_loop_with_swapped_runs_fails():
    result = run_command("loop", CASES / "tian_current.txt", CASES / "tian_voltage.txt")
    assert result.returncode != 0
    assert result.stdout == "" and result.stderr


def test_command_settle(tmp_path):
    time, out, supply = power_on_record(decay(-1))
    path = write_columns(tmp_path / "settle.txt", time, out, time, supply, time, 0.4 * supply)
    result = run_command("settle", path, "--ramp", RAMP, "--stop", STOP)
    assert result.returncode == 0, result.stderr
    assert names(result.stdout) == ["settle_s", "out_end_mv"]
    values = figures(result.stdout)
    assert values["settle_s"] == pytest.approx(TAU * math.log(0.2 / (WINDOW - OFFSET)), rel=2e-5)
    assert values["out_end_mv"] == pytest.approx(-1e3 * OFFSET, rel=1e-3)


def test_command_settle_refuses_a_single_vector(tmp_path):
    time, out, _ = power_on_record(decay(1))
    result = run_command("settle", write_columns(tmp_path / "out.txt", time, out),
                         "--ramp", RAMP, "--stop", STOP)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("measure settle: ")


def test_command_recover(tmp_path):
    time, out, supply = bridge_record(-0.3)
    path = write_columns(tmp_path / "recover.txt", time, out, time, supply)
    expected = RECOVERY_TAU * math.log(0.3 / WINDOW)
    result = run_command("recover", path, "--start", STEP_START, "--end", STEP_END)
    assert result.returncode == 0, result.stderr
    assert names(result.stdout) == ["recover_s"]
    assert figures(result.stdout)["recover_s"] == pytest.approx(expected, rel=1e-4)

    result = run_command("recover", path, "--start", STEP_START, "--end", STEP_END,
                         "--name", "bridge_recover_s")
    assert result.returncode == 0, result.stderr
    assert names(result.stdout) == ["bridge_recover_s"]


@pytest.mark.parametrize("command", [
    ["tone", "{garbled}", "--frequency", "20", "--periods", "4"],
    ["tone", "{nan}", "--frequency", "20", "--periods", "4"],
    ["tone", "{absent}", "--frequency", "20", "--periods", "4"],
    ["band", "{garbled}", "--reference", "20"],
    ["loop", "{garbled}", "{garbled}"],
    ["loop", "{garbled}", "{garbled}", "--prefix", "bad name"],
    ["tone", "{garbled}"],
    ["settle", "{garbled}", "--ramp", "0.5", "--stop", "3"],
    ["settle", "{nan}", "--ramp", "0.5", "--stop", "3"],
    ["settle", "{absent}", "--ramp", "0.5", "--stop", "3"],
    ["recover", "{garbled}", "--start", "1", "--end", "2"],
    ["recover", "{absent}", "--start", "1", "--end", "2"],
])
def test_command_fails_on_garbage(tmp_path, command):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 1.0 0.0 2.0 0.0 3.0\n Error: simulation interrupted\n")
    nan = write_columns(tmp_path / "nan.txt", np.arange(4.0), np.array([0, np.nan, 1, 2]),
                        np.arange(4.0), np.ones(4))
    paths = {"garbled": garbled, "nan": nan, "absent": tmp_path / "absent.txt"}
    result = run_command(*[part.format(**paths) for part in command])
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


# operating-point log check

def test_op_accepts_a_newton_operating_point():
    result = run_command("op", CASES / "op_diode.log")
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


def test_op_rejects_the_transient_fallback():
    result = run_command("op", CASES / "op_fallback.log")
    assert result.returncode == 1
    assert "Transient op started" in result.stderr


def _op_refuses(tmp_path, lines, expected):
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    result = run_command("op", log)
    assert result.returncode == 1
    assert expected in result.stderr


@pytest.mark.parametrize("line", ["doAnalyses: iteration limit reached",
                                  "run simulation(s) aborted",
                                  "Warning: singular matrix:  check nodes x and y",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-3"])
def test_op_rejects_other_failures(tmp_path, line):
    _op_refuses(tmp_path, (CASES / "op_diode.log").read_text().splitlines() + [line], line.strip())


def test_op_accepts_gmin_stepping_that_completes_after_a_singular_matrix():
    # dynamic gmin stepping met a singular matrix and true gmin stepping then converged
    result = run_command("op", CASES / "op_gmin_after_singular.log")
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


GMIN_AFTER_SINGULAR = (CASES / "op_gmin_after_singular.log").read_text().splitlines()


def test_op_rejects_a_singular_matrix_after_the_stepping_completed(tmp_path):
    _op_refuses(tmp_path, GMIN_AFTER_SINGULAR + ["Warning: singular matrix:  check node late"],
                "check node late")


def test_op_rejects_a_singular_matrix_that_only_another_analysis_resolves(tmp_path):
    # the singular matrix in one analysis, the completed stepping in the next
    cut = next(i for i, line in enumerate(GMIN_AFTER_SINGULAR)
               if "Dynamic gmin stepping failed" in line)
    lines = (GMIN_AFTER_SINGULAR[:cut + 1]
             + ["Doing analysis at TEMP = 0.000000 and TNOM = 27.000000"]
             + GMIN_AFTER_SINGULAR[cut + 1:])
    _op_refuses(tmp_path, lines, "check node xfe.xref.t6")


def test_op_rejects_a_singular_matrix_with_no_stepping_completed(tmp_path):
    _op_refuses(tmp_path, [line for line in GMIN_AFTER_SINGULAR if "completed" not in line],
                "singular matrix")


def test_op_rejects_a_missing_log(tmp_path):
    result = run_command("op", tmp_path / "absent.log")
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_op_rejects_a_file_that_is_not_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_db = 40\n")
    result = run_command("op", log)
    assert result.returncode == 1
    assert "not an ngspice log" in result.stderr
