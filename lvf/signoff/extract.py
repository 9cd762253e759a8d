"""Magic extraction of a GDS cell: a netlist for LVS, and parasitic (C or R+C) netlists for re-simulation.

Both runs write a Tcl script into ``rundir`` and run it as
``magic -dnull -noconsole -rcfile <kit magicrc> <script> </dev/null`` with ``rundir`` as working directory,
so a student can rerun the same command there. Magic exits 0 even after a Tcl error, so every script ends
with a sentinel line; a missing sentinel or output file raises :class:`lvf.errors.LvfError`.

The result is an :class:`ExtractedNetlist`: the path of the netlist, carrying the subckt ports, the pin
labels of the GDS cell, Magic's "ports are electrically shorted" warnings, the script and the log.

Device lines come out as ``sky130_fd_pr__nfet_01v8_lvt ... w=1 l=0.35`` (no unit suffix), which is what the
kit's ``.option scale=1.0u`` wants; capacitors carry an ``f`` suffix, which that option leaves alone.
"""
import os
import re
from pathlib import Path

from .. import kit, procs
from ..layout.gds import read_cell
from ..netlist import logical_lines
from ..errors import LvfError

SENTINEL = "LVF_MAGIC_DONE"
ERROR_TAG = "LVF_ERROR:"

# GDS layers whose datatype 16 (pin) texts become Magic ports (cifinput "labels ... port" of sky130A.tech):
# nwell, diff, poly, li1, met1..met5, rdl, pad, substrate.
PIN_LAYERS = (64, 65, 66, 67, 68, 69, 70, 71, 72, 74, 76, 122)
PIN_DATATYPE = 16

MODES = ("c", "rc")
_SHORT_RE = re.compile(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted')
_SAFE_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_.\-]*$")


class ExtractedNetlist(type(Path())):
    """Path of an extracted netlist, with what the extraction found.

    Attributes: ``cell``; ``ports`` (subckt port names, in Magic's order); ``pin_labels`` (pin texts of
    the GDS cell's top level, layer by layer); ``shorted_ports`` (pairs Magic reported as electrically shorted: it keeps
    one of each pair as a port); ``ports_match`` (the port names equal the pin labels as sets);
    ``style``/``mode`` (parasitic runs); ``script`` and ``log`` (paths in the run folder).
    Paths derived from this one (``.parent``, ...) are plain paths without these attributes' values.
    """

    cell = ""
    ports = ()
    pin_labels = ()
    shorted_ports = ()
    style = ""
    mode = ""
    script = None
    log = None

    @property
    def ports_match(self) -> bool:
        return set(self.ports) == set(self.pin_labels)


class NoSubckt(LvfError):
    """A netlist without the cell's .subckt: Magic writes none for a layout without pins."""


def subckt_ports(spice_path, cell) -> list:
    """Port names of ``.subckt <cell>`` in a SPICE file, in order ('+' continuations joined; the
    subckt name is matched case-insensitively). Parameters (``k=v``, ``params:``) are not ports.
    LvfError if the file or the subckt is missing."""
    p = Path(spice_path)
    if not p.is_file():
        raise LvfError(f"subckt_ports: {p} not found")
    for toks in (line.split() for line in logical_lines(p.read_text(errors="replace"))):
        if len(toks) >= 2 and toks[0].lower() == ".subckt" and toks[1].lower() == cell.lower():
            ports = []
            for t in toks[2:]:
                if "=" in t or t.lower() == "params:":
                    break
                ports.append(t)
            return ports
    raise NoSubckt(f"subckt_ports: no .subckt {cell} in {p}")


def pin_labels(gds, cell) -> list:
    """Texts on a pin datatype (xx/16) in the top level of `cell` of a GDS file, layer by layer,
    without repeats. LvfError if the cell is not in the file."""
    import klayout.db as kdb

    ly, c = read_cell(gds, cell)
    out = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != PIN_DATATYPE or info.layer not in PIN_LAYERS:
            continue
        for sh in c.shapes(li).each(kdb.Shapes.STexts):
            if sh.text_string not in out:
                out.append(sh.text_string)
    return out


def _check_inputs(gds, cell, rundir):
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise LvfError(f"extract: GDS file {gds} not found")
    if not _SAFE_NAME.match(cell):
        raise LvfError(f"extract: cell name '{cell}' has characters Magic scripts cannot take")
    if any(ch in str(gds) for ch in '{}"[]$\\'):
        raise LvfError(f"extract: GDS path {gds} has characters a Tcl script cannot quote")
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    labels = pin_labels(gds, cell)
    return gds, rundir, labels


def _header(script_name):
    return (f"# Written by lvf.signoff.extract. Rerun in this folder with:\n"
            f"#   magic -dnull -noconsole -rcfile \"$PDK_ROOT/{kit.pdk_name()}/libs.tech/magic/"
            f"{kit.pdk_name()}.magicrc\" {script_name} </dev/null\n"
            f"crashbackups stop\n"
            f"drc off\n")


def _load(gds, cell):
    return (f"gds read {{{gds}}}\n"
            f"if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{\n"
            f"    puts \"{ERROR_TAG} cell {cell} is not in the GDS file\"\n"
            f"    quit -noprompt\n"
            f"}}\n"
            f"load {cell}\n"
            f"select top cell\n"
            f"extract path .\n")


def _run_magic(script: Path, rundir: Path, outputs) -> str:
    """Run a Magic batch script in rundir; return its log text. LvfError without sentinel/outputs."""
    magic = kit.tool("magic")
    rc = kit.magic_rc()
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.pdk_root())
    env["PDK"] = kit.pdk_name()
    log = script.with_suffix(".log")
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(rc), script.name]
    proc = procs.run(cmd, cwd=rundir, env=env)
    text = proc.stdout
    log.write_text(text)
    lines = [ln.strip() for ln in text.splitlines()]
    if SENTINEL not in lines:
        reason = next((ln for ln in lines if ln.startswith(ERROR_TAG)), None)
        if reason is None:
            reason = next((ln for ln in lines if ln.startswith("Error") or "error" in ln.lower()), None)
        reason = reason or f"script stopped before its end (exit code {proc.returncode})"
        raise LvfError(f"magic {script.name}: {reason} (log: {log})")
    for out in outputs:
        if not out.is_file() or out.stat().st_size == 0:
            raise LvfError(f"magic {script.name}: no output {out.name} (log: {log})")
    return text


def _shorts(text):
    pairs = []
    for a, b in _SHORT_RE.findall(text):
        if (a, b) not in pairs:
            pairs.append((a, b))
    return tuple(pairs)


def _result(out, cell, labels, text, script, log, style="", mode=""):
    res = ExtractedNetlist(out)
    res.cell = cell
    res.ports = tuple(subckt_ports(out, cell))
    res.pin_labels = tuple(labels)
    res.shorted_ports = _shorts(text)
    res.style = style
    res.mode = mode
    res.script = script
    res.log = log
    return res


def _clean(rundir, cell, names):
    for n in names:
        p = rundir / n
        if p.exists():
            p.unlink()


def extract_lvs(gds, cell, rundir) -> ExtractedNetlist:
    """Extract `cell` of a GDS file for LVS: writes ``<rundir>/<cell>.lvs.spice`` (``ext2spice lvs``:
    hierarchical, no parasitics) and the script ``<cell>.lvs.tcl`` beside it.

    A port mismatch (a missing pin label, two ports shorted) is not an error here: it is reported in
    the result (``ports``, ``pin_labels``, ``shorted_ports``) and LVS is what fails on it.
    """
    gds, rundir, labels = _check_inputs(gds, cell, rundir)
    out = rundir / f"{cell}.lvs.spice"
    script = rundir / f"{cell}.lvs.tcl"
    _clean(rundir, cell, [out.name, f"{cell}.lvs.log"])
    script.write_text(
        _header(script.name) + _load(gds, cell) +
        "extract all\n"
        "ext2spice lvs\n"
        f"ext2spice -o {out.name}\n"
        f"puts {SENTINEL}\n"
        "quit -noprompt\n")
    text = _run_magic(script, rundir, [out])
    return _result(out, cell, labels, text, script, script.with_suffix(".log"))


def pex_styles() -> list:
    """The kit's ngspice extraction styles usable for re-simulation, e.g. ``ngspice()``,
    ``ngspice(hrhc)``, ... (read from the tech file; ``ngspice(si)`` is left out: it writes w=1u,
    which the kit's models, under scale=1u, reject)."""
    text = kit.magic_tech().read_text(errors="replace")
    m = re.search(r"^\s*style\s+ngspice\s+variants\s+(\S+)", text, re.M)
    if not m:
        raise LvfError(f"pex: no 'style ngspice variants' line in {kit.magic_tech()}")
    variants = re.findall(r"\(([^)]*)\)", m.group(1))
    return [f"ngspice({v})" for v in variants if v != "si"]


def _norm_style(style) -> str:
    s = (style or "").strip()
    if s in ("", "nom", "nominal", "ngspice"):
        s = "ngspice()"
    elif "(" not in s:
        s = f"ngspice({s})"
    allowed = pex_styles()
    if s not in allowed:
        raise LvfError(f"pex: extraction style '{style}' is not one of {', '.join(allowed)}")
    return s


def style_tag(style) -> str:
    """Short name of a style for file names: 'ngspice()' -> 'nom', 'ngspice(hrhc)' -> 'hrhc'."""
    s = _norm_style(style)
    inner = s[s.index("(") + 1:-1]
    return inner or "nom"


# Measured with magic 8.3.629 on sky130A: extresist gives each new rnode a capacitance that is the
# net's *coupling* capacitance (every coupling cap added to both of its nets) and none of the net's own
# capacitance to substrate. ext2spice then writes, for a net that keeps its name (every port): the
# lumped substrate cap at the port, the rnode caps to ground *and* the coupling caps again (coupling
# counted twice); for a net it replaces ("killnode": internal nets): the rnode caps only, so the net's
# substrate cap and its coupling caps are lost. This proc, run between extresist and ext2spice, scales
# the rnode caps of each resistively extracted net to sum to the net's substrate cap (spread in the
# proportions extresist used, evenly if those are all zero), zeroes the net's lumped cap, and points
# each coupling cap at a replaced net to that net's largest rnode. Every net then carries the same
# substrate and coupling capacitance as in the C-only extraction. One LVF_RCCAP line per net.
_FIX_CAPS_PROC = r"""proc lvf_fix_rc_caps {cell} {
    set csub [dict create]
    set f [open $cell.ext r]; set ext [split [read $f] "\n"]; close $f
    set f [open $cell.res.ext r]; set res [split [read $f] "\n"]; close $f
    foreach line $ext {
        if {[regexp {^node "([^"]+)" \S+ (\S+) } $line -> n c]} {dict set csub $n $c}
        if {[regexp {^substrate "([^"]+)" } $line -> n]} {dict set csub $n 0.0}
    }
    set kill [dict create]
    set rnet [dict create]
    set rsum [dict create]
    set rcount [dict create]
    set anchor [dict create]
    set amax [dict create]
    foreach line $res {
        if {[regexp {^killnode "([^"]+)"} $line -> n]} {dict set kill $n 1}
        if {[regexp {^rnode "([^"]+)" \S+ (\S+) } $line -> rn c]} {
            regsub {\.[tn][0-9]+$} $rn {} base
            if {[dict exists $csub $base]} {
                set n $base
            } elseif {[dict exists $csub "$base#"]} {
                set n "$base#"
            } else {
                puts "LVF_RCCAP_WARNING rnode $rn belongs to no net of $cell.ext, left as it is"
                continue
            }
            dict set rnet $rn $n
            if {![dict exists $rsum $n]} {
                dict set rsum $n 0.0
                dict set rcount $n 0
                dict set anchor $n $rn
                dict set amax $n $c
            }
            dict set rsum $n [expr {[dict get $rsum $n] + $c}]
            dict incr rcount $n
            if {$c > [dict get $amax $n]} {dict set anchor $n $rn; dict set amax $n $c}
        }
    }
    set scale [dict create]
    set even [dict create]
    dict for {n s} $rsum {
        set target [dict get $csub $n]
        if {$s > 0} {
            dict set scale $n [expr {$target / $s}]
        } else {
            dict set even $n [expr {$target / [dict get $rcount $n]}]
        }
        puts "LVF_RCCAP $n substrate=$target rnodes_before=$s"
    }
    set out {}
    foreach line $res {
        if {[regexp {^rnode "([^"]+)" (\S+) (\S+) (.*)$} $line -> rn r c rest] && [dict exists $rnet $rn]} {
            set n [dict get $rnet $rn]
            if {[dict exists $scale $n]} {
                set c [expr {$c * [dict get $scale $n]}]
            } else {
                set c [dict get $even $n]
            }
            set line [format "rnode \"%s\" %s %.6g %s" $rn $r $c $rest]
        }
        lappend out $line
    }
    set f [open $cell.res.ext w]; puts -nonewline $f [join $out "\n"]; close $f
    set out {}
    foreach line $ext {
        if {[regexp {^node "([^"]+)" (\S+) (\S+) (.*)$} $line -> n r c rest] && [dict exists $rsum $n]} {
            set line [format "node \"%s\" %s 0 %s" $n $r $rest]
        } elseif {[regexp {^cap "([^"]+)" "([^"]+)" (.*)$} $line -> a b rest]} {
            foreach v {a b} {
                set n [set $v]
                if {[dict exists $kill $n] && [dict exists $anchor $n]} {set $v [dict get $anchor $n]}
            }
            set line [format "cap \"%s\" \"%s\" %s" $a $b $rest]
        }
        lappend out $line
    }
    set f [open $cell.ext w]; puts -nonewline $f [join $out "\n"]; close $f
}
"""


def extract_pex(gds, cell, rundir, style="ngspice()", mode="c", lumped=()) -> ExtractedNetlist:
    """Parasitic extraction of `cell` for re-simulation: a flat ``.subckt <cell> <pins>`` written to
    ``<rundir>/<cell>.pex_<mode>_<tag>.spice`` (tag 'nom', 'hrhc', ...), script ``.tcl`` beside it.

    style: a kit ngspice extraction style, ``ngspice()`` (nominal), ``ngspice(hrhc)``, ``ngspice(lrlc)``,
    ``ngspice(hrlc)``, ``ngspice(lrhc)`` (``'hrhc'`` alone is accepted); see :func:`pex_styles`.
    mode 'c': ``extract do local/capacitance/coupling/adjust``, ``ext2spice cthresh 0 rthresh 0``:
    devices plus grounded and coupling capacitors (a hierarchical cell is written flat).
    mode 'rc': also ``ext2sim labels on; ext2sim; extresist tolerance 10; extresist all;
    ext2spice extresist on``: nets split into resistor networks, with Magic's capacitance bookkeeping
    repaired so each net keeps the C-only total (see ``_FIX_CAPS_PROC``); needs a flat cell.
    lumped: nets left out of the resistance extraction (``extresist ignore``), for example the supply
    rails: they keep their capacitance, lose their wiring resistance (microvolts at a comparator's
    currents) and the thousands of resistors of their rails and vias, which slowed ngspice about 6x.

    The netlist simulates with the kit's ``.lib <model_lib()> tt``. LvfError if Magic fails, if the
    subckt's ports differ from the cell's pin labels, or if a device carries SI-unit sizes.
    """
    if mode not in MODES:
        raise LvfError(f"pex: mode must be one of {', '.join(MODES)}, got '{mode}'")
    style = _norm_style(style)
    tag = style_tag(style)
    gds, rundir, labels = _check_inputs(gds, cell, rundir)
    _ly, top = read_cell(gds, cell)
    if mode == "rc" and top.child_cells():
        raise LvfError(f"pex {cell}: mode 'rc' needs a flat cell (extresist is unreliable on hierarchy); "
                       f"write it with lvf.layout.prims.write_flat_gds")
    base = f"{cell}.pex_{mode}_{tag}"
    out = rundir / f"{base}.spice"
    script = rundir / f"{base}.tcl"
    _clean(rundir, cell, [out.name, f"{base}.log", f"{cell}.res.ext", f"{cell}.sim", f"{cell}.nodes"])
    body = (f"extract style {style}\n"
            "extract do local\n"
            "extract do capacitance\n"
            "extract do coupling\n"
            "extract do adjust\n"
            "extract all\n")
    for n in lumped:
        if not _SAFE_NAME.match(n):
            raise LvfError(f"pex {cell}: net name {n!r} cannot be left out of the resistance extraction")
    if mode == "rc":
        body += ("ext2sim labels on\n"
                 "ext2sim\n"
                 "extresist tolerance 10\n"
                 + "".join(f"extresist ignore {n}\n" for n in lumped) +
                 "extresist all\n"
                 f"lvf_fix_rc_caps {cell}\n"
                 "ext2spice extresist on\n")
    body += ("ext2spice format ngspice\n"
             "ext2spice scale off\n"
             "ext2spice subcircuit top on\n"
             "ext2spice hierarchy off\n"
             "ext2spice cthresh 0\n"
             "ext2spice rthresh 0\n"
             f"ext2spice -o {out.name}\n")
    script.write_text(_header(script.name) + (_FIX_CAPS_PROC if mode == "rc" else "") +
                      _load(gds, cell) + body + f"puts {SENTINEL}\nquit -noprompt\n")
    text = _run_magic(script, rundir, [out])
    if f'Extraction style is now "{style}"' not in text:
        raise LvfError(f"pex: Magic did not switch to extraction style {style} (log: {script.with_suffix('.log')})")
    res = _result(out, cell, labels, text, script, script.with_suffix(".log"), style, mode)
    if not res.ports_match:
        raise LvfError(f"pex {cell}: subckt ports {list(res.ports)} differ from the pin labels "
                       f"{list(res.pin_labels)}" +
                       (f"; Magic reports shorted ports {res.shorted_ports}" if res.shorted_ports else ""))
    si = re.search(r"\b[wl]=[0-9.eE+-]+u\b", out.read_text())
    if si:
        raise LvfError(f"pex {cell}: device size '{si.group(0)}' has an SI unit; the kit's scale=1u "
                       f"wants plain microns")
    return res
