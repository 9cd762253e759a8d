"""Design-rule checks of a GDS cell: Magic drc(full), the kit's KLayout sky130A_mr.drc deck, and an NPC check.

* :func:`magic_drc` writes a Tcl script into the run folder (a student can rerun it as it is) that reads
  the GDS, selects ``drc(full)`` explicitly (the default is ``drc(fast)``), checks, and writes every
  ``drc listall why`` box to a report. Magic exits 0 even on Tcl errors, so the script ends with a
  sentinel line whose absence is an error.
* :func:`klayout_drc` runs the kit's mr deck with FEOL, BEOL and OFFGRID switched on (it checks nothing
  without them) and counts the items of the .lyrdb report (klayout exits 0 on violations).
* :func:`npc_check`: no kit deck flags a poly licon without NPC (Magic ignores NPC on GDS input), so
  every licon on poly is checked here for NPC enclosure (licon.15).

A tool that did not run properly raises :class:`lvf.errors.LvfError`; a DRC failure is a DrcResult
with ``ok`` False.
"""
import collections
import os
import re
import shlex
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, procs
from ..errors import LvfError
from ..layout import tech
from ..layout.gds import read_cell

MAGIC_SENTINEL = "LVF_MAGIC_DRC_DONE"
MAGIC_STYLE = "drc(full)"
MAGIC_STYLES = ("drc(fast)", "drc(full)")   # the kit's third style, drc(routing), skips the device rules


@dataclass
class DrcResult:
    """Outcome of one DRC run. ``rules`` maps rule id -> number of violations, with ids as the tool
    names them (Magic: the parenthesised id ending its message, e.g. 'poly.2', 'diff/tap.3';
    KLayout: the report category, e.g. 'poly.2', 'm1.2'); ``messages`` gives the text of each.
    ``markers`` lists (rule id, (x0, y0, x1, y1) in um) of every reported violation."""

    tool: str
    cell: str
    count: int
    rules: dict
    report: Path = None
    script: Path = None
    messages: dict = field(default_factory=dict)
    markers: list = field(default_factory=list)
    completed: bool = True

    def __post_init__(self):
        if not self.completed:
            raise LvfError(f"{self.tool} DRC of {self.cell} did not complete")
        if self.count != sum(self.rules.values()):
            raise LvfError(f"{self.tool} DRC of {self.cell}: count {self.count} does not match its rules")

    @property
    def ok(self) -> bool:
        return self.completed and self.count == 0

    def summary(self) -> str:
        fired = ", ".join(f"{k}: {v}" for k, v in sorted(self.rules.items())) or "none"
        return f"{self.tool} {self.cell}: {self.count} violation(s) [{fired}]"


def _check_inputs(gds, cell, rundir=None):
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise LvfError(f"DRC input {gds} not found")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell or ""):
        raise LvfError(f"DRC cell name {cell!r} is not a plain identifier")
    if rundir is not None:
        rundir = Path(rundir).resolve()
        rundir.mkdir(parents=True, exist_ok=True)
    return gds, rundir


def _tool_env():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.pdk_root())
    env["PDK"] = kit.pdk_name()
    return env


# ---------------------------------------------------------------- Magic

_MAGIC_TCL = """\
# Magic DRC ({style}) of cell {cell}, written by lvf.signoff.drc.magic_drc. Rerun from this folder:
#   {rerun}
gds read {{{gds}}}
if {{[lsearch -exact [cellname list allcells] {{{cell}}}] < 0}} {{
    error "cell {cell} is not in {gds}"
}}
load {{{cell}}}
select top cell
drc style {style}
set style [drc list style]
puts "LVF_DRC_STYLE $style"
if {{$style ne "{style}"}} {{
    error "DRC style is $style, not {style}"
}}
drc check
drc catchup
set um [cif scale out]
set f [open {{{report}}} w]
puts $f "# magic drc report: cell {cell}, style $style; one 'rule' line per message, then its boxes in um"
foreach {{why boxes}} [drc listall why] {{
    puts $f "rule\\t[llength $boxes]\\t$why"
    foreach b $boxes {{
        set ub {{}}
        foreach v $b {{ lappend ub [format %.3f [expr {{$v * $um}}]] }}
        puts $f "box\\t$ub"
    }}
}}
puts $f "end"
close $f
puts "{sentinel}"
quit -noprompt
"""

_RULE_ID = re.compile(r"\(([^()]*)\)\s*$")
_NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


def _bbox_um(text: str):
    """Bounding box (x0, y0, x1, y1) of the x,y number pairs in a marker text, or None without any."""
    v = [float(t) for t in _NUMBER.findall(text)]
    if len(v) < 2:
        return None
    xs, ys = v[0::2], v[1::2]
    return (min(xs), min(ys), max(xs), max(ys))


def _rule_id(message: str) -> str:
    m = _RULE_ID.search(message.strip())
    return m.group(1).strip() if m else message.strip()


def magic_drc(gds, cell, rundir, style=MAGIC_STYLE) -> DrcResult:
    """Magic DRC of `cell` in `gds` in `style` (drc(full) unless told); script, log and report are left
    in `rundir`. An unknown style is an LvfError."""
    if style not in MAGIC_STYLES:
        raise LvfError(f"magic DRC style must be one of {', '.join(MAGIC_STYLES)}, got {style!r}")
    gds, rundir = _check_inputs(gds, cell, rundir)
    rc_file = kit.magic_rc()
    magic = kit.tool("magic")
    script = rundir / "magic_drc.tcl"
    report = rundir / "magic_drc.rpt"
    log = rundir / "magic_drc.log"
    for p in (report, log):
        if p.exists():
            p.unlink()
    rerun = f"magic -dnull -noconsole -rcfile {shlex.quote(str(rc_file))} {script.name} </dev/null"
    script.write_text(_MAGIC_TCL.format(style=style, cell=cell, gds=gds, report=report,
                                        sentinel=MAGIC_SENTINEL, rerun=rerun))
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(rc_file), script.name]
    with open(log, "w") as lf:
        proc = procs.run(cmd, cwd=rundir, stdout=lf, env=_tool_env())
    out = log.read_text(errors="replace")
    if MAGIC_SENTINEL not in out.splitlines():
        raise LvfError(f"magic DRC of {cell} did not finish (no sentinel line, exit {proc.returncode}); "
                       f"see {log}")
    if f"LVF_DRC_STYLE {style}" not in out:
        raise LvfError(f"magic DRC of {cell} did not run in style {style}; see {log}")
    if not report.is_file():
        raise LvfError(f"magic DRC of {cell} wrote no report {report}")
    rules, messages, markers = collections.Counter(), {}, []
    lines = report.read_text().splitlines()
    if not lines or lines[-1] != "end":
        raise LvfError(f"magic DRC report {report} is incomplete")
    rid = None
    for line in lines:
        if line.startswith("rule\t"):
            _, n, why = line.split("\t", 2)
            rid = _rule_id(why)
            rules[rid] += int(n)
            messages.setdefault(rid, why)
        elif line.startswith("box\t") and rid is not None:
            markers.append((rid, _bbox_um(line[4:])))
    return DrcResult("magic", cell, sum(rules.values()), dict(rules), report, script, messages, markers)


# ---------------------------------------------------------------- KLayout

def klayout_drc(gds, cell, rundir, threads: int = 2) -> DrcResult:
    """The kit's sky130A_mr.drc deck (feol, beol, offgrid on) on `cell`; report (.lyrdb) in `rundir`."""
    gds, rundir = _check_inputs(gds, cell, rundir)
    if isinstance(threads, bool) or not isinstance(threads, int) or threads < 1:
        raise LvfError(f"klayout threads must be a whole number >= 1, got {threads!r}")
    deck = kit.klayout_mr_deck()
    klayout = kit.tool("klayout")
    report = rundir / "klayout_drc.lyrdb"
    log = rundir / "klayout_drc.log"
    script = rundir / "klayout_drc.sh"
    for p in (report, log):
        if p.exists():
            p.unlink()
    # variable names as the deck reads them: $input, $top_cell, $report, $feol, $beol, $offgrid, $thr
    args = ["-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={cell}",
            "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
            "-rd", f"thr={threads}"]
    script.write_text("#!/bin/sh\n# KLayout mr-deck DRC of cell " + cell +
                      ", written by lvf.signoff.drc.klayout_drc. Rerun from this folder.\n" +
                      "klayout " + " ".join(shlex.quote(a) for a in args) + "\n")
    with open(log, "w") as lf:
        proc = procs.run([klayout] + args, cwd=rundir, stdout=lf, env=_tool_env())
    out = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise LvfError(f"klayout DRC of {cell} failed (exit {proc.returncode}); see {log}")
    for section in ("FEOL section", "BEOL section", "OFFGRID-ANGLES section"):
        if section not in out:
            raise LvfError(f"klayout DRC of {cell} did not run its {section}; see {log}")
    if not report.is_file():
        raise LvfError(f"klayout DRC of {cell} wrote no report {report}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise LvfError(f"klayout DRC report {report} is unreadable: {e}") from None
    top = root.findtext("top-cell")
    if top != cell:
        raise LvfError(f"klayout DRC report {report} is for cell {top!r}, not {cell!r}")
    messages = {}
    for cat in root.iter("category"):
        name = cat.findtext("name")
        if name:
            messages[name.strip("'")] = (cat.findtext("description") or "").strip()
    rules, markers = collections.Counter(), []
    items = root.find("items")
    for it in (items if items is not None else []):
        rid = (it.findtext("category") or "?").strip("'")
        rules[rid] += 1
        value = " ".join(v.text or "" for v in it.iter("value"))
        markers.append((rid, _bbox_um(value.split(":", 1)[-1])))
    fired = {k: messages.get(k, "") for k in rules}
    return DrcResult("klayout", cell, sum(rules.values()), dict(rules), report, script, fired, markers)


# ---------------------------------------------------------------- NPC

def npc_check(gds, cell, rundir=None) -> DrcResult:
    """Every licon overlapping poly must lie inside NPC with licon.15 enclosure; counts the licons that don't.

    With `rundir`, the violating licons (um) are written to npc_check.rpt there.
    """
    import klayout.db as kdb

    gds, rundir = _check_inputs(gds, cell, rundir)
    ly, top = read_cell(gds, cell)

    def region(name):
        ld = tech.LAYERS[name]
        li = ly.find_layer(ld[0], ld[1])
        if li is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(li))

    if abs(ly.dbu - tech.DBU_UM) > 1e-12:
        raise LvfError(f"{gds} has database unit {ly.dbu} um, not {tech.DBU_UM} um")
    enc = tech.rule("licon.15")
    licon = region("licon")
    licon.merged_semantics = False           # one polygon per drawn cut
    poly, npc = region("poly"), region("npc")
    npc.merge()
    poly_licon = licon.overlapping(poly)
    not_inside = poly_licon.not_inside(npc)
    too_close = npc.enclosing_check(poly_licon, enc, False, kdb.Metrics.Euclidian)
    near = poly_licon.interacting(too_close.second_edges())
    bad = []
    for p in poly_licon.each():
        r = kdb.Region(p)
        if not r.interacting(not_inside).is_empty() or not r.interacting(near).is_empty():
            bad.append(p.bbox())
    markers = [("licon.15", tuple(v * ly.dbu for v in (b.left, b.bottom, b.right, b.top))) for b in bad]
    report = None
    if rundir is not None:
        report = rundir / "npc_check.rpt"
        with open(report, "w") as f:
            f.write(f"# npc_check of {cell}: {len(bad)} poly licon(s) without NPC enclosure "
                    f">= {tech.RULES['licon.15']} um (licon.15) of {poly_licon.count()}\n")
            for _, b in markers:
                f.write("box\t" + " ".join(f"{v:.3f}" for v in b) + "\n")
    rules = {"licon.15": len(bad)} if bad else {}
    msg = {"licon.15": "npc enclosure of poly licon < 0.1 um (project check)"} if bad else {}
    return DrcResult("npc", cell, len(bad), rules, report, None, msg, markers)


# ---------------------------------------------------------------- short summary

def _shown_path(path) -> str:
    """A path relative to the working folder when it lies inside it, else absolute."""
    p = Path(path).resolve()
    try:
        return str(p.relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(p)


def brief(*results: DrcResult, n: int = 4) -> str:
    """One line for the report: the rules with the most items first ('poly.2: 6'), at most `n`,
    how many more rules and items there are, and the reports' paths. With several results each
    rule is prefixed with its tool ('klayout poly.2: 4')."""
    counts = collections.Counter()
    for r in results:
        for rule, k in r.rules.items():
            counts[f"{r.tool} {rule}" if len(results) > 1 else rule] += k
    ranked = sorted(counts.items(), key=lambda kv: (-kv[1], kv[0]))
    shown = ", ".join(f"{rule}: {k}" for rule, k in ranked[:n]) or "no violations"
    more = ranked[n:]
    if more:
        items = sum(k for _, k in more)
        shown += (f", +{len(more)} more rule{'s' if len(more) > 1 else ''} "
                  f"({items} item{'s' if items > 1 else ''})")
    paths = [_shown_path(r.report) for r in results if r.report is not None]
    if not paths:
        return shown
    return f"{shown}; report{'s' if len(paths) > 1 else ''} {', '.join(paths)}"
