"""A run's report: one line per figure beside its limit, PASS / FAIL / ERROR, and its evidence file.

Every step of `lvf signoff` and `lvf grade` adds lines here. `write()` leaves the table and a JSON
record of the run (command, whether it ran the project's own reference sources, draws, seed,
the sources' fingerprint, every line) in the run folder; `lvf unmet` reads those records as the
evidence that a row is met.
"""
import json
import math
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import spec

RESULTS = "results.json"


@dataclass
class Line:
    step: str
    corner: str
    view: str
    figure: str
    value: float | None
    unit: str
    limit: str
    status: str  # PASS, FAIL, ERROR; INFO / INFO miss for stretch rows, which gate nothing
    note: str = ""
    row: str = ""

    def shown(self):
        if self.value is None:
            return "-"
        if isinstance(self.value, float) and (math.isnan(self.value) or math.isinf(self.value)):
            return "none" if math.isnan(self.value) else ("> range" if self.value > 0 else "< range")
        v = self.value
        return f"{v:.4g}" if isinstance(v, float) else str(v)


@dataclass
class Report:
    cell: str
    lines: list = field(default_factory=list)
    times: dict = field(default_factory=dict)
    meta: dict = field(default_factory=dict)  # command, reference, n_mc, seed, corners, ...
    extra: str = ""  # printed after the table (for example lab 1's kickback beside eq. 1 and 2)

    def add_row(self, rid, value, corner="-", view="-", step=None, note="", scale=1.0):
        """A line for spec row rid: value is in SI units of the bench; scale converts to the
        row's unit (for example 1e9 for s -> ns)."""
        r = spec.row(rid)
        v = None if value is None else value * scale
        ok = r.passes(v)
        status = ("PASS" if ok else "FAIL") if r.kind == "binding" else ("INFO" if ok else "INFO miss")
        self.lines.append(Line(step or r.bench, corner, view, r.figure, v, r.unit,
                               r.limit_text(), status, note, rid))
        return ok

    def add_error(self, step, message, corner="-", view="-"):
        self.lines.append(Line(step, corner, view, "", None, "", "", "ERROR", message))

    @property
    def exit_code(self):
        if any(l.status == "ERROR" for l in self.lines):
            return 2
        if any(l.status == "FAIL" for l in self.lines):
            return 1
        return 0

    def table(self) -> str:
        head = ("step", "corner", "view", "figure", "value", "unit", "limit", "result")
        rows = [head] + [(l.step, l.corner, l.view, l.figure, l.shown(), l.unit, l.limit,
                          l.status + (f"  {l.note}" if l.note else "")) for l in self.lines]
        widths = [max(len(r[i]) for r in rows) for i in range(len(head) - 1)]
        out = []
        for i, r in enumerate(rows):
            out.append("  ".join(c.ljust(w) for c, w in zip(r[:-1], widths)) + "  " + r[-1])
            if i == 0:
                out.append("-" * (sum(widths) + 2 * len(widths) + 6))
        return "\n".join(out)

    def to_dict(self) -> dict:
        from .unmet import sources_fingerprint

        def num(v):
            if isinstance(v, float) and not math.isfinite(v):
                return str(v)
            return v

        return {"cell": self.cell, "exit_code": self.exit_code, "sources": sources_fingerprint(),
                "written": time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime()), **self.meta,
                "lines": [{**asdict(ln), "value": num(ln.value)} for ln in self.lines]}

    def write(self, folder) -> Path:
        """The table (report.txt) and the evidence record (results.json) in the run folder."""
        folder = Path(folder)
        (folder / "report.txt").write_text(self.table() + "\n")
        out = folder / RESULTS
        out.write_text(json.dumps(self.to_dict(), indent=1) + "\n")
        return out
