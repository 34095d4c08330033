# ============================================================================
# conftest.py    Shared decks, raw writer and command runner
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

# One thread for numpy and its children, so that a test run with ngspice
# alongside stays within two cores.
THREAD_LIMITS = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}
os.environ.update(THREAD_LIMITS)

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


# ---------------------------------------------------------------- ngspice decks

def run_deck(deck, directory, outputs):
    """Run a deck of tests/cases in directory and return the directory."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run(
        [ngspice, "-b", str(CASES / deck)],
        cwd=directory, capture_output=True, text=True, timeout=60,
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice failed on {deck}:\n{log}"
    for name in outputs:
        assert (directory / name).is_file(), f"{deck} wrote no {name}:\n{log}"
    return directory


def deck_raw(deck, factory):
    """Run a deck of tests/cases that writes one raw file of its own name, and return that file."""
    stem = Path(deck).stem
    return run_deck(deck, factory.mktemp(stem), [f"{stem}.raw"]) / f"{stem}.raw"


@pytest.fixture(scope="session")
def rc_match(tmp_path_factory):
    return run_deck("rc_match.sp", tmp_path_factory.mktemp("rc_match"),
                    ["rc_match.raw", "rc_match_binary.raw"])


@pytest.fixture(scope="session")
def two_copies(tmp_path_factory):
    return deck_raw("ac_two_copies.sp", tmp_path_factory)


@pytest.fixture(scope="session")
def loop_tian(tmp_path_factory):
    return deck_raw("loop_tian.sp", tmp_path_factory)


# ---------------------------------------------------------------- raw writer
# Writes the ASCII layout of ngspice, for data shaped by hand.

def write_raw(path, vectors, plotname="AC Analysis"):
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in columns)
    points = len(columns[0])

    lines = [
        "Title: hand-made data",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "frequency" if name == "frequency" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")

    for point in range(points):
        for index, column in enumerate(columns):
            value = column[point]
            text = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
        lines.append("")

    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------- command line

def run_measure(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), **THREAD_LIMITS)
    return subprocess.run(
        [sys.executable, "-m", "hokdec.measure", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=60, env=environment,
    )


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"stray line on stdout: {line!r}"
        figures[name] = float(value)
    return figures
