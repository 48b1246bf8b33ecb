"""Command line: build the cells a sign-off configuration lists"""

import argparse
import sys
import time
import tomllib

from . import catalog
from .tech import DrawError


def listed_cells(config):
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DrawError(f"{config}: {error}") from None
    names = list(data.get("library", {}).get("cells", []))
    names += [entry["name"] for entry in data.get("cell", []) if "name" in entry]
    cells = list(dict.fromkeys(names))
    if not cells:
        raise DrawError(f"{config} lists no cells")
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m visal")
    parser.add_argument("config", help="a sign-off configuration whose cells are built")
    args = parser.parse_args(argv)
    try:
        cells = listed_cells(args.config)
        for number, name in enumerate(cells, 1):
            start = time.monotonic()
            paths = catalog.build(name).write()
            print(f"[{number}/{len(cells)}] {name}: {paths['gds']} in {time.monotonic() - start:.1f} s", flush=True)
    except (DrawError, OSError) as error:
        print(f"visal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
