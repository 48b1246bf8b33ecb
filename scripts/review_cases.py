"""Review-case runs"""

import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z0-9_]+) = (.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
NGSPICE_SECONDS = 300


class RunError(RuntimeError):
    """A deck that did not run to its figures."""


def figures(text, deck="deck"):
    """The 'name = number' lines that a deck echoed, refusing errors and values that are not numbers."""
    found = {}
    for line in text.splitlines():
        if re.match(r"^\s*error\b", line, re.IGNORECASE):
            raise RunError(f"{deck}: ngspice reported: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not NUMBER.match(value):
            raise RunError(f"{deck}: figure {name} has no number: {line.strip()}")
        found[name] = float(value)
    if not found:
        raise RunError(f"{deck}: no figure was printed")
    return found


def run(deck):
    """Run one deck in its own folder and return its figures."""
    deck = Path(deck)
    if not deck.is_file():
        raise RunError(f"{deck}: no such deck")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=NGSPICE_SECONDS, check=False)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{deck}: ngspice did not finish in {NGSPICE_SECONDS} s") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise RunError(f"{deck}: ngspice exited with {done.returncode}: {output.strip().splitlines()[-1:]}")
    return figures(output, deck)


def main(argv=None):
    folder = Path((argv or sys.argv[1:] or ["benches/review"])[0])
    decks = sorted(folder.glob("*.sp"))
    if not decks:
        print(f"review_cases: no deck in {folder}", file=sys.stderr)
        return 1
    try:
        for deck in decks:
            print(f"ngspice {deck}", flush=True)
            for name, value in run(deck).items():
                print(f"  {name} = {value:g}", flush=True)
    except RunError as error:
        print(f"review_cases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
