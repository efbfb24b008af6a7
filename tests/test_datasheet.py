import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
LIMITS = "tests/cases/datasheet/limits.toml"
CONFIG = "tests/cases/datasheet/config.toml"
REVISION = "abc1234"
RUN = f"signoff run {CONFIG}, revision {REVISION}"


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A sign-off run folder of the typed-in cases, and where the datasheet goes."""
    monkeypatch.chdir(ROOT)
    spec = tmp_path / "run" / "spec"
    for name, folder in (("table.md", "."), ("values.csv", "."), ("ac.dat", "ac/tt"),
                         ("model.json", "model/tt"), ("powerup.dat", "powerup/tt_offset_-0.01")):
        (spec / folder).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, spec / folder / name)
    (tmp_path / "run" / "revision").write_text(REVISION + "\n")
    shutil.copy(CASES / "readme.md", tmp_path / "README.md")
    return tmp_path


def arguments(folder, readme=True, config=CONFIG, limits=LIMITS):
    return (["--run-dir", str(folder / "run"), "--limits", limits, "--config", config,
             "--out", str(folder / "doc" / "datasheet.md"), "--plots", str(folder / "doc" / "datasheet")]
            + ["--readme", str(folder / "README.md")] * readme)


def generate(folder, **options):
    return datasheet.main(arguments(folder, **options))


def results(text):
    """The results table as {row name: {column: cell}}."""
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    start = next(index for index, line in enumerate(lines) if line.startswith("| Row | Limit | Worst"))
    header = datasheet.split_cells(lines[start])
    rows = {}
    for line in lines[start + 1:]:
        cells = datasheet.split_cells(line)
        if len(cells) != len(header):
            break
        rows[re.search(r"\((\w+)\)$", cells[0]).group(1)] = dict(zip(header, cells))
    return rows


def reverse_body(path, keep):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:keep] + lines[keep:][::-1]) + "\n")


# rows

@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_each_row_is_tagged_with_its_source(run, order):
    if order == "reversed":
        reverse_body(run / "run" / "spec" / "table.md", 2)
        reverse_body(run / "run" / "spec" / "values.csv", 1)
    assert generate(run) == 0
    rows = results((run / "doc" / "datasheet.md").read_text())
    assert {name: row["Source"] for name, row in rows.items()} == {
        "gain": "extracted", "model_noise": "model", "power_on_settling": "extracted"}


def test_worst_value_where_and_status_are_carried_through(run):
    assert generate(run) == 0
    rows = results((run / "doc" / "datasheet.md").read_text())
    assert rows["gain"]["Worst"] == "39.31 dB"
    assert rows["gain"]["Where"] == "slow_cold"
    assert rows["gain"]["Limit"] == "at least 39, at most 41 dB"
    assert rows["power_on_settling"]["Worst"] == "0.0061 s"
    assert rows["power_on_settling"]["Where"] == "slow_cold offset=0.01"
    assert rows["power_on_settling"]["Status"] == "met on the schematic"
    # a missed row stays in the table with the run's own word
    assert rows["model_noise"]["Worst"] == "17.5 %"
    assert rows["model_noise"]["Status"] == "missed"
    assert {row["Run"] for row in rows.values()} == {RUN}


def test_configured_netlists_are_schematics_when_nothing_is_drawn(run, tmp_path):
    config = tmp_path / "plain.toml"
    text = (CASES / "config.toml").read_text()
    config.write_text(text[:text.index("[[cell]]")] + text[text.index("[[spec]]"):])
    assert generate(run, config=str(config)) == 0
    rows = results((run / "doc" / "datasheet.md").read_text())
    assert rows["gain"]["Source"] == "schematic"
    assert rows["model_noise"]["Source"] == "model"


# curves

def test_gain_has_the_known_magnitude():
    frequency, gain = datasheet.gain_db(CASES / "ac.dat")
    assert np.allclose(frequency, [1e-2, 1, 1e2, 1e4])
    assert np.allclose(gain, [20 * np.log10(5), 40, 40, 20])


@pytest.mark.parametrize("folder, point", [
    ("tt", "tt"), ("tt_offset_-0.01", "tt offset=-0.01"),
    ("slow_cold_offset_0.01_temp_70", "slow_cold offset=0.01 temp=70"), ("tt_offset", "tt_offset")])
def test_run_folder_names_read_as_points(folder, point):
    corners = [{"name": "tt"}, {"name": "slow_cold"}]
    assert datasheet.folder_point(folder, corners) == point


def test_power_up_is_out_against_half_the_supply():
    time, offset = datasheet.out_from_mid_rail(CASES / "powerup.dat")
    assert np.allclose(time, [0, 1e-4, 1e-3, 1, 600])
    assert np.allclose(offset, [0, -0.02, -0.1, 0.005, 0.001])


def test_curves_are_drawn_small_and_missing_ones_are_named(run):
    assert generate(run) == 0
    text = (run / "doc" / "datasheet.md").read_text()
    for name in ("gain", "powerup", "thd"):
        picture = run / "doc" / "datasheet" / f"{name}.png"
        data = picture.read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert int.from_bytes(data[16:20], "big") == 600 and int.from_bytes(data[20:24], "big") == 350
        assert len(data) < 60_000
        assert f"](datasheet/{name}.png)" in text
    assert not (run / "doc" / "datasheet" / "noise.png").exists()
    assert "The noise curve is not drawn because the run holds no spec/noise/CORNER/noise_density.dat" in text
    assert "slow_cold is missing from this curve because the run holds no ac.dat for it." in text
    assert "tt offset=0.01, slow_cold offset=-0.01 and slow_cold offset=0.01 are missing" in text
    assert f"From the ac bench at tt (extracted), {RUN}." in text
    assert f"From the powerup bench at tt with offset at -0.01 (extracted), {RUN}." in text
    assert f"From the model bench at tt (model), {RUN}." in text


def test_a_bench_whose_row_gave_no_value_still_draws_its_curve(run):
    values = run / "run" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("power_on_settling,")))
    table = run / "run" / "spec" / "table.md"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(re.sub(r"\| 0\.0061 \|.*$", "|  | s |  |  |  | not measured |", line)
                               if "OUT stays within" in line else line for line in lines) + "\n")
    assert generate(run) == 0
    text = (run / "doc" / "datasheet.md").read_text()
    assert (run / "doc" / "datasheet" / "powerup.png").exists()
    assert f"From the powerup bench at tt with offset at -0.01 (extracted), {RUN}." in text
    assert results(text)["power_on_settling"]["Source"] == "no value"


def comparison_inputs(run, model_figures):
    spec = run / "run" / "spec"
    (spec / "ac" / "tt" / "post.log").write_text("gain_db = 40.5445\nf_low_hz = 0.150028\nf_high_hz = 298.495\n")
    (spec / "loop" / "tt").mkdir(parents=True)
    (spec / "loop" / "tt" / "post.log").write_text("pm_deg = 92.4315\nugf_hz = 271.739\n")
    model = (spec / "model" / "tt" / "model.json")
    record = json.loads(model.read_text())
    record["figures"] = model_figures
    model.write_text(json.dumps(record))


MODEL_FIGURES = {"gain_db": 40.5571, "f_high_hz": 297.74, "f_low_hz": 0.17474, "pm_deg": 92.2525,
                 "irn_model_uv": 15.571, "irn_transistor_uv": 15.4248}


def test_model_figures_stand_beside_the_transistors(run):
    comparison_inputs(run, MODEL_FIGURES)
    assert generate(run) == 0
    text = (run / "doc" / "datasheet.md").read_text()
    assert "| tt | 40.56 / 40.54 | 297.7 / 298.5 | 0.1747 / 0.15 | 92.25 / 92.43 | 15.57 / 15.42 |" in text
    assert "Left out: slow_cold (no spec/model/slow_cold/model.json, spec/ac/slow_cold/post.log, " in text


def test_model_comparison_refuses_a_missing_or_garbled_figure(run, capsys):
    comparison_inputs(run, {name: value for name, value in MODEL_FIGURES.items() if name != "pm_deg"})
    assert generate(run) == 1
    assert "print no model pm_deg" in capsys.readouterr().err
    loop_log = run / "run" / "spec" / "loop" / "tt" / "post.log"
    loop_log.write_text("pm_deg = nan-ish\n")
    model = run / "run" / "spec" / "model" / "tt" / "model.json"
    record = json.loads(model.read_text())
    record["figures"] = MODEL_FIGURES
    model.write_text(json.dumps(record))
    assert generate(run) == 1
    assert "cannot parse 'pm_deg = nan-ish'" in capsys.readouterr().err


def test_a_curve_gone_from_the_run_leaves_no_old_picture(run):
    assert generate(run) == 0
    shutil.rmtree(run / "run" / "spec" / "model")
    assert generate(run) == 0
    assert not (run / "doc" / "datasheet" / "thd.png").exists()
    assert "The THD curve is not drawn" in (run / "doc" / "datasheet.md").read_text()


def test_a_real_ac_record_fails(run, capsys):
    (run / "run" / "spec" / "ac" / "tt" / "ac.dat").write_text(" 1.0e+00  1.0e+02 \n 1.0e+01  1.0e+02 \n")
    assert generate(run) == 1
    assert "ac.dat" in capsys.readouterr().err
    assert not (run / "doc").exists()


def test_a_model_file_of_another_corner_fails(run, capsys):
    model = run / "run" / "spec" / "model" / "tt" / "model.json"
    model.write_text(model.read_text().replace('"tt"', '"slow_cold"'))
    assert generate(run) == 1
    assert "model.json" in capsys.readouterr().err


# readme

def test_readme_block_is_replaced_exactly_once(run):
    before = (CASES / "readme.md").read_text()
    assert generate(run) == 0
    assert generate(run) == 0
    after = (run / "README.md").read_text()
    assert after.count(datasheet.RESULTS_START) == 1 and after.count(datasheet.RESULTS_END) == 1
    head, rest = after.split(datasheet.RESULTS_START + "\n")
    block, tail = rest.split(datasheet.RESULTS_END + "\n")
    assert before.startswith(head) and before.endswith(tail)
    assert "an older table" not in after
    table = (run / "doc" / "datasheet.md").read_text().split("## Results")[1]
    lines = [line for line in block.splitlines() if line]
    assert "\n".join(lines) in table
    assert len(lines) == 2 + 3


@pytest.mark.parametrize("change", ["missing", "doubled", "ends first"])
def test_readme_markers_must_be_there_once(run, capsys, change):
    readme = run / "README.md"
    text = readme.read_text()
    if change == "missing":
        text = text.replace(datasheet.RESULTS_END + "\n", "")
    elif change == "doubled":
        text += "\n" + datasheet.RESULTS_START + "\n" + datasheet.RESULTS_END + "\n"
    else:
        text = text.replace(datasheet.RESULTS_START, "@").replace(datasheet.RESULTS_END, datasheet.RESULTS_START)
        text = text.replace("@", datasheet.RESULTS_END)
    readme.write_text(text)
    assert generate(run) == 1
    assert "README.md" in capsys.readouterr().err
    assert readme.read_text() == text
    assert not (run / "doc").exists()


# failure rules

def remove(path):
    path.unlink()


def garble(path):
    path.write_bytes(b"\xff\xfe\x00garbled")


def append(line):
    def change(path):
        path.write_text(path.read_text() + line + "\n")
    return change


FAILURES = {
    "table.md missing": ("run/spec/table.md", remove, "table.md: no such file"),
    "table.md unreadable": ("run/spec/table.md", garble, "table.md: cannot read"),
    "values.csv missing": ("run/spec/values.csv", remove, "values.csv: no such file"),
    "values.csv unreadable": ("run/spec/values.csv", garble, "values.csv: cannot read"),
    "revision missing": ("run/revision", remove, "revision: no such file"),
    "revision empty": ("run/revision", lambda path: path.write_text("\n"), "revision: expected one line"),
    "table line unparsed": ("run/spec/table.md", append("| Midband gain at 20 Hz | at most 3 |"), "table.md:6: cannot parse"),
    "values line unparsed": ("run/spec/values.csv", append("gain,tt,forty,dB,configured"), "values.csv:10: cannot parse"),
    "values netlist unknown": ("run/spec/values.csv", append("gain,tt,40,dB,extracted"), "values.csv:10: cannot parse"),
    "table row without spec": ("run/spec/table.md", append("| Offset at OUT | at most 60 | 2.3 | mV | tt | 2.3 | 2.3 | met |"),
                               "table.md:6: row 'Offset at OUT' has no [[spec]]"),
    "values row without spec": ("run/spec/values.csv", append("output_dc,tt,2.3,mV,configured"),
                                "values.csv:10: row output_dc has no [[spec]]"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_failure_rules(run, capsys, case):
    name, change, message = FAILURES[case]
    change(run / name)
    readme = (run / "README.md").read_text()
    assert generate(run) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("datasheet: ")
    assert message in error
    assert not (run / "doc").exists()
    assert (run / "README.md").read_text() == readme


def test_spec_row_missing_from_the_table_fails(run, capsys):
    reverse_body(run / "run" / "spec" / "table.md", 2)
    lines = (run / "run" / "spec" / "table.md").read_text().splitlines()
    (run / "run" / "spec" / "table.md").write_text("\n".join(line for line in lines if "Midband" not in line) + "\n")
    assert generate(run) == 1
    assert "no line for the [[spec]] rows gain" in capsys.readouterr().err


@pytest.mark.parametrize("which", ["limits", "config"])
def test_missing_or_unreadable_configuration_fails(run, tmp_path, capsys, which):
    absent = str(tmp_path / "absent.toml")
    assert generate(run, **{which: absent}) == 1
    assert "absent.toml: no such file" in capsys.readouterr().err
    broken = tmp_path / "broken.toml"
    broken.write_text("include = [\n")
    assert generate(run, **{which: str(broken)}) == 1
    assert "broken.toml: not valid TOML" in capsys.readouterr().err
    assert not (run / "doc").exists()


def test_configuration_must_include_the_limits(run, tmp_path, capsys):
    other = tmp_path / "limits.toml"
    shutil.copy(CASES / "limits.toml", other)
    assert generate(run, limits=str(other)) == 1
    assert "does not include the limits file" in capsys.readouterr().err


def test_command_line(run):
    command = [sys.executable, str(ROOT / "scripts" / "datasheet.py"), *arguments(run)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (run / "doc" / "datasheet.md").read_text().startswith("# ember-bridge\n")
    (run / "run" / "revision").unlink()
    failed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert failed.returncode == 1
    assert failed.stderr.strip().endswith("revision: no such file")


# conditions of the THD row

OMEGA = 2 * np.pi * datasheet.TONE_HZ


def distorted_tone(switch, high=0.03, low=0.005, amplitude=0.15, stop=10.0, step=0.5e-3):
    """A 20 Hz tone from 0.2 s with a second harmonic of `high` of the fundamental until `switch`
    seconds and `low` after it, beside its bridge reference."""
    time = np.arange(0, stop + step / 2, step)
    on = time >= datasheet.TONE_START_S
    harmonic = np.where(time < switch, high, low)
    out = on * amplitude * (np.sin(OMEGA * time) + harmonic * np.sin(2 * OMEGA * time))
    reference = on * 1.5e-3 * np.sin(OMEGA * time)
    return time, out, reference


@pytest.mark.parametrize("switch, settled", [(3.0, 3.25), (5.0, 5.25), (0.0, 0.5)])
def test_thd_settling_is_the_first_window_from_which_every_window_holds(switch, settled):
    time, out, reference = distorted_tone(switch)
    found, largest = datasheet.thd_settling(time, out, reference, 1.0)
    assert found == pytest.approx(settled, abs=1e-9)
    assert largest == pytest.approx(3.0 if switch else 0.5, rel=2e-3)


def test_thd_settling_that_never_holds_and_a_record_too_short():
    time, out, reference = distorted_tone(20.0)
    assert datasheet.thd_settling(time, out, reference, 1.0)[0] is None
    assert datasheet.thd_settling(time, out, reference, 4.0)[0] == pytest.approx(0.5)
    with pytest.raises(datasheet.DatasheetError, match="ends before"):
        datasheet.thd_settling(time[time < 0.3], out[time < 0.3], reference[time < 0.3], 1.0)


def tran_point(run_dir, where, swing_mv, switch):
    folder = run_dir / "spec" / "tran" / datasheet.point_folder(where)
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"gain_db = 40.0\nthd_pct = 0.5\nout_pp_mv = {swing_mv}\n")
    time, out, reference = distorted_tone(switch)
    np.savetxt(folder / "tone.dat", np.column_stack((time, out, time, reference)))
    return folder


def thd_result(points):
    spec = {"name": "thd", "figure": "tran.thd_pct", "max": 1}
    return datasheet.Result(spec, {}, [(0.5, where) for where in points], "extracted")


@pytest.mark.parametrize("order", [1, -1])
def test_thd_conditions_name_the_swing_and_the_latest_settling(tmp_path, order):
    points = [("fast_hot temp=70 vdd=0.65", 301.5, 5.0), ("slow_cold temp=0 vdd=0.65", 287.0, 3.0),
              ("tt temp=0 vdd=0.65", 305.0, 0.0)][::order]
    for where, swing, switch in points:
        tran_point(tmp_path, where, swing, switch)
    text = datasheet.thd_conditions(tmp_path, [thd_result([where for where, _, _ in points])])[0]
    assert text.startswith(datasheet.THD_BENCH)
    assert "fast_hot temp=70 vdd=0.65, 302 mV" in text and "slow_cold temp=0 vdd=0.65, 287 mV" in text
    assert "short of 300 mV at slow_cold temp=0 vdd=0.65," in text
    assert ("only from 5.25 s at fast_hot temp=70 vdd=0.65 and 3.25 s at slow_cold temp=0 vdd=0.65 on"
            in text)


def test_thd_conditions_say_where_the_last_window_misses(tmp_path):
    tran_point(tmp_path, "sf_hot temp=70 vdd=0.65", 300.0, 20.0)
    text = datasheet.thd_conditions(tmp_path, [thd_result(["sf_hot temp=70 vdd=0.65"])])[0]
    assert "is above 1 % in the last window at sf_hot temp=70 vdd=0.65." in text


def test_thd_conditions_refuse_a_missing_record_or_swing(tmp_path):
    folder = tran_point(tmp_path, "tt temp=0 vdd=0.65", 300.0, 0.0)
    (folder / "tone.dat").unlink()
    with pytest.raises(datasheet.DatasheetError, match="tone.dat"):
        datasheet.thd_conditions(tmp_path, [thd_result(["tt temp=0 vdd=0.65"])])
    (folder / "tone.dat").write_text("garbled\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.thd_conditions(tmp_path, [thd_result(["tt temp=0 vdd=0.65"])])
    (folder / "post.log").write_text("gain_db = 40.0\n")
    with pytest.raises(datasheet.DatasheetError, match="out_pp_mv"):
        datasheet.thd_conditions(tmp_path, [thd_result(["tt temp=0 vdd=0.65"])])


def test_thd_conditions_are_empty_without_a_thd_row(tmp_path):
    assert datasheet.thd_conditions(tmp_path, []) == []
