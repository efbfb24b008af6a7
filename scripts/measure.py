#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline

SAMPLES_PER_PERIOD = 256
MINIMUM_SAMPLES_PER_PERIOD = 20
HARMONICS = range(2, 10)
HALF_POWER_DB = 10 * math.log10(2)
REFERENCE_SECONDS = 1.0
MINIMUM_REFERENCE_SAMPLES = 5


class MeasurementError(ValueError):
    pass


class Tone(NamedTuple):
    signal: complex
    reference: complex
    gain_db: float
    peak_to_peak: float
    thd_pct: float


class Band(NamedTuple):
    gain_db: float
    low: float
    high: float


class Margins(NamedTuple):
    unity_gain_frequency: float
    phase_margin: float


class Settling(NamedTuple):
    settle_time: float
    final_offset: float


# input checks

def _samples(values, name, kind=float):
    try:
        array = np.asarray(values)
        if kind is float and np.iscomplexobj(array):
            raise TypeError("complex values where real ones are expected")
        array = array.astype(kind)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a one-dimensional record")
    if array.size == 0:
        raise MeasurementError(f"{name}: empty record")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: contains NaN or infinite values")
    return array


def _same_length(*arrays):
    lengths = {array.size for array in arrays}
    if len(lengths) != 1:
        raise MeasurementError(f"records differ in length: {sorted(lengths)}")


def _strictly_increasing(array, name):
    if array.size > 1 and not np.all(np.diff(array) > 0):
        raise MeasurementError(f"{name}: not strictly increasing")


def _positive(value, name):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{name}: must be positive and finite, got {value}")
    return value


# tone gain and distortion

def tone(time, signal, reference, frequency, periods):
    time = _samples(time, "time")
    signal = _samples(signal, "signal")
    reference = _samples(reference, "reference")
    _same_length(time, signal, reference)
    _strictly_increasing(time, "time")
    frequency = _positive(frequency, "frequency")
    if isinstance(periods, bool) or int(periods) != periods or periods < 1:
        raise MeasurementError(f"periods: must be a whole number of at least 1, got {periods}")
    periods = int(periods)

    duration = periods / frequency
    start = time[-1] - duration
    if start < time[0] - 1e-9 * duration:
        raise MeasurementError(
            f"record covers {time[-1] - time[0]:.6g} s but {periods} periods need {duration:.6g} s")
    start = max(start, time[0])
    inside = np.count_nonzero(time >= start)
    if inside < MINIMUM_SAMPLES_PER_PERIOD * periods:
        raise MeasurementError(
            f"only {inside} samples in the last {periods} periods, "
            f"need at least {MINIMUM_SAMPLES_PER_PERIOD} per period")

    # uniform grid over whole periods
    first = max(np.searchsorted(time, start) - 3, 0)
    count = SAMPLES_PER_PERIOD * periods
    grid = start + duration * np.arange(count) / count
    signal_grid = CubicSpline(time[first:], signal[first:])(grid)
    reference_grid = CubicSpline(time[first:], reference[first:])(grid)

    signal_spectrum = 2 * np.fft.rfft(signal_grid) / count
    reference_spectrum = 2 * np.fft.rfft(reference_grid) / count
    signal_fundamental = signal_spectrum[periods]
    reference_fundamental = reference_spectrum[periods]
    if abs(signal_fundamental) == 0:
        raise MeasurementError("signal has no component at the tone frequency")
    if abs(reference_fundamental) == 0:
        raise MeasurementError("reference has no component at the tone frequency")

    harmonic_power = sum(abs(signal_spectrum[order * periods]) ** 2 for order in HARMONICS)
    return Tone(
        signal=complex(signal_fundamental),
        reference=complex(reference_fundamental),
        gain_db=20 * math.log10(abs(signal_fundamental / reference_fundamental)),
        peak_to_peak=float(signal_grid.max() - signal_grid.min()),
        thd_pct=100 * math.sqrt(harmonic_power) / abs(signal_fundamental),
    )


# small-signal band

def _outward_crossing(positions, levels, target):
    below = np.flatnonzero(levels < target)
    if below.size == 0:
        return None
    index = below[0]
    fraction = (target - levels[index - 1]) / (levels[index] - levels[index - 1])
    return positions[index - 1] + fraction * (positions[index] - positions[index - 1])


def _inside_sweep(frequency, reference):
    # a NaN fails both comparisons, so it is refused here too
    if not frequency[0] <= reference <= frequency[-1]:
        raise MeasurementError(
            f"reference frequency {reference:g} Hz lies outside the sweep "
            f"{frequency[0]:g} to {frequency[-1]:g} Hz")


def band(frequency, complex_response, reference_frequency):
    frequency = _samples(frequency, "frequency")
    response = _samples(complex_response, "response", complex)
    _same_length(frequency, response)
    _strictly_increasing(frequency, "frequency")
    reference_frequency = _positive(reference_frequency, "reference frequency")
    if frequency[0] <= 0:
        raise MeasurementError("frequency: must be positive")
    _inside_sweep(frequency, reference_frequency)
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasurementError("response: zero magnitude in the sweep")

    log_frequency = np.log10(frequency)
    level = 20 * np.log10(magnitude)
    log_reference = math.log10(reference_frequency)
    reference_level = float(np.interp(log_reference, log_frequency, level))
    target = reference_level - HALF_POWER_DB

    lower = frequency < reference_frequency
    upper = frequency > reference_frequency
    low = _outward_crossing(
        np.concatenate(([log_reference], log_frequency[lower][::-1])),
        np.concatenate(([reference_level], level[lower][::-1])), target)
    high = _outward_crossing(
        np.concatenate(([log_reference], log_frequency[upper])),
        np.concatenate(([reference_level], level[upper])), target)
    if low is None:
        raise MeasurementError("no -3 dB crossing below the reference frequency")
    if high is None:
        raise MeasurementError("no -3 dB crossing above the reference frequency")
    return Band(gain_db=reference_level, low=10 ** low, high=10 ** high)


# loop gain

def tian_loop_gain(voltage_run_voltage, voltage_run_current, current_run_voltage, current_run_current):
    """Loop gain from the two AC runs of the probe of M. Tian, V. Visvanathan,
    J. Hantgan and K. Kundert, "Striving for small-signal stability", IEEE
    Circuits and Devices Magazine, 2001.

    The probe is a 0 V source `vprobe a b` in series with the loop and a 0 A
    source `iprobe 0 a` that pushes current into node a. The voltage run has
    AC 1 on vprobe and AC 0 on iprobe, the current run the reverse. Each run
    supplies v(a) and i(vprobe), the ngspice branch current, which flows from
    a through the source to b. Either orientation of the probe in the loop
    gives the same result.

    T is the return ratio, so a negative-feedback loop has T near +|T| (phase
    near 0) below its poles and the closed loop is governed by 1 + T.
    """
    v1 = _samples(voltage_run_voltage, "voltage run voltage", complex)
    i1 = _samples(voltage_run_current, "voltage run current", complex)
    v2 = _samples(current_run_voltage, "current run voltage", complex)
    i2 = _samples(current_run_current, "current run current", complex)
    _same_length(v1, i1, v2, i2)
    combined = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(combined == 1):
        raise MeasurementError("probe runs give an infinite loop gain")
    return combined / (1 - combined)


def margins(frequency, loop_gain, reference=None):
    """Phase margin at the first frequency where the loop gain falls through one.

    The phase is followed continuously from the reference frequency, where a negative-feedback
    loop has a phase near zero, to the crossing; with no reference it is followed from the lowest
    frequency of the sweep. A reference inside the band matters for a loop that also holds a slower
    loop, such as a DC servo: below the band the phase may wind through whole turns, which say
    nothing of the margin at the crossing.
    """
    frequency = _samples(frequency, "frequency")
    loop_gain = _samples(loop_gain, "loop gain", complex)
    _same_length(frequency, loop_gain)
    _strictly_increasing(frequency, "frequency")
    if frequency[0] <= 0:
        raise MeasurementError("frequency: must be positive")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasurementError("loop gain: zero magnitude in the sweep")

    start = 0
    if reference is not None:
        _inside_sweep(frequency, reference)
        start = int(np.searchsorted(frequency, reference))
        if magnitude[start] <= 1:
            raise MeasurementError(
                f"loop gain is {magnitude[start]:.3g} at the reference frequency, not above one")

    level = np.log10(magnitude)
    downward = start + np.flatnonzero((level[start:-1] >= 0) & (level[start + 1:] < 0))
    if downward.size == 0:
        raise MeasurementError("loop gain magnitude never falls through 1")
    index = downward[0]
    fraction = level[index] / (level[index] - level[index + 1])
    log_frequency = np.log10(frequency)
    crossing = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])

    phase = np.unwrap(np.angle(loop_gain[start:index + 2]))
    phase_at = phase[index - start] + fraction * (phase[index - start + 1] - phase[index - start])

    # a minimum-phase loop lags where its gain falls through one; a lead there comes from
    # positive feedback or right-half-plane poles, and 180 plus the phase is no margin
    if phase_at > 0:
        raise MeasurementError(
            f"loop phase leads by {math.degrees(phase_at):.1f} degrees at the unity-gain crossing, "
            "so the phase margin is undefined")
    return Margins(unity_gain_frequency=10 ** crossing, phase_margin=180 + math.degrees(phase_at))


# settling

def _inside_record(time, instant, name):
    # a NaN fails both comparisons, so it is refused here too
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(
            f"{name} {instant:.6g} s lies outside the record {time[0]:.6g} to {time[-1]:.6g} s")


def settling_time(time, deviation, window, start):
    """Time after start from which |deviation| stays within the window through the last sample.

    The deviation is interpolated linearly, also at start itself, and samples
    before start are ignored. The last entry into the window is taken on the
    side of the last excursion.
    """
    time = _samples(time, "time")
    deviation = _samples(deviation, "deviation")
    _same_length(time, deviation)
    _strictly_increasing(time, "time")
    window = _positive(window, "window")
    start = float(start)
    _inside_record(time, start, "start")
    if abs(deviation[-1]) > window:
        raise MeasurementError(
            f"deviation is {1e3 * deviation[-1]:.4g} mV at the last sample, "
            f"outside the {1e3 * window:.4g} mV window")

    after = time > start
    positions = np.concatenate(([start], time[after]))
    levels = np.concatenate(([np.interp(start, time, deviation)], deviation[after]))
    outside = np.flatnonzero(np.abs(levels) > window)
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    edge = math.copysign(window, levels[index])
    fraction = (levels[index] - edge) / (levels[index] - levels[index + 1])
    return float(positions[index] + fraction * (positions[index + 1] - positions[index]) - start)


def _within_rails(time, vectors, supply, margin):
    for index, vector in enumerate(vectors, start=1):
        above = vector - supply > margin
        below = vector < -margin
        outside = np.flatnonzero(above | below)
        if outside.size == 0:
            continue
        sample = outside[0]
        if above[sample]:
            raise MeasurementError(
                f"vector {index} is {vector[sample] - supply[sample]:.4g} V above VDD "
                f"at {time[sample]:.6g} s")
        raise MeasurementError(
            f"vector {index} is {-vector[sample]:.4g} V below 0 V at {time[sample]:.6g} s")


def power_on_settling(time, out, supply, nodes, ramp, stop, window, margin):
    """Settling of OUT on VDD/2 after the supply ramp, and OUT - VDD/2 at the last sample.

    Every vector (OUT, VDD, then the nodes) must stay within margin of the
    rails at every sample. Vectors are counted from 1 in that order.
    """
    time = _samples(time, "time")
    out = _samples(out, "OUT")
    supply = _samples(supply, "VDD")
    nodes = [_samples(node, f"vector {index}") for index, node in enumerate(nodes, start=3)]
    _same_length(time, out, supply, *nodes)
    _strictly_increasing(time, "time")
    stop = _positive(stop, "stop")
    margin = _positive(margin, "margin")
    ramp = float(ramp)
    _inside_record(time, ramp, "ramp end")

    # an aborted transient still leaves the part it got through in the file
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"record ends at {time[-1]:.6g} s, before the stop time {stop:.6g} s")
    _within_rails(time, [out, supply, *nodes], supply, margin)

    deviation = out - supply / 2
    return Settling(settle_time=settling_time(time, deviation, window, ramp),
                    final_offset=float(deviation[-1]))


def pulse_release(time, pulse, supply, ramp, max_step):
    """Time at which the power-on pulse falls through VDD/2 after the supply ramp, and a check
    that the record resolves the pulse: every step from the ramp's end to that release must be
    at most max_step, so that a loop ringing while the pulse lasts is not stepped over.
    """
    time = _samples(time, "time")
    pulse = _samples(pulse, "pulse")
    supply = _samples(supply, "VDD")
    _same_length(time, pulse, supply)
    _strictly_increasing(time, "time")
    max_step = _positive(max_step, "max step")
    ramp = float(ramp)
    _inside_record(time, ramp, "ramp end")

    after = np.flatnonzero(time >= ramp)
    high = pulse[after] > supply[after] / 2
    if not high[0]:
        raise MeasurementError(f"the pulse is already low at the ramp's end, {ramp:.6g} s")
    falls = np.flatnonzero(~high)
    if falls.size == 0:
        raise MeasurementError("the pulse never falls through VDD/2")
    last_high, first_low = after[falls[0] - 1], after[falls[0]]
    above = lambda index: pulse[index] - supply[index] / 2
    fraction = above(last_high) / (above(last_high) - above(first_low))
    release = float(time[last_high] + fraction * (time[first_low] - time[last_high]))

    # the steps that span the ramp's end and the release count as well
    first = max(int(np.searchsorted(time, ramp, side="right")) - 1, 0)
    steps = np.diff(time[first:first_low + 1])
    widest = int(np.argmax(steps))
    if steps[widest] > max_step * (1 + 1e-6):
        raise MeasurementError(
            f"a step of {steps[widest]:.4g} s at {time[first + widest]:.6g} s, before the pulse's "
            f"release at {release:.6g} s, is longer than {max_step:.4g} s")
    return release


def _time_average(time, values, start, stop):
    # weighted by time, because ngspice's steps are uneven
    positions = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    levels = np.interp(positions, time, values)
    return float(np.sum(np.diff(positions) * (levels[1:] + levels[:-1]) / 2) / (stop - start))


def recovery_time(time, out, supply, start, end, window):
    """Time after end from which OUT - VDD/2 stays within the window of its level before start.

    The level is the time average over the REFERENCE_SECONDS before start.
    """
    time = _samples(time, "time")
    out = _samples(out, "OUT")
    supply = _samples(supply, "VDD")
    _same_length(time, out, supply)
    _strictly_increasing(time, "time")
    start, end = float(start), float(end)
    if not start < end:
        raise MeasurementError(f"end {end:.6g} s is not after start {start:.6g} s")
    _inside_record(time, end, "end")

    # reference level
    earliest = start - REFERENCE_SECONDS
    if earliest < time[0] - 1e-9 * REFERENCE_SECONDS:
        raise MeasurementError(
            f"record starts at {time[0]:.6g} s, less than {REFERENCE_SECONDS:g} s before "
            f"the start {start:.6g} s")
    earliest = max(earliest, time[0])
    inside = (time >= earliest) & (time <= start)
    if np.count_nonzero(inside) < MINIMUM_REFERENCE_SAMPLES:
        raise MeasurementError(
            f"only {np.count_nonzero(inside)} samples in the {REFERENCE_SECONDS:g} s before the "
            f"start, need at least {MINIMUM_REFERENCE_SAMPLES}")
    deviation = out - supply / 2
    reference = _time_average(time, deviation, earliest, start)

    return settling_time(time, deviation - reference, window, end)


# mismatch sample

class Sample(NamedTuple):
    gain_db: float
    out_dc: float
    passed: bool


def mismatch_sample(time, out, reference, supply, frequency, periods,
                    gain_db=40.0, gain_tolerance_db=1.0, dc_window=0.06):
    """Gain at the tone, OUT's DC against VDD/2 over the same last periods, and pass or fail.

    The sample passes when the gain lies within gain_tolerance_db of gain_db
    and |OUT - VDD/2| is at most dc_window.
    """
    result = tone(time, out, reference, frequency, periods)
    time = _samples(time, "time")
    supply = _samples(supply, "VDD")
    _same_length(time, supply)
    stop = float(time[-1])
    start = stop - int(periods) / float(frequency)
    out_dc = _time_average(time, _samples(out, "OUT") - supply / 2, start, stop)
    passed = abs(result.gain_db - gain_db) <= gain_tolerance_db and abs(out_dc) <= dc_window
    return Sample(gain_db=result.gain_db, out_dc=out_dc, passed=passed)


# ngspice wrdata files

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _layout_from_header(header):
    scale = header[0]
    vectors = []
    scale_columns = []
    column = 1
    while column < len(header):
        if header[column] == scale:
            scale_columns.append(column)
            column += 1
            continue
        width = 2 if column + 1 < len(header) and header[column + 1] == header[column] else 1
        vectors.append((column, width))
        column += width
    return vectors, scale_columns


def _layout_from_count(columns, count):
    # a single scale column is accepted for real vectors only, because with
    # complex vectors it cannot be told apart from a mix of real and complex
    if columns == 2 * count:
        return [(2 * k + 1, 1) for k in range(count)], [2 * k for k in range(1, count)]
    if columns == 3 * count:
        return [(3 * k + 1, 2) for k in range(count)], [3 * k for k in range(1, count)]
    if columns == count + 1:
        return [(k + 1, 1) for k in range(count)], []
    return None


def read_wrdata(path, names):
    """Scale and named vectors from an ngspice wrdata file.

    ngspice writes the scale before every vector (unless wr_singlescale is
    set) and complex vectors as real and imaginary columns. A wr_vecnames
    header line is used for the layout only. The names label the vectors in
    file order. Complex vectors come back as complex arrays.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasurementError("no vector names given")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header = None
    if not _is_number(lines[0][1][0]):
        header = lines.pop(0)[1]
    if not lines:
        raise MeasurementError(f"{path}: no data rows")

    rows = []
    for number, fields in lines:
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: cannot parse {' '.join(fields)!r}") from None
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasurementError(f"{path}: rows differ in column count {sorted(widths)}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: contains NaN or infinite values")
    columns = table.shape[1]

    if header is not None:
        if len(header) != columns:
            raise MeasurementError(f"{path}: header has {len(header)} names for {columns} columns")
        vectors, scale_columns = _layout_from_header(header)
        if len(vectors) != len(names):
            raise MeasurementError(f"{path}: holds {len(vectors)} vectors, expected {len(names)}")
    else:
        layout = _layout_from_count(columns, len(names))
        if layout is None:
            raise MeasurementError(f"{path}: {columns} columns do not fit {len(names)} vectors")
        vectors, scale_columns = layout

    for column in scale_columns:
        if not np.array_equal(table[:, column], table[:, 0]):
            raise MeasurementError(f"{path}: column {column + 1} should repeat the scale")
    if header is None and not scale_columns and len(names) > 1:
        for column, _ in vectors:
            if np.array_equal(table[:, column], table[:, 0]):
                raise MeasurementError(
                    f"{path}: column {column + 1} repeats the scale, so the vector count is wrong")

    data = {}
    for name, (column, width) in zip(names, vectors):
        if width == 2:
            data[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            data[name] = table[:, column]
    return table[:, 0], data


# command line

def _figure_name(text):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
        raise argparse.ArgumentTypeError(f"not a figure name: {text!r}")
    return text


def _real(vectors, path):
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            raise MeasurementError(f"{path}: vector {name} is complex, expected a transient record")
    return vectors


def _complex(vectors, path):
    for name, values in vectors.items():
        if not np.iscomplexobj(values):
            raise MeasurementError(f"{path}: vector {name} is real, expected an AC record")
    return vectors


def _run_tone(options):
    time, vectors = read_wrdata(options.file, ["out", "reference"])
    _real(vectors, options.file)
    result = tone(time, vectors["out"], vectors["reference"], options.frequency, options.periods)
    return [("gain_db", result.gain_db), ("thd_pct", result.thd_pct),
            ("out_pp_mv", 1e3 * result.peak_to_peak)]


def _run_mismatch(options):
    time, vectors = read_wrdata(options.file, ["out", "reference", "vdd"])
    _real(vectors, options.file)
    result = mismatch_sample(time, vectors["out"], vectors["reference"], vectors["vdd"],
                             options.frequency, options.periods)
    return [("gain_db", result.gain_db), ("out_dc_mv", 1e3 * result.out_dc),
            ("pass", 1.0 if result.passed else 0.0)]


def _run_band(options):
    if options.input:
        frequency, vectors = read_wrdata(options.file, ["out", "input"])
        _complex(vectors, options.file)
        response = vectors["out"] / vectors["input"]
    else:
        frequency, vectors = read_wrdata(options.file, ["out"])
        _complex(vectors, options.file)
        response = vectors["out"]
    result = band(frequency, response, options.reference)
    return [("gain_db", result.gain_db), ("f_low_hz", result.low), ("f_high_hz", result.high)]


def _run_loop(options):
    runs = []
    for path in (options.voltage_run, options.current_run):
        frequency, vectors = read_wrdata(path, ["voltage", "current"])
        runs.append((frequency, _complex(vectors, path)))
    (frequency, voltage_run), (current_frequency, current_run) = runs
    if frequency.shape != current_frequency.shape or not np.allclose(
            frequency, current_frequency, rtol=1e-9, atol=0):
        raise MeasurementError("the two probe runs use different frequency sweeps")
    loop_gain = tian_loop_gain(voltage_run["voltage"], voltage_run["current"],
                               current_run["voltage"], current_run["current"])
    result = margins(frequency, loop_gain, options.reference)

    phase_name = options.pm_name or options.prefix or "pm"
    frequency_name = options.ugf_name or (f"{options.prefix}_ugf_hz" if options.prefix else "ugf_hz")
    return [(f"{phase_name}_deg", result.phase_margin), (frequency_name, result.unity_gain_frequency)]


def _paired_vector_count(path, minimum, description):
    # real vectors with the scale before each, so two columns a vector
    path = Path(path)
    try:
        line = next((line for line in path.read_text().splitlines() if line.strip()), "")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    columns = len(line.split())
    if columns < 2 * minimum or columns % 2:
        raise MeasurementError(f"{path}: {columns} columns are not {description}")
    return columns // 2


def _run_settle(options):
    count = _paired_vector_count(options.file, 2, "OUT, VDD and further real node voltages")
    names = ["out", "vdd"] + [f"node{index}" for index in range(3, count + 1)]
    time, vectors = read_wrdata(options.file, names)
    _real(vectors, options.file)
    result = power_on_settling(time, vectors["out"], vectors["vdd"],
                               [vectors[name] for name in names[2:]],
                               options.ramp, options.stop, options.window, options.margin)
    figures = [("settle_s", result.settle_time), ("out_end_mv", 1e3 * result.final_offset)]
    if options.pulse is not None:
        if options.max_step is None:
            raise MeasurementError("--pulse needs --max-step")
        if not 3 <= options.pulse <= count:
            raise MeasurementError(f"--pulse {options.pulse}: the file holds vectors 1 to {count}")
        release = pulse_release(time, vectors[names[options.pulse - 1]], vectors["vdd"],
                                options.ramp, options.max_step)
        figures.append(("release_ms", 1e3 * release))
    elif options.max_step is not None:
        raise MeasurementError("--max-step needs --pulse")
    return figures


def _run_recover(options):
    time, vectors = read_wrdata(options.file, ["out", "vdd"])
    _real(vectors, options.file)
    return [(options.name, recovery_time(time, vectors["out"], vectors["vdd"],
                                         options.start, options.end, options.window))]


# ngspice falls back to a short transient when Newton steps, gmin stepping and source stepping all
# fail; its last point is not a DC solution on nets held by TOhm stacks, so no figure may use it
OP_FAILURES = ("transient op started", "iteration limit reached", "simulation(s) aborted",
               "timestep too small")
# a singular matrix ends the stepping method that met it; the point stands only if a later method
# of the same analysis then completes, and every later singular matrix counts again
OP_SINGULAR = "singular matrix"
OP_COMPLETED = ("gmin stepping completed", "source stepping completed")
OP_ANALYSIS = "doing analysis at"


def op_log_problems(text):
    """The lines of an ngspice log that show an operating point that is not a DC solution."""
    problems = []
    unresolved = []
    for line in text.splitlines():
        lowered = line.lower()
        if OP_ANALYSIS in lowered:
            problems += unresolved
            unresolved = []
        if any(marker in lowered for marker in OP_FAILURES):
            problems.append(line.strip())
        elif OP_SINGULAR in lowered:
            unresolved.append(line.strip())
        elif any(marker in lowered for marker in OP_COMPLETED):
            unresolved = []
    return problems + unresolved


def _run_op(options):
    path = Path(options.file)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    if "circuit:" not in text.lower():
        raise MeasurementError(f"{path}: not an ngspice log (no 'Circuit:' line)")
    problems = op_log_problems(text)
    if problems:
        raise MeasurementError(f"{path}: operating point is not a DC solution: {problems[0]}")
    return []


def _tone_arguments(command):
    command.add_argument("file")
    command.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    command.add_argument("--periods", type=int, required=True, help="whole periods analysed")


def _parser():
    parser = argparse.ArgumentParser(
        description="Figures from ngspice wrdata files, printed as 'name = value'.")
    commands = parser.add_subparsers(dest="command_name", required=True)

    command = commands.add_parser(
        "tone", help="tone gain, THD and output swing from a transient run",
        description="FILE holds 'wrdata FILE v(out) v(ref)' from a transient run. "
                    "Prints gain_db, thd_pct and out_pp_mv over the last whole periods.")
    _tone_arguments(command)
    command.set_defaults(command=_run_tone)

    command = commands.add_parser(
        "mismatch", help="one mismatch sample: tone gain, OUT's DC and pass",
        description="FILE holds 'wrdata FILE v(out) v(ref) v(vdd)' from a transient run. Prints "
                    "gain_db at the tone and out_dc_mv, the mean of OUT - VDD/2, over the last "
                    "whole periods, and pass = 1 when the gain is within 1 dB of 40 dB and "
                    "|out_dc_mv| is at most 60, else pass = 0.")
    _tone_arguments(command)
    command.set_defaults(command=_run_mismatch)

    command = commands.add_parser(
        "band", help="midband gain and -3 dB corners from an AC run",
        description="FILE holds 'wrdata FILE v(out)' from an AC run with a 1 V input, or "
                    "'wrdata FILE v(out) v(in)' with --input. Prints gain_db, f_low_hz and f_high_hz.")
    command.add_argument("file")
    command.add_argument("--reference", type=float, required=True, help="reference frequency in Hz")
    command.add_argument("--input", action="store_true",
                         help="the file also holds the input, and the response is out / input")
    command.set_defaults(command=_run_band)

    command = commands.add_parser(
        "loop", help="phase margin and unity-gain frequency from the two Tian probe runs",
        description="The loop is broken by 'vprobe a b dc 0' with 'iprobe 0 a dc 0' injecting into a. "
                    "VOLTAGE_RUN holds 'wrdata FILE v(a) i(vprobe)' from the AC run with vprobe ac 1 "
                    "and iprobe ac 0, CURRENT_RUN the same vectors from the run with vprobe ac 0 and "
                    "iprobe ac 1. Prints <pm-name>_deg and <ugf-name>, by default pm_deg and ugf_hz; "
                    "--prefix P gives P_deg and P_ugf_hz.")
    command.add_argument("voltage_run", metavar="VOLTAGE_RUN")
    command.add_argument("current_run", metavar="CURRENT_RUN")
    command.add_argument("--prefix", type=_figure_name, metavar="P", help="stem for both printed names")
    command.add_argument("--pm-name", type=_figure_name, metavar="NAME",
                         help="phase margin is printed as NAME_deg")
    command.add_argument("--ugf-name", type=_figure_name, metavar="NAME",
                         help="unity-gain frequency is printed as NAME")
    command.add_argument("--reference", type=float, metavar="HZ",
                         help="follow the phase from HZ, a frequency inside the loop's band, instead "
                              "of from the lowest frequency of the sweep")
    command.set_defaults(command=_run_loop)

    command = commands.add_parser(
        "op", help="fail unless every operating point in an ngspice log converged as DC",
        description="FILE is the ngspice log of a run. Exits 1 if an operating point came from "
                    "ngspice's transient fallback or did not converge. Prints nothing.")
    command.add_argument("file")
    command.set_defaults(command=_run_op)

    command = commands.add_parser(
        "settle", help="settling of OUT on VDD/2 after the supply ramp",
        description="FILE holds 'wrdata FILE v(out) v(vdd) v(n3) ...' from a transient run. Prints "
                    "settle_s, the time after the ramp from which |OUT - VDD/2| stays within the "
                    "window, and out_end_mv, OUT - VDD/2 at the last sample. Fails if the record "
                    "ends before --stop, or if any vector (OUT is 1, VDD 2) leaves the rails by "
                    "more than the margin.")
    command.add_argument("file")
    command.add_argument("--ramp", type=float, required=True, metavar="S",
                         help="end of the supply ramp in s")
    command.add_argument("--stop", type=float, required=True, metavar="S",
                         help="intended end of the record in s")
    command.add_argument("--window", type=float, default=0.06, metavar="V")
    command.add_argument("--margin", type=float, default=0.1, metavar="V")
    command.add_argument("--pulse", type=int, metavar="N",
                         help="vector N (3 or more) is the power-on pulse: also prints release_ms, "
                              "when it falls through VDD/2, and fails unless every step from the "
                              "ramp's end to that release is at most --max-step")
    command.add_argument("--max-step", type=float, metavar="S")
    command.set_defaults(command=_run_settle)

    command = commands.add_parser(
        "recover", help="recovery of OUT after a bridge step",
        description="FILE holds 'wrdata FILE v(out) v(vdd)' from a transient run with a bridge "
                    "step from --start to --end. Prints NAME, the time after --end from which "
                    "OUT - VDD/2 stays within the window of its mean over the second before "
                    "--start.")
    command.add_argument("file")
    command.add_argument("--start", type=float, required=True, metavar="S")
    command.add_argument("--end", type=float, required=True, metavar="S")
    command.add_argument("--window", type=float, default=0.06, metavar="V")
    command.add_argument("--name", type=_figure_name, default="recover_s")
    command.set_defaults(command=_run_recover)
    return parser


def main(arguments=None):
    options = _parser().parse_args(arguments)
    try:
        figures = options.command(options)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
    except (MeasurementError, ValueError, OSError) as error:
        print(f"measure {options.command_name}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
