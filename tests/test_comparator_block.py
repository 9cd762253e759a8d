"""Lab 3's block, the full comparator (lvf/blocks/comparator/comparator.sch): netlisted by xschem
within the device rules; right decisions at every corner with the noise off and with a noise source
of the cmp_noise row's size; recovery from full scale both ways; delay and power within their
rows; the offset Monte Carlo; every tail, input and load device saturated in the track phase.
Each figure beside an independent measurement, and planted cases that must fail: a tail in
triode, the template's minimum pairs, a second stage without its reset switches. The cell drives
outp/outn from its RS latch (no output inverters); a decision's delay is the later of its two
output crossings."""
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from lvf import netlist, sim, spec, xschem
from lvf.blocks.comparator import core as cb
from lvf.blocks.comparator import benches as fb
from lvf.errors import LvfError, SimError

import deckcheck
import fcmp_runs
from conftest import BUILD, ROOT

REF = ROOT / "lvf" / "blocks" / "comparator" / "comparator.sch"
TPL = ROOT / "lvf" / "labs" / "lab3" / "template" / "comparator.sch"
OUT = BUILD / "comparator_block"
CORNERS = ("tt", "ss", "ff")
SEED = 11
# devices the benches, the docs and the planted cases name
KEPT = ("XMR", "XMB", "XM0", "XM1", "XM2", "XM4", "XM5", "XM6", "XM7", "XM7N", "XL1", "XL2", "XS7", "XS8")
# the RS latch's devices that drive the outputs (two NOR gates: no output inverters)
OUT_DRIVERS = {"outp": {"XRP4", "XRN3", "XRN4"}, "outn": {"XRP2", "XRN1", "XRN2"}}


def _noise():
    return spec.row("cmp_noise").limit * 1e-3  # V rms: the most noise the brief's row allows


@pytest.fixture(scope="module")
def net(kit_ok):
    return xschem.netlist(REF, OUT / "netlist", cell="comparator")


@pytest.fixture(scope="module")
def tpl_net(kit_ok):
    return xschem.netlist(TPL, OUT / "netlist_template", cell="comparator")


@pytest.fixture(scope="module")
def runs(net):
    """Decisions at every corner, noise off and noise on (seed 11), two ngspice at once."""
    jobs = {(c, nz): (net, "comparator", c, OUT / f"dec_{c}_{'noise' if nz else 'quiet'}",
                      _noise() if nz else 0.0, SEED if nz else None)
            for c in CORNERS for nz in (False, True)}
    with ThreadPoolExecutor(2) as pool:
        futs = {k: pool.submit(fb.decisions, *a) for k, a in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.fixture(scope="module")
def offsets(net):
    """The 5-draw Monte Carlo at tt, seed 11, on the reference: core.offset_mc, as fb.offset runs it
    (the grade tests below run fb.offset itself), shared with test_benches.py (made once a session)."""
    assert (fcmp_runs.N_MC, fcmp_runs.SEED) == (5, SEED)
    return fcmp_runs.offsets()


@pytest.fixture(scope="module")
def headroom(net):
    with ThreadPoolExecutor(2) as pool:
        futs = {c: pool.submit(fb.headroom, net, "comparator", c, OUT / f"headroom_{c}") for c in CORNERS}
        return {c: f.result() for c, f in futs.items()}


def _edit(src, dest, keep=lambda tok: True, **resizes):
    """A copy of a netlist without the device lines `keep` refuses, with devices resized."""
    text = "".join(ln + "\n" for ln in Path(src).read_text().splitlines() if keep(ln.split()))
    for dev, sizes in resizes.items():
        text = netlist.resize(text, dev, **sizes)
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(text)
    return dest


# ---------------------------------------------------------------------------------------------
# the schematic

def test_the_reference_netlists_with_xschem_within_the_device_rules(net):
    sub = netlist.read_subckt(net, "comparator")  # kit devices only: no ideal element inside
    netlist.check_devices(sub)
    assert tuple(p.lower() for p in sub.ports) == fb.PORTS
    names = {d.name.upper() for d in sub.devices}
    assert set(KEPT) <= names, sorted(set(KEPT) - names)
    # two latch stages, an RS latch, the delayed clock, the bias and two dummies
    assert len(sub.devices) == 41, len(sub.devices)
    # the RS latch drives outp/outn itself: the output inverters (XI1P/XI1N, XI2P/XI2N) are gone
    assert not [n for n in names if n.startswith("XI")]
    for port, drivers in OUT_DRIVERS.items():
        on = {d.name.upper() for d in sub.devices if port in (d.nodes[0].lower(), d.nodes[2].lower())}
        assert on == drivers, (port, on)
    # the dummies of the layout's rows: drain = source on the pair's tail node, gate and bulk at vss
    dev = {d.name.upper(): d for d in sub.devices}
    assert [n.lower() for n in dev["XDI"].nodes] == ["ta", "vss", "ta", "vss"]
    assert [n.lower() for n in dev["XDL"].nodes] == ["tb", "vss", "tb", "vss"]
    for d in sub.devices:  # nf for fingers, the kit's diffusion geometry for the total width
        geo = netlist.diffusion_geometry(d.w, d.nf)
        assert float(d.params["ad"]) == pytest.approx(geo["ad"], rel=1e-4), d.name
        assert float(d.params["ps"]) == pytest.approx(geo["ps"], rel=1e-4), d.name
    text = Path(net).read_text()
    assert not re.search(r"(?im)^x.*\b(m|mult)=", text)  # check_devices refuses them anyway


def test_the_template_is_the_same_cell_with_minimum_pairs(net, tpl_net):
    ref, tpl = netlist.read_subckt(net, "comparator"), netlist.read_subckt(tpl_net, "comparator")
    netlist.check_devices(tpl)
    assert tpl.ports == ref.ports
    r = {d.name: d for d in ref.devices}
    t = {d.name: d for d in tpl.devices}
    assert r.keys() == t.keys()
    differ = sorted(n for n in r if (r[n].w, r[n].l, r[n].nf, r[n].nodes) != (t[n].w, t[n].l, t[n].nf, t[n].nodes))
    assert differ == ["XM1", "XM2", "XM4", "XM5"]
    assert all((t[n].w, t[n].l) == (netlist.W_MIN, netlist.L_MIN) for n in differ)


def test_the_pattern_alternates_and_recovers_from_full_scale_both_ways():
    vd = fb.pattern()
    half = spec.condition("overdrive_lsb") * spec.lsb()
    fs = spec.condition("fs_diff") / 2
    assert fs == pytest.approx(0.32) and half == pytest.approx(0.01)
    counted = vd[cb.N_WARM:]
    assert all(a * b < 0 for a, b in zip(vd, vd[1:]))  # every decision moves the RS latch
    assert sorted({round(abs(v), 9) for v in vd}) == [round(half, 9), round(fs, 9)]
    halves = [v for v in counted[:fb.N_ALTERNATING]]
    assert len(halves) >= 64 and all(abs(v) == pytest.approx(half) for v in halves)
    after = [(a, b) for a, b in zip(vd, vd[1:]) if abs(a) == pytest.approx(fs)]
    assert {(a > 0, b > 0) for a, b in after} == {(True, False), (False, True)}
    assert all(abs(b) == pytest.approx(half) for _, b in after)
    with pytest.raises(LvfError):
        fb.pattern(n_alternating=63)


# ---------------------------------------------------------------------------------------------
# decisions, recovery, hold

@pytest.mark.parametrize("noise", [False, True], ids=["quiet", "noise"])
@pytest.mark.parametrize("corner", CORNERS)
def test_decisions_are_right_at_every_corner(runs, corner, noise):
    r = runs[(corner, noise)]
    assert r.counted >= 64 + 2 * 2
    assert r.run.n_pos >= 32 and r.run.n_neg >= 32
    assert spec.row("decisions").passes(r.wrong), (r.run.decided, r.held)
    assert r.run.wrong == 0 and r.hold_wrong == 0
    # independently, from the waveform: the output that rose first after the clock edge, and one
    # output high at the end of the latch phase
    assert r.run.decided_py == r.run.decided == r.expected
    assert r.run.noise_sigma_v == (pytest.approx(_noise()) if noise else 0.0)


@pytest.mark.parametrize("corner", CORNERS)
def test_recovery_from_full_scale_both_ways(runs, corner):
    for noise in (False, True):
        rec = runs[(corner, noise)].recovery
        assert len(rec) == fb.N_RECOVERY_BLOCKS
        assert {(big > 0, small > 0) for big, small, _, _ in rec} == {(True, False), (False, True)}
        assert all(d == e for _, _, d, e in rec), rec


@pytest.mark.parametrize("corner", CORNERS)
def test_each_decision_holds_until_the_next_one(runs, corner):
    """The RS latch: the outputs at the end of the next track phase still show the decision."""
    r = runs[(corner, False)]
    assert r.held[:-1] == r.expected[:-1] and r.held[-1] is None


def test_a_second_stage_without_its_reset_switches_keeps_its_last_decision(net):
    """Without S7/S8 nothing erases ya/yb: stage 2 keeps the first decision (hysteresis) and the
    recovery pattern, among others, decides wrong."""
    bad = _edit(net, OUT / "planted" / "no_stage2_reset.spice",
                keep=lambda t: not t or t[0].upper() not in ("XS7", "XS8"))
    assert len(netlist.read_subckt(bad, "comparator").devices) == \
        len(netlist.read_subckt(net, "comparator").devices) - 2
    r = fb.decisions(bad, "comparator", "tt", OUT / "planted" / "dec_no_stage2_reset")
    assert len(set(r.run.decided)) == 1  # stuck on one answer
    assert r.run.wrong >= r.counted // 2 and r.recovery_wrong >= 1
    assert not spec.row("decisions").passes(r.wrong)


def test_the_sense_outp_high_when_inp_is_above_inn(net):
    """Outside the decisions bench (which alternates): the cell wired by port name to other nodes,
    the same sign held for two periods: a toggling latch or swapped outputs fail here."""
    s = fb.sense(net, "comparator", "tt", OUT / "sense_tt")
    vdd = spec.corner("tt").vdd
    assert s.wrong == 0
    assert s.outp[0] > 0.9 * vdd > 0.1 * vdd > s.outn[0]
    assert s.outn[1] > 0.9 * vdd > 0.1 * vdd > s.outp[1]


# ---------------------------------------------------------------------------------------------
# delay and power

@pytest.mark.parametrize("corner", CORNERS)
def test_delay_and_power_within_their_rows(runs, corner):
    assert spec.row("fcmp_tcq").limit * 1e-9 == pytest.approx(spec.period() / 2)
    for noise in (False, True):
        r = runs[(corner, noise)]
        assert spec.row("fcmp_tcq").passes(r.tcq_max * 1e9), r.run.tcq
        assert spec.row("fcmp_power").passes(r.power * 1e6), r.power
        assert r.tcq_max > 0.1e-9 and r.power > 0


@pytest.mark.parametrize("corner", CORNERS)
def test_delay_and_power_both_ways(runs, corner):
    """Delay, the later of the rising output's and the falling output's half-supply crossing after
    the clock's rise (the RS latch has turned over when both have switched), by .meas TRIG/TARG
    (tcqN, tcqfN) and by interpolated crossings in Python; power by .meas AVG, by .meas INTEG over
    the window and by Python's trapezoid of the supply current."""
    for noise in (False, True):
        r = runs[(corner, noise)].run
        assert r.tcq_max == pytest.approx(r.tcq_max_py, rel=0.01)
        for a, b in zip(r.tcq, r.tcq_py):
            assert a == pytest.approx(b, rel=0.01, abs=2e-12)
        assert max(r.tcq_py) > min(r.tcq_py)  # the slowest, not any
        assert r.power == pytest.approx(r.power_py, rel=0.005)
        assert r.power == pytest.approx(r.power_q, rel=0.005)


def test_corners_order_as_a_designer_expects(runs):
    d = {c: runs[(c, False)] for c in CORNERS}
    assert d["ff"].tcq_max < d["tt"].tcq_max < d["ss"].tcq_max
    assert d["ss"].power < d["tt"].power < d["ff"].power


def test_the_decks_use_the_corner_table_the_conditions_and_the_pattern(runs):
    """Each deck read back, independently of its template: models, temperature, supply, clock;
    the input of each period at its sampling instant, common mode and load; the noise source."""
    T = spec.period()
    for (c, noise), r in runs.items():
        deck = (r.rundir / "bench.cir").read_text()
        f = deckcheck.check_corner(deck, c)
        assert deckcheck.included_netlist(deck) == Path(r.rundir.parent / "netlist" / "comparator.spice").resolve()
        vinp, vinn = f["v"]["vinp"], f["v"]["vinn"]
        for k, v in enumerate(fb.pattern()):
            ts = (k + 1) * T - 0.1e-9
            p, m = deckcheck.pwl_at(vinp[2], ts), deckcheck.pwl_at(vinn[2], ts)
            assert p - m == pytest.approx(v, abs=1e-9)
            assert (p + m) / 2 == pytest.approx(spec.condition("vcm_cmp"), abs=1e-9)
        assert sorted(x[2] for x in f["c"].values()) == [spec.condition("c_out")] * 2
        if noise:
            src = f["v"]["vnoise"]
            assert src[:2] == ("inp", "inp_dc") and vinp[0] == "inp_dc"
            args = re.fullmatch(r"dc 0 trrandom\((.*)\)", src[2]).group(1).split()
            assert [float(a) for a in args] == pytest.approx(
                [2, T, cb.NOISE_DELAY_EDGES * spec.condition("t_edge"), _noise(), 0])
            assert re.search(rf"(?m)^\.options seed={SEED}$", deck)
            assert r.seed_echoed == SEED
        else:
            assert "vnoise" not in f["v"] and vinp[0] == "inp" and "trrandom" not in deck


# ---------------------------------------------------------------------------------------------
# the noise source

def test_the_noise_source_is_seeded_and_changes_at_the_start_of_the_track_phase(net, runs):
    """Two runs with seed 11 inject the same samples (and decide the same), seed 12 others; one
    sample a period, stepping at the start of the track phase (just after the inputs' own edge),
    with about the sigma asked."""
    with ThreadPoolExecutor(2) as pool:
        same = pool.submit(fb.decisions, net, "comparator", "tt", OUT / "noise_seed11_again", _noise(), SEED)
        other = pool.submit(fb.decisions, net, "comparator", "tt", OUT / "noise_seed12", _noise(), SEED + 1)
        same, other = same.result(), other.result()
    a = fb.noise_trace(runs[("tt", True)].rundir)
    b, o = fb.noise_trace(same.rundir), fb.noise_trace(other.rundir)
    assert len(a.samples) == len(fb.pattern())
    assert np.array_equal(a.samples, b.samples)
    assert same.run.decided == runs[("tt", True)].run.decided
    assert np.all(a.samples != o.samples)
    assert 0.6 * _noise() < np.std(a.samples, ddof=1) < 1.4 * _noise()
    assert 0.6 * _noise() < np.std(o.samples, ddof=1) < 1.4 * _noise()
    T, td = spec.period(), cb.NOISE_DELAY_EDGES * spec.condition("t_edge")
    assert 3 * spec.condition("t_edge") < td < T / 8  # after the inputs' edge, early in the track phase
    k = np.round((a.change_times - td) / T)
    assert np.all(np.abs(a.change_times - td - k * T) < 2e-12)  # at k T + td only
    assert len(a.change_times) >= len(a.samples) - 2
    with pytest.raises(SimError):
        fb.noise_trace(runs[("tt", False)].rundir)


def test_a_noise_source_needs_a_seed_ngspice_takes(net):
    for bad in (0, -1, 2 ** 31, None):
        with pytest.raises(LvfError):
            fb.decisions(net, "comparator", "tt", OUT / "noise_bad_seed", _noise(), bad)
    with pytest.raises(SimError):
        fb.decisions(net, "comparator", "tt", OUT / "noise_bad_sigma", -1e-3, SEED)


# ---------------------------------------------------------------------------------------------
# offset

def test_the_offset_monte_carlo_meets_its_rows(offsets):
    o = offsets
    assert o.n_mc == 5 and o.seed == SEED
    assert spec.row("fcmp_offset_sigma").passes(o.sigma * 1e3), o.bisect
    assert spec.row("fcmp_offset_worst").passes(o.worst * 1e3), o.bisect
    assert len({round(v, 6) for v in o.bisect}) == o.n_mc  # mismatch on: every draw differs
    # each draw by bisection and, independently, by the slow ramp (within the ramp's step)
    for bis, ramp in zip(o.bisect, o.ramp):
        assert abs(bis - ramp) <= o.ramp_step + o.resolution, (bis, ramp)
    assert o.sigma_ramp == pytest.approx(o.sigma, abs=o.ramp_step)


# ---------------------------------------------------------------------------------------------
# headroom

@pytest.mark.parametrize("corner", CORNERS)
def test_every_tail_input_and_load_device_is_saturated_in_the_track_phase(headroom, corner):
    h = headroom[corner]
    assert h.n_unsat == 0, h.table()
    if corner in spec.row("fcmp_sat").corners:
        assert spec.row("fcmp_sat").passes(h.n_unsat)
    for name in fb.MUST_SAT:
        d = h.device(name)
        assert d.vds > d.vdsat > 0 and d.id > 0
    # vds and vgs again from the node voltages (a swapped terminal or a sign error shows here)
    for d in h.devices:
        assert d.vds == pytest.approx(d.vds_nodes, abs=0.01), d
        assert d.vgs == pytest.approx(d.vgs_nodes, abs=0.01), d
    table = (h.rundir / "headroom.txt").read_text()
    assert all(re.search(rf"(?m)^{d.name}\b", table) for d in h.devices)
    log = (h.rundir / "bench.log").read_text()
    assert all(re.search(rf"(?m)^{d.name} ", log) for d in h.devices)  # ngspice prints each


def test_the_headroom_bench_catches_a_tail_in_triode(net, kit_ok):
    """The reference's tail mirror planted with a seventh of its W/L, its bias diode alike (the ratio
    kept: XMB 0.42/1.5, XM0 2.94/1.5, from 2/1 and 14/1): M0 needs a larger vdsat than the pair leaves
    it, in triode at every corner, the ss row's corner too (measured vds 0.146 / 0.163 / 0.121 V
    against vdsat 0.186 / 0.195 / 0.169 V at tt / ss / ff). Four times narrower at L 1 (XMB 0.42,
    XM0 2.94) was not enough at ss: 0.166 V against 0.163 V."""
    narrow = _edit(net, OUT / "planted" / "tail_narrow.spice",
                   XMB=dict(w=0.42, l=1.5, nf=1), XM0=dict(w=2.94, l=1.5, nf=1))
    with ThreadPoolExecutor(2) as pool:
        hs = {c: pool.submit(fb.headroom, narrow, "comparator", c, OUT / "planted" / f"headroom_narrow_{c}")
              for c in CORNERS}
        hs = {c: f.result() for c, f in hs.items()}
    for c, h in hs.items():
        assert h.unsat == ["XM0"], (c, h.table())
        d = h.device("XM0")
        assert d.vds < d.vdsat and d.vds == pytest.approx(d.vds_nodes, abs=0.01)
        if c in spec.row("fcmp_sat").corners:
            assert not spec.row("fcmp_sat").passes(h.n_unsat)
    assert "ss" in spec.row("fcmp_sat").corners
    # the printed table says so too
    line = next(ln for ln in (hs["ss"].rundir / "headroom.txt").read_text().splitlines() if ln.startswith("XM0"))
    assert line.endswith("triode  <- must be saturated"), line


def test_the_template_misses_rows(tpl_net):
    """The minimum input pair: its larger Vgs puts the tail in triode at ss, and at ss its small
    gm decides too late."""
    with ThreadPoolExecutor(2) as pool:
        h = pool.submit(fb.headroom, tpl_net, "comparator", "ss", OUT / "template_headroom_ss")
        d = pool.submit(fb.decisions, tpl_net, "comparator", "ss", OUT / "template_dec_ss")
        h, d = h.result(), d.result()
    assert "XM0" in h.unsat and not spec.row("fcmp_sat").passes(h.n_unsat)
    assert not spec.row("decisions").passes(d.wrong)


# ---------------------------------------------------------------------------------------------
# the grade

def _result(log, name):
    return float(re.search(rf"^RESULT {name} (\S+)$", log, re.M).group(1))


def test_grade_gives_the_block_rows(kit_ok):
    """lvf grade 3 --ref at tt, ss and ff, 5 draws (fcmp_runs.grade_ref, shared with test_labs.py): the
    block's rows in order, each a spec row on the schematic at the corners it names, read back from
    the run's own files at each corner: the delay is the slowest decision's later output crossing in
    the decisions log (both edges); the power the log's mean supply current times the corner's supply
    (Python's own readings: test_benches.py); the decisions and the static case ran with the noise the
    .noise deck gave (the same sigma in both decks); the static case's 95 % interval holds that sigma;
    the headroom table is printed and the sense bench ran."""
    rc, out, run = fcmp_runs.grade_ref()
    assert rc == 0, out
    lines = json.loads((run / "results.json").read_text())["lines"]
    order = ["cmp_noise", "decisions", "fcmp_tcq", "fcmp_power", "fcmp_offset_sigma", "fcmp_offset_worst",
             "fcmp_sat"]
    ids = [ln["row"] for ln in lines]
    assert ids == sorted(ids, key=order.index) and set(ids) == set(order), ids
    vals = {}
    for ln in lines:
        r = spec.row(ln["row"])  # every row is in the spec table
        assert ln["view"] == "sch" and math.isfinite(ln["value"]) and ln["note"]
        assert ln["status"] == "PASS" and r.passes(ln["value"])
        vals[ln["row"], ln["corner"]] = ln
    for rid in order:
        want = {"tt"} if rid.startswith("fcmp_offset") else set(spec.row(rid).corners)
        assert {c for r, c in vals if r == rid} == want, (rid, vals.keys())
    src = r"^Vnoise inp inp_dc dc 0 trrandom\(2 \S+ \S+ (\S+) 0\)$"
    for c in CORNERS:
        assert vals["decisions", c]["value"] == 0
        log = (run / f"decisions_{c}" / "bench.log").read_text()
        n = len(re.findall(r"^RESULT tcq\d+ ", log, re.M))
        assert n >= 16
        slowest = max(max(_result(log, f"tcq{k}"), _result(log, f"tcqf{k}")) for k in range(1, n + 1))
        assert vals["fcmp_tcq", c]["value"] == pytest.approx(slowest * 1e9, rel=1e-4)
        power = -_result(log, "iavg") * spec.corner(c).vdd * 1e6
        assert vals["fcmp_power", c]["value"] == pytest.approx(power, rel=1e-3)
        # the noise: .noise's sigma in the decisions deck and in every level of the static case
        injected = float(re.search(src, (run / f"decisions_{c}" / "bench.cir").read_text(), re.M).group(1))
        for k in range(5):
            deck = (run / f"noise_static_{c}" / f"level{k}" / "bench.cir").read_text()
            assert float(re.search(src, deck, re.M).group(1)) == injected
        m = re.search(r"95 % interval (\S+) to (\S+) mV; \.noise estimate (\S+) mV", vals["cmp_noise", c]["note"])
        lo, hi, est = (float(x) for x in m.groups())
        half_digit = 0.5 * 10 ** (math.floor(math.log10(est)) - 2)  # the note prints 3 significant digits
        assert abs(est - injected * 1e3) <= half_digit * 1.001
        assert lo <= vals["cmp_noise", c]["value"] <= hi and lo <= injected * 1e3 <= hi
    assert re.search(r"^XM0 .* sat$", out, re.M)
    # the sense bench ran (a wrong sense would have made the grade an error, exit 2)
    assert (run / "sense_tt" / "bench.raw").is_file()


def _reset_weak(net, folder):
    """The cell with its first stage's reset switch XM7/XM7N weakened to W 0.42 um, L 0.6 um (from 0.84 /
    0.35): a memory of the last decision at ss. At the kit's minimum (0.42 / 0.35, as first drawn) the
    reference as it is now keeps a smaller one (measured at ss: P(one | one) - P(one | zero) 0.22 near
    zero input, the fitted sigma 0.86 of the injected, outside its interval); L 0.6 brings back the
    memory first found (0.64, sigma 0.62 of the injected, with the reference's sigma)."""
    small = OUT / folder / "comparator.spice"
    small.parent.mkdir(parents=True, exist_ok=True)
    text = Path(net).read_text()
    for dev in ("XM7", "XM7N"):
        text = netlist.resize(text, dev, w=0.42, l=0.6)
    small.write_text(text)
    return small


def _memory(static):
    """P(one | previous one) - P(one | previous zero) at the level nearest zero input."""
    d = static.decisions[int(np.argmin(np.abs(static.levels)))]
    prev, nxt = d[:-1], d[1:]
    return float(np.mean(nxt[prev == 1] == 1) - np.mean(nxt[prev == 0] == 1))


def test_no_memory_of_the_last_decision_at_ss(net):
    """At ss, with the noise .noise gives, each decision near zero input is as likely one after a one
    as after a zero, and the static case measures the injected noise back; with the first stage's
    reset switch weakened (XM7/XM7N 0.42 / 0.6 um, _reset_weak) the last decision is remembered:
    hysteresis, which narrows the static case's fitted sigma to under half the injected one
    (measured, each cell with its own .noise sigma, 1.07 and 0.70 mV: memory -0.05 and 0.85, sigma 1.05
    and 0.43 of the injected). The grade's noise row
    (fb.noise_row, each cell with its own .noise sigma) passes the first and leaves the second not
    measurable, naming the memory."""
    from lvf.blocks.comparator import noise

    small = _reset_weak(net, "reset_weak")
    with ThreadPoolExecutor(2) as pool:
        dg = pool.submit(noise.density, net, "comparator", "ss", OUT / "memory_density_ss")
        db = pool.submit(noise.density, small, "comparator", "ss", OUT / "memory_density_ss_reset_weak")
        dg, db = dg.result(), db.result()
        good = pool.submit(noise.static, net, "comparator", "ss", OUT / "memory_ss", dg.sigma_v, SEED, jobs=1,
                           held=True)
        bad = pool.submit(noise.static, small, "comparator", "ss", OUT / "memory_ss_reset_weak", db.sigma_v,
                          SEED, jobs=1, held=True)
        good, bad = good.result(), bad.result()
    assert abs(_memory(good)) < 0.25, _memory(good)
    assert noise.check(good, injected=dg.sigma_v) is None
    assert _memory(bad) > 0.4, _memory(bad)
    assert noise.check(bad, injected=db.sigma_v) is not None and bad.sigma < 0.75 * db.sigma_v
    value, note = fb.noise_row(good, dg, dg.sigma_v)
    assert spec.row("cmp_noise").passes(value) and value == pytest.approx(good.sigma * 1e3), note
    value, note = fb.noise_row(bad, db, db.sigma_v)
    assert value is None and "not measurable" in note and "memory" in note, note
    assert not spec.row("cmp_noise").passes(value)
