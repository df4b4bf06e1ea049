# Wall and CPU time of a command

import resource
import subprocess
import sys
import time


def main(argv):
    if len(argv) < 2 or argv[0] != "--label":
        print("usage: timed.py --label LABEL COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    label, command = argv[1], argv[2:]
    if not command:
        print("timed.py: no command given", file=sys.stderr)
        return 2

    start = time.monotonic()
    try:
        status = subprocess.call(command)
    except OSError as error:
        print(f"timed.py: cannot run {command[0]}: {error.strerror}", file=sys.stderr)
        return 127
    wall = time.monotonic() - start

    # children's user and system time, every waited-for descendant included
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"== {label}: {wall:.0f} s wall, {cpu:.0f} s CPU ({cpu / 60:.1f} core-minutes; "
          f"user {usage.ru_utime:.1f} s, system {usage.ru_stime:.1f} s), exit status {status}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
