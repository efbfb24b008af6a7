import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossings_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIMITS = CASES / "crossings_limits.toml"
VALUES = CASES / "crossings_values.csv"


def cells(text):
    """The table's cells, row by row, as lists of strings."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - ") or line == "     -":
            rows[-1].append(line[len("     - "):])
    return rows


def run_table():
    limits, corners = crossings_table.read_configuration([LIMITS])
    return cells(crossings_table.table(crossings_table.read_values([VALUES], corners), limits))


def test_columns_are_the_conditions_most_rows_ran_at():
    header = run_table()[0]
    assert header == ["Row", "cold, 0.65 V, 0 C", "hot, 1 V, 0 C"]


def test_values_and_misses():
    rows = {row[0].split()[0]: row[1:] for row in run_table()[1:]}
    assert rows["gain"] == ["38.5 missed", "40.25"]
    # both bridge offsets share a cell, in the order of the file
    assert rows["settle"] == ["2.5 / 3.5 missed", "0.01"]
    # a value at another supply goes to its corner's column with its supply
    assert rows["bulk"] == ["120 at 1 V missed / 60", ""]


def test_limits_in_the_row_label():
    labels = [row[0] for row in run_table()[1:]]
    assert labels[0] == "gain (dB, min 39, max 41)"
    assert labels[1] == "settle (s, max 3)"


def test_a_value_on_the_limit_is_not_missed():
    assert not crossings_table.missed(3.0, (None, 3, False))
    assert crossings_table.missed(3.0001, (None, 3, False))
    assert crossings_table.missed(38.9, (39, 41, False))
    assert not crossings_table.missed(39, (39, 41, False))


def test_corner_defaults_and_overrides():
    corners = {"cold": (0.65, 0.0)}
    assert crossings_table.condition("cold", corners) == ("cold", 0.65, 0.0)
    assert crossings_table.condition("cold temp=70.0 vdd=1.0", corners) == ("cold", 1.0, 70.0)
    assert crossings_table.condition("cold offset=-0.01", corners) == ("cold", 0.65, 0.0)


def test_unknown_corner_fails():
    with pytest.raises(crossings_table.TableError):
        crossings_table.condition("warm temp=27", {"cold": (0.65, 0.0)})


def test_garbled_condition_fails():
    with pytest.raises(crossings_table.TableError):
        crossings_table.condition("cold temp=hot", {"cold": (0.65, 0.0)})


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\ngain,cold,forty,dB,schematic\n")
    with pytest.raises(crossings_table.TableError):
        crossings_table.read_values([bad], {"cold": (0.65, 0.0)})


def test_wrong_header_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,value\ngain,40\n")
    with pytest.raises(crossings_table.TableError):
        crossings_table.read_values([bad], {"cold": (0.65, 0.0)})


def test_row_without_limits_fails():
    values = [("noise", ("cold", 0.65, 0.0), 20.0, "uV")]
    with pytest.raises(crossings_table.TableError):
        crossings_table.table(values, {"gain": (39, 41, False)})


def test_missing_file_fails_on_the_command_line(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "crossings_table.py"), "--limits", str(LIMITS),
         "--", str(tmp_path / "absent.csv")],
        capture_output=True, text=True)
    assert result.returncode == 1
    assert "absent.csv" in result.stderr


def test_command_line_prints_the_table():
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "crossings_table.py"), "--limits", str(LIMITS),
         "--", str(VALUES)],
        capture_output=True, text=True, check=True)
    assert result.stdout.startswith(".. list-table::")
    assert "38.5 missed" in result.stdout


def test_a_temperature_only_one_row_reaches_gets_its_own_column():
    limits = {"gain": (39, 41, False), "settle": (None, 3, False)}
    values = [("gain", ("hot", 1.0, 70.0), 40.0, "dB"),
              ("settle", ("hot", 1.0, 70.0), 0.5, "s"),
              ("settle", ("hot", 1.0, 0.0), 4.0, "s")]
    rows = cells(crossings_table.table(values, limits))
    assert rows[0] == ["Row", "hot, 1 V, 70 C", "hot, 1 V, 0 C"]
    assert rows[2][1:] == ["0.5", "4 missed"]
