"""gm/ID tables from ngspice sweeps"""

import argparse
import os
import pickle
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from ..magic import build_dir
from ..tech import DrawError, kit_file

# Devices and the polarity of their terminal voltages
DEVICES = {
    "nfet_01v8": 1,
    "nfet_01v8_lvt": 1,
    "pfet_01v8": -1,
    "pfet_01v8_lvt": -1,
}

# Process and temperature of each table; the headroom check reads the last three
CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ff_hot": ("ff", 125),
    "fs_hot": ("fs", 125),
}

# Sweep grid: magnitudes in V and um
LENGTHS = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 16.0, 20.0)
SOURCE_BULK = (0.0, 0.2, 0.4, 0.6, 0.9, 1.2, 1.5)
STEP = 0.025
TOP = 1.8
WIDTH = 5.0

# Device parameters read at each point, and their names in the table
QUANTITIES = {"id": "ID", "gm": "GM", "gds": "GDS", "gmbs": "GMB", "cgg": "CGG", "vth": "VT"}


class TableError(RuntimeError):
    """A sweep that did not run or a table that cannot be read."""


def models():
    try:
        return kit_file("libs.tech", "combined", "sky130.lib.spice")
    except DrawError as error:
        raise TableError(str(error)) from None


def table_path(device, corner, folder=None):
    return Path(folder or build_dir() / "lut") / f"{device}_{corner}.pkl"


def grid():
    """VGS and VDS points of the sweep, in V."""
    count = int(round(TOP / STEP)) + 1
    return np.round(np.arange(count) * STEP, 6)


def instance(device, length, vsb):
    return f"xl{LENGTHS.index(length)}b{SOURCE_BULK.index(vsb)}"


def probe(device, length, vsb, quantity):
    return f"@m.{instance(device, length, vsb)}.msky130_fd_pr__{device}[{quantity}]"


def deck(device, corner, output):
    """An ngspice deck that sweeps VGS and VDS over every length and source-bulk voltage."""
    process, temp = CORNERS[corner]
    sign = DEVICES[device]
    lines = [
        f"* gm/ID sweep of {device} at {corner}",
        f'.lib "{models()}" {process}',
        f".temp {temp}",
        ".option gmin=1e-15 abstol=1e-15",
        "vgs g 0 0",
        "vds d 0 0",
    ]
    for vsb in SOURCE_BULK:
        lines.append(f"vb{SOURCE_BULK.index(vsb)} b{SOURCE_BULK.index(vsb)} 0 {-sign * vsb}")
    for length in LENGTHS:
        for vsb in SOURCE_BULK:
            name = instance(device, length, vsb)
            lines.append(f"{name} d g 0 b{SOURCE_BULK.index(vsb)} sky130_fd_pr__{device} w={WIDTH} l={length} nf=1")
    probes = [probe(device, length, vsb, q) for length in LENGTHS for vsb in SOURCE_BULK for q in QUANTITIES]
    lines.append(".save " + " ".join(probes))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"dc vgs 0 {sign * TOP} {sign * STEP} vds 0 {sign * TOP} {sign * STEP}",
        f"wrdata {output} " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(text, device, points):
    """Columns of wrdata output, shaped (L, VGS, VDS, VSB) for each quantity."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    columns = 1 + len(LENGTHS) * len(SOURCE_BULK) * len(QUANTITIES)
    if len(rows) != points * points:
        raise TableError(f"{device}: {len(rows)} sweep points where {points * points} were expected")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise TableError(f"{device}: unreadable sweep output ({error})") from None
    if data.shape[1] != columns:
        raise TableError(f"{device}: {data.shape[1]} columns where {columns} were expected")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{device}: the sweep output holds a value that is not a number")
    tables = {}
    shape = (len(LENGTHS), len(SOURCE_BULK), len(QUANTITIES))
    block = data[:, 1:].reshape(points, points, *shape)
    # Sweep order: VGS inner, VDS outer, so rows run (VDS, VGS)
    for index, name in enumerate(QUANTITIES.values()):
        values = np.abs(block[:, :, :, :, index])
        tables[name] = np.transpose(values, (2, 1, 0, 3)).copy()
    return tables


def sweep(device, corner, folder=None):
    """Run one device at one corner and write its table in pygmid's format: (path, seconds)."""
    if device not in DEVICES:
        raise TableError(f"unknown device {device}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner}")
    start = time.monotonic()
    points = len(grid())
    with tempfile.TemporaryDirectory(prefix="lut_") as work:
        work = Path(work)
        output = work / "sweep.txt"
        (work / "sweep.sp").write_text(deck(device, corner, output))
        done = subprocess.run(
            ["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True,
            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=1800,
        )
        log = done.stdout + done.stderr
        if done.returncode != 0 or not output.is_file() or "error" in log.lower():
            raise TableError(f"ngspice failed on {device} at {corner}:\n{log[-800:]}")
        tables = parse(output.read_text(), device, points)
    process, temp = CORNERS[corner]
    vgs = grid()
    tables.update({
        "INFO": f"generated by python -m visal.gmid.sweep: sky130A {device}, W = {WIDTH} um, nf = 1, "
                f"magnitudes of every voltage and current",
        "CORNER": process.upper(),
        "TEMP": temp + 273.15,
        "L": np.array(LENGTHS),
        "W": WIDTH,
        "NFING": 1,
        "VGS": vgs,
        "VDS": vgs.copy(),
        "VSB": np.array(SOURCE_BULK),
    })
    path = table_path(device, corner, folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "wb") as handle:
        pickle.dump(tables, handle)
    return path, time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m visal.gmid.sweep")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", help="folder of the tables (default build/lut)")
    parser.add_argument("--device", action="append", help="only this device (repeatable)")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    args = parser.parse_args(argv)
    runs = [(d, c) for d in (args.device or DEVICES) for c in (args.corner or CORNERS)]
    print(f"gm/ID sweeps: {len(runs)} runs, {args.jobs} at once", flush=True)
    failed = 0
    with ProcessPoolExecutor(max(1, args.jobs)) as pool:
        futures = {pool.submit(sweep, d, c, args.out): (d, c) for d, c in runs}
        for done, future in enumerate(as_completed(futures), 1):
            device, corner = futures[future]
            try:
                path, seconds = future.result()
                print(f"[{done}/{len(runs)}] {device} {corner}: {path} in {seconds:.1f} s", flush=True)
            except (TableError, OSError, subprocess.TimeoutExpired) as error:
                failed += 1
                print(f"[{done}/{len(runs)}] {device} {corner}: FAILED {error}", flush=True)
    if failed:
        print(f"gm/ID sweeps: {failed} of {len(runs)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
