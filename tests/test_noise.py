"""Known-answer tests of the random jitter estimate and its kick runs"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import noise as runs  # noqa: E402
from benches.lib import waves  # noqa: E402
from model import noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "noise"
sys.path.insert(0, str(CASES))
import ramps  # noqa: E402

FREF = 800e6


def test_kick_on_a_ramp_moves_the_crossing_by_q_over_i():
    zero = waves.load(CASES / "ramp_zero.txt")
    kicked = waves.load(CASES / "ramp_kick.txt")
    level = ramps.VDD / 2
    base = waves.crossings(zero["time"], zero["v(node)"], level, "fall")
    moved = waves.crossings(kicked["time"], kicked["v(node)"], level, "fall")
    shift = runs.edge_shift(base, moved, base[0])
    print(f"shift {shift * 1e12:.3f} ps for q / I = {ramps.CHARGE / ramps.CURRENT * 1e12:.3f} ps")
    assert shift == pytest.approx(ramps.CHARGE / ramps.CURRENT, rel=0.01)


def test_kick_after_the_crossing_moves_nothing():
    zero = waves.load(CASES / "ramp_zero.txt")
    time, value = ramps.ramp(False)
    late = np.where(time >= 100e-12, np.clip(value + ramps.CHARGE / ramps.CAP, 0, 0.7), value)
    base = waves.crossings(zero["time"], zero["v(node)"], 0.35, "fall")
    moved = waves.crossings(time, late, 0.35, "fall")
    assert runs.edge_shift(base, moved, base[0]) == pytest.approx(0.0, abs=1e-15)


def test_edge_without_partner_fails():
    with pytest.raises(noise.NoiseError):
        runs.edge_shift([1e-9], [1.1e-9], 1e-9)
    with pytest.raises(noise.NoiseError):
        runs.edge_shift([1e-9], [], 1e-9)


def test_white_sensitivity_integral():
    # constant sensitivity 1/I over 100 ps: variance S w / (2 I^2)
    current, width, white = 50e-6, 100e-12, 2e-23
    offsets = np.linspace(0, width, 201)
    gammas = np.full_like(offsets, 1 / current)
    variance, gain = noise.sensitivity_integrals(offsets, gammas, np.full_like(offsets, white),
                                                 np.full_like(offsets, 4e-18))
    print(f"sigma {math.sqrt(variance) * 1e12:.4f} ps, flicker gain {gain:.4g} s")
    assert variance == pytest.approx(white * width / 2 / current ** 2, rel=0.01)
    assert gain == pytest.approx(width * math.sqrt(4e-18) / current, rel=0.01)


def test_sensitivity_order_does_not_matter():
    offsets = np.array([2.0, 0.0, 1.0, 3.0]) * 1e-12
    gammas = np.array([3.0, 1.0, 2.0, 1.0]) * 1e4
    flat = np.ones(4) * 1e-23
    forward = noise.sensitivity_integrals(offsets, gammas, flat, flat)
    order = np.argsort(offsets)[::-1]
    backward = noise.sensitivity_integrals(offsets[order], gammas[order], flat, flat)
    assert forward == pytest.approx(backward)


def test_too_few_kicks_fail():
    with pytest.raises(noise.NoiseError):
        noise.sensitivity_integrals([0, 1e-12], [1, 1], [1, 1], [1, 1])


def test_white_phase_noise_integrates_to_known_rms():
    f = noise.frequency_grid()
    level = 1e-30
    rms = noise.integrate_jitter(f, np.full_like(f, level))
    print(f"white {level:g} s^2/Hz from 1 to 400 MHz: {rms * 1e12:.4f} ps")
    assert rms == pytest.approx(math.sqrt(level * (400e6 - 1e6)), rel=0.002)


def test_flicker_term_integrates_to_log_of_the_band():
    f = noise.frequency_grid()
    coefficient = 1e-22
    rms = noise.integrate_jitter(f, coefficient / f)
    assert rms == pytest.approx(math.sqrt(coefficient * math.log(400)), rel=0.002)


def test_white_sequence_keeps_its_variance():
    sigma = 1.5e-12
    f = np.geomspace(1, FREF / 2, 2000)
    psd = np.full_like(f, noise.white_density(sigma ** 2, FREF))
    assert noise.integrate_jitter(f, psd, 1, FREF / 2) == pytest.approx(sigma, rel=0.001)


def test_integration_needs_the_whole_band():
    f = np.geomspace(1e6, 100e6, 50)
    with pytest.raises(noise.NoiseError):
        noise.integrate_jitter(f, np.ones_like(f))
    f = noise.frequency_grid()
    with pytest.raises(noise.NoiseError):
        noise.integrate_jitter(f, np.full_like(f, -1.0))


def test_spectrum_fit_recovers_flicker_and_white():
    f = np.geomspace(1e3, 1e10, 22)
    density = 8e-18 / f + 2.3e-23
    flicker, white = noise.fit_spectrum(f, density)
    assert flicker == pytest.approx(8e-18, rel=1e-6)
    assert white == pytest.approx(2.3e-23, rel=1e-6)


def test_noise_output_is_read_as_a_density():
    f, density = runs.read_spectrum(CASES / "spectrum_good.txt")
    assert f[0] == 1e3
    assert density[-1] == pytest.approx(9e-24)


@pytest.mark.parametrize("name", ["spectrum_garbled.txt", "spectrum_no_column.txt",
                                  "spectrum_zero.txt", "no_such_spectrum.txt"])
def test_missing_or_garbled_noise_output_fails(name):
    with pytest.raises(noise.NoiseError):
        runs.read_spectrum(CASES / name)


def test_loop_transfer_at_known_gain():
    k = 0.5
    assert abs(noise.loop_transfer(1.0, k, FREF)) == pytest.approx(1.0, abs=1e-6)
    assert abs(noise.loop_transfer(FREF / 2, k, FREF)) == pytest.approx(k / (2 - k))
    # the sampled loop at K = 0.5 and 800 MHz has its -3 dB point at 92 MHz
    bandwidth = waves.sampled_bandwidth(k, FREF)
    assert bandwidth == pytest.approx(92e6, rel=0.01)
    assert abs(noise.loop_transfer(bandwidth, k, FREF)) == pytest.approx(1 / math.sqrt(2))
    # 1 - H removes the low frequencies, about 2 pi f / (K fref)
    low = 1e5
    assert abs(1 - noise.loop_transfer(low, k, FREF)) == pytest.approx(
        2 * math.pi * low / (k * FREF), rel=0.01)


@pytest.mark.parametrize("k", [0.0, -0.1, 1.5, float("nan")])
def test_loop_gain_out_of_range_fails(k):
    with pytest.raises(noise.NoiseError):
        noise.loop_transfer(1e6, k, FREF)


def test_line_noise_through_the_loop():
    f = np.array([1.0])
    ones = {"stage2_rise": np.ones(1), "stage0_rise": np.ones(1), "bias": np.ones(1),
            "pump": np.ones(1), "comb_fall": np.ones(1)}
    # t5 on the rising wave: the loop takes out 6/5 of a slow stage error
    terms = noise.slot_psd(f, 0.2, FREF, 5, "rise", ones)
    assert terms["stage2_rise"][0] == pytest.approx(0.04, rel=1e-3)
    assert terms["stage0_rise"][0] == pytest.approx(1.0)
    assert terms["bias"][0] == pytest.approx(0.0, abs=1e-6)
    assert terms["pump"][0] == pytest.approx(1.44, rel=1e-3)
    # t1 on the rising wave sees stage 2 only through the loop
    terms = noise.slot_psd(f, 0.2, FREF, 1, "rise", ones)
    assert terms["stage2_rise"][0] == pytest.approx(0.16, rel=1e-3)
    # the falling wave keeps its own line noise and takes the rising wave's correction
    terms = noise.slot_psd(f, 0.2, FREF, 5, "fall", ones)
    assert terms["stage2_rise"][0] == pytest.approx(1.44, rel=1e-3)
    assert terms["comb_fall"][0] == pytest.approx(1.0)


def test_worst_case_in_both_orders():
    small = ("a", {"total": 1e-12})
    large = ("b", {"total": 2e-12})
    assert noise.worst_case([small, large])[0] == "b"
    assert noise.worst_case([large, small])[0] == "b"
    with pytest.raises(noise.NoiseError):
        noise.worst_case([])


def test_fold_of_a_flat_spectrum():
    spectrum_f = np.geomspace(1, 1e10, 200)
    folded = noise.fold(np.array([100e6]), spectrum_f, np.full_like(spectrum_f, 1e-20), FREF, 0.0)
    # images at m fref +- f for m = 1 to 12 lie under 10 GHz
    assert folded[0] == pytest.approx(25e-20, rel=1e-6)


def kick(kind, gamma, charge=1e-16):
    return {"class": kind, "gamma": gamma, "charge": charge}


def test_kick_checks_pass_a_linear_set():
    check = [kick("stage", 2e4), kick("stage", -1.5e4), kick("comb", 1e3)]
    linearity, repeat = runs.kick_checks(check, [2e4, -1.5e4, 1e3])
    assert linearity == pytest.approx(0.0)
    assert repeat == pytest.approx(0.0)


def test_kick_checks_fail_a_nonlinear_stage():
    check = [kick("stage", 2e4), kick("comb", 1e3)]
    with pytest.raises(noise.NoiseError):
        runs.kick_checks(check, [1.4e4, 1e3])


def test_kick_checks_need_both_kinds():
    with pytest.raises(noise.NoiseError):
        runs.kick_checks([kick("comb", 1e3)], [1e3])
    with pytest.raises(noise.NoiseError):
        runs.kick_checks([kick("stage", 2e4)], [2e4])


def test_phase_noise_of_a_known_time_density():
    value = noise.phase_noise_dbc(np.array([1e6]), np.array([1e-30]), 4e9)[0]
    assert value == pytest.approx(10 * math.log10((2 * math.pi * 4e9) ** 2 * 1e-30 / 2))


@pytest.mark.parametrize("log", ["Using KLU as Direct Linear Solver\n", "no solver line\n"])
def test_noise_deck_off_the_sparse_solver_fails(monkeypatch, tmp_path, log):
    monkeypatch.setattr(runs.spice, "run", lambda deck, folder, name: log)
    with pytest.raises(noise.NoiseError):
        runs.sparse_run("deck", tmp_path, "bias")


def test_middle_out_visits_every_phase_once():
    for count in (5, 8, 9, 12):
        order = [runs.middle_out(index, count) for index in range(count)]
        assert sorted(order) == list(range(count))
        assert abs(order[0] - (count - 1) / 2) <= 0.5


def test_output_kicks_span_the_window_on_both_waves():
    slots = 10 * runs.KICK_CYCLES
    seen = {}
    for slot in range(slots):
        kind, place = runs.output_slot(slot, slots)
        seen.setdefault((kind, slot % 2), []).append(place)
    assert len(seen) == 2 * len(runs.OUTPUT_NODES)
    for (kind, wave), places in seen.items():
        print(kind, wave, sorted(round(place, 3) for place in places))
        assert len(set(places)) == len(places)
        assert min(places) == 0 and max(places) == 1


def test_output_slots_too_few_for_a_wave_fail():
    with pytest.raises(noise.NoiseError):
        runs.output_slot(0, len(runs.OUTPUT_NODES))


def comb_transition(wave, gamma, white=1e-24):
    return {"node": "o2", "wave": wave, "edge": "rise", "class": "comb",
            "offsets": [-2e-12, 0.0, 2e-12], "gammas": [gamma] * 3,
            "voltages": [0.2, 0.35, 0.5], "points": [(0.0, white, 0.0), (0.7, white, 0.0)]}


def test_white_transition_integrates_over_its_closed_window():
    f = noise.frequency_grid()
    psd, sigma, flicker = noise.transition_psd(f, FREF, comb_transition("rise", 1e15))
    # window closed one spacing beyond the end kicks: 1.5 x 2 ps x gamma^2 x white
    variance = 1.5 * 2e-12 * 1e30 * 1e-24
    assert sigma == pytest.approx(math.sqrt(variance))
    assert flicker == 0.0
    assert psd == pytest.approx(np.full(f.size, 2 * variance / FREF))


def quiet_loop():
    return {"k": [0.15, 0.16], "current": [20e-6, 20e-6], "kv": 1e-9, "overlap": 50e-12}


def quiet_spectrum():
    f = np.geomspace(1e3, 1e10, 22)
    return f, np.full(f.size, 1e-60)


@pytest.mark.parametrize("loud", ["rise", "fall"])
def test_combiner_noise_reaches_the_output_whole_on_the_worse_wave(loud):
    quiet = "fall" if loud == "rise" else "rise"
    transitions = [comb_transition(loud, 2e15), comb_transition(quiet, 1e15)]
    figures, record = noise.random_jitter(transitions, quiet_spectrum(), quiet_spectrum(),
                                          quiet_loop(), FREF)
    variance = 1.5 * 2e-12 * 4e30 * 1e-24
    expected = math.sqrt(2 * variance / FREF * (noise.F_HIGH - noise.F_LOW))
    assert figures["rj_ps"] == pytest.approx(expected * 1e12, rel=1e-3)
    assert figures["rj_comb_ps"] == pytest.approx(expected * 1e12, rel=1e-3)
    assert figures["rj_line_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["rj_wave_fall"] == float(loud == "fall")
    assert record["wave"] == loud


def test_a_repeated_kick_doubles_its_charge_and_moves_its_edges():
    kick = {"kind": "mid", "node": "xline.xs1.mid", "time": 5.0e-9, "charge": 0.1e-15,
            "cycle": 1, "after": ("xline.n2", "rise", 5.1e-9),
            "before": ("xline.n0", "rise", 4.9e-9)}
    again = runs.repeated(kick, 12.5e-9)
    assert again["time"] == pytest.approx(17.5e-9)
    assert again["charge"] == pytest.approx(0.2e-15)
    assert again["after"] == ("xline.n2", "rise", pytest.approx(17.6e-9))
    assert again["before"] == ("xline.n0", "rise", pytest.approx(17.4e-9))
    assert kick["time"] == 5.0e-9 and kick["charge"] == 0.1e-15


def shifted_kick(group, kind, wave, shift_ps, charge=1e-16):
    return {"class": group, "kind": kind, "wave": wave, "charge": charge,
            "gamma": shift_ps * 1e-12 / charge}


def test_least_shift_is_the_smallest_class_peak_in_both_orders():
    kicks = [shifted_kick("stage", "mid", "rise", 0.2), shifted_kick("stage", "out", "fall", -1.4),
             shifted_kick("comb", "amp", "fall", 0.6), shifted_kick("comb", "o1", "rise", 0.01),
             shifted_kick("tap", "tap_a", "rise", 0.9, charge=3e-17),
             shifted_kick("tap", "tap_out", "fall", -0.3)]
    for order in (kicks, kicks[::-1]):
        least, key = runs.least_shift(order)
        print(f"least shift {least * 1e12:.3f} ps at {key}")
        assert least == pytest.approx(0.6e-12)
        assert key == ("comb", "amp", "fall")


@pytest.mark.parametrize("kicks", [
    [], [{"class": "stage", "kind": "mid", "wave": "rise", "charge": 1e-16}],
    [shifted_kick("stage", "mid", "rise", float("nan"))],
    [{**shifted_kick("stage", "mid", "rise", 1.0), "gamma": "1e4x"}]])
def test_missing_or_garbled_kick_shifts_fail(kicks):
    with pytest.raises(noise.NoiseError):
        runs.least_shift(kicks)


def test_repeat_error_just_within_a_tenth_passes():
    assert runs.repeat_failure(0.0999e-12, 1e-12, ("comb", "amp", "fall")) is None
    assert runs.repeat_failure(0.1e-12, 1e-12, ("comb", "amp", "fall")) is None


def test_repeat_error_just_over_a_tenth_fails():
    text = runs.repeat_failure(0.1001e-12, 1e-12, ("comb", "amp", "fall"))
    print(text)
    assert "0.100 ps exceeds" in text and "1.000 ps (comb kicks, amp on the fall wave)" in text


def test_repeat_error_against_the_old_4_ps_run_fails():
    # 0.40 ps of repeat error against shifts of about 1 ps, as at tt at a 4 ps step
    assert runs.repeat_failure(0.40e-12, 1.0e-12, ("comb", "o2", "rise")) is not None


@pytest.mark.parametrize("repeat, least", [(float("nan"), 1e-12), (-1e-14, 1e-12),
                                           (1e-14, 0.0), (1e-14, float("inf"))])
def test_repeat_error_that_cannot_be_judged_fails(repeat, least):
    with pytest.raises(noise.NoiseError):
        runs.repeat_failure(repeat, least, ("comb", "amp", "fall"))


def test_kick_runs_step_at_2_ps_or_less_at_every_corner():
    assert set(runs.KICK_STEP) == {"tt", "ss_hot", "ff_cold"}
    assert all(0 < step <= 2e-12 for step in runs.KICK_STEP.values())


def test_repeat_error_of_a_known_residue():
    # 1 ps at q and 2.1 ps at 2 q leave 0.1 ps, sqrt(5) times one shift's noise
    check = [kick("stage", 2e4), kick("comb", 1e4)]
    _, repeat = runs.kick_checks(check, [2e4, 1.05e4])
    print(f"repeat error {repeat * 1e12:.4f} ps")
    assert repeat == pytest.approx(0.1e-12 / math.sqrt(5), rel=1e-6)


def test_every_kicked_node_has_device_noise_on_both_edges():
    built = runs.device_decks(1, {"vbn": 0.3, "vbp": 0.4}, 0.7, 0.33, (1.0, 1.0))
    found = {(kind, direction) for _, _, analyses in built for kind, direction, _ in analyses}
    for kind in runs.STAGE_NODES + runs.OUTPUT_NODES:
        if kind in ("outp", "outn"):
            assert (f"out{kind[-1]}", None) in found
        else:
            assert {(kind, "rise"), (kind, "fall")} <= found, kind


def test_buffer_nodes_are_held_in_the_buffer():
    built = dict((name, deck) for name, deck, _ in
                 runs.device_decks(1, {"vbn": 0.3, "vbp": 0.4}, 0.7, 0.33, (1.0, 1.0)))
    for kind in runs.BUFFER_NODES:
        node, driver, _, complement = runs.HELD[kind]
        print(kind, node, driver, complement)
        assert f"Vh_{kind} xbf.{kind} 0" in built[kind]
        assert f"{driver} xbf." in built[kind] and f"{complement} xbf." in built[kind]
    assert "Vh_clk_out bf_out 0" in built["clk_out"]
