"""Sign-off of a cell: benches on the schematic, layout, DRC, LVS, extraction, re-simulation.

Every step has the same shape: inputs, a run folder under build/<cell>/, and lines of
PASS / FAIL / ERROR with the figure beside its limit from lvf.spec.  Exit code: 0 when
every binding line passes, 1 when a binding figure misses its limit, 2 on an error.
Stretch rows are measured and printed and gate nothing.
"""
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import netlist, spec
from ..benches import comparator as cbench
from ..errors import LvfError
from ..layout.gds import read_cell
from ..report import Line, Report  # noqa: F401  (Line: for callers that build reports)
from ..runs import fresh

CELLS_DIR = Path(__file__).resolve().parent.parent / "cells"


def _timed(report, name, fn, *a, **k):
    t0 = time.monotonic()
    try:
        return fn(*a, **k)
    finally:
        report.times[name] = report.times.get(name, 0.0) + time.monotonic() - t0


def default_jobs():
    return max(1, min(os.cpu_count() or 1, 4))


def signoff_comparator(build: Path, corners, n_mc=5, seed=11, gds=None, jobs=None,
                       pex_mode="rc", schematic=None, fault=None, progress=None) -> Report:
    """Sign the comparator off into the run folder `build` (a new one per run: lvf.runs.new_run).
    gds: a student's layout stream to use instead of the generated one. fault: a planted layout
    fault of the generator (for demonstrations). The layout's checks (DRC, LVS) come first, so a
    broken layout shows in seconds; then the schematic benches and the extracted re-simulation."""
    from ..layout import comparator as gen
    from ..runs import Progress
    from . import drc, extract, lvs

    cell = "comparator"
    build = Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    schematic = Path(schematic or CELLS_DIR / "comparator.spice").resolve()
    rep = Report(cell)
    jobs = jobs or default_jobs()
    names = [c.name for c in corners]
    if len(set(names)) != len(names):
        raise LvfError(f"a corner is named twice in {','.join(names)}")
    progress = progress or Progress(5 + 1 + 2 * len(corners), quiet=True)

    sub = netlist.read_subckt(schematic, cell)
    netlist.check_devices(sub)
    if gds is not None:
        gds = check_gds(gds, cell)
        if build in gds.parents:
            raise LvfError(f"the layout {gds} lies in the run folder {build}; move it out of there first")

    def step(name):
        return fresh(build / name, keep=(gds,))

    def bench_decisions(net, c, view):
        return cbench.decisions(net, cell, c, step(f"{view}_{c.name}"), view=view)

    def bench_sense(net, c, view):
        return cbench.sense(net, cell, c, step(f"sense_{view}_{c.name}"), view=view)

    def bench_offset_sys(net, c, view):
        return cbench.offset_sys(net, cell, step(f"offset_sys_{view}_{c.name}"), c.name)

    def sch_benches(c):
        return (bench_sense(schematic, c, "sch"), bench_decisions(schematic, c, "sch"),
                bench_offset_sys(schematic, c, "sch"))

    # 1. the layout (generated or given) and its checks: area, DRC (Magic full, KLayout mr deck, the
    # project's NPC check) and LVS against the schematic the benches simulate
    layout_gds = None
    try:
        if gds is None:
            info = _timed(rep, "layout", gen.build, schematic, step("layout") / f"{cell}.gds", fault=fault)
            layout_gds = Path(info["gds"])
        else:
            layout_gds = gds
        rep.add_row("cmp_area", _timed(rep, "layout", area_um2, layout_gds, cell), step="layout")
        rep.meta["layout"] = str(layout_gds)
    except LvfError as e:
        rep.add_error("layout", str(e))
    progress.done("layout")
    ports_ok = False
    if layout_gds is not None:
        for rid, name, check in (("cmp_drc_magic", "drc_magic", drc.magic_drc),
                                 ("cmp_drc_klayout", "drc_klayout", drc.klayout_drc),
                                 ("cmp_npc", "layout_check", drc.npc_check)):
            try:
                d = _timed(rep, "drc", check, layout_gds, cell, step(name))
                rep.add_row(rid, d.count, step=name, note=drc.brief(d) if d.count else "")
            except LvfError as e:
                rep.add_error(name, str(e))
            progress.done(name)
        try:
            lvsdir = step("lvs")
            ext = _timed(rep, "lvs", extract.extract_lvs, layout_gds, cell, lvsdir)
            res = _timed(rep, "lvs", lvs.netgen_lvs, ext, cell, schematic, cell, lvsdir)
            rep.add_row("cmp_lvs", res.faults, step="lvs", note=lvs.brief(res))
            ports_ok = ext.ports_match and sorted(p.lower() for p in ext.ports) == \
                sorted(p.lower() for p in sub.ports)
        except extract.NoSubckt:
            # a layout without pins (an empty cell, for example): nothing of the schematic is there
            rep.add_row("cmp_lvs", len(sub.devices) + len(sub.ports), step="lvs",
                        note=f"the layout has no pins, so Magic extracts no .subckt: none of the "
                             f"{len(sub.devices)} devices and {len(sub.ports)} pins matches")
        except LvfError as e:
            rep.add_error("lvs", str(e))
        progress.done("lvs")
    else:
        rep.add_error("drc/lvs/pex", "not run: no layout")
    if not ports_ok:
        progress.total -= len(corners)  # no extracted re-simulation to wait for

    # 2. the schematic benches (the offset Monte Carlo, the longest, first) and, where the layout's
    # ports are the schematic's, parasitic extraction at each corner's RC style with the benches
    # again, all in parallel
    def pex_and_bench(c):
        net = pex_netlist(layout_gds, cell, step(f"extract_{c.name}"), c, pex_mode, sub.ports)
        return bench_sense(net, c, "pex"), bench_decisions(net, c, "pex"), bench_offset_sys(net, c, "pex")

    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        fmc = pool.submit(progress.wrap, "offset Monte Carlo", cbench.offset_mc, schematic, cell,
                          step("offset_mc"), n_mc, seed)
        fsch = {c.name: pool.submit(progress.wrap, f"schematic benches {c.name}", sch_benches, c)
                for c in corners}
        fpex = {c.name: pool.submit(progress.wrap, f"extraction and benches {c.name}", pex_and_bench, c)
                for c in corners} if ports_ok else {}
        sch = _gather(rep, fsch, "sch benches", "sch")
        mc = _gather(rep, {"tt_mm": fmc}, "cmp_offset", "sch").get("tt_mm")
        pex = _gather(rep, fpex, "pex", f"pex {pex_mode}")
    rep.times["benches"] = time.monotonic() - t0
    for c in corners:
        if c.name in sch:
            sen, dec, off = sch[c.name]
            _sense_line(rep, sen, "sch")
            _decision_lines(rep, dec, "sch")
            _offset_sys_line(rep, off, c.name, "sch")
    if mc is not None:
        note = f"{mc.n_mc} draws, seed {mc.seed}, ramp check {mc.sigma_ramp * 1e3:.2f} mV"
        rep.add_row("cmp_offset_sigma", mc.sigma, "tt_mm", "sch", scale=1e3, note=note)
        rep.add_row("cmp_offset_worst", mc.worst, "tt_mm", "sch", scale=1e3,
                    note=f"mean {mc.mean * 1e3:+.2f} mV")
    _plots(rep, build, cell, layout_gds, sch, mc)
    view = f"pex {pex_mode}"
    for c in corners:
        if c.name in pex:
            sen, dec, off = pex[c.name]
            ref = sch.get(c.name)
            _sense_line(rep, sen, view)
            _decision_lines(rep, dec, view, ref=None if ref is None else ref[1])
            _offset_sys_line(rep, off, c.name, view, ref=None if ref is None else ref[2])
        elif layout_gds is not None and not ports_ok:
            # the layout's ports are not the schematic's (a missing pin, a short, an empty cell): there
            # is nothing to re-simulate, and each extracted row misses
            for rid in ("cmp_wrong", "cmp_tcq", "cmp_power", "cmp_offset_sys"):
                rep.add_row(rid, None, c.name, view, step="pex",
                            note="not re-simulated: the layout's ports are not the schematic's (see LVS)")
    return rep


def _plots(rep, build, cell, layout_gds, sch, mc):
    """The pictures a designer would rather look at, into build/plots, listed in rep.meta['plots']: the
    decisions waveform at the slowest corner, the offset histogram with its Gaussian fit, the layout."""
    from .. import plots

    out, folder = {}, build / "plots"
    try:
        folder.mkdir(exist_ok=True)
        dec = {name: r[1] for name, r in sch.items() if not math.isnan(r[1].tcq_max)}
        if dec:
            slow = max(dec, key=lambda n: dec[n].tcq_max)
            out[f"decisions at {slow} (the slowest corner)"] = plots.decisions_waveform(
                dec[slow].rundir / "bench.raw", folder / f"decisions_{slow}.png",
                f"{cell}: decisions at {slow}, schematic")
        if mc is not None:
            mv = [v * 1e3 for v in mc.bisect if math.isfinite(v)]
            if len(mv) >= 2:
                out["offset Monte Carlo"] = plots.offset_histogram(
                    mv, folder / "offset_histogram.png", f"{cell} offset, {mc.n_mc} draws, seed {mc.seed}")
        if layout_gds is not None:
            out["layout"] = plots.layout(layout_gds, cell, folder / "layout.png")
    except (LvfError, OSError, ValueError) as e:
        rep.add_error("plots", f"a plot could not be drawn: {e}")
    rep.meta["plots"] = out


def pex_netlist(gds, cell, rundir, corner, mode, ports):
    """Parasitic extraction at the corner's RC style, refused (LvfError) when its ports differ from
    the schematic's or when it does not carry the capacitance the layout implies (lvf.signoff.pexcheck):
    a netlist without its parasitics would re-simulate like the schematic and pass for it."""
    from . import extract, pexcheck

    net = extract.extract_pex(gds, cell, rundir, corner.rc_style, mode)
    have = netlist.read_subckt(net, cell, parasitics=True).ports
    if sorted(p.lower() for p in have) != sorted(p.lower() for p in ports):
        raise LvfError(f"extracted ports {have} differ from the schematic's {ports}")
    caps = pexcheck.check(net, gds, cell, corner.rc_style)
    if not caps.ok:
        raise LvfError(f"extracted netlist {net.name}: {caps.summary}")
    return net


def _gather(rep, futures, step, view):
    """Results of bench futures by corner; a failed run becomes an ERROR line."""
    out = {}
    for name, fut in futures.items():
        try:
            out[name] = fut.result()
        except LvfError as e:
            rep.add_error(step, str(e), name, view)
    return out


def _sense_line(rep, s, view):
    rep.add_row("cmp_wrong", s.wrong, s.corner, view, step="cmp_sense",
                note=f"outp high for inp > inn: 2 static decisions at +-{cbench.SENSE_LSB} LSB, "
                     "ports wired by name")


def _decision_lines(rep, r, view, ref=None):
    T = spec.period()

    rep.add_row("cmp_wrong", r.wrong, r.corner, view,
                note=f"{r.n_pos} +, {r.n_neg} -: +-{spec.condition('overdrive_lsb'):g} LSB, some after "
                     f"+-{spec.condition('overdrive_recovery_lsb'):g} LSB"
                + ("" if ref is None else f"; sch {ref.wrong}"))
    share = "no output edge" if math.isnan(r.tcq_max) else f"{r.tcq_max / T * 100:.1f} % of the period"
    rep.add_row("cmp_tcq", r.tcq_max, r.corner, view, scale=1e9,
                note=share + ("" if ref is None or math.isnan(ref.tcq_max) else
                              f"; sch {ref.tcq_max * 1e9:.3f} ns"))
    rep.add_row("cmp_power", r.power, r.corner, view, scale=1e6,
                note="" if ref is None else f"sch {ref.power * 1e6:.2f} uW")


def _offset_sys_line(rep, off, corner, view, ref=None):
    note = f"ramp check {off.ramp[0] * 1e3:+.2f} mV"
    if ref is not None:
        note += f"; sch {ref.bisect[0] * 1e3:+.2f} mV"
    rep.add_row("cmp_offset_sys", abs(off.bisect[0]), corner, view, scale=1e3, note=note)


def check_gds(path, cell) -> Path:
    """A layout stream a student brings: must exist, be readable and hold the cell."""
    read_cell(path, cell)
    return Path(path).resolve()


def area_um2(gds, cell) -> float:
    """Bounding-box area of a cell in a layout stream, in um2."""
    _layout, top = read_cell(gds, cell)  # the cell lives only as long as its layout
    box = top.dbbox()
    return box.width() * box.height()
