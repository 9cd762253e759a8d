"""The specification as data: rows, corners, conditions and the unmet list.

Everything that gates is read from lvf/data/*.csv; nothing else in the project retypes a
limit or a corner.  A row with a figure from the brief holds the brief's figure as its limit
(the project eases no brief row and revises none); every other row, and the corner table,
must equal what lvf.budget computes, limit, sense and kind, so none moves without its source.
"""
import csv
import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import budget
from .errors import LvfError

DATA = Path(__file__).parent / "data"


@dataclass(frozen=True)
class Row:
    id: str
    block: str
    figure: str
    unit: str
    sense: str  # 'max' or 'min'
    brief: float | None  # the brief's figure, None where the brief gives none
    limit: float
    reason: str
    kind: str  # 'binding' or 'stretch'
    corners: tuple
    bench: str
    views: tuple
    draws: int = 0  # Monte Carlo draws (or seeds) a run needs for its pass to count; 0: any run

    def passes(self, value) -> bool:
        """True when value meets the limit. NaN or None never passes."""
        if value is None or (isinstance(value, float) and math.isnan(value)):
            return False
        if self.sense == "max":
            return value <= self.limit
        return value >= self.limit

    def limit_text(self) -> str:
        op = "<=" if self.sense == "max" else ">="
        txt = f"{op} {self.limit:g}"
        if self.brief is None:
            txt += " (brief: none)"
        elif self.brief != self.limit:
            txt += f" (brief: {self.brief:g})"
        return txt


@dataclass(frozen=True)
class Corner:
    name: str
    models: str  # section of the kit's combined model library
    mc_models: str  # section with mismatch
    vdd: float
    temp: float
    rc_style: str  # Magic extraction style used for the re-simulation at this corner
    reason: str


def _read(name):
    with open(DATA / f"{name}.csv", newline="") as f:
        return list(csv.DictReader(f))


def _num(s):
    s = s.strip()
    return None if s == "" else float(s)


@lru_cache(maxsize=None)
def rows() -> dict:
    out = {}
    for r in _read("spec"):
        row = Row(
            id=r["id"], block=r["block"], figure=r["figure"], unit=r["unit"],
            sense=r["sense"], brief=_num(r["brief"]), limit=float(r["limit"]),
            reason=r["reason"], kind=r["kind"], corners=tuple(r["corners"].split()),
            bench=r["bench"], views=tuple(r["views"].split()),
            draws=int(r["draws"]) if r.get("draws") else 0,
        )
        if row.id in out:
            raise LvfError(f"spec.csv: row {row.id} appears twice")
        out[row.id] = row
    validate(out)
    return out


def validate(table: dict, cond: dict = None, corner_table: dict = None) -> None:
    """Refuse a table that breaks the rules for limits (raises LvfError).

    cond and corner_table default to the project's conditions and corners (tests pass edited ones)."""
    cond = conditions() if cond is None else cond
    corner_table = corners() if corner_table is None else corner_table
    for row in table.values():
        if row.sense not in ("max", "min"):
            raise LvfError(f"spec.csv: row {row.id}: sense must be max or min, not {row.sense!r}")
        if row.kind not in ("binding", "stretch"):
            raise LvfError(f"spec.csv: row {row.id}: kind must be binding or stretch")
        for c in row.corners:
            if c not in corner_table:
                raise LvfError(f"spec.csv: row {row.id}: unknown corner {c!r}")
        if row.brief is not None and row.limit != row.brief:
            raise LvfError(f"spec.csv: row {row.id}: limit {row.limit:g} is not the brief's figure "
                           f"{row.brief:g} (no brief row is eased or revised)")
    brief = {r.id: r.brief for r in table.values() if r.brief is not None}
    try:
        want = budget.derived(brief, cond)
    except KeyError as e:
        raise LvfError(f"spec.csv: the budget needs the brief's row or condition {e}") from None
    for row in table.values():
        d = want.get(row.id)
        if d is None:
            if row.brief is None:
                raise LvfError(f"spec.csv: row {row.id}: the brief gives no figure and lvf/budget.py "
                               "derives none")
            continue
        for what, have, should in (("limit", row.limit, d.limit), ("sense", row.sense, d.sense),
                                   ("kind", row.kind, d.kind)):
            if have != should:
                raise LvfError(f"spec.csv: row {row.id}: {what} {have!r} differs from the budget's "
                               f"{should!r} ({d.how})")
        if not row.reason:
            raise LvfError(f"spec.csv: row {row.id}: a limit the brief does not give needs a reason")


def validate_corners(table: dict, cond: dict) -> None:
    """Refuse a corner table that differs from the budget's (raises LvfError)."""
    want = budget.corners(cond)
    if set(table) != set(want):
        raise LvfError(f"corners.csv: corners {sorted(table)} differ from the budget's {sorted(want)}")
    for name, c in table.items():
        w = want[name]
        for what in ("models", "mc_models", "vdd", "temp", "rc_style"):
            if getattr(c, what) != getattr(w, what):
                raise LvfError(f"corners.csv: corner {name}: {what} {getattr(c, what)!r} differs from "
                               f"the budget's {getattr(w, what)!r} (lvf/budget.py)")


def row(rid: str) -> Row:
    t = rows()
    if rid not in t:
        raise LvfError(f"unknown spec row {rid!r}")
    return t[rid]


@lru_cache(maxsize=None)
def corners() -> dict:
    out = {}
    for r in _read("corners"):
        out[r["name"]] = Corner(
            name=r["name"], models=r["models"], mc_models=r["mc_models"],
            vdd=float(r["vdd"]), temp=float(r["temp"]), rc_style=r["rc_style"],
            reason=r["reason"],
        )
    validate_corners(out, conditions())
    return out


def corner(name: str) -> Corner:
    table = corners()
    if name not in table:
        raise LvfError(f"unknown corner {name!r} (known: {', '.join(table)})")
    return table[name]


def corner_names(corners) -> list:
    """Names of a list of corners (Corner objects or names); an empty list or an unknown name is an
    LvfError."""
    names = [c.name if isinstance(c, Corner) else c for c in corners]
    if not names:
        raise LvfError("no corners given")
    for n in names:
        corner(n)
    return names


def parse_corners(text: str) -> list:
    """'tt,ss,ff' -> [Corner, ...]; an unknown or empty name is an error, never a default."""
    names = [c.strip() for c in text.split(",")]
    if not names or any(not n for n in names):
        raise LvfError(f"bad corner list {text!r}")
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise LvfError(f"corner {dup[0]!r} is named twice in {text!r}")
    return [corner(n) for n in names]


@lru_cache(maxsize=None)
def conditions() -> dict:
    return {r["name"]: float(r["value"]) for r in _read("conditions")}


def condition(name: str) -> float:
    c = conditions()
    if name not in c:
        raise LvfError(f"unknown condition {name!r}")
    return c[name]


def lsb() -> float:
    """The provisional LSB in volts (differential full scale / 2^n_bits)."""
    return condition("fs_diff") / 2 ** int(condition("n_bits"))


def period() -> float:
    return 1.0 / condition("f_clk")
