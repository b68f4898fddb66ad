"""Writes the numerical-spread variants of the sign-off configuration into build/spread.

Variant base is the configuration and decks as committed at the given revision, variant tmax
halves the maximum step of every whole-circuit transient, and variant reltol runs every deck with
a relative tolerance ten times tighter, its own setting included. Each variant has its own copy
of the decks, so that work on the decks cannot reach runs still queued, and keeps the benches'
names, so that the figures line up.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "sample_hold.toml")
DECKS = ["sfdr", "settling", "mismatch", "function", "stability", "noise", "startup"]
SETTINGS = "benches/whole_circuit.sp"
TRAN = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+0\s+)([0-9.]+)(n|p)(\b.*)$", re.M)
OPTIONS = re.compile(r'^options = "(.*)reltol=([0-9.e+-]+)(.*)"$', re.M)
DECK_RELTOL = re.compile(r"^\.option .*reltol=([0-9.e+-]+)", re.M)


def halve_steps(text):
    def halve(match):
        value = float(match.group(2)) / 2
        return f"{match.group(1)}{value:g}{match.group(3)}{match.group(4)}"

    result, count = TRAN.subn(halve, text)
    if count == 0:
        raise ValueError("no transient with a maximum step")
    return result


def tighter_reltol(text):
    def tighten(match):
        value = float(match.group(2)) / 10
        return f'options = "{match.group(1)}reltol={value:g}{match.group(3)}"'

    result, count = OPTIONS.subn(tighten, text)
    if count != 1:
        raise ValueError("the configuration has no single reltol option")
    return result


def deck_reltol(settings):
    """A deck that includes the whole-circuit settings gets a tighter reltol of its own.

    A revision without those settings leaves its decks as they are.
    """
    if not settings:
        return lambda text: text
    values = DECK_RELTOL.findall(settings)
    if len(values) != 1:
        raise ValueError(f"{SETTINGS} has no single reltol option")
    line = f".option reltol={float(values[0]) / 10:g}"

    def tighten(text):
        if os.path.basename(SETTINGS) not in text:
            return text
        if "\n.control" not in text:
            raise ValueError("a deck with no control section")
        return text.replace("\n.control", f"\n{line}\n.control", 1)

    return tighten


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)


def committed(revision, path, missing=None):
    result = subprocess.run(["git", "show", f"{revision}:{path}"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        if missing is not None:
            return missing
        raise ValueError(f"{path} is not in {revision}: {result.stderr.strip()}")
    return result.stdout


def variant(folder, name, config, decks, change_deck=lambda text: text):
    for deck, text in decks.items():
        write(os.path.join(ROOT, folder, name, f"{deck}.sp"), change_deck(text))
        config = config.replace(f'deck = "benches/{deck}.sp"', f'deck = "{folder}/{name}/{deck}.sp"')
    write(os.path.join(ROOT, folder, f"{name}.toml"), config)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/spread.py")
    parser.add_argument("folder", help="where the variants go, below the project")
    parser.add_argument("--revision", default="HEAD", help="commit whose configuration and decks are measured")
    arguments = parser.parse_args(argv)
    folder = os.path.relpath(os.path.abspath(arguments.folder), ROOT)
    config = committed(arguments.revision, os.path.relpath(CONFIG, ROOT))
    decks = {deck: committed(arguments.revision, f"benches/{deck}.sp") for deck in DECKS}
    settings = committed(arguments.revision, SETTINGS, missing="")

    variant(folder, "base", config, decks)
    variant(folder, "tmax", config, decks, halve_steps)
    variant(folder, "reltol", tighter_reltol(config), decks, deck_reltol(settings))
    return 0


if __name__ == "__main__":
    sys.exit(main())
