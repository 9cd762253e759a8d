"""The one place where lvf starts a child process (ngspice, magic, netgen, klayout, xschem).

Each child starts in a process group of its own (a new session) and is registered while it
runs, so that stop_all() can end every group: SIGTERM, then SIGKILL to a group still alive after
a short grace. After stop_all() every run() raises Interrupted at once, and a run() whose child
was stopped raises Interrupted too, so threads waiting on children unwind.
"""
import contextlib
import errno
import os
import signal
import subprocess
import threading
import time

from .errors import LvfError

DEVNULL = subprocess.DEVNULL
PIPE = subprocess.PIPE
STDOUT = subprocess.STDOUT

GRACE_S = 2.0  # a group still alive this long after SIGTERM gets SIGKILL
POLL_S = 0.02
START_TRIES = 4  # a child whose start fails for want of a resource is tried this many times
START_PAUSE_S = 0.25  # times the try's number, between tries
# errors of fork/exec that a busy machine gives for a while (a missing program or folder is not one)
TRANSIENT = {errno.EAGAIN, errno.ENOMEM, errno.ETXTBSY, errno.EINTR, errno.ENFILE, errno.EMFILE,
             errno.EBUSY}

_lock = threading.RLock()  # re-entrant: a signal handler in the main thread may call stop_all()
_running = {}  # pid -> Popen, children that have not been reaped
_stopped = False
_main_starting = False  # the main thread is between starting a child and registering it
_pending = None  # an exception for the main thread, held back until its child is registered
_slots = None  # a semaphore while limit() holds: children at once, whichever thread starts them


class Interrupted(LvfError):
    """lvf was stopped (SIGINT or SIGTERM): children ended, no new one started."""


def stopped() -> bool:
    return _stopped


@contextlib.contextmanager
def limit(n):
    """At most n children at once inside the block, whichever threads start them: a run() waits for
    a free slot. A command may then give every independent step a thread of its own and let the
    slots share the cores (a step that waits on a slow one no longer holds a core idle). A limit
    already in force is kept (the outer one governs)."""
    global _slots
    if not (isinstance(n, int) and n >= 1):
        raise LvfError(f"children at once: {n!r} is not a whole number >= 1")
    if _slots is not None:
        yield
        return
    _slots = threading.BoundedSemaphore(n)
    try:
        yield
    finally:
        _slots = None


def _take(slots, name):
    """Wait for a free slot of limit(), giving up when lvf is stopping."""
    while not slots.acquire(timeout=POLL_S * 5):
        if _stopped:
            raise Interrupted(f"lvf is stopping: {name} not started")


def run(cmd, cwd, stdout=PIPE, stderr=STDOUT, env=None, stdin=DEVNULL, timeout=None):
    """Run cmd in cwd in a process group of its own and wait for it (for a free slot first, inside
    limit()).

    Returns a subprocess.CompletedProcess (stdout: the text when stdout=PIPE, else None).
    Raises Interrupted when lvf is stopping or this child was stopped, and
    subprocess.TimeoutExpired (after ending the group) when timeout (s) passes."""
    name = os.path.basename(str(cmd[0]))
    slots = _slots
    if slots is None:
        return _run(cmd, cwd, stdout, stderr, env, stdin, timeout, name)
    _take(slots, name)
    try:
        return _run(cmd, cwd, stdout, stderr, env, stdin, timeout, name)
    finally:
        slots.release()


def _run(cmd, cwd, stdout, stderr, env, stdin, timeout, name):
    global _main_starting, _pending
    main = threading.current_thread() is threading.main_thread()
    proc = None
    try:
        with _lock:
            if _stopped:
                raise Interrupted(f"lvf is stopping: {name} not started")
            if main:
                _main_starting = True
            try:
                proc = _start(cmd, cwd, stdin, stdout, stderr, env, name)
                _running[proc.pid] = proc
            finally:
                if main:
                    _main_starting = False
            if _stopped:  # stop_all() ran while this child was starting
                _end(proc)
                if main and _pending is not None:
                    exc, _pending = _pending, None
                    raise exc
                raise Interrupted(f"lvf is stopping: {name} stopped")
        out, _ = proc.communicate(timeout=timeout)
    except BaseException:
        if proc is not None:
            _end(proc)
        raise
    finally:
        if proc is not None:
            with _lock:
                _running.pop(proc.pid, None)
    if _stopped:
        raise Interrupted(f"lvf is stopping: {name} stopped (exit code {proc.returncode})")
    return subprocess.CompletedProcess(cmd, proc.returncode, out, None)


def _start(cmd, cwd, stdin, stdout, stderr, env, name):
    """Popen, tried again (START_TRIES in all) when the start fails for want of a resource; any other
    failure, or the last one, is a one-line LvfError naming the program, the folder and the errno."""
    for k in range(1, START_TRIES + 1):
        try:
            return subprocess.Popen(cmd, cwd=cwd, stdin=stdin, stdout=stdout, stderr=stderr,
                                    env=env, start_new_session=True, text=True, errors="replace")
        except OSError as e:
            code = errno.errorcode.get(e.errno, str(e.errno))
            if e.errno in TRANSIENT and k < START_TRIES:
                time.sleep(START_PAUSE_S * k)
                continue
            tries = f" after {k} tries" if k > 1 else ""
            raise LvfError(f"cannot start {name} in {cwd}: {e.strerror} ({code}){tries}") from None


def stop_all(grace=GRACE_S) -> int:
    """End every running child's group (SIGTERM, SIGKILL after `grace` s) and refuse any later
    run(). Returns the number of groups that were running."""
    global _stopped
    with _lock:
        _stopped = True
        procs = [p for p in _running.values() if _alive(p)]
    for p in procs:
        _signal_group(p, signal.SIGTERM)
    _wait_dead(procs, grace)
    for p in procs:
        _signal_group(p, signal.SIGKILL)  # also members of a group whose leader is gone
    _wait_dead(procs, grace)
    return len(procs)


def interrupt_main(exc):
    """From a signal handler (main thread): raise exc now, or, when the main thread is starting a
    child, right after that child is registered and ended, so that no child escapes stop_all()."""
    global _pending
    if _main_starting:
        _pending = exc
        return
    raise exc


def _alive(p) -> bool:
    """The child has not exited (checked without reaping it, so a thread waiting on it still can)."""
    if p.returncode is not None:
        return False
    try:
        return os.waitid(os.P_PID, p.pid, os.WEXITED | os.WNOHANG | os.WNOWAIT) is None
    except ChildProcessError:  # reaped already
        return False


def _signal_group(p, sig):
    try:
        os.killpg(p.pid, sig)
    except (ProcessLookupError, PermissionError):
        pass


def _wait_dead(procs, grace):
    end = time.monotonic() + grace
    while any(_alive(p) for p in procs) and time.monotonic() < end:
        time.sleep(POLL_S)


def _end(proc):
    """End one child's group and reap the child."""
    if _alive(proc):
        _signal_group(proc, signal.SIGTERM)
        _wait_dead([proc], GRACE_S)
    _signal_group(proc, signal.SIGKILL)
    try:
        proc.wait(timeout=GRACE_S)
    except subprocess.TimeoutExpired:
        pass
    for f in (proc.stdout, proc.stderr):
        if f is not None:
            f.close()
