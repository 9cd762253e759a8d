"""A run's datasheet: every line as JSON (write_json) and a Markdown page (write_markdown).

The JSON holds every line (row, step, corner, view, figure, value, unit, limit, status, note) and
the run's meta; read_json() reads it back into the same lines. datasheet.md gives the command,
the source revision, seed, draws, corners, the layout stream and its sha256, the tools' versions,
the date and the verdict, then each figure beside its limit with its margin, then the plots.
"""
import functools
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import asdict
from pathlib import Path

from . import procs, spec
from .errors import LvfError
from .report import Line

FORMAT = "lvf datasheet 1"
PACKAGE = Path(__file__).resolve().parent
VERDICTS = {0: "PASS", 1: "FAIL", 2: "ERROR"}
LINE_FIELDS = ("row", "step", "corner", "view", "figure", "value", "unit", "limit", "status", "note")

# how each tool tells its version: arguments, and the pattern of the version in its output
TOOLS = {
    "ngspice": (["-v"], r"ngspice-(\S+)"),
    "magic": (["--version"], r"^\s*(\d+\.\d+\S*)"),
    "netgen": (["-batch", "quit"], r"Netgen (\S+)"),
    "klayout": (["-v"], r"KLayout (\S+)"),
    "xschem": (["-v"], r"XSCHEM V(\S+)"),
}
TOOL_TIMEOUT_S = 30


# ---------------------------------------------------------------- JSON

def _encode(v):
    """A value as JSON holds it: None, a finite number, or 'nan' / 'inf' / '-inf'."""
    if v is None or isinstance(v, bool):
        return v
    if isinstance(v, int):
        return v
    v = float(v)
    if math.isnan(v):
        return "nan"
    if math.isinf(v):
        return "inf" if v > 0 else "-inf"
    return v


def _decode(v):
    return float(v) if isinstance(v, str) else v


def verdict(report) -> str:
    return VERDICTS[report.exit_code]


def to_json(report) -> dict:
    lines = []
    for ln in report.lines:
        d = asdict(ln)
        lines.append({k: (_encode(d[k]) if k == "value" else d[k]) for k in LINE_FIELDS})
    meta = {"cell": report.cell, "verdict": verdict(report), "exit_code": report.exit_code,
            "revision": source_revision(), "times": dict(report.times), **report.meta}
    return {"format": FORMAT, "meta": meta, "lines": lines}


def write_json(report, path) -> Path:
    """Every line of the report and the run's meta as JSON (strict: no NaN literals)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(to_json(report), indent=1, allow_nan=False, default=str) + "\n")
    return path


def read_json(path):
    """(meta, lines) of a file write_json wrote; the lines as report.Line."""
    data = json.loads(Path(path).read_text())
    if data.get("format") != FORMAT:
        raise LvfError(f"{path} is not an lvf datasheet ({data.get('format')!r})")
    lines = [Line(**{**d, "value": _decode(d["value"])}) for d in data["lines"]]
    return data["meta"], lines


# ---------------------------------------------------------------- facts of the run

@functools.lru_cache(maxsize=None)
def tool_version(name) -> str:
    """The version a tool on PATH reports ('not found' when it is not on PATH); cached."""
    args, pattern = TOOLS[name]
    exe = shutil.which(name)
    if not exe:
        return "not found"
    try:
        p = procs.run([exe] + args, cwd=PACKAGE, timeout=TOOL_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown (did not answer)"
    m = re.search(pattern, p.stdout or "", re.M)
    return m.group(1) if m else "unknown"


def tool_versions() -> dict:
    return {name: tool_version(name) for name in TOOLS}


@functools.lru_cache(maxsize=None)
def source_revision() -> str:
    """`git describe --always --dirty` when the package is tracked in a git checkout, else
    'sources <fingerprint>' (lvf.unmet.sources_fingerprint)."""
    git = shutil.which("git")
    if git:
        try:
            tracked = procs.run([git, "ls-files", "--error-unmatch", "__init__.py"], cwd=PACKAGE,
                                stdout=subprocess.DEVNULL, timeout=TOOL_TIMEOUT_S)
            if tracked.returncode == 0:
                p = procs.run([git, "describe", "--always", "--dirty"], cwd=PACKAGE,
                              stderr=subprocess.DEVNULL, timeout=TOOL_TIMEOUT_S)
                if p.returncode == 0 and p.stdout.strip():
                    return p.stdout.strip()
        except (OSError, subprocess.TimeoutExpired):
            pass
    from .unmet import sources_fingerprint

    return f"sources {sources_fingerprint()}"


def sha256(path) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


# ---------------------------------------------------------------- margins

_LIMIT = re.compile(r"^(<=|>=)\s*(\S+)")


def limit_of(line):
    """(sense 'max' / 'min', limit) of a line: its spec row's, else read from its limit text;
    None for a line without a limit (an error)."""
    rows = spec.rows()
    if line.row in rows:
        r = rows[line.row]
        return r.sense, r.limit
    m = _LIMIT.match(line.limit or "")
    if not m:
        return None
    try:
        return ("max" if m.group(1) == "<=" else "min"), float(m.group(2))
    except ValueError:
        return None


def margin(line):
    """(margin in the row's unit, margin in % of the limit or None for a zero limit), positive
    when the value is inside its limit; None without a finite value or a limit."""
    lim = limit_of(line)
    v = line.value
    if lim is None or v is None or isinstance(v, bool) or not math.isfinite(float(v)):
        return None
    sense, limit = lim
    m = limit - float(v) if sense == "max" else float(v) - limit
    return m, (100.0 * m / abs(limit) if limit != 0 else None)


def margin_text(line) -> tuple:
    """(margin with its unit, margin in % of the limit) as printed; '-' where there is none."""
    mg = margin(line)
    if mg is None:
        return "-", "-"
    m, pct = mg
    return f"{m:+.4g} {line.unit}".strip(), ("-" if pct is None else f"{pct:+.1f} %")


# ---------------------------------------------------------------- Markdown

def _cell(text) -> str:
    return str(text).replace("|", "\\|").replace("\n", " ")


def _rel(path, folder) -> str:
    try:
        return os.path.relpath(Path(path).resolve(), Path(folder).resolve())
    except ValueError:
        return str(Path(path).resolve())


def write_markdown(report, folder, extra=None) -> Path:
    """Write `folder`/datasheet.md for the report and return its path.

    extra (all optional): 'gds' the layout stream (its path and sha256 are given), 'plots'
    {caption: png path} linked at the end, 'command' in place of the report's meta command.
    """
    extra = dict(extra or {})
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    meta = report.meta
    corners = meta.get("corners")
    facts = [
        ("command", f"`{extra.get('command') or meta.get('command') or '-'}`"),
        ("source revision", f"`{source_revision()}`"),
        ("seed", meta.get("seed", "-")),
        ("draws", "-" if meta.get("n_mc") is None else meta["n_mc"]),
        ("corners", ", ".join(corners) if corners else "-"),
    ]
    gds = extra.get("gds")
    if gds:
        facts += [("layout stream", f"`{Path(gds).resolve()}`"), ("layout sha256", f"`{sha256(gds)}`")]
    else:
        facts += [("layout stream", "-")]
    facts += [(name, v) for name, v in tool_versions().items()]
    facts += [("date", time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime())),
              ("verdict", f"**{verdict(report)}**")]

    out = [f"# Datasheet: {report.cell}", "", "| | |", "|---|---|"]
    out += [f"| {k} | {_cell(v)} |" for k, v in facts]
    out += ["", "## Figures", "",
            "Margin: how far the value lies inside its limit (negative: outside), in the row's unit "
            "and in % of the limit.", "",
            "| step | corner | view | figure | value | unit | limit | margin | margin % of limit "
            "| result | note |",
            "|---|---|---|---|---:|---|---|---:|---:|---|---|"]
    for ln in report.lines:
        if ln.status == "ERROR":
            continue
        m, pct = margin_text(ln)
        out.append("| " + " | ".join(_cell(c) for c in (
            ln.step, ln.corner, ln.view, ln.figure, ln.shown(), ln.unit, ln.limit, m, pct,
            ln.status, ln.note)) + " |")
    errors = [ln for ln in report.lines if ln.status == "ERROR"]
    if errors:
        out += ["", "## Errors", ""]
        out += [f"- {_cell(ln.step)} ({_cell(ln.corner)}, {_cell(ln.view)}): {_cell(ln.note)}"
                for ln in errors]
    plots = extra.get("plots") or {}
    if plots:
        out += ["", "## Plots", ""]
        for caption, png in plots.items():
            out += [f"![{_cell(caption)}]({_rel(png, folder)})", ""]
    if report.extra:
        out += ["", "## Notes", "", "```", report.extra.rstrip(), "```"]
    path = folder / "datasheet.md"
    path.write_text("\n".join(out).rstrip() + "\n")
    return path
