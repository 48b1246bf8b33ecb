"""Command line"""

from pathlib import Path

import pytest

from visal.__main__ import main

CASES = Path(__file__).parent / "cases"


def test_missing_file_fails_with_a_message(tmp_path, capsys):
    missing = tmp_path / "absent.toml"
    assert main([str(missing)]) == 1
    assert "absent.toml" in capsys.readouterr().err


def test_garbled_toml_fails_with_a_message(capsys):
    assert main([str(CASES / "garbled.toml")]) == 1
    assert capsys.readouterr().err.startswith("visal: ")


def test_toml_without_cells_fails_with_a_message(capsys):
    assert main([str(CASES / "no_cells.toml")]) == 1
    assert "lists no cells" in capsys.readouterr().err


def test_one_cell_is_built_and_written_three_ways(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("VISAL_BUILD", str(tmp_path))
    assert main([str(CASES / "one_cell.toml")]) == 0
    assert "dev_res_xhigh_po_0p69_l2p5" in capsys.readouterr().out
    for path in ("gds/dev_res_xhigh_po_0p69_l2p5.gds", "spice/dev_res_xhigh_po_0p69_l2p5.spice",
                 "pins/dev_res_xhigh_po_0p69_l2p5.json"):
        assert (tmp_path / path).stat().st_size > 0, path


@pytest.mark.parametrize("config", [
    "library_and_cell_table.toml",
    "two_cell_tables.toml",
    "library_twice.toml",
])
def test_each_listed_cell_is_built_once(capsys, config):
    assert main([str(CASES / config)]) == 0
    built = capsys.readouterr().out.splitlines()
    assert len(built) == 1, built


def test_cells_are_drawn_in_parallel_jobs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("VISAL_BUILD", str(tmp_path))
    assert main([str(CASES / "three_cells.toml"), "--jobs", "2"]) == 0
    built = capsys.readouterr().out.splitlines()
    assert sorted(line.split()[1] for line in built) == sorted(
        ["dev_res_xhigh_po_0p69_l2p5:", "dev_res_xhigh_po_0p69_l3:", "dev_cap_mim_m3_1_w2_l2:"])
    for name in ("dev_res_xhigh_po_0p69_l2p5", "dev_res_xhigh_po_0p69_l3", "dev_cap_mim_m3_1_w2_l2"):
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0, name


@pytest.mark.parametrize("jobs", ["1", "2"])
def test_a_refused_cell_fails_the_run_in_either_mode(tmp_path, monkeypatch, capsys, jobs):
    monkeypatch.setenv("VISAL_BUILD", str(tmp_path))
    assert main([str(CASES / "two_cells_one_refused.toml"), "--jobs", jobs]) == 1
    assert "0.51" in capsys.readouterr().err


def test_zero_jobs_fail(capsys):
    assert main([str(CASES / "one_cell.toml"), "--jobs", "0"]) == 1
    assert "--jobs" in capsys.readouterr().err
