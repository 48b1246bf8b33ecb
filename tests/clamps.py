"""Nets that a bench must clamp"""

import re

# Kit devices and the terminals through which they carry current at DC
RESISTOR = re.compile(r"sky130_fd_pr__res_")
CAPACITOR = re.compile(r"sky130_fd_pr__cap_")
MOS = re.compile(r"sky130_fd_pr__[np]fet_")


def floating_nets(cell, subcircuits, prefix="xdut."):
    """Inner nets reached at DC only through resistors, as hierarchical names (xdut.nc3).

    A resistor's body, a capacitor's plates and a MOS gate carry no current at DC, so a net that touches
    only those and resistor ends can settle at the resistor's false solution. An instance of the
    project's own cells counts as a path, except that its own inner nets are followed.
    """
    touches = {}
    names = []
    for _, words in cell.lines:
        positional = [word for word in words if "=" not in word]
        name, nets, model = positional[0], positional[1:-1], positional[-1]
        if model in subcircuits:
            names += floating_nets(subcircuits[model], subcircuits, f"{prefix}{name.lower()}.")
            kinds = ["path"] * len(nets)
        elif RESISTOR.match(model):
            kinds = ["resistor", "resistor", "none"]
        elif CAPACITOR.match(model):
            kinds = ["none"] * len(nets)
        elif MOS.match(model):
            kinds = ["path", "none", "path", "path"]
        else:
            kinds = ["path"] * len(nets)
        for net, kind in zip(nets, kinds):
            touches.setdefault(net, set()).add(kind)
    ports = set(cell.ports)
    names += [prefix + net.lower() for net, kinds in touches.items()
              if net not in ports and "resistor" in kinds and "path" not in kinds]
    return names
