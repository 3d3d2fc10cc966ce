"""Row figures of a sign-off run by corner, and the worst of them."""

import csv
import math
import os
import re

from model.errors import MeasureError

COLUMNS = ["row", "where", "value", "unit", "netlist"]
# 'tt', 'slow_hot sample 12', 'fast_hot iforce=20p', 'tt code=3 sample 1'
WHERE = re.compile(r"^(?P<corner>[A-Za-z]\w*)(?: (?P<at_first>\S+=\S+))?(?: sample (?P<sample>\d+))?(?: (?P<at>\S+=\S+))?$")


def read_values(path):
    """Rows of a values.csv as dicts, with the value as a float (nan where not measured)."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise MeasureError(f"{path}: columns are {reader.fieldnames}, expected {COLUMNS}")
        rows = []
        for number, entry in enumerate(reader, start=2):
            if not WHERE.match(entry["where"] or ""):
                raise MeasureError(f"{path}:{number}: cannot read where '{entry['where']}'")
            try:
                entry["value"] = float(entry["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: value '{entry['value']}' is not a number") from None
            rows.append(entry)
    if not rows:
        raise MeasureError(f"{path}: holds no figures")
    return rows


def corner_of(where):
    match = WHERE.match(where)
    if not match:
        raise MeasureError(f"cannot read where '{where}'")
    return match.group("corner")


def row_figures(rows, row):
    """{where: value} of one row."""
    figures = {entry["where"]: entry["value"] for entry in rows if entry["row"] == row}
    if not figures:
        raise MeasureError(f"no figures of row {row}")
    return figures


def by_corner(figures):
    """{corner: [values]} of a row's figures, samples and parameters grouped under their corner."""
    grouped = {}
    for where, value in figures.items():
        grouped.setdefault(corner_of(where), []).append(value)
    return grouped


def worst(figures, sense):
    """(where, value) of the worst figure: the highest for sense 'max', the lowest for 'min'.

    A figure that was not measured (nan) is the worst of all, because a row is
    only as good as its missing corner.
    """
    if sense not in ("max", "min"):
        raise ValueError(f"sense is '{sense}', expected 'max' or 'min'")
    if not figures:
        raise MeasureError("no figures to pick the worst of")
    missing = [where for where, value in figures.items() if math.isnan(value)]
    if missing:
        return missing[0], math.nan
    pick = max if sense == "max" else min
    where = pick(figures, key=figures.get)
    return where, figures[where]
