#!/usr/bin/env python3
"""Datasheet plots"""
import argparse
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import line, loop  # noqa: E402
from benches.lib import decks, linedeck, spice, waves  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OUT = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss_hot", "ff_cold")
LEVELS = 6
SETTLE = 0.8e-9
# Stage delay of the slowest band at the bottom of the window (from the line
# bench), which sizes the first staircase. Each later band, being faster,
# takes its step times from the band before it.
SLOWEST_TD = {"tt": 1083e-12, "ss_hot": 1374e-12, "ff_cold": 813e-12}
# A rising edge crosses stage 0, five stages and a tap buffer in about seven
# stage delays
CROSSING_STAGES = 7.5
STEP_MARGIN = 1.15
LOCK_CYCLES = 64
DPI = 72


def log(message):
    print(f"[plots] {message}", file=sys.stderr, flush=True)


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def staircase_levels(vdd, count=LEVELS):
    return np.linspace(line.WINDOW_MARGIN, vdd - line.WINDOW_MARGIN, count)


def step_times(delays):
    """Time each level holds vctrl, from an estimate of its stage delay."""
    return [SETTLE + CROSSING_STAGES * STEP_MARGIN * delay for delay in delays]


def staircase_deck(band, levels, steps, probe, max_step):
    """The line bench's deck with vctrl stepped and one reference edge a step."""
    bounds = np.concatenate(([0.0], np.cumsum(steps)))

    # stepped control voltage, 50 ps ramps
    points = [f"0 {levels[0]:.4f}"]
    for index in range(1, len(levels)):
        start = bounds[index]
        points.append(f"{start:.6e} {levels[index - 1]:.4f} "
                      f"{start + 50e-12:.6e} {levels[index]:.4f}")

    # one rising edge a step, once the bias lines have settled
    return linedeck.LineDeck(
        title=f"line bench, band {band}, vctrl staircase", band=band,
        vctrl=f"pwl({' '.join(points)})",
        reference=decks.reference_pwl("ref", "in", list(steps), start=SETTLE), probe=probe,
        saved=["v(t0)", "v(t5)", "v(vctrl)", "v(vbn)", "v(vbp)"], stop=bounds[-1],
        step=max_step,
        cells=spice.cell_netlist(["dll_stage", "dll_tap", "dll_bias", "dll_comb", "dll_pfd"])
    ).text()


def staircase_delays(data, levels, steps, vdd):
    """Stage delay at each level from the one t0 and t5 rising edge of its step."""
    t0 = waves.crossings(data["time"], data["v(t0)"], vdd / 2, "rise")
    t5 = waves.crossings(data["time"], data["v(t5)"], vdd / 2, "rise")
    bounds = np.concatenate(([0.0], np.cumsum(steps)))
    delays = []
    for index in range(len(levels)):
        start, stop = bounds[index] + SETTLE, bounds[index + 1]
        first = t0[(t0 >= start) & (t0 < stop)]
        last = t5[(t5 >= start) & (t5 < stop)]
        if len(first) != 1 or len(last) != 1:
            raise spice.SimError(f"step {index} ({levels[index]:.3f} V) holds {len(first)} t0 "
                                 f"and {len(last)} t5 rising edges, not one each")
        if last[0] <= first[0]:
            raise spice.SimError(f"step {index} ({levels[index]:.3f} V): t5 rises before t0")
        delays.append((last[0] - first[0]) / 5)
    return np.array(delays)


def tuning(corner, count=LEVELS, simulate=True):
    """Output frequency 1/td of every band at count control voltages."""
    os.environ["CORNER"] = corner
    vdd = spice.corner_vdd()
    levels = staircase_levels(vdd, count)
    folder = spice.work_dir("plots")
    curves = {}

    # slowest band first, so each band's steps come from a slower one
    estimate = [SLOWEST_TD[corner]] * len(levels)
    for band in reversed(range(line.BANDS)):
        probe = f"tuning_b{band}.txt"
        steps = step_times(estimate)
        if simulate:
            deck = staircase_deck(band, levels, steps, probe, decks.max_step(corner))
            spice.run(deck, folder, f"tuning_b{band}")
        record = waves.load(folder / probe, keep_last_repeat=True)
        estimate = staircase_delays(record, levels, steps, vdd)
        curves[band] = 1 / estimate / 1e9
        log(f"{corner} band {band:2d}: {curves[band][0]:.2f} to {curves[band][-1]:.2f} GHz "
            f"({cpu_minutes():.1f} CPU-minutes so far)")
    return levels, curves


def plot_tuning(corner, levels, curves):
    figure, axes = plt.subplots(figsize=(6, 4))
    colours = plt.cm.viridis(np.linspace(0, 1, len(curves)))
    for band, frequencies in sorted(curves.items()):
        axes.plot(levels, frequencies, color=colours[band], linewidth=1,
                  label=f"band {band}" if band in (0, len(curves) - 1) else None)
    axes.axhspan(3.2, 4.0, color="grey", alpha=0.2, label="3.2 to 4.0 GHz")
    axes.set_xlabel(f"vctrl (V), {len(levels)} levels a band")
    axes.set_ylabel("output frequency 1/td (GHz)")
    axes.set_title(f"Tuning curves of the 32 bands, {corner} (schematic)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path = OUT / f"tuning_{corner}.png"
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    log(f"wrote {path.name}")


def lock_run():
    """The loop bench's deck at tt, from its own band search and start, to lock."""
    os.environ["CORNER"] = "tt"
    folder = spice.work_dir("plots")
    period = 1 / loop.FREF
    band = loop.search_band(folder, period)
    vstart, _ = loop.start_voltage(folder, band, (1 - loop.START_SHORT) * period)
    pump_on = loop.CYCLES["tt"][0]
    step = min(decks.max_step("tt"), loop.STEP_LIMIT.get("tt", decks.max_step("tt")))
    shift = loop.power_up_shift(folder, band, vstart, period, pump_on, step)
    log(f"band {band}, start at {vstart - shift:.4f} V")

    periods = np.array([period] * LOCK_CYCLES)
    rises, _ = decks.reference_edges(periods)
    stop = rises[-1] + period / 2
    deck = loop.loop_deck(band, vstart - shift, periods, "lock.txt", stop, step, pump_on)
    spice.run(deck, folder, "lock")
    return lock_data(folder)


def lock_data(folder):
    """Waveforms of the lock run, with the band that its deck holds."""
    deck = (folder / "lock.sp").read_text()
    band = 0
    for bit in range(5):
        match = re.search(rf"^vband{bit}_src band{bit}_src 0 (\S+)$", deck, re.M)
        if not match:
            raise spice.SimError(f"{folder / 'lock.sp'}: no source for band{bit}")
        band |= (match.group(1) == "{vdd}") << bit
    return waves.load(folder / "lock.txt"), band, loop.CYCLES["tt"][0], 1 / loop.FREF


def plot_lock(data, band, pump_on, period):
    vdd = spice.corner_vdd("tt")
    t = data["time"]
    t0 = waves.crossings(t, data["v(xdut.t0)"], vdd / 2, "rise")
    t5 = waves.crossings(t, data["v(xdut.t5)"], vdd / 2, "rise")
    reference, errors = waves.pair_errors(t0, t5, period)

    # drop the first t0 edge, whose nearest t5 edge is the taps' power-up step
    keep = reference > period
    reference, errors = reference[keep], errors[keep]
    if errors.size < LOCK_CYCLES // 2:
        raise spice.SimError(f"only {errors.size} t0 edges have a t5 partner")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(reference * 1e9, errors * 1e12, ".-", markersize=3, linewidth=0.8)
    top.axhspan(-10, 10, color="grey", alpha=0.2, label="lock window, 10 ps either way")
    top.axvline(pump_on * 1e9, color="k", linestyle=":", linewidth=0.8)
    top.set_ylabel("t5 - t0 (ps)")
    top.set_title(f"Lock at tt, 800 MHz, band {band}, 5 % short start (schematic)")
    top.legend(fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.plot(t * 1e9, data["v(xdut.vctrl)"] * 1e3, linewidth=0.8)
    bottom.axvline(pump_on * 1e9, color="k", linestyle=":", linewidth=0.8)
    bottom.set_xlabel("time (ns), pump enabled at the dotted line")
    bottom.set_ylabel("vctrl (mV)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    path = OUT / "lock_tt.png"
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    log(f"wrote {path.name}")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="tuning curves at this corner only (repeatable)")
    parser.add_argument("--no-lock", action="store_true", help="leave out the lock transient")
    parser.add_argument("--levels", type=int, default=LEVELS,
                        help=f"control voltages a band (default {LEVELS})")
    parser.add_argument("--redraw", action="store_true",
                        help="draw again from the waveforms that the last run left, simulating "
                             "nothing")
    args = parser.parse_args()
    if args.levels < 2:
        parser.error("--levels must be at least 2")
    started = time.time()

    # lock transient
    if not args.no_lock:
        if args.redraw:
            os.environ["CORNER"] = "tt"
            plot_lock(*lock_data(spice.work_dir("plots")))
        else:
            plot_lock(*lock_run())

    # tuning curves
    for corner in args.corner or CORNERS:
        levels, curves = tuning(corner, args.levels, simulate=not args.redraw)
        plot_tuning(corner, levels, curves)
    log(f"done in {cpu_minutes():.1f} CPU-minutes, {(time.time() - started) / 60:.1f} "
        "minutes of wall time")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError, OSError) as error:
        log(f"FAIL {error}")
        sys.exit(1)
