"""Datasheet tables"""

import csv
from pathlib import Path

from . import decks

HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(ValueError):
    """A values file that can't be tabled."""


def read_values_csv(path):
    """The figures of one sign-off run's values.csv as {(row, where): (value, unit, netlist)}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} was not written")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(HEADER)}")
    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {row} at {where} is not a number: {text!r}") from None
        if (row, where) in found:
            raise DatasheetError(f"{path}:{number}: {row} at {where} is given twice")
        found[(row, where)] = (value, unit, netlist)
    return found


def corner_order(where, corners):
    """Sort key of a 'corner condition=value' place, by the specification's corner order."""
    name, _, conditions = where.partition(" ")
    if name not in corners:
        raise DatasheetError(f"{where!r} does not start with a corner of the specification")
    return corners.index(name), conditions


def corner_table(row, schematic, extracted, corners, digits=4):
    """Markdown lines of one row at every place, schematic beside extracted."""
    places = {where for name, where in schematic if name == row}
    other = {where for name, where in extracted if name == row}
    if not places:
        raise DatasheetError(f"no figure of {row} in the schematic run")
    if places != other:
        missing = sorted(places ^ other)
        raise DatasheetError(f"{row} is not given at the same places in both runs ({', '.join(missing)})")
    units = {schematic[(row, where)][1] for where in places} | {extracted[(row, where)][1] for where in places}
    if len(units) != 1:
        raise DatasheetError(f"{row} is given in {sorted(units)}")
    unit = units.pop()
    lines = [f"| {row} at | schematic ({unit}) | extracted ({unit}) |", "|---|---|---|"]
    for where in sorted(places, key=lambda place: corner_order(place, corners)):
        lines.append(f"| {where} | {schematic[(row, where)][0]:.{digits}g} | {extracted[(row, where)][0]:.{digits}g} |")
    return lines


def tables(rows, schematic_paths, extracted_path, limits=decks.LIMITS):
    """The corner tables of several rows from the schematic runs' and the extracted run's values files."""
    corners = list(decks.corners(limits))
    schematic = {}
    for path in schematic_paths:
        for key, value in read_values_csv(path).items():
            if key in schematic:
                raise DatasheetError(f"{key[0]} at {key[1]} is given by two schematic runs")
            schematic[key] = value
    extracted = read_values_csv(extracted_path)
    lines = []
    for row in rows:
        lines += corner_table(row, schematic, extracted, corners) + [""]
    return lines
