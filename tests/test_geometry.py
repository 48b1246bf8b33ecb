"""Geometry checker"""

import itertools
import math
import subprocess
import sys

import klayout.db as db
import pytest

from layout_cases import CASES, build
from visal import tech
from visal.check import geometry
from visal.check.geometry import MISMATCH, MISSING_DUMMY, OPEN_RING, Group, Unit
from visal.check.netlist import InputError, read_netlist


@pytest.fixture
def case(tmp_path):
    """case(name): the report of a drawn case."""

    def case(name):
        print(f"checking case {name}")
        return geometry.check(*build(name, tmp_path))

    return case


def categories(report):
    return sorted({category for category, _ in report.findings})


def run_command(*args):
    return subprocess.run([sys.executable, "-m", "visal.check.geometry", *map(str, args)],
                          capture_output=True, text=True, timeout=120)


# Centroid offset

def test_pair_offset_matches_the_hand_calculation(case):
    # Gates at a 1.0 um pitch with centres at 0.75 + k um: A's fingers at 1.75 and 2.75 um, B's at 3.75 and
    # 4.75 um, so the centroids lie at 2.25 and 4.25 um and the offset is 2.00 um
    report = case("pair")
    assert report.passed, report.lines()
    [group] = report.groups
    assert group.offset_um == pytest.approx(2.0, abs=1e-3)
    assert report.largest is group


@pytest.mark.parametrize("name, first_offset", [("two_pairs", 2.0), ("two_pairs_swapped", 3.0)])
def test_report_picks_the_largest_offset_in_both_orders(case, name, first_offset):
    report = case(name)
    assert report.passed, report.lines()
    assert [group.offset_um for group in report.groups] == pytest.approx([first_offset, 5.0 - first_offset])
    assert report.largest.offset_um == pytest.approx(3.0)
    assert report.largest.key[2] == (2.0, 1.0)
    assert any("largest centroid offset: 3.000 um" in line for line in report.lines())


def _unit(x, y):
    return Unit("cap", "cap_mim_m3_1", (2.0, 2.0), ("T", "BOT"), db.Box(x - 1000, y - 1000, x + 1000, y + 1000))


@pytest.mark.parametrize("order", list(itertools.permutations(["A", "B", "C"])))
def test_group_offset_is_the_farthest_pair_of_members_in_every_order(order):
    # Centroids at 0, 3 and 8 um along x: the farthest pair is A and C, 8 um apart
    places = {"A": [(-1000, 0), (1000, 0)], "B": [(3000, 0)], "C": [(8000, 0)]}
    group = Group(("cap", "cap_mim_m3_1", (2.0, 2.0), "BOT"))
    for label in order:
        group.members[label] = []
        group.units[label] = [_unit(x, y) for x, y in places[label]]
    offset, pair = geometry._centroid_offset(group, 0.001)
    assert offset == pytest.approx(8.0)
    assert set(pair) == {"A", "C"}


def test_offset_is_not_given_for_a_member_missing_from_the_layout():
    group = Group(("cap", "cap_mim_m3_1", (2.0, 2.0), "BOT"))
    group.members = {"A": [], "B": [], "C": []}
    group.units = {"A": [_unit(0, 0)], "B": [_unit(3000, 0)], "C": []}
    assert geometry._centroid_offset(group, 0.001) == (None, None)


# Rings

@pytest.mark.parametrize("name", ["pair_u_ring", "pair_diffusion_cut", "pair_diffusion_cut_5nm"])
def test_a_ring_open_in_its_diffusion_fails(case, name):
    report = case(name)
    assert categories(report) == [OPEN_RING], report.lines()


def test_a_ring_cut_only_in_metal_passes(case):
    report = case("pair_metal_cut")
    assert report.passed, report.lines()


def test_an_nwell_with_a_closed_tap_loop_inside_passes(case):
    report = case("nwell")
    assert report.passed, report.lines()
    assert report.wells[0][1] == "holds a closed tap loop around its devices"


def test_an_nwell_without_a_closed_loop_fails(case):
    report = case("nwell_open")
    assert categories(report) == [OPEN_RING], report.lines()


def test_an_nwell_inside_a_closed_loop_passes(case):
    report = case("nwell_in_ring")
    assert report.passed, report.lines()
    assert report.wells[0][1] == "inside a closed tap loop"


@pytest.mark.parametrize("name", ["pair_gap_ntap", "pair_gap_ntap_5nm"])
def test_a_ptap_ring_closed_with_ntap_fails(case, name):
    report = case(name)
    assert categories(report) == [OPEN_RING], report.lines()
    assert any("group nfet_01v8" in message for _, message in report.findings)


def test_a_ptap_ring_closed_with_ptap_passes(case):
    report = case("pair_gap_ptap")
    assert report.passed, report.lines()


def test_an_ntap_ring_in_an_nwell_closed_with_ptap_fails(case):
    report = case("nwell_gap_ptap")
    assert categories(report) == [OPEN_RING], report.lines()
    assert report.wells[0][1] == "open"


def test_an_ntap_ring_in_an_nwell_closed_with_ntap_passes(case):
    report = case("nwell_gap_ntap")
    assert report.passed, report.lines()
    assert report.wells[0][1] == "holds a closed tap loop around its devices"


# Dummies

@pytest.mark.parametrize("name, end", [("pair_end_dummy_removed", "left"), ("pair_right_dummy_removed", "right")])
def test_a_dummy_removed_from_a_row_end_fails(case, name, end):
    report = case(name)
    assert categories(report) == [MISSING_DUMMY], report.lines()
    assert any(f"{end} end of the row" in message for _, message in report.findings)


@pytest.mark.parametrize("name, slot", [("mim_edge_dummy_removed", "(4.000, 7.000)"),
                                        ("mim_left_dummy_removed", "(1.000, 4.000)")])
def test_a_dummy_removed_from_an_array_edge_fails(case, name, slot):
    report = case(name)
    assert categories(report) == [MISSING_DUMMY], report.lines()
    assert any(f"edge slot at {slot}" in message for _, message in report.findings)


def test_a_pair_without_dummies_in_layout_and_schematic_passes(case):
    # The schematic holds no dummy, so none is asked for at the row ends; the fingers keep the places of pair
    report = case("pair_no_dummies")
    assert report.passed, report.lines()
    [group] = report.groups
    assert not group.dummies_expected
    assert group.offset_um == pytest.approx(2.0, abs=1e-3)
    assert any("dummies none in the schematic" in line for line in report.lines())


def _renamed(spice, top, folder):
    """A copy of a case's schematic with its subcircuit renamed to top, the layout's top cell."""
    text = spice.read_text()
    name = next(line.split()[1] for line in text.splitlines() if line.startswith(".subckt"))
    copy = folder / f"{top}_{spice.name}"
    copy.write_text(text.replace(f".subckt {name} ", f".subckt {top} "))
    return copy


@pytest.mark.parametrize("drawn, schematic, category", [
    ("pair", "pair_no_dummies", MISMATCH),
    ("pair_no_dummies", "pair", MISSING_DUMMY),
])
def test_dummies_removed_from_one_side_only_fail(tmp_path, drawn, schematic, category):
    print(f"layout {drawn} against schematic {schematic}")
    gds, _ = build(drawn, tmp_path)
    _, spice = build(schematic, tmp_path)
    report = geometry.check(gds, _renamed(spice, drawn, tmp_path))
    assert categories(report) == [category], report.lines()


def test_the_array_case_passes_whole(case):
    report = case("mim")
    assert report.passed, report.lines()
    assert report.groups[0].offset_um == pytest.approx(3.0)


def test_an_l_shaped_array_offset_matches_the_hand_calculation(case):
    # Unit centres 1 um inside 3 um slots: T1 at (10, 4) and (4, 10), T2 at (7, 4) and (4, 7), T3 at (4, 4),
    # so the centroids lie at (7, 7), (5.5, 5.5) and (4, 4) um and T1 to T3 is the farthest pair, 3 * sqrt(2) um
    report = case("mim_l")
    [group] = report.groups
    assert group.offset_um == pytest.approx(3 * math.sqrt(2), abs=1e-3)
    assert group.offset_pair == ("T1", "T3")


@pytest.mark.xfail(strict=True, reason="listed miss: the array's edge is taken as the edge of its bounding "
                   "rectangle, so the empty top right corner of an L-shaped array is reported as three edge slots "
                   "without a dummy, though every active unit has a unit in all eight slots around it")
def test_miss_an_l_shaped_array_with_dummies_around_every_active_unit(case):
    report = case("mim_l")
    assert report.passed, report.lines()


@pytest.mark.xfail(strict=True, reason="listed miss: the array's edge is taken as the edge of its bounding "
                   "rectangle, so a dummy removed from the inner edge of an L-shaped array is found only by the "
                   "dummy count, and the empty slot beside an active unit is not named")
def test_miss_a_dummy_removed_from_the_inner_edge_of_an_l_shaped_array(case):
    report = case("mim_l_inner_dummy_removed")
    assert categories(report) == [MISSING_DUMMY], report.lines()
    assert any("(7.000, 10.000)" in message for _, message in report.findings), report.lines()


def test_a_group_without_dummies_beside_a_dummied_group_of_its_size_passes(case):
    # Only dummies tied to a group's own common nets count as that group's, so the second pair expects none
    report = case("shared_size")
    assert report.passed, report.lines()
    assert [group.dummies_expected for group in report.groups] == [True, False]


@pytest.mark.xfail(strict=True, reason="listed miss: elements of one model and size on one source and bulk form "
                   "one group, so two pairs of one size on a shared source, each in its own ring, are judged as "
                   "one group that no single ring encloses")
def test_miss_two_groups_of_one_size_on_a_shared_source_in_separate_rings(case):
    report = case("miss_split_group")
    assert report.passed, report.lines()


# MiM units that are not square

@pytest.mark.parametrize("name, shown", [("mim_oblong", "w=7 l=4"), ("mim_oblong_swapped", "w=4 l=7"),
                                         ("mim_oblong_mixed", "w=7 l=4 or w=4 l=7")])
def test_a_mim_unit_is_printed_with_w_and_l_in_the_netlists_order(case, name, shown):
    # Units of 7 um along x and 4 um along y match the schematic whichever side it calls w, and the group is
    # printed as the schematic writes it. Their centres lie at 3.5 and 11.5 um, 8 um apart.
    report = case(name)
    assert report.passed, report.lines()
    [group] = report.groups
    assert group.label == f"cap_mim_m3_1 {shown} bottom BOT"
    assert group.offset_um == pytest.approx(8.0, abs=1e-3)
    assert f"  group cap_mim_m3_1 {shown} bottom BOT: units T1 1, T2 1; dummies none in the schematic" in report.lines()


def test_a_mim_unit_missing_from_the_schematic_is_printed_with_its_sides_along_x_and_y(tmp_path):
    # A unit found only in the layout is printed with its side along x first, the side Magic's generator draws as w
    gds, spice = build("mim_oblong_swapped", tmp_path)
    short = tmp_path / "mim_oblong_short.spice"
    short.write_text("".join(line for line in spice.read_text().splitlines(True) if not line.startswith("XC2")))
    report = geometry.check(gds, short)
    assert categories(report) == [MISMATCH], report.lines()
    assert any("(11.500, 2.000) (cap_mim_m3_1 7 4 T2 BOT)" in message for _, message in report.findings), report.lines()


def test_a_mim_unit_missing_from_the_layout_is_printed_as_the_schematic_writes_it(tmp_path):
    gds, spice = build("mim_oblong_swapped", tmp_path)
    longer = tmp_path / "mim_oblong_long.spice"
    longer.write_text(spice.read_text().replace("XC2 T2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=7\n",
                                                "XC2 T2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=7\n"
                                                "XC3 T2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=7\n"))
    report = geometry.check(gds, longer)
    assert categories(report) == [MISMATCH], report.lines()
    assert any("the schematic holds 2 units like XC2 (cap_mim_m3_1 4 7 T2 BOT), the layout 1" in message
               for _, message in report.findings), report.lines()


# Layout against schematic

def test_a_unit_missing_from_the_schematic_is_a_mismatch(case, tmp_path):
    gds, spice = build("pair", tmp_path)
    short = tmp_path / "pair_short.spice"
    short.write_text("".join(line for line in spice.read_text().splitlines(True) if not line.startswith("XB2")))
    report = geometry.check(gds, short)
    assert MISMATCH in categories(report), report.lines()


# Inputs that cannot be read

def test_the_command_exits_one_on_a_finding_and_zero_on_a_pass(tmp_path):
    gds, spice = build("pair_u_ring", tmp_path)
    result = run_command(gds, spice)
    assert result.returncode == 1
    assert "open ring" in result.stdout
    gds, spice = build("pair", tmp_path)
    assert run_command(gds, spice).returncode == 0


def _truncated(path):
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


@pytest.mark.parametrize("what, inputs, words", [
    ("missing layout", lambda gds, spice, folder: (folder / "absent.gds", spice), "no such file"),
    ("missing schematic", lambda gds, spice, folder: (gds, folder / "absent.spice"), "no such file"),
    ("truncated layout", lambda gds, spice, folder: (_truncated(gds), spice), "not a readable layout"),
    ("garbled schematic", lambda gds, spice, folder: (gds, CASES / "garbled.spice"), "has no .ends"),
])
def test_an_input_that_cannot_be_read_fails(tmp_path, what, inputs, words):
    print(f"input: {what}")
    gds, spice = build("pair", tmp_path)
    result = run_command(*inputs(gds, spice, tmp_path))
    assert result.returncode == 2
    assert words in result.stdout
    assert "FAIL, unreadable input" in result.stdout


@pytest.mark.parametrize("name, words", [
    ("pair_gap_bare_tap", "the tap at (3.000, 3.200; 3.200, 3.500) lies under neither psdm nor nsdm"),
    ("pair_gap_bare_tap_5nm", "the tap at (3.000, 3.200; 3.005, 3.500) lies under neither psdm nor nsdm"),
    ("pair_gap_both_implants", "the tap at (3.000, 3.200; 3.200, 3.500) lies under both psdm and nsdm"),
])
def test_tap_of_neither_type_or_of_both_cannot_be_read(tmp_path, name, words):
    print(f"case {name}")
    result = run_command(*build(name, tmp_path))
    assert result.returncode == 2, result.stdout
    assert words in result.stdout
    assert "FAIL, unreadable input" in result.stdout


def test_tap_of_two_rings_without_implant_names_the_first_ring(tmp_path):
    gds, spice = build("miss_split_group", tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(*tech.LAYERS["psdm"])).clear()
    layout.write(str(gds))
    with pytest.raises(InputError, match=r"the tap at \(-1.500, -1.500; 6.000, 3.500\), one of 2 pieces, lies under "
                       "neither psdm nor nsdm"):
        geometry.check(gds, spice)


def test_a_schematic_without_the_top_cell_fails(tmp_path):
    gds, _ = build("pair", tmp_path)
    with pytest.raises(InputError, match="holds no .subckt pair"):
        geometry.check(gds, CASES / "mim.spice")


@pytest.mark.parametrize("line, words", [
    ("XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2", "repeat the instance"),
    ("XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2", "repeat the instance"),
    ("XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=2", "no l="),
    ("XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=zero", "is not a plain number"),
    ("XA1 DA GA S sky130_fd_pr__nfet_01v8 w=2 l=0.5", "has 3 terminals"),
    ("XA1 DA GA S B sky130_fd_pr__nokit_device w=2 l=0.5", "does not read"),
    ("M1 DA GA S B nmos w=2 l=0.5", "is not read"),
])
def test_a_netlist_line_the_checker_cannot_read_fails(tmp_path, line, words):
    path = tmp_path / "one.spice"
    path.write_text(f".subckt one DA GA S B\n{line}\n.ends\n")
    with pytest.raises(InputError, match=words):
        read_netlist(path, "one")


def test_a_configuration_without_cells_fails(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('[library]\ncells = []\nlayout = "x/{cell}.gds"\nschematic = "x/{cell}.spice"\n')
    result = run_command("--config", config)
    assert result.returncode == 2
    assert "lists no cells" in result.stdout


def test_a_configuration_naming_an_undrawn_cell_fails(tmp_path):
    config = tmp_path / "one.toml"
    config.write_text(f'[library]\ncells = ["absent"]\nlayout = "{tmp_path}/{{cell}}.gds"\n'
                      f'schematic = "{tmp_path}/{{cell}}.spice"\n')
    result = run_command("--config", config)
    assert result.returncode == 2
    assert "0 of 1 cells pass" in result.stdout


# Primitives

def test_mim_offsets_agree_with_the_generator_notes(draw_cell):
    # The generator notes each group's centroid as an offset from the array's centre; the checker measures
    # the same centroids from the layout, so its farthest pair must agree
    drawn = draw_cell("mim_w3_l3_g1x1x2x4x8_d1")
    report = geometry.check(drawn.paths["gds"], drawn.paths["spice"])
    assert report.passed, report.lines()
    noted = drawn.cell.notes["centroid_offset_um"]
    farthest = max(math.dist(noted[first], noted[second]) for first, second in itertools.combinations(noted, 2))
    assert report.groups[0].offset_um == pytest.approx(farthest, abs=1e-3)
    assert farthest > 1.0


def test_common_centroid_pair_has_no_offset(draw_cell):
    drawn = draw_cell("ccpair_nfet_01v8_lvt_w1p12_l0p26_u2_r2")
    report = geometry.check(drawn.paths["gds"], drawn.paths["spice"])
    assert report.passed, report.lines()
    assert report.largest.offset_um == pytest.approx(0.0, abs=1e-3)
