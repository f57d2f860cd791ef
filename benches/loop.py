#!/usr/bin/env python3
"""Loop bench: the whole transistor loop from a short start to lock, then a period step"""
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import line, model, obuf  # noqa: E402
from benches.lib import decks, spice, waves  # noqa: E402
from benches.lib.spice import SimError  # noqa: E402

FREF = 800e6
START_SHORT = 0.05
PERIOD_STEP = -0.02
LOCK_CYCLES = 32
SPE_CYCLES = 16
REFDIV_RATIO = 32
# Pump enable, and reference cycles before the period step and after it, at
# each corner. The dump follower needs about 8 ns at ff_cold, 10 ns at tt and
# 14 ns at ss_hot to bring the dump node from its power-up dip to vctrl, and
# a dn pulse while dump sits below vctrl draws extra charge from vctrl, which
# the first loop read as a larger gain on the short side. At ss_hot the dump
# node of the matched line's bias was still 1.1 mV short of its settled offset
# at 16 ns, so the pump waits until 20 ns there. The step waits for the 32
# lock cycles and for the error to stop drifting, and the run ends about two
# cycles after the 10 % point of the step. In the CI run of 183cab3 lock came
# at cycle 21, 29 and 15 and the 10 % point 10, 16 and 6 cycles after the
# step. At ss_hot the static error still crept by 0.07 ps up to cycle 65.
# At ff_cold the pump code of band 5 (2) slows the acquisition, and with the
# step at cycle 50 the window was high for only 32 cycles before it (CI run of
# 4199a58), so the step comes at cycle 56. On the line scaled by six the
# ff_cold error after the step was still 11.7 % of its first value when the
# run ended 10 cycles after the step, so 13 cycles follow the step there.
CYCLES = {"tt": (12e-9, 56, 14), "ss_hot": (20e-9, 70, 20), "ff_cold": (10e-9, 56, 13)}
# The power-up run stops at the pump's enable. At three quarters of it, on
# band 5's pump code 2 at ff_cold, the dump follower was still 11.9 mV from
# vctrl, because its tails scale with the pump current.
POWER_UP_SHARE = 1.0
DUMP_TOLERANCE = 5e-3
DRIFT_LIMIT = 0.05e-12
# The tt loop deck with the centred window stopped with "timestep too small"
# at 69 ns (node xdut.xpd.r0) at the corner's 5 ps step, so it runs at 4 ps.
# At ff_cold the loop needs the corner's 2 ps: at 4 ps the power-up stopped
# at 16 ps, and with a 2 ps print step under the 4 ps maximum at 1.62 ns,
# both times on the reference driver's node ref_b. At 3 ps it ran through at
# 0.63 of the CPU, but the gain after the step rose from 0.364 to 0.390, which
# moved bw_mhz from 58.7 to 64.3 MHz and the model's distance from 16 to 25 %.
STEP_LIMIT = {"tt": 4e-12}
# A detector output is read 0.4 of a period after t0 and must have sat at one
# rail over the fifth of a period before, which the samplers reach within
# about 50 ps of t0
LEVEL_HOLD = 0.2
# The detector's outputs are ports of dll_top, so they carry the bench's net names
PROBES = ["xdut.t0", "xdut.t1", "xdut.t5", "clk_out", "xdut.vctrl", "xdut.up", "xdut.dn",
          "inwin", "late", "tq1", "tq2", "tq3", "tq4", "refdiv", "xdut.vbcp", "xdut.xcp.dump",
          "xdut.xcp.sn", "xdut.xcp.sp", "xdut.xcp.vbp"]
# The reference after the bench's driver, as the line's first stage sees it,
# and the output buffer's coupled inputs and first stage
PROBES += ["ref", "xdut.xobuf.gp", "xdut.xobuf.gn", "xdut.xobuf.xp", "xdut.xobuf.xn"]


# Stage delays of this run, by deck text, so that the model part reuses the
# decks of the band search and the start point
LINE_DELAYS = {}


def line_delay(band, vctrl, folder):
    """Stage delay of line.measure, run once for each distinct line deck."""
    deck = line.line_deck(band, vctrl, f"line_b{band}_v{vctrl:.3f}.txt")
    if deck not in LINE_DELAYS:
        LINE_DELAYS[deck] = line.measure(band, vctrl, folder)
    else:
        spice.log(f"line: band {band:2d} at {vctrl:.3f} V, from this run's own deck")
    return LINE_DELAYS[deck]


def search_band(folder, period):
    """Binary search at the preset voltage, as the control logic does it."""
    vmid = spice.corner_vdd() / 2
    low, high = 0, line.BANDS - 1
    delays = {}
    while low < high:
        band = (low + high + 1) // 2
        delays[band] = 5 * line_delay(band, vmid, folder)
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
    delay_low = 5 * line_delay(band, low, folder)
    delay_high = 5 * line_delay(band, high, folder)
    if not delay_high <= target <= delay_low:
        raise spice.SimError(f"band {band} spans {delay_high * 1e12:.0f} to "
                             f"{delay_low * 1e12:.0f} ps, which misses {target * 1e12:.0f} ps")
    for _ in range(6):
        guess = low + (high - low) * (delay_low - target) / (delay_low - delay_high)
        delay = 5 * line_delay(band, guess, folder)
        spice.log(f"start: {guess:.4f} V gives D = {delay * 1e12:.1f} ps "
                  f"against {target * 1e12:.1f} ps")
        if abs(delay - target) < 0.002 * target:
            return guess, delay
        if delay > target:
            low, delay_low = guess, delay
        else:
            high, delay_high = guess, delay
    return guess, delay


def loop_deck(band, vstart, periods, probe, stop, step, pump_on):
    header = spice.header_text()
    cells = spice.cell_netlist()
    levels = {f"band{bit}": high for bit, high in
              zip(range(5), (band >> bit & 1 for bit in range(5)))}
    levels.update(preset=False, guard_en=True, **decks.trim_levels(),
                  **decks.pump_levels(decks.pump_code(band)))
    inputs = decks.static_inputs(levels)
    # pump enabled once the dump follower has settled from power-up
    inputs += (f"vcp_en_src cp_en_src 0 pwl(0 0 {pump_on:.4e} 0 {pump_on + 20e-12:.4e} {{vdd}})\n"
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
{decks.CHARGE_TOLERANCE}
vdd vdd 0 {{vdd}}
{ref}
{inputs}
Xdut vdd 0 ref clk_out band0 band1 band2 band3 band4 cp_en preset guard_en
+ late inwin tq1 tq2 tq3 tq4 refdiv {decks.TRIM_PORTS} pc0 pc1 pc2 pc3 dll_top
* clk_out carries 20 fF and an INVx4
Cload clk_out 0 20f
Xload vdd 0 clk_out clk_outb bench_inv4
Cloadb clk_outb 0 1f
* The whole loop has no DC solution that ngspice finds (latches, amplifiers
* and the held control voltage), so it starts from zero with the control
* voltage set, as a power-up.
.ic v(xdut.vctrl)={vstart:.5f} v(xdut.xbias.vmid)={{vdd/2}} v(xdut.xbias.presetb)={{vdd}}
.control
tran {step:.3g} {stop:.4e} uic
wrdata {probe} {' '.join(f'v({name})' for name in PROBES)} i(vdd)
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


def output_duty(time, clk_out, vdd, start, stop):
    """Mean high share of clk_out's whole cycles in [start, stop], and its spread, in per cent."""
    _, shares = waves.duty_cycles(time, clk_out, vdd / 2, start, stop, hysteresis=0.1 * vdd)
    return {"duty_pct": 100 * float(np.mean(shares)),
            "duty_spread_pct": 100 * float(np.max(shares) - np.min(shares))}


def detector_flags(time, data, sample, vdd, period):
    """The detector's outputs at the sample times, each read only where it has settled.

    A slow start leaves an output between the rails for the first cycles, so
    a read counts only after the output has sat at one rail for LEVEL_HOLD of
    a period. An unsettled read is False, which no lock cycle can hold.
    Returns the flags and the cycles in which any output had not settled.
    """
    flags, unsettled = {}, np.zeros(np.size(sample), dtype=bool)
    for name in ("inwin", "late", "tq1", "tq2", "tq3", "tq4"):
        flags[name], settled = waves.settled_levels(time, data[f"v({name})"], sample, vdd,
                                                    LEVEL_HOLD * period)
        unsettled |= ~settled
    return flags, unsettled

# Every clk_out edge follows a tap edge of the same sense, so a reference duty
# of 50 % + d moves the combiner's duty by five times d. The AC-coupled buffer
# slices at the mean of its input and passes only part of that, so the bench
# measures the part on the combiner and buffer alone.
TAPS = 5


def reference_duty(time, reference, vdd, start, stop):
    """Mean high share of the reference's whole cycles in [start, stop], in per cent."""
    _, shares = waves.duty_cycles(time, reference, vdd / 2, start, stop, hysteresis=0.1 * vdd)
    return 100 * float(np.mean(shares))


def own_duty(duty_pct, ref_duty_pct, at_reference_pct, at_half_pct):
    """Reference's part of clk_out's duty from the two buffer runs, and the circuit's own share."""
    values = (duty_pct, ref_duty_pct, at_reference_pct, at_half_pct)
    if not all(math.isfinite(value) and 0 < value < 100 for value in values):
        raise ValueError(f"duty cycles must lie between 0 and 100 %, not {values!r}")
    part = at_reference_pct - at_half_pct
    return {"duty_ref_part_pct": part, "duty_own_pct": duty_pct - part,
            "duty_ref_part_linear_pct": TAPS * (ref_duty_pct - 50)}


def buffer_duty(root, corner, fref, duty_pct):
    """clk_out's duty of the combiner and buffer behind ideal tap edges at one duty."""
    if corner not in obuf.STEP:
        raise SimError(f"no buffer time step for corner {corner!r}")
    folder = root / f"duty_{duty_pct:.3f}"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text((root / ".spiceinit").read_text())
    deck = obuf.buffer_deck(fref, "obuf.txt", obuf.STEP[corner], duty=duty_pct / 100)
    spice.run(deck, folder, "obuf")
    data = waves.load(folder / "obuf.txt")
    stop = obuf.CYCLES / fref
    if data["time"][-1] < 0.99 * stop:
        raise SimError(f"the buffer run at {duty_pct:.3f} % ended at {data['time'][-1]:.4e} s")
    return obuf.buffer_figures(data, spice.corner_vdd(), fref)["duty_pct"]


def logic_sees_lock(inwin, tq1, tq2, tq3, tq4):
    """Cycles in which the window reads high and the taps read 0011."""
    return (np.asarray(inwin, dtype=bool) & ~np.asarray(tq1, dtype=bool)
            & ~np.asarray(tq2, dtype=bool) & np.asarray(tq3, dtype=bool)
            & np.asarray(tq4, dtype=bool))


def loop_bandwidth(k_short, k_long, fref):
    """Bandwidth of the sampled loop from the larger of the two gains; both must be in range."""
    return max(waves.sampled_bandwidth(k_short, fref), waves.sampled_bandwidth(k_long, fref))


def dump_offset(time, dump, vctrl, moment):
    """Distance of the dump node from vctrl at one moment of a record."""
    time = np.asarray(time, dtype=float)
    dump = np.asarray(dump, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if not (time.size >= 2 and time.size == dump.size == vctrl.size):
        raise ValueError("the dump and vctrl records must match the time points")
    if not (np.all(np.isfinite(dump)) and np.all(np.isfinite(vctrl))):
        raise ValueError("the dump or vctrl record holds a value that is not finite")
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment:.4e} s lies outside the record")
    return float(abs(np.interp(moment, time, dump) - np.interp(moment, time, vctrl)))


def settled_cycle(errors, cycles=SPE_CYCLES, limit=DRIFT_LIMIT):
    """First cycle from which every window of the given length drifts less than limit, or None."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        return None
    drifts = np.array([abs(waves.drift_per_cycle(errors[start:start + cycles]))
                       for start in range(errors.size - cycles + 1)])
    over = np.flatnonzero(drifts >= limit)
    if over.size == 0:
        return 0
    if over[-1] == drifts.size - 1:
        return None
    return int(over[-1] + 1)


def analyse(probe, period, vdd, rises, step_cycle, pump_on):
    """Figures of one loop run from its waveforms."""
    data = waves.load(probe)
    t = data["time"]
    half = vdd / 2
    edges = {name: waves.crossings(t, data[f"v(xdut.{name})"], half, "rise")
             for name in ("t0", "t1", "t5")}
    t0, t1, t5 = edges["t0"], edges["t1"], edges["t5"]
    out = waves.crossings(t, data["v(clk_out)"], half, "rise")
    step_time = rises[step_cycle]

    # read the detector's outputs once a cycle, well after t0 has clocked them
    before = t0[t0 < step_time - period]
    sample = before + 0.4 * period
    flags, unsettled = detector_flags(t, data, sample, vdd, period)
    logic_ok = logic_sees_lock(flags["inwin"], flags["tq1"], flags["tq2"], flags["tq3"],
                               flags["tq4"])

    # start state: the dump node must have reached vctrl before the pump acts
    dump_gap = dump_offset(t, data["v(xdut.xcp.dump)"], data["v(xdut.vctrl)"], pump_on)
    if dump_gap > DUMP_TOLERANCE:
        raise SimError(f"the dump node is {dump_gap * 1e3:.1f} mV from vctrl when the pump "
                       "is enabled")

    # lock before the step, as the logic sees it and by the phase alone
    lock_args = (before, t5[t5 < step_time], t1[t1 < step_time], period)
    logic_lock = waves.lock_time(*lock_args, cycles=LOCK_CYCLES, logic_ok=logic_ok)
    phase_lock = waves.lock_time(*lock_args, cycles=LOCK_CYCLES)
    if phase_lock is None:
        raise SimError("the loop did not lock before the period step")
    problem = None
    if logic_lock is None:
        pattern = logic_sees_lock(np.ones_like(logic_ok), flags["tq1"], flags["tq2"],
                                  flags["tq3"], flags["tq4"])
        problem = (f"the phase holds from {phase_lock * 1e9:.1f} ns, but the logic never sees "
                   f"lock (inwin high in {np.mean(flags['inwin']) * 100:.0f} % of cycles, "
                   f"tq 0011 in {np.mean(pattern) * 100:.0f} %, "
                   f"{np.count_nonzero(unsettled)} cycles with an output between the rails)")
    locked_at = phase_lock if logic_lock is None else logic_lock
    first = int(np.searchsorted(before, locked_at))
    stray = np.flatnonzero(unsettled[first:])
    if stray.size:
        raise SimError(f"a detector output lies between the rails in {stray.size} cycles of "
                       f"lock, first at {sample[first + stray[0]]:.6g} s")

    # static error over the last cycles before the step, where it drifts least
    window = before[-(SPE_CYCLES + 1):]
    _, errors = waves.pair_errors(window[:-1], t5, period)
    if errors.size != SPE_CYCLES:
        raise SimError(f"{SPE_CYCLES - errors.size} static-error cycles have no t5 partner")
    drift = waves.drift_per_cycle(errors)
    _, locked_errors = waves.pair_errors(before[first:-1], t5, period)
    settled = settled_cycle(locked_errors)
    static = float(np.mean(errors))
    # The row bounds the size of the error, and the sign goes out on its own line
    figures = {"lock_ns": (locked_at - pump_on) * 1e9, "spe_ps": abs(static) * 1e12,
               "spe_signed_ps": static * 1e12, "spe_drift_ps_per_cycle": abs(drift) * 1e12}
    # Cycles from lock to the first window that drifts less than the limit, and
    # from the end of that window to the step, for setting the cycle counts
    if settled is not None:
        figures["spe_settled_cycles"] = settled
        figures["spe_spare_cycles"] = locked_errors.size - settled - SPE_CYCLES
    figures["power_mw"] = waves.mean_power(t, data["i(vdd)"], vdd, window[0], window[-1]) * 1e3
    periods_out = output_periods(out, window)
    figures["period_spread_ps"] = waves.spread(periods_out) * 1e12
    figures.update(output_duty(t, data["v(clk_out)"], vdd, window[0], window[-1]))
    figures["ref_duty_pct"] = reference_duty(t, data["v(ref)"], vdd, window[0], window[-1])
    figures["inwin_share"] = float(np.mean(flags["inwin"][first:]))

    # reference divider over the locked cycles before the step
    halves = waves.divider_halves(t, data["v(refdiv)"], half, period, locked_at, step_time)
    figures["refdiv_half_cycles"] = float(np.mean(halves))
    figures["refdiv_halves"] = halves.size
    refdiv_ok = waves.divides_by(halves, REFDIV_RATIO)

    # acquisition: the line starts short
    # The pump's enable moves vctrl too, so the fit starts at the largest
    # error of the first cycles with the pump on.
    acquiring = t0[(t0 > pump_on) & (t0 < window[-1])]
    _, acquisition = waves.pair_errors(acquiring, t5, period)
    peak = int(np.argmax(np.abs(acquisition[:3] - static)))
    figures["start_error_pct"] = 100 * float(acquisition[peak]) / period
    figures["k_short"] = waves.removed_fraction(acquisition[peak:], final=static)

    # period step: the line is long, errors from the first t0 edge of a new period
    # The t0 edge of the step's own reference edge still closes an old period,
    # so the first error of the new period belongs to the next t0 edge. Both
    # gains and the settling are read about the static error before the step.
    after = t0[t0 > rises[step_cycle + 1]]
    step_reference, step_errors = waves.pair_errors(after, t5, period * (1 + PERIOD_STEP))
    if abs(step_errors[0]) < 0.5 * abs(PERIOD_STEP) * period:
        raise SimError(f"the period step shows no error ({step_errors[0] * 1e12:.1f} ps)")
    figures["step_error_ps"] = float(step_errors[0]) * 1e12
    figures["step_settle_ns"] = waves.settling_time(step_reference, step_errors - static) * 1e9
    figures["k_long"] = waves.removed_fraction(step_errors, final=static)
    figures["bw_mhz"] = loop_bandwidth(figures["k_short"], figures["k_long"], 1 / period) / 1e6
    for slot, value in enumerate(periods_out, start=1):
        figures[f"period{slot}_ps"] = value * 1e12
    waves_seen = {"acquisition": acquisition, "step": step_errors, "flags": flags,
                  "locked_at": locked_at, "refdiv_halves": halves, "refdiv_ok": refdiv_ok,
                  "drift": drift}
    return figures, waves_seen, problem


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    started = time.time()
    corner = spice.corner_name()
    root = spice.work_dir("loop")
    period = 1 / FREF
    vdd = spice.corner_vdd()
    if corner not in CYCLES:
        raise SimError(f"no cycle counts for corner {corner!r}")
    cpu = {}

    # band search and start point from the line at this corner
    mark = cpu_seconds()
    band = search_band(root, period)
    vstart, dstart = start_voltage(root, band, (1 - START_SHORT) * period)
    cpu["search"] = cpu_seconds() - mark
    line_decks = len(list(root.glob("line_b*.sp")))
    spice.log(f"{corner}: band {band}, pump code {decks.pump_code(band)}, start at "
              f"{vstart:.4f} V, D = {dstart / period:.4f} T")

    # power-up with the pump held off
    pump_on, step_cycle, after_cycles = CYCLES[corner]
    mark = cpu_seconds()
    step = min(decks.max_step(corner), STEP_LIMIT.get(corner, math.inf))
    shift = power_up_shift(root, band, vstart, period, pump_on, step)
    cpu["power_up"] = cpu_seconds() - mark
    spice.log(f"vctrl moves {shift * 1e3:+.1f} mV while the supply comes up, so the run "
              f"starts it at {vstart - shift:.4f} V")

    # whole loop on transistors
    periods = np.array([period] * step_cycle + [period * (1 + PERIOD_STEP)] * after_cycles)
    rises, _ = decks.reference_edges(periods)
    stop = rises[-1] + period / 2
    probe = "loop.txt"
    spice.log(f"running the loop to {stop * 1e9:.1f} ns at a {step * 1e12:g} ps step")
    mark = cpu_seconds()
    spice.run(loop_deck(band, vstart - shift, periods, probe, stop, step, pump_on), root, "loop")
    cpu["loop"] = cpu_seconds() - mark
    figures, seen, problem = analyse(root / probe, period, vdd, rises, step_cycle, pump_on)
    if problem:
        for name, value in figures.items():
            spice.log(f"read from the phase lock alone: {name} = {value:.6g}")
        raise SimError(problem)

    # reference's part of the duty from the combiner and buffer alone
    mark = cpu_seconds()
    spice.log(f"combiner and buffer behind ideal taps at {figures['ref_duty_pct']:.3f} % and "
              f"50 %, {obuf.CYCLES} cycles each")
    at_reference = buffer_duty(root, corner, FREF, figures["ref_duty_pct"])
    at_half = buffer_duty(root, corner, FREF, 50.0)
    cpu["duty"] = cpu_seconds() - mark
    figures["buffer_duty_at_ref_pct"] = at_reference
    figures["buffer_duty_at_half_pct"] = at_half
    figures.update(own_duty(figures["duty_pct"], figures["ref_duty_pct"], at_reference, at_half))
    figures["duty_deck_cpu_s"] = cpu["duty"] / 2

    figures["table_start_error_pct"] = 100 * (dstart - period) / period
    figures["power_up_shift_mv"] = shift * 1e3
    figures["band"] = band
    figures["pump_code"] = decks.pump_code(band)
    figures["loop_step_ps"] = step * 1e12
    figures["loop_cycles"] = periods.size
    figures["line_deck_cpu_s"] = cpu["search"] / max(line_decks, 1)
    figures["power_up_cpu_s_per_cycle"] = cpu["power_up"] / (POWER_UP_SHARE * pump_on / period)
    figures["loop_cpu_s_per_cycle"] = cpu["loop"] / (stop / period)
    figures["transistor_cpu_min"] = cpu_seconds() / 60
    for name, value in figures.items():
        waves.figure(name, value)

    # the model at the same corner, on the same period step
    mark = cpu_seconds()
    settle_model = model_settle(root)
    waves.figure("model_step_settle_ns", settle_model * 1e9)
    waves.figure("model_error_pct", model_error(settle_model, figures["step_settle_ns"] * 1e-9))
    waves.figure("model_cpu_min", (cpu_seconds() - mark) / 60)
    waves.figure("cpu_min", cpu_seconds() / 60)
    waves.figure("wall_min", (time.time() - started) / 60)

    # fail on a drifting static error or a wrong divider once every figure is out
    failures = []
    if abs(seen["drift"]) >= DRIFT_LIMIT:
        failures.append(f"the static error drifts {abs(seen['drift']) * 1e12:.3f} ps a cycle "
                        f"over the {SPE_CYCLES} cycles before the step, over the "
                        f"{DRIFT_LIMIT * 1e12:.2f} ps limit, so spe_ps is not a settled error")
    if not seen["refdiv_ok"]:
        halves = ", ".join(f"{value:.2f}" for value in seen["refdiv_halves"])
        failures.append(f"refdiv halves of {halves} reference periods in lock, "
                        f"not {REFDIV_RATIO // 2}")
    if failures:
        raise SimError("; ".join(failures))


def power_up_shift(root, band, vstart, period, pump_on, step):
    """Move of vctrl from its initial value over the power-up, with the pump held off.

    The supply steps up at time zero, and the pump's amplifiers couple charge
    onto vctrl through their input devices as they come up (+17 mV at tt).
    """
    stop = POWER_UP_SHARE * pump_on
    periods = np.array([period] * (math.ceil(stop / period) + 1))
    probe = "power_up.txt"
    deck = loop_deck(band, vstart, periods, probe, stop, step, 2 * pump_on)
    spice.run(deck, root, "power_up")
    data = waves.load(root / probe)
    if data["time"][-1] < 0.99 * stop:
        raise SimError(f"the power-up run ended at {data['time'][-1]:.4e} s")

    # Check the dump node here too, so that a late follower fails before the long loop run
    gap = dump_offset(data["time"], data["v(xdut.xcp.dump)"], data["v(xdut.vctrl)"],
                      data["time"][-1])
    if gap > DUMP_TOLERANCE:
        raise SimError(f"the dump node is {gap * 1e3:.1f} mV from vctrl at the end of the "
                       f"power-up run ({stop * 1e9:g} ns), before the pump's enable at "
                       f"{pump_on * 1e9:g} ns")
    return float(data["v(xdut.vctrl)"][-1]) - vstart


def model_settle(root):
    """Settling of the real-number model after the same step, parameters from this corner."""
    folder = root / "model"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text((root / ".spiceinit").read_text())
    params, _ = model.measure(folder, line_delay)
    return model.step_settle(params, folder / "step", fref=FREF, step=PERIOD_STEP)


def model_error(settle_model, settle_transistors):
    """Model settling against the transistors', in per cent of the transistors'."""
    if not (math.isfinite(settle_model) and settle_model > 0):
        raise ValueError(f"model settling must be positive, not {settle_model!r}")
    if not (math.isfinite(settle_transistors) and settle_transistors > 0):
        raise ValueError(f"transistor settling must be positive, not {settle_transistors!r}")
    return 100 * abs(settle_model - settle_transistors) / settle_transistors


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["model"]):
        raise SystemExit("usage: loop.py [model]")
    try:
        model.main_model() if sys.argv[1:] == ["model"] else main()
    except (SimError, model.ModelError, ValueError, OSError) as error:
        spice.log(f"FAIL {error}")
        sys.exit(1)
