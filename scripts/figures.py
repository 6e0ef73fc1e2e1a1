"""Gather the `name = number` lines of signoff sim runs into a text table.

usage: python3 scripts/figures.py sim CONFIG BENCH CORNER STORE
       python3 scripts/figures.py collect CONFIG BENCH CORNER STORE
       python3 scripts/figures.py table STORE
"""
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*({NUMBER})(\s|$)")
ASSIGNED = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
PRINTED = re.compile(rf"(\w+)=(none|{NUMBER})")
ROW = re.compile(r"^row (\S+), (not measured|missed|met|measured)\b")
FAILED = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!|(\w+) *= +failed *$)")


def run_folder(config, bench, corner):
    return Path("build/signoff") / f"{Path(config).stem}.sim.{bench}" / "spec" / bench / corner


def main_log(folder):
    """run.log of a deck, or command.log of a command bench such as the model."""
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    raise SystemExit(f"figures: {folder / 'run.log'} missing")


def figures(folder):
    found = {}
    logs = [main_log(folder), folder / "post.log"]
    for log in logs:
        if log.is_file():
            for line in log.read_text().splitlines():
                match = LINE.match(line.strip())
                if match:
                    found[match.group(1).lower()] = float(match.group(2))
                # a failed measure is judged with its may_fail list, any other word (nan) stops here
                elif (other := ASSIGNED.match(line.strip())) and other.group(2).lower() != "failed":
                    raise SystemExit(f"figures: {log}: {other.group(1)} is {other.group(2)}, not a number")
    if not found:
        raise SystemExit(f"figures: no figure in {folder}")
    return found


def settings(config, seen=()):
    """Rows and benches of a configuration and of the files it includes."""
    path = Path(config)
    if path.resolve() in seen:
        return [], []
    text = tomllib.loads(path.read_text())
    included = text.get("include", [])
    rows, benches = [], []
    for other in [included] if isinstance(included, str) else included:
        more_rows, more_benches = settings(other, (*seen, path.resolve()))
        rows += more_rows
        benches += more_benches
    return rows + text.get("spec", []), benches + text.get("bench", [])


def folder_failures(config, bench, folder, printed):
    """Failed measures and posts that the run folder shows, and figures named by a row but not printed."""
    rows, benches = settings(config)
    entry = next((entry for entry in benches if entry.get("name") == bench), {})
    allowed = [name.lower() for name in entry.get("may_fail", [])]
    found = []

    measures = {(match[1] or match[2] or match[3]).lower() for match in FAILED.finditer(main_log(folder).read_text())}
    if failed := sorted(measures - set(allowed)):
        found.append(f"the measure of {', '.join(failed)} failed")

    post = folder / "post.log"
    if "post" in entry and not post.is_file():
        found.append("its post did not run")
    elif "post" in entry and not any(LINE.match(line.strip()) for line in post.read_text().splitlines()):
        found.append(f"its post printed no figure (see {post})")

    named = {row["figure"].rpartition(".")[2].lower() for row in rows if row.get("figure", "").rpartition(".")[0] == bench}
    if missing := sorted(named - set(printed)):
        found.append(f"it printed no {', '.join(missing)}, which a row of {config} names")
    return found


def collect(config, bench, corner, store):
    folder = run_folder(config, bench, corner)
    printed = figures(folder)
    if found := folder_failures(config, bench, folder, printed):
        raise SystemExit(f"figures: {bench} at {corner}: " + "; ".join(found))

    store = Path(store)
    table = json.loads(store.read_text()) if store.is_file() else {}
    column = {name: value for name, value in table.get(corner, {}).items() if not name.startswith(f"{bench}.")}
    column.update({f"{bench}.{name}": value for name, value in printed.items()})
    table[corner] = column
    store.parent.mkdir(parents=True, exist_ok=True)
    store.write_text(json.dumps(table, indent=1))


def reported_failures(bench, corner, status, output):
    """What signoff sim reported as failed for one bench at one corner. A missed row is no failure here."""
    lines = output.splitlines()
    label = f"{bench} {corner}: "
    summary = [line[len(label):] for line in lines if line.startswith(label)]
    rows = [match.groups() for match in map(ROW.match, lines) if match]
    found = []
    if status not in (0, 1):
        found.append(f"signoff sim exited with {status}")
    if not summary:
        found.append(f"signoff sim printed no result for {bench} at {corner}")
    else:
        # signoff prints either the run's fault or its figures, with none for a value that is not a number
        words = [PRINTED.fullmatch(word) for word in re.sub(r" and \d+ more$", "", summary[0]).split(", ")]
        if not all(words):
            found.append(f"{bench} at {corner} failed: {summary[0]}")
        elif empty := [word[1] for word in words if word[2] == "none"]:
            found.append(f"{bench} at {corner} gave no value for {', '.join(empty)}")
    found += [f"row {name} was not measured" for name, state in rows if state == "not measured"]
    if status == 1 and not found and not any(state == "missed" for _, state in rows):
        found.append("signoff sim exited with 1 and reported no missed row")
    return found


def simulate(config, bench, corner, store):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"]
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, text=True)
    except OSError as error:
        raise SystemExit(f"figures: {error}") from None
    output = []
    for line in process.stdout:
        print(line, end="", flush=True)
        output.append(line)
    found = reported_failures(bench, corner, process.wait(), "".join(output))
    if found:
        raise SystemExit("figures: " + "; ".join(found))
    collect(config, bench, corner, store)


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
    if len(sys.argv) == 6 and sys.argv[1] == "sim":
        simulate(*sys.argv[2:])
    elif len(sys.argv) == 6 and sys.argv[1] == "collect":
        collect(*sys.argv[2:])
    elif len(sys.argv) == 3 and sys.argv[1] == "table":
        table(sys.argv[2])
    else:
        raise SystemExit(__doc__)
