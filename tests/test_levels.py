"""Detector outputs read only where they have settled"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import loop  # noqa: E402
from benches.lib import waves  # noqa: E402

PS = 1e-12
T = 1.25e-9
VDD = 0.7


def ramps(time, points):
    """Piecewise-linear wave through (time, volts) corners, flat outside them."""
    moments, volts = zip(*points)
    return np.interp(time, moments, volts)


def slow_start(time):
    # From zero at the power-up, through 0.412 V at 500 ps, to the rail at 700 ps
    return ramps(time, [(0.0, 0.0), (300 * PS, 0.0), (500 * PS, 0.412), (700 * PS, VDD)])


def test_settled_levels_skip_a_slow_start():
    time = np.arange(0, 3000 * PS, 2 * PS)
    value = ramps(time, [(0.0, 0.0), (300 * PS, 0.0), (500 * PS, 0.412), (700 * PS, VDD),
                         (1500 * PS, VDD), (1520 * PS, 0.0)])
    at = np.array([500, 1000, 1600, 2200]) * PS
    levels, settled = waves.settled_levels(time, value, at, VDD, 0.25 * T)
    np.testing.assert_array_equal(settled, [False, True, False, True])
    np.testing.assert_array_equal(levels, [False, True, False, False])


def test_settled_levels_in_both_orders():
    time = np.arange(0, 2000 * PS, 2 * PS)
    rising = ramps(time, [(0.0, 0.0), (600 * PS, 0.0), (620 * PS, VDD)])
    falling = VDD - rising
    at = np.array([500, 1200]) * PS
    np.testing.assert_array_equal(waves.settled_levels(time, rising, at, VDD, 0.2 * T)[0],
                                  [False, True])
    np.testing.assert_array_equal(waves.settled_levels(time, falling, at, VDD, 0.2 * T)[0],
                                  [True, False])


def test_settled_levels_miss_an_edge_inside_the_hold():
    # a 100 ps glitch 200 ps before the read, inside the 250 ps hold
    time = np.arange(0, 2000 * PS, 2 * PS)
    value = ramps(time, [(0.0, VDD), (800 * PS, VDD), (810 * PS, 0.0), (900 * PS, 0.0),
                         (910 * PS, VDD)])
    levels, settled = waves.settled_levels(time, value, [1000 * PS, 1200 * PS], VDD, 250 * PS)
    np.testing.assert_array_equal(settled, [False, True])
    np.testing.assert_array_equal(levels, [False, True])


@pytest.mark.parametrize("hold", [0.0, -1 * PS, np.nan])
def test_settled_levels_reject_a_bad_hold(hold):
    time = np.arange(0, 1000 * PS, 2 * PS)
    with pytest.raises(ValueError):
        waves.settled_levels(time, np.zeros_like(time), [500 * PS], VDD, hold)


def test_settled_levels_reject_reads_outside_the_record():
    time = np.arange(0, 1000 * PS, 2 * PS)
    value = np.zeros_like(time)
    with pytest.raises(ValueError, match="outside"):
        waves.settled_levels(time, value, [100 * PS], VDD, 250 * PS)
    with pytest.raises(ValueError, match="outside"):
        waves.settled_levels(time, value, [1200 * PS], VDD, 250 * PS)
    with pytest.raises(ValueError):
        waves.settled_levels(time, value[:-1], [500 * PS], VDD, 250 * PS)


def loop_record(time):
    """Detector outputs of a loop run whose inwin starts slowly, then locked from cycle 2."""
    inwin = slow_start(time)
    data = {"v(inwin)": inwin, "v(late)": np.zeros_like(time),
            "v(tq1)": np.zeros_like(time), "v(tq2)": np.zeros_like(time),
            "v(tq3)": np.full_like(time, VDD), "v(tq4)": np.full_like(time, VDD)}
    return data


def test_loop_reads_past_a_slow_start():
    # The read of the first cycle falls at 500.177 ps, where inwin is at 0.412 V
    time = np.arange(0, 6000 * PS, 4 * PS)
    sample = 500.177 * PS + T * np.arange(4)
    flags, unsettled = loop.detector_flags(time, loop_record(time), sample, VDD, T)
    np.testing.assert_array_equal(unsettled, [True, False, False, False])
    np.testing.assert_array_equal(flags["inwin"], [False, True, True, True])
    ok = loop.logic_sees_lock(flags["inwin"], flags["tq1"], flags["tq2"], flags["tq3"],
                              flags["tq4"])
    np.testing.assert_array_equal(ok, [False, True, True, True])


def test_loop_flags_an_output_that_leaves_the_rails_in_lock():
    time = np.arange(0, 6000 * PS, 4 * PS)
    data = loop_record(time)
    data["v(late)"] = ramps(time, [(0.0, 0.0), (2400 * PS, 0.0), (2450 * PS, 0.35)])
    sample = 0.1e-9 + 0.4 * T + T * np.arange(4)
    flags, unsettled = loop.detector_flags(time, data, sample, VDD, T)
    np.testing.assert_array_equal(unsettled, [True, False, True, True])
    assert not flags["late"].any()
