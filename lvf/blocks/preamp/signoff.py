"""Sign-off of lab 2's preamp (`lvf signoff preamp`), through the same chain as the comparator's
(lvf/signoff/flow.py): the layout (this block's generator, lvf/blocks/preamp/layout.py, or a student's
stream with --gds) and its checks first (Magic drc(full), KLayout's deck, the NPC check, the project's
matched-pair check of the schematic's marked pairs, LVS with sizes and pins against the schematic the
benches simulate), then, in parallel, at every corner on the schematic and on the netlist extracted at
that corner's RC style:

- the replica bias (vbp) of that view (lvf/blocks/preamp/benches.bias);
- the DC bench in its short form (taps 1, 16 and 31, SHORT_TAPS): each tap's threshold against the
  ideal tap (pre_thr) and the smallest gain at a threshold (pre_gain), with the AC gain beside it;
- the systematic offset: the offset bench on the corner's plain models (no mismatch), one run, by
  bisection with the transfer curve beside it (pre_offset_sys).

Each step has the shape of the comparator's: a run folder under the run, PASS/FAIL/ERROR lines with the
figure beside its limit; exit 0, 1 (a binding figure misses) or 2 (an error).
"""
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches as pb
from ... import netlist, procs, spec
from ...errors import LvfError
from ...report import Report
from ...runs import Progress, fresh
from ...signoff import flow

BLOCK_DIR = Path(__file__).resolve().parent
SCHEMATIC = BLOCK_DIR / "preamp.sch"
CELL = "preamp"
ROWS = ("pre_gain", "pre_thr", "pre_offset_sys")


def n_steps(n_corners: int) -> int:
    """Progress steps of a sign-off: layout, three DRC, matching, LVS, then each corner's schematic and
    extracted benches."""
    return 6 + 2 * n_corners


def signoff_preamp(build: Path, corners, seed=11, gds=None, jobs=None, pex_mode="rc", schematic=None,
                   fault=None, progress=None) -> Report:
    """Sign the preamp off into the run folder `build` (a new one per run). gds: a student's layout
    stream instead of the generated one; fault: a planted layout fault of the generator
    (lvf.blocks.preamp.layout.FAULTS); schematic: the .sch (default the block's) or a SPICE netlist of
    subckt 'preamp'."""
    from . import layout as gen

    del seed  # no Monte Carlo in this sign-off: the offset Monte Carlo is lab 2's grade
    build = Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    rep = Report(CELL)
    jobs = jobs or flow.default_jobs()
    names = spec.corner_names(corners)
    if len(set(names)) != len(names):
        raise LvfError(f"a corner is named twice in {','.join(names)}")
    corners = [spec.corner(n) for n in names]
    if gds is not None:
        gds = flow.check_gds(gds, CELL)
        if build in gds.parents:
            raise LvfError(f"the layout {gds} lies in the run folder {build}; move it out of there first")
    progress = progress or Progress(n_steps(len(corners)), quiet=True)

    def step(name):
        return fresh(build / name, keep=(gds,))

    sch = Path(schematic or SCHEMATIC)
    net = flow.schematic_netlist(sch, build / "netlist", CELL)
    sub = netlist.read_subckt(net, CELL)
    netlist.check_devices(sub)
    pb._ports(net, CELL)

    # 1. the layout and its checks (the schematic's marked pairs: the block's own marks where the
    # schematic handed in is a SPICE netlist, which has none)
    layout_gds = flow.layout_step(rep, gds, gen.build, net, step, CELL, fault, "pre_area", progress)
    lvs_ok, ports_ok = flow.layout_checks(rep, layout_gds, CELL, sch if sch.suffix == ".sch" else SCHEMATIC,
                                          net, sub, step, progress, "pre")
    if not ports_ok:
        progress.total -= len(corners)

    # 2. the benches of one view at one corner
    def benches(c, view):
        v = view.split()[0]
        tag = f"{v}_{c.name}"
        dut, ext = net, view != "sch"
        if ext:
            dut = flow._timed(rep, "extraction", flow.pex_netlist, layout_gds, CELL, step(f"extract_{c.name}"),
                              c, pex_mode, sub.ports)
        try:
            vbp = flow._timed(rep, f"bias {v}", pb.bias, dut, CELL, c.name, step(f"bias_{tag}"), extracted=ext)
            out = {"vbp": vbp}
            out["dc"] = flow._timed(rep, f"dc {v}", pb.dc, dut, CELL, c.name, step(f"dc_{tag}"), vbp,
                                    taps=pb.SHORT_TAPS, extracted=ext)
            out["off"] = flow._timed(rep, f"offset_sys {v}", pb.offset_mc, dut, CELL, step(f"offset_sys_{tag}"),
                                     vbp, n_mc=1, corner=c.name, mismatch=False, extracted=ext)
        except LvfError as e:
            if view == "sch" or lvs_ok:
                raise
            raise LvfError(f"not measured on the extracted netlist, whose LVS fails: {e}") from None
        return out

    pex_view = f"pex {pex_mode}"
    t0 = time.monotonic()
    with procs.limit(jobs), ThreadPoolExecutor(max_workers=2 * len(corners)) as pool:
        fsch = {c.name: pool.submit(progress.wrap, f"schematic benches {c.name}", benches, c, "sch")
                for c in corners}
        fpex = {c.name: pool.submit(progress.wrap, f"extraction and benches {c.name}", benches, c, pex_view)
                for c in corners} if ports_ok else {}
        sch_r = flow._gather(rep, fsch, "sch benches", "sch")
        pex_r = flow._gather(rep, fpex, "pex", pex_view)
    rep.times["benches"] = time.monotonic() - t0

    # 3. the lines: each row at each corner, the schematic beside the extracted view
    for rid in ROWS:
        for c in corners:
            ref = sch_r.get(c.name)
            if ref is not None:
                _line(rep, rid, c.name, "sch", ref, None)
            if c.name in pex_r:
                _line(rep, rid, c.name, pex_view, pex_r[c.name], ref)
            elif layout_gds is not None and not ports_ok:
                rep.add_row(rid, None, c.name, pex_view, step="pex",
                            note="not re-simulated: the layout's ports are not the schematic's (see LVS)")
    rep.meta["plots"] = _plots(rep, build, layout_gds)
    rep.results = {"sch": sch_r, "pex": pex_r}
    return rep


def _line(rep, rid, corner, view, r, ref):
    """The line of row rid at one corner and view (ref: the schematic's results, printed beside)."""
    d, off = r["dc"], r["off"]
    if rid == "pre_gain":
        k, g = d.gain_min
        beside = "" if ref is None else f"; sch {ref['dc'].gain_min[1]:.3f}"
        rep.add_row(rid, g, corner, view, step="dc",
                    note=f"smallest of taps {', '.join(map(str, sorted(d.gain)))} at tap {k}; mid tap "
                         f"{d.gain[pb.MID]:.3f}, AC {d.gain_ac:.3f} at {pb.F_GAIN / 1e6:g} MHz" + beside)
    elif rid == "pre_thr":
        k, e = d.thr_worst
        beside = "" if ref is None else f"; sch {ref['dc'].thr_worst[1]:+.4f}"
        rep.add_row(rid, abs(e), corner, view, step="dc",
                    note="taps " + ", ".join(f"{j}: {d.thr_error(j):+.4f}" for j in sorted(d.crossing))
                         + f" LSB (vbp {r['vbp']:.3f} V)" + beside)
    else:
        v = off.bisect[0]
        beside = "" if ref is None else f"; sch {ref['off'].bisect[0] * 1e3:+.4f} mV"
        rep.add_row(rid, abs(v), corner, view, scale=1e3, step="offset_sys",
                    note=f"{v * 1e3:+.4f} mV; transfer curve {off.sweep[0] * 1e3:+.4f} mV" + beside)


def _plots(rep, build, layout_gds) -> dict:
    from ... import plots

    out = {}
    if layout_gds is None:
        return out
    try:
        folder = build / "plots"
        folder.mkdir(exist_ok=True)
        out["layout"] = plots.layout(layout_gds, CELL, folder / "layout.png")
    except (LvfError, OSError, ValueError) as e:
        rep.add_error("plots", f"a plot could not be drawn: {e}")
    return out
