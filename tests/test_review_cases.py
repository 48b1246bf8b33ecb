"""Review-case decks"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import review_cases  # noqa: E402
from review_cases import RunError, figures, run  # noqa: E402

CASES = Path(__file__).parent / "cases"
MODEL = "sky130_fd_pr__pfet_01v8_lvt"


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    """The review decks with each PMOS replaced by the stand-in and no kit models."""
    folder = tmp_path_factory.mktemp("review")
    for source in (ROOT / "benches" / "review").iterdir():
        lines = [line for line in source.read_text().splitlines() if not line.lower().startswith(".lib")]
        text = "\n".join(lines).replace(MODEL, "stand_in_pfet")
        if source.suffix == ".sp":
            title, rest = text.split("\n", 1)
            text = f"{title}\n.include stand_in_pfet.sp\n{rest}"
        (folder / source.name).write_text(text + "\n")
    shutil.copy(CASES / "stand_in_pfet.sp", folder)
    return folder


# With I = k W/L VSG^2 VSD, the current moves 1/VSD per volt: 5 %/mV at 20 mV
@pytest.mark.parametrize("deck", ["triode_copy_ss_cold.sp", "triode_copy_ff_hot.sp"])
def test_triode_copy_against_hand_calculation(stand_in, deck):
    print(f"running {deck} on the stand-in", flush=True)
    found = run(stand_in / deck)
    assert found["copy_pct_per_mv_w2"] == pytest.approx(5.0, rel=1e-3)
    assert found["copy_pct_per_mv_w10"] == pytest.approx(5.0, rel=1e-3)
    assert found["id_w2_ua"] == pytest.approx(0.8, rel=1e-3)
    assert found["id_w10_ua"] == pytest.approx(0.8, rel=1e-3)
    # VSG = sqrt(I / (k W/L VSD)) = sqrt(0.8u / (3e-5 * W * 0.02))
    assert found["vsg_w2_v"] == pytest.approx(0.8165, rel=1e-3)
    assert found["vsg_w10_v"] == pytest.approx(0.3651, rel=1e-3)


# Set at VSD = 1.6 V and read at 1.2 and 0.8 V: 1.6/1.2 - 1 and 1.6/0.8 - 1, positive where the copy reads low
def test_copy_vds_against_hand_calculation(stand_in):
    print("running copy_vds_tt.sp on the stand-in", flush=True)
    found = run(stand_in / "copy_vds_tt.sp")
    assert found["id_l1_ua"] == pytest.approx(0.1, rel=2e-3)
    for length in ("l1", "l2", "l4"):
        assert found[f"copy_err_pct_{length}_vsd1p2"] == pytest.approx(100 / 3, rel=1e-3)
        assert found[f"copy_err_pct_{length}_vsd0p8"] == pytest.approx(100, rel=1e-3)


def test_figures_are_read_and_other_lines_ignored():
    text = "gate                =  1.45e+00\nid_ua = 0.1\nnote: done\nerr_pct = -2.5e-1\n"
    assert figures(text) == {"id_ua": 0.1, "err_pct": -0.25}


@pytest.mark.parametrize("text, words", [
    pytest.param("id_ua = \n", "no number", id="empty-value"),
    pytest.param("id_ua = 0.1\nerr_pct = nan\n", "no number", id="nan"),
    pytest.param("id_ua = 0.1\nError: &vsg: no such variable.\n", "ngspice reported", id="error-line"),
    pytest.param("gate                =  1.45e+00\n", "no figure", id="no-figure"),
    pytest.param("", "no figure", id="empty"),
])
def test_garbled_output_fails(text, words):
    with pytest.raises(RunError, match=words):
        figures(text)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(RunError, match="no such deck"):
        run(tmp_path / "absent.sp")


def test_deck_with_an_unknown_device_fails(tmp_path):
    deck = tmp_path / "unknown.sp"
    deck.write_text("* unknown device\nvd d 0 1\nxm d d 0 0 nokit_pfet w=1 l=1\n"
                    ".control\nop\nlet id = -i(vd)\necho \"id_a = $&id\"\n.endc\n.end\n")
    with pytest.raises(RunError):
        run(deck)


def test_folder_without_decks_fails(tmp_path, capsys):
    assert review_cases.main([str(tmp_path)]) == 1
    assert "no deck" in capsys.readouterr().err
