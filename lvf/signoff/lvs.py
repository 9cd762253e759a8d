"""netgen LVS of an extracted layout netlist against a hand-written schematic subckt.

Runs, with ``rundir`` as working directory::

    netgen -batch lvs "<cell>.layout.spice <layout_cell>" "<cell>.schematic.spice <schematic_cell>" \\
        sky130A_setup.tcl <cell>.lvs.out -json  </dev/null

(the kit's setup file copied into rundir at run time; the command is also left in ``<cell>.netgen.sh``).
netgen exits 0 on a mismatch, and a wrong W ends in "Circuits match uniquely." followed by "Property
errors were found.", so the verdict is read from the JSON report (``<cell>.lvs.json``) and the final
result of the text report; see :class:`LvsResult` for what ``ok`` requires.

The schematic file may be a whole deck: netgen gets a copy holding only its ``.subckt`` blocks (and
top-level ``.param``/``.global``), with ``.lib`` lines dropped, ``.include`` of kit files dropped (netgen
would read the model library as circuits) and ``.include`` of other files inlined the same way.
"""
import json
import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, procs
from ..errors import LvfError
from .extract import subckt_ports

MAX_INCLUDE_FILES = 64      # schematic .include files inlined at most (guards include loops)


@dataclass
class LvsResult:
    """Verdict of one netgen run.

    ``ok`` is True only if netgen's final result is "Circuits match uniquely.", every pin of every
    compared cell is matched, no property (W, L at netgen's 1 % tolerance) differs, badnets and
    badelements are empty for every cell, and no cell was an unknown black box (a subcircuit called
    but defined nowhere that is not a kit device). ``summary`` is one line: the first reason for
    failure, or the matched sizes.
    """

    ok: bool
    summary: str
    layout_cell: str
    schematic_cell: str
    final_result: str = ""
    unique: bool = False
    devices: tuple = (0, 0)          # device instances of the top cell (layout, schematic)
    nets: tuple = (0, 0)             # nets of the top cell (layout, schematic)
    pins: int = 0                    # matched pins of the top cell
    pin_errors: list = field(default_factory=list)
    property_errors: list = field(default_factory=list)
    badnets: int = 0
    badelements: int = 0
    unknown_cells: list = field(default_factory=list)
    report: Path = None              # netgen's text report
    json_report: Path = None
    log: Path = None                 # netgen's console output
    schematic_copy: Path = None      # the subckt-only schematic netgen read
    layout_copy: Path = None

    @property
    def faults(self) -> int:
        """Number of LVS faults for the spec row: 0 when ok, else at least 1."""
        if self.ok:
            return 0
        n = (len(self.pin_errors) + len(self.property_errors) + self.badnets + self.badelements
             + len(self.unknown_cells))
        return max(1, n)


def kit_device_names(setup=None) -> set:
    """Device names the kit's netgen setup file declares (``lappend devices ...`` / ``set devices {..}``)."""
    text = Path(setup or kit.netgen_setup()).read_text(errors="replace")
    names = set()
    for m in re.finditer(r"^\s*lappend\s+devices\s+(.+)$", text, re.M):
        names.update(m.group(1).split())
    for m in re.finditer(r"^\s*set\s+devices\s+\{([^}]*)\}", text, re.M):
        names.update(m.group(1).split())
    return names


def _under(path: Path, root: Path) -> bool:
    try:
        path.resolve().relative_to(root.resolve())
        return True
    except ValueError:
        return False


def _join_continuations(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _subckts_only(path: Path, kit_root: Path, out: list, notes: list, seen: set):
    """Append to `out` the subckt blocks (and top-level .param/.global) of a SPICE file."""
    path = path.resolve()
    if path in seen:
        return
    if len(seen) >= MAX_INCLUDE_FILES:
        raise LvfError(f"lvs: more than {MAX_INCLUDE_FILES} schematic include files (an include loop?)")
    seen.add(path)
    if not path.is_file():
        raise LvfError(f"lvs: schematic file {path} not found")
    depth = 0
    in_control = False
    for line in _join_continuations(path.read_text(errors="replace")):
        s = line.strip()
        low = s.lower()
        if not s or s.startswith("*"):
            continue
        if low.startswith(".control"):
            in_control = True
            continue
        if in_control:
            in_control = not low.startswith(".endc")
            continue
        word = low.split()[0]
        if word in (".lib", ".endl"):
            notes.append(f"dropped {s}")
            continue
        if word in (".include", ".inc"):
            arg = s.split(None, 1)[1].strip().strip("'\"") if len(s.split()) > 1 else ""
            inc = Path(os.path.expandvars(arg))
            if not inc.is_absolute():
                inc = path.parent / inc
            if _under(inc, kit_root):
                notes.append(f"dropped kit include {arg}")
            else:
                notes.append(f"inlined {arg}")
                _subckts_only(inc, kit_root, out, notes, seen)
            continue
        if word == ".subckt":
            depth += 1
            out.append(line)
            continue
        if word == ".ends":
            if depth > 0:
                depth -= 1
                out.append(line)
            continue
        if depth > 0 or word in (".param", ".global"):
            out.append(line)


def schematic_copy(schematic_spice, dest) -> Path:
    """Write `dest`: the subckt blocks of a schematic deck, model includes dropped (see module doc)."""
    src = Path(schematic_spice)
    out, notes = [], []
    _subckts_only(src, kit.pdk_root(), out, notes, set())
    dest = Path(dest)
    head = [f"* lvf: the subckts of {src.name} for netgen LVS"] + [f"* lvf: {n}" for n in notes]
    dest.write_text("\n".join(head + out) + "\n.end\n")
    return dest


def _final_result(report_text: str) -> str:
    i = report_text.rfind("Final result:")
    if i < 0:
        return ""
    return " ".join(report_text[i + len("Final result:"):].split())


def _unknown_cells(log_text, report_text, known) -> list:
    names = re.findall(r"Call to undefined subcircuit (\S+)", log_text)
    names += re.findall(r"cell (\S+) is a placeholder", report_text)
    names += [n for pair in re.findall(r"Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes",
                                        report_text) for n in pair]
    out = []
    for n in names:
        if n not in known and n not in out:
            out.append(n)
    return out


def _badnet_names(group):
    """(layout net names, schematic net names) of one JSON badnets group: [[layout nets], [schematic
    nets]], each net as [name, fanout list]."""
    try:
        return [n[0] for n in group[0]], [n[0] for n in group[1]]
    except (IndexError, TypeError, KeyError):
        return [], []


def _describe_property(pair) -> str:
    try:
        sides = []
        for dev, props in pair:
            sides.append(f"{dev} " + " ".join(f"{k}={v}" for k, v in props))
        return " vs ".join(sides)
    except (ValueError, TypeError):
        return str(pair)


def netgen_lvs(layout_spice, layout_cell, schematic_spice, schematic_cell, rundir) -> LvsResult:
    """Compare `layout_cell` of an extracted netlist with `schematic_cell` of a schematic deck.

    Writes into rundir: ``<layout_cell>.layout.spice`` and ``.schematic.spice`` (what netgen read),
    ``sky130A_setup.tcl`` (run-time copy), ``.netgen.sh`` (the command), ``.netgen.log``, ``.lvs.out`` and
    ``.lvs.json``. A mismatch is a result with ok=False; LvfError if a netlist or cell is missing, or
    netgen wrote no readable report.
    """
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    layout_spice, schematic_spice = Path(layout_spice), Path(schematic_spice)
    subckt_ports(layout_spice, layout_cell)                       # LvfError if the cell is missing
    setup_src = kit.netgen_setup()
    netgen = kit.tool("netgen")

    base = layout_cell
    lay = rundir / f"{base}.layout.spice"
    if layout_spice.resolve() != lay:
        shutil.copyfile(layout_spice, lay)
    sch = schematic_copy(schematic_spice, rundir / f"{base}.schematic.spice")
    subckt_ports(sch, schematic_cell)                             # LvfError if the cell is missing
    setup = rundir / setup_src.name
    shutil.copyfile(setup_src, setup)
    report = rundir / f"{base}.lvs.out"
    jreport = rundir / f"{base}.lvs.json"
    log = rundir / f"{base}.netgen.log"
    for p in (report, jreport, log):
        if p.exists():
            p.unlink()

    args = ["lvs", f"{lay.name} {layout_cell}", f"{sch.name} {schematic_cell}", setup.name,
            report.name, "-json"]
    (rundir / f"{base}.netgen.sh").write_text(
        "#!/bin/sh\n# Written by lvf.signoff.lvs: rerun this LVS in this folder.\n"
        "netgen -batch " + " ".join(f'"{a}"' if " " in a else a for a in args) + " </dev/null\n")
    proc = procs.run([netgen, "-batch"] + args, cwd=rundir)
    log.write_text(proc.stdout)
    if not report.is_file() or not jreport.is_file():
        raise LvfError(f"lvs: netgen wrote no report (exit code {proc.returncode}; log: {log})")
    try:
        cells = json.loads(jreport.read_text(errors="replace"))
    except json.JSONDecodeError as e:
        raise LvfError(f"lvs: netgen's JSON report {jreport} is unreadable: {e}") from None
    if not isinstance(cells, list) or not cells:
        raise LvfError(f"lvs: netgen's JSON report {jreport} lists no cells")
    report_text = report.read_text(errors="replace")
    final = _final_result(report_text)
    if not final:
        raise LvfError(f"lvs: netgen's report {report} has no final result (log: {log})")

    res = LvsResult(ok=False, summary="", layout_cell=layout_cell, schematic_cell=schematic_cell,
                    final_result=final, report=report, json_report=jreport, log=log,
                    schematic_copy=sch, layout_copy=lay)
    res.unique = "Circuits match uniquely." in final
    res.unknown_cells = _unknown_cells(proc.stdout, report_text, kit_device_names(setup))
    badnet_descr, badel = [], 0
    for i, c in enumerate(cells):
        for group in c.get("badnets", []):
            lay_nets, sch_nets = _badnet_names(group)
            badnet_descr.append(f"layout nets {', '.join(lay_nets) or '?'} vs schematic nets "
                                f"{', '.join(sch_nets) or '?'}")
        badel += len(c.get("badelements", []))
        for pair in c.get("properties", []):
            res.property_errors.append(_describe_property(pair))
        pins = c.get("pins")
        name = (c.get("name") or ["?"])[0]
        if pins and len(pins) == 2:
            a, b = pins
            if len(a) != len(b):
                res.pin_errors.append(f"{name}: {len(a)} layout pins vs {len(b)} schematic pins")
            for pa, pb in zip(a, b):
                if pa in ("", "(no matching pin)") or pb in ("", "(no matching pin)"):
                    res.pin_errors.append(f"{name}: layout pin '{pa}' vs schematic pin '{pb}'")
                elif i == len(cells) - 1 and pa.lower() != pb.lower():   # top cell: names must agree
                    res.pin_errors.append(f"{name}: layout pin {pa} matched schematic pin {pb}")
    res.badnets = len(badnet_descr)
    res.badelements = badel
    top = cells[-1]
    if "devices" in top:
        res.devices = tuple(sum(n for _, n in side) for side in top["devices"])
    if "nets" in top:
        res.nets = tuple(top["nets"])
    if "pins" in top and len(top["pins"]) == 2:
        res.pins = sum(1 for pa, pb in zip(*top["pins"])
                       if pa not in ("", "(no matching pin)") and pb not in ("", "(no matching pin)"))

    head = f"LVS {layout_cell} vs {schematic_cell}:"
    if res.unknown_cells:
        res.summary = f"{head} FAIL, unknown cell(s) treated as black box: {', '.join(res.unknown_cells)}"
    elif res.badnets or res.badelements or "do not match" in final:
        first = badnet_descr[0] if badnet_descr else f"{res.badelements} device(s) differ"
        res.summary = (f"{head} FAIL, netlists do not match ({res.nets[0]} vs {res.nets[1]} nets, "
                       f"{res.devices[0]} vs {res.devices[1]} devices): {first}")
    elif res.pin_errors:
        res.summary = f"{head} FAIL, pin mismatch: {res.pin_errors[0]}"
    elif res.property_errors:
        res.summary = f"{head} FAIL, property error: {res.property_errors[0]}"
    elif not res.unique:
        res.summary = f"{head} FAIL, netgen: {final}"
    else:
        res.ok = True
        res.summary = (f"{head} ok, {res.devices[0]} devices, {res.nets[0]} nets, {res.pins} pins "
                       f"match uniquely")
    return res


# ---------------------------------------------------------------- short summary

_NO_MATCH = ("", "(no matching net)", "(no matching instance)", "(no matching pin)")


def _auto_named(name: str) -> bool:
    """A name Magic or netgen made up (a_n565_1010#, x1/a_35_2074#, net12, 7, a device ':27')."""
    base = name.rsplit("/", 1)[-1]
    return "#" in base or bool(re.fullmatch(r"(?:net|n)?\d+|[a-z]_n?\d+_n?\d+", base))


def _short_path(path) -> str:
    """A path relative to the working folder when it lies inside it, else absolute."""
    p = Path(path).resolve()
    try:
        return str(p.relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(p)


def _differing(res: "LvsResult"):
    """(nets that differ, devices that differ, names in order of mention) from the JSON report:
    a group counts the larger of its two sides; names are nets, then devices, pins, properties."""
    try:
        cells = json.loads(Path(res.json_report).read_text(errors="replace"))
    except (OSError, TypeError, ValueError):
        cells = []
    if not isinstance(cells, list):
        cells = []
    nets = devices = 0
    names = []
    for c in cells:
        for group in c.get("badnets", []):
            sides = [[n for n in side if n not in _NO_MATCH] for side in _badnet_names(group)]
            nets += max(len(s) for s in sides)
            names += [n for s in sides for n in s]
    for c in cells:
        for group in c.get("badelements", []):
            try:
                sides = [[d[0].split(":", 1)[-1] for d in side if d[0] not in _NO_MATCH] for side in group]
            except (IndexError, TypeError, AttributeError):
                continue
            devices += max([len(s) for s in sides] or [0])
            names += [d for s in reversed(sides) for d in s]          # schematic names first
        pins = c.get("pins") or []
        if len(pins) == 2:
            for pa, pb in zip(*pins):
                if "(no matching pin)" in (pa, pb):
                    names += [p for p in (pa, pb) if p not in _NO_MATCH]
        for pair in c.get("properties", []):
            try:
                names += [dev.split(":", 1)[-1] for dev, _ in reversed(pair)]
            except (ValueError, TypeError, AttributeError):
                continue
    return nets, devices, names + list(res.unknown_cells)


def _count(n, what):
    if n == 1:
        return f"1 {what}"
    return f"{n} properties" if what == "property" else f"{n} {what}s"


def brief(res: "LvsResult", width: int = 200) -> str:
    """One line for the report: verdict, net and device counts (layout/schematic), how many nets,
    devices, pins and properties differ, the first three names that differ (named nets before
    auto-named ones) and netgen's report. Names are dropped to keep it within `width`; the path
    never is."""
    report = f"report {_short_path(res.report)}" if res.report else "no report"
    sizes = f"{res.nets[0]}/{res.nets[1]} nets, {res.devices[0]}/{res.devices[1]} devices"
    if res.ok:
        return f"LVS ok: {sizes}, {res.pins} pins match uniquely; {report}"
    nets, devices, names = _differing(res)
    seen, ordered = set(), []
    for n in sorted(names, key=_auto_named):                  # stable: named ones first
        if n.lower() not in seen and not n.isdigit():         # a bare number names no device
            seen.add(n.lower())
            ordered.append(n)
    head = "LVS FAIL"
    if res.unknown_cells:
        head += f" (unknown cell treated as a black box: {res.unknown_cells[0]})"
    differ = ", ".join(_count(n, what) for n, what in ((nets, "net"), (devices, "device"),
                                                       (len(res.pin_errors), "pin"),
                                                       (len(res.property_errors), "property")))
    counts = f"{head}: {sizes} (layout/schematic); differ: {differ}"
    for k in (3, 2, 1, 0):
        first = f"; first: {', '.join(ordered[:k])}" if k and ordered else ""
        line = f"{counts}{first}; {report}"
        if len(line) <= width:
            return line
    return line
