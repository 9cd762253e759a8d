"""Layout generator of the comparator cell (lvf/cells/comparator.spice), drawn with the project's primitives.

Every device's W, L and nf come from the schematic subckt; the generator refuses a netlist whose ports,
device set or connectivity differ from the comparator's (internal nets may carry other names), a mirrored
pair of unequal sizes, and finger counts the routing below does not support. Nothing is clamped.

Symmetry. Everything that touches x1, x2, outp or outn is mirror-symmetric about the cell's vertical axis
x = 0 (x1 side left, x2 side right): the pairs, their wiring, the clock (on the axis), the vss shields,
the nwell, the n-tap and the vdd pads. XM6 and XM7 straddle the axis. What cannot be mirrored (the input
tail XM3 with the clkb pin, the bias column XMB/XMR, the ends of the tail tracks) sits in row A and at
the right end, behind the tail tracks and a vss vertical. The one non-mirrored piece of x1/x2 wiring is
the crossing of the cross-coupling (below); its residual clock imbalance is trimmed (CLK_COMP).

Floorplan (y up)::

    vdd rail (met1 over a symmetric n-tap strip); clk, outp, outn leave through the top edge on met2
    PMOS row   XI1P | XL1 | XM7 | XL2 | XI2P  ... XMR      XM7's gate on top: clk pad on the axis
    channel BP XI1N / XI2N hang under XI1P / XI2P (one gate contact shared per inverter)
               vss track (load gates, inverter sources); x1 | x2 tracks; the X crossing;
               cross-coupling branches to the latch gates
    row B      XM1 | XM4 | XM6 | XM5 | XM2               XM4/5/6 gates on top, XM1/2 gates below
    channel AB tb (latch sources, met1 over their strips), ta, tb, tailt, taill; inp/inn at XM1/XM2
    row A      XM3 | XM0 | XM8 | XM9 | XMB               gates below on the nbias li1 line
    vss rail (met1 over the p-tap strip); clkb leaves through the bottom edge on met2

x1 / x2 (kept short; no wide metal over the nodes): each node is one met1 track in channel BP with the
input pair's joined drains (one met1 strap), the latch drain (a met1.1 strap over its gate bar), the load
drain (strap; XM7's drain joins it by a li1 jumper at the PMOS row, so x1 and x2 have no long parallel
stubs under XM7) and the inverter gate. Cross-coupling: an X of two 45-degree met1 diagonals centred on
the axis (x1 from -XA down to +XA, x2 mirrored), then met1 branches to the far latch gate's stub; over the
middle of the X (|x| < XT) x2 hops onto met2, and x1 carries dummy via stacks at the mirror points of
x2's vias, so the nets differ only in that stretch's layer. The X keeps x1 and x2 apart (x1<->x2
coupling below 0.5 fF). clk: a pad on XM7's gate on the axis, XM7's gate poly continued straight down
the axis to XM6's gate bar (narrowed under the crossing). Mirrored vss verticals outside the inverters
run from the vss rail up to the n-tap (shields between outp/outn and the bias column).

Pins: all eight on the met2 pin datatype (69/16), labelled in schematic port order vdd vss clk clkb inp
inn outp outn. Magic orders a subckt's ports layer by layer and, within a layer, in label order, so one pin
layer keeps the schematic order. vdd / vss: met1->met2 via pads on their full-width met1 rails (top /
bottom; vdd's pad has an unlabelled mirror twin); clk, outp, outn: met2 verticals ending at the top edge;
clkb: a met2 vertical ending at the bottom edge; inp, inn: met1 tracks with a met2 pad at the left / right
edge. Internal nets carry text-only labels (li1/met1 datatype 5: nbias, tailt, ta, taill, tb, x1, x2), so
the extracted netlist uses the schematic's names.

Planted faults (``fault=``), each leaving the rest DRC-clean:
``'poly_spacing'`` XM0's gate poly bar extended towards XM8's, 0.18 um apart (poly.2; same net, LVS-clean);
``'short'`` a met1 bridge joining the x1 and x2 tracks over the crossing, at XM7;
``'open'`` the latch's tb track cut between the sources of XM4 and the rest of tb;
``'reset_open'`` XM7's source and drain left unconnected (no li1 jumpers to x1 and x2).
"""
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import prims, tech
from ..errors import LvfError

CELL = "comparator"
PORTS = ["vdd", "vss", "clk", "clkb", "inp", "inn", "outp", "outn"]
FAULTS = (None, "poly_spacing", "short", "open", "reset_open")
INTERNAL_NETS = ["nbias", "tailt", "ta", "taill", "tb", "x1", "x2"]

# device -> (kind, (d, g, s, b)) of the schematic's topology
TOPOLOGY = {
    "XMR": ("pfet", ("nbias", "vss", "vdd", "vdd")),
    "XMB": ("nfet", ("nbias", "nbias", "vss", "vss")),
    "XM0": ("nfet", ("tailt", "nbias", "vss", "vss")),
    "XM3": ("nfet", ("ta", "clkb", "tailt", "vss")),
    "XM1": ("nfet", ("x1", "inp", "ta", "vss")),
    "XM2": ("nfet", ("x2", "inn", "ta", "vss")),
    "XM8": ("nfet", ("taill", "nbias", "vss", "vss")),
    "XM6": ("nfet", ("tb", "clk", "taill", "vss")),
    "XM9": ("nfet", ("tb", "nbias", "vss", "vss")),
    "XM4": ("nfet", ("x1", "x2", "tb", "vss")),
    "XM5": ("nfet", ("x2", "x1", "tb", "vss")),
    "XL1": ("pfet", ("x1", "vss", "vdd", "vdd")),
    "XL2": ("pfet", ("x2", "vss", "vdd", "vdd")),
    "XM7": ("pfet", ("x1", "clk", "x2", "vdd")),
    "XI1N": ("nfet", ("outp", "x1", "vss", "vss")),
    "XI1P": ("pfet", ("outp", "x1", "vdd", "vdd")),
    "XI2N": ("nfet", ("outn", "x2", "vss", "vss")),
    "XI2P": ("pfet", ("outn", "x2", "vdd", "vdd")),
}
# mirrored pairs: (x1 side, left; x2 side, right)
PAIRS = [("XM1", "XM2"), ("XM4", "XM5"), ("XL1", "XL2"), ("XI1N", "XI2N"), ("XI1P", "XI2P")]
# devices drawn centred on the axis
CENTRED = ("XM6", "XM7")
# the routing draws these as one finger (one source, one drain strip)
SINGLE_FINGER = ("XMR", "XMB", "XM3", "XM7", "XL1", "XL2", "XI1N", "XI1P", "XI2N", "XI2P")
# outer strips must be sources (ta / tb / taill) on both ends
EVEN_FINGERS = ("XM1", "XM2", "XM4", "XM5", "XM6")

# ------------------------------------------------------------------ geometry constants (dbu)
D = tech.dbu
MC = tech.rule("ct.1")               # mcon 0.17
TRK = MC + 2 * tech.rule("met1.4")   # met1 track height 0.23 (mcon + 0.03 on both long sides)
M1S = tech.rule("met1.2")            # 0.14
M2S = tech.rule("met2.2")            # 0.14
LIS = tech.rule("li.3")              # 0.17
PITCH = TRK + M1S                    # 0.37 track pitch
E5 = tech.rule("met1.5")             # met1 past an mcon at a track end, 0.06
PAD_W, PAD_H = D(0.32), D(0.26)      # li1..met2 pad on a gate bar / at a track (horizontal)
SPAD_W, SPAD_H = D(0.26), D(0.32)    # li1..met2 pad on an S/D strip (vertical)
M2W = D(0.26)                        # met2 vertical width
GB_LO = tech.rule("licon.9") + tech.rule("psd.5a")              # 0.235 from the diffusion
GB_HI = GB_LO + tech.rule("licon.1")                            # 0.405
GB_C = (GB_LO + GB_HI) // 2                                     # 0.32: gate li1 bar centre
ROW_GAP_A = D(0.40)                  # diffusion gaps in row A
GAP_B_LATCH = D(0.50)                # XM6 | XM4, XM5: room for the cross-coupling stubs
GAP_B_INPUT = D(0.35)                # XM4 | XM1, XM5 | XM2
GAP_P_RESET = D(0.80)                # XM7 | XL1, XL2: the x2 bridge via and the load drain straps
GAP_P_INV = D(0.80)                  # XL1 | XI1P, XL2 | XI2P: the inverter's x1 stub
PTAP_H = D(0.29)
Y_ROW_A = D(0.95)                    # row A diffusion bottom (p-tap strip at y = 0 .. 0.29)
TAP_SPACE = D(0.30)                  # tallest PMOS diffusion to the n-tap strip
JOIN_DY = D(0.175)                   # input pair: its drains' li1 join this far above the diffusion
INV_STUB = D(0.20)                   # inverter p diffusion (inner edge) -> its x1 / x2 stub
# channel BP, from row B's gate bars up: cross-coupling branches, the X crossing, x tracks, vss track
DY_CROSS = D(0.20)                   # latch gate bar centre -> cross-coupling branch (met1)
XA = D(0.80)                         # the X crossing spans x = -XA .. XA (45-degree diagonals)
XT = D(0.60)                         # x2 hops onto met2 between x = -XT and +XT
DY_X1 = D(0.115)                     # x tracks -> top of the X (the diagonals start at the tracks)
DY_VSS = D(0.70)                     # x tracks -> vss track (spaced: less x-to-vss coupling)
# Residual clk balance of the crossing (see _Gen.finish): x2's track reaches in to this x over the clk
# poly line. Set from C-only extractions (ngspice(), hrhc, lrlc) to null C(clk,x1) - C(clk,x2).
CLK_COMP = D(0.085)
INV_GAP = 2 * GB_C                   # inverter: n diffusion top to p diffusion bottom (one gate contact)


def _ceil(x, q):
    return -(-x // q) * q


@dataclass
class Placed:
    """A device placed in the top cell: diffusion box, its S/D li1 strips (role, Box) left to right,
    the gate li1 bar and the gate poly bar, all in top-cell dbu."""

    name: str
    dev: object
    prim: prims.Prim
    diff: kdb.Box
    strips: list
    gate: kdb.Box
    poly_bar: kdb.Box
    gates: list
    nwell: kdb.Box = None

    def role(self, role):
        return [b for (r, b) in self.strips if r == role]


@dataclass
class _Track:
    name: str
    yc: int
    x0: int = None
    x1: int = None

    def span(self, a, b):
        self.x0 = a if self.x0 is None else min(self.x0, a)
        self.x1 = b if self.x1 is None else max(self.x1, b)


# ------------------------------------------------------------------ netlist checks

def check_topology(sub) -> dict:
    """Devices of `sub` by schematic name, if `sub` is the comparator: the 8 ports in order, the 18
    devices with the expected kinds and connectivity (d/s may be swapped; internal nets may be renamed,
    one to one). LvfError with the first difference otherwise."""
    ports = [p.lower() for p in sub.ports]
    if ports != PORTS:
        raise LvfError(f"comparator layout: subckt {sub.name} ports {sub.ports} are not {PORTS} "
                       "(names and order)")
    devs = {}
    for d in sub.devices:
        key = d.name.upper()
        if key in devs:
            raise LvfError(f"comparator layout: device {d.name} appears twice")
        devs[key] = d
    missing = sorted(set(TOPOLOGY) - set(devs))
    extra = sorted(set(devs) - set(TOPOLOGY))
    if missing or extra:
        raise LvfError(f"comparator layout: device set differs from the comparator's: "
                       f"missing {missing or 'none'}, unexpected {extra or 'none'}")
    fwd, back = {p: p for p in PORTS}, {p: p for p in PORTS}

    def bind(exp, act, name):
        act = act.lower()
        if exp in fwd and fwd[exp] != act:
            return False
        if act in back and back[act] != exp:
            return False
        return True

    for name, (kind, nodes) in TOPOLOGY.items():
        d = devs[name]
        if len(d.nodes) != 4:
            raise LvfError(f"comparator layout: {d.name} needs 4 nodes (d g s b)")
        if d.kind != kind:
            raise LvfError(f"comparator layout: {d.name} is a {d.kind}, the comparator's is a {kind}")
        act = [n.lower() for n in d.nodes]
        for cand in (act, [act[2], act[1], act[0], act[3]]):
            if all(bind(e, a, name) for e, a in zip(nodes, cand)):
                for e, a in zip(nodes, cand):
                    fwd[e], back[a] = a, e
                break
        else:
            raise LvfError(f"comparator layout: {d.name} connects {' '.join(d.nodes)}; the comparator's "
                           f"{name} connects {' '.join(nodes)} (d g s b)")
    for a, b in PAIRS:
        da, db = devs[a], devs[b]
        if (da.w, da.l, da.nf) != (db.w, db.l, db.nf):
            raise LvfError(f"comparator layout: mirrored pair {da.name}/{db.name} differs in size "
                           f"(W/L/nf {da.w:g}/{da.l:g}/{da.nf} vs {db.w:g}/{db.l:g}/{db.nf})")
    for n in SINGLE_FINGER:
        if devs[n].nf != 1:
            raise LvfError(f"comparator layout: {devs[n].name} has nf={devs[n].nf}; the generator draws "
                           "it as a single finger (nf=1)")
    for n in EVEN_FINGERS:
        if devs[n].nf % 2:
            raise LvfError(f"comparator layout: {devs[n].name} has nf={devs[n].nf}; the generator needs an "
                           "even nf (sources on both outer strips)")
    for a, b in (("XI1N", "XI1P"), ("XI2N", "XI2P")):
        if devs[a].l != devs[b].l:
            raise LvfError(f"comparator layout: inverter {devs[a].name}/{devs[b].name} has L "
                           f"{devs[a].l:g}/{devs[b].l:g}; its n and p devices share one gate contact, so "
                           "the generator needs equal L")
    return devs


# ------------------------------------------------------------------ the generator

class _Gen:
    def __init__(self, layout, devs, fault):
        self.ly = layout
        self.devs = devs
        self.fault = fault
        if layout.has_cell(CELL):
            raise LvfError(f"comparator layout: the layout already has a cell '{CELL}'")
        self.top = layout.create_cell(CELL)
        self.cuts = []
        self.P = {}
        self.T = {}          # tracks by name

    # -------------------------------------------------------------- drawing helpers
    def box(self, lname, x0, y0, x1, y1):
        b = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if b.width() <= 0 or b.height() <= 0:
            raise LvfError(f"comparator layout: internal: empty {lname} box {b}")
        for v in (b.left, b.bottom, b.right, b.top):
            if v % tech.GRID:
                raise LvfError(f"comparator layout: internal: {lname} box {b} is off the grid")
        self.top.shapes(tech.layer(self.ly, lname)).insert(b)
        return b

    def mcon(self, x0, yc):
        """An mcon with its left edge at x0, centred at yc; drawn once, and not at all where it would
        overlap one already drawn (two stubs of one net meeting on a track a few nm apart)."""
        b = kdb.Box(x0, yc - MC // 2, x0 + MC, yc + MC // 2)
        for c in self.cuts:
            if c.overlaps(b):
                return c
        self.cuts.append(b)
        self.box("mcon", b.left, b.bottom, b.right, b.top)
        return b

    def pad(self, xc, yc, bottom="li1", top="met2", vertical=False):
        w, h = (SPAD_W, SPAD_H) if vertical else (PAD_W, PAD_H)
        b = kdb.Box(xc - w // 2, yc - h // 2, xc + w // 2, yc + h // 2)
        prims.via_stack(self.top, b, bottom, top)
        return b

    def label(self, lname, box, text):
        li = tech.layer(self.ly, lname + ".label")
        c = box.center()
        self.top.shapes(li).insert(kdb.Text(text, kdb.Trans((c.x // 5) * 5, (c.y // 5) * 5)))

    # -------------------------------------------------------------- devices
    def make(self, name, gate_side):
        d = self.devs[name]
        fn = prims.nfet if d.kind == "nfet" else prims.pfet
        try:
            return fn(self.ly, d.w, d.l, nf=d.nf, met1=False, gate_side=gate_side)
        except ValueError as e:
            raise LvfError(f"comparator layout: {d.name} (W={d.w:g} L={d.l:g} nf={d.nf}): {e}") from None

    def place(self, name, prim, x_left, y, mirror=False):
        xd = prim.geom["diff"].width()
        t = kdb.Trans(kdb.Trans.M90, x_left + xd, y) if mirror else kdb.Trans(x_left, y)
        ports = prims.place(self.top, prim, t)
        strips = sorted([("s", b) for (ln, b) in ports["s"] if ln == "li1"] +
                        [("d", b) for (ln, b) in ports["d"] if ln == "li1"], key=lambda rb: rb[1].left)
        gate = [b for (ln, b) in ports["g"] if ln == "li1"][0]
        g = prim.geom
        p = Placed(name, self.devs[name], prim, g["diff"].transformed(t), strips, gate,
                   g["poly_bar"].transformed(t), [x.transformed(t) for x in g["gates"]],
                   g["nwell"].transformed(t) if "nwell" in g else None)
        self.P[name] = p
        return p

    def place_pair(self, a, b, pr, x_right_left, y, right_mirrored=True):
        """The x2-side device b with its diffusion's left edge at x_right_left, and its x1-side partner a
        as the mirror image about x = 0."""
        w = pr[b].geom["diff"].width()
        pb = self.place(b, pr[b], x_right_left, y, mirror=right_mirrored)
        pa = self.place(a, pr[a], -(x_right_left + w), y, mirror=not right_mirrored)
        return pa, pb

    @staticmethod
    def xc(b):
        return (b.left + b.right) // 2

    # -------------------------------------------------------------- stubs and tracks
    def stub_to(self, strip, trk, from_top, x0=None):
        """li1 from a strip (or gate bar) to a track, with the mcon on the track (at x0, default the
        strip's left edge)."""
        yc = trk.yc
        if from_top:                       # strip above the track: li down to the mcon bottom
            self.box("li1", strip.left, yc - MC // 2, strip.right, strip.bottom + D(0.005))
        else:
            self.box("li1", strip.left, strip.top - D(0.005), strip.right, yc + MC // 2)
        m = self.mcon(strip.left if x0 is None else x0, yc)
        trk.span(m.left - E5, m.right + E5)
        return m

    def stub_gate(self, gate_bar, x0, trk, from_top):
        """li1 stub of mcon width at x0 from a gate li1 bar to a track."""
        s = kdb.Box(x0, gate_bar.bottom, x0 + MC, gate_bar.top)
        return self.stub_to(s, trk, from_top)

    def strap(self, strip, y_mcon, y_to, narrow=False):
        """mcon on an S/D strip centred at y_mcon, met1 (strip + 0.03 on each side) from it to y_to;
        narrow: only the mcon's landing is that wide, the rest is met1.1 wide (less overlap with what
        the strap crosses)."""
        m = self.mcon(strip.left, y_mcon)
        x0, x1 = strip.left - D(0.03), strip.right + D(0.03)
        if not narrow:
            if y_to < y_mcon:
                return self.box("met1", x0, y_to, x1, m.top + E5)
            return self.box("met1", x0, m.bottom - E5, x1, y_to)
        xc = (strip.left + strip.right) // 2
        hw = tech.rule("met1.1") // 2
        land = self.box("met1", x0, m.bottom - E5, x1, m.top + E5)
        if y_to < y_mcon:
            self.box("met1", xc - hw, y_to, xc + hw, land.bottom + D(0.005))
            return kdb.Box(x0, y_to, x1, land.top)
        self.box("met1", xc - hw, land.top - D(0.005), xc + hw, y_to)
        return kdb.Box(x0, land.bottom, x1, y_to)

    def strip_met1(self, strip, trk):
        """mcons along an S/D strip's li1 (ct.2 apart, met1.5 inside its ends) and met1 over them, down
        to a track below: the strip's current leaves on met1 (low resistance)."""
        lo, hi = strip.bottom + E5, strip.top - E5
        n = (hi - lo + tech.rule("ct.2")) // (MC + tech.rule("ct.2"))
        if n < 1:
            raise LvfError("comparator layout: internal: S/D strip too short for an mcon")
        step = MC + tech.rule("ct.2")
        y0 = lo + ((hi - lo - (n * MC + (n - 1) * tech.rule("ct.2"))) // 2) // 5 * 5
        ys = [y0 + i * step for i in range(n)]
        for y in ys:
            self.mcon(strip.left, y + MC // 2)
        b = self.box("met1", strip.left - D(0.03), trk.yc - TRK // 2, strip.right + D(0.03), ys[-1] + MC + E5)
        trk.span(b.left, b.right)
        return b

    def draw_track(self, trk, lname="met1", cut=None):
        if trk.x0 is None:
            return None
        y0, y1 = trk.yc - TRK // 2, trk.yc + TRK // 2
        if cut is None:
            return [self.box(lname, trk.x0, y0, trk.x1, y1)]
        a, b = cut
        return [self.box(lname, trk.x0, y0, a, y1), self.box(lname, b, y0, trk.x1, y1)]

    def vert(self, xc, y0, y1):
        return self.box("met2", xc - M2W // 2, y0, xc + M2W // 2, y1)

    # -------------------------------------------------------------- the cell
    def build(self):
        P = self.P
        pr = {}
        for n in ("XM3", "XM0", "XM8", "XM9", "XMB", "XM1", "XM2"):
            pr[n] = self.make(n, "bottom")
        for n in ("XM4", "XM5", "XM6", "XM7", "XI1N", "XI2N"):
            pr[n] = self.make(n, "top")
        for n in ("XI1P", "XL1", "XL2", "XI2P", "XMR"):
            pr[n] = self.make(n, "bottom")
        W = {n: p.geom["diff"].width() for n, p in pr.items()}
        Wf = {n: p.geom["finger_w"] for n, p in pr.items()}

        # ---------------- vertical plan
        yA = Y_ROW_A
        hA = max(Wf[n] for n in ("XM3", "XM0", "XM8", "XM9", "XMB"))
        # channel AB: first track's mcon (and a row B stub ending there) li.3 above row A's strips
        y = yA + hA + D(0.005) + LIS + MC // 2 + D(0.01)
        for name in ("taill", "tailt", "tb", "ta"):       # taill lowest: XM6's met2 drop lands there
            self.T[name] = _Track(name, y)
            y += PITCH
        # row B: the inp/inn pads on the input pair's gate bars (below row B) clear the ta track
        yB = _ceil(self.T["ta"].yc + TRK // 2 + M1S + PAD_H // 2 + GB_C, 50)
        # latch sources: their own tb track right under row B (short li1, the latch current on met1),
        # spanning the latch devices only (the input pair's ta straps pass outside it)
        self.T["tbu"] = _Track("tb", self.T["ta"].yc + PITCH)
        hB = Wf["XM1"]
        for n in ("XM4", "XM6"):
            if Wf[n] != hB:
                raise LvfError(f"comparator layout: row B devices need one finger width; "
                               f"{self.devs[n].name} has {tech.um(Wf[n]):g} um, the input pair "
                               f"{tech.um(hB):g} um")
        yBt = yB + hB
        self.y_g = yBt + GB_C                           # latch gate bars (XM4/5/6)
        self.y_x = self.y_g + DY_CROSS                  # cross-coupling level
        yt = self.y_x + TRK // 2 + 2 * XA + DY_X1       # x tracks above the X crossing
        self.T["x1"] = _Track("x1", yt)
        self.T["x2"] = _Track("x2", yt)
        yv = self.T["x1"].yc + DY_VSS
        self.T["vss_l"] = _Track("vss", yv)      # the vss track, one on each side of the axis
        self.T["vss_r"] = _Track("vss", yv)
        # inverter n device hangs under its p device; its drain pad (met1 inside) clears the vss track
        wN = Wf["XI1N"]
        pad_y = _sd_pad_y(wN)
        yP = yv + TRK // 2 + M1S + SPAD_H // 2 - pad_y + wN + INV_GAP
        yP = _ceil(yP, 10)
        yN = yP - INV_GAP - wN
        hP = max(Wf[n] for n in ("XI1P", "XL1", "XM7", "XL2", "XI2P", "XMR"))
        w7 = Wf["XM7"]
        yNT = yP + max(hP + TAP_SPACE, w7 + GB_HI + tech.rule("licon.14"),
                       w7 + GB_C + PAD_H // 2 + M1S)
        yNT = _ceil(yNT, 10)

        # ---------------- row B (x = 0 is the axis)
        x6 = -((W["XM6"] // 2) // 5) * 5
        P["XM6"] = self.place("XM6", pr["XM6"], x6, yB)
        self.place_pair("XM4", "XM5", pr, P["XM6"].diff.right + GAP_B_LATCH, yB)
        self.place_pair("XM1", "XM2", pr, P["XM5"].diff.right + GAP_B_INPUT, yB)

        # ---------------- PMOS row and the inverters' n devices
        x7 = -((W["XM7"] // 2) // 5) * 5
        P["XM7"] = self.place("XM7", pr["XM7"], x7, yP, mirror=True)      # drain (x1) on the left
        self.place_pair("XL1", "XL2", pr, P["XM7"].diff.right + GAP_P_RESET, yP)   # drains inside
        xi = P["XL2"].diff.right + GAP_P_INV
        self.place_pair("XI1P", "XI2P", pr, xi, yP, right_mirrored=False)          # drains outside
        self.place_pair("XI1N", "XI2N", pr, xi, yN, right_mirrored=False)
        if W["XI2N"] != W["XI2P"]:
            raise LvfError("comparator layout: internal: inverter n and p diffusions differ in width")

        # ---------------- row A
        x8 = -((W["XM8"] // 2) // 5) * 5
        P["XM8"] = self.place("XM8", pr["XM8"], x8, yA)
        P["XM0"] = self.place("XM0", pr["XM0"], P["XM8"].diff.left - ROW_GAP_A - W["XM0"], yA)
        P["XM3"] = self.place("XM3", pr["XM3"], P["XM0"].diff.left - ROW_GAP_A - W["XM3"], yA)
        P["XM9"] = self.place("XM9", pr["XM9"], P["XM8"].diff.right + ROW_GAP_A, yA)
        # vss verticals (mirrored) outside the signal rows; the bias column XMB/XMR beyond the right one
        self.x_vss = _ceil(max(P["XI2P"].diff.right + D(0.30), P["XM2"].diff.right + D(0.35)), 10)
        xmb = P["XM9"].diff.right + ROW_GAP_A
        dB = max(b.left for (ln, b) in pr["XMB"].ports["d"] if ln == "li1")
        # XMB's drain (nbias vertical) clear of the right vss vertical
        xmb = max(xmb, self.x_vss + PAD_W // 2 + M2S + M2W // 2 - dB - MC // 2)
        xmb = _ceil(xmb, 5)
        P["XMB"] = self.place("XMB", pr["XMB"], xmb, yA)
        dR = max(b.left for (ln, b) in pr["XMR"].ports["d"] if ln == "li1")
        xmr = P["XMB"].role("d")[-1].left - dR
        if xmr < P["XI2P"].diff.right + D(0.27):
            raise LvfError("comparator layout: XMR does not fit beside XI2P above XMB")
        P["XMR"] = self.place("XMR", pr["XMR"], xmr, yP)

        self.yA, self.yB, self.yBt, self.yP, self.yN, self.yNT = yA, yB, yBt, yP, yN, yNT
        self.rails_and_taps()
        self.row_a()
        self.row_b()
        self.pmos()
        self.crossing()
        self.finish()
        return self.top

    # -------------------------------------------------------------- pieces
    def rails_and_taps(self):
        P = self.P
        xs = [p.diff.left for p in P.values()] + [p.diff.right for p in P.values()]
        pf = [p for p in P.values() if p.dev.kind == "pfet"]
        xnb = self.xc(P["XMB"].role("d")[-1])
        # room at the edges: the inp / inn pin pads outside the vss verticals and the nbias vertical
        edge = M2W // 2 + M2S + PAD_W
        self.x_lo = (min(min(xs) - D(0.40), -self.x_vss - edge) // 10) * 10
        self.x_hi = _ceil(max(max(xs) + D(0.40), self.x_vss + edge, xnb + edge), 10)
        self.pt = prims.ptap(self.ly, tech.um(self.x_hi - self.x_lo), met1=True)
        prims.place(self.top, self.pt, kdb.Trans(self.x_lo, 0))
        self.vss_rail = self.box("met1", self.x_lo, 0, self.x_hi, PTAP_H)
        yNT = self.yNT
        nhi = max(-min(p.diff.left for p in pf), max(p.diff.right for p in pf))
        nlo = -nhi                                        # the n-tap strip symmetric about the axis
        self.nt = prims.ntap(self.ly, tech.um(nhi - nlo), met1=True)
        prims.place(self.top, self.nt, kdb.Trans(nlo, yNT))
        self.vdd_rail = self.box("met1", self.x_lo, yNT, self.x_hi, yNT + PTAP_H)
        self.ntap_li = kdb.Box(nlo, yNT + tech.rule("licon.5c"), nhi, yNT + tech.rule("licon.5c") + MC)
        # one nwell over the PMOS row and the n-tap (no notches between the devices' own wells)
        nw = kdb.Box()
        for p in pf:
            nw += p.nwell
        nw += kdb.Box(nlo, yNT, nhi, yNT + PTAP_H).enlarged(tech.rule("difftap.10"), tech.rule("difftap.10"))
        # mirror-symmetric: XMR's side sets the extent of both (the well is vdd's, wiring over it
        # couples to vdd instead of vss)
        half = max(-nw.left, nw.right)
        self.nwell = self.box("nwell", -half, nw.bottom, half, nw.top)
        for n in ("XI1N", "XI2N"):
            if self.nwell.bottom - P[n].diff.top < tech.rule("difftap.9"):
                raise LvfError(f"comparator layout: internal: {n} is too close to the nwell")

    def source_to_vss(self, strip):
        """mcon on a row A source strip, met1 straight down to the vss rail (over the nbias li1 line)."""
        yc = self.yA + D(0.185)
        self.mcon(strip.left, yc)
        self.box("met1", strip.left - D(0.03), PTAP_H // 2, strip.right + D(0.03), yc + MC // 2 + E5)

    def row_a(self):
        P, T = self.P, self.T
        # nbias line: the gate li1 bars of XM0, XM8, XM9, XMB joined, extended under XMB's drain
        dB = P["XMB"].role("d")[-1]
        g0 = P["XM0"].gate
        self.nbias_line = self.box("li1", g0.left, g0.bottom, dB.right, g0.top)
        self.label("li1", kdb.Box(g0.left, g0.bottom, g0.left + MC, g0.top), "nbias")
        for n in ("XM0", "XM8", "XM9", "XMB"):
            for s in P[n].role("s"):
                self.source_to_vss(s)
        # XMB diode: drain pad (li1..met2, nbias vertical) with met1 down to an mcon on the nbias line
        pb = self.pad(self.xc(dB), self.yA + _sd_pad_y(P["XMB"].diff.height()), vertical=True)
        self.mcon(dB.left, (g0.bottom + g0.top) // 2)
        self.box("met1", dB.left - D(0.03), g0.bottom - E5, dB.right + D(0.03), pb.bottom + D(0.01))
        self.x_nbias = self.xc(dB)
        self.y_nbias_lo = pb.bottom
        # drains up to the channel tracks
        for s in P["XM0"].role("d"):
            self.stub_to(s, T["tailt"], from_top=False)
        for s in P["XM8"].role("d"):
            self.stub_to(s, T["taill"], from_top=False)
        for s in P["XM9"].role("d"):
            self.stub_to(s, T["tb"], from_top=False)
        # input tail switch XM3: drain to ta, source to tailt; gate li1 bar out to the clkb pad
        self.stub_to(P["XM3"].role("d")[0], T["ta"], from_top=False)
        self.stub_to(P["XM3"].role("s")[0], T["tailt"], from_top=False)
        g3 = P["XM3"].gate
        if g0.left - g3.right < LIS:
            raise LvfError("comparator layout: internal: XM3's gate bar meets the nbias line")
        xcb = P["XM3"].diff.left - D(0.05)
        xcb = (xcb // 5) * 5
        self.box("li1", xcb - PAD_W // 2, g3.bottom, g3.right, g3.top)
        self.clkb_pad = self.pad(xcb, (g3.bottom + g3.top) // 2)
        self.x_clkb = xcb

    def row_b(self):
        P, T = self.P, self.T
        yB, yBt = self.yB, self.yBt
        # input pair (gates below): sources strapped down (met1 over the gate bar) to ta, drains up (li1)
        # to the x tracks; gate li1 bar out to the inp / inn pad beyond the outer source strap
        self.in_pads = {}
        for n, xt in (("XM1", T["x1"]), ("XM2", T["x2"])):
            p = P[n]
            for s in p.role("s"):
                st = self.strap(s, yB + D(0.03) + MC // 2, T["ta"].yc - TRK // 2)
                T["ta"].span(st.left, st.right)
            ds = p.role("d")
            if len(ds) > 1:
                # drains joined by a li1 bar just above the diffusion, one stub (the innermost) up
                jb = p.diff.top + JOIN_DY
                for d in ds:
                    self.box("li1", d.left, d.top - D(0.005), d.right, jb + MC)
                self.box("li1", ds[0].left, jb, ds[-1].right, jb + MC)
                din = ds[-1] if n == "XM1" else ds[0]
                st = self.strap(din, jb + MC // 2, xt.yc + TRK // 2, narrow=True)
                xt.span(st.left, st.right)
            else:
                self.stub_to(ds[0], xt, from_top=False)
            g = p.gate
            gy = (g.bottom + g.top) // 2
            if n == "XM1":
                so = p.role("s")[0]
                xp = so.left - D(0.03) - M1S - PAD_W // 2
                self.box("li1", xp - PAD_W // 2, g.bottom, g.right, g.top)
            else:
                so = p.role("s")[-1]
                xp = so.right + D(0.03) + M1S + PAD_W // 2
                self.box("li1", g.left, g.bottom, xp + PAD_W // 2, g.top)
            self.in_pads[n] = self.pad(xp, gy, "li1", "met1")
        self.y_in = (P["XM1"].gate.bottom + P["XM1"].gate.top) // 2
        # latch pair (gates on top): sources down to tb, drains strapped up (met1 over the gate bar) to
        # the x tracks; a li1 stub from the inner end of the gate bar up to the cross-coupling level
        self.xstub = {}
        for n, xt, inner in (("XM4", T["x1"], "right"), ("XM5", T["x2"], "left")):
            p = P[n]
            for s in p.role("s"):
                self.box("li1", s.left, T["tbu"].yc - MC // 2, s.right, s.bottom + D(0.005))
                self.strip_met1(s, T["tbu"])
            for s in p.role("d"):
                st = self.strap(s, yBt - D(0.03) - MC // 2, xt.yc + TRK // 2, narrow=True)
                xt.span(st.left, st.right)
            g = p.gate
            ext = D(0.10)
            if inner == "right":
                x0 = g.right - MC + ext
                self.box("li1", g.left, g.bottom, x0 + MC, g.top)
            else:
                x0 = g.left - ext
                self.box("li1", x0, g.bottom, g.right, g.top)
            self.box("li1", x0, g.top - D(0.005), x0 + MC, self.y_x + MC // 2)
            self.xstub[n] = self.mcon(x0, self.y_x)
        # XM6: tb (middle strips) down to tb, taill (outer strips) down to taill
        for s in P["XM6"].role("d"):
            self.stub_to(s, T["tb"], from_top=True)            # on to the lower tb track (XM9)
            self.strip_met1(s, T["tbu"])
        for s in P["XM6"].role("s"):
            self.stub_to(s, T["taill"], from_top=True)
            # and a met2 drop from the strip's middle (the latch tail current off the li1)
            xs, ys = self.xc(s), (s.bottom + s.top) // 2
            self.pad(xs, ys, "li1", "met2", vertical=True)
            yl = T["taill"].yc + TRK // 2 - PAD_H // 2         # flush with the track's top edge
            self.pad(xs, yl, "met1", "met2")
            self.vert(xs, yl - PAD_H // 2, ys + SPAD_H // 2)
        if self.fault == "poly_spacing":
            # XM0's poly bar lengthened towards XM8's: 0.18 um apart (poly.2 needs 0.21); both nbias
            pb0, pb8 = P["XM0"].poly_bar, P["XM8"].poly_bar
            self.box("poly", pb0.right - D(0.05), pb0.bottom, pb8.left - D(0.18), pb0.bottom + D(0.15))

    def pmos(self):
        P, T = self.P, self.T
        yP, yN = self.yP, self.yN
        # sources up to the n-tap li1
        for n in ("XI1P", "XL1", "XL2", "XI2P", "XMR"):
            for s in P[n].role("s"):
                self.box("li1", s.left, s.top - D(0.005), s.right, self.ntap_li.bottom + D(0.01))
        # loads: drains strapped down (met1 over the gate bar) to the x tracks; gates (vss) stubbed down
        # from their outer end to the vss track
        for n, xt, tv, outer in (("XL1", T["x1"], T["vss_l"], "left"), ("XL2", T["x2"], T["vss_r"], "right")):
            p = P[n]
            d = p.role("d")[0]
            st = self.strap(d, yP + D(0.04) + MC // 2, xt.yc - TRK // 2)
            xt.span(st.left, st.right)
            g = p.gate
            x0 = g.left if outer == "left" else g.right - MC
            self.stub_gate(g, x0, tv, from_top=True)
            if outer == "left" and st.left - (x0 + MC + E5) < M1S:
                raise LvfError("comparator layout: internal: the vss track meets XL1's drain strap")
        # reset switch: drain (x1) on the left, source (x2) on the right
        d7, s7 = P["XM7"].role("d")[0], P["XM7"].role("s")[0]
        if d7.left > s7.left:
            raise LvfError("comparator layout: internal: XM7 drain is not on the x1 side")
        # li1 jumpers at the bottom of the PMOS row from XM7's drain / source to the load drains (the
        # loads' straps bring them down; no long parallel x1/x2 stubs under XM7)
        if self.fault != "reset_open":
            dl, dr = P["XL1"].role("d")[0], P["XL2"].role("d")[0]
            self.box("li1", dl.left, yP, d7.right, yP + MC)
            self.box("li1", s7.left, yP, dr.right, yP + MC)
        T["x1"].span(-XA - SPAD_W // 2, -XA + SPAD_W // 2)
        T["x2"].span(XA - SPAD_W // 2, XA + SPAD_W // 2)
        # XM7 gate (above): clk pad on the axis; its gate poly continues down the axis to XM6's gate bar
        g7 = P["XM7"].gate
        self.clk_pad = self.pad(0, (g7.bottom + g7.top) // 2)
        f7 = P["XM7"].gates[0]
        pb6 = P["XM6"].poly_bar
        if not (pb6.left <= f7.left and f7.right <= pb6.right):
            raise LvfError("comparator layout: internal: XM7's gate is not above XM6's gate bar")
        # ... narrowed to poly.1a where it passes under the crossing
        self.crossing_y()
        hw = tech.rule("poly.1a") // 2
        y_lo, y_hi = self.yc_x - XA // 2, self.yc_x + XA // 2
        self.box("poly", f7.left, pb6.bottom, f7.right, y_lo)
        self.box("poly", -hw, y_lo - D(0.01), hw, y_hi + D(0.01))
        self.box("poly", f7.left, y_hi, f7.right, f7.bottom + D(0.01))
        # inverters: one gate contact shared by the n and p device; the li1 bar runs inwards to the
        # x1 / x2 stub down to the x track. Drains (outside) get pads for the outp / outn vertical,
        # the n device's source (inside) a stub down to the vss track.
        self.out_x = {}
        for nn, np_, xt, tv, inner in (("XI1N", "XI1P", T["x1"], T["vss_l"], "right"),
                                       ("XI2N", "XI2P", T["x2"], T["vss_r"], "left")):
            pn, pp = P[nn], P[np_]
            g = pp.gate
            if g != pn.gate:
                raise LvfError(f"comparator layout: internal: {nn} and {np_} gate contacts differ")
            if inner == "right":
                x0 = pp.diff.right + INV_STUB
                self.box("li1", g.left, g.bottom, x0 + MC, g.top)
            else:
                x0 = pp.diff.left - INV_STUB - MC
                self.box("li1", x0, g.bottom, g.right, g.top)
            self.box("li1", x0, xt.yc - MC // 2, x0 + MC, g.bottom + D(0.005))
            m = self.mcon(x0, xt.yc)
            xt.span(m.left - E5, m.right + E5)
            self.stub_to(pn.role("s")[0], tv, from_top=True)
            dn, dp = pn.role("d")[0], pp.role("d")[0]
            if self.xc(dn) != self.xc(dp):
                raise LvfError("comparator layout: internal: inverter drains are not aligned")
            self.pad(self.xc(dn), yN + _sd_pad_y(pn.diff.height()), vertical=True)
            self.pad(self.xc(dp), yP + _sd_pad_y(pp.diff.height()), vertical=True)
            self.out_x[nn] = (self.xc(dn), yN + _sd_pad_y(pn.diff.height()) - SPAD_H // 2)
        # replica XMR: drain pad on the nbias vertical; gate stub down to the vss track
        dR = P["XMR"].role("d")[-1]
        pr_ = self.pad(self.xc(dR), yP + _sd_pad_y(P["XMR"].diff.height()), vertical=True)
        if self.xc(dR) != self.x_nbias:
            raise LvfError("comparator layout: internal: XMR and XMB drains are not aligned")
        self.y_nbias_hi = pr_.top
        gR = P["XMR"].gate
        self.stub_gate(gR, gR.left, T["vss_r"], from_top=True)

    def poly(self, lname, pts):
        """A polygon (points in dbu, each on the grid)."""
        for (x, y) in pts:
            if x % tech.GRID or y % tech.GRID:
                raise LvfError(f"comparator layout: internal: {lname} vertex {(x, y)} is off the grid")
        p = kdb.Polygon([kdb.Point(x, y) for (x, y) in pts])
        self.top.shapes(tech.layer(self.ly, lname)).insert(p)
        return p

    def crossing_y(self):
        """Heights of the crossing: top and bottom of the diagonals and their crossing point."""
        self.y1_x = self.T["x1"].yc - DY_X1
        self.yc_x = self.y1_x - XA
        return self.y1_x, self.yc_x

    def crossing(self):
        """Cross-coupling: an X of two 45-degree met1 diagonals centred on the axis. x1 comes down from
        its track at x = -XA and runs diagonally to x = +XA, then on to XM5's gate stub; x2 is the mirror
        image, except that over the middle of the X (between x = -XT and +XT) it hops onto met2 over
        x1's diagonal. x1 carries dummy via stacks at the mirror points of x2's two vias, so the two
        nets differ only in the layer of that middle stretch."""
        T = self.T
        yt = T["x1"].yc
        a, t = XA, XT
        w2 = SPAD_W // 2                                  # diagonal half width, measured along x
        y1 = yt - DY_X1                                   # diagonal top
        y2 = y1 - 2 * a                                   # diagonal bottom
        yc = y1 - a                                       # crossing point (0, yc)
        yh = y2 - TRK // 2                                # branch level (= self.y_x)
        if yh != self.y_x:
            raise LvfError("comparator layout: internal: cross level mismatch")
        if t + w2 + D(0.05) > a:
            raise LvfError("comparator layout: internal: the crossing's vias do not fit on the diagonals")
        m4, m5 = self.xstub["XM4"], self.xstub["XM5"]
        if m5.left - E5 - (a + w2) < D(0.10):
            raise LvfError("comparator layout: internal: the latch gate stubs sit inside the crossing")
        # the non-mirrored region: the X, its vias, and x2's clk-balance finger (finish())
        self.y_comp = yt - TRK // 2 + M1S + D(0.005)
        top = max(yt + TRK // 2, self.y_comp + tech.rule("met1.1"))
        self.crossing_box = kdb.Box(-a - w2, yh - TRK // 2, a + w2, top)

        def diag(lay, xa, ya, xb, yb):
            """45-degree band from (xa, ya) down to (xb, yb), horizontal ends 2 * w2 wide."""
            self.poly(lay, [(xa - w2, ya), (xa + w2, ya), (xb + w2, yb), (xb - w2, yb)])

        for sgn in (-1, 1):                               # -1: x1 (starts left), +1: x2 (starts right)
            xa, xb = sgn * a, -sgn * a                    # diagonal from (xa, y1) to (xb, y2)
            self.box("met1", xa - w2, y1, xa + w2, yt + TRK // 2)
            pu, pd = (sgn * t, yc + t), (-sgn * t, yc - t)   # points on this diagonal at +-t
            if sgn < 0:
                diag("met1", xa, y1, xb, y2)
            else:
                diag("met1", xa, y1, pu[0], pu[1])
                diag("met2", pu[0], pu[1], pd[0], pd[1])
                diag("met1", pd[0], pd[1], xb, y2)
            for (px, py) in (pu, pd):
                self.pad(px, py, "met1", "met2", vertical=True)
            if sgn < 0:
                self.box("met1", xb - w2, yh - TRK // 2, m5.right + E5, yh + TRK // 2)
            else:
                self.box("met1", m4.left - E5, yh - TRK // 2, xb + w2, yh + TRK // 2)
        # clearances of the two branches from the latch drains' straps
        for n, sgn in (("XM4", -1), ("XM5", 1)):
            dd = self.P[n].role("d")[0]
            gap = (dd.left - D(0.03) - (m5.right + E5)) if sgn > 0 else (m4.left - E5 - (dd.right + D(0.03)))
            if gap < M1S:
                raise LvfError(f"comparator layout: internal: the cross-coupling branch meets {n}'s drain strap")

    def finish(self):
        P, T = self.P, self.T
        # --- channel AB tracks (met1) and their labels
        cut = None
        if self.fault == "open":
            # tb cut between XM4's sources and the rest of the net
            s4 = P["XM4"].role("s")[-1]
            a = s4.right + E5
            cut = (a, a + D(0.30))
        for name in ("taill", "tailt", "tb", "ta"):
            boxes = self.draw_track(T[name])
            if boxes:
                self.label("met1", boxes[-1], name)
        self.draw_track(T["tbu"], cut=cut)
        # --- x tracks
        # Clock balance of the crossing: at its middle x1's met1 lies nearer the clk poly line and XM6's
        # gate than x2's met2, so clk couples a little more to x1 (enough for half a millivolt of
        # offset). A met1.1 finger of x2 from its track end in to x = CLK_COMP, over the poly line,
        # evens it out; its lower edge stays met1.2 above the diagonal's top (no acute notch).
        self.box("met1", CLK_COMP, self.y_comp, XA, self.y_comp + tech.rule("met1.1"))
        b1 = self.draw_track(T["x1"])[0]
        b2 = self.draw_track(T["x2"])[0]
        self.label("met1", kdb.Box(b1.left, b1.bottom, b1.left + MC, b1.top), "x1")
        self.label("met1", kdb.Box(b2.right - MC, b2.bottom, b2.right, b2.top), "x2")
        if self.fault == "short":
            # a met1.1-wide bridge over the two track ends, its lower edge met1.2 above the crossing's top
            yb = b1.bottom + M1S + D(0.005)
            self.box("met1", b1.right - SPAD_W, yb, b2.left + SPAD_W, yb + tech.rule("met1.1"))
        # --- vss track: from each vss vertical inwards (left: to XL1's gate, right: to XL2's and XMR's)
        xv = self.x_vss
        lft, rgt = T["vss_l"], T["vss_r"]
        lft.span(-xv - PAD_W // 2, -xv + PAD_W // 2)
        rgt.span(xv - PAD_W // 2, xv + PAD_W // 2)
        self.draw_track(lft)
        self.draw_track(rgt)
        for x in (-xv, xv):
            self.pad(x, lft.yc, "met1", "met2")
            self.pad(x, PTAP_H // 2, "met1", "met2")
            # up to the n-tap: a vss shield beside the inverters (XMR's nbias is beyond the right one)
            self.vert(x, PTAP_H // 2 - PAD_H // 2, self.yNT - M2S)

        # --- implants, lvtn and well gaps closed (nsdm/psdm/lvtn spacing 0.38 um)
        self.close_gaps("nsdm", tech.rule("nsdm.1"))
        self.close_gaps("psdm", tech.rule("psdm.1"))
        self.close_gaps("lvtn", tech.rule("lvtn.2"))

        # --- cell edges: everything except the pin extensions is drawn now
        bb = self.top.bbox()
        left, right, bottom, top = bb.left, bb.right, bb.bottom, bb.top
        # inp / inn tracks out to the left / right edge
        ti = _Track("inp", self.y_in)
        ti.span(left, self.in_pads["XM1"].right)
        tn = _Track("inn", self.y_in)
        tn.span(self.in_pads["XM2"].left, right)
        inp_b = self.draw_track(ti)[0]
        inn_b = self.draw_track(tn)[0]
        # met2 verticals
        v = {}
        xo1, yo1 = self.out_x["XI1N"]
        xo2, yo2 = self.out_x["XI2N"]
        v["outp"] = self.vert(xo1, yo1, top)
        v["outn"] = self.vert(xo2, yo2, top)
        v["clk"] = self.vert(0, self.clk_pad.bottom, top)
        v["clkb"] = self.vert(self.x_clkb, bottom, self.clkb_pad.top)
        self.vert(self.x_nbias, self.y_nbias_lo, self.y_nbias_hi)     # nbias
        vss_pad = self.pad(0, PTAP_H // 2, "met1", "met2")
        xvdd = (self.P["XI2P"].diff.right + self.x_hi) // 2 // 10 * 10
        vdd_pad = self.pad(xvdd, self.yNT + PTAP_H // 2, "met1", "met2")
        self.pad(-xvdd, self.yNT + PTAP_H // 2, "met1", "met2")      # its mirror image (no label)
        inp_pad = self.pad(left + PAD_W // 2, inp_b.center().y, "met1", "met2")
        inn_pad = self.pad(right - PAD_W // 2, inn_b.center().y, "met1", "met2")
        for pd, xm in ((inp_pad, -self.x_vss), (inn_pad, self.x_vss), (inn_pad, self.x_nbias)):
            if max(pd.left - (xm + M2W // 2), (xm - M2W // 2) - pd.right) < M2S:
                raise LvfError("comparator layout: internal: an input pin pad meets a met2 vertical")
        # --- pins, all on met2 (Magic orders ports layer by layer, then in label order), in the
        # schematic's port order
        pw = D(0.40)
        prims.pin(self.top, "met2", vdd_pad, "vdd")
        prims.pin(self.top, "met2", vss_pad, "vss")
        prims.pin(self.top, "met2", kdb.Box(v["clk"].left, top - pw, v["clk"].right, top), "clk")
        prims.pin(self.top, "met2", kdb.Box(v["clkb"].left, bottom, v["clkb"].right, bottom + pw), "clkb")
        prims.pin(self.top, "met2", inp_pad, "inp")
        prims.pin(self.top, "met2", inn_pad, "inn")
        prims.pin(self.top, "met2", kdb.Box(v["outp"].left, top - pw, v["outp"].right, top), "outp")
        prims.pin(self.top, "met2", kdb.Box(v["outn"].left, top - pw, v["outn"].right, top), "outn")

    def close_gaps(self, lname, space):
        """Fill gaps narrower than `space` between shapes of one layer (a closing: grow, merge, shrink)."""
        li = tech.layer(self.ly, lname)
        r = kdb.Region(self.top.begin_shapes_rec(li))
        r.merge()
        h = space // 2
        closed = r.sized(h).sized(-h)
        extra = closed - r
        for poly in extra.each():
            self.top.shapes(li).insert(poly)


def _sd_pad_y(h) -> int:
    """Height above a device's diffusion bottom (diffusion height h) where an S/D pad sits: centred on
    the finger, on grid."""
    return max(SPAD_H // 2 + D(0.03), (h // 2) // 5 * 5)


def _generate(layout, sub, fault):
    if fault not in FAULTS:
        raise LvfError(f"comparator layout: unknown fault {fault!r}; one of {FAULTS}")
    if abs(layout.dbu - tech.DBU_UM) > 1e-12:
        raise LvfError(f"comparator layout: layout dbu {layout.dbu} um, the project uses {tech.DBU_UM} um")
    devs = check_topology(sub)
    gen = _Gen(layout, devs, fault)
    gen.build()
    return gen


def comparator(layout, sub, fault=None) -> kdb.Cell:
    """Draw the comparator of subckt `sub` (lvf.netlist.Subckt) into `layout`; returns the top cell
    'comparator' (device primitives as subcells; write it with prims.write_flat_gds).

    fault: None or one of 'poly_spacing', 'short', 'open', 'reset_open' (see the module doc).
    """
    return _generate(layout, sub, fault).top


def build(netlist_path, gds_path, fault=None) -> dict:
    """Read subckt 'comparator' from `netlist_path`, check it (lvf.netlist.check_devices and the
    topology), draw it and write a flat GDS (top cell 'comparator') to `gds_path`.

    Returns {'cell', 'gds', 'width_um', 'height_um', 'area_um2' (bounding box), 'fault', 'devices'
    (schematic device name -> diffusion box (x0, y0, x1, y1) in um; x = 0 is the symmetry axis),
    'crossing' (x0, y0, x1, y1) in um: the box holding the x1/x2 crossing, the one part of the x1/x2
    wiring that is not mirror-symmetric}.
    """
    from .. import netlist

    sub = netlist.read_subckt(netlist_path, CELL)
    netlist.check_devices(sub)
    ly = tech.new_layout()
    gen = _generate(ly, sub, fault)
    path = prims.write_flat_gds(gen.top, gds_path)
    bb = gen.top.bbox()
    w, h = tech.um(bb.width()), tech.um(bb.height())
    devices = {p.dev.name: tuple(round(tech.um(v), 3) for v in (p.diff.left, p.diff.bottom, p.diff.right,
                                                               p.diff.top)) for p in gen.P.values()}
    cb = gen.crossing_box
    crossing = tuple(round(tech.um(v), 3) for v in (cb.left, cb.bottom, cb.right, cb.top))
    return {"cell": CELL, "gds": str(Path(path)), "width_um": round(w, 3), "height_um": round(h, 3),
            "area_um2": round(w * h, 3), "fault": fault, "devices": devices, "crossing": crossing}
