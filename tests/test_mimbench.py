"""MiM ratio benches and their reader on written netlists"""

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from test_buffer_benches import ROOT, run_deck

CASES = Path(__file__).resolve().parent / "cases" / "mim"

# Sign-off's header at tt, less the models, which plain capacitors do not need
HEADER = ".option seed=1\n.temp 27\n.param vdd=1.8\n"

W5 = "mim_w5_l5_g1x2x4_d1"
ODD = "mim_w5_l5_g1x1x2x4x8_d1"
QUAD = "mim_w5_l5_g1x1x1x1_d1"
W10 = "mim_w10_l10_g2x2_d1"

# Worked figures of each case: C_k in fF, ratio error and coupling in percent, the worst group and the pair
# that couples most. C_u is the sum of the C_k over the sum of the unit counts.
WORKED = {
    "ratio_worst_t2.spice": {
        # 1:2:4 array, C = 50, 101, 198 fF, so C_u = 349 / 7 = 49.857 fF. The errors are 350/349 - 1 = 0.2865 %,
        # 707/698 - 1 = 9/698 = 1.2894 % and 1386/1396 - 1 = -0.7163 %, so T2 is worst. Of the couplings 0.4, 0.2
        # and 1.1 fF, T2 to T3 is largest: 1.1 * 7 / 349 = 2.2063 %.
        W5: ([50, 101, 198], 100 * 9 / 698, 2, 100 * 7.7 / 349, {2, 3}),
        # 1:1:2:4:8 array, C = 50.6, 49.5, 99.9, 200, 400 fF, so C_u = 800 / 16 = 50 fF. The errors are 1.2 %, -1 %,
        # -0.1 %, 0 and 0, so T1 is worst. Of the couplings 0.3 fF (T1 to T2) and 0.6 fF (T4 to T5), the second is
        # largest: 0.6 / 50 = 1.2 %.
        ODD: ([50.6, 49.5, 99.9, 200, 400], 1.2, 1, 1.2, {4, 5}),
        # 1:1:1:1 array, C = 50, 50.5, 49.8, 49.7 fF, so C_u = 200 / 4 = 50 fF. The errors are 0, 1 %, -0.4 % and
        # -0.6 %, so T2 is worst. Of 0.2 fF (T1 to T2), 0.1 fF (T1 to T4) and 0.35 fF (T3 to T4), the last is
        # largest: 0.35 / 50 = 0.7 %.
        QUAD: ([50, 50.5, 49.8, 49.7], 1.0, 2, 0.7, {3, 4}),
        # 2:2 array, C = 402.04 and 397.96 fF, so C_u = 800 / 4 = 200 fF. Each error is 2.04 / 400 = 0.51 %,
        # the worst being the first group found, and the coupling is 1.02 / 200 = 0.51 %: just past 0.5 %.
        W10: ([402.04, 397.96], 0.51, 1, 0.51, {1, 2}),
    },
    "ratio_worst_t1.spice": {
        # 1:2:4 array, C = 51.5, 100, 198.5 fF, so C_u = 350 / 7 = 50 fF. The errors are 1.5/50 = 3 %, 0 and
        # -1.5/200 = -0.75 %, so T1 is worst. Of the couplings 1.6, 0.2 and 0.9 fF, T1 to T2 is largest: 3.2 %.
        W5: ([51.5, 100, 198.5], 3.0, 1, 3.2, {1, 2}),
        # 1:1:2:4:8 array, C = 50, 50, 100, 198, 402 fF, C_u = 50 fF. The errors are 0, 0, 0, -2/200 = -1 % and
        # 2/400 = 0.5 %, so T4 is worst. Of 0.2 fF (T2 to T4) and 0.45 fF (T3 to T5), the second is largest: 0.9 %.
        ODD: ([50, 50, 100, 198, 402], 1.0, 4, 0.9, {3, 5}),
        # 1:1:1:1 array, C = 49.4, 50.2, 50.1, 50.3 fF, C_u = 200 / 4 = 50 fF. The errors are -1.2 %, 0.4 %, 0.2 %
        # and 0.6 %, so T1 is worst. Of 0.3 fF (T1 to T3) and 0.15 fF (T2 to T4), the first is largest: 0.6 %.
        QUAD: ([49.4, 50.2, 50.1, 50.3], 1.2, 1, 0.6, {1, 3}),
        # 2:2 array, C = 401.96 and 398.04 fF, C_u = 200 fF: 1.96 / 400 = 0.49 % and 0.98 / 200 = 0.49 %,
        # just inside 0.5 %
        W10: ([401.96, 398.04], 0.49, 1, 0.49, {1, 2}),
    },
    "small_arrays.spice": {
        # C_u = 16.1 / 2 = 8.05 fF; errors -+0.05 / 8.05 = 0.6211 %, a tie; coupling 0.1 / 8.05 = 1.2422 %
        "mim_w2_l2_g1x1_d0": ([8, 8.1], 100 * 0.05 / 8.05, 1, 100 * 0.1 / 8.05, {1, 2}),
        # 2:3, C_u = 120.6 / 5 = 24.12 fF; errors 48/48.24 - 1 = -0.4975 % and 72.6/72.36 - 1 = 0.3317 %;
        # coupling 2.7 / 24.12 = 11.194 %
        "mim_w4_l3_g2x3_d1": ([48, 72.6], 100 * 0.24 / 48.24, 1, 100 * 2.7 / 24.12, {1, 2}),
        # 2:2, C_u = 476 / 4 = 119 fF; errors -+2 / 238 = 0.8403 %; coupling 11.9 / 119 = 10 %
        "mim_w2_l30_g2x2_d1": ([240, 236], 100 * 2 / 238, 1, 10.0, {1, 2}),
        # C_u = 239.76 / 2 = 119.88 fF; errors -+0.12 / 119.88 = 0.1001 %; coupling 0.012 / 119.88 = 0.01001 %
        "mim_w30_l2_g1x1_d1": ([120, 119.76], 100 * 0.12 / 119.88, 1, 100 * 0.012 / 119.88, {1, 2}),
        # C_u = 45.15 / 3 = 15.05 fF; errors -0.05, 0.25 and -0.2 over 15.05, so T2 is worst at 1.6611 %;
        # of 0.3, 0.45 and 0.2 fF, T1 to T3 is largest: 0.45 / 15.05 = 2.9900 %
        "mim_w2p5_l3_g1x1x1_d1": ([15, 15.3, 14.85], 100 * 0.25 / 15.05, 2, 100 * 0.45 / 15.05, {1, 3}),
        # 1:1:2:4:8, C_u = 320 / 16 = 20 fF; errors 0, 0.4/20 = 2 %, 0, 0 and -0.4/160 = -0.25 %, so T2 is worst;
        # of the couplings, T4 to T5 is largest: 1.3 / 20 = 6.5 %
        "mim_w3_l3_g1x1x2x4x8_d1": ([20, 20.4, 40, 80, 159.6], 2.0, 2, 6.5, {4, 5}),
    },
}
BENCH = {"ratio_worst_t2.spice": "mim_ratio.sp", "ratio_worst_t1.spice": "mim_ratio.sp",
         "small_arrays.spice": "mim_ratio_small.sp"}

# The reader prints six significant digits
CLOSE = 2e-5


def run_reader(folder):
    """Exit code, printed lines and error lines of python -m visal.mimbench, run from the repository as sign-off runs it."""
    done = subprocess.run([sys.executable, "-m", "visal.mimbench", str(folder)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    print(done.stdout + done.stderr)
    return done.returncode, done.stdout.splitlines(), done.stderr.splitlines()


def printed_arrays(lines):
    """{array: printed lines} from the reader's output, each figure line being held by the array named above it."""
    arrays, current = {}, None
    for line in lines:
        if match := re.match(r"(mim_\w+): groups of ", line):
            current = arrays.setdefault(match[1], [])
        assert current is not None, f"'{line}' stands above every array's name"
        current.append(line)
    return arrays


def read_array(lines):
    """Capacitances, judged figures, worst group and coupled pair from one array's printed lines."""
    text = "\n".join(lines)
    figures = re.findall(r"(?m)^(\w+) = (\S+)$", text)
    assert [name for name, _ in figures] == ["ratio_error_pct", "coupling_pct"]
    worst = re.search(r"worst ratio on T(\d+), largest coupling into T(\d+) from T(\d+)", text)
    return ([float(value) for value in re.findall(r"C\d+ (\S+) fF", text)], *(float(value) for _, value in figures),
            int(worst[1]), {int(worst[2]), int(worst[3])})


@pytest.fixture(scope="module")
def ran(tmp_path_factory):
    """ran(case): the folder where the case's bench was run once a module."""
    folders = {}

    def ran(case):
        if case not in folders:
            folders[case] = tmp_path_factory.mktemp(case.split(".")[0])
            body = (ROOT / "benches" / BENCH[case]).read_text().split("\n", 1)[1]
            print(f"running {BENCH[case]} on {case}")
            run_deck(folders[case], f"* {BENCH[case]} under test\n{HEADER}{(CASES / case).read_text()}\n{body}", [])
        return folders[case]

    return ran


@pytest.mark.parametrize("case", WORKED)
def test_figures_of_each_array(ran, case):
    print(f"reader on {BENCH[case]} run on {case}")
    code, printed, errors = run_reader(ran(case))
    assert code == 0, errors
    arrays = printed_arrays(printed)
    assert list(arrays) == list(WORKED[case])
    for name, (capacitances, error, worst, coupling, pair) in WORKED[case].items():
        read = read_array(arrays[name])
        print(f"{name}: read {read}, worked {capacitances}, {error:.6g} % on T{worst}, {coupling:.6g} % between {pair}")
        assert read[0] == pytest.approx(capacitances, rel=CLOSE)
        assert read[1] == pytest.approx(error, rel=CLOSE)
        assert read[2] == pytest.approx(coupling, rel=CLOSE)
        assert read[3] == worst
        assert read[4] == pair


def limit(row):
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return next(spec for spec in config["spec"] if spec["name"] == row)["max"]


@pytest.mark.parametrize("case, past", [("ratio_worst_t2.spice", True), ("ratio_worst_t1.spice", False)])
def test_figures_either_side_of_the_limit(ran, case, past):
    ratio_max, coupling_max = limit("mim_ratio_error"), limit("mim_coupling")
    print(f"{W10} in {case} must lie {'past' if past else 'inside'} max = {ratio_max} and {coupling_max}")
    code, printed, errors = run_reader(ran(case))
    assert code == 0, errors
    _, error, coupling, _, _ = read_array(printed_arrays(printed)[W10])
    assert (error > ratio_max) == past
    assert (coupling > coupling_max) == past
    assert abs(error - ratio_max) < 0.02 and abs(coupling - coupling_max) < 0.02


def drop_column(text, column):
    rows = [line.split() for line in text.splitlines()]
    index = rows[0].index(column)
    return "\n".join(" ".join(row[:index] + row[index + 1:]) for row in rows) + "\n"


def drop_field(text):
    header, row = text.splitlines()
    return f"{header}\n{row.rsplit(None, 1)[0]}\n"


def set_bot(text, value):
    header, row = text.splitlines()
    fields = row.split()
    fields[header.split().index("bot")] = value
    return f"{header}\n{' '.join(fields)}\n"


# Faults planted in the folder of ratio_worst_t2.spice: each file's change (None deletes it), and words that the
# reader's message must hold
INDEX = "mim_arrays.txt"
T1_TABLE = f"{W5}_t1.txt"
FAULTS = {
    "missing index": ({INDEX: None}, INDEX),
    "empty index": ({INDEX: lambda text: "\n"}, "no array"),
    "array listed twice": ({INDEX: lambda text: f"{text.strip()} {W10}\n"}, "twice"),
    "missing array": ({f"{W10}_t1.txt": None, f"{W10}_t2.txt": None}, f"{W10}_t1.txt"),
    "missing group table": ({f"{W5}_t3.txt": None}, f"{W5}_t3.txt"),
    "table without a group's column": ({T1_TABLE: lambda text: drop_column(text, "t3")}, T1_TABLE),
    "table with a field missing": ({T1_TABLE: drop_field}, T1_TABLE),
    "table with two rows": ({T1_TABLE: lambda text: text + text.splitlines()[1] + "\n"}, "2 rows"),
    "empty table": ({T1_TABLE: lambda text: ""}, T1_TABLE),
    "garbled number": ({T1_TABLE: lambda text: text.replace("e+01", "e+O1", 1)}, "not a number"),
    "nan": ({T1_TABLE: lambda text: set_bot(text, "nan")}, "not finite"),
    "inf": ({T1_TABLE: lambda text: set_bot(text, "inf")}, "not finite"),
    "BOT charge of the wrong sign": ({T1_TABLE: lambda text: set_bot(text, "-5.0e+01")}, "positive"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_is_refused(ran, tmp_path, fault):
    changes, words = FAULTS[fault]
    print(f"the reader must refuse: {fault}")
    folder = tmp_path / "run"
    shutil.copytree(ran("ratio_worst_t2.spice"), folder)
    for name, change in changes.items():
        if change is None:
            (folder / name).unlink()
        else:
            (folder / name).write_text(change((folder / name).read_text()))
    code, printed, errors = run_reader(folder)
    assert code != 0
    assert not printed
    assert len(errors) == 1 and words in errors[0]


# Names that do not parse, or name a single group, written over the 1:2:4 array's name
NAMES = {
    "mim_w5_l5_g1x2x4": "mim_wW_lL_gCOUNTS_dD",
    "mim_w5_l5_g1x2x_d1": "mim_wW_lL_gCOUNTS_dD",
    "mim_w5_l5_g1x0x4_d1": "mim_wW_lL_gCOUNTS_dD",
    "mim_w5_l5_g1x2x4_d2": "mim_wW_lL_gCOUNTS_dD",
    "mim_w5p_l5_g1x2x4_d1": "mim_wW_lL_gCOUNTS_dD",
    "mim_w5_l5_g1,2,4_d1": "mim_wW_lL_gCOUNTS_dD",
    "mim_w5_l5_g7_d1": "single group",
}


@pytest.mark.parametrize("name", NAMES)
def test_name_that_does_not_parse_is_refused(ran, tmp_path, name):
    print(f"the reader must refuse the array name {name}, with its tables renamed to match")
    folder = tmp_path / "run"
    shutil.copytree(ran("ratio_worst_t2.spice"), folder)
    (folder / INDEX).write_text((folder / INDEX).read_text().replace(W5, name))
    for table in folder.glob(f"{W5}_t*.txt"):
        table.rename(folder / table.name.replace(W5, name))
    code, printed, errors = run_reader(folder)
    assert code != 0
    assert not printed
    assert len(errors) == 1 and name in errors[0] and NAMES[name] in errors[0]
