"""Batch ngspice: render a bench template, run it in its own folder, read what it wrote.

Each run leaves its deck (bench.cir), its .spiceinit and its log beside its results, so a
student can rerun it with `cd RUNDIR && ngspice -b bench.cir`.  One thread per run.
Results come back two ways: lines `RESULT name value` that the control script echoes
(from .meas), and the binary raw file that the control script writes.
"""
import re
from pathlib import Path

import jinja2
import numpy as np

from . import kit, procs
from .errors import LvfError, SimError


# ngbehavior=hsa: W is the total width over nf fingers (as the kit's models expect);
# without it some multi-finger lvt devices fall into a wrong bin and fail parameter checks.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# ngspice 45 solves with SPARSE 1.3 unless a deck asks for KLU (`.options klu`). The benches keep
# SPARSE: KLU ran some decks faster (the extracted comparator's static noise level in 0.70 of the
# time), but stalled on another (an extracted offset transient: one time step after another for
# over 35 min, where SPARSE took about 30 s), depending on the order Magic wrote the parasitics in;
# and it refuses .noise (docs/notes-toolchain.md).

_ENVS = {}


def _env_for(folder) -> jinja2.Environment:
    folder = str(Path(folder).resolve())
    if folder not in _ENVS:
        _ENVS[folder] = jinja2.Environment(loader=jinja2.FileSystemLoader(folder),
                                           undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return _ENVS[folder]

# What ngspice 45 prints when a run fails, and why. Checked in this order, the first match names
# the cause (a model bin error also prints "Error on line", a bad .param expression "Undefined
# parameter", a failed DC sweep the failed operating point). tests/cases/ngspice_*.cir provokes each one.
FAIL_PATTERNS = [
    (re.compile(r"Could not find include file"), "a file the deck includes (.include) is missing"),
    (re.compile(r"section definition \S+ not found"),
     "the model library has no section for the corner the deck asks for (.lib file section)"),
    (re.compile(r"Could not find library file"), "the model library file (.lib) is missing"),
    (re.compile(r"can't find model '|Unable to find definition of model"),
     "a device names a model that no included file defines (a misspelt model or a missing .lib)"),
    (re.compile(r"could not find a valid modelname"),
     "no model bin covers a device's W and L (a sliver or an out-of-range transistor; the log names "
     "the device)"),
    (re.compile(r"unknown subckt"),
     "the netlist calls a subcircuit that no included file defines (a misspelt cell or device name, "
     "or a missing .include or .lib)"),
    (re.compile(r"Too (?:few|many) parameters for subcircuit"),
     "a subcircuit is called with the wrong number of ports"),
    (re.compile(r"Mismatch of \.subckt \.\.\. \.ends"), "a .subckt has no matching .ends"),
    (re.compile(r"not enough parameters in line"), "a device line has too few nodes or values"),
    (re.compile(r"unknown parameter \("),
     "a device line sets a parameter its model does not have (a misspelt name)"),
    (re.compile(r"no such function '"), "an expression calls a function ngspice does not have"),
    (re.compile(r"Expression err|Formula\(\) error"),
     "the netlist has a malformed expression (an unclosed brace or parenthesis, a missing operand)"),
    (re.compile(r"Undefined parameter \["), "the netlist uses a parameter that no .param defines"),
    (re.compile(r"unimplemented dot command"), "the netlist has an unknown dot command"),
    (re.compile(r"is not a valid \S+ instance line, ignored"),
     "a device line was ignored (too few nodes or no value): the circuit is not the one written"),
    (re.compile(r"is a shorted VSRC"), "a voltage source has both terminals on one node"),
    (re.compile(r"^Fatal error: BSIM", re.M),
     "a device's size is impossible for its model (effective length or width <= 0)"),
    (re.compile(r"DC:\s+Timestep too small"), "the DC sweep did not converge at a point (the log names it)"),
    (re.compile(r"Timestep too small; initial timepoint|OP:\s+Timestep too small|Transient op failed"
                r"|operating point could not be simulated"),
     "no DC operating point: gmin and source stepping failed to converge"),
    (re.compile(r"Timestep too small"),
     "the transient did not converge part-way (timestep too small; the log names the time and node)"),
    (re.compile(r"^\S+: (?:No such file or directory|Permission denied)$", re.M),
     "an output file could not be written (its folder is missing or read-only)"),
    (re.compile(r"^\s*Fatal error", re.M), "a fatal error stopped the run (the log gives it)"),
    (re.compile(r"Error on line \d+"), "a line of the netlist was refused (the log gives the line and why)"),
    (re.compile(r"simulation\(s\) aborted"), "an analysis was aborted (the error above it in the log gives why)"),
]


def render(template, folder, **params) -> str:
    """A bench deck from a template: a name in `folder` (the block's templates), or a template file
    given by its path. A placeholder left unset is an error."""
    if isinstance(template, Path):
        folder, template = template.parent, template.name
    try:
        return _env_for(folder).get_template(template).render(**params)
    except jinja2.UndefinedError as e:  # a bench left a placeholder unset
        raise SimError(f"bench {template}: {e}") from None


def run(deck_text: str, rundir: Path, name: str = "bench") -> dict:
    """Write deck + .spiceinit into rundir, run ngspice -b there, return RESULT values.

    Raises SimError with one line when ngspice fails, does not converge, or prints
    no RESULT line for a value the deck promised (a line 'EXPECT name').
    """
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    deck = rundir / f"{name}.cir"
    deck.write_text(deck_text)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    log = rundir / f"{name}.log"
    ng = kit.tool("ngspice")
    with open(log, "w") as lf:
        proc = procs.run([ng, "-b", deck.name], cwd=rundir, stdout=lf)
    text = log.read_text(errors="replace")
    for pat, what in FAIL_PATTERNS:
        if pat.search(text):
            raise SimError(f"ngspice: {what} (see {log})")
    if proc.returncode != 0:
        raise SimError(f"ngspice exited with {proc.returncode} (see {log})")
    results = parse_results(text)
    expected = re.findall(r"^\*\s*EXPECT\s+(\S+)", deck_text, re.M)
    missing = [e for e in expected if e not in results]
    if missing:
        raise SimError(f"ngspice wrote no value for {', '.join(missing[:4])} (see {log})")
    return results


# ngspice 45's setseed takes 1 .. 2**31-1 as they are. It refuses 0, negatives and 2**31 .. 2**32
# with "Cannot use N as seed!" and goes on unseeded (each run draws another sample); larger values
# wrap modulo 2**32, without a word when they land in 1 .. 2**31-1 (9999999999 draws what
# 1410065407 draws).
SEED_MIN, SEED_MAX = 1, 2 ** 31 - 1
_SEED_REFUSED = re.compile(r"Cannot use .* as seed|Command 'setseed .*' ignored", re.I)


def check_draws(n, what="the Monte Carlo") -> int:
    """A Monte Carlo's draw count: at least 2 (a sigma needs two), else LvfError in one line."""
    if isinstance(n, bool) or not isinstance(n, int) or n < 2:
        raise LvfError(f"{what} needs at least 2 draws (asked for {n!r})")
    return n


def check_seed(seed) -> int:
    """The seed if ngspice's setseed takes it as it is; LvfError (one line) otherwise."""
    if isinstance(seed, bool) or not isinstance(seed, int) or not SEED_MIN <= seed <= SEED_MAX:
        raise LvfError(f"seed {seed!r}: ngspice's setseed takes a whole number from {SEED_MIN} "
                       f"to {SEED_MAX}")
    return seed


def check_seed_taken(log, seed, results=None):
    """SimError unless the ngspice log `log` shows setseed taking `seed`: no refusal, and the
    seed the deck echoed (RESULT seed, where it echoes $rndseed) is `seed`."""
    text = Path(log).read_text(errors="replace")
    echoed = None if results is None else results.get("seed")
    if _SEED_REFUSED.search(text) or (results is not None and echoed != float(seed)):
        raise SimError(f"ngspice did not take seed {seed} (see {log})")


_RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)\s*$", re.M)


def parse_results(text: str) -> dict:
    out = {}
    for name, val in _RESULT.findall(text):
        try:
            out[name] = float(val)
        except ValueError:
            continue  # a failed .meas echoes its own name; treat it as missing
    return out


def read_raw(path) -> dict:
    """Read an ngspice raw file (binary or ASCII, real data) into {vector name: array}.

    Only the first plot is read. Names are lower-case, e.g. 'time', 'v(outp)', 'i(vdd)'.
    """
    data = Path(path).read_bytes()
    names, npoints, nvars, flags = [], None, None, ""
    pos = 0
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key, _, val = line.partition(":")
        k = key.strip().lower()
        if k == "flags":
            flags = val.strip().lower()
        elif k == "no. variables":
            nvars = int(val)
        elif k == "no. points":
            npoints = int(val)
        elif k == "variables":
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(_vec_name(parts[1]))
        elif k == "binary":
            if "complex" in flags:
                raise SimError(f"{path}: complex raw data is not supported")
            arr = np.frombuffer(data, dtype="<f8", count=nvars * npoints, offset=pos)
            arr = arr.reshape(npoints, nvars)
            return {n: arr[:, i].copy() for i, n in enumerate(names)}
        elif k == "values":
            vals = data[pos:].decode("latin-1").split()
            out = np.zeros((npoints, nvars))
            idx = 0
            for p in range(npoints):
                idx += 1  # point index
                for v in range(nvars):
                    out[p, v] = float(vals[idx].split(",")[0])
                    idx += 1
            return {n: out[:, i] for i, n in enumerate(names)}
        if pos >= len(data):
            raise SimError(f"{path}: not an ngspice raw file")


def _vec_name(n: str) -> str:
    n = n.lower()
    if n.endswith("#branch"):
        return f"i({n[:-7]})"
    if n == "time" or n.startswith(("v(", "i(")):
        return n
    return f"v({n})"


def crossings(t, y, level, rising=True, after=None):
    """Times at which y crosses level (linear interpolation), rising or falling."""
    y = np.asarray(y) - level
    if rising:
        idx = np.where((y[:-1] < 0) & (y[1:] >= 0))[0]
    else:
        idx = np.where((y[:-1] > 0) & (y[1:] <= 0))[0]
    tc = t[idx] - y[idx] * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])
    if after is not None:
        tc = tc[tc > after]
    return tc
