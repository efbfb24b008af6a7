#!/usr/bin/env python3
import argparse
import csv
import io
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import MeasurementError, _paired_vector_count, read_wrdata, tone

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PINS_HEADER = ["Pin", "Direction", "Type", "Range"]
RESULTS_START = "<!-- results: written by scripts/datasheet.py -->"
RESULTS_END = "<!-- end of results -->"

# signoff writes "configured" for a models configuration and "layout" for the other kinds
EXTRACTED_NETLISTS = ("configured", "layout")
NETLISTS = (*EXTRACTED_NETLISTS, "schematic")

FIGURE_INCHES = (6, 3.5)
FIGURE_DPI = 100
PICTURE_BYTES = 60_000


class DatasheetError(Exception):
    pass


@dataclass
class Result:
    spec: dict
    cells: dict
    values: list
    tag: str


@dataclass
class Curve:
    name: str
    short: str
    title: str
    bench: str
    wanted: str
    points: list = field(default_factory=list)
    missing: list = field(default_factory=list)
    tag: str = ""
    png: bytes = b""
    refusal: str = ""


# input files

def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None


def included_files(path, seen=None):
    """The file and everything it includes, each once, includes first."""
    seen = {} if seen is None else seen
    key = Path(path).resolve()
    if key in seen:
        return seen
    data = read_toml(path)
    include = data.get("include", [])
    if isinstance(include, str):
        include = [include]
    if not isinstance(include, list) or not all(isinstance(name, str) for name in include):
        raise DatasheetError(f"{path}: include must name a file or a list of files")
    for name in include:
        included_files(name, seen)
    seen[key] = (Path(path), data)
    return seen


def read_configuration(config, limits):
    read_toml(limits)
    files = included_files(config)
    if Path(limits).resolve() not in files:
        raise DatasheetError(f"{config}: does not include the limits file {limits}")

    specs = []
    for path, data in files.values():
        entries = data.get("spec", [])
        if not isinstance(entries, list):
            raise DatasheetError(f"{path}: spec must be a list of [[spec]] tables")
        for spec in entries:
            if not isinstance(spec, dict) or not isinstance(spec.get("name"), str) or not spec["name"]:
                raise DatasheetError(f"{path}: a [[spec]] row has no name")
            if spec["name"] in [other["name"] for other in specs]:
                raise DatasheetError(f"{path}: the [[spec]] row {spec['name']} is defined twice")
            if not isinstance(spec.get("figure", ""), str):
                raise DatasheetError(f"{path}: the figure of [[spec]] row {spec['name']} is not text")
            specs.append(spec)

    corners = files[Path(limits).resolve()][1].get("corner", [])
    if not corners:
        raise DatasheetError(f"{limits}: no [[corner]] entries")
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise DatasheetError(f"{limits}: a [[corner]] lacks {', '.join(missing)}")
        if not all(isinstance(corner[key], (int, float)) for key in ("vdd", "temp")):
            raise DatasheetError(f"{limits}: corner {corner['name']} gives vdd or temp as text")

    drawn = []
    for path, data in files.values():
        drawn += [cell["name"] for cell in data.get("cell", []) if isinstance(cell, dict) and cell.get("layout")]
    return specs, corners, drawn


def split_cells(line):
    parts = re.split(r"(?<!\\)\|", line)
    if len(parts) < 3 or parts[0].strip() or parts[-1].strip():
        return None
    return [part.strip().replace("\\|", "|") for part in parts[1:-1]]


def read_table(path):
    lines = read_text(path).splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}:1: not the header of a sign-off table ({' | '.join(TABLE_HEADER)})")
    if not re.fullmatch(r"\|(\s*:?-{3,}:?\s*\|){8}", lines[1].strip()):
        raise DatasheetError(f"{path}:2: cannot parse {lines[1]!r}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line.strip())
        if cells is None or len(cells) != len(TABLE_HEADER) or not cells[0]:
            raise DatasheetError(f"{path}:{number}: cannot parse {line!r}")
        rows.append((number, dict(zip(TABLE_HEADER, cells))))
    if not rows:
        raise DatasheetError(f"{path}: the table has no rows")
    return rows


def read_values(path):
    text = read_text(path)
    reader = csv.reader(io.StringIO(text))
    try:
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}:1: the header is not {','.join(VALUES_HEADER)}")
        values = []
        for fields in reader:
            number = reader.line_num
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: cannot parse {','.join(fields)!r}")
            name, where, value, unit, netlist = fields
            try:
                value = float(value)
            except ValueError:
                value = math.nan
            if not name or not where or not math.isfinite(value) or netlist not in NETLISTS:
                raise DatasheetError(f"{path}:{number}: cannot parse {','.join(fields)!r}")
            values.append((number, name, where, value, unit, netlist))
    except csv.Error as error:
        raise DatasheetError(f"{path}:{reader.line_num}: cannot parse ({error})") from None
    return values


def read_revision(path):
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) != 1 or len(lines[0].split()) != 1:
        raise DatasheetError(f"{path}: expected one line naming the git revision of the run")
    return lines[0]


def read_pins(path):
    reader = csv.reader(io.StringIO(read_text(path)))
    if next(reader, None) != PINS_HEADER:
        raise DatasheetError(f"{path}:1: the header is not {','.join(PINS_HEADER)}")
    pins = []
    for fields in reader:
        if len(fields) != len(PINS_HEADER) or not all(field.strip() for field in fields):
            raise DatasheetError(f"{path}:{reader.line_num}: cannot parse {','.join(fields)!r}")
        pins.append(fields)
    if not pins:
        raise DatasheetError(f"{path}: no pins")
    return pins


# rows and their sources

def label(spec):
    return spec.get("about") or spec["name"]


def bench_of(spec):
    return spec.get("figure", "").rpartition(".")[0]


def agrees(cells, numbers):
    if not numbers:
        return not cells["Worst"]
    values = [value for value, _ in numbers]
    return (cells["Least"] == f"{min(values):.5g}" and cells["Greatest"] == f"{max(values):.5g}"
            and any(where == cells["Where"] and f"{value:.5g}" == cells["Worst"] for value, where in numbers))


def tag_of(spec, netlists, drawn):
    if spec.get("figure", "").startswith("model."):
        return "model"
    if not netlists:
        return "no value"
    if len(netlists) > 1:
        raise DatasheetError(f"values.csv gives row {spec['name']} both {' and '.join(sorted(netlists))} values")
    # signoff writes "schematic" for a row whenever any block of its bench came from a schematic,
    # so a configuration that draws a block simulates that block extracted in every row
    if not drawn:
        return "schematic"
    return "extracted"


def match_rows(table, values, specs, drawn, table_path, values_path):
    names = {spec["name"] for spec in specs}
    numbers = {spec["name"]: [] for spec in specs}
    netlists = {spec["name"]: set() for spec in specs}
    for line, name, where, value, _, netlist in values:
        if name not in names:
            raise DatasheetError(f"{values_path}:{line}: row {name} has no [[spec]] in the configuration")
        numbers[name].append((value, where))
        netlists[name].add(netlist)

    results, taken = [], set()
    for line, cells in table:
        candidates = [spec for spec in specs if label(spec).strip() == cells["Row"] and spec["name"] not in taken]
        if len(candidates) > 1:
            candidates = [spec for spec in candidates if agrees(cells, numbers[spec["name"]])]
        if not candidates:
            raise DatasheetError(f"{table_path}:{line}: row {cells['Row']!r} has no [[spec]] in the configuration")
        if len(candidates) > 1:
            raise DatasheetError(f"{table_path}:{line}: row {cells['Row']!r} fits the [[spec]] rows "
                                 f"{', '.join(spec['name'] for spec in candidates)}")
        spec = candidates[0]
        taken.add(spec["name"])
        if bool(cells["Worst"]) != bool(numbers[spec["name"]]):
            held = "has no worst value" if numbers[spec["name"]] else "has a worst value"
            raise DatasheetError(f"{table_path}:{line}: row {spec['name']} {held}, and values.csv disagrees")
        results.append(Result(spec, cells, numbers[spec["name"]], tag_of(spec, netlists[spec["name"]], drawn)))

    left = [spec["name"] for spec in specs if spec["name"] not in taken]
    if left:
        raise DatasheetError(f"{table_path}: no line for the [[spec]] rows {', '.join(left)}")
    return results


# markdown

def escape(text):
    return str(text).replace("|", "\\|")


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(escape(cell) for cell in row) + " |" for row in rows]
    return lines


def results_table(results, run):
    rows = []
    for result in results:
        spec, cells = result.spec, result.cells
        name = spec["name"] if cells["Row"] == spec["name"] else f"{cells['Row']} ({spec['name']})"
        limit = cells["Limit"] if cells["Limit"] == "no limit" else f"{cells['Limit']} {cells['Unit']}".strip()
        worst = f"{cells['Worst']} {cells['Unit']}".strip() if cells["Worst"] else ""
        rows.append([name, limit, worst, cells["Where"], result.tag, cells["Status"], run])
    return markdown_table(["Row", "Limit", "Worst", "Where", "Source", "Status", "Run"], rows)


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def number_range(values, unit):
    low, high = min(values), max(values)
    return f"{low:g} {unit}" if low == high else f"{low:g} to {high:g} {unit}"


def description(corners):
    supply = number_range([corner["vdd"] for corner in corners], "V")
    temperature = number_range([corner["temp"] for corner in corners], "C")
    return (
        "ember-bridge is the readout front end for a piezoresistive pulse and strain bridge on a "
        "coin-cell sensor chip, designed at transistor level in SKY130. The bridge outputs are "
        "AC-coupled into a bulk-driven, self-cascode two-stage OTA, whose capacitive feedback "
        "sets a gain of 40 dB, and the class-AB output stage drives the 2 pF sampling capacitor of "
        "an ADC. An output DC servo holds OUT at VREF, which is half the supply, and a power-on "
        "pulse starts the loop from mid-rail after the supply ramp. The bias, the reference and "
        f"the power-on pulse are made on chip. The corners of the operating conditions span {supply} and "
        f"{temperature}."
    )


def conditions_table(corners):
    with_parameters = any(corner.get("params") for corner in corners)
    header = ["Corner", "Process", "Supply", "Temperature", "Passives"] + ["Parameters"] * with_parameters
    rows = []
    for corner in corners:
        passives = ", ".join(f"{part} {corner[part]}" for part in ("res", "cap", "hbt") if part in corner)
        row = [corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
               passives or "typical"]
        if with_parameters:
            row.append(", ".join(f"{key} = {value}" for key, value in corner.get("params", {}).items()))
        rows.append(row)
    return markdown_table(header, rows)


def link(target, document):
    return Path(os.path.relpath(Path(target).resolve(), Path(document).resolve().parent)).as_posix()


def source_sentence(drawn):
    if not drawn:
        return "Every block is simulated from its schematic."
    cells = words(drawn)
    return (f"The drawn {'cell' if len(drawn) == 1 else 'cells'} {cells} "
            f"{'is' if len(drawn) == 1 else 'are'} simulated from the extracted netlist and every other "
            "block from its schematic, which the Source column calls extracted.")


def datasheet(results, corners, pins, curves, comparison, drawn, run, out, plots, core_picture, thd=()):
    lines = ["# ember-bridge", "", "Written by scripts/datasheet.py (`make datasheet`) from the sign-off run that "
             "its Results section names.", "", description(corners), ""]

    lines += ["## Pins", "", "The pins are the ports of ember_frontend.", ""]
    lines += markdown_table(PINS_HEADER, pins) + [""]

    lines += ["## Operating conditions", "",
              "Every row of the results is checked at each of these corners unless it names its own "
              "corners or conditions, which then appear in its Where column.", ""]
    lines += conditions_table(corners) + [""]

    lines += ["## Results", "",
              f"Every value comes from {run}. {source_sentence(drawn)} Rows marked model take their "
              "figure from the behavioural model of the front end, whose parameters come from block "
              "simulations with the same netlists. Worst is the value with the least margin against "
              "its limit, and Where gives the corner and conditions at which it was found. A row that "
              "is not met keeps the status that the run gave it, in the run's own words, which say on "
              "the schematic whenever any block of a bench is a schematic.", ""]
    lines += results_table(results, run) + [""]
    lines += [*thd, ""] if thd else []

    lines += ["## Model against transistors", "",
              "Each cell gives the model's figure and then the transistors' at the corner's own supply "
              f"and temperature: the ac bench for the gain and corners, the loop bench for the margin "
              f"and the noise bench, run inside the model bench, for the noise. All come from {run}.", ""]
    if comparison[0]:
        lines += markdown_table(["Corner", *(name for name, *_ in COMPARED)], comparison[0]) + [""]
    if comparison[1]:
        lines += [f"Left out: {words(comparison[1])}.", ""]

    lines += ["## Curves", ""]
    number = 0
    for item in curves:
        if item.refusal:
            lines += [f"The {item.short} curve is not drawn because {item.refusal}.", ""]
            continue
        number += 1
        lines += [f"![{item.title}]({link(plots / (item.name + '.png'), out)})", "",
                  f"Figure {number}. {item.title}. From the {item.bench} bench at {summary(item.points)} "
                  f"({item.tag}), {run}.", ""]
        if item.missing:
            one = len(item.missing) == 1
            lines += [f"{words(item.missing)} {'is' if one else 'are'} missing from this curve because the "
                      f"run holds no {Path(item.wanted).name} for {'it' if one else 'them'}.", ""]

    lines += ["## Layout", ""]
    if Path(core_picture).is_file():
        lines += [f"![ember_ota_core]({link(core_picture, out)})", "",
                  "The drawn OTA core, ember_ota_core, rendered from its GDS. Every row marked "
                  "extracted simulates its extracted netlist.", ""]
    else:
        lines += [f"The picture of the drawn OTA core is missing because {core_picture} does not exist.", ""]
    return "\n".join(lines)


def replace_results(text, table, path):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == RESULTS_START]
    ends = [index for index, line in enumerate(lines) if line.strip() == RESULTS_END]
    if len(starts) != 1 or len(ends) != 1 or starts[0] > ends[0]:
        raise DatasheetError(f"{path}: needs the lines {RESULTS_START!r} and {RESULTS_END!r} "
                             "once each, in that order")
    lines[starts[0] + 1:ends[0]] = ["", *table, ""]
    return "\n".join(lines) + "\n"


# model against transistors

COMPARED = (
    ("Gain at 20 Hz, dB", "gain_db", "ac", "gain_db"),
    ("Upper corner, Hz", "f_high_hz", "ac", "f_high_hz"),
    ("Lower corner, Hz", "f_low_hz", "ac", "f_low_hz"),
    ("Phase margin, deg", "pm_deg", "loop", "pm_deg"),
    ("Noise, 0.5 to 150 Hz, uV", "irn_model_uv", "model", "irn_transistor_uv"),
)
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def printed_figures(path):
    """The 'name = value' lines of a post's or command's log."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
    return figures


def model_comparison(run_dir, corners):
    """Rows of the model's figures beside the transistor benches' at each corner, and the corners
    left out with the reason."""
    rows, left_out = [], []
    for corner in (corner["name"] for corner in corners):
        model_file = Path(run_dir) / "spec" / "model" / corner / "model.json"
        sources = {"ac": Path(run_dir) / "spec" / "ac" / corner / "post.log",
                   "loop": Path(run_dir) / "spec" / "loop" / corner / "post.log"}
        absent = [path for path in (model_file, *sources.values()) if not path.is_file()]
        if absent:
            left_out.append(f"{corner} (no {', '.join(str(path.relative_to(run_dir)) for path in absent)})")
            continue
        try:
            model = json.loads(read_text(model_file))["figures"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise DatasheetError(f"{model_file}: holds no figures") from None
        printed = {name: printed_figures(path) for name, path in sources.items()} | {"model": model}
        cells = [corner]
        for _, model_name, bench, bench_name in COMPARED:
            if model_name not in model or bench_name not in printed[bench]:
                raise DatasheetError(f"the {corner} runs print no model {model_name} or no {bench} {bench_name}")
            cells.append(f"{model[model_name]:.4g} / {printed[bench][bench_name]:.4g}")
        rows.append(cells)
    return rows, left_out


# conditions of the THD row

THD_ROW = "thd"
TONE_HZ = 20
TONE_START_S = 0.2
TONE_PERIODS = 4
WINDOW_STEP_S = 0.25
FULL_SWING_MV = 300
THD_BENCH = ("THD is read over the last four periods of a 10 s record of a steady 20 Hz tone that "
             "starts at 0.2 s, a fixed 3 mV peak to peak at the bridge, once the servo has settled the "
             "DC shift that the tone's swing brings at its sense pair.")


def thd_settling(time, out, reference, limit, frequency=TONE_HZ, periods=TONE_PERIODS,
                 start=TONE_START_S, step=WINDOW_STEP_S):
    """THD over windows of whole periods that end every step seconds, from the first whole window
    after the tone's start to the record's end: (the end of the first window from which every window
    reads at most limit %, or None when the last one reads more, and the largest THD read)."""
    time = np.asarray(time, dtype=float)
    duration = periods / frequency
    first = start + duration
    if time.size == 0 or time[-1] < first:
        raise DatasheetError(f"the tone record ends before its first {periods} periods")
    ends = time[-1] - step * np.arange(int((time[-1] - first) / step) + 1)[::-1]
    readings = []
    for end in ends:
        inside = (time >= end - duration - 0.01 * duration) & (time <= end)
        try:
            readings.append(tone(time[inside], np.asarray(out)[inside], np.asarray(reference)[inside],
                                 frequency, periods).thd_pct)
        except MeasurementError as error:
            raise DatasheetError(f"tone window ending at {end:.4g} s: {error}") from None
    above = [index for index, reading in enumerate(readings) if reading > limit]
    if above and above[-1] == len(readings) - 1:
        return None, max(readings)
    settled = ends[above[-1] + 1] if above else ends[0]
    return float(settled), max(readings)


def thd_conditions(run_dir, results):
    """Sentences on how the THD row is read, with OUT's swing and the early THD at each of its points."""
    rows = [result for result in results if result.spec["name"] == THD_ROW]
    if not rows:
        return []
    result = rows[0]
    limit = result.spec.get("max")
    if limit is None:
        raise DatasheetError(f"row {THD_ROW} has no max")
    points = []
    for _, where in result.values:
        folder = Path(run_dir) / "spec" / bench_of(result.spec) / point_folder(where)
        figures = printed_figures(folder / "post.log")
        if "out_pp_mv" not in figures:
            raise DatasheetError(f"{folder / 'post.log'}: prints no out_pp_mv")
        try:
            time, vectors = read_wrdata(folder / "tone.dat", ["out", "reference"])
        except MeasurementError as error:
            raise DatasheetError(str(error)) from None
        settled, largest = thd_settling(time, vectors["out"], vectors["reference"], limit)
        points.append((where, figures["out_pp_mv"], settled, largest))
    if not points:
        return [THD_BENCH]

    swings = "; ".join(f"{where}, {swing:.0f} mV" for where, swing, _, _ in points)
    short = [where for where, swing, _, _ in points if swing < FULL_SWING_MV]
    lines = [THD_BENCH + f" In that record OUT swings, peak to peak: {swings}."]
    if short:
        lines[0] += (f" That is short of {FULL_SWING_MV} mV at {words(short)}, where the fixed tone "
                     "meets less than 40 dB of gain.")
    late = sorted(((settled, where) for where, _, settled, largest in points
                   if settled is not None and largest > limit), reverse=True)
    never = [where for where, _, settled, _ in points if settled is None]
    window = (f"Read over {TONE_PERIODS} periods that end every {WINDOW_STEP_S:g} s to the record's "
              "end, THD")
    if late:
        lines.append(f"{window} stays above {limit:g} % for a while after the tone begins: it is at or "
                     f"under {limit:g} % only from "
                     + words(f"{settled:.2f} s at {where}" for settled, where in late) + " on.")
    else:
        lines.append(f"{window} is at or under {limit:g} % from the first window at every point"
                     + (" that meets the row." if never else "."))
    if never:
        lines.append(f"It is above {limit:g} % in the last window at {words(never)}.")
    return [" ".join(lines)]


# curves

def real_vector(path, name):
    try:
        scale, vectors = read_wrdata(path, [name])
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    return scale, vectors[name]


def gain_db(path):
    frequency, response = real_vector(path, "out")
    if not np.iscomplexobj(response):
        raise DatasheetError(f"{path}: v(out) is real, and an ac record holds real and imaginary columns")
    magnitude = np.abs(response)
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise DatasheetError(f"{path}: a frequency or a magnitude is not positive")
    return frequency, 20 * np.log10(magnitude)


def noise_density(path):
    frequency, density = real_vector(path, "density")
    if np.iscomplexobj(density):
        raise DatasheetError(f"{path}: the noise density is complex")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise DatasheetError(f"{path}: a frequency or a density is not positive")
    return frequency, density


def out_from_mid_rail(path):
    try:
        count = _paired_vector_count(path, 2, "OUT, VDD and further real node voltages")
        names = ["out", "vdd"] + [f"node{index}" for index in range(3, count + 1)]
        time, vectors = read_wrdata(path, names)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    if any(np.iscomplexobj(vector) for vector in vectors.values()):
        raise DatasheetError(f"{path}: complex vectors in a transient record")
    return time, vectors["out"] - vectors["vdd"] / 2


def thd_curve(path, corner):
    try:
        model = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(model, dict) or not {"corner", "figures", "thd_curve"} <= model.keys():
        raise DatasheetError(f"{path}: needs corner, figures and thd_curve")
    if model["corner"] != corner:
        raise DatasheetError(f"{path}: holds corner {model['corner']!r}, not {corner}")
    figures = model["figures"]
    if not isinstance(figures, dict) or not all(isinstance(value, (int, float)) for value in figures.values()):
        raise DatasheetError(f"{path}: figures must map names to numbers")
    points = model["thd_curve"]
    if (not isinstance(points, list) or not points
            or not all(isinstance(point, list) and len(point) == 2
                       and all(isinstance(value, (int, float)) and math.isfinite(value) for value in point)
                       for point in points)):
        raise DatasheetError(f"{path}: thd_curve must be a list of [out_pp_mv, thd_pct] pairs")
    table = np.array(points, dtype=float)
    return table[:, 0], table[:, 1]


def bench_tag(bench, results):
    if bench == "model":
        return "model"
    tags = {result.tag for result in results if bench_of(result.spec) == bench and result.values}
    if len(tags) > 1:
        raise DatasheetError(f"the rows of bench {bench} disagree on their netlist ({', '.join(sorted(tags))})")
    if not tags:
        # a bench whose row gave no value at some point ran on the same netlists as the others
        tags = {result.tag for result in results if result.values and result.tag != "model"}
        if len(tags) != 1:
            return ""
    return tags.pop()


def point_folder(where):
    return where.replace(" ", "_").replace("=", "_")


def folder_point(folder, corners):
    """'tt offset=-0.01' from the run folder tt_offset_-0.01, for a point that values.csv does not name."""
    corner = corner_of(folder, corners)
    words = folder[len(corner):].strip("_").split("_")
    if len(words) % 2 or not words[0]:
        return corner if not words[0] else folder
    return " ".join([corner] + [f"{name}={value}" for name, value in zip(words[::2], words[1::2])])


def corner_of(folder, corners):
    names = [corner["name"] for corner in corners
             if folder == corner["name"] or folder.startswith(corner["name"] + "_")]
    if not names:
        raise DatasheetError(f"run folder {folder} is at no corner of the limits file")
    return max(names, key=len)


def summary(points):
    """tt and fast_hot with offset at -0.01 and 0.01, from where texts such as 'tt offset=-0.01'."""
    corners, conditions = [], {}
    for point in points:
        corner, *changes = point.split()
        corners += [corner] * (corner not in corners)
        for change in changes:
            name, _, value = change.partition("=")
            conditions.setdefault(name, [])
            conditions[name] += [value] * (value not in conditions[name])
    text = words(corners)
    if conditions:
        text += " with " + words(f"{name} at {words(values)}" for name, values in conditions.items())
    return text


def render(series, xlabel, ylabel, xlog, ylog, smooth=True):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure

    figure = Figure(figsize=FIGURE_INCHES, dpi=FIGURE_DPI)
    axes = figure.subplots()
    shown = set()
    for name, x, y, colour in series:
        axes.plot(x, y, color=colour, linewidth=1, antialiased=smooth, label=None if name in shown else name)
        shown.add(name)
    axes.set_xscale("log" if xlog else "linear")
    axes.set_yscale("log" if ylog else "linear")
    axes.set_xlabel(xlabel, fontsize=9)
    axes.set_ylabel(ylabel, fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, which="major", linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=8, frameon=False)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=FIGURE_DPI, metadata={"Software": None})
    return buffer.getvalue()


def corner_colours(corners):
    palette = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#e377c2", "#7f7f7f"]
    return {corner["name"]: palette[index % len(palette)] for index, corner in enumerate(corners)}


def at_corners(run_dir, corners, bench, file):
    """(found, missing) of the bench's file in the folder of each corner."""
    found, missing = [], []
    for corner in corners:
        path = Path(run_dir) / "spec" / bench / corner["name"] / file
        if path.is_file():
            found.append((corner["name"], corner["name"], path))
        else:
            missing.append(corner["name"])
    return found, missing


def at_points(run_dir, corners, results, bench, file):
    """(found, missing) over the bench's run folders, named as values.csv names the points."""
    wheres = {}
    for result in results:
        if bench_of(result.spec) == bench:
            wheres |= {point_folder(where): where for _, where in result.values}
    folder = Path(run_dir) / "spec" / bench
    names = sorted(path.name for path in folder.iterdir() if (path / file).is_file()) if folder.is_dir() else []
    found = [(wheres.get(name) or folder_point(name, corners), corner_of(name, corners), folder / name / file)
             for name in names]
    order = [corner["name"] for corner in corners]
    found.sort(key=lambda point: order.index(point[1]))
    missing = [where for name, where in wheres.items() if name not in names]
    return found, missing


def make_curve(curve, located, results, corners, reader, axes):
    found, curve.missing = located
    curve.points = [point for point, _, _ in found]
    if not found:
        curve.refusal = f"the run holds no {curve.wanted} at any corner"
        return curve
    curve.tag = bench_tag(curve.bench, results)
    if not curve.tag:
        curve.refusal = (f"values.csv holds no value from the {curve.bench} bench, so the netlist "
                         "behind its data is not known")
        return curve
    colours = corner_colours(corners)
    series = [(corner, *reader(path, corner), colours[corner]) for _, corner, path in found]
    curve.png = render(series, *axes)
    # many long records drawn smooth can pass the size limit; plain lines stay far under it
    if len(curve.png) > PICTURE_BYTES:
        curve.png = render(series, *axes, smooth=False)
    return curve


def draw_curves(run_dir, corners, results):
    def gain(path, corner):
        return gain_db(path)

    def noise(path, corner):
        frequency, density = noise_density(path)
        return frequency, 1e6 * density

    def powerup(path, corner):
        time, offset = out_from_mid_rail(path)
        after = time > 0
        return time[after], 1e3 * offset[after]

    frequency = "Frequency (Hz)"
    return [
        make_curve(Curve("gain", "gain", "Gain from the bridge to OUT for 1 V differential at the bridge",
                         "ac", "spec/ac/CORNER/ac.dat"),
                   at_corners(run_dir, corners, "ac", "ac.dat"), results, corners, gain,
                   (frequency, "Gain (dB)", True, False)),
        make_curve(Curve("noise", "noise", "Input-referred noise density",
                         "noise", "spec/noise/CORNER/noise_density.dat"),
                   at_corners(run_dir, corners, "noise", "noise_density.dat"), results, corners, noise,
                   (frequency, r"Noise density ($\mu$V/$\sqrt{\mathrm{Hz}}$)", True, True)),
        make_curve(Curve("powerup", "power-up", "Power-up settling of OUT against mid-rail",
                         "powerup", "spec/powerup/POINT/powerup.dat"),
                   at_points(run_dir, corners, results, "powerup", "powerup.dat"), results, corners, powerup,
                   ("Time from the start of the supply ramp (s)", "OUT - VDD/2 (mV)", True, False)),
        make_curve(Curve("thd", "THD", "THD against output swing from the model",
                         "model", "spec/model/CORNER/model.json"),
                   at_corners(run_dir, corners, "model", "model.json"), results, corners, thd_curve,
                   ("Output swing (mV peak-to-peak)", "THD (%)", False, False)),
    ]


# writing

def write_atomically(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    if isinstance(data, bytes):
        temporary.write_bytes(data)
    else:
        temporary.write_text(data)
    os.replace(temporary, path)


def build(options):
    run_dir = Path(options.run_dir)
    revision = read_revision(run_dir / "revision")
    specs, corners, drawn = read_configuration(options.config, options.limits)
    table_path, values_path = run_dir / "spec" / "table.md", run_dir / "spec" / "values.csv"
    table = read_table(table_path)
    values = read_values(values_path)
    results = match_rows(table, values, specs, drawn, table_path, values_path)
    pins = read_pins(options.pins)
    run = f"signoff run {options.config}, revision {revision}"

    thd = thd_conditions(run_dir, results)
    readme = None
    if options.readme:
        block = results_table(results, run) + (["", *thd] if thd else [])
        readme = replace_results(read_text(options.readme), block, options.readme)

    curves = draw_curves(run_dir, corners, results)
    comparison = model_comparison(run_dir, corners)
    text = datasheet(results, corners, pins, curves, comparison, drawn, run, Path(options.out),
                     Path(options.plots), options.core_picture, thd)
    return text, curves, readme


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off run's output.")
    parser.add_argument("--run-dir", required=True, help="the sign-off run folder, build/signoff/NAME")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--config", required=True)
    parser.add_argument("--out", required=True, help="the datasheet, Markdown")
    parser.add_argument("--plots", required=True, help="folder for the curves")
    parser.add_argument("--readme", help="README whose results block is replaced")
    parser.add_argument("--pins", default="doc/pins.csv")
    parser.add_argument("--core-picture", default="doc/ember_ota_core.png")
    options = parser.parse_args(arguments)

    try:
        text, curves, readme = build(options)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    plots = Path(options.plots)
    try:
        for curve in curves:
            if curve.png:
                write_atomically(plots / f"{curve.name}.png", curve.png)
            else:
                # a curve left out this time must not keep an older picture beside the datasheet
                (plots / f"{curve.name}.png").unlink(missing_ok=True)
        write_atomically(options.out, text)
        if readme is not None:
            write_atomically(options.readme, readme)
    except OSError as error:
        print(f"datasheet: cannot write ({error})", file=sys.stderr)
        return 1
    drawn = sum(bool(curve.png) for curve in curves)
    print(f"datasheet: wrote {options.out} with {drawn} of {len(curves)} curves")
    return 0


if __name__ == "__main__":
    sys.exit(main())
