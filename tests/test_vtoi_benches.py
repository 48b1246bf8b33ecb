"""V-to-I converter benches on written netlists"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from test_buffer_benches import ROOT, damage_table, models, read_loops, run_deck, said, three_pole_figures, two_pole_margin

CASES = Path(__file__).resolve().parent / "cases" / "vtoi"

# Copy case: string and RC in ohms, the copy's gain error and its square term in A/V^2
RA, RB, RC = 1.1e6, 0.9e6, 1.0e6
GAIN_ERROR, SQUARE = -0.04, 10e-9

# Copy bench sweep
STEPS, STEP = 28, 0.05
SWEEP = [round(0.2 + STEP * k, 2) for k in range(STEPS + 1)]

# Loop cases: A0, R1, C1, R2, C2 of each loop
BUFFER_LOOP = (1000, 1e6, 1.6e-9, 1e5, 18e-12)
COPY_LOOP = (2000, 1e6, 16e-9, 1e5, 30e-12)
LOOP_INPUTS = list(range(200, 1650, 50))


def run_bench(folder, bench, netlist, wanted, vdd=1.8):
    """Run a V-to-I bench at tt on a netlist, with its title line replaced."""
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    return run_deck(folder, f"* {bench} under test\n.lib {models()} tt\n.param vdd={vdd}\n{netlist}\n{body}", wanted)


def case(name):
    return (CASES / name).read_text()


def ideal_current(vin):
    return vin * RB / ((RA + RB) * RC)


def copy_current(vin, gain_error, square):
    return (1 + gain_error) * ideal_current(vin) + square * vin ** 2


def worked_copy(gain_error, square):
    """Signed worst copy error and nonlinearity in percent over the bench's sweep, worked in closed form."""
    # The error is e + s VIN / k with k = RB / ((RA + RB) RC), linear in VIN, so its worst lies at an end
    ends = [100 * (copy_current(vin, gain_error, square) / ideal_current(vin) - 1) for vin in (SWEEP[0], SWEEP[-1])]
    error = max(ends, key=abs)

    # Write VIN = c + h t with t = -m to m (h = 50 mV, m = 14). The line takes up the constant and the t term of
    # s VIN^2 = s (c^2 + 2 c h t + h^2 t^2), and t^2 is even, so no part of it lies along t. The residual is then
    # s h^2 (t^2 - m (m + 1) / 3), m (m + 1) / 3 being the mean of t^2. It is largest at the ends, where it is
    # s h^2 m (2m - 1) / 3 = 0.315 s, because 2m - 1 > m + 1.
    m = STEPS // 2
    residual = abs(square) * STEP ** 2 * m * (2 * m - 1) / 3
    return error, 100 * residual / copy_current(SWEEP[-1], gain_error, square)


def reader_figures(folder):
    """Figures that python -m visal.copybench prints for a folder, run from the repository as sign-off runs it."""
    done = subprocess.run([sys.executable, "-m", "visal.copybench", str(folder)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_copy_gain_error_and_square_term(tmp_path):
    error, line = worked_copy(GAIN_ERROR, SQUARE)
    print(f"copy bench on copy_gain_and_square.spice, worked error {error:.5f} %, nonlinearity {line:.5f} %")

    # Check that a slip of sign or a factor of 2 in e or in s moves both figures out of the 2 % band, so that
    # such a slip in the bench or the reader fails this test. A figure off by a factor of 2 fails it anyway.
    for slip in ((-GAIN_ERROR, SQUARE), (GAIN_ERROR, -SQUARE), (2 * GAIN_ERROR, SQUARE), (GAIN_ERROR, 2 * SQUARE)):
        slipped_error, slipped_line = worked_copy(*slip)
        print(f"e = {slip[0]:g}, s = {slip[1]:g}: error {slipped_error:.5f} %, nonlinearity {slipped_line:.5f} %")
        assert abs(abs(slipped_error) / abs(error) - 1) > 0.02
        assert abs(slipped_line / line - 1) > 0.02

    # Run the bench, then the reader on the folder it wrote
    run_bench(tmp_path, "copy.sp", case("copy_gain_and_square.spice"), [])
    assert sorted(path.name for path in tmp_path.glob("copy_*mv.txt")) == ["copy_1000mv.txt", "copy_600mv.txt"]
    figures = reader_figures(tmp_path)

    # Check the worst figures, then each table's ends
    print(f"error_pct {figures['error_pct']}, nonlinearity_pct {figures['nonlinearity_pct']}")
    assert figures["error_pct"] == pytest.approx(abs(error), rel=0.02)
    assert figures["nonlinearity_pct"] == pytest.approx(line, rel=0.02)
    for held in (600, 1000):
        for millivolts in (200, 1600):
            vin = millivolts / 1000
            worked_na = 1e9 * copy_current(vin, GAIN_ERROR, SQUARE)
            worked_pct = 100 * (copy_current(vin, GAIN_ERROR, SQUARE) / ideal_current(vin) - 1)
            print(f"IOUT at {held} mV, VIN {vin} V: {figures[f'iout_{millivolts}mv_at_{held}mv_na']} nA, "
                  f"worked {worked_na:.4f} nA")
            assert figures[f"iout_{millivolts}mv_at_{held}mv_na"] == pytest.approx(worked_na, rel=1e-4)
            assert figures[f"error_{millivolts}mv_at_{held}mv_pct"] == pytest.approx(worked_pct, rel=0.02)


def run_loop_bench(folder, netlist, vdd=1.8):
    """Run loop.sp on a netlist, then its reader, which must exit cleanly."""
    run_bench(folder, "loop.sp", netlist, [], vdd=vdd)
    reading = read_loops(folder, "loop", vdd)
    assert reading.code == 0, reading.error
    return reading


def test_loop_margins_of_both_loops(tmp_path):
    print("loop bench on two_loops.spice")
    figures = run_loop_bench(tmp_path, case("two_loops.spice")).figures

    # Check each loop against its closed form, at its worst input and at every input
    worked = {"buf": two_pole_margin(*BUFFER_LOOP), "copy": two_pole_margin(*COPY_LOOP)}
    for loop, (ugf, margin) in worked.items():
        print(f"pm_{loop}_deg {figures[f'pm_{loop}_deg']} at {figures[f'ugf_{loop}_hz']} Hz, "
              f"worked {margin:.3f} deg at {ugf:.0f} Hz")
        assert abs(figures[f"pm_{loop}_deg"] - margin) < 0.5
        assert figures[f"ugf_{loop}_hz"] == pytest.approx(ugf, rel=0.02)
        assert round(figures[f"pm_{loop}_at_v"] * 1e3) in LOOP_INPUTS
        for millivolts in LOOP_INPUTS:
            assert abs(figures[f"pm_{loop}_{millivolts}mv"] - margin) < 0.5
            assert figures[f"ugf_{loop}_{millivolts}mv_hz"] == pytest.approx(ugf, rel=0.02)

    # The buffer loop has the lower margin by about 20 degrees
    print(f"pm_deg {figures['pm_deg']}")
    assert worked["buf"][1] < worked["copy"][1] - 10
    assert figures["pm_deg"] == min(figures["pm_buf_deg"], figures["pm_copy_deg"]) == figures["pm_buf_deg"]


def test_loop_without_copy_crossing_gives_no_margin(tmp_path):
    print("loop bench on loop_below_unity.spice: a copy loop below unity at every input gives no copy margin and no pm_deg")
    reading = run_loop_bench(tmp_path, case("loop_below_unity.spice"))
    figures = reading.figures

    # Check the buffer loop still reads as in two_loops.spice
    ugf, margin = two_pole_margin(*BUFFER_LOOP)
    assert abs(figures["pm_buf_deg"] - margin) < 0.5
    assert figures["ugf_buf_hz"] == pytest.approx(ugf, rel=0.02)

    # Check that every input reports the loop below unity, by 6 dB (A0 = 0.5), and no margin is printed
    for millivolts in LOOP_INPUTS:
        assert said(reading, f"the copy loop stays below unity at {millivolts} mV, by 6.0")
    assert figures["uncrossed_copy"] == len(LOOP_INPUTS)
    printed = sorted(name for name in figures if name.startswith("pm_copy") or name == "pm_deg")
    print(f"copy and overall margins printed: {printed or 'none'}")
    assert not printed
    assert said(reading, "the copy loop crosses unity at no input, so it has no phase margin")


def test_copy_loop_of_34_db_is_judged(tmp_path):
    print("loop bench on copy_loop_34db.spice: no least loop gain is asked; 34 dB at DC gives its closed-form margin")
    figures = run_loop_bench(tmp_path, case("copy_loop_34db.spice")).figures
    ugf, margin = two_pole_margin(50, 1e6, 16e-9, 1e5, 30e-12)
    print(f"pm_copy_deg {figures['pm_copy_deg']} at {figures['ugf_copy_hz']} Hz, worked {margin:.3f} deg at {ugf:.0f} Hz")
    assert abs(figures["pm_copy_deg"] - margin) < 0.5
    assert figures["ugf_copy_hz"] == pytest.approx(ugf, rel=0.02)
    assert figures["gain_copy_1000mv_db"] == pytest.approx(20 * math.log10(50), abs=0.2)
    assert figures["pm_deg"] == figures["pm_buf_deg"]


def test_copy_loop_below_unity_at_some_inputs_is_judged_where_it_crosses(tmp_path):
    print("loop bench on copy_loop_grows_with_vin.spice: A0 = 3 VIN, below unity up to 0.3 V, lowest margin at 1.6 V")
    reading = run_loop_bench(tmp_path, case("copy_loop_grows_with_vin.spice"))
    figures = reading.figures
    ugf, margin = two_pole_margin(4.8, 1e6, 16e-9, 1e5, 30e-12)
    print(f"pm_copy_deg {figures['pm_copy_deg']} at {figures['pm_copy_at_v']} V, {figures['ugf_copy_hz']} Hz; "
          f"worked {margin:.3f} deg at {ugf:.2f} Hz")
    assert abs(figures["pm_copy_deg"] - margin) < 0.5
    assert figures["ugf_copy_hz"] == pytest.approx(ugf, rel=0.02)
    assert figures["pm_copy_at_v"] == pytest.approx(1.6)
    assert figures["uncrossed_copy"] == 3
    for millivolts in (200, 250, 300):
        assert said(reading, f"the copy loop stays below unity at {millivolts} mV")
        assert f"pm_copy_{millivolts}mv" not in figures
    assert figures["pm_deg"] == min(figures["pm_buf_deg"], figures["pm_copy_deg"])


def test_gain_margin_of_three_poles(tmp_path):
    print("loop bench on copy_loop_three_poles.spice: 4 / (1 + s/p)^3 has 27.14 deg and 6.02 dB")
    reading = run_loop_bench(tmp_path, case("copy_loop_three_poles.spice"))
    figures = reading.figures
    x = math.sqrt(4 ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(x))
    gain_margin = 20 * math.log10(8 / 4)
    print(f"pm_copy_deg {figures['pm_copy_deg']}, worked {margin:.3f}; gm_copy_db {figures['gm_copy_db']}, "
          f"worked {gain_margin:.3f}")
    assert abs(figures["pm_copy_deg"] - margin) < 0.5
    assert figures["gm_copy_db"] == pytest.approx(gain_margin, abs=0.2)

    # Check that the buffer's two-pole loop, whose phase never reaches -180 deg, prints no gain margin, so that
    # no overall gain margin is printed either
    assert "gm_buf_db" not in figures
    assert said(reading, "the buffer loop passes -180 deg below 1 GHz at no input, so it has no gain margin")
    assert "gm_db" not in figures


def test_copy_loop_rising_back_through_unity_gives_no_margin(tmp_path):
    print("loop bench on copy_loop_rises_back_at_1000mv.spice: a resonance lifts the copy loop above unity at 1.0 V")
    reading = run_loop_bench(tmp_path, case("copy_loop_rises_back_at_1000mv.spice"))
    figures = reading.figures

    # Check that the buffer loop gives its own figures
    ugf, margin, gain_margin, _ = three_pole_figures(2)
    assert abs(figures["pm_buf_deg"] - margin) < 0.2
    assert abs(figures["gm_buf_db"] - gain_margin) < 0.1

    # Check that the copy loop gives its margins at every other input, none at 1.0 V, and no figure of its own
    ugf, margin, gain_margin, gain_db = three_pole_figures(4)
    for millivolts in LOOP_INPUTS:
        assert figures[f"gain_copy_{millivolts}mv_db"] == pytest.approx(gain_db, abs=0.01)
        if millivolts != 1000:
            assert abs(figures[f"pm_copy_{millivolts}mv"] - margin) < 0.2
            assert abs(figures[f"gm_copy_{millivolts}mv_db"] - gain_margin) < 0.1
    assert not [name for name in figures if name.startswith(("pm_copy_1000", "ugf_copy_1000", "gm_copy_1000"))]
    assert said(reading, "the copy loop at 1000 mV rises back through unity at 6.5")
    assert said(reading, "the copy loop has no phase or gain margin, because 1 input(s) gave none (1000 mV)")
    assert not {"pm_copy_deg", "pm_copy_at_v", "ugf_copy_hz", "gm_copy_db", "gm_copy_at_v", "pm_deg", "gm_db"} & set(figures)


def test_conditionally_stable_buffer_loop_gives_no_margin(tmp_path):
    print("loop bench on buffer_loop_conditionally_stable.spice: the phase, beyond -180 deg at 1 Hz, rises back "
          "through it with |T| far above unity")
    reading = run_loop_bench(tmp_path, case("buffer_loop_conditionally_stable.spice"))
    figures = reading.figures

    # The phase of -241.4 deg at 1 Hz wraps to +118.6 deg, so its rise through -180 deg is read at +180 deg
    for millivolts in LOOP_INPUTS:
        assert said(reading, f"the buffer loop at {millivolts} mV passes 180 deg at 9.69")
        assert figures[f"gain_buf_{millivolts}mv_db"] == pytest.approx(99.958, abs=0.01)
    assert not [name for name in figures if name.startswith(("pm_buf", "ugf_buf", "gm_buf"))]
    assert not {"pm_deg", "gm_db"} & set(figures)

    # Check that the copy loop still gives its figures
    _, margin, gain_margin, _ = three_pole_figures(2)
    assert abs(figures["pm_copy_deg"] - margin) < 0.2
    assert abs(figures["gm_copy_db"] - gain_margin) < 0.1


@pytest.mark.parametrize("name, gain, passes", [("copy_loop_gm_9p9.spice", 2.56, False),
                                                ("copy_loop_gm_10p1.spice", 2.5, True)])
def test_gain_margin_either_side_of_the_row(tmp_path, name, gain, passes):
    ugf, margin, gain_margin, gain_db = three_pole_figures(gain)
    print(f"loop bench on {name}: worked copy GM {gain_margin:.4f} dB, PM {margin:.3f} deg at {ugf:.1f} Hz, "
          f"{gain_db:.4f} dB at 1 Hz")
    figures = run_loop_bench(tmp_path, case(name)).figures
    print(f"gm_db {figures['gm_db']}, pm_deg {figures['pm_deg']}")
    assert abs(figures["gm_db"] - gain_margin) < 0.1
    assert (figures["gm_db"] >= 10) == passes
    assert figures["gm_db"] == figures["gm_copy_db"] < figures["gm_buf_db"]
    assert abs(figures["pm_deg"] - margin) < 0.2
    assert figures["ugf_copy_hz"] == pytest.approx(ugf, rel=0.005)
    for millivolts in LOOP_INPUTS:
        assert figures[f"gain_copy_{millivolts}mv_db"] == pytest.approx(gain_db, abs=0.01)


@pytest.mark.parametrize("name, gains, worst_mv, lower", [
    ("loops_worse_at_high_vin.spice", {"buf": lambda vin: 1.2 + vin, "copy": lambda vin: 1.5 + vin}, 1600, "copy"),
    ("loops_worse_at_low_vin.spice", {"buf": lambda vin: 3.0 - vin, "copy": lambda vin: 2.7 - vin}, 200, "buf"),
])
def test_least_margins_over_inputs_and_loops(tmp_path, name, gains, worst_mv, lower):
    print(f"loop bench on {name}: least margins at {worst_mv} mV, the {lower} loop's the lower")
    figures = run_loop_bench(tmp_path, case(name)).figures

    # Check each input of each loop against its closed form, then the least of each loop and where it falls
    for loop, gain in gains.items():
        for millivolts in LOOP_INPUTS:
            ugf, margin, gain_margin, gain_db = three_pole_figures(gain(millivolts / 1000))
            assert abs(figures[f"pm_{loop}_{millivolts}mv"] - margin) < 0.2
            assert figures[f"ugf_{loop}_{millivolts}mv_hz"] == pytest.approx(ugf, rel=0.005)
            assert abs(figures[f"gm_{loop}_{millivolts}mv_db"] - gain_margin) < 0.1
            assert figures[f"gain_{loop}_{millivolts}mv_db"] == pytest.approx(gain_db, abs=0.01)
        ugf, margin, gain_margin, _ = three_pole_figures(gain(worst_mv / 1000))
        print(f"{loop}: pm {figures[f'pm_{loop}_deg']} at {figures[f'pm_{loop}_at_v']} V, worked {margin:.3f}; "
              f"gm {figures[f'gm_{loop}_db']} at {figures[f'gm_{loop}_at_v']} V, worked {gain_margin:.4f}")
        assert abs(figures[f"pm_{loop}_deg"] - margin) < 0.2
        assert figures[f"ugf_{loop}_hz"] == pytest.approx(ugf, rel=0.005)
        assert abs(figures[f"gm_{loop}_db"] - gain_margin) < 0.1
        assert figures[f"pm_{loop}_at_v"] == figures[f"gm_{loop}_at_v"] == pytest.approx(worst_mv / 1000)

    # Check that the overall figures are the lower loop's
    print(f"pm_deg {figures['pm_deg']}, gm_db {figures['gm_db']}")
    assert figures["pm_deg"] == figures[f"pm_{lower}_deg"] == min(figures["pm_buf_deg"], figures["pm_copy_deg"])
    assert figures["gm_db"] == figures[f"gm_{lower}_db"] == min(figures["gm_buf_db"], figures["gm_copy_db"])


@pytest.fixture(scope="module")
def written_loops(tmp_path_factory):
    """A folder of tables that loop.sp wrote for copy_loop_gm_9p9.spice."""
    folder = tmp_path_factory.mktemp("loop")
    run_bench(folder, "loop.sp", case("copy_loop_gm_9p9.spice"), [])
    return folder


@pytest.mark.parametrize("table", ["loop_buf_200mv.txt", "loop_copy_1600mv.txt"])
@pytest.mark.parametrize("how", ["missing", "garbled", "cut in a line", "cut at a line", "not finite"])
def test_loop_reader_refuses_a_spoilt_table(tmp_path, written_loops, table, how):
    print(f"loop reader on a folder with {table} {how}")
    folder = tmp_path / "run"
    shutil.copytree(written_loops, folder)
    assert read_loops(folder, "loop").code == 0
    damage_table(folder / table, how)
    reading = read_loops(folder, "loop")
    assert reading.code != 0
    assert table in reading.error
    assert not reading.figures


def test_loop_reader_refuses_a_stray_table(tmp_path, written_loops):
    print("loop reader on a folder that also holds a table at 1650 mV, an input the bench never applies")
    folder = tmp_path / "run"
    shutil.copytree(written_loops, folder)
    shutil.copy(folder / "loop_copy_1600mv.txt", folder / "loop_copy_1650mv.txt")
    reading = read_loops(folder, "loop")
    assert reading.code != 0
    assert "loop_copy_1650mv.txt" in reading.error
