import re
import sys
from pathlib import Path

from measure.post import MeasureError, figure_lines, run_post

SUMMARY = "noise_summary.raw"

# contributions named by their place in lna_core
GROUPS = {
    "rf1": [r"xcore\.xsbi1\.xrf\.nr1"],
    "sbi1": [r"xcore\.xsbi1\.xmn\.nsg13_lv_nmos", r"xcore\.xsbi1\.xmp\.nsg13_lv_pmos"],
    "inv": [r"xcore\.xinv\.xmn\.nsg13_lv_nmos", r"xcore\.xinv\.xmp\.nsg13_lv_pmos"],
    "rf2": [r"xcore\.xrf2\.nr1"],
    "sbi2": [r"xcore\.xsbi2\.xmn\.nsg13_lv_nmos", r"xcore\.xsbi2\.xmp\.nsg13_lv_pmos"],
}


# one error for the reader and the measurement
NoiseError = MeasureError


def read_summary(path):
    """Vectors of a one-point ascii raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ascii raw file") from None
    if points != 1:
        raise NoiseError(f"{path}: {points} points, expected one summary point")

    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"{path}: bad variable line '{line}'")
        names.append(re.sub(r"^v\((.*)\)$", r"\1", fields[1]))

    fields = " ".join(lines[values_at:]).split()
    if len(fields) != count + 1:
        raise NoiseError(f"{path}: {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise NoiseError(f"{path}: a value is not numeric") from None
    if any(value != value for value in values):
        raise NoiseError(f"{path}: NaN value")
    return dict(zip(names, values))


def shares(vectors):
    """Each group's part of the input-referred noise power."""
    if "inoise_total" not in vectors or not vectors["inoise_total"] > 0:
        raise NoiseError("no positive inoise_total")
    total = vectors["inoise_total"] ** 2
    result = {}
    for group, patterns in GROUPS.items():
        power = 0.0
        for pattern in patterns:
            found = [name for name in vectors if re.fullmatch(r"inoise_total_.*" + pattern, name)]
            if len(found) != 1:
                raise NoiseError(f"{len(found)} contributions match {pattern}")
            power += vectors[found[0]] ** 2
        result[group] = power / total
    return result


def measure(folder):
    figures = shares(read_summary(folder / SUMMARY))
    return figure_lines({f"{group}_noise_share": share for group, share in figures.items()})


def main(argv=None):
    return run_post("noise", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
