"""Known-answer tests of the figures that the line and loop benches compute"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import line, loop  # noqa: E402
from benches.lib import decks, spice, waves  # noqa: E402


def test_overlap_of_two_bands():
    # 3.0-4.0 and 3.5-4.5 GHz share 0.5 of a 1.0 GHz span
    assert line.overlap([(3.0, 4.0), (3.5, 4.5)]) == pytest.approx(50.0)


def test_overlap_uses_the_narrower_band():
    # 3.0-5.0 and 4.0-4.5: common 0.5, narrower span 0.5
    assert line.overlap([(3.0, 5.0), (4.0, 4.5)]) == pytest.approx(100.0)
    assert line.overlap([(4.0, 4.5), (3.0, 5.0)]) == pytest.approx(100.0)


def test_overlap_picks_the_worst_pair_in_either_order():
    spans = [(3.0, 4.0), (3.5, 4.5), (4.4, 5.4)]
    assert line.overlap(spans) == pytest.approx(10.0)
    assert line.overlap(spans[::-1]) == pytest.approx(10.0)


def test_overlap_of_a_gap_is_negative():
    assert line.overlap([(3.0, 3.5), (4.0, 4.5)]) == pytest.approx(-100.0)


def test_overlap_rejects_an_empty_band():
    with pytest.raises(ValueError):
        line.overlap([(3.0, 3.0), (3.0, 4.0)])


def test_output_periods_by_slot():
    period = 1.25e-9
    slots = np.array([240e-12, 250e-12, 260e-12, 250e-12, 250e-12])
    t0 = np.arange(4) * period
    edges = []
    for start in t0:
        edges.extend(start + 10e-12 + np.concatenate(([0.0], np.cumsum(slots))))
    edges = np.unique(np.round(np.array(edges), 15))
    result = loop.output_periods(edges, t0)
    assert result == pytest.approx(list(slots), abs=1e-15)


def test_output_periods_swapped_slots_differ():
    period = 1.25e-9
    t0 = np.arange(4) * period
    slots = [260e-12, 240e-12, 250e-12, 250e-12, 250e-12]
    edges = np.concatenate([start + 5e-12 + np.concatenate(([0.0], np.cumsum(slots)))
                            for start in t0])
    result = loop.output_periods(np.unique(np.round(edges, 15)), t0)
    assert result[0] == pytest.approx(260e-12)
    assert result[1] == pytest.approx(240e-12)


def test_output_periods_without_whole_cycles_fail():
    with pytest.raises(ValueError):
        loop.output_periods(np.array([0.1e-9, 0.3e-9]), np.array([0.0, 1.25e-9]))


def test_logic_sees_lock_only_on_0011_with_the_window():
    ones = np.ones(4, dtype=bool)
    zeros = np.zeros(4, dtype=bool)
    assert loop.logic_sees_lock(ones, zeros, zeros, ones, ones).all()

    # The reversed pattern, a short line (0001) and a closed window are not lock
    assert not loop.logic_sees_lock(ones, ones, ones, zeros, zeros).any()
    assert not loop.logic_sees_lock(ones, zeros, zeros, zeros, ones).any()
    assert not loop.logic_sees_lock(zeros, zeros, zeros, ones, ones).any()


def test_loop_bandwidth_takes_the_larger_gain():
    assert loop.loop_bandwidth(0.53, 0.36, 800e6) / 1e6 == pytest.approx(101.06, abs=0.01)
    assert loop.loop_bandwidth(0.36, 0.53, 800e6) / 1e6 == pytest.approx(101.06, abs=0.01)
    assert loop.loop_bandwidth(0.25, 0.2, 800e6) / 1e6 == pytest.approx(36.88, abs=0.01)


def test_loop_bandwidth_fails_on_a_gain_out_of_range():
    with pytest.raises(ValueError):
        loop.loop_bandwidth(1.2, 0.3, 800e6)
    with pytest.raises(ValueError):
        loop.loop_bandwidth(0.3, -0.1, 800e6)


def test_model_error_is_relative_to_the_transistors():
    assert loop.model_error(12e-9, 10e-9) == pytest.approx(20.0)
    assert loop.model_error(10e-9, 12e-9) == pytest.approx(100 * 2 / 12)
    assert loop.model_error(8e-9, 10e-9) == pytest.approx(20.0)


@pytest.mark.parametrize("model,transistors", [(0.0, 5e-9), (5e-9, 0.0), (-1e-9, 5e-9),
                                               (float("nan"), 5e-9)])
def test_model_error_rejects_no_settling(model, transistors):
    with pytest.raises(ValueError):
        loop.model_error(model, transistors)
def test_reach_in_band_steps():
    # steps of 10 ps, band 1 reaching 30 ps slower and 20 ps faster than its mid delay
    mid = [100.0, 110.0, 120.0]
    assert line.reach(mid, {1: (140.0, 90.0)}) == pytest.approx(2.0)
    assert line.reach(mid, {1: (130.0, 60.0)}) == pytest.approx(2.0)


def test_reach_takes_the_larger_neighbouring_step():
    mid = [100.0, 105.0, 125.0]
    assert line.reach(mid, {1: (145.0, 65.0)}) == pytest.approx(2.0)
    assert line.reach(mid[::-1], {1: (145.0, 65.0)}) == pytest.approx(2.0)


def test_reach_picks_the_worst_band_in_either_order():
    mid = [100.0, 110.0, 120.0, 130.0]
    ends = {0: (150.0, 50.0), 2: (125.0, 90.0)}
    assert line.reach(mid, ends) == pytest.approx(0.5)
    assert line.reach(mid, dict(reversed(list(ends.items())))) == pytest.approx(0.5)


def test_reach_edge_band_has_one_neighbour():
    assert line.reach([100.0, 110.0], {0: (130.0, 70.0)}) == pytest.approx(3.0)


def test_reach_with_swapped_ends_is_negative():
    assert line.reach([100.0, 110.0, 120.0], {1: (80.0, 140.0)}) == pytest.approx(-3.0)


@pytest.mark.parametrize("mid, ends", [
    ([100.0, 110.0], {}),
    ([100.0, 100.0], {0: (130.0, 70.0)}),
    ([100.0], {0: (130.0, 70.0)}),
])
def test_reach_rejects_missing_input(mid, ends):
    with pytest.raises(ValueError):
        line.reach(mid, ends)


def test_reach_rejects_a_band_out_of_range():
    with pytest.raises(IndexError):
        line.reach([100.0, 110.0], {2: (130.0, 70.0)})


def test_every_corner_has_a_maximum_step():
    for corner in spice.corners():
        assert 0 < decks.max_step(corner) <= 5e-12
    assert decks.max_step("ff_cold") == pytest.approx(2e-12)


def test_maximum_step_of_an_unknown_corner_fails():
    with pytest.raises(ValueError):
        decks.max_step("nocorner")


def test_line_deck_carries_the_corner_step(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    for corner, step in (("ff_cold", "2p"), ("tt", "5p")):
        monkeypatch.setenv("CORNER", corner)
        deck = line.line_deck(0, 0.3, "probe.txt")
        analysis = [text for text in deck.splitlines() if text.startswith("tran ")]
        assert analysis == [f"tran 5p {line.STOP_NS}n 0 {step}"]


def test_pump_idle_sets_each_latch_to_its_rail():
    text = decks.pump_idle("xcp", 0.7)
    settings = dict(item.split("=") for item in text.split())
    assert settings["v(xcp.ub)"] == "0.7"
    assert settings["v(xcp.ua)"] == "0"
    assert settings["v(xcp.enb)"] == "0"
    assert len(settings) == len(decks.PUMP_IDLE)


def test_drift_of_a_ramp():
    errors = 1.5e-12 + 0.08e-12 * np.arange(16)
    assert waves.drift_per_cycle(errors) == pytest.approx(0.08e-12)
    assert waves.drift_per_cycle(errors[::-1]) == pytest.approx(-0.08e-12)


def test_drift_of_a_flat_error_with_alternating_noise():
    errors = 0.3e-12 + 0.02e-12 * (-1.0) ** np.arange(16)
    assert abs(waves.drift_per_cycle(errors)) < 0.005e-12


@pytest.mark.parametrize("errors", [[1.0, 2.0], [1.0, np.nan, 2.0], [[1.0, 2.0, 3.0]]])
def test_drift_rejects_short_or_garbled_errors(errors):
    with pytest.raises(ValueError):
        waves.drift_per_cycle(errors)


def test_settled_cycle_of_a_first_order_creep():
    # K = 0.1 from 10 ps: the slope at mid-window is about 0.1 e, under the limit once
    # e < 0.5 ps, about 29 cycles on, so the window starts about 7.5 cycles earlier
    errors = 2e-12 - 10e-12 * 0.9 ** np.arange(80)
    settled = loop.settled_cycle(errors)
    window = errors[settled:settled + loop.SPE_CYCLES]
    assert abs(waves.drift_per_cycle(window)) < loop.DRIFT_LIMIT
    earlier = errors[settled - 1:settled - 1 + loop.SPE_CYCLES]
    assert abs(waves.drift_per_cycle(earlier)) >= loop.DRIFT_LIMIT
    assert 20 < settled < 26


def test_settled_cycle_is_none_while_the_last_window_drifts():
    errors = 0.1e-12 * np.arange(40)
    assert loop.settled_cycle(errors) is None
    assert loop.settled_cycle(np.zeros(10)) is None


def test_settled_cycle_of_a_flat_error_is_zero():
    assert loop.settled_cycle(np.full(30, 1e-12)) == 0


def test_dump_offset_at_a_moment_in_either_direction():
    time = np.linspace(0, 10e-9, 101)
    vctrl = np.full_like(time, 0.35)
    dump = 0.35 - 0.2 * np.exp(-time / 2e-9)
    assert loop.dump_offset(time, dump, vctrl, 2e-9) == pytest.approx(0.2 / np.e, rel=1e-3)
    assert loop.dump_offset(time, vctrl, dump, 2e-9) == pytest.approx(0.2 / np.e, rel=1e-3)
    assert loop.dump_offset(time, dump, vctrl, 8e-9) < loop.dump_offset(time, dump, vctrl, 4e-9)


@pytest.mark.parametrize("moment", [-1e-9, 11e-9])
def test_dump_offset_outside_the_record_fails(moment):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        loop.dump_offset(time, np.zeros(11), np.zeros(11), moment)


def test_dump_offset_of_a_garbled_record_fails():
    time = np.linspace(0, 10e-9, 11)
    garbled = np.zeros(11)
    garbled[4] = np.nan
    with pytest.raises(ValueError):
        loop.dump_offset(time, garbled, np.zeros(11), 5e-9)
    with pytest.raises(ValueError):
        loop.dump_offset(time, np.zeros(10), np.zeros(11), 5e-9)


def alternating_clock(first, second, cycles=10, period=250e-12):
    """Clock whose cycles are high for first and second of the period in turn."""
    time = np.arange(0, (cycles + 1) * period, 1e-12)
    points_t, points_v = [0.0], [0.0]
    for cycle in range(cycles):
        rise = 50e-12 + cycle * period
        share = first if cycle % 2 == 0 else second
        for moment, level in ((rise, 0.7), (rise + share * period, 0.0)):
            points_t += [moment, moment + 20e-12]
            points_v += [points_v[-1], level]
    points_t.append(time[-1])
    points_v.append(0.0)
    return time, np.interp(time, points_t, points_v)


def test_output_duty_of_a_known_clock():
    time, value = alternating_clock(0.40, 0.40)
    duty = loop.output_duty(time, value, 0.7, 0, time[-1])
    assert duty["duty_pct"] == pytest.approx(40.0, abs=1e-4)
    assert duty["duty_spread_pct"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.40, 0.60), (0.60, 0.40)])
def test_output_duty_spread_in_either_order(first, second):
    time, value = alternating_clock(first, second, cycles=11)
    duty = loop.output_duty(time, value, 0.7, 0, time[-1])
    assert duty["duty_pct"] == pytest.approx(50.0, abs=1e-4)
    assert duty["duty_spread_pct"] == pytest.approx(20.0, abs=1e-4)


def test_output_duty_fails_without_whole_cycles():
    time, value = alternating_clock(0.40, 0.40, cycles=1)
    with pytest.raises(ValueError):
        loop.output_duty(time, value, 0.7, 0, time[-1])


def test_reference_duty_of_a_long_and_an_inverted_reference():
    reference_time, reference = alternating_clock(0.51, 0.51, period=1.25e-9)
    end = reference_time[-1]
    assert loop.reference_duty(reference_time, reference, 0.7, 0, end) == pytest.approx(
        51.0, abs=1e-3)
    assert loop.reference_duty(reference_time, 0.7 - reference, 0.7, 0, end) == pytest.approx(
        49.0, abs=1e-3)


def test_reference_duty_fails_on_a_garbled_reference():
    reference_time, reference = alternating_clock(0.51, 0.51, period=1.25e-9)
    garbled = reference.copy()
    garbled[len(garbled) // 2] = np.nan
    with pytest.raises(ValueError):
        loop.reference_duty(reference_time, garbled, 0.7, 0, reference_time[-1])
    with pytest.raises(ValueError):
        loop.reference_duty(reference_time, np.full_like(reference, 0.35), 0.7, 0,
                            reference_time[-1])
    with pytest.raises(ValueError):
        loop.reference_duty(reference_time[:10], reference[:10], 0.7, 0, reference_time[9])


def test_own_duty_takes_the_measured_part():
    duty = loop.own_duty(52.74, 51.0, 52.80, 50.14)
    assert duty["duty_ref_part_pct"] == pytest.approx(2.66, abs=1e-9)
    assert duty["duty_own_pct"] == pytest.approx(50.08, abs=1e-9)
    assert duty["duty_ref_part_linear_pct"] == pytest.approx(5.0, abs=1e-9)


def test_own_duty_of_a_short_reference():
    duty = loop.own_duty(47.0, 49.0, 48.5, 50.5)
    assert duty["duty_ref_part_pct"] == pytest.approx(-2.0, abs=1e-9)
    assert duty["duty_own_pct"] == pytest.approx(49.0, abs=1e-9)
    assert duty["duty_ref_part_linear_pct"] == pytest.approx(-5.0, abs=1e-9)


def test_own_duty_does_not_swap_the_buffer_runs():
    forward = loop.own_duty(53.0, 51.0, 52.0, 50.0)
    swapped = loop.own_duty(53.0, 51.0, 50.0, 52.0)
    assert forward["duty_own_pct"] == pytest.approx(51.0, abs=1e-9)
    assert swapped["duty_own_pct"] == pytest.approx(55.0, abs=1e-9)


@pytest.mark.parametrize("values", [(math.nan, 51.0, 52.8, 50.1), (52.7, 51.0, math.inf, 50.1),
                                    (52.7, 51.0, 52.8, 0.0), (52.7, 151.0, 52.8, 50.1),
                                    (52.7, 51.0, 52.8, -50.1)])
def test_own_duty_fails_on_a_garbled_duty(values):
    with pytest.raises(ValueError):
        loop.own_duty(*values)
