#!/usr/bin/env python3
"""Runs a command and prints the CPU minutes that it and all its descendants used."""
import argparse
import ctypes
import os
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

from read_number import Failure, number

PR_SET_CHILD_SUBREAPER = 36


def adopt_orphans():
    """Make this process the reaper of orphaned descendants, so that their time counts too."""
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_CHILD_SUBREAPER, 1, 0, 0, 0) != 0:
        raise Failure(f"prctl(PR_SET_CHILD_SUBREAPER): {os.strerror(ctypes.get_errno())}")


def children():
    return [int(pid) for task in Path("/proc/self/task").iterdir() for pid in (task / "children").read_text().split()]


def reap_all(seconds):
    """Wait for the descendants left running, and kill those still running after seconds.
    Returns how many were killed."""
    deadline, killed = time.monotonic() + seconds, set()
    while True:
        try:
            pid, _ = os.waitpid(-1, os.WNOHANG)
        except ChildProcessError:
            return len(killed)
        if pid:
            continue
        # a killed process's own children come to this process in turn
        if time.monotonic() > deadline:
            for pid in set(children()) - killed:
                os.kill(pid, signal.SIGKILL)
                killed.add(pid)
        time.sleep(0.1)


def measure(command, orphan_seconds):
    """The command's exit code, the user and system seconds of it and every descendant, and how
    many descendants outlived it by more than orphan_seconds and were killed."""
    if not command:
        raise Failure("no command was given")
    adopt_orphans()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        process = subprocess.Popen(command)
    except OSError as error:
        raise Failure(f"{command[0]}: {error.strerror}") from None
    code = process.wait()

    # A descendant left running when the command ends is waited for, since its time is the command's.
    killed = reap_all(orphan_seconds)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return code, after.ru_utime - before.ru_utime, after.ru_stime - before.ru_stime, killed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limit", required=True, help="most CPU minutes allowed")
    parser.add_argument("--name", help="what the report calls the command (default: the command)")
    parser.add_argument("--orphan-wait", default="300", help="seconds to wait for descendants that outlive the command")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    name = args.name or " ".join(command)
    try:
        limit = number(args.limit, "--limit")
        if limit <= 0:
            raise Failure(f"--limit: {args.limit} is not a positive number of minutes")
        orphan_seconds = number(args.orphan_wait, "--orphan-wait")
        code, user, system, killed = measure(command, orphan_seconds)
    except Failure as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    minutes = (user + system) / 60
    print(f"ci: {name} used {minutes:.1f} CPU minutes ({user:.2f} s user, {system:.2f} s system), "
          f"limit {limit:g}", flush=True)
    if code != 0:
        print(f"error: {name} ended with {code}", file=sys.stderr)
        return code if code > 0 else 1
    if killed:
        print(f"error: {killed} processes were still running {orphan_seconds:g} s after {name} ended, and were killed",
              file=sys.stderr)
        return 1
    if minutes > limit:
        print(f"error: {name} used {minutes:.1f} CPU minutes, above the limit of {limit:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
