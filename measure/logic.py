# ------------------------------------------------------------------------------
# measure/logic.py    figures of the gain decoder's Icarus bench
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from measure.core import MeasureError
from measure.post import run

CODES    = 16
STATES   = 4 * CODES
TAPS     = 15
OUTPUTS  = TAPS + 4
VECTORS  = 2 * STATES + 2 * STATES * (STATES - 1)
BITS     = STATES * OUTPUTS
COUNTERS = {"vectors": VECTORS, "failures": None, "reset_bits": BITS, "unknown_outputs": None}
COUNTER  = re.compile(r"^(\w+) = (\d+)$")
MESSAGE  = re.compile(r"^(mismatch|unknown): \S")
FINISH   = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
LEVEL    = re.compile(r"^[a-z]\w*$")


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: log missing")
    counts = {}
    messages = {"mismatch": 0, "unknown": 0}

    for line in path.read_text(errors="replace").splitlines():
        counter = COUNTER.match(line)
        message = MESSAGE.match(line)
        if counter and counter[1] in COUNTERS:
            if counter[1] in counts:
                raise MeasureError(f"{path}: {counter[1]} printed twice")
            counts[counter[1]] = int(counter[2])
        elif message:
            messages[message[1]] += 1
        elif not FINISH.match(line):
            raise MeasureError(f"{path}: unreadable line '{line}'")

    # Every counter, with the full number of checks behind it
    missing = [name for name in COUNTERS if name not in counts]
    if missing:
        raise MeasureError(f"{path}: {', '.join(missing)} not printed, the bench did not finish")
    for name, total in COUNTERS.items():
        if total is not None and counts[name] != total:
            raise MeasureError(f"{path}: {name} is {counts[name]}, expected {total}")
    if counts["failures"] != messages["mismatch"] or counts["unknown_outputs"] != messages["unknown"]:
        raise MeasureError(f"{path}: counts disagree with the messages printed")
    return counts["failures"], counts["unknown_outputs"]


def parse_levels(arguments):
    levels = []
    for argument in arguments:
        level, _, path = argument.partition("=")
        if not LEVEL.match(level) or not path:
            raise MeasureError(f"argument '{argument}' is not LEVEL=LOG")
        if level in (name for name, _ in levels):
            raise MeasureError(f"level {level} given twice")
        levels.append((level, path))
    if not levels:
        raise MeasureError("no LEVEL=LOG given")
    return levels


def measure(arguments):
    results = [(level, *read_log(path)) for level, path in parse_levels(arguments)]
    figures = [("failures",        sum(failures for _, failures, _ in results)),
               ("unknown_outputs", sum(unknown for _, _, unknown in results))]
    for level, failures, unknown in results:
        figures += [(f"failures_{level}", failures), (f"unknown_outputs_{level}", unknown)]
    return figures


if __name__ == "__main__":
    run(lambda: measure(sys.argv[1:]))
