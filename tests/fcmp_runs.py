"""Runs of lab 3's reference comparator that more than one test module needs, made once a session
(test_benches.py and test_comparator_block.py both hold the 5-draw offset Monte Carlo at tt, seed 11,
against its rows and its ramp)."""
import threading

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
