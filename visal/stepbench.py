"""Step-response figures of the buffer"""

import argparse
import math
import os
import sys
from pathlib import Path

# Inputs that benches/step.sp steps, in mV, each only where it lies at or below VDD - 50 mV
INPUTS_MV = (50, 300, 350, 400, 450, 500, 550, 600, 650, 700, 1500, 1750)
HEADROOM_V = 0.05
COLUMNS = ("time", "inp_v", "out_v")

# End of the deck's transient, in seconds
STOP_S = 30e-6

# Limits of a table that can be judged
LEAD_SAMPLES = 10
AFTER_SAMPLES = 100
LONGEST_INTERVAL_S = 10e-9

# Share of the run after the edge over which the final value is taken
WINDOW_SHARE = 0.2

# Floor of an extremum and least step seen, as shares of the step, and the share of the first cycle's swing
# above which a later cycle counts
FLOOR_SHARE = 0.01
LEAST_STEP_SHARE = 0.5
CYCLE_SHARE = 0.1


class BenchError(ValueError):
    """A table that is missing, garbled, incomplete or not settled."""


def inputs_at(vdd):
    """Inputs in mV that the deck steps at a supply in volts."""
    return [millivolts for millivolts in INPUTS_MV if millivolts <= 1000 * (vdd - HEADROOM_V) + 1e-6]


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
        if rows and row[0] <= rows[-1][0]:
            raise BenchError(f"{path}, line {number}: the time does not rise")
        rows.append(row)
    if not rows:
        raise BenchError(f"{path}: no rows")
    if abs(rows[-1][0] - STOP_S) > 1e-9:
        raise BenchError(f"{path}: the run ends at {rows[-1][0] * 1e6:.6g} us, not at {STOP_S * 1e6:g} us")
    return {name: [row[k] for row in rows] for k, name in enumerate(COLUMNS)}


def turning_points(errors, floor):
    """Alternating maxima and minima of a sequence, as (kind, index) with kind 'max' or 'min'.

    An extremum is taken only once the sequence has come back from it by more than floor, so that a wobble
    within the floor is noise and a monotonic sequence has no turning point. The first sample is never taken.
    """
    points = []
    high = low = 0
    heading = 0
    for k, value in enumerate(errors):
        if value > errors[high]:
            high = k
        if value < errors[low]:
            low = k
        if heading >= 0 and value < errors[high] - floor:
            if heading > 0:
                points.append(("max", high))
            heading, low = -1, k
        elif heading <= 0 and value > errors[low] + floor:
            if heading < 0:
                points.append(("min", low))
            heading, high = 1, k
    return points


def response(table):
    """Overshoot in percent and ringing cycles of one step.

    The applied step is INP's last value less its first, and it must be positive. The edge starts at the
    first sample where INP has risen by more than 1 % of the applied step, and it ends at the first sample
    where INP lies no more than 1 % of the applied step below its last value. The samples before the edge
    are the lead. A table needs at least 10 samples in the lead and at least 100 from the end of the edge on,
    and no two samples from the end of the edge on may lie more than 10 ns apart.

    The initial value is the mean of OUT over the lead. The final value is the mean of OUT over the last
    fifth of the time from the end of the edge to the end of the run. The step seen is the final value less
    the initial value, and it must be at least half the applied step. The floor is 1 % of the step seen. OUT
    must stay within the floor of the initial value over the lead and within the floor of the final value
    over the last fifth. A run that does not is not settled.

    The response is OUT less its final value from the end of the edge on. The overshoot is its peak as a
    percentage of the step seen, or 0 where that peak is not above the floor. The turning points of the
    response are found with the floor as the threshold (see turning_points). The first sample is never one,
    so the charge that the edge couples onto OUT, which peaks where the edge ends, is not taken for a cycle.
    A cycle is a maximum with the minimum that follows it, and its swing is the maximum less the minimum. The
    cycles counted are those whose swing exceeds 10 % of the first cycle's, so a monotonic response has none.
    """
    times, inputs, outputs = table["time"], table["inp_v"], table["out_v"]
    applied = inputs[-1] - inputs[0]
    if applied <= 0:
        raise BenchError("INP does not rise")
    edge = next(k for k, volts in enumerate(inputs) if volts - inputs[0] > FLOOR_SHARE * applied)
    after = next(k for k, volts in enumerate(inputs) if volts >= inputs[-1] - FLOOR_SHARE * applied)
    if edge < LEAD_SAMPLES:
        raise BenchError(f"{edge} samples before the edge, fewer than {LEAD_SAMPLES}")
    if len(times) - after < AFTER_SAMPLES:
        raise BenchError(f"{len(times) - after} samples from the end of the edge on, fewer than {AFTER_SAMPLES}")

    # Allow 1 ps for the rounding of the written times
    longest = max(later - earlier for earlier, later in zip(times[after:], times[after + 1:]))
    if longest > LONGEST_INTERVAL_S + 1e-12:
        raise BenchError(f"samples {longest * 1e9:.3g} ns apart after the edge, more than {LONGEST_INTERVAL_S * 1e9:g} ns")

    # Initial and final values, and the step seen
    start = times[-1] - WINDOW_SHARE * (times[-1] - times[after])
    window = [volts for time, volts in zip(times, outputs) if time >= start]
    initial = sum(outputs[:edge]) / edge
    final = sum(window) / len(window)
    seen = final - initial
    if seen < LEAST_STEP_SHARE * applied:
        raise BenchError(f"OUT moves by {seen * 1e3:.4g} mV for a step of {applied * 1e3:.4g} mV on INP")
    floor = FLOOR_SHARE * seen

    # Rest before the edge and settling by the end
    moved = max(abs(volts - initial) for volts in outputs[:edge])
    if moved > floor:
        raise BenchError(f"OUT moves by {100 * moved / seen:.3g} % of the step before the edge")
    spread = max(abs(volts - final) for volts in window)
    if spread > floor:
        raise BenchError(f"not settled: OUT strays {100 * spread / seen:.3g} % of the step from its final value "
                         "over the last fifth of the run")

    # Overshoot
    errors = [volts - final for volts in outputs[after:]]
    peak = max(errors)
    overshoot = 100 * peak / seen if peak > floor else 0.0

    # Cycles
    points = turning_points(errors, floor)
    swings = [errors[high] - errors[low] for (kind, high), (_, low) in zip(points, points[1:]) if kind == "max"]
    cycles = sum(1 for swing in swings if swing > CYCLE_SHARE * swings[0]) if swings else 0
    return overshoot, cycles


def figures(tables):
    """Figures of the step bench from its tables, keyed by input in mV. Ties go to the lowest input."""
    if not tables:
        raise BenchError("no table")
    result = {}
    worst_overshoot = worst_cycles = None
    for millivolts, table in sorted(tables.items()):
        try:
            overshoot, cycles = response(table)
        except BenchError as error:
            raise BenchError(f"step_{millivolts}mv.txt: {error}") from None
        result[f"overshoot_{millivolts}mv_pct"] = overshoot
        result[f"cycles_{millivolts}mv"] = cycles
        if worst_overshoot is None or overshoot > worst_overshoot[0]:
            worst_overshoot = (overshoot, millivolts)
        if worst_cycles is None or cycles > worst_cycles[0]:
            worst_cycles = (cycles, millivolts)
    result["overshoot_pct"] = worst_overshoot[0]
    result["overshoot_at_v"] = worst_overshoot[1] / 1000
    result["cycles"] = worst_cycles[0]
    result["cycles_at_v"] = worst_cycles[1] / 1000
    return result


def supply(given):
    """VDD in volts from --vdd, or else from SIGNOFF_VDD."""
    text = given if given is not None else os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise BenchError("VDD is not known: give --vdd or set SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"VDD '{text}' is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"VDD '{text}' is not a positive number")
    return vdd


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m visal.stepbench", description="Step-response figures of the buffer")
    parser.add_argument("folder", nargs="?", help="folder of the tables (default: $SIGNOFF_DIR, else here)")
    parser.add_argument("--vdd", help="supply in volts (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        wanted = inputs_at(supply(arguments.vdd))

        # Refuse a table of an input that the deck skips at this supply
        for millivolts in sorted(set(INPUTS_MV) - set(wanted)):
            if (folder / f"step_{millivolts}mv.txt").exists():
                raise BenchError(f"step_{millivolts}mv.txt is there, but {millivolts} mV lies above VDD - 50 mV")
        tables = {millivolts: read_table(folder / f"step_{millivolts}mv.txt") for millivolts in wanted}
        result = figures(tables)
    except BenchError as error:
        print(f"stepbench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
