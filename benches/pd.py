#!/usr/bin/env python3
"""Phase detector bench"""
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.lib import decks, mismatch, spice, waves  # noqa: E402

PERIOD = 1.25e-9
PS = 1e-12
QUIET = 3e-9
POWER_UP = 100e-12
GRID_STEP = 2e-12
# Time grid about each source edge. The tap buffer puts t0 66 ps after the
# source edge at tt, more at ss_hot, so the grid runs from about 40 ps before
# the tap's edge to 80 ps after it.
GRID_SPAN = (30e-12, 150e-12)
# With the charge tolerance ngspice takes steps down to 1e-17 s after a
# breakpoint, which the default 8 digits print as equal times, so the
# records carry 12
RECORD_DIGITS = "set numdgt=12"
LOCKED_PATTERN = "0011"

# Line cases as D / T and cycles. The start case comes first, straight
# after the quiet time, so its first t0 edge has no t5 before it.
CASES = [("start", 0.87, 3), ("short", 0.90, 2), ("lock", 1.00, 3), ("long", 1.10, 2)]
# the pump settles for about eight cycles after the taps start at ss_hot
SWEEP_SETTLE = 8
SWEEP_PS = [-20, -17] + list(range(-14, 15)) + [17, 20]
# The late threshold is read again in 0.2 ps steps, up and then down, so a
# threshold that hangs on the sampler's previous state shows as hysteresis
FINE_STEP_PS = 0.2
FINE_SPAN_PS = 2.0

# Measurement span around each t0 rise, as shares of the period
BEFORE = 0.35
AFTER = 0.65
SAMPLE = 0.45

# judged figures
DEAD_ZONE_PS = 5
OUTER_PS = 10
# The 5 ps step at tt and ss_hot leaves about 0.5 ps of noise on each pulse
# width, so a departure below 1.5 ps is not a dead zone. The slope ratio is
# the sharper test.
RESIDUAL_LIMIT_PS = 1.5
SLOPE_RATIO = (0.8, 1.25)
WINDOW_EDGE_PS = (4.0, 12.0)
CENTRE_LIMIT_PS = 3.0
LATE_LIMIT_PS = 3.0
STATIC_SKEW_LIMIT_PS = 1.0
HYSTERESIS_LIMIT_PS = 0.5
# The overlap is about 1.5 ps wider at zero skew than 10 ps away at ss_hot,
# so up - dn moves up to 1.13 ps a ps there
GAIN_RANGE = (0.8, 1.25)
REFDIV_CYCLES = 32
# share of a period after t0 by which the guard has read the new tap pattern
GUARD_SETTLE = 0.1

OUTPUTS = ["up", "upb", "dn", "dnb", "late", "inwin", "tq1", "tq2", "tq3", "tq4", "refdiv"]
PROBES = ["xcp.ua", "xcp.db"]


def stimulus(segments):
    """Line delay of every reference cycle, from (name, D/T, cycles) segments."""
    names, delays = [], []
    for name, ratio, cycles in segments:
        names += [name] * cycles
        delays += [ratio * PERIOD] * cycles
    return names, np.array(delays)


def tap_edges(delays, quiet=QUIET):
    """Rise times and periods of every tap, tap k rising k D / 5 after its t0 edge."""
    t0_rises = quiet + PERIOD * np.arange(len(delays))
    for tap in range(6):
        rises = t0_rises + tap * delays / 5
        yield tap, rises, np.append(np.diff(rises), PERIOD)


def tap_sources(delays, quiet=QUIET):
    """Drivers of the six tap buffers."""
    return "".join(decks.reference_pwl(f"s{tap}", f"n{tap}", periods, start=rises[0])
                   for tap, rises, periods in tap_edges(delays, quiet))


def time_grid(delays, quiet=QUIET, falling=False):
    """Source whose corners put time points every GRID_STEP around the t0 and t5 edges.

    At the corners' maximum step an edge can land up to 1 ps off, which
    swamps the skews that the bench resolves. The finer grid only covers the
    edges, so it costs far less than a smaller step everywhere. With falling
    set it covers the falling edges of t0 and t5 too.
    """
    t0_rises = quiet + PERIOD * np.arange(len(delays))
    edges = [t0_rises, t0_rises + delays]
    if falling:
        edges += [rises + decks.DUTY * PERIOD for rises in edges]
    edges = np.sort(np.concatenate(edges))
    points = []
    for edge in edges:
        points.extend(np.arange(edge + GRID_SPAN[0], edge + GRID_SPAN[1], GRID_STEP))
    points = np.unique(np.round(np.array(points) / GRID_STEP)) * GRID_STEP

    # Keep clear of the tap sources' own corners, because two breakpoints a
    # rounding error apart stopped a run with "timestep too small"
    corners = []
    for _, rises, periods in tap_edges(delays, quiet):
        source_rises, falls = decks.reference_edges(periods, start=rises[0])
        corners += [source_rises, source_rises + decks.EDGE, falls, falls + decks.EDGE]
    corners = np.sort(np.concatenate(corners))
    nearest = np.clip(np.searchsorted(corners, points), 1, corners.size - 1)
    gap = np.minimum(np.abs(points - corners[nearest - 1]), np.abs(points - corners[nearest]))
    points = points[gap > GRID_STEP / 4]

    pairs = [f"{moment:.6e} {index % 2}m" for index, moment in enumerate(points)]
    lines = [" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    body = "\n+ ".join(lines)
    # A capacitor on this node stopped the tt deck at power-up with "timestep
    # too small", so the grid source drives a resistor alone
    return f"vgrid grid 0 pwl(0 0\n+ {body})\nRgrid grid 0 1k\n"


def supplies():
    """Supplies and static inputs, ramped up from zero.

    The detector, the pump latches and the amplifiers have no DC solution
    that ngspice finds, so every deck starts from zero as a power-up. A
    supply that steps at time zero stopped the tt decks with "timestep too
    small" 24 ps in, so the supplies and the 1 kOhm static inputs ramp up
    over POWER_UP instead, and the taps stay quiet until the bias has settled.
    """
    ramp = f"pwl(0 0 {POWER_UP:.3e} {{vdd}})"
    lines = [f"vdd vdd 0 {ramp}", f"vpd vdd_pd 0 {ramp}"]
    levels = {"guard_en": True, "cp_en": True, "preset": False, **decks.trim_levels()}
    for node, high in levels.items():
        lines.append(f"v{node}_src {node}_src 0 {ramp if high else 0}")
        lines.append(f"R{node}_src {node}_src {node} 1k")
    return "\n".join(lines)


def deck(header, cells, delays, probe, corner, step=None):
    stop = QUIET + PERIOD * (len(delays) + 0.5)
    taps = " ".join(f"t{tap}" for tap in range(6))
    tapbs = " ".join(f"t{tap}b" for tap in range(6))
    loads = "\n".join(f"C{net} {net} 0 {{cwire}}" for net in
                      ["up", "upb", "dn", "dnb", "vbn", "vbp", "vbcp", "outp", "outn",
                       "guard_en", "cp_en", "preset"]
                      + OUTPUTS[4:]
                      + [f"t{tap}" for tap in range(6)] + [f"t{tap}b" for tap in range(6)])
    saved = " ".join(f"v({net})" for net in ["t0", "t1", "t5"] + OUTPUTS + PROBES)
    return f"""phase detector bench
{header}
{cells}
{decks.DRIVERS}
{decks.OPTIONS}
{decks.CHARGE_TOLERANCE}
{os.environ.get("PD_EXTRA", "")}
{supplies()}
* line nodes through bench drivers into alike tap buffers
{tap_sources(delays)}
{time_grid(delays)}
""" + "\n".join(f"Xtap{tap} vdd 0 n{tap} t{tap} t{tap}b dll_tap" for tap in range(6)) + f"""

* taps loaded by the combiner, as in dll_top
Xcomb vdd 0 {taps} {tapbs} outp outn dll_comb

* detector, pump and bias, with vctrl held at mid-window
Xpd vdd_pd 0 {taps} guard_en up upb dn dnb late inwin tq1 tq2 tq3 tq4 divclk dll_pd
Xdiv vdd_pd 0 divclk refdiv dll_div
Xcp vdd 0 up upb dn dnb cp_en vbcp vctrl {decks.TRIM_PORTS} dll_cp
Xbias vdd 0 vctrl preset vbn vbp vbcp {decks.pump_ports(decks.PUMP_CODE_REFERENCE)} dll_bias
vhold vctrl 0 {{vdd/2}}

* wire loads
{loads}

.control
{RECORD_DIGITS}
tran {step or decks.max_step(corner):.3g} {stop:.5e} uic
wrdata {probe} {saved} i(vhold) i(vpd)
.endc
.end
"""


# measurements

def cycle_starts(t0_rises, count, quiet=QUIET):
    """The t0 rise of every stimulus cycle, checking that each is there."""
    expected = quiet + PERIOD * np.arange(count)
    if len(t0_rises) < count:
        raise ValueError(f"t0 rises {len(t0_rises)} times, the stimulus has {count} cycles")
    rises = np.asarray(t0_rises[:count], dtype=float)
    drift = np.abs(rises - expected - (rises[0] - expected[0]))
    if np.max(drift) > 0.05 * PERIOD:
        raise ValueError("t0 rises do not follow the stimulus period")
    return rises


def high_time(time, value, level, start, stop):
    """Time that value spends above level within [start, stop]."""
    if not start < stop:
        raise ValueError(f"empty span [{start}, {stop}]")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"span [{start}, {stop}] lies outside the data")
    rises = waves.crossings(time, value, level, "rise")
    falls = waves.crossings(time, value, level, "fall")
    edges = sorted([(moment, 1) for moment in rises] + [(moment, 0) for moment in falls])
    state = int(np.interp(start, time, value) > level)
    total, opened = 0.0, start if state else None
    for moment, rising in edges:
        if moment <= start:
            continue
        if moment >= stop:
            break
        if rising and opened is None:
            opened = moment
        elif not rising and opened is not None:
            total += moment - opened
            opened = None
    if opened is not None:
        total += stop - opened
    return total


def level_at(time, value, level, moment):
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment} lies outside the data")
    return int(np.interp(moment, time, value) > level)


def charge(time, current, start, stop):
    """Charge that a held source takes in over [start, stop]."""
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ValueError(f"span [{start}, {stop}] lies outside the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, current)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


def intended_skews(delays):
    """Skew of t5 against each t0 edge, from the delay of the edge before it."""
    return [None] + [float(delay - PERIOD) for delay in delays[:-1]]


def cycles(data, names, delays, vdd, quiet=QUIET, pump=True):
    """Skew, pulse widths, flags and pump charge of every stimulus cycle."""
    time = data["time"]
    half = vdd / 2
    starts = cycle_starts(waves.crossings(time, data["v(t0)"], half, "rise"), len(names),
                          quiet)
    t5 = waves.crossings(time, data["v(t5)"], half, "rise")
    rows = []
    for name, centre, intended in zip(names, starts, intended_skews(delays)):
        begin, end = centre - BEFORE * PERIOD, centre + AFTER * PERIOD
        sample = centre + SAMPLE * PERIOD
        near = t5[(t5 > centre - PERIOD / 2) & (t5 < centre + PERIOD / 2)]
        rows.append({
            "name": name,
            "t0": centre,
            "intended": intended,
            "skew": float(near[0] - centre) if len(near) == 1 else None,
            "up": high_time(time, data["v(up)"], half, begin, end),
            "dn": high_time(time, data["v(dn)"], half, begin, end),
            "late": level_at(time, data["v(late)"], half, sample),
            "inwin": level_at(time, data["v(inwin)"], half, sample),
            "tq": "".join(str(level_at(time, data[f"v(tq{tap})"], half, sample))
                          for tap in range(1, 5)),
            "charge": charge(time, data["i(vhold)"], begin, end) if pump else None,
        })
    return rows


def flag_edges(skews, flags):
    """Skews at which a flag turns on and off, halfway between the samples either side.

    The flag must read 0, then 1 over one run, then 0 again. A flag that
    never opens, stays open at an end of the sweep or opens twice fails.
    """
    order = np.argsort(skews)
    skews = np.asarray(skews, dtype=float)[order]
    flags = np.asarray(flags, dtype=int)[order]
    if skews.size < 3:
        raise ValueError("too few points for a window")
    changes = np.flatnonzero(np.diff(flags) != 0)
    if flags[0] != 0 or flags[-1] != 0 or len(changes) != 2:
        raise ValueError(f"the flag does not open once over the sweep: {''.join(map(str, flags))}")
    low = (skews[changes[0]] + skews[changes[0] + 1]) / 2
    high = (skews[changes[1]] + skews[changes[1] + 1]) / 2
    return low, high


def step_edge(skews, flags):
    """Skew at which a flag steps from 0 to 1 exactly once."""
    order = np.argsort(skews)
    skews = np.asarray(skews, dtype=float)[order]
    flags = np.asarray(flags, dtype=int)[order]
    changes = np.flatnonzero(np.diff(flags) != 0)
    if flags[0] != 0 or flags[-1] != 1 or len(changes) != 1:
        raise ValueError(f"the flag does not step once from 0 to 1: {''.join(map(str, flags))}")
    return (skews[changes[0]] + skews[changes[0] + 1]) / 2


def zero_skew(skews, values):
    """Skew at which a straight line through the points crosses zero, and its slope."""
    skews = np.asarray(skews, dtype=float)
    values = np.asarray(values, dtype=float)
    if skews.size < 2 or skews.size != values.size or np.ptp(skews) == 0:
        raise ValueError("need points at two skews or more")
    slope, offset = np.polyfit(skews, values, 1)
    if slope == 0:
        raise ValueError("the line has no slope")
    return -offset / slope, slope


def dead_zone(skews, charges, inner=DEAD_ZONE_PS * PS, outer=OUTER_PS * PS):
    """Pump charge against skew near zero, measured against its slope further out.

    Gives the slope within +-inner, its ratio to the slope of the points
    beyond +-outer, the worst departure from the inner line in seconds of
    skew, and the skew of zero charge.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    near = np.abs(skews) <= inner + 0.01 * PS
    far = np.abs(skews) >= outer - 0.01 * PS
    if np.sum(near) < 5 or np.sum(far & (skews > 0)) < 2 or np.sum(far & (skews < 0)) < 2:
        raise ValueError("the sweep does not cover both signs near and far from zero")
    zero, slope = zero_skew(skews[near], charges[near])
    _, outer_slope = zero_skew(skews[far], charges[far])
    if slope <= 0 or outer_slope <= 0:
        raise ValueError("the pump charge does not rise with skew")
    line = slope * (skews[near] - zero)
    residual = float(np.max(np.abs(charges[near] - line)) / slope)
    return {"slope": slope, "ratio": slope / outer_slope, "residual": residual, "zero": zero}


def turn_on(time, trigger, target, level, trigger_edge, target_edge, start, stop):
    """Worst delay from a trigger edge to the next target edge over [start, stop]."""
    first = waves.crossings(time, trigger, level, trigger_edge)
    then = waves.crossings(time, target, level, target_edge)
    first = first[(first >= start) & (first <= stop)]
    if first.size == 0:
        raise ValueError("no trigger edge in the span")
    delays = []
    for moment in first:
        following = then[then > moment]
        if following.size == 0 or following[0] - moment > PERIOD / 2:
            raise ValueError(f"no target edge after the trigger at {moment:.4e}")
        delays.append(following[0] - moment)
    return float(max(delays))


# bench

class Checks:
    def __init__(self):
        self.failures = []

    def __call__(self, ok, message):
        if not ok:
            self.failures.append(message)
            spice.log(f"FAIL {message}")


def report_case(rows, name, check):
    found = [row for row in rows if row["name"] == name]
    if not found:
        raise ValueError(f"no cycle for case {name}")
    row = found[-1]
    waves.figure(f"{name}_up_ps", row["up"] / PS)
    waves.figure(f"{name}_dn_ps", row["dn"] / PS)
    waves.figure(f"{name}_late", row["late"])
    waves.figure(f"{name}_inwin", row["inwin"])
    waves.figure(f"{name}_tq", int(row["tq"]))
    waves.figure(f"{name}_charge_fc", row["charge"] * 1e15)
    check(row["tq"] == LOCKED_PATTERN, f"{name}: tq reads {row['tq']}")
    return row


def evaluate_cases(data, vdd, check):
    names, delays = stimulus(CASES)
    rows = cycles(data, names, delays, vdd)
    time = data["time"]
    spice.log("case   skew ps   up ps   dn ps  late inwin  tq    charge fC")
    for row in rows:
        skew = f"{row['skew'] / PS:8.1f}" if row["skew"] is not None else "    none"
        spice.log(f"{row['name']:6} {skew} {row['up'] / PS:7.1f} {row['dn'] / PS:7.1f} "
                  f"{row['late']:5} {row['inwin']:5}  {row['tq']}  {row['charge'] * 1e15:8.3f}")

    # the first t0 edge has no partner, and up stays low after it
    # The tap samplers power up reading 1111, so the guard forces up until the
    # first t0 edge samples 0000 and forces dn for a cycle instead.
    first = rows[0]
    check(first["skew"] is None, "start: a t5 edge came before the first t0 edge")
    after_first = high_time(time, data["v(up)"], vdd / 2, first["t0"] + GUARD_SETTLE * PERIOD,
                            first["t0"] + AFTER * PERIOD)
    check(after_first == 0, f"start: up is high for {after_first / PS:.0f} ps after the first t0 edge")

    # the pump lengthens a line that starts 0.87 T short
    start = [row for row in rows if row["name"] == "start"][1:]
    worst = max(row["charge"] for row in start)
    waves.figure("start_worst_charge_fc", worst * 1e15)
    check(worst < 0, "start: the pump does not lengthen the line every cycle")
    report_case(rows, "start", check)

    short = report_case(rows, "short", check)
    check(short["late"] == 0 and short["inwin"] == 0 and short["charge"] < 0,
          "short: late, inwin or the pump sign is wrong")
    long = report_case(rows, "long", check)
    check(long["late"] == 1 and long["inwin"] == 0 and long["charge"] > 0,
          "long: late, inwin or the pump sign is wrong")

    # PFD overlap, pump steering and power in lock
    lock = report_case(rows, "lock", check)
    # the first locked cycle still meets the t5 of the short line
    locked = [row for row in rows if row["name"] == "lock"][1:]
    check(all(row["inwin"] == 1 for row in locked), "lock: inwin low in a locked cycle")
    begin, end = locked[0]["t0"] - BEFORE * PERIOD, locked[-1]["t0"] + AFTER * PERIOD
    up_on = turn_on(time, data["v(up)"], data["v(xcp.ua)"], vdd / 2, "rise", "rise", begin, end)
    dn_on = turn_on(time, data["v(dn)"], data["v(xcp.db)"], vdd / 2, "rise", "fall", begin, end)
    waves.figure("up_turn_on_ps", up_on / PS)
    waves.figure("dn_turn_on_ps", dn_on / PS)
    overlap = min(lock["up"], lock["dn"])
    waves.figure("overlap_ps", overlap / PS)
    check(overlap > max(up_on, dn_on), "the PFD overlap is shorter than the pump's steering")
    power = waves.mean_power(time, data["i(vpd)"], vdd, locked[0]["t0"], locked[-1]["t0"])
    waves.figure("power_uw", power * 1e6)


def evaluate_sweep(data, vdd, check):
    names, delays = stimulus(sweep_segments())
    rows = cycles(data, names, delays, vdd)[SWEEP_SETTLE + 1:]
    time = data["time"]
    if any(row["skew"] is None for row in rows):
        raise ValueError("a sweep cycle has no t5 edge")
    skews = np.array([row["skew"] for row in rows])
    spice.log("skew ps   up ps   dn ps  late inwin  tq    charge fC")
    for row in rows:
        spice.log(f"{row['skew'] / PS:7.1f} {row['up'] / PS:7.1f} {row['dn'] / PS:7.1f} "
                  f"{row['late']:5} {row['inwin']:5}  {row['tq']}  {row['charge'] * 1e15:8.3f}")
    check(all(row["tq"] == LOCKED_PATTERN for row in rows), "sweep: tq leaves 0011")

    # window and late threshold
    low, high = flag_edges(skews, [row["inwin"] for row in rows])
    late = step_edge(skews, [row["late"] for row in rows])
    waves.figure("inwin_low_ps", low / PS)
    waves.figure("inwin_high_ps", high / PS)
    waves.figure("inwin_centre_ps", (low + high) / 2 / PS)
    waves.figure("late_coarse_ps", late / PS)
    check(WINDOW_EDGE_PS[0] < -low / PS < WINDOW_EDGE_PS[1]
          and WINDOW_EDGE_PS[0] < high / PS < WINDOW_EDGE_PS[1],
          f"window {low / PS:.1f} to {high / PS:.1f} ps")
    check(abs(low + high) / 2 / PS <= CENTRE_LIMIT_PS, "window off centre")

    # static skew of the detector paths, where up and dn are equal
    near = np.abs(skews) <= OUTER_PS * PS
    balance = np.array([row["up"] - row["dn"] for row in rows])
    static, gain = zero_skew(skews[near], balance[near])
    waves.figure("static_skew_ps", static / PS)
    waves.figure("pd_gain", gain)
    check(abs(static) / PS <= STATIC_SKEW_LIMIT_PS, f"static skew {static / PS:.2f} ps")
    check(GAIN_RANGE[0] <= gain <= GAIN_RANGE[1], f"up - dn moves {gain:.3f} ps a ps of skew")

    # dead zone, the real pump's charge a cycle near zero skew
    zone = dead_zone(skews, [row["charge"] for row in rows])
    waves.figure("pump_slope_ua", zone["slope"] * 1e6)
    waves.figure("pump_slope_ratio", zone["ratio"])
    waves.figure("pump_residual_ps", zone["residual"] / PS)
    waves.figure("pump_zero_ps", zone["zero"] / PS)
    check(SLOPE_RATIO[0] <= zone["ratio"] <= SLOPE_RATIO[1],
          f"pump slope near zero is {zone['ratio']:.2f} of the slope further out")
    check(zone["residual"] / PS <= RESIDUAL_LIMIT_PS,
          f"pump charge departs {zone['residual'] / PS:.2f} ps from a line near zero")

    # reference divider
    # Power-up leaves stray edges before t0 starts, so count from its first rise
    halves = waves.divider_halves(time, data["v(refdiv)"], vdd / 2, PERIOD,
                                  rows[0]["t0"] - PERIOD)
    waves.figure("refdiv_toggles", halves.size + 1)
    waves.figure("refdiv_half_cycles", float(np.mean(halves)))
    check(waves.divides_by(halves, REFDIV_CYCLES), "refdiv halves are not 16 cycles")
    return late


def fine_passes(skews, flags):
    """Late thresholds of the rising and the falling pass of the fine sweep.

    The sweep climbs to its largest skew and comes back down, so each pass
    must step exactly once.
    """
    skews = np.asarray(skews, dtype=float)
    flags = np.asarray(flags, dtype=int)
    if skews.size < 4 or skews.size != flags.size:
        raise ValueError("too few fine sweep points")
    top = int(np.argmax(skews))
    if top in (0, skews.size - 1):
        raise ValueError("the fine sweep does not climb and come back down")
    rising = step_edge(skews[:top + 1], flags[:top + 1])
    falling = step_edge(skews[top:], flags[top:])
    return rising, falling


def evaluate_fine(data, vdd, coarse, check):
    names, delays = stimulus(fine_segments())
    rows = cycles(data, names, delays, vdd)[SWEEP_SETTLE + 1:]
    if any(row["skew"] is None for row in rows):
        raise ValueError("a fine sweep cycle has no t5 edge")
    spice.log("skew ps  intended  late inwin  tq")
    for row in rows:
        spice.log(f"{row['skew'] / PS:7.2f} {row['intended'] / PS:8.2f} "
                  f"{row['late']:5} {row['inwin']:5}  {row['tq']}")
    check(all(row["tq"] == LOCKED_PATTERN for row in rows), "fine sweep: tq leaves 0011")
    check(all(row["inwin"] == 1 for row in rows), "fine sweep: inwin low near t0")

    # threshold from both passes
    skews = [row["skew"] for row in rows]
    rising, falling = fine_passes(skews, [row["late"] for row in rows])
    late = (rising + falling) / 2
    waves.figure("late_rising_ps", rising / PS)
    waves.figure("late_falling_ps", falling / PS)
    waves.figure("late_threshold_ps", late / PS)
    waves.figure("late_hysteresis_ps", (rising - falling) / PS)
    check(abs(late) / PS <= LATE_LIMIT_PS, f"late threshold {late / PS:.2f} ps")
    check(abs(rising - falling) / PS <= HYSTERESIS_LIMIT_PS,
          f"late hysteresis {(rising - falling) / PS:.2f} ps")
    check(abs(late - coarse) / PS <= 0.5 + FINE_STEP_PS,
          f"fine threshold {late / PS:.2f} ps against {coarse / PS:.2f} ps coarse")


def sweep_segments():
    # one more cycle, because each t0 edge meets the t5 of the cycle before
    steps = SWEEP_PS + SWEEP_PS[-1:]
    return ([("settle", 1 + SWEEP_PS[0] * PS / PERIOD, SWEEP_SETTLE)]
            + [(f"skew{skew}", 1 + skew * PS / PERIOD, 1) for skew in steps])


def fine_segments():
    # Steps sit half a step off the coarse grid. With a step on -1.6 ps the tt
    # deck stopped with "timestep too small" at that t5 edge, at 5 ps and at 4 ps.
    count = int(round(FINE_SPAN_PS / FINE_STEP_PS))
    climb = [(index + 0.5) * FINE_STEP_PS for index in range(-count, count)]
    steps = climb + climb[-2::-1]
    steps += steps[-1:]
    return ([("settle", 1 + steps[0] * PS / PERIOD, SWEEP_SETTLE)]
            + [(f"fine{skew:+.1f}", 1 + skew * PS / PERIOD, 1) for skew in steps])


# seeded mismatch mode

SEEDS = range(1, 21)
# The pump is held off and vctrl is held, so nothing needs long to settle
# and the taps start soon after the supplies
SEED_QUIET = 0.5e-9
# A cycle costs about 9 CPU-seconds a seed, so the sweep takes 2 ps steps
# and places each threshold within 1 ps
SEED_STEP_PS = 2
SEED_SWEEP_PS = list(range(-13, 14, SEED_STEP_PS))
SIGMA_LIMIT_PS = 1.0
# The time grid fixes the points at the t0 and t5 edges, so the seed decks
# start at 5 ps at every corner. A deck can stop with "timestep too small",
# at a different edge for every seed and at ff_cold even for the nominal
# one, so it is run again at 4 ps and then 2 ps, which moves the time points
# off the failing instant.
SEED_STEPS = (5e-12, 4e-12, 2e-12)
SEED_FIGURES = ["path_skew", "late", "inwin_low", "inwin_high"]


def seed_segments():
    # The first t0 edge has no t5 before it, and the edge after it meets the
    # first skew, so the sweep needs no settling cycles
    steps = SEED_SWEEP_PS + SEED_SWEEP_PS[-1:]
    return [(f"skew{skew}", 1 + skew * PS / PERIOD, 1) for skew in steps]


def seed_deck(header, cells, detector, delays, probe, corner, step=None):
    """The detector on t0 and t5 tap buffers, loaded by the combiner and a pump held off.

    t1 to t4 sit at their locked levels through 1 kOhm, so the guard passes
    the PFD from the first t0 edge on.
    """
    stop = SEED_QUIET + PERIOD * (len(delays) + 0.5)
    taps = " ".join(f"t{tap}" for tap in range(6))
    tapbs = " ".join(f"t{tap}b" for tap in range(6))
    loads = "\n".join(f"C{net} {net} 0 {{cwire}}" for net in
                      ["up", "upb", "dn", "dnb", "vbn", "vbp", "vbcp", "outp", "outn"]
                      + OUTPUTS[4:10])
    saved = " ".join(f"v({net})" for net in ["t0", "t5"] + OUTPUTS[:10])
    ramp = f"pwl(0 0 {POWER_UP:.3e} {{vdd}})"
    levels = {"guard_en": True, "cp_en": False, "preset": False, **decks.trim_levels(),
              "t1": False, "t2": False, "t3": True, "t4": True,
              "t1b": True, "t2b": True, "t3b": False, "t4b": False}
    statics = []
    for node, high in levels.items():
        statics.append(f"v{node}_src {node}_src 0 {ramp if high else 0}")
        statics.append(f"R{node}_src {node}_src {node} 1k")
        statics.append(f"C{node} {node} 0 {{cwire}}")
    sources = "".join(decks.reference_pwl(f"s{tap}", f"n{tap}", periods, start=rises[0])
                      for tap, rises, periods in tap_edges(delays, SEED_QUIET)
                      if tap in (0, 5))
    return f"""phase detector mismatch bench
{header}
{cells}
{decks.DRIVERS}
{decks.OPTIONS}
{decks.CHARGE_TOLERANCE}
vdd vdd 0 {ramp}
vpd vdd_pd 0 {ramp}
""" + "\n".join(statics) + f"""

* t0 and t5 through bench drivers into alike tap buffers
* The time grid covers the falling edges too, where t0 and t5 fall within a
* few ps of each other near zero skew.
{sources}
{time_grid(delays, SEED_QUIET, falling=True)}
Xtap0 vdd 0 n0 t0 t0b dll_tap
Xtap5 vdd 0 n5 t5 t5b dll_tap
Xcomb vdd 0 {taps} {tapbs} outp outn dll_comb

* detector, and the pump as its load
* Without the pump the decks stopped with "timestep too small" at the PFD
* reset, with bench inverters of the pump's gate fins on up and dn or
* without them, so the pump stays in and is disabled.
Xpd vdd_pd 0 {taps} guard_en up upb dn dnb late inwin tq1 tq2 tq3 tq4 divclk {detector}
Xcp vdd 0 up upb dn dnb cp_en vbcp vctrl {decks.TRIM_PORTS} dll_cp
Xbias vdd 0 vctrl preset vbn vbp vbcp {decks.pump_ports(decks.PUMP_CODE_REFERENCE)} dll_bias
vhold vctrl 0 {{vdd/2}}

* wire loads
{loads}

.control
{RECORD_DIGITS}
tran {step or decks.max_step(corner):.3g} {stop:.5e} uic
wrdata {probe} {saved} i(vpd)
.endc
.end
"""


def seed_figures(rows):
    """Path skew, late threshold and window edges of one seed's sweep.

    The path skew is the skew of t5 against t0 at which up and dn are
    equally wide, so a slow t0 path reads negative. A figure that the sweep
    cannot give is None, with the reason in the list of problems.
    """
    if any(row["skew"] is None for row in rows):
        raise ValueError("a sweep cycle has no t5 edge")
    bad = [row["tq"] for row in rows if row["tq"] != LOCKED_PATTERN]
    if bad:
        raise ValueError(f"tq leaves 0011 in the sweep: {' '.join(bad)}")
    skews = np.array([row["skew"] for row in rows])
    near = np.abs(skews) <= OUTER_PS * PS
    balance = np.array([row["up"] - row["dn"] for row in rows])
    figures, problems = {}, []
    figures["path_skew"], _ = zero_skew(skews[near], balance[near])
    centre = rows[int(np.argmin(np.abs(skews)))]
    figures["overlap"] = min(centre["up"], centre["dn"])
    try:
        figures["inwin_low"], figures["inwin_high"] = flag_edges(
            skews, [row["inwin"] for row in rows])
    except ValueError as error:
        figures["inwin_low"] = figures["inwin_high"] = None
        problems.append(f"inwin: {error}")
    try:
        figures["late"] = step_edge(skews, [row["late"] for row in rows])
    except ValueError as error:
        figures["late"] = None
        problems.append(f"late: {error}")
    return figures, problems


def seed_spread(nominal, seeds):
    """Mean, sigma and worst departure from nominal of each figure over the seeds.

    seeds maps a seed to its figures, None where a figure is missing. The
    worst is the seed farthest from the nominal value, kept with its sign.
    """
    spread = {}
    for name in SEED_FIGURES:
        if nominal.get(name) is None:
            raise ValueError(f"no nominal {name}")
        found = {seed: figures[name] for seed, figures in seeds.items()
                 if figures.get(name) is not None}
        if len(found) < 2:
            raise ValueError(f"{name}: need two seeds or more for a sigma")
        values = np.array(list(found.values()), dtype=float)
        departures = values - nominal[name]
        worst = int(np.argmax(np.abs(departures)))
        spread[name] = {"nominal": nominal[name], "mean": float(np.mean(values)),
                        "sigma": float(np.std(values, ddof=1)),
                        "worst": float(departures[worst]),
                        "worst_seed": list(found)[worst], "count": len(found)}
    return spread


def run_seeds(corner, vdd, check, seeds=SEEDS):
    folder = spice.work_dir("pd_seeds")
    header = spice.header_text()
    cells = spice.cell_netlist(["dll_pd", "dll_cp", "dll_bias", "dll_tap", "dll_comb"])
    names, delays = stimulus(seed_segments())
    chosen = f"seeds {seeds[0]} to {seeds[-1]}" if len(seeds) else "no seeds"
    spice.log(f"{corner}: nominal and {chosen}, "
              f"{len(delays)} cycles a deck, skews {SEED_SWEEP_PS[0]} to {SEED_SWEEP_PS[-1]} ps "
              f"in {SEED_STEP_PS} ps steps")

    # draw the detector's offsets, one copy a seed
    detectors = {0: ("", "dll_pd")}
    for seed in seeds:
        name = f"dll_pd_seed{seed}"
        varied, _ = mismatch.vary(cells, {name: "dll_pd"}, seed)
        detectors[seed] = (varied, name)

    # Retry a stopped deck at a smaller step, and report only the last failure
    retried = []

    def run_seed_deck(label, netlist, name):
        steps = [step for step in SEED_STEPS if step <= decks.max_step(corner)]
        for index, step in enumerate(steps):
            try:
                return spice.run(seed_deck(header, netlist, name, delays, f"{label}.txt",
                                           corner, step), folder, label)
            except spice.SimError as error:
                if "timestep too small" not in str(error).lower() or index == len(steps) - 1:
                    raise
                retried.append(label)
                spice.log(f"{label}: deck stopped, running it again at a "
                          f"{steps[index + 1] / PS:.1f} ps maximum step")

    def run_one(seed):
        begin = time.time()
        varied, name = detectors[seed]
        label = f"seed{seed}" if seed else "nominal"
        try:
            run_seed_deck(label, cells + varied, name)
            rows = cycles(waves.load(folder / f"{label}.txt"), names, delays, vdd,
                          SEED_QUIET, pump=False)[1:]
            figures, problems = seed_figures(rows)
        except (spice.SimError, ValueError) as error:
            check(False, f"{label}: {error}")
            return None
        for problem in problems:
            check(False, f"{label}: {problem}")
        spice.log(f"{label} ran in {time.time() - begin:.0f} s: " + ", ".join(
            f"{key} {value / PS:+.2f} ps" if value is not None else f"{key} none"
            for key, value in figures.items()))
        return figures

    jobs = int(os.environ.get("IRIEDGE_WORKERS", os.environ.get("PD_JOBS", "2")))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(detectors, pool.map(run_one, detectors)))

    # sigma and worst over the seeds that ran
    waves.figure("retried_decks", len(retried))
    nominal = results.pop(0)
    found = {seed: figures for seed, figures in results.items() if figures is not None}
    check(len(found) == len(seeds), f"{len(seeds) - len(found)} seeds gave no figures")
    if nominal is None or len(found) < 2:
        check(False, "no nominal figures or too few seeds for a sigma")
        return
    spread = seed_spread(nominal, found)
    spice.log("figure       nominal ps  mean ps  sigma ps  worst ps  seed  seeds")
    for name, row in spread.items():
        spice.log(f"{name:12} {row['nominal'] / PS:10.2f} {row['mean'] / PS:8.2f} "
                  f"{row['sigma'] / PS:9.2f} {row['worst'] / PS:+9.2f} {row['worst_seed']:5} "
                  f"{row['count']:6}")
        waves.figure(f"{name}_nominal_ps", row["nominal"] / PS)
        waves.figure(f"{name}_sigma_ps", row["sigma"] / PS)
        waves.figure(f"{name}_worst_ps", row["worst"] / PS)
        waves.figure(f"{name}_worst_seed", row["worst_seed"])
        check(row["sigma"] / PS <= SIGMA_LIMIT_PS,
              f"{name} sigma {row['sigma'] / PS:.2f} ps, budget {SIGMA_LIMIT_PS} ps")
    centre = (nominal["inwin_low"] + nominal["inwin_high"]) / 2
    waves.figure("inwin_centre_nominal_ps", centre / PS)
    waves.figure("overlap_nominal_ps", nominal["overlap"] / PS)


def main():
    started = time.time()
    arguments = sys.argv[1:]
    seeded = "--seeds" in arguments
    if seeded:
        arguments.remove("--seeds")
    if len(arguments) > 1:
        raise SystemExit("usage: pd.py [corner] [--seeds]")
    if arguments and not os.environ.get("SIGNOFF_CORNER"):
        os.environ["CORNER"] = arguments[0]
    corner = spice.corner_name()
    vdd = spice.corner_vdd()
    check = Checks()
    if seeded:
        # PD_SEEDS=N takes seeds 1 to N alone, for a quick look while sizing
        count = int(os.environ.get("PD_SEEDS", len(SEEDS)))
        run_seeds(corner, vdd, check, SEEDS[:count])
        return finish(started, check)
    folder = spice.work_dir("pd")
    header = spice.header_text()
    cells = spice.cell_netlist(["dll_pd", "dll_div", "dll_cp", "dll_bias", "dll_tap", "dll_comb"])

    # build and run both decks side by side
    runs = {"cases": stimulus(CASES)[1], "sweep": stimulus(sweep_segments())[1],
            "fine": stimulus(fine_segments())[1]}
    spice.log(f"{corner}: {len(runs['cases'])} case cycles, {len(runs['sweep'])} sweep cycles "
              f"and {len(runs['fine'])} fine sweep cycles")

    # A deck that fails is reported and leaves the others to be measured. Every
    # deck runs at the corner's maximum step, with no retry at a smaller one.
    def run_one(name):
        begin = time.time()
        try:
            spice.run(deck(header, cells, runs[name], f"{name}.txt", corner), folder, name)
        except spice.SimError as error:
            check(False, f"{name}: {error}")
            return False
        spice.log(f"{name} ran in {time.time() - begin:.0f} s")
        return True

    # PD_JOBS=1 runs the decks one after the other, beside another bench
    jobs = int(os.environ.get("PD_JOBS", "2"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        ran = dict(zip(runs, pool.map(run_one, runs)))

    # measure
    if ran["cases"]:
        spice.log("cases")
        evaluate_cases(waves.load(folder / "cases.txt"), vdd, check)
    if ran["sweep"]:
        spice.log("sweep")
        coarse = evaluate_sweep(waves.load(folder / "sweep.txt"), vdd, check)
        if ran["fine"]:
            spice.log("fine sweep")
            evaluate_fine(waves.load(folder / "fine.txt"), vdd, coarse, check)

    return finish(started, check)


def finish(started, check):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves.figure("cpu_min", (usage.ru_utime + usage.ru_stime) / 60)
    waves.figure("wall_min", (time.time() - started) / 60)
    if check.failures:
        spice.log(f"{len(check.failures)} checks failed")
        return 1
    spice.log("all checks passed")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, mismatch.MismatchError, ValueError, KeyError, OSError) as error:
        spice.log(f"FAIL {error}")
        sys.exit(1)
