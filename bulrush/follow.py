"""Progress of a bench run on the terminal"""

import argparse
import re
import sys
import time
from pathlib import Path

# Lines worth a terminal: the benches' own progress and figures, not the logic simulator's chatter
SHOWN = re.compile(r"^(lane|model|dc|training|logic|bias|zq|zqcmp|noise)\b.*:|^[a-z_][a-z0-9_]* = \S+$")
QUIET_PERIOD = 50.0
POLL = 1.0


def alive(pid):
    """Whether pid still runs; a zombie that its parent has not reaped yet counts as ended."""
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (OSError, IndexError):
        return False
    return state != "Z"


def shown(line):
    return bool(SHOWN.match(line.strip()))


def follow(path, pid, label, out=sys.stdout, quiet_period=QUIET_PERIOD, poll=POLL):
    """Print the shown lines of a growing log until the process pid ends, and a line of its own
    whenever nothing was printed for quiet_period seconds."""
    path = Path(path)
    started = last = time.monotonic()
    offset, partial = 0, ""
    while True:
        running = alive(pid)
        if path.is_file():
            with open(path, errors="replace") as handle:
                handle.seek(offset)
                text = handle.read()
                offset = handle.tell()
            lines = (partial + text).split("\n")
            partial = lines.pop()
            for line in lines:
                if shown(line):
                    out.write(line.rstrip() + "\n")
                    out.flush()
                    last = time.monotonic()
        if not running:
            if partial and shown(partial):
                out.write(partial.rstrip() + "\n")
            return
        if time.monotonic() - last >= quiet_period:
            last = time.monotonic()
            where = "log not written yet" if not path.is_file() else "no new progress line"
            out.write(f"{label}: running for {last - started:.0f} s, {where}\n")
            out.flush()
        time.sleep(poll)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Show a bench's progress while signoff runs it")
    parser.add_argument("log", help="the command.log that signoff writes for the bench")
    parser.add_argument("--pid", type=int, required=True, help="process to follow until it ends")
    parser.add_argument("--label", default="run")
    options = parser.parse_args(arguments)
    follow(options.log, options.pid, options.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
