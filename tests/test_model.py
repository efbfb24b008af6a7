import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import bench  # noqa: E402
import ember_model as model  # noqa: E402
from ember_model import ModelError, Spectrum, TwoPole  # noqa: E402

Q = model.ELECTRON


def front_end(**changes):
    values = dict(
        temperature_c=27.0, vdd=0.8,
        c_in_p=29e-12, c_in_n=29e-12, c_f_p=0.29e-12, c_f_n=0.29e-12,
        c_total_p=29.29e-12, c_total_n=29.29e-12,
        gain_p=1e9 + 0j, gain_n=1e9 + 0j,
        open_loop=two_pole(2000, 10, 1e5), gm1=1e-7,
        ota_noise=Spectrum(1e-12, 0), input_noise_p=Spectrum(0, 0), input_noise_n=Spectrum(0, 0),
        vref_noise=Spectrum(0, 0),
        servo_sense_gm=1e-11, servo_correction_gm=4e-9, servo_correction_max=1e-9, c_state=40e-12,
        input_conductance_n=1e-12,
        distortion_levels=(0.15, 0.0, 1e-6), distortion_amplitude=0.15,
    )
    values.update(changes)
    return model.FrontEnd(**values)


def two_pole(a0, first_hz, second_hz):
    p1, p2 = 2 * math.pi * first_hz, 2 * math.pi * second_hz
    return TwoPole(a0, 1 / p1 + 1 / p2, 1 / (p1 * p2))


def bridge_only(end):
    return 4 * model.BOLTZMANN * (end.temperature_c + 273.15) * model.BRIDGE_ARM * (150 - 0.5)


# densities

def test_white_and_flicker_integrals():
    assert Spectrum(2e-12, 0).integral(0.5, 150) == pytest.approx(2e-12 * 149.5, rel=1e-12)
    assert Spectrum(0, 3e-12).integral(0.5, 150) == pytest.approx(3e-12 * math.log(300), rel=1e-12)
    assert Spectrum(4e-30, 0).integral_over_f2(0.5, 150) == pytest.approx(4e-30 * (2 - 1 / 150), rel=1e-12)
    assert Spectrum(0, 1e-30).integral_over_f2(1, 2) == pytest.approx(1e-30 * (1 - 0.25) / 2, rel=1e-12)


def test_spectrum_fit_recovers_white_and_flicker():
    frequency = np.logspace(np.log10(0.5), np.log10(150), 30)
    fitted = model.fit_spectrum(frequency, 1e-12 + 5e-12 / frequency)
    assert fitted.white == pytest.approx(1e-12, rel=1e-6)
    assert fitted.flicker == pytest.approx(5e-12, rel=1e-6)
    assert model.fit_error(fitted, frequency, 1e-12 + 5e-12 / frequency) < 1e-6


def test_spectrum_fit_of_pure_white_has_no_flicker():
    frequency = np.logspace(0, 2, 20)
    fitted = model.fit_spectrum(frequency, np.full(20, 3e-15))
    assert fitted.white == pytest.approx(3e-15, rel=1e-9)
    assert fitted.flicker == pytest.approx(0, abs=1e-24)


@pytest.mark.parametrize("frequency, density", [
    ([1, 2, 3], [1, 2]),
    ([1, 2, -3], [1, 2, 3]),
    ([1, 2, 3], [1, 0, 3]),
    ([1, 2, 3], [1, float("nan"), 3]),
    (["a", 2, 3], [1, 2, 3]),
    ([1], [1]),
])
def test_spectrum_fit_refuses_bad_input(frequency, density):
    with pytest.raises(ModelError):
        model.fit_spectrum(frequency, density)


# noise of the front end

def test_integrated_noise_of_a_known_white_density():
    end = front_end(c_total_n=2 * 29e-12)
    expected = 4 * 1e-12 * 149.5 + bridge_only(end)
    assert end.input_noise() == pytest.approx(math.sqrt(expected), rel=1e-9)
    assert end.input_noise() > 1.9 * front_end().input_noise()


def test_input_current_noise_falls_with_the_input_capacitor():
    current = Spectrum(2 * Q * 1e-12, 0)
    end = front_end(ota_noise=Spectrum(0, 0), input_noise_n=current)
    expected = 2 * Q * 1e-12 * (2 - 1 / 150) / (2 * math.pi * 29e-12) ** 2
    assert end.noise_parts()["input_n"] == pytest.approx(expected, rel=1e-9)
    doubled = front_end(ota_noise=Spectrum(0, 0), input_noise_n=current, c_in_n=58e-12)
    assert doubled.noise_parts()["input_n"] == pytest.approx(expected / 4, rel=1e-9)


def test_noise_density_integrates_to_the_parts():
    end = front_end(ota_noise=Spectrum(1e-13, 2e-12), input_noise_p=Spectrum(1e-31, 1e-32),
                    vref_noise=Spectrum(1e-14, 0))
    frequency = np.logspace(np.log10(0.5), np.log10(150), 20001)
    density = end.noise_density(frequency)
    numeric = np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency))
    assert numeric == pytest.approx(sum(end.noise_parts().values()), rel=1e-4)


def test_shot_density_counts_magnitudes():
    assert model.shot_density([1e-12, -2e-12]) == pytest.approx(2 * Q * 3e-12, rel=1e-12)
    assert model.shot_density([-1e-12, 2e-12]) == model.shot_density([2e-12, -1e-12])


# gain, corners and margins

def test_gain_is_the_capacitor_ratio_for_a_large_open_loop_gain():
    end = front_end(c_total_p=29.29e-12, c_total_n=29.29e-12)
    assert abs(end.closed_loop_gain()) == pytest.approx(100, rel=1e-6)


def test_finite_loop_gain_lowers_the_gain():
    end = front_end(gain_p=1010 + 0j, gain_n=1010 + 0j)
    loop = 1010 * end.beta
    assert abs(end.closed_loop_gain()) == pytest.approx(100 * loop / (1 + loop), rel=1e-9)


def test_an_input_that_drives_nothing_halves_the_gain():
    end = front_end(gain_p=0j)
    assert end.gain_db() == pytest.approx(20 * math.log10(50), abs=1e-6)


def test_servo_crossing_follows_its_capacitor_and_the_noise_gain():
    end = front_end()
    assert front_end(c_state=80e-12).servo_crossing() == pytest.approx(end.servo_crossing() / 2, rel=1e-12)
    assert front_end(c_f_n=0.58e-12).servo_crossing() == pytest.approx(end.servo_crossing() / 2, rel=1e-12)
    expected = 1e-11 * 4e-9 * (29.29 / 0.29) / (2 * math.pi * 40e-12 * 1e-7)
    assert end.servo_crossing() == pytest.approx(expected, rel=1e-12)


def test_bias_corner_moves_with_the_input_capacitance():
    channel = front_end().channel()
    doubled = front_end(c_total_n=2 * 29.29e-12).channel()
    assert doubled["f_bias"] == pytest.approx(channel["f_bias"] / 2, rel=1e-12)


def test_upper_corner_is_beta_times_gbw_for_a_distant_second_pole():
    gain = two_pole(1e4, 10, 1e8)
    assert model.upper_corner(gain, 0.01) == pytest.approx(10 * (1 + 0.01 * 1e4), rel=2e-3)
    assert model.upper_corner(gain, 0.02) == pytest.approx(10 * (1 + 0.02 * 1e4), rel=2e-3)


def numeric_margin(gain, beta):
    frequency = np.logspace(-2, 9, 200001)
    loop = beta * gain.response(frequency)
    index = np.flatnonzero(np.abs(loop) < 1)[0]
    return 180 + math.degrees(np.unwrap(np.angle(loop))[index])


@pytest.mark.parametrize("second_hz", [2e3, 1e4, 1e5])
def test_phase_margin_matches_the_bode_reading(second_hz):
    gain = two_pole(2000, 10, second_hz)
    assert model.phase_margin(gain, 0.01) == pytest.approx(numeric_margin(gain, 0.01), abs=0.05)


def test_a_right_half_plane_pole_gives_a_negative_margin():
    stable = two_pole(2000, 10, 1e5)
    flipped = TwoPole(stable.a0, -stable.a1, stable.a2)
    assert model.phase_margin(stable, 0.01) > 55
    assert model.phase_margin(flipped, 0.01) < -55
    assert model.phase_margin(TwoPole(2000, 1e-3, -1e-9), 0.01) == -90
    assert model.phase_margin(TwoPole(2000, -1e-3, 0), 0.01) == -90
    with pytest.raises(ModelError):
        model.upper_corner(flipped, 0.01)


def test_two_pole_fit_recovers_the_poles():
    gain = two_pole(3000, 15, 5e4)
    frequency = np.logspace(-1, 6, 71)
    fitted = model.fit_two_pole(frequency, gain.response(frequency), 0.01)
    assert fitted.a0 == pytest.approx(3000, rel=1e-3)
    assert fitted.a1 == pytest.approx(gain.a1, rel=1e-3)
    assert fitted.a2 == pytest.approx(gain.a2, rel=1e-2)


def test_two_pole_fit_refuses_an_inverted_gain():
    frequency = np.logspace(-1, 6, 71)
    with pytest.raises(ModelError):
        model.fit_two_pole(frequency, -two_pole(3000, 15, 5e4).response(frequency), 0.01)


# input balance

def test_balance_finds_the_crossing_in_either_direction():
    level = np.linspace(-0.1, 0.02, 13)
    network = 1e-12 * (level + 0.043) / 0.01
    well = np.zeros_like(level)
    assert model.balance(level, network, well) == pytest.approx(-0.043, abs=1e-12)
    assert model.balance(level, -network, well) == pytest.approx(-0.043, abs=1e-12)
    assert model.balance(level, well, network) == pytest.approx(-0.043, abs=1e-12)


def test_balance_refuses_no_crossing_and_two():
    level = np.linspace(-0.1, 0.02, 13)
    with pytest.raises(ModelError):
        model.balance(level, np.ones_like(level), np.zeros_like(level))
    with pytest.raises(ModelError):
        model.balance(level, np.cos(60 * level), np.zeros_like(level))
    with pytest.raises(ModelError):
        model.balance(level[::-1], level, np.zeros_like(level))


# distortion

def test_harmonic_levels_of_a_known_signal():
    time = np.linspace(0, 0.3, 30001)
    signal = 0.15 * np.sin(2 * np.pi * 20 * time) + 3e-6 * np.sin(4 * np.pi * 20 * time) \
        + 1e-6 * np.cos(6 * np.pi * 20 * time)
    levels = model.harmonic_levels(time, signal, 20, 4)
    assert levels[0] == pytest.approx(0.15, rel=1e-5)
    assert levels[1] == pytest.approx(3e-6, rel=1e-3)
    assert levels[2] == pytest.approx(1e-6, rel=1e-3)


def test_harmonic_levels_refuse_a_short_record():
    time = np.linspace(0, 0.1, 1001)
    with pytest.raises(ModelError):
        model.harmonic_levels(time, np.sin(2 * np.pi * 20 * time), 20, 4)


def test_distortion_coefficients_reproduce_the_input_error():
    end = front_end(distortion_levels=(0.15, 2e-6, 1e-6))
    k2, k3 = end.distortion()
    amplitude = 0.15
    assert k2 * amplitude / 2 == pytest.approx(end.noise_gain * 2e-6 / 0.15, rel=1e-12)
    assert k3 * amplitude**2 / 4 == pytest.approx(end.noise_gain * 1e-6 / 0.15, rel=1e-12)
    assert end.thd(0.3) == pytest.approx(end.noise_gain * math.hypot(2e-6, 1e-6) / 0.15, rel=1e-12)
    assert end.thd(0.15) < end.thd(0.3)


# mismatch

def test_yield_counts_the_gain_the_output_and_the_servo_range():
    spread = model.Spread
    assert model.yield_estimate(spread(40, 0.01), spread(0, 1e-4), spread(0, 1e-3), 0.2) == 1.0
    assert model.yield_estimate(spread(38.5, 0.01), spread(0, 1e-4), spread(0, 1e-3), 0.2) == 0.0
    assert model.yield_estimate(spread(41.5, 0.01), spread(0, 1e-4), spread(0, 1e-3), 0.2) == 0.0
    assert model.yield_estimate(spread(40, 0.01), spread(0.07, 1e-4), spread(0, 1e-3), 0.2) == 0.0
    assert model.yield_estimate(spread(40, 0.01), spread(-0.07, 1e-4), spread(0, 1e-3), 0.2) == 0.0
    assert model.yield_estimate(spread(40, 0.01), spread(0, 1e-4), spread(-0.25, 1e-3), 0.2) == 0.0
    half = model.yield_estimate(spread(39, 0.3), spread(0, 1e-4), spread(0, 1e-3), 0.2, samples=20000)
    assert half == pytest.approx(0.5, abs=0.02)


def test_yield_falls_as_a_spread_grows_in_both_orders():
    spread = model.Spread
    narrow = model.yield_estimate(spread(40, 0.2), spread(0, 0.02), spread(0, 0.05), 0.2)
    assert model.yield_estimate(spread(40, 0.2), spread(0, 0.04), spread(0, 0.05), 0.2) < narrow
    assert model.yield_estimate(spread(40, 0.2), spread(0, 0.02), spread(0, 0.15), 0.2) < narrow
    assert model.yield_estimate(spread(40, 0.2), spread(0, 0.02), spread(0, 0.05), 0.1) < narrow
    with pytest.raises(ModelError):
        model.yield_estimate(spread(40, 0.2), spread(0, 0.02), spread(0, 0.05), 0)


def test_spread_needs_samples():
    assert model.spread([1, 2, 3], "x").sigma == pytest.approx(1.0)
    with pytest.raises(ModelError):
        model.spread([1, 2], "x")


# bench helpers

def test_frequency_interpolation_and_slope():
    frequency = np.logspace(0, 2, 21)
    response = frequency * (1 + 1j)
    assert bench.at_frequency(frequency, response, 10).real == pytest.approx(10, rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.at_frequency(frequency, response, 1000)
    levels = np.linspace(0, 1, 11)
    assert bench.slope_at(levels, 3 * levels, 0.55) == pytest.approx(3)


def test_junction_current_follows_an_exponential():
    levels = np.array([-0.1, -0.06, -0.03, 0.0])
    currents = 1e-15 * np.exp(-levels / 0.026)
    assert bench.junction_current(-0.045, levels, currents) == pytest.approx(1e-15 * math.exp(0.045 / 0.026), rel=1e-9)
    assert bench.junction_current(-0.045, levels, -currents) == pytest.approx(-1e-15 * math.exp(0.045 / 0.026), rel=1e-9)
    mixed = np.array([2e-15, 1e-15, -1e-15, -3e-15])
    assert bench.junction_current(-0.045, levels, mixed) == pytest.approx(0.0, abs=1e-20)


def test_result_reads_printed_figures(tmp_path):
    result = bench.Result(tmp_path, "c_state = 4.0e-11\nnoise garbage\nbad = x\n")
    assert result.value("c_state") == pytest.approx(4e-11)
    with pytest.raises(bench.BenchError):
        result.value("bad")
    with pytest.raises(bench.BenchError):
        result.value("missing")


def test_a_failing_deck_fails_the_block(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    blocks = bench.Blocks(tmp_path / "run", header, netlist)
    good = "* good\n.include header.spice\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet i1 = -i(v1)\necho \"i1 = $&i1\"\n.endc\n.end\n"
    assert blocks.run("good.sp", text=good).value("i1") == pytest.approx(1e-3)
    bad = "* bad\n.include header.spice\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(bench.BenchError):
        blocks.run("bad.sp", text=bad)


def test_front_end_record_keeps_every_field():
    end = front_end()
    assert {field.name for field in dataclasses.fields(end)} == set(end.as_dict())
    assert end.as_dict()["gain_p"] == [1e9, 0.0]
