"""Specification rows and corners"""

import dataclasses
import math
import tomllib
from pathlib import Path

from . import measures

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pixel_tile.limits.toml"


class SpecError(ValueError):
    """A limits file that can't be used."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    least: float | None
    most: float | None
    unit: str
    at: tuple
    corners: tuple | None
    samples: int | None
    stretch: bool
    statistic: str | None = None

    def conditions(self):
        """Each set of bench conditions that the row is held at; a list in 'at' gives one set a value."""
        found = [{}]
        for name, value in self.at:
            choices = value if isinstance(value, (list, tuple)) else [value]
            found = [dict(known, **{name: choice}) for known in found for choice in choices]
        return found

    def margins(self, value):
        """(margin, limit) against each limit of the row, negative past it."""
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"row {self.name}: {value!r} is not a finite number")
        found = []
        if self.least is not None:
            found.append((value - self.least, self.least))
        if self.most is not None:
            found.append((self.most - value, self.most))
        if not found:
            raise SpecError(f"row {self.name} has no limit")
        return found

    def margin(self, value):
        """Distance from the value to the nearer limit, negative past it."""
        return min(self.margins(value))[0]

    def relative_margin(self, value):
        """The margin as a fraction of the nearer limit's size, or None for a limit of zero."""
        margin, limit = min(self.margins(value))
        return margin / abs(limit) if limit else None

    def limit_text(self):
        parts = []
        if self.least is not None:
            parts.append(f">= {self.least:g}")
        if self.most is not None:
            parts.append(f"<= {self.most:g}")
        return " and ".join(parts)


def _number(entry, key, where):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: {key} is not a number: {value!r}")
    return float(value)


def _table(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: limits file not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not a readable TOML file: {error}") from None


def corners(path=LIMITS):
    """The specification's corners by name, in its order."""
    found = {}
    for n, entry in enumerate(_table(path).get("corner", [])):
        where = f"{path}: corner {n + 1}"
        if not isinstance(entry, dict):
            raise SpecError(f"{where} is not a table")
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise SpecError(f"{where} has no {missing[0]}")
        name = entry["name"]
        if name in found:
            raise SpecError(f"{where}: corner {name} is given twice")
        found[name] = Corner(str(name), str(entry["process"]), _number(entry, "vdd", where),
                             _number(entry, "temp", where), str(entry.get("res", "typ")), str(entry.get("cap", "typ")))
    if not found:
        raise SpecError(f"{path} names no corner")
    return found


def rows(path=LIMITS):
    """The specification's rows, in its order."""
    known = corners(path)
    found = []
    for n, entry in enumerate(_table(path).get("spec", [])):
        where = f"{path}: spec {n + 1}"
        if not isinstance(entry, dict) or "name" not in entry or "figure" not in entry:
            raise SpecError(f"{where} has no name or no figure")
        where = f"{path}: row {entry['name']}"
        bench, dot, figure = str(entry["figure"]).partition(".")
        if not dot or not bench or not figure:
            raise SpecError(f"{where}: figure {entry['figure']!r} is not BENCH.NAME")
        at = entry.get("at", {})
        if not isinstance(at, dict):
            raise SpecError(f"{where}: 'at' is not a table")
        for name, value in at.items():
            choices = value if isinstance(value, list) else [value]
            if not choices or not all(isinstance(choice, (int, float, str)) and not isinstance(choice, bool)
                                      for choice in choices):
                raise SpecError(f"{where}: condition {name} is not a number, a text or a list of them")
        row_corners = entry.get("corners")
        if row_corners is not None:
            unknown = [name for name in row_corners if name not in known]
            if unknown:
                raise SpecError(f"{where}: unknown corner {unknown[0]}")
            row_corners = tuple(row_corners)
        least, most = _number(entry, "min", where), _number(entry, "max", where)
        stretch = bool(entry.get("stretch", False))
        if least is not None and most is not None and least > most:
            raise SpecError(f"{where}: min {least:g} is above max {most:g}")
        if least is None and most is None and not stretch:
            raise SpecError(f"{where}: a binding row needs a min or a max")
        at = tuple(sorted((name, tuple(value) if isinstance(value, list) else value) for name, value in at.items()))
        statistic = entry.get("statistic")
        if statistic is not None and not isinstance(statistic, str):
            raise SpecError(f"{where}: statistic {statistic!r} is not a text")
        found.append(Row(str(entry["name"]), bench, figure, least, most, str(entry.get("unit", "")), at,
                         row_corners, entry.get("samples"), stretch, statistic))
    if not found:
        raise SpecError(f"{path} holds no spec row")
    return found


def worst(row, figures):
    """The entry of a mapping with the least margin to the row's limits: (key, value, margin)."""
    if not figures:
        raise SpecError(f"row {row.name} has no figure to pick the worst of")
    key, margin = measures.worst_of({known: row.margin(value) for known, value in figures.items()}, "min")
    return key, figures[key], margin
