import argparse
import json
import os
import shutil
import subprocess
import sys
import time

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
session = os.path.join(root, "tests", "pcell", "session.py")
library = os.path.join(root, "pcell", "avrow_lib.py")
passed = []
failed = []


def record(name, problems):
    if problems:
        failed.append(name)
        print(f"FAIL {name}")
        for problem in problems:
            print(f"    {problem}")
    else:
        passed.append(name)
        print(f"PASS {name}")
    sys.stdout.flush()


def klayout_session(klayout, name, script_library, environment):
    command = [klayout, "-b", "-rm", script_library, "-r", session]
    started = time.monotonic()
    result = subprocess.run(command, cwd=root, env=environment, capture_output=True, text=True, timeout=1200)
    lines = result.stdout.splitlines()
    done = False
    session_failures = 0
    for index, line in enumerate(lines):
        if line.startswith(("PASS ", "FAIL ")):
            details = []
            for detail in lines[index + 1:]:
                if not detail.startswith("    "):
                    break
                details.append(detail.strip())
            if line.startswith("PASS "):
                passed.append(line[5:])
                print(line)
            else:
                failed.append(line[5:])
                session_failures += 1
                print(line)
                for detail in details:
                    print(f"    {detail}")
        elif line.startswith("DONE "):
            done = True
    problems = []
    if not done:
        problems.append(f"{' '.join(command)} stopped early, exit status {result.returncode}")
        problems += [line for line in result.stderr.splitlines()[-20:]]
    elif (result.returncode != 0) != (session_failures > 0):
        problems.append(f"exit status {result.returncode} with {session_failures} failed checks")
    record(f"{name} session ends cleanly ({time.monotonic() - started:.1f} s)", problems)


def stand_in(folder, name, body):
    path = os.path.join(folder, name)
    with open(path, "w") as script:
        script.write("#!/bin/sh\n" + body)
    os.chmod(path, 0o755)
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=os.path.join(root, "build", "pcell"))
    parser.add_argument("--klayout", default=os.environ.get("KLAYOUT", "klayout"))
    options = parser.parse_args()
    build = os.path.abspath(options.build)

    klayout = shutil.which(options.klayout)
    binary = os.path.abspath(os.environ.get("AVROW_BIN") or os.path.join(root, "target", "release", "avrow"))
    record(f"klayout found ({options.klayout})", [] if klayout else [f"{options.klayout} is not on PATH"])
    record(f"avrow binary found ({binary})",
           [] if os.path.isfile(binary) and os.access(binary, os.X_OK) else [f"no executable {binary}"])
    if failed:
        return finish()

    for folder in ("cli", "tmp", "bare"):
        shutil.rmtree(os.path.join(build, folder), ignore_errors=True)
    os.makedirs(os.path.join(build, "tmp"))
    run_log = os.path.join(build, "runs.log")
    if os.path.exists(run_log):
        os.remove(run_log)

    # the counting binary
    logged = stand_in(build, "avrow_logged", 'printf \'%s\\t\' "$@" >> "$AVROW_TEST_RUN_LOG"\n'
                      'printf \'\\n\' >> "$AVROW_TEST_RUN_LOG"\nexec "$AVROW_TEST_REAL_BIN" "$@"\n')

    # the command line's cells
    with open(os.path.join(root, "tests", "cases", "pcell", "variants.json")) as source:
        variants = json.load(source)
    for variant in variants:
        folder = os.path.join(build, "cli", variant["name"])
        command = [binary, "cell", *variant["command"], "-o", folder]
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
        problems = [] if result.returncode == 0 else [result.stderr.strip() or f"exit status {result.returncode}"]
        record(f"avrow cell {' '.join(variant['command'])} into {os.path.relpath(folder, root)}", problems)

    # the request's command
    command = [klayout, "-zz", "-r", "pcell/avrow_lib.py"]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=300)
    problems = [] if result.returncode == 0 else [f"exit status {result.returncode}"]
    problems += [line for line in (result.stdout + result.stderr).splitlines() if "ERROR" in line]
    record("klayout -zz -r pcell/avrow_lib.py exits 0 without an error", problems)

    # start-up through KLAYOUT_PATH, as the application loads it, and without it
    startup = os.path.join(root, "tests", "pcell", "startup.py")
    os.makedirs(os.path.join(build, "empty"), exist_ok=True)
    for folder, expected in ((os.path.join(root, "pcell"), "STARTUP True av_tielo"),
                             (os.path.join(build, "empty"), "STARTUP False -")):
        result = subprocess.run([klayout, "-zz", "-r", startup], cwd=build, capture_output=True, text=True,
                                env=dict(os.environ, KLAYOUT_PATH=folder), timeout=300)
        lines = result.stdout.splitlines()
        problems = [] if result.returncode == 0 and expected in lines else [
            f"exit status {result.returncode}, output {lines[-3:]}, stderr {result.stderr.splitlines()[-3:]}"]
        record(f"KLAYOUT_PATH={os.path.relpath(folder, root)} gives {expected}", problems)

    environment = dict(os.environ, AVROW_BIN=logged, AVROW_TEST_REAL_BIN=binary, AVROW_TEST_RUN_LOG=run_log,
                       AVROW_TEST_CLI=os.path.join(build, "cli"), AVROW_TEST_OUT=build,
                       TMPDIR=os.path.join(build, "tmp"))
    open(run_log, "w").close()
    klayout_session(klayout, "library", library, environment)
    left = [entry for entry in os.listdir(os.path.join(build, "tmp")) if entry.startswith("avrow_pcell_")]
    record("the library leaves no temporary folder", [f"left {left}"] if left else [])

    bare = os.path.join(build, "bare")
    os.makedirs(os.path.join(bare, "pcell"))
    shutil.copy(library, os.path.join(bare, "pcell"))
    environment = {key: value for key, value in os.environ.items() if key != "AVROW_BIN"}
    failing = stand_in(bare, "avrow_failing", 'echo "avrow: stand-in failure" >&2\nexit 3\n')
    garbled = stand_in(bare, "avrow_garbled", 'while [ $# -gt 1 ] && [ "$1" != -o ]; do shift; done\n'
                       'echo "not a stream" > "$2/av_spare_x2n2.gds"\n')
    environment.update(AVROW_TEST_DEFAULT_BIN=os.path.join(bare, "target", "release", "avrow"),
                       AVROW_TEST_ABSENT_BIN=os.path.join(bare, "no_such_avrow"),
                       AVROW_TEST_FAILING_BIN=failing, AVROW_TEST_GARBLED_BIN=garbled)
    klayout_session(klayout, "stand-in binary", os.path.join(bare, "pcell", "avrow_lib.py"), environment)
    return finish()


def finish():
    print(f"{len(passed)} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
