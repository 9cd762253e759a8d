"""The one unmet list, computed: nothing in it is typed by hand.

It holds every binding row of the spec table that no evidence from the current sources shows met,
and every lab, block, view, planted fault, command and option of the brief that is not built yet
(lvf/data/deliverables.csv names them, with the brief's line; whether each is built is checked
here). It is empty only when all are built and met.

Evidence is a results.json that `lvf signoff` or `lvf grade` wrote (lvf.report) for a run of the
project's own reference sources (no --gds, no --fault, no student schematic), with the sources'
fingerprint of today: a record from other sources is stale and does not count. A row is met when
such records hold a PASS at every corner and view the row names, no FAIL, and (for a Monte Carlo
row) at least the draws the row asks for.
"""
import csv
import hashlib
import json
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import spec
from .errors import LvfError

PACKAGE = Path(__file__).resolve().parent
ROOT = PACKAGE.parent
_SOURCE_SUFFIXES = {".py", ".csv", ".spice", ".sch", ".j2", ".tcl"}


@lru_cache(maxsize=None)
def sources_fingerprint() -> str:
    """sha256 over the package's source files (path and content): what a record was made from."""
    h = hashlib.sha256()
    for p in sorted(PACKAGE.rglob("*")):
        if p.is_file() and p.suffix in _SOURCE_SUFFIXES and "__pycache__" not in p.parts:
            h.update(str(p.relative_to(PACKAGE)).encode() + b"\0" + p.read_bytes() + b"\0")
    return h.hexdigest()[:16]


@dataclass(frozen=True)
class Item:
    id: str
    kind: str  # row, lab, block, view, fault, command, option
    what: str
    why: str


def records(roots) -> list:
    """Fresh evidence: reference-run results.json files under roots with today's fingerprint."""
    fp = sources_fingerprint()
    out = []
    for root in roots:
        root = Path(root)
        if not root.is_dir():
            continue
        for f in sorted(root.rglob("results.json")):
            try:
                rec = json.loads(f.read_text())
            except (OSError, ValueError):
                continue
            if rec.get("reference") is True and rec.get("sources") == fp:
                rec["_path"] = str(f)
                out.append(rec)
    return out


def _corner_of(line_corner: str) -> str:
    return "*" if line_corner == "-" else line_corner.removesuffix("_mm")


def _view_of(line_view: str) -> str:
    if line_view == "-":
        return "layout"
    return "pex" if line_view.startswith("pex") else line_view


def row_status(row, recs) -> tuple:
    """(met, why) for a binding row from the evidence records."""
    lines = [(rec, ln) for rec in recs for ln in rec["lines"] if ln.get("row") == row.id]
    if not lines:
        return False, "not measured by the current sources"
    fails = [(rec, ln) for rec, ln in lines if ln["status"] != "PASS"]
    if fails:
        rec, ln = fails[0]
        where = " ".join(x for x in (ln["corner"], ln["view"]) if x != "-")
        return False, (f"{ln['status']}: {ln['value']} {ln['unit']} against {ln['limit']}"
                       + (f" at {where}" if where else "") + f" ({rec['_path']})")
    have = {(_corner_of(ln["corner"]), _view_of(ln["view"])) for _, ln in lines}
    missing = [f"{c} {v}" for c in row.corners for v in row.views
               if (c, v) not in have and ("*", v) not in have]
    if missing:
        return False, f"passes, but not measured at {', '.join(missing)}"
    if row.draws:
        draws = max(int(rec.get("n_mc") or 0) for rec, _ in lines)
        if draws < row.draws:
            return False, f"passes with {draws} Monte Carlo draws; the row needs {row.draws}"
    return True, ""


def _test_exists(ref: str) -> bool:
    path, _, name = ref.partition("::")
    f = ROOT / path
    return f.is_file() and re.search(rf"^def {re.escape(name)}\(", f.read_text(), re.M) is not None


def built(check: str) -> bool:
    """Whether a deliverable of the brief is built, by its check token (lvf/data/deliverables.csv)."""
    kind, _, arg = check.partition(":")
    if kind == "lab":
        from . import labs

        return labs.lab(arg).ready
    if kind == "block":
        d = PACKAGE / "blocks" / arg
        return (d / "benches.py").is_file() and any(d.glob("*.sch"))
    if kind == "layout":
        return (PACKAGE / "blocks" / arg / "layout.py").is_file()
    if kind == "tests":
        return all(_test_exists(r) for r in arg.split(";"))
    if kind == "command":
        from .cli import COMMANDS

        return arg in COMMANDS
    if kind == "signoff":
        from .cli import SIGNOFF_CELLS

        return arg in SIGNOFF_CELLS
    if kind == "option":
        return False  # the later release's options: none is built yet
    raise LvfError(f"deliverables.csv: unknown check {check!r}")


def deliverables() -> list:
    with open(PACKAGE / "data" / "deliverables.csv", newline="") as f:
        return list(csv.DictReader(f))


def compute(roots=("build",)) -> list:
    """The unmet list: binding rows not met by fresh evidence under roots, then every deliverable of
    the brief not built yet."""
    recs = records(roots)
    out = []
    for r in spec.rows().values():
        if r.kind != "binding":
            continue
        ok, why = row_status(r, recs)
        if not ok:
            out.append(Item(r.id, "row", f"{r.figure} {r.limit_text()} {r.unit}", why))
    for d in deliverables():
        if not built(d["check"]):
            out.append(Item(d["id"], d["kind"], d["what"], f"not built yet ({d['brief']})"))
    return out


def format_unmet(items) -> str:
    rows = [i for i in items if i.kind == "row"]
    lines = [f"UNMET: {len(items)} item(s): {len(rows)} binding row(s) not met, {len(items) - len(rows)} "
             "deliverable(s) of the brief not built (no release while this list holds one)"]
    for i in items:
        lines.append(f"  {i.id:<22} {i.what}: {i.why}")
    return "\n".join(lines)
