#!/usr/bin/env python3
"""Spur bench"""
import csv
import importlib.util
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
from benches import offset  # noqa: E402
from benches.lib import decks, mismatch, spectrum, spice, waves  # noqa: E402

# Load the estimate by path, because benches/model.py hides the model folder
# from a script run out of benches/
_SPEC = importlib.util.spec_from_file_location("rayleigh", spice.ROOT / "model/spur.py")
rayleigh = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(rayleigh)

FREF = 800e6
PERIOD = 1 / FREF
PS = 1e-12
STAGES = 5
SEEDS = range(1, 21)
WORKERS = int(os.environ.get("IRIEDGE_WORKERS", "4"))
CELLS = ["dll_pd", "dll_cp", "dll_bias", "dll_stage", "dll_tap", "dll_comb", "dll_obuf"]

# One draw a seed covers every block, in this order. The static error deck
# takes the line copy's own t0 and t5 tap buffers, so both decks see the
# same devices.
COPIES = {"cp_mm": "dll_cp", "bias_mm": "dll_bias", "pd_mm": "dll_pd", "line_mm": "dll_line",
          "comb_mm": "dll_comb"}
OFFSET_NAMES = ["cp_mm", "bias_mm", "pd_mm", "line_mm__xt0", "line_mm__xt5"]
NOMINAL_NAMES = ["dll_cp", "dll_bias", "dll_pd", "dll_tap", "dll_tap"]

# static error schedule
KEPT = 50e-12
STAIR_PS = [-12, 12]
FIT_SPAN = 14 * PS
REACH = 10 * PS

# line and combiner schedule
EDGE_START = 100e-12
SHORT_PERIODS = 2
WARM_PERIODS = 3
RECORD_PERIODS = 4
SPAN_TOLERANCE = 0.3 * PS
CORRECTIONS = 3
LINE_MARGIN = 0.35e-9
PERIODIC = 0.1 * PS
TRIAL_STEP = 0.03
WINDOW_MARGIN = 0.15

TAPS = [f"t{index}" for index in range(STAGES + 1)]
TAPS_B = [f"{tap}b" for tap in TAPS]
STAGE_NODES = [f"xline.n{index}" for index in range(STAGES + 1)]


class BenchError(RuntimeError):
    pass


# decks

def line_deck(cells, line_text, varied, names, band, vctrl, periods, probe, step,
              operating_point=""):
    """Line, combiner and output buffer of one seed at a held control voltage."""
    bias, line, comb = names
    header = spice.header_text()
    inputs = decks.static_inputs({**decks.band_levels(band), "preset": False})
    ref = decks.reference_pwl("ref", "in", [PERIOD] * (periods + 1), start=EDGE_START)
    taps = " ".join(TAPS)
    taps_b = " ".join(TAPS_B)
    receivers = "\n".join(f"Xpdin{index} vdd 0 {tap} pdin{index} pd_rx\n"
                          f"Cpdin{index} pdin{index} 0 0.5f" for index, tap in enumerate(TAPS))
    loads = "\n".join(f"C{node} {node} 0 {{cwire}}" for node in
                      TAPS + TAPS_B + ["outp", "outn", "vbn", "vbp", "vbcp", "vctrl"])
    saved = " ".join(f"v({node})" for node in STAGE_NODES + TAPS + TAPS_B
                     + ["outp", "outn", "clk_out", "vbn", "vbp"])
    # The last reference edge needs only reach the end of the line
    stop = EDGE_START + periods * PERIOD + LINE_MARGIN
    return f"""spur bench line and combiner, band {band}, vctrl {vctrl:.5f}
{header}
{cells}
{line_text}
{varied}
{decks.DRIVERS}
{decks.OPTIONS}
{operating_point}
vdd vdd 0 {{vdd}}
{ref}
{inputs}
vctl vctrl 0 {vctrl:.5f}
Xbias vdd 0 vctrl preset vbn vbp vbcp {bias}
Xline vdd 0 in {taps} {taps_b} vbn vbp b0 b1 b2 b3 b4 {line}
Xcomb vdd 0 {taps} {taps_b} outp outn {comb}
Xobuf vdd 0 outp outn clk_out dll_obuf
{receivers}
{loads}

* clk_out carries 20 fF and an INVx4
Cload clk_out 0 20f
Xload vdd 0 clk_out clk_outb bench_inv4
Cloadb clk_outb 0 1f
.control
tran {step:.3g} {stop:.6e}
rusage all
wrdata {probe} {saved}
.endc
.end
"""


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


# measurements

def rising_falling(data, node, level):
    """Edges of a stage node at level, or of a tap where its true and complement cross.

    A combiner pair switches where its two gates cross, so a tap's edge
    carries the complement path's offset as well.
    """
    if node in TAPS:
        value = data[f"v({node})"] - data[f"v({node}b)"]
        level = 0.0
    else:
        value = data[f"v({node})"]
    return (waves.crossings(data["time"], value, level, "rise"),
            waves.crossings(data["time"], value, level, "fall"))


def line_spans(data, level):
    """n5 - n0 of every reference edge that has passed the whole line."""
    n0 = waves.crossings(data["time"], data["v(xline.n0)"], level, "rise")
    n5 = waves.crossings(data["time"], data["v(xline.n5)"], level, "rise")
    spans = []
    for edge in n0:
        partner = n5[np.abs(n5 - edge - PERIOD) < PERIOD / 2]
        if partner.size == 1:
            spans.append(float(partner[0] - edge))
    if not spans:
        raise ValueError("no edge passed the whole line")
    return np.array(spans)


def first_after(edges, moment, node):
    later = edges[edges > moment]
    if later.size == 0 or later[0] > moment + PERIOD:
        raise ValueError(f"{node}: no edge within a period after {moment:.4e} s")
    return float(later[0])


def line_edges(data, level, start):
    """Rising and falling edges of the stage outputs and taps, chased from n0 after start."""
    out = {}
    previous = None
    for index, node in enumerate(STAGE_NODES):
        rises, falls = rising_falling(data, node, level)
        if previous is None:
            rise = first_after(rises, start, node)
            fall = first_after(falls, rise, node)
        else:
            rise = first_after(rises, previous[0], node)
            fall = first_after(falls, previous[1], node)
        out[f"n{index}"] = previous = (rise, fall)
        tap_rises, tap_falls = rising_falling(data, TAPS[index], level)
        out[TAPS[index]] = (first_after(tap_rises, rise, TAPS[index]),
                            first_after(tap_falls, fall, TAPS[index]))
    return out


def delays(edges):
    """Stage delays (n1..n5), tap buffer delays (t1..t5) and tap spacings, rise and fall."""
    stage = np.array([[edges[f"n{index}"][edge] - edges[f"n{index - 1}"][edge]
                       for index in range(1, STAGES + 1)] for edge in (0, 1)])
    tap = np.array([[edges[f"t{index}"][edge] - edges[f"n{index}"][edge]
                     for index in range(1, STAGES + 1)] for edge in (0, 1)])
    spacing = np.array([[edges[f"t{index}"][edge] - edges[f"t{index - 1}"][edge]
                         for index in range(1, STAGES + 1)] for edge in (0, 1)])
    return {"stage": stage, "tap": tap, "spacing": spacing}


def periodic_gap(data, level, start, periods):
    """Largest change of a tap's edge times from one period to the next over the record."""
    worst = 0.0
    for tap in TAPS[1:]:
        for edges in rising_falling(data, tap, level):
            inside = edges[(edges >= start) & (edges < start + periods * PERIOD)]
            if inside.size != periods:
                raise ValueError(f"{tap}: {inside.size} edges of one kind in {periods} periods")
            worst = max(worst, float(np.max(np.abs(np.diff(inside) - PERIOD))))
    return worst


def spread_sigma(values, nominal):
    """Sigma of each seed's deviation from the nominal, less the seed's own mean.

    values holds one row of N positions a seed. Each seed's mean is taken
    away, so the sigma has N - 1 degrees of freedom a seed.
    """
    values = np.asarray(values, dtype=float)
    nominal = np.asarray(nominal, dtype=float)
    if values.ndim != 2 or values.shape[1] != nominal.size or values.shape[1] < 2:
        raise ValueError("need one row of positions a seed, as many as the nominal")
    deviation = values - nominal
    deviation -= deviation.mean(axis=1, keepdims=True)
    return float(np.sqrt(np.sum(deviation ** 2) / (values.shape[0] * (values.shape[1] - 1))))


# runs

class Runner:
    def __init__(self, root, band, vdd):
        self.root = root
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

    def varied(self, seed):
        if seed == 0:
            return "", NOMINAL_NAMES, ["dll_bias", "dll_line", "dll_comb"]
        text, _ = mismatch.vary(self.cells + self.line_text, COPIES, seed)
        return text, OFFSET_NAMES, ["bias_mm", "line_mm", "comb_mm"]

    def line_run(self, seed, vctrl, periods, folder, tag):
        varied, _, names = self.varied(seed)
        name = f"seed{seed}_{tag}"

        # Some seeds find no operating point by source stepping alone, and some
        # bands meet a singular matrix in gmin stepping, so each is tried
        for attempt, options in enumerate(("", decks.OP_SOURCE_STEPPING)):
            deck = line_deck(self.cells, self.line_text, varied, names, self.band, vctrl,
                             periods, f"{name}.txt", self.step, options)
            try:
                text = spice.run(deck, folder, name)
                break
            except spice.SimError as error:
                if attempt:
                    raise
                spice.log(f"seed {seed}: {tag} retried with source stepping after: {error}")
        return waves.load(folder / f"{name}.txt"), offset.cpu_seconds(text)

    def settled_state(self, vctrl):
        """Node voltages of the nominal static error deck after its power-up settle."""
        folder = self.folders.get()
        try:
            cycles = [("settle", 0.0, decks.TRIM_MID, False)] * offset.SETTLE_CYCLES
            name = "nominal_settle"
            stop = offset.t0_rises(len(cycles))[-1] + PERIOD
            deck = offset.offset_deck(self.cells, self.line_text, NOMINAL_NAMES, self.band,
                                      vctrl, cycles, f"{name}.txt", self.step,
                                      keep_from=stop - KEPT,
                                      extra=f"set filetype=ascii\nwrite {name}.raw")
            cpu = offset.cpu_seconds(spice.run(deck, folder, name))
            state = final_state(folder / f"{name}.raw", deck)
            (folder / f"{name}.raw").unlink()
        finally:
            self.folders.put(folder)
        spice.log(f"nominal settle: {len(state)} node voltages, {cpu:.0f} s")
        return state, cpu

    def static_error(self, seed, vctrl, state, folder):
        """Zero-charge skew of the seed's pump, detector, bias and t0 and t5 paths.

        The operating point is solved from the nominal deck's settled voltages,
        which puts the servo and follower where the power-up settle would.
        """
        varied, names, _ = self.varied(seed)
        cycles = offset.schedule(STAIR_PS, settle=1, hold=2)
        name = f"seed{seed}_offset"

        # Newton and gmin stepping fail on the nominal deck even from its own
        # settled voltages and take about 30 s to give up, so source stepping
        # comes first, then the full sequence. Where both fail, the deck starts
        # from a power-up and settles as the offset bench does, and where that
        # stops on the time step (seed 2 at tt), it runs again at 2 ps.
        power_up = offset.schedule(STAIR_PS, settle=offset.SETTLE_CYCLES, hold=2)
        starts = [(decks.OP_SOURCE_STEPPING, state, cycles, self.step),
                  ("", state, cycles, self.step), ("", None, power_up, self.step),
                  ("", None, power_up, decks.MAX_STEP["ff_cold"])]
        for attempt, (options, guess, cycles, step) in enumerate(starts):
            deck = offset.offset_deck(self.cells, self.line_text + varied, names, self.band,
                                      vctrl, cycles, f"{name}.txt", step, guess=guess,
                                      operating_point=options)
            try:
                cpu = offset.cpu_seconds(spice.run(deck, folder, name))
                break
            except spice.SimError as error:
                if attempt == len(starts) - 1:
                    raise
                spice.log(f"seed {seed}: static error deck {attempt + 1} failed, "
                          f"{error.args[0].split(': ngspice failed: ')[-1][:80]}")
        data = waves.load(folder / f"{name}.txt")
        rows = offset.read_cycles(data, len(cycles), self.vdd, [cycle[3] for cycle in cycles])
        points = offset.pairs(rows, cycles, "hold") + offset.pairs(rows, cycles, "stair")
        skews = np.array([pair["skew"] for pair in points])
        charges = np.array([pair["charge"] for pair in points])
        zero, slope = offset.zero_skew(skews, charges, span=FIT_SPAN, reach=REACH)

        # The charge bends with the skew by up to 1.5 ps over +-12 ps at ss_hot,
        # so the distance of the pairs from the line is printed, not judged
        residual = float(np.max(np.abs(charges - slope * (skews - zero)))) / slope
        alternation = max(abs(pair["alternation"]) for pair in points) / slope
        enable = next(index for index, cycle in enumerate(cycles) if cycle[3])
        return {"spe": zero, "charge_slope": slope, "alternation": alternation,
                "residual": residual, "dump_gap": rows[enable]["dump_gap"], "cpu": cpu,
                "start": attempt,
                "stair": [(pair["skew"], pair["charge"]) for pair in points]}

    def spur(self, seed, target, start_vctrl, gain, folder):
        """Set the line to span target, then read the combiner's spectrum."""
        level = self.vdd / 2
        cpu = 0.0
        vctrl = start_vctrl
        history = []

        # one short run at the first guess, then the record at the corrected voltage
        data, seconds = self.line_run(seed, vctrl, SHORT_PERIODS, folder, "span")
        cpu += seconds
        span = float(line_spans(data, level)[-1])
        history.append((vctrl, span))
        vctrl += (target - span) / gain
        start = EDGE_START + WARM_PERIODS * PERIOD
        for attempt in range(CORRECTIONS):
            data, seconds = self.line_run(seed, vctrl, WARM_PERIODS + RECORD_PERIODS, folder,
                                          f"fft{attempt}")
            cpu += seconds
            span = float(np.mean(line_spans(data, level)[-RECORD_PERIODS:]))
            history.append((vctrl, span))
            if abs(span - target) <= SPAN_TOLERANCE:
                break
            (v_a, s_a), (v_b, s_b) = history[-2:]
            if s_b != s_a and v_b != v_a:
                gain = (s_b - s_a) / (v_b - v_a)
            vctrl += (target - span) / gain
        else:
            raise BenchError(f"seed {seed}: the line spans {span / PS:.2f} ps against "
                             f"{target / PS:.2f} ps after {CORRECTIONS} records")
        vctrl = history[-1][0]
        differential = data["v(outp)"] - data["v(outn)"]
        ratio = spectrum.spur_ratio(data["time"], differential, start, FREF, RECORD_PERIODS,
                                    STAGES, STAGES - 1)
        buffered = spectrum.spur_ratio(data["time"], data["v(clk_out)"], start, FREF,
                                       RECORD_PERIODS, STAGES, STAGES - 1)
        gap = periodic_gap(data, level, start, RECORD_PERIODS)
        edges = line_edges(data, level, start + (RECORD_PERIODS - 2) * PERIOD)
        taps = np.array([edges[f"t{index}"] for index in range(1, STAGES + 1)])
        shift = edges["n0"][0]
        edge_model = float(rayleigh.edge_ratio(PERIOD, taps[:, 0] - shift, taps[:, 1] - shift,
                                               STAGES, STAGES - 1))
        return {"vctrl": vctrl, "span": span, "target": target, "ratio": ratio,
                "buffered": buffered, "edge_ratio": edge_model, "periodic_gap": gap,
                "delays": delays(edges), "duty": (taps[:, 1] - taps[:, 0]).mean() / PERIOD,
                "runs": len(history), "cpu": cpu, "gain": gain}

    def seed(self, seed, nominal):
        folder = self.folders.get()
        try:
            error = self.static_error(seed, nominal["vctrl"], nominal["state"], folder)
            target = PERIOD + error["spe"]
            guess = nominal["vctrl"] + (target - nominal["span"]) / nominal["gain"]
            result = self.spur(seed, target, guess, nominal["gain"], folder)
        finally:
            self.folders.put(folder)
        result.update({"seed": seed, "spe": error["spe"], "alternation": error["alternation"],
                       "residual": error["residual"], "start": error["start"],
                       "dump_gap": error["dump_gap"], "stair": error["stair"],
                       "cpu": result["cpu"] + error["cpu"], "cpu_offset": error["cpu"]})
        return result

    def nominal(self):
        """Nominal lock voltage and delay gain, and the nominal line's own figures."""
        folder = self.folders.get()
        try:
            level = self.vdd / 2
            vmid = self.vdd / 2
            points = []
            cpu = 0.0
            for vctrl in (vmid, vmid - TRIAL_STEP):
                data, seconds = self.line_run(0, vctrl, SHORT_PERIODS, folder,
                                              f"gain{len(points)}")
                cpu += seconds
                points.append((vctrl, float(line_spans(data, level)[-1])))
            (v_a, s_a), (v_b, s_b) = points
            gain = (s_b - s_a) / (v_b - v_a)
            vctrl = v_a + (PERIOD - s_a) / gain
            spice.log(f"nominal: {s_a / PS:.1f} ps at {v_a:.3f} V, {s_b / PS:.1f} ps at "
                      f"{v_b:.3f} V, {gain * 1e3 / PS:.1f} ps/V, lock near {vctrl:.4f} V")
            if not WINDOW_MARGIN <= vctrl <= self.vdd - WINDOW_MARGIN:
                raise BenchError(f"band {self.band} locks at {vctrl:.3f} V, outside the window")
        finally:
            self.folders.put(folder)
        state, seconds = self.settled_state(vctrl)
        return {"vctrl": vctrl, "span": PERIOD, "gain": gain, "cpu": cpu + seconds,
                "state": state}


def find_band(folder, vmid):
    """Band that the offset bench uses: nearest one period from below at mid-supply."""
    return offset.find_band(folder, vmid)


def write_table(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "spe_ps", "vctrl_v", "span_ps", "spur_dbc", "clk_out_dbc",
                         "edge_dbc", "periodic_gap_ps", "tap_duty", "alternation_ps",
                         "fit_residual_ps", "offset_start",
                         "line_runs", "cpu_s", "stage_rise_ps", "stage_fall_ps",
                         "tap_rise_ps", "tap_fall_ps", "stair_ps_aC"])
        for result in results:
            table = result["delays"]
            writer.writerow([
                result["seed"], f"{result['spe'] / PS:.3f}", f"{result['vctrl']:.5f}",
                f"{result['span'] / PS:.3f}", f"{spectrum.decibels(result['ratio']):.2f}",
                f"{spectrum.decibels(result['buffered']):.2f}",
                f"{spectrum.decibels(result['edge_ratio']):.2f}",
                f"{result['periodic_gap'] / PS:.3f}", f"{result['duty']:.4f}",
                f"{result['alternation'] / PS:.2f}", f"{result['residual'] / PS:.2f}",
                ("source stepping", "full sequence", "power-up", "power-up at 2 ps")[
                    result["start"]],
                result["runs"], f"{result['cpu']:.1f}",
                " ".join(f"{value / PS:.3f}" for value in table["stage"][0]),
                " ".join(f"{value / PS:.3f}" for value in table["stage"][1]),
                " ".join(f"{value / PS:.3f}" for value in table["tap"][0]),
                " ".join(f"{value / PS:.3f}" for value in table["tap"][1]),
                " ".join(f"{skew / PS:.2f}:{charge * 1e18:.1f}"
                         for skew, charge in result["stair"])])


def summary(result):
    return (f"seed {result['seed']:2d}: static error {result['spe'] / PS:+6.2f} ps, vctrl "
            f"{result['vctrl']:.4f} V ({result['runs']} runs), spur "
            f"{spectrum.decibels(result['ratio']):.1f} dBc (clk_out "
            f"{spectrum.decibels(result['buffered']):.1f}, edges "
            f"{spectrum.decibels(result['edge_ratio']):.1f}), {result['cpu']:.0f} s")


def main():
    started = time.time()
    corner = spice.corner_name()
    vdd = spice.corner_vdd()
    root = spice.work_dir("spur")
    spice.log(f"corner {corner}, runs in {root}, {WORKERS} workers")

    # band and nominal lock point
    band = find_band(root, vdd / 2)
    runner = Runner(root, band, vdd)
    nominal = runner.nominal()
    spice.log(f"band {band}")

    # nominal devices, then every seed
    results = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {seed: pool.submit(runner.seed, seed, nominal) for seed in [0, *SEEDS]}
        for seed, future in futures.items():
            try:
                results[seed] = future.result()
            except (spice.SimError, ValueError) as error:
                pool.shutdown(cancel_futures=True)
                raise BenchError(f"seed {seed} cannot be measured: {error}") from None
            spice.log(summary(results[seed]))

    table = root / "spur_table.csv"
    write_table(table, [results[seed] for seed in [0, *SEEDS]])
    spice.log(f"table in {table}")

    # spectrum figures
    seeds = [results[seed] for seed in SEEDS]
    ratios = [result["ratio"] for result in seeds]
    mean_dbc = spectrum.mean_ratio_db(ratios)
    worst_index, worst_dbc = spectrum.worst(ratios)
    waves.figure("mean_dbc", mean_dbc)
    waves.figure("worst_dbc", worst_dbc)
    waves.figure("worst_seed", SEEDS[worst_index])
    waves.figure("clk_out_mean_dbc", spectrum.mean_ratio_db([r["buffered"] for r in seeds]))
    waves.figure("edge_mean_dbc", spectrum.mean_ratio_db([r["edge_ratio"] for r in seeds]))
    waves.figure("nominal_dbc", spectrum.decibels(results[0]["ratio"]))

    # spread of the delays and the static errors
    nominal_delays = results[0]["delays"]
    sigma = {}
    for kind in ("stage", "tap", "spacing"):
        for edge, label in ((0, "rise"), (1, "fall")):
            sigma[f"{kind}_{label}"] = spread_sigma(
                [result["delays"][kind][edge] for result in seeds], nominal_delays[kind][edge])
    td = PERIOD / STAGES
    spacing = math.sqrt((sigma["spacing_rise"] ** 2 + sigma["spacing_fall"] ** 2) / 2)
    waves.figure("sigma_td_pct", 100 * spacing / td)
    waves.figure("sigma_stage_rise_pct", 100 * sigma["stage_rise"] / td)
    waves.figure("sigma_stage_fall_pct", 100 * sigma["stage_fall"] / td)
    waves.figure("sigma_tap_rise_ps", sigma["tap_rise"] / PS)
    waves.figure("sigma_tap_fall_ps", sigma["tap_fall"] / PS)
    errors = np.array([result["spe"] for result in seeds])
    waves.figure("spe_sigma_ps", float(np.std(errors, ddof=1)) / PS)
    waves.figure("spe_mean_ps", float(np.mean(errors)) / PS)
    waves.figure("spe_worst_ps", float(np.max(np.abs(errors))) / PS)
    waves.figure("spe_nominal_ps", results[0]["spe"] / PS)

    # Rayleigh mean from the same spread
    stage_offset = float(np.mean(nominal_delays["stage"][1] - nominal_delays["stage"][0]))
    model = rayleigh.Spread(PERIOD, STAGES, float(results[0]["duty"]), sigma["stage_rise"],
                            sigma["stage_fall"], sigma["tap_rise"], sigma["tap_fall"],
                            float(np.mean(errors)), float(np.std(errors, ddof=1)), stage_offset)
    rayleigh_dbc = spectrum.decibels(rayleigh.rayleigh_mean(model))
    waves.figure("rayleigh_dbc", rayleigh_dbc)
    waves.figure("rayleigh_gap_db", abs(rayleigh_dbc - mean_dbc))

    # settling and cost
    waves.figure("periodic_gap_worst_ps",
                 max(result["periodic_gap"] for result in results.values()) / PS)
    waves.figure("alternation_worst_ps",
                 max(result["alternation"] for result in results.values()) / PS)
    residual = max(result["residual"] for result in results.values())
    waves.figure("fit_residual_worst_ps", residual / PS)
    waves.figure("band", band)
    waves.figure("offset_cpu_s_mean",
                 float(np.mean([result["cpu_offset"] for result in seeds])))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves.figure("cpu_min", (usage.ru_utime + usage.ru_stime) / 60)
    waves.figure("wall_min", (time.time() - started) / 60)

    worst_gap = max(result["periodic_gap"] for result in results.values())
    if worst_gap > PERIODIC:
        raise BenchError(f"a tap edge moves by {worst_gap / PS:.2f} ps between periods of the "
                         "record, so the line had not settled")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimError, mismatch.MismatchError, ValueError, OSError) as error:
        spice.log(f"FAIL {error}")
        sys.exit(1)
