"""Pair benches on written netlists"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from visal import catalog

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def models():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def run_deck(folder, body, netlist, vdd=1.8):
    """Run a bench deck with the kit's tt models and a netlist, and return its figures."""
    deck = folder / "run.sp"
    deck.write_text(f"* bench under test\n.lib {models()} tt\n.param vdd={vdd}\n{netlist}\n{body}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if done.returncode != 0 or "error" in done.stdout.lower() or not figures:
        raise RuntimeError(f"ngspice failed on {deck}: {done.stdout[-400:]}{done.stderr[-400:]}")
    return figures


def bench_body(name):
    """A bench deck without its title line."""
    return (ROOT / "benches" / name).read_text().split("\n", 1)[1]


@pytest.fixture(scope="module")
def balanced(tmp_path_factory):
    print("nfet pair bench on the pair's written subcircuit")
    folder = tmp_path_factory.mktemp("balanced")
    return run_deck(folder, bench_body("pair_nfet.sp"), catalog.build("pair_nfet_01v8_lvt_w4_l1_f2").spice())


def test_nfet_bench_balanced_pair(balanced):
    assert abs(balanced["mismatch_pct"]) < 1e-6
    assert balanced["id_ua"] > 0


def test_nfet_bench_current_against_one_device(tmp_path, balanced):
    print("id_ua of the bench against two devices of one half's size")
    single = (
        "Xone d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1\nXtwo d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1\n"
        "Vd d 0 {vdd}\nVg g 0 0.6\n.control\nop\nlet id_ua = -1e6 * i(vd)\necho \"id_ua = $&id_ua\"\n.endc\n.end\n"
    )
    reference = run_deck(tmp_path, single, "")
    assert balanced["id_ua"] == pytest.approx(reference["id_ua"], rel=1e-3)


@pytest.mark.parametrize("case, sign", [("pair_nfet_a_heavy.spice", 1), ("pair_nfet_b_heavy.spice", -1)])
def test_nfet_bench_sign(tmp_path, case, sign):
    print(f"mismatch sign with {case}")
    figures = run_deck(tmp_path, bench_body("pair_nfet.sp"), (CASES / case).read_text())
    assert figures["mismatch_pct"] == pytest.approx(sign * 40.0, rel=1e-3)


@pytest.mark.parametrize("case, sign", [("pair_pfet_a_heavy.spice", 1), ("pair_pfet_b_heavy.spice", -1)])
def test_pfet_bench_sign(tmp_path, case, sign):
    print(f"mismatch sign with {case}")
    figures = run_deck(tmp_path, bench_body("pair_pfet.sp"), (CASES / case).read_text())
    assert figures["mismatch_pct"] == pytest.approx(sign * 40.0, rel=1e-3)


def test_bench_without_its_cell_fails(tmp_path):
    print("a bench whose pair is missing must fail")
    with pytest.raises(RuntimeError):
        run_deck(tmp_path, bench_body("pair_nfet.sp"), "")
