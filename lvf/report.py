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


TABLE_WIDTH = 120   # columns of the printed table
FIGURE_MIN = 16     # the figure column is never narrower
NOTE_MIN = 40       # a note wrapped below its line gets at least this many columns
TABLE_HEAD = ("step", "corner", "view", "figure", "value", "unit", "limit", "result")


def wrap(text, width):
    """`text` in lines of at most `width` characters, broken at spaces; a word longer than a line
    (a path, say) is split after its last '/' that fits, else at the width."""
    lines, cur = [], ""
    for word in text.split():
        while len(word) > width:
            if cur:
                lines.append(cur)
                cur = ""
            cut = word.rfind("/", 0, width) + 1
            if cut < width // 2:
                cut = width
            lines.append(word[:cut])
            word = word[cut:]
        if not cur:
            cur = word
        elif len(cur) + 1 + len(word) <= width:
            cur += " " + word
        else:
            lines.append(cur)
            cur = word
    if cur or not lines:
        lines.append(cur)
    return lines


def _table_lines(lines, width):
    """Step, corner, view, value, unit, limit and status are never wrapped or cut; the figure
    wraps within its column; a note follows the status when the whole line fits, else it wraps
    onto the following lines, starting under the value column."""
    cells = [(ln.step or "-", ln.corner or "-", ln.view or "-", " ".join(ln.figure.split()),
              ln.shown(), ln.unit, ln.limit, ln.status) for ln in lines]
    notes = [" ".join(ln.note.split()) for ln in lines]
    w = [max([len(TABLE_HEAD[i])] + [len(c[i]) for c in cells]) for i in range(len(TABLE_HEAD))]
    lead = w[0] + w[1] + w[2] + 6                     # where the figure column starts
    rest = w[4] + w[5] + w[6] + w[7] + 8              # from the value column to the table's end
    fig_room = min(width - lead - rest, width - lead - 2 - NOTE_MIN)
    w[3] = max(FIGURE_MIN, len(TABLE_HEAD[3]), min(w[3], fig_room))
    value_col = lead + w[3] + 2
    total = value_col + rest - 2
    note_w = max(NOTE_MIN, width - value_col)

    def row(c):
        return "  ".join(x.ljust(n) for x, n in zip(c, w))

    rule = "-" * total
    out = [row(TABLE_HEAD).rstrip(), rule]
    for c, note in zip(cells, notes):
        fig = wrap(c[3], w[3]) if len(c[3]) > w[3] else [c[3]]
        first = row(c[:3] + (fig[0],) + c[4:]).rstrip()
        below = []
        if note and len(first) + 2 + len(note) <= width:
            first += "  " + note
        elif note:
            below = wrap(note, note_w)
        out.append(first)
        for i in range(max(len(fig) - 1, len(below))):
            f = fig[i + 1] if i + 1 < len(fig) else ""
            n = below[i] if i < len(below) else ""
            out.append((" " * lead + f.ljust(w[3]) + "  " + n).rstrip())
    out.append(rule)
    return out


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
        """The value as printed: a missing delay (None or nan, unit ns) is 'no output edge', any other
        missing value '-', an infinite one '> range' or '< range'."""
        v = self.value
        if v is None or (isinstance(v, float) and math.isnan(v)):
            return "no output edge" if self.unit == "ns" else "-"
        if isinstance(v, float) and math.isinf(v):
            return "> range" if v > 0 else "< range"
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

    def table(self, width=TABLE_WIDTH) -> str:
        """The lines as a table of at most `width` columns (see _table_lines)."""
        return "\n".join(_table_lines(self.lines, width))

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
