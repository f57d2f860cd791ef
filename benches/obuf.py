#!/usr/bin/env python3
"""Output buffer bench: combiner and buffer behind ideal tap edges"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.lib import decks, spice, waves  # noqa: E402

STAGES = 5
CYCLES = 14
RECORD_CYCLES = 4
TAP_EDGE = 60e-12
FIRST_EDGE = 200e-12
# This deck stopped on the time step at the corner's 5 ps at tt (at a tap's
# input inverter) and at 2 ps at ff_cold, so it runs at 2 ps and 1.5 ps.
STEP = {"tt": 2e-12, "ss_hot": 2e-12, "ff_cold": 1.5e-12}
PROBES = ["outp", "outn", "clk_out", "xobuf.gp", "xobuf.gn", "xobuf.xp", "xobuf.xn",
          "xobuf.yp", "xobuf.yn", "xobuf.zp"]


def tap_sources(period, cycles, duty=0.5):
    """Tap inputs at one duty, T/5 apart, with t5 a whole period after t0."""
    lines = []
    for tap in range(STAGES + 1):
        delay = FIRST_EDGE + (tap % STAGES) * period / STAGES
        points = ["0 0"]
        for cycle in range(cycles):
            rise = delay + cycle * period
            fall = rise + duty * period
            points.append(f"{rise:.5e} 0 {rise + TAP_EDGE:.5e} {{vdd}} "
                          f"{fall:.5e} {{vdd}} {fall + TAP_EDGE:.5e} 0")
        lines.append(f"vn{tap} n{tap} 0 pwl({' '.join(points)})")
        lines.append(f"Xtap{tap} vdd 0 n{tap} t{tap} t{tap}b dll_tap")
    return "\n".join(lines)


def buffer_deck(fref, probe, step, cycles=CYCLES, duty=0.5):
    period = 1 / fref
    saved = " ".join(f"v({node})" for node in PROBES)
    return f"""output buffer bench at {fref / 1e6:g} MHz, taps at {100 * duty:g} %
{spice.header_text()}
{spice.cell_netlist(["dll_tap", "dll_comb", "dll_obuf"])}
{decks.DRIVERS}
{decks.OPTIONS}
vdd vdd 0 {{vdd}}
{tap_sources(period, cycles, duty)}
Xcomb vdd 0 t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b outp outn dll_comb
* the buffer has a supply of its own, so its power is read alone
vbuf vbuf 0 {{vdd}}
Xobuf vbuf 0 outp outn clk_out dll_obuf
* clk_out carries 20 fF and an INVx4
Cload clk_out 0 20f
Xload vbuf 0 clk_out clk_outb bench_inv4
Cloadb clk_outb 0 1f
.control
tran {step:.3g} {cycles * period:.4e}
wrdata {probe} {saved} i(vbuf)
.endc
.end
"""


def buffer_figures(data, vdd, fref, cycles=RECORD_CYCLES):
    """Duty of clk_out and of the differential input over the last whole cycles, and power."""
    time = data["time"]
    stop = time[-1] - 0.01 / fref
    start = stop - cycles / fref
    _, shares = waves.duty_cycles(time, data["v(clk_out)"], vdd / 2, start, stop,
                                  hysteresis=0.1 * vdd)
    _, input_shares = waves.duty_cycles(time, data["v(outp)"] - data["v(outn)"], 0.0, start,
                                        stop, hysteresis=0.02)
    inside = time >= start
    return {"duty_pct": 100 * float(np.mean(shares)),
            "duty_spread_pct": 100 * float(np.ptp(shares)),
            "input_duty_pct": 100 * float(np.mean(input_shares)),
            "buffer_mw": waves.mean_power(time, data["i(vbuf)"], vdd, start, stop) * 1e3,
            "gp_low_v": float(np.min(data["v(xobuf.gp)"][inside])),
            "gp_high_v": float(np.max(data["v(xobuf.gp)"][inside])),
            "xp_low_v": float(np.min(data["v(xobuf.xp)"][inside])),
            "xp_high_v": float(np.max(data["v(xobuf.xp)"][inside])),
            "clk_out_low_v": float(np.min(data["v(clk_out)"][inside])),
            "clk_out_high_v": float(np.max(data["v(clk_out)"][inside]))}


def main():
    corner = spice.corner_name()
    fref = float(sys.argv[1]) * 1e6 if len(sys.argv) > 1 else 800e6
    duty = float(sys.argv[2]) / 100 if len(sys.argv) > 2 else 0.5
    if not 0.4 <= duty <= 0.6:
        raise ValueError(f"tap duty {100 * duty:g} % outside 40 to 60 %")
    if corner not in STEP:
        raise spice.SimError(f"no time step for corner {corner!r}")
    folder = spice.work_dir("obuf") / f"{fref / 1e6:g}_{100 * duty:g}"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text((folder.parent / ".spiceinit").read_text())

    # run and read
    spice.log(f"{corner}: combiner and buffer at {fref / 1e6:g} MHz, taps at {100 * duty:g} %, "
              f"{CYCLES} cycles")
    spice.run(buffer_deck(fref, "obuf.txt", STEP[corner], duty=duty), folder, "obuf")
    data = waves.load(folder / "obuf.txt")
    for name, value in buffer_figures(data, spice.corner_vdd(), fref).items():
        waves.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError, OSError) as error:
        spice.log(f"FAIL {error}")
        sys.exit(1)
