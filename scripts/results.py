"""Write the table of rows of the last signoff run into README.md and doc/results.rst.

usage: python3 scripts/results.py [RUN_FOLDER]     default build/signoff/bosinvlna
"""
import csv
import sys
from pathlib import Path

from figures import figures, settings

CONFIG = "signoff/bosinvlna.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ss_cold_hv"]
README = Path("README.md")
RST = Path("doc/results.rst")
START = "<!-- rows: written by make results from the last signoff run -->"
END = "<!-- end of rows -->"
RULE = ["tester_i0_ua", "tester_i16_ua", "cal_class", "cal_code", "cal_knob"]

# datasheet sections, in the order of the rows under each
SECTIONS = {
    "Gain": ["gain_typical", "s21_band", "gain_awake", "s21_mismatch"],
    "Noise": ["nf_band", "nf_typical"],
    "Input match": ["s11_band"],
    "Compression": ["ip1db", "follower_headroom", "sbi2_swing", "core_gain_ceiling"],
    "Intercept": ["iip3"],
    "Power": ["power"],
    "Wake-up": ["wake_settle"],
    "Power-down": ["pd_supply", "pd_isolation"],
    "Stability": ["stability_k", "stability_mu", "loop_margin"],
    "Model": ["model_nf"],
}


class ResultsError(Exception):
    pass


def read_values(folder):
    """{row: {corner: value}} from the run's values.csv, sample rows kept apart by their where."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"{path}: missing, run signoff first")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
            except (KeyError, ValueError):
                raise ResultsError(f"{path}: unreadable line {record}") from None
    return values


def rule_of(folder, corner):
    """The rule's reading and choice in the sparam run at one corner, and the wake run's power."""
    printed = {}
    for bench in ("sparam", "wake"):
        run = Path(folder) / "spec" / bench / corner
        if not run.is_dir():
            raise ResultsError(f"{run}: missing")
        printed[bench] = figures(run)
    if any(name not in printed["sparam"] for name in RULE) or "power_mw" not in printed["wake"]:
        raise ResultsError(f"the sparam or wake run at {corner} printed no rule or power")
    return {**{name: printed["sparam"][name] for name in RULE}, "power_mw": printed["wake"]["power_mw"]}


def number(value):
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 10:
        return f"{value:.2f}"
    # a leakage figure keeps its digits rather than reading as zero
    return f"{value:.3f}" if value == 0 or abs(value) >= 0.01 else f"{value:.2g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def missed(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def cells(row, values):
    """One text a corner, and the corners that miss; the mismatch samples show as their
    range at tt."""
    found = values.get(row["name"], {})
    if row.get("samples"):
        samples = [value for where, value in found.items() if "sample" in where]
        if not samples:
            raise ResultsError(f"row {row['name']} has no sample in the run")
        misses = ["tt samples"] if any(missed(row, value) for value in samples) else []
        return {"tt": f"{number(min(samples))} to {number(max(samples))}"}, misses
    shown, misses = {}, []
    for corner in row.get("corners", CORNERS):
        if corner not in found:
            raise ResultsError(f"row {row['name']} has no value at {corner}")
        value = found[corner]
        shown[corner] = number(value)
        if missed(row, value):
            misses.append(corner)
    return shown, misses


def status(row, misses):
    if not misses:
        return "met (stretch)" if row.get("stretch") else "met"
    return f"missed at {', '.join(misses)}" + (" (stretch)" if row.get("stretch") else " (pending)")


def table_rows(folder):
    """{section: [(row, texts by corner, status)]} in the order of SECTIONS."""
    rows = {row["name"]: row for row in settings(CONFIG)[0]}
    values = read_values(folder)
    listed = [name for names in SECTIONS.values() for name in names]
    if unlisted := sorted(set(rows) - set(listed)):
        raise ResultsError(f"rows in no section: {', '.join(unlisted)}")
    built = {}
    for section, names in SECTIONS.items():
        for name in names:
            shown, misses = cells(rows[name], values)
            built.setdefault(section, []).append((rows[name], shown, status(rows[name], misses)))
    return built


def markdown(folder):
    rules = {corner: rule_of(folder, corner) for corner in CORNERS}
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Status |", "|---|---|" + "---|" * len(CORNERS) + "---|"]
    lines.append("| class, code, knob (rule) | | " + " | ".join(
        f"{rules[c]['cal_class']:.0f}, {rules[c]['cal_code']:.0f}, {rules[c]['cal_knob']:.0f}" for c in CORNERS) + " | |")
    lines.append("| power at the rule's code (mW) | | " + " | ".join(f"{rules[c]['power_mw']:.3f}" for c in CORNERS) + " | |")
    for row, shown, state in [item for items in table_rows(folder).values() for item in items]:
        label = f"{row['name']}, {row.get('about', '')}"
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(shown.get(c, "") for c in CORNERS) + f" | {state} |")
    return "\n".join(lines)


def restructured(folder):
    rules = {corner: rule_of(folder, corner) for corner in CORNERS}
    out = [".. written by make results (scripts/results.py) from the last signoff run of",
           "   signoff/bosinvlna.toml; not edited by hand", ""]
    widths = " ".join(["30", "12"] + ["8"] * len(CORNERS) + ["14"])

    def head(title):
        return [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", "",
                "   * - Figure", "     - Limit"] + [f"     - {corner}" for corner in CORNERS] + ["     - Status"]

    out += head("Rule and power")
    for name, label, form in [("cal_class", "class", "{:.0f}"), ("cal_code", "rail code", "{:.0f}"),
                              ("cal_knob", "knob", "{:.0f}"), ("tester_i0_ua", "tester current at code 0 (uA)", "{:.1f}"),
                              ("tester_i16_ua", "tester current at code 16 (uA)", "{:.1f}"), ("power_mw", "power (mW)", "{:.3f}")]:
        out += [f"   * - {label}", "     -"] + [f"     - {form.format(rules[c][name])}" for c in CORNERS] + ["     -"]
    out.append("")

    for section, items in table_rows(folder).items():
        out += head(section)
        for row, shown, state in items:
            tag = "model" if row["name"] == "model_nf" else "extracted"
            out += [f"   * - {row.get('about', row['name'])} ({row['name']}, {tag})", f"     - {limit_text(row)}"]
            out += [f"     - {shown.get(c, '')}" for c in CORNERS] + [f"     - {state}"]
        out.append("")
    return "\n".join(out)


def replace_block(text, block):
    if START not in text or END not in text:
        raise ResultsError(f"{README} has no block between '{START}' and '{END}'")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    return f"{head}{START}\n{block}\n{END}{tail}"


def main(argv):
    if len(argv) > 1:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[0] if argv else "build/signoff/bosinvlna")
    try:
        README.write_text(replace_block(README.read_text(), markdown(folder)))
        RST.write_text("\n".join(line.rstrip() for line in restructured(folder).splitlines()) + "\n")
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
