"""The comparator's benches on the schematic: every figure beside an independent measurement,
the gates that the figures feed, and planted schematic faults that must fail them."""
import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from lvf import netlist, sim, spec
from lvf.benches import comparator as cb
from lvf.errors import LvfError, SimError

import deckcheck
from conftest import BUILD, ROOT

SCH = ROOT / "lvf" / "cells" / "comparator.spice"
OUT = BUILD / "benches"


@pytest.fixture(scope="module")
def decided(kit_ok):
    with ThreadPoolExecutor(3) as pool:
        futs = {c: pool.submit(cb.decisions, SCH, "comparator", c, OUT / f"sch_{c}")
                for c in ("tt", "ss", "ff")}
        return {c: f.result() for c, f in futs.items()}


@pytest.fixture(scope="module")
def offsets(kit_ok):
    return cb.offset_mc(SCH, "comparator", OUT / "offset_mc", n_mc=5, seed=11)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_decisions_meet_the_spec_at_every_corner(decided, corner):
    r = decided[corner]
    assert r.n_pos >= 8 and r.n_neg >= 8
    assert spec.row("cmp_wrong").passes(r.wrong), r.decided
    assert spec.row("cmp_tcq").passes(r.tcq_max * 1e9), r.tcq_max
    assert spec.row("cmp_power").passes(r.power * 1e6), r.power


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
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


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_slowest_delay_is_reported_not_the_fastest(decided, corner):
    """The large-overdrive decisions are clearly faster than the half-LSB ones, so the fastest
    reported as the slowest would fail here."""
    r = decided[corner]
    lsb = spec.lsb()
    vd = r.vd[cb.N_WARM:]
    py = r.tcq_py
    assert max(py) > 1.2 * min(py), py
    assert r.tcq_max == pytest.approx(max(py), rel=0.01)
    assert r.tcq_max > 1.1 * min(py)
    slow, fast = int(np.argmax(py)), int(np.argmin(py))
    assert abs(vd[slow]) == pytest.approx(spec.condition("overdrive_lsb") * lsb)
    assert abs(vd[fast]) == pytest.approx(spec.condition("overdrive_recovery_lsb") * lsb)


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


def _inverted(path):
    """The comparator with its output inverters' outputs swapped inside the cell: an inverted comparator
    (the ports keep their names and order)."""
    lines = []
    for ln in SCH.read_text().splitlines():
        if ln.startswith("XI"):
            ln = re.sub(r"\boutp\b", "OUTX", ln)
            ln = re.sub(r"\boutn\b", "outp", ln).replace("OUTX", "outn")
        lines.append(ln)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sense_outp_rises_when_inp_is_above_inn(kit_ok):
    """Checked outside the decisions bench: the sense bench wires the cell by port name to nodes of
    other names. The decisions bench must fail an inverted comparator on every decision, and the sense
    bench must fail it too; both pass the true one."""
    inv = _inverted(OUT / "inverted" / "comparator.spice")
    with ThreadPoolExecutor(3) as pool:
        s_ok = pool.submit(cb.sense, SCH, "comparator", "tt", OUT / "sense_tt")
        s_inv = pool.submit(cb.sense, inv, "comparator", "tt", OUT / "sense_inverted")
        d_inv = pool.submit(cb.decisions, inv, "comparator", "tt", OUT / "decisions_inverted")
        s_ok, s_inv, d_inv = s_ok.result(), s_inv.result(), d_inv.result()
    vdd = spec.corner("tt").vdd
    assert s_ok.wrong == 0 and s_ok.outp[0] > 0.9 * vdd and s_ok.outn[0] < 0.1 * vdd
    assert s_ok.outn[1] > 0.9 * vdd and s_ok.outp[1] < 0.1 * vdd
    assert s_inv.wrong == 2
    assert d_inv.wrong == len(d_inv.expected) and d_inv.wrong_py == d_inv.wrong
    deck = (s_ok.rundir / "bench.cir").read_text()
    xdut = next(ln for ln in deck.splitlines() if ln.startswith("Xdut"))
    ports = netlist.read_subckt(SCH, "comparator").ports
    assert xdut.split()[1:-1] == [cb.SENSE_NODES[p] for p in ports]
    assert not set(xdut.split()[1:-1]) & set(ports)  # no bench node shares a port's name


def test_corners_order_as_a_designer_expects(decided):
    assert decided["ff"].tcq_max < decided["tt"].tcq_max < decided["ss"].tcq_max
    assert decided["ss"].power < decided["tt"].power < decided["ff"].power


def test_the_deck_uses_the_corner_table_and_the_conditions(decided, offsets):
    """Each deck, read back independently of its template: the corner's models, temperature, supply
    and clock; the stimuli and load of the conditions table."""
    for name, r in decided.items():
        deck = (r.rundir / "bench.cir").read_text()
        deckcheck.check_corner(deck, name)
        vd = deckcheck.check_decisions_stimuli(deck)
        assert vd == pytest.approx(r.vd, abs=1e-9)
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
    with pytest.raises(AssertionError):
        deckcheck.check_decisions_stimuli(doubled)
    with pytest.raises(AssertionError):
        deckcheck.check_corner(deck, "ss")
    c = spec.corner("tt")
    with pytest.raises(AssertionError):
        deckcheck.check_corner(deck.replace(f"Vdd vdd 0 {c.vdd}", f"Vdd vdd 0 {c.vdd + 0.03:g}"), "tt")
    with pytest.raises(AssertionError):
        deckcheck.check_corner(deck.replace(f".temp {c.temp}", ".temp 85"), "tt")


def test_offset_by_bisection_agrees_with_the_slow_ramp(offsets):
    r = offsets
    assert r.n_mc == 5 and len(r.bisect) == 5
    res_bis = r.resolution
    for b, m in zip(r.bisect, r.ramp):
        assert math.isfinite(b) and math.isfinite(m)
        # the ramp brackets the offset between two samples a ramp step apart
        assert abs(b - m) <= r.ramp_step / 2 + 2 * res_bis, (b, m)
    assert r.sigma == pytest.approx(r.sigma_ramp, rel=0.15)
    assert r.worst == pytest.approx(r.worst_ramp, abs=r.ramp_step)
    # the draws differ (mismatch is on) and both signs occur in five draws at this seed
    assert min(r.bisect) < 0 < max(r.bisect)


def test_systematic_offset_of_the_schematic_is_nil(kit_ok):
    """No mismatch and a symmetric schematic: the offset bench finds (almost) zero, so what the
    extracted layout shows is the layout's own asymmetry."""
    r = cb.offset_sys(SCH, "comparator", OUT / "offset_sys_tt", "tt")
    assert abs(r.bisect[0]) <= 2 * r.resolution
    assert abs(r.ramp[0]) <= r.ramp_step
    assert spec.row("cmp_offset_sys").passes(abs(r.bisect[0]) * 1e3)
    deck = (r.rundir / "bench.cir").read_text()
    assert "mc_source" not in deck and "sky130.lib.spice tt\n" in deck


def test_offset_meets_the_spec(offsets):
    assert spec.row("cmp_offset_sigma").passes(offsets.sigma * 1e3)
    assert spec.row("cmp_offset_worst").passes(offsets.worst * 1e3)


def test_offset_monte_carlo_is_reproducible_with_its_seed(offsets, kit_ok):
    again = cb.offset_mc(SCH, "comparator", OUT / "offset_mc_again", n_mc=2, seed=11)
    assert again.bisect == offsets.bisect[:2]
    other = cb.offset_mc(SCH, "comparator", OUT / "offset_mc_seed12", n_mc=2, seed=12)
    assert other.bisect != offsets.bisect[:2]
    for r in (offsets, again, other):  # ngspice took each seed
        log = (r.rundir / "bench.log").read_text()
        assert "Cannot use" not in log and "ignored" not in log
        assert re.search(rf"^setseed {r.seed}$", (r.rundir / "bench.cir").read_text(), re.M)


@pytest.mark.parametrize("seed", [0, -1, 2 ** 31, 2 ** 32, 2 ** 32 + 1, 9999999999, True, 11.0, "11"])
def test_a_seed_ngspice_would_not_take_is_refused_before_any_run_folder(seed, tmp_path):
    with pytest.raises(LvfError, match="setseed takes a whole number from 1 to 2147483647"):
        cb.offset_mc(SCH, "comparator", tmp_path / "offset_mc", n_mc=2, seed=seed)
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


def test_a_seed_ngspice_refuses_fails_the_monte_carlo_run(tmp_path, kit_ok, monkeypatch):
    """Past check_seed (patched out here), ngspice refuses -1 and goes on unseeded: the run's own
    check of its log fails it instead of reporting an unseeded sample."""
    monkeypatch.setattr(sim, "check_seed", lambda s: s)
    with pytest.raises(SimError, match="did not take seed -1"):
        cb.offset_mc(SCH, "comparator", tmp_path / "mc", n_mc=2, seed=-1, n_bisect=3, n_ramp=4)
    assert "Cannot use -1 as seed" in (tmp_path / "mc" / "bench.log").read_text()


def test_ramp_offset_arithmetic():
    T, tr, vr = 5e-9, 64 * 5e-9, 0.08
    # first positive decision in the latch phase of period 40 (edge at 202.5 ns)
    v = cb._ramp_offset(203e-9, T, tr, vr)
    vd = lambda t: vr * (-1 + 2 * t / tr)  # noqa: E731
    assert v == pytest.approx((vd(202.5e-9) + vd(197.5e-9)) / 2)
    assert cb._ramp_offset(None, T, tr, vr) == math.inf
    assert cb._ramp_offset(3e-9, T, tr, vr) == -math.inf


def test_planted_fault_no_reset_switch_gives_hysteresis(kit_ok):
    """Without the reset switch the comparator keeps its previous decision: with +-half-LSB
    inputs alternating, it repeats one answer (hysteresis), and a half-LSB decision after a large one of
    the other sign repeats the large one."""
    text = "\n".join(l for l in SCH.read_text().splitlines() if not l.startswith("XM7 "))
    net = OUT / "fault_no_reset.spice"
    net.write_text(text + "\n")
    r = cb.decisions(net, "comparator", "tt", OUT / "fault_no_reset_tt")
    half = r.decided[:cb.N_ALTERNATING]
    assert len(set(half)) == 1  # stuck on one answer through the half-LSB decisions
    assert r.wrong >= cb.N_ALTERNATING // 2  # every half-LSB decision of one sign is wrong
    # after a large decision the half-LSB one of the other sign repeats it: hysteresis
    after = r.decided[cb.N_ALTERNATING + 1::2]
    assert after == [-e for e in r.expected[cb.N_ALTERNATING + 1::2]], r.decided
    assert not spec.row("cmp_wrong").passes(r.wrong)


def _variant(name, edits):
    text = SCH.read_text()
    for dev, sizes in edits:
        text = netlist.resize(text, dev, **sizes)
    p = OUT / "planted" / f"{name}.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


# Each comparator row not covered by another planted fault, failed just past its limit by a mis-sized
# device (figures measured with seed 11, 5 draws): the bias replica XMR widened 0.42 -> 0.75 um gives
# 61.6 uW at ff (limit 60); the input device XM2 widened by 4 % gives 2.5 mV of systematic offset
# (limit 2; by 3 % it gives 1.9 mV and passes); the latch pair at 0.75 um a finger (from 1 um) gives a
# sigma of 13.8 mV (limit 13); the input pair at W 0.8 um (from 4 um) gives a largest offset of 39.5 mV
# (limit 39), at W 0.84 um 38.4 mV, which passes.
PLANTED = {
    "power": ("xmr_wide", [("XMR", dict(w=0.75))]),
    "offset_sys_fail": ("xm2_4pc", [("XM2", dict(w=4.16))]),
    "offset_sys_pass": ("xm2_3pc", [("XM2", dict(w=4.12))]),
    "offset_sigma": ("latch_small", [("XM4", dict(w=1.5, nf=2)), ("XM5", dict(w=1.5, nf=2))]),
    "offset_worst": ("input_080", [("XM1", dict(w=0.8, nf=1)), ("XM2", dict(w=0.8, nf=1))]),
    "offset_worst_pass": ("input_084", [("XM1", dict(w=0.84, nf=1)), ("XM2", dict(w=0.84, nf=1))]),
}


@pytest.fixture(scope="module")
def planted(kit_ok):
    nets = {k: _variant(*v) for k, v in PLANTED.items()}
    with ThreadPoolExecutor(4) as pool:
        futs = {
            "power": pool.submit(cb.decisions, nets["power"], "comparator", "ff", OUT / "planted" / "power_ff"),
            "offset_sys_fail": pool.submit(cb.offset_sys, nets["offset_sys_fail"], "comparator",
                                           OUT / "planted" / "sys_fail", "tt"),
            "offset_sys_pass": pool.submit(cb.offset_sys, nets["offset_sys_pass"], "comparator",
                                           OUT / "planted" / "sys_pass", "tt"),
            "offset_sigma": pool.submit(cb.offset_mc, nets["offset_sigma"], "comparator",
                                        OUT / "planted" / "mc_sigma", 5, 11),
            "offset_worst": pool.submit(cb.offset_mc, nets["offset_worst"], "comparator",
                                        OUT / "planted" / "mc_worst", 5, 11),
            "offset_worst_pass": pool.submit(cb.offset_mc, nets["offset_worst_pass"], "comparator",
                                             OUT / "planted" / "mc_worst_pass", 5, 11),
        }
        return {k: f.result() for k, f in futs.items()}


def test_planted_bias_too_high_fails_the_power_row(planted, decided):
    row = spec.row("cmp_power")
    p = planted["power"].power * 1e6
    assert not row.passes(p) and p < 1.1 * row.limit, p  # just past the limit
    assert row.passes(decided["ff"].power * 1e6)


def test_planted_input_asymmetry_fails_the_systematic_offset_row(planted):
    row = spec.row("cmp_offset_sys")
    fail, ok = planted["offset_sys_fail"], planted["offset_sys_pass"]
    assert not row.passes(abs(fail.bisect[0]) * 1e3) and abs(fail.bisect[0]) * 1e3 < 1.5 * row.limit
    assert row.passes(abs(ok.bisect[0]) * 1e3) and abs(ok.bisect[0]) * 1e3 > 0.5 * row.limit
    # the wider XM2 pulls x2 down harder: the comparator needs inp above inn to balance it
    assert fail.bisect[0] > ok.bisect[0] > 0
    assert abs(fail.ramp[0] - fail.bisect[0]) <= fail.ramp_step / 2 + 2 * fail.resolution


def test_planted_small_latch_pair_fails_the_offset_sigma_row(planted, offsets):
    row = spec.row("cmp_offset_sigma")
    s = planted["offset_sigma"].sigma * 1e3
    assert not row.passes(s) and s < 1.1 * row.limit, s
    assert s > offsets.sigma * 1e3  # the same draws, larger devices: a smaller spread


def test_planted_small_input_pair_fails_the_largest_offset_row(planted):
    row = spec.row("cmp_offset_worst")
    w = planted["offset_worst"].worst * 1e3
    assert not row.passes(w) and w < 1.1 * row.limit, w
    ok = planted["offset_worst_pass"].worst * 1e3
    assert row.passes(ok) and ok > 0.9 * row.limit, ok  # a little larger: just inside
    assert planted["offset_worst"].worst_ramp * 1e3 == pytest.approx(w, abs=planted["offset_worst"].ramp_step * 1e3)


def test_a_broken_netlist_is_a_one_line_error(kit_ok, tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(SCH.read_text().replace("sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1", "no_such_model W=1 L=1", 1))
    with pytest.raises(SimError) as e:
        cb.decisions(bad, "comparator", "tt", tmp_path / "run")
    assert "\n" not in str(e.value)
    with pytest.raises(LvfError, match="no subckt"):
        cb.decisions(tmp_path / "bad.spice", "cmp_missing", "tt", tmp_path / "run2")
    with pytest.raises(LvfError, match="not found"):
        cb.decisions(tmp_path / "none.spice", "comparator", "tt", tmp_path / "run3")


def test_an_ideal_element_inside_the_cell_is_refused():
    text = SCH.read_text().replace(".ends comparator", "E1 x1 0 x2 0 10\n.ends comparator")
    with pytest.raises(LvfError, match="ideal element"):
        netlist.parse_subckt(text, "comparator")


def test_device_rules_are_checked():
    sub = netlist.read_subckt(SCH, "comparator")
    netlist.check_devices(sub)
    assert len(sub.devices) == 18
    t = SCH.read_text()
    with pytest.raises(LvfError, match="below 0.35"):
        netlist.check_devices(netlist.parse_subckt(netlist.resize(t, "XM3", l=0.3), "comparator"))
    with pytest.raises(LvfError, match="W/nf"):
        netlist.check_devices(netlist.parse_subckt(netlist.resize(t, "XM3", w=0.4), "comparator"))
    with pytest.raises(LvfError, match="not m or mult"):
        netlist.check_devices(netlist.parse_subckt(t.replace("XM3 ta clkb tailt vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1",
                                                             "XM3 ta clkb tailt vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 mult=2"), "comparator"))
    with pytest.raises(LvfError, match="only nfet/pfet_01v8_lvt"):
        netlist.check_devices(netlist.parse_subckt(
            t.replace("XM3 ta clkb tailt vss sky130_fd_pr__nfet_01v8_lvt", "XM3 ta clkb tailt vss sky130_fd_pr__nfet_01v8"), "comparator"))


def test_netlist_diffusion_geometry_follows_the_kit_formulas():
    for d in netlist.read_subckt(SCH, "comparator").devices:
        geo = netlist.diffusion_geometry(d.w, d.nf)
        for k, v in geo.items():
            assert float(d.params[k]) == pytest.approx(v, rel=1e-3), (d.name, k)


def test_raw_reader_reads_what_ngspice_wrote(decided):
    w = sim.read_raw(decided["tt"].rundir / "bench.raw")
    assert {"time", "v(clk)", "v(outp)", "v(outn)", "i(vdd)"} <= set(w)
    t = w["time"]
    assert t[0] == 0 and t[-1] == pytest.approx((cb.N_WARM + cb.N_DECISIONS) * spec.period())
    assert max(w["v(clk)"]) == pytest.approx(spec.corner("tt").vdd, rel=1e-3)
