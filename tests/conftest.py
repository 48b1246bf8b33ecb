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
