#!/usr/bin/env python3
"""Loop bench: the whole transistor loop from a short start to lock, then a period step"""
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import line  # noqa: E402
from benches.lib import decks, spice, waves  # noqa: E402

FREF = 800e6
START_SHORT = 0.05
PERIOD_STEP = -0.02
LOCK_CYCLES = 32
SPE_CYCLES = 16
STEP_CYCLE = 64
AFTER_STEP_CYCLES = 16
MAX_STEP = "5p"
PUMP_ON = 2e-9


def search_band(folder, period):
    """Binary search at the preset voltage, as the control logic does it."""
    vmid = spice.corner_vdd() / 2
    low, high = 0, line.BANDS - 1
    delays = {}
    while low < high:
        band = (low + high + 1) // 2
        delays[band] = 5 * line.measure(band, vmid, folder)
        spice.log(f"search: band {band} gives D = {delays[band] / period:.3f} T at {vmid:.3f} V")
        if delays[band] > period:
            high = band - 1
        else:
            low = band
    return low


def start_voltage(folder, band, target):
    """Control voltage at which the line is the target delay long (secant, then bisection)."""
    vdd = spice.corner_vdd()
    low, high = line.WINDOW_MARGIN, vdd - line.WINDOW_MARGIN
    delay_low = 5 * line.measure(band, low, folder)
    delay_high = 5 * line.measure(band, high, folder)
    if not delay_high <= target <= delay_low:
        raise spice.SimError(f"band {band} spans {delay_high * 1e12:.0f} to "
                             f"{delay_low * 1e12:.0f} ps, which misses {target * 1e12:.0f} ps")
    for _ in range(6):
        guess = low + (high - low) * (delay_low - target) / (delay_low - delay_high)
        delay = 5 * line.measure(band, guess, folder)
        spice.log(f"start: {guess:.4f} V gives D = {delay * 1e12:.1f} ps "
                  f"against {target * 1e12:.1f} ps")
        if abs(delay - target) < 0.002 * target:
            return guess, delay
        if delay > target:
            low, delay_low = guess, delay
        else:
            high, delay_high = guess, delay
    return guess, delay


def loop_deck(band, vstart, periods, probe, stop):
    header = spice.header_text()
    cells = spice.cell_netlist()
    levels = {f"band{bit}": high for bit, high in
              zip(range(5), (band >> bit & 1 for bit in range(5)))}
    levels.update(preset=False, guard_en=True)
    inputs = decks.static_inputs(levels)
    # pump enabled once the bias and the flops have settled from power-up
    inputs += (f"vcp_en_src cp_en_src 0 pwl(0 0 {PUMP_ON:.4e} 0 {PUMP_ON + 20e-12:.4e} {{vdd}})\n"
               "Rcp_en_src cp_en_src cp_en 1k\n")
    ref = decks.reference_pwl("ref", "ref", periods)
    upper = "\n".join((spice.ROOT / "spice" / name).read_text()
                      for name in ("dll_line.sp", "dll_top.sp"))
    return f"""loop bench
{header}
{cells}
{decks.DRIVERS}
{upper}
{decks.OPTIONS}
vdd vdd 0 {{vdd}}
{ref}
{inputs}
Xdut vdd 0 ref clk_out band0 band1 band2 band3 band4 cp_en preset guard_en
+ late inwin tq1 tq2 tq3 tq4 refdiv dll_top
* clk_out carries 20 fF and an INVx4
Cload clk_out 0 20f
Xload vdd 0 clk_out clk_outb bench_inv4
Cloadb clk_outb 0 1f
* The whole loop has no DC solution that ngspice finds (latches, amplifiers
* and the held control voltage), so it starts from zero with the control
* voltage set, as a power-up.
.ic v(xdut.vctrl)={vstart:.5f} v(xdut.xbias.vmid)={{vdd/2}} v(xdut.xbias.presetb)={{vdd}}
.control
tran {MAX_STEP} {stop:.4e} uic
wrdata {probe} v(xdut.t0) v(xdut.t1) v(xdut.t5) v(clk_out) v(xdut.vctrl) i(vdd)
.endc
.end
"""


def output_periods(edges, t0_edges):
    """Mean of each of the five output periods that follow a t0 edge."""
    slots = [[] for _ in range(5)]
    for start in t0_edges[:-1]:
        following = edges[edges >= start][:6]
        if len(following) < 6:
            continue
        for slot, period in enumerate(np.diff(following)):
            slots[slot].append(period)
    if not all(slots):
        raise ValueError("no cycle with five whole output periods")
    return [float(np.mean(slot)) for slot in slots]


def main():
    started = time.time()
    corner = spice.corner_name()
    root = spice.work_dir("loop")
    period = 1 / FREF
    vdd = spice.corner_vdd()
    half = vdd / 2

    # band search and start point from the line at this corner
    band = search_band(root, period)
    vstart, dstart = start_voltage(root, band, (1 - START_SHORT) * period)
    spice.log(f"{corner}: band {band}, start at {vstart:.4f} V, D = {dstart / period:.4f} T")

    # whole loop on transistors
    periods = np.array([period] * STEP_CYCLE + [period * (1 + PERIOD_STEP)] * AFTER_STEP_CYCLES)
    rises, _ = decks.reference_edges(periods)
    step_time = rises[STEP_CYCLE]
    stop = rises[-1] + period / 2
    probe = "loop.txt"
    spice.log(f"running the loop to {stop * 1e9:.1f} ns")
    spice.run(loop_deck(band, vstart, periods, probe, stop), root, "loop")
    data = waves.load(root / probe)
    t = data["time"]
    t0 = waves.crossings(t, data["v(xdut.t0)"], half, "rise")
    t1 = waves.crossings(t, data["v(xdut.t1)"], half, "rise")
    t5 = waves.crossings(t, data["v(xdut.t5)"], half, "rise")
    out = waves.crossings(t, data["v(clk_out)"], half, "rise")

    # lock before the step
    before = t0 < step_time - period
    locked_at = waves.lock_time(t0[before], t5[t5 < step_time], t1[t1 < step_time], period,
                                cycles=LOCK_CYCLES)
    if locked_at is None:
        raise SystemExit(f"{corner}: the loop did not lock before the period step")
    first = int(np.searchsorted(t0, locked_at))
    window = t0[first + LOCK_CYCLES:first + LOCK_CYCLES + SPE_CYCLES + 1]
    if len(window) < SPE_CYCLES + 1 or window[-1] > step_time:
        raise SystemExit(f"{corner}: lock at {locked_at * 1e9:.1f} ns leaves too few cycles "
                         "before the step")
    reference, errors = waves.pair_errors(window[:-1], t5, period)
    power = waves.mean_power(t, data["i(vdd)"], vdd, window[0], window[-1])
    periods_out = output_periods(out, window)

    # settling after the period step, from 90 % to 10 % of the first error
    # The t0 edge of the step's own reference edge still closes an old period,
    # so the first error of the new period belongs to the next t0 edge.
    after = t0[t0 > rises[STEP_CYCLE + 1]]
    step_reference, step_errors = waves.pair_errors(after, t5, period * (1 + PERIOD_STEP))
    if abs(step_errors[0]) < 0.5 * abs(PERIOD_STEP) * period:
        raise SystemExit(f"{corner}: the period step shows no error "
                         f"({step_errors[0] * 1e12:.1f} ps)")
    settle = waves.settling_time(step_reference, step_errors)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    # start error read on the transistors, in the first cycle with the pump on
    first_on = t0[t0 > PUMP_ON][0]
    _, start_errors = waves.pair_errors(np.array([first_on]), t5, period)
    waves.figure("start_error_pct", 100 * float(start_errors[0]) / period)
    waves.figure("table_start_error_pct", 100 * (dstart - period) / period)
    waves.figure("lock_ns", (locked_at - rises[0]) * 1e9)
    waves.figure("spe_ps", float(np.mean(errors)) * 1e12)
    waves.figure("power_mw", power * 1e3)
    for slot, value in enumerate(periods_out, start=1):
        waves.figure(f"period{slot}_ps", value * 1e12)
    waves.figure("step_error_ps", float(step_errors[0]) * 1e12)
    waves.figure("step_settle_ns", settle * 1e9)
    waves.figure("band", band)
    waves.figure("cpu_min", (usage.ru_utime + usage.ru_stime) / 60)
    waves.figure("wall_min", (time.time() - started) / 60)


if __name__ == "__main__":
    main()
