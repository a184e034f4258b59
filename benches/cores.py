#!/usr/bin/env python3
"""Core tokens shared by every simulation of the project on this machine.

    python3 benches/cores.py [--priority] COMMAND [ARG ...]

runs one command holding a token, and everything that the command starts runs
inside that token.
"""

import argparse
import fcntl
import math
import os
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from pathlib import Path

# a fixed folder for the whole machine, so that signoff's copies of the project for
# its fault runs draw on the same tokens as the main run, whatever their TMPDIR
FOLDER = Path("/tmp") / f"kirlock-cores-{os.getuid()}"
HELD = "KIRLOCK_CORE_HELD"
POLL = 0.2

_local = threading.local()


def count():
    """nproc, or fewer where a cgroup quota allows fewer."""
    cores = len(os.sched_getaffinity(0))
    try:
        quota, period = Path("/sys/fs/cgroup/cpu.max").read_text().split()
        if quota != "max":
            cores = min(cores, max(1, math.ceil(int(quota) / int(period))))
    except (OSError, ValueError):
        pass
    return cores


def _take(path, mode):
    handle = open(path, "a")
    try:
        fcntl.flock(handle, mode | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


@contextmanager
def core(priority=False):
    """Hold one of count() tokens while a simulation runs. A waiter with
    priority holds a shared lock on the priority file, and the others take no
    token while one is there. A process started by the command line below runs
    inside its parent's token and takes none of its own."""
    if os.environ.get(HELD):
        yield None
        return
    if getattr(_local, "holding", False):
        raise RuntimeError("a thread that holds a core token asked for a second one")
    FOLDER.mkdir(exist_ok=True)
    waiting = None
    if priority:
        waiting = open(FOLDER / "priority", "a")
        fcntl.flock(waiting, fcntl.LOCK_SH)
    token = None
    try:
        while token is None:
            if waiting is None:
                clear = _take(FOLDER / "priority", fcntl.LOCK_EX)
                if clear is None:
                    time.sleep(POLL)
                    continue
                clear.close()
            for index in range(count()):
                token = _take(FOLDER / f"core{index}", fcntl.LOCK_EX)
                if token is not None:
                    break
            else:
                time.sleep(POLL)
        if waiting is not None:
            waiting.close()
            waiting = None
        _local.holding = True
        yield index
    finally:
        _local.holding = False
        if waiting is not None:
            waiting.close()
        if token is not None:
            token.close()


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--priority", action="store_true")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args()
    if not args.command:
        parser.error("no command")
    with core(args.priority):
        return subprocess.call(args.command, env=dict(os.environ, **{HELD: "1"}))


if __name__ == "__main__":
    sys.exit(main())
