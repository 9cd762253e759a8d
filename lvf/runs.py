"""Run folders and progress, shared by every command that runs benches.

Every run of `lvf signoff` or `lvf grade` gets a folder of its own, `<root>/run-NNNN`, made with
an atomic mkdir (two runs started together take two numbers), and `<root>/latest` points at the
newest. No run ever writes into another run's folder, so a deck a student edited by hand in an
earlier run stays as it is.
"""
import os
import re
import shutil
import sys
import threading
import time
from pathlib import Path

from .errors import LvfError

_RUN = re.compile(r"^run-(\d{4,})$")


def new_run(root) -> Path:
    """A new numbered run folder under root, and root/latest pointing at it. LvfError (one line)
    when root cannot be written."""
    root = Path(root)
    try:
        root.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise LvfError(f"cannot make the run folder {root}: {e.strerror}") from None
    if not os.access(root, os.W_OK | os.X_OK):
        raise LvfError(f"cannot write in {root}: permission denied")
    taken = [int(m.group(1)) for p in root.iterdir() if (m := _RUN.match(p.name))]
    n = max(taken, default=0) + 1
    while True:
        run = root / f"run-{n:04d}"
        try:
            run.mkdir()
            break
        except FileExistsError:
            n += 1
        except OSError as e:
            raise LvfError(f"cannot make the run folder {run}: {e.strerror}") from None
    tmp = root / f".latest-{os.getpid()}-{threading.get_ident()}"
    try:
        if tmp.is_symlink():
            tmp.unlink()
        os.symlink(run.name, tmp)
        os.replace(tmp, root / "latest")
    except OSError:
        pass  # a file system without symlinks: the numbered folder is what counts
    return run


def fresh(folder, keep=()) -> Path:
    """Empty a step's folder before the step, so that no file of an earlier run can stand in for
    this run's. Refuses (LvfError) to empty a folder holding one of the `keep` files (the netlist
    under test, a layout the user handed in)."""
    folder = Path(folder).resolve()
    for k in keep:
        if k is not None and folder in Path(k).resolve().parents:
            raise LvfError(f"{k} lies in the run folder {folder}, which is emptied before the step; "
                           "move it out of there first")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


class Progress:
    """One line on stderr per finished step: what, how long since the run began, how many remain."""

    def __init__(self, total: int, quiet: bool = False, stream=None):
        self.total = total
        self.quiet = quiet
        self.stream = stream or sys.stderr
        self.done_count = 0
        self.t0 = time.monotonic()
        self._lock = threading.Lock()

    def done(self, what: str, ok: bool = True):
        with self._lock:
            self.done_count += 1
            if self.quiet:
                return
            left = max(self.total - self.done_count, 0)
            state = "" if ok else " (error)"
            print(f"[{self.done_count}/{self.total}] {what}{state}: {time.monotonic() - self.t0:.0f} s, "
                  f"{left} to go", file=self.stream, flush=True)

    def wrap(self, what: str, fn, *a, **k):
        """Call fn(*a, **k) and report it done (also when it raises)."""
        try:
            out = fn(*a, **k)
        except BaseException:
            self.done(what, ok=False)
            raise
        self.done(what)
        return out
