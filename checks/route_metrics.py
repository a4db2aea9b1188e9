#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

from text_input import InputError, read_text

# the detailed router's count after its last iteration, in the flow's metrics of the route step
FINAL = "detailedroute__route__drc_errors"


class RouteError(Exception):
    pass


def violations(text, source):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise RouteError(f"{source} line {error.lineno}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict) or FINAL not in metrics:
        raise RouteError(f"{source} holds no {FINAL}")
    count = metrics[FINAL]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise RouteError(f"{source}: {FINAL} is {count!r}, not a count")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Require no violation after the detailed router's last iteration.")
    parser.add_argument("metrics", type=Path, help="the flow's metrics of the route step (logs/.../5_2_route.json)")
    args = parser.parse_args(argv)
    try:
        count = violations(read_text(args.metrics, "route metrics"), args.metrics)
    except (InputError, RouteError) as error:
        print(f"route: FAIL: {error}")
        return 1
    if count:
        print(f"route: FAIL: {count} violations after detailed routing ({args.metrics})")
        return 1
    print(f"route: PASS: no violation after detailed routing ({args.metrics})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
