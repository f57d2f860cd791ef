"""Node loads read from the netlists"""
import re

from benches.lib import mismatch


def _ports(block):
    return [word for word in block[0].split()[2:] if "=" not in word]


def _connections(words, ports):
    nodes = [word for word in words[1:] if "=" not in word][:-1]
    if len(nodes) != len(ports):
        raise mismatch.MismatchError(f"{words[0]} has {len(nodes)} nodes against "
                                     f"{len(ports)} ports")
    return dict(zip(ports, nodes))


def gate_devices(blocks, cell, port, path=""):
    """Device lines whose gate sits on a port of a cell, through its instances.

    Each is returned as (name, gate, bulk, rest of the line) in the cell's own
    node names at the top level, so a caller can map them.
    """
    if cell.lower() not in blocks:
        raise mismatch.MismatchError(f"no subcircuit {cell} in the netlist")
    block = blocks[cell.lower()]
    found = []
    for line in block[1:-1]:
        words = line.split()
        if not words:
            continue
        if mismatch.is_device(line):
            if len(words) < 6:
                raise mismatch.MismatchError(f"device line too short: {line!r}")
            if words[2] == port:
                found.append((path + words[0], words[2], words[4], words[5:]))
        elif words[0][0] in "xX":
            *connected, child = [word for word in words[1:] if "=" not in word]
            if port not in connected:
                continue
            if child.lower() not in blocks:
                raise mismatch.MismatchError(f"no subcircuit {child} in the netlist")
            mapping = _connections(words, _ports(blocks[child.lower()]))
            for child_port, node in mapping.items():
                if node != port:
                    continue
                for name, _, bulk, rest in gate_devices(blocks, child, child_port,
                                                        f"{path}{words[0]}_"):
                    # the child's bulk is one of its ports, so map it back
                    inverse = mapping.get(bulk)
                    if inverse is None:
                        raise mismatch.MismatchError(f"{name}: bulk {bulk} is not a port")
                    found.append((name, port, inverse, rest))
    return found


def node_loads(text, parent, nodes, skip=(), prefix="load"):
    """Loads that a parent subcircuit puts on some of its nodes, for a bench deck.

    Every capacitor on one of the nodes is copied. Every instance on one of
    them, other than those named in skip (blocks that the deck holds itself),
    is replaced by the gates that the node drives inside it, each a device of
    its own size with drain and source on its bulk. The nodes keep the
    parent's names, with vss as the deck's ground.
    """
    blocks = mismatch.subcircuits(text)
    if parent.lower() not in blocks:
        raise mismatch.MismatchError(f"no subcircuit {parent} in the netlist")
    wanted = set(nodes)
    skipped = {name.lower() for name in skip}
    ground = {"vss": "0"}
    lines = []
    for line in blocks[parent.lower()][1:-1]:
        words = line.split()
        if not words:
            continue
        kind = words[0][0].lower()
        if kind == "c" and len(words) >= 4 and (set(words[1:3]) & wanted):
            terminals = [ground.get(node, node) for node in words[1:3]]
            lines.append(" ".join([f"C{prefix}_{words[0]}", *terminals, *words[3:]]))
        elif kind == "x" and words[0].lower() not in skipped:
            *connected, child = [word for word in words[1:] if "=" not in word]
            if not set(connected) & wanted:
                continue
            if child.lower() not in blocks:
                raise mismatch.MismatchError(f"no subcircuit {child} in the netlist")
            mapping = _connections(words, _ports(blocks[child.lower()]))
            for port, node in mapping.items():
                if node not in wanted:
                    continue
                for name, _, bulk, rest in gate_devices(blocks, child, port):
                    outer = ground.get(mapping.get(bulk, bulk), mapping.get(bulk, bulk))
                    device = re.sub(r"\W", "_", f"{prefix}_{words[0]}_{name}")
                    lines.append(" ".join(["N" + device, outer, ground.get(node, node), outer,
                                           outer, *rest]))
    if not lines:
        raise mismatch.MismatchError(f"{parent} puts no load on {sorted(wanted)}")
    return "\n".join(lines) + "\n"
