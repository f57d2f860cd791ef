"""Record checks"""
import re
from pathlib import Path

import numpy as np


def check_record(data, columns, start=None, stop=None, name="record"):
    """Fail unless a loaded record holds every column asked for, finite, over [start, stop].

    data maps vector names to arrays, with the scale under "time". The scale
    must increase, every column must have one value a time point, and where
    start or stop are given the record must reach them.
    """
    if not isinstance(data, dict) or "time" not in data:
        raise ValueError(f"{name}: no time scale")
    time = np.asarray(data["time"], dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError(f"{name}: the time scale holds {time.size} points")
    if not np.all(np.isfinite(time)):
        raise ValueError(f"{name}: the time scale is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{name}: time does not increase")
    missing = [column for column in columns if column not in data]
    if missing:
        raise ValueError(f"{name}: no column {', '.join(missing)}")
    for column in columns:
        values = np.asarray(data[column], dtype=float)
        if values.shape != time.shape:
            raise ValueError(f"{name}: {column} holds {values.size} points against "
                             f"{time.size} times")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name}: {column} is not finite")

    # A record may end a rounding step short of its stop
    if start is not None and start < time[0]:
        raise ValueError(f"{name}: starts at {time[0]:.4e} s, after {start:.4e} s")
    if stop is not None and stop > time[-1] * (1 + 1e-12):
        raise ValueError(f"{name}: ends at {time[-1]:.4e} s, before {stop:.4e} s")
    return time


def final_state(path, deck_text):
    """Node voltages at the last point of an ASCII raw file, less the source-driven nodes."""
    driven = set()
    for line_text in deck_text.splitlines():
        words = line_text.split()
        if len(words) >= 3 and words[0][0] in "vV":
            driven.add(words[1].lower())
    text = Path(path).read_text()
    head, _, values = text.partition("Values:")
    if not values.strip():
        raise ValueError(f"{path}: no values")
    match = re.search(r"No\. Variables:\s*(\d+)", head)
    if not match:
        raise ValueError(f"{path}: no variable count")
    count = int(match.group(1))
    names = []
    listing = head.split("Variables:")[-1].strip().splitlines()
    for entry in listing[:count]:
        words = entry.split()
        if len(words) < 3:
            raise ValueError(f"{path}: unreadable variable line {entry!r}")
        names.append((words[1], words[2]))
    numbers = values.split()
    block = count + 1
    if len(numbers) < block or len(numbers) % block:
        raise ValueError(f"{path}: {len(numbers)} numbers do not make whole points")
    last = numbers[-block:]
    state = {}
    for (name, kind), number in zip(names, last[1:]):
        if kind != "voltage":
            continue
        node = name[2:-1] if name.lower().startswith("v(") else name
        if "#" in node or node.lower() in driven or node == "0":
            continue
        state[node] = float(number)
    return state
