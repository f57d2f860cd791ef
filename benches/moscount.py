#!/usr/bin/env python3
"""MOS count"""
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.lib import spice  # noqa: E402

# MOS instances start with M, or with N once renamed for OSDI
_MOS = re.compile(r"^[MmNn]")


class CountError(ValueError):
    pass


def logical_lines(text, name="netlist"):
    """Lines with continuations joined, comments and control blocks dropped."""
    lines = []
    control = False
    for raw in text.splitlines():
        code = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip()
        if not code or code.startswith("*"):
            continue
        keyword = code.split()[0].lower()
        if keyword == ".control":
            control = True
            continue
        if keyword == ".endc":
            control = False
            continue
        if control:
            continue
        if code.startswith("+"):
            if not lines:
                raise CountError(f"{name}: a continuation with nothing before it")
            lines[-1] += " " + code[1:].strip()
        else:
            lines.append(code)
    if control:
        raise CountError(f"{name}: a .control block is never closed")
    return lines


def parse(text, name="netlist"):
    """Subcircuit bodies by lower-case name, and the lines outside every subcircuit."""
    blocks, top = {}, []
    current = None
    for line in logical_lines(text, name):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CountError(f"{name}: subcircuit {words[1:2]} opens inside {current}")
            if len(words) < 2:
                raise CountError(f"{name}: a subcircuit without a name")
            current = words[1].lower()
            if current in blocks:
                raise CountError(f"{name}: subcircuit {current} is defined twice")
            blocks[current] = []
        elif keyword == ".ends":
            if current is None:
                raise CountError(f"{name}: .ends with no subcircuit open")
            current = None
        elif current is not None:
            blocks[current].append(words)
        else:
            top.append(words)
    if current is not None:
        raise CountError(f"{name}: subcircuit {current} is never closed")
    return blocks, top


def _target(words):
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < 2:
        raise CountError(f"instance {words[0]} names no subcircuit")
    return nodes[-1].lower()


def _body_count(lines, blocks, counts, path):
    total = 0
    for words in lines:
        if _MOS.match(words[0]):
            if len([word for word in words[1:] if "=" not in word]) < 5:
                raise CountError(f"MOS {words[0]} in {path or 'the deck'} has too few terminals")
            total += 1
        elif words[0][0] in "xX":
            total += block_count(_target(words), blocks, counts, path)
    return total


def block_count(name, blocks, counts=None, path=""):
    """MOS devices of one subcircuit through its hierarchy, each instance counted."""
    counts = {} if counts is None else counts
    name = name.lower()
    if name in counts:
        if counts[name] is None:
            raise CountError(f"subcircuit {name} contains itself")
        return counts[name]
    if name not in blocks:
        raise CountError(f"subcircuit {name} is not defined{' (in ' + path + ')' if path else ''}")
    counts[name] = None
    counts[name] = _body_count(blocks[name], blocks, counts, name)
    return counts[name]


def deck_count(text, name="deck"):
    """MOS devices that a deck simulates: its top-level lines through the hierarchy.

    A deck's first line is its title, as SPICE reads it, never a device."""
    if not text.strip():
        raise CountError(f"{name}: the deck is empty")
    blocks, top = parse(text.split("\n", 1)[1] if "\n" in text else "", name)
    total = _body_count(top, blocks, {}, "")
    if total == 0:
        raise CountError(f"{name}: no MOS device is placed")
    return total


def block_counts(folder=spice.ROOT / "spice"):
    """Every block of the netlist folder, each counted with every file's subcircuits."""
    files = sorted(Path(folder).glob("*.sp"))
    if not files:
        raise CountError(f"no netlist in {folder}")
    blocks = {}
    for path in files:
        found, _ = parse(path.read_text(), path.name)
        for name, body in found.items():
            if name in blocks:
                raise CountError(f"{path.name}: subcircuit {name} is defined in another file too")
            blocks[name] = body
    counts = {}
    return {path.stem: block_count(path.stem, blocks, counts)
            for path in files if path.stem.lower() in blocks}


def deck_kind(path):
    """Deck path with its numbers dropped, so the seeds, codes and workers of one deck group."""
    return re.sub(r"\d+(\.\d+)?", "#", str(path))


def deck_files(arguments):
    """Decks named, and every .sp file under the folders named."""
    found = []
    for argument in arguments:
        path = Path(argument)
        if path.is_dir():
            found += sorted(path.rglob("*.sp"))
        elif path.is_file():
            found.append(path)
        else:
            raise CountError(f"{argument}: no such deck or folder")
    return found


def main(arguments):
    print("MOS devices by block (spice/, every instance counted)", flush=True)
    for name, count in block_counts().items():
        print(f"  {name:12s} {count:5d}")
    decks = deck_files(arguments)
    if not decks:
        print("No decks written yet", flush=True)
        return
    groups = defaultdict(list)
    for path in decks:
        groups[deck_kind(path)].append(deck_count(path.read_text(), str(path)))
    print(f"MOS devices by deck ({len(decks)} decks)", flush=True)
    for kind, counts in sorted(groups.items()):
        spread = f"{min(counts)}" if min(counts) == max(counts) else f"{min(counts)} to {max(counts)}"
        print(f"  {kind}: {spread} ({len(counts)} decks)")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CountError, OSError) as error:
        print(f"[moscount] FAIL {error}", file=sys.stderr)
        sys.exit(1)
