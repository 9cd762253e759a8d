"""The comparator's bench machinery (lvf/blocks/comparator/core.py) on lab 3's full comparator, the
reference schematic netlisted by xschem: every figure beside an independent measurement, the gates
that the figures feed, and planted sizings just past each row's limit that must fail it, beside a
nearby sizing just inside that passes.

The planted sizings (edited copies of the reference's netlist, lvf.netlist.resize, written under
build/tests/benches/planted; figures measured with seed 11 and 5 draws where there is a Monte Carlo):

- fcmp_power (60 uW): the bias replica XMR widened from 0.42 to 0.70 um: 60.5 uW at ff; to 0.68 um:
  59.9 uW, which passes (the reference: 51.0 uW).
- cmp_offset_sys (2 mV): the input device XM2 widened by 4 % (8 -> 8.32 um): 2.27 mV; by 3 % (8.24 um):
  1.71 mV, which passes.
- fcmp_offset_sigma (13 mV): the input pair at W 0.70 um, one finger (from 8 um, four): 13.2 mV; at
  0.75 um: 12.7 mV, which passes (the reference: 5.8 mV).
- fcmp_offset_worst (39 mV): the input pair at the kit's minimum (0.42 um) and the loads XL1/XL2 at W
  2.5 um, one finger (from 12 um, four): 39.5 mV; the loads at 3 um: 38.4 mV, which passes. (The input
  pair alone at the minimum gives 33.7 mV: the loads' mismatch is needed to pass 39.)
"""
import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from lvf import netlist, sim, spec, xschem
from lvf.blocks.comparator import core as cb
from lvf.errors import LvfError, SimError

import deckcheck
import fcmp_runs
from conftest import BUILD, ROOT

REF = ROOT / "lvf" / "blocks" / "comparator" / "comparator.sch"
OUT = BUILD / "benches"
CELL = "comparator"
CORNERS = ("tt", "ss", "ff")
SEED = 11
N_ALTERNATING = 16  # half-LSB decisions alternating +, -: 8 of each sign (the deck check asks for 8)
N_RECOVERY = 4  # blocks (s x the recovery overdrive, -s half LSB, s half LSB), s = +, -, +, -
N_RAMP_SHORT = 8  # the ramp of Monte Carlo runs whose ramp is not looked at (it leaves the draws alone)


def pattern():
    """The differential input of each period (V): the warm-up period (-half LSB), N_ALTERNATING half-LSB
    decisions +, -, ..., then N_RECOVERY blocks (s x overdrive_recovery_lsb, -s half LSB, s half LSB) with
    s = +, -, ...: each large decision is followed by a half-LSB one of the other sign, and every decision
    differs in sign from the one before (core.decisions refuses a pattern that does not)."""
    h = spec.condition("overdrive_lsb") * spec.lsb()
    big = spec.condition("overdrive_recovery_lsb") * spec.lsb()
    vd = [-h] * cb.N_WARM + [h if k % 2 == 0 else -h for k in range(N_ALTERNATING)]
    for b in range(N_RECOVERY):
        s = 1 if b % 2 == 0 else -1
        vd += [s * big, -s * h, s * h]
    return vd


@pytest.fixture(scope="module")
def net(kit_ok):
    """The reference schematic's netlist, made once for this module."""
    return xschem.netlist(REF, OUT / "netlist", cell=CELL)


def _variant(net, name, edits):
    """A copy of the reference's netlist with devices resized (W, L, nf; ad/as/pd/ps follow)."""
    text = Path(net).read_text()
    for dev, sizes in edits:
        text = netlist.resize(text, dev, **sizes)
    p = OUT / "planted" / f"{name}.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


def _inverted(net, path):
    """The comparator with outp and outn swapped inside the cell (every device line): an inverted
    comparator whose ports keep their names and order."""
    lines, inside = [], False
    for ln in Path(net).read_text().splitlines():
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt":
            inside = True
        elif tok and tok[0].lower().startswith(".ends"):
            inside = False
        elif inside and tok and tok[0].upper().startswith("X"):
            ln = re.sub(r"\boutp\b", "OUTX", ln)
            ln = re.sub(r"\boutn\b", "outp", ln).replace("OUTX", "outn")
        lines.append(ln)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# the planted sizings (see the module's docstring): name -> edits
PLANTED = {
    "power_fail": [("XMR", dict(w=0.70))],
    "power_pass": [("XMR", dict(w=0.68))],
    "sys_fail": [("XM2", dict(w=8.32))],
    "sys_pass": [("XM2", dict(w=8.24))],
    "sigma_fail": [("XM1", dict(w=0.70, nf=1)), ("XM2", dict(w=0.70, nf=1))],
    "sigma_pass": [("XM1", dict(w=0.75, nf=1)), ("XM2", dict(w=0.75, nf=1))],
    "worst_fail": [("XM1", dict(w=0.42, nf=1)), ("XM2", dict(w=0.42, nf=1)),
                   ("XL1", dict(w=2.5, nf=1)), ("XL2", dict(w=2.5, nf=1))],
    "worst_pass": [("XM1", dict(w=0.42, nf=1)), ("XM2", dict(w=0.42, nf=1)),
                   ("XL1", dict(w=3, nf=1)), ("XL2", dict(w=3, nf=1))],
}


@pytest.fixture(scope="module")
def jobs(net):
    """Every simulation of this module, two ngspice at once, the longest first: name -> future."""
    p = {k: _variant(net, k, v) for k, v in PLANTED.items()}
    inv = _inverted(net, OUT / "inverted" / "comparator.spice")
    pl = OUT / "planted"
    todo = [
        # the 5-draw Monte Carlo at tt, seed 11, shared with test_comparator_block.py (made once a session)
        ("offsets", fcmp_runs.offsets, (), {}),
        ("worst_fail", cb.offset_mc, (p["worst_fail"], CELL, pl / "mc_worst_fail"), dict(n_mc=5, seed=SEED)),
        ("sigma_fail", cb.offset_mc, (p["sigma_fail"], CELL, pl / "mc_sigma_fail"),
         dict(n_mc=5, seed=SEED, n_ramp=N_RAMP_SHORT)),
        ("sigma_pass", cb.offset_mc, (p["sigma_pass"], CELL, pl / "mc_sigma_pass"),
         dict(n_mc=5, seed=SEED, n_ramp=N_RAMP_SHORT)),
        ("worst_pass", cb.offset_mc, (p["worst_pass"], CELL, pl / "mc_worst_pass"),
         dict(n_mc=5, seed=SEED, n_ramp=N_RAMP_SHORT)),
        ("sense_ok", cb.sense, (net, CELL, "tt", OUT / "sense_tt"), {}),
        ("sense_inv", cb.sense, (inv, CELL, "tt", OUT / "sense_inverted"), {}),
        ("again", cb.offset_mc, (net, CELL, OUT / "offset_mc_again"), dict(n_mc=2, seed=SEED, n_ramp=4)),
        ("other", cb.offset_mc, (net, CELL, OUT / "offset_mc_seed12"), dict(n_mc=2, seed=SEED + 1, n_ramp=4)),
        *[(f"dec_{c}", cb.decisions, (net, CELL, c, OUT / f"sch_{c}", pattern()), {}) for c in CORNERS],
        ("power_fail", cb.decisions, (p["power_fail"], CELL, "ff", pl / "power_fail_ff", pattern()), {}),
        ("power_pass", cb.decisions, (p["power_pass"], CELL, "ff", pl / "power_pass_ff", pattern()), {}),
        ("dec_inverted", cb.decisions, (inv, CELL, "tt", OUT / "decisions_inverted", pattern()), {}),
        ("sys", cb.offset_sys, (net, CELL, OUT / "offset_sys_tt", "tt"), {}),
        ("sys_fail", cb.offset_sys, (p["sys_fail"], CELL, pl / "sys_fail", "tt"), {}),
        ("sys_pass", cb.offset_sys, (p["sys_pass"], CELL, pl / "sys_pass", "tt"), {}),
    ]
    pool = ThreadPoolExecutor(2)
    futs = {name: pool.submit(fn, *args, **kw) for name, fn, args, kw in todo}
    yield futs
    pool.shutdown(wait=True, cancel_futures=True)


@pytest.fixture(scope="module")
def decided(jobs):
    return {c: jobs[f"dec_{c}"].result() for c in CORNERS}


@pytest.fixture(scope="module")
def offsets(jobs):
    return jobs["offsets"].result()


@pytest.fixture(scope="module")
def planted(jobs):
    return {k: jobs[k].result() for k in PLANTED}


# ---------------------------------------------------------------------------------------------
# decisions, delay, power

@pytest.mark.parametrize("corner", CORNERS)
def test_decisions_meet_the_spec_at_every_corner(decided, corner):
    r = decided[corner]
    assert r.n_pos >= 8 and r.n_neg >= 8
    assert spec.row("decisions").passes(r.wrong), r.decided
    assert spec.row("fcmp_tcq").passes(r.tcq_max * 1e9), r.tcq_max
    assert spec.row("fcmp_power").passes(r.power * 1e6), r.power


@pytest.mark.parametrize("corner", CORNERS)
def test_meas_figures_agree_with_the_waveform_read_in_python(decided, corner):
    r = decided[corner]
    # decisions: .meas reads the outputs at the end of the latch phase; Python takes the output
    # that crossed half-supply first after the clock edge
    assert r.decided == r.decided_py
    # delay: slowest decision by .meas TRIG/TARG and by interpolated crossings in Python
    # (within 1 %: a factor of 2, the wrong clock edge (2.5 ns off) or min-for-max all fail)
    assert r.tcq_max == pytest.approx(r.tcq_max_py, rel=0.01)
    for a, b in zip(r.tcq, r.tcq_py):
        assert a == pytest.approx(b, rel=0.01, abs=2e-12)
    assert max(r.tcq_py) > min(r.tcq_py)  # so that min reported as max would show
    # power: .meas AVG of the supply current, .meas INTEG of the charge, Python's trapezoid
    assert r.power == pytest.approx(r.power_py, rel=0.005)
    assert r.power == pytest.approx(r.power_q, rel=0.005)
    assert r.power > 0  # supply current sense: the cell draws power


def _cross(t, y, level, rising, t0, t1):
    """The first time in (t0, t1) at which y crosses level, rising or falling (linear interpolation
    between samples); nan if it does not."""
    a, b = y[:-1] - level, y[1:] - level
    hit = ((a < 0) & (b >= 0)) if rising else ((a > 0) & (b <= 0))
    idx = np.where(hit & (t[1:] > t0) & (t[:-1] < t1))[0]
    for i in idx:
        tc = t[i] + (t[i + 1] - t[i]) * (-a[i]) / (b[i] - a[i])
        if t0 < tc < t1:
            return float(tc)
    return math.nan


@pytest.mark.parametrize("corner", CORNERS)
def test_the_delay_is_the_later_of_the_two_output_crossings(decided, corner):
    """Read here from the raw waveform, without core's reader: for each decision the clock's rise, the
    rising output's and the falling output's crossing of half the supply. The reported delay is the later
    of the two (the RS latch has turned over only when both have switched). The two crossings lie far
    apart (the falling output leads by 0.19 to 0.36 ns, measured), so a delay taken from either output
    alone, or from the earlier crossing, would fail the 1 % comparison."""
    r = decided[corner]
    c = spec.corner(corner)
    T, vh = spec.period(), c.vdd / 2
    w = sim.read_raw(r.rundir / "bench.raw")
    t = w["time"]
    for i, v in enumerate(r.vd[cb.N_WARM:]):
        k = cb.N_WARM + i
        edge = _cross(t, w["v(clk)"], vh, True, k * T, (k + 1) * T)
        up, down = ("v(outp)", "v(outn)") if v > 0 else ("v(outn)", "v(outp)")
        rise = _cross(t, w[up], vh, True, edge, (k + 1) * T) - edge
        fall = _cross(t, w[down], vh, False, edge, (k + 1) * T) - edge
        assert r.tcq[i] == pytest.approx(max(rise, fall), rel=0.01, abs=2e-12), (k, rise, fall)
        assert abs(rise - fall) > 0.05 * max(rise, fall), (k, rise, fall)  # the earlier one would fail
    assert r.tcq_max == pytest.approx(max(r.tcq), rel=1e-12)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_slowest_delay_is_reported_not_the_fastest(decided, corner):
    """The large-overdrive decisions (8 LSB) are faster than the half-LSB ones, so the fastest reported
    as the slowest would fail here. On the full comparator the RS latch and the second stage add a
    delay that the overdrive does not shorten, so the spread is smaller than the spine's was: slowest
    over fastest measured 1.07 (tt), 1.15 (ss), 1.13 (ff), hence 1.05 here (the spine's test asked 1.2)."""
    r = decided[corner]
    lsb = spec.lsb()
    vd = r.vd[cb.N_WARM:]
    py = r.tcq_py
    assert max(py) > 1.05 * min(py), py
    assert r.tcq_max == pytest.approx(max(py), rel=0.01)
    assert r.tcq_max > 1.04 * min(py)
    slow, fast = int(np.argmax(py)), int(np.argmin(py))
    assert abs(vd[slow]) == pytest.approx(spec.condition("overdrive_lsb") * lsb)
    assert abs(vd[fast]) == pytest.approx(spec.condition("overdrive_recovery_lsb") * lsb)


def test_corners_order_as_a_designer_expects(decided):
    assert decided["ff"].tcq_max < decided["tt"].tcq_max < decided["ss"].tcq_max
    assert decided["ss"].power < decided["tt"].power < decided["ff"].power


def test_a_pattern_whose_decisions_do_not_alternate_is_refused(net, tmp_path):
    """Each counted decision must differ in sign from the one before (each turns the RS latch over and
    has a delay): refused before any run folder is made, as are a zero input and a pattern without a
    counted period."""
    h = spec.condition("overdrive_lsb") * spec.lsb()
    for vd, text in (([-h, h, -h, -h, h], "differ from the one before"),
                     ([h, h, -h], "differ from the one before"),  # the first counted one repeats the warm-up
                     ([-h, h, 0.0, h], "no zero input"),
                     ([-h] * cb.N_WARM, "more than the warm-up")):
        with pytest.raises(SimError, match=text) as e:
            cb.decisions(net, CELL, "tt", tmp_path / "run", vd)
        assert "\n" not in str(e.value)
    assert not (tmp_path / "run").exists()
    assert all(a * b < 0 for a, b in zip(pattern(), pattern()[1:]))  # this module's own pattern alternates


# ---------------------------------------------------------------------------------------------
# sense, decks

def test_sense_outp_rises_when_inp_is_above_inn(jobs, net):
    """Checked outside the decisions bench: the sense bench wires the cell by port name to nodes of
    other names. A comparator with outp and outn swapped inside the cell fails the decisions bench on
    every decision and the sense bench on both; the true one passes both."""
    s_ok, s_inv, d_inv = jobs["sense_ok"].result(), jobs["sense_inv"].result(), jobs["dec_inverted"].result()
    vdd = spec.corner("tt").vdd
    assert s_ok.wrong == 0 and s_ok.outp[0] > 0.9 * vdd and s_ok.outn[0] < 0.1 * vdd
    assert s_ok.outn[1] > 0.9 * vdd and s_ok.outp[1] < 0.1 * vdd
    assert s_inv.wrong == 2
    assert d_inv.wrong == len(d_inv.expected) and d_inv.wrong_py == d_inv.wrong
    deck = (s_ok.rundir / "bench.cir").read_text()
    xdut = next(ln for ln in deck.splitlines() if ln.startswith("Xdut"))
    ports = netlist.read_subckt(net, CELL).ports
    assert xdut.split()[1:-1] == [cb.SENSE_NODES[p] for p in ports]
    assert not set(xdut.split()[1:-1]) & set(ports)  # no bench node shares a port's name


def test_the_deck_uses_the_corner_table_and_the_conditions(decided, offsets, net):
    """Each deck, read back independently of its template: the corner's models, temperature, supply
    and clock; the stimuli and load of the conditions table; the reference's netlist."""
    for name, r in decided.items():
        deck = (r.rundir / "bench.cir").read_text()
        deckcheck.check_corner(deck, name)
        vd = deckcheck.check_decisions_stimuli(deck)
        assert vd == pytest.approx(r.vd, abs=1e-9)
        assert deckcheck.included_netlist(deck) == Path(net).resolve()
        assert (r.rundir / ".spiceinit").exists()
    mc = (offsets.rundir / "bench.cir").read_text()
    deckcheck.check_corner(mc, "tt", mc=True)
    deckcheck.check_offset_stimuli(mc)


def test_a_doubled_overdrive_or_a_wrong_corner_fails_the_deck_check(decided):
    deck = (decided["tt"].rundir / "bench.cir").read_text()
    lsb = spec.lsb()
    half = spec.condition("overdrive_lsb") * lsb
    vcm = spec.condition("vcm_cmp")
    doubled = deck.replace(f" {vcm + half / 2:.6g} ", f" {vcm + half:.6g} ")
    assert doubled != deck
    deckcheck.check_decisions_stimuli(deck)
    with pytest.raises(AssertionError):
        deckcheck.check_decisions_stimuli(doubled)
    deckcheck.check_corner(deck, "tt")
    with pytest.raises(AssertionError):
        deckcheck.check_corner(deck, "ss")
    c = spec.corner("tt")
    with pytest.raises(AssertionError):
        deckcheck.check_corner(deck.replace(f"Vdd vdd 0 {c.vdd}", f"Vdd vdd 0 {c.vdd + 0.03:g}"), "tt")
    with pytest.raises(AssertionError):
        deckcheck.check_corner(deck.replace(f".temp {c.temp}", ".temp 85"), "tt")


def test_raw_reader_reads_what_ngspice_wrote(decided):
    w = sim.read_raw(decided["tt"].rundir / "bench.raw")
    assert {"time", "v(clk)", "v(outp)", "v(outn)", "i(vdd)"} <= set(w)
    t = w["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(len(pattern()) * spec.period())
    assert max(w["v(clk)"]) == pytest.approx(spec.corner("tt").vdd, rel=1e-3)
    assert np.all(np.diff(t) >= 0)  # time runs forward


def test_decks_run_with_sparse_and_a_deck_may_name_klu(decided, tmp_path):
    """sim.run writes a deck as it is: the benches solve with ngspice's default SPARSE (KLU stalled on an
    extracted netlist, docs/notes-toolchain.md); a deck that names KLU gets KLU. A noise analysis, which
    KLU refuses, gives kT/C."""
    d = decided["tt"].rundir
    assert ".options klu" not in (d / "bench.cir").read_text()
    assert "Using SPARSE" in (d / "bench.log").read_text()
    rc = "* rc\n.options klu\nV1 a 0 pulse(0 1 0 1p 1p 1 2)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 10p 5n\n" \
         "let v = v(b)[length(v(b)) - 1]\necho \"RESULT vb $&v\"\n.endc\n.end\n"
    res = sim.run(rc, tmp_path / "klu")
    assert "Using KLU" in (tmp_path / "klu" / "bench.log").read_text()
    assert res["vb"] == pytest.approx(1 - math.exp(-5), rel=1e-3)
    # the thermal noise of 1 kohm on 1 pF, integrated to far past its pole: kT/C
    kt = "* kTC\nV1 a 0 0 ac 1\nR1 a b 1k\nC1 b 0 1p\n.control\nnoise v(b) V1 dec 20 1k 100g\n" \
         "setplot noise2\nlet o = onoise_total\necho \"RESULT vn $&o\"\n.endc\n.end\n"
    res = sim.run(kt, tmp_path / "noise")
    assert "Using SPARSE" in (tmp_path / "noise" / "bench.log").read_text()
    assert res["vn"] == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 1e-12), rel=0.02)


# ---------------------------------------------------------------------------------------------
# offset

def test_worst_offset_and_sigma_on_known_draws():
    """The largest magnitude, not the smallest; the sample sigma (n - 1), by an independent formula."""
    draws = [0.001, -0.005, 0.003, -0.002]
    o = cb.Offsets(corner="tt", seed=1, n_mc=4, v_range=0.08, bisect=draws, ramp=[d + 1e-4 for d in draws],
                   ramp_step=1e-3, resolution=1e-5)
    assert o.worst == pytest.approx(0.005) and o.worst_ramp == pytest.approx(0.0049)
    assert o.sigma == pytest.approx(statistics.stdev(draws))
    assert o.mean == pytest.approx(-0.00075)
    out = cb.Offsets(corner="tt", seed=1, n_mc=2, v_range=0.08, bisect=[0.001, math.inf], ramp=[0, 0],
                     ramp_step=1e-3, resolution=1e-5)
    assert out.sigma == math.inf and out.worst == math.inf  # a draw beyond the range fails


def test_offset_by_bisection_agrees_with_the_slow_ramp(offsets):
    """Each draw twice: by bisection on a DC input and by the first positive decision on a slow ramp.
    The ramp brackets the offset between its inputs at two clock edges a ramp step apart; the full
    comparator reads its input a little after the edge (ck3 cuts the pair off three gates later), which
    moves the bracket by a small part of a step: measured up to 0.54 step from its middle (seed 11, the
    second draw; 0.5 is the bracket's half-width), so 0.6 step is allowed. A ramp read a whole edge off
    or the bisection's sign turned around fail."""
    r = offsets
    assert r.n_mc == 5 and len(r.bisect) == 5 and r.seed == SEED
    assert r.v_range == pytest.approx(4 / 3 * spec.row("fcmp_offset_worst").limit * 1e-3)
    for b, m in zip(r.bisect, r.ramp):
        assert math.isfinite(b) and math.isfinite(m)
        assert abs(b - m) <= 0.6 * r.ramp_step + 2 * r.resolution, (b, m)
    assert r.sigma == pytest.approx(r.sigma_ramp, rel=0.15)
    assert r.worst == pytest.approx(r.worst_ramp, abs=r.ramp_step)
    # the draws differ (mismatch is on) and both signs occur in five draws at this seed
    assert min(r.bisect) < 0 < max(r.bisect)
    assert len({round(b, 6) for b in r.bisect}) == 5


def test_systematic_offset_of_the_schematic_is_nil(jobs):
    """No mismatch and a symmetric schematic: the offset bench finds (almost) zero, so what the
    extracted layout shows is the layout's own asymmetry."""
    r = jobs["sys"].result()
    assert abs(r.bisect[0]) <= 2 * r.resolution
    assert abs(r.ramp[0]) <= r.ramp_step
    assert spec.row("cmp_offset_sys").passes(abs(r.bisect[0]) * 1e3)
    deck = (r.rundir / "bench.cir").read_text()
    assert "mc_source" not in deck and "sky130.lib.spice tt\n" in deck


def test_offset_meets_the_spec(offsets):
    assert spec.row("fcmp_offset_sigma").passes(offsets.sigma * 1e3)
    assert spec.row("fcmp_offset_worst").passes(offsets.worst * 1e3)


def test_offset_monte_carlo_is_reproducible_with_its_seed(jobs, offsets):
    """Seed 11 again (two draws) draws what the five-draw run drew first; seed 12 draws others. The two
    reruns have a 4-period ramp: the ramp's length leaves the draws and their bisection alone (measured:
    the same five bisections with an 8- and a 64-period ramp)."""
    again, other = jobs["again"].result(), jobs["other"].result()
    assert again.bisect == offsets.bisect[:2]
    assert other.bisect != offsets.bisect[:2]
    assert all(a != b for a, b in zip(other.bisect, offsets.bisect))
    for r in (offsets, again, other):  # ngspice took each seed
        log = (r.rundir / "bench.log").read_text()
        assert "Cannot use" not in log and "ignored" not in log
        assert re.search(rf"^setseed {r.seed}$", (r.rundir / "bench.cir").read_text(), re.M)


@pytest.mark.parametrize("seed", [0, -1, 2 ** 31, 2 ** 32, 2 ** 32 + 1, 9999999999, True, 11.0, "11"])
def test_a_seed_ngspice_would_not_take_is_refused_before_any_run_folder(seed, tmp_path, net):
    with pytest.raises(LvfError, match="setseed takes a whole number from 1 to 2147483647"):
        cb.offset_mc(net, CELL, tmp_path / "offset_mc", n_mc=2, seed=seed)
    assert not (tmp_path / "offset_mc").exists()
    assert sim.check_seed(1) == 1 and sim.check_seed(2 ** 31 - 1) == 2 ** 31 - 1


def _seed_deck(seed):
    return (f"* setseed {seed}\n* EXPECT seed\n* EXPECT r\nV1 a 0 1\nR1 a 0 1k\n.control\n"
            f"op\nsetseed {seed}\necho \"RESULT seed $rndseed\"\nlet r = sgauss(0)\necho \"RESULT r $&r\"\n"
            ".endc\n.end\n")


def test_check_seed_holds_ngspice_s_own_range(tmp_path, kit_ok):
    """ngspice 45 itself: the ends of check_seed's range are taken as they are and draw apart; just
    past them it refuses (and the run's check says so); 2**32 + 1 wraps to 1 without a word."""
    got = {}
    for seed in (1, 2 ** 31 - 1, 0, 2 ** 31, 2 ** 32 + 1):
        d = tmp_path / str(seed)
        res = sim.run(_seed_deck(seed), d)
        log = d / "bench.log"
        got[seed] = res["r"]
        if seed in (1, 2 ** 31 - 1):
            assert res["seed"] == seed
            sim.check_seed_taken(log, seed, res)
            sim.check_seed(seed)
        else:
            with pytest.raises(LvfError):
                sim.check_seed(seed)
        if seed in (0, 2 ** 31):
            assert f"Cannot use {seed} as seed" in log.read_text()
            with pytest.raises(SimError, match=f"did not take seed {seed}"):
                sim.check_seed_taken(log, seed)
    assert got[1] != got[2 ** 31 - 1]
    assert res["seed"] == 1 and got[2 ** 32 + 1] == got[1]  # the silent wrap check_seed refuses
    with pytest.raises(SimError, match="did not take seed"):
        sim.check_seed_taken(log, 2 ** 32 + 1, res)  # the echoed seed is not the one asked for


def test_a_seed_ngspice_refuses_fails_the_monte_carlo_run(tmp_path, net, monkeypatch):
    """Past check_seed (patched out here), ngspice refuses -1 and goes on unseeded: the run's own
    check of its log fails it instead of reporting an unseeded sample."""
    monkeypatch.setattr(sim, "check_seed", lambda s: s)
    with pytest.raises(SimError, match="did not take seed -1"):
        cb.offset_mc(net, CELL, tmp_path / "mc", n_mc=2, seed=-1, n_bisect=3, n_ramp=4)
    assert "Cannot use -1 as seed" in (tmp_path / "mc" / "bench.log").read_text()


def test_ramp_offset_arithmetic():
    T, tr, vr = 5e-9, 64 * 5e-9, 0.08
    # first positive decision in the latch phase of period 40 (edge at 202.5 ns)
    v = cb._ramp_offset(203e-9, T, tr, vr)
    vd = lambda t: vr * (-1 + 2 * t / tr)  # noqa: E731
    assert v == pytest.approx((vd(202.5e-9) + vd(197.5e-9)) / 2)
    assert cb._ramp_offset(None, T, tr, vr) == math.inf
    assert cb._ramp_offset(3e-9, T, tr, vr) == -math.inf


# ---------------------------------------------------------------------------------------------
# planted sizings just past each row's limit (sizes and figures: the module's docstring)

def test_planted_bias_too_high_fails_the_power_row(planted, decided):
    """XMR 0.70 um (from 0.42): just over 60 uW at ff; 0.68 um: just under; the reference far under."""
    row = spec.row("fcmp_power")
    fail, ok = planted["power_fail"].power * 1e6, planted["power_pass"].power * 1e6
    assert not row.passes(fail) and fail < 1.05 * row.limit, fail  # just past the limit
    assert row.passes(ok) and ok > 0.95 * row.limit, ok  # just inside it
    assert row.passes(decided["ff"].power * 1e6)
    assert planted["power_fail"].wrong == planted["power_pass"].wrong == 0  # only the power is off
    assert planted["power_fail"].power == pytest.approx(planted["power_fail"].power_py, rel=0.005)


def test_planted_input_asymmetry_fails_the_systematic_offset_row(planted):
    """XM2 4 % wider than XM1: just over 2 mV; 3 % wider: just under."""
    row = spec.row("cmp_offset_sys")
    fail, ok = planted["sys_fail"], planted["sys_pass"]
    assert not row.passes(abs(fail.bisect[0]) * 1e3) and abs(fail.bisect[0]) * 1e3 < 1.25 * row.limit
    assert row.passes(abs(ok.bisect[0]) * 1e3) and abs(ok.bisect[0]) * 1e3 > 0.75 * row.limit
    # the wider XM2 pulls its side harder: the comparator needs inp above inn to balance it
    assert fail.bisect[0] > ok.bisect[0] > 0
    for r in (fail, ok):
        assert abs(r.ramp[0] - r.bisect[0]) <= r.ramp_step / 2 + 2 * r.resolution, (r.ramp, r.bisect)


def test_planted_small_input_pair_fails_the_offset_sigma_row(planted, offsets):
    """The input pair at W 0.70 um (one finger, from 8 um in four): a sigma just over 13 mV with 5 draws;
    at 0.75 um just under."""
    row = spec.row("fcmp_offset_sigma")
    s = planted["sigma_fail"].sigma * 1e3
    ok = planted["sigma_pass"].sigma * 1e3
    assert not row.passes(s) and s < 1.1 * row.limit, s
    assert row.passes(ok) and ok > 0.9 * row.limit, ok
    assert s > ok > offsets.sigma * 1e3  # the same draws, smaller devices: a larger spread
    assert planted["sigma_fail"].n_mc == 5 and planted["sigma_fail"].seed == SEED


def test_planted_small_pair_and_loads_fail_the_largest_offset_row(planted):
    """The input pair at the minimum (0.42 um) and the loads at W 2.5 um: a largest offset just over
    39 mV; with the loads at 3 um just under. By the ramp too, within its step."""
    row = spec.row("fcmp_offset_worst")
    fail = planted["worst_fail"]
    w = fail.worst * 1e3
    assert not row.passes(w) and w < 1.1 * row.limit, w
    ok = planted["worst_pass"].worst * 1e3
    assert row.passes(ok) and ok > 0.9 * row.limit, ok
    assert math.isfinite(w) and fail.worst < fail.v_range  # measured inside the search range
    assert fail.worst_ramp * 1e3 == pytest.approx(w, abs=fail.ramp_step * 1e3)


# ---------------------------------------------------------------------------------------------
# netlists

def test_a_broken_netlist_is_a_one_line_error(net, tmp_path):
    text = Path(net).read_text()
    bad = tmp_path / "bad.spice"
    broken = re.sub(r"(?m)^(XMB .*?)sky130_fd_pr__nfet_01v8_lvt", r"\1no_such_model", text, count=1)
    assert broken != text
    bad.write_text(broken)
    with pytest.raises(SimError) as e:
        cb.decisions(bad, CELL, "tt", tmp_path / "run", pattern())
    assert "\n" not in str(e.value)
    with pytest.raises(LvfError, match="no subckt"):
        cb.decisions(bad, "cmp_missing", "tt", tmp_path / "run2", pattern())
    with pytest.raises(LvfError, match="not found"):
        cb.decisions(tmp_path / "none.spice", CELL, "tt", tmp_path / "run3", pattern())


def test_an_ideal_element_inside_the_cell_is_refused(net):
    text = Path(net).read_text()
    netlist.parse_subckt(text, CELL)
    bad = re.sub(r"(?m)^\.ends", "E1 x1 0 x2 0 10\n.ends", text, count=1)
    assert bad != text
    with pytest.raises(LvfError, match="ideal element"):
        netlist.parse_subckt(bad, CELL)


def test_device_rules_are_checked(net):
    sub = netlist.read_subckt(net, CELL)
    netlist.check_devices(sub)
    assert len(sub.devices) == 41
    t = Path(net).read_text()
    line = next(ln for ln in t.splitlines() if ln.startswith("XM6 "))
    with pytest.raises(LvfError, match="below 0.35"):
        netlist.check_devices(netlist.parse_subckt(netlist.resize(t, "XM6", l=0.3), CELL))
    with pytest.raises(LvfError, match="W/nf"):
        netlist.check_devices(netlist.parse_subckt(netlist.resize(t, "XM6", w=0.8), CELL))  # nf 2
    with pytest.raises(LvfError, match="not m or mult"):
        netlist.check_devices(netlist.parse_subckt(t.replace(line, line + " mult=2"), CELL))
    with pytest.raises(LvfError, match="only nfet/pfet_01v8_lvt"):
        netlist.check_devices(netlist.parse_subckt(
            t.replace(line, line.replace("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8")), CELL))


def test_netlist_diffusion_geometry_follows_the_kit_formulas(net):
    for d in netlist.read_subckt(net, CELL).devices:
        geo = netlist.diffusion_geometry(d.w, d.nf)
        for k, v in geo.items():
            assert float(d.params[k]) == pytest.approx(v, rel=1e-3), (d.name, k)
    # the formulas themselves, on a device worked by hand: W 8 um in 4 fingers of 2 um, 0.29 um diffusion
    g = netlist.diffusion_geometry(8, 4)
    assert g == pytest.approx({"ad": 2 * 2 * 0.29, "as": 3 * 2 * 0.29, "pd": 2 * 2 * 2.29, "ps": 2 * 3 * 2.29})
