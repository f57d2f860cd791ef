"""Threshold mismatch on own subcircuits"""
import math
import re

import numpy as np

# Threshold sigma of one fin of one finger
PELGROM = 25e-3

_PARAMETER = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


class MismatchError(ValueError):
    pass


def _logical_lines(text):
    # Join continuation lines and drop inline comments
    lines = []
    for raw in text.splitlines():
        code = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        stripped = code.strip()
        if stripped.startswith("+"):
            if not lines:
                raise MismatchError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(code)
    return lines


def subcircuits(text):
    """Subcircuit bodies by lower-case name, each a list of logical lines."""
    blocks = {}
    name = None
    for line in _logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise MismatchError(f"subcircuit {words[1]} opens inside {name}")
            if len(words) < 2:
                raise MismatchError(f"unnamed subcircuit: {line!r}")
            name = words[1].lower()
            blocks[name] = [line]
        elif keyword == ".ends":
            if name is None:
                raise MismatchError(f".ends with no subcircuit open: {line!r}")
            blocks[name].append(line)
            name = None
        elif name is not None:
            blocks[name].append(line)
    if name is not None:
        raise MismatchError(f"subcircuit {name} is never closed")
    return blocks


def is_device(line):
    # OSDI devices start with N; plain SPICE MOS lines start with M
    return bool(re.match(r"^\s*[NnMm]\w*\s", line))


def sigma(line):
    """Threshold sigma of one device line, 25 mV / sqrt(nfin * nf)."""
    words = line.split()
    if len(words) < 7:
        raise MismatchError(f"device line too short for a MOS instance: {line!r}")
    values = {}
    for word in words[6:]:
        match = _PARAMETER.match(word)
        if not match:
            raise MismatchError(f"unreadable parameter {word!r} in {line!r}")
        values[match.group(1).lower()] = match.group(2)
    if "delvtrand" in values:
        raise MismatchError(f"device already carries delvtrand: {line!r}")
    if "nfin" not in values:
        raise MismatchError(f"device has no nfin: {line!r}")
    try:
        fins = float(values["nfin"])
        fingers = float(values.get("nf", "1"))
    except ValueError:
        raise MismatchError(f"nfin or nf is not a number: {line!r}") from None
    if not (fins >= 1 and fingers >= 1 and math.isfinite(fins * fingers)):
        raise MismatchError(f"nfin and nf must be at least 1: {line!r}")
    return PELGROM / math.sqrt(fins * fingers)


def _instance_target(words):
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise MismatchError(f"instance line names no subcircuit: {' '.join(words)!r}")
    return names[-1]


def vary(text, copies, seed, chosen=None):
    """Subcircuit copies with a drawn threshold offset on every MOS device.

    copies maps a new name to an own subcircuit of text, in the order that
    the draws are made. Every subcircuit instance inside a copy is copied
    too, so no two instances share an offset. The generator is NumPy's
    default, seeded with seed, and draws in the order of the text.

    With chosen, a test of (subcircuit name, device name), only the devices
    that it passes carry their offset. Every device still takes its draw, so
    a device's offset is the same whichever devices are chosen.

    Returns the new definitions and a table of (path, device, sigma, offset)
    of the devices that carry one, with the offset a threshold rise in volts. The value written is its
    negative, because BSIM-CMG's delvtrand raises the current of both device
    types when positive.
    """
    blocks = subcircuits(text)
    generator = np.random.default_rng(seed)
    definitions = []
    table = []

    def copy(new, name, path):
        if name.lower() not in blocks:
            raise MismatchError(f"no subcircuit {name} in the netlist")
        body = blocks[name.lower()]
        header = body[0].split()
        out = [" ".join([header[0], new] + header[2:])]
        children = []
        for line in body[1:-1]:
            words = line.split()
            if not words:
                continue
            if is_device(line):
                spread = sigma(line)
                offset = float(generator.normal(0.0, spread))
                if chosen is not None and not chosen(name.lower(), words[0]):
                    out.append(line.strip())
                    continue
                table.append((path, words[0], spread, offset))
                out.append(f"{line.strip()} delvtrand={-offset:.6e}")
            elif words[0][0] in "xX":
                target = _instance_target(words)
                child = f"{new}__{words[0].lower()}"
                children.append((child, target, f"{path}.{words[0].lower()}"))
                index = len(words) - 1 - words[::-1].index(target)
                words[index] = child
                out.append(" ".join(words))
            else:
                out.append(line.strip())
        out.append(body[-1].strip())
        definitions.append("\n".join(out))
        for child, target, child_path in children:
            copy(child, target, child_path)

    for new, name in copies.items():
        copy(new, name, new)
    return "\n".join(definitions) + "\n", table
