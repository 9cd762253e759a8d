"""The sign-off of lab 2's preamp: `lvf signoff preamp --jobs 2` at tt, ss and ff, the run whose table the
test session prints at its end and whose results the unmet list reads (its layout rows and the
extracted views of pre_gain, pre_thr and pre_offset_sys). Checked here: the gates it prints and its exit
code, the limits it prints against the spec table, the corners and RC styles its decks and extractions
used, and each extracted figure against a second reading (the AC gain beside the DC slope, the
threshold at the mid tap beside the bisected systematic offset, the output's sign either side of a
threshold, the transfer curve beside the bisection)."""
import contextlib
import io
import json
import re

import pytest

from lvf import cli, kit, netlist, sim, spec, xschem
from lvf.blocks.preamp import benches as pb
from lvf.blocks.preamp import signoff as so
from lvf.signoff import flow

from conftest import BUILD, run_shown
from tables import MISSING, parse_table

OUT = BUILD / "preamp_signoff"
CORNERS = ("tt", "ss", "ff")
VIEWS = ("sch", "pex rc")


@pytest.fixture(scope="module")
def signed(kit_ok):
    """lvf signoff preamp --jobs 2 (tt, ss, ff), the layout generated from the schematic. Its table is
    shown after the tests."""
    rc, out = run_shown(["signoff", "preamp", "--jobs", "2", "--build", str(OUT / "run"), "--quiet"],
                        "signoff preamp --jobs 2")
    return rc, out, (OUT / "run" / "preamp" / "latest").resolve()


def _rid(figure):
    ids = [r.id for r in spec.rows().values() if r.figure == figure]
    assert len(ids) == 1, figure
    return ids[0]


def _values(out):
    return {(_rid(r[3]), r[1], r[2]): float(r[4]) for r in parse_table(out) if r[4] not in MISSING}


def test_signoff_prints_every_gate_and_exits_by_them(signed):
    rc, out, run = signed
    rows = parse_table(out)
    assert not [r for r in rows if r[7] == "ERROR"], out
    failed = [r for r in rows if r[7] == "FAIL"]
    assert rc == (1 if failed else 0), out
    assert f"sign-off preamp: {'FAIL' if failed else 'PASS'}" in out
    assert out.rstrip().splitlines()[-1] == f"results: {run / 'results.json'}"
    have = {(_rid(r[3]), r[0], r[1], r[2]) for r in rows}
    for view in VIEWS:
        for c in CORNERS:
            for rid, step in (("pre_gain", "dc"), ("pre_thr", "dc"), ("pre_offset_sys", "offset_sys")):
                assert (rid, step, c, view) in have, (rid, step, c, view)
    for rid, step in (("pre_drc_magic", "drc_magic"), ("pre_drc_klayout", "drc_klayout"),
                      ("pre_npc", "layout_check"), ("pre_match", "matching"), ("pre_lvs", "lvs"),
                      ("pre_area", "layout")):
        assert (rid, step, "-", "-") in have, rid
    # the layout's checks pass; the matched-pair check names the three groups of the schematic
    checks = ("drc_magic", "drc_klayout", "layout_check", "matching", "lvs")
    assert all(r[7] == "PASS" for r in rows if r[0] in checks)
    note = next(r[8] for r in rows if r[0] == "matching")
    assert all(f"{g} (" in note for g in ("load", "pa", "pb")) and note.count("matched") == 3, note
    assert rc == 0, out


def test_printed_limits_are_the_spec_tables(signed):
    _, out, _ = signed
    for row in parse_table(out):
        assert row[6] == spec.row(_rid(row[3])).limit_text(), row
    # the rows this sign-off carries on the extracted view are the rows the spec names there
    for rid in so.ROWS:
        assert spec.row(rid).views == ("sch", "pex") and set(spec.row(rid).corners) == set(CORNERS), rid


def test_every_deck_used_its_corner_and_rc_style(signed):
    """Each extraction ran at its corner's RC style (and only that one), with the supplies left out of
    the resistance extraction; every deck of the sch and pex steps at a corner loads that corner's models,
    supply and temperature, and the DUT of its view (the run's schematic netlist or this corner's
    extraction). The DC bench ran the short form: taps 1, 16 and 31."""
    _, _, run = signed
    sch = (run / "netlist" / "preamp.spice").resolve()
    assert netlist.read_subckt(sch, "preamp") == netlist.read_subckt(
        xschem.netlist(so.SCHEMATIC, OUT / "netlist", cell="preamp"), "preamp")
    for name in CORNERS:
        c = spec.corner(name)
        scripts = sorted((run / f"extract_{name}").glob("*.tcl"))
        assert len(scripts) == 1, scripts
        text = scripts[0].read_text()
        assert re.search(rf"^extract style {re.escape(c.rc_style)}$", text, re.M)
        assert re.findall(r"^extresist ignore (\S+)$", text, re.M) == list(flow.LUMPED)
        pex = next((run / f"extract_{name}").glob("*.spice")).resolve()
        for view, dut in (("sch", sch), ("pex", pex)):
            for step in ("bias", "dc", "offset_sys"):
                deck = (run / f"{step}_{view}_{name}" / "bench.cir").read_text()
                assert re.search(rf"^\.lib \S+ {c.models}$", deck, re.M), (step, view, name)
                assert re.search(rf"^Vdd vdd 0 {c.vdd}$", deck, re.M), (step, view, name)
                assert f".temp {c.temp:g}" in deck or f".temp {c.temp}" in deck, (step, view, name)
                assert f".include {dut}" in deck, (step, view, name)
            dc = (run / f"dc_{view}_{name}" / "bench.cir").read_text()
            assert re.findall(r"^meas dc z(\d+) ", dc, re.M) == [str(k) for k in pb.SHORT_TAPS]
            off = (run / f"offset_sys_{view}_{name}" / "bench.cir").read_text()
            assert not re.search(r"^\s*mc_source", off, re.M) and "setseed" not in off


def test_extracted_figures_have_their_second_reading(signed):
    """Each extracted figure beside an independent one: the DC slope at the mid tap against the AC gain
    (its note), the mid tap's threshold (DC sweep) against the systematic offset (bisection of operating
    points) and the transfer curve; and, on the extracted netlist at ss, the output's sign 0.1 LSB either
    side of the reported mid-tap threshold (two operating points written here)."""
    _, out, run = signed
    rows = parse_table(out)
    val = _values(out)
    lsb = spec.lsb()
    for c in CORNERS:
        for view in VIEWS:
            g = next(r for r in rows if _rid(r[3]) == "pre_gain" and r[1] == c and r[2] == view)
            mid, ac = map(float, re.search(r"mid tap (\S+), AC (\S+) at", g[8]).groups())
            assert ac == pytest.approx(mid, rel=0.02), (c, view, g[8])
            assert val[("pre_gain", c, view)] <= mid + 1e-9
            t = next(r for r in rows if _rid(r[3]) == "pre_thr" and r[1] == c and r[2] == view)
            e16 = float(re.search(r"16: ([-+.\d]+)", t[8]).group(1))
            o = next(r for r in rows if _rid(r[3]) == "pre_offset_sys" and r[1] == c and r[2] == view)
            bis, curve = (float(x) for x in re.search(r"^(\S+) mV; transfer curve (\S+) mV", o[8]).groups())
            assert abs(bis) == pytest.approx(val[("pre_offset_sys", c, view)], abs=1e-4)
            assert curve == pytest.approx(bis, abs=2e-3), (c, view)
            assert e16 * lsb * 1e3 == pytest.approx(bis, abs=2e-3), (c, view, e16, bis)
    # the sign either side of the extracted threshold at ss
    c = spec.corner("ss")
    pex = next((run / "extract_ss").glob("*.spice")).resolve()
    z = float(re.search(r"^RESULT z16 (\S+)$", (run / "dc_pex_ss" / "bench.log").read_text(), re.M).group(1))
    vbp = float(re.search(r"^RESULT vbp (\S+)$", (run / "bias_pex_ss" / "bench.log").read_text(), re.M).group(1))
    vcm = spec.condition("vcm_in")
    for sign in (1, -1):
        vd = z + sign * 0.1 * lsb
        deck = (f"* the extracted preamp at ss, vd = {vd}\n.lib {kit.model_lib()} {c.models}\n.include {pex}\n"
                f".temp {c.temp}\nVdd vdda 0 {c.vdd}\nVss vss 0 0\n"
                f"Ibias vdda vbn {pb.I_BIAS}\nXbias vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W={pb.BIAS_W} "
                f"L={pb.BIAS_L} nf={pb.BIAS_NF}\nVbp vbp 0 {vbp}\nVeq eq 0 0\nVeqb eqb 0 {c.vdd}\n"
                f"Vp inp 0 {vcm + vd / 2}\nVn inn 0 {vcm - vd / 2}\nVc cm 0 {vcm}\n"
                "Xdut vdda vss inp inn cm cm outp outn vbn vbp eq eqb preamp\n"
                ".control\nop\nlet vo = v(outp) - v(outn)\necho \"RESULT vo $&vo\"\n.endc\n.end\n")
        res = sim.run(deck, OUT / f"sign_{'up' if sign > 0 else 'dn'}")
        assert res["vo"] * sign > 0, (sign, vd, res["vo"])


def test_the_extractions_carry_their_capacitance_with_the_loads_as_devices(signed):
    """The extraction step's capacitance check on this run's netlists: the load resistors' bodies are
    devices, so outp, outn, rp and rn are signal nets of their own (not one net with vdd through the
    bars) and are judged; the equaliser's gate eqb passes on its upper bound without its coupling to
    the contacts of its own 8 um finger."""
    from lvf.signoff import pexcheck

    _, _, run = signed
    gds = run / "layout" / "preamp.gds"
    for name in CORNERS:
        pex = next((run / f"extract_{name}").glob("*.spice"))
        res = pexcheck.check(pex, gds, "preamp", spec.corner(name).rc_style)
        print(name, res.summary, res.table(), sep="\n")
        assert res.ok, res.table()
        judged = {n.name for n in res.judged}
        assert {"outp", "outn", "rp", "rn", "sa", "sb", "eqb"} <= judged, judged
        assert {n.name for n in res.nets if n.ok is None} == {"vdd", "vss"}
        e = next(n for n in res.nets if n.name == "eqb")
        assert e.gate_ff > 0 and e.ratio_hi < e.ratio


def test_the_area_is_the_layout_s_own_extent(signed):
    """pre_area (a stretch row) is the bounding box of every shape of the stream, read back here shape by
    shape over all layers, not the cell's stored box."""
    import klayout.db as kdb

    _, out, run = signed
    ly = kdb.Layout()
    ly.read(str(run / "layout" / "preamp.gds"))
    top = ly.cell("preamp")
    bb = kdb.Box()
    for li in ly.layer_indexes():
        bb += kdb.Region(top.begin_shapes_rec(li)).bbox()
    want = bb.width() * bb.height() * ly.dbu ** 2
    rec = json.loads((run / "results.json").read_text())
    assert [ln["value"] for ln in rec["lines"] if ln["row"] == "pre_area"] == [pytest.approx(want, rel=1e-9)]
    assert _values(out)[("pre_area", "-", "-")] == pytest.approx(want, rel=1e-3)  # as printed, 4 digits


def test_extracted_lines_name_the_schematic_figure(signed):
    _, out, _ = signed
    for r in parse_table(out):
        if r[2] == "pex rc":
            assert re.search(r"; sch [-+]?\d", r[8]), r


def test_a_stream_without_the_cell_or_a_fault_of_another_cell_is_refused(tmp_path):
    """Bad input stops before any simulation, with one line and exit 2: a stream that holds no cell
    'preamp'; a planted fault that the preamp's generator does not have."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.create_cell("not_the_preamp")
    gds = tmp_path / "other.gds"
    ly.write(str(gds))
    for args, why in ((["--gds", str(gds)], "preamp"), (["--fault", "reset_open"], "not a fault of the preamp")):
        err = io.StringIO()
        with contextlib.redirect_stderr(err), contextlib.redirect_stdout(io.StringIO()):
            rc = cli.main(["signoff", "preamp", "--build", str(tmp_path / "run"), "--quiet", *args])
        lines = err.getvalue().strip().splitlines()
        assert rc == 2 and len(lines) == 1 and why in lines[0], (args, err.getvalue())
    assert not (tmp_path / "run").exists()
