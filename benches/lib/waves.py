"""Waveform measurements for the iriedge benches"""
import io
import math
import re
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")

_NUMBER_CHARACTERS = re.compile(r"[^0-9eE+\-.\s]")
_FIGURE_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")


def _bad_token(path, number, line):
    for token in line.split():
        bare = token.lower().lstrip("+-")
        if bare.startswith("nan"):
            return ValueError(f"{path}: line {number}: NaN")
        if bare in ("inf", "infinity"):
            return ValueError(f"{path}: line {number}: infinite value")
        try:
            if _NUMBER_CHARACTERS.search(token):
                raise ValueError
            float(token)
        except ValueError:
            return ValueError(f"{path}: line {number}: not a number: {token!r}")
    return None


def _rows(body, first_number):
    return [(number, line) for number, line in enumerate(body.splitlines(), start=first_number)
            if line.strip()]


def _explain(path, rows, names):
    width = len(rows[0][1].split())
    for number, line in rows:
        count = len(line.split())
        if count != width:
            return ValueError(f"{path}: line {number}: {count} columns where the rows "
                              f"above have {width}")
        error = _bad_token(path, number, line)
        if error:
            return error
    if width != len(names):
        return ValueError(f"{path}: header names {len(names)} vectors but the rows "
                          f"have {width} columns")
    return ValueError(f"{path}: unreadable data")


def load(path, keep_last_repeat=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    A long staircase deck can repeat one of ngspice's time points exactly.
    With keep_last_repeat each such run keeps its last row; a time that goes
    back still fails.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: unreadable: {error}") from None

    # Split off the header, keeping file line numbers for the messages
    content = text.lstrip()
    if not content:
        raise ValueError(f"{path}: empty file")
    header_number = text[:len(text) - len(content)].count("\n") + 1
    header, _, body = content.partition("\n")
    names = header.split()
    if not _NUMBER_CHARACTERS.search(header):
        raise ValueError(f"{path}: line {header_number}: no header of vector names "
                         "(is wr_vecnames set?)")
    lowered = [name.lower() for name in names]
    for index, name in enumerate(lowered):
        if name in lowered[:index] or (index > 0 and name == "time"):
            raise ValueError(f"{path}: vector name {names[index]!r} appears twice")
    if not body.strip():
        raise ValueError(f"{path}: header but no data")

    # Parse in bulk, and scan line by line only to name a fault
    values = None
    if not _NUMBER_CHARACTERS.search(body):
        try:
            values = np.loadtxt(io.StringIO(body), dtype=float, comments=None, ndmin=2)
        except ValueError:
            pass
    if values is None or values.shape[1] != len(names):
        raise _explain(path, _rows(body, header_number + 1), names)
    finite = np.all(np.isfinite(values), axis=1)
    if not np.all(finite):
        number = _rows(body, header_number + 1)[int(np.argmin(finite))][0]
        raise ValueError(f"{path}: line {number}: value not finite")

    # Require a strictly increasing scale
    steps = np.diff(values[:, 0])
    if keep_last_repeat and np.all(steps >= 0):
        values = values[np.append(steps > 0, True)]
        steps = np.diff(values[:, 0])
    if np.any(steps <= 0):
        number = _rows(body, header_number + 1)[int(np.argmax(steps <= 0)) + 1][0]
        raise ValueError(f"{path}: line {number}: time does not increase")

    columns = [values[:, index] for index in range(len(names))]
    waves = {"time": columns[0]}
    for name, column in zip(names, columns):
        waves[name] = column
        waves.setdefault(name.lower(), column)
    return waves


def _pair(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} points but value has {value.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time or value is not finite")
    return time, value


def crossings(time, value, level, edge, hysteresis=0.0):
    """Interpolated times at which value crosses level on the given edge."""
    if edge not in EDGES:
        raise ValueError(f"unknown edge {edge!r}, expected one of {EDGES}")
    if not hysteresis >= 0:
        raise ValueError(f"hysteresis must be zero or positive, not {hysteresis}")
    time, value = _pair(time, value)

    # Turn a fall into a rise of the mirrored signal
    if edge == "fall":
        value = -value
        level = -level
    below = value[:-1] < level
    reached = value[1:] >= level
    starts = np.flatnonzero(below & reached)

    # Count a crossing only once the signal has been past the lower threshold since the last one
    armed_at = np.flatnonzero(value <= level - hysteresis)
    counted = []
    last = None
    for index in starts:
        if last is None:
            armed = value[0] < level or armed_at.size and armed_at[0] <= index
        else:
            armed = (np.searchsorted(armed_at, index, side="right")
                     > np.searchsorted(armed_at, last, side="right"))
        if armed:
            counted.append(index)
            last = index
    counted = np.array(counted, dtype=int)
    if counted.size == 0:
        return np.empty(0)

    fraction = (level - value[counted]) / (value[counted + 1] - value[counted])
    return time[counted] + fraction * (time[counted + 1] - time[counted])


def periods(edges):
    """Differences of successive edge times."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError(f"need at least two edges for a period, got {edges.size}")
    return np.diff(edges)


def _edge_list(name, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} edges must be one-dimensional")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} edges are not finite")
    if np.any(np.diff(edges) < 0):
        raise ValueError(f"{name} edges are not in time order")
    return edges


def _nearest(reference, feedback):
    # Compare the neighbours on either side of each reference edge
    after = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    before = np.clip(after - 1, 0, feedback.size - 1)
    late = feedback[after] - reference
    early = feedback[before] - reference
    return np.where(np.abs(early) <= np.abs(late), early, late)


def pair_errors(reference, feedback, period):
    """Nearest feedback edge to each reference edge, as (reference time, feedback - reference)."""
    reference = _edge_list("reference", reference)
    feedback = _edge_list("feedback", feedback)
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, not {period}")
    if feedback.size == 0 or reference.size == 0:
        return np.empty(0), np.empty(0)
    error = _nearest(reference, feedback)
    keep = np.abs(error) <= period / 2
    return reference[keep], error[keep]


def lock_time(t0, t5, t1, period, window=10e-12, cycles=32, spacing_tol=0.10, logic_ok=None):
    """Time of the first t0 edge that starts a run of locked cycles, or None.

    logic_ok, one flag a t0 edge, adds what the control logic must see in a
    locked cycle (the detector's inwin high and tq reading 0011).
    """
    t0 = _edge_list("t0", t0)
    t5 = _edge_list("t5", t5)
    t1 = _edge_list("t1", t1)
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, not {cycles}")
    if t0.size < cycles:
        raise ValueError(f"{t0.size} t0 edges cannot show {cycles} locked cycles")
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, not {period}")

    # Judge the phase of every cycle, failing those with no t5 partner
    if t5.size == 0:
        phase_ok = np.zeros(t0.size, dtype=bool)
    else:
        error = np.abs(_nearest(t0, t5))
        phase_ok = (error <= period / 2) & (error <= window)

    # Judge the first tap: the next t1 edge must sit near T/5
    spacing_ok = np.zeros(t0.size, dtype=bool)
    following = np.searchsorted(t1, t0)
    has_next = following < t1.size
    spacing = t1[following[has_next]] - t0[has_next]
    spacing_ok[has_next] = np.abs(spacing - period / 5) <= spacing_tol * period / 5

    # Judge what the logic sees
    if logic_ok is None:
        logic_ok = np.ones(t0.size, dtype=bool)
    logic_ok = np.asarray(logic_ok)
    if logic_ok.shape != t0.shape or logic_ok.dtype != bool:
        raise ValueError(f"logic_ok must hold one flag for each of the {t0.size} t0 edges")

    # Find the first full run of good cycles
    good = np.concatenate(([0], np.cumsum(phase_ok & spacing_ok & logic_ok)))
    runs = good[cycles:] - good[:-cycles]
    starts = np.flatnonzero(runs == cycles)
    if starts.size == 0:
        return None
    return float(t0[starts[0]])


def mean_power(time, supply_current, vdd, start, stop):
    """Mean power drawn from a supply source over [start, stop], in watts."""
    time, current = _pair(time, supply_current)
    if not (start < stop):
        raise ValueError(f"empty interval [{start}, {stop}]")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"interval [{start}, {stop}] lies outside the data "
                         f"[{time[0]}, {time[-1]}]")
    supply = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape)

    # A source that feeds the circuit reports negative current
    power = supply * -current

    # Clip the samples to the interval, interpolating its ends
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, power)
    energy = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return float(energy / (stop - start))


def settling_time(times, errors, start_index=0):
    """Time from the 90 % to the 10 % crossing of the error magnitude after a step."""
    times = np.asarray(times, dtype=float)
    magnitude = np.abs(np.asarray(errors, dtype=float))
    if times.ndim != 1 or times.shape != magnitude.shape:
        raise ValueError(f"{times.size} times but {magnitude.size} errors")
    if not 0 <= start_index < times.size:
        raise ValueError(f"start index {start_index} outside {times.size} cycles")
    times = times[start_index:]
    magnitude = magnitude[start_index:]
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(magnitude))):
        raise ValueError("times or errors are not finite")
    initial = magnitude[0]
    if initial == 0:
        raise ValueError("initial error is zero, nothing settles")

    def first_below(fraction):
        threshold = fraction * initial
        hits = np.flatnonzero(magnitude[1:] <= threshold) + 1
        if hits.size == 0:
            raise ValueError(f"error never falls to {fraction * 100:.0f} % of its initial "
                             f"{initial:.6g}")
        index = hits[0]
        share = (magnitude[index - 1] - threshold) / (magnitude[index - 1] - magnitude[index])
        return times[index - 1] + share * (times[index] - times[index - 1])

    return float(first_below(0.10) - first_below(0.90))


def figure(name, value, unit_scale=1.0):
    """Print one figure as 'name = value' on stdout."""
    if not _FIGURE_NAME.match(name):
        raise ValueError(f"figure name {name!r} is not a plain identifier")
    try:
        scaled = float(value) * unit_scale
    except (TypeError, ValueError):
        raise ValueError(f"figure {name}: {value!r} is not a number") from None
    if not math.isfinite(scaled):
        raise ValueError(f"figure {name}: {value!r} is not finite")
    print(f"{name} = {scaled:.6g}", flush=True)


def removed_fraction(errors, final=0.0):
    """Fraction K of the phase error that the loop removes each cycle.

    The errors are one a reference cycle, from the first cycle after the
    disturbance, and final is the value that they settle to. K comes from a
    least-squares fit of log |error - final| over the cycles down to the first
    one under 10 % of the first, which is exact for a first-order loop.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3:
        raise ValueError(f"need at least three cycles of error, got {errors.size}")
    if not (np.all(np.isfinite(errors)) and math.isfinite(final)):
        raise ValueError("errors or final value are not finite")
    relative = errors - final
    initial = abs(relative[0])
    if initial == 0:
        raise ValueError("initial error equals the final value, nothing settles")

    # Fit over the cycles down to the 10 % point
    below = np.flatnonzero(np.abs(relative) <= 0.1 * initial)
    if below.size == 0:
        raise ValueError(f"error never falls to 10 % of its initial {initial:.6g}")
    used = relative[:max(int(below[0]) + 1, 3)]
    if np.any(used == 0):
        raise ValueError("error crosses the final value exactly, no ratio to fit")

    # An error that changes sign each cycle means K above 1
    signs = np.sign(used)
    if np.all(signs[1:] == -signs[:-1]):
        sign = -1.0
    elif np.all(signs == signs[0]):
        sign = 1.0
    else:
        raise ValueError("error changes sign irregularly, not a first-order response")
    cycles = np.arange(used.size)
    slope = np.polyfit(cycles, np.log(np.abs(used)), 1)[0]
    return float(1 - sign * math.exp(slope))


def sampled_bandwidth(k, fref):
    """-3 dB frequency of the sampled first-order loop H(z) = K / (z - 1 + K).

    |H| falls from 1 at DC to K / (2 - K) at fref / 2. For K above
    2 sqrt(2) - 2 (about 0.83) it never reaches 0.707 below fref / 2, and the
    bandwidth is given as fref / 2.
    """
    if not (isinstance(k, (int, float, np.floating)) and math.isfinite(k) and 0 < k <= 1):
        raise ValueError(f"K must lie in (0, 1], not {k!r}")
    if not (math.isfinite(fref) and fref > 0):
        raise ValueError(f"reference frequency must be positive, not {fref!r}")

    # |exp(j theta) - (1 - K)|^2 = 2 K^2
    remain = 1 - k
    if remain == 0:
        return fref / 2
    cosine = (1 + remain ** 2 - 2 * k ** 2) / (2 * remain)
    if cosine <= -1:
        return fref / 2
    return float(math.acos(cosine) / (2 * math.pi) * fref)


def spread(values, count=5):
    """Largest minus smallest of count values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size != count:
        raise ValueError(f"need exactly {count} values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("values are not finite")
    return float(values.max() - values.min())


def levels_at(time, value, at, vdd, low=0.3, high=0.7):
    """Logic levels of a node at the given times, failing where it sits between rails."""
    time, value = _pair(time, value)
    at = np.asarray(at, dtype=float)
    if at.ndim != 1 or not np.all(np.isfinite(at)):
        raise ValueError("sample times must be a finite one-dimensional list")
    if at.size and (at[0] < time[0] or at[-1] > time[-1]):
        raise ValueError(f"sample times [{at[0]}, {at[-1]}] lie outside the data "
                         f"[{time[0]}, {time[-1]}]")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply must be positive, not {vdd!r}")
    sampled = np.interp(at, time, value) / vdd
    unsettled = (sampled > low) & (sampled < high)
    if np.any(unsettled):
        index = int(np.argmax(unsettled))
        raise ValueError(f"level {sampled[index] * vdd:.3f} V at {at[index]:.6g} s "
                         "is neither low nor high")
    return sampled >= high


def settled_levels(time, value, at, vdd, hold, low=0.3, high=0.7):
    """Logic levels of a node at the given times, and whether it sat at one rail before each.

    A read counts only where the node stayed below low or above high (shares
    of vdd) over the whole span hold before it. Returns (levels, settled);
    a level that did not settle reads False.
    """
    time, value = _pair(time, value)
    at = np.asarray(at, dtype=float)
    if at.ndim != 1 or not np.all(np.isfinite(at)):
        raise ValueError("sample times must be a finite one-dimensional list")
    if not (math.isfinite(hold) and hold > 0):
        raise ValueError(f"hold must be positive, not {hold!r}")
    if at.size and (at[0] - hold < time[0] or at[-1] > time[-1]):
        raise ValueError(f"sample times [{at[0]}, {at[-1]}] with {hold:.4g} s before them "
                         f"lie outside the data [{time[0]}, {time[-1]}]")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply must be positive, not {vdd!r}")
    levels = np.zeros(at.size, dtype=bool)
    settled = np.zeros(at.size, dtype=bool)
    for index, moment in enumerate(at):
        inside = (time > moment - hold) & (time < moment)
        span = np.concatenate((np.interp([moment - hold], time, value), value[inside],
                               np.interp([moment], time, value))) / vdd
        if np.all(span >= high):
            levels[index] = settled[index] = True
        elif np.all(span <= low):
            settled[index] = True
    return levels, settled


def divider_halves(time, value, level, period, start, stop=None):
    """Times between successive edges of a divided clock within [start, stop], in periods."""
    time, value = _pair(time, value)
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, not {period!r}")
    if stop is None:
        stop = time[-1]
    if not start < stop:
        raise ValueError(f"empty span [{start}, {stop}]")

    # Take both edges, each half of the divided clock
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    edges = np.sort(np.concatenate((rises, falls)))
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < 2:
        raise ValueError(f"the divided clock has {edges.size} edges in the span, "
                         "two or more are needed")
    return np.diff(edges) / period


def divides_by(halves, ratio, tolerance=0.1):
    """Whether every half of a divided clock lasts ratio / 2 periods, within tolerance."""
    halves = np.asarray(halves, dtype=float)
    if halves.ndim != 1 or halves.size == 0:
        raise ValueError("no halves to judge")
    if not np.all(np.isfinite(halves)):
        raise ValueError("halves are not finite")
    if not ratio > 0:
        raise ValueError(f"ratio must be positive, not {ratio!r}")
    return bool(np.all(np.abs(halves - ratio / 2) <= tolerance))


def drift_per_cycle(errors):
    """Least-squares slope of an error taken once a cycle, in its unit a cycle."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3:
        raise ValueError(f"need at least three cycles of error, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors are not finite")
    cycles = np.arange(errors.size, dtype=float)
    return float(np.polyfit(cycles, errors, 1)[0])


def duty_cycles(time, value, level, start, stop, hysteresis=0.0):
    """High share of each whole cycle of a clock whose rises lie within [start, stop].

    A cycle runs from a rising crossing to the next, and its high time ends at
    the one falling crossing between them. Returns (rise times, shares).
    """
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise ValueError(f"empty span [{start}, {stop}]")
    time, value = _pair(time, value)
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"span [{start}, {stop}] lies outside the data "
                         f"[{time[0]}, {time[-1]}]")
    rises = crossings(time, value, level, "rise", hysteresis)
    falls = crossings(time, value, level, "fall", hysteresis)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edges in the span, two or more are needed")

    # Pair every rise with the single fall before the next rise
    first = np.searchsorted(falls, rises[:-1], side="right")
    last = np.searchsorted(falls, rises[1:], side="left")
    count = last - first
    if np.any(count != 1):
        index = int(np.argmax(count != 1))
        raise ValueError(f"the cycle from {rises[index]:.6g} s holds {count[index]} "
                         "falling edges, not one")
    high = falls[first] - rises[:-1]
    return rises[:-1], high / np.diff(rises)
