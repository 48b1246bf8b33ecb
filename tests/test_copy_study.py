"""Copy amplifier study script"""

import subprocess
import sys
from pathlib import Path

from test_buffer_benches import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import copy_study  # noqa: E402

NETLIST = """.subckt amp A B
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1.0 nf=1 m=1
XM2 B A VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1.0 nf=1 m=1
.ends
.subckt top A B
XM1 A B VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=3.0 nf=1 m=1
.ends
"""


def test_edit_changes_only_the_named_cell():
    print("W and L of amp.M1, two units of amp.M2, top.M1 dropped")
    edited = copy_study.edit(NETLIST, {"amp.M1": {"W": 6, "L": 20}, "amp.M2": {"units": 2}, "top.M1": {"drop": True}})
    print(edited)
    lines = edited.splitlines()
    assert "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=6 nf=1 m=1" in lines
    assert lines.count("XM2 B A VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1.0 nf=1 m=1") == 1
    assert "XM2_1 B A VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1.0 nf=1 m=1" in lines
    assert not any("pfet" in line for line in lines)


def test_reader_fails_without_tables(tmp_path):
    print("the study reader refuses a folder with no loop table")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "copy_study.py"), "--read", str(tmp_path)],
                          capture_output=True, text=True, timeout=60)
    print(done.stderr)
    assert done.returncode == 1
    assert "no loop_copy_" in done.stderr


def test_reader_fails_on_a_garbled_table(tmp_path):
    print("the study reader refuses a garbled table")
    (tmp_path / "loop_copy_200mv.txt").write_text("frequency loop_re loop_im\n1 x 2\n")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "copy_study.py"), "--read", str(tmp_path)],
                          capture_output=True, text=True, timeout=60)
    print(done.stderr)
    assert done.returncode == 1
    assert "loop_copy_200mv.txt" in done.stderr
