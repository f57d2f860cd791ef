#!/usr/bin/env python3
"""Line bench: band coverage and overlap over the control window"""
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.lib import decks, linedeck, seeds, spice, waves  # noqa: E402

BANDS = 32
WINDOW_MARGIN = 0.15
WORKERS = int(os.environ.get("IRIEDGE_WORKERS", "4"))
STOP_NS = 14.0
EDGE_START = 20e-12



def line_deck(band, vctrl, probe, step=None, operating_point=decks.OP_SOURCE_STEPPING):
    """One rising edge through the line at a held control voltage."""
    step = step or decks.max_step(spice.corner_name())
    cells = spice.cell_netlist(["dll_stage", "dll_tap", "dll_bias", "dll_comb", "dll_pfd"])

    # one reference edge is enough for the delay of a rising edge
    return linedeck.LineDeck(
        title=f"line bench, band {band}, vctrl {vctrl:.3f}", band=band, vctrl=vctrl,
        reference=decks.reference_pwl("ref", "in", [20e-9], start=EDGE_START), probe=probe,
        saved=[f"v(t{k})" for k in range(6)] + ["v(vbn)", "v(vbp)"], stop=f"{STOP_NS}n",
        step=step, cells=cells, operating_point=operating_point,
        before_tran=[f"stop when v(t5) > {0.75 * spice.corner_vdd():.4f}"]).text()


def measure(band, vctrl, folder, step=None):
    """Stage delay td = (t5 - t0) / 5 of one rising edge."""
    probe = f"line_b{band}_v{vctrl:.3f}.txt"

    # Source stepping can meet a singular matrix at the bottom of the window
    # (band 1 at 0.150 V, ss_hot), where gmin stepping finds the same point.
    starts = [("source-stepping", line_deck(band, vctrl, probe, step)),
              ("gmin-stepping", line_deck(band, vctrl, probe, step, operating_point=""))]
    seeds.run_starts(folder, f"line_b{band}_v{vctrl:.3f}", starts)
    data = waves.load(folder / probe)
    half = spice.corner_vdd() / 2
    t0 = waves.crossings(data["time"], data["v(t0)"], half, "rise")
    t5 = waves.crossings(data["time"], data["v(t5)"], half, "rise")
    if len(t0) < 1 or len(t5) < 1:
        raise spice.SimError(f"band {band} at {vctrl:.3f} V: no edge through the line "
                             f"within {STOP_NS} ns")
    return (t5[0] - t0[0]) / 5


def overlap(spans):
    """Least overlap of adjacent bands, as a share of the narrower span."""
    worst = None
    for (low_a, high_a), (low_b, high_b) in zip(spans, spans[1:]):
        common = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise ValueError("a band with no span")
        share = 100 * common / narrower
        worst = share if worst is None else min(worst, share)
    return worst


def reach(mid, ends):
    """Least reach of a band beyond its mid-voltage delay, in band steps.

    mid holds the mid-voltage delay of every band, and ends maps a band to its
    delays at the bottom and the top of the window. A band's step is the larger
    of the mid-voltage gaps to its neighbours.
    """
    worst = None
    for band, (slow, fast) in ends.items():
        neighbours = [abs(mid[other] - mid[band]) for other in (band - 1, band + 1)
                      if 0 <= other < len(mid)]
        if not neighbours or max(neighbours) <= 0:
            raise ValueError(f"band {band} has no band step")
        steps = min(slow - mid[band], mid[band] - fast) / max(neighbours)
        worst = steps if worst is None else min(worst, steps)
    if worst is None:
        raise ValueError("no band to judge")
    return worst


def main():
    started = time.time()
    vdd = spice.corner_vdd()
    window = (WINDOW_MARGIN, vdd - WINDOW_MARGIN)
    root = spice.work_dir("line")
    jobs = [(band, vctrl) for band in range(BANDS) for vctrl in window]

    # one run folder a worker
    folders = [root / f"worker{index}" for index in range(WORKERS)]
    for folder in folders:
        spice.work_dir("line")
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text((root / ".spiceinit").read_text())

    def task(index):
        folder = folders[index % WORKERS]
        results = {}
        for band, vctrl in jobs[index::WORKERS]:
            results[(band, vctrl)] = measure(band, vctrl, folder)
            spice.log(f"band {band:2d} at {vctrl:.3f} V: td {results[(band, vctrl)] * 1e12:.1f} ps")
        return results

    delays = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for part in pool.map(task, range(WORKERS)):
            delays.update(part)

    # fout = 1 / td
    spans = []
    table = root / "line_table.csv"
    with open(table, "w") as handle:
        handle.write("band,vctrl_v,td_ps,fout_ghz\n")
        for band in range(BANDS):
            frequencies = []
            for vctrl in window:
                td = delays[(band, vctrl)]
                frequencies.append(1 / td / 1e9)
                handle.write(f"{band},{vctrl:.4f},{td * 1e12:.3f},{1 / td / 1e9:.5f}\n")
            spans.append((min(frequencies), max(frequencies)))
    spice.log(f"table in {table}")

    waves.figure("fmin_ghz", min(low for low, _ in spans))
    waves.figure("fmax_ghz", max(high for _, high in spans))
    waves.figure("overlap_pct", overlap(spans))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves.figure("cpu_min", (usage.ru_utime + usage.ru_stime) / 60)
    waves.figure("wall_min", (time.time() - started) / 60)


if __name__ == "__main__":
    main()
