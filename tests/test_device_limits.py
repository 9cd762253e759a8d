"""The schematic's device gate (netlist.check_devices) at its edges on the 5 nm grid: L 0.345 and
W/nf 0.415 um are refused, L 0.35 and W/nf 0.42 um pass. The layout primitives' side of the same
limits is in test_prims_drc.py."""
import pytest

from lvf import netlist
from lvf.errors import LvfError

from conftest import CASES as CASE_DIR

SCH = CASE_DIR / "device_limits.spice"

# (device, new sizes, None when accepted or the refusal's text). XMR is a pfet (W 0.42, L 1),
# XM3 an nfet (W 1, L 0.35), XM4 an nfet with two fingers.
CASES = [
    ("XMR", {"l": 0.345}, "below 0.35"),
    ("XMR", {"l": 0.35}, None),
    ("XM3", {"l": 0.345}, "below 0.35"),
    ("XM3", {"l": 0.5}, None),
    ("XM3", {"w": 0.415}, "W/nf"),
    ("XM3", {"w": 0.42}, None),
    ("XMR", {"w": 0.415}, "W/nf"),
    ("XMR", {"w": 0.42, "l": 0.35}, None),
    ("XM4", {"w": 0.83, "nf": 2}, "W/nf"),        # 0.415 um fingers
    ("XM4", {"w": 0.84, "nf": 2}, None),
    ("XM3", {"w": 1.245, "nf": 3}, "W/nf"),       # 0.415 um fingers, W/nf not exact in floating point
    ("XM3", {"w": 1.26, "nf": 3}, None),          # 0.42 um fingers, 1.26 / 3 = 0.42000000000000004
]


@pytest.mark.parametrize("device, sizes, refused", CASES,
                         ids=[f"{d}-{'-'.join(f'{k}{v}' for k, v in s.items())}" for d, s, _ in CASES])
def test_device_limits_on_the_grid(device, sizes, refused):
    sub = netlist.parse_subckt(netlist.resize(SCH.read_text(), device, **sizes), "comparator")
    d = sub.device(device)
    for k, v in sizes.items():        # the netlist holds the size the case names
        assert float(d.params[k]) == v
    if refused:
        with pytest.raises(LvfError, match=refused):
            netlist.check_devices(sub)
    else:
        netlist.check_devices(sub)
