"""Layout generator of the comparator cell (lvf/cells/comparator.spice), drawn with the project's primitives.

Every device's W, L and nf come from the schematic subckt; the generator refuses a netlist whose ports,
device set or connectivity differ from the comparator's (internal nets may carry other names), a mirrored
pair of unequal sizes, and finger counts the routing below does not support. Nothing is clamped.

Floorplan (y up; the cell's vertical axis is x = 0, x1 side left, x2 side right)::

    vdd rail (met1 over the n-tap strip), one nwell over the whole PMOS row
    PMOS row  XI1P | XL1 | XM7 | XL2 | XI2P | XMR      gates below, XM7's gate above
    channel   T1 x1|x2, Tvss, T2 x1', T3 x2', T4 inp|inn   (met1 tracks, li1 stubs)
    NMOS row B  XM4 | XM1 | XM3 XM6 | XM2 | XM5        gates above; x1/x2 drains on met2 combs
    channel   ta, tb, tailt, taill                          (met1 tracks, li1 stubs)
    NMOS row A  XI1N | XM0 | XM8 | XM9 | XI2N | XMB    gates below on the nbias li1 line
    vss rail (met1 over the p-tap strip)

The pairs XM1/XM2, XM4/XM5, XL1/XL2, XI1N/XI2N, XI1P/XI2P are mirror images about x = 0, and so are their
x1/x2 wiring (combs, verticals, cross-coupling tracks). XM3/XM6 straddle the axis, XM7 sits on it; the bias column
XMB/XMR is at the right edge. met2 carries the verticals: outp/outn and x1/x2 at the edges, vss at x = 0,
clk/clkb up to the top edge, nbias and a second vss in the bias column.

Pins: all eight on the met2 pin datatype (69/16), labelled in schematic port order vdd vss clk clkb inp
inn outp outn. Magic orders a subckt's ports layer by layer and, within a layer, in label order, so one pin
layer keeps the schematic order. vdd / vss: met1->met2 via pads on the middle (x = 0) of their full-width
met1 rails (top / bottom); clk, clkb: met2 verticals ending at the top edge; inp, inn: met1 track T4 with a
met2 pad at the left / right edge; outp, outn: met2 verticals ending at the bottom edge. Internal nets carry
text-only labels (li1/met1 datatype 5: nbias, tailt, ta, taill, tb, x1, x2), so the extracted netlist uses
the schematic's names.

Planted faults (``fault=``), each leaving the rest DRC-clean:
``'poly_spacing'`` XM3's gate poly bar extended towards XM6's, 0.18 um apart (poly.2; same net, LVS-clean);
``'short'`` a met1 bridge joining the x1 and x2 segments of track T1 at XM7;
``'open'`` the tb track cut between the sources of XM4 and the rest of tb;
``'reset_open'`` XM7's source and drain left unconnected (no li1 stubs / mcons to x1 and x2).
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
PAIRS = [("XM1", "XM2"), ("XM4", "XM5"), ("XL1", "XL2"), ("XI1N", "XI2N"), ("XI1P", "XI2P")]
# the routing draws these as one finger (one source, one drain strip)
SINGLE_FINGER = ("XMR", "XMB", "XM3", "XM6", "XM7", "XL1", "XL2", "XI1N", "XI1P", "XI2N", "XI2P")
# outer strips must be sources (ta / tb) on both ends
EVEN_FINGERS = ("XM1", "XM2", "XM4", "XM5")

# ------------------------------------------------------------------ geometry constants (dbu)
D = tech.dbu
MC = tech.rule("ct.1")               # mcon 0.17
TRK = MC + 2 * tech.rule("met1.4")   # met1 track height 0.23 (mcon + 0.03 on both long sides)
M1S = tech.rule("met1.2")            # 0.14
PITCH = TRK + M1S                    # 0.37 track pitch
E5 = tech.rule("met1.5")             # met1 past an mcon at a track end, 0.06
PAD_W, PAD_H = D(0.32), D(0.26)      # li1..met2 pad on a gate bar / at a track (horizontal)
SPAD_W, SPAD_H = D(0.26), D(0.32)    # li1..met2 pad on an S/D strip (vertical)
M2W = D(0.26)                        # met2 vertical width
GB_LO = tech.rule("licon.9") + tech.rule("psd.5a")              # 0.235 from the diffusion
GB_HI = GB_LO + tech.rule("licon.1")                            # 0.405
GB_C = (GB_LO + GB_HI) // 2                                     # 0.32
ROW_GAP_A = D(0.40)                  # diffusion gaps in the rows
ROW_GAP_B = D(0.30)
CENTER_GAP = D(0.27)                 # XM3 | XM6 on the axis (difftap.3)
PTAP_H = D(0.29)
Y_ROW_A = D(0.95)                    # row A diffusion bottom (p-tap strip at y = 0 .. 0.29)
TAP_SPACE = D(0.30)                  # tallest PMOS diffusion to the n-tap strip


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
        self.cuts = set()
        self.P = {}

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
        """An mcon with its left edge at x0, centred at yc (each drawn once)."""
        key = (x0, yc - MC // 2)
        if key not in self.cuts:
            self.cuts.add(key)
            self.box("mcon", x0, yc - MC // 2, x0 + MC, yc + MC // 2)
        return kdb.Box(x0, yc - MC // 2, x0 + MC, yc + MC // 2)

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

    @staticmethod
    def xc(b):
        return (b.left + b.right) // 2

    # -------------------------------------------------------------- stubs and tracks
    def stub_to(self, strip, trk, from_top):
        """li1 from a strip (or gate bar) to a track, with the mcon on the track."""
        yc = trk.yc
        if from_top:                       # strip above the track: li down to the mcon bottom
            self.box("li1", strip.left, yc - MC // 2, strip.right, strip.bottom + D(0.005))
        else:
            self.box("li1", strip.left, strip.top - D(0.005), strip.right, yc + MC // 2)
        m = self.mcon(strip.left, yc)
        trk.span(m.left - E5, m.right + E5)
        return m

    def stub_gate(self, gate_bar, x0, trk, from_top):
        """li1 stub of mcon width at x0 from a gate li1 bar to a track."""
        s = kdb.Box(x0, gate_bar.bottom, x0 + MC, gate_bar.top)
        return self.stub_to(s, trk, from_top)

    def draw_track(self, trk, lname="met1", cut=None):
        if trk.x0 is None:
            return None
        y0, y1 = trk.yc - TRK // 2, trk.yc + TRK // 2
        if cut is None:
            return [self.box(lname, trk.x0, y0, trk.x1, y1)]
        a, b = cut
        return [self.box(lname, trk.x0, y0, a, y1), self.box(lname, b, y0, trk.x1, y1)]

    # -------------------------------------------------------------- the cell
    def build(self):
        P = {}
        # ---------------- primitives
        pr = {}
        for n in ("XM0", "XM8", "XM9", "XMB"):
            pr[n] = self.make(n, "bottom")
        for n in ("XI1N", "XI2N"):
            pr[n] = self.make(n, "top")
        for n in ("XM4", "XM1", "XM3", "XM6", "XM2", "XM5"):
            pr[n] = self.make(n, "top")
        for n in ("XI1P", "XL1", "XL2", "XI2P", "XMR"):
            pr[n] = self.make(n, "bottom")
        pr["XM7"] = self.make("XM7", "top")
        W = {n: p.geom["diff"].width() for n, p in pr.items()}
        Wf = {n: p.geom["finger_w"] for n, p in pr.items()}

        # ---------------- vertical plan
        yA = Y_ROW_A
        hA = max(Wf[n] for n in ("XM0", "XM8", "XM9", "XMB"))
        # first channel track: its mcon (and a row B stub ending there) li.3 above row A's strips
        y = yA + hA + D(0.005) + tech.rule("li.3") + MC // 2 + D(0.01)
        for n in ("XI1N", "XI2N"):     # gate-top inverters: their gate pad stays below the first track
            if yA + Wf[n] + GB_C + PAD_H // 2 + M1S > y - TRK // 2:
                raise LvfError(f"comparator layout: {self.devs[n].name} W/nf={tech.um(Wf[n]):g} um is too wide "
                               f"for row A (rows of W/nf {tech.um(hA):g} um)")
        tAB = {}
        for name in ("taill", "tailt", "tb", "ta"):
            tAB[name] = _Track(name, y)
            y += PITCH
        yB = tAB["ta"].yc + MC // 2 + D(0.07)
        yB = -(-yB // 50) * 50
        hB = max(Wf[n] for n in ("XM4", "XM1", "XM3", "XM6", "XM2", "XM5"))
        for n in ("XM4", "XM1", "XM3", "XM6"):
            if Wf[n] != hB:
                raise LvfError(f"comparator layout: row B devices need one finger width; "
                               f"{self.devs[n].name} has {tech.um(Wf[n]):g} um, the row {tech.um(hB):g} um")
        gbB = yB + hB + GB_C                       # row B gate bar centre
        tBP = {"inpn": _Track("inpn", gbB)}
        y = gbB + PAD_H // 2 + M1S + TRK // 2
        for name in ("x2g", "x1g", "vss", "T1"):
            if name in ("vss", "T1"):
                y += (PAD_H - TRK) // 2        # Tvss carries a via pad, taller than a track
            tBP[name] = _Track(name, y)
            y += PITCH
        yP = tBP["T1"].yc + GB_C
        hP = max(Wf[n] for n in ("XI1P", "XL1", "XM7", "XL2", "XI2P", "XMR"))
        # n-tap strip: TAP_SPACE above the tallest PMOS diffusion, and clear of XM7's gate contact
        # (licon.14 from its poly licons, met1.2 from its clk pad)
        w7 = Wf["XM7"]
        yNT = yP + max(hP + TAP_SPACE, w7 + GB_HI + tech.rule("licon.14"),
                       w7 + GB_C + PAD_H // 2 + M1S)
        yNT = -(-yNT // 10) * 10

        # ---------------- row B (x = 0 is the axis)
        xB = {}
        xB["XM3"] = -CENTER_GAP // 2 - W["XM3"]
        xB["XM6"] = CENTER_GAP // 2
        xB["XM1"] = xB["XM3"] - ROW_GAP_B - W["XM1"]
        xB["XM4"] = xB["XM1"] - ROW_GAP_B - W["XM4"]
        xB["XM2"] = -xB["XM1"] - W["XM2"]
        xB["XM5"] = -xB["XM4"] - W["XM5"]
        for n in ("XM4", "XM1", "XM3"):
            P[n] = self.place(n, pr[n], xB[n], yB)
        for n in ("XM6", "XM2", "XM5"):
            P[n] = self.place(n, pr[n], xB[n], yB, mirror=True)

        # ---------------- row A
        x8 = -((W["XM8"] // 2) // 5) * 5
        P["XM8"] = self.place("XM8", pr["XM8"], x8, yA)
        P["XM0"] = self.place("XM0", pr["XM0"], x8 - ROW_GAP_A - W["XM0"], yA)
        # XM9's last drain under XM5's outer source strip: one straight li1 line for tb
        d9 = pr["XM9"].ports["d"]
        d9x = max(b.left for (ln, b) in d9 if ln == "li1")
        x9 = P["XM5"].strips[-1][1].left - d9x
        if x9 < P["XM8"].diff.right + ROW_GAP_A:
            raise LvfError("comparator layout: XM9 does not fit between XM8 and XM5's outer source; "
                           "XM8 is too wide for row B")
        P["XM9"] = self.place("XM9", pr["XM9"], x9, yA)
        x_v1 = P["XM0"].diff.left - D(0.30)
        x_v1 = min(x_v1, P["XM4"].diff.left - D(0.40))
        x_v2 = -x_v1
        if x_v2 - PAD_W // 2 - P["XM9"].diff.right < D(0.20):
            raise LvfError("comparator layout: XM9 reaches the x2 vertical; sizes too large for the floorplan")
        # inverters: drain outside, source inside, gate pad on the x1/x2 vertical
        xi1 = x_v1 - PAD_W // 2 - D(0.10) - W["XI1N"]
        P["XI1N"] = self.place("XI1N", pr["XI1N"], xi1, yA, mirror=True)
        xi2 = x_v2 + PAD_W // 2 + D(0.10)
        P["XI2N"] = self.place("XI2N", pr["XI2N"], xi2, yA)
        xmb = P["XI2N"].diff.right + ROW_GAP_A
        P["XMB"] = self.place("XMB", pr["XMB"], xmb, yA)

        # ---------------- PMOS row
        P["XM7"] = self.place("XM7", pr["XM7"], -W["XM7"] // 2 // 5 * 5, yP, mirror=True)
        x_clk = self.xc(P["XM6"].gates[len(P["XM6"].gates) // 2])
        x_clk = (x_clk // 5) * 5
        x_clkb = -x_clk
        xl2 = max(P["XM7"].diff.right + D(0.44), x_clk + PAD_W // 2 + D(0.17))
        P["XL2"] = self.place("XL2", pr["XL2"], xl2, yP, mirror=True)
        P["XL1"] = self.place("XL1", pr["XL1"], -xl2 - W["XL1"], yP)
        P["XI1P"] = self.place("XI1P", pr["XI1P"], P["XI1N"].diff.right - W["XI1P"], yP, mirror=True)
        P["XI2P"] = self.place("XI2P", pr["XI2P"], P["XI2N"].diff.left, yP)
        dR = max(b.left for (ln, b) in pr["XMR"].ports["d"] if ln == "li1")
        xmr = P["XMB"].role("d")[-1].left - dR
        if xmr < P["XI2P"].diff.right + ROW_GAP_A:
            raise LvfError("comparator layout: XMR does not fit beside XI2P above XMB")
        P["XMR"] = self.place("XMR", pr["XMR"], xmr, yP)
        for a, b in (("XI1P", "XL1"), ("XL1", "XM7"), ("XM7", "XL2"), ("XL2", "XI2P")):
            if P[b].diff.left - P[a].diff.right < D(0.27):
                raise LvfError(f"comparator layout: {a} and {b} overlap in the PMOS row")

        self.rails_and_taps(P, yA, yNT)
        self.row_a(P, yA, tAB, x_v1, x_v2)
        self.row_b(P, yB, tAB, tBP, x_v1, x_v2, x_clk, x_clkb)
        self.pmos(P, yP, tBP, x_v1, x_v2, x_clk)
        self.finish(P, yA, yB, yP, yNT, tAB, tBP, x_v1, x_v2, x_clk, x_clkb)
        return self.top

    # -------------------------------------------------------------- pieces
    def rails_and_taps(self, P, yA, yNT):
        xs = [p.diff.left for p in P.values()] + [p.diff.right for p in P.values()]
        pf = [p for p in P.values() if p.dev.kind == "pfet"]
        self.x_lo = min(xs) - D(0.40)
        self.x_hi = max(xs) + D(1.00)             # room for the vss vertical of XMR and the inn pin
        self.pt = prims.ptap(self.ly, tech.um(self.x_hi - self.x_lo), met1=True)
        prims.place(self.top, self.pt, kdb.Trans(self.x_lo, 0))
        self.vss_rail = self.box("met1", self.x_lo, 0, self.x_hi, PTAP_H)
        nlo, nhi = min(p.diff.left for p in pf), max(p.diff.right for p in pf)
        self.nt = prims.ntap(self.ly, tech.um(nhi - nlo), met1=True)
        prims.place(self.top, self.nt, kdb.Trans(nlo, yNT))
        self.vdd_rail = self.box("met1", self.x_lo, yNT, self.x_hi, yNT + PTAP_H)
        self.ntap_li = kdb.Box(nlo, yNT + tech.rule("licon.5c"), nhi, yNT + tech.rule("licon.5c") + MC)
        self.ptap_li_top = tech.rule("licon.5c") + MC
        # one nwell over the PMOS row and the n-tap (no notches between the devices' own wells)
        nw = kdb.Box()
        for p in pf:
            nw += p.nwell
        nw += kdb.Box(nlo, yNT, nhi, yNT + PTAP_H).enlarged(tech.rule("difftap.10"), tech.rule("difftap.10"))
        self.nwell = self.box("nwell", nw.left, nw.bottom, nw.right, nw.top)

    def source_to_vss(self, strip, yA):
        """mcon on a row A source strip, met1 straight down to the vss rail (over the nbias li1 line)."""
        yc = yA + D(0.185)
        self.mcon(strip.left, yc)
        self.box("met1", strip.left - D(0.03), PTAP_H // 2, strip.right + D(0.03), yc + MC // 2 + E5)

    def row_a(self, P, yA, tAB, x_v1, x_v2):
        # nbias line: the gate li1 bars of XM0, XM8, XM9, XMB joined, extended under XMB's drain
        dB = P["XMB"].role("d")[-1]
        g0 = P["XM0"].gate
        self.nbias_line = self.box("li1", g0.left, g0.bottom, dB.right, g0.top)
        self.label("li1", kdb.Box(g0.left, g0.bottom, g0.left + MC, g0.top), "nbias")
        for n in ("XM0", "XM8", "XM9", "XMB"):
            for s in P[n].role("s"):
                self.source_to_vss(s, yA)
        # XMB diode: drain pad (li1..met2, nbias vertical) with met1 down to an mcon on the nbias line
        pb = self.pad(self.xc(dB), yA + _sd_pad_y(P["XMB"]), vertical=True)
        self.mcon(dB.left, (g0.bottom + g0.top) // 2)
        self.box("met1", dB.left - D(0.03), g0.bottom - E5, dB.right + D(0.03), pb.bottom + D(0.01))
        self.x_nbias = self.xc(dB)
        self.y_nbias_lo = pb.bottom
        # drains up to the channel tracks
        for s in P["XM0"].role("d"):
            self.stub_to(s, tAB["tailt"], from_top=False)
        for s in P["XM8"].role("d"):
            self.stub_to(s, tAB["taill"], from_top=False)
        for s in P["XM9"].role("d"):
            self.stub_to(s, tAB["tb"], from_top=False)
        # output inverters: source li1 down to the p-tap (XI1N) or met1 over the nbias line (XI2N);
        # drain pad for outp/outn; gate bar extended inwards to the x1/x2 vertical's pad
        s1 = P["XI1N"].role("s")[0]
        self.box("li1", s1.left, self.ptap_li_top - D(0.01), s1.right, s1.bottom + D(0.005))
        self.source_to_vss(P["XI2N"].role("s")[0], yA)
        self.inv_pads = {}
        for n, xv in (("XI1N", x_v1), ("XI2N", x_v2)):
            p = P[n]
            dpad = self.pad(self.xc(p.role("d")[0]), yA + _sd_pad_y(p), vertical=True)
            g = p.gate
            gy = (g.bottom + g.top) // 2
            self.box("li1", min(g.left, xv), g.bottom, max(g.right, xv), g.top)
            gpad = self.pad(xv, gy)
            self.inv_pads[n] = (dpad, gpad)

    def row_b(self, P, yB, tAB, tBP, x_v1, x_v2, x_clk, x_clkb):
        # sources and the tail switches' terminals down to channel AB
        for n in ("XM1", "XM2"):
            for s in P[n].role("s"):
                self.stub_to(s, tAB["ta"], from_top=True)
        for n in ("XM4", "XM5"):
            for s in P[n].role("s"):
                self.stub_to(s, tAB["tb"], from_top=True)
        self.stub_to(P["XM3"].role("d")[0], tAB["ta"], from_top=True)
        self.stub_to(P["XM3"].role("s")[0], tAB["tailt"], from_top=True)
        self.stub_to(P["XM6"].role("d")[0], tAB["tb"], from_top=True)
        self.stub_to(P["XM6"].role("s")[0], tAB["taill"], from_top=True)
        # x1 / x2 drains: pads on every drain strip, joined by a met2 comb to the x1/x2 vertical
        ym = yB + _sd_pad_y(P["XM1"])
        self.combs = {}
        for side, names, xv in (("x1", ("XM4", "XM1"), x_v1), ("x2", ("XM2", "XM5"), x_v2)):
            xs = []
            for n in names:
                for s in P[n].role("d"):
                    self.pad(self.xc(s), ym, vertical=True)
                    xs.append(self.xc(s))
            lo, hi = min(xs + [xv]) - M2W // 2, max(xs + [xv]) + M2W // 2
            self.combs[side] = self.box("met2", lo, ym - SPAD_H // 2, hi, ym + SPAD_H // 2)
        # gates: inp / inn on T4 at the gate bars' outer ends; cross-coupling stubs at the inner ends
        g1, g2 = P["XM1"].gate, P["XM2"].gate
        m = self.mcon(g1.left + D(0.08), tBP["inpn"].yc)
        self.inp_track = _Track("inp", tBP["inpn"].yc)
        self.inp_track.span(m.left - E5, m.right + E5)
        m = self.mcon(g2.right - D(0.08) - MC, tBP["inpn"].yc)
        self.inn_track = _Track("inn", tBP["inpn"].yc)
        self.inn_track.span(m.left - E5, m.right + E5)
        g4, g5 = P["XM4"].gate, P["XM5"].gate
        self.stub_gate(g4, g4.right - MC - D(0.02), tBP["x2g"], from_top=False)
        self.stub_gate(g5, g5.left + D(0.02), tBP["x1g"], from_top=False)
        # clock gates: pads on the gate bars of XM3 (clkb) and XM6 (clk)
        gy = (P["XM3"].gate.bottom + P["XM3"].gate.top) // 2
        self.clkb_pad = self.pad(x_clkb, gy)
        self.clk_pad = self.pad(x_clk, gy)
        if self.fault == "poly_spacing":
            # XM3's poly bar lengthened towards XM6's: 0.18 um apart (poly.2 needs 0.21)
            pb3, pb6 = P["XM3"].poly_bar, P["XM6"].poly_bar
            self.box("poly", pb3.right - D(0.05), pb3.bottom, pb6.left - D(0.18), pb3.bottom + D(0.15))

    def pmos(self, P, yP, tBP, x_v1, x_v2, x_clk):
        T1 = tBP["T1"]
        # sources up to the n-tap li1
        for n in ("XI1P", "XL1", "XL2", "XI2P", "XMR"):
            for s in P[n].role("s"):
                self.box("li1", s.left, s.top - D(0.005), s.right, self.ntap_li.bottom + D(0.01))
        # load drains: met1 jumper from an mcon on the strip down into T1
        self.t1_x1, self.t1_x2 = _Track("x1", T1.yc), _Track("x2", T1.yc)
        for n, trk in (("XL1", self.t1_x1), ("XL2", self.t1_x2)):
            s = P[n].role("d")[0]
            yc = yP + D(0.21)
            self.mcon(s.left, yc)
            self.box("met1", s.left - D(0.03), T1.yc - TRK // 2, s.right + D(0.03), yc + MC // 2 + E5)
            trk.span(s.left - D(0.03), s.right + D(0.03))
        # reset switch: drain (x1, left) and source (x2, right) li1 down to T1
        d7, s7 = P["XM7"].role("d")[0], P["XM7"].role("s")[0]
        if d7.left > s7.left:
            raise LvfError("comparator layout: internal: XM7 drain is not on the x1 side")
        if self.fault == "reset_open":
            self.t1_x1.span(d7.left - E5, d7.left)        # tracks keep their ends, nothing lands on them
            self.t1_x2.span(s7.right, s7.right + E5)
        else:
            self.stub_to(d7, self.t1_x1, from_top=True)
            self.stub_to(s7, self.t1_x2, from_top=True)
        # XM7 gate (above): li1 bar extended to the clk vertical's pad
        g7 = P["XM7"].gate
        gy = (g7.bottom + g7.top) // 2
        self.box("li1", g7.left, g7.bottom, x_clk + PAD_W // 2, g7.top)
        self.clk_pad7 = self.pad(x_clk, gy)
        # loads' gates (vss) down to the Tvss track
        for n in ("XL1", "XL2"):
            g = P[n].gate
            x0 = (self.xc(g) - MC // 2) // 5 * 5
            self.stub_gate(g, x0, tBP["vss"], from_top=True)
        # output inverters: drain pads (outp/outn), gate bar extended inwards to the x1/x2 pad on T1
        self.invp_pads = {}
        for n, xv, trk in (("XI1P", x_v1, self.t1_x1), ("XI2P", x_v2, self.t1_x2)):
            p = P[n]
            dpad = self.pad(self.xc(p.role("d")[0]), yP + D(0.21), vertical=True)
            g = p.gate
            self.box("li1", min(g.left, xv), g.bottom, max(g.right, xv), g.top)
            gpad = self.pad(xv, (g.bottom + g.top) // 2)
            trk.span(gpad.left, gpad.right)
            self.invp_pads[n] = (dpad, gpad)
        # replica XMR: drain pad on the nbias vertical; gate bar extended outwards to a vss pad
        dR = P["XMR"].role("d")[-1]
        pr_ = self.pad(self.xc(dR), yP + D(0.21), vertical=True)
        if self.xc(dR) != self.x_nbias:
            raise LvfError("comparator layout: internal: XMR and XMB drains are not aligned")
        self.y_nbias_hi = pr_.top
        gR = P["XMR"].gate
        self.x_vss2 = max(dR.right + D(0.30) + PAD_W // 2, self.x_nbias + M2W + M1S + PAD_W // 2)
        self.x_vss2 = -(-self.x_vss2 // 5) * 5
        self.box("li1", gR.left, gR.bottom, self.x_vss2 + PAD_W // 2, gR.top)
        self.vss2_pad = self.pad(self.x_vss2, (gR.bottom + gR.top) // 2)

    def finish(self, P, yA, yB, yP, yNT, tAB, tBP, x_v1, x_v2, x_clk, x_clkb):
        # --- channel AB tracks (met1) and their labels
        cut = None
        if self.fault == "open":
            # tb cut between XM4's sources and the rest of the net
            s4 = P["XM4"].role("s")[-1]
            a = s4.right + E5
            cut = (a, a + D(0.30))
        for name, trk in tAB.items():
            boxes = self.draw_track(trk, cut=cut if name == "tb" else None)
            if boxes:
                self.label("met1", boxes[-1], name)
        # --- channel BP tracks
        self.t1_x1.span(self.t1_x1.x0, P["XM7"].role("d")[0].right + E5)
        self.t1_x2.span(P["XM7"].role("s")[0].left - E5, self.t1_x2.x1)
        b1 = self.draw_track(self.t1_x1)[0]
        b2 = self.draw_track(self.t1_x2)[0]
        self.label("met1", b1, "x1")
        self.label("met1", b2, "x2")
        if self.fault == "short":
            self.box("met1", b1.right - D(0.01), b1.bottom, b2.left + D(0.01), b1.top)
        # Tvss: both load gates and a pad on the vss vertical at x = 0
        tv = tBP["vss"]
        tv.span(-PAD_W // 2, PAD_W // 2)
        self.draw_track(tv)
        self.pad(0, tv.yc, "met1", "met2")
        # cross-coupling: x1' from the x1 vertical to XM5's gate, x2' from XM4's gate to the x2 vertical
        t2, t3 = tBP["x1g"], tBP["x2g"]
        t2.span(x_v1 - PAD_W // 2, x_v1 + PAD_W // 2)
        t3.span(x_v2 - PAD_W // 2, x_v2 + PAD_W // 2)
        self.draw_track(t2)
        self.draw_track(t3)
        self.pad(x_v1, t2.yc, "met1", "met2")
        self.pad(x_v2, t3.yc, "met1", "met2")

        # --- implants, lvtn and well gaps closed (nsdm/psdm/lvtn spacing 0.38 um)
        self.close_gaps("nsdm", tech.rule("nsdm.1"))
        self.close_gaps("psdm", tech.rule("psdm.1"))
        self.close_gaps("lvtn", tech.rule("lvtn.2"))

        # --- cell edges: everything except the pin extensions is drawn now
        bb = self.top.bbox()
        left, right, bottom, top = bb.left, bb.right, bb.bottom, bb.top
        # inp / inn tracks out to the left / right edge
        self.inp_track.span(left, self.inp_track.x1)
        self.inn_track.span(self.inn_track.x0, right)
        inp_b = self.draw_track(self.inp_track)[0]
        inn_b = self.draw_track(self.inn_track)[0]
        # met2 verticals
        v = {}
        dp1, gp1 = self.inv_pads["XI1N"]
        dp2, gp2 = self.inv_pads["XI2N"]
        pd1, pg1 = self.invp_pads["XI1P"]
        pd2, pg2 = self.invp_pads["XI2P"]
        v["outp"] = self.vert(self.xc(dp1), bottom, pd1.top)
        v["outn"] = self.vert(self.xc(dp2), bottom, pd2.top)
        self.vert(x_v1, gp1.bottom, pg1.top)                          # x1
        self.vert(x_v2, gp2.bottom, pg2.top)                          # x2
        v["clk"] = self.vert(x_clk, self.clk_pad.bottom, top)
        v["clkb"] = self.vert(x_clkb, self.clkb_pad.bottom, top)
        self.vert(self.x_nbias, self.y_nbias_lo, self.y_nbias_hi)     # nbias
        ry = PTAP_H // 2
        vss_pad = self.pad(0, ry, "met1", "met2")
        self.vert(0, ry - PAD_H // 2, tBP["vss"].yc + PAD_H // 2)     # vss to the load gates
        self.pad(self.x_vss2, ry, "met1", "met2")
        self.vert(self.x_vss2, ry - PAD_H // 2, self.vss2_pad.top)   # vss to XMR's gate
        vdd_pad = self.pad(0, yNT + PTAP_H // 2, "met1", "met2")
        inp_pad = self.pad(left + PAD_W // 2, inp_b.center().y, "met1", "met2")
        inn_pad = self.pad(right - PAD_W // 2, inn_b.center().y, "met1", "met2")
        if inn_pad.left - (self.x_vss2 + M2W // 2) < tech.rule("met2.2"):
            raise LvfError("comparator layout: internal: the inn pin pad meets the vss vertical of XMR")
        # --- pins, all on met2 (Magic orders ports layer by layer, then in label order), in the
        # schematic's port order
        pw = D(0.40)
        prims.pin(self.top, "met2", vdd_pad, "vdd")
        prims.pin(self.top, "met2", vss_pad, "vss")
        prims.pin(self.top, "met2", kdb.Box(v["clk"].left, top - pw, v["clk"].right, top), "clk")
        prims.pin(self.top, "met2", kdb.Box(v["clkb"].left, top - pw, v["clkb"].right, top), "clkb")
        prims.pin(self.top, "met2", inp_pad, "inp")
        prims.pin(self.top, "met2", inn_pad, "inn")
        prims.pin(self.top, "met2", kdb.Box(v["outp"].left, bottom, v["outp"].right, bottom + pw), "outp")
        prims.pin(self.top, "met2", kdb.Box(v["outn"].left, bottom, v["outn"].right, bottom + pw), "outn")

    def vert(self, xc, y0, y1):
        return self.box("met2", xc - M2W // 2, y0, xc + M2W // 2, y1)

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


def _sd_pad_y(p: Placed) -> int:
    """Height above a device's diffusion bottom where an S/D pad sits: centred on the finger, on grid."""
    h = p.diff.height()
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
    (schematic device name -> diffusion box (x0, y0, x1, y1) in um; x = 0 is the symmetry axis)}.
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
    return {"cell": CELL, "gds": str(Path(path)), "width_um": round(w, 3), "height_um": round(h, 3),
            "area_um2": round(w * h, 3), "fault": fault, "devices": devices}
