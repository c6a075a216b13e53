"""Fails a run whose operating point was found by source stepping.

After source stepping, ngspice leaves about 1 pS from every node of the kit's
compiled devices to ground in the transient that follows, which makes every
leakage figure of the run wrong.
"""

import os
import re
import sys

SOURCE_STEPPING = re.compile(r"\bsource stepping\b", re.IGNORECASE)


def source_stepping(log):
    """Lines of an ngspice log that show source stepping, with their numbers."""
    return [(number, line.strip()) for number, line in enumerate(log.splitlines(), 1)
            if SOURCE_STEPPING.search(line)]


def check_log(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        log = handle.read()
    if not log.strip():
        raise ValueError(f"{path} is empty")
    found = source_stepping(log)
    if found:
        number, line = found[0]
        raise ValueError(f"{path}:{number}: operating point found by source stepping ({line!r}), "
                         "so the leakage figures of this run are wrong")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("opcheck: SIGNOFF_DIR is not set")
    try:
        check_log(os.path.join(folder, "run.log"))
    except ValueError as error:
        sys.exit(f"opcheck: {error}")


if __name__ == "__main__":
    main()
