"""Batch ngspice: render a bench template, run it in its own folder, read what it wrote.

Each run leaves its deck (bench.cir), its .spiceinit and its log beside its results, so a
student can rerun it with `cd RUNDIR && ngspice -b bench.cir`.  One thread per run.
Results come back two ways: lines `RESULT name value` that the control script echoes
(from .meas), and the binary raw file that the control script writes.
"""
import re
import subprocess
from pathlib import Path

import jinja2
import numpy as np

from . import kit
from .errors import SimError

TEMPLATES = Path(__file__).parent / "benches" / "templates"

# ngbehavior=hsa: W is the total width over nf fingers (as the kit's models expect);
# without it some multi-finger lvt devices fall into a wrong bin and fail parameter checks.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

_env = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)

FAIL_PATTERNS = [
    (re.compile(r"Timestep too small", re.I), "the transient did not converge (timestep too small)"),
    (re.compile(r"simulation\(s\) aborted", re.I), "the simulation was aborted"),
    (re.compile(r"no convergence", re.I), "the simulation did not converge"),
    (re.compile(r"^\s*Fatal", re.I | re.M), "a device failed the model's parameter check"),
    (re.compile(r"Could not find (?:a valid|include) |could not open", re.I), "a file the deck includes is missing"),
    (re.compile(r"unknown subckt|Unable to find definition of model", re.I), "the netlist uses an undefined subcircuit or model"),
    (re.compile(r"Error on line", re.I), "the netlist has a syntax error"),
]


def render(template: str, **params) -> str:
    try:
        return _env.get_template(template).render(**params)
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
        proc = subprocess.run([ng, "-b", deck.name], cwd=rundir, stdout=lf,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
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
