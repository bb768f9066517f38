"""Sums the counts that the controller's Icarus benches print into one figure each."""

import argparse
import re
import sys
from pathlib import Path

FINISHED = "$finish called"  # Icarus prints this when the bench ends itself


class LogError(ValueError):
    pass


def read_count(text, name, source):
    """The single non-negative integer printed as 'name = N' in text."""
    values = []
    for line in text.splitlines():
        if not re.match(rf"\s*{re.escape(name)}\s*=", line):
            continue
        found = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", line)
        if found is None:
            raise LogError(f"{source}: cannot read {line.strip()!r} as a count")
        values.append(int(found.group(1)))
    if not values:
        raise LogError(f"{source}: no line '{name} = N'")
    if len(values) > 1:
        raise LogError(f"{source}: {name} is printed {len(values)} times")
    return values[0]


def check_finished(text, source):
    if FINISHED not in text:
        raise LogError(f"{source}: the simulation did not reach its end")


def sum_counts(requests):
    """Totals for [(name, [log paths])], with each log's own count beside them."""
    texts = {}
    totals = {}
    rows = []
    for name, paths in requests:
        if not paths:
            raise LogError(f"no log given for {name}")
        total = 0
        for path in paths:
            path = Path(path)
            if path not in texts:
                try:
                    texts[path] = path.read_text()
                except OSError as error:
                    raise LogError(f"{path}: {error.strerror}") from None
                check_finished(texts[path], path)
            count = read_count(texts[path], name, path)
            rows.append((path.name, name, count))
            total += count
        if name in totals:
            raise LogError(f"{name} is asked for twice")
        totals[name] = total
    return totals, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--count", nargs="+", action="append", required=True, metavar="ITEM",
                        help="a figure name, then the logs whose counts of it are summed")
    arguments = parser.parse_args(argv)

    try:
        requests = []
        for name, *paths in arguments.count:
            if not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
                raise LogError(f"{name!r} is not a figure name")
            requests.append((name, paths))
        totals, rows = sum_counts(requests)
    except LogError as error:
        print(f"logic_counts: {error}", file=sys.stderr)
        return 1

    for log, name, count in rows:
        print(f"{log}: {name} {count}")
    for name, total in totals.items():
        print(f"{name} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
