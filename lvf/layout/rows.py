"""Placement and routing of a cell drawn as rows of devices: the helper behind the comparator's and the
preamp's layouts (and, next, the trim DAC's).

The designer writes a floorplan (:class:`Floorplan`): rows from bottom to top, each a list of
:class:`Group` left to right; a group is one diffusion whose fingers belong to one or more devices of
the schematic (a matched pair in common centroid with its dummies, a series stack, a single device).
The designer names each finger's device and each S/D strip's net; every size comes from the schematic's
netlist (finger width W/nf, L) and everything is checked against it: every device has exactly its nf
fingers, each finger's strips are its drain and source, its gate group is its gate net, its bulk the
row's well. :func:`mirrored` builds a mirror-symmetric row from its left half (devices and nets swapped
by the floorplan's pairs); :func:`common_centroid` writes the finger and strip order of a matched pair.
A :class:`ResRow` is a row of vertical res_high_po bars (prims.hrpoly), each named by its resistor and
the nets of its two heads, held to the netlist the same way (every resistor one bar between its two
ends, one width and length a row, the body on the substrate's net); its bottom heads route in the
channel below it, its top heads in the channel above.

Routing is by construction, in three layers:

- every S/D strip and every gate bar has met1 (the primitive's); a vertical met1 stub carries it into
  the routing channel beside its row (S/D strips on the side away from the gates, gate bars on the gate
  side), where a via1 lands it on its net's met2 segment;
- each channel holds horizontal met2 segments on slots, one segment per net, packed by the left-edge
  rule (a net and its mirror partner on one slot where they do not overlap), slot 0 next to the row;
- a net in more than one channel (or on a tap rail, or a port) gets a vertical met3 column with a
  via2 on each of its segments; a mirrored pair of nets gets columns at mirrored x.

Tap rows (:class:`Tap`) are full-width rails (tap, li1, met1, met2) of vss or vdd that the columns
of those nets land on. Every pfet row and n-tap rail in a run of consecutive p bands sits in one
n-well. Ports get a met3 pin (a label on 70/16, in the order given) on their column; every other net
a text label (69/5), so the extracted netlist carries the schematic's names.

Every coordinate is an integer number of database units on the 5 nm grid; nothing is clamped: a size
the primitives refuse, a floorplan that misses a device or a finger, a strip that is not its
finger's drain or source, is an LvfError naming it.
"""
from dataclasses import dataclass, field

import klayout.db as kdb

from . import prims, tech
from ..errors import LvfError
from ..netlist import res_width as netlist_res_width

R = tech.rule
G = tech.GRID

# ------------------------------------------------------------------ routing geometry (dbu)
V1 = R("via.1a")                                   # 0.15
V2 = R("via2.1a")                                  # 0.20
SLOT_H = V2 + 2 * R("via2.4")                      # 0.28: met2 slot height (via2 with its enclosure)
# 0.46: two stubs from opposite rows at one x, ending on neighbouring slots, keep met1.2 apart
SLOT_PITCH = max(SLOT_H + R("met2.2"), 2 * (V1 // 2 + R("via.5a")) + R("met1.2"))
V1_M2_X = V1 // 2 + R("met2.5")                    # met2 half-length past a via1 centre along a slot
V2_M2_X = V2 // 2 + R("via2.5")                    # met2 half-length past a via2 centre along a slot
STUB_HW = V1 // 2 + R("via.4a")                    # 0.13: half-width of a met1 stub's via pad
STUB_HH = V1 // 2 + R("via.5a")                    # 0.16: half-height of that pad (along the stub)
COL_HW = V2 // 2 + R("met3.4")                     # 0.165: half-width of a met3 column
COL_PITCH = 2 * COL_HW + 2 * R("met3.2")           # 0.93: one met3 spacing more than the rule (less coupling)
COL_MIN_LEN = -(-tech.dbu2(tech.RULES["met3.6"]) // (2 * COL_HW) // G) * G + G
SLOT_EDGE = max(COL_HW, STUB_HH)                   # a slot's metal reaches this far from its centre
CH_SPACE = R("met1.2")                             # a row's metal to its first slot's metal
BAND_GAP = R("met3.2")                             # one unit's metal to the next unit's
RAIL_VIA_PITCH = tech.dbu(0.64)
# the first met2 slot over a row, in from its gate-side diffusion edge: the via's met1 pad then keeps
# met1.2 from the gate bar's met1 (0.205 beyond that edge)
ROW_SLOT0 = STUB_HH - (tech.dbu(0.205) - R("met1.2"))
FEOL_GAP_SAME = tech.dbu(0.45)                     # diffusion + 0.18 of two rows of one kind
FEOL_GAP_NP = tech.dbu(0.60)                       # the same between an n and a p band
ENC = R("lvtn.4b")                                 # diffusion -> lvtn (and nwell) enclosure, 0.18
GROUP_GAP = tech.dbu(0.50)                         # default diffusion gap between groups in a row
TAP_W = tech.dbu(0.29)                             # a tap strip's width (prims.ntap)
ISLAND_TAP_SPACE = R("difftap.3")                  # a p island's diffusion to its n-tap
# a p island's diffusion or tap to an n diffusion beside it: n-well (0.18 past them) 0.34 from the n
# diffusion, and the tap's nsdm a full nsdm.1 from the n group's
ISLAND_GAP = max(ENC + R("difftap.9"), R("nsdm.1") + 2 * R("nsd.5a")) + 2 * G
RES_GAP = 2 * R("poly.2")                          # 0.42: poly between two resistor bars of a row
RES_KEEP = R("rpm.3")                              # a resistor row's FEOL reaches this far past its poly


# ------------------------------------------------------------------ the floorplan

@dataclass(frozen=True)
class Group:
    """One diffusion: `fingers` names the device of each gate finger, left to right; `strips` the net of
    each S/D strip (one more than the fingers). A finger between strips a and b must be a device whose
    drain and source are a and b (either way round)."""

    fingers: tuple
    strips: tuple
    name: str = ""
    kind: str = None       # 'pfet' for a p island in an nfet row (its own n-well and n-tap); None: the row's

    def __post_init__(self):
        object.__setattr__(self, "fingers", tuple(self.fingers))
        object.__setattr__(self, "strips", tuple(self.strips))
        if len(self.strips) != len(self.fingers) + 1:
            raise LvfError(f"floorplan group {self.name or self.fingers}: {len(self.fingers)} fingers need "
                           f"{len(self.fingers) + 1} strips, not {len(self.strips)}")

    @classmethod
    def of(cls, fingers: str, strips: str, name="", kind=None):
        """Group.of('XM1 XM1 XM2 XM2', 'ta d1 ta d2 ta'): the same from space-separated words."""
        return cls(tuple(fingers.split()), tuple(strips.split()), name, kind)


@dataclass(frozen=True)
class Row:
    """A row of devices of one kind ('nfet' or 'pfet'); gate contacts on `gate_side` ('top' or
    'bottom'); groups left to right, `gap` (um) between diffusions, the row centred on x = 0.
    `share`: route in one channel with the device row below (its upper face and this row's lower
    face); False gives each face a channel of its own (where stubs from both rows would cross both
    ways)."""

    kind: str
    gate_side: str
    groups: tuple
    gap: float = None
    name: str = ""
    share: bool = True
    axis: str = None       # a group name: that group, not the whole row, is centred on x = 0


@dataclass(frozen=True)
class Tap:
    """A full-width tap rail: 'ptap' (substrate) or 'ntap' (n-well) tied to `net`."""

    kind: str
    net: str
    name: str = ""


@dataclass(frozen=True)
class ResRow:
    """A row of vertical res_high_po bars, left to right: `devices` names each bar's resistor, `bottom`
    and `top` the nets of its two heads (a resistor's two ends, either way round). Every bar has the
    schematic's width and length (all of one size), `gap` (um) between bars, the row centred on x = 0;
    its bottom heads route in the channel below, its top heads in the channel above."""

    devices: tuple
    bottom: tuple
    top: tuple
    gap: float = None
    name: str = ""
    share: bool = True
    gate_side: str = "bottom"   # no gates: the bars are placed from their bottom ends, as a gate-bottom row is

    def __post_init__(self):
        for k in ("devices", "bottom", "top"):
            object.__setattr__(self, k, tuple(getattr(self, k)))
        if not (len(self.devices) == len(self.bottom) == len(self.top)):
            raise LvfError(f"floorplan resistor row {self.name}: {len(self.devices)} bars need as many bottom "
                           f"and top nets, not {len(self.bottom)} and {len(self.top)}")

    @classmethod
    def of(cls, devices: str, bottom: str, top: str, name="", gap=None):
        """ResRow.of('XRP1 XRN1', 'rp rn', 'vdd vdd'): the same from space-separated words."""
        return cls(tuple(devices.split()), tuple(bottom.split()), tuple(top.split()), gap, name)


@dataclass(frozen=True)
class Floorplan:
    """Rows bottom to top; `pairs`: mirrored partners, devices and nets alike ('XM1': 'XM2', 'x1': 'x2',
    in one direction; the reverse is implied); `priority`: nets routed first (the nearest slot to the
    row, the first choice of column); `quiet`: nets whose columns keep a free column position on both
    sides (less coupling); `ports`: the cell's ports in label order; `body`: the bulk net of each device
    kind."""

    rows: tuple
    ports: tuple
    pairs: dict = field(default_factory=dict)
    priority: tuple = ()
    quiet: tuple = ()
    body: dict = field(default_factory=lambda: {"nfet": "vss", "pfet": "vdd", "res": "vss"})

    def swap(self, name: str) -> str:
        for a, b in self.pairs.items():
            if name == a:
                return b
            if name == b:
                return a
        return name


def _swap_map(pairs):
    m = {}
    for a, b in pairs.items():
        m[a], m[b] = b, a
    return m


def mirror_group(g: Group, pairs: dict) -> Group:
    """The group mirrored about a vertical axis: finger and strip order reversed, devices and nets
    swapped with their partners."""
    m = _swap_map(pairs)
    return Group(tuple(m.get(f, f) for f in reversed(g.fingers)), tuple(m.get(s, s) for s in reversed(g.strips)),
                 (g.name + "_m") if g.name else "", g.kind)


def mirrored(left, centre, pairs) -> tuple:
    """A row's groups left to right from its left half: left, then the centred groups, then the left half
    mirrored (right-most first)."""
    return tuple(left) + tuple(centre) + tuple(mirror_group(g, pairs) for g in reversed(tuple(left)))


def common_centroid(a: str, b: str, source: str, drain_a: str, drain_b: str, units: int, dummy: str = None,
                    order: str = "ABBA", split: bool = False):
    """One diffusion of a matched pair in units of two fingers sharing a drain (source, drain, source):
    `order` spells the units ('ABBA', 'AB', 'BA', 'ABBAABBA', ...; each letter one unit of `units` in
    all per device), with a dummy finger at each end when `dummy` names the dummy device (its strips are
    the source net). Every strip between units is the shared source. split=True returns the row's two
    halves as two diffusions (left, right), cut at the middle source strip, for a device to sit between
    them on the axis; the other row of a quad then needs the same gap there."""
    if set(order) - {"A", "B"} or order.count("A") != units or order.count("B") != units:
        raise LvfError(f"common_centroid: order {order!r} must hold {units} units of A and of B")
    fingers, strips = [], [source]
    if dummy:
        fingers.append(dummy)
        strips.append(source)
    for u in order:
        dev, drn = (a, drain_a) if u == "A" else (b, drain_b)
        fingers += [dev, dev]
        strips += [drn, source]
    if dummy:
        fingers.append(dummy)
        strips.append(source)
    name = f"{a}_{b}_{order}"
    if not split:
        return Group(tuple(fingers), tuple(strips), name)
    if len(fingers) % 2:
        raise LvfError(f"common_centroid: {name} has an odd number of fingers and no middle strip to cut at")
    h = len(fingers) // 2
    return (Group(tuple(fingers[:h]), tuple(strips[:h + 1]), name + "_l"),
            Group(tuple(fingers[h:]), tuple(strips[h:]), name + "_r"))


# ------------------------------------------------------------------ results

@dataclass
class Terminal:
    net: str
    kind: str          # 'sd' or 'gate'
    device: str        # a strip's devices joined by '/', a gate bar's device(s)
    x: int             # centre of its stub
    edge: int          # y where its met1 ends towards the channel
    band: int          # index of its channel in the band list
    group: "PlacedGroup" = None
    index: int = 0     # its strip (kind 'sd') or bar (kind 'gate') in the group
    drop: int = None   # the band of a rail of its net next to its channel: met1 straight down (or up) to it

    @property
    def box(self) -> kdb.Box:
        """Its met1: the strip, or the gate bar."""
        return self.group.strips[self.index] if self.kind == "sd" else self.group.bars[self.index][1]


@dataclass
class Segment:
    net: str
    band: int
    x0: int
    x1: int
    slot: int = None
    y: int = None      # slot centre
    over: int = None   # the row it runs over (on one of its row slots) instead of in its channel


@dataclass
class Column:
    net: str
    x: int
    lo: int            # band indices
    hi: int
    y0: int = None
    y1: int = None
    sym: bool = True   # part of a mirror-symmetric placement (on the axis, or with its mirror image)


@dataclass
class PlacedGroup:
    group: Group
    row: int
    kind: str
    wf: int
    l: int
    diff: kdb.Box
    strips: list       # met1 boxes, left to right
    bars: list         # (net, met1 box, poly box, devices)
    gates: list        # poly gate boxes (over the diffusion), left to right
    npc: kdb.Box = None
    tap: kdb.Box = None   # a p island's n-tap (its met1 is the last of strips)
    rpm: kdb.Box = None   # a resistor bar's rpm (kind 'res': diff is its poly, strips its heads' met1)


@dataclass
class Built:
    top: kdb.Cell
    groups: list
    terminals: list
    segments: list
    columns: list
    rails: dict        # band -> (net, met2 box)
    bands: list        # ('ch'|'row'|'rail', row index, y0, y1)

    def segments_of(self, net):
        return [s for s in self.segments if s.net == net]

    def group_of(self, device):
        return [p for p in self.groups if device in p.group.fingers]


# ------------------------------------------------------------------ checks against the netlist

def _devices(sub):
    out = {}
    for d in sub.devices:
        k = d.name.upper()
        if k in out:
            raise LvfError(f"{sub.name}: device {d.name} appears twice")
        out[k] = d
    return out


def check_floorplan(fp: Floorplan, sub) -> dict:
    """Hold the floorplan to the netlist; returns {group id: (wf um, l um)} and raises LvfError on the first
    difference: a device missing or placed with another finger count than its nf, a finger whose
    strips are not its drain and source, a group mixing finger widths or lengths, a bulk that is not
    the row's well, a port the floorplan does not pin."""
    devs = _devices(sub)
    count = {k: 0 for k in devs}
    sizes = {}
    ports = [p.lower() for p in sub.ports]
    if sorted(p.lower() for p in fp.ports) != sorted(ports):
        raise LvfError(f"{sub.name} layout: the floorplan pins {list(fp.ports)}, the schematic's ports are "
                       f"{sub.ports}")
    for ri, row in enumerate(fp.rows):
        if isinstance(row, Tap):
            if row.kind not in ("ptap", "ntap"):
                raise LvfError(f"floorplan row {ri}: tap kind must be ptap or ntap, not {row.kind!r}")
            continue
        if isinstance(row, ResRow):
            wl = set()
            for gi, (f, lo, hi) in enumerate(zip(row.devices, row.bottom, row.top)):
                where = f"{sub.name} layout: resistor row {row.name or ri}, bar {gi}"
                d = devs.get(f.upper())
                if d is None:
                    raise LvfError(f"{where}: no device {f} in the schematic")
                if d.kind != "res":
                    raise LvfError(f"{where}: {d.name} is an {d.kind}, not a res_high_po")
                if len(d.nodes) != 3:
                    raise LvfError(f"{where}: {d.name} needs 3 nodes (its two ends and its body)")
                a, b, bn = (n.lower() for n in d.nodes)
                if bn != fp.body["res"].lower():
                    raise LvfError(f"{where}: {d.name}'s body is {bn}, the substrate's is {fp.body['res']}")
                if sorted((lo.lower(), hi.lower())) != sorted((a, b)):
                    raise LvfError(f"{where} ({d.name}) joins {lo} and {hi}; its ends are {a} and {b}")
                if float(d.params.get("m", 1)) != 1 or float(d.params.get("mult", 1)) != 1:
                    raise LvfError(f"{where}: {d.name} has m or mult > 1; one bar is one resistor")
                try:
                    wl.add((round(netlist_res_width(d.model), 4), round(d.l, 4)))
                except (KeyError, ValueError):
                    raise LvfError(f"{where}: {d.name} needs a numeric L (um)") from None
                count[f.upper()] += 1
                sizes[(ri, gi)] = (netlist_res_width(d.model), d.l)
            if len(wl) != 1:
                raise LvfError(f"{sub.name} layout: resistor row {row.name or ri}: one row needs one width and "
                               f"length; its resistors have {sorted(wl)} (W, L)")
            continue
        if row.kind not in ("nfet", "pfet") or row.gate_side not in ("top", "bottom"):
            raise LvfError(f"floorplan row {ri} ({row.name}): kind {row.kind!r} / gate side {row.gate_side!r}")
        for gi, g in enumerate(row.groups):
            where = f"{sub.name} layout: row {row.name or ri}, group {g.name or gi}"
            kind = g.kind or row.kind
            if kind != row.kind and not (row.kind == "nfet" and kind == "pfet"):
                raise LvfError(f"{where}: a {kind} group in an {row.kind} row (only p islands in n rows)")
            wl = set()
            for i, f in enumerate(g.fingers):
                d = devs.get(f.upper())
                if d is None:
                    raise LvfError(f"{where}: finger {i}: no device {f} in the schematic")
                if d.kind != kind:
                    raise LvfError(f"{where}: {d.name} is an {d.kind}, the group holds {kind}s")
                dn, gn, sn, bn = (n.lower() for n in d.nodes)
                if bn != fp.body[kind].lower():
                    raise LvfError(f"{where}: {d.name}'s bulk is {bn}, the well's is {fp.body[kind]}")
                a, b = g.strips[i].lower(), g.strips[i + 1].lower()
                if sorted((a, b)) != sorted((dn, sn)):
                    raise LvfError(f"{where}: finger {i} ({d.name}) sits between strips {a} and {b}; its "
                                   f"drain and source are {dn} and {sn}")
                wf = d.w / d.nf
                wl.add((round(wf, 4), round(d.l, 4)))
                count[f.upper()] += 1
            if len(wl) != 1:
                raise LvfError(f"{where}: one diffusion needs one finger width and length; its devices have "
                               f"{sorted(wl)} (W/nf, L)")
            sizes[(ri, gi)] = wl.pop()
    for k, n in count.items():
        if devs[k].kind == "res":
            if n != 1:
                raise LvfError(f"{sub.name} layout: {devs[k].name} is placed as {n} bars; a resistor is one bar")
            continue
        if n != devs[k].nf:
            raise LvfError(f"{sub.name} layout: {devs[k].name} has nf={devs[k].nf} in the schematic and "
                           f"{n} finger(s) in the floorplan")
    return sizes


def _runs(g: Group, devs):
    """(gate net, finger count, devices) of consecutive fingers sharing a gate net."""
    out = []
    for f in g.fingers:
        net = devs[f.upper()].nodes[1].lower()
        if out and out[-1][0] == net:
            out[-1] = (net, out[-1][1] + 1, out[-1][2] | {f})
        else:
            out.append((net, 1, {f}))
    return out


# ------------------------------------------------------------------ the builder

class _Builder:
    def __init__(self, layout, name, sub, fp: Floorplan, omit=(), priority=()):
        self.ly = layout
        self.sub = sub
        self.fp = fp
        self.devs = _devices(sub)
        self.sizes = check_floorplan(fp, sub)
        self.omit = {d.upper() for d in omit if isinstance(d, str)}
        self.omit_nets = {(r, n.lower()) for r, n in (d for d in omit if not isinstance(d, str))}
        self.swap = _swap_map({a.lower(): b.lower() for a, b in fp.pairs.items()})
        self.priority = [n.lower() for n in (priority or fp.priority)]
        if layout.has_cell(name):
            raise LvfError(f"layout: the layout already has a cell '{name}'")
        self.top = layout.create_cell(name)

    def sw(self, net):
        return self.swap.get(net, net)

    def box(self, lname, b):
        if b.width() <= 0 or b.height() <= 0:
            raise LvfError(f"layout: internal: empty {lname} box {b}")
        for v in (b.left, b.bottom, b.right, b.top):
            if v % G:
                raise LvfError(f"layout: internal: {lname} box {b} is off the grid")
        self.top.shapes(tech.layer(self.ly, lname)).insert(b)
        return b

    def via(self, lname, xc, yc, size):
        h = size // 2
        return self.box(lname, kdb.Box(xc - h, yc - h, xc + h, yc + h))

    # -------------------------------------------------------------- placement in x
    def place_rows(self):
        """Primitives for every group, x positions (each row centred on x = 0), gate nets per bar. A p
        island in an n row gets a vertical n-tap on its side away from the axis (ISLAND_TAP_SPACE from its
        diffusion) and ISLAND_GAP from its neighbours, for the n-well and implant spacings."""
        self.pg = {}        # (ri, gi) -> (prim, x_left of the diffusion, runs, tap prim or None, tap side)
        for ri, row in enumerate(self.fp.rows):
            if isinstance(row, Tap):
                continue
            if isinstance(row, ResRow):
                self._place_bars(ri, row)
                continue
            items = []
            for gi, g in enumerate(row.groups):
                wf, l = self.sizes[(ri, gi)]
                runs = _runs(g, self.devs)
                kind = g.kind or row.kind
                try:
                    prim = prims.finger_row(self.ly, kind, wf, l, [n for _, n, _ in runs], row.gate_side)
                    tap = prims.ntap(self.ly, wf, met1=True) if kind != row.kind else None
                except ValueError as e:
                    raise LvfError(f"{self.sub.name} layout: row {row.name or ri} group {g.name or gi}: {e}") \
                        from None
                items.append((gi, prim, runs, tap))
            gap = GROUP_GAP if row.gap is None else tech.dbu(row.gap)
            tw = TAP_W + ISLAND_TAP_SPACE

            def width(it):
                return it[1].geom["diff"].width() + (tw if it[3] is not None else 0)

            gaps = [max(gap, ISLAND_GAP) if (a[3] is not None or b[3] is not None) else gap
                    for a, b in zip(items, items[1:])]
            total = sum(width(it) for it in items) + sum(gaps)
            x = -((total // 2) // G) * G
            if row.axis is not None:
                names = [row.groups[it[0]].name for it in items]
                if row.axis not in names:
                    raise LvfError(f"{self.sub.name} layout: row {row.name or ri}: no group {row.axis!r} to "
                                   "centre on the axis")
                k = names.index(row.axis)
                left = sum(width(it) for it in items[:k]) + sum(gaps[:k])
                x = -left - ((width(items[k]) // 2) // G) * G
            for k, (gi, prim, runs, tap) in enumerate(items):
                w = width((gi, prim, runs, tap))
                side = None
                xd = x
                if tap is not None:
                    side = "left" if x + w // 2 < 0 else "right"
                    xd = x + tw if side == "left" else x
                self.pg[(ri, gi)] = (prim, xd, runs, tap, side)
                x += w + (gaps[k] if k < len(gaps) else 0)

    def _place_bars(self, ri, row):
        """A resistor row: one res_high_po primitive per bar, `gap` apart (RES_GAP by default), centred."""
        w, l = self.sizes[(ri, 0)]
        try:
            prim = prims.hrpoly(self.ly, w, l)
        except ValueError as e:
            raise LvfError(f"{self.sub.name} layout: resistor row {row.name or ri}: {e}") from None
        gap = RES_GAP if row.gap is None else tech.dbu(row.gap)
        bw = prim.geom["poly"].width()
        n = len(row.devices)
        total = n * bw + (n - 1) * gap
        x = -((total // 2) // G) * G
        for gi in range(n):
            self.pg[(ri, gi)] = (prim, x, None, None, None)
            x += bw + gap

    # -------------------------------------------------------------- bands
    def make_bands(self):
        """Bands bottom to top: rails, rows and the routing channels between them. Two device rows next to
        each other share the one channel between them (the lower row's upper face and the upper row's
        lower face: a two-sided channel); a row next to a rail, or at the top or bottom, has a channel of
        its own on that side."""
        self.bands = []     # dicts: kind ('ch', 'row', 'rail'), row index
        self.row_band = {}
        self.face = {}      # (row, 'lo' | 'hi') -> channel band
        for ri, row in enumerate(self.fp.rows):
            if isinstance(row, Tap):
                self.bands.append({"kind": "rail", "row": ri, "net": row.net.lower()})
                continue
            if self.bands and self.bands[-1]["kind"] == "ch" and row.share:
                lo = len(self.bands) - 1           # shared with the row below
            else:
                lo = len(self.bands)
                self.bands.append({"kind": "ch", "row": ri})
            self.face[(ri, "lo")] = lo
            self.row_band[ri] = len(self.bands)
            self.bands.append({"kind": "row", "row": ri})
            self.face[(ri, "hi")] = len(self.bands)
            self.bands.append({"kind": "ch", "row": ri})
        # a row's upper channel shared with the next row keeps that row's index too (for the record)

    def channel(self, ri, kind):
        """The channel band of row ri's gate side (kind 'gate') or S/D side ('sd')."""
        top = self.fp.rows[ri].gate_side == "top"
        up = (kind == "gate") == top
        return self.face[(ri, "hi" if up else "lo")]

    # -------------------------------------------------------------- terminals (x only for now)
    def terminals(self):
        self.terms = []
        self.placed = []
        for (ri, gi), (prim, x0, runs, tap, side) in sorted(self.pg.items()):
            row = self.fp.rows[ri]
            if isinstance(row, ResRow):
                self._bar_terminals(ri, gi, row, prim, x0)
                continue
            g = row.groups[gi]
            t = kdb.Trans(x0, 0)
            strips = [m1.transformed(t) for (_li, m1) in prim.ports["strips"]]
            tap_box = None
            if tap is not None:
                tt = self._tap_trans(prim, x0, side)
                strips.append(tap.port("b", "met1").transformed(tt))
                tap_box = tap.geom["tap"].transformed(tt)
            bars = []
            for (net, n, devs), (_li, m1, poly) in zip(runs, prim.ports["bars"]):
                bars.append((net, m1.transformed(t), poly.transformed(t), devs))
            pgp = PlacedGroup(g, ri, g.kind or row.kind, prim.geom["finger_w"], prim.geom["gates"][0].width(),
                              prim.geom["diff"].transformed(t), strips, bars,
                              [x.transformed(t) for x in prim.geom["gates"]], prim.geom["npc"].transformed(t),
                              tap_box)
            pgp.gi = gi
            self.placed.append(pgp)
            sd_band, gate_band = self.channel(ri, "sd"), self.channel(ri, "gate")
            if tap is not None:
                m1 = strips[-1]
                xc = (m1.left + m1.right) // 2
                self.terms.append(Terminal(self.fp.body["pfet"].lower(), "sd", "n-tap", xc - xc % G, None,
                                           sd_band, pgp, len(strips) - 1))
            for j, m1 in enumerate(strips[:len(g.strips)]):
                touching = {g.fingers[i] for i in (j - 1, j) if 0 <= i < len(g.fingers)}
                if touching & self.omit or (row.name, g.strips[j].lower()) in self.omit_nets:
                    continue
                xc = (m1.left + m1.right) // 2
                xc -= xc % G
                self.terms.append(Terminal(g.strips[j].lower(), "sd", "/".join(sorted(touching)), xc, None,
                                           sd_band, pgp, j))
            for k, (net, m1, poly, devs) in enumerate(bars):
                xc = (m1.left + m1.right) // 2
                xc -= xc % G
                self.terms.append(Terminal(net, "gate", "/".join(sorted(devs)), xc, None, gate_band, pgp, k))

    def _bar_terminals(self, ri, gi, row, prim, x0):
        """A resistor bar as a placed group of one 'finger' (its resistor) between two 'strips' (its heads'
        met1): the bottom head routes in the channel below the row, the top head in the one above."""
        t = kdb.Trans(x0, 0)
        dev = row.devices[gi]
        g = Group((dev,), (row.bottom[gi], row.top[gi]), dev, "res")
        heads = [prim.port(r, "met1").transformed(t) for r in ("a", "b")]
        poly = prim.geom["poly"].transformed(t)
        pgp = PlacedGroup(g, ri, "res", 0, prim.geom["body"].height(), poly, heads, [], [], kdb.Box(),
                          rpm=prim.geom["rpm"].transformed(t))
        pgp.gi = gi
        self.placed.append(pgp)
        for j, face in enumerate(("lo", "hi")):
            if dev.upper() in self.omit or (row.name, g.strips[j].lower()) in self.omit_nets:
                continue
            m1 = heads[j]
            xc = (m1.left + m1.right) // 2
            xc -= xc % G
            self.terms.append(Terminal(g.strips[j].lower(), "sd", dev, xc, None, self.face[(ri, face)], pgp, j))

    def mark_drops(self):
        """A terminal in a channel next to a rail of its own net drops straight onto the rail in met1 (it
        crosses only the channel's met2 slots), and needs neither slot nor column."""
        for t in self.terms:
            for nb in (t.band - 1, t.band + 1):
                if 0 <= nb < len(self.bands) and self.bands[nb]["kind"] == "rail" and \
                        self.bands[nb]["net"] == t.net:
                    t.drop = nb

    @staticmethod
    def _tap_trans(prim, x0, side):
        """Where a p island's n-tap goes: the ntap primitive (horizontal) turned upright, ISLAND_TAP_SPACE
        left of the diffusion starting at x0, or right of it."""
        if side == "left":
            return kdb.Trans(kdb.Trans.R90, x0 - ISLAND_TAP_SPACE, 0)
        return kdb.Trans(kdb.Trans.R90, x0 + prim.geom["diff"].width() + ISLAND_TAP_SPACE + TAP_W, 0)

    def place_gate_stubs(self):
        """In a two-sided channel, a gate bar's stub goes to the end of its bar away from the axis when it
        rises from the row below and to the end nearer the axis when it falls from the row above (a bar
        across the axis keeps its centre): facing gate bars of a common-centroid quad then never meet.
        Mirror-symmetric rows keep mirror-symmetric stubs."""
        two_sided = {}
        for t in self.terms:
            two_sided.setdefault(t.band, set()).add(self.row_band[t.group.row] < t.band)
        for t in self.terms:
            if t.kind != "gate" or len(two_sided[t.band]) < 2:
                continue
            m1 = t.group.bars[t.index][1]
            if m1.left < 0 < m1.right or m1.width() < 2 * STUB_HW + R("met1.2") + 2 * G:
                continue
            rising = self.row_band[t.group.row] < t.band
            outer_left = (m1.left + m1.right) < 0
            left = outer_left if rising else not outer_left
            x = m1.left + STUB_HW if left else m1.right - STUB_HW
            t.x = x - x % G if left else x + (-x) % G

    # -------------------------------------------------------------- columns
    def nets(self):
        """Routed terminals by net (those that drop onto a rail are joined by it)."""
        by = {}
        for t in self.terms:
            if t.drop is None:
                by.setdefault(t.net, []).append(t)
        return by

    def columns(self):
        by = self.nets()
        rail_bands = {}
        for i, b in enumerate(self.bands):
            if b["kind"] == "rail":
                rail_bands.setdefault(b["net"], []).append(i)
        ports = [p.lower() for p in self.fp.ports]
        need = {}
        for net in set(by) | set(rail_bands):
            bands = sorted({t.band for t in by.get(net, [])} | set(rail_bands.get(net, [])))
            if len(bands) > 1 or net in ports:
                need[net] = bands
        for p in ports:
            if p not in by and p not in rail_bands:
                raise LvfError(f"{self.sub.name} layout: port {p} reaches no device or rail")
        self.rail_bands = rail_bands

        def ideal(net):
            pts = []
            for b in need[net]:
                xs = [t.x for t in by.get(net, []) if t.band == b]
                if xs:
                    pts += [min(xs), max(xs)]
            if not pts:
                return 0
            pts.sort()
            m = pts[(len(pts) - 1) // 2]
            return m - m % G

        order = sorted(need, key=lambda n: (n not in self.priority and self.sw(n) not in self.priority,
                                            self.priority.index(n) if n in self.priority else 0,
                                            -(need[n][-1] - need[n][0]), n))
        quiet = {n.lower() for n in self.fp.quiet}
        quiet_bands = {t.band for n in quiet for t in by.get(n, [])}
        cols, done = [], set()

        def free(c, extra=()):
            for o in list(cols) + list(extra):
                # a quiet net's column keeps an empty position between it and an asymmetric net's
                lone = (c.net in quiet and not o.sym) or (o.net in quiet and not c.sym)
                pitch = COL_PITCH * (2 if lone and c.net != o.net else 1)
                if o.lo - 1 <= c.hi and c.lo <= o.hi + 1 and abs(o.x - c.x) < pitch:
                    return False
            return True

        def search(x0, make, nonneg=False):
            for k in range(0, 4000):
                for x in ((x0,) if k == 0 else (x0 + k * G, x0 - k * G)):
                    if nonneg and x < 0:
                        continue
                    new = make(x)
                    if all(free(c, extra=[o for o in new if o is not c]) for c in new):
                        return new
            raise LvfError(f"{self.sub.name} layout: internal: no room for a met3 column near x = {x0}")

        # every column of a mirror-symmetric part has its mirror image: a net and its partner at -x and x,
        # a net that is its own mirror image on the axis or on both sides of it, so the wiring each net
        # sees is symmetric; a net of an asymmetric part gets one column near its stubs
        for net in order:
            if net in done:
                continue
            lo, hi = need[net][0], need[net][-1]
            mate = self.sw(net)
            if mate != net and mate in need:
                mlo, mhi = need[mate][0], need[mate][-1]
                new = search(ideal(net), lambda x: [Column(net, x, lo, hi), Column(mate, -x, mlo, mhi)])
                done |= {net, mate}
            elif mate == net and (self._mirror_terms(net, net, by) or set(need[net]) & quiet_bands):
                # its own mirror image, or a net that shares a channel with a quiet net (it must not
                # reach one side of that channel more than the other): one column on the axis, else
                # one on each side
                if free(Column(net, 0, lo, hi)):
                    new = [Column(net, 0, lo, hi)]
                else:
                    x0 = max(abs(ideal(net)), COL_PITCH)
                    new = search(x0, lambda x: [Column(net, -x, lo, hi), Column(net, x, lo, hi)], nonneg=True)
                done.add(net)
            else:
                # a net of an asymmetric part (or a partner without a column): one column near its stubs
                new = search(ideal(net), lambda x: [Column(net, x, lo, hi, sym=False)])
                done.add(net)
            cols += new
        self.cols = cols
        self.col_of = {}
        for c in cols:
            self.col_of.setdefault(c.net, []).append(c)

    def _mirror_terms(self, a, b, by):
        ta = sorted((t.band, -t.x, t.kind) for t in by.get(a, []))
        tb = sorted((t.band, t.x, t.kind) for t in by.get(b, []))
        return len(ta) == len(tb) and all(p[0] == q[0] and abs(p[1] - q[1]) <= 2 * G and p[2] == q[2]
                                          for p, q in zip(ta, tb))

    def aim_gate_stubs(self):
        """A gate bar's stub moves along its bar towards the net's other stubs and columns in its channel
        (the median of their x), so a long bar (a big load's) does not stretch the segment to its
        middle. In a two-sided channel it keeps clear of the stubs coming from the other row (strips,
        and gate stubs already placed: priority nets first) where the bar leaves room, so that few
        vertical constraints remain; a stub and its mirror image move together."""
        sides = {}
        for t in self.terms:
            sides.setdefault(t.band, set()).add(self.row_band[t.group.row] < t.band)
        rank = {n: i for i, n in enumerate(self.priority)}
        gates = [t for t in self.terms if t.kind == "gate" and t.drop is None]
        gates.sort(key=lambda t: (rank.get(t.net, rank.get(self.sw(t.net), len(rank))), t.band, abs(t.x), t.x))
        fixed = {id(t) for t in self.terms if t.kind != "gate" or t.drop is not None}
        clear = 2 * STUB_HW + R("met1.2")

        def rising(t):
            return self.row_band[t.group.row] < t.band

        def conflicts(t, x):
            return sum(1 for o in self.terms if id(o) in fixed and o.band == t.band and o.drop is None
                       and o.net != t.net and rising(o) != rising(t) and abs(o.x - x) < clear)

        def target(t):
            xs = [o.x for o in self.terms if o.band == t.band and o.net == t.net and o is not t and o.drop is None]
            xs += [c.x for c in self.col_of.get(t.net, []) if c.lo <= t.band <= c.hi]
            if not xs:
                return t.x
            xs.sort()
            return xs[(len(xs) - 1) // 2] if len(xs) % 2 else (xs[len(xs) // 2 - 1] + xs[len(xs) // 2]) // 2

        def span(t):
            m1 = t.group.bars[t.index][1]
            lo, hi = m1.left + STUB_HW, m1.right - STUB_HW
            return lo + (-lo) % G, hi - hi % G

        for t in gates:
            if id(t) in fixed:
                continue
            lo, hi = span(t)
            mate = next((o for o in gates if o is not t and id(o) not in fixed and o.band == t.band
                         and o.net == self.sw(t.net) and abs(o.x + t.x) <= 2 * G), None)
            if hi < lo:
                fixed.add(id(t))
                continue
            tx = min(max(target(t), lo), hi)
            two = len(sides[t.band]) > 1
            cands = sorted(range(lo, hi + 1, 10 * G), key=lambda x: (abs(x - tx), x)) + [tx - tx % G]
            best = None
            for x in cands:
                x = min(max(x, lo), hi)
                x -= x % G
                c = conflicts(t, x) if two else 0
                if mate is not None and two:
                    c += conflicts(mate, -x)
                if best is None or c < best[0]:
                    best = (c, x)
                if c == 0:
                    break
            t.x = best[1]
            fixed.add(id(t))
            if mate is not None:
                mlo, mhi = span(mate)
                mate.x = min(max(-best[1], mlo), mhi)
                fixed.add(id(mate))

    # -------------------------------------------------------------- segments and slots
    def segments(self):
        """One met2 segment per net and channel: over its stubs, and on to the nearest of the net's columns
        (none when one lies under it already). A net whose columns no segment joins gets its widest
        segment stretched over all of them (a net with a rail is joined by its rails)."""
        by = self.nets()
        segs = []

        def covers(s, c):
            return s.x0 <= c.x - V2_M2_X and c.x + V2_M2_X <= s.x1

        for net, ts in by.items():
            cs = self.col_of.get(net, [])
            mine = []
            for band in sorted({t.band for t in ts}):
                xs = [t.x for t in ts if t.band == band]
                s = Segment(net, band, min(xs) - V1_M2_X, max(xs) + V1_M2_X)
                if cs and not any(covers(s, c) for c in cs):
                    near = [min(cs, key=lambda c: (max(s.x0 - c.x, c.x - s.x1, 0), c.x))]
                    if self.sw(net) == net and (abs(s.x0 + s.x1) <= 6 * G or all(
                            abs(a + b) <= 2 * G for a, b in zip(sorted(xs), sorted(xs, reverse=True)))):
                        near = cs      # a mirror-symmetric segment reaches the columns on both sides
                    for c in near:
                        s.x0, s.x1 = min(s.x0, c.x - V2_M2_X), max(s.x1, c.x + V2_M2_X)
                if not cs and len(xs) < 2:
                    continue      # a lone terminal without a column: nothing to join
                mine.append(s)
            if len(cs) > 1 and net not in self.rail_bands and mine:
                joined = [c for c in cs if any(covers(s, c) for s in mine)]
                parts = {id(c): {id(c)} for c in cs}
                for s in mine:
                    ids = {id(c) for c in cs if covers(s, c)}
                    merged = set().union(*(parts[i] for i in ids)) if ids else set()
                    for i in merged:
                        parts[i] = merged
                if len({frozenset(v) for v in parts.values()}) > 1 or len(joined) < len(cs):
                    w = max(mine, key=lambda s: s.x1 - s.x0)
                    w.x0 = min([w.x0] + [c.x - V2_M2_X for c in cs])
                    w.x1 = max([w.x1] + [c.x + V2_M2_X for c in cs])
            segs += mine
        self.segs = segs
        self.assign_over_rows()
        self.assign_slots()

    def assign_over_rows(self):
        """Segments of a row's S/D channel that join only strips of that row run over the row itself
        where they can: met2 slots over the diffusions (ROW_SLOT0 + k * SLOT_PITCH in from the gate side),
        a via1 straight on each strip. Slot k serves a segment when every strip it lands on is long
        enough for the via's met1 pad; priority nets first, then the left-edge rule, mirrored partners
        on one slot. What does not fit stays in the channel."""
        rank = {n: i for i, n in enumerate(self.priority)}
        sp = R("met2.2")
        for ri, row in enumerate(self.fp.rows):
            if isinstance(row, (Tap, ResRow)):
                continue
            band = self.channel(ri, "sd")
            here = []
            for seg in self.segs:
                if seg.band != band:
                    continue
                ts = [t for t in self.terms if t.band == band and t.net == seg.net and t.drop is None]
                if ts and all(t.group.row == ri and t.kind == "sd" for t in ts):
                    here.append((seg, min(t.group.wf for t in ts)))
            if not here:
                continue
            wmax = max(p.wf for p in self.placed if p.row == ri)
            kmax = max(0, (wmax + tech.dbu(0.04) - ROW_SLOT0 - STUB_HH) // SLOT_PITCH + 1)
            by = {seg.net: (seg, w) for seg, w in here}
            taken = []

            def fits(seg, k, w):
                if ROW_SLOT0 + k * SLOT_PITCH + STUB_HH > w + tech.dbu(0.04):
                    return False
                return all(not (t == k and seg.x0 < x1 + sp and x0 < seg.x1 + sp) for t, x0, x1 in taken)

            here.sort(key=lambda sw: (rank.get(sw[0].net, rank.get(self.sw(sw[0].net), len(rank))), sw[0].x0,
                                      sw[0].net))
            for seg, w in here:
                if seg.over is not None:
                    continue
                mate = by.get(self.sw(seg.net)) if self.sw(seg.net) != seg.net else None
                if mate is not None and mate[0].over is None and \
                        not (mate[0].x0 >= seg.x1 + sp or seg.x0 >= mate[0].x1 + sp):
                    # a mirrored pair that overlaps: both over the row on two slots, or both in the channel
                    ks = [k for k in range(kmax) if fits(seg, k, w)]
                    pick = next(((a, b) for a in ks for b in range(kmax) if b != a and fits(mate[0], b, mate[1])
                                 and (a, b) != (b, a)), None)
                    if pick is not None:
                        seg.over, seg.slot = ri, pick[0]
                        mate[0].over, mate[0].slot = ri, pick[1]
                        taken += [(pick[0], seg.x0, seg.x1), (pick[1], mate[0].x0, mate[0].x1)]
                    continue
                for k in range(kmax):
                    if mate is not None and mate[0].over is None:
                        if fits(seg, k, w) and fits(mate[0], k, mate[1]):
                            for m in (seg, mate[0]):
                                m.over, m.slot = ri, k
                                taken.append((k, m.x0, m.x1))
                            break
                        continue
                    if fits(seg, k, w):
                        seg.over, seg.slot = ri, k
                        taken.append((k, seg.x0, seg.x1))
                        break

    def assign_slots(self):
        """Slots of each channel's segments, numbered from the bottom: the left-edge rule (segments on one
        slot keep met2.2 apart), mirrored partners on one slot where they do not overlap, priority nets
        first, under the vertical constraints of a two-sided channel: where a stub rising from the row
        below and a stub falling from the row above come closer in x than a met1 spacing, the rising
        net's slot must lie below the falling net's. A cycle of such constraints is an LvfError."""
        segs = self.segs
        rank = {n: i for i, n in enumerate(self.priority)}
        sp = R("met2.2")
        self._crossed = {}
        for band in range(len(self.bands)):
            here = [s for s in segs if s.band == band and s.over is None]
            if not here:
                continue
            by = {s.net: s for s in here}
            ys = {}
            for t in self.terms:
                if t.band == band and t.net in by and t.drop is None:
                    ys.setdefault(t.net, []).append((t.x, self.row_band[t.group.row] < band))
            below = {s.net: set() for s in here}       # nets that must lie below this one
            for a in here:
                for b in here:
                    if a is b:
                        continue
                    if any(up and not up2 and abs(x - x2) < 2 * STUB_HW + R("met1.2")
                           for x, up in ys.get(a.net, []) for x2, up2 in ys.get(b.net, [])):
                        below[b.net].add(a.net)       # a rises, b falls, too close: a below b
            taken, k, left = [], 0, list(here)

            def fits(s, slot):
                return all(not (t == slot and s.x0 < x1 + sp and x0 < s.x1 + sp) for t, x0, x1 in taken)

            # a mirrored pair whose segments overlap takes two slots; which one lies lower alternates from
            # one such channel to the next, so neither net has the same neighbours everywhere
            order = {}
            for a in here:
                m = by.get(self.sw(a.net))
                if m is not None and m is not a and not (m.x0 >= a.x1 + sp or a.x0 >= m.x1 + sp):
                    key = tuple(sorted((a.net, m.net)))
                    order[a.net] = (key.index(a.net) + self._crossed.get(key, 0)) % 2
            for key in {tuple(sorted((n, self.sw(n)))) for n in order}:
                self._crossed[key] = self._crossed.get(key, 0) + 1

            def prio(s):
                return min(rank.get(s.net, len(rank)), rank.get(self.sw(s.net), len(rank)))

            # a crossing pair with nothing to lie above: slots 1 and 2, with slots 0 and 3 left empty
            # over its span, so each of the two has the other on one side and an empty slot on the other
            for key in sorted({tuple(sorted((n, self.sw(n)))) for n in order}):
                a, b = (by[n] for n in key)
                if below[a.net] or below[b.net] or a.slot is not None:
                    continue
                lo_, hi_ = min(a.x0, b.x0), max(a.x1, b.x1)
                if any(t in (0, 1, 2, 3) and x0 < hi_ + sp and lo_ < x1 + sp for t, x0, x1 in taken):
                    continue
                first, second = (a, b) if order[a.net] == 0 else (b, a)
                first.slot, second.slot = 1, 2
                taken += [(1, first.x0, first.x1), (2, second.x0, second.x1), (0, lo_, hi_), (3, lo_, hi_)]
            left = [s for s in left if s.slot is None]

            while left:
                ready = [s for s in left if all(by[n].slot is not None and by[n].slot < k for n in below[s.net])]
                if not ready and all(s.slot is None for s in left) and not any(t == k for t, _, _ in taken):
                    nets = sorted(s.net for s in left)
                    raise LvfError(f"{self.sub.name} layout: channel {band}: the stubs of nets {nets} cross "
                                   "each other both ways (a vertical constraint cycle); change the floorplan")
                ready.sort(key=lambda s: (prio(s), order.get(s.net, 0), s.x0, s.net))
                for s in ready:
                    if s.slot is not None:
                        continue
                    if order.get(s.net) == 1 and by[self.sw(s.net)].slot is None:
                        continue        # the lower of a crossing pair goes first
                    mate = by.get(self.sw(s.net)) if self.sw(s.net) != s.net else None
                    if mate is not None and mate.slot is None and mate in ready and \
                            (mate.x0 >= s.x1 + sp or s.x0 >= mate.x1 + sp):
                        if fits(s, k) and fits(mate, k):
                            for m in (s, mate):
                                m.slot = k
                                taken.append((k, m.x0, m.x1))
                        continue
                    if fits(s, k):
                        s.slot = k
                        taken.append((k, s.x0, s.x1))
                left = [s for s in left if s.slot is None]
                k += 1
            # a one-sided channel under its row: slot 0 next to the row (the top)
            rows_here = {self.row_band[t.group.row] > band for t in self.terms
                         if t.band == band and t.net in by and t.drop is None}
            if rows_here == {True}:
                n = 1 + max(s.slot for s in here)
                for s in here:
                    s.slot = n - 1 - s.slot
        self.nslots = {b: 1 + max([s.slot for s in segs if s.band == b and s.over is None], default=-1)
                       for b in range(len(self.bands))}

    # -------------------------------------------------------------- y: stack the bands
    def _row_extent(self, ri):
        """(metal, feol) extents of row ri relative to its aligned diffusion edge, and its well kind."""
        row = self.fp.rows[ri]
        if isinstance(row, Tap):
            e = R("psd.5a") + (ENC if row.kind == "ntap" else 0)
            return (-tech.dbu(0.025), tech.dbu(0.315)), (-e, tech.dbu(0.29) + e), \
                ("p" if row.kind == "ntap" else "n")
        if isinstance(row, ResRow):
            # placed from the bars' bottom ends: the heads' metal lies within the poly, the rpm (and the
            # psdm and npc inside it) RES_KEEP beyond it
            h = max(p.diff.height() for p in self.placed if p.row == ri)
            return (0, h), (-RES_KEEP, h + RES_KEEP), "r"
        wmax = max(p.wf for p in self.placed if p.row == ri)
        s = 1 if row.gate_side == "top" else -1
        metal = sorted((s * tech.dbu(0.435), -s * (wmax + tech.dbu(0.04))))
        feol = sorted((s * tech.dbu(0.505), -s * (wmax + ENC)))
        mixed = any(g.kind and g.kind != row.kind for g in row.groups)
        return tuple(metal), tuple(feol), ("m" if mixed else "p" if row.kind == "pfet" else "n")

    def stack(self):
        """y of every band, bottom up: a channel is as tall as its slots need (plus met1.2 to the rows on
        either side); a row or rail sits on the band below it, moved up where the FEOL gap to the row or
        rail below needs it (the channel between then grows)."""
        self.band_y = {}
        self.row_y = {}
        cursor = 0
        prev_feol, prev_kind, open_ch = None, None, None
        for i, b in enumerate(self.bands):
            if b["kind"] == "ch":
                n = self.nslots[i]
                y0 = cursor + CH_SPACE
                y1 = y0 + (2 * SLOT_EDGE + (n - 1) * SLOT_PITCH if n else 0)
                self.band_y[i] = (y0, y1)
                cursor = y1 + CH_SPACE if n else cursor + BAND_GAP
                open_ch = i
                continue
            metal, feol, wk = self._row_extent(b["row"])
            y = cursor - metal[0]
            if prev_feol is not None:
                same = wk == prev_kind and wk != "m"
                y = max(y, prev_feol + (FEOL_GAP_SAME if same else FEOL_GAP_NP) - feol[0])
            y = -(-y // G) * G
            self.row_y[b["row"]] = y
            self.band_y[i] = (y + metal[0], y + metal[1])
            if open_ch is not None and open_ch == i - 1:
                y0, _ = self.band_y[open_ch]
                self.band_y[open_ch] = (y0, y + metal[0] - CH_SPACE)
            cursor = y + metal[1]
            prev_feol, prev_kind, open_ch = y + feol[1], wk, None
        for s in self.segs:
            if s.over is not None:
                d = ROW_SLOT0 + s.slot * SLOT_PITCH
                s.y = self.row_y[s.over] + (-d if self.fp.rows[s.over].gate_side == "top" else d)
                continue
            y0, y1 = self.band_y[s.band]
            s.y = y0 + SLOT_EDGE + s.slot * SLOT_PITCH

    # -------------------------------------------------------------- drawing
    def draw(self):
        for (ri, gi), (prim, x0, runs, tap, side) in self.pg.items():
            row = self.fp.rows[ri]
            y = self.row_y[ri]
            if isinstance(row, ResRow):
                self.top.insert(kdb.CellInstArray(prim.cell.cell_index(), kdb.Trans(x0, y)))
                continue
            wf = prim.geom["finger_w"]
            # aligned on the gate side: gate-top rows keep their diffusion tops at y
            oy = y - wf if row.gate_side == "top" else y
            self.top.insert(kdb.CellInstArray(prim.cell.cell_index(), kdb.Trans(x0, oy)))
            if tap is not None:
                tt = kdb.Trans(0, oy) * self._tap_trans(prim, x0, side)
                self.top.insert(kdb.CellInstArray(tap.cell.cell_index(), tt))
        # the placed groups (and so their terminals) move to their rows' y
        for p in self.placed:
            row = self.fp.rows[p.row]
            t = kdb.Trans(0, self.row_y[p.row] - p.wf if row.gate_side == "top" else self.row_y[p.row])
            p.diff = p.diff.transformed(t)
            p.strips = [b.transformed(t) for b in p.strips]
            p.bars = [(n, m.transformed(t), q.transformed(t), d) for n, m, q, d in p.bars]
            p.gates = [b.transformed(t) for b in p.gates]
            p.npc = p.npc.transformed(t)
            if p.tap is not None:
                p.tap = p.tap.transformed(t)
            if p.kind == "res":
                p.rpm = p.rpm.transformed(t)
        seg_at = {(s.net, s.band): s for s in self.segs}
        # stubs and via1; two stubs of one net landing on its segment closer than a via pitch (a rising and
        # a falling gate stub aimed at the same point) share one via, their pads joined in met1
        landings = {}
        for t in self.terms:
            s = seg_at.get((t.net, t.band))
            if s is None:
                continue
            pad = kdb.Box(t.x - STUB_HW, s.y - STUB_HH, t.x + STUB_HW, s.y + STUB_HH)
            landings.setdefault(id(s), (s, []))[1].append(t.x)
            if s.over is not None:       # over the row: the via sits on the strip itself
                self.box("met1", pad)
                continue
            if s.y > t.box.top:
                stub = kdb.Box(t.x - STUB_HW, t.box.top - G, t.x + STUB_HW, pad.top)
            else:
                stub = kdb.Box(t.x - STUB_HW, pad.bottom, t.x + STUB_HW, t.box.bottom + G)
            self.box("met1", stub)
        for s, xs in landings.values():
            xs = sorted(set(xs))
            group = [xs[0]]
            for x in xs[1:] + [None]:
                if x is not None and x - group[-1] < V1 + R("via.2") + 2 * (STUB_HW - V1 // 2):
                    group.append(x)
                    continue
                if len(group) > 1:
                    self.box("met1", kdb.Box(group[0] - STUB_HW, s.y - STUB_HH, group[-1] + STUB_HW, s.y + STUB_HH))
                self.via("via", group[0], s.y, V1)
                group = [x]
        # segments
        for s in self.segs:
            self.box("met2", kdb.Box(s.x0, s.y - SLOT_H // 2, s.x1, s.y + SLOT_H // 2))
        # rails
        xs = [p.diff.left for p in self.placed] + [p.diff.right for p in self.placed] + \
             [c.x - COL_HW for c in self.cols] + [c.x + COL_HW for c in self.cols] + \
             [s.x0 for s in self.segs] + [s.x1 for s in self.segs]
        self.x_lo = min(xs) - tech.dbu(0.3)
        self.x_hi = max(xs) + tech.dbu(0.3)
        self.x_lo -= self.x_lo % G
        self.x_hi += (-self.x_hi) % G
        self.rails = {}
        for bi, b in enumerate(self.bands):
            if b["kind"] != "rail":
                continue
            ri = b["row"]
            kind = self.fp.rows[ri].kind
            y = self.row_y[ri]
            length = tech.um(self.x_hi - self.x_lo)
            fn = prims.ptap if kind == "ptap" else prims.ntap
            tp = fn(self.ly, length, met1=True)
            prims.place(self.top, tp, kdb.Trans(self.x_lo, y))
            yc = y + tech.dbu(0.145)
            self.box("met1", kdb.Box(self.x_lo, yc - STUB_HH, self.x_hi, yc + STUB_HH))
            m2 = self.box("met2", kdb.Box(self.x_lo, yc - SLOT_H // 2, self.x_hi, yc + SLOT_H // 2))
            n = (self.x_hi - self.x_lo - 2 * V1_M2_X) // RAIL_VIA_PITCH
            x0 = self.x_lo + V1_M2_X + ((self.x_hi - self.x_lo - 2 * V1_M2_X - n * RAIL_VIA_PITCH) // 2) // G * G
            for k in range(n + 1):
                self.via("via", x0 + k * RAIL_VIA_PITCH, yc, V1)
            self.rails[bi] = (b["net"], m2, yc)
        # drops onto the rails (the rails' met1 spans their centre +- STUB_HH)
        for t in self.terms:
            if t.drop is None:
                continue
            _net, _m2, yc = self.rails[t.drop]
            if yc > t.box.top:
                self.box("met1", kdb.Box(t.x - STUB_HW, t.box.top - G, t.x + STUB_HW, yc))
            else:
                self.box("met1", kdb.Box(t.x - STUB_HW, yc, t.x + STUB_HW, t.box.bottom + G))
        # columns: a via2 on every segment of the net that covers the column; a net with rails lands on
        # each rail in its band range as well
        kept = []
        for c in self.cols:
            ys = [s.y for s in self.segs if s.net == c.net and s.x0 <= c.x - V2_M2_X and c.x + V2_M2_X <= s.x1]
            ys += [yc for bi, (net, _m2, yc) in self.rails.items() if net == c.net and c.lo <= bi <= c.hi]
            if not ys:
                continue
            for y in ys:
                self.via("via2", c.x, y, V2)
            c.y0, c.y1 = min(ys) - COL_HW, max(ys) + COL_HW
            kept.append(c)

        def near(c, o, y0, y1):
            # met3 of column c spanning y0..y1 closer than met3.2 to column o's (in x and in y)
            return o is not c and abs(o.x - c.x) < 2 * COL_HW + R("met3.2") and \
                y0 < o.y1 + R("met3.2") and o.y0 < y1 + R("met3.2")

        # a column too short for met3.6 is lengthened about its middle, or from its bottom or top via
        # where the middle would bring it closer than met3.2 to another column (one in the next band
        # but one, or one whose segment runs over a row: the band rule of columns() does not see them)
        for c in kept:
            y0, y1 = c.y0, c.y1
            if y1 - y0 >= COL_MIN_LEN:
                continue
            mid = (y0 + y1) // 2
            mid = mid - COL_MIN_LEN // 2
            mid -= mid % G
            for lo in (mid, y0, y1 - COL_MIN_LEN):
                if not any(near(c, o, lo, lo + COL_MIN_LEN) for o in kept):
                    break
            c.y0, c.y1 = lo, lo + COL_MIN_LEN
        # a column and its mirror image (a net's pair, or a net's own on the other side) span the same
        # height, so that what runs beside them sees the same metal on both sides of the axis
        for c in kept:
            for o in kept:
                if o is not c and o.x == -c.x and c.sym and o.sym and o.net == self.sw(c.net):
                    c.y0, c.y1 = min(c.y0, o.y0), max(c.y1, o.y1)
        for c in kept:
            for o in kept:
                if near(c, o, c.y0, c.y1):
                    raise LvfError(f"{self.sub.name} layout: internal: the met3 columns of {c.net} and {o.net} "
                                   f"at x = {tech.um(c.x)} and {tech.um(o.x)} um are closer than met3.2")
        for c in kept:
            self.box("met3", kdb.Box(c.x - COL_HW, c.y0, c.x + COL_HW, c.y1))
        self.cols = kept
        self.col_of = {}
        for c in kept:
            self.col_of.setdefault(c.net, []).append(c)
        self.wells_and_implants()
        self.labels()

    def wells_and_implants(self):
        """Row-wide implant, lvtn and NPC boxes (merging the primitives' own, so no gap between two
        groups breaks a spacing rule); one n-well over each run of p bands (pfet rows and n-tap rails)."""
        for ri, row in enumerate(self.fp.rows):
            if isinstance(row, Tap):
                continue
            ps = sorted((p for p in self.placed if p.row == ri), key=lambda p: p.diff.left)
            if isinstance(row, ResRow):
                # one rpm, psdm and npc over the whole row (the bars' own ones closer than their spacings)
                rpm, poly = kdb.Box(), kdb.Box()
                for p in ps:
                    rpm += p.rpm
                    poly += p.diff
                self.box("rpm", rpm)
                self.box("psdm", poly.enlarged(R("psd.5a"), R("psd.5a")))
                self.box("npc", poly.enlarged(R("licon.15"), R("licon.15")))
                continue
            bb = kdb.Box()
            for p in ps:
                bb += p.diff
            self.box("lvtn", bb.enlarged(ENC, ENC))
            # implants over each run of neighbouring groups of one kind (a p island breaks an n run)
            run = []
            for p in ps + [None]:
                if run and (p is None or p.kind != run[0].kind):
                    rb = kdb.Box()
                    for q in run:
                        rb += q.diff
                    self.box("nsdm" if run[0].kind == "nfet" else "psdm", rb.enlarged(R("nsd.5a"), R("nsd.5a")))
                    run = []
                if p is not None:
                    run.append(p)
            npc = kdb.Box()
            for p in ps:
                npc += p.npc
            self.box("npc", npc)
        # neighbouring p islands of a row share one n-well (two wells closer than nwell.2a would break it)
        for ri, row in enumerate(self.fp.rows):
            if isinstance(row, (Tap, ResRow)):
                continue
            isl = sorted((p for p in self.placed if p.row == ri and p.tap is not None), key=lambda p: p.diff.left)
            for a, b in zip(isl, isl[1:]):
                wa = (a.diff + a.tap).enlarged(ENC, ENC)
                wb = (b.diff + b.tap).enlarged(ENC, ENC)
                between = [p for p in self.placed if p.row == ri and p.tap is None
                           and wa.right < p.diff.left < wb.left]
                if wb.left - wa.right < R("nwell.2a") and not between:
                    self.box("nwell", kdb.Box(wa.left, min(wa.bottom, wb.bottom), wb.right, max(wa.top, wb.top)))
                elif wb.left - wa.right < R("nwell.2a"):
                    raise LvfError(f"{self.sub.name} layout: row {row.name or ri}: p islands closer than "
                                   f"nwell.2a with an n group between them")
        # n-well runs
        runs, cur = [], []
        for ri, row in enumerate(self.fp.rows):
            p = (isinstance(row, Tap) and row.kind == "ntap") or (isinstance(row, Row) and row.kind == "pfet")
            if p:
                cur.append(ri)
            elif cur:
                runs.append(cur)
                cur = []
        if cur:
            runs.append(cur)
        for run in runs:
            bb = kdb.Box()
            for ri in run:
                row = self.fp.rows[ri]
                if isinstance(row, Tap):
                    y = self.row_y[ri]
                    bb += kdb.Box(self.x_lo, y, self.x_hi, y + tech.dbu(0.29)).enlarged(R("difftap.10"),
                                                                                       R("difftap.10"))
                else:
                    for p in self.placed:
                        if p.row == ri:
                            bb += p.diff.enlarged(ENC, ENC)
            if not any(isinstance(self.fp.rows[ri], Tap) for ri in run):
                raise LvfError(f"{self.sub.name} layout: the p rows {run} have no n-tap rail in their n-well")
            self.box("nwell", kdb.Box(min(bb.left, self.x_lo - R("difftap.10")), bb.bottom,
                                      max(bb.right, self.x_hi + R("difftap.10")), bb.top))
        self.nwell_runs = runs

    def labels(self):
        """Pins of the ports on their met3 columns, in the floorplan's order; a text label on met2 for every
        other net (on its longest segment), so Magic names the extracted nodes as the schematic does."""
        li = tech.layer(self.ly, "met3.pin")
        for p in self.fp.ports:
            c = self.col_of.get(p.lower(), [None])[0]
            if c is None:
                raise LvfError(f"{self.sub.name} layout: internal: port {p} has no column")
            b = kdb.Box(c.x - COL_HW, c.y0, c.x + COL_HW, c.y1)
            self.top.shapes(li).insert(b)
            ctr = b.center()
            self.top.shapes(li).insert(kdb.Text(p, kdb.Trans(ctr.x - ctr.x % G, ctr.y - ctr.y % G)))
        ll = tech.layer(self.ly, "met2.label")
        ports = {p.lower() for p in self.fp.ports}
        for net in sorted({s.net for s in self.segs} - ports):
            s = max((s for s in self.segs if s.net == net), key=lambda s: (s.x1 - s.x0, -s.band))
            self.top.shapes(ll).insert(kdb.Text(net, kdb.Trans(((s.x0 + s.x1) // 2) // G * G, s.y)))
        # a net that lives on one strip (between two devices in series) is named on that strip's met1
        l1 = tech.layer(self.ly, "met1.label")
        routed = {s.net for s in self.segs} | ports
        for net in sorted({t.net for t in self.terms} - routed):
            c = min((t for t in self.terms if t.net == net), key=lambda t: (t.band, t.x)).box.center()
            self.top.shapes(l1).insert(kdb.Text(net, kdb.Trans(c.x // G * G, c.y // G * G)))


def build(layout, name, sub, fp: Floorplan, omit=()) -> Built:
    """Draw cell `name` of subckt `sub` (lvf.netlist.Subckt) in `layout` from floorplan `fp`.

    omit: what is left unconnected (a planted open): device names (their S/D strips) and (row name, net)
    pairs (the S/D strips of that net in that row). Returns a :class:`Built` with the
    cell, placed groups, terminals, segments, columns, rails and bands; LvfError on a floorplan that does
    not match the netlist."""
    b = _Builder(layout, name, sub, fp, omit)
    b.place_rows()
    b.make_bands()
    b.terminals()
    b.mark_drops()
    b.place_gate_stubs()
    b.columns()
    b.aim_gate_stubs()
    b.segments()
    b.stack()
    b.draw()
    bands = [(x["kind"], x["row"], *b.band_y[i]) for i, x in enumerate(b.bands)]
    return Built(b.top, b.placed, b.terms, b.segs, b.cols, b.rails, bands)


def build_gds(netlist_path, gds_path, cell, draw, fault=None) -> dict:
    """A block's layout from its schematic's netlist: subckt `cell` read from `netlist_path` and its
    devices checked (lvf.netlist.check_devices), drawn by the block's `draw(layout, sub, fault)`
    (a :class:`Built`), written as a flat GDS (top cell `cell`) to `gds_path`.

    Returns {'cell', 'gds', 'width_um', 'height_um', 'area_um2' (bounding box), 'fault', 'built'}."""
    from .. import netlist

    sub = netlist.read_subckt(netlist_path, cell)
    netlist.check_devices(sub)
    ly = tech.new_layout()
    b = draw(ly, sub, fault)
    path = prims.write_flat_gds(b.top, gds_path)
    bb = b.top.bbox()
    w, h = tech.um(bb.width()), tech.um(bb.height())
    return {"cell": cell, "gds": str(path), "width_um": round(w, 3), "height_um": round(h, 3),
            "area_um2": round(w * h, 3), "fault": fault, "built": b}
