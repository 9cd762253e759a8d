"""The project's layout check of matched pairs: no kit deck checks matching, and DRC and LVS stay clean
on a common-centroid pair broken into a plain one, so this check is the only gate that sees it.

What is matched comes from the schematic: a device marked `match=<group>` (an xschem attribute,
which the netlist ignores) belongs to the pair <group>, which must hold exactly two devices (A and
B); a device marked `dummy=<group>` is one of that pair's dummies. Where their fingers lie comes
from the layout alone: KLayout's netlist extraction (klayout.db.LayoutToNetlist, the sky130 layers
of lvf.layout.tech) finds every gate (one device per finger: poly over diffusion), its gate net and
the nets of the diffusion strips on its two sides (probed beside the gate), named by the layout's
labels. A finger is a schematic device's when its kind (n or p), gate net and its two strips'
nets are that device's (gate, drain and source, either way round). Nothing is read from the layout
generator's own records, so the check runs on a layout a student brings (`--gds`) as on ours.

For every marked pair:

- units: A and B have the same number of fingers, each its schematic nf;
- centroid: the gates' centroids of A and B coincide: n |centroid(A) - centroid(B)| < one grid step
  in x and in y (n fingers each), so one finger moved by one grid step fails;
- orientation: as many of A's fingers as of B's have their drain on the right;
- neighbours: the fingers beside A's fingers (A itself, B, a dummy, another device, nothing) are, as
  a multiset, those beside B's, with A and B swapped;
- dummies: the run of touching fingers that holds the pair's fingers in each row ends in one of
  the pair's dummies on both sides.

Every coordinate is in database units (1 nm); the grid is lvf.layout.tech.GRID.
"""
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import tech
from .. import netlist
from ..errors import LvfError

N_MODELS = ("sky130_fd_pr__nfet_01v8_lvt",)
P_MODELS = ("sky130_fd_pr__pfet_01v8_lvt",)
# two fingers touch when the gap between their gates is at most this (a shared diffusion strip)
TOUCH = tech.dbu(1.0)
_MARK = re.compile(r"^(match|dummy)=(\S+)$")


@dataclass(frozen=True)
class Finger:
    kind: str  # 'n' or 'p'
    x: int  # gate centre, dbu
    y: int
    length: int  # gate length along x (dbu)
    gate: str
    left: str  # the net of the diffusion strip left of the gate
    right: str


@dataclass
class Pair:
    group: str
    a: str  # the schematic's device names as the netlist writes them (XM1)
    b: str
    dummies: tuple
    problems: list = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.problems


def marks(sch) -> dict:
    """{group: (A, B, (dummies...))} from the `match=` and `dummy=` attributes of the schematic's
    devices (names as the netlist writes them: spiceprefix + name). LvfError when a group does not
    hold exactly two matched devices."""
    text = Path(sch).read_text(errors="replace")
    groups, dummies = {}, {}
    for m in re.finditer(r"^C \{[^}]*\} [-\d.]+ [-\d.]+ \d+ \d+ \{(.*?)\}\s*$", text, re.M | re.S):
        attrs = {}
        for ln in m.group(1).splitlines():
            k, _, v = ln.strip().partition("=")
            attrs[k] = v
        name = attrs.get("spiceprefix", "") + attrs.get("name", "")
        for k in ("match", "dummy"):
            if k in attrs:
                (groups if k == "match" else dummies).setdefault(attrs[k], []).append(name)
    out = {}
    for g, devs in groups.items():
        if len(devs) != 2:
            raise LvfError(f"{sch}: the matched pair {g!r} marks {len(devs)} devices ({', '.join(devs)}); a pair is two")
        out[g] = (devs[0], devs[1], tuple(dummies.get(g, ())))
    stray = sorted(set(dummies) - set(groups))
    if stray:
        raise LvfError(f"{sch}: dummies marked for {', '.join(stray)}, which no matched pair names")
    return out


def fingers(gds, cell=None) -> list:
    """Every gate of the layout's top cell (or `cell`) as a Finger, from KLayout's extraction."""
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise LvfError(f"{gds}: not a readable layout ({str(e).splitlines()[0]})") from None
    top = ly.cell(cell) if cell else ly.top_cell()
    if top is None:
        raise LvfError(f"{gds}: no cell {cell!r}")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    L = {k: l2n.make_layer(ly.layer(*v), k) for k, v in tech.LAYERS.items()}
    # a poly resistor's body (under the poly resistor marker) is a device, not a wire: without it the
    # resistors' heads are nets of their own, as Magic extracts them
    diff, poly = L["diff"], L["poly"] - L["polyres"]
    gate = diff & poly
    ngate, pgate = gate & L["nsdm"], gate & L["psdm"]
    nsd, psd = (diff & L["nsdm"]) - poly, (diff & L["psdm"]) - poly
    for name, r in (("ngate", ngate), ("pgate", pgate), ("nsd", nsd), ("psd", psd)):
        l2n.register(r, name)
    sub = l2n.make_layer(ly.layer(235, 4), "substrate")  # an empty layer: the n devices' bulk terminal
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("N"), {"SD": nsd, "G": ngate, "P": poly, "W": sub})
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("P"), {"SD": psd, "G": pgate, "P": poly, "W": L["nwell"]})
    for a in (nsd, psd, poly, L["tap"]):
        l2n.connect(a, L["licon"])
    stack = ["licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]
    for a, b in zip(stack, stack[1:]):
        l2n.connect(L[a], L[b])
    for r in (nsd, psd, poly, sub, L["nwell"], L["tap"]) + tuple(L[k] for k in stack):
        l2n.connect(r)
    for k in tech.PIN:
        for spec_ in (tech.PIN[k], tech.LABEL[k]):
            t = l2n.make_text_layer(ly.layer(*spec_), f"t{spec_[0]}_{spec_[1]}")
            l2n.connect(L[k], t)
    l2n.extract_netlist()
    dbu = ly.dbu

    def net_at(layer, x, y):
        n = l2n.probe_net(layer, kdb.DPoint(x * dbu, y * dbu))
        return None if n is None else n.expanded_name()

    out = []
    c = l2n.netlist().circuit_by_name(top.name)
    for d in c.each_device():
        kind = "n" if d.device_class().name == "N" else "p"
        g = d.net_for_terminal(d.device_class().terminal_id("G"))
        t = d.trans.disp
        x, y = round(t.x / dbu), round(t.y / dbu)
        length = tech.dbu(round(d.parameter("L"), 3))  # um
        sd = nsd if kind == "n" else psd
        step = length // 2 + tech.dbu(0.05)
        out.append(Finger(kind, x, y, length, g.expanded_name() if g else None,
                          net_at(sd, x - step, y), net_at(sd, x + step, y)))
    return out


def _kind(model):
    if model in N_MODELS:
        return "n"
    if model in P_MODELS:
        return "p"
    return None


def assign(fings, sub) -> dict:
    """{finger index: schematic device name} for the fingers whose kind, gate net and strips' nets
    are exactly one schematic device's (drain and source either way round)."""
    devs = [(d.name, _kind(d.model), d.nodes[1].lower(), {d.nodes[0].lower(), d.nodes[2].lower()})
            for d in sub.devices if _kind(d.model)]
    out = {}
    for i, f in enumerate(fings):
        if f.gate is None or f.left is None or f.right is None:
            continue
        hits = [n for n, k, g, sd in devs if k == f.kind and g == f.gate.lower() and sd == {f.left.lower(), f.right.lower()}]
        if len(hits) == 1:
            out[i] = hits[0]
    return out


def _rows(fings):
    """Runs of touching fingers: lists of finger indices, left to right, one list per run."""
    by_y = {}
    for i, f in enumerate(fings):
        by_y.setdefault((f.kind, f.y), []).append(i)
    runs = []
    for idx in by_y.values():
        idx.sort(key=lambda i: fings[i].x)
        run = [idx[0]]
        for a, b in zip(idx, idx[1:]):
            fa, fb = fings[a], fings[b]
            gap = (fb.x - fb.length // 2) - (fa.x + fa.length // 2)
            if gap <= TOUCH and fa.right == fb.left:
                run.append(b)
            else:
                runs.append(run)
                run = [b]
        runs.append(run)
    return runs


def check(gds, sch, netlist_path, cell, top=None) -> list:
    """Every marked pair of the schematic `sch` (netlist `netlist_path`, subckt `cell`) checked on the
    layout `gds`: a list of Pair, each with its problems (an empty list: matched)."""
    pairs = marks(sch)
    if not pairs:
        raise LvfError(f"{sch}: no device is marked match=<pair>; nothing to check")
    sub = netlist.read_subckt(netlist_path, cell)
    nf = {d.name: d.nf for d in sub.devices}
    fings = fingers(gds, top)
    who = assign(fings, sub)
    runs = _rows(fings)
    place = {i: (r, k) for r in range(len(runs)) for k, i in enumerate(runs[r])}
    grid = tech.GRID
    out = []
    for g, (a, b, dummies) in sorted(pairs.items()):
        p = Pair(g, a, b, dummies)
        out.append(p)
        for n in (a, b) + dummies:
            if n not in nf:
                p.problems.append(f"{n} is not a device of subckt {cell}")
        if p.problems:
            continue
        units = {n: [i for i, d in who.items() if d == n] for n in (a, b)}
        for n in (a, b):
            if len(units[n]) != nf[n]:
                p.problems.append(f"{n}: {len(units[n])} fingers found in the layout, the schematic has nf={nf[n]}")
        if p.problems:
            continue
        k = len(units[a])
        for axis in ("x", "y"):
            sa = sum(getattr(fings[i], axis) for i in units[a])
            sb = sum(getattr(fings[i], axis) for i in units[b])
            if abs(sa - sb) >= grid:
                p.problems.append(f"centroids apart in {axis}: {tech.um(abs(sa - sb)) / k * 1e3:.2f} nm "
                                  f"(n |dc| = {tech.um(abs(sa - sb)) * 1e3:.0f} nm, one grid step is {tech.um(grid) * 1e3:g} nm)")

        def drain_right(i, n):
            drain = next(d for d in sub.devices if d.name == n).nodes[0].lower()
            return (fings[i].right or "").lower() == drain

        ra = sum(drain_right(i, a) for i in units[a])
        rb = sum(drain_right(i, b) for i in units[b])
        if ra != rb:
            p.problems.append(f"orientation: {ra} of {a}'s fingers have the drain on the right, {rb} of {b}'s")

        def kind_of(i, me, other):
            if i is None:
                return "none"
            d = who.get(i)
            return "self" if d == me else "partner" if d == other else "dummy" if d in dummies else "other"

        def neighbours(me, other):
            c = Counter()
            for i in units[me]:
                r, j = place[i]
                left = runs[r][j - 1] if j > 0 else None
                right = runs[r][j + 1] if j + 1 < len(runs[r]) else None
                c[tuple(sorted((kind_of(left, me, other), kind_of(right, me, other))))] += 1
            return c

        if neighbours(a, b) != neighbours(b, a):
            p.problems.append(f"neighbours differ: {a} {dict(neighbours(a, b))}, {b} {dict(neighbours(b, a))}")
        for r in sorted({place[i][0] for i in units[a] + units[b]}):
            run = runs[r]
            ends = [who.get(run[0]), who.get(run[-1])]
            if not all(e in dummies for e in ends):
                f = fings[run[0]]
                p.problems.append(f"the row of {a}/{b} at y = {tech.um(f.y):.3f} um ends in {ends[0] or 'an unknown finger'} "
                                  f"and {ends[1] or 'an unknown finger'}, not in dummies of {g}")
    return out


def summary(pairs) -> str:
    """One line per pair: 'in (XM1, XM2): matched' or its problems."""
    return "\n".join(f"{p.group} ({p.a}, {p.b}): " + ("matched" if p.ok else "; ".join(p.problems)) for p in pairs)
