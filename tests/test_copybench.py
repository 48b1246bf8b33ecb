"""Copy bench reader on written tables"""

import contextlib
import io

import pytest

from test_vtoi_benches import RA, RB, RC, SWEEP, copy_current, worked_copy
from visal import copybench

# Header as ngspice's wrdata writes it with wr_singlescale and wr_vecnames
HEADER = "v-sweep bout_v vm_v rct_v string_a rc_a iout_a supply_a"

# Cell's own supply current, in A
QUIESCENT = 1e-6


def table_rows(gain_error=0.0, square=0.0):
    """Rows of an ideal copy with a gain error and a square term, over the bench's sweep."""
    rows = []
    for vin in SWEEP:
        string = vin / (RA + RB)
        vm = vin * RB / (RA + RB)
        rc_current = vm / RC
        iout = copy_current(vin, gain_error, square)
        rows.append([vin, vin, vm, vm, string, rc_current, iout, string + rc_current + iout + QUIESCENT])
    return rows


def table_text(rows, header=HEADER):
    lines = [" " + "  ".join(f"{name:<14}" for name in header.split())]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def write_tables(folder, low=None, high=None):
    """Write the 600 mV and 1000 mV tables, each as text or as rows; None leaves a table out."""
    for held, table in ((600, low), (1000, high)):
        if table is not None:
            (folder / f"copy_{held}mv.txt").write_text(table if isinstance(table, str) else table_text(table))


def run_reader(folder):
    """Exit code, printed lines and error lines of the reader's main() on a folder."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = copybench.main([str(folder)])
    return code, out.getvalue().splitlines(), err.getvalue().splitlines()


def figures_of(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# Garbled 1000 mV tables, the 600 mV table being whole
GOOD = table_text(table_rows())
GOOD_LINES = GOOD.splitlines()
GARBLED = {
    "missing table": None,
    "wrong header": GOOD.replace("iout_a", "iout_v"),
    "non-number field": "\n".join(GOOD_LINES[:5] + [GOOD_LINES[5].replace("e-07", "e-O7", 1)] + GOOD_LINES[6:]) + "\n",
    "row with a field missing": "\n".join(GOOD_LINES[:9] + [GOOD_LINES[9].rsplit(None, 1)[0]] + GOOD_LINES[10:]) + "\n",
    "too few rows": "\n".join(GOOD_LINES[:3]) + "\n",
    "empty file": "",
}


def assert_refused(folder, words):
    """The reader exits 1, prints no figure and gives one line on stderr that holds words."""
    code, printed, errors = run_reader(folder)
    print(f"exit code {code}, stderr {errors}")
    assert code == 1
    assert not printed
    assert len(errors) == 1
    assert words in errors[0]


@pytest.mark.parametrize("fault", GARBLED)
def test_garbled_table_is_refused(tmp_path, fault):
    print(f"the reader must refuse the 1000 mV table: {fault}")
    write_tables(tmp_path, low=GOOD, high=GARBLED[fault])
    assert_refused(tmp_path, "copy_1000mv.txt")


def test_whole_tables_are_read(tmp_path):
    print("the whole table that the garbled cases start from reads as an exact copy")
    write_tables(tmp_path, low=GOOD, high=GOOD)
    code, printed, errors = run_reader(tmp_path)
    assert code == 0, errors
    figures = figures_of(printed)
    print(f"error_pct {figures['error_pct']}, nonlinearity_pct {figures['nonlinearity_pct']}")
    assert figures["error_pct"] < 1e-6
    assert figures["nonlinearity_pct"] < 1e-6


# Gain error and square term of the 600 mV and the 1000 mV table
ORDERS = {
    "worst in the first table": ((-0.03, 6e-9), (0.01, 2e-9)),
    "worst in the second table": ((0.01, 2e-9), (-0.03, 6e-9)),
    "worst error in the first, worst nonlinearity in the second": ((-0.03, 2e-9), (0.0, 6e-9)),
}


@pytest.mark.parametrize("order", ORDERS)
def test_figures_take_the_worst_table(tmp_path, order):
    low, high = ORDERS[order]
    print(f"the reader on two tables, {order}: 600 mV e, s = {low}, 1000 mV e, s = {high}")
    write_tables(tmp_path, low=table_rows(*low), high=table_rows(*high))
    code, printed, errors = run_reader(tmp_path)
    assert code == 0, errors
    figures = figures_of(printed)

    # Check each table against its worked figures, then the worst of the two
    worked = {600: worked_copy(*low), 1000: worked_copy(*high)}
    for held, (error, line) in worked.items():
        print(f"{held} mV: error {figures[f'error_at_{held}mv_pct']:.5f} %, worked {error:.5f} %; "
              f"nonlinearity {figures[f'nonlinearity_at_{held}mv_pct']:.5f} %, worked {line:.5f} %")
        assert figures[f"error_at_{held}mv_pct"] == pytest.approx(error, rel=1e-5)
        assert figures[f"nonlinearity_at_{held}mv_pct"] == pytest.approx(line, rel=1e-5)
    worst_error = max(abs(error) for error, _ in worked.values())
    worst_line = max(line for _, line in worked.values())
    assert worked[600] != worked[1000]
    print(f"error_pct {figures['error_pct']}, worked {worst_error:.5f}; "
          f"nonlinearity_pct {figures['nonlinearity_pct']}, worked {worst_line:.5f}")
    assert figures["error_pct"] == pytest.approx(worst_error, rel=1e-5)
    assert figures["nonlinearity_pct"] == pytest.approx(worst_line, rel=1e-5)
    assert figures["iq_ua"] == pytest.approx(1e6 * QUIESCENT, rel=1e-5)


def test_reversed_rc_current_is_refused(tmp_path):
    print("the reader must refuse a table whose RC current flows the wrong way")
    reversed_rows = [row[:5] + [-row[5]] + row[6:] for row in table_rows()]
    write_tables(tmp_path, low=table_rows(), high=reversed_rows)
    assert_refused(tmp_path, "RC")
