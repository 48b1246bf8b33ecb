"""The sizing script: targets, headroom and the written sizes"""

import filecmp
import subprocess
import sys
from pathlib import Path

import pytest

from visal import sizing
from visal.gmid.table import Point
from visal.sizing import HEADROOM_CORNERS, Group, SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "sizing"
LUT = ROOT / "build" / "lut"


def group(name, vgs, vdsat):
    """A group whose operating point is the same at every headroom corner."""
    made = Group(name=name, model="nfet_01v8", devices=[name.upper()], current=1e-7, length=1.0,
                 drain=0.5, source_bulk=0.0, width=1.0)
    point = Point(vgs=vgs, vt=0.4, gm_id=20.0, gm=2e-6, gds=1e-8, cgg=1e-14, vdsat=vdsat)
    made.points = {corner: point for corner, _, _ in HEADROOM_CORNERS}
    return made


def test_stack_at_its_headroom_passes_and_one_step_past_fails():
    print("a stack with 1 mV to spare passes; 1 mV short fails")
    groups = {"out": group("out", 0.150, 0.1), "src": group("src", 0.5, 0.149), "casc": group("casc", 0.5, 0.151)}
    spare = sizing.headroom([("gate", ["vgs:out", "-vdsat:src"])], groups)
    short = sizing.headroom([("gate", ["vgs:out", "-vdsat:casc"])], groups)
    assert all(volts == pytest.approx(0.001) for _, _, volts in spare)
    assert not sizing.lacking(spare)
    assert all(volts == pytest.approx(-0.001) for _, _, volts in short)
    assert len(sizing.lacking(short)) == len(HEADROOM_CORNERS)


def test_supply_term_follows_the_corner():
    print("vdd is 1.62 V at ss_cold and 1.98 V at fs_hot_high")
    rows = dict(((corner, volts) for _, corner, volts in sizing.headroom([("rail", ["vdd"])], {})))
    assert rows["ss_cold"] == pytest.approx(1.62)
    assert rows["fs_hot_high"] == pytest.approx(1.98)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_stack_in_both_orders(order):
    print(f"least headroom picked with the stacks in the order {order}")
    groups = {"a": group("a", 0.30, 0.1), "b": group("b", 0.25, 0.1)}
    stacks = [(name, [f"vgs:{name}", f"-vdsat:{name}"]) for name in order]
    name, _, volts = sizing.worst(sizing.headroom(stacks, groups))
    assert name == "b"
    assert volts == pytest.approx(0.15)


def test_worst_of_no_stack_fails():
    print("no stack to judge is an error, not a pass")
    with pytest.raises(SizingError):
        sizing.worst([])


@pytest.mark.parametrize("term", ["vgs:nothing", "vth:out", "vgs:out@vsb=high", "vgs:out@vgs=0.3", ["vdd"]])
def test_unreadable_terms_fail(term):
    print(f"term {term!r} is refused")
    with pytest.raises(SizingError):
        sizing.term_value(term, {"out": group("out", 0.3, 0.1)}, "ss_cold", 1.62)


@pytest.mark.parametrize("case, words", [
    ("missing.toml", "No such file"),
    ("garbled.toml", "Expected"),
    ("two_ways.toml", "exactly one"),
    ("unknown_model.toml", "unknown model"),
    ("unknown_reference.toml", "unknown group"),
    ("shared_device.toml", "more than one group"),
])
def test_bad_targets_fail(case, words):
    print(f"targets {case} are refused")
    with pytest.raises(SizingError, match=words):
        sizing.read_targets(CASES / case)


def test_miller_capacitor_side():
    print("a 0.5 pF cap_mim_m3_1 is a square of 15.63 um")
    # 2 fF/um2 * 15.63**2 + 0.19 fF/um * 4 * 15.63 = 488.6 + 11.9 = 500.5 fF
    assert sizing.mim_side(0.5e-12) == pytest.approx(15.63)
    with pytest.raises(SizingError):
        sizing.mim_side(5e-12)


def test_missing_table_fails(tmp_path):
    print("sizing without gm/ID tables fails")
    _, groups, _, _ = sizing.read_targets(ROOT / "design" / "buffer" / "targets.toml")
    with pytest.raises(sizing.TableError, match="make lut"):
        sizing.size(groups, tmp_path)


@pytest.mark.parametrize("block", ["buffer", "copyamp", "vtoi"])
def test_committed_sizes_are_what_the_targets_give(tmp_path, block):
    print(f"the {block}'s sizes.toml is written again from its targets and the tables of make lut")
    assert (LUT / "done").is_file(), "run 'make lut' first"
    out = tmp_path / "sizes.toml"
    done = subprocess.run(
        [sys.executable, "-m", "visal.sizing", f"design/{block}/targets.toml", "--lut", str(LUT), "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )
    print(done.stdout[-2000:])
    assert out.is_file(), done.stderr
    assert filecmp.cmp(out, ROOT / "design" / block / "sizes.toml", shallow=False)


def test_common_mode_stack_one_step_past_its_headroom_fails():
    print("the NMOS tail has 1 mV to spare at VM = 0.8 V and is 1 mV short at VM = 0.798 V")
    groups = {"in": group("in", 0.749, 0.1), "tail": group("tail", 0.5, 0.05)}
    stack = ("NMOS tail", ["vm", "-vgs:in", "-vdsat:tail"], {"vm": [0.8, 0.798]})
    rows = sizing.headroom([stack], groups)
    spare = [volts for name, _, volts in rows if name == "NMOS tail (vm = 0.8 V)"]
    short = [volts for name, _, volts in rows if name == "NMOS tail (vm = 0.798 V)"]
    assert len(spare) == len(short) == len(HEADROOM_CORNERS)
    assert all(volts == pytest.approx(0.001) for volts in spare)
    assert all(volts == pytest.approx(-0.001) for volts in short)
    assert {name for name, _, _ in sizing.lacking(rows)} == {"NMOS tail (vm = 0.798 V)"}


@pytest.mark.parametrize("values", [[0.1, 0.8], [0.8, 0.1]])
def test_worst_common_mode_in_both_orders(values):
    print(f"least headroom picked with the common modes in the order {values}")
    groups = {"in": group("in", 0.9, 0.1)}
    stack = ("PMOS tail", ["vdd", "-vm", "-vgs:in", "-vdsat:in"], {"vm": values})
    name, corner, volts = sizing.worst(sizing.headroom([stack], groups))
    assert name == "PMOS tail (vm = 0.8 V)"
    assert corner == "ss_cold"
    assert volts == pytest.approx(1.62 - 0.8 - 0.9 - 0.1)


def test_common_mode_term_without_its_values_fails():
    print("a stack that names vm but gives no values of it is refused")
    with pytest.raises(SizingError, match="names no vgs or vdsat"):
        sizing.headroom([("tail", ["vdd", "-vm"])], {})


@pytest.mark.parametrize("text, words", [
    ('at = {vm = 0.1}', "list of values"),
    ('at = {vm = ["low"]}', "must be a number"),
    ('at = {vm = []}', "list of values"),
])
def test_bad_stack_values_fail(tmp_path, text, words):
    print(f"a stack with {text} is refused")
    path = tmp_path / "targets.toml"
    path.write_text('[[group]]\nname = "in"\nmodel = "nfet_01v8"\ndevices = ["MN1"]\ncurrent = 1e-7\nl = 1\n'
                    'vds = 0.5\nw = 1\n\n[[stack]]\nname = "tail"\nterms = ["vm"]\n' + text + "\n")
    with pytest.raises(SizingError, match=words):
        sizing.read_targets(path)


def test_current_override_moves_the_gate_voltage():
    print("vgs:copy@id=9e-8 lies below vgs:copy at its own 800 nA, and a zero current is refused")
    assert (LUT / "done").is_file(), "run 'make lut' first"
    copy = Group(name="copy", model="pfet_01v8", devices=["M1"], current=0.8e-6, length=4.0, drain=0.2,
                 source_bulk=0.0, width=3.0)
    copy.points["ss_cold"] = sizing.solve_point(copy, "ss_cold", LUT)
    groups = {"copy": copy}
    own = sizing.term_value("vgs:copy", groups, "ss_cold", 1.62, LUT)
    lower = sizing.term_value("vgs:copy@id=9e-8", groups, "ss_cold", 1.62, LUT)
    print(f"VSG {own:.3f} V at 800 nA, {lower:.3f} V at 90 nA")
    assert 0.05 < own - lower < 0.5
    with pytest.raises(SizingError):
        sizing.term_value("vgs:copy@id=0", groups, "ss_cold", 1.62, LUT)


def test_resistor_written_by_its_length(tmp_path):
    print("a res_xhigh_po_0p69 of the targets is written with its length only")
    path = tmp_path / "targets.toml"
    path.write_text('[[group]]\nname = "in"\nmodel = "nfet_01v8"\ndevices = ["MN1"]\ncurrent = 0\nl = 1\n'
                    'vds = 0\nw = 1\n\n[[resistor]]\nname = "units"\nmodel = "res_xhigh_po_0p69"\n'
                    'devices = ["RA1", "RA2"]\nl = 170\n')
    _, groups, passives, _ = sizing.read_targets(path)
    sizing.size(groups, LUT)
    out = tmp_path / "sizes.toml"
    sizing.write_sizes(out, "targets.toml", groups, passives)
    text = out.read_text()
    assert '[RA2]\nmodel = "res_xhigh_po_0p69"\nl = 170\n' in text
    bad = tmp_path / "bad.toml"
    bad.write_text(path.read_text().replace("res_xhigh_po_0p69", "nokit_res"))
    with pytest.raises(SizingError, match="give a model"):
        sizing.read_targets(bad)
