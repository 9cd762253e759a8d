"""Lab 1's ladder benches beside independent checks: a resistor divider, a nodal admittance
solution and a time-domain solution of the same RC network, all in Python; the kit's
resistor matching; the decks' corners; one-line errors."""
import math
import re
import shutil
import subprocess

import numpy as np
import pytest
import scipy.linalg

from lvf import kit, sim, spec
from lvf.blocks.ladder import benches as lb
from lvf.errors import LvfError

from conftest import BUILD, CASES

REF = CASES / "ladder_ref.spice"
LONG = CASES / "ladder_long20.spice"  # segment XR20 (t19-t20) at L=0.707: 10 % high by the formula
OUT = BUILD / "ladder"
CORNERS = ["tt", "ss", "ff"]
N_MC, SEED = 10, 11
C_TOTAL = 0.7564e-12  # the budget's ladder_c: 62 reference gates
N_TAPS = 31


# ---------------------------------------------------------------- the netlist, read here
def segments(path):
    """(L, m) of each segment from refn to refp, following the string from refn."""
    inside, devs = False, []
    for line in path.read_text().splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            inside = tok[1].lower() == "ladder"
        elif tok[0].lower().startswith(".ends"):
            inside = False
        elif inside and tok[0].lower().startswith("x"):
            p = {k.lower(): float(v) for k, v in (t.split("=") for t in tok if "=" in t)}
            devs.append((tok[1].lower(), tok[2].lower(), p["l"], p.get("m", 1.0)))
    out, node = [], "refn"
    while node != "refp":
        nxt = [d for d in devs if node in d[:2]]
        d = nxt[0]
        devs.remove(d)
        out.append((d[2], d[3]))
        node = d[1] if d[0] == node else d[0]
    assert len(out) == 32 and not devs
    return out


def seg_r(L, m):
    """The res_high_po_5p73 formula, m resistors in parallel."""
    return (70.11 + 323.29 * L / 5.73) / m


def seg_c_end(L, m):
    """The kit model's poly-to-substrate capacitance at each end of a segment: each resistor
    carries 1.06e-4 F/m2 over w_eff (5.73 - 0.001 um) x (L + 2.08 um), half at each end."""
    return m * 0.5 * 5.729 * (L + 2.08) * 1.06e-4 * 1e-12


def divider(rs, vn, vp):
    c = np.cumsum(rs)
    return vn + (vp - vn) * c[:-1] / c[-1]


def th_dnl_inl(taps, lsb):
    """Thresholds V(t_k) - V(t_{32-k}), DNL and INL against (k - 16) LSB, computed here."""
    taps = list(taps)
    th = [taps[k - 1] - taps[31 - k] for k in range(1, 32)]
    dnl = [(th[i + 1] - th[i]) / lsb - 1 for i in range(30)]
    inl = [(th[i] - (i + 1 - 16) * lsb) / lsb for i in range(31)]
    return th, dnl, inl


def nodal(rs, c_ends, c_load_se):
    """G and C (31 x 31) of the lumped string, references grounded; c_load_se to the source."""
    G = np.zeros((N_TAPS, N_TAPS))
    for j, r in enumerate(rs):  # segment j joins node j and j + 1 (0 refn, 32 refp)
        for a in (j, j + 1):
            if 1 <= a <= N_TAPS:
                G[a - 1, a - 1] += 1 / r
        if 1 <= j and j + 1 <= N_TAPS:
            G[j - 1, j] -= 1 / r
            G[j, j - 1] -= 1 / r
    cp = np.zeros(N_TAPS)
    for j, c in enumerate(c_ends):
        for a in (j, j + 1):
            if 1 <= a <= N_TAPS:
                cp[a - 1] += c
    return G, np.diag(cp + c_load_se)


# ---------------------------------------------------------------- runs
@pytest.fixture(scope="module")
def graded(kit_ok):
    return lb.grade(REF, "ladder", CORNERS, N_MC, SEED, OUT / "grade", C_TOTAL, workers=2)


@pytest.fixture(scope="module")
def long_static(kit_ok):
    return lb.static(LONG, "ladder", "tt", OUT / "long_static_tt")


# ---------------------------------------------------------------- static
@pytest.mark.parametrize("which", ["ref", "long"])
def test_taps_match_the_divider_of_the_netlists_resistors(graded, long_static, which):
    path, s = (REF, graded.static["tt"]) if which == "ref" else (LONG, long_static)
    segs = segments(path)
    rs = [seg_r(L, m) for L, m in segs]
    vp, vn = s.v_refp, s.v_refn
    assert vp - vn == pytest.approx(spec.condition("fs_diff") / 2)
    assert (vp + vn) / 2 == pytest.approx(spec.condition("vcm_in"))
    want = divider(rs, vn, vp)
    for k, (have, w) in enumerate(zip(s.taps, want), 1):
        # 0.5 % of the tap's distance to the nearer reference
        assert abs(have - w) <= 0.005 * min(w - vn, vp - w), (k, have, w)
    # the echoed taps and the raw file's agree
    assert np.allclose(s.taps, s.taps_raw, atol=2e-6, rtol=0)
    # total resistance: the formula's sum within 4 % (the model at 27 C reads 2.8 % high); a
    # segment's m=2 ignored would double it
    assert s.r_total == pytest.approx(sum(rs), rel=0.04)
    assert s.r_total == pytest.approx((vp - vn) / s.i_ref)


def test_a_long_segment_shows_its_dnl_and_inl(graded, long_static):
    lsb = spec.lsb()
    rs = [seg_r(L, m) for L, m in segments(LONG)]
    assert rs[19] == pytest.approx(1.1 * rs[0], rel=1e-3)  # XR20 is 10 % high
    _, dnl_w, inl_w = th_dnl_inl(divider(rs, long_static.v_refn, long_static.v_refp), lsb)
    s = long_static
    assert np.allclose(s.dnl, dnl_w, atol=0.003, rtol=0), np.round(np.array(s.dnl) - dnl_w, 4)
    assert np.allclose(s.inl, inl_w, atol=0.003, rtol=0)
    # the codes: segment 20 enters the steps between slices 12-13 and 19-20 (DNL index 11, 18)
    big = [i for i, d in enumerate(s.dnl) if abs(d) > 0.02]
    assert big == [i for i, d in enumerate(dnl_w) if abs(d) > 0.02] == [11, 18]
    assert all(s.dnl[i] > 0.04 for i in big)  # a long segment widens its steps
    i_inl = int(np.argmax(np.abs(s.inl)))
    assert i_inl == int(np.argmax(np.abs(inl_w)))
    assert np.sign(s.inl[i_inl]) == np.sign(inl_w[i_inl])
    assert s.dnl_peak == pytest.approx(max(abs(d) for d in dnl_w), abs=0.003)
    assert s.inl_peak == pytest.approx(max(abs(i) for i in inl_w), abs=0.003)
    # the reference ladder: no DNL or INL beyond rounding
    r = graded.static["tt"]
    assert r.dnl_peak < 1e-3 and r.inl_peak < 1e-3


@pytest.mark.parametrize("corner", CORNERS)
def test_resistance_and_power(graded, corner):
    s = graded.static[corner]
    c = spec.corner(corner)
    rows = {(r[0], r[1]): r[3] for r in graded}
    i = (s.v_refp - s.v_refn) / s.r_total
    assert s.i_ref == pytest.approx(i)
    assert s.i_refn == pytest.approx(-s.i_ref, rel=1e-5)  # refn sinks what refp delivers
    assert abs(s.i_vss) < 1e-9 * s.i_ref
    assert s.p_refs == pytest.approx(0.32 * s.i_ref, rel=1e-5)
    assert s.p_vdd == pytest.approx(c.vdd * s.i_ref, rel=1e-9)
    assert rows[("lad_power", corner)] == pytest.approx(s.p_vdd * 1e3)
    # the row is the supply's share, as the budget counts it: vdd x (fs_diff / 2) / R
    assert rows[("lad_power", corner)] == pytest.approx(c.vdd * 0.32 / s.r_total * 1e3, rel=1e-5)
    # the body's positive temperature coefficient: ss (85 C) above tt above ff (-40 C)
    r = {k: graded.static[k].r_total for k in CORNERS}
    assert r["ss"] > r["tt"] > r["ff"]
    assert rows[("lad_r", "tt")] == pytest.approx(r["tt"])
    assert rows[("lad_dnl", corner)] == pytest.approx(s.dnl_peak)
    assert rows[("lad_inl", corner)] == pytest.approx(s.inl_peak)


# ---------------------------------------------------------------- kickback
def test_kickback_matches_a_nodal_solution(graded):
    k = graded.kickback
    segs = segments(REF)
    rs = np.array([seg_r(L, m) for L, m in segs])
    rs *= k.r_total / rs.sum()  # the measured total, shared as the netlist's values share it
    G, Cm = nodal(rs, [seg_c_end(L, m) for L, m in segs], np.full(N_TAPS, k.c_total / N_TAPS))
    assert len(k.alphas) == lb.N_ALPHA
    assert k.alphas[0] == pytest.approx(0.01) and k.alphas[-1] == pytest.approx(100)
    for a, f, hs, hd in zip(k.alphas, k.freqs, k.h_se, k.h_diff):
        assert a == pytest.approx(math.pi * f * k.r_total * k.c_total)
        w = 2 * math.pi * f
        y = G + 1j * w * Cm
        # single-ended: every load to vin (1 V); differential: half to vinp (1), half to vinn (-1)
        v_se = np.linalg.solve(y, 1j * w * np.full(N_TAPS, k.c_total / N_TAPS))
        c_half = np.full(N_TAPS, k.c_total / (2 * N_TAPS))
        i_df = 1j * w * c_half * 1.0 + 1j * w * c_half * (-1.0)
        v_df = np.linalg.solve(y, i_df)
        assert abs(hs - v_se[15]) <= 0.01 * abs(v_se[15]), (a, hs, v_se[15])
        assert abs(hd - v_df[15]) <= 0.01 * abs(v_se[15]), (a, hd)


def test_kickback_single_ended_held_to_eq1_and_differential_far_below(graded):
    k = graded.kickback
    for a, se, e1, d in zip(k.alphas, k.se, k.eq1, k.diff):
        if a <= 0.1:
            assert se == pytest.approx(e1, rel=0.06), (a, se / e1)
        assert d < 1e-6 * se
    # at small alpha the 31 lumped loads give sum(min(k, 32 - k)) x 16 / 32 / 31 / 32 = 128 / 124
    # of the continuous string's pi f R C / 4
    assert k.se[0] / k.eq1[0] == pytest.approx(128 / 124, rel=0.01)
    # the table prints the ratio beside eq. 1 at every alpha, and the plot is a PNG
    rows = [ln for ln in k.table_path.read_text().splitlines()
            if ln.strip() and not ln.lstrip().startswith(("#", "alpha"))]
    assert len(rows) == len(k.alphas)
    ratio = [float(ln.split()[4]) for ln in rows]
    assert ratio == pytest.approx([s / e for s, e in zip(k.se, k.eq1)], abs=1e-4)
    assert k.plot_path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ---------------------------------------------------------------- settling
def settle_python(rs, c_ends, c_total, v_step, t_edge, times):
    """The same RC network in the time domain: C x' + G x = c_load dvin/dt, x the taps' change,
    exactly (matrix exponential) for a ramp of v_step over t_edge starting at t = 0."""
    G, Cm = nodal(rs, c_ends, np.full(N_TAPS, c_total / N_TAPS))
    A = -np.linalg.solve(Cm, G)
    b = np.linalg.solve(Cm, np.full(N_TAPS, c_total / N_TAPS) * v_step / t_edge)
    x1 = np.linalg.solve(A, (scipy.linalg.expm(A * t_edge) - np.eye(N_TAPS)) @ b)
    out = []
    for t in times:
        if t <= t_edge:
            out.append(np.linalg.solve(A, (scipy.linalg.expm(A * t) - np.eye(N_TAPS)) @ b))
        else:
            out.append(scipy.linalg.expm(A * (t - t_edge)) @ x1)
    return np.array(out)


@pytest.mark.parametrize("corner", CORNERS)
def test_settling_matches_a_time_domain_solution(graded, corner):
    s, st = graded.settling[corner], graded.static[corner]
    segs = segments(REF)
    # segment resistances from this corner's static taps
    v = np.concatenate([[st.v_refn], st.taps, [st.v_refp]])
    rs = st.r_total * np.diff(v) / (st.v_refp - st.v_refn)
    t_edge = spec.condition("t_edge")
    assert s.t_latch - s.t_start == pytest.approx(spec.period() / 2)
    dts = [0.1e-9, 0.3e-9, 0.5e-9, 1e-9, 1.5e-9, 2e-9, s.t_latch - s.t_start]
    want = settle_python(rs, [seg_c_end(L, m) for L, m in segs], s.c_total,
                         spec.condition("fs_diff") / 2, t_edge, dts)
    for dt, w in zip(dts, want):
        have = np.array([np.interp(s.t_start + dt, s.time, s.taps_se[:, j]) - s.taps_se[0, j]
                         for j in range(N_TAPS)])
        # 10 %, or 1e-12 V (the deck's vntol) for a tap that has all but settled
        assert np.all(np.abs(have - w) <= 0.10 * np.abs(w) + 1e-12), (dt, have[15], w[15])
    # the latch instant: .meas against Python's reading of the raw file, and the figure
    assert np.allclose(s.err_se, s.err_se_raw, rtol=1e-3, atol=1e-15)
    assert np.allclose(s.err_se, want[-1], rtol=0.10, atol=1e-12)
    assert s.worst_se_lsb == pytest.approx(np.max(np.abs(want[-1])) / spec.lsb(), rel=0.10)
    # the single-ended drive is the worst case; the differential one cancels at every tap
    assert s.worst_diff_lsb < 1e-3 * s.worst_se_lsb
    rows = {(r[0], r[1]): r[3] for r in graded}
    assert rows[("lad_settle", corner)] == pytest.approx(s.worst_se_lsb)


# ---------------------------------------------------------------- mismatch
def test_mismatch_is_reproducible_with_its_seed_and_differs_with_another(graded, kit_ok):
    m = graded.mismatch
    again = lb.mismatch(REF, "ladder", N_MC, SEED, OUT / "mc_again")
    other = lb.mismatch(REF, "ladder", N_MC, SEED + 1, OUT / "mc_other")
    assert again.taps == m.taps
    assert np.max(np.abs(np.array(other.taps) - np.array(m.taps))) > 1e-5
    for r in (m, again, other):
        assert r.seed_taken
        log = (r.rundir / "bench.log").read_text()
        assert f"RESULT seed {r.seed}" in log and "Cannot use" not in log
    # every draw differs from the others (mc_source before each op)
    assert len({tuple(t) for t in m.taps}) == N_MC


def test_mismatch_spread_is_the_kits_matching(graded):
    m = graded.mismatch
    vn, vp = lb._refs()[1], lb._refs()[0]
    rel = []
    for t in m.taps:
        seg = np.diff(np.concatenate([[vn], t, [vp]]))
        rel += list(seg / seg.mean() - 1)
    sigma = float(np.std(rel, ddof=1))
    # 3.55 % um / sqrt(W L) for each of the two parallel resistors, 1/sqrt(2) for the pair
    L, mult = segments(REF)[0]
    want = 0.0355 / math.sqrt(5.73 * L) / math.sqrt(mult)
    print(f"segment mismatch sigma {sigma * 100:.3f} %, the kit's matching {want * 100:.3f} %")
    assert want / 2 <= sigma <= 2 * want
    # the peaks, recomputed here from the draws' taps
    lsb = spec.lsb()
    for t, dp, ip in zip(m.taps, m.dnl_peak, m.inl_peak):
        _, dnl, inl = th_dnl_inl(t, lsb)
        assert dp == pytest.approx(max(abs(d) for d in dnl), abs=1e-4)
        assert ip == pytest.approx(max(abs(i) for i in inl), abs=1e-4)
    rows = {(r[0], r[1]): r[3] for r in graded}
    assert rows[("lad_mc_dnl", "tt")] == max(m.dnl_peak) > 0.003
    assert rows[("lad_mc_inl", "tt")] == max(m.inl_peak) > 0.003


# ---------------------------------------------------------------- decks and rows
def _deck_lib_temp(rundir):
    text = (rundir / "bench.cir").read_text()
    lib = re.findall(r"^\.lib\s+(\S+)\s+(\S+)\s*$", text, re.M)
    temp = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.M)
    assert (rundir / ".spiceinit").is_file()
    assert not re.search(r"^\.options?\s.*\bseed\b", text, re.M | re.I)
    return lib, [float(t) for t in temp]


@pytest.mark.parametrize("corner", CORNERS)
def test_each_deck_holds_its_corner(graded, corner):
    c = spec.corner(corner)
    for d in (graded.static[corner].rundir, graded.settling[corner].rundir):
        lib, temp = _deck_lib_temp(d)
        assert [s for _, s in lib] == [c.models] and temp == [c.temp], d
        assert lib[0][0] == str(kit.model_lib())
    lib, temp = _deck_lib_temp(graded.mismatch.rundir)
    assert [s for _, s in lib] == ["tt_mm"] and temp == [spec.corner("tt").temp]
    lib, temp = _deck_lib_temp(graded.kickback.rundir)
    assert [s for _, s in lib] == ["tt"] and temp == [spec.corner("tt").temp]


def test_a_deck_reruns_by_hand(graded, tmp_path):
    src = graded.static["tt"].rundir
    dst = tmp_path / "static_tt"
    shutil.copytree(src, dst)
    subprocess.run(["ngspice", "-b", "bench.cir"], cwd=dst, stdout=open(dst / "rerun.log", "w"),
                   stderr=subprocess.STDOUT, check=True)
    first = sim.parse_results((src / "bench.log").read_text())
    again = sim.parse_results((dst / "rerun.log").read_text())
    assert again == first and len(first) == 3 + N_TAPS


def test_grade_rows(graded):
    ids = [(r[0], r[1]) for r in graded]
    want = [("lad_r", "tt")] + [(i, c) for c in CORNERS for i in ("lad_dnl", "lad_inl")] + \
        [("lad_mc_dnl", "tt"), ("lad_mc_inl", "tt")] + [("lad_settle", c) for c in CORNERS] + \
        [("lad_power", c) for c in CORNERS]
    assert sorted(ids) == sorted(want) and len(ids) == len(set(ids))
    assert all(r[2] == "sch" and isinstance(r[4], str) and r[4] for r in graded)
    assert all(math.isfinite(r[3]) for r in graded)
    assert str(graded.kickback.table_path) in dict(((r[0], r[4]) for r in graded))["lad_r"]
    # the budget's ladder at tt: its power within 5 % of the measured one's at the budget's R
    q = lb._budget()
    p_b = q["ladder_power"].value * q["ladder_r"].value / graded.static["tt"].r_total
    assert dict(((r[0], r[3]) for r in graded if r[1] == "tt"))["lad_power"] == pytest.approx(p_b, rel=1e-3)


# ---------------------------------------------------------------- errors
def _one_line_error(fn, *a, match):
    with pytest.raises(LvfError, match=match) as e:
        fn(*a)
    assert "\n" not in str(e.value)


def test_errors_are_one_line(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt notladder a b\n"
                     "XR1 a b 0 sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2\n.ends\n")
    _one_line_error(lb.static, other, "ladder", "tt", tmp_path / "a", match="no subckt ladder")
    _one_line_error(lb.static, tmp_path / "missing.spice", "ladder", "tt", tmp_path / "b", match="not found")
    _one_line_error(lb.mismatch, REF, "ladder", 1, 11, tmp_path / "c", match="at least 2 draws")
    _one_line_error(lb.grade, REF, "ladder", ["tt"], 1, 11, tmp_path / "d", match="at least 2 draws")
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(REF.read_text().replace(".subckt ladder refp refn", ".subckt ladder refn refp"))
    _one_line_error(lb.kickback, swapped, "ladder", C_TOTAL, tmp_path / "e", match="in order")
    _one_line_error(lb.settling, REF, "ladder", "xx", C_TOTAL, tmp_path / "f", match="unknown corner")
    assert not any((tmp_path / d).exists() for d in "abcdef")  # refused before any run
    inside = tmp_path / "g"
    inside.mkdir()
    shutil.copy(REF, inside / "ladder.spice")
    _one_line_error(lb.static, inside / "ladder.spice", "ladder", "tt", inside, match="lies in the run folder")
    assert (inside / "ladder.spice").is_file()  # the folder was not emptied


def test_planted_tap_short_fails_dnl(kit_ok):
    """The brief's fault: tap t16 shorted to its neighbour t17 (segment R17 bypassed). The two codes
    whose threshold step holds segment 17 lose half their width: DNL = 0.5 x 32/31 - 1 at codes 15 and
    16 (computed here from the 31 remaining equal segments), and the ladder's DNL row fails."""
    text = REF.read_text()
    shorted = re.sub(r"(?im)^\.ends", "Rshort t16 t17 1m\n.ends", text, count=1)
    assert shorted != text
    net = OUT / "tap_short" / "ladder_tap_short.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(shorted)
    s = lb.static(net, "ladder", "tt", OUT / "tap_short" / "static_tt")
    seg = 1 / 31  # of the ladder's span, each remaining segment
    want = {k: (seg * (k + 1 != 17) + seg * (32 - k != 17)) * 16 - 1 for k in range(1, 31)}
    for k, d in zip(range(1, 31), s.dnl):
        assert d == pytest.approx(want[k], abs=2e-3), (k, d, want[k])
    assert min(s.dnl) == pytest.approx(0.5 * 32 / 31 - 1, abs=2e-3)
    assert not spec.row("lad_dnl").passes(s.dnl_peak)
