"""Known-answer tests of the plot generator's staircase delays and lock deck"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import plots  # noqa: E402
from benches.lib.spice import SimError  # noqa: E402

VDD = 0.7
LEVELS = plots.staircase_levels(VDD)
# unequal delays, falling with vctrl as a tuning curve does
DELAYS = np.array([600e-12, 540e-12, 470e-12, 410e-12, 370e-12, 350e-12])
STEPS = plots.step_times(DELAYS)


def edges_wave(rises, width=300e-12, ramp=10e-12, stop=None):
    """A pulse train rising at the given times, as time and value arrays."""
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise, rise + ramp, rise + width, rise + width + ramp]
        values += [0.0, VDD, VDD, 0.0]
    times.append(stop or times[-1] + 1e-9)
    values.append(0.0)
    return np.array(times), np.array(values)


def staircase_data(delays, t5_shift=None):
    bounds = np.concatenate(([0.0], np.cumsum(STEPS)))
    t0 = bounds[:-1] + plots.SETTLE + 150e-12
    t5 = t0 + 5 * np.asarray(delays)
    if t5_shift is not None:
        t5 = t5 + t5_shift
    grid = np.linspace(0.0, bounds[-1], 400001)
    first = np.interp(grid, *edges_wave(t0, stop=bounds[-1]))
    last = np.interp(grid, *edges_wave(t5, stop=bounds[-1] + 5e-9))
    return {"time": grid, "v(t0)": first, "v(t5)": last}


def test_step_times_follow_the_delay():
    assert STEPS[0] == pytest.approx(plots.SETTLE + 7.5 * 1.15 * 600e-12)
    assert STEPS[0] > STEPS[-1]


def test_staircase_delays_have_the_known_values():
    delays = plots.staircase_delays(staircase_data(DELAYS), LEVELS, STEPS, VDD)
    assert delays == pytest.approx(DELAYS, abs=0.05e-12)


def test_a_slower_band_than_its_steps_fails():
    # a line twice as slow leaves the first step without its t5
    with pytest.raises(SimError, match="step 0"):
        plots.staircase_delays(staircase_data(DELAYS * 2), LEVELS, STEPS, VDD)


def test_swapped_edges_fail():
    data = staircase_data(DELAYS)
    data["v(t0)"], data["v(t5)"] = data["v(t5)"], data["v(t0)"]
    with pytest.raises(SimError, match="t5 rises before t0"):
        plots.staircase_delays(data, LEVELS, STEPS, VDD)


def test_a_missing_edge_fails():
    data = staircase_data(DELAYS)
    data["v(t5)"] = np.zeros_like(data["time"])
    with pytest.raises(SimError, match="0 t5"):
        plots.staircase_delays(data, LEVELS, STEPS, VDD)


def test_the_staircase_deck_steps_vctrl_and_the_reference(monkeypatch):
    monkeypatch.setenv("CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    deck = plots.staircase_deck(5, LEVELS, STEPS, "probe.txt", 5e-12)
    assert "vctl vctrl 0 pwl(0 0.1500" in deck
    assert f"{LEVELS[-1]:.4f})" in deck
    assert deck.count(".control") == 1 and "stop when" not in deck
    assert f"tran 5p {sum(STEPS):.4e} 0 5p" in deck


def test_lock_band_is_read_from_the_deck(tmp_path):
    levels = {0: "0", 1: "{vdd}", 2: "{vdd}", 3: "0", 4: "{vdd}"}
    deck = "\n".join(f"vband{bit}_src band{bit}_src 0 {level}" for bit, level in levels.items())
    (tmp_path / "lock.sp").write_text(deck + "\n")
    (tmp_path / "lock.txt").write_text("time v(xdut.t0)\n0 0\n1e-9 0.7\n")
    _, band, _, _ = plots.lock_data(tmp_path)
    assert band == 22


def test_lock_data_without_a_band_source_fails(tmp_path):
    (tmp_path / "lock.sp").write_text("vband0_src band0_src 0 0\n")
    with pytest.raises(SimError, match="band1"):
        plots.lock_data(tmp_path)
