"""Step bench and its reader"""

import contextlib
import io
import math
import os
import re
import subprocess
import sys

import pytest

from test_buffer_benches import ROOT, case, run_bench
from visal import stepbench

# Second-order case: damping factor of step_second_order.spice
ZETA = 0.1

# Share of the first cycle's swing above which a cycle counts, and share of the run after the edge that
# gives the final value
CYCLE_SHARE = 0.1
WINDOW_SHARE = 0.2

# Written tables: input step, edge, sample interval and end of the run, in volts and seconds
STEP = 0.005
EDGE = 2e-6
RISE = 1e-9
INTERVAL = 5e-9
STOP = stepbench.STOP_S


def worked_second_order(zeta, share=CYCLE_SHARE):
    """Overshoot in percent and cycles above a share of the first, for an ideal second-order step response."""
    per_extremum = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    per_cycle = per_extremum ** 2

    # Cycle k swings per_cycle^(k-1) of the first
    cycles = 1
    while per_cycle ** cycles > share:
        cycles += 1
    return 100 * per_extremum, cycles


def reader_figures(folder, vdd):
    """Exit code, output and errors of python -m visal.stepbench on a folder, run as sign-off runs it: from the
    repository, with the folder and the supply in SIGNOFF_DIR and SIGNOFF_VDD."""
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)}
    done = subprocess.run([sys.executable, "-m", "visal.stepbench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    return done.returncode, done.stdout, done.stderr


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# Bench on written netlists

def test_second_order_follower(tmp_path):
    overshoot, cycles = worked_second_order(ZETA)
    print(f"step bench on step_second_order.spice, zeta = {ZETA}: worked overshoot {overshoot:.3f} %, {cycles} cycles")

    # Check that the case is not at a boundary of the count, and that the undershoot, read in place of the
    # overshoot, lies outside the tolerance
    assert worked_second_order(ZETA, 2 * CYCLE_SHARE)[1] != cycles
    assert worked_second_order(ZETA, CYCLE_SHARE / 2)[1] != cycles
    undershoot = overshoot ** 2 / 100
    assert abs(undershoot / overshoot - 1) > 0.02

    # Run the bench, then the reader on the folder it wrote
    run_bench(tmp_path, "step.sp", case("step_second_order.spice"), [])
    code, printed, errors = reader_figures(tmp_path, 1.8)
    assert code == 0, errors
    figures = figures_of(printed)
    for millivolts in stepbench.INPUTS_MV:
        assert figures[f"overshoot_{millivolts}mv_pct"] == pytest.approx(overshoot, rel=0.02)
        assert figures[f"cycles_{millivolts}mv"] == cycles
    print(f"overshoot_pct {figures['overshoot_pct']} at {figures['overshoot_at_v']} V, "
          f"cycles {figures['cycles']} at {figures['cycles_at_v']} V")
    assert figures["overshoot_pct"] == pytest.approx(overshoot, rel=0.02)
    assert round(figures["overshoot_at_v"] * 1000) in stepbench.INPUTS_MV
    assert figures["cycles"] == cycles

    # Every input rings alike, and a tie goes to the lowest input
    assert figures["cycles_at_v"] == pytest.approx(0.05)


@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_first_order_follower(tmp_path, vdd):
    print(f"step bench on step_first_order.spice at {vdd} V: no overshoot and no cycles")
    run_bench(tmp_path, "step.sp", case("step_first_order.spice"), [], vdd=vdd)

    # Check that the deck skips every input above VDD - 50 mV, and only those
    wanted = [millivolts for millivolts in stepbench.INPUTS_MV if millivolts <= 1000 * vdd - 50]
    written = sorted(int(re.match(r"step_(\d+)mv\.txt", path.name)[1]) for path in tmp_path.glob("step_*mv.txt"))
    print(f"tables at {written} mV")
    assert written == wanted

    code, printed, errors = reader_figures(tmp_path, vdd)
    assert code == 0, errors
    figures = figures_of(printed)
    for millivolts in wanted:
        assert figures[f"overshoot_{millivolts}mv_pct"] == 0
        assert figures[f"cycles_{millivolts}mv"] == 0
    assert figures["overshoot_pct"] == 0
    assert figures["cycles"] == 0
    assert figures["overshoot_at_v"] == figures["cycles_at_v"] == pytest.approx(0.05)
    assert ("overshoot_1750mv_pct" in figures) == (vdd == 1.8)


def test_unsettled_follower_fails(tmp_path):
    print("step bench on step_unsettled.spice: tau = 10 us has not settled by the end of the run")
    run_bench(tmp_path, "step.sp", case("step_unsettled.spice"), [])
    code, printed, errors = reader_figures(tmp_path, 1.8)
    assert code == 1
    assert not printed
    assert "not settled" in errors


@pytest.mark.parametrize("netlist", ["", "garbled.spice"])
def test_bench_without_a_working_cell_fails(tmp_path, netlist):
    print(f"step.sp on {netlist or 'no netlist'} must fail")
    with pytest.raises(RuntimeError) as failure:
        run_bench(tmp_path, "step.sp", case(netlist) if netlist else "", [])
    print(failure.value)


def test_reader_follows_the_deck():
    print("the reader's inputs, headroom, end of run and sample interval are those of benches/step.sp")
    deck = (ROOT / "benches" / "step.sp").read_text()
    inputs = [int(word) for word in re.search(r"(?m)^\s*foreach millivolts ([\d ]+)$", deck)[1].split()]
    headroom = float(re.search(r"(?m)^\.csparam vtop = \{vdd - ([\d.]+)\}$", deck)[1])
    stop, cap = re.search(r"(?m)^\s*tran \S+ (\S+) 0 (\S+)$", deck).groups()
    assert tuple(inputs) == stepbench.INPUTS_MV
    assert headroom == stepbench.HEADROOM_V
    assert float(stop.removesuffix("u")) * 1e-6 == pytest.approx(stepbench.STOP_S)
    assert float(cap.removesuffix("n")) * 1e-9 <= stepbench.LONGEST_INTERVAL_S


# Reader on written tables

def second_order(zeta, frequency=1e6):
    """Response (OUT less its final value, over the step) of an ideal second-order follower."""
    omega = 2 * math.pi * frequency
    ringing = omega * math.sqrt(1 - zeta ** 2)
    lean = zeta / math.sqrt(1 - zeta ** 2)
    return lambda s: -math.exp(-zeta * omega * s) * (math.cos(ringing * s) + lean * math.sin(ringing * s))


def first_order(tau=200e-9):
    return lambda s: -math.exp(-s / tau)


def through(levels, half=250e-9):
    """Response that passes through each level in turn, half apart, on raised-cosine arcs, then holds the last.

    Each level is a turning point of the response, so the levels give its extrema exactly.
    """
    def response(s):
        k = int(s // half)
        if k >= len(levels) - 1:
            return levels[-1]
        share = (s - k * half) / half
        return levels[k] + (levels[k + 1] - levels[k]) * (1 - math.cos(math.pi * share)) / 2
    return response


def table_rows(response, base=0.7, gain=1.0, edge=EDGE, interval=INTERVAL, after=None, lead=None, tail=None):
    """Rows of a step table: INP rises by STEP in RISE from edge, and OUT follows as response from there on.

    Samples lie INTERVAL apart up to the edge and interval apart after it, the last at STOP. after gives the
    number of samples from the end of the edge on, and then sets the edge. lead(t) adds to OUT before the
    edge and tail(t) after it, both as shares of the step.
    """
    if after is None:
        later = []
        while edge + RISE + len(later) * interval < STOP - interval / 2:
            later.append(edge + RISE + len(later) * interval)
        later.append(STOP)
    else:
        later = [STOP - (after - 1 - k) * interval for k in range(after)]
        edge = later[0] - RISE
    rows = [(k * INTERVAL, base, base + gain * STEP * (lead(k * INTERVAL) if lead else 0))
            for k in range(math.floor(edge / INTERVAL + 1e-9) + 1)]
    for t in later:
        out = base + gain * STEP * (1 + response(t - later[0]) + (tail(t) if tail else 0))
        rows.append((t, base + STEP, out))
    return rows


def table_text(rows, header=" ".join(stepbench.COLUMNS)):
    lines = [" " + "  ".join(f"{name:<16}" for name in header.split())]
    lines += [" " + "  ".join(f"{value:.10e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def write_tables(folder, special=None, vdd=1.8, quiet=first_order()):
    """Write a table for each input at VDD: special maps inputs in mV to text, rows or a response; None leaves
    a table out. Every other input gets the quiet response."""
    special = special or {}
    for millivolts in stepbench.inputs_at(vdd) + [mv for mv in special if mv not in stepbench.inputs_at(vdd)]:
        table = special.get(millivolts, quiet)
        if table is None:
            continue
        if callable(table):
            table = table_rows(table, base=millivolts / 1000)
        (folder / f"step_{millivolts}mv.txt").write_text(table if isinstance(table, str) else table_text(table))


def run_reader(folder, vdd="1.8"):
    """Exit code, printed lines and error lines of the reader's main() on a folder."""
    out, err = io.StringIO(), io.StringIO()
    arguments = [str(folder)] + (["--vdd", vdd] if vdd else [])
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = stepbench.main(arguments)
    return code, out.getvalue().splitlines(), err.getvalue().splitlines()


def read_figures(folder, vdd="1.8"):
    code, printed, errors = run_reader(folder, vdd)
    assert code == 0, errors
    return figures_of("\n".join(printed))


def assert_refused(folder, words, vdd="1.8"):
    """The reader exits 1, prints no figure and gives one line on stderr that holds words; gives that line."""
    code, printed, errors = run_reader(folder, vdd)
    print(f"exit code {code}, stderr {errors}")
    assert code == 1
    assert not printed
    assert len(errors) == 1
    assert words in errors[0]
    return errors[0]


@pytest.mark.parametrize("zeta", [0.1, 0.25])
def test_second_order_tables(tmp_path, zeta):
    overshoot, cycles = worked_second_order(zeta)
    print(f"the reader on second-order tables, zeta = {zeta}: worked {overshoot:.4f} %, {cycles} cycles")
    write_tables(tmp_path, quiet=second_order(zeta))
    figures = read_figures(tmp_path)
    for millivolts in stepbench.INPUTS_MV:
        assert figures[f"overshoot_{millivolts}mv_pct"] == pytest.approx(overshoot, rel=1e-3)
        assert figures[f"cycles_{millivolts}mv"] == cycles


# Overshoot and cycles of two shaped responses: A overshoots by 50 % and rings for 1 cycle (swing 55 %),
# B overshoots by 20 % and rings for 3 cycles (swings 40, 40 and 25 %)
SHAPED = {"A": ([-1, 0.5, -0.05, 0], 50, 1), "B": ([-1, 0.2, -0.2, 0.2, -0.2, 0.15, -0.1, 0], 20, 3)}


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_greatest_of_two_inputs(tmp_path, order):
    where = dict(zip(order, (300, 700)))
    print(f"the reader on A at {where['A']} mV and B at {where['B']} mV, every other input quiet")
    write_tables(tmp_path, {where[name]: through(SHAPED[name][0]) for name in order})
    figures = read_figures(tmp_path)
    for name, (_, overshoot, cycles) in SHAPED.items():
        assert figures[f"overshoot_{where[name]}mv_pct"] == pytest.approx(overshoot, rel=1e-6)
        assert figures[f"cycles_{where[name]}mv"] == cycles
    print(f"overshoot_pct {figures['overshoot_pct']} at {figures['overshoot_at_v']} V, "
          f"cycles {figures['cycles']} at {figures['cycles_at_v']} V")
    assert figures["overshoot_pct"] == pytest.approx(50, rel=1e-6)
    assert figures["overshoot_at_v"] == pytest.approx(where["A"] / 1000)
    assert figures["cycles"] == 3
    assert figures["cycles_at_v"] == pytest.approx(where["B"] / 1000)


def test_tie_goes_to_the_lowest_input(tmp_path):
    print("the reader on B at 700 mV and at 450 mV: the figures fall at 0.45 V")
    write_tables(tmp_path, {700: through(SHAPED["B"][0]), 450: through(SHAPED["B"][0])})
    figures = read_figures(tmp_path)
    assert figures["overshoot_at_v"] == pytest.approx(0.45)
    assert figures["cycles_at_v"] == pytest.approx(0.45)


def drift(share):
    """OUT creeping linearly by share of the step over the last fifth of the run."""
    start = STOP - WINDOW_SHARE * (STOP - EDGE - RISE)
    return lambda t: share * max(0.0, t - start) / (STOP - start)


def bump(share):
    """OUT off by share of the step for 100 ns in the lead."""
    return lambda t: share if 1e-6 <= t < 1.1e-6 else 0.0


# Cases just inside and just past each limit: the rows, and the figures at 700 mV or the words of the refusal
LIMITS = {
    "overshoot above the floor": (table_rows(through([-1, 0.011, 0])), {"overshoot": 1.1, "cycles": 0}),
    "overshoot below the floor": (table_rows(through([-1, 0.009, 0])), {"overshoot": 0, "cycles": 0}),
    "second cycle above 10 % of the first": (table_rows(through([-1, 0.5, -0.5, 0.05, -0.056, 0])), {"cycles": 2}),
    "second cycle below 10 % of the first": (table_rows(through([-1, 0.5, -0.5, 0.05, -0.044, 0])), {"cycles": 1}),
    "turning points above the floor": (table_rows(through([-1, 0.02, -0.02, 0.0055, -0.0055, 0.0055, 0])), {"cycles": 2}),
    "turning points below the floor": (table_rows(through([-1, 0.02, -0.02, 0.0045, -0.0045, 0.0045, 0])), {"cycles": 1}),
    "drift inside the floor": (table_rows(first_order(), tail=drift(0.0198)), {"cycles": 0}),
    "drift past the floor": (table_rows(first_order(), tail=drift(0.0204)), "not settled"),
    "half the step and more": (table_rows(first_order(), gain=0.51), {"overshoot": 0}),
    "less than half the step": (table_rows(first_order(), gain=0.49), "OUT moves by"),
    "lead of 10 samples": (table_rows(first_order(), edge=9 * INTERVAL), {"overshoot": 0}),
    "lead of 9 samples": (table_rows(first_order(), edge=8 * INTERVAL), "samples before the edge"),
    "100 samples after the edge": (table_rows(first_order(20e-9), edge=29e-6, after=100), {"overshoot": 0}),
    "99 samples after the edge": (table_rows(first_order(20e-9), edge=29e-6, after=99), "samples from the end of the edge"),
    "samples 10 ns apart": (table_rows(first_order(), interval=10e-9), {"overshoot": 0}),
    "samples 10.5 ns apart": (table_rows(first_order(), interval=10.5e-9), "ns apart"),
    "lead within the floor": (table_rows(first_order(), lead=bump(0.009)), {"overshoot": 0}),
    "lead past the floor": (table_rows(first_order(), lead=bump(0.011)), "before the edge"),
}


@pytest.mark.parametrize("limit", LIMITS)
def test_limits(tmp_path, limit):
    rows, outcome = LIMITS[limit]
    print(f"the reader on a 700 mV table with {limit}: {outcome}")
    write_tables(tmp_path, {700: rows})
    if isinstance(outcome, str):
        assert_refused(tmp_path, outcome)
        return
    figures = read_figures(tmp_path)
    if "overshoot" in outcome:
        assert figures["overshoot_700mv_pct"] == pytest.approx(outcome["overshoot"], rel=1e-6)
    if "cycles" in outcome:
        assert figures["cycles_700mv"] == outcome["cycles"]


# Responses whose first sample after the edge holds 20 % of the step coupled through by the edge, as the
# buffer's do: the levels, and the overshoot and cycles with that kick left out of the cycles
KICKS = {
    "kick, then a monotonic rise": ([-0.8, -1, 0], 0, 0),
    "kick, then one cycle": ([-0.8, -1, 0.3, -0.3, 0], 30, 1),
}


@pytest.mark.parametrize("kick", KICKS)
def test_edge_kick_is_not_a_cycle(tmp_path, kick):
    levels, overshoot, cycles = KICKS[kick]
    print(f"the reader on a 700 mV table with a {kick}: {overshoot} %, {cycles} cycles")
    write_tables(tmp_path, {700: through(levels)})
    figures = read_figures(tmp_path)
    assert figures["overshoot_700mv_pct"] == pytest.approx(overshoot, rel=1e-6)
    assert figures["cycles_700mv"] == cycles


def test_ringing_that_never_dies_fails(tmp_path):
    print("the reader on a 700 mV table that rings at 10 % of the step to the end of the run")
    write_tables(tmp_path, {700: table_rows(first_order(), tail=lambda t: 0.1 * math.sin(2 * math.pi * 3e6 * t))})
    assert_refused(tmp_path, "not settled")


def test_falling_input_fails(tmp_path):
    print("the reader on a 700 mV table whose INP falls")
    rows = [(t, 1.4 - inp, out) for t, inp, out in table_rows(first_order())]
    write_tables(tmp_path, {700: rows})
    assert_refused(tmp_path, "INP does not rise")


# Garbled 700 mV tables, every other table being whole
GOOD = table_text(table_rows(first_order(), base=0.7))
GOOD_LINES = GOOD.splitlines()
GARBLED = {
    "missing table": (None, "step_700mv.txt"),
    "wrong header": (GOOD.replace("out_v", "out_a", 1), "header"),
    "non-number field": ("\n".join(GOOD_LINES[:500] + [GOOD_LINES[500].replace("e-01", "e-O1", 1)] + GOOD_LINES[501:]) + "\n",
                         "not a number"),
    "row with a field missing": ("\n".join(GOOD_LINES[:900] + [GOOD_LINES[900].rsplit(None, 1)[0]] + GOOD_LINES[901:]) + "\n",
                                 "2 fields"),
    "nan": ("\n".join(GOOD_LINES[:700] + [GOOD_LINES[700].rsplit(None, 1)[0] + "  nan"] + GOOD_LINES[701:]) + "\n",
            "not finite"),
    "inf": ("\n".join(GOOD_LINES[:700] + [GOOD_LINES[700].rsplit(None, 1)[0] + "  inf"] + GOOD_LINES[701:]) + "\n",
            "not finite"),
    "time that does not rise": ("\n".join(GOOD_LINES[:600] + [GOOD_LINES[601], GOOD_LINES[600]] + GOOD_LINES[602:]) + "\n",
                                "does not rise"),
    "cut in the middle of a line": ("\n".join(GOOD_LINES[:3000] + [GOOD_LINES[3000][:-20]]), "2 fields"),
    "cut at the end of a line": ("\n".join(GOOD_LINES[:len(GOOD_LINES) // 2]) + "\n", "run ends at"),
    "header alone": (GOOD_LINES[0] + "\n", "no rows"),
    "empty file": ("", "header"),
}


@pytest.mark.parametrize("fault", GARBLED)
def test_garbled_table_is_refused(tmp_path, fault):
    text, words = GARBLED[fault]
    print(f"the reader must refuse the 700 mV table: {fault}")
    write_tables(tmp_path, {700: text})
    assert "step_700mv.txt" in assert_refused(tmp_path, words)


def test_whole_tables_are_read(tmp_path):
    print("the whole table that the garbled cases start from reads as a quiet step")
    write_tables(tmp_path, {700: GOOD})
    figures = read_figures(tmp_path)
    assert figures["overshoot_700mv_pct"] == 0
    assert figures["cycles_700mv"] == 0


def test_empty_folder_fails(tmp_path):
    print("the reader on an empty folder")
    assert_refused(tmp_path, "step_50mv.txt")


def test_table_above_the_supply_fails(tmp_path):
    print("the reader at 1.62 V on a folder that holds a 1750 mV table")
    write_tables(tmp_path, {1750: first_order()}, vdd=1.62)
    assert_refused(tmp_path, "above VDD - 50 mV", vdd="1.62")


def test_supply_from_the_environment(tmp_path, monkeypatch):
    print("the reader takes VDD from SIGNOFF_VDD and the folder from SIGNOFF_DIR, as sign-off runs it")
    write_tables(tmp_path, vdd=1.62)
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = stepbench.main([])
    assert code == 0, err.getvalue()
    figures = figures_of(out.getvalue())
    assert "cycles_1500mv" in figures and "cycles_1750mv" not in figures


def test_unknown_supply_fails(tmp_path, monkeypatch):
    print("the reader with no --vdd and no SIGNOFF_VDD")
    write_tables(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert_refused(tmp_path, "VDD is not known", vdd=None)
