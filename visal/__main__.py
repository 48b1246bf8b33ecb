"""Command line: build the cells a sign-off configuration lists"""

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

from . import catalog, config
from .tech import DrawError


def build_one(name):
    """Draw and write one cell: (name, GDS path, seconds)."""
    start = time.monotonic()
    paths = catalog.build(name).write()
    return name, paths["gds"], time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m visal")
    parser.add_argument("config", help="a sign-off configuration whose cells are built")
    parser.add_argument("--jobs", type=int, default=1, help="cells drawn at once, one process each")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise DrawError(f"--jobs {args.jobs}: at least one job is needed")
        _, cells = config.read(args.config)
        if args.jobs == 1:
            built = (build_one(name) for name in cells)
            _report(built, len(cells))
        else:
            with ProcessPoolExecutor(args.jobs) as pool:
                futures = [pool.submit(build_one, name) for name in cells]
                _report((future.result() for future in as_completed(futures)), len(cells))
    except (DrawError, config.ConfigError, OSError) as error:
        print(f"visal: {error}", file=sys.stderr)
        return 1
    return 0


def _report(built, count):
    for number, (name, gds, seconds) in enumerate(built, 1):
        print(f"[{number}/{count}] {name}: {gds} in {seconds:.1f} s", flush=True)

if __name__ == "__main__":
    sys.exit(main())
