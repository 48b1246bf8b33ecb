"""Shared fixtures"""

import os
from types import SimpleNamespace

import pytest

from visal import magic
from visal.primitives.device import device_cell
from visal.primitives.pair import interdigitated_pair


@pytest.fixture(scope="session", autouse=True)
def build(tmp_path_factory):
    """Point VISAL_BUILD at a session folder, so that no test touches the repository's build/."""
    folder = tmp_path_factory.mktemp("build")
    previous = os.environ.get("VISAL_BUILD")
    os.environ["VISAL_BUILD"] = str(folder)
    yield folder
    if previous is None:
        del os.environ["VISAL_BUILD"]
    else:
        os.environ["VISAL_BUILD"] = previous


@pytest.fixture(scope="session")
def draw(build):
    """draw(name, **params): a device cell drawn and written once a session.

    Gives the cell, its written paths and Magic's generated device (with the extracted elements).
    """
    made = {}

    def draw(name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in made:
            cell = device_cell(name, **params)
            made[key] = SimpleNamespace(cell=cell, paths=cell.write(), generated=magic.device(name, **params))
        return made[key]

    return draw


@pytest.fixture(scope="session")
def draw_pair(build):
    """draw_pair(device, w, l, fingers): an interdigitated pair drawn and written once a session."""
    made = {}

    def draw_pair(device, w, l, fingers):
        key = (device, w, l, fingers)
        if key not in made:
            cell = interdigitated_pair(device, w, l, fingers)
            made[key] = SimpleNamespace(cell=cell, paths=cell.write())
        return made[key]

    return draw_pair


@pytest.fixture(scope="session")
def draw_cell(build):
    """draw_cell(name): a cell of the catalog drawn and written once a session, with its layout read back."""
    from gds import read

    from visal import catalog

    made = {}

    def draw_cell(name):
        if name not in made:
            cell = catalog.build(name)
            paths = cell.write()
            layout, top = read(paths["gds"])
            made[name] = SimpleNamespace(cell=cell, paths=paths, layout=layout, top=top,
                                         elements=magic.parse_spice(paths["spice"].read_text()))
        return made[name]

    return draw_cell


@pytest.fixture
def refused(build):
    """refused(draw, word): draw() stops with a DrawError that names word, and nothing new is cached."""
    import re

    from visal.tech import DrawError

    def refused(draw, word):
        before = set((build / "devices").rglob("*"))
        with pytest.raises(DrawError) as error:
            draw()
        print(error.value, flush=True)
        assert re.search(rf"\b{word}\b", str(error.value)), str(error.value)
        assert set((build / "devices").rglob("*")) == before

    return refused
