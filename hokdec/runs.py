# ============================================================================
# runs.py    Rows, values and worst corners of a sign-off run
# ============================================================================

import csv
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from hokdec import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class RunError(MeasurementError):
    """A run, configuration or pending list that is missing or garbled."""


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float = None
    maximum: float = None
    corners: list = field(default_factory=list)
    samples: int = 0
    stretch: bool = False
    locked: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def sense(self):
        """'min' for a row held at or above its limit, 'max' for one held at or below."""
        if (self.minimum is None) == (self.maximum is None):
            raise RunError(f"row {self.name} must have exactly one of min and max")
        return "min" if self.minimum is not None else "max"


@dataclass
class Config:
    name: str
    corners: list
    rows: list
    netlist: str
    supplies: dict


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str


# ---------------------------------------------------------------- configuration

def _load(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None


def config(path):
    """The corners and rows of a sign-off configuration, with its include resolved.

    Included paths are taken from the project's root, as signoff takes them.
    Rows of an included file are the specification's (locked), rows of the
    configuration itself are the project's own.
    """
    path = Path(path)
    top = _load(path)
    layers = []
    if "include" in top:
        for name in [top["include"]] if isinstance(top["include"], str) else top["include"]:
            included = _load(ROOT / name)
            if "include" in included:
                raise RunError(f"{name} includes another file, which this reader does not follow")
            layers.append((included, True))
    layers.append((top, False))

    corners, rows, supplies = [], [], {}
    try:
        for data, locked in layers:
            for corner in data.get("corner", []):
                corners.append(corner["name"])
                supplies[corner["name"]] = corner.get("vdd")
            for spec in data.get("spec", []):
                rows.append(Row(spec["name"], spec["figure"], spec.get("unit", ""), spec.get("about", ""),
                                spec.get("min"), spec.get("max"), spec.get("corners", []),
                                spec.get("samples", 0), spec.get("stretch", False), locked))
    except KeyError as error:
        raise RunError(f"{path}: a corner or row has no {error.args[0]}") from None
    if not corners:
        raise RunError(f"{path} names no corner")

    library = top.get("library", {})
    netlist = "extracted" if library.get("extracted") or library.get("layout") else "schematic"
    return Config(top.get("name", path.stem), corners, rows, netlist, supplies)


def pending(path):
    """Items of a pending list, each name with its reason."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    items = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise RunError(f"{path}:{number}: item {name} gives no reason")
        items[name] = reason.strip()
    return items


# ---------------------------------------------------------------- values

def values(path):
    """Values of a run's values.csv, keyed by row and then by where."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise RunError(f"{path}: the header is not {','.join(COLUMNS)}")

    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS):
            raise RunError(f"{path}:{number}: {len(line)} fields, {len(COLUMNS)} expected")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: value {text!r} of {row} at {where} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: value of {row} at {where} is not finite")
        if where in found.setdefault(row, {}):
            raise RunError(f"{path}:{number}: {row} at {where} is given twice")
        found[row][where] = Value(where, value, unit, netlist)
    return found


def corner_values(found, row, corners):
    """{corner: value} of a row that holds at each of corners, failing on any that is missing."""
    if row.name not in found:
        raise RunError(f"the run has no row {row.name}")
    measured = found[row.name]
    missing = [corner for corner in corners if corner not in measured]
    if missing:
        raise RunError(f"the run has no value of {row.name} at {', '.join(missing)}")
    return {corner: measured[corner].value for corner in corners}


def worst_corner(found, row, corners):
    """The corner at which a row comes nearest its limit in the run, the first on a tie."""
    measured = corner_values(found, row, corners)
    pick = min if row.sense == "min" else max
    return pick(corners, key=lambda corner: measured[corner])
