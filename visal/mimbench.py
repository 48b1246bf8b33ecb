"""Ratio and coupling figures of MiM arrays"""

import math
import os
import re
import sys
from pathlib import Path

# Index that benches/mim_ratio.sp and benches/mim_ratio_small.sp write, and the name of a ratioed array
INDEX = "mim_arrays.txt"
NAME = re.compile(r"mim_w(\d+(?:p\d+)?)_l(\d+(?:p\d+)?)_g([1-9]\d*(?:x[1-9]\d*)*)_d([01])")


class BenchError(ValueError):
    """A table that is missing, garbled or incomplete, or an array name that does not parse."""


def group_counts(name):
    """Unit count of each group, from the array's name."""
    match = NAME.fullmatch(name)
    if not match:
        raise BenchError(f"{name}: not an array name of the form mim_wW_lL_gCOUNTS_dD")
    counts = [int(word) for word in match[3].split("x")]
    if len(counts) < 2:
        raise BenchError(f"{name}: a single group has no ratio and no coupling to measure")
    return counts


def read_row(path, columns):
    """The one row of a table written by wrdata with wr_singlescale and wr_vecnames, keyed by column."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    header = ["frequency", *columns]
    if not lines or lines[0] != header:
        raise BenchError(f"{path}: the header must read {' '.join(header)}")
    if len(lines) != 2:
        raise BenchError(f"{path}: {len(lines) - 1} rows, not 1")
    if len(lines[1]) != len(header):
        raise BenchError(f"{path}: {len(lines[1])} fields, not {len(header)}")
    try:
        values = [float(field) for field in lines[1]]
    except ValueError:
        raise BenchError(f"{path}: a field is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{path}: a field is not finite")
    return dict(zip(header, values))


def figures(folder, name):
    """Capacitance of each group in fF, unit, ratio error and coupling of one array."""
    counts = group_counts(name)
    plates = [f"t{k + 1}" for k in range(len(counts))]
    rows = [read_row(folder / f"{name}_{plate}.txt", [*plates, "bot", "b"]) for plate in plates]

    # Take each group's capacitance from the charge that reaches BOT
    capacitances = [row["bot"] for row in rows]
    for k, capacitance in enumerate(capacitances):
        if capacitance <= 0:
            raise BenchError(f"{name}: {capacitance:g} fF reaches BOT per volt on T{k + 1}, "
                             "where a capacitance must be positive")
    unit = sum(capacitances) / sum(counts)

    # Worst ratio over the groups, largest coupling over ordered pairs
    errors = [abs(capacitance / (count * unit) - 1) for capacitance, count in zip(capacitances, counts)]
    worst = max(range(len(counts)), key=errors.__getitem__)
    couplings = {(j, k): abs(rows[k][plates[j]]) for k in range(len(counts)) for j in range(len(counts)) if j != k}
    pair = max(couplings, key=couplings.get)
    return {"counts": counts, "capacitances": capacitances, "unit": unit, "worst": worst, "pair": pair,
            "coupling_ff": couplings[pair], "ratio_error_pct": 100 * errors[worst],
            "coupling_pct": 100 * couplings[pair] / unit}


def array_names(folder):
    """Arrays that the deck listed, each once."""
    path = folder / INDEX
    try:
        names = path.read_text().split()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if not names:
        raise BenchError(f"{path}: no array is listed")
    if len(set(names)) != len(names):
        raise BenchError(f"{path}: an array is listed twice")
    return names


def report(name, result):
    """Lines of one array. Only the two judged figures have the form name = number."""
    j, k = result["pair"]
    groups = ", ".join(map(str, result["counts"]))
    capacitances = ", ".join(f"C{n + 1} {value:.6g} fF" for n, value in enumerate(result["capacitances"]))
    return [f"{name}: groups of {groups} units",
            f"  {capacitances}, unit {result['unit']:.6g} fF",
            f"  worst ratio on T{result['worst'] + 1}, "
            f"largest coupling into T{j + 1} from T{k + 1}, {result['coupling_ff']:.6g} fF",
            f"ratio_error_pct = {result['ratio_error_pct']:.6g}",
            f"coupling_pct = {result['coupling_pct']:.6g}"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))

    # Read every array before printing, so that a fault prints no figure at all
    try:
        lines = [line for name in array_names(folder) for line in report(name, figures(folder, name))]
    except BenchError as error:
        print(f"mimbench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
