#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stage.py
# Runs one CI stage and prints its times
# ---------------------------------------------------------------------------
import resource
import subprocess
import sys
import time


def main():
    if len(sys.argv) < 3:
        print("usage: stage.py NAME COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    name, command = sys.argv[1], sys.argv[2:]

    start = time.monotonic()
    status = subprocess.call(command)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    processor = usage.ru_utime + usage.ru_stime

    print(f"stage {name:<28} wall {wall:8.1f} s   processor {processor:8.1f} s   exit {status}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
