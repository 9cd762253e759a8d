"""Read a rendered bench deck back, independently of the templates that wrote it, and hold what it
simulates against the corner and conditions tables: models, supply, temperature, clock, stimuli, load."""
import re
from pathlib import Path

import numpy as np

from lvf import kit, spec


def _num(s):
    return float(s)


def facts(text):
    """What a deck sets up: .lib path and section, .include files, .temp, sources and capacitors."""
    out = {"lib": re.findall(r"^\.lib\s+(\S+)\s+(\S+)\s*$", text, re.M),
           "include": re.findall(r"^\.include\s+(\S+)\s*$", text, re.M),
           "temp": [float(v) for v in re.findall(r"^\.temp\s+(\S+)\s*$", text, re.M)],
           "v": {}, "c": {}, "x": []}
    for ln in text.splitlines():
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0][0].upper()
        if head == "V":
            out["v"][tok[0].lower()] = (tok[1], tok[2], " ".join(tok[3:]))
        elif head == "C":
            out["c"][tok[0].lower()] = (tok[1], tok[2], float(tok[3]))
        elif head == "X":
            out["x"].append(tok)
    return out


def _args(src, fn):
    m = re.fullmatch(rf"(?:dc\s+)?{fn}\((.*)\)", src.strip(), re.I)
    assert m, f"not a {fn}() source: {src}"
    return [float(v) for v in m.group(1).split()]


def pwl_at(src, t):
    a = _args(src, "pwl")
    ts, vs = np.array(a[0::2]), np.array(a[1::2])
    return float(np.interp(t, ts, vs))


def check_corner(text, corner, mc=False):
    """The deck simulates the corner: the kit's model library at the corner's section (its mismatch
    section for a Monte Carlo), its temperature, its supply, and a full-swing clock at f_clk."""
    c = spec.corner(corner)
    f = facts(text)
    assert f["lib"] == [(str(kit.model_lib()), c.mc_models if mc else c.models)], f["lib"]
    assert f["temp"] == [c.temp], f["temp"]
    vdd = [v for k, v in f["v"].items() if k == "vdd"]
    assert len(vdd) == 1 and float(vdd[0][2]) == c.vdd and vdd[0][1] in ("0", "gnd"), vdd
    period, edge = spec.period(), spec.condition("t_edge")
    clk = _args(f["v"]["vclk"][2], "pulse")
    clkb = _args(f["v"]["vclkb"][2], "pulse")
    assert clk[:2] == [0.0, c.vdd] and clkb[:2] == [c.vdd, 0.0], (clk, clkb)
    for p in (clk, clkb):
        assert p[6] == period and p[3] == edge and p[4] == edge and p[2] == period / 2
    return f


def check_decisions_stimuli(text):
    """The inputs of each period against the conditions: common mode vcm_cmp, half-LSB decisions of both
    signs (8 of each at least), the large recovery overdrive, a half-LSB decision of the other sign after
    each large one; the load c_out on both outputs. Returns the differential input of each period (V)."""
    f = facts(text)
    T = spec.period()
    lsb = spec.lsb()
    half, large = spec.condition("overdrive_lsb") * lsb, spec.condition("overdrive_recovery_lsb") * lsb
    n = int(round(max(_args(f["v"]["vinp"][2], "pwl")[0::2]) / T)) + 1
    vd, cm = [], []
    for k in range(n):
        ts = (k + 1) * T - 0.1e-9  # where the decision of period k is read
        p, m = pwl_at(f["v"]["vinp"][2], ts), pwl_at(f["v"]["vinn"][2], ts)
        vd.append(p - m)
        cm.append((p + m) / 2)
    assert np.allclose(cm, spec.condition("vcm_cmp"), atol=1e-9), cm
    mags = sorted({round(abs(v), 9) for v in vd})
    assert mags == sorted({round(half, 9), round(large, 9)}), mags
    halves = [v for v in vd[1:] if abs(abs(v) - half) < 1e-9]
    assert sum(v > 0 for v in halves) >= 8 and sum(v < 0 for v in halves) >= 8
    for a, b in zip(vd, vd[1:]):
        if abs(abs(a) - large) < 1e-9:
            assert abs(abs(b) - half) < 1e-9 and a * b < 0, (a, b)
    loads = sorted(v[2] for v in f["c"].values())
    assert loads == [spec.condition("c_out")] * 2, loads
    return vd


def check_offset_stimuli(text):
    f = facts(text)
    assert float(f["v"]["vcm"][2]) == spec.condition("vcm_cmp")
    assert sorted(v[2] for v in f["c"].values()) == [spec.condition("c_out")] * 2


def included_netlist(text):
    """The DUT netlist a deck includes (the last .include)."""
    return Path(facts(text)["include"][-1])
