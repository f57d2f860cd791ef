#!/usr/bin/env python3
"""Charge pump testbench"""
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
from benches.lib import decks, mismatch, seeds, spice, waves  # noqa: E402
from benches.lib.swing import settled_swing  # noqa: E402

PERIOD = 1.25e-9
PULSE = 100e-12
EDGE = 20e-12
START = 0.3e-9
SETTLE_CYCLES = 6
CYCLES = 12
ICP_NOMINAL = 20e-6
ICP_CHECKS = (5e-6, 60e-6)
# The pump current follows the starve current, so 5 uA occurs only low in the
# window and 60 uA only high in it. The other pairings are printed, not judged.
JUDGED = {(ICP_NOMINAL, "lo"), (ICP_NOMINAL, "mid"), (ICP_NOMINAL, "hi"),
          (5e-6, "lo"), (60e-6, "hi")}
MISMATCH_LIMIT = 1.5
OFF_SHARE = 0.01
SETTLE_SHARE = 0.2
POWER_LIMIT_UW = 100.0
SEEDS = range(1, 21)
# same stack as the bias block's pump diode
DIODE_STACK = 2
DIODE_FINS = 8
NUMBER = r"([-+0-9.eE]+)"

# idle pump after a kick
KICK = 5e-3
KICK_AT = 1e-9
KICK_EDGE = 20e-12
SETTLE_AFTER = 80e-9
RECORD = 20e-9
SWING_LIMIT = 0.5e-3
STABILITY_NODES = ("rep", "dump")
# The idle deck has no switch edges. A 50 ps step gives 80 points a period of
# 250 MHz ringing, and it read seed 9 at tt within 0.2 % of a 10 ps step.
STABILITY_STEP = 50e-12

# amplifier loops opened for an .ac, as (instance, input pin, node)
BREAKS = {"servo": ("Xrep", 4, "rep"), "follower": ("Xbuf", 3, "dump")}
MARGIN_POINTS = 40
MARGIN_FROM = 1e4
MARGIN_TO = 1e11


class BenchError(RuntimeError):
    pass


USAGE = "usage: cp.py [corner] [--icp UA] [--stability | --margins SEED ...]"


def take_current(arguments):
    """The --icp option in uA and the other arguments.

    The bias block's pump code scales Icp, so a run at one code's current
    takes that current in place of the nominal 20 uA.
    """
    words = list(arguments)
    if "--icp" not in words:
        return None, words
    index = words.index("--icp")
    try:
        icp = float(words[index + 1]) * 1e-6
    except (IndexError, ValueError):
        raise BenchError(f"--icp needs a current in uA: {USAGE}") from None
    if not 1e-6 <= icp <= 100e-6:
        raise BenchError(f"--icp {icp * 1e6:g} uA lies outside 1 to 100 uA")
    return icp, words[:index] + words[index + 2:]


def read_arguments(arguments):
    """Corner, mode and seeds from the command line."""
    words = list(arguments)
    mode = "all"
    margin_seeds = []
    if "--stability" in words:
        words.remove("--stability")
        mode = "stability"
    if "--margins" in words:
        if mode != "all":
            raise BenchError(USAGE)
        index = words.index("--margins")
        mode = "margins"
        try:
            margin_seeds = [int(word) for word in words[index + 1:]]
        except ValueError:
            raise BenchError(f"seeds must be whole numbers: {USAGE}") from None
        words = words[:index]
    if len(words) > 1 or any(word.startswith("-") for word in words):
        raise BenchError(USAGE)
    return words, mode, margin_seeds


def choose_corner(arguments):
    if len(arguments) > 1:
        raise BenchError(USAGE)
    if arguments and not os.environ.get("SIGNOFF_CORNER"):
        os.environ["CORNER"] = arguments[0]
    name = spice.corner_name()
    if not os.environ.get("SIGNOFF_HEADER") and name not in spice.corners():
        raise BenchError(f"unknown corner {name}")
    return name


def parse(text, names):
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*{NUMBER}(?:\s|$)", text, re.M | re.I)
        if not match:
            raise BenchError(f"no value for {name} in the ngspice output")
        values[name] = float(match.group(1))
    return values


# pump inputs held idle
IDLE_INPUTS = "Vup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}"


def tag(label, icp):
    return label if icp == ICP_NOMINAL else f"{label}_icp{icp * 1e6:.0f}"


def common(header, cells, icp, enable, vdd):
    # Start the steering latches in their idle state, because gmin stepping
    # can pass through a singular matrix on them
    idle = decks.pump_idle("x1", vdd)
    nodes = ["vbcp"] + [f"diode{index}" for index in range(1, DIODE_STACK)] + ["0"]
    diode = "\n".join(f"Ndiode{index} {nodes[index]} vbcp {nodes[index + 1]} 0 nmos_lvt l=21n "
                      f"nfin={DIODE_FINS}" for index in range(DIODE_STACK))
    trims = "\n".join(f"V{node} {node} 0 {'{vdd}' if high else 0}"
                      for node, high in decks.trim_levels().items())
    # The 1 GOhm node shunts keep the off trim legs' inner nodes defined; without
    # them one ff_cold seed's operating point ends in NaN
    return f"""{header}{cells}
{decks.OPTIONS}
.nodeset {idle}
Vcell vdd 0 {{vdd}}
Vaux vaux 0 {{vdd}}
Ven en 0 {'{vdd}' if enable else 0}
{trims}

* bias block stand-in
Ibias vaux vbcp {icp}
{diode}

X1 vdd 0 up upb dn dnb en vbcp vctrl {decks.TRIM_PORTS} dll_cp
"""


def dc_deck(header, cells, icp, points, vdd):
    lines = [f"* dll_cp dc at {icp * 1e6:g} uA",
             common(header, cells, icp, True, vdd),
             IDLE_INPUTS,
             f"Vhold vctrl 0 {points['lo']}",
             ".control"]

    # Sweep vctrl with the source alone, then the sink alone. Every point
    # starts from its neighbour, because a cold operating point at 5 uA can
    # pass through a singular matrix that the run function rejects.
    step = (points["hi"] - points["lo"]) / 80
    for state, (up, dn) in {"source": (1, 0), "sink": (0, 1)}.items():
        lines += [f"alter Vup dc={vdd * up}", f"alter Vupb dc={vdd * (1 - up)}",
                  f"alter Vdn dc={vdd * dn}", f"alter Vdnb dc={vdd * (1 - dn)}",
                  f"dc Vhold {points['lo']} {points['hi'] + step} {step}"]
        for label, value in points.items():
            lines.append(f"meas dc {state}_{label} find i(Vhold) at={value}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def drivers(skewed):
    if skewed:
        # Put each complement one inverter ahead of its true signal
        return """* drivers, complements one stage early
Xupb vaux 0 high_drive upb bench_inv2
Xup vaux 0 upb up bench_inv2
Xdnb vaux 0 high_drive dnb bench_inv2
Xdn vaux 0 dnb dn bench_inv2
"""
    return """* drivers, one stage on every pin
Xup vaux 0 low_drive up bench_inv2
Xupb vaux 0 high_drive upb bench_inv2
Xdn vaux 0 low_drive dn bench_inv2
Xdnb vaux 0 high_drive dnb bench_inv2
"""


def tran_deck(header, cells, icp, vctrl, vdd, enable=True, skewed=False):
    first = SETTLE_CYCLES * PERIOD
    middle = (SETTLE_CYCLES + CYCLES) / 2 * PERIOD
    last = CYCLES * PERIOD
    edge = SETTLE_CYCLES + 1

    # Shorten the flat top by one edge so that the ideal pulse is PULSE wide
    # at half supply
    width = PULSE - EDGE
    timing = f"{START} {EDGE} {EDGE} {width} {PERIOD}"
    return f"""* dll_cp pulsed at 800 MHz, {icp * 1e6:g} uA
{common(header, cells + decks.DRIVERS, icp, enable, vdd)}
Vhold vctrl 0 {vctrl}
Vhigh high_drive 0 pulse(0 {{vdd}} {timing})
Vlow low_drive 0 pulse({{vdd}} 0 {timing})
{drivers(skewed)}
* Tighten the charge tolerance because the residual is a few aC per cycle
.option method=trap chgtol=1e-18
.tran 1p {last} 0 1p

.meas tran charge_early integ i(Vhold) from={first} to={middle}
.meas tran charge_late integ i(Vhold) from={middle} to={last}
.meas tran supply avg i(Vcell) from={first} to={last}
.meas tran up_width trig v(up) val={{vdd/2}} rise={edge} targ v(up) val={{vdd/2}} fall={edge}
.meas tran dn_width trig v(dn) val={{vdd/2}} rise={edge} targ v(dn) val={{vdd/2}} fall={edge}
.meas tran up_skew trig v(upb) val={{vdd/2}} fall={edge} targ v(up) val={{vdd/2}} rise={edge}
.meas tran dn_skew trig v(dnb) val={{vdd/2}} fall={edge} targ v(dn) val={{vdd/2}} rise={edge}
.end
"""


def run_dc(folder, header, cells, icp, points, vdd):
    name = f"dc_{tag('all', icp)}"
    spice.log(f"dc sweep at {icp * 1e6:g} uA")
    # The trim legs' 1-fin stacks can meet a singular matrix that gmin stepping goes past
    text = spice.run(dc_deck(header, cells, icp, points, vdd), folder, name, stepped=True)
    keys = [f"{state}_{label}" for state in ("source", "sink") for label in points]
    values = parse(text, keys)
    result = {}
    for label in points:
        up = values[f"source_{label}"]
        down = -values[f"sink_{label}"]
        if up <= 0 or down <= 0:
            raise BenchError(f"{name}: no pump current at {label} (up {up}, dn {down})")
        result[label] = (up, down)
    return result


def run_tran(folder, header, cells, icp, label, vctrl, vdd, enable=True, skewed=False):
    name = f"tran_{tag(label, icp)}" + ("" if enable else "_off") + ("_skewed" if skewed else "")
    spice.log(f"transient {name} at vctrl {vctrl:.3f} V")
    text = spice.run(tran_deck(header, cells, icp, vctrl, vdd, enable, skewed), folder, name,
                     stepped=True)
    values = parse(text, ["charge_early", "charge_late", "supply", "up_width", "dn_width",
                          "up_skew", "dn_skew"])
    half = (CYCLES - SETTLE_CYCLES) / 2
    values["charge"] = (values["charge_early"] + values["charge_late"]) / (2 * half)
    values["drift"] = (values["charge_late"] - values["charge_early"]) / half
    return values


def mismatch_deck(header, cells, seed, vctrl, vdd):
    varied, _ = mismatch.vary(cells, {"cp_mm": "dll_cp"}, seed)
    body = common(header, cells + varied, ICP_NOMINAL, True, vdd).replace(" dll_cp\n", " cp_mm\n")
    return f"""* dll_cp mismatch seed {seed}
{body}
{IDLE_INPUTS}
Vhold vctrl 0 {vctrl}
.control
alter Ven dc=0
op
let follower = v(x1.dump) - v(vctrl)
print follower
alter Ven dc={vdd}
alter Vup dc={vdd}
alter Vupb dc=0
op
let source = i(Vhold)
let servo = v(x1.rep) - v(vctrl)
print source servo
alter Vup dc=0
alter Vupb dc={vdd}
alter Vdn dc={vdd}
alter Vdnb dc=0
op
let sink = i(Vhold)
print sink
.endc
.end
"""


def stability_deck(header, cells, seed, vctrl, vdd, probe):
    if seed is None:
        body = common(header, cells, ICP_NOMINAL, True, vdd)
        title = "nominal devices"
    else:
        varied, _ = mismatch.vary(cells, {"cp_mm": "dll_cp"}, seed)
        body = common(header, cells + varied, ICP_NOMINAL, True, vdd).replace(" dll_cp\n",
                                                                               " cp_mm\n")
        title = f"mismatch seed {seed}"
    start = vctrl + KICK
    stop = KICK_AT + SETTLE_AFTER + RECORD
    return f"""* dll_cp idle after a kick, {title}
{body}
{IDLE_INPUTS}
Vhold vctrl 0 pwl(0 {start} {KICK_AT:.4e} {start} {KICK_AT + KICK_EDGE:.4e} {vctrl})
.control
tran {STABILITY_STEP * 1e12:g}p {stop:.4e} 0 {STABILITY_STEP * 1e12:g}p
wrdata {probe} v(x1.rep) v(x1.dump) v(x1.vbp)
.endc
.end
"""


def worst_swing(swings):
    """Seed and node of the largest swing in {seed: {node: swing}}."""
    if not swings:
        raise ValueError("no swings to judge")
    worst = None
    for seed, nodes in swings.items():
        if not nodes:
            raise ValueError(f"seed {seed} has no swing")
        for node, value in nodes.items():
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"seed {seed}: swing {value} on {node} is not a peak-to-peak")
            if worst is None or value > worst[2]:
                worst = (seed, node, value)
    return worst


def run_stability(folder, header, cells, seed, vctrl, vdd):
    name = "stability_nominal" if seed is None else f"stability_seed{seed}"
    probe = f"{name}.dat"
    spice.run(stability_deck(header, cells, seed, vctrl, vdd, probe), folder, name, stepped=True)
    return read_swing(folder / probe)


def read_swing(path):
    """Swings on rep and dump in one idle record written by stability_deck."""
    loaded = waves.load(path)
    record = {"time": loaded["time"]}
    for node in STABILITY_NODES:
        vector = f"v(x1.{node})"
        if vector not in loaded:
            raise ValueError(f"{path}: no vector {vector}")
        record[node] = loaded[vector]
    return settled_swing(record, STABILITY_NODES, KICK_AT + SETTLE_AFTER, RECORD)


def break_loop(text, subcircuit, loop):
    """Open one amplifier loop of the pump for an .ac of its return ratio.

    The amplifier's input is fed from its own node through 1 GH, which keeps
    the loop closed at DC, and the test source reaches the input through 1 F.
    """
    instance, pin, node = BREAKS[loop]
    lines = text.splitlines()
    inside = False
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subcircuit.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0] == instance:
            found.append(index)
    if len(found) != 1:
        raise BenchError(f"{subcircuit}: {len(found)} instances {instance}, expected one")
    words = lines[found[0]].split()
    if len(words) <= pin or words[pin] != node:
        raise BenchError(f"{subcircuit}: {instance} does not take {node} at pin {pin}")
    words[pin] = f"{node}_open"
    lines[found[0]] = "\n".join([" ".join(words),
                                 f"Lopen {node} {node}_open 1e9",
                                 f"Copen {node}_open test 1",
                                 "Vtest test vss dc 0 ac 1"])
    return "\n".join(lines) + "\n"


def margin_deck(header, cells, seed, vctrl, vdd, loop, probe):
    if seed is None:
        body = common(header, break_loop(cells, "dll_cp", loop), ICP_NOMINAL, True, vdd)
        title = "nominal devices"
    else:
        varied, _ = mismatch.vary(cells, {"cp_mm": "dll_cp"}, seed)
        body = common(header, cells + break_loop(varied, "cp_mm", loop), ICP_NOMINAL, True,
                      vdd).replace(" dll_cp\n", " cp_mm\n")
        title = f"mismatch seed {seed}"
    node = BREAKS[loop][2]
    return f"""* dll_cp {loop} loop opened, {title}
{body}
{IDLE_INPUTS}
Vhold vctrl 0 {vctrl}
.control
ac dec {MARGIN_POINTS} {MARGIN_FROM:g} {MARGIN_TO:g}
let ratio = -v(x1.{node})/v(x1.{node}_open)
wrdata {probe} real(ratio) imag(ratio)
.endc
.end
"""


def loop_margin(frequency, ratio):
    """Gain at the lowest frequency (dB), unity-gain frequency (MHz) and phase margin
    (degrees) of a return ratio.

    The phase is unwrapped from its value at the lowest frequency, so a loop
    that has turned positive at low frequency shows a margin above 180.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != ratio.shape:
        raise ValueError("frequency and ratio must be series of the same length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(ratio))):
        raise ValueError("frequency or ratio is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increasing")
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if magnitude[0] < 1 or falls.size == 0:
        raise ValueError("the loop gain never falls through one")
    index = falls[0]
    low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
    share = low / (low - high)
    unity = math.exp(math.log(frequency[index])
                     + share * (math.log(frequency[index + 1]) - math.log(frequency[index])))
    crossing = phase[index] + share * (phase[index + 1] - phase[index])
    return {"gain_db": 20 * math.log10(magnitude[0]), "unity_mhz": unity / 1e6,
            "pm_deg": 180 + float(crossing)}


def read_margin(path):
    """Margins of the return ratio in one record written by margin_deck."""
    record = waves.load(path)
    for vector in ("real(ratio)", "imag(ratio)"):
        if vector not in record:
            raise ValueError(f"{path}: no vector {vector}")
    return loop_margin(record["time"], record["real(ratio)"] + 1j * record["imag(ratio)"])


def run_margin(folder, header, cells, seed, vctrl, vdd, loop):
    label = "nominal" if seed is None else f"seed{seed}"
    name = f"margin_{loop}_{label}"
    probe = f"{name}.dat"
    spice.run(margin_deck(header, cells, seed, vctrl, vdd, loop, probe), folder, name, stepped=True)
    margins = read_margin(folder / probe)
    spice.log(f"{label}: {loop} loop {margins['gain_db']:.1f} dB, unity at "
              f"{margins['unity_mhz']:.1f} MHz, margin {margins['pm_deg']:.1f} degrees")
    return margins


def run_mismatch(folder, header, cells, seed, vctrl, vdd):
    deck = mismatch_deck(header, cells, seed, vctrl, vdd)
    try:
        text = spice.run(deck, folder, f"seed{seed}", stepped=True)
    except spice.SimError as error:
        # Some seeds meet a singular matrix under gmin stepping
        spice.log(f"seed {seed}: gmin stepping failed, trying source stepping ({error})")
        deck = deck.replace(".control\n", f"{decks.OP_SOURCE_STEPPING}\n.control\n", 1)
        text = spice.run(deck, folder, f"seed{seed}_source", stepped=True)
    values = parse(text, ["follower", "source", "servo", "sink"])
    up, down = values["source"], -values["sink"]
    return 200 * (up - down) / (up + down), values["servo"], values["follower"]


def check_stability(folder, header, cells, vctrl, vdd, workers, figures, failures):
    spice.log(f"idle pump after a {KICK * 1e3:g} mV kick, nominal and seeds "
              f"{SEEDS.start} to {SEEDS.stop - 1}")
    cases = [None, *SEEDS]

    def task(seed):
        swings = run_stability(folder, header, cells, seed, vctrl, vdd)
        label = "nominal" if seed is None else f"seed {seed}"
        spice.log(f"{label}: {swings['rep'] * 1e3:.4f} mV on rep, "
                  f"{swings['dump'] * 1e3:.4f} mV on dump")
        return swings

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(cases, pool.map(task, cases)))
    for seed, swings in results.items():
        label = "nominal" if seed is None else f"seed{seed}"
        for node, value in swings.items():
            figures[f"swing_mv_{node}_{label}"] = value * 1e3
    seed, node, value = worst_swing(results)
    figures["swing_mv_worst"] = value * 1e3
    figures["swing_worst_seed"] = 0 if seed is None else seed
    spice.log(f"worst swing {value * 1e3:.4f} mV on {node}, "
              f"{'nominal' if seed is None else f'seed {seed}'}")
    for seed, swings in results.items():
        for node, value in swings.items():
            if value > SWING_LIMIT:
                label = "nominal" if seed is None else f"seed {seed}"
                failures.append(f"{label}: swing on {node} = {value * 1e3:.4g} mV "
                                f"beyond {SWING_LIMIT * 1e3:g} mV")


def main(arguments):
    global ICP_NOMINAL, JUDGED
    start = time.time()
    icp, arguments = take_current(arguments)
    if icp is not None:
        JUDGED = {(icp if current == ICP_NOMINAL else current, label)
                  for current, label in JUDGED}
        ICP_NOMINAL = icp
    words, mode, margin_seeds = read_arguments(arguments)
    corner = choose_corner(words)
    workers = seeds.worker_count()
    vdd = spice.corner_vdd(corner)
    header = spice.header_text(corner)
    cells = spice.cell_netlist(["dll_cp"])
    folder = spice.work_dir("cp")
    points = {"lo": 0.15, "mid": 0.35, "hi": round(vdd - 0.15, 4)}
    currents_all = tuple(dict.fromkeys((ICP_NOMINAL, *ICP_CHECKS)))
    spice.log(f"corner {corner}, vdd {vdd} V, Icp {ICP_NOMINAL * 1e6:g} uA, {workers} workers, "
              f"runs in {folder}")

    figures = {}
    failures = []

    def judge(name, value, limit):
        if abs(value) > limit:
            failures.append(f"{name} = {value:.4g} beyond {limit:.4g}")

    # Read both loops broken, for a diagnosis only
    if mode == "margins":
        for seed in [None, *margin_seeds]:
            label = "nominal" if seed is None else f"seed{seed}"
            for loop in BREAKS:
                margins = run_margin(folder, header, cells, seed, points["mid"], vdd, loop)
                for key, value in margins.items():
                    figures[f"{loop}_{key}_{label}"] = value
        return report(figures, failures, start)

    # Check that the idle pump settles after a kick on every seed
    check_stability(folder, header, cells, points["mid"], vdd, workers, figures, failures)
    if mode == "stability":
        return report(figures, failures, start)

    # Measure DC up and down currents at every held vctrl
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {icp: pool.submit(run_dc, folder, header, cells, icp, points, vdd)
                for icp in currents_all}
        currents = {icp: job.result() for icp, job in jobs.items()}
    for icp, table in currents.items():
        for label, (up, down) in table.items():
            name = tag(label, icp)
            figures[f"up_ua_{name}"] = up * 1e6
            figures[f"dn_ua_{name}"] = down * 1e6
            figures[f"mismatch_pct_{name}"] = 200 * (up - down) / (up + down)
            judge(f"mismatch_pct_{name}", figures[f"mismatch_pct_{name}"], MISMATCH_LIMIT)

    # Pulse both sides at every point, then with skewed complements and with en low
    cases = [(icp, label) for icp in currents_all for label in points]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {case: pool.submit(run_tran, folder, header, cells, case[0], case[1],
                                  points[case[1]], vdd)
                for case in cases}
        jobs["skewed"] = pool.submit(run_tran, folder, header, cells, ICP_NOMINAL,
                                     "mid", points["mid"], vdd, True, True)
        jobs["off"] = pool.submit(run_tran, folder, header, cells, ICP_NOMINAL,
                                  "mid", points["mid"], vdd, False)
        pulsed = {key: job.result() for key, job in jobs.items()}

    overlaps = []
    for icp, label in cases:
        values = pulsed[(icp, label)]
        up, down = currents[icp][label]
        name = tag(label, icp)
        overlap = 0.5 * (values["up_width"] + values["dn_width"])
        overlaps.append(overlap)
        pump = 0.5 * (up + down)
        figures[f"residual_ps_{name}"] = values["charge"] / pump * 1e12
        limit = MISMATCH_LIMIT / 100 * overlap * 1e12
        if (icp, label) in JUDGED:
            judge(f"residual_ps_{name}", figures[f"residual_ps_{name}"], limit)
        judge(f"drift_ps_{name}", values["drift"] / pump * 1e12, SETTLE_SHARE * limit)
    figures["overlap_ps"] = 1e12 * sum(overlaps) / len(overlaps)
    nominal = pulsed[(ICP_NOMINAL, "mid")]
    figures["up_skew_ps"] = nominal["up_skew"] * 1e12
    figures["dn_skew_ps"] = nominal["dn_skew"] * 1e12

    # Judge the skewed drive like the nominal one
    skewed = pulsed["skewed"]
    pump = 0.5 * sum(currents[ICP_NOMINAL]["mid"])
    figures["skewed_up_skew_ps"] = skewed["up_skew"] * 1e12
    figures["skewed_dn_skew_ps"] = skewed["dn_skew"] * 1e12
    figures["residual_ps_skewed"] = skewed["charge"] / pump * 1e12
    judge("residual_ps_skewed", figures["residual_ps_skewed"],
          MISMATCH_LIMIT / 100 * figures["overlap_ps"])

    # Read power at 20 uA and 0.35 V from the cell supply alone
    power = -nominal["supply"] * vdd * 1e6
    figures["power_uw"] = power
    if corner == "tt":
        judge("power_uw", power, POWER_LIMIT_UW)

    # Check that a disabled pump moves no charge
    figures["off_charge_fc"] = pulsed["off"]["charge"] * 1e15
    judge("off_charge_fc", figures["off_charge_fc"], OFF_SHARE * ICP_NOMINAL * PULSE * 1e15)

    # Estimate random offsets at 0.35 V, DC only
    spice.log(f"mismatch, seeds {SEEDS.start} to {SEEDS.stop - 1}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        spread = list(pool.map(lambda seed: run_mismatch(folder, header, cells, seed,
                                                         points["mid"], vdd), SEEDS))
    spread = np.array(spread)
    figures["mismatch_sigma_pct"] = float(np.std(spread[:, 0], ddof=1))
    figures["servo_offset_sigma_mv"] = 1e3 * float(np.std(spread[:, 1], ddof=1))
    figures["follower_offset_sigma_mv"] = 1e3 * float(np.std(spread[:, 2], ddof=1))

    return report(figures, failures, start)


def report(figures, failures, start):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["wall_s"] = time.time() - start

    for name, value in figures.items():
        waves.figure(name, value)
    for failure in failures:
        spice.log(f"FAIL {failure}")
    spice.log("pass" if not failures else f"{len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, spice.SimError, mismatch.MismatchError, OSError, KeyError,
            ValueError) as error:
        spice.log(f"FAIL {error}")
        sys.exit(2)
