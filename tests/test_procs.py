"""Child processes: lvf.procs ends every group it started, and the command stops on SIGINT and
SIGTERM with one line, exit 2 and no tool left running; --mc and --seed are refused out of range."""
import contextlib
import json
import os
import re
import signal
import subprocess
import sys
import textwrap
import uuid

import pytest

from conftest import ROOT

TOOLS = ("ngspice", "magicdnull", "netgenexec", "klayout.bin")  # names in /proc/<pid>/comm
MAX_POLLS = 3000  # polls of /proc, 0.05 s apart
POLL_S = 0.05
WAIT_S = 120  # safety net around a process that must end


def _tagged(tag, skip=()):
    """(pid, comm) of every live process whose environment holds LVF_TEST_TAG=tag: the command's
    children start sessions of their own and outlive a killed parent, but keep its environment."""
    want = f"LVF_TEST_TAG={tag}".encode()
    out = []
    for d in os.listdir("/proc"):
        if not d.isdigit() or int(d) in skip:
            continue
        try:
            with open(f"/proc/{d}/environ", "rb") as f:
                env = f.read().split(b"\0")
            with open(f"/proc/{d}/comm") as f:
                comm = f.read().strip()
        except OSError:
            continue
        if want in env:
            out.append((int(d), comm))
    return out


def _poll(cond):
    """Poll until cond() is true, at most MAX_POLLS times; the last value of cond()."""
    import time

    for _ in range(MAX_POLLS):
        v = cond()
        if v:
            return v
        time.sleep(POLL_S)
    return cond()


@contextlib.contextmanager
def _started(args, tmp_path, tag):
    """A python process with its processes tagged; on leaving, it and every process of its tag are
    killed if still there. Yields (process, its stderr file)."""
    env = dict(os.environ, LVF_TEST_TAG=tag)
    err = open(tmp_path / "stderr.txt", "w+")
    out = open(tmp_path / "stdout.txt", "w+")
    p = subprocess.Popen([sys.executable, *args], cwd=ROOT, stdin=subprocess.DEVNULL, stdout=out,
                         stderr=err, env=env, start_new_session=True)
    try:
        yield p, err
    finally:
        if p.poll() is None:
            p.kill()
            p.wait()
        _end_leftovers(tag)


def _end_leftovers(tag):
    for pid, _ in _tagged(tag):  # only this test's processes, by their tag
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


@pytest.mark.parametrize("sig", [signal.SIGINT, signal.SIGTERM])
def test_signal_stops_the_signoff_and_every_child(sig, tmp_path, kit_ok):
    """lvf signoff with a 1000-draw Monte Carlo: once ngspice runs, a signal ends it at once:
    exit 2, one line on stderr after the signal, no tool process of the run left. --jobs 2 keeps
    it to two ngspice at a time."""
    tag = uuid.uuid4().hex
    with _started(["-m", "lvf.cli", "signoff", "comparator", "--corners", "tt", "--mc", "1000",
                   "--jobs", "2", "--build", str(tmp_path / "build")], tmp_path, tag) as (p, err):
        running = _poll(lambda: [c for _, c in _tagged(tag, {p.pid}) if c == "ngspice"])
        assert running and p.poll() is None, (running, p.poll())
        err.flush()
        before = os.path.getsize(err.name)
        p.send_signal(sig)
        rc = p.wait(timeout=WAIT_S)  # the bound: a run of 1000 draws would take hours
        left = _tagged(tag, {p.pid})
    assert rc == 2
    err.seek(before)
    after = err.read()
    name = signal.Signals(sig).name
    assert re.fullmatch(rf"lvf: interrupted \({name}\): stopped [1-9]\d* process\(es\)\n", after), after
    err.seek(0)
    assert "Traceback" not in err.read()
    assert not [c for _, c in left if c in TOOLS], left
    assert not left, left


# a command whose child answers SIGTERM by writing a file and going on: lvf must SIGKILL its group
_STUBBORN = textwrap.dedent("""
    import sys
    from lvf import cli, procs

    child = ("import os, signal, sys, time\\n"
             "def term(*a):\\n"
             "    open(os.path.join(sys.argv[1], 'got-term'), 'w').close()\\n"
             "signal.signal(signal.SIGTERM, term)\\n"
             "open(os.path.join(sys.argv[1], 'ready'), 'w').close()\\n"
             "while True:\\n"
             "    time.sleep(1)\\n")

    def stubborn(args):
        procs.run([sys.executable, "-c", child, sys.argv[1]], cwd=sys.argv[1])
        return 0

    cli._budget = stubborn
    sys.exit(cli.main(["budget"]))
""")


def test_second_ctrl_c_while_stopping_leaves_no_traceback(tmp_path):
    """A child that survives SIGTERM keeps lvf in its grace period; a second SIGINT then is
    ignored, the child is killed, and stderr holds one line."""
    tag = uuid.uuid4().hex
    with _started(["-c", _STUBBORN, str(tmp_path)], tmp_path, tag) as (p, err):
        assert _poll(lambda: (tmp_path / "ready").exists()), "the child did not start"
        p.send_signal(signal.SIGINT)
        assert _poll(lambda: (tmp_path / "got-term").exists()), "the child got no SIGTERM"
        assert p.poll() is None  # still in the grace period
        p.send_signal(signal.SIGINT)
        rc = p.wait(timeout=WAIT_S)
        left = _tagged(tag, {p.pid})
    err.seek(0)
    text = err.read()
    assert rc == 2
    assert text == "lvf: interrupted (SIGINT): stopped 1 process(es)\n", text
    assert not left, left


_UNIT = textwrap.dedent("""
    import json, os, sys, threading
    from lvf import procs
    from lvf.errors import LvfError

    out = {}
    # a shell and its two sleeps, all ignoring SIGTERM, in one group
    cmd = ["sh", "-c", "trap '' TERM; sleep 600 & sleep 600"]

    def worker():
        try:
            procs.run(cmd, cwd=".")
            out["worker"] = "returned"
        except procs.Interrupted as e:
            out["worker"] = str(e)

    def group(pgid):
        pids = []
        for d in os.listdir("/proc"):
            if d.isdigit():
                try:
                    with open(f"/proc/{d}/stat") as f:
                        fields = f.read().rsplit(")", 1)[1].split()
                except OSError:
                    continue
                if int(fields[2]) == pgid and fields[0] != "Z":
                    pids.append(int(d))
        return pids

    def ignores_term(pid):
        try:
            with open(f"/proc/{pid}/status") as f:
                line = next(l for l in f if l.startswith("SigIgn:"))
        except (OSError, StopIteration):
            return False
        return bool(int(line.split()[1], 16) & (1 << (15 - 1)))

    import time
    t = threading.Thread(target=worker, daemon=True)
    t.start()
    for _ in range(2000):
        kids = list(procs._running)
        if kids and len(group(kids[0])) == 3 and all(ignores_term(q) for q in group(kids[0])):
            break
        time.sleep(0.01)
    pgid = kids[0]
    out["group_before"] = len(group(pgid))
    out["stopped"] = procs.stop_all(grace=0.5)
    t.join(60)
    out["alive"] = t.is_alive()
    out["group_after"] = len(group(pgid))
    if out["group_after"]:
        os.killpg(pgid, 9)  # leave nothing behind when the test fails
    try:
        procs.run(["true"], cwd=".")
        out["later"] = "ran"
    except procs.Interrupted as e:
        out["later"] = str(e)
        out["later_is_lvf_error"] = isinstance(e, LvfError) and e.exit_code == 2
    print(json.dumps(out))
""")


def test_stop_all_kills_a_group_that_ignores_sigterm_and_refuses_later_runs(tmp_path):
    p = subprocess.run([sys.executable, "-c", _UNIT], cwd=tmp_path, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, timeout=WAIT_S, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert p.returncode == 0, p.stderr
    out = json.loads(p.stdout)
    assert out["group_before"] == 3  # sh and two sleeps, all ignoring SIGTERM
    assert out["stopped"] == 1
    assert not out["alive"]
    assert out["group_after"] == 0  # SIGKILL reached the whole group
    assert out["worker"].startswith("lvf is stopping: sh stopped (exit code -9)"), out["worker"]
    assert out["later"] == "lvf is stopping: true not started" and out["later_is_lvf_error"]


def test_run_returns_the_exit_code_and_the_text(tmp_path):
    from lvf import procs

    r = procs.run(["sh", "-c", "echo out; echo err >&2; exit 3"], cwd=tmp_path)
    assert r.returncode == 3 and r.stdout == "out\nerr\n"
    with pytest.raises(subprocess.TimeoutExpired):
        procs.run(["sleep", "60"], cwd=tmp_path, timeout=0.2)
    assert not procs._running  # ended and forgotten


def test_a_start_that_fails_for_want_of_a_resource_is_tried_again(tmp_path, monkeypatch):
    """fork/exec failing with EAGAIN (a busy machine) is tried again, START_TRIES times in all; the
    last failure, or any failure that is no want of a resource (a missing folder), is one line naming
    the program, the folder and the errno."""
    import errno

    from lvf import procs
    from lvf.errors import LvfError

    real, calls = subprocess.Popen, []

    def flaky(fails):
        def popen(*a, **kw):
            calls.append(1)
            if len(calls) <= fails:
                raise BlockingIOError(errno.EAGAIN, "Resource temporarily unavailable")
            return real(*a, **kw)
        return popen

    monkeypatch.setattr(procs, "START_PAUSE_S", 0.01)
    monkeypatch.setattr(subprocess, "Popen", flaky(procs.START_TRIES - 1))
    assert procs.run(["sh", "-c", "echo up"], cwd=tmp_path).stdout == "up\n"
    assert len(calls) == procs.START_TRIES  # the last try started it
    calls.clear()
    monkeypatch.setattr(subprocess, "Popen", flaky(procs.START_TRIES))
    with pytest.raises(LvfError, match=rf"cannot start sh in {tmp_path}: .*\(EAGAIN\) after {procs.START_TRIES} tries$"):
        procs.run(["sh", "-c", "echo up"], cwd=tmp_path)
    assert len(calls) == procs.START_TRIES
    monkeypatch.setattr(subprocess, "Popen", real)
    with pytest.raises(LvfError, match=r"cannot start sh in .*gone: No such file or directory \(ENOENT\)$"):
        procs.run(["sh", "-c", "echo up"], cwd=tmp_path / "gone")
    assert not procs._running


def _cli(*args, cwd):
    p = subprocess.run([sys.executable, "-m", "lvf.cli", *args], cwd=cwd, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, env=dict(os.environ, PYTHONPATH=str(ROOT)), timeout=WAIT_S)
    return p.returncode, p.stdout, p.stderr


@pytest.mark.parametrize("args, text", [
    (("signoff", "comparator", "--mc", "1001"), "--mc 1001: at most 1000 draws"),
    (("grade", "1", "--ref", "--mc", "1001"), "--mc 1001: at most 1000 draws"),
    (("signoff", "comparator", "--seed", "-1"), "--seed -1: ngspice's setseed takes a whole number from 1 to 2147483647"),
    (("signoff", "comparator", "--seed", "0"), "--seed 0:"),
    (("signoff", "comparator", "--seed", "2147483648"), "--seed 2147483648:"),  # refused by ngspice
    (("signoff", "comparator", "--seed", "4294967297"), "--seed 4294967297:"),  # ngspice: seed 1, silently
    (("grade", "1", "--ref", "--seed", "0"), "--seed 0:"),
    (("grade", "1", "--ref", "--seed", "-1"), "--seed -1:"),
    (("budget", "--seed", "-1"), "--seed -1: the seed must be 0 or more"),
])
def test_out_of_range_mc_and_seed_are_refused_before_anything_runs(args, text, tmp_path):
    extra = ("--build", str(tmp_path / "build")) if args[0] != "budget" else ()
    rc, out, err = _cli(*args, *extra, cwd=tmp_path)
    lines = err.strip().splitlines()
    assert rc == 2 and len(lines) == 1 and lines[0].startswith("lvf: error: ") and text in lines[0], err
    assert out == ""
    assert not (tmp_path / "build").exists()  # no run folder


def test_help_states_the_bounds(tmp_path):
    for cmd in ("signoff", "grade"):
        rc, out, _ = _cli(cmd, "--help", cwd=tmp_path)
        flat = " ".join(out.split())
        assert rc == 0 and "at most 1000" in flat and "1 to 2147483647" in flat, out
    rc, out, err = _cli("signoff", "comparator", "--mc", "1000", "--seed", "2147483647", "--corners", "xx",
                        cwd=tmp_path)
    assert rc == 2 and "unknown corner 'xx'" in err, err  # the largest values pass the parser


def _most_at_once(n_threads, limit, tmp_path):
    """Children alive at once (sampled from procs' own table) when n_threads threads each run a
    0.3 s child, inside procs.limit(limit) (None: no limit)."""
    import threading
    import time
    from concurrent.futures import ThreadPoolExecutor

    from lvf import procs

    most, done = [0], threading.Event()

    def watch():
        while not done.is_set():
            with procs._lock:
                most[0] = max(most[0], len(procs._running))
            time.sleep(0.01)

    w = threading.Thread(target=watch)
    w.start()
    ctx = procs.limit(limit) if limit else contextlib.nullcontext()
    try:
        with ctx, ThreadPoolExecutor(n_threads) as pool:
            rcs = list(pool.map(lambda k: procs.run(["sleep", "0.3"], cwd=tmp_path).returncode,
                                range(n_threads)))
    finally:
        done.set()
        w.join()
    assert rcs == [0] * n_threads
    return most[0]


def test_limit_holds_the_children_at_once(tmp_path):
    """procs.limit(n): never more than n children at once, whichever threads start them; every run
    still runs; without a limit all start together; n must be a whole number >= 1."""
    from lvf import procs
    from lvf.errors import LvfError

    assert _most_at_once(5, 2, tmp_path) == 2
    assert _most_at_once(4, 1, tmp_path) == 1
    assert _most_at_once(4, None, tmp_path) == 4
    for bad in (0, -1, 1.5, "2"):
        with pytest.raises(LvfError, match="children at once"):
            with procs.limit(bad):
                pass


def test_a_run_waiting_for_a_slot_gives_up_when_lvf_stops(tmp_path, monkeypatch):
    """A thread waiting for a slot of procs.limit() raises Interrupted once lvf is stopping, without
    starting its child."""
    import threading
    import time

    from lvf import procs

    with procs.limit(1):
        busy = threading.Thread(target=procs.run, args=(["sleep", "1"], tmp_path))
        busy.start()
        for _ in range(MAX_POLLS):
            if procs._running:
                break
            time.sleep(0.01)
        monkeypatch.setattr(procs, "_stopped", True)
        with pytest.raises(procs.Interrupted, match="not started"):
            procs.run(["touch", "started"], cwd=tmp_path)
        monkeypatch.setattr(procs, "_stopped", False)
        busy.join()
    assert not (tmp_path / "started").exists()
