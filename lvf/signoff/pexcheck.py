"""An independent check that an extracted netlist carries the capacitance its layout implies.

Two methods meet here. :func:`capacitances` reads the C elements of a (Magic-)extracted SPICE netlist and
sums them per net. :func:`estimate` works from the GDS alone: KLayout connectivity (poly, li1, met1, met2,
met3 joined by licon, mcon, via, via2) gives each labelled net its wiring, and each layer's area and
perimeter times the kit's area and fringe capacitance to substrate gives the net's wiring capacitance.
:func:`check` holds the first to a band around the second, net by net.

The per-layer figures are read at run time from the ``extract`` section of the kit's Magic tech file
(``$PDK_ROOT/<pdk>/libs.tech/magic/<pdk>.tech``): ``defaultareacap`` (aF/um^2) and ``defaultperimeter``
(aF/um) of ``*poly``, ``allli``, ``allm1``, ``allm2`` and ``allm3``, for the variant of the extraction
style (``ngspice()`` nominal, ``ngspice(hrhc)``, ...). The tech file says the values come from the
foundry's PEX cap_models document. Only these plate and fringe terms to substrate are used: no coupling,
shielding or overlap, which is what Magic adds and what makes the two methods differ. A net that is a
transistor's gate carries one coupling the estimate cannot have, its finger's fringe to that device's own
drain and source contacts: the upper bound leaves it out (read from the extracted netlist's devices and
capacitors), the lower bound keeps it. A poly resistor's body (under the poly resistor marker) is a
device, not wiring: its heads are nets of their own.
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..errors import LvfError
from ..layout import tech
from ..layout.gds import read_cell
from ..netlist import logical_lines
from .extract import _norm_style, subckt_ports

# Wiring layers whose capacitance to substrate is estimated, and their type names in the tech file's
# extract section (each name covers the layer and the contacts drawn on it).
WIRING = ("poly", "li1", "met1", "met2", "met3")
MAGIC_TYPES = {"poly": "*poly", "li1": "allli", "met1": "allm1", "met2": "allm2", "met3": "allm3"}
# (lower, cut, upper) connections; the tap row only finds the nets that are a substrate or well terminal.
CONNECT = (("poly", "licon", "li1"), ("tap", "licon", "li1"), ("li1", "mcon", "met1"),
           ("met1", "via", "met2"), ("met2", "via2", "met3"))
# Label datatypes that name a net: pins (16), and text-only names (5) that Magic also uses as net names.
LABEL_DATATYPES = (16, 5)

# A net estimated below this is listed but not judged: under 0.3 fF a net is a contact stack and a stub,
# and one neighbour's coupling (0.1-0.2 fF measured, e.g. A-Y 0.19 fF in the test inverter) is as large as
# the estimate, so the ratio says little. The smallest labelled nets measured (inverter Y 0.37-0.52 fF,
# comparator clkb 0.35-0.49 fF) are judged and sit with the large nets (ratios 1.21-1.51).
FLOOR_FF = 0.3
# Band for extracted / estimate. Measured (docs/notes-pexcheck.md) on the test inverter and the comparator,
# styles ngspice(), (hrhc), (lrlc), modes c and rc: the true netlists give 0.885 .. 1.845 (coupling and
# overlaps the estimate leaves out push above 1; a gate net whose li1 sits on its own poly falls below).
# lo = 0.7 is 21 % under the lowest true ratio and above 0.595, the highest *lowest* net ratio of any
# netlist with every capacitance halved, so halving fails every measured netlist on some net.
# hi = 2.5 is 36 % over the highest true ratio and under 2.77, the lowest *highest* net ratio of any
# netlist with every capacitance doubled. Without capacitors the ratio is 0.
BAND = (0.7, 2.5)

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^({_NUM})(meg|[tgkmunpfa])?f?$", re.I)
_SCALE_FF = {None: 1e15, "t": 1e27, "g": 1e24, "meg": 1e21, "k": 1e18, "m": 1e12, "u": 1e9, "n": 1e6,
             "p": 1e3, "f": 1.0, "a": 1e-3}
_RNODE = re.compile(r"\.[tn]\d+$")


def cap_value_ff(text: str) -> float:
    """A SPICE capacitor value in fF: '0.19f' -> 0.19, '1.5e-3p' -> 1.5, '2e-15' -> 2.0 (plain farads),
    '0' -> 0. Scale suffixes t g meg k m u n p f a (any case), an optional trailing 'F' unit after one.
    LvfError for anything else."""
    m = _VALUE.match(text.strip())
    if not m:
        raise LvfError(f"unreadable capacitor value {text!r}")
    suffix = m.group(2).lower() if m.group(2) else None
    return float(m.group(1)) * _SCALE_FF[suffix]


def net_of(node: str) -> str:
    """The net a node belongs to: R-network nodes 'Y.t0', 'Y.n3' fold into 'Y', Magic's 'x1#' into 'x1'."""
    return _RNODE.sub("", node).rstrip("#")


@dataclass
class Caps:
    """Capacitance of an extracted netlist, in fF.

    ``pairs``: (a, b) with a < b -> summed capacitance between nets a and b; ``total``: net -> sum of
    every capacitor on it (a coupling capacitor counts on both of its nets); ``internal``: capacitance
    between two nodes of one net (R-network nodes), which loads no net and is left out of both;
    ``count``: number of C elements read."""

    pairs: dict = field(default_factory=dict)
    total: dict = field(default_factory=dict)
    internal: float = 0.0
    count: int = 0

    def between(self, a, b) -> float:
        return self.pairs.get(tuple(sorted((a, b))), 0.0)


def capacitances(netlist_path, ground=None) -> Caps:
    """Read every C element of a SPICE netlist (continuations joined, comments dropped) into :class:`Caps`,
    nodes folded into their nets by :func:`net_of`. ground: the name to report node '0' under (for
    example the substrate net 'vss'); None keeps '0'. An ``m=`` multiplier is applied; any other extra
    token, or a value :func:`cap_value_ff` cannot read, raises LvfError, as does a missing file."""
    p = Path(netlist_path)
    if not p.is_file():
        raise LvfError(f"capacitances: netlist {p} not found")
    out = Caps()
    for line in logical_lines(p.read_text(errors="replace")):
        tok = line.split()
        if tok[0][0] not in "Cc":
            continue
        if len(tok) < 4:
            raise LvfError(f"capacitances: {p.name}: capacitor line without a value: {line}")
        try:
            val = cap_value_ff(tok[3])
            for extra in tok[4:]:
                k, _, v = extra.partition("=")
                if k.lower() != "m":
                    raise LvfError(extra)
                val *= float(v)
        except (LvfError, ValueError):
            raise LvfError(f"capacitances: {p.name}: cannot read the capacitor line: {line}") from None
        a, b = (ground if (ground is not None and n == "0") else net_of(n) for n in tok[1:3])
        out.count += 1
        if a == b:
            out.internal += val
            continue
        key = tuple(sorted((a, b)))
        out.pairs[key] = out.pairs.get(key, 0.0) + val
        for n in key:
            out.total[n] = out.total.get(n, 0.0) + val
    return out


# ------------------------------------------------------------------ the kit's per-layer figures

def _variant(style) -> str:
    """'ngspice()' -> '', 'ngspice(hrhc)' -> 'hrhc'; the style is checked against the kit's styles."""
    s = _norm_style(style)
    return s[s.index("(") + 1:-1]


def layer_caps(style="ngspice()", tech_file=None) -> dict:
    """{layer: (area aF/um^2, fringe aF/um)} for WIRING, from the ``extract`` section of the kit's Magic
    tech file (or `tech_file`) for the variant of `style`: the ``defaultareacap`` and ``defaultperimeter``
    lines of each layer's type set that apply to the variant. LvfError if the section, the
    'style ngspice' block, its 'units microns' line or a figure is missing, or a figure is given twice for one variant."""
    path = Path(tech_file) if tech_file else kit.magic_tech()
    if not path.is_file():
        raise LvfError(f"layer_caps: tech file {path} not found")
    want = _variant(style)
    section, inside, units = [], False, False
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.split("#")[0].strip()
        if not inside:
            inside = line == "extract"
            continue
        if line == "end":
            break
        section.append(line)
    if not any(ln.split()[:2] == ["style", "ngspice"] for ln in section):
        raise LvfError(f"layer_caps: no 'style ngspice' in the extract section of {path}")
    found = {}
    ngspice = False                    # inside the 'style ngspice' block
    active = True                      # lines before any 'variants' line apply to every variant
    by_type = {t: lay for lay, t in MAGIC_TYPES.items()}
    for line in section:
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "style":
            ngspice, active = tok[1:2] == ["ngspice"], True
        elif not ngspice:
            continue
        elif tok[0] == "units":
            units = tok[1:] == ["microns"]
        elif tok[0] == "variants":
            names = " ".join(tok[1:])
            active = names == "*" or want in re.findall(r"\(([^)]*)\)", names)
        elif active and tok[0] in ("defaultareacap", "defaultperimeter") and len(tok) == 4 \
                and tok[1] in by_type:
            key = (by_type[tok[1]], tok[0])
            if key in found:
                raise LvfError(f"layer_caps: {tok[0]} of {tok[1]} given twice for variant ({want}) in {path}")
            found[key] = float(tok[3])
    if not units:
        raise LvfError(f"layer_caps: {path} extract section is not in 'units microns'")
    out = {}
    for lay in WIRING:
        try:
            out[lay] = (found[(lay, "defaultareacap")], found[(lay, "defaultperimeter")])
        except KeyError as e:
            raise LvfError(f"layer_caps: no {e.args[0][1]} for {MAGIC_TYPES[lay]} in variant ({want}) "
                           f"of {path}") from None
    return out


# ------------------------------------------------------------------ the estimate from the GDS

@dataclass
class NetEstimate:
    """One labelled net of the layout. ``layers``: layer -> (area um^2, perimeter um) of its wiring (poly:
    field poly, poly not over diff); ``cap_ff``: sum of area * areacap + perimeter * fringe; ``body``: the
    net reaches a tap (a substrate or well terminal: Magic hangs other nets' substrate capacitance on it
    and drops its own, so it cannot be judged); ``labels``: the label texts on it; ``pin``: one is a pin."""

    name: str
    layers: dict
    cap_ff: float
    body: bool
    labels: tuple
    pin: bool


def _labels(ly, top):
    """(text, layer name, point in dbu, is pin) for texts on LABEL_DATATYPES of the wiring layers."""
    out = []
    by_gds = {tech.LAYERS[n][0]: n for n in WIRING}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.layer not in by_gds or info.datatype not in LABEL_DATATYPES:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                out.append((t.string, by_gds[info.layer], t.trans.disp.to_p(), info.datatype == 16))
            it.next()
    return out


def estimate(gds, cell, style="ngspice()", tech_file=None) -> dict:
    """{net name: NetEstimate} for every net of `cell` that carries a label (pin datatype 16 or text
    datatype 5 on poly, li1, met1, met2, met3), named by its first pin label (else its first label).
    LvfError if the GDS or the cell cannot be read."""
    import klayout.db as kdb

    caps = layer_caps(style, tech_file)
    ly, top = read_cell(gds, cell)
    top.flatten(-1, True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    names = sorted({n for row in CONNECT for n in row})
    reg = {n: l2n.make_layer(ly.layer(*tech.LAYERS[n]), n) for n in names}
    # a poly resistor's body (under the poly resistor marker) is a device, not wiring: its two heads are
    # nets of their own, as Magic extracts them
    reg["poly"] = reg["poly"] - l2n.make_layer(ly.layer(*tech.LAYERS["polyres"]), "polyres")
    l2n.register(reg["poly"], "poly_wiring")
    for n in names:
        l2n.connect(reg[n])
    for lo, cut, hi in CONNECT:
        l2n.connect(reg[lo], reg[cut])
        l2n.connect(reg[cut], reg[hi])
    l2n.extract_netlist()
    diff = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS["diff"])))
    um, um2 = ly.dbu, ly.dbu ** 2

    nets = {}                      # klayout net id -> [net, labels, pin flags]
    for text, lay, pt, pin in _labels(ly, top):
        net = l2n.probe_net(reg[lay], pt)
        if net is None:
            continue               # a label on no drawn shape names nothing
        key = net.cluster_id
        nets.setdefault(key, [net, [], []])
        nets[key][1].append(text)
        nets[key][2].append(pin)
    out = {}
    for net, texts, pins in nets.values():
        name = next((t for t, p in zip(texts, pins) if p), texts[0])
        layers, total = {}, 0.0
        for lay in WIRING:
            r = l2n.shapes_of_net(net, reg[lay], True)
            if lay == "poly":
                r = r - diff
            r.merge()
            a, p = r.area() * um2, r.perimeter() * um
            layers[lay] = (a, p)
            total += (a * caps[lay][0] + p * caps[lay][1]) / 1000.0
        body = not l2n.shapes_of_net(net, reg["tap"], True).is_empty()
        out[name] = NetEstimate(name, layers, total, body, tuple(dict.fromkeys(texts)), any(pins))
    return out


# ------------------------------------------------------------------ the check

@dataclass
class NetCheck:
    """One labelled net: estimate and extracted total (fF), their ratio, ok (None: not judged, see note).
    gate_ff: the extracted coupling between this net, where it is a transistor's gate, and the signal
    nets of that transistor's drain and source; the upper bound holds (extracted - gate_ff) / estimate."""

    name: str
    estimate_ff: float
    extracted_ff: float
    ratio: float
    ok: bool
    note: str = ""
    gate_ff: float = 0.0

    @property
    def ratio_hi(self) -> float:
        """The ratio the upper bound holds: without the gate's coupling to its own device's contacts."""
        return (self.extracted_ff - self.gate_ff) / self.estimate_ff if self.estimate_ff > 0 else math.inf


@dataclass
class PexCheck:
    """Result of :func:`check`: ``nets`` (NetCheck per labelled net), ``band``, ``floor_ff``, ``style``,
    ``ok`` (every judged net inside the band, and at least one judged), ``summary`` (one line)."""

    netlist: str
    style: str
    band: tuple
    floor_ff: float
    nets: list

    @property
    def judged(self):
        return [n for n in self.nets if n.ok is not None]

    @property
    def failed(self):
        return [n for n in self.nets if n.ok is False]

    @property
    def ok(self) -> bool:
        return bool(self.judged) and not self.failed

    @property
    def summary(self) -> str:
        lo, hi = self.band
        j = self.judged
        if not j:
            return f"pex capacitance {self.style}: no net above {self.floor_ff} fF to judge: FAIL"
        # the net furthest outside the band, or nearest its edge
        worst = min(j, key=lambda n: min(n.ratio / lo, hi / n.ratio_hi) if n.ratio > 0 else 0.0)
        state = "ok" if self.ok else f"FAIL ({', '.join(n.name for n in self.failed)})"
        return (f"pex capacitance {self.style}: {len(j)} nets, extracted/estimate in [{lo}, {hi}]; "
                f"worst {worst.name} {worst.extracted_ff:.3f}/{worst.estimate_ff:.3f} fF = "
                f"{worst.ratio:.2f}: {state}")

    def table(self) -> str:
        rows = [f"{'net':10s} {'estimate':>9s} {'extracted':>9s} {'ratio':>6s}  result"]
        for n in self.nets:
            res = "-" if n.ok is None else ("ok" if n.ok else "FAIL")
            rows.append(f"{n.name:10s} {n.estimate_ff:9.3f} {n.extracted_ff:9.3f} {n.ratio:6.2f}  {res} {n.note}")
        return "\n".join(rows)


def check(pex_netlist, gds, cell, style=None, band=BAND, floor_ff=FLOOR_FF) -> PexCheck:
    """Hold each labelled net's extracted capacitance (:func:`capacitances`, total) to
    band[0] .. band[1] times its :func:`estimate` from the GDS (the upper bound without a gate net's
    coupling to its own transistors' drains and sources, :func:`_gate_coupling`). style: the extraction style of the netlist
    (default: its ``.style`` attribute, as :func:`lvf.signoff.extract.extract_pex` sets it). Nets that
    reach a tap, and nets estimated below floor_ff, are listed but not judged. LvfError for unreadable
    inputs or a missing style."""
    style = style or getattr(pex_netlist, "style", "")
    if not style:
        raise LvfError("pexcheck: no extraction style given for the netlist")
    lo, hi = band
    if not 0 < lo < hi:
        raise LvfError(f"pexcheck: band {band} is not 0 < lo < hi")
    style = _norm_style(style)
    subckt_ports(pex_netlist, cell)          # LvfError if the netlist holds no subckt of the cell
    caps = capacitances(pex_netlist)
    est = estimate(gds, cell, style)
    low = {k.lower(): k for k in caps.total}
    gate = _gate_coupling(pex_netlist, cell, caps, {t.lower() for e in est.values() if e.body for t in e.labels})
    nets = []
    for name, e in est.items():
        # the net under any of its labels, exact case first (Magic keeps one name per net)
        keys = [t for t in e.labels if t in caps.total] + [low[t.lower()] for t in e.labels if t.lower() in low]
        got = caps.total[keys[0]] if keys else 0.0
        ratio = got / e.cap_ff if e.cap_ff > 0 else math.inf
        if e.body:
            nets.append(NetCheck(name, e.cap_ff, got, ratio, None, "substrate/well net"))
        elif e.cap_ff < floor_ff:
            nets.append(NetCheck(name, e.cap_ff, got, ratio, None, f"below {floor_ff} fF"))
        else:
            g = gate.get(keys[0], 0.0) if keys else 0.0
            n = NetCheck(name, e.cap_ff, got, ratio, None, "", g)
            n.ok = lo <= ratio and n.ratio_hi <= hi
            if g > 0:
                n.note = f"upper bound on {n.ratio_hi:.2f}: {g:.3f} fF to its devices' drains and sources left out"
            nets.append(n)
    return PexCheck(str(pex_netlist), style, (lo, hi), floor_ff, nets)


def _gate_coupling(pex_netlist, cell, caps, body) -> dict:
    """{net: fF}: the extracted coupling between a net and the drain and source nets (signal nets, not
    the body nets) of the transistors whose gate it is. That is the finger's own gate-to-contact fringe,
    which the estimate (wiring to substrate) has no term for: on a small net that is mostly the gate
    of a wide device (the preamp's equaliser gate eqb, 8 um wide) it outweighs the wiring."""
    from ..netlist import read_subckt

    pairs = {}
    for d in read_subckt(pex_netlist, cell, parasitics=True).devices:
        if d.kind not in ("nfet", "pfet") or len(d.nodes) < 4:
            continue
        g = net_of(d.nodes[1])
        for sd in (net_of(d.nodes[0]), net_of(d.nodes[2])):
            if sd != g and sd.lower() not in body:
                pairs.setdefault(g, set()).add(sd)
    return {g: sum(caps.pairs.get(tuple(sorted((g, sd))), 0.0) for sd in sds) for g, sds in pairs.items()}
