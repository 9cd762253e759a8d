"""The whole sign-off of the comparator on a layout handed in with --gds, the corners, limits and
RC pairs that it actually used, and the planted faults that need extraction and re-simulation."""
import contextlib
import io
import math
import re
import statistics

import numpy as np
import pytest

from lvf import cli, netlist, sim, spec
from lvf.benches import comparator as cb
from lvf.layout import comparator as gen
from lvf.signoff import extract, lvs

import deckcheck
from conftest import BUILD, ROOT
from tables import MISSING, parse_table

SCH = ROOT / "lvf" / "cells" / "comparator.spice"
OUT = BUILD / "signoff"
CORNERS = ("tt", "ss", "ff")


@pytest.fixture(scope="module")
def signed(kit_ok):
    """A layout brought as a stream (here: generated into a folder of its own), signed off
    through the command line exactly as a student would: lvf signoff comparator --gds FILE."""
    student = OUT / "student" / "comparator.gds"
    gen.build(SCH, student)
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = cli.main(["signoff", "comparator", "--gds", str(student), "--mc", "3", "--seed", "11",
                       "--build", str(OUT / "run")])
    return rc, buf.getvalue(), (OUT / "run" / "comparator" / "latest").resolve()


def _lines(out):
    """The printed table as (step, corner, view, figure, value, unit, limit, result, note) rows,
    wrapped figures and notes joined back; any table line it cannot place fails the test."""
    return parse_table(out)


def test_signoff_passes_and_prints_every_gate(signed):
    rc, out, run = signed
    rows = _lines(out)
    assert not [r for r in rows if r[7] == "ERROR"], out
    # the spine comparator misses its offset rows over enough draws (docs/comparator/datasheet.md);
    # with the 3 draws here it may miss them, nothing else, and a miss is the command's exit code 1
    figures = {spec.row(rid).figure[:30]: rid for rid in spec.rows()}
    failed = {figures[r[3][:30]] for r in rows if r[7] == "FAIL"}
    assert failed <= {"cmp_offset_sigma", "cmp_offset_worst"}, failed
    assert rc == (1 if failed else 0), out
    assert f"sign-off comparator: {'FAIL' if failed else 'PASS'}" in out
    assert out.rstrip().splitlines()[-1] == f"results: {run / 'results.json'}"
    by = {(r[3][:30], r[1], r[2]) for r in rows}
    for c in CORNERS:
        for view in ("sch", "pex rc"):
            for rid in ("cmp_wrong", "cmp_tcq", "cmp_power", "cmp_offset_sys"):
                assert (spec.row(rid).figure[:30], c, view) in by, (rid, c, view)
    for rid in ("cmp_offset_sigma", "cmp_offset_worst", "cmp_drc_magic", "cmp_drc_klayout",
                "cmp_npc", "cmp_lvs", "cmp_area"):
        assert any(r[3][:30] == spec.row(rid).figure[:30] for r in rows), rid


def test_printed_limits_are_the_spec_tables(signed):
    _, out, _ = signed
    by_figure = {r.figure: r for r in spec.rows().values()}
    rows = _lines(out)
    assert rows
    for row in rows:
        if row[7] != "ERROR":                   # an error line has no figure (test above)
            assert row[3] in by_figure and row[6] == by_figure[row[3]].limit_text(), row


def test_every_deck_used_its_corner_and_rc_pair(signed):
    """Every deck of every step, read back: the corner's models, supply, temperature and clock; the
    schematic for the sch steps; for the pex steps, the netlist extracted in this run at the corner's
    RC style (the folder is emptied before the step, so it holds only this run's script)."""
    _, _, run = signed
    for name in CORNERS:
        c = spec.corner(name)
        ext = run / f"extract_{name}"
        scripts = sorted(ext.glob("*.tcl"))
        assert len(scripts) == 1, scripts
        for step in ("sch", "pex", "offset_sys_sch", "offset_sys_pex", "sense_sch", "sense_pex"):
            deck = (run / f"{step}_{name}" / "bench.cir").read_text()
            deckcheck.check_corner(deck, name)
            dut = deckcheck.included_netlist(deck)
            if "pex" in step:
                assert dut.parent == ext.resolve(), (step, dut)
                script = dut.with_suffix(".tcl")
                assert script == scripts[0].resolve()
                assert re.search(rf"^extract style {re.escape(c.rc_style)}$", script.read_text(), re.M)
                log = script.with_suffix(".log").read_text()
                assert f'Extraction style is now "{c.rc_style}"' in log
                assert not any(f'"{o.rc_style}"' in log for o in spec.corners().values() if o.name != name)
            else:
                assert dut == SCH.resolve(), (step, dut)
            if step in ("sch", "pex"):
                deckcheck.check_decisions_stimuli(deck)
            if step.startswith("offset_sys"):
                deckcheck.check_offset_stimuli(deck)
                assert "mc_source" not in deck
    mc_deck = (run / "offset_mc" / "bench.cir").read_text()
    deckcheck.check_corner(mc_deck, "tt", mc=True)
    deckcheck.check_offset_stimuli(mc_deck)
    assert re.search(r"^setseed 11$", mc_deck, re.M) and "mc_source" in mc_deck
    assert deckcheck.included_netlist(mc_deck) == SCH.resolve()


def _raw_delays(raw, vdd):
    """Clock-to-output delay of every counted decision, from the waveform alone: the first rising
    crossing of half the supply by outp or outn after each rising clock edge."""
    w = sim.read_raw(raw)
    t, T = w["time"], spec.period()
    out = []
    for k in range(cb.N_WARM, cb.N_WARM + cb.N_DECISIONS):
        edge = k * T + T / 2
        first = []
        for o in ("v(outp)", "v(outn)"):
            y = w[o] - vdd / 2
            i = np.where((y[:-1] < 0) & (y[1:] >= 0) & (t[1:] > edge) & (t[1:] < (k + 1) * T))[0]
            if len(i):
                j = i[0]
                first.append(t[j] - y[j] * (t[j + 1] - t[j]) / (y[j + 1] - y[j]))
        clk = w["v(clk)"] - vdd / 2
        j = np.where((clk[:-1] < 0) & (clk[1:] >= 0) & (t[1:] > k * T) & (t[1:] < (k + 1) * T))[0][0]
        tclk = t[j] - clk[j] * (t[j + 1] - t[j]) / (clk[j + 1] - clk[j])
        out.append(min(first) - tclk)
    return out


def test_reported_figures_match_an_independent_reading(signed):
    """The printed slowest delay is the largest of the delays read from the waveform (not the smallest:
    they differ by more than 20 %); the printed sigma and largest offset follow from the draws that
    ngspice echoed (sample sigma; the largest magnitude)."""
    _, out, run = signed
    rows = _lines(out)
    val = {(r[3][:30], r[1], r[2]): float(r[4]) for r in rows if r[4] not in MISSING}
    tcq = spec.row("cmp_tcq").figure[:30]
    for name in CORNERS:
        for view, folder in (("sch", "sch"), ("pex rc", "pex")):
            d = _raw_delays(run / f"{folder}_{name}" / "bench.raw", spec.corner(name).vdd)
            assert max(d) > 1.2 * min(d)
            assert val[(tcq, name, view)] == pytest.approx(max(d) * 1e9, rel=0.01), (name, view)
    log = (run / "offset_mc" / "bench.log").read_text()
    draws = [float(v) for v in re.findall(r"^RESULT bis\d+ (\S+)$", log, re.M)]
    assert len(draws) == 3
    sig = spec.row("cmp_offset_sigma").figure[:30]
    worst = spec.row("cmp_offset_worst").figure[:30]
    assert val[(sig, "tt_mm", "sch")] == pytest.approx(statistics.stdev(draws) * 1e3, rel=1e-3)
    assert val[(worst, "tt_mm", "sch")] == pytest.approx(max(abs(v) for v in draws) * 1e3, rel=1e-3)


def test_extracted_figures_sit_beside_the_schematic_ones(signed):
    _, out, _ = signed
    rows = _lines(out)
    val = {(r[3][:30], r[1], r[2]): float(r[4]) for r in rows if r[4] not in MISSING}
    tcq = spec.row("cmp_tcq").figure[:30]
    pw = spec.row("cmp_power").figure[:30]
    for c in CORNERS:
        # parasitics slow the comparator down, but by less than 2.5 times
        assert val[(tcq, c, "sch")] < val[(tcq, c, "pex rc")] < 2.5 * val[(tcq, c, "sch")]
        # power barely moves: it is set by the bias currents, not the wiring
        assert val[(pw, c, "pex rc")] == pytest.approx(val[(pw, c, "sch")], rel=0.15)


def test_planted_fault_reset_switch_opened_in_layout(kit_ok):
    """LVS fails, and the re-simulation of the extracted layout shows wrong decisions at 200 MS/s
    (the previous decision is held: hysteresis)."""
    d = OUT / "fault_reset_open"
    info = gen.build(SCH, d / "comparator.gds", fault="reset_open")
    ext = extract.extract_lvs(info["gds"], "comparator", d / "lvs")
    res = lvs.netgen_lvs(ext, "comparator", SCH, "comparator", d / "lvs")
    assert not res.ok and not spec.row("cmp_lvs").passes(res.faults)
    pex = extract.extract_pex(info["gds"], "comparator", d / "pex_tt", spec.corner("tt").rc_style, "rc")
    r = cb.decisions(pex, "comparator", "tt", d / "bench_tt", view="pex")
    assert r.wrong >= r.n_pos and not spec.row("cmp_wrong").passes(r.wrong), r.decided


def test_planted_fault_latch_tail_at_a_quarter_width_fails_after_extraction(kit_ok):
    """A key device mis-sized in the netlist source: the generator takes the quarter-width latch
    tail into the layout, and the extracted comparator is too slow at ss."""
    d = OUT / "fault_xm8_quarter"
    d.mkdir(parents=True, exist_ok=True)
    dev = netlist.read_subckt(SCH, "comparator").device("XM8")
    net = d / "comparator.spice"
    net.write_text(netlist.resize(SCH.read_text(), "XM8", w=dev.w / 4, nf=dev.nf))
    info = gen.build(net, d / "comparator.gds")
    ss = spec.corner("ss")
    pex = extract.extract_pex(info["gds"], "comparator", d / "pex_ss", ss.rc_style, "rc")
    r = cb.decisions(pex, "comparator", "ss", d / "bench_ss", view="pex")
    assert math.isnan(r.tcq_max) or not spec.row("cmp_tcq").passes(r.tcq_max * 1e9), r.tcq_max


def test_a_pex_netlist_without_its_capacitors_is_refused(kit_ok, monkeypatch):
    """The sign-off's extraction step holds each netlist to the capacitance the layout implies: with
    every capacitor dropped (delays then move by a few per cent only) the step is an error."""
    from lvf.errors import LvfError
    from lvf.signoff import flow

    d = OUT / "pex_no_caps"
    info = gen.build(SCH, d / "layout" / "comparator.gds")
    c = spec.corner("tt")
    ports = netlist.read_subckt(SCH, "comparator").ports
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
