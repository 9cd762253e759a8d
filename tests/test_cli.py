"""The command line: help, one-line errors with exit 2, and the report's exit codes."""
import os
import re
import subprocess
import sys

import klayout.db as kdb
import pytest

from lvf import cli, kit, spec
from lvf.signoff import flow

from conftest import ROOT, one_line_error
from tables import parse_table


def run(*args, env=None):
    p = subprocess.run([sys.executable, "-m", "lvf.cli", *args], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, env=env)
    return p.returncode, p.stdout, p.stderr


def test_help_lists_the_commands():
    rc, out, _ = run("--help")
    assert rc == 0
    for word in ("signoff", "spec", "unmet", "Exit codes"):
        assert word in out
    rc, out, _ = run("signoff", "--help")
    assert rc == 0 and "--gds" in out and "--mc" in out and "--seed" in out


def test_unknown_cell_is_an_error():
    one_line_error(*run("signoff", "flash9")[::2], "unknown cell 'flash9'")


def test_unknown_corner_is_an_error_never_a_default():
    one_line_error(*run("signoff", "comparator", "--corners", "tt,sf")[::2], "unknown corner 'sf'")


def test_missing_gds_is_an_error():
    one_line_error(*run("signoff", "comparator", "--gds", "/nonexistent/x.gds")[::2], "not found")


def test_unreadable_gds_is_an_error(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"this is not a layout stream\n")
    one_line_error(*run("signoff", "comparator", "--gds", str(bad))[::2], "cannot read")


def test_gds_without_the_cell_is_an_error(tmp_path):
    ly = kdb.Layout()
    top = ly.create_cell("not_the_comparator")
    top.shapes(ly.layer(68, 20)).insert(kdb.Box(0, 0, 1000, 1000))
    p = tmp_path / "other.gds"
    ly.write(str(p))
    one_line_error(*run("signoff", "comparator", "--gds", str(p))[::2], "no cell named 'comparator'")


def test_too_few_monte_carlo_draws_is_an_error():
    one_line_error(*run("signoff", "comparator", "--mc", "1")[::2], "--mc")


def test_the_faults_the_command_offers_are_each_generator_s():
    """--fault offers every planted layout fault of each cell's generator, and only those; a fault of
    one cell asked of the other is refused in one line before anything runs."""
    from lvf.blocks.comparator import layout as cmp_layout
    from lvf.blocks.preamp import layout as pre_layout

    gens = {"comparator": cmp_layout, "preamp": pre_layout}
    assert set(cli.CELL_FAULTS) == set(gens) == set(cli.SIGNOFF_CELLS)
    for cell, gen in gens.items():
        assert set(cli.CELL_FAULTS[cell]) == {f for f in gen.FAULTS if f}, cell
    assert set(cli.FAULTS) == {f for fs in cli.CELL_FAULTS.values() for f in fs}
    one_line_error(*run("signoff", "preamp", "--fault", "short")[::2], "not a fault of the preamp")


def test_fault_with_gds_is_refused(tmp_path):
    one_line_error(*run("signoff", "comparator", "--gds", "x.gds", "--fault", "short")[::2], "--fault")


def test_spec_and_unmet_print():
    rc, out, _ = run("spec")
    assert rc == 0 and "fcmp_tcq" in out and "ngspice(hrhc)" in out and "LSB = 20 mV" in out
    rc, out, _ = run("unmet", "--build", "/nonexistent")
    assert rc == 0 and out.startswith("UNMET: ")
    assert "dnl_peak" in out and "cmd_trim" in out  # a row not measured, a command not built


def test_report_exit_codes_tell_an_error_from_a_miss():
    r = flow.Report("comparator")
    r.add_row("decisions", 0, "tt", "sch")
    assert r.exit_code == 0
    r.add_row("cmp_area", 1e9)  # a stretch row that misses gates nothing
    assert r.exit_code == 0 and r.lines[-1].status.startswith("INFO")
    r.add_row("fcmp_tcq", spec.row("fcmp_tcq").limit * 1.001e-9, "ss", "sch", scale=1e9)
    assert r.exit_code == 1 and r.lines[-1].status == "FAIL"
    r.add_error("lvs", "netgen wrote no report")
    assert r.exit_code == 2
    table = r.table()
    assert "FAIL" in table and "ERROR" in table and "fcmp_tcq" not in table  # figures, not ids


def test_report_line_shows_the_limit_from_the_spec():
    r = flow.Report("comparator")
    r.add_row("fcmp_power", 30e-6, "tt", "sch", scale=1e6)
    line = r.lines[0]
    assert line.limit == spec.row("fcmp_power").limit_text() and line.unit == "uW"
    assert line.value == pytest.approx(30.0) and line.status == "PASS"


def test_a_missing_kit_is_reported_as_nokit(tmp_path):
    import os

    env = dict(os.environ, PDK_ROOT=str(tmp_path / "no_kit_here"))
    p = subprocess.run([sys.executable, "-m", "lvf.cli", "signoff", "comparator", "--build", str(tmp_path)],
                       capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    assert p.returncode == 2
    assert p.stderr.strip().startswith("lvf: error: nokit:"), p.stderr
    env.pop("PDK_ROOT")  # unset: the Makefile's default, /opt/pdk, with and without make
    p = subprocess.run([sys.executable, "-c", "from lvf import kit; print(kit.pdk_root())"],
                       capture_output=True, text=True, env=env)
    assert p.returncode == 0 and p.stdout.strip() == kit.PDK_ROOT_DEFAULT
    mk = (ROOT / "Makefile").read_text()
    assert f"PDK_ROOT ?= {kit.PDK_ROOT_DEFAULT}" in mk
    env["PDK"] = "nokit"
    p = subprocess.run([sys.executable, "-m", "lvf.cli", "signoff", "comparator", "--build", str(tmp_path)],
                       capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    assert p.returncode == 2 and p.stderr.strip().startswith("lvf: error: nokit:"), p.stderr


def test_signoff_command_exits_2_when_a_simulation_fails(kit_ok, tmp_path):
    """An ngspice that fails is an error (exit 2), never a pass or a miss."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    fake = bindir / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error on line 1 : this ngspice is broken'\nexit 1\n")
    fake.chmod(0o755)
    env = dict(os.environ, PATH=f"{bindir}{os.pathsep}{os.environ['PATH']}")
    rc, out, err = run("signoff", "comparator", "--corners", "tt", "--mc", "2", "--build", str(tmp_path / "b"),
                       env=env)
    assert rc == 2, out + err
    assert "sign-off comparator: ERROR" in out
    assert any(r[7] == "ERROR" and r[8].startswith("ngspice: a line of the netlist was refused (the log "
                                                   "gives the line and why)") for r in parse_table(out)), out
