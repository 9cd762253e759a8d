"""The whole sign-off of the comparator on a layout handed in with --gds, the corners, limits and
RC pairs that it actually used, and the planted faults that need extraction and re-simulation."""
import contextlib
import io
import math
import re

import pytest

from lvf import cli, netlist, spec
from lvf.benches import comparator as cb
from lvf.layout import comparator as gen
from lvf.signoff import extract, lvs

from conftest import BUILD, ROOT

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
    return rc, buf.getvalue(), OUT / "run" / "comparator"


def _lines(out):
    """Parse the printed table into (step, corner, view, figure, value, unit, result) rows."""
    rows = []
    for line in out.splitlines():
        m = re.match(r"^(\S+)\s+(\S+)\s+(-|sch|pex rc|pex c)\s+(.*?)\s{2,}(\S+)\s+(\S+)\s+(.*?)\s{2,}(PASS|FAIL|ERROR|INFO)", line)
        if m:
            rows.append(m.groups())
    return rows


def test_signoff_passes_and_prints_every_gate(signed):
    rc, out, _ = signed
    assert rc == 0, out
    assert "sign-off comparator: PASS" in out
    assert out.rstrip().splitlines()[-7].startswith("UNMET: 6")
    rows = _lines(out)
    assert not [r for r in rows if r[7] in ("FAIL", "ERROR")]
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
    for line in out.splitlines():
        for r in spec.rows().values():
            if r.figure[:40] in line:
                assert r.limit_text() in line, (r.id, line)


def test_benches_used_the_corner_table_and_its_rc_pairs(signed):
    _, _, run = signed
    for name in CORNERS:
        c = spec.corner(name)
        for view in ("sch", "pex"):
            deck = (run / f"{view}_{name}" / "bench.cir").read_text()
            assert f"sky130.lib.spice {c.models}\n" in deck
            assert f"\nVdd vdd 0 {c.vdd}\n" in deck
            assert re.search(rf"^\.temp {re.escape(str(c.temp))}$", deck, re.M) or \
                re.search(rf"^\.temp {c.temp:g}$", deck, re.M)
        scripts = " ".join(p.read_text() for p in (run / f"pex_{name}").glob("*.tcl"))
        assert f"extract style {c.rc_style}" in scripts, (name, c.rc_style)
        others = [o.rc_style for o in spec.corners().values() if o.rc_style != c.rc_style]
        assert not any(f"extract style {o}\n" in scripts for o in others)
    mc_deck = (run / "offset_mc" / "bench.cir").read_text()
    assert f"sky130.lib.spice {spec.corner('tt').mc_models}\n" in mc_deck
    assert "setseed 11" in mc_deck and "mc_source" in mc_deck


def test_extracted_figures_sit_beside_the_schematic_ones(signed):
    _, out, _ = signed
    rows = _lines(out)
    val = {(r[3][:30], r[1], r[2]): float(r[4]) for r in rows if r[4] not in ("-", "none")}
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
