"""Block netlists from their xschem schematics"""

import re
from pathlib import Path

import pytest

from visal.check.netlist import read_subcircuits
from visal.schematic import SchematicError, main, netlist

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "design" / "buffer" / "buffer.sch"
SYMBOL = ROOT / "design" / "buffer" / "buffer.sym"
CASES = ROOT / "tests" / "cases" / "schematic"
SIZES = CASES / "trial_sizes.toml"
V3 = CASES / "buffer_v3.spice"
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "PD"]


def devices(path):
    """Ports of .subckt buffer and its devices: name -> (nets, model, sizes, m)."""
    cell = read_subcircuits(Path(path).read_text())["buffer"]
    found = {}
    for _, words in cell.lines:
        positional = [word for word in words if "=" not in word]
        params = {key.lower(): float(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
        model = positional[-1]
        keys = ("w", "l", "nf") if "fet" in model else ("l",) if "res_" in model else ("w", "l")
        found[positional[0]] = (tuple(positional[1:-1]), positional[-1], tuple(params[key] for key in keys),
                                params.get("m", 1.0))
    return cell.ports, found


def sizes_without(name, folder):
    """The trial sizes with the table of one instance left out."""
    tables = SIZES.read_text().split("\n[")
    kept = [table for table in tables if not table.startswith(f"{name}]")]
    assert len(kept) == len(tables) - 1
    path = folder / f"without_{name}.toml"
    path.write_text("\n[".join(kept))
    return path


def sizes_with_extra(folder):
    """The trial sizes and one instance that the schematic does not hold."""
    path = folder / "extra.toml"
    path.write_text(SIZES.read_text() + '[MN9]\nmodel = "nfet_01v8"\nw = 1.0\nl = 1.0\nnf = 1\n')
    return path


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    output = tmp_path_factory.mktemp("schematic") / "buffer.spice"
    count = netlist(SCHEMATIC, SIZES, output)
    print(f"{output}: {count} devices", flush=True)
    return output


def test_every_v2_device_is_drawn(written):
    _, v3 = devices(V3)
    _, drawn = devices(written)
    print(f"{len(drawn)} drawn, {len(v3)} in the v3 netlist", flush=True)
    assert sorted(drawn) == sorted(v3)
    for name, (nets, model, size, multiplier) in v3.items():
        assert drawn[name][0] == nets, name
        assert drawn[name][2:] == (size, multiplier), name
        assert drawn[name][1] == model, name


def test_ports_in_the_symbol_order(written):
    ports, _ = devices(written)
    pins = re.findall(r"^B 5 .*\{name=(\w+)", SYMBOL.read_text(), re.MULTILINE)
    print("ports:", " ".join(ports), flush=True)
    assert ports == PORTS
    assert pins == PORTS


def test_device_lines_hold_plain_numbers(written):
    lines = [line for line in written.read_text().splitlines() if line.startswith("X")]
    assert len(lines) == 72
    for line in lines:
        assert not re.search(r"[{}@?]|tcleval", line), line
        assert " m=1" in line, line


def test_sizes_follow_the_sizes_file(tmp_path):
    doubled = tmp_path / "doubled.toml"
    doubled.write_text(re.sub(r"^w = (\S+)", lambda match: f"w = {2 * float(match.group(1))}",
                              SIZES.read_text(), flags=re.MULTILINE))
    output = tmp_path / "buffer.spice"
    netlist(SCHEMATIC, doubled, output)
    _, v3 = devices(V3)
    _, drawn = devices(output)
    widened = [name for name, (_, model, _, _) in v3.items() if "res_" not in model]
    for name in widened:
        size = v3[name][2]
        assert drawn[name][2] == (2 * size[0],) + size[1:], name
    print(f"every W of {len(widened)} devices doubled with the sizes file", flush=True)


# Schematic and sizes file of each refused case, made in a folder, and the words of its message
REFUSED = {
    "missing sizes file": (lambda folder: SCHEMATIC, lambda folder: folder / "absent.toml", "no such sizes file"),
    "garbled sizes file": (lambda folder: SCHEMATIC, lambda folder: CASES / "garbled.toml", "garbled.toml: Expected"),
    "instance with no entry": (lambda folder: SCHEMATIC, lambda folder: sizes_without("MPAB1", folder),
                               "has no entry for MPAB1"),
    "entry with no instance": (lambda folder: SCHEMATIC, sizes_with_extra, "no instance in .*: MN9"),
    "missing schematic": (lambda folder: folder / "absent.sch", lambda folder: SIZES, "no such schematic"),
    "size typed as an expression": (lambda folder: CASES / "expression.sch", lambda folder: CASES / "expression.toml",
                                    r"W=2\*wunit .* not a plain number"),
}


def test_design_sizes_fit_the_schematic(tmp_path):
    count = netlist(SCHEMATIC, ROOT / "design" / "buffer" / "sizes.toml", tmp_path / "buffer.spice")
    print(f"design/buffer/sizes.toml sizes all {count} devices", flush=True)


@pytest.mark.parametrize("case", REFUSED)
def test_refused(case, tmp_path):
    schematic, sizes, words = REFUSED[case]
    output = tmp_path / "out.spice"
    with pytest.raises(SchematicError) as error:
        netlist(schematic(tmp_path), sizes(tmp_path), output)
    print(f"{case}: {error.value}", flush=True)
    assert re.search(words, str(error.value))
    assert not output.exists()


def test_missing_xschem_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SchematicError, match="xschem is not on PATH"):
        netlist(SCHEMATIC, SIZES, tmp_path / "out.spice")


def test_command_line_fails_with_one_line(tmp_path, capsys):
    assert main([str(SCHEMATIC), str(sizes_with_extra(tmp_path)), str(tmp_path / "out.spice")]) == 1
    message = capsys.readouterr().err
    print(message, end="")
    assert message.startswith("visal.schematic: ") and message.count("\n") == 1


VTOI = ROOT / "design" / "vtoi" / "vtoi.sch"
VTOI_CELLS = {"buffer": ROOT / "design" / "buffer" / "sizes.toml",
              "copyamp": ROOT / "design" / "copyamp" / "sizes.toml"}


def test_converter_netlists_with_its_cells(tmp_path):
    count = netlist(VTOI, ROOT / "design" / "vtoi" / "sizes.toml", tmp_path / "vtoi.spice", VTOI_CELLS)
    print(f"vtoi with the buffer and the copy amplifier: {count} devices", flush=True)
    cells = read_subcircuits((tmp_path / "vtoi.spice").read_text())
    assert sorted(cells) == ["buffer", "copyamp", "vtoi"]
    assert count == len(cells["buffer"].lines) + len(cells["copyamp"].lines) + len(cells["vtoi"].lines) - 2


def test_cell_without_its_sizes_is_refused(tmp_path):
    print("vtoi netlisted without the copy amplifier's sizes file is refused", flush=True)
    with pytest.raises(SchematicError, match="copyamp, for which no sizes file"):
        netlist(VTOI, ROOT / "design" / "vtoi" / "sizes.toml", tmp_path / "vtoi.spice",
                {"buffer": VTOI_CELLS["buffer"]})
    assert not (tmp_path / "vtoi.spice").exists()


def test_symbol_that_xschem_cannot_find_is_refused(tmp_path):
    print("a copy of vtoi.sch outside design/ finds no buffer or copyamp symbol and is refused", flush=True)
    folder = tmp_path / "elsewhere" / "vtoi"
    folder.mkdir(parents=True)
    (folder / "vtoi.sch").write_text(VTOI.read_text())
    with pytest.raises(SchematicError, match="found no symbol"):
        netlist(folder / "vtoi.sch", ROOT / "design" / "vtoi" / "sizes.toml", tmp_path / "vtoi.spice", VTOI_CELLS)
