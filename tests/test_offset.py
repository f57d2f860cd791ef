"""Offset bench measurements"""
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


# charge a cycle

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


# zero-charge skew

def test_zero_skew_of_a_straight_line():
    # 15 aC a ps through zero at +2 ps, in both orders
    skews = np.arange(-6, 7) * PS
    charges = 15e-18 * (skews / PS - 2)
    zero, slope = offset.zero_skew(skews, charges)
    assert zero == pytest.approx(2 * PS, abs=1e-3 * PS)
    assert slope == pytest.approx(15e-18 / PS)
    assert offset.zero_skew(skews[::-1], charges[::-1])[0] == pytest.approx(2 * PS, abs=1e-3 * PS)


def test_zero_skew_of_unequal_sides_and_one_read_near_it():
    # 18 aC a ps below -1 ps and 22 above it, a 20 % kink: the line through
    # +-12 ps misses the crossing, and one read at its zero comes within 0.3 ps
    skews = np.array([-12, 12]) * PS
    for below, above in ((18e-18, 22e-18), (22e-18, 18e-18)):
        def charge(skew):
            return (below if skew < -PS else above) * (skew / PS + 1)
        zero, slope = offset.zero_skew(skews, [charge(skew) for skew in skews])
        assert zero == pytest.approx(-PS, abs=2.5 * PS)
        assert offset.nearer_zero(zero, charge(zero), slope)[0] == pytest.approx(-PS, abs=0.3 * PS)


def test_zero_skew_of_a_sparse_bracket():
    # only the bracketing pair lies near the crossing at +7 ps
    skews = np.array([0, 6, 13]) * PS
    charges = 12e-18 * (skews / PS - 7)
    assert offset.zero_skew(skews, charges)[0] == pytest.approx(7 * PS)


def test_zero_skew_extrapolates_a_little():
    # every charge positive; the line through the three lowest points
    # crosses 3 ps below the first skew
    skews = np.array([-10, -8, -6, 0, 6]) * PS
    charges = 20e-18 * (skews / PS + 13)
    assert offset.zero_skew(skews, charges)[0] == pytest.approx(-13 * PS)
    charges = 20e-18 * (skews / PS - 9)
    assert offset.zero_skew(skews, charges)[0] == pytest.approx(9 * PS)


def test_zero_skew_refuses_a_far_extrapolation():
    skews = np.array([-10, -8, -6, 0, 6]) * PS
    with pytest.raises(ValueError, match="beyond"):
        offset.zero_skew(skews, 20e-18 * (skews / PS + 30))


def test_zero_skew_rejects_a_falling_charge():
    # a swapped sign shows as charge that falls with the skew
    skews = np.arange(-4, 5) * PS
    with pytest.raises(ValueError, match="does not rise"):
        offset.zero_skew(skews, -15e-18 * skews / PS)


@pytest.mark.parametrize("skews, charges", [
    ([1e-12, 2e-12], [0.0, 1e-18]),
    ([1e-12, 1e-12, 2e-12], [-1e-18, 0.0, 1e-18]),
    ([0.0, np.nan, 2e-12], [-1e-18, 0.0, 1e-18]),
    ([0.0, 1e-12, 2e-12], [-1e-18, 1e-18]),
])
def test_zero_skew_rejects_garbled_input(skews, charges):
    with pytest.raises(ValueError):
        offset.zero_skew(np.array(skews), np.array(charges))


# sampler and zero reads

def test_late_at_takes_only_what_the_samples_settle():
    samples = [(-4 * PS, 0), (-1 * PS, 0), (2 * PS, 1), (6 * PS, 1)]
    assert offset.late_at(samples, 3 * PS) == 1
    assert offset.late_at(samples, -2 * PS) == 0
    assert offset.late_at(samples, 0.5 * PS) is None
    assert offset.late_at(samples[::-1], 7 * PS) == 1


def test_sampler_bracket_in_both_orders():
    samples = [(-4 * PS, 0), (-1 * PS, 0), (2 * PS, 1), (6 * PS, 1)]
    assert offset.sampler_bracket(samples) == pytest.approx((-1 * PS, 2 * PS))
    assert offset.sampler_bracket(samples[::-1]) == pytest.approx((-1 * PS, 2 * PS))
    low, high = offset.sampler_bracket([(-4 * PS, 0), (-3 * PS, 0)])
    assert low == pytest.approx(-3 * PS) and high == np.inf


def test_sampler_bracket_refuses_a_mixed_span():
    with pytest.raises(ValueError):
        offset.sampler_bracket([(3 * PS, 0), (-1 * PS, 1)])


def test_nearer_zero_from_one_pair():
    # -30 aC at +2 ps with 15 aC a ps puts the zero at +4 ps, not at 0 or +1
    assert offset.nearer_zero(2 * PS, -30e-18, 15e-18 / PS) == (pytest.approx(4 * PS), False)
    assert offset.nearer_zero(2 * PS, 30e-18, 15e-18 / PS)[0] == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(ValueError):
        offset.nearer_zero(0.0, 1e-18, -15e-18 / PS)


def test_nearer_zero_cuts_a_far_zero_in_both_directions():
    assert offset.nearer_zero(0.0, 300e-18, 15e-18 / PS) == (pytest.approx(-10 * PS), True)
    assert offset.nearer_zero(1 * PS, -300e-18, 15e-18 / PS) == (pytest.approx(11 * PS), True)


def test_code_zero_interpolates_a_bracket_in_either_order():
    # -12 aC at +1.5 ps and +15 aC at +2.9 ps cross at +2.122 ps, where the
    # nominal 11 aC a ps from either read alone gives +2.59 or +1.54 ps
    reads = [(1.5 * PS, -12e-18), (2.9 * PS, 15e-18)]
    for order in (reads, reads[::-1]):
        zero, cut, bracketed = offset.code_zero(order, 11e-18 / PS)
        assert zero == pytest.approx(2.1222 * PS, abs=0.001 * PS)
        assert not cut and bracketed


def test_code_zero_takes_the_narrowest_bracket():
    reads = [(0.0, -20e-18), (3 * PS, 10e-18), (1 * PS, -5e-18), (2 * PS, 5e-18)]
    zero, _, bracketed = offset.code_zero(reads, 11e-18 / PS)
    assert zero == pytest.approx(1.5 * PS) and bracketed


def test_code_zero_of_a_wide_bracket_or_one_side():
    # a 3 ps bracket is too wide: the read with less charge and the slope give it
    zero, cut, bracketed = offset.code_zero([(0.0, -30e-18), (3 * PS, 20e-18)], 10e-18 / PS)
    assert zero == pytest.approx(1 * PS) and not bracketed and not cut
    # both reads early: the one with less charge and the slope give it
    zero, cut, bracketed = offset.code_zero([(0.0, -30e-18), (2 * PS, -11e-18)], 11e-18 / PS)
    assert zero == pytest.approx(3 * PS) and not cut and not bracketed
    zero, cut, _ = offset.code_zero([(0.0, 300e-18)], 15e-18 / PS)
    assert zero == pytest.approx(-10 * PS) and cut


@pytest.mark.parametrize("reads", [[], [(0.0, float("nan"))], [(float("inf"), 1e-18)]])
def test_code_zero_refuses_no_read_or_a_garbled_one(reads):
    with pytest.raises(ValueError):
        offset.code_zero(reads, 11e-18 / PS)


# trim walk

def walk(errors, sampler, start=64):
    """Run the walk on an error a code and a sampler threshold, as the bench reads them."""
    trim = offset.TrimWalk(start=start)
    code = trim.code
    while code is not None:
        late = int(errors[code] > sampler)
        code = trim.read([late, late])
    return trim


def test_walk_steps_down_then_back_by_single_codes_to_where_late_flips():
    # +4 ps at code 64 and 0.4 ps a code, sampler at +0.5 ps: late at 64, 60 and 56
    # (+0.8 ps), early at 52, then single codes up to 56, where late flips again
    errors = {code: (4 + 0.4 * (code - 64)) * PS for code in range(128)}
    trim = walk(errors, 0.5 * PS)
    assert trim.path == [64, 60, 56, 52, 53, 54, 55, 56]
    assert trim.code == 56 and trim.reason == "reversal"


def test_walk_steps_up_from_early():
    # -3 ps at code 64, 0.45 ps a code, sampler at -1 ps: late first at 72, early again at 68
    errors = {code: (-3 + 0.45 * (code - 64)) * PS for code in range(128)}
    trim = walk(errors, -1 * PS)
    assert trim.path == [64, 68, 72, 71, 70, 69, 68]
    assert trim.reason == "reversal"


def test_walk_stops_after_its_travel():
    errors = {code: (30 + 0.4 * (code - 64)) * PS for code in range(128)}
    trim = walk(errors, 0.0)
    assert trim.path == list(range(64, 43, -4))
    assert trim.reason == "travel"


def test_walk_stops_at_the_end_of_the_range():
    errors = {code: 30 * PS for code in range(128)}
    trim = walk(errors, 0.0, start=10)
    assert trim.path == [10, 6, 2] and trim.reason == "range"
    trim = walk({code: -30 * PS for code in range(128)}, 0.0, start=118)
    assert trim.path == [118, 122, 126] and trim.reason == "range"


def test_walk_takes_at_most_a_coarse_step_of_single_codes():
    trim = offset.TrimWalk()
    assert [trim.read(flags) for flags in ([1, 1], [0, 0], [0, 0], [0, 0], [0, 0])] == [
        60, 61, 62, 63, 64]
    assert trim.read([0, 0]) is None and trim.reason == "travel"


def test_walk_holds_on_a_split_read():
    trim = offset.TrimWalk()
    assert trim.read([1, 0]) is None
    assert trim.code == 64 and trim.reason == "split"
    with pytest.raises(ValueError):
        trim.read([1, 1])


@pytest.mark.parametrize("flags", [[], [2, 2], [None, 1]])
def test_walk_refuses_a_bad_read(flags):
    with pytest.raises(ValueError):
        offset.TrimWalk().read(flags)


# waveform reading

def synthetic_run(skews, enabled, vdd=0.7, late_at=0.5 * PS, lag=0.0):
    """Waveforms of a pump that puts 14 aC a ps of up width net of 40 aC.

    The n0 edges come lag after their scheduled times, and the rest with them.
    """
    count = len(skews)
    time_points = np.linspace(0, offset.FIRST_EDGE + (count + 0.5) * PERIOD + lag, 60001 * count)
    waves_out = {name: np.zeros_like(time_points) for name in
                 ("v(n0)", "v(n5)", "v(up)", "v(dn)", "v(late)", "v(inwin)", "i(vhold)")}
    for index, (skew, on) in enumerate(zip(skews, enabled)):
        edge = offset.FIRST_EDGE + index * PERIOD + lag
        waves_out["v(n0)"] += pulse(time_points, edge, PERIOD / 2, 20 * PS)
        waves_out["v(n5)"] += pulse(time_points, edge + skew, PERIOD / 2, 20 * PS)
        waves_out["v(up)"] += pulse(time_points, edge + 20 * PS, 50 * PS + max(skew, 0.0))
        waves_out["v(dn)"] += pulse(time_points, edge + 20 * PS, 50 * PS + max(-skew, 0.0))
        sample = (time_points > edge + 50 * PS) & (time_points < edge + 0.9 * PERIOD)
        waves_out["v(late)"] += np.where(sample & (skew > late_at), vdd, 0.0)
        waves_out["v(inwin)"] += np.where(sample & (abs(skew) < 10 * PS), vdd, 0.0)
        if on:
            window = (time_points > edge + 20 * PS) & (time_points < edge + 30 * PS)
            waves_out["i(vhold)"] += np.where(window, (14e-18 * skew / PS - 40e-18) / 1e-11, 0.0)
    waves_out["time"] = time_points
    waves_out["v(xcp.dump)"] = np.full_like(time_points, 0.352)
    waves_out["v(vctrl)"] = np.full_like(time_points, 0.35)
    waves_out["v(xcp.vbp)"] = np.full_like(time_points, 0.44)
    return waves_out


def cut_record(data, stop):
    keep = data["time"] <= stop
    return {name: values[keep] for name, values in data.items()}


def test_read_cycles_gives_skew_charge_and_flags():
    skews = [0.0, -3 * PS, 5 * PS]
    data = synthetic_run(skews, [False, True, True])
    rows = offset.read_cycles(data, 3, 0.7, [False, True, True])
    assert [row["skew"] for row in rows] == pytest.approx(skews, abs=0.02 * PS)
    assert rows[0]["charge"] is None
    assert [row["charge"] for row in rows[1:]] == pytest.approx([-82e-18, 30e-18], abs=0.2e-18)
    assert [row["late"] for row in rows] == [0, 0, 1]
    assert [row["inwin"] for row in rows] == [1, 1, 1]
    assert rows[1]["dump_gap"] == pytest.approx(2e-3)


def test_read_tail_follows_the_measured_edges():
    skews = [0.0, 2 * PS, -2 * PS]
    lag = 68 * PS
    data = synthetic_run(skews, [True, True, True], lag=lag)
    print("n0 edges 68 ps after their scheduled times")
    rows = offset.read_cycles(data, 3, 0.7, [True, True, True])
    assert [row["lag"] for row in rows] == pytest.approx([lag] * 3, abs=0.05 * PS)
    assert [row["skew"] for row in rows] == pytest.approx(skews, abs=0.05 * PS)
    tail = offset.read_tail([row["lag"] for row in rows])
    assert tail == pytest.approx(PERIOD / 2 + lag + offset.READ_MARGIN, abs=0.05 * PS)

    print("a record that ends the tail after the last scheduled edge covers every window")
    last = offset.t0_rises(3)[-1]
    covered = cut_record(data, last + tail)
    assert len(offset.read_cycles(covered, 3, 0.7, [True, True, True])) == 3
    print("a fixed 50 ps past half a period leaves the last window short")
    with pytest.raises(ValueError, match="outside the data"):
        offset.read_cycles(cut_record(data, last + PERIOD / 2 + 50 * PS), 3, 0.7,
                           [True, True, True])


def test_read_tail_takes_the_latest_lag_and_never_less_than_half_a_period():
    print("lags in both orders, and edges early of their schedule")
    assert offset.read_tail([10 * PS, 30 * PS]) == offset.read_tail([30 * PS, 10 * PS])
    assert offset.read_tail([30 * PS, 10 * PS]) == pytest.approx(PERIOD / 2 + 30 * PS
                                                                 + offset.READ_MARGIN)
    assert offset.read_tail([-5 * PS]) == pytest.approx(PERIOD / 2 + offset.READ_MARGIN)
    for garbled in ([], [float("nan")], [[1e-12]]):
        with pytest.raises(ValueError):
            offset.read_tail(garbled)


def test_read_deck_needs_the_power_up_first(tmp_path):
    runner = offset.Runner({"vdd": 0.7})
    with pytest.raises(offset.BenchError, match="power-up"):
        runner.deck(0, [("read", 64, [0.0], 2, True)], tmp_path, "read")


def test_read_cycles_needs_every_cycle():
    data = synthetic_run([0.0, 0.0], [True, True])
    with pytest.raises(ValueError):
        offset.read_cycles(data, 3, 0.7, [True, True, True])


def stepped_rows(cycles, slope=20e-18 / PS):
    rows = []
    for cycle in cycles:
        on = cycle[3]
        rows.append({"skew": cycle[1], "charge": slope * cycle[1] if on else None,
                     "late": int(cycle[1] > 0), "inwin": 1, "dump_gap": 0.0})
    return rows


def test_pairs_average_an_alternating_charge():
    cycles = offset.schedule([("settle", 64, [0.0], 1, False), ("hold", 64, [0.0], 2, True),
                              ("stair", 64, [-2 * PS, 3 * PS], 2, True)])
    rows = stepped_rows(cycles)
    # +-300 aC from one cycle to the next over the staircase
    for index, row in enumerate(rows[3:]):
        row["charge"] += 300e-18 * (-1) ** index
    out = offset.pairs(rows, cycles, "stair")
    assert [pair["skew"] for pair in out] == pytest.approx([-2 * PS, 3 * PS])
    assert [pair["charge"] for pair in out] == pytest.approx([-40e-18, 60e-18])
    assert [pair["alternation"] for pair in out] == pytest.approx([300e-18, 300e-18])
    assert out[1]["late"] == (1, 1)


def test_pairs_need_whole_pairs_with_the_pump_on():
    cycles = offset.schedule([("settle", 64, [0.0], 2, False), ("hold", 64, [0.0], 3, True)])
    rows = stepped_rows(cycles)
    with pytest.raises(ValueError, match="whole number"):
        offset.pairs(rows, cycles, "hold")
    with pytest.raises(ValueError, match="pump off"):
        offset.pairs(rows, cycles, "settle")
    with pytest.raises(ValueError):
        offset.pairs(rows, cycles, "trim")


# deck pieces

def test_schedule_holds_each_skew_for_its_repeats():
    cycles = offset.schedule([("start", 64, [0.0], 1, True),
                              ("read", 64, [-1 * PS, 1 * PS], 2, True),
                              ("next", 68, [4 * PS], 2, True)])
    assert [cycle[0] for cycle in cycles] == ["start"] + ["read"] * 4 + ["next"] * 2
    assert [cycle[2] for cycle in cycles] == [64] * 5 + [68] * 2
    assert [cycle[1] / PS for cycle in cycles] == pytest.approx([0, -1, -1, 1, 1, 4, 4])
    with pytest.raises(ValueError):
        offset.schedule([("read", 128, [0.0], 2, True)])
    with pytest.raises(ValueError):
        offset.schedule([])


def test_level_pwl_changes_at_the_falling_edge_of_t0():
    rises = offset.t0_rises(3)
    text = offset.level_pwl([False, True, True], rises)
    moment = rises[1] - 0.5 * PERIOD
    assert text.startswith("pwl(0 0 ")
    assert f"{moment:.6e} 0 " in text
    assert text.count("{vdd}") == 1


def test_cpu_seconds_from_the_log():
    assert offset.cpu_seconds("Total analysis time (seconds) = 12.5\n") == 12.5
    with pytest.raises(ValueError):
        offset.cpu_seconds("Transient analysis time = 3\n")


def test_zero_skew_reaches_any_way_out_when_asked():
    # the first guess of a seed 46 ps out, from pairs at +-12 ps
    skews = np.array([-12, 0, 12]) * PS
    charges = 12e-18 * (skews / PS - 46)
    assert offset.zero_skew(skews, charges, reach=np.inf)[0] == pytest.approx(46 * PS)
    with pytest.raises(ValueError):
        offset.zero_skew(skews, charges)


# seed start and settling

def test_start_lines_free_only_the_pump_and_bias():
    state = {"xcp.dump": 0.351, "xbias.vg": 0.3, "vbcp": 0.302, "xpd.upq": 0.7, "t0": 0.0}
    lines = offset.start_lines(state, guided=True).splitlines()
    assert ".nodeset v(xcp.dump)=0.351000" in lines
    assert ".nodeset v(xbias.vg)=0.300000" in lines
    assert ".nodeset v(vbcp)=0.302000" in lines
    assert ".ic v(xpd.upq)=0.700000" in lines
    assert ".ic v(t0)=0.000000" in lines
    held = offset.start_lines(state, guided=False).splitlines()
    assert len(held) == 5 and all(line.startswith(".ic ") for line in held)


def test_pump_deck_holds_only_the_pump_and_bias_start():
    setup = {"vctrl": 0.35, "band": 1, "cells": "* cells", "top_loads":
             "Ctop_Cw20 vbcp 0 {cwire}\nCtop_Cw1 t0 0 {cwire}\nNtop_x 0 t0 0 0 nmos_lvt"}
    state = {"xcp.dump": 0.351, "vbcp": 0.302, "xpd.upq": 0.7}
    text = offset.pump_deck(setup, "* varied", ["cp_mm", "bias_mm", "pd_mm"], state, "p.txt",
                            20e-12)
    assert ".ic v(xcp.dump)=0.351000" in text and ".ic v(vbcp)=0.302000" in text
    assert "xpd.upq" not in text and "Ctop_Cw1 " not in text and "Ntop_x" not in text
    assert "Ctop_Cw20 vbcp" in text
    assert " cp_mm\n" in text and " bias_mm\n" in text and "pd_mm" not in text
    assert "wrdata p.txt v(xcp.rep) v(xcp.dump) v(xcp.vbp)" in text
    assert "tran 2e-11 8e-08 0 2e-11" in text


# walk of a whole seed on a synthetic pump

class SyntheticRunner(offset.Runner):
    """A seed whose charge is linear in the skew and whose late flips at a threshold.

    The zero at code 64 is zero_mid, it moves by step a code, the charge
    slope is slope (the bench's guess of it is 15 aC a ps), and the tap
    inputs see the source's skew less lead.
    """

    def __init__(self, zero_mid, step, sampler, slope=15e-18 / PS, lead=0.8 * PS, swing=0.0):
        super().__init__({"vdd": 0.7})
        self.zero, self.slope, self.step, self.lead = 0.0, 15e-18 / PS, 0.4 * PS, 0.8 * PS
        self.truth = (zero_mid, step, sampler, slope, lead)
        self.swing = swing
        self.reads = []

    def settling(self, seed, folder):
        return self.swing, "v(xcp.rep)", 5.0

    def read(self, seed, code, skew, folder, tag, lead=None):
        zero_mid, step, sampler, slope, true_lead = self.truth
        lead = self.lead if lead is None else lead
        measured = skew + lead - true_lead
        charge = slope * (measured - zero_mid - (code - 64) * step)
        zero, cut = offset.nearer_zero(measured, charge, self.slope)
        late = int(measured > sampler)
        self.reads.append((code, measured))
        rows = [{"skew": measured, "late": late}] * 2
        return {"zero": zero, "cut": cut, "skew": measured, "charge": charge,
                "late": (late, late),
                "lead": skew + lead - measured, "alternation": 0.0, "rows": rows,
                "cycles": 2, "cpu": 16.0}


def test_seed_walk_steps_down_to_where_late_flips():
    # +5 ps at code 64, 0.45 ps a code, sampler at +1 ps: late at 64, 60 and 56
    # (+1.4 ps), early at 52 and on single codes up to 55 (+0.95 ps), late again at 56
    runner = SyntheticRunner(5 * PS, 0.45 * PS, 1 * PS, slope=17e-18 / PS, lead=0.5 * PS)
    result = runner.measure(3, None)
    assert result["error"] is None
    assert result["path"] == [64, 60, 56, 52, 53, 54, 55, 56]
    assert result["reason"] == "reversal"
    assert result["zero"] == pytest.approx(5 * PS, abs=0.1 * PS)
    assert result["trimmed"] == pytest.approx(1.4 * PS, abs=0.1 * PS)
    final = [measured for code, measured in runner.reads if code == 56][-1]
    assert abs(final - result["trimmed"]) <= offset.READ_TOLERANCE
    # code 56, reached again, is not read again for late
    assert sum(1 for code, _ in runner.reads if code == 56) <= 2
    assert result["cycles"] == 2 * len(runner.reads)
    assert result["cpu"] == pytest.approx(5.0 + 16.0 * len(runner.reads))


def test_seed_walk_steps_up_from_early():
    # -6 ps at code 64 with the sampler at -1 ps: early until code 76 (-0.6 ps), early
    # again at 75 (-1.05 ps)
    runner = SyntheticRunner(-6 * PS, 0.45 * PS, -1 * PS)
    result = runner.measure(4, None)
    assert result["path"] == [64, 68, 72, 76, 75]
    assert result["trimmed"] == pytest.approx(-1.05 * PS, abs=0.1 * PS)
    assert result["sampler"] == pytest.approx(-1 * PS, abs=1.0 * PS)


def test_seed_walk_reaches_a_far_zero():
    # +25 ps at code 64 is two and a half reaches away from the first read
    runner = SyntheticRunner(25 * PS, 0.45 * PS, 24 * PS)
    result = runner.measure(5, None)
    assert result["zero"] == pytest.approx(25 * PS, abs=0.1 * PS)
    assert result["path"] == [64, 60, 61, 62]
    assert result["trimmed"] == pytest.approx(24.1 * PS, abs=0.1 * PS)


def test_seed_walk_fails_a_zero_out_of_reach():
    runner = SyntheticRunner(60 * PS, 0.45 * PS, 0.0)
    result = runner.measure(6, None)
    assert "no zero-charge skew" in result["error"]


class CurvedRunner(SyntheticRunner):
    """A seed whose charge slope doubles within 1 ps of its zero."""

    def read(self, seed, code, skew, folder, tag, lead=None):
        result = super().read(seed, code, skew, folder, tag, lead)
        zero_mid, step, _, slope, _ = self.truth
        offset_from_zero = result["skew"] - zero_mid - (code - 64) * step
        near = np.clip(offset_from_zero, -1 * PS, 1 * PS)
        charge = slope * (offset_from_zero + near)
        zero, cut = offset.nearer_zero(result["skew"], charge, self.slope)
        return {**result, "charge": charge, "zero": zero, "cut": cut}


def test_seed_walk_brackets_a_zero_where_the_slope_doubles():
    # -3.1 ps at code 64, 0.45 ps a code, sampler at +1 ps: late first at 76 (+2.3 ps),
    # then single codes down to 73 (+0.95 ps), early again
    runner = CurvedRunner(-3.1 * PS, 0.45 * PS, 1 * PS, slope=11e-18 / PS, lead=0.5 * PS)
    result = runner.measure(16, None)
    assert result["path"] == [64, 68, 72, 76, 75, 74, 73]
    assert result["trimmed"] == pytest.approx(0.95 * PS, abs=0.1 * PS)
    assert sum(1 for code, _ in runner.reads if code == 73) <= 2
    assert result["far_reads"] == 0


def test_swinging_pump_gives_no_figure():
    runner = SyntheticRunner(1 * PS, 1.8 * PS, 0.0, swing=2e-3)
    result = runner.measure(7, None)
    assert "swings 2.00 mV" in result["error"]
    assert runner.reads == [] and result["cycles"] == 0


def test_trim_guess_sets_each_leg_as_the_code_does():
    # at code 64 no leg conducts (0.01 V a node), and the base sinks do (0.1 V and up on the
    # sink's, 0.2 V and up on the replica's)
    state = {node: 0.01 for bit in range(6) for replica in (False, True)
             for node in offset.leg_nodes(bit, replica)}
    for base, level in (("xcp.sn", 0.1), ("xcp.rn", 0.2)):
        state[base] = level
        state.update({f"{base}{index}": level + 0.001 * index for index in range(1, 8)})
    state["xpd.upq"] = 0.7
    assert len(offset.leg_nodes(0)) == 32 and len(offset.leg_nodes(5, True)) == 8
    # code 97 puts 33 on the sink: legs 0 and 5, each node from the base at its place
    guess = offset.trim_guess(state, 97)
    for index, node in enumerate(offset.leg_nodes(0)):
        assert guess[node] == pytest.approx(0.1 + 0.001 * min(7, round(index / 4)))
    for index, node in enumerate(offset.leg_nodes(5)):
        assert guess[node] == pytest.approx(0.1 + 0.001 * index)
    assert all(guess[node] == 0.01 for bit in range(1, 5) for node in offset.leg_nodes(bit))
    assert all(guess[node] == 0.01 for bit in range(6) for node in offset.leg_nodes(bit, True))
    # code 62 puts 2 on the replica: leg 1 there, from the replica's base
    guess = offset.trim_guess(state, 62)
    for index, node in enumerate(offset.leg_nodes(1, True)):
        assert guess[node] == pytest.approx(0.2 + 0.001 * min(7, round(index / 2)))
    assert all(guess[node] == 0.01 for bit in range(6) for node in offset.leg_nodes(bit))
    assert guess["xpd.upq"] == 0.7
    assert offset.trim_guess(state, 64) == state
    with pytest.raises(ValueError, match="enables a leg"):
        offset.trim_guess(state, 60, kept=65)
    del state["xcp.rn3"]
    with pytest.raises(ValueError, match="rn3"):
        offset.trim_guess(state, 63)


def test_trim_step_reads_again_beyond_one_reach():
    # 0.95 ps a code puts code 76 at +11.4 ps, beyond the 10 ps of one read
    runner = SyntheticRunner(0.0, 0.95 * PS, 0.0)
    zero, cycles, cpu = runner.trim_step(None)
    assert zero == pytest.approx(11.4 * PS, abs=0.05 * PS)
    assert runner.step == pytest.approx(0.95 * PS, abs=0.01 * PS)
    assert [code for code, _ in runner.reads] == [76, 76] and cycles == 4
    # a negative step the same way, and one out of every reach
    runner = SyntheticRunner(0.0, -0.4 * PS, 0.0)
    runner.trim_step(None)
    assert runner.step == pytest.approx(-0.4 * PS, abs=0.01 * PS)
    with pytest.raises(ValueError, match="over 40 ps"):
        SyntheticRunner(0.0, 4 * PS, 0.0).trim_step(None)
