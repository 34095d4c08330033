# ============================================================================
# test_characteristics.py    Run values, worst corners and datasheet tables
# ============================================================================

import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from hokdec import runs
from hokdec.runs import RunError

RUN = CASES / "run_small"
CONFIG = CASES / "run_small.toml"
PENDING = CASES / "run_small.pending"
LABEL = "signoff run on a fresh clone of abc1234, 2026-12-23"


def generate(table, run, tmp_path, config=CONFIG, pending=PENDING):
    out = tmp_path / f"{table}.rst"
    done = subprocess.run(
        [sys.executable, str(ROOT / "doc/characteristics.py"), table, "--run", str(run), "--label", LABEL,
         "--config", str(config), "--pending", str(pending), "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    return done, out.read_text() if out.is_file() else None


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


def line_of(text, first):
    found = [line.split() for line in text.splitlines() if line.startswith(first)]
    assert len(found) == 1, f"{first} starts {len(found)} lines"
    return found[0]


def cells(text, parameter, *headings):
    """The cells of a parameter's line under headings, cut at the header's columns."""
    lines = text.splitlines()
    header = next(line for line in lines if line.startswith("Parameter"))
    line = next(line for line in lines if line.startswith(parameter))
    return [line[header.index(heading):].split("  ")[0].strip() for heading in headings]


# ---------------------------------------------------------------- reading

def test_configuration_rows_corners_and_origin():
    config = runs.config(CONFIG)
    assert config.corners == ["tt", "ss_cold", "ff_cold"]
    assert config.supplies == {"tt": 1.2, "ss_cold": 1.08, "ff_cold": 1.32}
    assert [row.name for row in config.rows] == ["gain", "nf", "power", "model_gain", "yield_high"]
    assert [row.locked for row in config.rows] == [True, True, True, True, False]
    assert [row.sense for row in config.rows] == ["min", "max", "max", "max", "min"]
    assert config.rows[-1].bench == "mismatch"
    assert config.netlist == "extracted"


def test_values_by_row_and_corner():
    found = runs.values(RUN / "values.csv")
    assert found["gain"]["ss_cold"].value == pytest.approx(14.08)
    assert found["yield_high"]["ss_cold vdd=1.32, mean of 40 samples"].value == pytest.approx(0.90)
    assert "model_gain" not in found


@pytest.mark.parametrize("edit, phrase", [
    (lambda text: text.replace("14.08", "14.O8"), "value '14.O8' of gain at ss_cold is not a number"),
    (lambda text: text.replace("14.08", "14,08"), "values.csv:3: 6 fields, 5 expected"),
    (lambda text: text.replace("4.75", "nan"), "value of nf at ff_cold is not finite"),
    (lambda text: text.replace("23.5,mW", "23.5"), "4 fields, 5 expected"),
    (lambda text: text.replace("row,where", "name,where"), "the header is not"),
    (lambda text: text + "gain,tt,15.0,dB,configured\n", "gain at tt is given twice"),
    (lambda text: "", "the header is not"),
])
def test_garbled_values_fail(tmp_path, edit, phrase):
    path = tmp_path / "values.csv"
    path.write_text(edit((RUN / "values.csv").read_text()))
    with pytest.raises(RunError, match=phrase):
        runs.values(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(RunError, match="no such file"):
        runs.values(tmp_path / "values.csv")
    with pytest.raises(RunError, match="no such file"):
        runs.config(tmp_path / "config.toml")
    with pytest.raises(RunError, match="no such file"):
        runs.pending(tmp_path / "pending")


# ---------------------------------------------------------------- worst corner
# The worst is the lowest value of a min row and the highest of a max row,
# wherever it stands in the run.

def found_from(row, values):
    return {row: {corner: runs.Value(corner, value, "dB", "configured") for corner, value in values.items()}}


@pytest.mark.parametrize("name, values, worst", [
    ("gain", {"tt": 15.0, "ss_cold": 14.0, "ff_cold": 16.0}, "ss_cold"),
    ("gain", {"tt": 14.0, "ss_cold": 15.0, "ff_cold": 16.0}, "tt"),
    ("gain", {"tt": 16.0, "ss_cold": 15.0, "ff_cold": 14.0}, "ff_cold"),
    ("nf",   {"tt": 4.0, "ss_cold": 4.75, "ff_cold": 3.5}, "ss_cold"),
    ("nf",   {"tt": 4.75, "ss_cold": 4.0, "ff_cold": 3.5}, "tt"),
    ("nf",   {"tt": 3.5, "ss_cold": 4.0, "ff_cold": 4.75}, "ff_cold"),
])
def test_worst_in_every_order(name, values, worst):
    row = {row.name: row for row in runs.config(CONFIG).rows}[name]
    assert runs.worst_corner(found_from(name, values), row, ["tt", "ss_cold", "ff_cold"]) == worst


def test_worst_with_a_corner_missing_fails():
    row = runs.config(CONFIG).rows[0]
    with pytest.raises(RunError, match="no value of gain at ff_cold"):
        runs.worst_corner(found_from("gain", {"tt": 15.0, "ss_cold": 14.0}), row, ["tt", "ss_cold", "ff_cold"])


# ---------------------------------------------------------------- electrical table

def test_electrical_table_of_the_small_run(tmp_path):
    done, text = generate("electrical", RUN, tmp_path)
    assert done.returncode == 0, done.stderr
    lines = text.splitlines()
    assert lines[0].startswith(".. Generated by doc/characteristics.py")
    assert LABEL in " ".join(lines[:2])

    columns = ("Unit", "Corners", "Min", "Typ", "Max", "Limit", "Source")
    assert cells(text, "Gain, 0.1", *columns) == ["dB", "all", "14.08", "15.25", "16.50", "12 min", "extracted"]
    assert cells(text, "NF, 0.2", *columns) == ["dB", "all", "3.50", "4.00", "4.75", "5.5 max", "extracted"]
    assert cells(text, "Power", *columns) == ["mW", "tt", "", "23.50", "", "25 max", "extracted"]

    # A min row held at one corner other than tt gives its figure under Min.
    assert cells(text, "Share of samples", *columns) == [
        "", "ss_cold vdd=1.32, 40 samples", "0.90", "", "", "0.95 min (own)", "extracted"]


def test_not_measured_row_keeps_its_place_and_reason(tmp_path):
    done, text = generate("electrical", RUN, tmp_path)
    assert done.returncode == 0, done.stderr
    assert cells(text, "Model gain error", "Unit", "Corners", "Min", "Typ", "Max", "Limit", "Source") == [
        "dB", "not measured", "", "", "", "1 max", ""]
    names = [line.split("  ")[0] for line in text.splitlines() if line[:1].isupper() and "  " in line]
    assert names[1:] == ["Gain, 0.1 to 2.5 GHz, lowest", "NF, 0.2 to 2.5 GHz, highest", "Power from VDD and VDDQ",
                         "Model gain error at 1 GHz", "Share of samples that pass at 2 GHz, at 1.32 V"]
    assert "* Model gain error at 1 GHz: the model is not built yet" in text


def test_min_and_max_do_not_follow_line_order(tmp_path):
    run = copy_run(tmp_path)
    path = run / "values.csv"
    head, *lines = path.read_text().splitlines()
    path.write_text("\n".join([head, *reversed(lines)]) + "\n")
    done, text = generate("electrical", run, tmp_path)
    assert done.returncode == 0, done.stderr
    assert cells(text, "Gain, 0.1", "Min", "Typ", "Max") == ["14.08", "15.25", "16.50"]
    assert cells(text, "NF, 0.2", "Min", "Typ", "Max") == ["3.50", "4.00", "4.75"]


def test_settings_of_one_corner_keep_the_value_nearest_the_bound(tmp_path):
    run = copy_run(tmp_path)
    path = run / "values.csv"
    text = path.read_text().replace("gain,tt,15.25,dB,configured\n",
                                    "gain,tt trim=0,15.25,dB,configured\ngain,tt trim=15,14.9,dB,configured\n")
    text = text.replace("nf,ff_cold,4.75,dB,configured\n",
                        "nf,ff_cold trim=0,4.75,dB,configured\nnf,ff_cold trim=15,4.5,dB,configured\n")
    path.write_text(text)
    done, text = generate("electrical", run, tmp_path)
    assert done.returncode == 0, done.stderr
    assert cells(text, "Gain, 0.1", "Min", "Typ", "Max") == ["14.08", "14.90", "16.50"]
    assert cells(text, "NF, 0.2", "Min", "Typ", "Max") == ["3.50", "4.00", "4.75"]


@pytest.mark.parametrize("edit, phrase", [
    (lambda text: text.replace("nf,ff_cold,4.75,dB,configured\n", ""), "no value of nf at ff_cold"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("gain,")) + "\n",
     "no row gain, and the pending list gives no reason"),
    (lambda text: text.replace("23.5", "23.5 mW"), "is not a number"),
    (lambda text: text.replace("4.0,dB", "4.0,mW"), "nf at tt is in 'mW'"),
    (lambda text: text + "gain,ss_hot,14.0,dB,configured\n", "where the configuration does not run it"),
    (lambda text: text + "stray,tt,1.0,dB,configured\n", "rows that the configuration lacks: stray"),
    (lambda text: text.replace("power,tt,", "power,,"), "power has a value with no corner"),
])
def test_broken_run_fails_with_a_clear_error(tmp_path, edit, phrase):
    run = copy_run(tmp_path)
    path = run / "values.csv"
    path.write_text(edit(path.read_text()))
    done, text = generate("electrical", run, tmp_path)
    assert done.returncode != 0
    assert text is None
    assert done.stderr.startswith("error: ") and phrase in done.stderr, done.stderr


def test_missing_run_or_pending_list_fails(tmp_path):
    done, _ = generate("electrical", tmp_path / "nowhere", tmp_path)
    assert done.returncode != 0 and "values.csv: no such file" in done.stderr
    done, _ = generate("electrical", RUN, tmp_path, pending=tmp_path / "pending")
    assert done.returncode != 0 and "pending: no such file" in done.stderr


def test_unexplained_row_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("iip2  another bench, not built\n")
    done, _ = generate("electrical", RUN, tmp_path, pending=pending)
    assert done.returncode != 0
    assert "no row model_gain, and the pending list gives no reason" in done.stderr


# ---------------------------------------------------------------- enable table

def test_enable_table_of_the_small_run(tmp_path):
    done, text = generate("enable", RUN, tmp_path)
    assert done.returncode == 0, done.stderr
    assert text.splitlines()[0].startswith(".. Generated by doc/characteristics.py")
    assert line_of(text, "ss_cold") == ["ss_cold", "1.08", "0.370", "0.696", "0.326"]
    assert line_of(text, "ff_cold") == ["ff_cold", "1.32", "0.466", "0.810", "0.344"]
    assert "exceeds 0.810 V (VIH at ff_cold)" in text
    assert "below 0.370 V (VIL at ss_cold)" in text


@pytest.mark.parametrize("corner, edit, phrase", [
    ("ff_cold", None, "ff_cold/run.log: no such log"),
    ("tt", lambda text: text.replace("vil_v = 0.425", "vil_v = 0.4.25"), "printed no vil_v at tt"),
    ("ss_cold", lambda text: text.replace("vil_v = 0.370", "vil_v = 0.750"), "VIL 0.750 V is not below VIH"),
])
def test_broken_enable_run_fails(tmp_path, corner, edit, phrase):
    run = copy_run(tmp_path)
    log = run / "enable" / corner / "run.log"
    if edit is None:
        log.unlink()
    else:
        log.write_text(edit(log.read_text()))
    done, text = generate("enable", run, tmp_path)
    assert done.returncode != 0
    assert text is None
    assert phrase in done.stderr, done.stderr
