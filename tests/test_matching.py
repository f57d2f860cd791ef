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


# rise minus fall and the edges' correlation

def seeded_edges(correlation, seeds=400, positions=5, sigma=1.0, seed=11):
    generator = np.random.default_rng(seed)
    rise = generator.normal(0.0, sigma, (seeds, positions))
    other = generator.normal(0.0, sigma, (seeds, positions))
    fall = correlation * rise + math.sqrt(1 - correlation ** 2) * other
    return rise, fall


@pytest.mark.parametrize("correlation", [-0.9, 0.0, 0.9])
def test_rise_minus_fall_follows_the_correlation(correlation):
    rise, fall = seeded_edges(correlation)
    nominal_rise, nominal_fall = np.full(5, 250.0), np.full(5, 248.0)
    print(f"unit edge spreads correlated by {correlation:+.1f}")
    assert matching.edge_correlation(rise + nominal_rise, fall + nominal_fall, nominal_rise,
                                     nominal_fall) == pytest.approx(correlation, abs=0.05)
    sigma = matching.rise_minus_fall_sigma(rise + nominal_rise, fall + nominal_fall,
                                           nominal_rise, nominal_fall)
    assert sigma == pytest.approx(math.sqrt(2 - 2 * correlation), rel=0.08)


def test_rise_minus_fall_in_both_orders_and_against_the_nominal():
    rise, fall = seeded_edges(-0.5)
    nominal = np.linspace(240.0, 260.0, 5)
    forward = matching.rise_minus_fall_sigma(rise + nominal, 2 * fall + nominal, nominal,
                                             nominal)
    backward = matching.rise_minus_fall_sigma(2 * fall + nominal, rise + nominal, nominal,
                                              nominal)
    print("edge spreads of 1 and 2 with correlation -0.5 give sqrt(7)")
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(math.sqrt(7), rel=0.08)
    print("a nominal line with unequal positions adds nothing")
    assert matching.rise_minus_fall_sigma(rise + 2 * nominal, fall + nominal, 2 * nominal,
                                          nominal) == pytest.approx(math.sqrt(3), rel=0.08)


def test_seed_mean_is_taken_away():
    rise = np.array([[1.0, 2.0, 3.0], [5.0, 5.0, 5.0]])
    fall = np.array([[3.0, 2.0, 1.0], [0.0, 0.0, 0.0]])
    print("the second seed moves all its positions alike and counts for nothing")
    assert matching.edge_correlation(rise, fall, np.zeros(3), np.zeros(3)) == pytest.approx(-1.0)
    assert matching.rise_minus_fall_sigma(rise, fall, np.zeros(3), np.zeros(3)) == \
        pytest.approx(math.sqrt(8 / 4))


def test_spread_figures_fail_on_garbled_input():
    print("unequal shapes, one seed of one position, and an edge with no spread")
    with pytest.raises(ValueError):
        matching.edge_correlation(np.zeros((3, 5)), np.zeros((3, 4)), np.zeros(5), np.zeros(4))
    with pytest.raises(ValueError):
        matching.rise_minus_fall_sigma(np.zeros((3, 5)), np.zeros((2, 5)), np.zeros(5),
                                       np.zeros(5))
    with pytest.raises(ValueError):
        matching.seed_deviations(np.zeros((3, 1)), np.zeros(1))
    with pytest.raises(ValueError, match="no spread"):
        matching.edge_correlation(np.ones((3, 5)), np.arange(15.0).reshape(3, 5) ** 2,
                                  np.zeros(5), np.zeros(5))


def test_spreads_name_every_kind_and_edge():
    rise, fall = seeded_edges(0.3, seeds=20)
    td = matching.PERIOD / matching.STAGES
    nominal = {"delays": {kind: np.full((2, 5), td) for kind in ("stage", "tap", "spacing")}}
    results = [{"delays": {kind: np.array([td + 1e-12 * rise[seed], td + 2e-12 * fall[seed]])
                           for kind in ("stage", "tap", "spacing")}} for seed in range(20)]
    figures = matching.spreads(results, nominal)
    print(figures)
    assert figures["sigma_tap_fall_ps"] == pytest.approx(2 * figures["sigma_tap_rise_ps"],
                                                         rel=0.35)
    assert figures["sigma_spacing_rise_pct"] == pytest.approx(
        figures["sigma_tap_rise_ps"] * 1e-12 * 100 / td)
    assert figures["sigma_spacing_rmf_pct"] > figures["sigma_spacing_fall_pct"] * 0.5
    assert set(figures) >= {"corr_spacing", "sigma_stage_rmf_pct", "sigma_tap_rmf_ps"}


# device groups

STAGE = """.subckt dll_stage vdd vss in out vbn vbp
Npa1 pa1 vbp vdd vdd pmos_lvt l=21n nfin=256
Mna4 na4 vbn na3 vss nmos_lvt l=21n nfin=256
NMpb2 pb2 vbp pb1 vdd pmos_lvt l=21n nfin=256
Mpa5 mid in pa4 vdd pmos_lvt l=21n nfin=512
Nnb5 out mid nb4 vss nmos_lvt l=21n nfin=512
Xbanka vdd vss mid dll_bank
Xtap vdd vss out t tb dll_tap
.ends dll_stage
.subckt dll_bank vdd vss node
Ms0 c0 b0 vss vss nmos_lvt l=21n nfin=12
.ends dll_bank
.subckt dll_tap vdd vss in out outb
Mp1 a in vdd vdd pmos_lvt l=21n nfin=256
.ends dll_tap
.subckt dll_comb vdd vss a b
Mn1 a b vss vss nmos_lvt l=21n nfin=48
.ends dll_comb
"""


def test_groups_split_the_devices_without_overlap():
    copies = {"line_mm": "dll_stage", "comb_mm": "dll_comb"}
    found = {}
    for group, chosen in matching.GROUPS.items():
        _, table = matching.mismatch.vary(STAGE, copies, 1, chosen)
        found[group] = [device for _, device, *_ in table]
    print(found)
    assert found == {"stacks": ["Npa1", "Mna4", "NMpb2"], "switches": ["Mpa5", "Nnb5"],
                     "taps": ["Mp1"], "banks": ["Ms0"], "combiner": ["Mn1"]}


def test_group_option_is_checked():
    assert matching.parse(["--group", "taps"]).group == "taps"
    assert matching.parse(["bias"]).mode == "bias"
    print("an unknown group, and a group with the bias run, are refused")
    with pytest.raises(SystemExit):
        matching.parse(["--group", "pump"])
    with pytest.raises(SystemExit):
        matching.parse(["bias", "--group", "taps"])
