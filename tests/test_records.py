import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "records.py"
CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "records_channel.json"
sys.path.insert(0, str(SCRIPT.parent))

import records  # noqa: E402
from records import Artefact, Channel, RecordError  # noqa: E402

BASE = dict(vdd=0.8, gain=100.0, f_low=0.2, f_high=400.0, k2=0.0, k3=0.0, headroom=0.1,
            noise_white=1e-14, noise_flicker=1e-13, servo_range=0.05, f_bias=1e-4)


def channel(**changes):
    return Channel(**{**BASE, **changes})


def run_command(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


# channel parameters

def test_channel_from_the_case_file():
    model = records.read_model(CASE)
    assert model.corner == "tt"
    assert model.channel.gain == 106.4
    assert model.channel.f_high == 298.0
    assert model.channel.swing == pytest.approx(0.3)
    whole = json.loads(CASE.read_text())
    assert Channel.from_json(CASE) == model.channel
    assert Channel.from_json(whole) == model.channel
    assert Channel.from_json(whole["channel"]) == model.channel


def test_channel_ignores_other_keys_of_the_file(tmp_path):
    whole = json.loads(CASE.read_text())
    whole["bench"] = {"noise_error_pct": 3.2}
    path = tmp_path / "model.json"
    path.write_text(json.dumps(whole))
    assert records.read_model(path).channel == Channel.from_json(CASE)


def test_channel_accepts_negative_curve_terms():
    result = Channel.from_json({**BASE, "k2": -0.5, "k3": -2.0})
    assert (result.k2, result.k3) == (-0.5, -2.0)


@pytest.mark.parametrize("name", list(BASE))
def test_channel_refuses_a_missing_key(name):
    data = dict(BASE)
    del data[name]
    with pytest.raises(RecordError, match=f"missing {name}"):
        Channel.from_json(data)


def test_channel_refuses_an_unknown_key():
    with pytest.raises(RecordError, match="unknown f_low_hz"):
        Channel.from_json({**BASE, "f_low_hz": 0.2})


@pytest.mark.parametrize("name", list(BASE))
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "0.8", None, True])
def test_channel_refuses_a_value_that_is_not_a_finite_number(name, value):
    with pytest.raises(RecordError, match=name):
        Channel.from_json({**BASE, name: value})


@pytest.mark.parametrize("name", records.POSITIVE)
@pytest.mark.parametrize("value", [0.0, -1e-3])
def test_channel_refuses_a_value_that_must_be_positive(name, value):
    with pytest.raises(RecordError, match=name):
        Channel.from_json({**BASE, name: value})


def test_channel_refuses_swapped_corners_and_a_headroom_without_range():
    with pytest.raises(RecordError, match="f_low"):
        Channel.from_json({**BASE, "f_low": 400.0, "f_high": 0.2})
    with pytest.raises(RecordError, match="headroom"):
        Channel.from_json({**BASE, "headroom": 0.4})


@pytest.mark.parametrize("text", ["", "{\"corner\": \"tt\", \"channel\": {\"vdd\": 0.8,",
                                  "[1, 2]", "{\"corner\": \"tt\"}",
                                  "{\"corner\": \"tt\", \"channel\": [0.8]}",
                                  "{\"corner\": \"tt\", \"channel\": {\"vdd\": NaN}}"])
def test_channel_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(RecordError):
        Channel.from_json(path)


@pytest.mark.parametrize("corner", [None, "", 3, "t t"])
def test_model_refuses_a_bad_corner_name(tmp_path, corner):
    whole = json.loads(CASE.read_text())
    whole["corner"] = corner
    if corner is None:
        del whole["corner"]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(whole))
    with pytest.raises(RecordError, match="corner"):
        records.read_model(path)


def test_model_refuses_a_missing_file(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        records.read_model(tmp_path / "absent.json")


# front end

def step_response(front_end, step, start, duration, rate=2000.0):
    time = np.arange(int(duration * rate)) / rate
    bridge = 0.008 + np.where(time >= start, step, 0.0)
    return time, records.simulate(front_end, bridge, rate)


def test_rate_under_four_times_f_high_is_refused():
    bridge = np.zeros(100)
    with pytest.raises(RecordError, match="rate"):
        records.simulate(channel(f_high=400.0), bridge, 1599.0)
    assert records.simulate(channel(f_high=400.0), bridge, 1600.0).out.size == 100


@pytest.mark.parametrize("step", [1e-3, -1e-3])
def test_small_step_decays_as_a_first_order_high_pass_at_f_low(step):
    front_end = channel(f_low=0.2, servo_range=1.0, f_bias=1e-6)
    time, output = step_response(front_end, step, 0.5, 4.0)
    after = (time >= 0.55) & (time <= 3.5)
    deviation = output.out[after] - 0.4
    assert np.all(np.sign(deviation) == np.sign(step))
    slope, intercept = np.polyfit(time[after] - 0.5, np.log(np.abs(deviation)), 1)
    assert -1 / slope == pytest.approx(1 / (2 * math.pi * 0.2), rel=2e-3)
    assert math.exp(intercept) == pytest.approx(100 * abs(step), rel=2e-3)


def test_sine_at_f_low_comes_out_at_half_power_and_45_degrees_ahead():
    frequency, rate, periods = 0.2, 2000.0, 2
    front_end = channel(f_low=frequency, servo_range=1.0, f_bias=1e-6)
    time = np.arange(int(6 / frequency * rate)) / rate
    bridge = 1e-3 * np.sin(2 * math.pi * frequency * time)
    out = records.simulate(front_end, bridge, rate).out - 0.4
    last = time >= time[-1] + 1 / rate - periods / frequency
    phasor = np.exp(-2j * math.pi * frequency * time[last])
    response = np.sum(out[last] * phasor) / np.sum(bridge[last] * phasor)
    assert abs(response) == pytest.approx(100 / math.sqrt(2), rel=5e-3)
    assert math.degrees(np.angle(response)) == pytest.approx(45.0, abs=0.5)


@pytest.mark.parametrize("f_high", [100.0, 500.0])
def test_sine_at_f_high_comes_out_at_half_power_and_45_degrees_behind(f_high):
    rate, periods = 2000.0, 10
    front_end = channel(f_low=1e-3, f_high=f_high, servo_range=1.0, f_bias=1e-6)
    time = np.arange(int(40 * rate / f_high)) / rate
    bridge = 1e-3 * np.sin(2 * math.pi * f_high * time)
    out = records.simulate(front_end, bridge, rate).out - 0.4
    last = time >= time[-1] + 1 / rate - periods / f_high
    phasor = np.exp(-2j * math.pi * f_high * time[last])
    response = np.sum(out[last] * phasor) / np.sum(bridge[last] * phasor)
    assert abs(response) == pytest.approx(100 / math.sqrt(2), rel=5e-3)
    assert math.degrees(np.angle(response)) == pytest.approx(-45.0, abs=0.5)


@pytest.mark.parametrize("step, f_bias", [(0.05, 0.05), (-0.05, 0.05), (0.05, 0.1), (-0.05, 0.1)])
def test_step_beyond_the_servo_range_holds_out_at_a_rail_until_the_bias_path_decays(step, f_bias):
    front_end = channel(f_low=2.0, servo_range=0.01, f_bias=f_bias)
    time, output = step_response(front_end, step, 1.0, 8.0)
    rail = 0.4 + math.copysign(front_end.swing, step)
    held = np.flatnonzero(output.out == rail)
    leave = time[held[-1]] - 1.0
    expected = math.log(abs(step) / (0.01 + 0.3 / 100)) / (2 * math.pi * f_bias)
    assert leave == pytest.approx(expected, abs=5e-3)
    assert np.all(output.out[(time > 1.3) & (time < 1.0 + expected - 0.01)] == rail)
    assert np.all(output.servo[(time > 1.5) & (time < 1.0 + expected)] == math.copysign(0.01, step))
    assert np.all(np.abs(output.servo) <= 0.01)


def test_step_inside_the_servo_range_does_not_wait_for_the_bias_path():
    front_end = channel(f_low=2.0, servo_range=0.05, f_bias=1e-4)
    time, output = step_response(front_end, 0.02, 1.0, 6.0)
    assert np.max(output.out) == 0.4 + front_end.swing
    recovered = time[np.flatnonzero(np.abs(output.out - 0.4) > 0.06)[-1]] - 1.0
    assert recovered < 1.0


def test_curve_and_saturation_at_out():
    front_end = channel(k2=0.5, k3=2.0, servo_range=1.0, f_bias=1e-6, f_low=1e-4)
    time, output = step_response(front_end, 2e-3, 0.1, 0.3)
    y = 0.2
    assert output.out[-1] - 0.4 == pytest.approx(y + 0.5 * y ** 2 + 2.0 * y ** 3, rel=1e-3)
    time, output = step_response(front_end, -5e-3, 0.1, 0.3)
    assert output.out[-1] == 0.4 - front_end.swing


# noise

NOISE = channel(noise_white=1e-14, noise_flicker=1e-13)


def test_input_noise_density_follows_white_plus_flicker():
    # the flicker part dominates the lowest band and the white part the highest;
    # each band's mean must lie within 10 %
    rate = 200.0
    noise = records.input_noise(NOISE, int(1200 * rate), rate, seed=7)
    frequency, density = signal.welch(noise, fs=rate, nperseg=4096)
    for low, high in [(0.5, 2.0), (2.0, 8.0), (8.0, 30.0), (30.0, 90.0)]:
        band = (frequency >= low) & (frequency < high)
        expected = NOISE.noise_white + NOISE.noise_flicker / frequency[band]
        assert np.mean(density[band] / expected) == pytest.approx(1.0, abs=0.1), (low, high)


def test_input_noise_is_seeded():
    first = records.input_noise(NOISE, 1000, 2000.0, 3)
    np.testing.assert_array_equal(first, records.input_noise(NOISE, 1000, 2000.0, 3))
    assert not np.allclose(first, records.input_noise(NOISE, 1000, 2000.0, 4))
    for seed in [None, 1.5, -1, "3"]:
        with pytest.raises(RecordError, match="seed"):
            records.input_noise(NOISE, 1000, 2000.0, seed)


def test_noise_enters_at_the_bridge():
    rate = 2000.0
    bridge = np.zeros(int(120 * rate))
    out = records.simulate(NOISE, bridge, rate, noise_seed=5).out
    np.testing.assert_array_equal(out, records.simulate(NOISE, bridge, rate, noise_seed=5).out)
    assert np.all(records.simulate(NOISE, bridge, rate).out == 0.4)
    frequency, density = signal.welch(out, fs=rate, nperseg=8192)
    band = (frequency >= 20) & (frequency < 100)
    expected = 100 ** 2 * (NOISE.noise_white + NOISE.noise_flicker / frequency[band])
    expected /= 1 + (frequency[band] / 400.0) ** 2
    assert np.mean(density[band] / expected) == pytest.approx(1.0, abs=0.1)


# synthetic bridge

def test_bridge_record_is_seeded():
    first = records.bridge_record(120, rate=100.0, seed=4)
    again = records.bridge_record(120, rate=100.0, seed=4)
    other = records.bridge_record(120, rate=100.0, seed=5)
    np.testing.assert_array_equal(first.bridge, again.bridge)
    assert first.artefacts == again.artefacts
    assert not np.allclose(first.bridge, other.bridge)


def test_bridge_record_holds_pulse_breathing_and_offset():
    quiet = dict(rate=100.0, wander_rms=0.0, artefacts_per_minute=0.0)
    pulse = records.bridge_record(100, breathing_pp=0.0, **quiet)
    breathing = records.bridge_record(100, pulse_pp=0.0, **quiet)
    assert np.ptp(pulse.bridge) == pytest.approx(1e-3, rel=1e-3)
    assert np.ptp(breathing.bridge) == pytest.approx(0.5e-3, rel=1e-3)
    assert np.mean(pulse.bridge) == pytest.approx(8e-3, abs=1e-6)
    for record, expected in [(pulse, 1.2), (breathing, 0.25)]:
        spectrum = np.abs(np.fft.rfft(record.bridge - np.mean(record.bridge)))
        frequency = np.fft.rfftfreq(record.bridge.size, 1 / 100.0)
        assert frequency[np.argmax(spectrum)] == pytest.approx(expected, abs=0.01)
    assert pulse.artefacts == ()


def test_bridge_wander_stays_below_its_band():
    record = records.bridge_record(1200, rate=20.0, pulse_pp=0.0, breathing_pp=0.0,
                                   artefacts_per_minute=0.0, offset=0.0)
    assert np.std(record.bridge) == pytest.approx(1.5e-3, rel=1e-6)
    spectrum = np.abs(np.fft.rfft(record.bridge))
    frequency = np.fft.rfftfreq(record.bridge.size, 1 / 20.0)
    assert np.max(spectrum[frequency > 0.051]) < 1e-9 * np.max(spectrum)


def test_bridge_wander_falls_as_one_over_f_squared():
    record = records.bridge_record(3600, rate=20.0, seed=1, pulse_pp=0.0, breathing_pp=0.0,
                                   artefacts_per_minute=0.0, offset=0.0)
    power = np.abs(np.fft.rfft(record.bridge)) ** 2
    frequency = np.fft.rfftfreq(record.bridge.size, 1 / 20.0)
    band = (frequency > 0) & (frequency <= 0.05)
    slope = np.polyfit(np.log(frequency[band]), np.log(power[band]), 1)[0]
    assert slope == pytest.approx(-2.0, abs=0.3)


def test_artefacts_follow_their_ranges_and_rate():
    artefacts = []
    for seed in range(4):
        artefacts += records.bridge_record(3600, rate=10.0, seed=seed).artefacts
    assert 0.85 < len(artefacts) / 240 < 1.15
    lasting = [artefact for artefact in artefacts if artefact.lasting]
    assert 0.2 < len(lasting) / len(artefacts) < 0.4
    assert {math.copysign(1, artefact.amplitude) for artefact in artefacts} == {-1, 1}
    for artefact in artefacts:
        size = abs(artefact.amplitude)
        length = artefact.end - artefact.start
        if artefact.lasting:
            assert 10e-3 <= size <= 50e-3 and 0.1 <= length <= 0.5
        else:
            assert 2e-3 <= size <= 30e-3 and 0.1 <= length <= 2.0
        assert 10 <= artefact.start and artefact.end <= 3590


def test_artefacts_are_spaced_and_shifts_stay():
    record = records.bridge_record(1800, rate=100.0, seed=2, pulse_pp=0.0, breathing_pp=0.0,
                                   wander_rms=0.0, offset=0.0)
    assert any(artefact.lasting for artefact in record.artefacts)
    assert any(not artefact.lasting for artefact in record.artefacts)
    level = 0.0
    for first, second in zip(record.artefacts, record.artefacts[1:]):
        assert second.start - first.end >= 10
    for artefact in record.artefacts:
        before = np.interp(artefact.start - 1, record.time, record.bridge)
        after = np.interp(artefact.end + 1, record.time, record.bridge)
        during = record.bridge[(record.time >= artefact.start) & (record.time < artefact.end)]
        assert before == pytest.approx(level, abs=1e-12)
        if artefact.lasting:
            level += artefact.amplitude
        else:
            peak = during[np.argmax(np.abs(during - level))]
            assert peak - level == pytest.approx(artefact.amplitude, rel=0.02)
        assert after == pytest.approx(level, abs=1e-12)


@pytest.mark.parametrize("change", [dict(duration=0.0), dict(duration=math.nan), dict(rate=-1.0),
                                    dict(seed=-2), dict(seed=1.5), dict(pulse_pp=-1e-3),
                                    dict(artefacts_per_minute=math.inf), dict(shift_share=1.5),
                                    dict(offset="8 mV")])
def test_bridge_record_refuses_bad_settings(change):
    with pytest.raises(RecordError):
        records.bridge_record(**{"duration": 60.0, "rate": 100.0, **change})


# spectrum

TONES = (1.2, 3.7)


@pytest.mark.parametrize("amplitudes", [(0.02, 0.01), (0.01, 0.02)])
def test_spectral_peaks_come_largest_first(amplitudes):
    rate = 200.0
    time = np.arange(int(300 * rate)) / rate
    rng = np.random.default_rng(1)
    out = 0.4 + sum(amplitude * np.sin(2 * math.pi * frequency * time)
                    for amplitude, frequency in zip(amplitudes, TONES))
    out += 1e-5 * rng.standard_normal(time.size)
    peaks = records.spectral_peaks(records.output_spectrum(out, rate), count=2)
    expected = sorted(zip(amplitudes, TONES), reverse=True)
    assert len(peaks) == 2
    for peak, (amplitude, frequency) in zip(peaks, expected):
        assert peak.frequency == pytest.approx(frequency, abs=0.01)
        assert peak.rms == pytest.approx(amplitude / math.sqrt(2), rel=0.02)


def test_output_spectrum_integrates_to_the_variance():
    rate = 200.0
    out = 0.4 + 1e-3 * np.random.default_rng(2).standard_normal(int(200 * rate))
    spectrum = records.output_spectrum(out, rate, segment=10.0)
    step = spectrum.frequency[1] - spectrum.frequency[0]
    assert np.sum(spectrum.density) * step == pytest.approx(1e-6, rel=0.03)
    assert spectrum.frequency[-1] == pytest.approx(100.0)


@pytest.mark.parametrize("out", [[], np.full(20000, np.nan), ["0.4"] * 19999 + ["garbled"],
                                 np.full(1000, 0.4), np.zeros((2, 20000))])
def test_output_spectrum_refuses_bad_records(out):
    with pytest.raises(RecordError):
        records.output_spectrum(out, 200.0, segment=10.0)


@pytest.mark.parametrize("spectrum", [
    records.Spectrum(np.arange(100.0), np.ones(99)),
    records.Spectrum(np.arange(100.0), -np.ones(100)),
    records.Spectrum(np.arange(100.0)[::-1], np.ones(100)),
    records.Spectrum(np.arange(100.0), np.full(100, np.nan)),
    records.Spectrum(np.arange(4.0), np.ones(4)),
])
def test_spectral_peaks_refuse_a_garbled_spectrum(spectrum):
    with pytest.raises(RecordError):
        records.spectral_peaks(spectrum)


# distortion

def curve_input(k3, fundamental=0.15):
    # amplitude at the curve's input whose fundamental at OUT is the given one
    roots = np.roots([0.75 * k3, 0, 1, -fundamental])
    return min(root.real for root in roots if abs(root.imag) < 1e-12 and root.real > 0)


@pytest.mark.parametrize("k3", [0.4, -0.4])
def test_thd_of_a_cubic_curve(k3):
    front_end = channel(k3=k3)
    result = records.thd_300(front_end)
    amplitude = curve_input(k3)
    expected = 100 * abs(k3) * amplitude ** 3 / 4 / 0.15
    assert result.hd3_pct == pytest.approx(expected, rel=1e-2)
    assert result.thd_pct == pytest.approx(expected, rel=1e-2)
    assert result.hd2_pct < 1e-3
    gain = 100 * (20 / 0.2) / math.hypot(1, 20 / 0.2) / math.hypot(1, 20 / 400)
    assert result.amplitude == pytest.approx(amplitude / gain, rel=3e-3)
    assert result.swing == 0.3


@pytest.mark.parametrize("k2", [0.2, -0.2])
def test_thd_of_a_square_curve(k2):
    result = records.thd_300(channel(k2=k2))
    assert result.hd2_pct == pytest.approx(100 * abs(k2) * 0.15 / 2, rel=1e-2)
    assert result.thd_pct == pytest.approx(result.hd2_pct, rel=1e-3)
    assert result.hd3_pct < 0.01


@pytest.mark.parametrize("swings", [(0.1, 0.3), (0.3, 0.1)])
def test_thd_curve_keeps_its_order_and_grows_with_the_square_of_the_swing(swings):
    curve = records.thd_curve(channel(k3=0.4), swings)
    assert [point.swing for point in curve] == list(swings)
    by_swing = {point.swing: point.thd_pct for point in curve}
    small, large = curve_input(0.4, 0.05), curve_input(0.4, 0.15)
    expected = (large ** 3 / 0.15) / (small ** 3 / 0.05)
    assert by_swing[0.3] / by_swing[0.1] == pytest.approx(expected, rel=2e-2)


def test_thd_curve_marks_a_swing_beyond_the_rails():
    curve = records.thd_curve(channel(), [0.2, 0.9])
    assert curve[0].thd_pct < 0.01
    assert curve[1] is None


@pytest.mark.parametrize("change", [dict(swing=-0.3), dict(swing=math.nan), dict(frequency=30.0),
                                    dict(rate=1000.0), dict(periods=0), dict(settle=-1.0)])
def test_thd_refuses_bad_settings(change):
    with pytest.raises(RecordError):
        records.distortion(channel(), **change)


def test_thd_curve_refuses_a_missing_or_garbled_list():
    with pytest.raises(RecordError):
        records.thd_curve(channel(), [])
    with pytest.raises(RecordError):
        records.thd_curve(channel(), [0.1, "big"])
    with pytest.raises(RecordError):
        records.thd_curve(channel(), None)


# recovery

RATE = 100.0
TIME = np.arange(int(60 * RATE)) / RATE


def decay_after(time, end, tau, sign=1.0):
    return sign * 0.3 * np.exp(-(time - end) / tau)


def expected_recovery(tau):
    # mean of the next 100 samples of 0.3 exp(-t / tau) falls to 60 mV at the first sample
    factor = np.mean(np.exp(-np.arange(100) / RATE / tau))
    return math.ceil(tau * math.log(0.3 * factor / 0.06) * RATE) / RATE


def two_artefact_record(first_tau, second_tau, sign=1.0):
    deviation = np.zeros_like(TIME)
    for start, end, tau in [(10.0, 11.0, first_tau), (40.0, 41.0, second_tau)]:
        deviation[(TIME >= start) & (TIME < end)] = sign * 0.3
        after = (TIME >= end) & (TIME < end + 20)
        deviation[after] = decay_after(TIME[after], end, tau, sign)
    artefacts = [Artefact(10.0, 11.0, 0.02, False), Artefact(40.0, 41.0, -0.02, False)]
    return 0.4 + deviation, artefacts


@pytest.mark.parametrize("taus", [(0.5, 2.0), (2.0, 0.5)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_recovery_of_each_artefact_and_the_largest(taus, sign):
    out, artefacts = two_artefact_record(*taus, sign)
    result = records.recovery(TIME, out, 0.8, artefacts)
    expected = [expected_recovery(tau) for tau in taus]
    assert list(result.times) == pytest.approx(expected, abs=1.5 / RATE)
    assert result.largest == pytest.approx(max(expected), abs=1.5 / RATE)
    assert result.median == pytest.approx(sum(expected) / 2, abs=1.5 / RATE)
    assert result.never == 0


def test_recovery_that_never_happens_is_reported_as_such():
    out, artefacts = two_artefact_record(0.5, 0.5)
    out[TIME >= 40] = 0.7
    result = records.recovery(TIME, out, 0.8, artefacts)
    assert result.times[0] == pytest.approx(expected_recovery(0.5), abs=1.5 / RATE)
    assert result.times[1] is None
    assert result.largest == math.inf and result.median == math.inf and result.never == 1


def test_recovery_cut_short_by_the_next_artefact_is_never():
    out, artefacts = two_artefact_record(0.5, 0.5)
    out[(TIME >= 11) & (TIME < 40)] = 0.5
    result = records.recovery(TIME, out, 0.8, artefacts)
    assert result.times[0] is None and result.times[1] is not None


def test_recovery_must_stay_inside_the_window():
    out, artefacts = two_artefact_record(0.5, 0.5)
    out[(TIME >= 20) & (TIME < 22)] = 0.7
    result = records.recovery(TIME, out, 0.8, artefacts)
    # a mean over 100 samples is within 60 mV once 20 or fewer of them sit at 300 mV
    assert result.times[0] == pytest.approx(22.0 - 0.2 - 11.0, abs=1.5 / RATE)


@pytest.mark.parametrize("change", ["empty", "nan", "text", "lengths", "uneven", "no_artefacts",
                                    "overlap", "order", "reversed", "outside", "too_close",
                                    "garbled_artefact", "vdd"])
def test_recovery_refuses_bad_input(change):
    out, artefacts = two_artefact_record(0.5, 0.5)
    time, vdd = TIME.copy(), 0.8
    if change == "empty":
        time, out = [], []
    elif change == "nan":
        out[300] = np.nan
    elif change == "text":
        out = list(out[:-1]) + ["garbled"]
    elif change == "lengths":
        out = out[:-1]
    elif change == "uneven":
        time[100:] += 0.003
    elif change == "no_artefacts":
        artefacts = []
    elif change == "overlap":
        artefacts = [Artefact(10.0, 41.5, 0.02, False), artefacts[1]]
    elif change == "order":
        artefacts = artefacts[::-1]
    elif change == "reversed":
        artefacts = [Artefact(11.0, 10.0, 0.02, False), artefacts[1]]
    elif change == "outside":
        artefacts = [artefacts[0], Artefact(40.0, 61.0, 0.02, False)]
    elif change == "too_close":
        artefacts = [artefacts[0], Artefact(40.0, 59.5, 0.02, False)]
    elif change == "garbled_artefact":
        artefacts = [artefacts[0], ("40", "end", 0.02, False)]
    elif change == "vdd":
        vdd = -0.8
    with pytest.raises(RecordError):
        records.recovery(time, out, vdd, artefacts)


# range

def test_fraction_in_range_counts_samples_off_the_rails():
    out = np.concatenate([np.full(250, 0.7), np.full(100, 0.1), np.full(50, 0.1005),
                          np.full(50, 0.6995), np.full(30, 0.1015), np.full(20, 0.6985),
                          np.full(500, 0.4)])
    assert records.fraction_in_range(out, 0.8, 0.1) == pytest.approx(550 / 1000)
    assert records.fraction_in_range(out[::-1], 0.8, 0.1) == pytest.approx(550 / 1000)
    assert records.fraction_in_range(np.full(10, 0.4), 0.8, 0.1) == 1.0
    assert records.fraction_in_range(np.full(10, 0.8), 0.8, 0.1) == 0.0


@pytest.mark.parametrize("arguments", [
    (np.full(10, 0.4), 0.1, 0.8),
    (np.full(10, 0.4), -0.8, 0.1),
    ([], 0.8, 0.1),
    ([0.4, np.nan], 0.8, 0.1),
    ([0.4, "rail"], 0.8, 0.1),
])
def test_fraction_in_range_refuses_bad_input(arguments):
    with pytest.raises(RecordError):
        records.fraction_in_range(*arguments)


# report

def corner_result(corner, thd, times, in_range):
    counted = [math.inf if value is None else value for value in times]
    recovery = records.Recovery(tuple(times), float(np.median(counted)), max(counted),
                                sum(value is None for value in times))
    spectrum = records.Spectrum(np.arange(10) * 0.03, np.ones(10))
    return records.CornerResult(corner, records.Distortion(0.3, 1e-3, thd, thd, 0.0), recovery,
                                in_range, [records.Peak(1.2, 0.026), records.Peak(0.25, 0.018)],
                                spectrum)


RECORD = records.BridgeRecord(np.zeros(1), np.zeros(1),
                              (Artefact(20, 21, 0.01, False), Artefact(90, 90.3, 0.02, True)))


def table_rows(text):
    rows, row = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            row = [line[7:]]
            rows.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:])
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_page_marks_what_misses_its_goal(order):
    results = [corner_result("tt", 0.53, [0.4, 2.5], 0.995),
               corner_result("slow_cold", 1.21, [0.4, None], 0.97)][::order]
    text = records.page(results, RECORD, 10, 2000, 1, "python3 model/records.py a.json",
                        "Revision abc1234, parameters from the model's block simulations.")
    rows = {row[0]: row for row in table_rows(text)}
    assert rows["tt"] == ["tt", "0.530", "1.45", "2.50", "0.9950", "0 of 2"]
    assert rows["slow_cold"] == ["slow_cold", "1.210 (missed)", "never (missed)",
                                 "never (missed)", "0.9700 (missed)", "1 of 2 (missed)"]
    assert rows["1.200"] == ["1.200", "26.000"]
    assert "Revision abc1234" in text and "``python3 model/records.py a.json``" in text


def test_page_without_a_typical_corner_says_so():
    text = records.page([corner_result("fast_hot", 0.4, [3.5, 1.0], 0.999)], RECORD, 10, 2000, 1,
                        "python3 model/records.py a.json", "Revision abc1234.")
    rows = {row[0]: row for row in table_rows(text)}
    assert rows["fast_hot"][2:4] == ["2.25", "3.50 (missed)"]
    assert "No corner named tt" in text
    assert "1.200" not in text


# command line

def test_command_writes_the_page_and_the_plot(tmp_path):
    page_path, plot_path = tmp_path / "records.rst", tmp_path / "spectrum.png"
    result = run_command(CASE, "--minutes", 10, "--out", page_path, "--plot", plot_path,
                         "--run", "Revision abc1234, parameters from the model's block simulations.")
    assert result.returncode == 0, result.stderr
    text = page_path.read_text()
    assert text.startswith("Model records\n=============\n")
    words = " ".join(text.split())
    assert "Revision abc1234, parameters" in words and f"--minutes 10 --out {page_path}" in words
    rows = {row[0]: row for row in table_rows(text)}
    expected = records.thd_300(records.read_model(CASE).channel).thd_pct
    assert float(rows["tt"][1].split()[0]) == pytest.approx(expected, abs=1e-3)
    assert float(rows["tt"][4].split()[0]) <= 1
    peaks = [float(key) for key in rows if key[0].isdigit()]
    assert any(abs(frequency - 1.2) < 0.02 for frequency in peaks)
    assert any(abs(frequency - 0.25) < 0.02 for frequency in peaks)
    picture = plot_path.read_bytes()
    assert picture.startswith(b"\x89PNG") and len(picture) < 60_000


@pytest.mark.parametrize("change", ["absent", "garbled", "missing_key", "short", "empty_run",
                                    "same_corner", "slow_rate"])
def test_command_refuses_bad_runs(tmp_path, capsys, change):
    page_path = tmp_path / "records.rst"
    models, minutes, run, extra = [CASE], 10, "Revision abc1234.", []
    if change == "absent":
        models = [tmp_path / "absent.json"]
    elif change == "garbled":
        models = [tmp_path / "garbled.json"]
        models[0].write_text("{\"corner\": \"tt\", \"channel\": {\"vdd\": 0.8, oops}")
    elif change == "missing_key":
        whole = json.loads(CASE.read_text())
        del whole["channel"]["f_bias"]
        models = [tmp_path / "model.json"]
        models[0].write_text(json.dumps(whole))
    elif change == "short":
        minutes = 5
    elif change == "empty_run":
        run = " "
    elif change == "same_corner":
        models = [CASE, CASE]
    elif change == "slow_rate":
        extra = ["--rate", 1000]
    arguments = [*models, "--minutes", minutes, "--out", page_path, "--run", run, *extra]
    assert records.main([str(argument) for argument in arguments]) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and printed.err.startswith("records: ")
    assert not page_path.exists()
