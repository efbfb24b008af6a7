#!/usr/bin/env python3
import argparse
import csv
import sys
import tomllib
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")


class TableError(ValueError):
    pass


def read_configuration(paths):
    limits, corners = {}, {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        for row in data.get("spec", []):
            if "name" not in row:
                raise TableError(f"{path}: a [[spec]] row has no name")
            limits[row["name"]] = (row.get("min"), row.get("max"), bool(row.get("stretch")))
        for corner in data.get("corner", []):
            if not {"name", "vdd", "temp"} <= corner.keys():
                raise TableError(f"{path}: a [[corner]] needs name, vdd and temp")
            corners[corner["name"]] = (float(corner["vdd"]), float(corner["temp"]))
    return limits, corners


def condition(where, corners):
    """(corner, vdd, temp) of a value, the corner's own where the run did not set them; the
    bridge offset is dropped, so both offsets share one cell."""
    parts = where.split()
    if not parts:
        raise TableError("empty condition")
    if parts[0] not in corners:
        raise TableError(f"corner {parts[0]} is not in the configuration")
    vdd, temp = corners[parts[0]]
    for part in parts[1:]:
        name, equals, value = part.partition("=")
        try:
            number = float(value) if equals else None
        except ValueError:
            number = None
        if number is None:
            raise TableError(f"unreadable condition {where!r}")
        if name == "vdd":
            vdd = number
        elif name == "temp":
            temp = number
    return parts[0], vdd, temp


def read_values(paths, corners):
    values = []
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise TableError(f"{path}: {error}") from None
        reader = csv.reader(text.splitlines())
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise TableError(f"{path}: header is {header}, not {','.join(COLUMNS)}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(fields)} fields")
            row, where, value, unit, _ = fields
            try:
                number_value = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: value {value!r} is not a number") from None
            values.append((row, condition(where, corners), number_value, unit))
    if not values:
        raise TableError("no values")
    return values


def missed(value, limit):
    low, high, _ = limit
    return (low is not None and value < low) or (high is not None and value > high)


def table(values, limits):
    """Rows against the conditions that most rows ran at; a value at another supply (a row's own
    supply sweep) goes to the column of the same corner and temperature, with its supply."""
    counts = {}
    for row, where, _, _ in values:
        counts.setdefault(where, set()).add(row)
    most = max(len(rows) for rows in counts.values())
    conditions = [where for where in counts if 2 * len(counts[where]) >= most]

    # a condition that only a row's own sweep reaches, at a temperature of its own, is a column too
    for row, where, _, _ in values:
        if where not in conditions and not any(other[0] == where[0] and other[2] == where[2]
                                               for other in conditions):
            conditions.append(where)

    rows, cells, units = [], {}, {}
    for row, where, value, unit in values:
        if row not in limits:
            raise TableError(f"row {row} has no limits in the configuration")
        if row not in rows:
            rows.append(row)
        column, text = where, f"{value:.4g}"
        if where not in conditions:
            column = next(other for other in conditions if other[0] == where[0] and other[2] == where[2])
            text += f" at {where[1]:g} V"
        if missed(value, limits[row]):
            text += " missed"
        cells.setdefault((row, column), []).append(text)
        units[row] = unit

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row"]
    lines += [f"     - {corner}, {vdd:g} V, {temp:g} C" for corner, vdd, temp in conditions]
    for row in rows:
        low, high, stretch = limits[row]
        bounds = []
        if low is not None:
            bounds.append(f"min {low:g}")
        if high is not None:
            bounds.append(f"max {high:g}")
        label = f"{row} ({units[row]}, {', '.join(bounds)}{', stretch' if stretch else ''})"
        lines.append(f"   * - {label}")
        for where in conditions:
            text = " / ".join(cells.get((row, where), []))
            lines.append(f"     - {text}" if text else "     -")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="one reStructuredText table of a sign-off run's values, a column for each "
        "corner and condition, every value outside its row's limits marked missed")
    parser.add_argument("--limits", nargs="+", required=True, help="configuration files with [[spec]] rows")
    parser.add_argument("values", nargs="+", help="spec/values.csv of each run")
    options = parser.parse_args(arguments)
    try:
        limits, corners = read_configuration(options.limits)
        text = table(read_values(options.values, corners), limits)
    except TableError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
