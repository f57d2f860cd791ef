#!/usr/bin/env python3
"""Spur bench"""
import csv
import importlib.util
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import offset  # noqa: E402
from benches.lib import (decks, linedeck, mismatch, records, seeds, spectrum,  # noqa: E402
                         spice, waves)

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
WORKERS = seeds.worker_count()
CELLS = ["dll_pd", "dll_div", "dll_cp", "dll_bias", "dll_stage", "dll_tap", "dll_comb",
         "dll_obuf"]

# One draw a seed covers every block, in this order, so a seed's line and
# combiner carry the same offsets as before the static error became one
# figure a corner, and as before the divider left the detector
COPIES = {"cp_mm": "dll_cp", "bias_mm": "dll_bias", "pd_mm": "dll_pd", "div_mm": "dll_div",
          "line_mm": "dll_line", "comb_mm": "dll_comb"}

# line and combiner schedule
EDGE_START = 100e-12
SHORT_PERIODS = 2
# A short deck runs on until the second edge of a line 1.5 ns long reaches n5
SHORT_MARGIN = 0.6e-9
# vbn and vbp of the matched line's bias move by 3 mV as the line starts to
# switch and settle in the third period. The tap edges of seed 1 at ss_hot
# then still moved by 0.33 ps from the third period to the fourth and by
# under 0.02 ps after it, so the record starts after four periods.
WARM_PERIODS = 4
# The settled line repeats every period, so two periods give the spectrum of
# four within 0.05 dB and still show a period-to-period move
RECORD_PERIODS = 2
SPAN_TOLERANCE = 0.3 * PS
CORRECTIONS = 3
LINE_MARGIN = 0.35e-9
PERIODIC = 0.1 * PS
TRIAL_STEP = 0.03
WINDOW_MARGIN = 0.15
FALLBACK_STEP = 2e-12

TAPS = [f"t{index}" for index in range(STAGES + 1)]
TAPS_B = [f"{tap}b" for tap in TAPS]
STAGE_NODES = [f"xline.n{index}" for index in range(STAGES + 1)]


class BenchError(RuntimeError):
    pass


# decks

def line_deck(cells, line_text, varied, names, band, vctrl, periods, probe, step,
              operating_point="", margin=LINE_MARGIN):
    """Line, combiner and output buffer of one seed at a held control voltage."""
    reference = decks.reference_pwl("ref", "in", [PERIOD] * (periods + 1), start=EDGE_START)
    saved = [f"v({node})" for node in STAGE_NODES + TAPS + TAPS_B
             + ["outp", "outn", "clk_out", "vbn", "vbp"]]

    # The last reference edge needs only reach the end of the line
    stop = EDGE_START + periods * PERIOD + margin
    return linedeck.LineDeck(
        title=f"spur bench line and combiner, band {band}, vctrl {vctrl:.5f}", band=band,
        vctrl=vctrl, reference=reference, probe=probe, saved=saved, stop=stop, step=step,
        cells=cells, line=line_text, varied=varied, names=tuple(names), output_buffer=True,
        tap_loads=True, operating_point=operating_point, print_step=step).text()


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


def nearest(edges, moment, node):
    """The edge nearest moment, which must lie within half a period of it."""
    if edges.size == 0:
        raise ValueError(f"{node}: no edge")
    edge = float(edges[np.argmin(np.abs(edges - moment))])
    if abs(edge - moment) >= PERIOD / 2:
        raise ValueError(f"{node}: no edge within half a period of {moment:.4e} s")
    return edge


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
        # A strong tap input on a slow node can cross before the node reaches
        # mid-supply (t0 rose 0.2 ps early at ff_cold on the line scaled by six)
        tap_rises, tap_falls = rising_falling(data, TAPS[index], level)
        out[TAPS[index]] = (nearest(tap_rises, rise, TAPS[index]),
                            nearest(tap_falls, fall, TAPS[index]))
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


def edge_counts(time_points, clk_out, vdd, start, periods, carrier=STAGES):
    """Rising edges of clk_out in each reference period of a record.

    The periods are cut midway between output edges, at the phase that lies
    furthest from every edge, so an edge near a boundary is never counted
    twice or missed. A crossing counts only after the output has fallen
    below 40 % of the supply since the last one, so ringing is one edge.
    """
    time_points = records.check_record({"time": time_points, "clk_out": clk_out}, ["clk_out"],
                                       start, start + periods * PERIOD, "clk_out record")
    rises = waves.crossings(time_points, clk_out, vdd / 2, "rise", hysteresis=0.1 * vdd)
    inside = rises[(rises >= start) & (rises < start + periods * PERIOD)]
    if inside.size == 0:
        raise ValueError("clk_out has no rising edge in the record")
    spacing = PERIOD / carrier
    phases = np.sort(np.mod(inside - start, spacing))
    gaps = np.diff(np.concatenate((phases, [phases[0] + spacing])))
    widest = int(np.argmax(gaps))
    base = np.mod(phases[widest] + gaps[widest] / 2, spacing)

    # the first such cut from half a period before the record
    cut = start + base + spacing * math.ceil((-PERIOD / 2 - base) / spacing)
    bounds = cut + PERIOD * np.arange(periods + 1)
    counts = np.histogram(rises, bins=bounds)[0]
    whole = np.ones(periods, dtype=bool)
    return [int(count) for count in counts[whole]]


def duty_cycle(time_points, clk_out, vdd, start, periods, carrier=STAGES):
    """High share of clk_out over whole reference periods from its first rise after start.

    Each output cycle runs from one rise to the next and must hold exactly one
    fall, and the cycles must fill the periods, so a lost, doubled or swapped
    edge fails rather than moving the figure.
    """
    time_points = records.check_record({"time": time_points, "clk_out": clk_out}, ["clk_out"],
                                       start, start + periods * PERIOD, "clk_out record")
    rises = waves.crossings(time_points, clk_out, vdd / 2, "rise", hysteresis=0.1 * vdd)
    falls = waves.crossings(time_points, clk_out, vdd / 2, "fall", hysteresis=0.1 * vdd)
    cycles = periods * carrier
    later = rises[rises >= start]
    if later.size < cycles + 1:
        raise ValueError(f"clk_out has {later.size} rising edges after {start:.4e} s, "
                         f"where {periods} periods need {cycles + 1}")
    bounds = later[:cycles + 1]
    if abs(bounds[-1] - bounds[0] - periods * PERIOD) > PERIOD / carrier / 2:
        raise ValueError(f"{cycles} clk_out cycles last {(bounds[-1] - bounds[0]) / PERIOD:.3f} "
                         f"reference periods, not {periods}")

    # one fall in every cycle
    high = 0.0
    for rise, next_rise in zip(bounds[:-1], bounds[1:]):
        inside = falls[(falls > rise) & (falls < next_rise)]
        if inside.size != 1:
            raise ValueError(f"clk_out has {inside.size} falling edges in the cycle from "
                             f"{rise:.4e} s")
        high += inside[0] - rise
    return float(high / (bounds[-1] - bounds[0]))


def sideband_ratios(time_points, value, start, periods=RECORD_PERIODS):
    """Tones at fc - fref and fc - 2 fref over the carrier, on whole reference periods.

    A rise-minus-fall error of the line lands at fc - fref, and an error that
    moves both edges of a stage alike, the static error among them, at
    fc - 2 fref.
    """
    amplitudes = spectrum.tone_amplitudes(time_points, value, start, FREF, periods,
                                          [STAGES, STAGES - 1, STAGES - 2])
    rms = float(np.sqrt(np.mean(np.square(np.asarray(value, dtype=float)))))
    carrier = amplitudes[STAGES]
    if not carrier > 1e-3 * rms:
        raise ValueError(f"no carrier at harmonic {STAGES}: amplitude {carrier:.3g} against "
                         f"{rms:.3g} rms")
    return amplitudes[STAGES - 1] / carrier, amplitudes[STAGES - 2] / carrier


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

class SpanCurve:
    """Short-run span of the nominal line against vctrl, a quadratic through trial points."""

    def __init__(self, points, settling):
        volts = np.array([point[0] for point in points], dtype=float)
        spans = np.array([point[1] for point in points], dtype=float)
        if np.unique(volts).size < 3 or not np.all(np.isfinite(spans)):
            raise ValueError("a span curve needs finite spans at three control voltages")
        self.coefficients = np.polyfit(volts, spans, 2)
        self.settling = settling

    def short(self, vctrl):
        return float(np.polyval(self.coefficients, vctrl))

    def slope(self, vctrl):
        return float(np.polyval(np.polyder(self.coefficients), vctrl))

    def solve(self, span, near):
        """Control voltage of the short span, by Newton steps from near."""
        vctrl = near
        for _ in range(20):
            slope = self.slope(vctrl)
            if not np.isfinite(slope) or slope == 0:
                break
            step = (span - self.short(vctrl)) / slope
            vctrl += step
            if abs(step) < 1e-7:
                return vctrl
        raise ValueError(f"no control voltage near {near:.4f} V gives {span / PS:.2f} ps")


class Runner:
    def __init__(self, root, band, vdd, pool):
        self.root = root
        self.band = band
        self.vdd = vdd
        self.pool = pool
        self.cells = spice.cell_netlist(CELLS)
        self.line_text = linedeck.line_text()
        self.step = decks.max_step(spice.corner_name())
        self.source_first = set()

    def varied(self, seed):
        if seed == 0:
            return "", ["dll_bias", "dll_line", "dll_comb"]
        text, _ = mismatch.vary(self.cells + self.line_text, COPIES, seed)
        return text, ["bias_mm", "line_mm", "comb_mm"]

    def line_run(self, seed, vctrl, periods, folder, tag, margin=LINE_MARGIN):
        varied, names = self.varied(seed)
        name = f"seed{seed}_{tag}"

        # Some seeds find no operating point by gmin stepping, and some bands
        # meet a singular matrix in it, so source stepping follows. A deck that
        # stops on the time step at the reference driver's ref_b runs again at
        # 2 ps with both starts, as the line decks at ff_cold do, because a seed
        # whose source stepping fails can still stop after a good gmin start.
        options = [("gmin-stepping", ""), ("source-stepping", decks.OP_SOURCE_STEPPING)]

        # Seed 15 at tt met a singular matrix in gmin stepping and failed in
        # source stepping on the pump-coded bias, and ran through with the
        # reference driver's nodes set to their levels at time zero.
        options.append(("reference-set gmin-stepping",
                        f".nodeset v(ref_b)={self.vdd:.4f} v(in)=0"))

        # A seed whose gmin start has failed once starts its later decks with
        # source stepping, because its gmin start tends to fail again
        if seed in self.source_first:
            options[:2] = options[1::-1]
        tries = [(label, option, self.step) for label, option in options]
        if self.step > FALLBACK_STEP:
            tries += [(f"2 ps {label}", option, FALLBACK_STEP) for label, option in options]
        starts = [(label, line_deck(self.cells, self.line_text, varied, names, self.band, vctrl,
                                    periods, f"{name}.txt", step, options, margin))
                  for label, options, step in tries]
        text, index = seeds.run_starts(folder, name, starts, f"seed {seed}")
        if index == 1 and seed not in self.source_first:
            self.source_first.add(seed)
        return waves.load(folder / f"{name}.txt"), offset.cpu_seconds(text)

    def spur(self, seed, target, start_vctrl, curve, folder):
        """Set the line to span target, then read the combiner's spectrum."""
        level = self.vdd / 2
        cpu = 0.0
        runs = 0

        # one short run at the first guess
        short, seconds = self.short_span(seed, start_vctrl, folder, "span")
        cpu += seconds
        runs += 1

        # The seed's short spans follow the nominal curve moved along vctrl, as a
        # threshold offset moves them, and its settled spans lie the nominal's
        # settling shift above them
        moved = start_vctrl - curve.solve(short, start_vctrl)
        vctrl = moved + curve.solve(target - curve.settling, start_vctrl - moved)
        records = []
        start = EDGE_START + WARM_PERIODS * PERIOD
        for attempt in range(CORRECTIONS):
            data, seconds = self.line_run(seed, vctrl, WARM_PERIODS + RECORD_PERIODS, folder,
                                          f"fft{attempt}")
            cpu += seconds
            runs += 1
            span = float(np.mean(line_spans(data, level)[-RECORD_PERIODS:]))
            records.append((vctrl, span))
            if abs(span - target) <= SPAN_TOLERANCE:
                break

            # the curve's slope after one record, then the secant of the last two
            gain = curve.slope(vctrl - moved)
            if len(records) >= 2:
                (v_a, s_a), (v_b, s_b) = records[-2:]
                if s_b != s_a and v_b != v_a:
                    gain = (s_b - s_a) / (v_b - v_a)
            vctrl += (target - span) / gain
        else:
            raise BenchError(f"seed {seed}: the line spans {span / PS:.2f} ps against "
                             f"{target / PS:.2f} ps after {CORRECTIONS} records")
        differential = data["v(outp)"] - data["v(outn)"]
        ratio, ratio_2fref = sideband_ratios(data["time"], differential, start)
        buffered = spectrum.spur_ratio(data["time"], data["v(clk_out)"], start, FREF,
                                       RECORD_PERIODS, STAGES, STAGES - 1)
        gap = periodic_gap(data, level, start, RECORD_PERIODS)
        counts = edge_counts(data["time"], data["v(clk_out)"], self.vdd, start, RECORD_PERIODS)
        output_duty = duty_cycle(data["time"], data["v(clk_out)"], self.vdd, start,
                                 RECORD_PERIODS)
        edges = line_edges(data, level, start)
        taps = np.array([edges[f"t{index}"] for index in range(1, STAGES + 1)])
        shift = edges["n0"][0]
        edge_model = float(rayleigh.edge_ratio(PERIOD, taps[:, 0] - shift, taps[:, 1] - shift,
                                               STAGES, STAGES - 1))
        return {"vctrl": vctrl, "span": span, "target": target, "ratio": ratio,
                "ratio_2fref": ratio_2fref,
                "buffered": buffered, "edge_ratio": edge_model, "periodic_gap": gap,
                "delays": delays(edges), "duty": (taps[:, 1] - taps[:, 0]).mean() / PERIOD,
                "clk_out_duty": output_duty, "runs": runs, "cpu": cpu,
                "edge_counts": counts}

    def short_span(self, seed, vctrl, folder, tag):
        """Span of the second reference edge, from a short deck."""
        data, seconds = self.line_run(seed, vctrl, SHORT_PERIODS, folder, tag, SHORT_MARGIN)
        spans = line_spans(data, self.vdd / 2)
        if spans.size < SHORT_PERIODS:
            raise BenchError(f"seed {seed}: edge {SHORT_PERIODS} did not reach n5 at "
                             f"{vctrl:.4f} V")
        return float(spans[SHORT_PERIODS - 1]), seconds

    def seed(self, seed, folder, nominal):
        guess = nominal["vctrl"] + (nominal["target"] - nominal["span"]) / nominal["gain"]
        result = self.spur(seed, nominal["target"], guess, nominal["curve"], folder)
        result["seed"] = seed
        return result

    def nominal(self, folder):
        """Nominal lock voltage, delay gain and span curve of the line at the band."""
        level = self.vdd / 2
        vmid = self.vdd / 2
        points = []
        for vctrl in (vmid, vmid - TRIAL_STEP):
            data, _ = self.line_run(0, vctrl, SHORT_PERIODS, folder, f"gain{len(points)}")
            points.append((vctrl, float(line_spans(data, level)[-1])))
        (v_a, s_a), (v_b, s_b) = points
        gain = (s_b - s_a) / (v_b - v_a)
        vctrl = v_a + (PERIOD - s_a) / gain
        spice.log(f"nominal: {s_a / PS:.1f} ps at {v_a:.3f} V, {s_b / PS:.1f} ps at "
                  f"{v_b:.3f} V, {gain * 1e3 / PS:.1f} ps/V, lock near {vctrl:.4f} V")
        if not WINDOW_MARGIN <= vctrl <= self.vdd - WINDOW_MARGIN:
            raise BenchError(f"band {self.band} locks at {vctrl:.3f} V, outside the window")

        # Settle at the lock guess for the shift from short to settled spans.
        # The second edge's span comes from the voltages of the gain decks, whose
        # operating points are known to converge: at 15 mV below the lock guess
        # at tt both starts failed on the nominal devices.
        data, _ = self.line_run(0, vctrl, WARM_PERIODS + 1, folder, "curve0")
        spans = line_spans(data, level)
        if spans.size <= WARM_PERIODS:
            raise BenchError(f"nominal line: {spans.size} edges passed the line at {vctrl:.4f} V")
        curve_points = [(vctrl, float(spans[SHORT_PERIODS - 1]))]
        settling = float(spans[WARM_PERIODS] - spans[SHORT_PERIODS - 1])
        for index, point in enumerate((v_b, v_a)):
            span, _ = self.short_span(0, point, folder, f"curve{index + 1}")
            curve_points.append((point, span))
        curve = SpanCurve(curve_points, settling)
        listed = ", ".join(f"{span / PS:.1f} ps at {volts:.4f} V" for volts, span in curve_points)
        spice.log(f"nominal second-edge spans {listed}, settled span {settling / PS:+.2f} ps "
                  "from the second edge's")
        return {"vctrl": vctrl, "span": PERIOD, "gain": gain, "curve": curve}


def find_band(folder, vmid):
    """Band that the offset bench uses: nearest one period from below at mid-supply."""
    return offset.find_band(folder, vmid)


def write_table(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "vctrl_v", "span_ps", "spur_dbc", "spur_2fref_dbc",
                         "clk_out_dbc", "edge_dbc",
                         "periodic_gap_ps", "tap_duty", "clk_out_duty_pct", "clk_out_edges",
                         "line_runs", "cpu_s",
                         "stage_rise_ps", "stage_fall_ps", "tap_rise_ps", "tap_fall_ps"])
        for result in results:
            table = result["delays"]
            writer.writerow([
                result["seed"], f"{result['vctrl']:.5f}", f"{result['span'] / PS:.3f}",
                f"{spectrum.decibels(result['ratio']):.2f}",
                f"{spectrum.decibels(result['ratio_2fref']):.2f}",
                f"{spectrum.decibels(result['buffered']):.2f}",
                f"{spectrum.decibels(result['edge_ratio']):.2f}",
                f"{result['periodic_gap'] / PS:.3f}", f"{result['duty']:.4f}",
                f"{100 * result['clk_out_duty']:.3f}",
                " ".join(str(count) for count in result["edge_counts"]),
                result["runs"], f"{result['cpu']:.1f}",
                " ".join(f"{value / PS:.3f}" for value in table["stage"][0]),
                " ".join(f"{value / PS:.3f}" for value in table["stage"][1]),
                " ".join(f"{value / PS:.3f}" for value in table["tap"][0]),
                " ".join(f"{value / PS:.3f}" for value in table["tap"][1])])


def summary(result):
    return (f"seed {result['seed']:2d}: vctrl {result['vctrl']:.4f} V ({result['runs']} runs), spur "
            f"{spectrum.decibels(result['ratio']):.1f} dBc (clk_out "
            f"{spectrum.decibels(result['buffered']):.1f}, edges "
            f"{spectrum.decibels(result['edge_ratio']):.1f}), clk_out edges a period "
            f"{' '.join(str(count) for count in result['edge_counts'])}, duty "
            f"{100 * result['clk_out_duty']:.2f} %, {result['cpu']:.0f} s")


def main():
    started = time.time()
    corner = spice.corner_name()
    vdd = spice.corner_vdd()
    root = spice.work_dir("spur")
    spice.log(f"corner {corner}, runs in {root}, {WORKERS} workers")

    # band and nominal lock point
    band = find_band(root, vdd / 2)
    pool = seeds.SeedRunner(root, WORKERS)
    runner = Runner(root, band, vdd, pool)
    nominal = pool.call(lambda seed, folder: runner.nominal(folder), 0)
    spice.log(f"band {band}")

    # The static error lands at fc - 2 fref, not at the spur, so one figure on the
    # nominal devices serves every seed
    static = offset.nominal_static_error(root, band, nominal["vctrl"], vdd, pool)
    nominal["target"] = PERIOD + static["trimmed"]
    spice.log(f"nominal static error {static['trimmed'] / PS:+.2f} ps at code "
              f"{static['code']} ({static['zero'] / PS:+.2f} ps at code 8), "
              f"{static['cpu']:.0f} CPU-seconds")

    # nominal devices, then every seed
    def report(seed, result):
        spice.log(summary(result))
    ordered = pool.run(lambda seed, folder: runner.seed(seed, folder, nominal), [0, *SEEDS],
                       report)
    results = {result["seed"]: result for result in ordered}

    table = root / "spur_table.csv"
    write_table(table, ordered)
    spice.log(f"table in {table}")

    # spectrum figures
    seeds_only = [results[seed] for seed in SEEDS]
    ratios = [result["ratio"] for result in seeds_only]
    mean_dbc = spectrum.mean_ratio_db(ratios)
    worst_index, worst_dbc = spectrum.worst(ratios)
    waves.figure("mean_dbc", mean_dbc)
    waves.figure("worst_dbc", worst_dbc)
    waves.figure("worst_seed", SEEDS[worst_index])
    waves.figure("clk_out_mean_dbc",
                 spectrum.mean_ratio_db([result["buffered"] for result in seeds_only]))
    waves.figure("edge_mean_dbc",
                 spectrum.mean_ratio_db([result["edge_ratio"] for result in seeds_only]))
    waves.figure("nominal_dbc", spectrum.decibels(results[0]["ratio"]))
    waves.figure("mean_2fref_dbc",
                 spectrum.mean_ratio_db([result["ratio_2fref"] for result in seeds_only]))
    waves.figure("nominal_2fref_dbc", spectrum.decibels(results[0]["ratio_2fref"]))

    # output edges
    lost = [seed for seed in SEEDS
            if any(count != STAGES for count in results[seed]["edge_counts"])]
    if lost:
        spice.log(f"clk_out loses or gains an edge in a reference period for seeds {lost}")
    waves.figure("lost_edge_seeds", len(lost))
    waves.figure("nominal_lost_edges",
                 int(any(count != STAGES for count in results[0]["edge_counts"])))

    # clk_out duty over the seeds
    duties = 100 * np.array([result["clk_out_duty"] for result in seeds_only])
    waves.figure("duty_mean_pct", float(np.mean(duties)))
    waves.figure("duty_min_pct", float(np.min(duties)))
    waves.figure("duty_max_pct", float(np.max(duties)))
    waves.figure("duty_sigma_pct", float(np.std(duties, ddof=1)))
    waves.figure("nominal_duty_pct", 100 * results[0]["clk_out_duty"])

    # spread of the delays
    nominal_delays = results[0]["delays"]
    sigma = {}
    for kind in ("stage", "tap", "spacing"):
        for edge, label in ((0, "rise"), (1, "fall")):
            sigma[f"{kind}_{label}"] = spread_sigma(
                [result["delays"][kind][edge] for result in seeds_only],
                nominal_delays[kind][edge])
    td = PERIOD / STAGES
    spacing = math.sqrt((sigma["spacing_rise"] ** 2 + sigma["spacing_fall"] ** 2) / 2)
    waves.figure("sigma_td_pct", 100 * spacing / td)
    waves.figure("sigma_stage_rise_pct", 100 * sigma["stage_rise"] / td)
    waves.figure("sigma_stage_fall_pct", 100 * sigma["stage_fall"] / td)
    waves.figure("sigma_tap_rise_ps", sigma["tap_rise"] / PS)
    waves.figure("sigma_tap_fall_ps", sigma["tap_fall"] / PS)
    waves.figure("spe_nominal_ps", static["trimmed"] / PS)

    # Rayleigh mean from the same spread, with the one static error and no spread of it
    stage_offset = float(np.mean(nominal_delays["stage"][1] - nominal_delays["stage"][0]))
    model = rayleigh.Spread(PERIOD, STAGES, float(results[0]["duty"]), sigma["stage_rise"],
                            sigma["stage_fall"], sigma["tap_rise"], sigma["tap_fall"],
                            static["trimmed"], 0.0, stage_offset)
    rayleigh_dbc = spectrum.decibels(rayleigh.rayleigh_mean(model))
    waves.figure("rayleigh_dbc", rayleigh_dbc)
    waves.figure("rayleigh_gap_db", abs(rayleigh_dbc - mean_dbc))

    # settling and cost
    worst_gap = max(result["periodic_gap"] for result in results.values())
    waves.figure("periodic_gap_worst_ps", worst_gap / PS)
    waves.figure("band", band)
    waves.figure("static_error_cpu_min", static["cpu"] / 60)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves.figure("cpu_min", (usage.ru_utime + usage.ru_stime) / 60)
    waves.figure("wall_min", (time.time() - started) / 60)

    if worst_gap > PERIODIC:
        raise BenchError(f"a tap edge moves by {worst_gap / PS:.2f} ps between periods of the "
                         "record, so the line had not settled")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, seeds.SeedError, spice.SimError, mismatch.MismatchError, ValueError,
            OSError) as error:
        spice.log(f"FAIL {error}")
        sys.exit(1)
