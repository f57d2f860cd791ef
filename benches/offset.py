#!/usr/bin/env python3
"""Offset bench"""
import csv
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import line  # noqa: E402
from benches.lib import decks, mismatch, spice, waves  # noqa: E402

FREF = 800e6
PERIOD = 1 / FREF
PS = 1e-12
SEEDS = range(1, 21)
WORKERS = 4
CELLS = ["dll_cp", "dll_bias", "dll_pd", "dll_tap", "dll_stage", "dll_comb"]

# Mismatch goes on the pump with its servo and follower, the bias block, the
# detector and the t0 and t5 tap buffers, drawn in this order. The stages
# that drive the taps stay nominal: the skew is read at their outputs, so
# their delay offset (up to 19 ps at tt) only moves the staircase off the
# zero-charge skew.
COPIES = {"cp_mm": "dll_cp", "bias_mm": "dll_bias", "pd_mm": "dll_pd",
          "tap0_mm": "dll_tap", "tap5_mm": "dll_tap"}

# power-up and schedule
POWER_UP = 100e-12
FIRST_EDGE = 0.3e-9
SETTLE_CYCLES = 18
HOLD_CYCLES = 4
TRIM_HOLD_CYCLES = 2
TRIM_OTHER = 12
STAIRCASE_PS = [-16, -9, -4, -2, 0, 2, 4, 9, 16]
TRIM_STAIRCASE_PS = [0, 8, 16, 24]
CHECK_SPAN_PS = 3
CHECKED = 4

# settling and measurement limits
# The fit spans the staircase's pairs at 0, 2 and 4 ps from a crossing near
# zero, which averages the cycle noise and keeps the kink at zero skew small
FIT_SPAN = 5.5 * PS
HOLD_DRIFT = 0.5 * PS
EXTRAPOLATION = 8 * PS
AGREEMENT = 0.5 * PS
MIXED = 0.5 * PS
SAMPLE = 0.45


class BenchError(RuntimeError):
    pass


# schedule

def schedule(skews_ps, trim_skews_ps=(), trim_other=TRIM_OTHER, settle=SETTLE_CYCLES,
             hold=HOLD_CYCLES, trim_hold=TRIM_HOLD_CYCLES, code=decks.TRIM_MID):
    """Cycles of one deck as (segment, skew, trim code, pump enabled).

    Segments: settle (pump off), hold (pump on at zero skew), stair (the
    first code's skews) and, with trim_skews_ps, trim (the other code's
    skews after trim_hold cycles). Every skew is held for two cycles,
    because the charge a cycle can alternate from one cycle to the next.
    """
    cycles = [("settle", 0.0, code, False)] * settle
    cycles += [("hold", 0.0, code, True)] * hold
    cycles += [("stair", value * PS, code, True) for value in skews_ps for _ in range(2)]
    if trim_skews_ps:
        cycles += [("trim_hold", trim_skews_ps[0] * PS, trim_other, True)] * trim_hold
        cycles += [("trim", value * PS, trim_other, True)
                   for value in trim_skews_ps for _ in range(2)]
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
                    "inwin": (first["inwin"], second["inwin"]),
                    "overlap": (first["overlap"] + second["overlap"]) / 2})
    return out


def t0_rises(count):
    return FIRST_EDGE + PERIOD * np.arange(count)


# deck

def edge_pwl(name, node, rises, ramp):
    """Clock source with given rising edges through the bench's INVx2 and INVx4."""
    points = ["0 0"]
    for rise in rises:
        fall = rise + decks.DUTY * PERIOD
        points.append(f"{rise:.6e} 0 {rise + decks.EDGE:.6e} {{vdd}}")
        points.append(f"{fall:.6e} {{vdd}} {fall + decks.EDGE:.6e} 0")
    return (f"v{name} {name}_src 0 pwl({' '.join(points)})\n"
            f"X{name}1 {ramp} 0 {name}_src {name}_b bench_inv2\n"
            f"X{name}2 {ramp} 0 {name}_b {node} bench_inv4\n"
            f"C{name}_b {name}_b 0 {{cwire}}\n"
            f"C{name}_in {node} 0 {{cwire}}\n")


def level_pwl(levels_by_cycle, rises, power_up=True):
    """Breakpoints of a static input that changes at t0 falling edges."""
    if not levels_by_cycle[0]:
        points = ["0 0"]
    elif power_up:
        points = [f"0 0 {POWER_UP:.4e} {{vdd}}"]
    else:
        points = ["0 {vdd}"]
    for index in range(1, len(levels_by_cycle)):
        if levels_by_cycle[index] == levels_by_cycle[index - 1]:
            continue
        moment = rises[index] - 0.5 * PERIOD
        before, after = [("{vdd}" if level else "0")
                         for level in (levels_by_cycle[index - 1], levels_by_cycle[index])]
        points.append(f"{moment:.6e} {before} {moment + decks.EDGE:.6e} {after}")
    return f"pwl({' '.join(points)})"


def offset_deck(cells, varied, names, band, vctrl, cycles, probe, step, guess=None,
                keep_from=0.0, extra="", operating_point=""):
    """Deck of the pump, detector, bias and t0 and t5 paths over the given cycles.

    By default the deck starts as a power-up. With guess, a map of node to
    voltage, the supply and static inputs start at their levels and the
    operating point is solved from those voltages as a first guess. Data
    before keep_from is not kept.
    """
    header = spice.header_text()
    cp, bias, pd, tap0, tap5 = names
    rises = t0_rises(len(cycles))
    stop = rises[-1] + PERIOD
    power_up = guess is None
    ramp = f"pwl(0 0 {POWER_UP:.4e} {{vdd}})" if power_up else "{vdd}"

    # static inputs, ramped with the supply
    statics = {**decks.band_levels(band), "guard_en": True,
               "t1": False, "t2": False, "t3": True, "t4": True,
               "t1b": True, "t2b": True, "t3b": False, "t4b": False}
    lines = [f"v{node} {node} 0 {ramp if high else 0}" for node, high in statics.items()]
    lines.append("vpreset preset 0 0")

    # pump enable and trim code, which change between cycles
    lines.append(f"ven en 0 {level_pwl([cycle[3] for cycle in cycles], rises, power_up)}")
    for bit in range(4):
        levels = [bool(cycle[2] >> bit & 1) for cycle in cycles]
        lines.append(f"vtrim{bit} trim{bit} 0 {level_pwl(levels, rises, power_up)}")
    inputs = "\n".join(lines)

    skews = np.array([cycle[1] for cycle in cycles])
    loads = "\n".join(f"C{node} {node} 0 {{cwire}}" for node in
                      ("t0", "t5", "t0b", "t5b", "up", "upb", "dn", "dnb", "vbn", "vbp",
                       "vbcp", "late", "inwin", "tq1", "tq2", "tq3", "tq4", "refdiv",
                       "n0", "n5", "l0", "l5", "outp", "outn", "en"))
    saved = ("i(vhold) v(n0) v(n5) v(up) v(dn) v(late) v(inwin) v(xcp.dump) v(vctrl) "
             "v(xcp.vbp) v(xcp.rep) v(xcp.vbpt) v(vbcp)")
    start = "uic" if power_up else ""
    held = "" if power_up else "\n".join(
        [operating_point]
        + [f".nodeset v({node})={value:.6f}" for node, value in sorted(guess.items())])
    return f"""offset bench, band {band}, vctrl {vctrl:.4f}
{header}
{cells}
{varied}
{decks.DRIVERS}
{decks.OPTIONS}
vdd vdd 0 {ramp}
vhold vctrl 0 {vctrl:.5f}
{inputs}
{edge_pwl("ref0", "in0", rises, "vdd")}
{edge_pwl("ref5", "in5", rises + skews, "vdd")}

* t0 and t5 each come from a stage of the line and load the next one
Xs0 vdd 0 in0 n0 vbn vbp b0 b1 b2 b3 b4 dll_stage
Xl0 vdd 0 n0 l0 vbn vbp b0 b1 b2 b3 b4 dll_stage
Xt0 vdd 0 n0 t0 t0b {tap0}
Xs5 vdd 0 in5 n5 vbn vbp b0 b1 b2 b3 b4 dll_stage
Xl5 vdd 0 n5 l5 vbn vbp b0 b1 b2 b3 b4 dll_stage
Xt5 vdd 0 n5 t5 t5b {tap5}

Xbias vdd 0 vctrl preset vbn vbp vbcp {bias}
Xpd vdd 0 t0 t1 t2 t3 t4 t5 guard_en up upb dn dnb late inwin tq1 tq2 tq3 tq4 refdiv {pd}
Xcp vdd 0 up upb dn dnb en vbcp vctrl trim0 trim1 trim2 trim3 {cp}
Xcomb vdd 0 t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b outp outn dll_comb
Rlp vdd outp 1
Rln vdd outn 1
{loads}

* The detector, the pump latches and the amplifiers have no operating point
* that ngspice finds in reasonable time, so every deck starts as a power-up
.option chgtol=1e-16
{held}
.control
tran {step:.3g} {stop:.6e} {keep_from:.6e} {step:.3g} {start}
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


def overlaps(time_points, up, dn, level, starts, stops):
    """Time for which up and dn are both above level, within each [start, stop)."""
    both = []
    for start, stop in zip(starts, stops):
        span = (time_points >= start) & (time_points <= stop)
        t = time_points[span]
        pulses = []
        for wave in (up, dn):
            value = wave[span]
            rise = waves.crossings(t, value, level, "rise")
            fall = waves.crossings(t, value, level, "fall")
            if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
                raise ValueError(f"no single pulse between {start:.4e} and {stop:.4e} s")
            pulses.append((rise[0], fall[0]))
        (up_rise, up_fall), (dn_rise, dn_fall) = pulses
        both.append(max(0.0, min(up_fall, dn_fall) - max(up_rise, dn_rise)))
    return np.array(both)


def read_cycles(data, count, vdd, enabled):
    """Skew at the stage outputs, charge, overlap, late and inwin of every cycle.

    The skew is read where the tap buffers take the edges, at n0 and n5, so
    a tap buffer's own delay offset counts as static phase error. A stage's
    delay depends a little on the period before, so each cycle keeps its
    own measured skew rather than the source's.
    """
    time_points = data["time"]
    half = vdd / 2
    n0 = waves.crossings(time_points, data["v(n0)"], half, "rise")
    n5 = waves.crossings(time_points, data["v(n5)"], half, "rise")
    expected = t0_rises(count)
    if n0.size < count:
        raise ValueError(f"{n0.size} rising edges on n0 against {count} cycles")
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
        row = {"skew": float(partner[0] - edge), "charge": None,
               "late": level(time_points, data["v(late)"], half, edge + SAMPLE * PERIOD),
               "inwin": level(time_points, data["v(inwin)"], half, edge + SAMPLE * PERIOD),
               "dump_gap": float(np.interp(edge, time_points, data["v(xcp.dump)"])
                                 - np.interp(edge, time_points, data["v(vctrl)"])),
               "vbp": float(np.interp(edge, time_points, data["v(xcp.vbp)"])),
               "overlap": None}
        if enabled[index]:
            row["charge"] = float(cycle_charges(time_points, data["i(vhold)"], bounds)[0])
            row["overlap"] = float(overlaps(time_points, data["v(up)"], data["v(dn)"], half,
                                            bounds[:1], bounds[1:])[0])
        rows.append(row)
    return rows


def level(time_points, value, threshold, moment):
    if not time_points[0] <= moment <= time_points[-1]:
        raise ValueError(f"{moment:.4e} s lies outside the data")
    return int(np.interp(moment, time_points, value) > threshold)


def zero_skew(skews, charges, span=FIT_SPAN, reach=EXTRAPOLATION):
    """Skew of zero net charge a cycle, and the charge per second of skew there.

    The crossing is bracketed by the first change of sign in skew order, then
    a straight line is fitted to the bracketing pair and every point within
    span of the crossing, so a cycle's step noise averages out. Where every charge has one sign, the line through
    the three nearest points may reach up to reach beyond the last skew.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.ndim != 1 or skews.shape != charges.shape or skews.size < 3:
        raise ValueError("need at least three skews with one charge each")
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


def threshold(skews, flags, mixed=MIXED):
    """Skew at which a sampler's output steps from 0 to 1.

    The flag must read 0 at the lowest skew and 1 at the highest. Near its
    threshold a sampler can read either way on two cycles of almost the same
    skew, so 0s and 1s may mix over up to mixed of skew, and the threshold
    lies halfway between the lowest skew that reads 1 and the highest that
    reads 0.
    """
    skews = np.asarray(skews, dtype=float)
    flags = np.asarray(flags)
    if skews.ndim != 1 or skews.shape != flags.shape or skews.size < 2:
        raise ValueError("need at least two skews with one flag each")
    if not np.all(np.isin(flags, (0, 1))):
        raise ValueError("flags must be 0 or 1")
    order = np.argsort(skews, kind="stable")
    skews, flags = skews[order], flags[order].astype(int)
    pattern = "".join(str(flag) for flag in flags)
    if flags[0] != 0 or flags[-1] != 1:
        raise ValueError(f"the flag does not step from 0 to 1: {pattern}")
    lowest_one = skews[flags == 1].min()
    highest_zero = skews[flags == 0].max()
    if highest_zero - lowest_one > mixed:
        raise ValueError(f"the flag mixes 0 and 1 over more than {mixed / PS:.1f} ps: {pattern}")
    return float((lowest_one + highest_zero) / 2)


def end_code(errors, sampler, start=decks.TRIM_MID, window=None):
    """Code at which the trim logic stops, and its path.

    errors maps every code to the seed's static error there. The logic steps
    the code down while the error lies beyond the sampler's threshold (late)
    and up while it lies before it, takes the first step of a reversal back
    and then freezes. It holds at either end of the range. Where window is
    given, as (low, high), a step that leaves it is undone and freezes the
    code, and an error outside it at the start never locks, so the code stays.
    """
    inside = (lambda value: True) if window is None else (
        lambda value: window[0] < value < window[1])
    code = start
    if not inside(errors[code]):
        return code, [code]
    path = [code]
    direction = None
    for _ in range(2 * len(errors)):
        want = -1 if errors[code] > sampler else 1
        if direction is not None and want != direction:
            code += want
            path.append(code)
            return code, path
        following = code + want
        if following not in errors:
            return code, path
        code, direction = following, want
        path.append(code)
        if not inside(errors[code]):
            code -= want
            path.append(code)
            return code, path
    raise BenchError(f"the trim does not stop: {path}")


def predicted_errors(zero, step, codes=range(16), start=decks.TRIM_MID):
    """Static error at every code, from the error at the start code and the step."""
    return {code: zero + step * (code - start) for code in codes}


def settle_checks(rows, cycles, slope):
    """Dump node against vctrl at enable, drift of the charge over the hold pairs
    and the largest alternation over the staircase, the last two in seconds of skew."""
    if not slope > 0:
        raise ValueError("the charge slope must be positive")
    enable = next(index for index, cycle in enumerate(cycles) if cycle[3])
    hold = pairs(rows, cycles, "hold")
    stair = pairs(rows, cycles, "stair")
    if len(hold) < 2:
        raise ValueError("too few hold cycles to judge settling")
    return {"dump_gap": rows[enable]["dump_gap"],
            "hold_drift": (hold[-1]["charge"] - hold[-2]["charge"]) / slope,
            "alternation": max(abs(pair["alternation"]) for pair in stair) / slope}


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


class Runner:
    def __init__(self, root, band, vctrl, vdd):
        self.root = root
        self.band = band
        self.vctrl = vctrl
        self.vdd = vdd
        self.cells = spice.cell_netlist(CELLS)
        self.step = decks.max_step(spice.corner_name())

    def folder(self, worker):
        path = self.root / f"worker{worker}"
        path.mkdir(exist_ok=True)
        (path / ".spiceinit").write_text((self.root / ".spiceinit").read_text())
        return path

    def run(self, seed, cycles, worker, tag=""):
        if seed == 0:
            varied = ""
            names = list(COPIES.values())
        else:
            varied, _ = mismatch.vary(self.cells, COPIES, seed)
            names = list(COPIES)
        name = f"seed{seed}{tag}"
        folder = self.folder(worker)
        probe = f"{name}.txt"
        deck = offset_deck(self.cells, varied, names, self.band, self.vctrl, cycles, probe,
                           self.step)
        text = spice.run(deck, folder, name)
        data = waves.load(folder / probe)
        rows = read_cycles(data, len(cycles), self.vdd, [cycle[3] for cycle in cycles])
        return rows, data, cpu_seconds(text)

    def measure(self, seed, worker):
        """Static error at two codes, the sampler's threshold and the predicted end code."""
        cycles = schedule(STAIRCASE_PS, TRIM_STAIRCASE_PS)
        rows, _, cpu = self.run(seed, cycles, worker)
        stair, trim = pairs(rows, cycles, "stair"), pairs(rows, cycles, "trim")
        zero, slope = zero_skew([pair["skew"] for pair in stair],
                                [pair["charge"] for pair in stair])
        try:
            zero_other, _ = zero_skew([pair["skew"] for pair in trim],
                                      [pair["charge"] for pair in trim])
        except ValueError as error:
            raise ValueError(f"at code {TRIM_OTHER}: {error}") from None
        step = (zero_other - zero) / (TRIM_OTHER - decks.TRIM_MID)
        stair_rows = [row for row, cycle in zip(rows, cycles) if cycle[0] == "stair"]
        sampler = threshold([row["skew"] for row in stair_rows],
                            [row["late"] for row in stair_rows])
        window = inwin_edges(stair_rows)
        # The logic steps in ACQUIRE as well as in TRACK, so an error outside the
        # window is trimmed too, within its travel about the mid code
        travel = range(decks.TRIM_MID - decks.TRIM_TRAVEL, decks.TRIM_MID + decks.TRIM_TRAVEL + 1)
        code, path = end_code(predicted_errors(zero, step, codes=travel), sampler)
        order = np.argsort([pair["skew"] for pair in stair])
        overlap = float(np.interp(zero, np.array([pair["skew"] for pair in stair])[order],
                                  np.array([pair["overlap"] for pair in stair])[order]))
        return {"seed": seed, "zero": zero, "slope": slope, "zero_other": zero_other,
                "step": step, "sampler": sampler, "window": window, "code": code,
                "path": path, "predicted": zero + step * (code - decks.TRIM_MID),
                "overlap": overlap, "cpu": cpu, "stair": stair,
                **settle_checks(rows, cycles, slope)}

    def check(self, result, worker):
        """Static error measured at the predicted end code."""
        centre = round(result["predicted"] / PS)
        skews = [centre - CHECK_SPAN_PS, centre, centre + CHECK_SPAN_PS]
        cycles = schedule(skews, code=result["code"])
        rows, _, cpu = self.run(result["seed"], cycles, worker, f"_code{result['code']}")
        stair = pairs(rows, cycles, "stair")
        zero, _ = zero_skew([pair["skew"] for pair in stair],
                            [pair["charge"] for pair in stair])
        return zero, cpu


def inwin_edges(rows, mixed=MIXED):
    """Skews at which inwin opens and closes over a staircase.

    inwin must read 1 over one run of skews, with 0s and 1s mixed over up to
    mixed at either edge, as at the late threshold. An edge beyond either
    end of the staircase is given as minus or plus infinity.
    """
    skews = np.array([row["skew"] for row in rows], dtype=float)
    flags = np.array([row["inwin"] for row in rows])
    order = np.argsort(skews, kind="stable")
    skews, flags = skews[order], flags[order]
    pattern = "".join(str(flag) for flag in flags)
    ones, zeros = skews[flags == 1], skews[flags == 0]
    if ones.size == 0:
        raise ValueError(f"inwin does not open once over the staircase: {pattern}")
    first, last = ones.min(), ones.max()
    if np.any((zeros > first + mixed) & (zeros < last - mixed)):
        raise ValueError(f"inwin does not open once over the staircase: {pattern}")
    below, above = zeros[zeros <= first + mixed], zeros[zeros >= last - mixed]
    low = -np.inf if below.size == 0 else float((below.max() + first) / 2)
    high = np.inf if above.size == 0 else float((above.min() + last) / 2)
    return low, high


def cpu_seconds(text):
    """ngspice's own CPU time from rusage."""
    for line_text in text.splitlines():
        words = line_text.split()
        if line_text.strip().lower().startswith("total analysis time") and words:
            return float(words[-1])
    raise ValueError("the ngspice log has no total analysis time")


def summary(result):
    return (f"seed {result['seed']:2d}: {result['zero'] / PS:+6.2f} ps at code 8, "
            f"{result['step'] / PS:+.2f} ps a code, sampler {result['sampler'] / PS:+.2f} ps, "
            f"end code {result['code']:2d} at {result['predicted'] / PS:+6.2f} ps; "
            f"drift {result['hold_drift'] / PS:+.2f} ps, alternation "
            f"{result['alternation'] / PS:.1f} ps, dump {result['dump_gap'] * 1e3:+.1f} mV "
            f"at enable; {result['cpu']:.0f} s")


def write_table(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "spe_code8_ps", "trim_step_ps", "sampler_ps", "end_code",
                         "spe_predicted_ps", "spe_checked_ps", "overlap_ps", "hold_drift_ps",
                         "alternation_ps", "dump_gap_mv", "cpu_s", "skews_ps", "charges_aC",
                         "late"])
        for result in results:
            checked = result.get("checked")
            writer.writerow([
                result["seed"], f"{result['zero'] / PS:.3f}", f"{result['step'] / PS:.3f}",
                f"{result['sampler'] / PS:.2f}", result["code"],
                f"{result['predicted'] / PS:.3f}",
                "" if checked is None else f"{checked / PS:.3f}",
                f"{result['overlap'] / PS:.2f}", f"{result['hold_drift'] / PS:.3f}",
                f"{result['alternation'] / PS:.2f}", f"{result['dump_gap'] * 1e3:.2f}",
                f"{result['cpu']:.1f}",
                " ".join(f"{pair['skew'] / PS:.2f}" for pair in result["stair"]),
                " ".join(f"{pair['charge'] * 1e18:.1f}" for pair in result["stair"]),
                " ".join("".join(str(flag) for flag in pair["late"])
                         for pair in result["stair"])])


def main():
    started = time.time()
    corner = spice.corner_name()
    vdd = spice.corner_vdd()
    vmid = vdd / 2
    root = spice.work_dir("offset")
    spice.log(f"corner {corner}, runs in {root}")

    # band that the search leaves at the preset voltage
    band = find_band(root, vmid)
    spice.log(f"band {band}, vctrl held at {vmid:.3f} V")
    runner = Runner(root, band, vmid, vdd)

    # nominal devices and every seed, four decks at a time
    results = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {seed: pool.submit(runner.measure, seed, index % WORKERS + 1)
                   for index, seed in enumerate([0, *SEEDS])}
        for seed, future in futures.items():
            try:
                results[seed] = future.result()
            except (spice.SimError, ValueError) as error:
                pool.shutdown(cancel_futures=True)
                raise BenchError(f"seed {seed} cannot be measured: {error}") from None
            spice.log(summary(results[seed]))

        # Check the prediction on the nominal deck and on the seeds with the
        # largest predicted error after the trim
        worst = sorted(SEEDS, key=lambda seed: -abs(results[seed]["predicted"]))[:CHECKED]
        checks = {seed: pool.submit(runner.check, results[seed], index % WORKERS + 1)
                  for index, seed in enumerate([0, *worst])}
        misses = []
        for seed, future in checks.items():
            measured, cpu = future.result()
            result = results[seed]
            result["checked"] = measured
            result["cpu"] += cpu
            gap = measured - result["predicted"]
            spice.log(f"seed {seed:2d}: {measured / PS:+.2f} ps measured at code "
                      f"{result['code']}, {gap / PS:+.2f} ps from the prediction")
            if abs(gap) > AGREEMENT:
                misses.append(seed)

        # one miss and every seed is measured at its end code
        if misses:
            spice.log(f"the prediction misses by over {AGREEMENT / PS:.1f} ps for seeds "
                      f"{misses}, so every seed is measured at its end code")
            rest = [seed for seed in SEEDS if "checked" not in results[seed]]
            more = {seed: pool.submit(runner.check, results[seed], index % WORKERS + 1)
                    for index, seed in enumerate(rest)}
            for seed, future in more.items():
                results[seed]["checked"], cpu = future.result()
                results[seed]["cpu"] += cpu

    nominal = results[0]
    table = root / "offset_table.csv"
    write_table(table, [results[seed] for seed in [0, *SEEDS]])
    spice.log(f"table in {table}")

    # after the trim, the measured error wherever there is one
    seeds = [results[seed] for seed in SEEDS]
    before = np.array([result["zero"] for result in seeds])
    after = np.array([result.get("checked", result["predicted"]) for result in seeds])
    samplers = np.array([result["sampler"] for result in seeds])
    waves.figure("spe_worst_ps", float(np.max(np.abs(after))) / PS)
    waves.figure("spe_worst_pretrim_ps", float(np.max(np.abs(before))) / PS)
    waves.figure("spe_sigma_ps", float(np.std(after, ddof=1)) / PS)
    waves.figure("spe_sigma_pretrim_ps", float(np.std(before, ddof=1)) / PS)
    waves.figure("spe_nominal_ps", nominal["zero"] / PS)
    waves.figure("sampler_offset_sigma_ps", float(np.std(samplers, ddof=1)) / PS)
    waves.figure("sampler_nominal_ps", nominal["sampler"] / PS)
    waves.figure("trim_step_ps", nominal["step"] / PS)
    waves.figure("pfd_overlap_ps", nominal["overlap"] / PS)
    waves.figure("prediction_misses", len(misses))
    everything = seeds + [nominal]
    drift = max(abs(result["hold_drift"]) for result in everything)
    waves.figure("hold_drift_worst_ps", drift / PS)
    waves.figure("alternation_worst_ps", max(result["alternation"] for result in everything) / PS)
    waves.figure("band", band)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves.figure("cpu_min", (usage.ru_utime + usage.ru_stime) / 60)
    waves.figure("wall_min", (time.time() - started) / 60)

    # A pump whose charge a cycle still drifts gives no static error
    if drift > HOLD_DRIFT:
        raise BenchError(f"the pump's charge a cycle drifts by {drift / PS:.2f} ps over the "
                         f"hold cycles, over {HOLD_DRIFT / PS:.1f} ps")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimError, mismatch.MismatchError, ValueError, OSError) as error:
        spice.log(f"FAIL {error}")
        sys.exit(1)
