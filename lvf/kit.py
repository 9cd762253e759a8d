"""Where the SKY130 kit and the tools live. Every path to the kit is found here.

A missing kit or tool raises KitError ('nokit: ...'); nothing falls back silently.
"""
import os
import shutil
from pathlib import Path

from .errors import KitError

PDK_DEFAULT = "sky130A"
PDK_ROOT_DEFAULT = "/opt/pdk"  # the Makefile's default too: one rule with and without make


def pdk_root() -> Path:
    """$PDK_ROOT, or /opt/pdk when it is unset or empty (the same default as the Makefile's)."""
    return Path(os.environ.get("PDK_ROOT") or PDK_ROOT_DEFAULT)


def pdk_name() -> str:
    return os.environ.get("PDK", PDK_DEFAULT)


def pdk_dir() -> Path:
    d = pdk_root() / pdk_name()
    if not d.is_dir():
        raise KitError(f"nokit: process kit {d} not found")
    return d


def _kit_file(*parts) -> Path:
    p = pdk_dir().joinpath(*parts)
    if not p.exists():
        raise KitError(f"nokit: {p} not found in the process kit")
    return p


def model_lib() -> Path:
    """The combined ngspice model library (several times faster to load than libs.tech/ngspice's)."""
    return _kit_file("libs.tech", "combined", "sky130.lib.spice")


def magic_rc() -> Path:
    return _kit_file("libs.tech", "magic", f"{pdk_name()}.magicrc")


def magic_tech() -> Path:
    return _kit_file("libs.tech", "magic", f"{pdk_name()}.tech")


def xschem_rc() -> Path:
    """The kit's xschemrc: the symbol library path (sky130_fd_pr/*.sym) for headless netlisting."""
    return _kit_file("libs.tech", "xschem", "xschemrc")


def netgen_setup() -> Path:
    return _kit_file("libs.tech", "netgen", f"{pdk_name()}_setup.tcl")


def klayout_mr_deck() -> Path:
    return _kit_file("libs.tech", "klayout", "drc", f"{pdk_name()}_mr.drc")


def klayout_full_deck() -> Path:
    """The kit's full KLayout deck (FEOL switched off in the file); tech.py reads rule values from it."""
    return _kit_file("libs.tech", "klayout", "drc", f"{pdk_name()}.lydrc")


def tool(name: str) -> str:
    """Absolute path of a tool on PATH, or KitError."""
    p = shutil.which(name)
    if not p:
        raise KitError(f"nokit: tool '{name}' not found on PATH")
    return p


def require_signoff():
    """Every kit file and tool the sign-off uses, checked before any run starts."""
    model_lib(), magic_rc(), magic_tech(), netgen_setup(), klayout_mr_deck()
    for t in ("ngspice", "magic", "netgen", "klayout"):
        tool(t)
