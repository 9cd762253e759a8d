"""Shared test helpers: the kit check and the build folder for test runs."""
import re
from pathlib import Path

import pytest

from lvf import kit
from lvf.errors import KitError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests"
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def kit_ok():
    """The kit files and tools the benches and sign-off need; without them a test fails with 'nokit'."""
    try:
        return {"lib": kit.model_lib(), "ngspice": kit.tool("ngspice"), "magic": kit.tool("magic"),
                "netgen": kit.tool("netgen"), "klayout": kit.tool("klayout"),
                "rc": kit.magic_rc(), "setup": kit.netgen_setup(), "deck": kit.klayout_mr_deck()}
    except KitError as e:
        msg = str(e)
    pytest.fail(msg, pytrace=False)


_PROGRESS = re.compile(r"^(\[\d+/\d+\] |lvf: (sign-off|grade) of )")


def one_line_error(rc, err, text):
    """An error of the command line: exit 2 and one line 'lvf: error: ...' holding text; progress lines
    (lvf.runs.Progress) may come before it, a traceback may not."""
    assert rc == 2, err
    assert "Traceback" not in err, err
    lines = [ln for ln in err.strip().splitlines() if not _PROGRESS.match(ln)]
    assert len(lines) == 1 and lines[0].startswith("lvf: error:") and text in lines[0], err


# What the commands printed that a reader of the test run should see (the lab 3 grades, the
# comparator's sign-off): (title, text), printed after the test summary.
SHOWN = []


def show(title, text):
    SHOWN.append((title, text))


def run_shown(args, title):
    """`lvf <args>` run in this process, its output shown after the tests as 'lvf <title> (exit N)':
    (exit code, what it printed on stdout)."""
    import contextlib
    import io

    from lvf import cli

    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = cli.main(list(args))
    out = buf.getvalue()
    show(f"lvf {title} (exit {rc})", out)
    return rc, out


def pytest_terminal_summary(terminalreporter):
    for title, text in SHOWN:
        terminalreporter.section(title)
        terminalreporter.write(text if text.endswith("\n") else text + "\n")
