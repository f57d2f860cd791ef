"""Known-answer tests of the phase detector bench's measurements"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import pd  # noqa: E402

PS = 1e-12
T = pd.PERIOD
VDD = 0.7


def pulses(edges, stop, step=0.5 * PS, ramp=4 * PS):
    """Trapezoid wave from (rise, fall) pairs, on a uniform grid."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for rise, fall in edges:
        up = np.clip((time - rise) / ramp + 0.5, 0, 1)
        down = np.clip((time - fall) / ramp + 0.5, 0, 1)
        value += VDD * (up - down)
    return time, value


# high time within a span

def test_high_time_of_one_pulse():
    time, value = pulses([(100 * PS, 150 * PS)], 400 * PS)
    assert pd.high_time(time, value, VDD / 2, 50 * PS, 300 * PS) == pytest.approx(50 * PS, abs=0.01 * PS)


def test_high_time_adds_pulses_and_tells_widths_apart():
    time, value = pulses([(100 * PS, 130 * PS), (200 * PS, 260 * PS)], 400 * PS)
    assert pd.high_time(time, value, VDD / 2, 0, 180 * PS) == pytest.approx(30 * PS, abs=0.01 * PS)
    assert pd.high_time(time, value, VDD / 2, 180 * PS, 399 * PS) == pytest.approx(60 * PS, abs=0.01 * PS)
    assert pd.high_time(time, value, VDD / 2, 0, 399 * PS) == pytest.approx(90 * PS, abs=0.01 * PS)


def test_high_time_clips_at_the_span_ends():
    time, value = pulses([(100 * PS, 200 * PS)], 400 * PS)
    assert pd.high_time(time, value, VDD / 2, 150 * PS, 300 * PS) == pytest.approx(50 * PS, abs=0.01 * PS)
    assert pd.high_time(time, value, VDD / 2, 0, 120 * PS) == pytest.approx(20 * PS, abs=0.01 * PS)


def test_high_time_of_a_low_wave_is_zero():
    time, value = pulses([], 400 * PS)
    assert pd.high_time(time, value, VDD / 2, 0, 300 * PS) == 0.0


@pytest.mark.parametrize("start, stop", [(200 * PS, 100 * PS), (-10 * PS, 100 * PS),
                                         (100 * PS, 500 * PS)])
def test_high_time_rejects_a_bad_span(start, stop):
    time, value = pulses([(100 * PS, 150 * PS)], 400 * PS)
    with pytest.raises(ValueError):
        pd.high_time(time, value, VDD / 2, start, stop)


def test_level_at():
    time, value = pulses([(100 * PS, 150 * PS)], 400 * PS)
    assert pd.level_at(time, value, VDD / 2, 125 * PS) == 1
    assert pd.level_at(time, value, VDD / 2, 200 * PS) == 0
    with pytest.raises(ValueError):
        pd.level_at(time, value, VDD / 2, 500 * PS)


# charge a cycle

def test_charge_of_a_current_pulse():
    time = np.linspace(0, 1e-9, 1001)
    current = np.where((time >= 200e-12) & (time < 300e-12), 20e-6, 0.0)
    assert pd.charge(time, current, 0, 1e-9) == pytest.approx(2e-15, rel=0.02)
    assert pd.charge(time, -current, 0, 1e-9) == pytest.approx(-2e-15, rel=0.02)
    assert pd.charge(time, current, 250e-12, 1e-9) == pytest.approx(1e-15, rel=0.02)


def test_charge_rejects_a_span_outside_the_data():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        pd.charge(time, np.zeros_like(time), 0, 2e-9)


# cycles and skews

def test_cycle_starts_follow_the_stimulus():
    rises = pd.QUIET + 3 * PS + T * np.arange(5)
    assert pd.cycle_starts(rises, 4) == pytest.approx(rises[:4])


def test_cycle_starts_reject_a_missing_edge():
    rises = pd.QUIET + T * np.arange(5)
    with pytest.raises(ValueError):
        pd.cycle_starts(rises, 6)
    with pytest.raises(ValueError):
        pd.cycle_starts(np.delete(rises, 2), 4)


def test_intended_skew_comes_from_the_cycle_before():
    delays = np.array([T, T - 5 * PS, T + 7 * PS])
    skews = pd.intended_skews(delays)
    assert skews[0] is None
    assert skews[1] == pytest.approx(0.0, abs=1e-18)
    assert skews[2] == pytest.approx(-5 * PS)


def test_stimulus_repeats_each_case():
    names, delays = pd.stimulus([("a", 0.9, 2), ("b", 1.1, 1)])
    assert names == ["a", "a", "b"]
    assert delays == pytest.approx([0.9 * T, 0.9 * T, 1.1 * T])


# window and threshold

def sweep(low, high):
    skews = np.arange(-20, 21) * PS
    return skews, [int(low < skew / PS < high) for skew in skews]


def test_window_edges():
    skews, flags = sweep(-9.5, 11.5)
    low, high = pd.flag_edges(skews, flags)
    assert low == pytest.approx(-9.5 * PS)
    assert high == pytest.approx(11.5 * PS)


def test_window_edges_in_any_order():
    skews, flags = sweep(-12.5, 6.5)
    low, high = pd.flag_edges(skews[::-1], flags[::-1])
    assert (low, high) == pytest.approx((-12.5 * PS, 6.5 * PS))


@pytest.mark.parametrize("flags", [
    [0] * 41,
    [0] * 30 + [1] * 11,
    [1] * 11 + [0] * 30,
    [0] * 10 + [1] * 5 + [0] * 5 + [1] * 5 + [0] * 16,
])
def test_window_that_does_not_open_once_fails(flags):
    with pytest.raises(ValueError):
        pd.flag_edges(np.arange(-20, 21) * PS, flags)


def test_late_threshold():
    skews = np.arange(-20, 21) * PS
    flags = [int(skew > 2.5 * PS) for skew in skews]
    assert pd.step_edge(skews, flags) == pytest.approx(2.5 * PS)
    assert pd.step_edge(skews[::-1], flags[::-1]) == pytest.approx(2.5 * PS)


def test_late_threshold_of_the_wrong_sign_fails():
    skews = np.arange(-20, 21) * PS
    with pytest.raises(ValueError):
        pd.step_edge(skews, [int(skew < 0) for skew in skews])
    with pytest.raises(ValueError):
        pd.step_edge(skews, [1] * len(skews))


def fine_sweep(rising, falling, step=0.2):
    climb = np.round(np.arange(-2.0, 2.0 + step / 2, step), 6)
    skews = np.concatenate((climb, climb[-2::-1])) * PS
    top = climb.size - 1
    flags = [int(skew > (rising if index <= top else falling) * PS)
             for index, skew in enumerate(skews)]
    return skews, flags


def test_fine_passes_read_both_thresholds():
    skews, flags = fine_sweep(0.3, -0.1)
    rising, falling = pd.fine_passes(skews, flags)
    assert rising == pytest.approx(0.3 * PS)
    assert falling == pytest.approx(-0.1 * PS)
    skews, flags = fine_sweep(-0.1, 0.3)
    assert pd.fine_passes(skews, flags) == pytest.approx((-0.1 * PS, 0.3 * PS))


def test_fine_passes_resolve_a_tenth_of_a_ps():
    a = pd.fine_passes(*fine_sweep(0.5, 0.5))
    b = pd.fine_passes(*fine_sweep(0.7, 0.7))
    assert b[0] - a[0] == pytest.approx(0.2 * PS)
    assert b[1] - a[1] == pytest.approx(0.2 * PS)


def test_fine_passes_fail_without_a_clean_step():
    skews, flags = fine_sweep(0.3, 0.3)
    with pytest.raises(ValueError):
        pd.fine_passes(skews, [1 - flag for flag in flags])
    with pytest.raises(ValueError):
        pd.fine_passes(skews, flags[:15] + [0] + flags[16:])
    with pytest.raises(ValueError):
        pd.fine_passes(skews[:21], flags[:21])
    with pytest.raises(ValueError):
        pd.fine_passes(skews, flags[:-1])
    with pytest.raises(ValueError):
        pd.fine_passes([], [])


def test_fine_segments_climb_and_come_back():
    names, delays = pd.stimulus(pd.fine_segments())
    skews = [skew for skew in pd.intended_skews(delays)[pd.SWEEP_SETTLE + 1:]]
    assert skews[0] == pytest.approx(-1.9 * PS) and skews[-1] == pytest.approx(-1.9 * PS)
    assert max(skews) == pytest.approx(1.9 * PS)
    assert np.diff(skews[:20]) == pytest.approx([0.2 * PS] * 19)
    assert len(skews) == 39


def test_zero_skew_of_a_line():
    skews = np.arange(-10, 11) * PS
    zero, slope = pd.zero_skew(skews, 2.0 * (skews - 3 * PS))
    assert zero == pytest.approx(3 * PS)
    assert slope == pytest.approx(2.0)
    zero, slope = pd.zero_skew(skews, -0.5 * (skews + 1 * PS))
    assert zero == pytest.approx(-1 * PS)
    assert slope == pytest.approx(-0.5)


def test_zero_skew_needs_two_skews():
    with pytest.raises(ValueError):
        pd.zero_skew([1 * PS], [0.0])
    with pytest.raises(ValueError):
        pd.zero_skew([1 * PS, 1 * PS], [0.0, 1.0])


# dead zone

ICP = 12e-6


def test_dead_zone_of_a_linear_pump():
    skews = np.arange(-20, 21) * PS
    zone = pd.dead_zone(skews, ICP * (skews - 0.4 * PS))
    assert zone["slope"] == pytest.approx(ICP)
    assert zone["ratio"] == pytest.approx(1.0)
    assert zone["residual"] == pytest.approx(0.0, abs=1e-16)
    assert zone["zero"] == pytest.approx(0.4 * PS)


def test_dead_zone_is_seen():
    skews = np.arange(-20, 21) * PS
    flat = np.sign(skews) * np.clip(np.abs(skews) - 3 * PS, 0, None)
    zone = pd.dead_zone(skews, ICP * flat)
    assert zone["ratio"] < 0.8
    assert zone["residual"] > 0.5 * PS


def test_dead_zone_ratio_catches_a_steeper_centre():
    skews = np.arange(-20, 21) * PS
    charges = ICP * np.where(np.abs(skews) <= 5 * PS, 2 * skews, skews)
    assert pd.dead_zone(skews, charges)["ratio"] == pytest.approx(2.0)


def test_dead_zone_rejects_a_falling_pump_or_a_short_sweep():
    skews = np.arange(-20, 21) * PS
    with pytest.raises(ValueError):
        pd.dead_zone(skews, -ICP * skews)
    short = np.arange(-5, 6) * PS
    with pytest.raises(ValueError):
        pd.dead_zone(short, ICP * short)


# pump steering and divider

def test_turn_on_takes_the_worst_delay():
    trigger = [(100 * PS, 150 * PS), (1100 * PS, 1150 * PS)]
    for first, second in ((20, 26), (26, 20)):
        target = [(100 * PS + first * PS, 300 * PS), (1100 * PS + second * PS, 1300 * PS)]
        time, a = pulses(trigger, 2e-9)
        _, b = pulses(target, 2e-9)
        delay = pd.turn_on(time, a, b, VDD / 2, "rise", "rise", 0, 2e-9)
        assert delay == pytest.approx(26 * PS, abs=0.01 * PS)


def test_turn_on_to_a_falling_target():
    time, a = pulses([(100 * PS, 150 * PS)], 1e-9)
    _, b = pulses([(0, 130 * PS)], 1e-9)
    b = np.where(time < 10 * PS, VDD, b)
    assert pd.turn_on(time, a, b, VDD / 2, "rise", "fall", 0, 1e-9) == pytest.approx(30 * PS, abs=0.01 * PS)


def test_turn_on_without_a_target_edge_fails():
    time, a = pulses([(100 * PS, 150 * PS)], 1e-9)
    with pytest.raises(ValueError):
        pd.turn_on(time, a, np.zeros_like(a), VDD / 2, "rise", "rise", 0, 1e-9)
    with pytest.raises(ValueError):
        pd.turn_on(time, a, a, VDD / 2, "rise", "rise", 500 * PS, 1e-9)


# seeded mismatch mode

def seed_rows(path_skew=1.5, late=3.0, low=-7.0, high=9.0, gain=1.0):
    """Sweep rows whose up - dn crosses zero at path_skew and whose flags step as given."""
    rows = []
    for skew in pd.SEED_SWEEP_PS:
        balance = gain * (skew - path_skew)
        rows.append({"skew": skew * PS, "up": (50 + balance / 2) * PS,
                     "dn": (50 - balance / 2) * PS, "late": int(skew > late),
                     "inwin": int(low < skew < high), "tq": pd.LOCKED_PATTERN})
    return rows


def test_seed_figures_of_a_known_sweep():
    figures, problems = pd.seed_figures(seed_rows())
    assert problems == []
    assert figures["path_skew"] == pytest.approx(1.5 * PS, abs=0.01 * PS)
    assert figures["late"] == pytest.approx(4.0 * PS)
    assert figures["inwin_low"] == pytest.approx(-6.0 * PS)
    assert figures["inwin_high"] == pytest.approx(8.0 * PS)


def test_seed_figures_tell_a_slow_t0_path_from_a_slow_t5_path():
    slow_t0, _ = pd.seed_figures(seed_rows(path_skew=-2.0))
    slow_t5, _ = pd.seed_figures(seed_rows(path_skew=+2.0))
    assert slow_t0["path_skew"] == pytest.approx(-2.0 * PS, abs=0.01 * PS)
    assert slow_t5["path_skew"] == pytest.approx(+2.0 * PS, abs=0.01 * PS)
    steep, _ = pd.seed_figures(seed_rows(path_skew=-2.0, gain=2.0))
    assert steep["path_skew"] == pytest.approx(-2.0 * PS, abs=0.01 * PS)


def test_seed_figures_keep_a_window_that_does_not_close():
    figures, problems = pd.seed_figures(seed_rows(high=20.0))
    assert figures["inwin_low"] is None and figures["inwin_high"] is None
    assert figures["late"] == pytest.approx(4.0 * PS)
    assert len(problems) == 1 and problems[0].startswith("inwin")


def test_seed_figures_reject_a_missing_edge_or_a_broken_pattern():
    rows = seed_rows()
    rows[3]["skew"] = None
    with pytest.raises(ValueError):
        pd.seed_figures(rows)
    rows = seed_rows()
    rows[5]["tq"] = "0111"
    with pytest.raises(ValueError):
        pd.seed_figures(rows)


def figures(path_skew, late, low=-8.0, high=8.0):
    return {"path_skew": path_skew * PS, "late": late * PS,
            "inwin_low": low * PS, "inwin_high": high * PS}


def test_seed_spread_gives_sigma_and_the_signed_worst():
    nominal = figures(0.0, 0.0)
    seeds = {1: figures(1.0, -3.0), 2: figures(-1.0, 2.0), 3: figures(0.0, 1.0)}
    spread = pd.seed_spread(nominal, seeds)
    assert spread["path_skew"]["sigma"] == pytest.approx(1.0 * PS)
    assert spread["late"]["worst"] == pytest.approx(-3.0 * PS)
    assert spread["late"]["worst_seed"] == 1
    seeds[1], seeds[2] = figures(1.0, 3.0), figures(-1.0, -2.0)
    spread = pd.seed_spread(nominal, seeds)
    assert spread["late"]["worst"] == pytest.approx(3.0 * PS)
    assert spread["late"]["worst_seed"] == 1


def test_seed_spread_measures_from_the_nominal_value():
    spread = pd.seed_spread(figures(0.0, 2.0), {1: figures(0.0, 2.5), 2: figures(0.0, 3.5)})
    assert spread["late"]["worst"] == pytest.approx(1.5 * PS)
    assert spread["late"]["mean"] == pytest.approx(3.0 * PS)


def test_seed_spread_skips_a_missing_figure_and_fails_without_two():
    seeds = {1: figures(1.0, 1.0), 2: figures(2.0, 2.0), 3: figures(0.0, 0.0)}
    seeds[3]["inwin_high"] = None
    spread = pd.seed_spread(figures(0.0, 0.0), seeds)
    assert spread["inwin_high"]["count"] == 2
    assert spread["path_skew"]["count"] == 3
    seeds[2]["inwin_high"] = None
    with pytest.raises(ValueError):
        pd.seed_spread(figures(0.0, 0.0), seeds)
    with pytest.raises(ValueError):
        pd.seed_spread({**figures(0.0, 0.0), "late": None}, {1: figures(1, 1), 2: figures(2, 2)})


def test_seed_segments_start_at_the_first_skew():
    names, delays = pd.stimulus(pd.seed_segments())
    skews = [skew / PS for skew in pd.intended_skews(delays)[1:]]
    assert skews == pytest.approx(pd.SEED_SWEEP_PS)
    assert len(delays) == len(pd.SEED_SWEEP_PS) + 1


def test_seed_deck_holds_the_varied_detector():
    cells = ".subckt dll_pd vdd vss a y\nMn y a vss vss nmos_lvt l=21n nfin=4\n.ends dll_pd\n"
    varied, table = pd.mismatch.vary(cells, {"dll_pd_seed3": "dll_pd"}, 3)
    _, delays = pd.stimulus(pd.seed_segments())
    text = pd.seed_deck("* tt", cells + varied, "dll_pd_seed3", delays, "x.txt", "tt")
    detector = [line for line in text.splitlines() if line.startswith("Xpd ")]
    assert len(detector) == 1 and detector[0].endswith(" dll_pd_seed3")
    assert "delvtrand" in varied and len(table) == 1
    assert "Xtap0 " in text and "Xtap5 " in text and "Xtap1 " not in text
    assert "vcp_en_src cp_en_src 0 0" in text


def grid_points(text):
    body = text.split("pwl(0 0", 1)[1].split(")", 1)[0].replace("+", " ").split()
    return np.array([float(word) for word in body[0::2]])


def test_time_grid_covers_the_falling_edges_on_request():
    delays = np.array([T, T - 3 * PS, T])
    fall = pd.QUIET + T + pd.decks.DUTY * T + 60 * PS
    rising_only = grid_points(pd.time_grid(delays))
    both = grid_points(pd.time_grid(delays, falling=True))
    assert np.min(np.abs(rising_only - fall)) > 100 * PS
    assert np.min(np.abs(both - fall)) <= pd.GRID_STEP
    assert np.min(np.abs(both - (pd.QUIET + T + 60 * PS))) <= pd.GRID_STEP
