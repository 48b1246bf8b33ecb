"""Cell pins"""

import klayout.db as db
import pytest

from visal.cell import Cell
from visal.tech import DrawError


def test_pin_on_its_metal_is_labelled():
    cell = Cell("probe")
    cell.add("met1", db.Box(0, 0, 1000, 300))
    cell.pin("A", "met1", db.Box(0, 0, 1000, 300))
    assert cell.ports == ["A"]
    assert cell.pin_list()["pins"][0]["box"] == [0.0, 0.0, 1.0, 0.3]


def test_pin_with_no_metal_under_it_is_refused():
    cell = Cell("probe")
    cell.add("met1", db.Box(0, 0, 1000, 300))
    with pytest.raises(DrawError, match="no met2 under it"):
        cell.pin("A", "met2", db.Box(0, 0, 1000, 300))


def test_pin_beside_its_metal_is_refused():
    cell = Cell("probe")
    cell.add("met1", db.Box(0, 0, 1000, 300))
    with pytest.raises(DrawError, match="no met1 under it"):
        cell.pin("A", "met1", db.Box(2000, 0, 3000, 300))


def test_pin_on_a_layer_without_labels_is_refused():
    cell = Cell("probe")
    cell.add("poly", db.Box(0, 0, 1000, 300))
    with pytest.raises(DrawError, match="carries no labels"):
        cell.pin("A", "poly", db.Box(0, 0, 1000, 300))
