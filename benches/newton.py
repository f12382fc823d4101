#!/usr/bin/env python3
"""Newton iterations of every operating point a filter deck ran (DR28), a post script of its bench.

The deck marks each analysis with benches/newton.ngs: a line `newton_mark LABEL`, then ngspice's
running counts `Total iterations = N` and `Transient iterations = M`. A reset zeroes both, and the
deck marks it with the label `reset`. An analysis's operating point took the growth of the total
count less the growth of the transient count since the mark before it. Prints newton_LABEL for each
analysis, then newton_ops (operating points counted), newton_sum, newton_max and newton_fallbacks (the
analyses whose operating point fell back to a transient one, a case no count can show as valid).
"""
import os
import re
import sys

MARK = re.compile(r"^newton_mark (\w+)\s*$")
COUNT = re.compile(r"^(Total|Transient) iterations = (\d+)\s*$")
FALLBACK = "Transient op started"


def counts(lines):
    """[(label, op iterations, fell back)] from a log's marks, in order. Raises ValueError on a broken
    record."""
    found, label, seen, last, fell = [], None, {}, (0, 0), False
    for line in lines:
        if FALLBACK in line:
            fell = True
        mark = MARK.match(line.strip())
        if mark:
            if label is not None:
                raise ValueError(f"mark {label} has no counts")
            label, seen = mark.group(1), {}
            continue
        count = COUNT.match(line.strip())
        if count and label is not None:
            seen[count.group(1)] = int(count.group(2))
            if len(seen) == 2:
                now = (seen["Total"], seen["Transient"])
                if label == "reset":
                    if now != (0, 0):
                        raise ValueError(f"counts after a reset are {now}, not zero")
                else:
                    spent = (now[0] - last[0]) - (now[1] - last[1])
                    if spent < 0 or now[1] < last[1]:
                        raise ValueError(f"counts fell before mark {label}: a reset was not marked")
                    found.append((label, spent, fell))
                last, label, fell = now, None, False
    if label is not None:
        raise ValueError(f"mark {label} has no counts")
    return found


def main():
    log = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(log) as fh:
            found = counts(fh)
    except (OSError, ValueError) as error:
        print(f"newton counts unreadable: {error}", file=sys.stderr)
        return 1
    for label, spent, fell in found:
        print(f"newton_{label} = {spent}")
        if fell:
            print(f"# {label}: the operating point fell back to a transient one")
    if found:
        print(f"newton_ops = {len(found)}")
        print(f"newton_sum = {sum(spent for _, spent, _ in found)}")
        print(f"newton_max = {max(spent for _, spent, _ in found)}")
        print(f"newton_fallbacks = {sum(fell for _, _, fell in found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
