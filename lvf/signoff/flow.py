"""Sign-off of a cell: layout, DRC, LVS, benches on the schematic, extraction and re-simulation.

Every step has the same shape: inputs, a run folder under build/<cell>/, and lines of
PASS / FAIL / ERROR with the figure beside its limit from lvf.spec. Exit code: 0 when
every binding line passes, 1 when a binding figure misses its limit, 2 on an error.
Stretch rows are measured and printed and gate nothing.

The comparator (lab 3's full comparator, lvf/blocks/comparator): the schematic is comparator.sch
netlisted by xschem (or a SPICE netlist a test hands in); the layout is the block's generator
(lvf/blocks/comparator/layout.py) or a student's stream (--gds). Its checks come first (Magic
drc(full), KLayout's deck, the NPC check, LVS with sizes and pins), then, in parallel, the benches
on the schematic and on the extracted netlist of each corner at that corner's RC style: the noise
(the static case with a noise source sized from that netlist's own .noise), the decisions with the
noise on (half-LSB decisions, recovery from full scale both ways, each decision held through the
next track phase), the sense of the outputs, delay and power, and the systematic offset; on the
schematic also the offset Monte Carlo and the headroom at the rows' corners.

The layout step and the layout's checks (layout_step, layout_checks) and the extraction with its
capacitance check (pex_netlist) serve the preamp's sign-off too (lvf/blocks/preamp/signoff.py).
"""
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import netlist, procs, spec
from ..errors import LvfError
from ..layout.gds import read_cell
from ..report import Line, Report  # noqa: F401  (Line: for callers that build reports)
from ..runs import fresh

BLOCK_DIR = Path(__file__).resolve().parent.parent / "blocks" / "comparator"
SCHEMATIC = BLOCK_DIR / "comparator.sch"
CELL = "comparator"
# the supply nets keep their capacitance but not their wiring resistance in an R+C extraction
LUMPED = ("vdd", "vss")


def _timed(report, name, fn, *a, **k):
    t0 = time.monotonic()
    try:
        return fn(*a, **k)
    finally:
        report.times[name] = report.times.get(name, 0.0) + time.monotonic() - t0


def default_jobs():
    """Children at once: the cores this process may use (as nproc counts them), at most 4."""
    try:
        n = len(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        n = os.cpu_count() or 1
    return max(1, min(n, 4))


def schematic_netlist(schematic, rundir, cell=CELL) -> Path:
    """A cell's SPICE netlist (the comparator's by default): an xschem schematic (.sch) netlisted into
    rundir, or a SPICE file used as it is."""
    from .. import xschem

    schematic = Path(schematic)
    if schematic.suffix == ".sch":
        return xschem.netlist(schematic, fresh(rundir), cell)
    if not schematic.is_file():
        raise LvfError(f"schematic {schematic} not found")
    return schematic.resolve()


def signoff_comparator(build: Path, corners, n_mc=5, seed=11, gds=None, jobs=None, pex_mode="rc",
                       schematic=None, fault=None, progress=None) -> Report:
    """Sign the comparator off into the run folder `build` (a new one per run: lvf.runs.new_run).
    gds: a student's layout stream to use instead of the generated one. fault: a planted layout
    fault of the generator (lvf.blocks.comparator.layout.FAULTS). schematic: the .sch (default the
    block's) or a SPICE netlist of subckt 'comparator'. The layout's checks (DRC, LVS) come first, so
    a broken layout shows in seconds; then the schematic benches and the extracted re-simulation."""
    from ..blocks.comparator import benches as fb
    from ..blocks.comparator import layout as gen
    from ..runs import Progress
    from ..sim import check_draws, check_seed

    build = Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    rep = Report(CELL)
    jobs = jobs or default_jobs()
    names = spec.corner_names(corners)
    if len(set(names)) != len(names):
        raise LvfError(f"a corner is named twice in {','.join(names)}")
    corners = [spec.corner(n) for n in names]
    check_draws(n_mc, "the offset Monte Carlo")
    check_seed(seed)
    if gds is not None:
        gds = check_gds(gds, CELL)
        if build in gds.parents:
            raise LvfError(f"the layout {gds} lies in the run folder {build}; move it out of there first")
    progress = progress or Progress(6 + 1 + 2 * len(corners), quiet=True)

    def step(name):
        return fresh(build / name, keep=(gds,))

    net = schematic_netlist(schematic or SCHEMATIC, build / "netlist")
    sub = netlist.read_subckt(net, CELL)
    netlist.check_devices(sub)
    fb._ports(net, CELL)

    # 1. the layout (generated or given) and its checks: area, DRC (Magic full, KLayout deck, the
    # project's NPC check), the matched pairs and LVS against the schematic the benches simulate
    layout_gds = layout_step(rep, gds, gen.build, net, step, CELL, fault, "cmp_area", progress)
    lvs_ok, ports_ok = layout_checks(rep, layout_gds, CELL, schematic or SCHEMATIC, net, sub, step, progress,
                                     "cmp")
    if not ports_ok:
        progress.total -= len(corners)  # no extracted re-simulation to wait for

    # 2. the benches of one view at one corner; the extracted view first extracts at the corner's
    # RC style (and refuses a netlist that lost its parasitics)
    def benches(c, view):
        v = view.split()[0]
        tag = f"{v}_{c.name}"
        dut = net
        if view != "sch":
            dut = _timed(rep, "extraction", pex_netlist, layout_gds, CELL, step(f"extract_{c.name}"), c,
                         pex_mode, sub.ports)
        out = {}

        def run(key, name, fn, *a, **k):
            # a layout that fails LVS may lack what a bench needs (a node shorted away): that bench's
            # rows miss, with the reason; with LVS clean, a bench that fails is an error
            try:
                out[key] = _timed(rep, f"{name} {v}", fn, *a, **k)
            except LvfError as e:
                if view == "sch" or lvs_ok:
                    raise
                out[key] = LvfError(f"not measured on the extracted netlist, whose LVS fails: {e}")

        run("dens", "noise density", fb.noise.density, dut, CELL, c.name, step(f"noise_density_{tag}"))
        sigma = out["dens"].sigma_v if not isinstance(out["dens"], LvfError) else 0.0
        out["sigma"] = sigma
        run("dec", "decisions", fb.decisions, dut, CELL, c.name, step(f"decisions_{tag}"), sigma, seed,
            view=view)
        why = static_unfit(out["dec"])
        if why:
            out["st"] = LvfError(why)
        elif sigma > 0:
            run("st", "noise static", fb.noise.static, dut, CELL, c.name, step(f"noise_static_{tag}"), sigma,
                seed, jobs=len(fb.noise.LEVELS), held=True)  # the levels wait for slots
        else:
            out["st"] = out["dens"]
        run("off", "offset_sys", fb.cb.offset_sys, dut, CELL, step(f"offset_sys_{tag}"), c.name)
        out["sense"] = None
        if c.name == names[0]:
            run("sense", "sense", fb.cb.sense, dut, CELL, c.name, step(f"sense_{tag}"), view=view)
        return out

    pex_view = f"pex {pex_mode}"
    t0 = time.monotonic()
    # every independent step in a thread of its own; procs.limit lets `jobs` children run at once, so
    # that a corner waiting on its slow extracted benches holds no core idle
    n_steps = 1 + len(corners) * (3 if ports_ok else 2)
    with procs.limit(jobs), ThreadPoolExecutor(max_workers=n_steps) as pool:
        fmc = pool.submit(progress.wrap, "offset Monte Carlo", _timed, rep, "offset Monte Carlo", fb.offset,
                          net, CELL, step("offset_mc"), n_mc, seed)
        fsat = {c.name: pool.submit(_timed, rep, "headroom", fb.headroom, net, CELL, c.name,
                                    step(f"headroom_{c.name}"))
                for c in corners if c.name in spec.row("fcmp_sat").corners}
        fsch = {c.name: pool.submit(progress.wrap, f"schematic benches {c.name}", benches, c, "sch")
                for c in corners}
        fpex = {c.name: pool.submit(progress.wrap, f"extraction and benches {c.name}", benches, c, pex_view)
                for c in corners} if ports_ok else {}
        sch = _gather(rep, fsch, "sch benches", "sch")
        mc = _gather(rep, {"tt_mm": fmc}, "fcmp_offset", "sch").get("tt_mm")
        sat = _gather(rep, fsat, "headroom", "sch")
        pex = _gather(rep, fpex, "pex", pex_view)
    rep.times["benches"] = time.monotonic() - t0

    # 3. the lines: each row at each corner, the schematic beside the extracted view
    for rid in ("cmp_noise", "decisions", "fcmp_tcq", "fcmp_power", "cmp_offset_sys"):
        for c in corners:
            ref = sch.get(c.name)
            if ref is not None:
                _lines(rep, rid, c.name, "sch", ref, None)
            if c.name in pex:
                _lines(rep, rid, c.name, pex_view, pex[c.name], ref)
            elif layout_gds is not None and not ports_ok:
                # the layout's ports are not the schematic's (a missing pin, a short, an empty cell):
                # there is nothing to re-simulate, and each extracted row misses
                rep.add_row(rid, None, c.name, pex_view, step="pex",
                            note="not re-simulated: the layout's ports are not the schematic's (see LVS)")
    if mc is not None:
        note = f"{mc.n_mc} draws, seed {mc.seed}, ramp check {mc.sigma_ramp * 1e3:.3g} mV"
        rep.add_row("fcmp_offset_sigma", mc.sigma, "tt_mm", "sch", scale=1e3, note=note)
        rep.add_row("fcmp_offset_worst", mc.worst, "tt_mm", "sch", scale=1e3,
                    note=f"ramp check {mc.worst_ramp * 1e3:.3g} mV; mean {mc.mean * 1e3:+.2f} mV")
    for name, h in sat.items():
        rep.add_row("fcmp_sat", h.n_unsat, name, "sch", step="headroom",
                    note=f"of {', '.join(h.must_sat)}: {', '.join(h.unsat) or 'all saturated'}")
    _plots(rep, build, layout_gds, sch, mc)
    return rep


def layout_step(rep, gds, build, net, step, cell, fault, area_row, progress):
    """The layout of a sign-off: the block's generator `build` run on the netlist (or the stream `gds` a
    student handed in) and its area row; the stream's path, or None (an ERROR line) when there is none."""
    layout_gds = None
    try:
        if gds is None:
            info = _timed(rep, "layout", build, net, step("layout") / f"{cell}.gds", fault=fault)
            layout_gds = Path(info["gds"])
        else:
            layout_gds = gds
        rep.add_row(area_row, _timed(rep, "layout", area_um2, layout_gds, cell), step="layout")
        rep.meta["layout"] = str(layout_gds)
    except LvfError as e:
        rep.add_error("layout", str(e))
    progress.done("layout")
    return layout_gds


def layout_checks(rep, layout_gds, cell, marks_sch, net, sub, step, progress, prefix):
    """The layout's checks, each a row `<prefix>_...` in a run folder of its own: Magic drc(full), the
    KLayout deck, the NPC check, the project's matched-pair check of the pairs `marks_sch` marks, and
    LVS with sizes and pins against the netlist `net` (subckt `sub`). Returns (LVS clean, the extracted
    ports are the schematic's)."""
    from ..layout import matching
    from . import drc, extract, lvs

    if layout_gds is None:
        rep.add_error("drc/lvs/pex", "not run: no layout")
        return False, False
    for rid, name, check in ((f"{prefix}_drc_magic", "drc_magic", drc.magic_drc),
                             (f"{prefix}_drc_klayout", "drc_klayout", drc.klayout_drc),
                             (f"{prefix}_npc", "layout_check", drc.npc_check)):
        try:
            d = _timed(rep, "drc", check, layout_gds, cell, step(name))
            rep.add_row(rid, d.count, step=name, note=drc.brief(d) if d.count else "")
        except LvfError as e:
            rep.add_error(name, str(e))
        progress.done(name)
    try:  # the project's check of the schematic's matched pairs, on the layout alone
        pairs = _timed(rep, "drc", matching.check, layout_gds, marks_sch, net, cell)
        rep.add_row(f"{prefix}_match", sum(not p.ok for p in pairs), step="matching",
                    note=matching.summary(pairs).replace("\n", "; "))
    except LvfError as e:
        rep.add_error("matching", str(e))
    progress.done("matching")
    lvs_ok = ports_ok = False
    try:
        lvsdir = step("lvs")
        ext = _timed(rep, "lvs", extract.extract_lvs, layout_gds, cell, lvsdir)
        res = _timed(rep, "lvs", lvs.netgen_lvs, ext, cell, net, cell, lvsdir)
        lvs_ok = rep.add_row(f"{prefix}_lvs", res.faults, step="lvs", note=lvs.brief(res))
        ports_ok = ext.ports_match and sorted(p.lower() for p in ext.ports) == \
            sorted(p.lower() for p in sub.ports)
    except extract.NoSubckt:
        # a layout without pins (an empty cell, for example): nothing of the schematic is there
        rep.add_row(f"{prefix}_lvs", len(sub.devices) + len(sub.ports), step="lvs",
                    note=f"the layout has no pins, so Magic extracts no .subckt: none of the "
                         f"{len(sub.devices)} devices and {len(sub.ports)} pins matches")
    except LvfError as e:
        rep.add_error("lvs", str(e))
    progress.done("lvs")
    return lvs_ok, ports_ok


def static_unfit(dec):
    """Why the static noise case cannot measure this view's noise (None when it can): it counts the
    decisions of a comparator held near zero input, which is noise only when the comparator decides
    right; one that already gets half-LSB decisions wrong (a view too slow for the period, or a
    bench that failed) would be counted for its errors, not its noise."""
    if isinstance(dec, LvfError):
        return f"not measured: {dec}"
    if dec.wrong:
        return (f"not measured: the comparator makes {dec.wrong} wrong decisions of {dec.counted} at "
                f"half an LSB on this view, so the static case would count its errors, not its noise")
    return None


def _sch_beside(rid, ref):
    """'; sch <figure>': the schematic's figure of row rid, printed beside an extracted line that has
    none of its own ('' without a schematic figure)."""
    if ref is None:
        return ""
    if rid == "cmp_noise":
        return "" if ref["st"].sigma is None else f"; sch {ref['st'].sigma * 1e3:.3g} mV"
    if rid == "decisions":
        return f"; sch {ref['dec'].wrong} wrong"
    if rid == "fcmp_tcq":
        return "" if math.isnan(ref["dec"].tcq_max) else f"; sch {ref['dec'].tcq_max * 1e9:.3f} ns"
    if rid == "fcmp_power":
        return f"; sch {ref['dec'].power * 1e6:.2f} uW"
    return f"; sch {ref['off'].bisect[0] * 1e3:+.2f} mV"


def _lines(rep, rid, corner, view, r, ref):
    """The lines of row rid for one corner and view from benches() results r (ref: the schematic's,
    printed beside an extracted figure)."""
    from ..blocks.comparator import benches as fb

    need = {"cmp_noise": ("st", "dens"), "decisions": ("dec", "sense"), "fcmp_tcq": ("dec",),
            "fcmp_power": ("dec",), "cmp_offset_sys": ("off",)}[rid]
    missing = [r[k] for k in need if isinstance(r.get(k), LvfError)]
    ref = None if ref is None or any(isinstance(ref.get(k), LvfError) for k in need) else ref
    if missing:
        step = {"cmp_noise": "noise", "decisions": "decisions", "fcmp_tcq": "delay", "fcmp_power": "power",
                "cmp_offset_sys": "offset_sys"}[rid]
        rep.add_row(rid, None, corner, view, step=step, note=str(missing[0]) + _sch_beside(rid, ref))
        return
    d = r["dec"]
    if rid == "cmp_noise":
        value, note = fb.noise_row(r["st"], r["dens"], r["sigma"])
        note += _sch_beside(rid, ref)
        rep.add_row("cmp_noise", None if value is None else value * 1e-3, corner, view, scale=1e3,
                    step="noise", note=note)
    elif rid == "decisions":
        note = fb.decision_note(d) + _sch_beside(rid, ref)
        rep.add_row("decisions", d.wrong, corner, view, step="decisions", note=note)
        rep.add_row("decisions", d.recovery_wrong, corner, view, step="recovery",
                    note=f"half LSB right after full scale of the other sign: {len(d.recovery)} "
                         f"decisions, both ways")
        s = r["sense"]
        if s is not None:
            rep.add_row("decisions", s.wrong, corner, view, step="sense",
                        note=f"outp high for inp > inn: 2 static decisions at +-{fb.cb.SENSE_LSB} LSB, "
                             "ports wired by name")
    elif rid == "fcmp_tcq":
        T = spec.period()
        share = "no output edge" if math.isnan(d.tcq_max) else f"{d.tcq_max / T * 100:.1f} % of the period"
        share += _sch_beside(rid, ref)
        rep.add_row("fcmp_tcq", d.tcq_max, corner, view, scale=1e9, step="delay",
                    note=f"both outputs switched, slowest of {d.counted}; " + share)
    elif rid == "fcmp_power":
        note = f"INTEG {d.run.power_q * 1e6:.4g} uW" + _sch_beside(rid, ref)
        rep.add_row("fcmp_power", d.power, corner, view, scale=1e6, step="power", note=note)
    elif rid == "cmp_offset_sys":
        off = r["off"]
        note = f"ramp check {off.ramp[0] * 1e3:+.2f} mV" + _sch_beside(rid, ref)
        rep.add_row("cmp_offset_sys", abs(off.bisect[0]), corner, view, scale=1e3, step="offset_sys",
                    note=note)


def _plots(rep, build, layout_gds, sch, mc):
    """The pictures a designer would rather look at, into build/plots, listed in rep.meta['plots']: the
    decisions waveform at the slowest corner, the offset histogram with its Gaussian fit, the layout."""
    from .. import plots

    out, folder = {}, build / "plots"
    try:
        folder.mkdir(exist_ok=True)
        dec = {name: r["dec"] for name, r in sch.items() if not math.isnan(r["dec"].tcq_max)}
        if dec:
            slow = max(dec, key=lambda n: dec[n].tcq_max)
            out[f"decisions at {slow} (the slowest corner)"] = plots.decisions_waveform(
                dec[slow].rundir / "bench.raw", folder / f"decisions_{slow}.png",
                f"{CELL}: decisions at {slow}, schematic")
        if mc is not None:
            mv = [v * 1e3 for v in mc.bisect if math.isfinite(v)]
            if len(mv) >= 2:
                out["offset Monte Carlo"] = plots.offset_histogram(
                    mv, folder / "offset_histogram.png", f"{CELL} offset, {mc.n_mc} draws, seed {mc.seed}")
        if layout_gds is not None:
            out["layout"] = plots.layout(layout_gds, CELL, folder / "layout.png")
    except (LvfError, OSError, ValueError) as e:
        rep.add_error("plots", f"a plot could not be drawn: {e}")
    rep.meta["plots"] = out


def pex_netlist(gds, cell, rundir, corner, mode, ports):
    """Parasitic extraction at the corner's RC style (the supply nets without their wiring resistance:
    LUMPED), refused (LvfError) when its ports differ from the schematic's or when it does not carry the
    capacitance the layout implies (lvf.signoff.pexcheck): a netlist without its parasitics would
    re-simulate like the schematic and pass for it."""
    from . import extract, pexcheck

    net = extract.extract_pex(gds, cell, rundir, corner.rc_style, mode,
                              lumped=[n for n in LUMPED if n in {p.lower() for p in ports}])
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


def check_gds(path, cell) -> Path:
    """A layout stream a student brings: must exist, be readable and hold the cell."""
    read_cell(path, cell)
    return Path(path).resolve()


def area_um2(gds, cell) -> float:
    """Bounding-box area of a cell in a layout stream, in um2."""
    _layout, top = read_cell(gds, cell)  # the cell lives only as long as its layout
    box = top.dbbox()
    return box.width() * box.height()
