"""Kick and device-noise runs of the random jitter estimate"""
import json
import math
import os
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches.lib import decks, spice, waves
from model.noise import TAPS, WAVES, NoiseError, fit_spectrum, random_jitter

# Runs of the line at the lock point, in reference cycles
# The wave launched in the third cycle is the first whose t5 - t0 repeats
# within 0.01 ps, so kicks start there and the run without kicks is one
# steady cycle repeated
SETTLE_CYCLES = 3
KICK_CYCLES = 10
GAIN_CYCLES = 2
CHECK_CYCLES = 2
KICK_WIDTH = 4e-12
# Maximum step of the kick runs. At 4 ps the step noise of one output-edge
# shift was 0.40 ps at tt and made up most of the estimate. At tt 1 ps and
# 0.5 ps gave the same repeat error (0.03 ps) and rj_ps within 0.5 %.
KICK_STEP = {"tt": 1e-12, "ss_hot": 1e-12, "ff_cold": 1e-12}
# The repeat error of one shift must stay within this share of the smallest
# shift that the kicks resolve
REPEAT_SHARE = 0.1
WORKERS = int(os.environ.get("IRIEDGE_WORKERS", "2"))
# Kick window about the node's 50 % crossing, in 10-90 % transition times.
# A starved node still takes a third of the peak shift one transition time
# before its crossing, because its input ramps as slowly.
WINDOW = (-1.6, 1.0)
# Output-edge kicks span at least this transition time. The tap outputs and
# the buffer's inverters switch in 6 to 20 ps, and at the former 40 ps, set
# for the slow amplifier of the first buffer, a wave's 4 or 5 kicks stood
# 26 ps apart and all missed their crossing.
LEAST_OUTPUT_SPAN = 20e-12
# The model's lock point leaves this deck's line 1.9 % long at tt. A line
# within 5 % of the period moves the sensitivities by about as much, so the
# estimate runs there rather than spend another run on the lock point.
LINE_TOLERANCE = 0.05
VCTRL_KICK = 1e-3
MATCH_LIMIT = 20e-12
LINEARITY_LIMIT = 0.1

# Kicked stages are two apart, so a kick's effect on the next stage is
# read at that stage's output and never mixed with another kick
STAGES = (1, 3)
STAGE_NODES = ("mid", "out")
# The buffer's coupled inputs gp and gn are not kicked. Their charge stays on
# the coupling capacitors for nanoseconds and would move every later output
# edge, so it can't be read as the shift of one edge. zn drives only the dummy.
OUTPUT_NODES = ("tap_a", "tap_out", "tap_outb", "outp", "outn", "xp", "xn", "yp", "yn", "zp",
                "clk_out")
BUFFER_NODES = ("xp", "xn", "yp", "yn", "zp")

# Charges that move a node's own 50 % crossing by about 1 ps at ss_hot, the
# geometric mean of its rising and falling edges, read by kicking each node
# once at its crossing. The line's nodes carry six times their former
# capacitance and current, and the buffer's inverters are small, so the
# charges span 0.01 to 0.5 fC. The tap outputs take twice their former charge
# because the detector's 12-fin receivers load them about four times as much.
CHARGE = {"mid": 0.4e-15, "out": 0.4e-15, "tap_a": 0.45e-15, "tap_out": 0.4e-15,
          "tap_outb": 0.5e-15, "outp": 0.12e-15, "outn": 0.12e-15, "xp": 0.015e-15,
          "xn": 0.03e-15, "yp": 0.03e-15, "yn": 0.01e-15, "zp": 0.03e-15, "clk_out": 0.1e-15}

# DC points along an edge, as shares of the supply on the held node
HOLD_SHARES = (0.2, 0.4, 0.6, 0.8)
COMB_SHARES = (0.0, 0.25, 0.5, 0.75, 1.0)
SPECTRUM = "dec 3 1e3 1e10"



def read_spectrum(path):
    """Frequency and density of an ngspice wrdata file of onoise_spectrum."""
    try:
        data = waves.load(path)
    except ValueError as error:
        raise NoiseError(f"noise output: {error}") from None
    if "onoise_spectrum" not in data:
        raise NoiseError(f"{path}: no onoise_spectrum column")
    f = data["time"]
    density = data["onoise_spectrum"]
    if f.size < 3 or f[0] <= 0:
        raise NoiseError(f"{path}: the frequencies must be positive, with three or more points")
    if np.any(density <= 0):
        raise NoiseError(f"{path}: a noise density is zero or negative")
    return f, density ** 2


# kicks

def edge_shift(reference, shifted, edge, limit=MATCH_LIMIT):
    """Time by which the edge at time edge moved, from two crossing lists of one node."""
    reference = np.asarray(reference, dtype=float)
    shifted = np.asarray(shifted, dtype=float)
    if reference.size == 0 or shifted.size == 0:
        raise NoiseError("no edge to compare")
    base = reference[np.argmin(np.abs(reference - edge))]
    moved = shifted[np.argmin(np.abs(shifted - base))]
    if abs(moved - base) > limit:
        raise NoiseError(f"the edge at {base * 1e9:.4f} ns has no partner within "
                         f"{limit * 1e12:.0f} ps")
    return float(moved - base)


# line deck

def node_name(kind, index):
    """Netlist name of a kicked node in the line deck."""
    names = {"mid": f"xline.xs{index}.mid", "out": f"xline.n{index}",
             "tap_a": f"xline.xt{index}.a", "tap_out": f"t{index}", "tap_outb": f"t{index}b",
             "outp": "outp", "outn": "outn", "clk_out": "clk_out", "vctrl": "vctrl",
             **{kind: f"xobuf.{kind}" for kind in BUFFER_NODES}}
    return names[kind]


def probes():
    nodes = [f"xline.n{k}" for k in range(6)] + [f"t{k}" for k in range(6)]
    nodes += [f"t{k}b" for k in TAPS] + [f"xline.xs{s}.mid" for s in STAGES]
    nodes += [f"xline.xt{k}.a" for k in TAPS]
    nodes += ["outp", "outn", *(f"xobuf.{kind}" for kind in ("gp", "gn", *BUFFER_NODES, "zn")),
              "clk_out", "vbn", "vbp", "vctrl"]
    return nodes


def kick_sources(kicks, scale):
    by_node = {}
    for kick in kicks:
        by_node.setdefault(kick["node"], []).append(kick)
    lines = []
    for index, (node, group) in enumerate(sorted(by_node.items())):
        points = ["0 0"]
        for kick in sorted(group, key=lambda item: item["time"]):
            peak = 2 * kick["charge"] * scale / KICK_WIDTH
            start = kick["time"] - KICK_WIDTH / 2
            points.append(f"{start:.6e} 0 {kick['time']:.6e} {peak:.6e} "
                          f"{start + KICK_WIDTH:.6e} 0")
        lines.append(f"Ikick{index} 0 {node} pwl({' '.join(points)})")
    return "\n".join(lines)


def line_deck(band, vctrl, period, cycles, kicks, scale, probe, step, stop):
    header = spice.header_text()
    cells = spice.cell_netlist()
    line = (spice.ROOT / "spice/dll_line.sp").read_text()
    inputs = decks.static_inputs({**decks.band_levels(band), "preset": False})
    ref = decks.reference_pwl("ref", "in", [period] * (cycles + 1))
    taps = " ".join(f"t{k}" for k in range(6))
    tapsb = " ".join(f"t{k}b" for k in range(6))
    pd_load = "\n".join(f"Xpdin{k} vdd 0 t{k} pdin{k} pd_rx\nCpdin{k} pdin{k} 0 {decks.RECEIVER_LOAD}"
                        for k in range(6))
    wires = "\n".join(f"Cw_{net} {net} 0 {{cwire}}" for net in
                      [*taps.split(), *tapsb.split(), "vctrl", "vbn", "vbp", "outp", "outn"])
    return f"""noise estimate, line at the lock point with charge kicks
{header}
{cells}
{decks.DRIVERS}
{line}
{decks.OPTIONS}
vdd vdd 0 {{vdd}}
{ref}
{inputs}
* vctrl is held through 10 MOhm, so a kick on it stays for the run
vctl vctl_src 0 {vctrl:.5f}
Rctl vctl_src vctrl 10meg
Xbias vdd 0 vctrl preset vbn vbp vbcp {decks.pump_ports(decks.pump_code(band))} dll_bias
Xline vdd 0 in {taps} {tapsb} vbn vbp b0 b1 b2 b3 b4 dll_line
Xcomb vdd 0 {taps} {tapsb} outp outn dll_comb
Xobuf vdd 0 outp outn clk_out dll_obuf
Cload clk_out 0 20f
Xload vdd 0 clk_out clk_outb bench_inv4
Cloadb clk_outb 0 1f
{pd_load}
{wires}
{kick_sources(kicks, scale)}
.control
tran 5p {stop:.5e} 0 {step * 1e12:g}p
wrdata {probe} {' '.join(f'v({node})' for node in probes())}
.endc
.end
"""


def run_line(folder, name, band, vctrl, period, cycles, kicks, scale, step, stop, start=""):
    """Run the line deck from the given operating-point start, and return its waves."""
    probe = f"{name}.txt"
    deck = line_deck(band, vctrl, period, cycles, kicks, scale, probe, step, stop)
    if start:
        deck = deck.replace(decks.OPTIONS, f"{decks.OPTIONS}\n{start}")
    if start:
        op_run(deck, folder, name, spice.run)
    else:
        spice.run(deck, folder, name, stepped=True)
    # Keep one row of a repeated time point. The long kick run repeats the
    # reference's edges to the printed precision on the scaled line.
    return waves.load(folder / probe, keep_last_repeat=True)


def line_start(folder, name, band, vctrl, period, cycles, step, stop):
    """Steady run without kicks, and the operating-point start that every later run takes.

    Gmin stepping met a singular matrix at the pump mirror's legs in dll_bias
    at ss_hot on band 0's code, so the runs then start by source stepping,
    all alike, because the kick and zero runs must take the same steps.
    """
    try:
        return run_line(folder, name, band, vctrl, period, cycles, [], 1.0, step, stop), ""
    except spice.SimError as error:
        if "singular matrix" not in str(error):
            raise
    spice.log(f"{name}: gmin stepping found no operating point, starting by source stepping")
    start = decks.OP_SOURCE_STEPPING
    return run_line(folder, name, band, vctrl, period, cycles, [], 1.0, step, stop, start), start


def transitions(t, v):
    """Crossings of a node's middle level: (time, direction, 10-90 % duration)."""
    low, high = float(v.min()), float(v.max())
    if high - low < 0.02:
        raise NoiseError(f"a kicked node swings only {1e3 * (high - low):.1f} mV")
    middle = (low + high) / 2
    found = []
    for direction in WAVES:
        first_level, last_level = (0.1, 0.9) if direction == "rise" else (0.9, 0.1)
        starts = waves.crossings(t, v, low + first_level * (high - low), direction)
        ends = waves.crossings(t, v, low + last_level * (high - low), direction)
        for crossing in waves.crossings(t, v, middle, direction):
            before = starts[starts <= crossing]
            after = ends[ends >= crossing]
            if before.size and after.size:
                found.append((float(crossing), direction, float(after[0] - before[-1])))
    return sorted(found)


class Steady:
    """One steady cycle of the run without kicks, repeated over a longer run.

    The cycle is read from 0.85 T after the first steady launch, so that
    every edge in it belongs to a steady wave: the falling wave launched
    one cycle earlier still reaches clk_out 0.8 T after that launch.
    """

    def __init__(self, data, period, vdd, cycles):
        self.data = data
        self.period = period
        self.vdd = vdd
        self.start = 100e-12 + SETTLE_CYCLES * period
        self.window = self.start + 0.85 * period
        self.cycles = cycles
        t = data["time"]
        if t[-1] < self.window + 1.2 * period:
            raise NoiseError(f"the run without kicks ends at {t[-1] * 1e9:.2f} ns")

    def _shifts(self):
        return np.arange(-SETTLE_CYCLES - 1, self.cycles - SETTLE_CYCLES + 2) * self.period

    def _tile(self, times):
        times = np.asarray(times, dtype=float)
        one = times[(times >= self.window) & (times < self.window + self.period)]
        return np.sort((one[None, :] + self._shifts()[:, None]).ravel())

    def crossings(self, name, wave):
        t = self.data["time"]
        value = self.data[f"v({name})"]
        if wave is None:
            found = np.concatenate([waves.crossings(t, value, self.vdd / 2, w) for w in WAVES])
        else:
            found = waves.crossings(t, value, self.vdd / 2, wave)
        return self._tile(found)

    def transitions(self, name):
        t = self.data["time"]
        keep = t >= self.window - 0.5 * self.period
        found = transitions(t[keep], self.data[f"v({name})"][keep])
        tiled = []
        for shift in self._shifts():
            tiled += [(time + shift, direction, duration) for time, direction, duration in found
                      if self.window <= time < self.window + self.period]
        return sorted(tiled)

    def voltage(self, name, at):
        folded = self.window + (at - self.window) % self.period
        return float(np.interp(folded, self.data["time"], self.data[f"v({name})"]))


def nearest(items, target):
    if not items:
        raise NoiseError("no transition to kick")
    return min(items, key=lambda item: abs(item[0] - target))


def middle_out(index, count):
    """Position of the index-th kick in a window of count, from the middle outwards.

    The first cycles are repeated at twice the charge, so they take the
    kicks nearest the crossing, where the shifts are largest.
    """
    order = sorted(range(count), key=lambda position: (abs(position - (count - 1) / 2), position))
    return order[index]


def output_slot(slot, slots):
    """Node and place in its window (0 to 1) of the kick at one output edge.

    Slots run tap by tap with both waves each, so a node's kicks alternate
    between the waves. Each wave spreads its own kicks over the whole window,
    from the middle outwards.
    """
    count = len(OUTPUT_NODES)
    node = slot % count
    visit = slot // count
    visits = len(range(node, slots, count))
    wave = visit % 2
    own = len(range(wave, visits, 2))
    if own < 2:
        raise NoiseError(f"{OUTPUT_NODES[node]} gets {own} kick on one wave")
    return OUTPUT_NODES[node], middle_out(visit // 2, own) / (own - 1)


def schedule(steady, period):
    """Kicks of the ISF cycles, each with the edges that read it."""
    edges = {}
    for k in range(6):
        for name in (f"xline.n{k}", f"t{k}"):
            edges[name] = {wave: steady.crossings(name, wave) for wave in WAVES}
    edges["clk_out"] = steady.crossings("clk_out", None)
    moves = {name: steady.transitions(name) for name in
             [f"xline.xs{s}.mid" for s in STAGES] + [f"xline.n{s}" for s in STAGES]
             + [node_name(kind, k) for kind in ("tap_a", "tap_out", "tap_outb") for k in TAPS]
             + [node_name(kind, 0) for kind in ("outp", "outn", *BUFFER_NODES, "clk_out")]}

    # input delay to n0 on the first steady rising edge
    n0 = edges["xline.n0"]["rise"]
    delay = float(n0[np.argmin(np.abs(n0 - steady.start - period / 5))] - steady.start)

    def line_edge(k, wave, launch):
        crossings = edges[f"xline.n{k}"][wave]
        return float(crossings[np.argmin(np.abs(crossings - launch - delay - k * period / 5))])

    def kick(kind, index, move, place, extra):
        center, direction, duration = move
        if extra["class"] != "stage":
            duration = max(duration, LEAST_OUTPUT_SPAN)
        share = WINDOW[0] + (WINDOW[1] - WINDOW[0]) * place
        node = node_name(kind, index)
        return {"kind": kind, "node": node, "center": center, "direction": direction,
                "duration": duration, "offset": share * duration,
                "time": center + share * duration, "charge": CHARGE[kind],
                "voltage": steady.voltage(node, center + share * duration), **extra}

    kicks = []
    pairs = KICK_CYCLES // 2
    for cycle in range(KICK_CYCLES):
        rise = steady.start + cycle * period
        for wave, launch in zip(WAVES, (rise, rise + decks.DUTY * period)):
            # stage nodes, one node type a cycle in both kicked stages
            kind = STAGE_NODES[cycle % 2]
            for position, stage in enumerate(STAGES):
                own = line_edge(stage, wave, launch)
                target = own - period / 10 if kind == "mid" else own
                move = nearest(moves[node_name(kind, stage)], target)
                phase = 2 * middle_out(cycle // 2, pairs) + position
                kicks.append(kick(kind, stage, move, phase / (2 * pairs - 1), {
                    "class": "stage", "wave": wave, "cycle": cycle,
                    "after": (f"xline.n{stage + 1}", wave, line_edge(stage + 1, wave, launch)),
                    "before": (f"xline.n{stage - 1}", wave, line_edge(stage - 1, wave, launch))}))

            # tap, combiner and buffer nodes, one an output edge
            for tap in TAPS:
                slot = 10 * cycle + 2 * (tap - 1) + WAVES.index(wave)
                kind, place = output_slot(slot, 10 * KICK_CYCLES)
                own = line_edge(tap, wave, launch)
                taps = edges[f"t{tap}"][wave]
                tap_edge = float(taps[np.argmin(np.abs(taps - own))])
                later = edges["clk_out"][edges["clk_out"] > tap_edge]
                if not later.size or later[0] - tap_edge > period / 10:
                    raise NoiseError(f"no output edge within T/10 of t{tap} at "
                                     f"{tap_edge * 1e9:.3f} ns")
                output = float(later[0])
                index = tap if kind.startswith("tap") else 0
                candidates = moves[node_name(kind, index)]
                if kind.startswith("tap"):
                    move = nearest(candidates, tap_edge)
                else:
                    move = nearest([item for item in candidates if item[0] <= output + 5e-12],
                                   output)
                kicks.append(kick(kind, index, move, place, {
                    "class": "tap" if kind.startswith("tap") else "comb", "wave": wave,
                    "cycle": cycle, "tap": tap, "after": ("clk_out", None, output),
                    "before": (f"xline.n{tap}", wave, own)}))
    return kicks


def repeated(kick, delay):
    """The same kick at twice the charge, delay later, with the edges that read it."""
    def later(reference):
        name, wave, edge = reference
        return name, wave, edge + delay

    return {**kick, "time": kick["time"] + delay, "charge": 2 * kick["charge"],
            "after": later(kick["after"]), "before": later(kick["before"])}


def crossings_of(data, name, wave, vdd):
    t = data["time"]
    if wave is None:
        return np.sort(np.concatenate([waves.crossings(t, data[f"v({name})"], vdd / 2, w)
                                       for w in WAVES]))
    return waves.crossings(t, data[f"v({name})"], vdd / 2, wave)


def read_kicks(kicks, zero, kicked, vdd, scale):
    """Shift per charge of every kick, in s/C, against the run without kicks."""
    cache = {}

    def shift(reference):
        name, wave, edge = reference
        if (name, wave) not in cache:
            cache[(name, wave)] = (crossings_of(zero, name, wave, vdd),
                                   crossings_of(kicked, name, wave, vdd))
        base, moved = cache[(name, wave)]
        return edge_shift(base, moved, edge)

    return [(shift(kick["after"]) - shift(kick["before"])) / (kick["charge"] * scale)
            for kick in kicks]


def steady_error(zero, period, vdd):
    """t5 - t0 less one period on the first steady rising wave of the run without kicks."""
    t = zero["time"]
    t0 = waves.crossings(t, zero["v(t0)"], vdd / 2, "rise")
    t5 = waves.crossings(t, zero["v(t5)"], vdd / 2, "rise")
    start = 100e-12 + SETTLE_CYCLES * period
    launches = t0[(t0 > start) & (t0 < start + period / 2)]
    if launches.size != 1:
        raise NoiseError(f"{launches.size} t0 edges in the first steady cycle, not one")
    _, errors = waves.pair_errors(launches, t5, period)
    if errors.size != 1:
        raise NoiseError("the first steady t0 edge has no t5 partner")
    return float(errors[0])


def kick_checks(check, doubled, least=0.3e-12):
    """Linearity of the stage kicks and step noise of the others, from kicks at q and 2 q.

    Returns the rms relative change of the shift per charge from q to 2 q
    over stage kicks that moved an edge by at least least, and the rms
    step noise of one output-edge shift from the other kicks: in a linear
    system 2 s(q) - s(2 q) is noise alone, with sqrt(5) times its rms.
    """
    ratios, residues = [], []
    for kick, pair in zip(check, doubled):
        single = kick["gamma"] * kick["charge"]
        if kick["class"] == "stage":
            if abs(single) >= least:
                ratios.append(pair / kick["gamma"] - 1)
        else:
            residues.append((2 * single - 2 * pair * kick["charge"]) / math.sqrt(5))
    if not ratios:
        raise NoiseError(f"no stage kick moved an edge by {least * 1e12:.1f} ps, so the "
                         "linearity is unchecked")
    if not residues:
        raise NoiseError("no output-edge kick was repeated at twice the charge")
    linearity = float(np.sqrt(np.mean(np.square(ratios))))
    if linearity > LINEARITY_LIMIT:
        raise NoiseError(f"stage kicks are not linear in the charge ({100 * linearity:.0f} % "
                         "rms from q to 2 q)")
    return linearity, float(np.sqrt(np.mean(np.square(residues))))


def least_shift(kicks):
    """Smallest, over the kick classes, of the largest shift that a class's kicks make.

    Single nodes can stay far below their class on one wave, where their
    edge barely reaches clk_out, so the rule is judged by class (stage, tap,
    comb). Returns the shift in s and the class, node and wave of that
    class's largest kick.
    """
    peaks = {}
    for kick in kicks:
        try:
            group = kick["class"]
            shift = abs(float(kick["gamma"]) * float(kick["charge"]))
            label = (group, kick["kind"], kick["wave"])
        except (KeyError, TypeError, ValueError):
            raise NoiseError(f"a kick without its shift: {kick!r}") from None
        if not math.isfinite(shift):
            raise NoiseError(f"the {label[1]} kick on the {label[2]} wave has no finite shift")
        if group not in peaks or shift > peaks[group][0]:
            peaks[group] = (shift, label)
    if not peaks:
        raise NoiseError("no kick shift to judge the repeat error against")
    return min(peaks.values(), key=lambda peak: peak[0])


def repeat_failure(repeat, least, key):
    """Failure text when the repeat error exceeds a tenth of the smallest kick shift, else None."""
    if not (math.isfinite(repeat) and repeat >= 0 and math.isfinite(least) and least > 0):
        raise NoiseError(f"repeat error {repeat!r} and least shift {least!r} can't be compared")
    if repeat <= REPEAT_SHARE * least:
        return None
    return (f"repeat error {repeat * 1e12:.3f} ps exceeds {REPEAT_SHARE:g} of the smallest "
            f"kick shift, {least * 1e12:.3f} ps ({key[0]} kicks, {key[1]} on the {key[2]} wave)")


# device noise at DC points

def bias_op_deck(vctrl, step=5e-3):
    header = spice.header_text()
    cells = spice.cell_netlist(["dll_bias"])
    return f"""noise estimate, bias gains at the lock point
{header}
{cells}
{decks.OPTIONS}
{decks.OP_SOURCE_STEPPING}
vdd vdd 0 {{vdd}}
vpre preset 0 0
vhold vctrl 0 {vctrl:.5f}
Xbias vdd 0 vctrl preset vbn vbp vbcp {decks.pump_ports(decks.PUMP_CODE_REFERENCE)} dll_bias
.control
op
let vbn_lock = v(vbn)
let vbp_lock = v(vbp)
print vbn_lock vbp_lock
alter vhold dc={vctrl + step:.5f}
op
let vbn_up = v(vbn)
let vbp_up = v(vbp)
print vbn_up vbp_up
alter vhold dc={vctrl - step:.5f}
op
let vbn_down = v(vbn)
let vbp_down = v(vbp)
print vbn_down vbp_down
.endc
.end
"""


def parse_prints(text, names):
    values = {}
    for name in names:
        found = [line.split("=")[1].split()[0] for line in text.splitlines()
                 if line.strip().lower().startswith(f"{name.lower()} =")]
        if len(found) != 1:
            raise NoiseError(f"{'no' if not found else 'more than one'} value for {name} "
                             "in the ngspice output")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise NoiseError(f"{name} = {found[0]!r} is not a number") from None
    return values


# held node, the input that drives it, whether that input is high for a
# falling edge, and the other side's input, driven the opposite way
HELD = {"mid": ("xsm.mid", "vsm_in", True, None), "out": ("so_out", "vso_force", True, None),
        "tap_a": ("xta.a", "vta_in", True, None), "tap_out": ("to_out", "vto_force", True, None),
        "tap_outb": ("tb_outb", "vtb_force", True, None),
        "xp": ("xbf.xp", "vbf_gp", True, "vbf_gn"), "xn": ("xbf.xn", "vbf_gn", True, "vbf_gp"),
        "yp": ("xbf.yp", "vbf_xp", True, "vbf_xn"), "yn": ("xbf.yn", "vbf_xn", True, "vbf_xp"),
        "zp": ("xbf.zp", "vbf_yp", True, "vbf_yn"), "clk_out": ("bf_out", "vbf_zp", True, "vbf_zn")}

# Forced nodes of the buffer in each held deck, one a side, driven apart.
# Left free, the other side's self-biased inverters sat at their trip point
# and the operating point failed at ss_hot.
BUFFER_FORCED = {"xp": ("gp", "gn"), "xn": ("gn", "gp"), "yp": ("xp", "xn"), "yn": ("xn", "xp"),
                 "zp": ("yp", "yn"), "clk_out": ("zp", "zn")}


def noise_lines(analyses, kind, direction, level, output, source="vac"):
    """Control lines of one noise analysis that writes its spectrum to its own file."""
    analyses.append((kind, direction, level))
    return [f"noise v({output}) {source} {SPECTRUM}", f"setplot noise{2 * len(analyses) - 1}",
            f"wrdata noise_{kind}_{len(analyses)}.txt onoise_spectrum"]


def device_decks(band, levels, vdd, vctrl, weights):
    """Noise decks, one a block: held nodes at DC points, the combiner, the bias.

    Every deck holds one block alone, because a noise analysis costs in
    proportion to the devices in the deck.
    """
    header = spice.header_text()
    bits = " ".join(f"b{k}" for k in range(5))
    common = [decks.OPTIONS, decks.OP_SOURCE_STEPPING, f"vdd vdd 0 {vdd}",
              *(f"v{name} {name} 0 {vdd if high else 0}"
                for name, high in decks.band_levels(band).items()),
              "vac acin 0 dc 0 ac 1", "Rac acin 0 1k",
              f"vbnh vbnh 0 {levels['vbn']:.5f}", f"vbph vbph 0 {levels['vbp']:.5f}"]
    blocks = {
        "mid": (["dll_stage"], [f"vsm_in sm_in 0 {vdd}",
                                f"Xsm vdd 0 sm_in sm_out vbnh vbph {bits} dll_stage"]),
        "out": (["dll_stage"], ["vso_in so_in 0 0", f"vso_force xso.mid 0 {vdd}",
                                f"Xso vdd 0 so_in so_out vbnh vbph {bits} dll_stage"]),
        "tap_a": (["dll_tap"], [f"vta_in ta_in 0 {vdd}", "Xta vdd 0 ta_in ta_out ta_outb dll_tap"]),
        "tap_out": (["dll_tap"], ["vto_in to_in 0 0", f"vto_force xto.a 0 {vdd}",
                                  "Xto vdd 0 to_in to_out to_outb dll_tap"]),
        "tap_outb": (["dll_tap"], ["vtb_in tb_in 0 0", f"vtb_force xtb.b 0 {vdd}",
                                   "Xtb vdd 0 tb_in tb_out tb_outb dll_tap"]),
    }
    for kind, forced in BUFFER_FORCED.items():
        blocks[kind] = (["dll_obuf"], ["vbf_p bf_p 0 0", "vbf_n bf_n 0 0",
                                       *(f"vbf_{node} xbf.{node} 0 {vdd}" for node in forced),
                                       "Xbf vdd 0 bf_p bf_n bf_out dll_obuf", "Cbf bf_out 0 20f"])
    built = []

    # held nodes, both edges
    for kind, (cells, body) in blocks.items():
        node, driver, high_for_fall, complement = HELD[kind]
        analyses = []
        control = []
        for direction in WAVES:
            drive = vdd if (direction == "fall") == high_for_fall else 0
            control.append(f"alter {driver} dc={drive}")
            if complement:
                control.append(f"alter {complement} dc={vdd - drive}")
            for share in HOLD_SHARES:
                control.append(f"alter vh_{kind} dc={share * vdd:.4f}")
                control += noise_lines(analyses, kind, direction, share * vdd, f"s_{kind}")
        deck = [f"noise estimate, {kind} held at DC points", header, spice.cell_netlist(cells),
                *common, *body, f"Vh_{kind} {node} 0 {vdd / 2:.4f}",
                f"Hs_{kind} s_{kind} 0 Vh_{kind} 1", ".control", *control, ".endc", ".end"]
        built.append((kind, "\n".join(deck) + "\n", analyses))

    # combiner with its switching pair on t5, loaded by the buffer
    body = [f"vc_t{k} c_t{k} 0 {vdd if k in (1, 2) else 0}" for k in range(5)]
    body += [f"vc_t{k}b c_t{k}b 0 {0 if k in (1, 2) else vdd}" for k in range(5)]
    body += ["vc_t5 c_t5 0 0", f"vc_t5b c_t5b 0 {vdd}"]
    for side in ("p", "n"):
        body += [f"Vs_{side} c_{side} c_{side}ac 0", f"Cs_{side} c_{side}ac 0 1",
                 f"Hs_out{side} s_out{side} 0 Vs_{side} 1"]
    body += ["Xcm vdd 0 c_t0 c_t1 c_t2 c_t3 c_t4 c_t5 c_t0b c_t1b c_t2b c_t3b c_t4b c_t5b "
             "c_p c_n dll_comb", "Xoa vdd 0 c_p c_n oa_out dll_obuf"]
    analyses = []
    control = []
    for point, share in enumerate(COMB_SHARES):
        control += [f"alter vc_t5 dc={share * vdd:.4f}", f"alter vc_t5b dc={(1 - share) * vdd:.4f}",
                    "op", f"let comb_p{point} = v(c_p)", f"let comb_n{point} = v(c_n)",
                    f"print comb_p{point} comb_n{point}"]
        for side in ("p", "n"):
            control += noise_lines(analyses, f"out{side}", None, point, f"s_out{side}")
    deck = ["noise estimate, combiner", header,
            spice.cell_netlist(["dll_comb", "dll_obuf"]), *common, *body,
            ".control", *control, ".endc", ".end"]
    built.append(("comb", "\n".join(deck) + "\n", analyses))

    # bias with the line as its load, delay-weighted sum of vbn and vbp
    analyses = []
    deck = ["noise estimate, bias referred to vctrl", header,
            spice.cell_netlist(["dll_bias", "dll_stage", "dll_tap"]),
            (spice.ROOT / "spice/dll_line.sp").read_text(), *common,
            f"vhold b_vctrl 0 dc {vctrl:.5f} ac 1", "vb_pre b_pre 0 0",
            f"Xb vdd 0 b_vctrl b_pre b_vbn b_vbp b_vbcp {decks.pump_ports(decks.pump_code(band))} dll_bias", "vb_in b_in 0 0",
            "Xbline vdd 0 b_in bt0 bt1 bt2 bt3 bt4 bt5 bt0b bt1b bt2b bt3b bt4b bt5b b_vbn b_vbp "
            f"{bits} dll_line",
            f"Bsum b_sum 0 v = {weights[0]:.6e} * v(b_vbn) + {weights[1]:.6e} * v(b_vbp)",
            ".control", *noise_lines(analyses, "bias", None, None, "b_sum", "vhold"),
            ".endc", ".end"]
    built.append(("bias", "\n".join(deck) + "\n", analyses))
    return built


def pump_deck(vctrl, vdd, code=decks.PUMP_CODE_REFERENCE):
    header = spice.header_text()
    cells = spice.cell_netlist(["dll_cp", "dll_bias"])
    # steering latches start idle, as in the model bench's pump deck
    idle = decks.pump_idle("xcp", vdd)
    trims = "\n".join(f"v{node} {node} 0 {vdd if high else 0}"
                      for node, high in decks.trim_levels().items())
    return f"""noise estimate, pump with both switches on at the lock point
{header}
{cells}
{decks.OPTIONS}
{decks.OP_SOURCE_STEPPING}
.nodeset {idle}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
{trims}
vac acin 0 dc 0 ac 1
Rac acin 0 1k
vhold vctrl 0 {vctrl:.5f}
Hsense sense 0 vhold 1
Xbias vdd 0 vctrl preset vbn vbp vbcp {decks.pump_ports(code)} dll_bias
Xcp vdd 0 up upb dn dnb en vbcp vctrl {decks.TRIM_PORTS} dll_cp
.control
noise v(sense) vac {SPECTRUM}
setplot noise1
wrdata noise_pump.txt onoise_spectrum
.endc
.end
"""


def op_run(deck, folder, name, runner):
    """Run a deck, with other operating-point starts where its own start fails.

    As in the model bench's pump deck, source stepping can meet a singular
    matrix at the preset gate's off devices in dll_bias, and a smaller gmin
    passes. The buffer's held decks found no point by source stepping at tt,
    and gmin stepping then completes past a singular matrix on one step.
    """
    try:
        return runner(deck, folder, name)
    except spice.SimError:
        if decks.OP_SOURCE_STEPPING not in deck:
            raise
    spice.log(f"{name}: source stepping found no operating point, retrying with gmin 1e-14")
    try:
        return runner(deck.replace(decks.OP_SOURCE_STEPPING,
                                   f"{decks.OP_SOURCE_STEPPING} gmin=1e-14"),
                      folder, f"{name}_gmin")
    except spice.SimError:
        spice.log(f"{name}: retrying from gmin stepping")
    return runner(deck.replace(decks.OP_SOURCE_STEPPING, ""), folder, f"{name}_stepped",
                  stepped=True)


def sparse_run(deck, folder, name, stepped=False):
    """Run a noise deck and make sure that it ran on the Sparse solver, since KLU breaks .noise."""
    text = spice.run(deck, folder, name, stepped=True) if stepped else spice.run(deck, folder, name)
    if "Using SPARSE" not in text or "KLU" in text:
        raise NoiseError(f"{name}: the noise analysis did not run on the Sparse solver")
    return text


def device_noise(folder, band, vctrl, vdd):
    """Current noise at every DC point, the bias noise referred to vctrl, and the pump's."""
    text = op_run(bias_op_deck(vctrl), folder, "bias_op", spice.run)
    values = parse_prints(text, ["vbn_lock", "vbp_lock", "vbn_up", "vbp_up",
                                 "vbn_down", "vbp_down"])
    gain_n = (values["vbn_up"] - values["vbn_down"]) / 10e-3
    gain_p = (values["vbp_up"] - values["vbp_down"]) / 10e-3
    if abs(gain_n) < 1e-3 or abs(gain_p) < 1e-3:
        raise NoiseError(f"vctrl barely moves the bias (vbn {gain_n:.3g}, vbp {gain_p:.3g} V/V)")

    # Each bias line carries half of the delay gain, so the weighted sum moves
    # one for one with vctrl
    weights = (0.5 / gain_n, 0.5 / gain_p)
    levels = {"vbn": values["vbn_lock"], "vbp": values["vbp_lock"]}
    points = {}
    bias = None
    for name, deck, analyses in device_decks(band, levels, vdd, vctrl, weights):
        text = op_run(deck, folder, f"noise_{name}", sparse_run)
        if name == "comb":
            comb_levels = parse_prints(text, [f"comb_{side}{point}" for side in ("p", "n")
                                              for point in range(len(COMB_SHARES))])
        for index, (kind, direction, level) in enumerate(analyses, start=1):
            f, density = read_spectrum(folder / f"noise_{kind}_{index}.txt")
            if kind == "bias":
                bias = (f, density)
                continue
            flicker, white = fit_spectrum(f, density)
            if kind in ("outp", "outn"):
                level = comb_levels[f"comb_{kind[-1]}{level}"]
                for wave in WAVES:
                    points.setdefault((kind, wave), []).append((level, white, flicker))
            else:
                points.setdefault((kind, direction), []).append((level, white, flicker))

    op_run(pump_deck(vctrl, vdd, decks.pump_code(band)), folder, "pump", sparse_run)
    pump = read_spectrum(folder / "noise_pump.txt")
    return points, bias, pump, {"gain_vbn": gain_n, "gain_vbp": gain_p, **levels}


# estimate

def estimate(folder, band, vctrl, loop, fref=800e6):
    """Random jitter estimate at one corner from kick sensitivities and device noise.

    loop holds the model's loop gains ("k", one a side), the pump currents
    that go with them ("current", A), the line's delay gain ("kv", s/V), the
    PFD overlap ("overlap", s) and the loop capacitance ("cloop", F). No
    device is noisy in an ngspice transient, so the figures come from
    sensitivities of a noiseless run and .noise at DC points, never from
    the jitter of a transient. The record's failures list the checks that
    failed after the figures were made, so that the bench still prints them.
    """
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    started_cpu = usage.ru_utime + usage.ru_stime
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = folder.parent / ".spiceinit"
    if not settings.is_file():
        raise NoiseError(f"no .spiceinit beside {folder}")
    corner = spice.corner_name()
    vdd = spice.corner_vdd()
    period = 1 / fref
    if corner not in KICK_STEP:
        raise NoiseError(f"no kick step for corner {corner!r}")
    step = KICK_STEP[corner]
    cycles = SETTLE_CYCLES + KICK_CYCLES + CHECK_CYCLES + GAIN_CYCLES
    stop = 100e-12 + (cycles + 0.5) * period
    workers = [folder / "worker0", folder / "worker1", folder / "worker2"]
    for worker in workers:
        worker.mkdir(exist_ok=True)
        (worker / ".spiceinit").write_text(settings.read_text())

    # one steady cycle without kicks, to place the kicks
    spice.log(f"noise: band {band}, vctrl {vctrl:.4f} V, {cycles} cycles with kicks")
    steady_stop = 100e-12 + (SETTLE_CYCLES + 2.3) * period
    first, start = line_start(workers[0], "steady", band, vctrl, period, SETTLE_CYCLES + 2, step,
                              steady_stop)
    line_error = steady_error(first, period, vdd)
    spice.log(f"noise: t5 - t0 is {line_error * 1e12:+.1f} ps from one period without kicks")
    if abs(line_error) > LINE_TOLERANCE * period:
        raise NoiseError(f"the line misses the lock point by {line_error * 1e12:+.1f} ps")
    steady = Steady(first, period, vdd, cycles)
    half = vdd / 2

    # kicks at q, the first ISF cycles again at 2 q, then the vctrl kick
    # The repeated cycles follow in the same run, because the held line
    # repeats every cycle and a kick moves only the edges of its own cycle.
    kicks = schedule(steady, period)
    check = [kick for kick in kicks if kick["cycle"] < CHECK_CYCLES]
    doubled_kicks = [repeated(kick, KICK_CYCLES * period) for kick in check]
    gain_cycle = SETTLE_CYCLES + KICK_CYCLES + CHECK_CYCLES
    vctrl_kick = {"kind": "vctrl", "node": "vctrl", "charge": VCTRL_KICK * loop["cloop"],
                  "time": 100e-12 + (gain_cycle + 0.9) * period}
    if WORKERS < 1:
        raise NoiseError(f"IRIEDGE_WORKERS must be at least 1, not {WORKERS}")
    with ThreadPoolExecutor(min(WORKERS, 2)) as pool:
        every_kick = kicks + doubled_kicks + [vctrl_kick]
        single_job = pool.submit(run_line, workers[0], "kicks", band, vctrl, period, cycles,
                                 every_kick, 1.0, step, stop, start)
        noise_job = pool.submit(device_noise, workers[1], band, vctrl, vdd)
        # The run without kicks carries the same sources at zero charge, so
        # both runs take the same time steps and the buffer's coupled inputs,
        # which settle over some 10 ns, drift alike in both. A bare run of
        # this length stopped on the reference's edge at tt and ss_hot.
        zero_job = pool.submit(run_line, workers[2], "zero", band,
                               vctrl, period, cycles, every_kick, 0.0, step, stop, start)
        single = single_job.result()
        zero = zero_job.result()
        points, bias_spectrum, pump_spectrum, bias_levels = noise_job.result()

    gammas = read_kicks(kicks, zero, single, vdd, 1.0)
    doubled = read_kicks(doubled_kicks, zero, single, vdd, 1.0)
    for kick, gamma in zip(kicks, gammas):
        kick["gamma"] = gamma
    linearity, repeat = kick_checks(check, doubled)
    least, least_key = least_shift(kicks)
    failures = [text for text in [repeat_failure(repeat, least, least_key)] if text]
    spice.log(f"noise: {len(kicks)} kicks at a {step * 1e12:g} ps step, stage kicks linear "
              f"within {100 * linearity:.1f} % from q to 2 q, repeat error {repeat * 1e12:.3f} ps "
              f"against a smallest shift of {least * 1e12:.3f} ps ({least_key[0]} kicks, "
              f"{least_key[1]} on the {least_key[2]} wave)")

    # step noise: stage 0 is never kicked, so t0 should not move
    t0_steady = crossings_of(zero, "t0", "rise", vdd)
    t0_kicked = waves.crossings(single["time"], single["v(t0)"], half, "rise")
    kicked_cycles = t0_kicked[(t0_kicked > steady.start)
                              & (t0_kicked < steady.start + KICK_CYCLES * period)]
    floor = float(np.sqrt(np.mean([edge_shift(t0_steady, t0_kicked, edge) ** 2
                                   for edge in kicked_cycles])))

    # vctrl kick: the whole line's delay one cycle on
    launch = 100e-12 + (gain_cycle + 1) * period
    t0_after = t0_steady[np.argmin(np.abs(t0_steady - launch - period / 5))]
    t5_steady = crossings_of(zero, "t5", "rise", vdd)
    t5_single = waves.crossings(single["time"], single["v(t5)"], half, "rise")
    moved = (edge_shift(t5_steady, t5_single, t0_after + period)
             - edge_shift(t0_steady, t0_kicked, t0_after))
    kv_kick = abs(moved) / (vctrl_kick["charge"] / loop["cloop"])

    # kicks of each node and wave, with the device noise along that edge
    transitions = []
    for kind in STAGE_NODES + OUTPUT_NODES:
        for wave in WAVES:
            group = [kick for kick in kicks if kick["kind"] == kind and kick["wave"] == wave]
            directions = {kick["direction"] for kick in group}
            if len(directions) != 1:
                raise NoiseError(f"{kind} kicks of the {wave} wave land on both edges")
            direction = directions.pop()
            key = (kind, direction) if kind not in ("outp", "outn") else (kind, wave)
            transitions.append({"node": kind, "wave": wave, "edge": direction,
                                "class": group[0]["class"], "points": points[key],
                                "offsets": [kick["offset"] for kick in group],
                                "gammas": [kick["gamma"] for kick in group],
                                "voltages": [kick["voltage"] for kick in group]})
    jitter, record = random_jitter(transitions, bias_spectrum, pump_spectrum, loop, fref)
    k, wave = record["k"], record["wave"]

    # CPU a cycle of the three line runs, with the short device-noise decks counted in
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    kick_cycles = (steady_stop + 2 * stop - 300e-12) / period
    cpu_per_cycle = (usage.ru_utime + usage.ru_stime - started_cpu) / kick_cycles

    figures = {**jitter, "noise_line_error_ps": line_error * 1e12, "noise_vctrl_v": vctrl,
               "kick_floor_ps": floor * 1e12,
               "kick_linearity_pct": 100 * linearity, "kick_repeat_ps": repeat * 1e12,
               "kick_shift_least_ps": least * 1e12, "kick_step_ps": step * 1e12,
               "kick_kv_ratio": kv_kick / abs(loop["kv"]), "noise_cpu_s_per_cycle": cpu_per_cycle}
    record.update({"corner": corner, "band": band, "vctrl": vctrl, "figures": figures,
                   "failures": failures,
                   "bias_levels": bias_levels,
                   "kicks": [{key: value for key, value in kick.items()
                              if key not in ("after", "before")} for kick in kicks]})
    (folder / "noise.json").write_text(json.dumps(record, indent=1))
    spice.log(f"noise: estimated rj {figures['rj_ps']:.2f} ps on the {wave} wave at K = {k:.3f}")
    return figures, record
