"""The project's layout check of matched pairs: no kit deck checks matching, and DRC and LVS stay clean
on a common-centroid pair broken into a plain one, so this check is the only gate that sees it.

What is matched comes from the schematic: a device marked `match=<group>` (an xschem attribute,
which the netlist ignores) belongs to the pair <group>, which must hold exactly two devices (A and
B); where one side of a pair is several devices (a load of two resistors in series), each is marked
`match=<group>:a` or `match=<group>:b`. A device marked `dummy=<group>` is one of that pair's
dummies. Where their units lie comes from the layout alone: KLayout's netlist extraction
(klayout.db.LayoutToNetlist, the sky130 layers of lvf.layout.tech) finds every gate (one device per
finger: poly over diffusion), its gate net and the nets of the diffusion strips on its two sides
(probed beside the gate), and every res_high_po bar (poly under the poly resistor marker, one unit
per bar) with the nets of its two heads, named by the layout's labels. A finger is a schematic
device's when its kind (n or p), gate net and its two strips' nets are that device's (gate, drain
and source, either way round); a bar is a resistor's when its heads' nets are the resistor's two
ends. Devices with the same kind and nets (dummies) cannot be told apart and are taken as one.
Nothing is read from the layout generator's own records, so the check runs on a layout a student
brings (`--gds`) as on ours.

For every marked pair (A and B each one device or a side of several):

- units: every device has its schematic nf of fingers (a resistor one bar), and A as many as B;
- centroid: the gates' centroids of A and B coincide: n |centroid(A) - centroid(B)| < one grid step
  in x and in y (n fingers each), so one finger moved by one grid step fails;
- orientation: as many of A's fingers as of B's have their drain on the right (a bar: its first node
  at its right or top end);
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
    kind: str  # 'n' or 'p', or 'r' for a resistor bar
    x: int  # gate (bar body) centre, dbu
    y: int
    length: int  # gate length along x (a bar: its body's extent along x), dbu
    gate: str  # a bar: ''
    left: str  # the net of the diffusion strip left of the gate (a bar: its left or bottom head)
    right: str


@dataclass
class Pair:
    group: str
    a: str  # the schematic's device names as the netlist writes them (XM1; a side: XRP1+XRP2)
    b: str
    dummies: tuple
    problems: list = field(default_factory=list)
    a_devs: tuple = ()
    b_devs: tuple = ()

    @property
    def ok(self) -> bool:
        return not self.problems


def marks(sch) -> dict:
    """{group: (A, B, (dummies...))} from the `match=` and `dummy=` attributes of the schematic's
    devices (names as the netlist writes them: spiceprefix + name); A and B are tuples of devices.
    LvfError when a group marked `match=<group>` does not hold exactly two devices, when a group marked
    by sides (`match=<group>:a`, `:b`) lacks a side or mixes both forms."""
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
    out, sided = {}, {}
    for g, devs in groups.items():
        name, _, side = g.partition(":")
        if side:
            if side not in ("a", "b"):
                raise LvfError(f"{sch}: match={g}: a side is :a or :b")
            sided.setdefault(name, {}).setdefault(side, []).extend(devs)
            continue
        if len(devs) != 2:
            raise LvfError(f"{sch}: the matched pair {g!r} marks {len(devs)} devices ({', '.join(devs)}); a pair is two")
        out[g] = ((devs[0],), (devs[1],), tuple(dummies.get(g, ())))
    for name, sides in sided.items():
        if name in out:
            raise LvfError(f"{sch}: the matched pair {name!r} is marked both by sides and without")
        if set(sides) != {"a", "b"}:
            raise LvfError(f"{sch}: the matched pair {name!r} has only side {''.join(sides)}; it needs :a and :b")
        out[name] = (tuple(sides["a"]), tuple(sides["b"]), tuple(dummies.get(name, ())))
    groups = {**groups, **{n: () for n in sided}}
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
    # a student's stream may be hierarchical: the devices of every subcell, placed, in one flat cell
    top.flatten(True)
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
    # resistor bars: each body (poly under the resistor marker) with the nets of the heads beyond its ends
    bodies = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS["poly"]))) & \
        kdb.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS["polyres"])))
    reach = tech.dbu(0.05)
    for poly_ in bodies.merged().each():
        b = poly_.bbox()
        xc, yc = (b.left + b.right) // 2, (b.bottom + b.top) // 2
        if b.height() >= b.width():
            ends = (net_at(poly, xc, b.bottom - reach), net_at(poly, xc, b.top + reach))
        else:
            ends = (net_at(poly, b.left - reach, yc), net_at(poly, b.right + reach, yc))
        out.append(Finger("r", xc, yc, b.width(), "", *ends))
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
    if netlist.res_width(model) is not None:
        return "r"
    return None


def _terminals(d):
    """(kind, gate net, {the two ends}) of a schematic device: a MOS's gate, drain and source; a
    resistor's '' and its two ends."""
    k = _kind(d.model)
    if k == "r":
        return k, "", {d.nodes[0].lower(), d.nodes[1].lower()}
    return k, d.nodes[1].lower(), {d.nodes[0].lower(), d.nodes[2].lower()}


def assign(fings, sub) -> dict:
    """{finger index: schematic device name} for the fingers (and bars) whose kind, gate net and
    strips' (heads') nets are a schematic device's (drain and source either way round). Devices that
    agree in all of these (dummies on one net) cannot be told apart: the first of them is named."""
    devs = [(d.name, *_terminals(d)) for d in sub.devices if _kind(d.model)]
    out = {}
    for i, f in enumerate(fings):
        if f.gate is None or f.left is None or f.right is None:
            continue
        hits = [n for n, k, g, sd in devs if k == f.kind and g == f.gate.lower() and sd == {f.left.lower(), f.right.lower()}]
        if hits:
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
            # fingers touch through a shared strip; resistor bars side by side, each on its own heads
            if gap <= TOUCH and (fa.right == fb.left or fa.kind == "r"):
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
    first = {d.name: d.nodes[0].lower() for d in sub.devices}
    fings = fingers(gds, top)
    who = assign(fings, sub)
    runs = _rows(fings)
    place = {i: (r, k) for r in range(len(runs)) for k, i in enumerate(runs[r])}
    grid = tech.GRID
    out = []
    for g, (a_devs, b_devs, dummies) in sorted(pairs.items()):
        p = Pair(g, "+".join(a_devs), "+".join(b_devs), dummies, a_devs=a_devs, b_devs=b_devs)
        out.append(p)
        for n in a_devs + b_devs + dummies:
            if n not in nf:
                p.problems.append(f"{n} is not a device of subckt {cell}")
        if p.problems:
            continue
        for n in a_devs + b_devs:
            got = sum(1 for d in who.values() if d == n)
            if got != nf[n]:
                what = "bars" if _kind(sub.device(n).model) == "r" else "fingers"
                p.problems.append(f"{n}: {got} {what} found in the layout, the schematic has nf={nf[n]}")
        if p.problems:
            continue
        sides = {"a": set(a_devs), "b": set(b_devs)}
        units = {s_: [i for i, d in sorted(who.items()) if d in devs] for s_, devs in sides.items()}
        if len(units["a"]) != len(units["b"]):
            p.problems.append(f"units: {p.a} has {len(units['a'])}, {p.b} {len(units['b'])}")
            continue
        k = len(units["a"])
        for axis in ("x", "y"):
            sa = sum(getattr(fings[i], axis) for i in units["a"])
            sb = sum(getattr(fings[i], axis) for i in units["b"])
            if abs(sa - sb) >= grid:
                p.problems.append(f"centroids apart in {axis}: {tech.um(abs(sa - sb)) / k * 1e3:.2f} nm "
                                  f"(n |dc| = {tech.um(abs(sa - sb)) * 1e3:.0f} nm, one grid step is {tech.um(grid) * 1e3:g} nm)")

        def drain_right(i):
            return (fings[i].right or "").lower() == first[who[i]]

        ra = sum(drain_right(i) for i in units["a"])
        rb = sum(drain_right(i) for i in units["b"])
        if ra != rb:
            p.problems.append(f"orientation: {ra} of {p.a}'s units have the drain (first node) on the right, "
                              f"{rb} of {p.b}'s")

        def kind_of(i, me, other):
            if i is None:
                return "none"
            d = who.get(i)
            return "self" if d in sides[me] else "partner" if d in sides[other] else \
                "dummy" if d in dummies else "other"

        def neighbours(me, other):
            c = Counter()
            for i in units[me]:
                r, j = place[i]
                left = runs[r][j - 1] if j > 0 else None
                right = runs[r][j + 1] if j + 1 < len(runs[r]) else None
                c[tuple(sorted((kind_of(left, me, other), kind_of(right, me, other))))] += 1
            return c

        if neighbours("a", "b") != neighbours("b", "a"):
            p.problems.append(f"neighbours differ: {p.a} {dict(neighbours('a', 'b'))}, {p.b} {dict(neighbours('b', 'a'))}")
        for r in sorted({place[i][0] for i in units["a"] + units["b"]}):
            run = runs[r]
            ends = [who.get(run[0]), who.get(run[-1])]
            if not all(e in dummies for e in ends):
                f = fings[run[0]]
                p.problems.append(f"the row of {p.a}/{p.b} at y = {tech.um(f.y):.3f} um ends in "
                                  f"{ends[0] or 'an unknown unit'} and {ends[1] or 'an unknown unit'}, "
                                  f"not in dummies of {g}")
    return out


def summary(pairs) -> str:
    """One line per pair: 'in (XM1, XM2): matched' or its problems."""
    return "\n".join(f"{p.group} ({p.a}, {p.b}): " + ("matched" if p.ok else "; ".join(p.problems)) for p in pairs)
