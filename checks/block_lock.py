#!/usr/bin/env python3
import argparse
import fcntl
import os
import re
import sys
import time
from pathlib import Path

# the number of the locked descriptor, for the steps that the locked command starts
VARIABLE = "AVROW_BLOCK_LOCK"
SHELLS = {"sh", "bash", "dash", "zsh"}


def command_line(pid):
    try:
        words = Path(f"/proc/{pid}/cmdline").read_bytes().split(b"\0")
    except OSError:
        return None
    return [word.decode(errors="replace") for word in words if word]


def parent_of(pid):
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        return None
    return int(fields[1])


def starter():
    """the process that ran this script and its command, with a recipe's shell skipped"""
    pid = os.getppid()
    words = command_line(pid)
    if words and Path(words[0]).name in SHELLS:
        above = parent_of(pid)
        if above and command_line(above):
            pid, words = above, command_line(above)
    return pid, " ".join(words or ["(unknown command)"])


def inherited(path):
    """the descriptor of a lock that this process already holds through its caller, or None"""
    value = os.environ.get(VARIABLE, "")
    if not value.isdigit():
        return None
    descriptor = int(value)
    try:
        own = os.fstat(descriptor)
        target = os.stat(path)
    except OSError:
        return None
    if (own.st_dev, own.st_ino) != (target.st_dev, target.st_ino):
        return None
    # flock on the description that already holds the lock succeeds at once; a foreign
    # description of the same file would be refused here
    try:
        fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except OSError:
        return None
    return descriptor


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        pass
    return True


def openers(path):
    """the processes that have the lock file open"""
    try:
        target = os.stat(path)
    except OSError:
        return []
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit() or int(entry.name) == os.getpid():
            continue
        try:
            links = list((entry / "fd").iterdir())
        except OSError:
            continue
        for link in links:
            try:
                status = os.stat(link)
            except OSError:
                continue
            if (status.st_dev, status.st_ino) == (target.st_dev, target.st_ino):
                found.append(int(entry.name))
                break
    return sorted(found)


def holder(path):
    try:
        text = path.read_text(encoding="utf-8", errors="replace").strip()
    except OSError:
        text = ""
    if not text:
        return "a process that has not yet written its name"
    # a run whose first process was killed alone goes on in the steps it started, which keep the lock
    recorded = re.match(r"process (\d+),", text)
    if recorded and not alive(int(recorded.group(1))):
        steps = [f"process {pid} ({' '.join(command_line(pid) or ['?'])})" for pid in openers(path)[:3]]
        text += ". That process has ended, and the lock is kept by " + (", ".join(steps) or "its remaining steps")
    return text


def acquire(path, name):
    path.parent.mkdir(parents=True, exist_ok=True)
    descriptor = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
    try:
        fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        os.close(descriptor)
        print(f"{name}: another run holds {path}: {holder(path)}. "
              f"This run stops, and that one goes on.", file=sys.stderr)
        return None
    pid, command = starter()
    started = time.strftime("%Y-%m-%d %H:%M:%S")
    os.ftruncate(descriptor, 0)
    os.write(descriptor, f"process {pid}, started {started}, command: {command}\n".encode())
    return descriptor


def main():
    parser = argparse.ArgumentParser(
        description="Run a command under an exclusive kernel lock on a file, or refuse at once when "
                    "another run holds it.")
    parser.add_argument("lock", type=Path, help="the lock file, made when missing")
    parser.add_argument("--name", default="block", help="the target named in messages")
    parser.add_argument("--held", action="store_true",
                        help="only check that the caller already holds the lock")
    parser.add_argument("--under", default="make block or make block-synth",
                        help="the runs that take the lock, named when --held finds it free")
    parser.usage = "%(prog)s LOCK [--name NAME] [--under RUNS] (--held | -- COMMAND ...)"
    arguments = sys.argv[1:]
    split = arguments.index("--") if "--" in arguments else len(arguments)
    args = parser.parse_args(arguments[:split])
    command = arguments[split + 1:]

    if args.held:
        if inherited(args.lock) is None:
            print(f"{args.name}: runs only under {args.under}, with {args.lock} held",
                  file=sys.stderr)
            return 1
        return 0
    if not command:
        parser.error("a command is needed after --")

    descriptor = inherited(args.lock)
    if descriptor is None:
        descriptor = acquire(args.lock, args.name)
        if descriptor is None:
            return 1

    # the command and every process it starts keep the descriptor, so the lock lasts until the
    # last of them ends, however it ends
    os.set_inheritable(descriptor, True)
    environment = dict(os.environ, **{VARIABLE: str(descriptor)})
    try:
        os.execvpe(command[0], command, environment)
    except OSError as error:
        print(f"{args.name}: cannot run {command[0]} ({error.strerror})", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
