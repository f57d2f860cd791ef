#!/usr/bin/env python3
"""Matching bench"""
import argparse
import csv
import math
import os
import queue
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import line, model, offset, spur  # noqa: E402
from benches.lib import decks, mismatch, seeds, spice, waves  # noqa: E402

FREF = 800e6
PERIOD = 1 / FREF
PS = 1e-12
STAGES = 5
SEEDS = range(1, 21)
WORKERS = int(os.environ.get("IRIEDGE_WORKERS", "3"))
CELLS = ["dll_pfd", "dll_bias", "dll_stage", "dll_tap", "dll_comb", "dll_obuf"]

# Only the line and the combiner vary. The bias block stays nominal because
# its mismatch moves every stage alike, which the loop takes out.
COPIES = {"line_mm": "dll_line", "comb_mm": "dll_comb"}
NOMINAL = ("dll_bias", "dll_line", "dll_comb")
VARIED = ("dll_bias", "line_mm", "comb_mm")

# Device groups that can carry mismatch alone, by subcircuit and device name.
# The netlist helpers may put N before the M of a device's name.
GROUPS = {
    "stacks": lambda cell, device: cell == "dll_stage" and re.fullmatch(r"n?m?[pn][ab][1-4]",
                                                                        device.lower()),
    "switches": lambda cell, device: cell == "dll_stage" and re.fullmatch(r"n?m?[pn][ab]5",
                                                                          device.lower()),
    "taps": lambda cell, device: cell == "dll_tap",
    "banks": lambda cell, device: cell == "dll_bank",
    "combiner": lambda cell, device: cell == "dll_comb",
}

# nodes that the nominal record gives a seed's last starts
START_NODES = ["vbn", "vbp"] + spur.STAGE_NODES

# One reference period warms the line, the second edge is measured, and the
# third carries the second edge's falling taps through the combiner
RECORD_PERIODS = 3
MEASURED_EDGE = 1
TRIAL_STEP = 0.03
WINDOW_MARGIN = 0.15

# bias-line step
POLE_STEP = 0.01
POLE_AT = 0.5e-9
POLE_STOP = 4.5e-9
POLE_STEP_TIME = 1e-12

# The combiner output crosses zero where the flipping pair balances, within
# a few ps of its gates crossing and on either side of it. Tap edges lie
# T/10 apart, so a crossing further than this belongs to another pair.
PAIR_REACH = 40 * PS


class BenchError(RuntimeError):
    pass


# measurements

def pair_delays(time_points, outp, outn, tap_edges, reach=PAIR_REACH):
    """Time from each tap's gate crossing to the combiner output's nearest zero crossing."""
    difference = np.asarray(outp) - np.asarray(outn)
    zeros = np.sort(np.concatenate([waves.crossings(time_points, difference, 0.0, edge)
                                    for edge in waves.EDGES]))
    delays = []
    for moment in tap_edges:
        if zeros.size == 0:
            raise ValueError("the combiner output never crosses zero")
        nearest = zeros[np.argmin(np.abs(zeros - moment))]
        if abs(nearest - moment) > reach:
            raise ValueError(f"no combiner crossing within {reach / PS:.0f} ps of the tap "
                             f"edge at {moment:.4e} s")
        delays.append(float(nearest - moment))
    return np.array(delays)


def settle_pole(time_points, value, start):
    """Pole of a step response, 1 / (2 pi t63), from the time it takes to reach 63 %.

    The final value is the mean of the last tenth of the record, which must
    lie flat. A response of two poles gives a lower figure than its first
    pole, so the figure errs on the safe side.
    """
    time_points = np.asarray(time_points, dtype=float)
    value = np.asarray(value, dtype=float)
    before = time_points <= start
    tail = time_points >= time_points[-1] - 0.1 * (time_points[-1] - start)
    if not before.any() or not tail.any() or time_points[-1] <= start:
        raise ValueError("the record does not cover the step and its settling")
    initial = float(value[before][-1])
    final = float(np.mean(value[tail]))
    change = final - initial
    if abs(change) < 1e-6:
        raise ValueError("the record shows no step")
    if np.ptp(value[tail]) > 0.05 * abs(change):
        raise ValueError("the step response has not settled by the end of the record")
    progress = (value - initial) / change
    after = time_points > start
    reached = np.nonzero(after & (progress >= 1 - math.exp(-1)))[0]
    if reached.size == 0:
        raise ValueError("the step response never reaches 63 %")
    index = reached[0]
    t_low, t_high = time_points[index - 1], time_points[index]
    p_low, p_high = progress[index - 1], progress[index]
    moment = t_low + (1 - math.exp(-1) - p_low) * (t_high - t_low) / (p_high - p_low)
    return 1 / (2 * math.pi * (moment - start)), change


def seed_deviations(values, nominal):
    """Each seed's deviation from the nominal, less the seed's own mean, as spur.spread_sigma."""
    values = np.asarray(values, dtype=float)
    nominal = np.asarray(nominal, dtype=float)
    if values.ndim != 2 or values.shape[1] != nominal.size or values.shape[1] < 2:
        raise ValueError("need one row of positions a seed, as many as the nominal")
    deviation = values - nominal
    return deviation - deviation.mean(axis=1, keepdims=True)


def edge_correlation(rises, falls, nominal_rise, nominal_fall):
    """Correlation of the rising and falling deviations, pooled over seeds and positions."""
    rise = seed_deviations(rises, nominal_rise)
    fall = seed_deviations(falls, nominal_fall)
    if rise.shape != fall.shape:
        raise ValueError("the rising and falling edges need the same seeds and positions")
    scale = math.sqrt(float(np.sum(rise ** 2) * np.sum(fall ** 2)))
    if scale == 0:
        raise ValueError("no spread on one of the edges")
    return float(np.sum(rise * fall)) / scale


def rise_minus_fall_sigma(rises, falls, nominal_rise, nominal_fall):
    """Sigma of rise minus fall, each seed against the nominal, less its own mean."""
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    if rises.shape != falls.shape:
        raise ValueError("the rising and falling edges need the same seeds and positions")
    return spur.spread_sigma(rises - falls, np.asarray(nominal_rise) - np.asarray(nominal_fall))


def loop_gain(current_ua, slope_ps_per_v, cap_ff):
    """Error removed a cycle, K = I |dD/dv| / C."""
    if current_ua <= 0 or cap_ff <= 0:
        raise ValueError("the pump current and the loop capacitance must be positive")
    return current_ua * abs(slope_ps_per_v) / cap_ff * 1e-3


# decks

def pole_deck(cells, line_text, band, vctrl, probe, step):
    """Bias block loaded by the whole line standing still, with a small step on vctrl."""
    inputs = decks.static_inputs({**decks.band_levels(band), "preset": False, "in": False})
    taps = " ".join(spur.TAPS)
    taps_b = " ".join(spur.TAPS_B)
    rise = POLE_AT + POLE_STEP_TIME
    return f"""matching bench bias-line step, band {band}, vctrl {vctrl:.4f}
{spice.header_text()}
{cells}
{line_text}
{decks.OPTIONS}
{decks.OP_SOURCE_STEPPING}
vdd vdd 0 {{vdd}}
{inputs}
vctl vctrl 0 pwl(0 {vctrl:.5f} {POLE_AT:.4e} {vctrl:.5f} {rise:.4e} {vctrl + POLE_STEP:.5f})
Xbias vdd 0 vctrl preset vbn vbp vbcp {decks.pump_ports(decks.pump_code(band))} dll_bias
Xline vdd 0 in {taps} {taps_b} vbn vbp b0 b1 b2 b3 b4 dll_line
.control
tran {step:.3g} {POLE_STOP:.4e} 0 {step:.3g}
rusage all
wrdata {probe} v(vbn) v(vbp)
.endc
.end
"""


# runs

class Runner:
    def __init__(self, root, band, vdd, group=None):
        self.root = root
        self.chosen = GROUPS[group] if group else None
        self.start_state = {}
        self.band = band
        self.vdd = vdd
        self.cells = spice.cell_netlist(CELLS)
        self.line_text = (spice.ROOT / "spice/dll_line.sp").read_text()
        self.step = decks.max_step(spice.corner_name())
        self.folders = queue.Queue()
        for worker in range(1, WORKERS + 1):
            path = root / f"worker{worker}"
            path.mkdir(exist_ok=True)
            (path / ".spiceinit").write_text((root / ".spiceinit").read_text())
            self.folders.put(path)

    def run(self, seed, vctrl, periods, tag):
        if seed == 0:
            varied, names = "", NOMINAL
        else:
            varied, table = mismatch.vary(self.cells + self.line_text, COPIES, seed, self.chosen)
            if not table:
                raise BenchError("the chosen group holds no device")
            names = VARIED
        name = f"seed{seed}_{tag}"

        # The spur bench's starts, with the 2 ps step last. Seed 4 at tt on the
        # line scaled by five failed all of them and ran from the nominal
        # deck's bias and line voltages at time zero.
        options = [("gmin-stepping", ""), ("source-stepping", decks.OP_SOURCE_STEPPING)]
        if self.start_state:
            options.append(("nominal-set gmin-stepping", " ".join(
                [".nodeset"] + [f"v({node})={value:.5f}"
                                for node, value in sorted(self.start_state.items())])))
        options.append(("reference-set gmin-stepping",
                        f".nodeset v(ref_b)={self.vdd:.4f} v(in)=0"))
        tries = [(label, option, self.step) for label, option in options]
        if self.step > spur.FALLBACK_STEP:
            tries += [(f"2 ps {label}", option, spur.FALLBACK_STEP) for label, option in options]
        starts = [(label, spur.line_deck(self.cells, self.line_text, varied, names, self.band,
                                         vctrl, periods, f"{name}.txt", step, option))
                  for label, option, step in tries]
        folder = self.folders.get()
        try:
            text, _ = seeds.run_starts(folder, name, starts, f"seed {seed}")
            return waves.load(folder / f"{name}.txt"), offset.cpu_seconds(text)
        finally:
            self.folders.put(folder)

    def lock(self):
        """Nominal lock voltage and delay gain, by a straight line through two line bench runs.

        The line bench's deck times one rising edge into a line that sat
        still. It runs at every corner, where the record deck has no
        operating point at ff_cold.
        """
        folder = self.folders.get()
        try:
            points = [(vctrl, STAGES * line.measure(self.band, vctrl, folder))
                      for vctrl in (self.vdd / 2, self.vdd / 2 - TRIAL_STEP)]
        finally:
            self.folders.put(folder)
        (v_a, s_a), (v_b, s_b) = points
        gain = (s_b - s_a) / (v_b - v_a)
        vctrl = v_a + (PERIOD - s_a) / gain
        spice.log(f"nominal: {s_a / PS:.1f} ps at {v_a:.3f} V, {s_b / PS:.1f} ps at "
                  f"{v_b:.3f} V, {gain / PS:.0f} ps/V, lock near {vctrl:.4f} V")
        if not WINDOW_MARGIN <= vctrl <= self.vdd - WINDOW_MARGIN:
            raise BenchError(f"band {self.band} locks at {vctrl:.3f} V, outside the window")
        return vctrl, gain

    def seed(self, seed, vctrl):
        """Stage, tap and pair delays of one seed's line and combiner at a held vctrl."""
        data, cpu = self.run(seed, vctrl, RECORD_PERIODS, "record")
        if seed == 0:
            self.start_state = {node: float(data[f"v({node})"][0]) for node in START_NODES}
        level = self.vdd / 2
        start = spur.EDGE_START + MEASURED_EDGE * PERIOD
        edges = spur.line_edges(data, level, start)
        table = spur.delays(edges)
        pairs = []
        for edge in (0, 1):
            gates = [edges[f"t{index}"][edge] for index in range(1, STAGES + 1)]
            pairs.append(pair_delays(data["time"], data["v(outp)"], data["v(outn)"], gates))
        span = edges[f"n{STAGES}"][0] - edges["n0"][0]
        return {"seed": seed, "delays": table, "pairs": np.array(pairs), "span": span,
                "cpu": cpu}

    def pole(self, vctrl):
        folder = self.folders.get()
        try:
            name = "bias_pole"
            deck = pole_deck(self.cells, self.line_text, self.band, vctrl, f"{name}.txt",
                             min(self.step, 2 * PS))
            text = spice.run(deck, folder, name)
            data = waves.load(folder / f"{name}.txt")
        finally:
            self.folders.put(folder)
        poles = {}
        for node in ("vbn", "vbp"):
            poles[node], change = settle_pole(data["time"], data[f"v({node})"], POLE_AT)
            spice.log(f"{node}: {change * 1e3:+.2f} mV for {POLE_STEP * 1e3:.0f} mV on vctrl, "
                      f"pole {poles[node] / 1e6:.0f} MHz")
        return poles, offset.cpu_seconds(text)

    def gain(self, vctrl, slope):
        """Loop gain on each side from the pump's own currents and the line's delay gain."""
        folder = self.folders.get()
        try:
            knots = [vctrl - TRIAL_STEP, vctrl, vctrl + TRIAL_STEP]
            up, down, caps, _, _ = model.measure_pump(folder, knots, self.vdd)
        finally:
            self.folders.put(folder)
        slope_ps = abs(slope) / PS
        spice.log(f"pump {up[1]:.2f} uA up, {down[1]:.2f} uA down, {caps[1]:.1f} fF on vctrl, "
                  f"delay gain {slope_ps:.0f} ps/V")
        return {"icp_up_ua": up[1], "icp_dn_ua": down[1], "cloop_ff": caps[1],
                "k_up": loop_gain(up[1], slope_ps, caps[1]),
                "k_dn": loop_gain(down[1], slope_ps, caps[1])}


def parse(arguments):
    parser = argparse.ArgumentParser(description="seeded spread of the line's stage, tap and "
                                     "spacing delays, and the bias line")
    parser.add_argument("mode", nargs="?", choices=["bias"],
                        help="only the lock point, the loop gain and the bias-line poles")
    parser.add_argument("--group", choices=sorted(GROUPS),
                        help="mismatch on this group of devices only")
    options = parser.parse_args(arguments)
    if options.mode and options.group:
        parser.error("a group needs the seeds, which bias leaves out")
    return options


def spreads(results, nominal):
    """Sigma figures over the seeds against the nominal line."""
    td = PERIOD / STAGES
    figures = {}
    for kind in ("stage", "tap", "spacing"):
        rises = [result["delays"][kind][0] for result in results]
        falls = [result["delays"][kind][1] for result in results]
        sigma_rise = spur.spread_sigma(rises, nominal["delays"][kind][0])
        sigma_fall = spur.spread_sigma(falls, nominal["delays"][kind][1])
        difference = rise_minus_fall_sigma(rises, falls, *nominal["delays"][kind])
        correlation = edge_correlation(rises, falls, *nominal["delays"][kind])
        if kind == "tap":
            scale, unit = 1 / PS, "ps"
        else:
            scale, unit = 100 / td, "pct"
        figures[f"sigma_{kind}_rise_{unit}"] = sigma_rise * scale
        figures[f"sigma_{kind}_fall_{unit}"] = sigma_fall * scale
        figures[f"sigma_{kind}_rmf_{unit}"] = difference * scale
        figures[f"corr_{kind}"] = correlation
    return figures


def write_table(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "stage_rise_ps", "stage_fall_ps", "tap_rise_ps", "tap_fall_ps",
                         "spacing_rise_ps", "spacing_fall_ps"])
        for result in results:
            table = result["delays"]
            writer.writerow([result["seed"]] + [
                " ".join(f"{value / PS:.3f}" for value in table[kind][edge])
                for kind in ("stage", "tap", "spacing") for edge in (0, 1)])


def main():
    started = time.time()
    options = parse(sys.argv[1:])
    corner = spice.corner_name()
    vdd = spice.corner_vdd()
    root = spice.work_dir("matching")
    group = options.group or "all"
    spice.log(f"corner {corner}, runs in {root}, {WORKERS} workers, mismatch on {group}")

    # band and nominal lock point
    band = offset.find_band(root, vdd / 2)
    runner = Runner(root, band, vdd, options.group)
    vctrl, slope = runner.lock()
    spice.log(f"band {band}, vctrl held at {vctrl:.4f} V")

    # the bias-line step and the pump alone
    if options.mode == "bias":
        poles, pole_cpu = runner.pole(vctrl)
        gains = runner.gain(vctrl, slope)
        print_bias(band, vctrl, slope, gains, poles, pole_cpu, started)
        return

    # nominal devices first, whose start helps the seeds, then every seed, the bias-line
    # step and the pump for the whole line
    results = {0: runner.seed(0, vctrl)}
    spice.log(f"nominal: span {results[0]['span'] / PS:.1f} ps")
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {seed: pool.submit(runner.seed, seed, vctrl) for seed in SEEDS}
        if not options.group:
            pole_future = pool.submit(runner.pole, vctrl)
            gain_future = pool.submit(runner.gain, vctrl, slope)
        for seed, future in futures.items():
            try:
                results[seed] = future.result()
            except (spice.SimError, ValueError) as error:
                pool.shutdown(cancel_futures=True)
                raise BenchError(f"seed {seed} cannot be measured: {error}") from None
            delays = results[seed]["delays"]
            spice.log(f"seed {seed:2d}: span {results[seed]['span'] / PS:.1f} ps, spacing rise "
                      f"{' '.join(f'{value / PS:.1f}' for value in delays['spacing'][0])} ps, "
                      f"fall {' '.join(f'{value / PS:.1f}' for value in delays['spacing'][1])} "
                      f"ps, {results[seed]['cpu']:.0f} s")
        if not options.group:
            poles, pole_cpu = pole_future.result()
            gains = gain_future.result()

    table = root / f"matching_{group}.csv"
    write_table(table, [results[seed] for seed in [0, *SEEDS]])
    spice.log(f"table in {table}")

    # spread of the delays against the nominal, less each seed's own mean
    drawn = [results[seed] for seed in SEEDS]
    nominal = results[0]
    pair_sigma = spur.spread_sigma([result["pairs"].ravel() for result in drawn],
                                   nominal["pairs"].ravel())
    waves.figure("td_rise_ps", float(np.mean(nominal["delays"]["stage"][0])), 1 / PS)
    waves.figure("td_fall_ps", float(np.mean(nominal["delays"]["stage"][1])), 1 / PS)
    waves.figure("tap_rise_ps", float(np.mean(nominal["delays"]["tap"][0])), 1 / PS)
    waves.figure("tap_fall_ps", float(np.mean(nominal["delays"]["tap"][1])), 1 / PS)
    for name, value in spreads(drawn, nominal).items():
        waves.figure(name, value)
    waves.figure("sigma_pair_ps", pair_sigma / PS)
    waves.figure("record_cpu_s_mean", float(np.mean([result["cpu"] for result in drawn])))
    if options.group:
        waves.figure("band", band)
        waves.figure("vctrl_v", vctrl)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        waves.figure("cpu_min", (usage.ru_utime + usage.ru_stime) / 60)
        waves.figure("wall_min", (time.time() - started) / 60)
        return
    print_bias(band, vctrl, slope, gains, poles, pole_cpu, started)


def print_bias(band, vctrl, slope, gains, poles, pole_cpu, started):
    waves.figure("band", band)
    waves.figure("vctrl_v", vctrl)
    waves.figure("delay_gain_ps_per_v", abs(slope) / PS)
    for name, value in gains.items():
        waves.figure(name, value)
    waves.figure("pole_vbn_mhz", poles["vbn"] / 1e6)
    waves.figure("pole_vbp_mhz", poles["vbp"] / 1e6)
    waves.figure("pole_cpu_s", pole_cpu)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves.figure("cpu_min", (usage.ru_utime + usage.ru_stime) / 60)
    waves.figure("wall_min", (time.time() - started) / 60)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimError, mismatch.MismatchError, model.ModelError, ValueError,
            OSError) as error:
        spice.log(f"FAIL {error}")
        sys.exit(1)
