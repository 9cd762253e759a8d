"""The project's own SKY130 device primitives, drawn with klayout.db from the rule values in tech.RULES.

Each primitive is a plain function of sizes in um that returns a :class:`Prim`: ``.cell`` (a klayout.db.Cell
in the given Layout, named deterministically from its sizes, e.g. ``nfet_lvt_w1p00_l0p35_nf2``) and
``.ports`` (role -> list of ``(layer_name, kdb.Box in dbu)`` where a router may connect).

* :func:`nfet` / :func:`pfet`: sky130_fd_pr__nfet_01v8_lvt / pfet_01v8_lvt. Vertical gate fingers over a
  horizontal diffusion; S/D strips alternate s, d, s, ... from the left; every strip has a licon column
  and an li1 strip (optionally mcon + met1); the gates are joined by a poly bar on ``gate_side`` with a
  row of poly licons inside one NPC box, and an li1 bar (optionally met1) over it. Ports 'g', 's', 'd'.
  The pfet draws its own nwell, which needs an n-tap (:func:`ntap`) in the same merged nwell for
  Magic drc(full) (nwell.4).
* :func:`hrpoly`: sky130_fd_pr__res_high_po, a vertical poly bar of one of the kit's widths with a contact
  head at each end (ports 'a' bottom, 'b' top), its body under the poly resistor marker.
* :func:`ptap` / :func:`ntap`: horizontal substrate / n-well tap strips with licons and li1 (optionally
  met1). Port 'b'.
* :func:`contact` (licon -> li1 on diff, tap or poly) and :func:`via_stack` (li1/met1/met2 -> met1/met2/met3):
  cut arrays filling a given box with the enclosure rules, drawn into an existing cell.
* :func:`pin`: a pin shape plus a text label on the pin datatype (a Magic port).
* :func:`place`: instantiate a Prim and get its ports in the parent's coordinates;
  :func:`write_flat_gds`: write a flattened copy of a top cell (no own subcells reach Magic/netgen).

Sizes below minimum or off the 5 nm grid raise ValueError; nothing is clamped or rounded.
"""
from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech
from .tech import GRID
from .tech import rule as R


@dataclass
class Prim:
    """A drawn primitive: its cell, router ports (dbu boxes in the cell's coordinates) and key geometry."""

    cell: kdb.Cell
    ports: dict
    params: dict = field(default_factory=dict)
    geom: dict = field(default_factory=dict)
    layout: kdb.Layout = field(default=None, repr=False)   # kept so the cell outlives its caller's layout

    def __post_init__(self):
        if self.layout is None:
            self.layout = self.cell.layout()

    @property
    def name(self) -> str:
        return self.cell.name

    def port(self, role: str, layer: str = None, index: int = 0) -> kdb.Box:
        """The index-th box of a port role, optionally only on one layer."""
        boxes = [b for (ln, b) in self.ports[role] if layer is None or ln == layer]
        if not boxes:
            raise KeyError(f"{self.name}: no port '{role}' on layer {layer}")
        return boxes[index]


# ---------------------------------------------------------------- small helpers (all in dbu)

def _tok(n: int) -> str:
    """dbu -> name token: 1000 -> '1p00', 420 -> '0p42', 425 -> '0p425'."""
    s = f"{n // 1000}p{n % 1000:03d}"
    return s[:-1] if s.endswith("0") else s


def _floor_grid(x: int) -> int:
    return (x // GRID) * GRID


def _ceil_grid(x: int) -> int:
    return -((-x) // GRID) * GRID


def _cuts_1d(lo: int, hi: int, size: int, space: int) -> list:
    """Start coordinates of as many cuts of `size` at `space` as fit in [lo, hi], centred on the grid."""
    avail = hi - lo
    if avail < size:
        return []
    n = (avail + space) // (size + space)
    span = n * size + (n - 1) * space
    x0 = lo + _floor_grid((avail - span) // 2)
    return [x0 + i * (size + space) for i in range(n)]


def _cut_grid(x0, y0, x1, y1, size, space) -> list:
    xs = _cuts_1d(x0, x1, size, space)
    ys = _cuts_1d(y0, y1, size, space)
    return [kdb.Box(x, y, x + size, y + size) for x in xs for y in ys]


def _bbox(boxes) -> kdb.Box:
    b = kdb.Box()
    for x in boxes:
        b += x
    return b


def _grow_to_area(box: kdb.Box, min_area: int, horizontal: bool) -> kdb.Box:
    """Extend a box symmetrically along one axis (on grid) until its area reaches min_area."""
    if box.area() >= min_area:
        return box
    other = box.height() if horizontal else box.width()
    need = -(-min_area // other)
    cur = box.width() if horizontal else box.height()
    side = _ceil_grid(-(-(need - cur) // 2))
    return box.enlarged(side, 0) if horizontal else box.enlarged(0, side)


def _grow_to_width(box: kdb.Box, min_w: int) -> kdb.Box:
    """Enlarge a box symmetrically (on grid) so both sides reach min_w."""
    dx = _ceil_grid(-(-max(0, min_w - box.width()) // 2))
    dy = _ceil_grid(-(-max(0, min_w - box.height()) // 2))
    return box.enlarged(dx, dy)


def _check_count(n, what="nf") -> int:
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise ValueError(f"{what} must be a whole number >= 1, got {n!r}")
    return n


class _Shapes:
    """Collects (layer_name, Box) shapes, then draws them into a cell (optionally transformed)."""

    def __init__(self):
        self.items = []

    def add(self, lname: str, box: kdb.Box) -> kdb.Box:
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"internal: empty {lname} box {box}")
        self.items.append((lname, box))
        return box

    def draw(self, cell: kdb.Cell, trans: kdb.Trans = None):
        ly = cell.layout()
        for lname, box in self.items:
            cell.shapes(tech.layer(ly, lname)).insert(box if trans is None else box.transformed(trans))


def _prim_cell(layout: kdb.Layout, name: str, shapes: _Shapes, trans: kdb.Trans = None):
    """The cell called `name`: drawn from `shapes` when new, reused when the layout already has it."""
    if layout.has_cell(name):
        return layout.cell(name)
    cell = layout.create_cell(name)
    shapes.draw(cell, trans)
    return cell


def _xports(ports: dict, trans) -> dict:
    """Ports moved by trans: every Box of each entry ((layer, box) pairs, a finger row's box tuples)."""
    if trans is None:
        return ports
    return {k: [tuple(x.transformed(trans) if isinstance(x, kdb.Box) else x for x in e) for e in v]
            for k, v in ports.items()}


# ---------------------------------------------------------------- cut rows shared by devices and taps

def _mcon_met1(sh: _Shapes, li: kdb.Box, horizontal: bool) -> kdb.Box:
    """mcons along an li1 strip of cut width (ct.4 enclosure 0) and the met1 strip over them."""
    c, s = R("ct.1"), R("ct.2")
    e4, e5 = R("met1.4"), R("met1.5")
    if horizontal:
        m1 = kdb.Box(li.left, li.bottom - e4, li.right, li.top + e4)
        m1 = _grow_to_area(m1, R("met1.6"), True)
        xs = _cuts_1d(li.left + e5, li.right - e5, c, s)
        cuts = [kdb.Box(x, li.bottom, x + c, li.bottom + c) for x in xs]
    else:
        m1 = kdb.Box(li.left - e4, li.bottom, li.right + e4, li.top)
        m1 = _grow_to_area(m1, R("met1.6"), False)
        ys = _cuts_1d(li.bottom + e5, li.top - e5, c, s)
        cuts = [kdb.Box(li.left, y, li.left + c, y + c) for y in ys]
    if not cuts:
        raise ValueError(f"internal: li1 strip {li} too short for one mcon")
    for b in cuts:
        sh.add("mcon", b)
    return sh.add("met1", m1)


# ---------------------------------------------------------------- transistors

def _check_mos(kind, w_f: int, l: int):
    if w_f % GRID:
        raise ValueError(f"{kind}: finger width {tech.um(w_f):.4f} um is off the {tech.GRID_UM} um grid")
    if w_f < R("difftap.2"):
        raise ValueError(f"{kind}: finger width W/nf = {tech.um(w_f):.3f} um is below the minimum "
                         f"{tech.RULES['difftap.2']} um (difftap.2)")
    if l < R("poly.1b"):
        raise ValueError(f"{kind}: L = {tech.um(l):g} um is below the minimum {tech.RULES['poly.1b']} um "
                         f"of an lvt device (poly.1b)")


def finger_row_width(nf: int, l) -> int:
    """Width (dbu) of the diffusion of nf gate fingers of length l (um) drawn by finger_row / nfet / pfet."""
    nf = _check_count(nf)
    L = tech.dbu(l)
    sd_in = 2 * R("licon.11") + R("licon.1")
    sd_out = R("licon.5c") + R("licon.1") + R("licon.11")
    return 2 * sd_out + nf * L + (nf - 1) * sd_in


def _fingers(kind: str, Wf: int, L: int, runs: list, met1: bool):
    """Shapes of one diffusion with sum(runs) gate fingers, gate contacts on top (y > Wf).

    runs: finger counts of consecutive gate groups; each group gets its own poly bar with contacts
    and li1 (and met1) bar, so neighbouring groups may carry different gate nets. One NPC box covers
    every poly contact of the row (separate boxes of one-finger groups would break npc.2).
    Returns (shapes, strips [(li1, met1 or None)], bars [(li1, met1 or None, poly)], geom)."""
    nf = sum(runs)
    c, s = R("licon.1"), R("licon.2")
    e11, e5a, e5c = R("licon.11"), R("licon.5a"), R("licon.5c")
    li5 = R("li.5")
    sd_in = e11 + c + e11                 # S/D strip between two gates
    sd_out = e5c + c + e11                # outer S/D strip: diff edge .. licon .. gate
    assert sd_out >= R("poly.7")
    pitch = L + sd_in
    xd = 2 * sd_out + nf * L + (nf - 1) * sd_in

    sh = _Shapes()
    diff = sh.add("diff", kdb.Box(0, 0, xd, Wf))
    gates = [kdb.Box(sd_out + i * pitch, 0, sd_out + i * pitch + L, Wf) for i in range(nf)]

    # poly contact row: licon kept licon.9 + psd.5a (0.235) from the diffusion on both device types
    # (it is the binding rule on the p side, licon.14 = 0.19 on the n side), so nfet and pfet of a
    # pair have the same gate-contact height.
    pc_space = max(R("licon.14"), R("licon.9") + R("psd.5a"))
    bar_y0 = Wf + pc_space - R("licon.8")
    bar_y1 = bar_y0 + R("licon.8") + c + R("licon.8")
    assert bar_y0 - Wf >= R("poly.8")
    for g in gates:
        sh.add("poly", kdb.Box(g.left, -R("poly.8"), g.right, bar_y0))
    pcy = bar_y0 + R("licon.8")
    bars, all_pcs, i0 = [], [], 0
    for n in runs:
        bar = sh.add("poly", kdb.Box(gates[i0].left, bar_y0, gates[i0 + n - 1].right, bar_y1))
        pcx = _cuts_1d(bar.left + R("licon.8a"), bar.right - R("licon.8a"), c, s)
        pcs = [sh.add("licon", kdb.Box(x, pcy, x + c, pcy + c)) for x in pcx]
        all_pcs += pcs
        gli = kdb.Box(min(bar.left, pcs[0].left - li5), pcy, max(bar.right, pcs[-1].right + li5), pcy + c)
        gli = sh.add("li1", _grow_to_area(gli, R("li.6"), True))
        bars.append((gli, _mcon_met1(sh, gli, True) if met1 else None, bar))
        i0 += n
    npc = _grow_to_width(_bbox(all_pcs).enlarged(R("licon.15"), R("licon.15")), R("npc.1"))
    assert npc.bottom - Wf >= R("npc.4")
    sh.add("npc", npc)

    # S/D strips: licon column; li1 strip over the diffusion height and the li.5 overhang of the licons
    ys = _cuts_1d(e5a, Wf - e5a, c, s)
    sd_x = [e5c] + [g.right + e11 for g in gates]
    strips = []
    for x in sd_x:
        for y in ys:
            sh.add("licon", kdb.Box(x, y, x + c, y + c))
        li = sh.add("li1", kdb.Box(x, min(0, ys[0] - li5), x + c, max(Wf, ys[-1] + c + li5)))
        strips.append((li, _mcon_met1(sh, li, False) if met1 else None))

    # implants and well
    imp = "nsdm" if kind == "nfet" else "psdm"
    enc = R("nsd.5a") if kind == "nfet" else R("psd.5a")
    sh.add(imp, _grow_to_width(diff.enlarged(enc, enc), R(f"{imp}.2")))
    sh.add("lvtn", _grow_to_width(diff.enlarged(R("lvtn.4b"), R("lvtn.4b")), R("lvtn.1a")))
    geom = {"diff": diff, "gates": gates, "npc": npc, "pitch": pitch, "sd_x": sd_x, "finger_w": Wf}
    if kind == "pfet":
        geom["nwell"] = sh.add("nwell", _grow_to_width(diff.enlarged(R("difftap.8"), R("difftap.8")),
                                                       R("nwell.1")))
    return sh, strips, bars, geom


def _placed_cell(layout, name, sh, geom, Wf, gate_side):
    """The cell `name` drawn from shapes `sh` with gate contacts on `gate_side` (below the diffusion:
    mirrored about y = Wf/2, the diffusion staying at y = 0 .. Wf), the function t() that moves a box
    of `sh` the same way, and `geom` moved with it."""
    trans = kdb.Trans(0, True, 0, Wf) if gate_side == "bottom" else None
    cell = _prim_cell(layout, name, sh, trans)

    def t(b):
        return b if trans is None else b.transformed(trans)

    geom = {k: ([t(x) for x in v] if k == "gates" else t(v) if isinstance(v, kdb.Box) else v)
            for k, v in geom.items()}
    return cell, t, geom, trans


def _mos(layout, kind: str, w, l, nf, met1: bool, gate_side: str) -> Prim:
    nf = _check_count(nf)
    W, L = tech.dbu(w), tech.dbu(l)
    if gate_side not in ("top", "bottom"):
        raise ValueError(f"gate_side must be 'top' or 'bottom', got {gate_side!r}")
    if W % nf or (W // nf) % GRID:
        raise ValueError(f"{kind}: W={w} um over nf={nf} fingers gives a finger width off the "
                         f"{tech.GRID_UM} um grid")
    Wf = W // nf
    _check_mos(kind, Wf, L)
    sh, strips, bars, geom = _fingers(kind, Wf, L, [nf], met1)
    gli, gm1, bar = bars[0]
    ports = {"g": [("li1", gli)] + ([("met1", gm1)] if met1 else []), "s": [], "d": []}
    for j, (li, m1) in enumerate(strips):
        role = "s" if j % 2 == 0 else "d"
        ports[role].append(("li1", li))
        if met1:
            ports[role].append(("met1", m1))

    name = f"{kind}_lvt_w{_tok(W)}_l{_tok(L)}_nf{nf}" + ("_m1" if met1 else "") + \
           ("_gb" if gate_side == "bottom" else "")
    cell, t, geom, trans = _placed_cell(layout, name, sh, geom, Wf, gate_side)
    geom["poly_bar"] = t(bar)
    params = {"kind": kind, "model": f"sky130_fd_pr__{kind}_01v8_lvt", "w": tech.um(W), "l": tech.um(L),
              "nf": nf, "met1": met1, "gate_side": gate_side}
    return Prim(cell, _xports(ports, trans), params, geom)


def finger_row(layout, kind: str, wf, l, runs, gate_side="top") -> Prim:
    """One diffusion of sum(runs) gate fingers of width wf and length l (um), for several devices that
    share it (a matched pair with its dummies, a series stack): runs are the finger counts of the
    consecutive gate groups, each with its own poly bar, contacts and li1 + met1 bar, so neighbouring
    groups may carry different gate nets. Every S/D strip has licons, li1, mcons and met1.

    Ports: 'strips' (li1 and met1 boxes of strip 0, 1, ... from the left: [(li1, met1)]), 'bars' (li1,
    met1 and poly boxes of each gate group: [(li1, met1, poly)]). The diffusion spans y = 0 .. wf; the
    gate contacts are above it (gate_side 'top') or below ('bottom'). kind: 'nfet' or 'pfet' (the pfet
    draws its own nwell). The cell is named from kind, sizes and runs."""
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"finger_row: kind must be 'nfet' or 'pfet', got {kind!r}")
    if gate_side not in ("top", "bottom"):
        raise ValueError(f"gate_side must be 'top' or 'bottom', got {gate_side!r}")
    runs = [_check_count(n, "a run's finger count") for n in runs]
    if not runs:
        raise ValueError("finger_row: no fingers")
    Wf, L = tech.dbu(wf), tech.dbu(l)
    _check_mos(kind, Wf, L)
    sh, strips, bars, geom = _fingers(kind, Wf, L, runs, True)
    name = f"{kind}_lvt_w{_tok(Wf)}_l{_tok(L)}_r{'-'.join(map(str, runs))}" + \
           ("_gb" if gate_side == "bottom" else "")
    cell, t, geom, _trans = _placed_cell(layout, name, sh, geom, Wf, gate_side)
    ports = {"strips": [(t(li), t(m1)) for li, m1 in strips],
             "bars": [(t(li), t(m1), t(p)) for li, m1, p in bars]}
    params = {"kind": kind, "wf": tech.um(Wf), "l": tech.um(L), "runs": tuple(runs), "gate_side": gate_side}
    return Prim(cell, ports, params, geom)


def nfet(layout, w, l, nf=1, met1=False, gate_side="top") -> Prim:
    """sky130_fd_pr__nfet_01v8_lvt, W = total width over nf fingers (um), L >= 0.35 um.

    Ports: 'g' (li1 bar over the poly contacts; met1 too when met1=True), 's' and 'd' (li1 strips, and
    met1 strips when met1=True), s on strips 0, 2, 4, ... counted from the left. The diffusion spans
    y = 0 .. W/nf; the gate contact is above it (gate_side='top') or below (gate_side='bottom').
    """
    return _mos(layout, "nfet", w, l, nf, met1, gate_side)


def pfet(layout, w, l, nf=1, met1=False, gate_side="top") -> Prim:
    """sky130_fd_pr__pfet_01v8_lvt in its own nwell; same layout and ports as :func:`nfet`."""
    return _mos(layout, "pfet", w, l, nf, met1, gate_side)


# ---------------------------------------------------------------- taps

def _tap(layout, kind: str, length, met1: bool) -> Prim:
    Lt = tech.dbu(length)
    c, s = R("licon.1"), R("licon.2")
    e7 = R("licon.7")
    # licon.7 (0.12) is met along the strip; across it no rule applies, the licon.5c value (0.06) is used
    ey = R("licon.5c")
    h = ey + c + ey
    xs = _cuts_1d(e7, Lt - e7, c, s)
    if not xs:
        raise ValueError(f"{kind}: length {length} um is below {tech.um(2 * e7 + c):.2f} um, the "
                         f"minimum for one licon with licon.7 enclosure")
    sh = _Shapes()
    tap = sh.add("tap", kdb.Box(0, 0, Lt, h))
    if tap.area() < R("nsd.10b"):
        raise ValueError(f"{kind}: tap area below nsd.10b")
    for x in xs:
        sh.add("licon", kdb.Box(x, ey, x + c, ey + c))
    li = sh.add("li1", _grow_to_area(kdb.Box(0, ey, Lt, ey + c), R("li.6"), True))
    ports = {"b": [("li1", li)]}
    if met1:
        ports["b"].append(("met1", _mcon_met1(sh, li, True)))
    imp = "psdm" if kind == "ptap" else "nsdm"
    sh.add(imp, _grow_to_width(tap.enlarged(R("psd.5a"), R("psd.5a")), R(f"{imp}.2")))
    geom = {"tap": tap}
    if kind == "ntap":
        geom["nwell"] = sh.add("nwell", _grow_to_width(tap.enlarged(R("difftap.10"), R("difftap.10")),
                                                       R("nwell.1")))
    name = f"{kind}_l{_tok(Lt)}" + ("_m1" if met1 else "")
    cell = _prim_cell(layout, name, sh)
    return Prim(cell, ports, {"kind": kind, "length": tech.um(Lt), "met1": met1}, geom)


def ptap(layout, length, met1=False) -> Prim:
    """Substrate tap strip (p+ tap in psdm) of the given length (um), y = 0 .. 0.29 um. Port 'b'."""
    return _tap(layout, "ptap", length, met1)


def ntap(layout, length, met1=False) -> Prim:
    """N-well tap strip (n+ tap in nsdm) with its own nwell (merge it with the pfets'). Port 'b'."""
    return _tap(layout, "ntap", length, met1)


# ---------------------------------------------------------------- the precision poly resistor

# the kit's fixed widths of sky130_fd_pr__res_high_po (Magic extracts each as its own model, res_high_po_0p69 ...)
HRPOLY_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
HRPOLY_L_MIN = 0.5  # um, the kit's smallest body length


def hrpoly_model(w) -> str:
    """The kit's model name of a res_high_po of width w (um)."""
    return "sky130_fd_pr__res_high_po_" + f"{w:.2f}".replace(".", "p")


def hrpoly_head() -> int:
    """Length (dbu) of a resistor head outside the body marker: the contact slot (licon.1c) with li.5 on
    both ends, less the li.5 by which Magic's terminal reaches into the marked body."""
    return R("licon.1c") + 2 * R("li.5") - R("li.5")


def hrpoly(layout, w, l) -> Prim:
    """sky130_fd_pr__res_high_po (width w, one of the kit's HRPOLY_WIDTHS, body length l in um), a vertical
    poly bar from y = 0: a head with one contact slot (licon.1b x licon.1c, li1, a column of mcons and
    met1) at each end, the body between them under the poly resistor marker (66/13, exactly l long, so
    that Magic extracts L = l), all in rpm (rpm.3, at least rpm.1a wide), psdm and npc. Ports 'a'
    (bottom head) and 'b' (top head), each [(li1, box), (met1, box)]; geom 'poly', 'body', 'rpm'."""
    if not any(abs(w - k) < 1e-9 for k in HRPOLY_WIDTHS):
        raise ValueError(f"res_high_po: width {w} um is not one of the kit's {', '.join(map(str, HRPOLY_WIDTHS))}")
    W, L = tech.dbu(w), tech.dbu(l)
    if L < tech.dbu(HRPOLY_L_MIN):
        raise ValueError(f"res_high_po: L = {l} um is below the kit's {HRPOLY_L_MIN} um")
    H = hrpoly_head()
    top = 2 * H + L
    sh = _Shapes()
    poly = sh.add("poly", kdb.Box(0, 0, W, top))
    body = sh.add("polyres", kdb.Box(0, H, W, H + L))
    sw, sl, e = R("licon.1b"), R("licon.1c"), R("li.5")
    x0 = _floor_grid((W - sw) // 2)
    ports = {}
    for role, yb in (("a", e), ("b", top - e - sl)):
        sh.add("licon", kdb.Box(x0, yb, x0 + sw, yb + sl))
        li = sh.add("li1", kdb.Box(x0 - e, yb - e, x0 + sw + e, yb + sl + e))
        c = R("ct.1")
        xc = _floor_grid((li.left + li.right - c) // 2)
        m1 = _mcon_met1(sh, kdb.Box(xc, li.bottom, xc + c, li.top), False)
        ports[role] = [("li1", li), ("met1", m1)]
    rpm = _grow_to_width(poly.enlarged(R("rpm.3"), R("rpm.3")), R("rpm.1a"))
    sh.add("rpm", rpm)
    sh.add("psdm", _grow_to_width(poly.enlarged(R("psd.5a"), R("psd.5a")), R("psdm.2")))
    sh.add("npc", _grow_to_width(poly.enlarged(R("licon.15"), R("licon.15")), R("npc.1")))
    cell = _prim_cell(layout, f"hrpoly_w{_tok(W)}_l{_tok(L)}", sh)
    return Prim(cell, ports, {"w": w, "l": l, "model": hrpoly_model(w)},
                {"poly": poly, "body": body, "rpm": rpm})


# ---------------------------------------------------------------- contacts and via stacks

_LICON_ENC = {  # base layer enclosure of licon: (on all sides, on one pair of opposite sides)
    "diff": ("licon.5a", "licon.5c"),
    "tap": ("licon.5c", "licon.7"),     # no all-sides tap rule: the licon.5c value is used, as in ptap()
    "poly": ("licon.8", "licon.8a"),
}


def _plan_cuts(box: kdb.Box, cut: str, size: int, space: int, e_all: int, e_long: int) -> list:
    """Cuts filling box with e_long on the two ends of its longer side and e_all on the others."""
    if box.width() >= box.height():
        ex, ey = e_long, e_all
    else:
        ex, ey = e_all, e_long
    cuts = _cut_grid(box.left + ex, box.bottom + ey, box.right - ex, box.top - ey, size, space)
    if not cuts:
        raise ValueError(f"{cut}: box {box.width() * tech.DBU_UM:.3f} x {box.height() * tech.DBU_UM:.3f} "
                         f"um is too small for one cut with its enclosures")
    return cuts


def _insert(cell: kdb.Cell, lname: str, boxes) -> None:
    li = tech.layer(cell.layout(), lname)
    for b in boxes:
        cell.shapes(li).insert(b)


def contact(cell: kdb.Cell, box: kdb.Box, base: str) -> dict:
    """licon -> li1 filling `box` (dbu) on base 'diff', 'tap' or 'poly' (the base shape is the caller's).

    Draws the licon array and li1 = box (lengthened for li.6 when needed); on poly also the NPC box
    (licon.15 enclosure). Returns {layer_name: Box} of what it drew besides the cuts.
    """
    if base not in _LICON_ENC:
        raise ValueError(f"contact base must be one of {sorted(_LICON_ENC)}, got {base!r}")
    ea = R(_LICON_ENC[base][0])
    el = max(R(_LICON_ENC[base][1]), R("li.5"))
    cuts = _plan_cuts(box, "licon", R("licon.1"), R("licon.2"), ea, el)
    out = {"li1": _grow_to_area(box, R("li.6"), box.width() >= box.height())}
    if base == "poly":
        out["npc"] = _grow_to_width(_bbox(cuts).enlarged(R("licon.15"), R("licon.15")), R("npc.1"))
    _insert(cell, "licon", cuts)
    for lname, b in out.items():
        _insert(cell, lname, [b])
    return out


# metal order and the cut between each metal and the next:
# cut -> (size, space, (lower, upper) enclosure on all sides, (lower, upper) on one pair of opposite sides)
_METALS = ["li1", "met1", "met2", "met3"]
_CUTS = {
    "mcon": ("ct.1", "ct.2", ("ct.4", "met1.4"), ("ct.4", "met1.5")),
    "via": ("via.1a", "via.2", ("via.4a", "met2.4"), ("via.5a", "met2.5")),
    "via2": ("via2.1a", "via2.2", ("via2.4", "met3.4"), ("via2.5", "met3.4")),
}
_CUT_ABOVE = {"li1": "mcon", "met1": "via", "met2": "via2"}
_MIN_AREA = {"li1": "li.6", "met1": "met1.6", "met2": "met2.6", "met3": "met3.6"}
_MIN_WIDTH = {"li1": "li.1", "met1": "met1.1", "met2": "met2.1", "met3": "met3.1"}


def via_stack(cell: kdb.Cell, box: kdb.Box, bottom: str = "li1", top: str = "met1") -> dict:
    """Cut arrays and metals from `bottom` to `top` (li1, met1, met2, met3), all filling `box` (dbu).

    Each cut level is placed inside box with the larger of the lower and upper metal enclosures (the
    one-pair-of-sides value along the box's longer side). Each metal is drawn as box, lengthened along
    the longer side when its minimum area needs it. Returns {layer_name: Box}.
    """
    if bottom not in _METALS or top not in _METALS or _METALS.index(bottom) >= _METALS.index(top):
        raise ValueError(f"via_stack: need bottom below top among {_METALS}, got {bottom!r} -> {top!r}")
    levels = _METALS[_METALS.index(bottom):_METALS.index(top) + 1]
    for m in levels:
        if min(box.width(), box.height()) < R(_MIN_WIDTH[m]):
            raise ValueError(f"via_stack: box narrower than {_MIN_WIDTH[m]} on {m}")
    cuts = {}
    for lower in levels[:-1]:                    # plan every level before drawing any
        cut = _CUT_ABOVE[lower]
        size_id, space_id, all_ids, long_ids = _CUTS[cut]
        cuts[cut] = _plan_cuts(box, cut, R(size_id), R(space_id),
                               max(R(i) for i in all_ids), max(R(i) for i in long_ids))
    horizontal = box.width() >= box.height()
    out = {m: _grow_to_area(box, R(_MIN_AREA[m]), horizontal) for m in levels}
    for cut, boxes in cuts.items():
        _insert(cell, cut, boxes)
    for m, b in out.items():
        _insert(cell, m, [b])
    return out


# ---------------------------------------------------------------- pins, placement, output

def pin(cell: kdb.Cell, layer: str, box: kdb.Box, name: str) -> kdb.Text:
    """Pin shape plus text label `name` on the pin datatype of `layer` (li1, met1, met2, met3).

    The box should lie on drawn `layer` metal; the label sits at the box centre.
    """
    if layer not in tech.PIN:
        raise ValueError(f"pin layer must be one of {sorted(tech.PIN)}, got {layer!r}")
    if not name or any(ch.isspace() for ch in name):
        raise ValueError(f"pin name must be a non-empty word, got {name!r}")
    li = tech.layer(cell.layout(), layer + ".pin")
    cell.shapes(li).insert(box)
    ctr = box.center()
    text = kdb.Text(name, kdb.Trans(_floor_grid(ctr.x), _floor_grid(ctr.y)))
    cell.shapes(li).insert(text)
    return text


def place(parent: kdb.Cell, prim: Prim, trans: kdb.Trans = None) -> dict:
    """Instantiate prim in parent with trans (default identity); its ports in parent coordinates."""
    trans = trans or kdb.Trans()
    parent.insert(kdb.CellInstArray(prim.cell.cell_index(), trans))
    return _xports(prim.ports, trans)


def write_flat_gds(top: kdb.Cell, path) -> str:
    """Write a flattened copy of `top` (one cell, no subcells, same name) to a GDS file; returns the path.

    The source layout is left as it is.
    """
    from pathlib import Path

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    out = tech.new_layout()
    flat = out.create_cell(top.name)
    flat.copy_tree(top)
    flat.flatten(-1, True)
    if len(out.top_cells()) != 1 or flat.child_cells() != 0:
        raise RuntimeError(f"internal: flattening {top.name} left subcells")
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.write_context_info = False
    out.write(str(path), opts)
    return str(path)
