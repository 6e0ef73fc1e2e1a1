"""Gather the `name = number` lines of signoff sim runs into a text table.

usage: python3 scripts/figures.py collect CONFIG BENCH CORNER STORE
       python3 scripts/figures.py table STORE
"""
import json
import re
import sys
from pathlib import Path

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


def figures(folder):
    found = {}
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise SystemExit(f"figures: {logs[0]} missing")
    for log in logs:
        if log.is_file():
            for line in log.read_text().splitlines():
                match = LINE.match(line.strip())
                if match:
                    found[match.group(1)] = float(match.group(2))
    if not found:
        raise SystemExit(f"figures: no figure in {folder}")
    return found


def collect(config, bench, corner, store):
    folder = Path("build/signoff") / f"{Path(config).stem}.sim.{bench}" / "spec" / bench / corner
    store = Path(store)
    table = json.loads(store.read_text()) if store.is_file() else {}
    table[corner] = figures(folder)
    store.parent.mkdir(parents=True, exist_ok=True)
    store.write_text(json.dumps(table, indent=1))


def table(store):
    columns = json.loads(Path(store).read_text())
    corners = list(columns)
    rows = []
    for corner in corners:
        rows += [row for row in columns[corner] if row not in rows]
    width = max(len(row) for row in rows)
    print(f"{'figure':<{width}}  " + "  ".join(f"{corner:>12}" for corner in corners))
    for row in rows:
        cells = [f"{columns[corner][row]:12.5g}" if row in columns[corner] else f"{'-':>12}" for corner in corners]
        print(f"{row:<{width}}  " + "  ".join(cells))


if __name__ == "__main__":
    if len(sys.argv) == 6 and sys.argv[1] == "collect":
        collect(*sys.argv[2:])
    elif len(sys.argv) == 3 and sys.argv[1] == "table":
        table(sys.argv[2])
    else:
        raise SystemExit(__doc__)
