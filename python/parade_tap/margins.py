"""Figures and limits of a sign-off run"""

import csv
import math
import tomllib
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")


class MarginError(ValueError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MarginError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MarginError(f"{where}: {text!r} is not finite")
    return value


def read_values(path):
    """Rows of a values.csv that signoff wrote, each a dict of row, where, value (a float), unit and netlist."""
    path = Path(path)
    text = path.read_text()
    if not text.strip():
        raise MarginError(f"{path}: empty")

    # Check the header
    lines = text.splitlines()
    reader = csv.reader(lines)
    header = next(reader)
    if tuple(header) != COLUMNS:
        raise MarginError(f"{path}: header {','.join(header)!r}, expected {','.join(COLUMNS)!r}")

    # Read each row
    rows = []
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS) or not fields[0] or not fields[1]:
            raise MarginError(f"{path}:{number}: garbled line {lines[number - 1]!r}")
        row = dict(zip(COLUMNS, fields))
        row["value"] = _number(row["value"], f"{path}:{number}")
        rows.append(row)
    return rows


def _spec_files(paths):
    """Each file once, followed by the files that it includes."""
    seen = []
    pending = [Path(path) for path in paths]
    while pending:
        path = pending.pop(0)
        if path.resolve() in [found.resolve() for found, _ in seen]:
            continue
        try:
            table = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as failure:
            raise MarginError(f"{path}: {failure}") from None
        seen.append((path, table))
        included = table.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(_project_root(path) / name)
    return seen


def _project_root(path):
    """The folder that holds signoff/, from which include paths are written."""
    path = Path(path).resolve()
    return path.parent.parent if path.parent.name == "signoff" else path.parent


def read_limits(paths):
    """Row name to a dict of figure, min, max, unit, about, stretch, corners and at, from the [[spec]] rows of these files."""
    if isinstance(paths, (str, Path)):
        paths = [paths]
    limits = {}
    for path, table in _spec_files(paths):
        for entry in table.get("spec", []):
            name = entry.get("name")
            if not name or not entry.get("figure"):
                raise MarginError(f"{path}: a [[spec]] row without name or figure ({entry})")
            if name in limits:
                raise MarginError(f"{path}: row {name} is written twice")
            bounds = {}
            for key in ("min", "max"):
                bounds[key] = None if entry.get(key) is None else _number(entry[key], f"{path}: {name}.{key}")
            limits[name] = {
                "figure": entry["figure"],
                "min": bounds["min"],
                "max": bounds["max"],
                "unit": entry.get("unit", ""),
                "about": entry.get("about", ""),
                "stretch": bool(entry.get("stretch", False)),
                "corners": list(entry.get("corners", [])),
                "at": dict(entry.get("at", {})),
            }
    if not limits:
        raise MarginError(f"no [[spec]] rows in {', '.join(map(str, paths))}")
    return limits


def _one_side(difference, bound):
    if bound:
        return difference / abs(bound)

    # A zero bound has no scale, so any miss or slack is infinitely many times it
    return math.copysign(math.inf, difference) if difference else 0.0


def margin(value, limit_min, limit_max):
    """Signed margin as a fraction of the limit, positive or zero when the value meets it."""
    if limit_min is None and limit_max is None:
        raise MarginError("no limit to hold the value to")
    value = _number(value, "value")
    sides = []
    if limit_min is not None:
        sides.append(_one_side(value - _number(limit_min, "min"), limit_min))
    if limit_max is not None:
        sides.append(_one_side(_number(limit_max, "max") - value, limit_max))
    return min(sides)
