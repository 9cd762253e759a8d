"""Read and edit SPICE subcircuits: ports, device instances and their sizes.

The schematic's netlist (xschem's, of lvf/blocks/<block>/<block>.sch) is the one source of device sizes: the benches
simulate it, the layout generator takes W/L/nf from it, and LVS compares the layout with it.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import LvfError

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
ALLOWED_MODELS = (NFET, PFET)
L_MIN = 0.35  # um, the brief's minimum length for the lvt devices
RES_L_MIN = 0.5  # um, the kit's shortest res_high_po body
W_MIN = 0.42  # um per finger, the kit's minimum for pfet_01v8_lvt (and our floor for nfet)


_RES = re.compile(r"^sky130_fd_pr__res_high_po_(\d)p(\d\d)$")


def res_width(model: str):
    """The width (um) a res_high_po model name carries (res_high_po_0p69: 0.69), None for another model."""
    m = _RES.match(model)
    return None if m is None else int(m.group(1)) + int(m.group(2)) / 100


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    @property
    def w(self) -> float:
        return float(self.params["w"])

    @property
    def l(self) -> float:
        return float(self.params["l"])

    @property
    def nf(self) -> int:
        return int(float(self.params.get("nf", 1)))

    @property
    def kind(self) -> str:
        """'nfet', 'pfet', 'res' (a res_high_po of one of the kit's widths) or 'other'."""
        if self.model == NFET:
            return "nfet"
        if self.model == PFET:
            return "pfet"
        return "res" if res_width(self.model) is not None else "other"


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list

    def device(self, name: str) -> Device:
        for d in self.devices:
            if d.name.lower() == name.lower():
                return d
        raise LvfError(f"subckt {self.name}: no device {name}")


def logical_lines(text: str) -> list:
    """SPICE lines with '+' continuations joined and comments ('*' lines, ';' and ' $ ') dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = line.split(";")[0].split(" $ ")[0].rstrip()
        if line.startswith("+"):
            if not out:
                raise LvfError("netlist starts with a continuation line")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def read_subckt(path, name: str, parasitics=False) -> Subckt:
    """Parse subckt `name` from a SPICE file. Raises LvfError on a missing or broken netlist.

    parasitics=True accepts the R and C elements of an extracted netlist (they are kept out
    of `devices`); anything else that is not a kit device is refused."""
    p = Path(path)
    if not p.is_file():
        raise LvfError(f"netlist {p} not found")
    return parse_subckt(p.read_text(errors="replace"), name, str(p), parasitics)


def parse_subckt(text: str, name: str, where: str = "netlist", parasitics=False) -> Subckt:
    lines = logical_lines(text)
    sub, inside = None, False
    for line in lines:
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            if len(tok) < 2:
                raise LvfError(f"{where}: .subckt without a name")
            if tok[1].lower() == name.lower():
                if sub is not None:
                    raise LvfError(f"{where}: subckt {name} defined twice")
                sub = Subckt(tok[1], [t for t in tok[2:] if "=" not in t], [])
                inside = True
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if head.startswith(("x", "m")):
            pos = [t for t in tok[1:] if "=" not in t]
            if len(pos) < 2:
                raise LvfError(f"{where}: device line too short: {line}")
            params = {}
            for t in tok[1:]:
                if "=" in t:
                    k, _, v = t.partition("=")
                    params[k.lower()] = v
            sub.devices.append(Device(tok[0], pos[:-1], pos[-1], params))
        elif head.startswith(".") or (parasitics and head[0] in "rc"):
            continue
        else:
            raise LvfError(f"{where}: subckt {name}: element {tok[0]} is not a kit device "
                           "(no ideal element may stay inside a signed-off cell)")
    if sub is None:
        raise LvfError(f"{where}: no subckt {name}")
    return sub


def cell_with_ports(path, cell: str, ports) -> Subckt:
    """Subckt `cell` of a netlist (an extracted one's R and C accepted), refused (LvfError, one line)
    unless its ports are `ports`, in that order: the cell a block's benches are written for."""
    sub = read_subckt(path, cell, parasitics=True)
    have = tuple(p.lower() for p in sub.ports)
    if have != tuple(ports):
        raise LvfError(f"{path}: subckt {cell} ports are {' '.join(have)}, not {' '.join(ports)} in this order")
    return sub


def check_devices(sub: Subckt) -> None:
    """Refuse devices outside the brief's rules: lvt only, L >= 0.35 um, W/nf >= 0.42 um; the kit's
    res_high_po (one of its fixed widths, L >= RES_L_MIN um, one resistor per device: m = mult = 1)."""
    for d in sub.devices:
        if d.kind == "res":
            if len(d.nodes) != 3:
                raise LvfError(f"{sub.name}: {d.name} needs 3 nodes (its two ends and its body)")
            try:
                l, m = d.l, float(d.params.get("m", 1)) * float(d.params.get("mult", 1))
            except (KeyError, ValueError):
                raise LvfError(f"{sub.name}: {d.name} needs a numeric L (um, no unit suffix)") from None
            if l < RES_L_MIN - 1e-9:
                raise LvfError(f"{sub.name}: {d.name} L={l:g} is below {RES_L_MIN} um")
            if m != 1:
                raise LvfError(f"{sub.name}: {d.name}: m x mult = {m:g}; draw one device per resistor")
            continue
        if d.model not in ALLOWED_MODELS:
            raise LvfError(f"{sub.name}: {d.name} uses {d.model}; only nfet/pfet_01v8_lvt and res_high_po are allowed")
        if len(d.nodes) != 4:
            raise LvfError(f"{sub.name}: {d.name} needs 4 nodes (d g s b)")
        try:
            w, l, nf = d.w, d.l, d.nf
        except (KeyError, ValueError):
            raise LvfError(f"{sub.name}: {d.name} needs numeric W and L (um, no unit suffix)") from None
        if l < L_MIN - 1e-9:
            raise LvfError(f"{sub.name}: {d.name} L={l:g} is below {L_MIN} um")
        if nf < 1 or w / nf < W_MIN - 1e-9:
            raise LvfError(f"{sub.name}: {d.name} W/nf={w / max(nf, 1):g} is below {W_MIN} um")
        if "mult" in d.params or "m" in d.params:
            raise LvfError(f"{sub.name}: {d.name}: use nf (W is the total width), not m or mult")


_SIZE_RE = re.compile(r"(?i)\b(w|l|nf)=([^\s]+)")


def resize(text: str, device: str, **sizes) -> str:
    """Return netlist text with one device's W/L/nf replaced (used to plant a mis-sized device).

    ad/as/pd/ps are rescaled with the kit's formulas so the deck stays consistent.
    """
    out, found = [], False
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == device.lower():
            found = True
            params = {k.lower(): v for k, v in _SIZE_RE.findall(line)}
            params.update({k.lower(): f"{v:g}" if isinstance(v, float) else str(v) for k, v in sizes.items()})
            w, nf = float(params["w"]), int(float(params.get("nf", 1)))
            geo = diffusion_geometry(w, nf)
            keep = [t for t in tok if "=" not in t]
            line = " ".join(keep + [f"W={params['w']}", f"L={params['l']}", f"nf={nf}"] +
                            [f"{k}={v:.4g}" for k, v in geo.items()])
        out.append(line)
    if not found:
        raise LvfError(f"no device {device} in the netlist")
    return "\n".join(out) + "\n"


def diffusion_geometry(w: float, nf: int) -> dict:
    """ad/as/pd/ps of a device as the kit's xschem symbols compute them (0.29 um diffusion)."""
    wf = w / nf
    return {
        "ad": int((nf + 1) / 2) * wf * 0.29,
        "as": int((nf + 2) / 2) * wf * 0.29,
        "pd": 2 * int((nf + 1) / 2) * (wf + 0.29),
        "ps": 2 * int((nf + 2) / 2) * (wf + 0.29),
    }
