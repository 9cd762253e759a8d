"""Runs of lab 3's reference comparator that more than one test module needs, made once a session
(test_benches.py and test_comparator_block.py both hold the 5-draw offset Monte Carlo at tt, seed 11,
against its rows and its ramp; test_labs.py and test_comparator_block.py read lab 3's reference grade)."""
import threading
from pathlib import Path

from lvf import xschem
from lvf.blocks.comparator import core

from conftest import BUILD, ROOT

REF = ROOT / "lvf" / "blocks" / "comparator" / "comparator.sch"
OUT = BUILD / "fcmp_shared"
CELL = "comparator"
N_MC, SEED = 5, 11

_lock = threading.Lock()
_done = {}


def _once(key, make):
    with _lock:
        if key not in _done:
            _done[key] = make()
        return _done[key]


def netlist():
    """The reference schematic netlisted by xschem (build/tests/fcmp_shared/netlist/comparator.spice)."""
    return _once("netlist", lambda: xschem.netlist(REF, OUT / "netlist", cell=CELL))


def offsets():
    """core.offset_mc on the reference: N_MC draws at tt with seed SEED, bisection and the 64-period ramp."""
    net = netlist()
    return _once("offsets", lambda: core.offset_mc(net, CELL, OUT / "offset_mc", n_mc=N_MC, seed=SEED))


def grade_ref():
    """`lvf grade 3 --ref --mc 5 --seed 11` (tt, ss, ff) run in this process, its output captured and
    shown after the tests, into build/tests/fcmp_shared/grade: (exit code, output, the run folder).
    test_labs.py reads its table and test_comparator_block.py its run folder."""
    def make():
        import re

        from conftest import run_shown

        rc, out = run_shown(["grade", "3", "--ref", "--mc", str(N_MC), "--seed", str(SEED), "--quiet",
                             "--build", str(OUT / "grade")], f"grade 3 --ref --mc {N_MC} --seed {SEED}")
        run = re.search(r"^results: (\S+)/results\.json$", out, re.M)
        return rc, out, None if run is None else Path(run.group(1))
    return _once("grade_ref", make)
