"""Quiescent current, the class-AB fault's copy and the model check of the buffer and the V-to-I converter"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from clamps import floating_nets
from visal import quiescent
from visal.check.netlist import read_subcircuits
from visal.quiescent import QuiescentError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "quiescent"


@pytest.fixture(scope="module")
def rows():
    print("two 1.8 MOhm paths at tt and ss_cold, as built and with both paths at four units")
    netlist = (CASES / "two_paths.spice").read_text()
    return quiescent.table(netlist, CASES / "two_corners.toml", ["MNRS", "MPRS"], 4, 2)


def test_current_as_built(rows):
    # V / R for two paths: 2 * 1.8 V / 1.8 MOhm = 2.0 uA, and 2 * 1.62 / 1.8 = 1.8 uA
    assert all(value == pytest.approx(2.0, rel=1e-3) for value in rows["tt"]["built"].values())
    assert all(value == pytest.approx(1.8, rel=1e-3) for value in rows["ss_cold"]["built"].values())


def test_current_with_the_fault(rows):
    # Four units of each path: 8.0 uA at 1.8 V and 7.2 uA at 1.62 V
    assert all(value == pytest.approx(8.0, rel=1e-3) for value in rows["tt"]["fault"].values())
    assert all(value == pytest.approx(7.2, rel=1e-3) for value in rows["ss_cold"]["fault"].values())


def test_inputs_stay_under_the_supply(rows):
    print("no input above VDD - 50 mV: 1.6 V is left out at 1.62 V")
    assert sorted(rows["tt"]["built"]) == [0.2, 0.9, 1.6]
    assert sorted(rows["ss_cold"]["built"]) == [0.2, 0.9]


def test_scaled_repeats_each_device():
    print("four units: the device and three copies on the same nets")
    text = quiescent.scaled((CASES / "two_paths.spice").read_text(), ["MNRS"], 4)
    copies = [line for line in text.splitlines() if line.startswith("XMNRS")]
    assert len(copies) == 4
    assert all(line.split()[1:] == ["VDD", "VSS", "path"] for line in copies)


def test_missing_fault_device_fails():
    print("a fault device that the netlist lacks is an error")
    with pytest.raises(QuiescentError, match="MNQQ"):
        quiescent.scaled((CASES / "two_paths.spice").read_text(), ["MNQQ"], 4)


def test_netlist_without_the_buffer_fails():
    print("a netlist with no buffer subcircuit gives no current and fails")
    with pytest.raises(QuiescentError):
        quiescent.run("* nothing here\n", "tt", 1.8, 27)


def test_garbled_netlist_fails():
    print("a garbled netlist fails")
    with pytest.raises(QuiescentError):
        quiescent.run(".subckt buffer VDD VSS INP INN OUT IBIAS PD\nXbad VDD\n.ends\n", "tt", 1.8, 27)


def test_limits_without_corners_fail():
    print("a limits file with no corner fails")
    with pytest.raises(QuiescentError, match="no corner"):
        quiescent.corners(CASES / "no_corner.toml")


def test_missing_limits_fail():
    with pytest.raises(QuiescentError):
        quiescent.corners(CASES / "absent.toml")


def test_invalid_model_bin_fails():
    print("a device in a model bin that ngspice's check refuses at ss, -40 C fails the run")
    netlist = (CASES / "bad_bin.spice").read_text()
    assert quiescent.run(netlist, "tt", 1.8, 27)
    with pytest.raises(QuiescentError, match="Pclm"):
        quiescent.run(netlist, "ss", 1.62, -40)


def test_buffer_passes_the_model_check_at_every_corner():
    print("the buffer's netlist runs at every corner of the specification with ngspice's model check on")
    netlist = ROOT / "build" / "spice" / "buffer.spice"
    assert netlist.is_file(), "run 'make netlist' first"
    rows = quiescent.table(netlist.read_text(), ROOT / "signoff" / "modulator.limits.toml", ["MNRS", "MPRS"], 4, 4)
    assert sorted(rows) == ["ff_hot", "fs_hot_high", "sf_cold_high", "ss_cold", "tt"]


def clamped(netlist):
    """The converter's nets that carry no current at DC, and VM."""
    subcircuits = read_subcircuits(netlist)
    return ["xdut.vm"] + floating_nets(subcircuits["vtoi"], subcircuits)


def vtoi_deck(netlist, process, vdd, temp):
    """An operating point of the V-to-I converter at VIN = 0.2 and 1.6 V, loops joined, IOUT into 0.8 V."""
    return "\n".join([
        f"* vtoi model check, {process} {vdd} V {temp} C",
        f'.lib "{quiescent.models()}" {process}',
        f".temp {temp}",
        netlist,
        f"vdd vdd 0 {vdd}",
        f"vbias vbias 0 {vdd}",
        "vpd pd 0 0",
        "vin vin 0 0.2",
        "vout iout 0 0.8",
        "ibuf vbias ibuf 50n",
        "iamp vbias iamp 50n",
        "icasc icasc 0 50n",
        "xdut vdd 0 vin iout pd ibuf iamp icasc bout bout rct rct 0 0 vtoi",
        ".model dclamp d is=1e-20",
        *[f"dlow{k} 0 {net} dclamp\ndhigh{k} {net} vdd dclamp" for k, net in enumerate(clamped(netlist))],
        ".options noopiter",
        ".control",
        "set num_threads=1",
        "op",
        'echo "iout_200 = $&i(vout)"',
        "alter vin dc = 1.6",
        "op",
        'echo "iout_1600 = $&i(vout)"',
        ".endc",
        ".end",
    ]) + "\n"


def test_vtoi_passes_the_model_check_at_every_corner(tmp_path):
    print("the V-to-I converter's netlist runs at every corner of the specification with ngspice's model check on")
    netlist = ROOT / "build" / "spice" / "vtoi.spice"
    assert netlist.is_file(), "run 'make netlist' first"
    for name, process, vdd, temp in quiescent.corners(ROOT / "signoff" / "modulator.limits.toml"):
        folder = tmp_path / name
        folder.mkdir()
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        (folder / "check.sp").write_text(vtoi_deck(netlist.read_text(), process, vdd, temp))
        done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}, timeout=600)
        log = done.stdout + done.stderr
        currents = re.findall(r"^iout_\d+ = (\S+)$", done.stdout, re.MULTILINE)
        print(f"{name}: IOUT {' and '.join(currents)} A")
        assert done.returncode == 0 and not re.search(r"\berror\b|\bfatal\b", log, re.IGNORECASE), log[-600:]
        assert len(currents) == 2 and all(float(value) > 0 for value in currents)
