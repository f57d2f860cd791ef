#!/usr/bin/env python3
"""dll_pd testbench"""
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib import spice  # noqa: E402

PERIOD = 1.25e-9
START = 0.55e-9
PS = 1e-12
SWEEP = [offset * PS for offset in range(-16, 17, 2)]
SKEW_LIMIT = 1.0
PAIR_TOLERANCE = 4.0
POWER_LIMIT = 300.0
RESET_DELAY_MIN = 30.0
OUTPUTS = ["up", "upb", "dn", "dnb", "late", "inwin", "tq1", "tq2", "tq3", "tq4", "refdiv"]
PROBES = ["xpd.up_qn", "xpd.dn_qn", "xpd.both", "xpd.both_delayed", "xpd.reset_n", "xpd.clear"]


class Segment:
    def __init__(self, name, delay, cycles, guard=1):
        self.name = name
        self.delay = delay
        self.cycles = cycles
        self.guard = guard


CASES = [
    Segment("lock", PERIOD, 4),
    Segment("late3", PERIOD + 3 * PS, 2),
    Segment("missing", None, 1),
    Segment("long5", 1.05 * PERIOD, 2),
    Segment("short5", 0.95 * PERIOD, 2),
    Segment("short30_open", 0.7 * PERIOD, 2, guard=0),
    Segment("short30", 0.7 * PERIOD, 2),
    Segment("harmonic_open", 2 * PERIOD, 2, guard=0),
    Segment("harmonic", 2 * PERIOD, 2),
]
SWEEP_CASES = [Segment("settle", PERIOD + SWEEP[0], 1)] + [
    Segment(f"sweep{index}", PERIOD + offset, 1) for index, offset in enumerate(SWEEP)]
EXPECTED_LATE = {"late3": 1, "long5": 1, "short5": 0, "short30": 0}
EXPECTED_INWIN = {"lock": 1, "late3": 1, "long5": 0, "short5": 0, "short30": 0, "harmonic": 1}


def tap_phase(delay, tap):
    """Rise of a tap after the t0 edge that it belongs to, wrapped into one period."""
    if tap == 0:
        return 0.0
    phase = (tap * delay / 5) % PERIOD
    if tap == 5 and phase >= PERIOD / 2:
        phase -= PERIOD
    return phase


def pattern(delay):
    return "".join("1" if (tap * delay / 5) % PERIOD > PERIOD / 2 else "0"
                   for tap in range(1, 5))


def cycles_of(segments):
    out = []
    for segment in segments:
        out.extend([segment] * segment.cycles)
    return out


def tap_edges(cycles, tap):
    # collect rises, one cycle of pre-roll first
    rises = []
    for index, segment in enumerate([cycles[0]] + cycles):
        if segment.delay is None and tap == 5:
            continue
        delay = segment.delay if segment.delay is not None else PERIOD
        rises.append(START + (index - 1) * PERIOD + tap_phase(delay, tap))
    rises.sort()

    # drop a rise that comes too soon after the last kept one
    kept = []
    for rise in rises:
        if not kept or rise >= kept[-1] + 0.6 * PERIOD:
            kept.append(rise)
    edges = []
    for rise in kept:
        edges += [(rise, 1), (rise + PERIOD / 2, 0)]
    return edges


def pwl(edges, vdd, initial=0, ramp=20 * PS):
    level = initial
    points = []
    for moment, value in edges:
        if moment < ramp:
            level = value
            continue
        points.append((moment - ramp / 2, level))
        points.append((moment + ramp / 2, value))
        level = value
    points.insert(0, (0.0, points[0][1] if points else level))
    return " ".join(f"{moment:.5e} {value * vdd:.4f}" for moment, value in points)


def guard_edges(cycles):
    edges = []
    for index, segment in enumerate(cycles):
        edges.append((START + index * PERIOD - PERIOD / 2, segment.guard))
    return edges


def deck(name, segments, corner, vdd, refdiv_start):
    cycles = cycles_of(segments)
    stop = START + len(cycles) * PERIOD
    cells = spice.cell_netlist(["dll_pd"])
    defined = set(re.findall(r"^\.subckt\s+(\S+)", cells, re.M | re.I))
    bench_cells = [cell for cell in ("INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L",
                                     "INVx4_ASAP7_75t_L", "BUFx2_ASAP7_75t_L")
                   if cell not in defined]
    lines = [spice.header_text(corner), cells, spice.kit_cells(bench_cells)]

    # supplies
    lines += ["vbench vdd 0 {vdd}", "vpd vdd_pd 0 {vdd}",
              "vlow low 0 0.2", "vhigh high 0 {vdd-0.2}"]

    # tap drivers
    for tap in range(6):
        lines.append(f"vs{tap} s{tap} 0 pwl({pwl(tap_edges(cycles, tap), vdd)})")
        lines.append(f"xdrive{tap}a 0 vdd s{tap} d{tap} INVx2_ASAP7_75t_L")
        lines.append(f"xdrive{tap}b 0 vdd d{tap} t{tap} INVx4_ASAP7_75t_L")
    lines.append(f"vsguard sguard 0 pwl({pwl(guard_edges(cycles), vdd, initial=cycles[0].guard)})")
    lines.append("xdriveguard 0 vdd sguard guard_en BUFx2_ASAP7_75t_L")

    # block
    lines.append("xpd vdd_pd 0 t0 t1 t2 t3 t4 t5 guard_en up upb dn dnb late inwin "
                 "tq1 tq2 tq3 tq4 refdiv dll_pd")

    # charge-pump switch gates, 6 fins each
    for net in ("up", "upb", "dn", "dnb"):
        lines.append(f"Nload_{net}_n low {net} 0 0 nmos_lvt l=21n nfin=3")
        lines.append(f"Nload_{net}_p high {net} vdd vdd pmos_lvt l=21n nfin=3")
    for net in OUTPUTS[4:]:
        lines.append(f"xload_{net} 0 vdd {net} {net}_load INVx1_ASAP7_75t_L")

    # divider start state
    # Each stage's slave node is set so that the whole divider ripples on the
    # first t0 edge, which brings a refdiv edge into the first cycle.
    states = [1, 1, 1, 1, refdiv_start]
    for stage, state in enumerate(states, start=1):
        lines.append(f".ic v(xpd.xdiv{stage}.n_m11_g)={state * vdd:.4f}")

    saved = " ".join(f"v({net})" for net in ["t0", "t1", "t2", "t3", "t4", "t5", "guard_en"]
                     + OUTPUTS + PROBES)
    # start from a pseudo-transient
    # Direct, gmin and source stepping fail to find the operating point of the
    # kit flops at some corners, so the start state comes from 300 ps of
    # transient with the supplies on. KLU runs the extracted cells about
    # 1.6 times as fast as the default solver.
    lines += [".option method=trap klu",
              f".tran 1p {stop:.5e} 0 1p",
              ".control",
              "optran 0 0 0 1p 300p 0",
              "run",
              f"wrdata {name}.txt {saved} i(vpd)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", cycles


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


class Waves:
    def __init__(self, table, vdd):
        self.time = table["time"]
        self.table = table
        self.vdd = vdd

    def v(self, net):
        key = f"v({net})"
        if key not in self.table:
            raise KeyError(f"no vector {key}")
        return self.table[key]

    def crossings(self, net, rising, start=-1.0, end=1.0):
        wave = self.v(net)
        half = self.vdd / 2
        above = wave > half
        index = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]
        times = self.time[index] + (half - wave[index]) * (
            self.time[index + 1] - self.time[index]) / (wave[index + 1] - wave[index])
        return times[(times >= start) & (times < end)]

    def level(self, net, moment):
        return int(np.interp(moment, self.time, self.v(net)) > self.vdd / 2)

    def high_time(self, net, start, end):
        grid = np.linspace(start, end, int(round((end - start) / (0.1 * PS))) + 1)
        wave = np.interp(grid, self.time, self.v(net))
        return float(np.mean(wave > self.vdd / 2) * (end - start))

    def extreme(self, net, start, end, kind):
        mask = (self.time >= start) & (self.time <= end)
        return float(kind(self.v(net)[mask]))


def windows(waves, cycles):
    rises = waves.crossings("t0", True)
    if len(rises) < len(cycles):
        raise spice.SimError(f"t0 has {len(rises)} rising edges, expected {len(cycles)}")
    out = []
    for index, segment in enumerate(cycles):
        center = rises[index]
        start, end = center - PERIOD / 2, center + PERIOD / 2
        fives = waves.crossings("t5", True, start, end)
        error = fives[0] - center if len(fives) == 1 else None
        sample = center + 0.45 * PERIOD
        out.append({
            "segment": segment, "center": center, "start": start, "end": end,
            "error": error,
            "up": waves.high_time("up", start, end),
            "dn": waves.high_time("dn", start, end),
            "late": waves.level("late", sample),
            "inwin": waves.level("inwin", sample),
            "tq": "".join(str(waves.level(f"tq{tap}", sample)) for tap in range(1, 5)),
        })
    return out


def last_window(table, name):
    found = [window for window in table if window["segment"].name == name]
    if not found:
        raise spice.SimError(f"no window for {name}")
    return found[-1]


def skew_between(waves, true_net, complement_net, start, end):
    worst = 0.0
    for rising in (True, False):
        for moment in waves.crossings(true_net, rising, start, end):
            other = waves.crossings(complement_net, not rising, moment - 50 * PS, moment + 50 * PS)
            if len(other) != 1:
                raise spice.SimError(f"{complement_net} has no edge opposite {true_net} at {moment:.4e}")
            worst = max(worst, abs(other[0] - moment))
    return worst


def threshold(points, rising=True):
    """Error at which a flag steps from 0 to 1 (or 1 to 0), from sorted points."""
    values = [value for _, value in points]
    target = [0, 1] if rising else [1, 0]
    steps = [index for index in range(1, len(values)) if values[index] != values[index - 1]]
    if len(steps) != 1 or [values[0], values[-1]] != target:
        return None
    index = steps[0]
    return (points[index - 1][0] + points[index][0]) / 2


class Report:
    def __init__(self):
        self.figures = {}
        self.failures = []

    def figure(self, name, value, text=None):
        self.figures[name] = value
        print(f"{name} = {text if text is not None else value}", flush=True)

    def check(self, ok, message):
        if not ok:
            self.failures.append(message)
            spice.log(f"FAIL {message}")


def simulate(corner, vdd, folder, report):
    # build both decks
    cases_text, case_cycles = deck("cases", CASES, corner, vdd, refdiv_start=1)
    sweep_text, sweep_cycles = deck("sweep", SWEEP_CASES, corner, vdd, refdiv_start=0)

    # run them side by side
    spice.log(f"corner {corner}: {len(case_cycles)} + {len(sweep_cycles)} reference cycles")
    started = time.time()

    def run_one(item):
        name, text = item
        begin = time.time()
        spice.run(text, folder, name)
        spice.log(f"{name} finished in {time.time() - begin:.0f} s")

    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(run_one, [("cases", cases_text), ("sweep", sweep_text)]))
    report.figure("sim_s", round(time.time() - started))


def evaluate(vdd, folder, report):
    figure, check = report.figure, report.check
    cases = Waves(load(folder / "cases.txt"), vdd)
    sweep = Waves(load(folder / "sweep.txt"), vdd)
    table = windows(cases, cycles_of(CASES))

    # pulse widths and flags per case
    spice.log("checking cases")
    for name in ("lock", "late3", "long5", "short5", "short30_open", "harmonic_open"):
        window = last_window(table, name)
        delay = window["segment"].delay
        label = name.replace("_open", "")
        figure(f"up_ps_{label}", window["up"] / PS, f"{window['up'] / PS:.1f}")
        figure(f"dn_ps_{label}", window["dn"] / PS, f"{window['dn'] / PS:.1f}")
        error = window["error"]
        check(error is not None, f"{name}: no t5 edge paired with t0")
        if error is not None:
            expected = tap_phase(delay, 5)
            check(abs(error - expected) < 2 * PS,
                  f"{name}: t5 lands {error / PS:.1f} ps from t0, {expected / PS:.1f} intended")
            difference = window["up"] - window["dn"]
            check(abs(difference - error) < PAIR_TOLERANCE * PS,
                  f"{name}: up - dn = {difference / PS:.1f} ps for an error of {error / PS:.1f} ps")
            check(min(window["up"], window["dn"]) > RESET_DELAY_MIN * PS,
                  f"{name}: shorter pulse {min(window['up'], window['dn']) / PS:.1f} ps")

    for name in ("lock", "late3", "long5", "short5", "short30", "harmonic"):
        window = last_window(table, name)
        figure(f"late_{name}", window["late"])
        figure(f"inwin_{name}", window["inwin"])
        figure(f"tq_{name}", window["tq"])
        if name in EXPECTED_LATE:
            check(window["late"] == EXPECTED_LATE[name], f"{name}: late = {window['late']}")
        check(window["inwin"] == EXPECTED_INWIN[name], f"{name}: inwin = {window['inwin']}")
        expected = pattern(window["segment"].delay)
        check(window["tq"] == expected, f"{name}: tq = {window['tq']}, expected {expected}")

    # overlap and path skew with t0 and t5 together
    window = last_window(table, "lock")
    figure("overlap_ps", (window["up"] + window["dn"]) / 2 / PS,
           f"{(window['up'] + window['dn']) / 2 / PS:.1f}")
    start, end = window["start"], window["end"]
    t0_edge = cases.crossings("t0", True, start, end)[0]
    t5_edge = cases.crossings("t5", True, start, end)[0]
    up_edge = cases.crossings("up", True, start, end)[0]
    dn_edge = cases.crossings("dn", True, start, end)[0]
    skew = ((up_edge - t0_edge) - (dn_edge - t5_edge)) / PS
    figure("skew_ps", skew, f"{skew:.2f}")
    check(abs(skew) <= SKEW_LIMIT, f"path skew {skew:.2f} ps")
    flop_skew = ((cases.crossings("xpd.up_qn", False, start, end)[0] - t0_edge)
                 - (cases.crossings("xpd.dn_qn", False, start, end)[0] - t5_edge)) / PS
    figure("flop_skew_ps", flop_skew, f"{flop_skew:.2f}")

    # reset delay element
    both = cases.crossings("xpd.both", True, start, end)
    delayed = cases.crossings("xpd.both_delayed", True, start, end)
    check(len(both) == 1 and len(delayed) == 1, "no reset pulse at lock")
    reset_delay = (delayed[0] - both[0]) / PS
    figure("reset_delay_ps", reset_delay, f"{reset_delay:.1f}")
    check(reset_delay >= RESET_DELAY_MIN, f"reset delay {reset_delay:.1f} ps")

    # true and complement
    lock_start = table[1]["start"]
    lock_end = last_window(table, "late3")["end"]
    up_pair = skew_between(cases, "up", "upb", lock_start, lock_end) / PS
    dn_pair = skew_between(cases, "dn", "dnb", lock_start, lock_end) / PS
    figure("up_upb_skew_ps", up_pair, f"{up_pair:.2f}")
    figure("dn_dnb_skew_ps", dn_pair, f"{dn_pair:.2f}")
    check(max(up_pair, dn_pair) < 3.0, "true and complement outputs more than 3 ps apart")

    # clear on the falling edge of t0
    window = last_window(table, "missing")
    check(window["error"] is None, "missing case still has a t5 edge")
    t0_fall = cases.crossings("t0", False, window["center"], window["end"] + PERIOD / 2)[0]
    up_fall = cases.crossings("up", False, window["center"], window["end"] + PERIOD / 2)
    check(len(up_fall) > 0, "up never falls without t5")
    if len(up_fall):
        clear = (up_fall[0] - t0_fall) / PS
        figure("clear_ps", clear, f"{clear:.1f}")
        check(0 < clear < PERIOD / 4 / PS, f"up cleared {clear:.1f} ps after t0 falls")
    check(cases.extreme("dn", window["start"], window["end"], np.max) < vdd / 2,
          "dn asserted without t5")

    # guard forcing
    spice.log("checking guard")
    for name, forced, idle in (("short30", "dn", "up"), ("harmonic", "up", "dn")):
        window = last_window(table, name)
        start, end = window["start"], window["end"]
        high = cases.extreme(forced, start, end, np.min) / vdd
        low = cases.extreme(idle, start, end, np.max) / vdd
        figure(f"guard_{name}_{forced}_min", high, f"{high:.3f}")
        figure(f"guard_{name}_{idle}_max", low, f"{low:.3f}")
        check(high > 0.9 and low < 0.1, f"{name}: guard does not hold {forced}")
        high_b = cases.extreme(forced + "b", start, end, np.max) / vdd
        check(high_b < 0.1, f"{name}: {forced}b not held low")
        window = last_window(table, name + "_open")
        check(window["up"] < 0.5 * PERIOD and window["dn"] < 0.5 * PERIOD,
              f"{name}: outputs still forced with guard_en low")

    # reference divider
    rise = cases.crossings("refdiv", True)
    fall = cases.crossings("refdiv", False)
    high_time = fall[0] - rise[0] if len(rise) and len(fall) and fall[0] > rise[0] else None
    rise = sweep.crossings("refdiv", True)
    fall = sweep.crossings("refdiv", False)
    low_time = rise[0] - fall[0] if len(rise) and len(fall) and rise[0] > fall[0] else None
    check(high_time is not None and low_time is not None, "refdiv edges missing")
    if high_time is not None and low_time is not None:
        periods = (high_time + low_time) / PERIOD
        duty = high_time / (high_time + low_time) * 100
        figure("refdiv_periods", periods, f"{periods:.3f}")
        figure("refdiv_duty_pct", duty, f"{duty:.2f}")
        check(abs(periods - 32) < 0.01, f"refdiv period {periods:.3f} T")
        check(abs(duty - 50) < 1, f"refdiv duty {duty:.2f} %")

    # supply power in lock
    first = table[1]["center"]
    last = last_window(table, "lock")["center"]
    mask = (cases.time >= first) & (cases.time <= last)
    current = -np.trapezoid(cases.table["i(vpd)"][mask], cases.time[mask]) / (last - first)
    power = current * vdd * 1e6
    figure("power_uw", power, f"{power:.1f}")
    check(0 < power < POWER_LIMIT, f"power {power:.1f} uW")

    # thresholds and gain over the sweep
    spice.log("checking sweep")
    points = windows(sweep, cycles_of(SWEEP_CASES))[1:]
    check(all(point["error"] is not None for point in points), "sweep lost a t5 edge")
    points = [point for point in points if point["error"] is not None]
    errors = np.array([point["error"] for point in points]) / PS
    late_points = sorted(zip(errors, [point["late"] for point in points]))
    inwin_points = sorted(zip(errors, [point["inwin"] for point in points]))
    middle = len(inwin_points) // 2
    late_threshold = threshold(late_points)
    lower = threshold(inwin_points[:middle + 1])
    upper = threshold(inwin_points[middle:], rising=False)
    check(late_threshold is not None, "late does not switch once over the sweep")
    check(lower is not None and upper is not None, "inwin does not open and close over the sweep")
    if late_threshold is not None:
        figure("late_threshold_ps", late_threshold, f"{late_threshold:.1f}")
        check(-3 < late_threshold < 3, f"late threshold {late_threshold:.1f} ps")
    if lower is not None and upper is not None:
        figure("inwin_low_ps", lower, f"{lower:.1f}")
        figure("inwin_high_ps", upper, f"{upper:.1f}")
        check(-16 < lower < -4 and 4 < upper < 16, f"window {lower:.1f} to {upper:.1f} ps")
    balance = np.array([(point["up"] - point["dn"]) / PS for point in points])
    gain, offset = np.polyfit(errors, balance, 1)
    figure("pd_gain", gain, f"{gain:.3f}")
    figure("pd_offset_ps", -offset / gain, f"{-offset / gain:.2f}")
    check(abs(gain - 1) < 0.1, f"phase detector gain {gain:.3f}")
    check(abs(offset / gain) <= SKEW_LIMIT, f"phase detector offset {-offset / gain:.2f} ps")



def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else spice.corner_name()
    os.environ["CORNER"] = corner
    vdd = spice.corner_vdd(corner)
    folder = spice.work_dir("pd")
    report = Report()
    simulate(corner, vdd, folder, report)
    evaluate(vdd, folder, report)
    if report.failures:
        spice.log(f"{len(report.failures)} checks failed")
        for message in report.failures:
            print(f"FAIL {message}", file=sys.stderr)
        return 1
    spice.log("all checks passed")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, KeyError, IndexError, ValueError, OSError) as error:
        spice.log(f"FAIL {error}")
        sys.exit(1)
