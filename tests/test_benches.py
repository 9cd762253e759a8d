"""The comparator's benches on the schematic: every figure beside an independent measurement,
the gates that the figures feed, and planted schematic faults that must fail them."""
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from lvf import netlist, sim, spec
from lvf.benches import comparator as cb
from lvf.errors import LvfError, SimError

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


def test_corners_order_as_a_designer_expects(decided):
    assert decided["ff"].tcq_max < decided["tt"].tcq_max < decided["ss"].tcq_max
    assert decided["ss"].power < decided["tt"].power < decided["ff"].power


def test_the_deck_uses_the_corner_table(decided):
    """The bench's own deck carries the model section, temperature and supply of spec.corner()."""
    for name, r in decided.items():
        c = spec.corner(name)
        deck = (r.rundir / "bench.cir").read_text()
        assert f"sky130.lib.spice {c.models}\n" in deck
        assert f"\n.temp {c.temp:g}\n" in deck or f"\n.temp {c.temp}\n" in deck
        assert f"\nVdd vdd 0 {c.vdd}\n" in deck
        T = spec.period()
        assert f"pulse(0 {c.vdd} {T / 2}" in deck  # clock: 200 MS/s, full swing
        assert (r.rundir / ".spiceinit").exists()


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
    inputs alternating, it repeats one answer (hysteresis) and half of the decisions are wrong."""
    text = "\n".join(l for l in SCH.read_text().splitlines() if not l.startswith("XM7 "))
    net = OUT / "fault_no_reset.spice"
    net.write_text(text + "\n")
    r = cb.decisions(net, "comparator", "tt", OUT / "fault_no_reset_tt")
    assert r.wrong >= r.n_pos  # every decision of one sign is wrong
    assert len(set(r.decided)) == 1  # stuck on one answer
    assert not spec.row("cmp_wrong").passes(r.wrong)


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
