#!/usr/bin/env python3
"""Offset bench"""
import csv
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import line  # noqa: E402
from benches.lib import (decks, linedeck, loads, mismatch, records, seeds,  # noqa: E402
                         spice, waves)
from benches.lib.swing import final_swing  # noqa: E402

FREF = 800e6
PERIOD = 1 / FREF
PS = 1e-12
SEEDS = range(1, 21)
CELLS = ["dll_cp", "dll_bias", "dll_pfd", "dll_sample", "dll_guard", "dll_div", "dll_tap",
         "dll_stage", "dll_comb", "dll_pd"]

# Mismatch goes on the pump with its servo and follower, the bias block, the
# detector and the t0 and t5 tap buffers, drawn in this order. The stages are
# not in the deck: the skew is read at the tap inputs, so a stage's own delay
# offset is line spread, not static error. The guard decode and divider are
# drawn but not placed, so the tap buffers keep the offsets that they had
# when the deck held the whole detector.
COPIES = {"cp_mm": "dll_cp", "bias_mm": "dll_bias", "pfd_mm": "dll_pfd",
          "sample_mm": "dll_sample", "guard_mm": "dll_guard", "div_mm": "dll_div",
          "tap0_mm": "dll_tap", "tap5_mm": "dll_tap"}
PLACED = ["cp_mm", "bias_mm", "pfd_mm", "sample_mm", "tap0_mm", "tap5_mm"]
NOMINAL = [COPIES[name] for name in PLACED]

# nodes of the loop that the deck holds, loaded as the top level loads them
TOP_NODES = ["t0", "t0b", "t5", "t5b", "up", "upb", "dn", "dnb", "vctrl", "vbcp", "late",
             "inwin", "tq1", "tq2", "tq3", "tq4", "divclk", "guard_en", "cp_en",
             "trim0", "trim1", "trim2", "trim3"]
TOP_HELD = ["Xline", "Xpd", "Xcp", "Xbias"]

# The deck holds the detector's core (dll_pfd) and the tap samplers that its
# t0 drivers clock (dll_sample), with t1 to t4 at the lock pattern. The guard
# decode's outputs are static in lock, so they are held at its levels, and
# the decode's inputs and the divider's clock are loads as gates of their own
# size. The samplers stay because gates of their size in place of their
# clocks moved the nominal zero by +0.13 ps.
DETECTOR_NODES = ["c0s", "c0w", "pass", "long", "short", "tq1", "tq2", "tq3", "tq4", "tq3b"]
DETECTOR_HELD = ["Xpfd", "Xsample"]
TAPS_LOCKED = {"t1": False, "t2": False, "t3": True, "t4": True}
GUARD_LOCKED = {"pass": True, "long": False, "short": False}

# The stage edges come through a resistance that keeps the tap input's
# kickback on its node without slowing the replayed edge by more than a few
# percent. 1 kOhm served the line of c75cf40; the line scaled by six loads
# n0 six times as much, and its replayed edge then ended short of the rail
# within the half period, so the resistance is a sixth.
SOURCE_OHMS = 167
FIRST_STEP = 5e-12
FALLBACK_STEP = 2e-12
# Each edge is replayed with 8 points of a pwl source. A behavioural source
# with no breakpoints ran a quarter faster but moved the charge a cycle by up
# to 1 ps from one cycle to the next, because its time steps fall differently
# in every cycle.
EDGE_POINTS = 8
EDGE_LOW = 0.02
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SLEW_AGREEMENT = 0.10
SHAPE_PERIODS = 3

# schedule
FIRST_EDGE = 0.7e-9
POWER_UP = 100e-12
SETTLE_CYCLES = 16
# The pump's first two enabled cycles after the power-up still settle at ff_cold
# (-5.0 and -13.0 aC against -16 aC), so the drift is read on the last two of
# three hold pairs
HOLD_CYCLES = 6
# The first cycle from a seed's own operating point can still lie 8 aC from
# the settled charge (seed 5 at code 6 at tt), so every read starts with one
START_HOLD = 1
STAIR = 12 * PS

# A guided start solves the operating point of these nodes, with the rest held
GUIDED_PREFIXES = ("xcp.", "xbias.")
GUIDED_NODES = {"vbn", "vbp", "vbcp"}

# A read deck ends this long after its last cycle's charge window, which
# closes half a period after the measured n0 edge
READ_MARGIN = 50e-12

# pump settling check
SETTLE_TIME = 80e-9
SETTLE_STEP = 50e-12
SETTLE_FALLBACK_STEP = 10e-12
RIPPLE_SPAN = 10e-9
RIPPLE_LIMIT = 0.5e-3
RIPPLE_NODES = ["v(xcp.rep)", "v(xcp.dump)", "v(xcp.vbp)"]

# settling and measurement limits
FIT_SPAN = 14 * PS
REACH = 10 * PS
READ_TOLERANCE = 0.5 * PS
# Two reads of one code that straddle its zero give it by interpolation where
# they lie this close. The charge slope near a seed's zero can be twice the
# nominal one (seed 16 at code 11 at tt), so a zero from one read and the
# nominal slope overshoots and its rereads swing about the zero.
BRACKET_SPAN = 2 * PS
REREADS = 3
START_AGREEMENT = 0.5 * PS
SAMPLER_WIDTH = 3 * PS
HOLD_DRIFT = 0.5 * PS
MIXED = 0.5 * PS
SAMPLE = 0.45


class BenchError(RuntimeError):
    pass


# schedule

def schedule(segments):
    """Cycles of one deck as (segment, skew, trim code, pump enabled).

    segments holds (name, code, skews, repeats, enabled); each skew is held
    for repeats cycles, two where the charge is read, because the charge a
    cycle can alternate from one cycle to the next.
    """
    cycles = []
    for name, code, skews, repeats, enabled in segments:
        decks.trim_levels(code)
        cycles += [(name, float(skew), code, enabled) for skew in skews for _ in range(repeats)]
    if not cycles:
        raise ValueError("a deck needs at least one cycle")
    return cycles


def pairs(rows, cycles, segment):
    """Mean skew and charge of each two successive cycles of a segment, and their difference."""
    chosen = [row for row, cycle in zip(rows, cycles) if cycle[0] == segment]
    if not chosen or len(chosen) % 2:
        raise ValueError(f"segment {segment} has {len(chosen)} cycles, not a whole number of pairs")
    out = []
    for first, second in zip(chosen[::2], chosen[1::2]):
        if first["charge"] is None or second["charge"] is None:
            raise ValueError(f"segment {segment} has a cycle with the pump off")
        out.append({"skew": (first["skew"] + second["skew"]) / 2,
                    "charge": (first["charge"] + second["charge"]) / 2,
                    "alternation": (first["charge"] - second["charge"]) / 2,
                    "late": (first["late"], second["late"]),
                    "inwin": (first["inwin"], second["inwin"])})
    return out


def t0_rises(count):
    return FIRST_EDGE + PERIOD * np.arange(count)


# stage edges

def edge_shape(time_points, value, vdd, level_time, edge):
    """Normalised shape of one edge around its mid-supply crossing.

    Returns times relative to the crossing and the fraction of the swing,
    from where the edge leaves EDGE_LOW of the swing to where it comes within
    EDGE_LOW of the other rail, EDGE_POINTS points evenly in time.
    """
    fraction = np.asarray(value, dtype=float) / vdd
    if edge == "fall":
        fraction = 1 - fraction
    index = int(np.searchsorted(time_points, level_time))
    low = np.flatnonzero(fraction[:index] <= EDGE_LOW)
    high = np.flatnonzero(fraction[index:] >= 1 - EDGE_LOW)
    if low.size == 0 or high.size == 0:
        raise ValueError(f"the {edge} edge at {level_time:.4e} s does not span the swing")
    start, stop = time_points[low[-1]], time_points[index + high[0]]
    grid = np.linspace(start, stop, EDGE_POINTS)
    shape = np.clip(np.interp(grid, time_points, fraction), 0.0, 1.0)
    shape[0], shape[-1] = 0.0, 1.0
    return grid - level_time, shape


def slew(relative, shape, low=SLEW_LOW, high=SLEW_HIGH):
    """Time from low to high of a rising fraction of the swing."""
    relative, shape = np.asarray(relative, dtype=float), np.asarray(shape, dtype=float)
    if np.any(np.diff(shape) < 0):
        shape = np.maximum.accumulate(shape)
    first = waves.crossings(relative, shape, low, "rise")
    last = waves.crossings(relative, shape, high, "rise")
    if first.size == 0 or last.size == 0:
        raise ValueError(f"the edge does not pass {low:.0%} and {high:.0%} of the swing")
    return float(last[-1] - first[0])


def node_edges(data, node, vdd, periods=SHAPE_PERIODS):
    """Rising and falling shapes, slews and high time of a line node in its last whole period."""
    time_points = data["time"]
    value = data[f"v({node})"]
    rises = waves.crossings(time_points, value, vdd / 2, "rise")
    falls = waves.crossings(time_points, value, vdd / 2, "fall")
    if rises.size < periods - 1:
        raise ValueError(f"{node}: {rises.size} rising edges in {periods} periods")
    rise = float(rises[-2]) if rises.size >= 2 else float(rises[-1])
    later = falls[falls > rise]
    if later.size == 0:
        raise ValueError(f"{node}: no falling edge after {rise:.4e} s")
    fall = float(later[0])
    rise_shape = edge_shape(time_points, value, vdd, rise, "rise")
    fall_shape = edge_shape(time_points, value, vdd, fall, "fall")
    return {"rise": rise_shape, "fall": fall_shape, "high": fall - rise,
            "rise_slew": slew(*rise_shape), "fall_slew": slew(*fall_shape)}


def measure_edges(folder, band, vctrl, vdd, cells, line_text):
    """Edges of the nominal stages that drive t0 and t5, at the bench's band and vctrl."""
    name = f"edges_b{band}"
    step = decks.max_step(spice.corner_name())
    deck = linedeck.LineDeck(
        title=f"offset bench, stage edges, band {band}, vctrl {vctrl:.4f}", band=band,
        vctrl=vctrl, cells=cells, line=line_text,
        reference=decks.reference_pwl("ref", "in", [PERIOD] * (SHAPE_PERIODS + 1)),
        probe=f"{name}.txt", saved=["v(xline.n0)", "v(xline.n5)"],
        stop=100e-12 + SHAPE_PERIODS * PERIOD + 0.6e-9, step=step).text()
    spice.run(deck, folder, name)
    data = waves.load(folder / f"{name}.txt")
    records.check_record(data, ["v(xline.n0)", "v(xline.n5)"], name=name)
    return {"n0": node_edges(data, "xline.n0", vdd), "n5": node_edges(data, "xline.n5", vdd)}


def edge_source(name, node, rises, edges, vdd):
    """A stage's own edges replayed at the given crossing times, through SOURCE_OHMS."""
    points = ["0 0"]
    for rise in rises:
        for kind, moment in (("rise", rise), ("fall", rise + edges["high"])):
            relative, shape = edges[kind]
            levels = shape if kind == "rise" else 1 - shape
            points += [f"{moment + offset:.6e} {level * vdd:.5f}"
                       for offset, level in zip(relative, levels)]
    return (f"v{name} {name}_src 0 pwl({' '.join(points)})\n"
            f"R{name} {name}_src {node} {SOURCE_OHMS}\n")


# deck

def level_pwl(levels_by_cycle, rises):
    """A static input that changes at t0 falling edges, from its first level at the start."""
    points = ["0 {vdd}" if levels_by_cycle[0] else "0 0"]
    for index in range(1, len(levels_by_cycle)):
        if levels_by_cycle[index] == levels_by_cycle[index - 1]:
            continue
        moment = rises[index] - 0.5 * PERIOD
        before, after = [("{vdd}" if level else "0")
                         for level in (levels_by_cycle[index - 1], levels_by_cycle[index])]
        points.append(f"{moment:.6e} {before} {moment + decks.EDGE:.6e} {after}")
    return f"pwl({' '.join(points)})"


def start_lines(state, guided):
    """Deck start from kept node voltages.

    Every node is held while the operating point is solved (.ic). In a
    guided start the pump and bias nodes take the voltages only as a first
    guess (.nodeset), so they settle to their own operating point.
    """
    lines = []
    for node, value in sorted(state.items()):
        free = guided and (node.startswith(GUIDED_PREFIXES) or node in GUIDED_NODES)
        lines.append(f"{'.nodeset' if free else '.ic'} v({node})={value:.6f}")
    return "\n".join(lines)


def leg_nodes(bit, replica=False):
    """Nodes of one trim leg, on the sink or the replica sink, from its switch down its stack."""
    name = f"xcp.{'v' if replica else 'w'}{bit}"
    return [name] + [f"{name}s{index}" for index in range(1, decks.TRIM_STACKS[bit])]


def trim_guess(state, code, kept=decks.TRIM_MID):
    """Kept voltages with the pump's trim legs set as a code other than the kept one sets them.

    At the kept code no leg conducts. A leg that the code enables takes the
    voltages of the base sink beside it (the sink's or the replica's), each
    node from the node at the same place down the longer or shorter stack.
    From the legs' own voltages the operating point at another code fell back
    on gmin stepping, which took as long as a cycle.
    """
    if decks.trim_legs(kept) != (0, 0):
        raise ValueError(f"trim code {kept} enables a leg, so it cannot be the kept one")
    if code == kept:
        return dict(state)
    guess = dict(state)
    for replica, legs in enumerate(decks.trim_legs(code)):
        base = "xcp.rn" if replica else "xcp.sn"
        source = [base] + [f"{base}{index}" for index in range(1, 8)]
        for node in source:
            if node not in state:
                raise ValueError(f"no kept voltage of {node}")
        for bit in range(decks.TRIM_LEGS):
            if not legs >> bit & 1:
                continue
            nodes = leg_nodes(bit, bool(replica))
            for index, node in enumerate(nodes):
                guess[node] = state[source[min(len(source) - 1,
                                               round(index * len(source) / len(nodes)))]]
    return guess


def offset_deck(setup, varied, names, cycles, probe, state=None, extra="", guided=False,
                tail=PERIOD):
    """Pump, detector, bias and t0 and t5 tap buffers over the given cycles.

    With state, a map of node to voltage, the deck starts from those
    voltages (start_lines). Without it the supply ramps up and the run
    starts from zero. The run ends tail after the last t0 edge.
    """
    cp, bias, pd, sample, tap0, tap5 = names
    vdd = setup["vdd"]
    rises = t0_rises(len(cycles))
    skews = np.array([cycle[1] for cycle in cycles])
    stop = rises[-1] + tail
    power_up = state is None
    supply = f"pwl(0 0 {POWER_UP:.4e} {{vdd}})" if power_up else "{vdd}"

    # detector inputs that the deck does not move, as in lock
    # The guard's outputs come through 1 kOhm, about the output resistance of
    # its 2-fin gates. They feed the up and dn gates alike, so what little the
    # output gates kick back onto them moves up and dn together: held so, the
    # nominal zero lay within 0.03 ps of the whole detector's at tt.
    lines = [f"vguard_en guard_en 0 {supply}"]
    lines += [f"v{node} {node} 0 {supply if high else 0}" for node, high in TAPS_LOCKED.items()]
    for node, high in GUARD_LOCKED.items():
        lines.append(f"v{node}_src {node}_src 0 {supply if high else 0}")
        lines.append(f"R{node}_src {node}_src {node} 1k")
    lines.append("vpreset preset 0 0")
    lines.append(f"ven cp_en 0 {level_pwl([cycle[3] for cycle in cycles], rises)}")
    codes = [decks.trim_levels(cycle[2]) for cycle in cycles]
    for node in codes[0]:
        lines.append(f"v{node} {node} 0 {level_pwl([levels[node] for levels in codes], rises)}")
    inputs = "\n".join(lines)

    saved = ("i(vhold) v(n0) v(n5) v(up) v(dn) v(late) v(inwin) v(xcp.dump) v(vctrl) "
             "v(xcp.vbp)")
    if power_up:
        start, held = "uic", ""
    else:
        start = ""
        held = start_lines(state, guided)
    return f"""offset bench, vctrl {setup['vctrl']:.4f}
{spice.header_text()}
{setup['cells']}
{varied}
{decks.OPTIONS}
vdd vdd 0 {supply}
vhold vctrl 0 {setup['vctrl']:.5f}
{inputs}

* stage edges into the tap inputs, loaded as the line loads them
{edge_source("e0", "n0", rises, setup["edges"]["n0"], vdd)}
{edge_source("e5", "n5", rises + skews, setup["edges"]["n5"], vdd)}
{setup["line_loads"]}
Xt0 vdd 0 n0 t0 t0b {tap0}
Xt5 vdd 0 n5 t5 t5b {tap5}

Xbias vdd 0 vctrl preset vbn vbp vbcp {decks.pump_ports(decks.pump_code(setup['band']))} {bias}
Xpd vdd 0 t0 t5 guard_en pass long short up upb dn dnb late inwin c0s c0w divclk {pd}
Xsample vdd 0 t1 t2 t3 t4 c0s c0w tq1 tq2 tq3 tq4 tq3b {sample}
Xcp vdd 0 up upb dn dnb cp_en vbcp vctrl {decks.TRIM_PORTS} {cp}
{setup["top_loads"]}
{setup["detector_loads"]}
{decks.CHARGE_TOLERANCE}
{held}
.control
tran {setup['step']:.3g} {stop:.6e} 0 {setup['step']:.3g} {start}
rusage all
wrdata {probe} {saved}
{extra}
.endc
.end
"""


# measurements

def cycle_charges(time_points, current, bounds):
    """Charge into the held node between successive bounds, by the trapezoid rule."""
    time_points, current = waves._pair(time_points, current)
    bounds = np.asarray(bounds, dtype=float)
    if bounds.ndim != 1 or bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise ValueError("bounds must be at least two increasing times")
    if bounds[0] < time_points[0] or bounds[-1] > time_points[-1]:
        raise ValueError(f"bounds [{bounds[0]}, {bounds[-1]}] lie outside the data "
                         f"[{time_points[0]}, {time_points[-1]}]")
    charges = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = (time_points > start) & (time_points < stop)
        points = np.concatenate(([start], time_points[inside], [stop]))
        samples = np.interp(points, time_points, current)
        charges.append(float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))))
    return np.array(charges)


def level(time_points, value, threshold, moment):
    if not time_points[0] <= moment <= time_points[-1]:
        raise ValueError(f"{moment:.4e} s lies outside the data")
    return int(np.interp(moment, time_points, value) > threshold)


RECORD_COLUMNS = ["i(vhold)", "v(n0)", "v(n5)", "v(late)", "v(inwin)", "v(xcp.dump)",
                  "v(vctrl)"]


def read_cycles(data, count, vdd, enabled):
    """Skew at the tap inputs, charge, late and inwin of every cycle.

    The skew is read where the tap buffers take the edges, at n0 and n5, so
    a tap buffer's own delay offset counts as static phase error.
    """
    expected = t0_rises(count)
    records.check_record(data, RECORD_COLUMNS, expected[0] - PERIOD / 2,
                         expected[-1] + PERIOD / 2, "offset record")
    time_points = data["time"]
    half = vdd / 2
    n0 = waves.crossings(time_points, data["v(n0)"], half, "rise")
    n5 = waves.crossings(time_points, data["v(n5)"], half, "rise")
    rows = []
    for index, nominal in enumerate(expected):
        near = n0[np.abs(n0 - nominal) < PERIOD / 2]
        if near.size != 1:
            raise ValueError(f"cycle {index}: {near.size} n0 edges near {nominal:.4e} s")
        edge = float(near[0])
        partner = n5[np.abs(n5 - edge) < PERIOD / 2]
        if partner.size != 1:
            raise ValueError(f"cycle {index}: {partner.size} n5 edges within half a period")
        bounds = np.array([edge - PERIOD / 2, edge + PERIOD / 2])
        row = {"skew": float(partner[0] - edge), "charge": None, "lag": edge - nominal,
               "late": level(time_points, data["v(late)"], half, edge + SAMPLE * PERIOD),
               "inwin": level(time_points, data["v(inwin)"], half, edge + SAMPLE * PERIOD),
               "dump_gap": float(np.interp(edge, time_points, data["v(xcp.dump)"])
                                 - np.interp(edge, time_points, data["v(vctrl)"]))}
        if enabled[index]:
            row["charge"] = float(cycle_charges(time_points, data["i(vhold)"], bounds)[0])
        rows.append(row)
    return rows


def read_tail(lags, margin=READ_MARGIN):
    """Time from a read deck's last scheduled t0 edge to its end.

    Each cycle's charge window closes half a period after the measured n0
    edge, which lags its scheduled time by the replayed edge's delay into the
    tap input. That delay grows with the tap's load, so the deck runs on past
    the latest lag measured.
    """
    lags = np.asarray(lags, dtype=float)
    if lags.ndim != 1 or lags.size == 0 or not np.all(np.isfinite(lags)):
        raise ValueError("the read tail needs the measured lag of at least one cycle")
    return PERIOD / 2 + max(float(np.max(lags)), 0.0) + margin


def zero_skew(skews, charges, span=FIT_SPAN, reach=REACH):
    """Skew of zero net charge a cycle, and the charge per second of skew there.

    The crossing is bracketed by the first change of sign in skew order, then
    a straight line is fitted to the bracketing pair and every point within
    span of the crossing, so a cycle's step noise averages out. Where every
    charge has one sign, the line through the three nearest points may reach
    up to reach beyond the last skew.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.ndim != 1 or skews.shape != charges.shape or skews.size < 2:
        raise ValueError("need at least two skews with one charge each")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise ValueError("skews or charges are not finite")
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    if np.any(np.diff(skews) <= 0):
        raise ValueError("two measurements share one skew")
    slope = np.polyfit(skews, charges, 1)[0]
    if not slope > 0:
        raise ValueError("the charge does not rise with the skew")

    # bracket, or extrapolate from the nearer end
    changes = np.flatnonzero((charges[:-1] < 0) & (charges[1:] >= 0))
    if changes.size:
        low = changes[0]
        rough = skews[low] - charges[low] * (skews[low + 1] - skews[low]) / (
            charges[low + 1] - charges[low])
        near = np.abs(skews - rough) <= span
        near[low:low + 2] = True
    elif charges[0] > 0:
        near = np.arange(skews.size) < 3
    elif charges[-1] < 0:
        near = np.arange(skews.size) >= skews.size - 3
    else:
        raise ValueError("the charge changes sign but never from below to above zero")
    if np.count_nonzero(near) < 2:
        raise ValueError("fewer than two points near the zero crossing")
    slope, offset = np.polyfit(skews[near], charges[near], 1)
    if not slope > 0:
        raise ValueError("the charge falls with the skew near the zero crossing")
    zero = -offset / slope
    if zero < skews[0] - reach or zero > skews[-1] + reach:
        raise ValueError(f"zero charge at {zero / PS:.1f} ps lies beyond the skews measured")
    return float(zero), float(slope)


def nearer_zero(skew, charge, slope, reach=REACH):
    """Zero-charge skew from one measured pair near it and the charge slope.

    A zero further than reach from the skew read is cut to reach, and the
    second value tells that it was, so the caller reads again there.
    """
    if not slope > 0:
        raise ValueError("the charge slope must be positive")
    move = -charge / slope
    if not np.isfinite(move):
        raise ValueError("the charge or slope is not finite")
    if abs(move) > reach:
        return float(skew + np.copysign(reach, move)), True
    return float(skew + move), False


def code_zero(reads, slope, span=BRACKET_SPAN, reach=REACH):
    """Zero-charge skew of one code from its reads, as (skew, charge) pairs.

    Where two reads at most span apart bracket the zero, the narrowest such
    pair gives it by straight-line interpolation. Otherwise the read with
    the least charge gives it through the slope, cut to reach as nearer_zero
    cuts it, because a wide bracket bends with the charge. Returns the zero,
    whether it was cut, and whether a bracket holds it.
    """
    if not reads:
        raise ValueError("no read of the code")
    points = sorted((float(skew), float(charge)) for skew, charge in reads)
    if not np.all(np.isfinite(points)):
        raise ValueError("a read's skew or charge is not finite")
    brackets = [(high[0] - low[0], low, high) for low, high in zip(points[:-1], points[1:])
                if low[1] < 0 <= high[1] and high[0] > low[0]]
    if brackets and min(brackets)[0] <= span:
        width, (low_skew, low_charge), (high_skew, high_charge) = min(brackets)
        zero = low_skew - low_charge * width / (high_charge - low_charge)
        return float(zero), False, True
    skew, charge = min(points, key=lambda point: abs(point[1]))
    zero, cut = nearer_zero(skew, charge, slope, reach)
    return zero, cut, False


def late_at(samples, skew):
    """late at a skew where the samples settle it: 1 above a skew that read 1, 0 below one
    that read 0, None in between."""
    ones = [value for value, flag in samples if flag == 1 and value <= skew]
    zeros = [value for value, flag in samples if flag == 0 and value >= skew]
    if ones and not zeros:
        return 1
    if zeros and not ones:
        return 0
    return None


class TrimWalk:
    """The sink trim's steps as the logic takes them.

    It starts at the reset code and steps coarse codes toward the side that
    late shows, at most travel steps. At the first reversal it turns back by
    single codes, at most one coarse step's worth, and stops at the second
    reversal, where late flips. A batch that reads late and early alike
    leaves the code where it is.
    """

    def __init__(self, start=decks.TRIM_MID, travel=decks.TRIM_TRAVEL,
                 coarse=decks.TRIM_COARSE, top=(1 << decks.TRIM_BITS) - 1):
        self.code = start
        self.direction = None
        self.steps = 0
        self.travel = travel
        self.coarse = coarse
        self.top = top
        self.fine = False
        self.path = [start]
        self.reason = None

    @property
    def done(self):
        return self.reason is not None

    def read(self, flags):
        """Take late as read at the zero-charge skew of the present code; give the next code
        or None where the walk stops."""
        if self.done:
            raise ValueError("the walk has stopped")
        flags = list(flags)
        if not flags or any(flag not in (0, 1) for flag in flags):
            raise ValueError(f"late must read 0 or 1: {flags}")
        if 0 < sum(flags) < len(flags):
            self.reason = "split"
            return None
        want = -1 if flags[0] else 1
        if self.direction is not None and want != self.direction:
            if self.fine:
                self.reason = "reversal"
                return None
            self.fine = True
            self.steps = 0
        if self.steps >= (self.coarse if self.fine else self.travel):
            self.reason = "travel"
            return None
        size = 1 if self.fine else self.coarse
        if not 0 <= self.code + want * size <= self.top:
            self.reason = "range"
            return None
        self.code += want * size
        self.direction = want
        self.steps += 1
        self.path.append(self.code)
        return self.code


# runs

def find_band(folder, vmid):
    """Band whose line is nearest one period at the preset voltage, from below."""
    low, high = 0, line.BANDS - 1
    while low < high:
        band = (low + high + 1) // 2
        delay = 5 * line.measure(band, vmid, folder)
        spice.log(f"band {band}: D = {delay / PERIOD:.3f} T at {vmid:.3f} V")
        if delay > PERIOD:
            high = band - 1
        else:
            low = band
    return low


def cpu_seconds(text):
    """ngspice's own CPU time from rusage."""
    for line_text in text.splitlines():
        words = line_text.split()
        if line_text.strip().lower().startswith("total analysis time") and words:
            return float(words[-1])
    raise ValueError("the ngspice log has no total analysis time")


def bench_setup(root, band, vctrl, vdd):
    """Netlists, loads and the nominal stage edges that every deck of a corner shares."""
    cells = spice.cell_netlist(CELLS)
    line_text = linedeck.line_text()
    top = (spice.ROOT / "spice/dll_top.sp").read_text()
    line_loads = (loads.node_loads(cells + line_text, "dll_line", ["n0"], ["Xs0", "Xt0"], "l0")
                  + loads.node_loads(cells + line_text, "dll_line", ["n5"], ["Xs5", "Xt5"],
                                     "l5"))
    top_loads = loads.node_loads(cells + line_text + top, "dll_top", TOP_NODES, TOP_HELD, "top")
    detector_loads = loads.node_loads(cells, "dll_pd", DETECTOR_NODES, DETECTOR_HELD, "pd")
    edges = measure_edges(root, band, vctrl, vdd, spice.cell_netlist(linedeck.CELLS[:-1]),
                          line_text)
    return {"cells": cells, "line_loads": line_loads, "top_loads": top_loads,
            "detector_loads": detector_loads, "edges": edges,
            "vdd": vdd, "vctrl": vctrl, "band": band,
            "step": decks.max_step(spice.corner_name())}


def pump_deck(setup, varied, names, state, probe, step=SETTLE_STEP):
    """Pump and bias block alone with the pump idle, from the nominal settled voltages.

    The seed's own devices start from the nominal servo and follower
    voltages, which kicks them by a few mV, and the record shows whether
    that kick dies away.
    """
    cp, bias = names[0], names[1]
    levels = {"up": False, "upb": True, "dn": False, "dnb": True, "cp_en": True,
              "preset": False, **decks.trim_levels()}
    kept = {node: value for node, value in state.items()
            if node.startswith(GUIDED_PREFIXES) or node in GUIDED_NODES}
    nodes = set(levels) | {"vctrl", "vbcp"}
    wires = [line for line in setup["top_loads"].splitlines()
             if line[:1] in "cC" and len(line.split()) > 2 and line.split()[1] in nodes]
    return f"""offset bench, pump settling, vctrl {setup['vctrl']:.4f}
{spice.header_text()}
{setup['cells']}
{varied}
{decks.OPTIONS}
vdd vdd 0 {{vdd}}
vhold vctrl 0 {setup['vctrl']:.5f}
{decks.static_inputs(levels)}
Xbias vdd 0 vctrl preset vbn vbp vbcp {decks.pump_ports(decks.pump_code(setup['band']))} {bias}
Xcp vdd 0 up upb dn dnb cp_en vbcp vctrl {decks.TRIM_PORTS} {cp}
{chr(10).join(wires)}
{start_lines(kept, False)}
.control
tran {step:.3g} {SETTLE_TIME:.4g} 0 {step:.3g}
rusage all
wrdata {probe} {' '.join(RIPPLE_NODES)}
.endc
.end
"""


class Runner:
    def __init__(self, setup):
        self.setup = setup
        self.vdd = setup["vdd"]
        self.state = None
        self.step = None
        self.slope = None
        self.zero = None
        self.lead = 0.0
        self.tail = None

    def names(self, seed):
        if seed == 0:
            return "", NOMINAL
        varied, _ = mismatch.vary(self.setup["cells"], COPIES, seed)
        return varied, PLACED

    def deck(self, seed, segments, folder, name):
        """One deck of a seed from its own operating point, with its fallback; rows and CPU.

        The detector and tap buffers are held at the settled nominal voltages
        while the operating point is solved and the pump and bias block find
        their own, so the run starts within a cycle of the seed's settled
        state. Holding every node left a seed's servo and follower at the
        nominal voltages, from which they took tens of cycles to settle at
        ss_hot.
        """
        if self.tail is None:
            raise BenchError("a read deck needs the nominal power-up's edge lag first")
        varied, names = self.names(seed)
        cycles = schedule(segments)
        probe = f"{name}.txt"
        starts = []
        for label, step in (("5 ps", FIRST_STEP), ("2 ps", FALLBACK_STEP)):
            setup = {**self.setup, "step": step}
            starts.append((label, offset_deck(setup, varied, names, cycles, probe,
                                              trim_guess(self.state, cycles[0][2]),
                                              guided=True, tail=self.tail)))
        # A code far from the middle can meet a singular matrix at the source
        # stack on the way through gmin stepping (seed 16 at code 50 at ss_hot),
        # which the stepping then completes.
        text, _ = seeds.run_starts(folder, name, starts, f"seed {seed}", stepped=True)
        data = waves.load(folder / probe)
        rows = read_cycles(data, len(cycles), self.vdd, [cycle[3] for cycle in cycles])
        return rows, cycles, cpu_seconds(text)

    def settling(self, seed, folder):
        """Swing of the seed's idle pump after the nominal voltages' kick, and its CPU."""
        varied, names = self.names(seed)
        name = f"seed{seed}_settling"
        starts = [(f"{step / PS:.0f} ps", pump_deck(self.setup, varied, names, self.state,
                                                    f"{name}.txt", step))
                  for step in (SETTLE_STEP, SETTLE_FALLBACK_STEP)]
        text, _ = seeds.run_starts(folder, name, starts, f"seed {seed}")
        data = waves.load(folder / f"{name}.txt")
        swing, node = final_swing(data, RIPPLE_NODES, RIPPLE_SPAN)
        return swing, node, cpu_seconds(text)

    def power_up(self, folder):
        """Nominal deck from a power-up: its settled node voltages and its zero-charge skew."""
        code = decks.TRIM_MID
        segments = [("settle", code, [0.0], SETTLE_CYCLES, False),
                    ("hold", code, [0.0], HOLD_CYCLES, True),
                    ("stair", code, [-STAIR, STAIR], 2, True),
                    ("end", code, [0.0], 2, True)]
        cycles = schedule(segments)
        name = "nominal_power_up"
        stop = t0_rises(len(cycles))[-1] + PERIOD
        starts = []
        for label, step in (("5 ps", FIRST_STEP), ("2 ps", FALLBACK_STEP)):
            setup = {**self.setup, "step": step}
            starts.append((label, offset_deck(setup, "", NOMINAL, cycles, f"{name}.txt",
                                              extra=f"set filetype=ascii\nwrite {name}.raw")))
        text, index = seeds.run_starts(folder, name, starts, "nominal")
        data = waves.load(folder / f"{name}.txt")
        records.check_record(data, RECORD_COLUMNS, FIRST_EDGE - PERIOD / 2, stop, name)
        rows = read_cycles(data, len(cycles), self.vdd, [cycle[3] for cycle in cycles])
        hold = pairs(rows, cycles, "hold")
        points = hold[-1:] + pairs(rows, cycles, "stair")
        zero, slope = zero_skew([point["skew"] for point in points],
                                [point["charge"] for point in points])
        drift = (hold[-1]["charge"] - hold[-2]["charge"]) / slope
        self.state = records.final_state(folder / f"{name}.raw", starts[index][1])
        (folder / f"{name}.raw").unlink()
        self.slope, self.zero = slope, zero
        self.tail = read_tail([row["lag"] for row in rows])
        self.lead = float(np.mean([cycle[1] - row["skew"] for row, cycle in zip(rows, cycles)
                                   if cycle[0] == "hold"]))

        # the replayed edges must keep the stage's slew at the tap inputs
        slews = {}
        for node in ("n0", "n5"):
            edges = node_edges(data, node, self.vdd)
            for kind in ("rise_slew", "fall_slew"):
                stage = self.setup["edges"][node][kind]
                slews[f"{node}_{kind}"] = edges[kind] / stage - 1
        return {"zero": zero, "slope": slope, "drift": drift, "cpu": cpu_seconds(text),
                "cycles": len(cycles), "slews": slews}

    def read(self, seed, code, skew, folder, tag, lead=None):
        """Charge and late of one pair at one code, after a start cycle: the zero-charge skew
        near it and the flags.

        skew is the skew wanted at the tap inputs. The edge source is moved by
        lead more, the gap between the source's skew and the tap inputs' of
        the seed's last read.
        """
        lead = self.lead if lead is None else lead
        segments = [("start", code, [skew + lead], START_HOLD, True),
                    ("read", code, [skew + lead], 2, True)]
        rows, cycles, cpu = self.deck(seed, segments, folder, f"seed{seed}_code{code}_{tag}")
        pair = pairs(rows, cycles, "read")[0]
        zero, cut = nearer_zero(pair["skew"], pair["charge"], self.slope)
        return {"zero": zero, "cut": cut, "skew": pair["skew"], "charge": pair["charge"],
                "late": pair["late"],
                "lead": skew + lead - pair["skew"],
                "alternation": abs(pair["alternation"]) / self.slope, "rows": rows,
                "cycles": len(cycles), "cpu": cpu}

    def trim_step(self, folder, code=decks.TRIM_MID + decks.TRIM_STEP_CODES):
        """Nominal zero-charge skew at a far code, and from it the step a code.

        The code is read again at the zero of the read before while that zero
        lies beyond one read's reach, as it does at ss_hot.
        """
        target, lead, cycles, cpu = self.zero, self.lead, 0, 0.0
        for attempt in range(REREADS + 1):
            result = self.read(0, code, target, folder, f"step{attempt + 1}", lead)
            cycles += result["cycles"]
            cpu += result["cpu"]
            if not result["cut"]:
                break
            target, lead = result["zero"], result["lead"]
        else:
            raise ValueError(f"the nominal zero at code {code} lies over "
                             f"{(REREADS + 1) * REACH / PS:.0f} ps from the one at code "
                             f"{decks.TRIM_MID}")
        self.step = (result["zero"] - self.zero) / (code - decks.TRIM_MID)
        return result["zero"], cycles, cpu

    def measure(self, seed, folder):
        """Settling check, then the trim walk; a seed that fails either carries its reason."""
        swing, node, cpu = self.settling(seed, folder)
        base = {"seed": seed, "swing": swing, "swing_node": node, "settling_cpu": cpu,
                "cpu": cpu, "read_cpu": 0.0, "cycles": 0, "decks": 1, "error": None}
        if swing > RIPPLE_LIMIT:
            base["error"] = (f"the idle pump still swings {swing * 1e3:.2f} mV on {node} "
                             f"{SETTLE_TIME * 1e9:.0f} ns after the kick")
            return base
        try:
            return {**base, **self.trim_walk(seed, folder, cpu)}
        except (spice.SimError, ValueError, ArithmeticError) as error:
            base["error"] = str(error)
            return base

    def trim_walk(self, seed, folder, cpu):
        """Walk the trim as the logic would, reading late at each code's zero-charge skew."""
        samples = []
        zeros, reads, near_codes, found = {}, {}, {}, {}
        alternation = 0.0
        cycles = 0
        decks_run = 1
        settling_cpu = cpu
        walk = TrimWalk()
        code, target, lead = walk.code, self.zero, self.lead
        far = 0

        def read_once(code, target, lead):
            nonlocal cycles, cpu, decks_run, alternation
            result = self.read(seed, code, target, folder, decks_run, lead)
            decks_run += 1
            cycles += result["cycles"]
            cpu += result["cpu"]
            alternation = max(alternation, result["alternation"])
            samples.extend((row["skew"], row["late"]) for row in result["rows"])
            found.setdefault(code, []).append(result)
            zero, cut, bracketed = code_zero([(read["skew"], read["charge"])
                                              for read in found[code]], self.slope)
            nearest = min(found[code], key=lambda read: abs(read["skew"] - zero))
            close = abs(nearest["skew"] - zero) <= READ_TOLERANCE
            return {"zero": zero, "cut": cut, "close": close, "near": close or bracketed,
                    "nearest": nearest, "lead": result["lead"]}

        def read_code(code, target, lead):
            for attempt in range(REREADS + 1):
                state = read_once(code, target, lead)
                lead = state["lead"]
                settled = None if state["cut"] else late_at(samples, state["zero"])
                if state["close"] or settled is not None:
                    break
                target = state["zero"]
            if state["cut"]:
                raise ValueError(f"seed {seed}: no zero-charge skew within {REACH / PS:.0f} ps "
                                 f"of the last of {REREADS + 1} reads at code {code}")
            return state, settled, lead

        while True:
            # A code that the fine steps reach again keeps its reads, as the
            # logic's batch there reads the same late without jitter.
            if code in reads:
                taken = walk.read(reads[code])
                if taken is None:
                    break
                target = zeros[code] + (taken - code) * self.step
                code = taken
                continue

            # read at the best guess of the zero until late there is known
            state, settled, lead = read_code(code, target, lead)
            zeros[code] = state["zero"]
            near_codes[code] = state["near"]
            if not state["close"] and settled is None:
                far += 1
                spice.log(f"seed {seed}: late read "
                          f"{abs(state['zero'] - state['nearest']['skew']) / PS:.2f} ps from the "
                          f"zero at code {code} after {REREADS} rereads")
            if settled is not None and not state["close"]:
                flags = (settled, settled)
            else:
                flags = state["nearest"]["late"]
            reads[code] = flags
            taken = walk.read(flags)
            if taken is None:
                break
            target = zeros[code] + (taken - code) * self.step
            code = taken

        # the error after the trim is from a read near it or two that bracket it
        if not near_codes[walk.code]:
            target = zeros[walk.code]
            for attempt in range(REREADS + 1):
                state = read_once(walk.code, target, lead)
                lead = state["lead"]
                target = state["zero"]
                if state["near"] and not state["cut"]:
                    break
            else:
                far += 1
                spice.log(f"seed {seed}: the zero at code {walk.code} lies "
                          f"{abs(state['zero'] - state['nearest']['skew']) / PS:.2f} ps from "
                          f"its nearest read after {REREADS + 1} reads")
            zeros[walk.code] = state["zero"]

        low, high = sampler_bracket(samples)
        sampler = (low + high) / 2 if np.isfinite(low + high) else None
        return {"zero": zeros[decks.TRIM_MID], "code": walk.code,
                "path": walk.path, "reason": walk.reason, "trimmed": zeros[walk.code],
                "zeros": zeros, "reads": reads, "sampler": sampler,
                "sampler_width": high - low, "far_reads": far, "cpu": cpu,
                "read_cpu": cpu - settling_cpu, "cycles": cycles, "decks": decks_run,
                "alternation": alternation}


def sampler_bracket(samples):
    """Highest skew that read early and lowest that read late, at least the mixed span apart."""
    zeros = [skew for skew, flag in samples if flag == 0]
    ones = [skew for skew, flag in samples if flag == 1]
    if not zeros or not ones:
        return -np.inf if not zeros else max(zeros), np.inf if not ones else min(ones)
    low, high = max(zeros), min(ones)
    if low - high > MIXED:
        raise ValueError(f"late reads 0 at {low / PS:+.2f} ps and 1 at {high / PS:+.2f} ps")
    return min(low, high), max(low, high)


def nominal_static_error(root, band, vctrl, vdd, pool):
    """Static error of the nominal loop at one band and vctrl, trimmed as the logic would.

    The offset bench's own method on nominal devices, for a bench that needs
    the loop's static error without running the loop.
    """
    setup = bench_setup(root, band, vctrl, vdd)
    runner = Runner(setup)
    settle = pool.call(lambda seed, folder: runner.power_up(folder), 0)
    _, far_cycles, far_cpu = pool.call(lambda seed, folder: runner.trim_step(folder), 0)
    result = pool.call(runner.measure, 0)
    if result["error"]:
        raise ValueError(f"nominal devices: {result['error']}")
    result.update({"power_up": settle["zero"], "step": runner.step,
                   "cycles": result["cycles"] + settle["cycles"] + far_cycles,
                   "cpu": result["cpu"] + settle["cpu"] + far_cpu})
    return result


def summary(result):
    if result["error"]:
        return f"seed {result['seed']:2d}: no figure, {result['error']}"
    path = " ".join(f"{code}:{result['zeros'][code] / PS:+.2f}" for code in result["path"])
    sampler = ("unbracketed" if result["sampler"] is None
               else f"{result['sampler'] / PS:+.1f} ps (+-{result['sampler_width'] / 2 / PS:.1f})")
    return (f"seed {result['seed']:2d}: {result['zero'] / PS:+6.2f} ps at code "
            f"{decks.TRIM_MID}, sampler {sampler}, codes {path} ps, stops at {result['code']} "
            f"({result['reason']}) with {result['trimmed'] / PS:+6.2f} ps; "
            f"{result['decks']} decks, {result['cycles']} cycles, {result['cpu']:.0f} s")


def write_table(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "spe_pretrim_ps", "sampler_ps", "sampler_width_ps", "end_code",
                         "stop", "spe_trimmed_ps", "codes_ps", "late_reads", "alternation_ps",
                         "pump_swing_mv", "decks", "cycles", "cpu_s", "error"])
        for result in results:
            swing = f"{result['swing'] * 1e3:.3f}"
            if result["error"]:
                writer.writerow([result["seed"]] + [""] * 9
                                + [swing, result["decks"], result["cycles"],
                                   f"{result['cpu']:.1f}", result["error"]])
                continue
            writer.writerow([
                result["seed"], f"{result['zero'] / PS:.3f}",
                "" if result["sampler"] is None else f"{result['sampler'] / PS:.2f}",
                f"{result['sampler_width'] / PS:.2f}",
                result["code"], result["reason"], f"{result['trimmed'] / PS:.3f}",
                " ".join(f"{code}:{result['zeros'][code] / PS:.3f}" for code in result["path"]),
                " ".join(f"{code}:{''.join(str(flag) for flag in flags)}"
                         for code, flags in result["reads"].items()),
                f"{result['alternation'] / PS:.2f}", swing, result["decks"], result["cycles"],
                f"{result['cpu']:.1f}", ""])


def main():
    started = time.time()
    corner = spice.corner_name()
    vdd = spice.corner_vdd()
    vmid = vdd / 2
    root = spice.work_dir("offset")
    workers = seeds.worker_count()
    spice.log(f"corner {corner}, runs in {root}, {workers} workers")

    # band that the search leaves at the preset voltage, and its stage edges
    band = find_band(root, vmid)
    setup = bench_setup(root, band, vmid, vdd)
    runner = Runner(setup)
    for node in ("n0", "n5"):
        edges = setup["edges"][node]
        spice.log(f"band {band}, vctrl {vmid:.3f} V: the stage edge into {node} rises in "
                  f"{edges['rise_slew'] / PS:.1f} ps and falls in {edges['fall_slew'] / PS:.1f} "
                  f"ps (20 to 80 %)")

    # nominal power-up, whose settled state starts every other deck
    pool = seeds.SeedRunner(root, workers)
    settle = pool.call(lambda seed, folder: runner.power_up(folder), 0)
    slew_gap = max(abs(value) for value in settle["slews"].values())
    spice.log(f"nominal power-up: {settle['zero'] / PS:+.2f} ps at code {decks.TRIM_MID}, "
              f"hold drift {settle['drift'] / PS:+.2f} ps, tap input slews within "
              f"{100 * slew_gap:.1f} % of the stage's, {len(runner.state)} node voltages kept")

    # trim step on the nominal devices, for the first guess at each new code
    zero_far, far_cycles, far_cpu = pool.call(lambda seed, folder: runner.trim_step(folder), 0)
    spice.log(f"nominal: {zero_far / PS:+.2f} ps at code "
              f"{decks.TRIM_MID + decks.TRIM_STEP_CODES}, so {runner.step / PS:+.2f} ps a code")

    # nominal and every seed over the workers
    def report(seed, result):
        spice.log(summary(result))
    results = pool.run(runner.measure, [0, *SEEDS], report)
    by_seed = {result["seed"]: result for result in results}
    table = root / "offset_table.csv"
    write_table(table, results)
    spice.log(f"table in {table}")
    nominal = by_seed[0]
    if nominal["error"]:
        raise BenchError(f"nominal devices: {nominal['error']}")

    # figures over the seeds that have one
    measured = [by_seed[seed] for seed in SEEDS if not by_seed[seed]["error"]]
    failed = [seed for seed in SEEDS if by_seed[seed]["error"]]
    start_gap = nominal["zero"] - settle["zero"]
    before = np.array([result["zero"] for result in measured])
    after = np.array([result["trimmed"] for result in measured])
    samplers = [result["sampler"] for result in measured
                if result["sampler"] is not None and result["sampler_width"] <= SAMPLER_WIDTH]
    if len(measured) >= 2:
        worst = int(np.argmax(np.abs(after)))
        waves.figure("spe_worst_ps", float(np.max(np.abs(after))) / PS)
        waves.figure("spe_worst_seed", measured[worst]["seed"])
        waves.figure("spe_sigma_ps", float(np.std(after, ddof=1)) / PS)
        waves.figure("spe_worst_pretrim_ps", float(np.max(np.abs(before))) / PS)
        waves.figure("spe_sigma_pretrim_ps", float(np.std(before, ddof=1)) / PS)
    waves.figure("spe_nominal_ps", nominal["zero"] / PS)
    waves.figure("spe_nominal_trimmed_ps", nominal["trimmed"] / PS)
    if len(samplers) >= 2:
        waves.figure("sampler_offset_sigma_ps", float(np.std(samplers, ddof=1)) / PS)
    waves.figure("sampler_bracketed_seeds", len(samplers))
    waves.figure("measured_seeds", len(measured))
    waves.figure("unsettled_seeds", sum(1 for seed in failed
                                        if by_seed[seed]["swing"] > RIPPLE_LIMIT))
    waves.figure("pump_swing_worst_mv", max(result["swing"] for result in results) * 1e3)
    waves.figure("trim_step_ps", runner.step / PS)
    waves.figure("start_gap_ps", start_gap / PS)
    waves.figure("slew_gap_pct", 100 * slew_gap)
    waves.figure("stage_rise_slew_ps", setup["edges"]["n5"]["rise_slew"] / PS)
    waves.figure("stage_fall_slew_ps", setup["edges"]["n5"]["fall_slew"] / PS)
    walked = [result for result in results if not result["error"]]
    waves.figure("alternation_worst_ps", max(result["alternation"] for result in walked) / PS)
    waves.figure("late_far_reads", sum(result["far_reads"] for result in walked))
    waves.figure("band", band)

    # cost
    cycles = settle["cycles"] + far_cycles + sum(result["cycles"] for result in results)
    seconds = settle["cpu"] + far_cpu + sum(result["read_cpu"] for result in results)
    waves.figure("cpu_s_per_cycle", seconds / cycles)
    waves.figure("cycles_per_seed", float(np.mean([result["cycles"] for result in measured]))
                 if measured else 0.0)
    waves.figure("settling_cpu_s_per_seed",
                 float(np.mean([result["settling_cpu"] for result in results])))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves.figure("cpu_min", (usage.ru_utime + usage.ru_stime) / 60)
    waves.figure("wall_min", (time.time() - started) / 60)

    # a start, a drift or an edge that the deck does not hold, or a seed without a figure
    problems = []
    if abs(start_gap) > START_AGREEMENT:
        problems.append(f"the nominal from its own operating point lies {start_gap / PS:+.2f} ps "
                        f"from the power-up, over {START_AGREEMENT / PS:.1f} ps")
    if abs(settle["drift"]) > HOLD_DRIFT:
        problems.append(f"the power-up deck still drifts {settle['drift'] / PS:+.2f} ps a pair")
    if slew_gap > SLEW_AGREEMENT:
        problems.append(f"the tap input slews lie {100 * slew_gap:.1f} % from the stage's, "
                        f"over {100 * SLEW_AGREEMENT:.0f} %")
    problems += [f"no figure for seed {seed}: {by_seed[seed]['error']}" for seed in failed]
    if problems:
        raise BenchError("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, seeds.SeedError, spice.SimError, mismatch.MismatchError, ValueError,
            OSError) as error:
        spice.log(f"FAIL {error}")
        sys.exit(1)
