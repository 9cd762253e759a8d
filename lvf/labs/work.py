"""A student's side of a lab: `lvf open N` and `lvf grade N`.

open: copies the lab's task sheet and template into work/labN; an existing work/labN is refused and
left byte for byte as it was.
grade: netlists the student's schematic (work/labN/<schematic>) or the block's reference with
xschem into a run folder of its own, checks that the cell has the pins the benches need, runs the
block's grade() at each corner and prints every figure beside its limit; the run folder keeps the
netlist, every deck and the results.json evidence.
"""
import inspect
import shutil
import sys
import time
from pathlib import Path

from .. import netlist, sim, spec
from ..errors import LvfError
from ..report import Report
from . import built, lab


def open_lab(n, work="work") -> Path:
    lb = built(n)
    dest = Path(work) / f"lab{lb.n}"
    if dest.exists() or dest.is_symlink():
        raise LvfError(f"{dest} exists already; lvf open never overwrites it (move it away to start again)")
    try:
        dest.mkdir(parents=True)
        shutil.copy2(lb.task_sheet, dest / "README.md")
        shutil.copy2(lb.template, dest / lb.schematic)
    except OSError as e:
        raise LvfError(f"cannot write {dest}: {e.strerror}") from None
    return dest


def schematic_of(lb, work, ref) -> Path:
    if ref:
        return lb.reference
    folder = Path(work) / f"lab{lb.n}"
    if not folder.is_dir():
        raise LvfError(f"no {folder}: run lvf open {lb.n} first")
    sch = folder / lb.schematic
    if not sch.is_file():
        raise LvfError(f"no {sch}: the lab's schematic is {lb.schematic} (lvf open {lb.n} copied it)")
    return sch


def grade(n, work="work", ref=False, corners=None, n_mc=30, seed=11, build="build", argv=(),
          quiet=True, noise=True) -> Report:
    """Grade lab n: returns the Report (its lines, its exit code) and leaves it in a new run folder
    under build/labN/ref or build/labN/work (build/labN/<ref|work>/latest points at it)."""
    from .. import xschem
    from ..runs import Progress, new_run
    from ..signoff.extract import subckt_ports

    lb = built(n)
    opts = {}
    if not noise:
        if "noise_on" not in inspect.signature(lb.benches().grade).parameters:
            raise LvfError(f"lab {lb.n} has no noise sources to switch off (--no-noise is for lab 3)")
        opts["noise_on"] = False
    corners = corners or spec.parse_corners("tt,ss,ff")
    sim.check_draws(n_mc, "--mc")
    sch = schematic_of(lb, work, ref)
    rundir = new_run(Path(build).resolve() / f"lab{lb.n}" / ("ref" if ref else "work"))
    progress = Progress(2, quiet=quiet)
    if not quiet:
        print(f"lvf: grade of lab {lb.n} in {rundir}", file=sys.stderr, flush=True)
    net = progress.wrap("netlist (xschem)", xschem.netlist, sch, rundir / "netlist", cell=lb.cell)
    netlist.read_subckt(net, lb.cell)  # kit devices only: no ideal element inside the block
    ports = [p.lower() for p in subckt_ports(net, lb.cell)]
    missing = [p for p in lb.ports if p not in ports]
    if missing:
        raise LvfError(f"{sch}: the cell {lb.cell} lacks the pin(s) {', '.join(missing)} the benches need")
    rep = Report(lb.cell)
    t0 = time.monotonic()
    rows = progress.wrap(f"benches at {', '.join(c.name for c in corners)}", lb.benches().grade, net, lb.cell,
                         corners, n_mc, seed, rundir, **opts)
    for rid, corner, view, value, note in rows:
        rep.add_row(rid, value, corner, view, note=note)
    rep.times["benches"] = time.monotonic() - t0
    rep.extra = getattr(rows, "extra_text", lambda: "")()
    rep.meta.update(command="lvf " + " ".join(argv), reference=bool(ref), lab=lb.n, schematic=str(sch),
                    n_mc=n_mc, seed=seed, corners=[c.name for c in corners])
    rep.meta["results"] = str(rep.write(rundir))
    return rep


def grade_command(args) -> int:
    lb = lab(args.lab)
    rep = grade(args.lab, work=args.work, ref=args.ref, corners=spec.parse_corners(args.corners),
                n_mc=args.mc, seed=args.seed, build=args.build, argv=args.argv, quiet=args.quiet,
                noise=not args.no_noise)
    what = "the reference solution" if args.ref else f"{Path(args.work) / f'lab{lb.n}' / lb.schematic}"
    print(f"grade of lab {lb.n} ({lb.title}): {what}; corners {args.corners}; "
          f"Monte Carlo {args.mc} draws, seed {args.seed}")
    print(rep.table())
    if rep.extra:
        print(rep.extra)
    missed = sorted({ln.figure for ln in rep.lines if ln.status == "FAIL"})
    verdict = {0: "PASS", 1: "FAIL", 2: "ERROR"}[rep.exit_code]
    print(f"lab {lb.n}: {verdict}" + (f"; still to fix: {'; '.join(missed)}" if missed else ""))
    from .. import datasheet

    folder = Path(rep.meta["results"]).parent
    plots = {f"kickback beside eq. 1 and 2 ({p.parent.name})": p for p in sorted(folder.glob("kick_*/*.png"))}
    print(f"datasheet: {datasheet.write_markdown(rep, folder, extra={'plots': plots})}")
    if args.json:
        print(f"json: {datasheet.write_json(rep, args.json)}")
    print(f"results: {rep.meta['results']}")
    sys.stdout.flush()
    return rep.exit_code
