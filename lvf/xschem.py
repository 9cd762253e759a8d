"""Headless xschem netlisting: a schematic (.sch) becomes an LVS-style SPICE subcircuit.

netlist(sch, outdir, cell=None) runs, in outdir,

    xschem -n -s -q -x --rcfile <kit xschemrc> --tcl "set lvs_netlist 1; set undo_type memory"
           -o <outdir> <sch>

and returns outdir/<stem>.spice. With lvs_netlist the top level is a real `.subckt <stem> <ports>`
whose ports are the ipin/opin/iopin pins in the order they appear in the file. Facts this module
leans on (xschem 3.4.7):

- Only the last --tcl option takes effect, so both settings go into one.
- xschem exits 0 on a garbage file, on a symbol it cannot find (it writes a comment
  `* R2 - name IS MISSING !!!!` in place of the device) and on a schematic without pins (an empty
  port list); these are checked here. Without -q it waits on stdin.
- It writes ~/.xschem (an xschemrc and recent_files into an empty HOME) and exits 1 when it cannot
  (a HOME that is a file or does not exist). HOME therefore points at a folder of the run inside
  outdir; the user's HOME is never read or written.

Every error is an LvfError of one line that names the schematic (a missing kit or tool: KitError,
'nokit: ...').
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit, procs
from .errors import LvfError
from .signoff.extract import subckt_ports

TCL = "set lvs_netlist 1; set undo_type memory"
TIMEOUT_S = 120
HOME_DIR = "xschem_home"
LOG = "xschem.log"

# record types of an xschem file; '[' and ']' enclose an embedded symbol
_RECORDS = set("vGKVSEFLBPATNC[]")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# xschem names the subckt after the file
_CELL_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_.\-]*$")
_MISSING = re.compile(r"^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING", re.M)


def _fail(sch, what):
    raise LvfError(f"xschem: {sch}: {what}")


def _tokens(text):
    """(line, token) pairs: brace groups (with their braces) and bare words. None for an open brace."""
    out, i, line, n = [], 0, 1, len(text)
    while i < n:
        ch = text[i]
        if ch == "\n":
            line += 1
            i += 1
        elif ch.isspace():
            i += 1
        elif ch == "{":
            start, depth, j = line, 0, i
            while j < n:
                c = text[j]
                if c == "\\":
                    j += 1  # an escaped character, whatever it is
                    if j < n and text[j] == "\n":
                        line += 1
                elif c == "\n":
                    line += 1
                elif c == "{":
                    depth += 1
                elif c == "}":
                    depth -= 1
                    if depth == 0:
                        break
                j += 1
            if depth != 0:
                return out + [(start, None)]
            out.append((start, text[i:j + 1]))
            i = j + 1
        else:
            j = i
            while j < n and not text[j].isspace() and text[j] != "{":
                j += 1
            out.append((line, text[i:j]))
            i = j
    return out


def check_file(sch):
    """LvfError unless `sch` reads as an xschem file: records of known types (v, K, C, N, T, ...)
    whose fields are numbers and brace groups. Old files (some of the kit's own) have no version record."""
    sch = Path(sch)
    try:
        text = sch.read_text(errors="replace")
    except OSError as e:
        _fail(sch, f"cannot read it ({e.strerror})")
    toks = _tokens(text)
    if not toks:
        _fail(sch, "not an xschem file (it is empty)")
    if toks[0][1] not in _RECORDS:
        _fail(sch, "not an xschem file (it does not start with a record such as 'v {xschem version=...}')")
    for line, tok in toks:
        if tok is None:
            _fail(sch, f"not an xschem file (a brace opened on line {line} is never closed)")
        if tok.startswith("{") or tok in _RECORDS or _NUMBER.match(tok):
            continue
        _fail(sch, f"not an xschem file (line {line}: '{tok[:30]}' is not part of an xschem record)")


def netlist(sch, outdir, cell=None) -> Path:
    """Netlist `sch` into `outdir` (created if needed; not the schematic's own folder) and return
    the .spice path. `cell`, if given, must be the subckt's name (xschem names it after the file)."""
    sch = Path(sch)
    if not sch.exists():
        _fail(sch, "file not found")
    if not sch.is_file():
        _fail(sch, "not a file")
    sch = sch.resolve()
    outdir = Path(outdir).resolve()
    if outdir == sch.parent:
        _fail(sch, "the netlist folder is the schematic's own folder; give a run folder of its own")
    if not _CELL_NAME.match(sch.stem):
        _fail(sch, f"'{sch.stem}' cannot name a subckt (xschem names it after the file): "
                   "use letters, digits, '_', '.' and '-'")
    check_file(sch)
    rc, exe = kit.xschem_rc(), kit.tool("xschem")

    # a run folder of xschem's own files: a stale netlist cannot stand in for this run's
    out = outdir / f"{sch.stem}.spice"
    home = outdir / HOME_DIR
    try:
        outdir.mkdir(parents=True, exist_ok=True)
        if out.exists():
            out.unlink()
        shutil.rmtree(home, ignore_errors=True)
        (home / ".xschem").mkdir(parents=True)
    except OSError as e:
        _fail(sch, f"cannot write the netlist folder {outdir} ({e.strerror})")
    env = dict(os.environ, HOME=str(home), PDK_ROOT=str(kit.pdk_root()), PDK=kit.pdk_name())
    env.pop("XSCHEM_USER_LIBRARY_PATH", None)  # only the kit's and xschem's own symbols
    cmd = [exe, "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", TCL, "-o", str(outdir), str(sch)]
    log = outdir / LOG
    try:
        with open(log, "w") as lf:
            proc = procs.run(cmd, cwd=outdir, stdout=lf, env=env, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        _fail(sch, f"xschem did not finish in {TIMEOUT_S} s (see {log})")
    if proc.returncode != 0:
        _fail(sch, f"xschem exited with {proc.returncode} (see {log})")
    if not out.is_file():
        _fail(sch, f"xschem wrote no netlist {out.name} (see {log})")

    text = out.read_text(errors="replace")
    missing = _MISSING.findall(text)
    if missing:
        what = ", ".join(f"{sym} ({inst})" for inst, sym in missing[:4])
        _fail(sch, f"symbol(s) not found in the kit's or xschem's libraries: {what}")
    heads = [ln.split() for ln in text.splitlines() if ln.lower().startswith(".subckt")]
    if not heads or len(heads[0]) < 2:
        _fail(sch, f"the netlist {out.name} has no .subckt")
    name = heads[0][1]
    if not subckt_ports(out, name):
        _fail(sch, f"no pins (ipin/opin/iopin): the subckt {name} has no ports")
    if cell is not None and cell.lower() != name.lower():
        _fail(sch, f"the subckt is '{name}' (xschem names it after the file), not '{cell}'")
    return out


def ports(spice, cell) -> list:
    """The port names of `.subckt cell` in a netlist, in order."""
    return subckt_ports(spice, cell)
