"""Matching bench checks"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import matching  # noqa: E402

PS = 1e-12


def combiner_output(time_points, flips, ramp=10 * PS):
    """outp and outn of a combiner whose output steps through zero at each flip, alternately."""
    level = np.ones_like(time_points)
    for index, moment in enumerate(flips):
        sign = -1 if index % 2 == 0 else 1
        level = level + sign * 2 * np.clip((time_points - moment) / ramp + 0.5, 0, 1)
    return 0.05 * level, -0.05 * level


# pair delays

def test_pair_delays_on_both_sides_of_the_gates():
    time_points = np.linspace(0, 1e-9, 20001)
    flips = [200 * PS, 325 * PS, 450 * PS]
    outp, outn = combiner_output(time_points, flips)
    gates = [197 * PS, 328 * PS, 450.5 * PS]
    print("flips 3 ps late, 3 ps early and 0.5 ps early against their gates")
    delays = matching.pair_delays(time_points, outp, outn, gates)
    assert delays == pytest.approx([3 * PS, -3 * PS, -0.5 * PS], abs=0.05 * PS)


def test_pair_delays_fail_without_a_nearby_crossing():
    time_points = np.linspace(0, 1e-9, 20001)
    outp, outn = combiner_output(time_points, [200 * PS])
    print("a gate crossing 100 ps from the only output crossing")
    with pytest.raises(ValueError, match="no combiner crossing"):
        matching.pair_delays(time_points, outp, outn, [300 * PS])
    print("an output that never crosses")
    with pytest.raises(ValueError, match="never crosses"):
        matching.pair_delays(time_points, np.ones_like(time_points),
                             np.zeros_like(time_points), [300 * PS])


# bias-line pole

def first_order(time_points, start, pole, change, initial=0.4):
    tau = 1 / (2 * math.pi * pole)
    return initial + change * np.where(time_points > start,
                                       1 - np.exp(-(time_points - start) / tau), 0.0)


@pytest.mark.parametrize("change", [5e-3, -5e-3])
def test_pole_of_a_single_pole_step(change):
    time_points = np.linspace(0, 4e-9, 8001)
    print(f"500 MHz pole, step of {change * 1e3:+.0f} mV")
    pole, measured = matching.settle_pole(time_points, first_order(time_points, 0.5e-9, 500e6,
                                                                   change), 0.5e-9)
    assert pole == pytest.approx(500e6, rel=0.01)
    assert measured == pytest.approx(change, rel=0.01)


def test_two_poles_give_a_lower_figure():
    time_points = np.linspace(0, 6e-9, 12001)
    start = 0.5e-9
    print("two 1 GHz poles in cascade")
    tau = 1 / (2 * math.pi * 1e9)
    moment = np.clip(time_points - start, 0, None)
    value = 0.3 + 0.01 * (1 - (1 + moment / tau) * np.exp(-moment / tau))
    pole, _ = matching.settle_pole(time_points, value, start)
    # 63 % of two equal poles takes 2.15 time constants
    assert pole == pytest.approx(1e9 / 2.146, rel=0.01)


def test_pole_fails_on_an_unsettled_or_missing_step():
    time_points = np.linspace(0, 4e-9, 8001)
    print("a 50 MHz pole does not settle within 3.5 ns")
    with pytest.raises(ValueError, match="not settled"):
        matching.settle_pole(time_points, first_order(time_points, 0.5e-9, 50e6, 0.01), 0.5e-9)
    print("no step at all")
    with pytest.raises(ValueError, match="no step"):
        matching.settle_pole(time_points, np.full_like(time_points, 0.4), 0.5e-9)
    print("a step after the end of the record")
    with pytest.raises(ValueError, match="does not cover"):
        matching.settle_pole(time_points, np.full_like(time_points, 0.4), 5e-9)


# loop gain

def test_loop_gain_units_and_sign():
    print("10 uA into 220 fF with 2000 ps/V on either sign of the slope")
    assert matching.loop_gain(10.0, 2000.0, 220.0) == pytest.approx(0.0909, rel=1e-3)
    assert matching.loop_gain(10.0, -2000.0, 220.0) == pytest.approx(0.0909, rel=1e-3)
    assert matching.loop_gain(20.0, 2000.0, 220.0) == pytest.approx(0.1818, rel=1e-3)
    with pytest.raises(ValueError):
        matching.loop_gain(0.0, 2000.0, 220.0)
    with pytest.raises(ValueError):
        matching.loop_gain(10.0, 2000.0, -1.0)
