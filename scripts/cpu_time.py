#!/usr/bin/env python3
"""Runs a command and prints the CPU minutes that it and all its descendants used."""
import argparse
import ctypes
import os
import resource
import subprocess
import sys

from read_number import Failure, number

PR_SET_CHILD_SUBREAPER = 36


def adopt_orphans():
    """Make this process the reaper of orphaned descendants, so that their time counts too."""
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_CHILD_SUBREAPER, 1, 0, 0, 0) != 0:
        raise Failure(f"prctl(PR_SET_CHILD_SUBREAPER): {os.strerror(ctypes.get_errno())}")


def reap_all():
    while True:
        try:
            os.wait()
        except ChildProcessError:
            return


def measure(command):
    """The command's exit code and the user and system seconds of it and every descendant."""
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
    reap_all()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return code, after.ru_utime - before.ru_utime, after.ru_stime - before.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limit", required=True, help="most CPU minutes allowed")
    parser.add_argument("--name", help="what the report calls the command (default: the command)")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    name = args.name or " ".join(command)
    try:
        limit = number(args.limit, "--limit")
        if limit <= 0:
            raise Failure(f"--limit: {args.limit} is not a positive number of minutes")
        code, user, system = measure(command)
    except Failure as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    minutes = (user + system) / 60
    print(f"ci: {name} used {minutes:.1f} CPU minutes ({user:.2f} s user, {system:.2f} s system), "
          f"limit {limit:g}", flush=True)
    if code != 0:
        print(f"error: {name} ended with {code}", file=sys.stderr)
        return code if code > 0 else 1
    if minutes > limit:
        print(f"error: {name} used {minutes:.1f} CPU minutes, above the limit of {limit:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
