"""Copy amplifier study on candidate netlists"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from visal import loopbench  # noqa: E402

CELLS = ("buffer", "copyamp", "vtoi")


def edit(netlist, changes):
    """A netlist with W, L, parallel units or removal applied to instances, keyed 'cell.instance'."""
    out, cell = [], None
    for line in netlist.splitlines():
        if match := re.match(r"\.subckt (\S+)", line):
            cell = match[1]
        if line.startswith(".ends"):
            cell = None
        words = line.split()
        change = changes.get(f"{cell}.{words[0][1:]}") if cell and words and words[0].startswith("X") else None
        if change:
            if change.get("drop"):
                continue
            for key in ("W", "L"):
                if key in change:
                    line = re.sub(rf"\b{key}=\S+", f"{key}={change[key]}", line)
            for k in range(1, change.get("units", 1)):
                out.append(line.replace(words[0], f"{words[0]}_{k}", 1))
        out.append(line)
    return "\n".join(out) + "\n"


def build(folder, base, changes):
    """A tree that signoff sim runs in: the project's configuration and benches, and the edited netlists."""
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "build" / "spice").mkdir(parents=True)
    shutil.copytree(ROOT / "signoff", folder / "signoff")
    shutil.copytree(ROOT / "benches", folder / "benches")
    (folder / "visal").symlink_to(ROOT / "visal")
    config = folder / "signoff" / "modulator.toml"
    config.write_text(config.read_text() + '\n[[bench]]\nname = "copyloopstudy"\n'
                      'deck = "scripts/copy_loop_study.sp"\n'
                      f'post = "python3 {Path(__file__).resolve()} --read"\n')
    for cell in CELLS:
        text = (base / f"{cell}.spice").read_text()
        (folder / "build" / "spice" / f"{cell}.spice").write_text(edit(text, changes))


def sim(folder, bench, *options):
    done = subprocess.run(["signoff", "sim", "signoff/modulator.toml", bench, "--schematic", *options], cwd=folder,
                          capture_output=True, text=True)
    # A row missed on a candidate exits non-zero too, so only a run that printed nothing fails
    if done.returncode and not any(line.startswith(bench) for line in done.stdout.splitlines()):
        raise RuntimeError(f"signoff sim {bench} in {folder} failed:\n{done.stdout}{done.stderr}")
    return done.stdout


def read(folder):
    """Least phase and gain margin of the copy loop over the tables in a folder."""
    tables = sorted(Path(folder).glob("loop_copy_*mv.txt"))
    if not tables:
        print(f"copy_study: no loop_copy_*mv.txt in {folder}", file=sys.stderr)
        return 1
    margins, gains = [], []
    for path in tables:
        millivolts = int(path.name.split("_")[2][:-6])
        try:
            reading = loopbench.read_input(*loopbench.read_table(path), "copy loop", millivolts)
        except loopbench.BenchError as error:
            print(f"copy_study: {error}", file=sys.stderr)
            return 1
        if reading.faults or reading.margin is None or reading.gain_margin is None:
            print(f"copy_study: {path.name} gives no margin: {' '.join(reading.faults)}", file=sys.stderr)
            return 1
        margins.append((reading.margin, millivolts))
        gains.append((reading.gain_margin, millivolts))
    print(f"pm_deg = {min(margins)[0]:.4g}")
    print(f"pm_at_mv = {min(margins)[1]}")
    print(f"gm_db = {min(gains)[0]:.4g}")
    print(f"gm_at_mv = {min(gains)[1]}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--read"]:
        return read(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("base", type=Path, help="folder with the netlists before the change (buffer, copyamp, vtoi)")
    parser.add_argument("out", type=Path, help="folder for one tree a candidate")
    parser.add_argument("names", nargs="*", help="candidates of scripts/copy_candidates.toml (default: all)")
    parser.add_argument("--jobs", default="4")
    args = parser.parse_args(argv)
    candidates = tomllib.loads((ROOT / "scripts" / "copy_candidates.toml").read_text())
    for name in args.names or list(candidates):
        changes = {f"{cell}.{device}": change for cell, devices in candidates[name].items()
                   for device, change in devices.items()}
        folder = args.out.resolve() / name
        build(folder, args.base.resolve(), changes)
        print(f"== {name}: {len(changes)} changes, tree in {folder}", flush=True)

        # Offset with 30 samples at tt, then the copy loop at both ends of the supply range
        for line in sim(folder, "copyoffset", "--at", "vin=0.2,1.6", "--samples", "30", "-j", args.jobs,
                        "--out", str(folder / "offset")).splitlines():
            if "mismatch" in line or line.startswith("row "):
                print(line, flush=True)
        for line in sim(folder, "copyloopstudy", "--at", "vdd=1.62,1.8,1.98", "-j", args.jobs,
                        "--out", str(folder / "loop")).splitlines():
            if line.startswith("copyloopstudy"):
                print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
