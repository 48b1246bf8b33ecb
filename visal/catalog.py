"""Cells by name"""

from .primitives import centroid, device, guard, mim, mirror, pair, pnp, resistor, ring, row
from .tech import DrawError

# Each module names its cells in NAMES: (compiled pattern, builder taking the match)
MODULES = (device, pair, centroid, mirror, mim, resistor, pnp, ring, row)


def _guarded(match):
    """A guard ring around the cell that the rest of the name describes, built here first."""
    return guard.guarded(match["well"], build(match["inner"]))


def build(name):
    """Draw the cell that a name describes, such as dev_nfet_01v8_w1_l0p15_nf1 or pair_pfet_01v8_lvt_w4_l1_f4."""
    entries = [entry for module in MODULES for entry in module.NAMES] + [(guard.PATTERN, _guarded)]
    for pattern, builder in entries:
        match = pattern.fullmatch(name)
        if not match:
            continue
        cell = builder(match)
        if cell.name != name:
            raise DrawError(f"cell name {name} is not written the library's way: {cell.name}")
        return cell
    raise DrawError(f"cell name {name} names no primitive the library draws")
