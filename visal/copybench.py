"""Current-copy figures of the V-to-I converter"""

import math
import os
import sys
from pathlib import Path

# Tables that benches/copy.sp writes, one for each held IOUT voltage in mV
HELD_MV = (600, 1000)
COLUMNS = ("v-sweep", "bout_v", "vm_v", "rct_v", "string_a", "rc_a", "iout_a", "supply_a")

# Inputs whose figures are printed on their own, in mV
ENDS_MV = (200, 1600)


class BenchError(ValueError):
    """A table that is missing, garbled or incomplete."""


def read_table(path):
    """Columns of one ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if not lines or tuple(lines[0]) != COLUMNS:
        raise BenchError(f"{path}: the header must read {' '.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise BenchError(f"{path}, line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}, line {number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}, line {number}: a field is not finite")
        rows.append(row)
    if len(rows) < 3:
        raise BenchError(f"{path}: {len(rows)} rows, too few for a line fit")
    return {name: [row[k] for row in rows] for k, name in enumerate(COLUMNS)}


def ideal_currents(table):
    """VIN RB / ((RA + RB) RC) at each row, with RA, RB and RC read as V/I of each unit."""
    currents = []
    for vin, bout, vm, rct, string, rc in zip(*(table[name] for name in COLUMNS[:6])):
        if string <= 0 or vm <= 0 or bout <= vm:
            raise BenchError(f"at VIN = {vin:g} V the string carries no current from BOUT to STRB")
        if rc <= 0 or rct <= 0:
            raise BenchError(f"at VIN = {vin:g} V RC carries no current from RCT to RCB")
        ra = (bout - vm) / string
        rb = vm / string
        rc_ohm = rct / rc
        currents.append(vin * rb / ((ra + rb) * rc_ohm))
    return currents


def errors_pct(table):
    """Signed copy error in percent at each row."""
    return [100 * (iout / ideal - 1) for iout, ideal in zip(table["iout_a"], ideal_currents(table))]


def line_fit(xs, ys):
    """Least-squares slope and intercept."""
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise BenchError("every row has the same VIN")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def nonlinearity_pct(table):
    """Largest deviation of IOUT from its best-fit line against VIN, as a share of IOUT at the top input."""
    vins, iouts = table["v-sweep"], table["iout_a"]
    top = iouts[vins.index(max(vins))]
    if top <= 0:
        raise BenchError("IOUT at the top input is not positive")
    slope, intercept = line_fit(vins, iouts)
    return 100 * max(abs(i - (slope * v + intercept)) for v, i in zip(vins, iouts)) / top


def at_input(table, column, millivolts):
    """A column's value at an input in mV, which the table must hold."""
    for k, vin in enumerate(table["v-sweep"]):
        if abs(vin * 1000 - millivolts) < 1e-3:
            return table[column][k]
    raise BenchError(f"no row at VIN = {millivolts} mV")


def figures(tables):
    """Figures of the copy bench from its tables, keyed by held IOUT voltage in mV."""
    if not tables:
        raise BenchError("no table")
    result = {}
    worst_error = worst_line = None
    for held, table in sorted(tables.items()):
        try:
            errors = errors_pct(table)
        except BenchError as error:
            raise BenchError(f"table at IOUT = {held} mV: {error}") from None
        quiescent = [s - a - b - c for s, a, b, c in
                     zip(table["supply_a"], table["string_a"], table["rc_a"], table["iout_a"])]
        largest = max(errors, key=abs)
        line = nonlinearity_pct(table)
        worst_error = largest if worst_error is None or abs(largest) > abs(worst_error) else worst_error
        worst_line = line if worst_line is None or line > worst_line else worst_line
        result[f"error_at_{held}mv_pct"] = largest
        result[f"nonlinearity_at_{held}mv_pct"] = line
        result[f"iq_at_{held}mv_ua"] = 1e6 * max(quiescent)
        for millivolts in ENDS_MV:
            result[f"error_{millivolts}mv_at_{held}mv_pct"] = at_input({**table, "error": errors}, "error", millivolts)
            result[f"iout_{millivolts}mv_at_{held}mv_na"] = 1e9 * at_input(table, "iout_a", millivolts)
    result["error_pct"] = abs(worst_error)
    result["nonlinearity_pct"] = worst_line
    result["iq_ua"] = max(value for name, value in result.items() if name.startswith("iq_at_"))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        tables = {held: read_table(folder / f"copy_{held}mv.txt") for held in HELD_MV}
        result = figures(tables)
    except BenchError as error:
        print(f"copybench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
