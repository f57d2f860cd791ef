#!/usr/bin/env python3
"""Ripple bench: supply ripple on the locked loop"""
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import line, loop  # noqa: E402
from benches.lib import decks, linedeck, spice, waves  # noqa: E402
from benches.lib.spice import SimError  # noqa: E402

FREF = 640e6
# tt runs at the 800 MHz of the application, every other corner at 640 MHz
REFERENCE_HZ = {"tt": 800e6}
RIPPLE_HZ = 50e6
RIPPLE_V = 10e-3
# The supply reaches the block through 0.5 Ohm and no decoupling capacitor,
# so the whole 50 MHz ripple lands on the block's supply pins.
SOURCE_OHMS = 0.5
START_TOLERANCE = 0.002
# The gain run starts the line 2 % short and reads the loop's own K over the
# cycles after the pump's enable, so the hold follows the loop at this corner.
GAIN_START_SHORT = 0.02
GAIN_CYCLES = 12
# Hold and record in loop time constants, and the drift allowed over the
# hold's last cycles
HOLD_TAUS = 4
SETTLE_TAUS = 3
DRIFT_CYCLES = 16
DRIFT_LIMIT = 0.5e-12
RIPPLE_PERIODS = 2
# The open-loop line runs from its operating point and skips its first edges
OPEN_LOOP_SKIP = 2e-9
WORKERS = min(3, int(os.environ.get("IRIEDGE_WORKERS", "3")))
PROBES = ["xdut.t0", "xdut.t1", "xdut.t5", "clk_out", "xdut.vctrl", "xdut.vbp", "xdut.vbn",
          "vdd_ip", "inwin", "late", "tq1", "tq2", "tq3", "tq4", "xdut.xcp.dump"]


def sine_fit(times, values, frequency):
    """Least-squares fit of mean + a sin(wt) + b cos(wt); returns (mean, phasor).

    The phasor is a + jb, whose size is the amplitude. The samples must span
    at least one whole period of the frequency.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ValueError(f"{times.size} times but {values.size} values")
    if times.size < 8:
        raise ValueError(f"{times.size} samples are too few for a sine fit")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("times or values are not finite")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive, not {frequency!r}")
    if (times.max() - times.min()) * frequency < 0.99:
        raise ValueError("the samples span less than one period of the fit")
    omega = 2 * math.pi * frequency
    basis = np.column_stack((np.ones_like(times), np.sin(omega * times),
                             np.cos(omega * times)))
    (mean, a, b), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(mean), complex(a, b)


def sensitivity(delay_times, delays, supply_times, supply, frequency):
    """Supply sensitivity s = (delta td / td) / (delta vdd / vdd) at one frequency.

    Both signals are fitted at the frequency. The size is the ratio of their
    relative amplitudes, and the sign is that of the in-phase part, so a delay
    that falls as the supply rises gives a negative s.
    """
    delay_mean, delay_phasor = sine_fit(delay_times, delays, frequency)
    supply_mean, supply_phasor = sine_fit(supply_times, supply, frequency)
    if delay_mean <= 0 or supply_mean <= 0:
        raise ValueError("delay and supply must have positive means")
    if abs(supply_phasor) < 1e-6 * supply_mean:
        raise ValueError("the supply carries no ripple at the fit frequency")
    ratio = (delay_phasor / delay_mean) / (supply_phasor / supply_mean)
    sign = 1.0 if ratio.real >= 0 else -1.0
    return sign * abs(ratio), math.degrees(math.atan2(ratio.imag, ratio.real))


def period_peak_to_peak(edges, start, stop, nominal):
    """Largest minus smallest period between successive edges within [start, stop].

    The edges must cover the span to within one nominal period at each end,
    and every period must lie within half a nominal period of it, so a lost
    or extra edge fails.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a finite one-dimensional list")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not in time order")
    if not (math.isfinite(nominal) and nominal > 0 and start < stop):
        raise ValueError("the span or the nominal period is not valid")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3 or inside[0] > start + nominal or inside[-1] < stop - nominal:
        raise ValueError(f"the edges do not cover [{start:.4e}, {stop:.4e}]")
    periods = np.diff(inside)
    odd = np.flatnonzero(np.abs(periods - nominal) > nominal / 2)
    if odd.size:
        raise ValueError(f"a period of {periods[odd[0]] * 1e12:.1f} ps at "
                         f"{inside[odd[0]]:.4e} s, against {nominal * 1e12:.1f} ps")
    return float(periods.max() - periods.min())


def decay_per_cycle(errors):
    """Fraction K of the error that a first-order loop removes each cycle.

    The fit is to the steps between successive errors, which fall by 1 - K a
    cycle whatever the error settles to, so no final value is needed. Every
    step must have the same sign, as in a loop that settles without ringing.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 4:
        raise ValueError(f"need at least four cycles of error, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors are not finite")
    steps = np.diff(errors)

    # fit down to a twentieth of the first step, above the crossings' own noise
    small = np.flatnonzero(np.abs(steps) < 0.05 * abs(steps[0]))
    steps = steps[:max(int(small[0]) if small.size else steps.size, 3)]
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("the error does not settle monotonically, so no K can be read")
    slope = np.polyfit(np.arange(steps.size, dtype=float), np.log(np.abs(steps)), 1)[0]
    k = 1 - math.exp(slope)
    if not 0 < k < 1:
        raise ValueError(f"the error grows or does not settle (K = {k:.3f})")
    return k


def time_constant(k):
    """Loop time constant in reference cycles for a fraction K removed each cycle."""
    if not (isinstance(k, (int, float)) and math.isfinite(k) and 0 < k < 1):
        raise ValueError(f"K must lie between 0 and 1, not {k!r}")
    return -1 / math.log(1 - k)


def held_drift(errors, cycles=DRIFT_CYCLES):
    """Drift of the held error over its last cycles, from the fitted slope, signed.

    The drift is the slope times the span from the first to the last of the
    cycles, so a steady error gives zero and one that grows gives a positive
    drift.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise ValueError("errors must be one-dimensional")
    if errors.size < cycles:
        raise ValueError(f"{errors.size} held cycles, fewer than the {cycles} of the drift")
    return waves.drift_per_cycle(errors[-cycles:]) * (cycles - 1)


def indexed_delays(t0, t5):
    """Line delay of each edge from its own t0 and t5 crossings, paired by count."""
    t0 = np.asarray(t0, dtype=float)
    t5 = np.asarray(t5, dtype=float)
    if t0.size == 0 or t5.size == 0:
        raise ValueError("no edge through the line")
    if t5.size > t0.size:
        raise ValueError(f"{t5.size} t5 edges from {t0.size} t0 edges")
    delays = t5 - t0[:t5.size]
    if np.any(delays <= 0):
        raise ValueError("a t5 edge comes before its t0 edge")

    # a lost edge shifts every later pair by a period
    middle = np.median(delays)
    if np.any(np.abs(delays - middle) > 0.25 * middle):
        raise ValueError("the line delay jumps, so an edge was lost in the line")
    return t0[:t5.size], delays


def supply_lines(onset):
    """Bench supply with its ripple and source resistance, outside the block."""
    return (f"vsupply vsupply_src 0 sin({{vdd}} {RIPPLE_V:g} {RIPPLE_HZ:g} {onset:.5e} 0 0)\n"
            f"Rsupply vsupply_src vdd_ip {SOURCE_OHMS:g}\n")


def replace_once(text, old, new, regex=False):
    count = len(re.findall(old if regex else re.escape(old), text, flags=re.M))
    if count != 1:
        raise SimError(f"the loop deck holds {count} copies of {old!r}, not one")
    if regex:
        return re.sub(old, new.replace("\\", r"\\"), text, flags=re.M)
    return text.replace(old, new)


def ripple_deck(band, vstart, periods, probe, stop, step, pump_on, onset):
    """The loop bench's deck with the block on a rippled supply."""
    deck = loop.loop_deck(band, vstart, periods, probe, stop, step, pump_on)
    deck = replace_once(deck, "\nvdd vdd 0 {vdd}\n", "\nvdd vdd 0 {vdd}\n" + supply_lines(onset))
    deck = replace_once(deck, "\nXdut vdd 0 ref", "\nXdut vdd_ip 0 ref")
    deck = replace_once(deck, "\nXload vdd 0 clk_out", "\nXload vdd_ip 0 clk_out")
    names = " ".join(f"v({name})" for name in PROBES)
    return replace_once(deck, r"^wrdata .*$", f"wrdata {probe} {names} i(vsupply)", regex=True)


OPEN_LOOP_CELLS = ["dll_stage", "dll_tap", "dll_bias", "dll_comb", "dll_pfd"]


def open_loop_deck(band, vctrl, periods, probe, stop, step, cells=None, currents=()):
    """Line, bias, combiner and detector inputs on the rippled supply, vctrl held."""
    return linedeck.LineDeck(
        title=f"open-loop line on a rippled supply, band {band}, vctrl {vctrl:.3f}", band=band,
        vctrl=vctrl, reference=decks.reference_pwl("ref", "in", periods), probe=probe,
        saved=["v(t0)", "v(t5)", "v(vdd_ip)", "v(vbp)", "v(vbn)"] + list(currents),
        stop=stop, step=step, cells=cells or spice.cell_netlist(OPEN_LOOP_CELLS),
        supply="vdd_ip", supply_lines=supply_lines(0)).text()


def open_loop_run(band, vctrl, folder, step, name, cells=None, ripple_periods=RIPPLE_PERIODS,
                  currents=(), fref=FREF):
    """Supply sensitivity of the line delay at the ripple frequency, vctrl held.

    Returns the sensitivity, its phase, the mean line delay and, for each
    saved current, its mean and its own sensitivity to the supply.
    """
    period = 1 / fref
    span = ripple_periods / RIPPLE_HZ
    count = math.ceil((OPEN_LOOP_SKIP + span) / period) + 3
    stop = OPEN_LOOP_SKIP + span + 2.5 * period
    probe = f"{name}.txt"
    spice.run(open_loop_deck(band, vctrl, [period] * count, probe, stop, step, cells, currents),
              folder, name)
    data = waves.load(folder / probe)
    t = data["time"]
    if t[-1] < 0.99 * stop:
        raise SimError(f"the open-loop run {name} ended at {t[-1]:.4e} s")
    half = spice.corner_vdd() / 2
    t0 = waves.crossings(t, data["v(t0)"], half, "rise")
    t5 = waves.crossings(t, data["v(t5)"], half, "rise")
    starts, delays = indexed_delays(t0, t5)
    middle = starts + delays / 2
    used = (middle >= OPEN_LOOP_SKIP) & (middle < OPEN_LOOP_SKIP + span)
    inside = (t >= OPEN_LOOP_SKIP) & (t < OPEN_LOOP_SKIP + span)
    supply = data["v(vdd_ip)"][inside]
    value, phase = sensitivity(middle[used], delays[used], t[inside], supply, RIPPLE_HZ)
    _, vbp = sine_fit(t[inside], data["v(vbp)"][inside], RIPPLE_HZ)
    _, vbn = sine_fit(t[inside], data["v(vbn)"][inside], RIPPLE_HZ)
    result = {"s": value, "phase_deg": phase, "delay": float(np.mean(delays[used]))}
    for current in currents:
        # a diode current is read by its size, whatever the sense source's direction
        size = np.abs(data[current][inside])
        result[current] = float(np.mean(size))
        result[f"{current} s"], _ = sensitivity(t[inside], size, t[inside], supply, RIPPLE_HZ)
    spice.log(f"open loop {name} at {vctrl:.3f} V: D {result['delay'] * 1e12:.1f} ps, "
              f"{np.ptp(delays[used]) * 1e12:.2f} ps pk-pk over {used.sum()} cycles, "
              f"s = {value:+.3f} at {phase:+.0f} deg, vbp {abs(vbp) * 1e3:.2f} mV, "
              f"vbn {abs(vbn) * 1e3:.2f} mV")
    return result


def open_loop(band, vctrl, folder, step, fref=FREF):
    """Supply sensitivity of the line with its bias at one control voltage."""
    result = open_loop_run(band, vctrl, folder, step, f"open_v{vctrl:.3f}", fref=fref)
    return result["s"], result["phase_deg"]


def _bias_lines(cells):
    """dll_bias of a cell netlist as its lines, with the text before and after them."""
    match = re.search(r"^\.subckt\s+dll_bias\s.*?^\.ends.*?$", cells,
                      flags=re.M | re.S | re.I)
    if match is None:
        raise SimError("the cell netlist holds no dll_bias")
    return cells[:match.start()], match.group(0).splitlines(), cells[match.end():]


def _element(line):
    return re.sub(r"^N(?=M)", "", line.split()[0], flags=re.I).lower() if line.split() else ""


def sensed_bias(cells):
    """The cell netlist with a zero-volt source at the supply end of each diode stack.

    Vsensep carries the P diode's current and Vsensen that of the mirror
    into the N diode.
    """
    before, lines, after = _bias_lines(cells)
    out = []
    found = set()
    for line in lines:
        element = _element(line)
        if element in ("mpd1", "mpm1"):
            fields = line.split()
            if fields[3].lower() != "vdd":
                raise SimError(f"{fields[0]} does not take its source from vdd")
            node = "sensep" if element == "mpd1" else "sensen"
            fields[3] = node
            out.append(" ".join(fields))
            out.append(f"V{node} vdd {node} 0")
            found.add(element)
        else:
            out.append(line)
    if found != {"mpd1", "mpm1"}:
        raise SimError("dll_bias has no Mpd1 or no Mpm1 at the top of its diode stacks")
    return before + "\n".join(out) + after


# Held-current bias: the V-I converter, Rcomp and the mirror into the N diode
# give way to two bench current sources
HELD_OUT = {"mvi", "rvi", "rcomp", "mpm1", "mpm2", "mpm3", "mpm4"}


def held_bias(cells, current_p, current_n):
    """The cell netlist with both of dll_bias's diode currents held by bench sources.

    A wire capacitor left on a node that no other element uses is dropped,
    because the node would have no DC path.
    """
    if not (current_p > 0 and current_n > 0):
        raise ValueError(f"held currents must be positive, not {current_p!r}, {current_n!r}")
    before, lines, after = _bias_lines(cells)
    kept = [line for line in lines if _element(line) not in HELD_OUT]
    removed = {_element(line) for line in lines} & HELD_OUT
    if removed != HELD_OUT or len(lines) - len(kept) != len(HELD_OUT):
        raise SimError(f"dll_bias lacks {sorted(HELD_OUT - removed)} or holds one twice")

    # drop capacitors that only the removed elements shared
    used = set()
    for line in kept[1:-1]:
        fields = line.split("$")[0].split()
        if fields and not fields[0].startswith(("*", "C", "c")):
            used.update(fields[1:5])
    ports = set(lines[0].split()[2:])
    body = []
    for line in kept[1:-1]:
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "Cc" and not set(fields[1:3]) <= used | ports | {"vss"}:
            continue
        body.append(line)
    sources = [f"Iheldp vbp vss dc {current_p:.6e}", f"Iheldn vdd vbn dc {current_n:.6e}"]
    return before + "\n".join([kept[0]] + body + sources + [kept[-1]]) + after


def power_up_gain(band, vshort, folder, step, pump_on, fref=FREF):
    """Move of vctrl while the supply comes up with the pump off, then the loop's K.

    The line starts short at vshort, so once the pump is enabled the error
    settles at the loop's own rate.
    """
    period = 1 / fref
    stop = pump_on + (GAIN_CYCLES + 1) * period
    periods = np.array([period] * (math.ceil(stop / period) + 1))
    probe = "power_up.txt"
    deck = ripple_deck(band, vshort, periods, probe, stop, step, pump_on, 2 * stop)
    spice.run(deck, folder, "power_up")
    data = waves.load(folder / probe)
    t = data["time"]
    if t[-1] < 0.99 * stop:
        raise SimError(f"the power-up run ended at {t[-1]:.4e} s")
    shift = float(np.interp(pump_on, t, data["v(xdut.vctrl)"])) - vshort

    # read K from the errors after the enable
    half = spice.corner_vdd() / 2
    t0 = waves.crossings(t, data["v(xdut.t0)"], half, "rise")
    t5 = waves.crossings(t, data["v(xdut.t5)"], half, "rise")
    cycles = t0[(t0 > pump_on) & (t0 < stop - period)]
    _, errors = waves.pair_errors(cycles, t5, period)
    if errors.size != cycles.size or errors.size < 6:
        raise SimError(f"{errors.size} of {cycles.size} cycles after the enable have a t5 edge")
    # The cycle in flight at the enable gets only part of its correction, so
    # the fit starts a cycle after the largest of the first errors.
    peak = int(np.argmax(np.abs(errors[:3])))
    k = decay_per_cycle(errors[peak + 1:])
    spice.log("gain run errors: " + ", ".join(f"{value * 1e12:+.2f}" for value in errors)
              + f" ps, K = {k:.3f}")
    return shift, k


def lock_voltage(folder, band, target, low, high, steps=8):
    """Control voltage between low and high at which the line is target long, by bisection.

    Without Rcomp no edge passes the line at the bottom of the window, so the
    comparison run searches from the preset voltage up.
    """
    delay_low = 5 * line.measure(band, low, folder)
    delay_high = 5 * line.measure(band, high, folder)
    if not delay_high <= target <= delay_low:
        raise SimError(f"band {band} spans {delay_high * 1e12:.0f} to {delay_low * 1e12:.0f} ps "
                       f"from {low:.3f} to {high:.3f} V, which misses {target * 1e12:.0f} ps")
    for _ in range(steps):
        middle = (low + high) / 2
        delay = 5 * line.measure(band, middle, folder)
        spice.log(f"start: {middle:.4f} V gives D = {delay * 1e12:.1f} ps")
        if delay > target:
            low, delay_low = middle, delay
        else:
            high, delay_high = middle, delay
    share = (delay_low - target) / (delay_low - delay_high)
    voltage = low + share * (high - low)
    return voltage, 5 * line.measure(band, voltage, folder)


def analyse(probe, vdd, onset, start, pump_on, strict=True, fref=FREF):
    """Lock and drift before the ripple, and the output periods over whole ripple periods.

    The record runs from start. strict fails a run whose dump node has not
    reached vctrl when the pump is enabled, and otherwise the gap is only
    printed. A held drift over its limit is returned with the figures, so
    that every figure is printed before the bench fails.
    """
    period = 1 / fref
    data = waves.load(probe)
    t = data["time"]
    half = vdd / 2
    t0, t1, t5 = (waves.crossings(t, data[f"v(xdut.{name})"], half, "rise")
                  for name in ("t0", "t1", "t5"))
    out = waves.crossings(t, data["v(clk_out)"], half, "rise")
    stop = start + RIPPLE_PERIODS / RIPPLE_HZ
    figures = {}

    # check the start state
    dump_gap = abs(np.interp(pump_on, t, data["v(xdut.xcp.dump)"])
                   - np.interp(pump_on, t, data["v(xdut.vctrl)"]))
    figures["dump_gap_mv"] = dump_gap * 1e3
    if dump_gap > loop.DUMP_TOLERANCE:
        message = f"the dump node is {dump_gap * 1e3:.1f} mV from vctrl at the pump's enable"
        if strict:
            raise SimError(message)
        spice.log(message)

    # check lock and drift over the last held cycles
    held = t0[(t0 > pump_on) & (t0 < onset - 0.5 * period)][-DRIFT_CYCLES:]
    if held.size < DRIFT_CYCLES:
        raise SimError(f"only {held.size} reference cycles before the ripple")
    if waves.lock_time(held, t5, t1, period, cycles=DRIFT_CYCLES) is None:
        raise SimError("the loop is not in lock when the ripple starts")
    _, errors = waves.pair_errors(held, t5, period)
    if errors.size != held.size:
        raise SimError("a held cycle has no t5 edge near its t0 edge")
    figures["hold_drift_ps"] = held_drift(errors) * 1e12
    flags = {name: waves.levels_at(t, data[f"v({name})"], held + 0.4 * period, vdd)
             for name in ("inwin", "tq1", "tq2", "tq3", "tq4")}
    figures["held_phase_error_ps"] = float(np.mean(errors)) * 1e12
    figures["held_inwin_share"] = float(np.mean(flags["inwin"]))
    figures["held_tq_share"] = float(np.mean(loop.logic_sees_lock(
        np.ones(held.size, dtype=bool), flags["tq1"], flags["tq2"], flags["tq3"], flags["tq4"])))
    figures["held_vctrl_v"] = float(np.interp(held, t, data["v(xdut.vctrl)"]).mean())
    figures["held_period_pp_ps"] = period_peak_to_peak(out, held[0], held[-1], period / 5) * 1e12

    # read the loop under ripple
    cycles = t0[(t0 >= start) & (t0 < stop)]
    _, errors = waves.pair_errors(cycles, t5, period)
    _, line_error = waves.pair_errors(cycles + period, t5, period)
    if errors.size != cycles.size or line_error.size != cycles.size:
        raise SimError("a cycle under ripple has no t5 edge near its t0 edge")
    # A window sampler that decides near its edge can leave inwin between the
    # rails for a cycle under ripple, so it is read against half the supply.
    inwin = np.interp(cycles + 0.4 * period, t, data["v(inwin)"]) > half
    inside = (t >= start) & (t <= stop)
    vctrl = data["v(xdut.vctrl)"][inside]
    supply_mean, supply = sine_fit(t[inside], data["v(vdd_ip)"][inside], RIPPLE_HZ)
    figures["ripple_inwin_share"] = float(np.mean(inwin))
    figures["ripple_phase_error_pp_ps"] = float(np.ptp(errors)) * 1e12
    figures["ripple_line_delay_pp_ps"] = float(np.ptp(line_error)) * 1e12
    figures["ripple_vctrl_v"] = float(np.mean(vctrl))
    figures["ripple_vctrl_pp_mv"] = float(np.ptp(vctrl)) * 1e3
    figures["vdd_ip_v"] = supply_mean
    figures["vdd_ip_amplitude_mv"] = abs(supply) * 1e3
    for node in ("vbp", "vbn"):
        _, phasor = sine_fit(t[inside], data[f"v(xdut.{node})"][inside], RIPPLE_HZ)
        figures[f"{node}_amplitude_mv"] = abs(phasor) * 1e3
    figures["ripple_cycles"] = cycles.size
    figures["period_pp_ps"] = period_peak_to_peak(out, start, stop, period / 5) * 1e12
    figures["power_mw"] = waves.mean_power(t, data["i(vsupply)"], vdd, start, stop) * 1e3

    # keep a cycle table for reading the run
    table = Path(probe).with_name("cycles.csv")
    with open(table, "w") as handle:
        handle.write("t0_ns,phase_error_ps,line_delay_ps,vctrl_v,vdd_ip_v,vbp_v,vbn_v,inwin\n")
        for edge, error, delay, flag in zip(cycles, errors, line_error + period, inwin):
            values = [np.interp(edge, t, data[f"v({name})"])
                      for name in ("xdut.vctrl", "vdd_ip", "xdut.vbp", "xdut.vbn")]
            handle.write(f"{edge * 1e9:.4f},{error * 1e12:.3f},{delay * 1e12:.3f},"
                         + ",".join(f"{value:.5f}" for value in values) + f",{int(flag)}\n")
    spice.log(f"cycle table in {table}")
    return figures


def main(compensated=True):
    started = time.time()
    corner = spice.corner_name()
    root = spice.work_dir("ripple" if compensated else "ripple_nocomp")
    fref = REFERENCE_HZ.get(corner, FREF)
    period = 1 / fref
    vdd = spice.corner_vdd()
    step = min(decks.max_step(corner), loop.STEP_LIMIT.get(corner, math.inf))
    if corner not in loop.CYCLES:
        raise SimError(f"no pump enable time for corner {corner!r}")
    pump_on = loop.CYCLES[corner][0]

    # drop Rcomp from every deck of the comparison run
    if not compensated:
        text = spice.cell_netlist()
        stripped, count = re.subn(r"^Rcomp .*\n", "", text, flags=re.M)
        if count != 1:
            raise SimError(f"the bias block holds {count} Rcomp lines, not one")
        netlist = root / "cells_nocomp.sp"
        netlist.write_text(stripped)
        os.environ["SIGNOFF_NETLIST"] = str(netlist)
        spice.log("supply compensation removed (no Rcomp)")

    # band and start voltage from the line, in lock
    band = loop.search_band(root, period)
    if compensated:
        vstart, dstart = loop.start_voltage(root, band, period)
        # the secant can stop short on a bent delay curve
        if abs(dstart - period) > START_TOLERANCE * period:
            spice.log(f"D = {dstart / period:.4f} T after the secant, so the start is bisected")
            vstart, dstart = lock_voltage(root, band, period, line.WINDOW_MARGIN,
                                          vdd - line.WINDOW_MARGIN)
    else:
        vstart, dstart = lock_voltage(root, band, period, vdd / 2, vdd - line.WINDOW_MARGIN)
    spice.log(f"{corner}: band {band}, lock at {vstart:.4f} V, D = {dstart / period:.4f} T")

    # start of the gain run, the line a little short
    short = (1 - GAIN_START_SHORT) * period
    if compensated:
        vshort, dshort = loop.start_voltage(root, band, short)
    else:
        vshort, dshort = lock_voltage(root, band, short, vdd / 2, vdd - line.WINDOW_MARGIN)
    spice.log(f"gain run from {vshort:.4f} V, D = {dshort / period:.4f} T")

    # open loop at both window ends, and the power-up with the gain run, side by side
    folders = [root / name for name in ("low", "high", "power_up")]
    for folder in folders:
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text((root / ".spiceinit").read_text())
    ends = (line.WINDOW_MARGIN, vdd - line.WINDOW_MARGIN)
    with ThreadPoolExecutor(WORKERS) as pool:
        sides = [pool.submit(open_loop, band, vctrl, folder, step, fref)
                 for vctrl, folder in zip(ends, folders)]
        gain_job = pool.submit(power_up_gain, band, vshort, folders[2], step, pump_on, fref)
        shift, k = gain_job.result()
        sensitivities = {}
        for end, vctrl, side in zip(("lo", "hi"), ends, sides):
            try:
                value, phase = side.result()
            except ValueError as error:
                # Without Rcomp nothing holds a current at the bottom of the window
                if compensated:
                    raise
                spice.log(f"no sensitivity at {vctrl:.3f} V without Rcomp: {error}")
                continue
            sensitivities[f"sensitivity_{end}"] = value
            sensitivities[f"sensitivity_{end}_phase_deg"] = phase
    spice.log(f"vctrl moves {shift * 1e3:+.1f} mV while the supply comes up, so the run "
              f"starts it at {vstart - shift:.4f} V")

    # hold and record from the loop's time constant
    tau = time_constant(k)
    # The drift cycles follow the four time constants. Inside them, at ss_hot
    # on band 2's pump code, the error still settled from -2.4 to +0.9 ps.
    hold_cycles = math.ceil(HOLD_TAUS * tau) + DRIFT_CYCLES
    settle = SETTLE_TAUS * tau * period
    spice.log(f"K = {k:.3f}, a time constant of {tau:.1f} cycles, so the loop is held "
              f"{hold_cycles} cycles and the record starts {settle * 1e9:.1f} ns after the onset")

    # closed loop with the ripple
    rises = pump_on + hold_cycles * period
    span = settle + RIPPLE_PERIODS / RIPPLE_HZ
    count = math.ceil((rises + span) / period) + 4
    reference, _ = decks.reference_edges(np.array([period] * count))
    onset = reference[np.searchsorted(reference, rises)]
    start = onset + settle
    stop = onset + span + 1.5 * period
    probe = "ripple.txt"
    spice.log(f"running the loop to {stop * 1e9:.1f} ns, ripple from {onset * 1e9:.1f} ns")
    spice.run(ripple_deck(band, vstart - shift, [period] * count, probe, stop, step, pump_on,
                          onset), root, "ripple")
    figures = analyse(root / probe, vdd, onset, start, pump_on, strict=compensated, fref=fref)

    figures.update(sensitivities)
    figures.update(band=band, start_v=vstart - shift, lock_v=vstart,
                   power_up_shift_mv=shift * 1e3, source_ohms=SOURCE_OHMS, loop_k=k,
                   tau_cycles=tau, hold_cycles=hold_cycles, onset_ns=onset * 1e9,
                   record_start_ns=start * 1e9, fref_mhz=fref / 1e6)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (usage.ru_utime + usage.ru_stime) / 60
    figures["wall_min"] = (time.time() - started) / 60
    for name, value in figures.items():
        waves.figure(name, value)

    # fail on a drifting hold once every figure is out
    if abs(figures["hold_drift_ps"]) > DRIFT_LIMIT * 1e12:
        raise SimError(f"the held error drifts {figures['hold_drift_ps']:+.2f} ps over the "
                       f"last {DRIFT_CYCLES} cycles before the ripple, over the "
                       f"{DRIFT_LIMIT * 1e12:.1f} ps limit")


SENSITIVITY_CORNERS = ("tt", "ss_hot", "ff_cold")
SENSITIVITY_LIMIT = 0.27
# The delays are sampled once a reference cycle at their middles, so the
# record runs a quarter period past one whole ripple period for the samples
# to span one.
SENSITIVITY_PERIODS = 1.25
SENSE_CURRENTS = ("i(v.xbias.vsensep)", "i(v.xbias.vsensen)")


def corner_sensitivities(corner):
    """Open-loop s at the window ends, and at the 640 MHz lock at ss_hot, with and without
    the bias's own supply dependence."""
    os.environ["CORNER"] = corner
    root = spice.work_dir("ripple_supply")
    period = 1 / FREF
    vdd = spice.corner_vdd()
    step = min(decks.max_step(corner), loop.STEP_LIMIT.get(corner, math.inf))

    # band of the 640 MHz lock, and the lock itself at ss_hot
    band = loop.search_band(root, period)
    points = [("lo", line.WINDOW_MARGIN), ("hi", vdd - line.WINDOW_MARGIN)]
    if corner == "ss_hot":
        vlock, dlock = loop.start_voltage(root, band, period)
        if abs(dlock - period) > START_TOLERANCE * period:
            vlock, dlock = lock_voltage(root, band, period, line.WINDOW_MARGIN,
                                        vdd - line.WINDOW_MARGIN)
        points.insert(1, ("lock", vlock))

    # the bias as drawn, then its diode currents held at their mean
    cells = spice.cell_netlist(OPEN_LOOP_CELLS)
    rows = []
    for point, vctrl in points:
        folder = root / point
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text((root / ".spiceinit").read_text())
        drawn = open_loop_run(band, vctrl, folder, step, "bias", sensed_bias(cells),
                              SENSITIVITY_PERIODS, SENSE_CURRENTS)
        current_p, current_n = (drawn[name] for name in SENSE_CURRENTS)
        held = open_loop_run(band, vctrl, folder, step, "held",
                             held_bias(cells, current_p, current_n), SENSITIVITY_PERIODS)
        rows.append({"corner": corner, "band": band, "point": point, "vctrl": vctrl,
                     "delay_ps": drawn["delay"] * 1e12, "current_ua": current_p * 1e6,
                     "current_s": drawn[f"{SENSE_CURRENTS[0]} s"], "s_held": held["s"],
                     "s_held_phase": held["phase_deg"], "s_bias": drawn["s"],
                     "s_bias_phase": drawn["phase_deg"]})
    return rows


def sensitivity_table(rows):
    """Text table of the sensitivity rows, each |s| over the limit marked."""
    if not rows:
        raise ValueError("no sensitivity rows")
    lines = ["corner   band  point  vctrl V  D ps     I uA   s of I  s held         s with bias",
             "-------  ----  -----  -------  -------  -----  ------  -------------  -------------"]
    for row in rows:
        marks = ["*" if abs(row[name]) > SENSITIVITY_LIMIT else " "
                 for name in ("s_held", "s_bias")]
        lines.append(f"{row['corner']:<7}  {row['band']:>4}  {row['point']:<5}  "
                     f"{row['vctrl']:7.3f}  {row['delay_ps']:7.1f}  {row['current_ua']:5.1f}  "
                     f"{row['current_s']:+6.2f}  {row['s_held']:+6.3f}{marks[0]} "
                     f"{row['s_held_phase']:+4.0f}  {row['s_bias']:+6.3f}{marks[1]} "
                     f"{row['s_bias_phase']:+4.0f}")
    lines.append(f"* |s| over {SENSITIVITY_LIMIT}; phases in degrees")
    return "\n".join(lines)


def main_sensitivity(corners):
    started = time.time()
    rows = []
    for corner in corners:
        rows.extend(corner_sensitivities(corner))
    for row in rows:
        stem = f"s_{row['corner']}_{row['point']}"
        for name in ("s_held", "s_bias"):
            waves.figure(f"{stem}_{name[2:]}", row[name])
        waves.figure(f"{stem}_current_ua", row["current_ua"])
        waves.figure(f"{stem}_current_s", row["current_s"])
    print(sensitivity_table(rows))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves.figure("cpu_min", (usage.ru_utime + usage.ru_stime) / 60)
    waves.figure("wall_min", (time.time() - started) / 60)
    # the budget is on the line as the loop sees it, with the bias as drawn
    over = [f"{row['corner']} {row['point']} ({row['s_bias']:+.3f})" for row in rows
            if abs(row["s_bias"]) > SENSITIVITY_LIMIT]
    spice.log(f"s with the bias over {SENSITIVITY_LIMIT} in size at " + ", ".join(over)
              if over else f"s with the bias within {SENSITIVITY_LIMIT} in size at every point")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    corners = arguments[1:] or list(SENSITIVITY_CORNERS)
    if not (arguments in ([], ["nocomp"]) or (arguments[:1] == ["sensitivity"]
                                              and set(corners) <= set(SENSITIVITY_CORNERS))):
        raise SystemExit("usage: ripple.py [nocomp | sensitivity [tt] [ss_hot] [ff_cold]]")
    try:
        if arguments[:1] == ["sensitivity"]:
            main_sensitivity(corners)
        else:
            main(compensated=arguments != ["nocomp"])
    except (SimError, ValueError, OSError) as error:
        spice.log(f"FAIL {error}")
        sys.exit(1)
