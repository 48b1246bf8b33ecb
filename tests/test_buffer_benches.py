"""Buffer benches on written netlists"""

import ast
import cmath
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "buffer"
BENCHES = ["static.sp", "offset.sp", "classab.sp", "bufloop.sp", "settle.sp"]

# Sign-off's start-up settings. HSPICE compatibility changes how ngspice solves operating points and sweeps,
# so the benches are run here as sign-off runs them.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FAULT = re.compile(r"^\s*(error|fatal)\b|error:|failed!|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such (command|vector|variable)|is not a valid .* line|undefined parameter|unable to open|"
                   r"too (few|many) parameters|warning from checkvalid|warning: (upper|lower) limit|ic on non-existent node",
                   re.IGNORECASE)


def models():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def run_deck(folder, text, wanted):
    """Run a deck and return its figures.

    Fails on an ngspice error or a failed measure, on a figure line that holds no number, and on a wanted
    figure that was not printed. The log is left in the folder as run.log.
    """
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "run.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    faults = [line.strip() for line in (done.stdout + done.stderr).splitlines() if FAULT.search(line)]
    if faults or done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}: {(faults or [f'exit code {done.returncode}'])[0]}")
    figures = {}
    for line in done.stdout.splitlines():
        if match := FIGURE.match(line):
            if not NUMBER.fullmatch(match[2]):
                raise RuntimeError(f"{deck}: no number in '{line.strip()}'")
            figures[match[1]] = float(match[2])
    if missing := [name for name in wanted if name not in figures]:
        raise RuntimeError(f"{deck} printed no {', '.join(missing)}")
    return figures


def run_bench(folder, bench, netlist, wanted, vdd=1.8):
    """Run a buffer bench at tt on a netlist, with its title line replaced."""
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    return run_deck(folder, f"* {bench} under test\n.lib {models()} tt\n.param vdd={vdd}\n{netlist}\n{body}", wanted)


def case(name):
    return (CASES / name).read_text()


def amplifier_error_mv(offset, vin, gain=1000):
    """VOUT - VIN of the amplifier cases in unity gain."""
    return 1e3 * (gain * offset - vin) / (1 + gain)


AMPLIFIERS = [("amplifier_offset_plus.spice", 5e-3), ("amplifier_offset_minus.spice", -5e-3)]


@pytest.mark.parametrize("name, offset", AMPLIFIERS)
@pytest.mark.parametrize("vdd, top", [(1.8, 1.75), (1.62, 1.57)])
def test_static_worst_error(tmp_path, name, offset, vdd, top):
    print(f"static bench on {name} at {vdd} V")
    figures = run_bench(tmp_path, "static.sp", case(name), ["error_mv", "error_at_v"], vdd=vdd)
    ends = [(amplifier_error_mv(offset, vin), vin) for vin in (0.05, top)]
    worst, where = max(ends, key=lambda end: abs(end[0]))
    print(f"error_mv {figures['error_mv']} at {figures['error_at_v']} V, worked {worst:.6f} at {where} V")
    assert figures["error_mv"] == pytest.approx(worst, rel=1e-4)
    assert figures["error_at_v"] == pytest.approx(where, abs=1e-6)


@pytest.mark.parametrize("name, offset, largest", [(*AMPLIFIERS[0], "low"), (*AMPLIFIERS[1], "high")])
def test_offset_largest_with_sign(tmp_path, name, offset, largest):
    print(f"offset bench on {name}")
    names = ["offset_low_mv", "offset_mid_mv", "offset_high_mv", "offset_mv"]
    figures = run_bench(tmp_path, "offset.sp", case(name), names)
    worked = {f"offset_{which}_mv": amplifier_error_mv(offset, vin) for which, vin in (("low", 0.2), ("mid", 0.9), ("high", 1.5))}
    for which, value in worked.items():
        assert figures[which] == pytest.approx(value, rel=1e-4)
    assert figures["offset_mv"] == pytest.approx(worked[f"offset_{largest}_mv"], rel=1e-4)


def replica_currents(folder, vsg, vgs):
    """Drain currents in nA of the bench's PMOS replica at each VSG and its NMOS replica at each VGS, with VDD = 1.8 V and 0.9 V on the drains."""
    sizes = dict(re.findall(r"(?m)^\.param (mpo_w|mpo_l|mno_w|mno_l) = (\S+)$", (ROOT / "benches" / "classab.sp").read_text()))
    lines = ["* replica currents", f".lib {models()} tt", "Vsupply vdd 0 1.8"]
    control = [".control", "op"]
    for n, volts in enumerate(vsg):
        lines += [f"Vgp{n} vdd gp{n} {volts}", f"Vdp{n} dp{n} 0 0.9",
                  f"Xp{n} dp{n} gp{n} vdd vdd sky130_fd_pr__pfet_01v8_lvt w={sizes['mpo_w']} l={sizes['mpo_l']}"]
        control += [f"let ip{n} = 1e9 * i(vdp{n})", f'echo "ip{n}_na = $&ip{n}"']
    for n, volts in enumerate(vgs):
        lines += [f"Vgn{n} gn{n} 0 {volts}", f"Vdn{n} dn{n} 0 0.9",
                  f"Xn{n} dn{n} gn{n} 0 0 sky130_fd_pr__nfet_01v8_lvt w={sizes['mno_w']} l={sizes['mno_l']}"]
        control += [f"let in{n} = -1e9 * i(vdn{n})", f'echo "in{n}_na = $&in{n}"']
    wanted = [f"ip{n}_na" for n in range(len(vsg))] + [f"in{n}_na" for n in range(len(vgs))]
    figures = run_deck(folder, "\n".join(lines + control + [".endc", ".end", ""]), wanted)
    return [figures[f"ip{n}_na"] for n in range(len(vsg))], [figures[f"in{n}_na"] for n in range(len(vgs))]


@pytest.mark.parametrize("name, swing_p, swing_n, smaller", [("classab_pmos_ratio_smaller.spice", 0.1, 0.2, "p"),
                                                            ("classab_nmos_ratio_smaller.spice", 0.2, 0.1, "n")])
def test_classab_peak_ratio(tmp_path, name, swing_p, swing_n, smaller):
    print(f"classab bench on {name}, against an operating point of each replica")
    (tmp_path / "bench").mkdir()
    (tmp_path / "replicas").mkdir()
    names = ["ip_rest_na", "in_rest_na", "ip_peak_ua", "in_peak_ua", "ratio_p", "ratio_n", "peak_ratio"]
    figures = run_bench(tmp_path / "bench", "classab.sp", case(name), names)
    (ip_rest, ip_peak), (in_rest, in_peak) = replica_currents(tmp_path / "replicas", [0.45, 0.45 + swing_p], [0.45, 0.45 + swing_n])
    ratios = {"p": ip_peak / ip_rest, "n": in_peak / in_rest}
    print(f"bench {figures}, worked ratios {ratios}")
    assert min(ratios, key=ratios.get) == smaller
    assert figures["ip_rest_na"] == pytest.approx(ip_rest, rel=1e-3)
    assert figures["in_rest_na"] == pytest.approx(in_rest, rel=1e-3)
    assert figures["ip_peak_ua"] == pytest.approx(ip_peak / 1e3, rel=1e-3)
    assert figures["in_peak_ua"] == pytest.approx(in_peak / 1e3, rel=1e-3)
    assert figures["ratio_p"] == pytest.approx(ratios["p"], rel=1e-3)
    assert figures["ratio_n"] == pytest.approx(ratios["n"], rel=1e-3)
    assert figures["peak_ratio"] == pytest.approx(ratios[smaller], rel=1e-3)


def two_pole_margin(gain, r1, c1, r2, c2):
    """Unity-gain frequency and phase margin of gain / ((1 + s/p1) (1 + s/p2))."""
    f1, f2 = 1 / (2 * math.pi * r1 * c1), 1 / (2 * math.pi * r2 * c2)
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - gain ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return ugf, 180 - math.degrees(math.atan(ugf / f1)) - math.degrees(math.atan(ugf / f2))


LOOP_INPUTS = [50, 300, 350, 400, 450, 500, 550, 600, 650, 700, 1750]

# Each stage of the three-pole cases is gm R into R || C with R = 1 MOhm and C = 15.915 pF
THREE_POLE_HZ = 1 / (2 * math.pi * 1e6 * 15.915e-12)


def three_pole_figures(gain, pole=THREE_POLE_HZ):
    """Unity-gain frequency, phase margin, gain margin and gain at 1 Hz in dB of gain / (1 + s/p)^3."""
    x = math.sqrt(gain ** (2 / 3) - 1)
    return (x * pole, 180 - 3 * math.degrees(math.atan(x)), 20 * math.log10(8 / gain),
            20 * math.log10(gain) - 15 * math.log10(1 + (1 / pole) ** 2))


def read_loops(folder, bench, vdd=1.8, environment=None):
    """What python -m visal.loopbench prints for a folder, run from the repository as sign-off runs it.

    Gives the exit code, the figures, the other lines and stderr. SIGNOFF_VDD is set to vdd unless an
    environment is given.
    """
    environment = os.environ | {"SIGNOFF_VDD": str(vdd)} if environment is None else environment
    done = subprocess.run([sys.executable, "-m", "visal.loopbench", bench, str(folder)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=environment)
    print(done.stdout + done.stderr)
    figures, lines = {}, []
    for line in done.stdout.splitlines():
        if match := FIGURE.match(line):
            assert NUMBER.fullmatch(match[2]), f"no number in '{line}'"
            figures[match[1]] = float(match[2])
        else:
            lines.append(line)
    return SimpleNamespace(code=done.returncode, figures=figures, lines=lines, error=done.stderr)


def run_loop_bench(folder, netlist, vdd=1.8):
    """Run bufloop.sp on a netlist, then its reader, which must exit cleanly."""
    run_bench(folder, "bufloop.sp", netlist, [], vdd=vdd)
    reading = read_loops(folder, "bufloop", vdd)
    assert reading.code == 0, reading.error
    return reading


def said(reading, text):
    """Whether a line of the reader holds the text."""
    return any(text in line for line in reading.lines)


@pytest.mark.parametrize("name, c2", [("loop_pm_65p6.spice", 8e-12), ("loop_pm_38p8.spice", 32e-12)])
def test_loop_phase_margin(tmp_path, name, c2):
    print(f"loop bench on {name}")
    reading = run_loop_bench(tmp_path, case(name))
    figures = reading.figures
    ugf, margin = two_pole_margin(1000, 1e6, 1.6e-9, 1e5, c2)
    f1, f2 = 1 / (2 * math.pi * 1e6 * 1.6e-9), 1 / (2 * math.pi * 1e5 * c2)
    gain_db = 60 - 10 * math.log10(1 + (1 / f1) ** 2) - 10 * math.log10(1 + (1 / f2) ** 2)
    print(f"pm_deg {figures['pm_deg']}, worked {margin:.3f} deg at {ugf:.0f} Hz; gain at 1 Hz worked {gain_db:.4f} dB")
    assert abs(figures["pm_deg"] - margin) < 0.5
    for millivolts in LOOP_INPUTS:
        assert abs(figures[f"pm_{millivolts}mv"] - margin) < 0.5
        assert figures[f"ugf_{millivolts}mv_hz"] == pytest.approx(ugf, rel=0.01)
        assert figures[f"gain_{millivolts}mv_db"] == pytest.approx(gain_db, abs=0.01)
    assert round(figures["pm_at_v"] * 1e3) in LOOP_INPUTS
    assert figures["uncrossed"] == 0

    # Check that two poles, whose phase never reaches -180 deg, give no gain margin and say so
    assert not [name for name in figures if name.startswith("gm_")]
    assert said(reading, "the buffer loop passes -180 deg below 1 GHz at no input, so it has no gain margin")


def test_loop_skips_inputs_near_the_supply(tmp_path):
    print("loop bench at 1.62 V: no input above 1.57 V")
    reading = run_loop_bench(tmp_path, case("loop_pm_65p6.spice"), vdd=1.62)
    assert {"pm_deg", "pm_50mv", "pm_700mv"} <= set(reading.figures)
    assert "pm_1750mv" not in reading.figures
    assert not (tmp_path / "bufloop_1750mv.txt").exists()


def test_loop_below_unity_gives_no_phase_margin(tmp_path):
    print("a loop gain below unity at every input is stable and counted, and gives no margin")
    reading = run_loop_bench(tmp_path, case("loop_below_unity.spice"))
    assert reading.figures["uncrossed"] == len(LOOP_INPUTS)
    for millivolts in LOOP_INPUTS:
        assert said(reading, f"the buffer loop stays below unity at {millivolts} mV, by 6.02 dB")
        assert reading.figures[f"gain_{millivolts}mv_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert said(reading, "the buffer loop crosses unity at no input, so it has no phase margin")
    assert not [name for name in reading.figures if name.startswith(("pm_", "ugf_", "gm_"))]


def test_loop_rising_back_through_unity_gives_no_margin(tmp_path):
    print("loop bench on loop_rises_back_at_700mv.spice: 4 / (1 + s/p)^3, and a resonance above unity at 0.7 V")
    reading = run_loop_bench(tmp_path, case("loop_rises_back_at_700mv.spice"))
    figures = reading.figures
    ugf, margin, gain_margin, gain_db = three_pole_figures(4)

    # Check that every other input gives its margins, and that 0.7 V gives none and says why
    for millivolts in LOOP_INPUTS:
        assert figures[f"gain_{millivolts}mv_db"] == pytest.approx(gain_db, abs=0.01)
        if millivolts == 700:
            continue
        assert abs(figures[f"pm_{millivolts}mv"] - margin) < 0.2
        assert figures[f"ugf_{millivolts}mv_hz"] == pytest.approx(ugf, rel=0.005)
        assert abs(figures[f"gm_{millivolts}mv_db"] - gain_margin) < 0.1
    assert not [name for name in figures if name.startswith(("pm_700", "ugf_700", "gm_700"))]
    assert said(reading, "the buffer loop at 700 mV rises back through unity at 6.5")

    # Check that the loop then gives no overall figure
    assert said(reading, "the buffer loop has no phase or gain margin, because 1 input(s) gave none (700 mV)")
    assert not {"pm_deg", "pm_at_v", "gm_db", "gm_at_v"} & set(figures)


def test_conditionally_stable_loop_gives_no_margin(tmp_path):
    print("loop bench on loop_conditionally_stable.spice: the phase passes -180 deg down and up again above unity")
    reading = run_loop_bench(tmp_path, case("loop_conditionally_stable.spice"))
    for millivolts in LOOP_INPUTS:
        line = next(line for line in reading.lines if line.startswith(f"the buffer loop at {millivolts} mV passes"))
        assert "-180 deg at 17.8" in line and "-180 deg at 969." in line
        assert reading.figures[f"gain_{millivolts}mv_db"] == pytest.approx(139.87, abs=0.01)
    assert not [name for name in reading.figures if name.startswith(("pm_", "ugf_", "gm_"))]
    assert reading.figures["uncrossed"] == 0


@pytest.mark.parametrize("name, gain, passes", [("loop_gm_9p9.spice", 2.56, False), ("loop_gm_10p1.spice", 2.5, True)])
def test_gain_margin_either_side_of_the_row(tmp_path, name, gain, passes):
    ugf, margin, gain_margin, gain_db = three_pole_figures(gain)
    print(f"loop bench on {name}: worked GM {gain_margin:.4f} dB, PM {margin:.3f} deg at {ugf:.1f} Hz, {gain_db:.4f} dB at 1 Hz")
    figures = run_loop_bench(tmp_path, case(name)).figures
    print(f"gm_db {figures['gm_db']}, pm_deg {figures['pm_deg']}")
    assert abs(figures["gm_db"] - gain_margin) < 0.1
    assert (figures["gm_db"] >= 10) == passes
    assert abs(figures["pm_deg"] - margin) < 0.2
    for millivolts in LOOP_INPUTS:
        assert abs(figures[f"gm_{millivolts}mv_db"] - gain_margin) < 0.1
        assert figures[f"ugf_{millivolts}mv_hz"] == pytest.approx(ugf, rel=0.005)
        assert figures[f"gain_{millivolts}mv_db"] == pytest.approx(gain_db, abs=0.01)


@pytest.mark.parametrize("name, gain, vdd, worst_mv", [
    ("loop_margin_falls_with_vin.spice", lambda vin: 2 + vin, 1.8, 1750),
    ("loop_margin_rises_with_vin.spice", lambda vin: 3.8 - vin, 1.8, 50),
    ("loop_margin_falls_with_vin.spice", lambda vin: 2 + vin, 1.62, 700),
])
def test_least_margins_over_the_inputs(tmp_path, name, gain, vdd, worst_mv):
    print(f"loop bench on {name} at {vdd} V: least margins at {worst_mv} mV")
    figures = run_loop_bench(tmp_path, case(name), vdd=vdd).figures
    inputs = [millivolts for millivolts in LOOP_INPUTS if millivolts <= 1000 * vdd - 50]

    # Check each input against its closed form
    for millivolts in inputs:
        ugf, margin, gain_margin, gain_db = three_pole_figures(gain(millivolts / 1000))
        assert abs(figures[f"pm_{millivolts}mv"] - margin) < 0.2
        assert figures[f"ugf_{millivolts}mv_hz"] == pytest.approx(ugf, rel=0.005)
        assert abs(figures[f"gm_{millivolts}mv_db"] - gain_margin) < 0.1
        assert figures[f"gain_{millivolts}mv_db"] == pytest.approx(gain_db, abs=0.01)

    # Check the least of each, and where it falls
    _, margin, gain_margin, _ = three_pole_figures(gain(worst_mv / 1000))
    print(f"pm_deg {figures['pm_deg']} at {figures['pm_at_v']} V, worked {margin:.3f}; "
          f"gm_db {figures['gm_db']} at {figures['gm_at_v']} V, worked {gain_margin:.4f}")
    assert figures["pm_deg"] == min(figures[f"pm_{millivolts}mv"] for millivolts in inputs)
    assert figures["gm_db"] == min(figures[f"gm_{millivolts}mv_db"] for millivolts in inputs)
    assert abs(figures["pm_deg"] - margin) < 0.2
    assert abs(figures["gm_db"] - gain_margin) < 0.1
    assert figures["pm_at_v"] == figures["gm_at_v"] == pytest.approx(worst_mv / 1000)


@pytest.fixture(scope="module")
def written_loop(tmp_path_factory):
    """A folder of tables that bufloop.sp wrote at 1.8 V for loop_gm_9p9.spice."""
    folder = tmp_path_factory.mktemp("bufloop")
    run_bench(folder, "bufloop.sp", case("loop_gm_9p9.spice"), [])
    return folder


def damage_table(path, how):
    """Spoil one written table."""
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    if how == "missing":
        path.unlink()
    elif how == "garbled":
        path.write_text(text.replace(lines[40].split()[1], "0.5x", 1))
    elif how == "cut in a line":
        path.write_text(text[:-20])
    elif how == "cut at a line":
        path.write_text("".join(lines[:-30]))
    elif how == "not finite":
        path.write_text(text.replace(lines[40].split()[2], "nan", 1))
    elif how == "too few points":
        path.write_text("".join(lines[:1] + lines[1::30]))
    elif how == "no header":
        path.write_text("".join(lines[1:]))
    elif how == "empty":
        path.write_text("")


@pytest.mark.parametrize("how", ["missing", "garbled", "cut in a line", "cut at a line", "not finite", "too few points",
                                 "no header", "empty"])
def test_loop_reader_refuses_a_spoilt_table(tmp_path, written_loop, how):
    print(f"loop reader on a folder with one table {how}")
    folder = tmp_path / "run"
    shutil.copytree(written_loop, folder)
    assert read_loops(folder, "bufloop").code == 0
    damage_table(folder / "bufloop_450mv.txt", how)
    reading = read_loops(folder, "bufloop")
    assert reading.code != 0
    assert "bufloop_450mv.txt" in reading.error
    assert not reading.figures


@pytest.mark.parametrize("environment, words", [
    ({"SIGNOFF_VDD": "1.62"}, "bufloop_1750mv.txt is not a table of an input applied"),
    ({}, "SIGNOFF_VDD is not set"),
    ({"SIGNOFF_VDD": "high"}, "not a number"),
])
def test_loop_reader_needs_the_supply_of_the_run(written_loop, environment, words):
    print(f"loop reader on a run at 1.8 V with {environment or 'no SIGNOFF_VDD'}")
    outside = {name: value for name, value in os.environ.items() if name != "SIGNOFF_VDD"}
    reading = read_loops(written_loop, "bufloop", environment=outside | environment)
    assert reading.code != 0
    assert words in reading.error
    assert not reading.figures


@pytest.mark.parametrize("bench", ["bufloop", "loop"])
def test_loop_reader_on_an_empty_folder_fails(tmp_path, bench):
    print(f"{bench} reader on an empty folder and on a missing one")
    for folder in (tmp_path, tmp_path / "missing"):
        reading = read_loops(folder, bench)
        assert reading.code != 0 and reading.error
        assert not reading.figures


def write_loop_tables(folder, gain, inputs=LOOP_INPUTS):
    """Write a table of gain(f) at 50 points a decade from 1 Hz to 1 GHz for each input, as bufloop.sp does."""
    frequencies = [10 ** (k / 50) for k in range(451)]
    for millivolts in inputs:
        rows = [" frequency       loop_re         loop_im        \n"]
        rows += [f" {f:.8e} {gain(f).real: .8e} {gain(f).imag: .8e} \n" for f in frequencies]
        (folder / f"bufloop_{millivolts}mv.txt").write_text("".join(rows))


def test_loop_reader_counts_a_crossing_of_minus_540_deg(tmp_path):
    print("a phase falling as log f from 0 to -720 deg at 1 GHz, |T| 0.2 up to 100 kHz and 0.5 above")

    # The phase passes -180 deg at 177.8 Hz with |T| = -13.98 dB and -540 deg at 5.623 MHz with -6.02 dB
    def gain(f):
        return (0.2 if f < 1e5 else 0.5) * cmath.exp(-1j * math.radians(720 * math.log10(f) / 9))

    write_loop_tables(tmp_path, gain)
    reading = read_loops(tmp_path, "bufloop")
    assert reading.code == 0
    assert reading.figures["uncrossed"] == len(LOOP_INPUTS)
    assert reading.figures["gm_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert reading.figures["gm_50mv_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert said(reading, "the buffer loop crosses unity at no input, so it has no phase margin")


def test_loop_reader_refuses_a_turn_it_cannot_follow(tmp_path):
    print("|T| = 2 to 1 kHz with the phase stepping by 150 deg at 100 Hz, then falling as 1/f")

    # Either way round the step, the phase may have passed -180 deg with |T| = 2
    def gain(f):
        return 2 / max(1, f / 1e3) * cmath.exp(-1j * math.radians(10 if f < 100 else 160))

    write_loop_tables(tmp_path, gain)
    reading = read_loops(tmp_path, "bufloop")
    assert reading.code == 0
    assert said(reading, "the buffer loop at 50 mV turns its phase too far between two points near 97.72 Hz")
    assert not [name for name in reading.figures if name.startswith(("pm_", "gm_"))]


def test_loop_reader_uses_the_standard_library_only():
    print("visal/loopbench.py runs under the system python3, so it may import only the standard library")
    tree = ast.parse((ROOT / "visal" / "loopbench.py").read_text())
    imported = {alias.name.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names}
    imported |= {node.module.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    print(f"imports: {sorted(imported)}")
    assert imported <= sys.stdlib_module_names


SETTLE = ["ring_mv", "ring_at_v"] + [f"ring_{run}_{mv}mv" for run in ("rest", "restart") for mv in (300, 900, 1500)]


def test_settle_quiet_follower(tmp_path):
    print("settle bench on an ideal follower: no ringing")
    figures = run_bench(tmp_path, "settle.sp", case("settle_quiet.spice"), SETTLE)
    assert all(abs(figures[name]) < 1e-6 for name in SETTLE if name.startswith("ring_") and name != "ring_at_v")


@pytest.mark.parametrize("name, worst_at, scale", [("settle_ringing_high.spice", 1.5, lambda v: v),
                                                  ("settle_ringing_low.spice", 0.3, lambda v: 1.8 - v)])
def test_settle_worst_ringing(tmp_path, name, worst_at, scale):
    print(f"settle bench on {name}")
    figures = run_bench(tmp_path, "settle.sp", case(name), SETTLE)
    for millivolts in (300, 900, 1500):
        worked = 20 * scale(millivolts / 1000)
        assert figures[f"ring_rest_{millivolts}mv"] == pytest.approx(worked, rel=0.01)
        assert figures[f"ring_restart_{millivolts}mv"] == pytest.approx(worked, rel=0.01)
    print(f"ring_mv {figures['ring_mv']} at {figures['ring_at_v']} V, worked 30 mV at {worst_at} V")
    assert figures["ring_mv"] == pytest.approx(30, rel=0.01)
    assert figures["ring_at_v"] == pytest.approx(worst_at)


def test_settle_keeps_its_top_input_at_the_lowest_supply(tmp_path):
    print("settle bench at 1.62 V: the 1.5 V input lies under VDD - 50 mV and is still applied")
    figures = run_bench(tmp_path, "settle.sp", case("settle_ringing_high.spice"), ["ring_mv"], vdd=1.62)
    assert figures["ring_mv"] == pytest.approx(30, rel=0.01)


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("netlist", ["", "garbled.spice"])
def test_bench_without_a_working_cell_fails(tmp_path, bench, netlist):
    print(f"{bench} on {netlist or 'no netlist'} must fail")
    with pytest.raises(RuntimeError) as failure:
        run_bench(tmp_path, bench, case(netlist) if netlist else "", [])
    print(failure.value)


@pytest.mark.parametrize("control, wanted", [
    ('echo "gain_db = high"', ["gain_db"]),
    ('echo "gain_db = 3"', ["gain_db", "phase_deg"]),
    ('let gain = v(missing)\necho "gain_db = 3"', ["gain_db"]),
    ('meas op gain_db find v(a) when v(a)=5\necho "phase_deg = 3"', ["phase_deg"]),
])
def test_reader_refuses(tmp_path, control, wanted):
    print(f"the reader must refuse: {control!r}")
    deck = f"* reader\nVa a 0 1\nRa a 0 1k\n.control\nop\n{control}\n.endc\n.end\n"
    with pytest.raises(RuntimeError) as failure:
        run_deck(tmp_path, deck, wanted)
    print(failure.value)


def test_classab_replicas_follow_the_sizes_file():
    print("the class-AB bench's replicas of MPO and MNO have the sizes of design/buffer/sizes.toml")
    with open(ROOT / "design" / "buffer" / "sizes.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    params = dict(re.findall(r"^\.param (\w+) = (\S+)$", (ROOT / "benches" / "classab.sp").read_text(), re.MULTILINE))
    for device, prefix in (("MPO", "mpo"), ("MNO", "mno")):
        assert float(params[f"{prefix}_w"]) == pytest.approx(sizes[device]["w"]), device
        assert float(params[f"{prefix}_l"]) == pytest.approx(sizes[device]["l"]), device
