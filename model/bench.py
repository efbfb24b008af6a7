#!/usr/bin/env python3
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

from ember_model import (FrontEnd, ModelError, SIGNAL_HZ, Spectrum, balance,  # noqa: E402
                         fit_spectrum, fit_two_pole, harmonic_levels, shot_density, spread,
                         yield_estimate)
from measure import MeasurementError, op_log_problems, read_wrdata  # noqa: E402

BLOCKS = ROOT / "model" / "blocks"
NOISE_BENCH = ROOT / "benches" / "noise.sp"
YIELD_CORNER = "slow_cold"
SAMPLE_SEEDS = range(101, 121)
SWING_AMPLITUDE = 0.15
FB_SHIFTS = (-0.1, -0.075, -0.05, -0.025, 0.0, 0.025)
SPICE_ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                          r"no such vector|unable to open input file|undefined parameter|"
                          r"warning from checkvalid|warning: (upper|lower) limit|ic on non-existent node")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")


class BenchError(RuntimeError):
    pass


class Blocks:
    """Runs the block decks of model/blocks in folders of their own under the bench's run folder,
    each through the header and netlist that signoff wrote for this corner."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)

    def run(self, deck, name=None, seed=None, conditions=None, text=None):
        folder = self.folder / "blocks" / (name or Path(deck).stem)
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / "header.spice").symlink_to(self.header)
        (folder / "cells.spice").symlink_to(self.netlist)
        (folder / "seed.spice").write_text(f".option seed={seed}\n" if seed else "* nominal models\n")
        (folder / "sample.spice").write_text(".param mc_mm_switch=1\n" if seed else "* no mismatch\n")
        (folder / "conditions.spice").write_text(
            "".join(f".param {key}={value:.9g}\n" for key, value in (conditions or {}).items()) or "*\n")
        for include in BLOCKS.glob("*.inc"):
            shutil.copy(include, folder)
        target = folder / Path(deck).name
        if text is None:
            shutil.copy(BLOCKS / deck, target)
        else:
            target.write_text(text)
        done = subprocess.run(["ngspice", "-b", target.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        problems = [line.strip() for line in log.splitlines() if SPICE_ERRORS.search(line)]
        problems += op_log_problems(log)
        if done.returncode or problems:
            reason = problems[0] if problems else f"exit code {done.returncode}"
            raise BenchError(f"{folder.relative_to(self.folder)}: {reason}")
        return Result(folder, log)


class Result:
    def __init__(self, folder, log):
        self.folder = folder
        self.log = log
        self.values = {}
        for line in log.splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    self.values[match[1].lower()] = float(match[2])
                except ValueError:
                    pass

    def value(self, name):
        if name not in self.values or not math.isfinite(self.values[name]):
            raise BenchError(f"{self.folder.name}: printed no {name}")
        return self.values[name]

    def data(self, file, names):
        return read_wrdata(self.folder / file, names)


def at_frequency(frequency, response, target):
    """Complex response at one frequency, interpolated on a logarithmic axis."""
    position = np.log10(frequency)
    where = math.log10(target)
    if not position[0] <= where <= position[-1]:
        raise BenchError(f"{target:g} Hz lies outside the sweep")
    return complex(np.interp(where, position, response.real), np.interp(where, position, response.imag))


def slope_at(levels, values, level):
    index = int(np.clip(np.searchsorted(levels, level), 1, len(levels) - 1))
    return (values[index] - values[index - 1]) / (levels[index] - levels[index - 1])


def junction_current(level, levels, currents):
    """A junction current between the levels of a sweep: in its logarithm where it keeps one sign,
    since it is near-exponential, else linearly."""
    currents = np.asarray(currents, dtype=float)
    if np.all(currents > 0) or np.all(currents < 0):
        return float(np.sign(currents[0]) * np.exp(np.interp(level, levels, np.log(np.abs(currents)))))
    return float(np.interp(level, levels, currents))


def noise_at_level(blocks_result, side, level):
    """The network's current noise into one input at its DC level, interpolated in the log of the
    density between the levels of the sweep."""
    spectra = []
    for shift in FB_SHIFTS:
        frequency, vectors = blocks_result.data(f"fb_noise_{side}_{shift:g}", ["noise"])
        spectra.append(vectors["noise"] ** 2)
    spectra = np.array(spectra)
    if not FB_SHIFTS[0] <= level <= FB_SHIFTS[-1]:
        raise BenchError(f"the {side} balance at {1e3 * level:.1f} mV lies outside the noise levels")
    density = np.exp([np.interp(level, FB_SHIFTS, np.log(column)) for column in spectra.T])
    return fit_spectrum(frequency, density)


def measure_ota(blocks):
    ota = blocks.run("ota.sp")
    frequency, inn = ota.data("ota_inn.dat", ["out", "inn", "current"])
    _, inp = ota.data("ota_inp.dat", ["out", "inp", "current"])
    _, d2 = ota.data("ota_d2.dat", ["out"])
    _, common = ota.data("ota_common.dat", ["current_p", "current_n"])
    gain_n = -inn["out"] / inn["inn"]
    gain_p = inp["out"] / inp["inp"]
    omega = 2 * math.pi * SIGNAL_HZ
    noise_frequency, noise = ota.data("ota_noise.dat", ["density"])
    rows = [line.split()[1:] for line in ota.log.splitlines() if line.startswith("well:")]
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise BenchError("ota: a well line is not five numbers") from None
    if table.ndim != 2 or table.shape[1] != 5 or len(table) < 5:
        raise BenchError(f"ota: {len(rows)} well lines, not a sweep of five columns")
    levels = table[:, 0]
    wells = dict(zip(("p_source", "p_drain", "n_source", "n_drain"), table[:, 1:].T))
    wells["inp"] = wells["p_source"] + wells["p_drain"]
    wells["inn"] = wells["n_source"] + wells["n_drain"]
    return {
        "result": ota,
        "frequency": frequency,
        "gain_n": gain_n,
        "gain_p": gain_p,
        "gain_n20": at_frequency(frequency, gain_n, SIGNAL_HZ),
        "gain_p20": at_frequency(frequency, gain_p, SIGNAL_HZ),
        "gm1": abs(at_frequency(frequency, gain_n, SIGNAL_HZ) / at_frequency(frequency, d2["out"], SIGNAL_HZ)),
        "c_core_p": abs(common["current_p"][0].imag) / omega,
        "c_core_n": abs(common["current_n"][0].imag) / omega,
        "noise": fit_spectrum(noise_frequency, noise["density"] ** 2),
        "levels": levels,
        "wells": wells,
    }


def measure_network(blocks):
    fb = blocks.run("fb.sp")
    levels, inp = fb.data("fb_inp.dat", ["current", "diode"])
    _, inn = fb.data("fb_inn.dat", ["current", "diode"])
    return {"result": fb, "levels": levels, "p": inp, "n": inn,
            **{name: abs(fb.value(name)) for name in
               ("c_inp_total", "c_inn_total", "c_in_p", "c_in_n", "c_f_p", "c_f_n")}}


def measure_servo(blocks, d_level, seed=None, name=None):
    servo = blocks.run("servo.sp", name=name, seed=seed, conditions={"d_level": d_level})
    states, correction = servo.data("servo_correction.dat", ["d1", "d2"])
    senses, sense = servo.data("servo_sense.dat", ["state"])
    middle = (states[0] + states[-1]) / 2
    difference = correction["d2"] - correction["d1"]
    crossing = balance(senses, sense["state"], np.zeros_like(senses))
    return {
        "correction_gm": slope_at(states, difference, middle),
        "correction_max": (difference.max() - difference.min()) / 2,
        "state_limit": min(servo.value("state_high") - middle, middle - servo.value("state_low")),
        "sense_gm": slope_at(senses, sense["state"], crossing),
        "offset": crossing - (senses[0] + senses[-1]) / 2,
        "c_state": abs(servo.value("c_state")),
    }


def distortion_levels(blocks):
    """OUT's fundamental and the harmonics of the input error that the inverter needs for it."""
    inverter = blocks.run("inverter.sp")
    time, vectors = inverter.data("inverter.dat", ["out", "error"])
    fundamental = harmonic_levels(time, vectors["out"], SIGNAL_HZ, 4)[0]
    error = harmonic_levels(time, vectors["error"], SIGNAL_HZ, 4)
    return (float(fundamental), *(float(level) for level in error[1:]))


def transistor_noise(blocks):
    """The noise bench itself, as signoff runs it, for the figure that the model is held to."""
    lines = NOISE_BENCH.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    text = "\n".join([lines[0], ".include seed.spice", ".include header.spice", ".include sample.spice",
                      ".include cells.spice", *body, ".end", ""])
    noise = blocks.run("noise.sp", name="transistors", text=text)
    return noise.value("irn_uv") * 1e-6


def front_end(environment, blocks):
    ota = measure_ota(blocks)
    network = measure_network(blocks)
    levels = ota["levels"]
    swept = network["levels"] - float(environment["SIGNOFF_VDD"]) / 2
    if levels[0] < swept[0] - 1e-9 or levels[-1] > swept[-1] + 1e-9:
        raise BenchError("the network's sweep does not cover the wells' levels")

    # input levels where the network's current balances the wells'
    sides = {}
    for side, well in (("p", "inp"), ("n", "inn")):
        network_current = np.interp(levels, swept, network[side]["current"])
        well_current = ota["wells"][well]
        level = balance(levels, network_current, well_current)
        junctions = [junction_current(level, levels, ota["wells"][f"{side}_{part}"]) for part in ("source", "drain")]
        current_noise = noise_at_level(network["result"], well, level)
        sides[side] = {
            "level": level,
            "junction_current": sum(abs(current) for current in junctions),
            "noise": Spectrum(current_noise.white + shot_density(junctions), current_noise.flicker),
            "conductance": slope_at(levels, network_current + well_current, level),
        }

    ref = blocks.run("ref.sp")
    ref_frequency, ref_noise = ref.data("ref_noise.dat", ["density"])
    d_level = (ota["result"].value("d1_v") + ota["result"].value("d2_v")) / 2
    servo = measure_servo(blocks, d_level)

    c_total_p = network["c_inp_total"] + ota["c_core_p"]
    c_total_n = network["c_inn_total"] + ota["c_core_n"]
    model = FrontEnd(
        temperature_c=float(environment["SIGNOFF_TEMP"]),
        vdd=float(environment["SIGNOFF_VDD"]),
        c_in_p=network["c_in_p"], c_in_n=network["c_in_n"],
        c_f_p=network["c_f_p"], c_f_n=network["c_f_n"],
        c_total_p=c_total_p, c_total_n=c_total_n,
        gain_p=ota["gain_p20"], gain_n=ota["gain_n20"],
        open_loop=fit_two_pole(ota["frequency"], ota["gain_n"], network["c_f_n"] / c_total_n),
        gm1=ota["gm1"],
        ota_noise=ota["noise"],
        input_noise_p=sides["p"]["noise"], input_noise_n=sides["n"]["noise"],
        vref_noise=fit_spectrum(ref_frequency, ref_noise["density"] ** 2),
        servo_sense_gm=servo["sense_gm"], servo_correction_gm=servo["correction_gm"],
        servo_correction_max=servo["correction_max"], c_state=servo["c_state"],
        input_conductance_n=abs(sides["n"]["conductance"]),
        distortion_levels=(), distortion_amplitude=SWING_AMPLITUDE,
    )
    extra = {"vin_p_mv": 1e3 * sides["p"]["level"], "vin_n_mv": 1e3 * sides["n"]["level"],
             "junction_fa": 1e15 * (sides["p"]["junction_current"] + sides["n"]["junction_current"]),
             "out_error_mv": ota["result"].value("out_error_mv"),
             "state_mv": ota["result"].value("state_mv"),
             "servo_offset_mv": 1e3 * servo["offset"], "d_level": d_level,
             "state_limit": servo["state_limit"]}
    return model, extra


def mismatch(blocks, model):
    """Spreads of the gain, of OUT's DC and of the servo's state over fixed seeds."""
    gains, errors, states = [], [], []
    for seed in SAMPLE_SEEDS:
        sample = blocks.run("ota_sample.sp", name=f"ota_sample_{seed}", seed=seed)
        _, inn = sample.data("sample_inn.dat", ["out", "inn"])
        _, inp = sample.data("sample_inp.dat", ["out", "inp"])
        gain_n = complex(-inn["out"][0] / inn["inn"][0])
        gain_p = complex(inp["out"][0] / inp["inp"][0])
        gains.append(dataclasses.replace(model, gain_p=gain_p, gain_n=gain_n).gain_db())
        errors.append(sample.value("out_error_mv") * 1e-3)
        states.append(sample.value("state_mv") * 1e-3)
    return spread(gains, "gain"), spread(errors, "output error"), spread(states, "servo state")


def main():
    environment = os.environ
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        blocks = Blocks(folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
        corner = environment["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model bench: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 1
    try:
        model, extra = front_end(environment, blocks)
        transistors = transistor_noise(blocks)
        irn = model.input_noise()
        figures = {
            "irn_model_uv": 1e6 * irn,
            "irn_transistor_uv": 1e6 * transistors,
            "noise_error_pct": 100 * abs(irn - transistors) / transistors,
            "gain_db": model.gain_db(),
            "f_low_hz": model.servo_crossing(),
            "pm_deg": model.phase_margin(),
            "servo_range_mv": 1e3 * model.servo_range(),
            **{name: value for name, value in extra.items() if name not in ("d_level", "state_limit")},
        }
        # an unstable loop has neither an upper corner nor a distortion, and the inverter would
        # ring for the whole record
        stable = figures["pm_deg"] > 0
        if stable:
            model = dataclasses.replace(model, distortion_levels=distortion_levels(blocks))
            figures["f_high_hz"] = model.f_high()
            figures["thd_pct"] = 100 * model.thd(0.3)
        else:
            print("model bench: the main loop is unstable in the model, so f_high_hz, thd_pct and "
                  "the yield are not given and neither the inverter nor the samples are run",
                  file=sys.stderr)
        spreads = None
        if corner == YIELD_CORNER and stable:
            gain, error, state = mismatch(blocks, model)
            spreads = {"gain_db": vars(gain), "out_error": vars(error), "servo_state": vars(state),
                       "state_limit": extra["state_limit"]}
            figures["gain_sigma_db"] = gain.sigma
            figures["out_dc_sigma_mv"] = 1e3 * error.sigma
            figures["state_sigma_mv"] = 1e3 * state.sigma
            figures["yield"] = yield_estimate(gain, error, state, extra["state_limit"])
        parts = {name: 1e6 * math.sqrt(value) for name, value in model.noise_parts().items()}
    except (BenchError, ModelError, MeasurementError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model bench: {name} is not finite", file=sys.stderr)
            return 1
    record = {
        "corner": corner,
        "temperature_c": model.temperature_c,
        "vdd": model.vdd,
        "figures": figures,
        "noise_parts_uv": parts,
        "thd_curve": [[swing, 100 * model.thd(swing / 1e3)] for swing in range(50, 401, 25)] if stable else [],
        "channel": model.channel() if stable else None,
        "spreads": spreads,
        "parameters": model.as_dict(),
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
