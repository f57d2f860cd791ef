"""Known-answer tests of the offset bench's measurements"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import offset  # noqa: E402

PS = 1e-12
PERIOD = offset.PERIOD


def pulse(time_points, start, width, edge=2 * PS, high=0.7):
    """Trapezoid from 0 to high, crossing half height at start and start + width."""
    rise = np.clip((time_points - start + edge / 2) / edge, 0, 1)
    fall = np.clip((start + width + edge / 2 - time_points) / edge, 0, 1)
    return high * np.minimum(rise, fall)


def test_cycle_charges_of_square_pulses():
    # 10 uA for 50 ps, then -20 uA for 10 ps: +500 aC and -200 aC
    time_points = np.linspace(0, 2 * PERIOD, 200001)
    current = np.where((time_points > 100 * PS) & (time_points < 150 * PS), 10e-6, 0.0)
    current -= np.where((time_points > PERIOD + 300 * PS) & (time_points < PERIOD + 310 * PS),
                        20e-6, 0.0)
    charges = offset.cycle_charges(time_points, current, [0.0, PERIOD, 2 * PERIOD])
    assert charges == pytest.approx([500e-18, -200e-18], rel=1e-3)


def test_cycle_charges_interpolate_the_bounds():
    # A constant 1 uA over 0.3 ns to 0.8 ns gives 500 aC whatever the sampling
    time_points = np.array([0.0, 0.25e-9, 0.9e-9, 1.0e-9])
    current = np.full(4, 1e-6)
    charges = offset.cycle_charges(time_points, current, [0.3e-9, 0.8e-9])
    assert charges == pytest.approx([500e-18])


@pytest.mark.parametrize("bounds", [[0.0], [0.5e-9, 0.2e-9], [-1e-9, 0.5e-9], [0.0, 3e-9]])
def test_cycle_charges_reject_bad_bounds(bounds):
    time_points = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        offset.cycle_charges(time_points, np.zeros(11), bounds)


def test_zero_skew_interpolates():
    # 15 aC a ps through zero at +2 ps
    skews = np.array([-5, 5]) * PS
    charges = 15e-18 * (skews / PS - 2)
    assert offset.zero_skew(skews, charges) == pytest.approx(2 * PS)
    assert offset.zero_skew(skews[::-1], charges[::-1]) == pytest.approx(2 * PS)


def test_zero_skew_picks_the_bracketing_pair():
    skews = np.array([-20, -10, -4, 4, 10, 20]) * PS
    slopes = np.where(skews < -3 * PS, 10e-18, 20e-18) / PS
    charges = slopes * (skews + 3 * PS)
    # -10 aC at -4 ps and +140 aC at +4 ps, so the straight line crosses at -3.467 ps
    assert offset.zero_skew(skews, charges) == pytest.approx(-3.4667 * PS, abs=0.001 * PS)


def test_zero_skew_without_bracket_is_none():
    skews = np.array([-5, 5]) * PS
    assert offset.zero_skew(skews, np.array([10e-18, 30e-18])) is None
    assert offset.zero_skew(skews, np.array([-30e-18, -10e-18])) is None


def test_zero_skew_rejects_a_falling_charge():
    # A swapped sign would show as charge that falls with the skew
    with pytest.raises(ValueError, match="does not rise"):
        offset.zero_skew(np.array([-5, 5]) * PS, np.array([10e-18, -10e-18]))


@pytest.mark.parametrize("skews, charges", [
    ([1e-12], [0.0]),
    ([1e-12, 1e-12], [-1e-18, 1e-18]),
    ([0.0, np.nan], [-1e-18, 1e-18]),
    ([0.0, 1e-12], [-1e-18]),
])
def test_zero_skew_rejects_garbled_input(skews, charges):
    with pytest.raises(ValueError):
        offset.zero_skew(np.array(skews), np.array(charges))


def test_side_slopes_of_unequal_sides():
    # dn side 12 aC/ps, up side 16 aC/ps, zero at +1 ps
    skews = np.array([-20, -10, -4, 4, 10, 20]) * PS
    charges = np.where(skews < PS, 12e-6, 16e-6) * (skews - PS)
    dn, up = offset.side_slopes(skews, charges, PS)
    assert dn == pytest.approx(12e-6)
    assert up == pytest.approx(16e-6)
    dn, up = offset.side_slopes(skews[::-1], charges[::-1], PS)
    assert (dn, up) == (pytest.approx(12e-6), pytest.approx(16e-6))


def test_side_slopes_need_two_points_a_side():
    with pytest.raises(ValueError):
        offset.side_slopes(np.array([-4, 4, 10]) * PS, np.array([-1, 1, 2]) * 1e-18, 0.0)


def test_overlaps_of_known_pulses():
    # up 60 ps from 100 ps, dn 45 ps from 110 ps: both high for 45 ps
    time_points = np.linspace(0, PERIOD, 125001)
    up = pulse(time_points, 100 * PS, 60 * PS)
    dn = pulse(time_points, 110 * PS, 45 * PS)
    both = offset.overlaps(time_points, up, dn, 0.35, [0.0], [PERIOD])
    assert both == pytest.approx([45 * PS], abs=0.05 * PS)
    swapped = offset.overlaps(time_points, dn, up, 0.35, [0.0], [PERIOD])
    assert swapped == pytest.approx([45 * PS], abs=0.05 * PS)


def test_overlaps_need_one_pulse_each():
    time_points = np.linspace(0, PERIOD, 12501)
    up = pulse(time_points, 100 * PS, 60 * PS) + pulse(time_points, 600 * PS, 60 * PS)
    dn = pulse(time_points, 110 * PS, 45 * PS)
    with pytest.raises(ValueError, match="single pulse"):
        offset.overlaps(time_points, up, dn, 0.35, [0.0], [PERIOD])
    with pytest.raises(ValueError, match="single pulse"):
        offset.overlaps(time_points, np.zeros_like(up), dn, 0.35, [0.0], [PERIOD])


def test_measure_reads_skew_charge_and_overlap():
    # Two measured cycles with the line 3 ps short, then 5 ps long; the pump
    # puts 14 aC a ps of up width net of a fixed 40 aC of dn
    vdd = 0.7
    time_points = np.linspace(0, 5 * PERIOD, 500001)
    n0 = np.zeros_like(time_points)
    n5 = np.zeros_like(time_points)
    up = np.zeros_like(time_points)
    dn = np.zeros_like(time_points)
    current = np.zeros_like(time_points)
    for cycle, skew in enumerate([0.0, 0.0, -3 * PS, 5 * PS, 5 * PS]):
        edge = 0.3e-9 + cycle * PERIOD
        n0 += pulse(time_points, edge, PERIOD / 2, 20 * PS)
        n5 += pulse(time_points, edge + skew, PERIOD / 2, 20 * PS)
        up_width = 50 * PS + max(skew, 0.0)
        dn_width = 50 * PS + max(-skew, 0.0)
        up += pulse(time_points, edge + 20 * PS, up_width)
        dn += pulse(time_points, edge + 20 * PS, dn_width)
        window = (time_points > edge + 20 * PS) & (time_points < edge + 20 * PS + 1e-11)
        current += np.where(window, (14e-18 * skew / PS - 40e-18) / 1e-11, 0.0)
    data = {"time": time_points, "v(n0)": n0, "v(n5)": n5, "v(up)": up, "v(dn)": dn,
            "i(vhold)": current}
    skews, charges, both = offset.measure(data, [2, 3], vdd)
    assert skews == pytest.approx([-3 * PS, 5 * PS], abs=0.01 * PS)
    assert charges == pytest.approx([-82e-18, 30e-18], rel=2e-3)
    assert both == pytest.approx([50 * PS, 50 * PS], abs=0.05 * PS)
    assert offset.zero_skew(skews, charges) == pytest.approx(2.857 * PS, abs=0.01 * PS)
    with pytest.raises(ValueError):
        offset.measure(data, [2, 7], vdd)


def test_schedule_holds_the_first_skew_then_steps():
    cycle_skews, cycles = offset.schedule((-5 * PS, 5 * PS), first=2)
    assert cycle_skews == [-5 * PS, -5 * PS, -5 * PS, 5 * PS]
    assert cycles == [2, 3]
