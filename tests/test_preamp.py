"""Lab 2's block, the differential differencing preamp (lvf/blocks/preamp): `lvf grade 2` on the
reference and on the untouched template, and each figure of the grade held to a second method:

- gain: the DC slope at each threshold against an AC gain at 1 MHz, and against a two-point
  difference of two operating points written here;
- threshold and common mode: operating points a tenth of an LSB each side of a reported threshold
  (the output changes sign; the common mode there is the reported one); a cell wired with its
  reference pairs crossed fails the threshold row by many LSB;
- settling: the residue's sign (a step up from the bottom arrives late, below the steady copy) and
  the steady copy's output over its input against the DC gain;
- noise: the white density of the written spectrum times pi/2 times the -3 dB bandwidth, over the
  DC gain of the other deck;
- offset: bisection against the transfer curve in every draw, and a planted 10 % wider inp device
  (no mismatch), whose offset has the sign and size that gm/Id predicts;
- input capacitance: a slow ramp on refp and the current it draws, in a deck written here;
- power: the tails' drain currents against the supply's, and against the bias diode mirrored;
- headroom: each vds from the node voltages of the deck.

The grade of the reference runs once (30 draws, seed 11) into build/tests/preamp/grade and is shown
after the tests; it is the unmet list's evidence for lab 2's rows.
"""
import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from lvf import kit, netlist, sim, spec, unmet, xschem
from lvf.blocks.preamp import benches as pb
from lvf.errors import LvfError

from conftest import BUILD, ROOT, one_line_error, run_shown, show
from tables import parse_table

OUT = BUILD / "preamp"
REF = ROOT / "lvf" / "blocks" / "preamp" / "preamp.sch"
N_MC, SEED = 30, 11
LSB = None


def _run(*args, cwd):
    p = subprocess.run([sys.executable, "-m", "lvf.cli", *args], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, cwd=cwd)
    return p.returncode, p.stdout, p.stderr


@pytest.fixture(scope="module")
def graded(kit_ok):
    """lvf grade 2 --ref --mc 30 --seed 11, in this process: (exit code, output, rows, GradeRows)."""
    shutil.rmtree(OUT, ignore_errors=True)
    rc, out = run_shown(["grade", "2", "--ref", "--mc", str(N_MC), "--seed", str(SEED), "--quiet",
                         "--build", str(OUT / "grade")], f"grade 2 --ref --mc {N_MC} --seed {SEED}")
    run = re.search(r"^results: (\S+)/results\.json$", out, re.M)
    assert run, out
    return rc, out, parse_table(out), run.group(1)


@pytest.fixture(scope="module")
def net(kit_ok):
    return xschem.netlist(REF, OUT / "netlist", cell="preamp")


@pytest.fixture(scope="module")
def cmp_net(kit_ok):
    return pb.comparator_load(OUT)


@pytest.fixture(scope="module")
def tt(net, cmp_net):
    """The reference's benches at tt, run apart from the grade: bias, dc, noise, settle."""
    vbp = pb.bias(net, "preamp", "tt", OUT / "tt" / "bias")
    return dict(vbp=vbp, dc=pb.dc(net, "preamp", "tt", OUT / "tt" / "dc", vbp),
                noise=pb.noise(net, "preamp", "tt", OUT / "tt" / "noise", cmp_net, vbp),
                settle=pb.settle(net, "preamp", "tt", OUT / "tt" / "settle", cmp_net, vbp))


def _rows(rows, rid):
    fig = spec.row(rid).figure
    return {r[1]: r for r in rows if r[3] == fig}


# ---------------------------------------------------------------- the grades

def test_the_reference_passes_every_row_and_leaves_the_unmet_list(graded):
    """Every binding row of lab 2 that the grade measures passes at every corner (and draw count) the
    spec names, on the schematic; the stretch row pre_cin is printed beside the milestone's estimate.
    The rows of the layout and the systematic offset are the sign-off's (lvf signoff preamp,
    tests/test_preamp_signoff.py), not the grade's. The grade is the unmet list's evidence for the
    schematic-only rows; a row the spec also names on the extracted view stays in the list until a
    sign-off measures it there."""
    rc, out, rows, _ = graded
    assert rc == 0, out
    pre = {rid: row for rid, row in spec.rows().items() if row.block == "preamp"}
    signoff_only = {rid for rid, row in pre.items() if "sch" not in row.views} | {"pre_offset_sys"}
    for rid, row in pre.items():
        got = _rows(rows, rid)
        if rid in signoff_only:
            assert not got, rid
            continue
        want = {"tt_mm" if row.draws else c for c in row.corners}
        assert set(got) == want, (rid, set(got))
        for c, r in got.items():
            assert r[2] == "sch", r
            assert r[7] == ("PASS" if row.kind == "binding" else r[7]) and r[7] in ("PASS", "INFO miss"), r
    assert [ln for ln in out.splitlines() if ln.startswith("lab 2:")] == ["lab 2: PASS"]
    items = {i.id: i for i in unmet.compute([OUT / "grade"])}
    binding = {r for r, row in pre.items() if row.kind == "binding"}
    sch_only = {r for r in binding if pre[r].views == ("sch",)}
    assert sch_only and not sch_only & set(items)
    for rid in binding - sch_only:
        assert rid in items, rid
        assert "pex" in items[rid].why or "not measured by the current sources" in items[rid].why, items[rid]
    assert binding <= {i.id for i in unmet.compute([OUT / "nothing"])}  # without the evidence they stand


def test_a_larger_input_capacitance_reruns_lab1s_settling(graded):
    """The measured reference gate is larger than the milestone's 12.2 fF (pre_cin, a stretch row
    printed as INFO miss): the grade re-ran lab 1's settling bench on the reference ladder with 62
    of the measured gates, and lad_settle still passes at every corner."""
    _, out, rows, _ = graded
    cin = _rows(rows, "pre_cin")
    assert max(float(r[4]) for r in cin.values()) > spec.row("pre_cin").limit
    lad = _rows(rows, "lad_settle")
    assert set(lad) == {"tt", "ss", "ff"} and all(r[7] == "PASS" for r in lad.values())
    top = max(float(r[4]) for r in cin.values())
    assert all(f"{top:.2f} fF a gate" in r[8] for r in lad.values())


def test_the_untouched_template_fails_naming_what_to_fix(kit_ok, tmp_path):
    assert _run("open", "2", cwd=tmp_path)[0] == 0
    rc, out, err = _run("grade", "2", "--corners", "tt", "--mc", "5", cwd=tmp_path)
    show("lvf grade 2 on the untouched template (exit %d)" % rc, out)
    assert rc == 1, out + err
    failed = {r[3] for r in parse_table(out) if r[7] == "FAIL"}
    for rid in ("pre_gain", "pre_vcm", "pre_noise", "pre_offset_sigma"):
        assert spec.row(rid).figure in failed, rid
    assert "pre_gain" in {i.id for i in unmet.compute([tmp_path / "build"])}  # a student's run is no evidence


def test_a_cell_without_the_benches_devices_or_pins_is_refused(kit_ok, tmp_path):
    assert _run("open", "2", cwd=tmp_path)[0] == 0
    sch = tmp_path / "work" / "lab2" / "preamp.sch"
    text = sch.read_text()
    sch.write_text(text.replace("{name=TA\n", "{name=TX\n"))
    one_line_error(*_run("grade", "2", "--corners", "tt", "--mc", "2", cwd=tmp_path)[::2], "no device XTA")
    pin = [ln for ln in text.splitlines() if ln.startswith("C {devices/opin.sym}") and ln.endswith("lab=outp}")]
    assert len(pin) == 1
    sch.write_text(text.replace(pin[0] + "\n", ""))
    one_line_error(*_run("grade", "2", "--corners", "tt", "--mc", "2", cwd=tmp_path)[::2], "lacks the pin(s) outp")


# ---------------------------------------------------------------- second methods

def _head(net, c):
    """The lines every deck written here starts with: the corner's models, the cell, the supplies and
    the bias diode (the benches' own bias, lvf/blocks/preamp/templates/pre_common.cir.j2)."""
    return f""".lib {kit.model_lib()} {c.models}
.include {net}
.temp {c.temp}
Vdda vdda 0 {c.vdd}
Vdd vdd 0 {c.vdd}
Ibias vdd vbn {pb.I_BIAS}
Xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt W={pb.BIAS_W} L={pb.BIAS_L} nf={pb.BIAS_NF}
"""


def _op(net, vbp, corner, rundir, vd, refs, extra=""):
    """An operating point written here (not from the bench templates): v(outp), v(outn), v(sa), v(sb),
    i(vdda), with vd across inp/inn about vcm_in and refs = (refp, refn)."""
    c = spec.corner(corner)
    vcm = spec.condition("vcm_in")
    deck = f"""* second method op
{_head(net, c)}Vvbp vbp 0 {vbp}
Vinp inp 0 {vcm + vd / 2}
Vinn inn 0 {vcm - vd / 2}
Vrefp refp 0 {refs[0]}
Vrefn refn 0 {refs[1]}
Veq eq 0 0
Veqb eqb 0 {c.vdd}
Xdut vdda 0 inp inn refp refn outp outn vbn vbp eq eqb preamp
{extra}
.control
op
echo "RESULT op $&v(outp)"
echo "RESULT on $&v(outn)"
echo "RESULT sa $&v(xdut.sa)"
echo "RESULT sb $&v(xdut.sb)"
let idd = -i(vdda)
echo "RESULT idd $&idd"
.endc
.end
"""
    return sim.run(deck, rundir)


def _refs(k):
    vcm = spec.condition("vcm_in")
    th = pb.threshold(k)
    return vcm + th / 2, vcm - th / 2


@pytest.mark.parametrize("k", [1, 16, 31])
def test_thresholds_gain_and_common_mode_hold_at_two_operating_points(tt, net, k, tmp_path):
    """A tenth of an LSB each side of tap k's reported threshold the output has each sign; the
    difference over the step is the reported gain (within 1 %, and the AC gain at the mid tap
    within 0.5 %); the common mode midway is the reported one (1 mV)."""
    d, lsb = tt["dc"], spec.lsb()
    z = d.crossing[k]
    lo = _op(net, tt["vbp"], "tt", tmp_path / "lo", z - 0.1 * lsb, _refs(k))
    hi = _op(net, tt["vbp"], "tt", tmp_path / "hi", z + 0.1 * lsb, _refs(k))
    vlo, vhi = lo["op"] - lo["on"], hi["op"] - hi["on"]
    assert vlo < 0 < vhi  # outp rises with inp: the sense of the row
    assert (vhi - vlo) / (0.2 * lsb) == pytest.approx(d.gain[k], rel=0.01)
    assert (lo["op"] + lo["on"] + hi["op"] + hi["on"]) / 4 == pytest.approx(d.cm[k], abs=1e-3)
    assert d.gain_ac == pytest.approx(d.gain[pb.MID], rel=0.005)


def test_power_three_ways(tt, net, tmp_path):
    """The supply's current, the tails' drain currents and the written op's supply current agree
    (0.5 %); two tails of the bias diode's size carry about twice its current (within 15 %: the
    mirror's vds differ)."""
    d = tt["dc"]
    o = _op(net, tt["vbp"], "tt", tmp_path, 0.0, _refs(pb.MID))
    assert d.i_tails == pytest.approx(d.idd, rel=0.005)
    assert o["idd"] == pytest.approx(d.idd, rel=0.005)
    assert d.power == pytest.approx(spec.corner("tt").vdd * o["idd"], rel=0.005)
    assert d.idd == pytest.approx(2 * pb.I_BIAS, rel=0.15)


def test_headroom_from_node_voltages(net, tmp_path):
    """At ss, at the end taps' thresholds, the tails' vds is their source node's voltage (written op),
    as the bench reports it (1 mV)."""
    vbp = pb.bias(net, "preamp", "ss", tmp_path / "bias")
    d = pb.dc(net, "preamp", "ss", tmp_path / "dc", vbp)
    for k in pb.SAT_TAPS:
        o = _op(net, vbp, "ss", tmp_path / f"op{k}", pb.threshold(k), _refs(k))
        assert d.sat[k]["XTA"][0] == pytest.approx(o["sa"], abs=1e-3)
        assert d.sat[k]["XTB"][0] == pytest.approx(o["sb"], abs=1e-3)
        assert all(vds > vdsat for vds, vdsat in d.sat[k].values())
    assert not d.unsat()


def test_input_capacitance_from_a_ramp(tt, net, tmp_path):
    """A ramp of 1 mV/ns on refp draws C dV/dt: the capacitance within 5 % of the AC reading."""
    c = spec.corner("tt")
    vcm, slope = spec.condition("vcm_in"), 1e6
    deck = f"""* cin by ramp
{_head(net, c)}Vvbp vbp 0 {tt['vbp']}
Vin inp 0 {vcm}
Vinn inn 0 {vcm}
Vrefn refn 0 {vcm}
Vrefp refp 0 pwl(0 {vcm - 0.002} 4n {vcm + 0.002})
Veq eq 0 0
Veqb eqb 0 {c.vdd}
Xdut vdda 0 inp inn refp refn outp outn vbn vbp eq eqb preamp
.control
tran 10p 4n 0 10p
meas tran i avg i(vrefp) from=2n to=4n
echo "RESULT i $&i"
.endc
.end
"""
    res = sim.run(deck, tmp_path)
    assert abs(res["i"]) / slope == pytest.approx(tt["dc"].cin, rel=0.05)


def test_noise_from_the_white_density_and_the_bandwidth(tt):
    """The integrated output noise is the white density (at 10 MHz) times pi/2 times the -3 dB
    bandwidth, within 10 % (one pole); input-referred over the DC gain of the other deck, 12 %."""
    z, d = tt["noise"], tt["dc"]
    f, s = z.spectrum()
    white = float(np.interp(1e7, f, s))
    est = white * math.sqrt(math.pi / 2 * z.f3db)
    assert z.onoise == pytest.approx(est, rel=0.10)
    assert z.sigma == pytest.approx(est / d.gain[pb.MID], rel=0.12)
    # the resistors alone: two loads' 4kTR through the node (lower bound on the white density)
    r = 2 * (390.0 + 491.36 * 21)  # two res_high_po_0p69 L 21 in series (the kit's model, tt)
    assert white ** 2 > 2 * 4 * 1.380649e-23 * 300.15 * r * 0.5


def test_settling_has_the_sense_and_scale_of_a_late_step(tt):
    """The copy that steps up from the bottom is still below its steady copy at the latch instant,
    the one that steps down still above; each steady copy's output over its input is the DC gain,
    less what the output has not yet recovered since the equaliser let it go (0.3 ns into the
    track phase): within 10 % below it, never above."""
    s, d = tt["settle"], tt["dc"]
    assert s.residue("up") < 0 < s.residue("dn")
    for w in ("sup", "sdn"):
        ratio = abs(s.out[w]) / s.overdrive / d.gain[pb.MID]
        assert 0.9 < ratio < 1.0, ratio
    assert s.worst_lsb == pytest.approx(max(abs(s.residue("up")), abs(s.residue("dn"))) / spec.lsb())


def test_offset_bisection_against_the_transfer_curve(graded):
    """In every draw of the grade's Monte Carlo the bisection and the transfer curve's zero crossing
    agree within 50 uV, and the rows are their sigma and largest magnitude."""
    _, _, rows, folder = graded
    log = (OUT / "grade").rglob("offset_mc/bench.log")
    text = next(iter(sorted(log))).read_text()
    bis = [float(v) for v in re.findall(r"^RESULT bis\d+ (\S+)$", text, re.M)]
    sw = [float(v) for v in re.findall(r"^RESULT sweep\d+ (\S+)$", text, re.M)]
    assert len(bis) == len(sw) == N_MC
    assert max(abs(a - b) for a, b in zip(bis, sw)) < 50e-6
    sig = float(_rows(rows, "pre_offset_sigma")["tt_mm"][4])
    worst = float(_rows(rows, "pre_offset_worst")["tt_mm"][4])
    assert sig == pytest.approx(np.std(bis, ddof=1) * 1e3, rel=1e-3)
    assert worst == pytest.approx(max(abs(v) for v in bis) * 1e3, rel=1e-3)


def test_a_wider_inp_device_gives_the_offset_gm_over_id_predicts(net, tmp_path):
    """XM1 (gate inp) 10 % wider, no mismatch: at the same current it needs a lower vgs, so the cell
    decides for inp earlier: the offset is negative, about -ln(1.1) / (gm/Id) (within 30 %)."""
    text = net.read_text()
    line = [ln for ln in text.splitlines() if ln.startswith("XM1 ")][0]
    w = float(re.search(r"W=(\S+)", line).group(1))
    bad = tmp_path / "preamp.spice"
    bad.write_text(netlist.resize(text, "XM1", W=round(w * 1.1, 3)))
    vbp = pb.bias(bad, "preamp", "tt", tmp_path / "bias")
    off = pb.offset_mc(bad, "preamp", tmp_path / "mc", vbp, n_mc=1, seed=SEED, mismatch=False)
    assert off.bisect[0] == pytest.approx(off.sweep[0], abs=50e-6)  # bisection beside the transfer curve
    # gm/Id of XM1 at the balanced operating point, from the model
    c = spec.corner("tt")
    deck = f"""* gm/id
{_head(net, c)}Vvbp vbp 0 {vbp}
Vc cm 0 {spec.condition('vcm_in')}
Veq eq 0 0
Veqb eqb 0 {c.vdd}
Xdut vdda 0 cm cm cm cm outp outn vbn vbp eq eqb preamp
.control
op
let r = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
echo "RESULT gmid $&r"
.endc
.end
"""
    gmid = sim.run(deck, tmp_path / "gmid")["gmid"]
    assert off.bisect[0] < 0
    assert off.bisect[0] == pytest.approx(-math.log(1.1) / gmid, rel=0.3)


def test_crossed_reference_pairs_fail_the_threshold_row(net, tmp_path):
    """A cell with refp and refn on each other's device (the output is then A ((inp - inn) +
    (refp - refn))): every tap but the middle one misses its threshold by twice its distance, and
    the row fails."""
    text = net.read_text()
    swapped = re.sub(r"^(XM2 \S+) refp ", r"\1 REFX ", text, flags=re.M)
    swapped = re.sub(r"^(XM4 \S+) refn ", r"\1 refp ", swapped, flags=re.M).replace(" REFX ", " refn ")
    assert swapped != text
    bad = tmp_path / "preamp.spice"
    bad.write_text(swapped)
    vbp = pb.bias(bad, "preamp", "tt", tmp_path / "bias")
    d = pb.dc(bad, "preamp", "tt", tmp_path / "dc", vbp)
    assert abs(d.thr_error(pb.MID)) < spec.row("pre_thr").limit
    # each tap crosses at minus its threshold, 2 |k - 16| LSB off (beyond the +-2 LSB sweep: inf)
    assert all(abs(d.thr_error(k)) > 1.9 for k in range(1, 32) if k != pb.MID)
    assert not spec.row("pre_thr").passes(abs(d.thr_worst[1]))


def test_bench_corners_and_limits_are_the_specs(graded):
    """The grade ran each row at the corners the spec names, against the spec's limit, and each deck
    on its corner's models, temperature and supply."""
    _, _, rows, folder = graded
    for r in rows:
        rid = next(k for k, row in spec.rows().items() if row.figure == r[3])
        row = spec.row(rid)
        assert r[6].startswith(("<=", ">=")) and float(r[6].split()[1]) == pytest.approx(row.limit, rel=1e-4)
    from pathlib import Path
    run = Path(folder)
    for c in ("tt", "ss", "ff"):
        cor = spec.corner(c)
        for step in ("bias", "dc", "noise", "settle"):
            deck = (run / f"{step}_{c}" / "bench.cir").read_text()
            assert re.search(rf"^\.lib \S+ {cor.models}$", deck, re.M), (step, c)
            assert re.search(rf"^\.temp {cor.temp:g}$", deck, re.M) or f".temp {cor.temp}" in deck
            assert re.search(rf"^Vdd vdd 0 {cor.vdd}$", deck, re.M), (step, c)
    assert re.search(r"^\.lib \S+ tt_mm$", (run / "offset_mc" / "bench.cir").read_text(), re.M)


def test_bad_arguments_are_refused():
    with pytest.raises(LvfError, match="taps are 1 to 31"):
        pb.threshold(32)
    with pytest.raises(LvfError, match="at least 2 draws"):
        pb.offset_mc(REF, "preamp", OUT / "never", 0.5, n_mc=1)
    with pytest.raises(LvfError, match="one run without mismatch, not 2"):
        pb.offset_mc(REF, "preamp", OUT / "never", 0.5, n_mc=2, mismatch=False)
