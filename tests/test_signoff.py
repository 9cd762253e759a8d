"""The whole sign-off of the comparator (lab 3's full comparator): `lvf signoff comparator` at tt, ss and
ff with 30 draws, the run whose table the test session prints at its end and whose results the unmet
list reads: the gates it prints, the corners, limits and RC pairs its decks used, its figures against
an independent reading of the waveforms, and the planted faults that need extraction and
re-simulation. ff is the one corner where the extracted comparator decides in time today
(docs/lab3-layout.md): the extracted figures are read there. A layout handed in with --gds goes
through the same flow (tests/test_runs.py signs off an empty one)."""
import re
import statistics

import numpy as np
import pytest

from lvf import netlist, sim, spec, xschem
from lvf.blocks.comparator import benches as fb
from lvf.blocks.comparator import core
from lvf.blocks.comparator import layout as gen
from lvf.signoff import extract, flow, lvs

import deckcheck
from conftest import BUILD, run_shown
from tables import MISSING, parse_table

OUT = BUILD / "signoff"
CORNERS = ("tt", "ss", "ff")
CORNER = "ff"  # where the extracted comparator decides: its extracted figures are read here
VIEWS = ("sch", "pex rc")
N_MC = 30  # the draws the offset rows ask for: this run is the unmet list's evidence


@pytest.fixture(scope="module")
def sch(kit_ok):
    """The reference schematic's netlist, as the benches and LVS see it."""
    return xschem.netlist(flow.SCHEMATIC, OUT / "netlist")


@pytest.fixture(scope="module")
def signed(sch):
    """The comparator signed off through the command line, its layout generated from the schematic:
    lvf signoff comparator --mc 30 --seed 11 --jobs 2 (tt, ss, ff). Its table is shown after the tests."""
    rc, out = run_shown(["signoff", "comparator", "--mc", str(N_MC), "--seed", "11", "--jobs", "2",
                         "--build", str(OUT / "run"), "--quiet"], f"signoff comparator --mc {N_MC} --seed 11 --jobs 2")
    return rc, out, (OUT / "run" / "comparator" / "latest").resolve()


def _rid(figure):
    """The spec row a printed figure belongs to (printed figures, not ids)."""
    ids = [r.id for r in spec.rows().values() if r.figure == figure]
    assert len(ids) == 1, figure
    return ids[0]


def test_signoff_prints_every_gate_and_exits_by_them(signed):
    rc, out, run = signed
    rows = parse_table(out)           # (step, corner, view, figure, value, unit, limit, result, note)
    assert not [r for r in rows if r[7] == "ERROR"], out
    failed = [r for r in rows if r[7] == "FAIL"]
    assert rc == (1 if failed else 0), out
    assert f"sign-off comparator: {'FAIL' if failed else 'PASS'}" in out
    assert out.rstrip().splitlines()[-1] == f"results: {run / 'results.json'}"
    have = {(_rid(r[3]), r[0], r[1], r[2]) for r in rows}
    for view in VIEWS:
        for c in CORNERS:
            for rid, step in (("cmp_noise", "noise"), ("decisions", "decisions"), ("decisions", "recovery"),
                              ("fcmp_tcq", "delay"), ("fcmp_power", "power"), ("cmp_offset_sys", "offset_sys")):
                assert (rid, step, c, view) in have, (rid, step, c, view)
        assert ("decisions", "sense", CORNERS[0], view) in have, view  # the sense at the first corner
    assert ("fcmp_sat", "headroom", "ss", "sch") in have
    for rid in ("fcmp_offset_sigma", "fcmp_offset_worst", "cmp_drc_magic", "cmp_drc_klayout", "cmp_npc",
                "cmp_match", "cmp_lvs", "cmp_area"):
        assert any(h[0] == rid for h in have), rid
    # the layout's checks pass: a miss, if any, is a figure of the extracted re-simulation
    checks = ("drc_magic", "drc_klayout", "layout_check", "matching", "lvs")
    assert {r[0] for r in rows if r[0] in checks} == set(checks)
    assert all(r[7] == "PASS" for r in rows if r[0] in checks)
    assert all(r[2] == "pex rc" for r in failed), failed


def test_printed_limits_are_the_spec_tables(signed):
    _, out, _ = signed
    rows = parse_table(out)
    assert rows
    for row in rows:
        assert row[6] == spec.row(_rid(row[3])).limit_text(), row


def test_every_deck_used_its_corner_and_rc_pair(signed, sch):
    """Every deck of every step at every corner, read back: the corner's models, supply, temperature and
    clock; the schematic for the sch steps; for the extracted steps the netlist extracted in this run at
    the corner's RC style, with the supplies left out of the resistance extraction (the folder is
    emptied before the step, so it holds only this run's script). The static noise case runs on a view
    only where that view decides right (flow.static_unfit): every corner of the schematic, and the
    extracted view where its decisions row passed. The schematic is the run's own xschem netlist of
    comparator.sch: the same devices as the benches' reference netlist."""
    _, out, run = signed
    wrong = {(r[1], r[2]): int(r[4]) for r in parse_table(out) if r[0] == "decisions"}
    own = (run / "netlist" / "comparator.spice").resolve()
    assert netlist.read_subckt(own, "comparator") == netlist.read_subckt(sch, "comparator")
    for name in CORNERS:
        c = spec.corner(name)
        ext = run / f"extract_{name}"
        scripts = sorted(ext.glob("*.tcl"))
        assert len(scripts) == 1, scripts
        script = scripts[0].read_text()
        assert re.search(rf"^extract style {re.escape(c.rc_style)}$", script, re.M)
        assert re.findall(r"^extresist ignore (\S+)$", script, re.M) == list(flow.LUMPED)
        log = scripts[0].with_suffix(".log").read_text()
        assert f'Extraction style is now "{c.rc_style}"' in log
        assert not any(f'"{o.rc_style}"' in log for o in spec.corners().values() if o.rc_style != c.rc_style)
        for view, pview in (("sch", "sch"), ("pex", "pex rc")):
            steps = ("decisions", "offset_sys") + (("sense",) if name == CORNERS[0] else ())
            decks = [run / f"{st}_{view}_{name}" / "bench.cir" for st in steps]
            static = sorted((run / f"noise_static_{view}_{name}").glob("level*/bench.cir"))
            assert len(static) == (5 if wrong[name, pview] == 0 else 0), (name, view, static)
            for d in decks + static:
                deck = d.read_text()
                deckcheck.check_corner(deck, name)
                dut = deckcheck.included_netlist(deck)
                if view == "pex":
                    assert dut.parent == ext.resolve() and dut.with_suffix(".tcl") == scripts[0].resolve(), \
                        (d, dut)
                else:
                    assert dut == own, (d, dut)
            deckcheck.check_offset_stimuli((run / f"offset_sys_{view}_{name}" / "bench.cir").read_text())
    assert wrong["ff", "pex rc"] == 0 and all(wrong[c, "sch"] == 0 for c in CORNERS)
    mc_deck = (run / "offset_mc" / "bench.cir").read_text()
    deckcheck.check_corner(mc_deck, "tt", mc=True)
    deckcheck.check_offset_stimuli(mc_deck)
    assert re.search(r"^setseed 11$", mc_deck, re.M) and "mc_source" in mc_deck
    assert deckcheck.included_netlist(mc_deck) == own


def test_each_corner_extracts_at_its_own_rc_style(sch, tmp_path):
    """The corner-RC pairs of the corner table, one extraction each (the benches above ran one)."""
    info = gen.build(sch, tmp_path / "layout" / "comparator.gds")
    ports = netlist.read_subckt(sch, "comparator").ports
    for name, c in spec.corners().items():
        net = flow.pex_netlist(info["gds"], "comparator", tmp_path / name, c, "c", ports)
        text = net.with_suffix(".tcl").read_text()
        assert re.search(rf"^extract style {re.escape(c.rc_style)}$", text, re.M), name


def _settle_delays(raw, vdd, n):
    """Clock-to-output delay of each counted decision from the waveform alone: from the clock's rise
    to the later of the two outputs' crossings of half the supply (one rising, one falling)."""
    w = sim.read_raw(raw)
    t, T = w["time"], spec.period()

    def cross(y, lo, hi, rising):
        y = y - vdd / 2
        s = (y[:-1] < 0) & (y[1:] >= 0) if rising else (y[:-1] >= 0) & (y[1:] < 0)
        i = np.where(s & (t[1:] > lo) & (t[1:] < hi))[0]
        if not len(i):
            return None
        j = i[0]
        return t[j] - y[j] * (t[j + 1] - t[j]) / (y[j + 1] - y[j])

    out = []
    for k in range(core.N_WARM, n):
        tclk = cross(w["v(clk)"], k * T, (k + 1) * T, True)
        up = [cross(w[o], tclk, (k + 1) * T, True) for o in ("v(outp)", "v(outn)")]
        down = [cross(w[o], tclk, (k + 1) * T, False) for o in ("v(outp)", "v(outn)")]
        edges = [a for a in up if a is not None] + [a for a in down if a is not None]
        out.append(max(edges) - tclk if len(edges) == 2 else float("nan"))
    return out


def test_reported_figures_match_an_independent_reading(signed):
    """The printed delay is the slowest of the delays read from the waveform (both outputs switched), not
    the fastest; the printed power agrees with the supply charge integrated here; the printed sigma and
    largest offset follow from the draws ngspice echoed (sample sigma; the largest magnitude)."""
    _, out, run = signed
    rows = parse_table(out)
    val = {(_rid(r[3]), r[0], r[1], r[2]): float(r[4]) for r in rows if r[4] not in MISSING}
    n = len(fb.pattern())
    read = 0
    for c in CORNERS:
        vdd = spec.corner(c).vdd
        for view in VIEWS:
            folder = run / f"decisions_{view.split()[0]}_{c}"
            d = _settle_delays(folder / "bench.raw", vdd, n)
            assert len(d) == n - core.N_WARM, d
            if ("fcmp_tcq", "delay", c, view) in val:
                assert all(x == x for x in d) and max(d) > 1.05 * min(d), (c, view, d)
                assert val[("fcmp_tcq", "delay", c, view)] == pytest.approx(max(d) * 1e9, rel=0.01), (c, view)
                read += 1
            else:  # printed as "no output edge": a decision that did not switch both outputs
                assert any(x != x for x in d), (c, view)
            w = sim.read_raw(folder / "bench.raw")
            t = w["time"]
            m = t >= core.N_WARM * spec.period()
            p = -np.trapezoid(w["i(vdd)"][m], t[m]) * vdd / (t[m][-1] - t[m][0])
            assert val[("fcmp_power", "power", c, view)] == pytest.approx(p * 1e6, rel=0.01), (c, view)
    assert read >= len(CORNERS) + 1  # every schematic corner and at least ff extracted
    log = (run / "offset_mc" / "bench.log").read_text()
    draws = [float(v) for v in re.findall(r"^RESULT bis\d+ (\S+)$", log, re.M)]
    assert len(draws) == N_MC
    assert val[("fcmp_offset_sigma", "fcmp_offset", "tt_mm", "sch")] == \
        pytest.approx(statistics.stdev(draws) * 1e3, rel=1e-3)
    assert val[("fcmp_offset_worst", "fcmp_offset", "tt_mm", "sch")] == \
        pytest.approx(max(abs(v) for v in draws) * 1e3, rel=1e-3)


def test_extracted_figures_sit_beside_the_schematic_ones(signed):
    """The wiring's capacitance slows the comparator and costs power; each extracted line names the
    schematic's figure beside its own."""
    _, out, _ = signed
    rows = parse_table(out)
    val = {(_rid(r[3]), r[0], r[2]): float(r[4]) for r in rows if r[4] not in MISSING and r[1] == CORNER}
    assert val[("fcmp_tcq", "delay", "pex rc")] > val[("fcmp_tcq", "delay", "sch")]
    assert val[("fcmp_power", "power", "pex rc")] > val[("fcmp_power", "power", "sch")]
    for r in rows:
        if r[2] == "pex rc" and r[0] in ("noise", "decisions", "delay", "power", "offset_sys"):
            assert re.search(r"\bsch\b", r[8]), r


def test_planted_fault_reset_switch_opened_in_layout(signed, sch):
    """The brief's planted fault: the first stage's reset switch (XM7 and XM7N) opened in the layout.
    LVS fails, and the extracted re-simulation shows hysteresis at 200 MS/s: half-LSB decisions go wrong,
    among them the recovery from full scale, where the reference layout decides every one right at
    this corner (the signed-off run)."""
    _, out, run = signed
    ref = [r for r in parse_table(out) if r[0] in ("decisions", "recovery") and r[2] == "pex rc"
           and r[1] == CORNER]
    assert ref and all(r[4] == "0" for r in ref), ref
    d = OUT / "fault_reset_open"
    info = gen.build(sch, d / "comparator.gds", fault="reset_open")
    ext = extract.extract_lvs(info["gds"], "comparator", d / "lvs")
    res = lvs.netgen_lvs(ext, "comparator", sch, "comparator", d / "lvs")
    assert res.faults > 0 and not spec.row("cmp_lvs").passes(res.faults)
    c = spec.corner(CORNER)
    pex = flow.pex_netlist(info["gds"], "comparator", d / "pex", c, "rc",
                           netlist.read_subckt(sch, "comparator").ports)
    r = fb.decisions(pex, "comparator", CORNER, d / "decisions", view="pex rc")
    assert not spec.row("decisions").passes(r.wrong) and r.recovery_wrong > 0, (r.wrong, r.recovery)


def test_a_pex_netlist_without_its_capacitors_is_refused(sch, monkeypatch):
    """The sign-off's extraction step holds each netlist to the capacitance the layout implies: with
    every capacitor dropped the step is an error, not a re-simulation that passes like the schematic."""
    from lvf.errors import LvfError

    d = OUT / "pex_no_caps"
    info = gen.build(sch, d / "layout" / "comparator.gds")
    c = spec.corner("tt")
    ports = netlist.read_subckt(sch, "comparator").ports
    net = flow.pex_netlist(info["gds"], "comparator", d / "true", c, "rc", ports)
    assert any(ln.startswith("C") for ln in net.read_text().splitlines())
    real = extract.extract_pex

    def without_caps(*a, **k):
        res = real(*a, **k)
        kept = [ln for ln in res.read_text().splitlines() if not ln.upper().startswith("C")]
        res.write_text("\n".join(kept) + "\n")
        return res

    monkeypatch.setattr(extract, "extract_pex", without_caps)
    with pytest.raises(LvfError, match="pex capacitance .*FAIL"):
        flow.pex_netlist(info["gds"], "comparator", d / "stripped", c, "rc", ports)


def test_the_static_noise_case_waits_for_right_decisions():
    """The sign-off measures a view's noise only where that view decides right: one wrong decision at
    half an LSB (a view too slow for the period) is enough to leave the noise row unmeasured, with the
    reason; none wrong lets the static case run; a decisions bench that failed is passed on."""
    from types import SimpleNamespace

    from lvf.errors import LvfError

    assert flow.static_unfit(SimpleNamespace(wrong=0, counted=76)) is None
    why = flow.static_unfit(SimpleNamespace(wrong=1, counted=76))
    assert why and "1 wrong decisions of 76" in why and "not measured" in why
    assert "ngspice failed" in flow.static_unfit(LvfError("ngspice failed"))
