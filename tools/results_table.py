"""Table of the figures that the trim and system benches printed in their run folders."""

import re
import sys
from pathlib import Path

LINE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.eE+-]+)$")


def figures(log):
    found = [LINE.match(line.strip()) for line in Path(log).read_text().splitlines()]
    return [(match.group(1), float(match.group(2))) for match in found if match]


def main(logs):
    if not logs:
        sys.exit("usage: results_table.py COMMAND_LOG ...")
    rows = []
    for log in logs:
        if not Path(log).is_file():
            sys.exit(f"error: {log} is missing, so its bench did not run")
        values = figures(log)
        if not values:
            sys.exit(f"error: {log} holds no figures")
        bench = Path(log).parent.parent.name
        rows += [(bench, name, value) for name, value in values]
    width = max(len(f"{bench}.{name}") for bench, name, _ in rows)
    print(f"{'figure':<{width}}  value")
    for bench, name, value in rows:
        print(f"{bench + '.' + name:<{width}}  {value:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
