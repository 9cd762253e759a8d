"""The `lvf` command.

  lvf labs               the six labs: what each grades, built or not
  lvf open N             copy lab N's task sheet and template into work/labN
  lvf grade N [--ref] [--corners tt,ss,ff] [--mc M] [--seed S]
                         netlist work/labN's schematic (or the reference) and grade it
  lvf signoff comparator [--gds FILE] [--corners tt,ss,ff] [--mc N] [--seed S]
  lvf budget [--seed S] [--seeds N] [--markdown]
                         the milestone's budget and its behavioural Monte Carlo
  lvf spec               the specification table, corners and conditions
  lvf unmet              every binding row not met and every deliverable not built

Exit codes: 0 every gate met, 1 a figure misses its limit, 2 an error (bad input,
missing kit or tool, a simulation that failed or did not converge).
"""
import argparse
import sys
import time
from pathlib import Path

from . import __version__, sim, spec
from .errors import LvfError

SIGNOFF_CELLS = ("comparator", "preamp")
COMMANDS = ("labs", "open", "grade", "signoff", "budget", "spec", "unmet")
# the planted layout faults of each cell's generator (lvf/blocks/<cell>/layout.py FAULTS)
CELL_FAULTS = {"comparator": ("poly_spacing", "short", "open", "reset_open", "cc_broken"),
               "preamp": ("cc_broken",)}
FAULTS = tuple(dict.fromkeys(f for fs in CELL_FAULTS.values() for f in fs))


def _parser():
    p = argparse.ArgumentParser(
        prog="lvf",
        description="lvf: a teaching and sign-off kit for a foreground-calibrated flash ADC on SKY130.",
        epilog="Exit codes: 0 all gates met, 1 a specification miss, 2 an error.",
    )
    p.add_argument("--version", action="version", version=f"lvf {__version__}")
    sub = p.add_subparsers(dest="cmd", metavar="COMMAND")

    # argument types: a bad value is an LvfError (one line, exit 2), raised before anything runs
    mc_max = 1000  # Monte Carlo draws: a bound by count, so that a run cannot go on for hours

    def whole(opt, text):
        try:
            return int(text)
        except ValueError:
            raise LvfError(f"{opt} takes a whole number, got {text!r}") from None

    def mc_draws(text):
        n = whole("--mc", text)
        if n > mc_max:
            raise LvfError(f"--mc {n}: at most {mc_max} draws")
        return n

    def ngspice_seed(text):
        from . import sim

        s = whole("--seed", text)
        try:
            return sim.check_seed(s)
        except LvfError as e:
            raise LvfError(f"--{e}") from None  # '--seed S: ...'

    def numpy_seed(text):
        s = whole("--seed", text)
        if s < 0:
            raise LvfError(f"--seed {s}: the seed must be 0 or more")
        return s

    def run_options(q, mc_default, mc_what):
        """The options every command that runs benches shares."""
        q.add_argument("--corners", default="tt,ss,ff", help="comma-separated corners (default tt,ss,ff)")
        q.add_argument("--mc", type=mc_draws, default=mc_default, metavar="N",
                       help=f"{mc_what}, at most {mc_max} (default {mc_default})")
        q.add_argument("--seed", type=ngspice_seed, default=11, metavar="S",
                       help="Monte Carlo seed, 1 to 2147483647 as ngspice's setseed takes it (default 11)")
        q.add_argument("--build", default="build", metavar="DIR", help="run folder root (default build/)")
        q.add_argument("--quiet", action="store_true", help="no progress lines on stderr")
        q.add_argument("--json", metavar="FILE", help="also write every line of the table to FILE as JSON")

    sub.add_parser("labs", help="the six labs: what each grades, built or not")
    o = sub.add_parser("open", help="copy lab N's task sheet and template into work/labN",
                       description="Copy lab N's task sheet and schematic template into work/labN. "
                                   "An existing work/labN is never touched.")
    o.add_argument("lab", help="lab number (1 to 6)")
    o.add_argument("--work", default="work", metavar="DIR", help="folder of the labs' work (default work/)")
    g = sub.add_parser("grade", help="netlist lab N's schematic with xschem and grade it at each corner",
                       description="Netlist work/labN's schematic (or, with --ref, the project's reference "
                                   "solution) with xschem, run the lab's benches at each corner and print "
                                   "every figure beside its limit.")
    g.add_argument("lab", help="lab number (1 to 6)")
    g.add_argument("--ref", action="store_true", help="grade the project's reference solution")
    g.add_argument("--work", default="work", metavar="DIR", help="folder of the labs' work (default work/)")
    g.add_argument("--no-noise", action="store_true",
                   help="lab 3: run the decision benches with the noise sources off (to see why that fails)")
    run_options(g, 30, "Monte Carlo draws")

    s = sub.add_parser("signoff", help="build GDS, DRC, LVS, extraction and re-simulation of a cell",
                       description="Sign a cell off: the layout (generated, or --gds), Magic and KLayout "
                                   "DRC, the NPC check, netgen LVS; then, at every corner, the benches on "
                                   "the schematic and on the netlist extracted at that corner's RC style "
                                   "(noise, decisions with recovery, sense, delay, power, systematic "
                                   "offset), the offset Monte Carlo and the headroom. comparator: lab 3's "
                                   "full comparator (lvf/blocks/comparator). preamp: lab 2's preamp "
                                   "(lvf/blocks/preamp): the matched-pair check, and gain, threshold "
                                   "accuracy (taps 1, 16, 31) and systematic offset, schematic beside "
                                   "extracted.")
    s.add_argument("cell", help=f"cell to sign off ({', '.join(SIGNOFF_CELLS)})")
    s.add_argument("--gds", metavar="FILE", help="sign off this layout stream instead of the generated one")
    run_options(s, 5, "Monte Carlo draws for the offset")
    s.add_argument("--jobs", type=int, default=None, metavar="N", help="parallel ngspice runs (default: cores, at most 4)")
    s.add_argument("--pex", choices=("c", "rc"), default="rc", help="parasitics for the re-simulation (default rc)")
    s.add_argument("--fault", choices=FAULTS, default=None,
                   help="plant a layout fault in the generated layout (to see a gate fail)")

    b = sub.add_parser("budget", help="print the milestone's budget and its behavioural Monte Carlo",
                       description="The converter's budget from hand analysis (docs/milestone.md) and a "
                                   "behavioural Monte Carlo of the whole converter with it: each figure at "
                                   "its worst seed, beside its row.")
    b.add_argument("--seed", type=numpy_seed, default=11, metavar="S", help="first seed, 0 or more (default 11)")
    b.add_argument("--seeds", type=int, default=None, metavar="N",
                   help="number of seeds (default: the brief's 30)")
    b.add_argument("--markdown", action="store_true", help="print only the budget table, as Markdown")

    sub.add_parser("spec", help="print the specification table, corners and conditions")
    u = sub.add_parser("unmet", help="every binding row not met and every deliverable of the brief not built",
                       description="The one unmet list, computed: binding rows that no reference run of "
                                   "the current sources shows met (evidence: results.json under the "
                                   "build folder), and the brief's labs, blocks, views, faults, commands "
                                   "and options not built yet.")
    u.add_argument("--build", default="build", metavar="DIR", help="where the evidence lies (default build/)")
    return p


def main(argv=None) -> int:
    import os
    import signal
    import threading

    from . import procs

    argv = sys.argv[1:] if argv is None else list(argv)
    # SIGINT, SIGTERM and SIGHUP: end every child (procs.stop_all), unwind the command with
    # KeyboardInterrupt, print one line and exit 2. stop: [signal, saved stderr fd, groups ended]
    stop, active = [], [True]

    def on_signal(signum, frame):
        if stop:
            return  # a second signal while stopping: ignored
        stop.append(signum)
        # silence stderr until the one line: threads that unwind print nothing more
        sys.stderr.flush()
        saved = os.dup(2)
        null = os.open(os.devnull, os.O_WRONLY)
        os.dup2(null, 2)
        os.close(null)
        stop.append(saved)
        stop.append(procs.stop_all())
        if active[0]:
            procs.interrupt_main(KeyboardInterrupt())

    handlers = {}
    if threading.current_thread() is threading.main_thread():
        for sig in (signal.SIGINT, signal.SIGTERM, signal.SIGHUP):  # SIGHUP: the terminal closed
            handlers[sig] = signal.signal(sig, on_signal)
    code, error = 2, None
    try:
        try:
            args = _parser().parse_args(argv)
            args.argv = argv
            if args.cmd == "labs":
                print(format_labs())
                code = 0
            elif args.cmd == "open":
                from .labs import work

                dest = work.open_lab(args.lab, args.work)
                print(f"lab {args.lab}: task sheet and template copied into {dest}; read {dest / 'README.md'}")
                code = 0
            elif args.cmd == "grade":
                from .labs import work

                code = work.grade_command(args)
            elif args.cmd == "signoff":
                code = _signoff(args)
            elif args.cmd == "budget":
                code = _budget(args)
            elif args.cmd == "spec":
                print(format_spec())
                code = 0
            elif args.cmd == "unmet":
                from . import unmet

                print(unmet.format_unmet(unmet.compute([args.build])))
                code = 0
            else:
                _parser().print_help()
                code = 2
        except LvfError as e:
            code, error = e.exit_code, e
    except KeyboardInterrupt:
        if not stop:  # not from on_signal (no handler in this thread): end the children here
            stop.extend([signal.SIGINT, None, procs.stop_all()])
    except Exception:
        if not stop:
            raise  # after a stop, an error of the unwinding is not the user's: one line below
    finally:
        active[0] = False
        for sig, old in handlers.items():
            # after a stop the process is ending: a further signal must not raise a traceback
            signal.signal(sig, signal.SIG_IGN if stop else old)
    if stop:
        signum, saved, n = stop
        if saved is not None:
            sys.stderr.flush()
            os.dup2(saved, 2)
            os.close(saved)
        print(f"lvf: interrupted ({signal.Signals(signum).name}): stopped {n} process(es)",
              file=sys.stderr, flush=True)
        return 2
    if error is not None:
        print(f"lvf: error: {error}", file=sys.stderr)
    return code


def _signoff(args) -> int:
    if args.cell not in SIGNOFF_CELLS:
        raise LvfError(f"unknown cell {args.cell!r} (known: {', '.join(SIGNOFF_CELLS)})")
    sim.check_draws(args.mc, "--mc")
    if args.jobs is not None and args.jobs < 1:
        raise LvfError("--jobs must be at least 1")
    if args.gds and args.fault:
        raise LvfError("--fault plants a fault in the generated layout; it cannot go with --gds")
    if args.fault and args.fault not in CELL_FAULTS[args.cell]:
        raise LvfError(f"--fault {args.fault}: not a fault of the {args.cell}'s layout "
                       f"(its faults: {', '.join(CELL_FAULTS[args.cell])})")
    corners = spec.parse_corners(args.corners)
    from . import kit
    from .signoff import flow

    from . import datasheet
    from .runs import Progress, new_run

    kit.require_signoff()

    if args.gds:
        flow.check_gds(args.gds, args.cell)  # a bad stream stops here, before any simulation
    build = new_run(Path(args.build) / args.cell)
    if not args.quiet:
        print(f"lvf: sign-off of {args.cell} in {build}", file=sys.stderr, flush=True)
    t0 = time.monotonic()
    if args.cell == "preamp":
        from .blocks.preamp import signoff as pre

        progress = Progress(pre.n_steps(len(corners)), quiet=args.quiet)
        rep = pre.signoff_preamp(build, corners, seed=args.seed, gds=args.gds, jobs=args.jobs,
                                 pex_mode=args.pex, fault=args.fault, progress=progress)
        what = "no Monte Carlo (lab 2's grade has the offset's)"
    else:
        progress = Progress(5 + 1 + 2 * len(corners), quiet=args.quiet)
        rep = flow.signoff_comparator(build, corners, n_mc=args.mc, seed=args.seed, gds=args.gds,
                                      jobs=args.jobs, pex_mode=args.pex, fault=args.fault, progress=progress)
        what = f"offset Monte Carlo {args.mc} draws, seed {args.seed}"
    total = time.monotonic() - t0
    print(f"sign-off of {args.cell}: corners {', '.join(c.name for c in corners)}; {what}; run folder {build}")
    print(rep.table())
    times = ", ".join(f"{k} {v:.0f} s" for k, v in rep.times.items())
    print(f"run time {total:.0f} s, {args.jobs or flow.default_jobs()} tools at once; each step summed "
          f"over its runs, from start to end, waits for a free core included: {times}")
    verdict = {0: "PASS", 1: "FAIL (a binding figure misses its limit)", 2: "ERROR"}[rep.exit_code]
    print(f"sign-off {args.cell}: {verdict}")
    rep.meta.update(command="lvf " + " ".join(args.argv), reference=args.gds is None and args.fault is None,
                    n_mc=None if args.cell == "preamp" else args.mc, seed=args.seed,
                    corners=[c.name for c in corners])
    out = rep.write(build)
    sheet = datasheet.write_markdown(rep, build, extra={"gds": rep.meta.get("layout"),
                                                        "plots": rep.meta.get("plots", {})})
    print(f"datasheet: {sheet}")
    if args.json:
        print(f"json: {datasheet.write_json(rep, args.json)}")
    print(f"results: {out}")
    return rep.exit_code


def format_labs() -> str:
    from . import labs

    lines = ["Labs (lvf open N, then lvf grade N):"]
    for lb in labs.LABS.values():
        state = "ready" if lb.ready else "not yet"
        lines.append(f"  {lb.n}  {lb.title:<66} {state}")
        lines.append(f"     graded: {lb.graded}")
    return "\n".join(lines)


def _budget(args) -> int:
    from . import budget

    rows = spec.rows()
    brief = {k: r.brief for k, r in rows.items() if r.brief is not None}
    cond = spec.conditions()
    if args.markdown:
        print(budget.markdown(cond, brief))
        return 0
    n = budget.BEHAV_SEEDS if args.seeds is None else args.seeds
    if n < 2:
        raise LvfError("--seeds needs at least 2 seeds")
    if args.seed < 0:
        raise LvfError("--seed must be 0 or more")
    print("Budget (lvf/budget.py, docs/milestone.md):")
    for q in budget.analysis(cond, brief).values():
        print(f"  {q.name:<20} {q.value:>10.4g} {q.unit:<11} {q.why}")
    bad = budget.check_consistency(cond, brief)
    for b in bad:
        print(f"  BUDGET BROKEN: {b}")
    mc, figs = budget.behavioural(cond, brief, n, args.seed)
    print(f"Behavioural Monte Carlo: {n} seeds from {args.seed}; coherent bins {mc.m_low} and {mc.m_high} "
          f"of {budget.N_FFT}; each figure at its worst seed")
    miss = False
    for f in figs:
        if f.row:
            r = rows[f.row]
            ok = r.passes(f.value)
            status = ("PASS" if ok else "FAIL") if r.kind == "binding" else ("INFO" if ok else "INFO miss")
            miss |= r.kind == "binding" and not ok
            limit = r.limit_text()
        else:
            status, limit = "INFO", "(printed)"
        print(f"  {f.name:<38} {f.value:>9.4g} {f.unit:<6} {limit:<24} {status:<9} worst seed {f.seed}; "
              f"{f.note}")
    return 2 if bad else (1 if miss else 0)


def format_spec() -> str:
    from . import budget

    lines = ["Specification (lvf/data/spec.csv): limit in force, brief's figure beside it where it differs"]
    rows = spec.rows()
    derived = budget.derived({k: r.brief for k, r in rows.items() if r.brief is not None}, spec.conditions())
    for r in rows.values():
        lines.append(f"  {r.id:<18} {r.kind:<8} {r.block:<10} {r.figure} [{r.unit}] {r.limit_text()}"
                     f"  corners {' '.join(r.corners)}; bench {r.bench}")
        src = f"budget: {derived[r.id].how}" if r.id in derived else "the brief's figure"
        lines.append(f"  {'':<18} source: {src}")
        if r.reason:
            lines.append(f"  {'':<18} reason: {r.reason}")
    lines.append("Corners (lvf/data/corners.csv):")
    for c in spec.corners().values():
        lines.append(f"  {c.name}: models {c.models} / {c.mc_models}, {c.vdd:g} V, {c.temp:g} C, "
                     f"extraction {c.rc_style}: {c.reason}")
    lines.append("Conditions (lvf/data/conditions.csv):")
    for k, v in spec.conditions().items():
        lines.append(f"  {k} = {v:g}")
    lines.append(f"  LSB = {spec.lsb() * 1e3:g} mV")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
