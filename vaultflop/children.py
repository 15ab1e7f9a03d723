# ============================================================================
# children.py  Child processes that end with the command that started them
# ============================================================================

"""
Every ngspice run and every `signoff sim` call of the project starts here, in
a session of its own, and stays on a list until it ends. A command that calls
stop_on_signals() ends on SIGTERM or SIGINT (Ctrl-C) by killing the session
of every child on the list, then exits with 128 plus the signal's number.
Without this, SIGTERM ends the Python process alone and leaves its ngspice
runs going. A session and not a process group is killed, because signoff sim
puts its own ngspice runs in groups of their own.

Signal handlers run in the main thread only, and worker threads start most
children, so a child started between the handler's look at the list and its
exit would be left. A thread therefore marks itself as starting before it
looks at the stop flag and unmarks itself once its child is on the list. The
handler sets the flag, waits a bounded number of rounds for the marks to
clear, and kills what is listed. A child whose starter sees the flag after
listing it is killed by that starter. When the signal lands while the main
thread itself is starting a child, the handler only sets the flag, and the
main thread ends the command as soon as its child is listed. The lock is
reentrant because the handler takes it in the main thread, which may hold it.
"""

import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

WAIT_ROUNDS = 200       # rounds of the handler's wait for threads that are starting a child
WAIT_ROUND  = 0.005     # s a round

_lock     = threading.RLock()
_children = set()
_starting = set()
_stop     = threading.Event()
_deferred = []          # signal that landed while the main thread was starting a child


class Stopped(RuntimeError):
    """A child was asked for after a stop signal."""


def _session(leader: int) -> list:
    """Processes of the session that a child leads, read from /proc."""
    members = []
    for folder in Path("/proc").iterdir():
        if not folder.name.isdigit():
            continue
        try:
            fields = (folder / "stat").read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        if int(fields[3]) == leader:
            members.append(int(folder.name))
    return members


def _kill(process: subprocess.Popen) -> None:
    for pid in {process.pid, *_session(process.pid)}:
        try:
            os.kill(pid, signal.SIGKILL)
        except (ProcessLookupError, PermissionError):
            pass


def run(command: list, **options) -> subprocess.CompletedProcess:
    """subprocess.run with output captured as text, in its own session, listed while it runs."""
    ident = threading.get_ident()
    with _lock:
        _starting.add(ident)
    try:
        if _stop.is_set():
            raise Stopped(f"{command[0]} was not started: the command is stopping")
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   start_new_session=True, **options)
        with _lock:
            _children.add(process)
    finally:
        with _lock:
            _starting.discard(ident)
        if _deferred and threading.current_thread() is threading.main_thread():
            _handler(_deferred[0], None)
    try:
        if _stop.is_set():
            _kill(process)
        stdout, stderr = process.communicate()
    finally:
        with _lock:
            _children.discard(process)
    if _stop.is_set():
        raise Stopped(f"{command[0]} was ended: the command is stopping")
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)


def running() -> int:
    with _lock:
        return len(_children)


def stop() -> int:
    """Kill every listed child's session, and return how many children were killed."""
    _stop.set()
    main = threading.get_ident()
    for _ in range(WAIT_ROUNDS):
        with _lock:
            others = _starting - {main}
        if not others:
            break
        time.sleep(WAIT_ROUND)
    with _lock:
        listed = list(_children)
    for process in listed:
        _kill(process)
    return len(listed)


def _handler(signum, frame) -> None:
    if threading.get_ident() in _starting:
        _deferred.append(signum)
        _stop.set()
        return
    killed = stop()
    name = signal.Signals(signum).name
    sys.stdout.flush()
    print(f"stopped by {name}: {killed} child processes ended", file=sys.stderr, flush=True)
    os._exit(128 + signum)


def stop_on_signals() -> None:
    """End the children and the command on SIGTERM and SIGINT. Call from the main thread."""
    for signum in (signal.SIGTERM, signal.SIGINT):
        signal.signal(signum, _handler)
