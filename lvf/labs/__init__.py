"""The six labs: what each grades, where its task sheet, template and reference live, and whether
it is built.

A lab N is a folder lvf/labs/labN/ with the student's task sheet (README.md) and template
(template/<schematic>); its block is a folder lvf/blocks/<block>/ with the reference schematic
(<schematic>) and a benches module whose grade() runs the lab's benches. `lvf open N` copies the
task sheet and the template into work/labN; `lvf grade N` netlists work/labN/<schematic> (or, with
--ref, the block's reference) with xschem and runs grade() on it.
"""
import importlib
from dataclasses import dataclass
from pathlib import Path

from ..errors import LvfError

LABS_DIR = Path(__file__).resolve().parent
BLOCKS_DIR = LABS_DIR.parent / "blocks"


@dataclass(frozen=True)
class Lab:
    n: int
    title: str
    graded: str
    block: str  # folder under lvf/blocks
    schematic: str  # the xschem file the student edits and the reference solution
    cell: str  # the subckt the schematic netlists to
    ports: tuple  # the pins the benches need, in order

    @property
    def folder(self) -> Path:
        return LABS_DIR / f"lab{self.n}"

    @property
    def task_sheet(self) -> Path:
        return self.folder / "README.md"

    @property
    def template(self) -> Path:
        return self.folder / "template" / self.schematic

    @property
    def reference(self) -> Path:
        return BLOCKS_DIR / self.block / self.schematic

    def benches(self):
        return importlib.import_module(f"lvf.blocks.{self.block}.benches")

    @property
    def ready(self) -> bool:
        """Built: task sheet, template, reference schematic and a grade() in the block's benches."""
        if not (self.task_sheet.is_file() and self.template.is_file() and self.reference.is_file()):
            return False
        try:
            return callable(getattr(self.benches(), "grade", None))
        except ImportError:
            return False


_TAPS = tuple(f"t{k}" for k in range(1, 32))

LABS = {
    1: Lab(1, "differential reference ladder and tap kickback",
           "tap thresholds (DNL, INL) at each corner and over the kit's resistor mismatch, settling "
           "after kickback, power; kickback beside the paper's eq. 1 and 2 (printed)",
           "ladder", "ladder.sch", "ladder", ("refp", "refn", "vss") + _TAPS),
    2: Lab(2, "differential differencing preamp",
           "gain, output common mode, threshold accuracy at every tap, settling with the comparator's "
           "load, .noise, offset by Monte Carlo, input capacitance, power, headroom at ss",
           "preamp", "preamp.sch", "preamp",
           ("vdd", "vss", "inp", "inn", "refp", "refn", "outp", "outn", "vbn", "vbp")),
    3: Lab(3, "two-stage regenerative comparator with reset switch and RS latch",
           "noise (the static case with noise sources sized by .noise), decisions and overdrive "
           "recovery at 200 MS/s with the noise on, delay, power, offset by Monte Carlo, headroom at ss",
           "comparator", "comparator.sch", "comparator",
           ("vdd", "vss", "clk", "clkb", "inp", "inn", "outp", "outn")),
    4: Lab(4, "16-cell current trim DAC and its search",
           "step and range, the step-down then step-up search, residual after trim",
           "trim", "trim.sch", "trim", ()),
    5: Lab(5, "thermometer to 1-of-n encoder",
           "3-input NAND bubble suppression, quasi-Gray to binary, every code",
           "encoder", "encoder.sch", "encoder", ()),
    6: Lab(6, "bootstrapped track-and-hold",
           "kT/C budget, coherent FFT (a later release)",
           "th", "th.sch", "th", ()),
}


def lab(n) -> Lab:
    """Lab n, built or not; LvfError for a number that is not a lab."""
    try:
        k = int(n)
    except (TypeError, ValueError):
        raise LvfError(f"unknown lab {n!r} (labs are 1 to {len(LABS)})") from None
    if k not in LABS:
        raise LvfError(f"unknown lab {n!r} (labs are 1 to {len(LABS)})")
    return LABS[k]


def built(n) -> Lab:
    """Lab n if it is built; LvfError for an unknown or unbuilt lab."""
    lb = lab(n)
    if not lb.ready:
        raise LvfError(f"lab {lb.n} ({lb.title}) is not built yet")
    return lb
