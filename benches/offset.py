#!/usr/bin/env python3
"""Offset bench: static phase error of the pump and detector under mismatch"""
import csv
import re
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
SEEDS = range(1, 21)
PS = 1e-12
SKEWS = (-5 * PS, 5 * PS)
NOMINAL_SKEWS = tuple(value * PS for value in (-20, -10, -4, 4, 10, 20))
FIRST_CYCLES = 2
ENABLE = 1.2e-9
ALTER_TIME = 50e-12
INSTANCES = {"cp_mm": "xcp", "bias_mm": "xbias", "pd_mm": "xpd", "tap0_mm": "xt0",
             "tap5_mm": "xt5"}
RETRY_SPAN = 10 * PS
MAX_RUNS = 3
RETRY_REACH = 0.2 * PERIOD
WORKERS = 2
CELLS = ["dll_cp", "dll_bias", "dll_pd", "dll_tap", "dll_stage", "dll_comb"]

# Mismatch goes on the pump, the whole bias block, the whole detector and the
# two tap buffers that feed it, each drawn in this order
COPIES = {"cp_mm": "dll_cp", "bias_mm": "dll_bias", "pd_mm": "dll_pd",
          "tap0_mm": "dll_tap", "tap5_mm": "dll_tap"}
IDLE = {"ub": 1, "ub_p": 1, "ub_n": 0, "ua": 0, "ua_1": 1, "ua_2": 1, "xb": 1, "xb_p": 1,
        "xb_n": 0, "xa": 0, "xa_1": 1, "xa_2": 1, "da": 0, "db": 1, "enb": 1}


class BenchError(RuntimeError):
    pass


def schedule(skews, first=FIRST_CYCLES):
    """Source skew of every cycle, and the cycles that are measured."""
    cycle_skews = [skews[0]] * first + list(skews)
    return cycle_skews, list(range(first, first + len(skews)))


def edge_pwl(name, node, rises, period=PERIOD, duty=decks.DUTY, edge=decks.EDGE):
    """Clock source with given rising edges through the bench's INVx2 and INVx4."""
    points = ["0 0"]
    for rise in rises:
        fall = rise + duty * period
        points.append(f"{rise:.6e} 0 {rise + edge:.6e} {{vdd}}")
        points.append(f"{fall:.6e} {{vdd}} {fall + edge:.6e} 0")
    return (f"v{name} {name}_src 0 pwl({' '.join(points)})\n"
            f"X{name}1 vdd 0 {name}_src {name}_b bench_inv2\n"
            f"X{name}2 vdd 0 {name}_b {node} bench_inv4\n"
            f"C{name}_b {name}_b 0 {{cwire}}\n"
            f"C{name}_in {node} 0 {{cwire}}\n")


def source_edges(cycle_skews, start=100e-12):
    """Rising edges of the t0 and t5 sources; the t5 source carries the skew."""
    rises = start + PERIOD * np.arange(len(cycle_skews))
    return rises, rises + np.asarray(cycle_skews)


def offset_deck(cells, varied, band, vctrl, cycle_skews, probe, names, waves_out=(),
                start=None, alters=()):
    header = spice.header_text()
    cp, bias, pd, tap0, tap5 = names
    rises0, rises5 = source_edges(cycle_skews)
    stop = rises0[-1] + PERIOD
    levels = {**decks.band_levels(band), "preset": False, "guard_en": True,
              "t1": False, "t2": False, "t3": True, "t4": True,
              "t1b": True, "t2b": True, "t3b": False, "t4b": False, **decks.trim_levels()}
    probes = " ".join(["i(vhold)", "v(n0)", "v(n5)", "v(up)", "v(dn)", *waves_out])
    # Static levels come straight from sources, because 1 kOhm into a few
    # fins of gate makes a node that stalls the time step
    statics = "\n".join(f"v{node} {node} 0 {'{vdd}' if high else 0}"
                         for node, high in levels.items())
    if start is None:
        start = {f"xcp.{node}": level * spice.corner_vdd() for node, level in IDLE.items()}
        start["xcp.dump"] = vctrl
        start.update({"xbias.presetb": spice.corner_vdd(), "ref0_b": spice.corner_vdd(),
                      "ref5_b": spice.corner_vdd(), "in0": 0.0, "in5": 0.0})
        analysis = "op\nprint all"
        keyword = ".nodeset"
    else:
        # Start from the operating point without the detector's offsets, then
        # put them on once the run is under way, because no operating point is
        # found with them and a start from initial conditions kicks the servo
        # far off
        analysis = f"tran {decks.max_step(spice.corner_name()):.3g} {stop:.6e}\n"
        if alters:
            analysis = (f"stop when time > {ALTER_TIME:.4e}\n{analysis}"
                        + "".join(f"{line}\n" for line in alters) + "delete all\nresume\n")
        analysis += f"rusage all\nwrdata {probe} {probes}"
        keyword = ".nodeset"
    nodeset = "\n".join(f"{keyword} v({node})={value:.6g}" for node, value in start.items())
    loads = "\n".join(f"C{node} {node} 0 {{cwire}}" for node in
                      ("t0", "t5", "t0b", "t5b", "up", "upb", "dn", "dnb", "vctrl", "vbn",
                       "vbp", "vbcp", "late", "inwin", "tq1", "tq2", "tq3", "tq4", "refdiv",
                       "n0", "n5", "l0", "l5", "outp", "outn"))
    return f"""offset bench, band {band}, vctrl {vctrl:.4f}
{header}
{cells}
{varied}
{decks.DRIVERS}
{decks.OPTIONS}
vdd vdd 0 {{vdd}}
vhold vctrl 0 {vctrl:.5f}
{statics}
* The pump is enabled after the first falling edge of t0 has cleared the
* detector, whose flops power up in any state
ven en 0 pwl(0 0 {ENABLE:.4e} 0 {ENABLE + decks.EDGE:.4e} {{vdd}})
{edge_pwl("ref0", "in0", rises0)}
{edge_pwl("ref5", "in5", rises5)}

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
* The nominal operating point starts from the steering latches idle, because
* gmin stepping can otherwise pass through a singular matrix on them, and
* every later one starts from the nominal one.
{nodeset}
.option chgtol=1e-18
.control
{analysis}
.endc
.end
"""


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


def zero_skew(skews, charges):
    """Skew at which the net charge a cycle crosses zero, by linear interpolation.

    The charge must rise with the skew, because a late t5 widens up.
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
    if np.any(np.diff(charges) <= 0):
        raise ValueError("the charge does not rise with the skew at every step")
    if not charges[0] <= 0 <= charges[-1]:
        return None
    index = int(np.searchsorted(charges, 0.0))
    if index == 0:
        return float(skews[0])
    low, high = index - 1, index
    share = -charges[low] / (charges[high] - charges[low])
    return float(skews[low] + share * (skews[high] - skews[low]))


def side_slopes(skews, charges, zero):
    """Charge per unit skew below (dn side) and above (up side) the zero crossing."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    below = np.flatnonzero(skews < zero)
    above = np.flatnonzero(skews > zero)
    if below.size < 2 or above.size < 2:
        raise ValueError("need two skews on each side of the zero crossing")
    low = below[np.argsort(skews[below])[-2:]]
    high = above[np.argsort(skews[above])[:2]]
    slope = lambda pair: (charges[pair[1]] - charges[pair[0]]) / (skews[pair[1]] - skews[pair[0]])
    return float(slope(low)), float(slope(high))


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


def measure(data, cycles, vdd):
    """Line skew, charge and detector overlap of every measured cycle.

    The skew is read where the tap buffers take the edges, at the stage
    outputs n0 and n5, so a tap buffer's own delay offset counts as static
    phase error. A stage's delay depends a little on the period before, so
    the first cycle after a change of skew keeps its own measured skew.
    """
    time_points = data["time"]
    n0 = waves.crossings(time_points, data["v(n0)"], vdd / 2, "rise")
    n5 = waves.crossings(time_points, data["v(n5)"], vdd / 2, "rise")
    if n0.size <= max(cycles):
        raise ValueError(f"{n0.size} rising edges on n0, too few for cycle {max(cycles)}")
    skews, charges, both = [], [], []
    for cycle in cycles:
        edge = n0[cycle]
        _, skew = waves.pair_errors(np.array([edge]), n5, PERIOD)
        if skew.size != 1:
            raise ValueError(f"no n5 edge within half a period of the n0 edge at {edge:.4e} s")
        bounds = np.array([edge - PERIOD / 2, edge + PERIOD / 2])
        charges.append(float(cycle_charges(time_points, data["i(vhold)"], bounds)[0]))
        both.append(float(overlaps(time_points, data["v(up)"], data["v(dn)"], vdd / 2,
                                   bounds[:1], bounds[1:])[0]))
        skews.append(float(skew[0]))
    return np.array(skews), np.array(charges), np.array(both)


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


def source_stepping(deck):
    if ".option chgtol=1e-18\n" not in deck:
        raise BenchError("the deck has no option line to change")
    return deck.replace(".option chgtol=1e-18\n", ".option chgtol=1e-18 gminsteps=0\n")


def detector_alters(varied, table):
    """Detector copies with zero offsets, and the alter lines that put them on."""
    lines = []
    for path, device, _, offset in table:
        parts = path.split(".")
        if parts[0] != "pd_mm":
            continue
        instance = ".".join(["n", INSTANCES[parts[0]], *parts[1:], device.lower()])
        lines.append(f"alter @{instance}[delvtrand]={-offset:.6e}")
    out = []
    inside = False
    for line in varied.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower().startswith("pd_mm")
        if inside:
            line = re.sub(r"delvtrand=\S+", "delvtrand=0", line)
        out.append(line)
    return "\n".join(out) + "\n", lines


class Runner:
    def __init__(self, root, band, vctrl, vdd):
        self.root = root
        self.band = band
        self.vctrl = vctrl
        self.vdd = vdd
        self.cells = spice.cell_netlist(CELLS)

    def folder(self, worker):
        path = self.root / f"worker{worker}"
        path.mkdir(exist_ok=True)
        (path / ".spiceinit").write_text((self.root / ".spiceinit").read_text())
        return path

    def operating_point(self):
        """Node voltages of the nominal deck with the pump disabled."""
        names = list(COPIES.values())
        cycle_skews, _ = schedule(SKEWS)
        deck = offset_deck(self.cells, "", self.band, self.vctrl, cycle_skews, "", names)

        # Try gmin stepping first and source stepping alone second, because
        # each fails on some sizes of the stacked pump devices
        try:
            text = spice.run(deck, self.folder(0), "operating_point")
        except spice.SimError as error:
            spice.log(f"operating point with gmin stepping failed, trying source stepping ({error})")
            text = spice.run(source_stepping(deck), self.folder(0), "operating_point")
        start = {}
        for line in text.splitlines():
            match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match and "#" not in match.group(1):
                start[match.group(1).lower()] = float(match.group(2))
        for node in ("vctrl", "vbcp", "xcp.dump", "xcp.rep", "up", "dn"):
            if node not in start:
                raise BenchError(f"the operating point gives no voltage for {node}")
        spice.log(f"operating point: {len(start)} nodes, vbcp {start['vbcp']:.3f} V, "
                  f"dump {start['xcp.dump']:.4f} V, rep {start['xcp.rep']:.4f} V")
        self.start = start

    def run(self, seed, skews, worker, tag="", waves_out=()):
        alters = []
        if seed == 0:
            varied, table = "", []
            names = list(COPIES.values())
        else:
            varied, table = mismatch.vary(self.cells, COPIES, seed)
            varied, alters = detector_alters(varied, table)
            names = list(COPIES)
        cycle_skews, cycles = schedule(skews)
        name = f"seed{seed}{tag}"
        probe = f"{name}.txt"
        folder = self.folder(worker)
        deck = offset_deck(self.cells, varied, self.band, self.vctrl, cycle_skews, probe,
                           names, waves_out, self.start, alters)
        try:
            spice.run(deck, folder, name)
        except spice.SimError as error:
            spice.log(f"{name}: gmin stepping failed, trying source stepping ({error})")
            spice.run(source_stepping(deck), folder, name)
        return measure(waves.load(folder / probe), cycles, self.vdd), table

    def search(self, seed, worker, skews=SKEWS, waves_out=()):
        """Zero-charge skew of one seed, with a second run centred on the estimate if needed."""
        (measured, charges, both), table = self.run(seed, skews, worker, waves_out=waves_out)
        zero = zero_skew(measured, charges)
        runs = 1
        while zero is None:
            if runs == MAX_RUNS:
                raise BenchError(f"seed {seed}: the search does not bracket zero charge in "
                                 f"{runs} runs ({charges * 1e18} aC at {measured / PS} ps)")
            slope = np.polyfit(measured, charges, 1)[0]
            if not slope > 0:
                raise BenchError(f"seed {seed}: the charge falls with the skew")
            guess = float(np.mean(measured) - np.mean(charges) / slope)
            spice.log(f"seed {seed}: no bracket in run {runs}, estimate {guess / PS:+.1f} ps")
            if abs(guess) > RETRY_REACH:
                raise BenchError(f"seed {seed}: zero-charge skew estimate {guess / PS:.1f} ps "
                                 "lies beyond the search")
            retry = (guess - RETRY_SPAN / 2, guess + RETRY_SPAN / 2)
            (measured, charges, both), _ = self.run(seed, retry, worker, f"_retry{runs}")
            runs += 1
            zero = zero_skew(measured, charges)
        order = np.argsort(measured)
        overlap = float(np.interp(zero, measured[order], both[order]))
        return {"seed": seed, "zero": zero, "overlap": overlap, "runs": runs, "table": table,
                "measured": measured, "charges": charges}


def main():
    started = time.time()
    corner = spice.corner_name()
    vdd = spice.corner_vdd()
    vmid = vdd / 2
    root = spice.work_dir("offset")
    spice.log(f"corner {corner}, runs in {root}")

    # pick the band that the search would leave at the preset voltage
    band = find_band(root, vmid)
    spice.log(f"band {band}, vctrl held at {vmid:.3f} V")
    runner = Runner(root, band, vmid, vdd)
    runner.operating_point()

    # nominal devices over a wider skew range, then every seed
    probes = ("v(xcp.ub)", "v(xcp.ua)", "v(xcp.da)", "v(xcp.db)", "v(xcp.dump)",
              "v(xcp.rep)", "v(xcp.vbp)", "v(vbcp)", "i(vdd)")
    nominal = runner.search(0, 0, NOMINAL_SKEWS, probes)
    dn_slope, up_slope = side_slopes(nominal["measured"], nominal["charges"], nominal["zero"])
    spice.log(f"nominal: zero charge at {nominal['zero'] / PS:+.2f} ps, overlap "
              f"{nominal['overlap'] / PS:.1f} ps")

    def task(worker):
        results = []
        for seed in list(SEEDS)[worker::WORKERS]:
            result = runner.search(seed, worker)
            spice.log(f"seed {seed:2d}: static phase error {result['zero'] / PS:+.2f} ps")
            results.append(result)
        return results

    with ThreadPoolExecutor(WORKERS) as pool:
        results = sorted((result for part in pool.map(task, range(WORKERS)) for result in part),
                         key=lambda result: result["seed"])

    # per-seed table
    table = root / "offset_table.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "spe_ps", "overlap_ps", "runs", "skews_ps", "charges_aC"])
        for result in [nominal] + results:
            writer.writerow([result["seed"], f"{result['zero'] / PS:.3f}",
                             f"{result['overlap'] / PS:.2f}", len(result["runs"]),
                             " ".join(f"{value / PS:.2f}" for value in result["measured"]),
                             " ".join(f"{value * 1e18:.2f}" for value in result["charges"])])
    spice.log(f"table in {table}")

    errors = np.array([result["zero"] for result in results])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves.figure("spe_worst_ps", float(np.max(np.abs(errors))) / PS)
    waves.figure("spe_sigma_ps", float(np.std(errors, ddof=1)) / PS)
    waves.figure("spe_mean_ps", float(np.mean(errors)) / PS)
    waves.figure("spe_nominal_ps", nominal["zero"] / PS)
    waves.figure("pfd_overlap_ps", nominal["overlap"] / PS)
    waves.figure("charge_per_ps_dn_ac", dn_slope * PS * 1e18)
    waves.figure("charge_per_ps_up_ac", up_slope * PS * 1e18)
    waves.figure("band", band)
    waves.figure("cpu_min", (usage.ru_utime + usage.ru_stime) / 60)
    waves.figure("wall_min", (time.time() - started) / 60)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimError, mismatch.MismatchError, ValueError, OSError) as error:
        spice.log(f"FAIL {error}")
        sys.exit(1)
