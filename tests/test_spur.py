"""Spur bench and Rayleigh estimate checks"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spur  # noqa: E402
from benches.lib import decks, records, spectrum, spice, waves  # noqa: E402
from model import spur as rayleigh  # noqa: E402

PS = 1e-12
FREF = 800e6
T = 1 / FREF


def uneven_grid(stop, count, seed=3):
    """Time points with uneven steps, as a simulator writes them."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * stop))


def carrier_and_sideband(time, sideband, carrier=5, spur=4, phase=0.7):
    return (0.3 + np.cos(2 * np.pi * carrier * FREF * time)
            + sideband * np.cos(2 * np.pi * spur * FREF * time + phase)
            + 0.2 * np.cos(2 * np.pi * 15 * FREF * time))


def tap_sum(time, rises, falls, ramp=20 * PS):
    """Sum of the taps' pulse trains with linear edges, high from each rise to its fall."""
    total = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        for shift in np.arange(-1, time[-1] / T + 1) * T:
            total += (np.clip((time - rise - shift) / ramp + 0.5, 0, 1)
                      - np.clip((time - fall - shift) / ramp + 0.5, 0, 1))
    return total


# spectrum

def test_sideband_of_known_level():
    time = uneven_grid(6 * T, 200000)
    value = carrier_and_sideband(time, 0.01)
    print("sideband 0.01 at 4 fref against a carrier of 1 at 5 fref")
    ratio = spectrum.spur_ratio(time, value, T, FREF, 4, 5, 4)
    assert ratio == pytest.approx(0.01, rel=1e-3)
    assert spectrum.decibels(ratio) == pytest.approx(-40.0, abs=0.01)
    amplitudes = spectrum.tone_amplitudes(time, value, T, FREF, 4, [5, 4, 15])
    assert amplitudes[5] == pytest.approx(1.0, rel=1e-3)
    assert amplitudes[15] == pytest.approx(0.2, rel=1e-2)


@pytest.mark.parametrize("first, second", [(0.01, 0.003), (0.003, 0.01)])
def test_both_sidebands_in_either_order(first, second):
    time = uneven_grid(4 * T, 200000)
    value = (carrier_and_sideband(time, first)
             + second * np.cos(2 * np.pi * 3 * FREF * time + 0.3))
    print(f"sidebands {first} at 4 fref and {second} at 3 fref against a carrier of 1")
    ratio, ratio_2fref = spur.sideband_ratios(time, value, T, periods=2)
    assert ratio == pytest.approx(first, rel=1e-3)
    assert ratio_2fref == pytest.approx(second, rel=1e-3)


def test_sidebands_follow_the_carrier():
    time = uneven_grid(4 * T, 200000)
    value = 2 * carrier_and_sideband(time, 0.01)
    ratio, ratio_2fref = spur.sideband_ratios(time, value, T, periods=2)
    assert ratio == pytest.approx(0.01, rel=1e-3)
    assert ratio_2fref < 1e-4


def test_sidebands_fail_on_garbled_waves():
    time = uneven_grid(4 * T, 2000)
    value = carrier_and_sideband(time, 0.01)
    with pytest.raises(ValueError):
        spur.sideband_ratios(time, 0.2 * np.cos(2 * np.pi * 4 * FREF * time), T, periods=2)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        spur.sideband_ratios(time, broken, T, periods=2)
    with pytest.raises(ValueError):
        spur.sideband_ratios(time, value, T, periods=4)


def test_window_and_record_length_do_not_move_the_level():
    time = uneven_grid(10 * T, 400000)
    value = carrier_and_sideband(time, 0.02)
    for window, periods in (("hann", 4), ("rectangular", 8), ("hann", 8)):
        print(f"{window} window over {periods} periods")
        ratio = spectrum.spur_ratio(time, value, 1.5 * T, FREF, periods, 5, 4, window=window)
        assert ratio == pytest.approx(0.02, rel=2e-3)


def test_carrier_and_spur_are_not_swapped():
    time = uneven_grid(6 * T, 200000)
    value = carrier_and_sideband(time, 0.01)
    assert spectrum.spur_ratio(time, value, T, FREF, 4, 4, 5) == pytest.approx(100, rel=1e-3)
    assert spectrum.spur_ratio(time, value, T, FREF, 4, 5, 3) < 1e-4


def test_fft_of_taps_matches_their_fourier_series():
    rises = np.arange(1, 6) * T / 5 + np.array([0.0, 3.0, -2.0, 1.0, 0.0]) * PS
    falls = rises + 0.51 * T + np.array([1.0, 0.0, 0.0, -2.0, 0.0]) * PS
    time = np.linspace(0, 5 * T, 200001)
    value = tap_sum(time, rises, falls)
    fft = spectrum.spur_ratio(time, value, T, FREF, 4, 5, 4)
    # 20 ps edges scale each harmonic by sinc(n fref 20 ps)
    series = float(rayleigh.edge_ratio(T, rises, falls, 5, 4)) * (
        np.sinc(4 * FREF * 20 * PS) / np.sinc(5 * FREF * 20 * PS))
    print(f"FFT {spectrum.decibels(fft):.2f} dBc, Fourier series {spectrum.decibels(series):.2f} dBc")
    assert fft == pytest.approx(series, rel=0.005)
    assert spectrum.decibels(series) > -45


@pytest.mark.parametrize("case", ["nan", "short", "periods", "window", "flat", "order"])
def test_garbled_waveforms_fail(case):
    time = uneven_grid(6 * T, 20000)
    value = carrier_and_sideband(time, 0.01)
    arguments = dict(start=T, fref=FREF, periods=4, carrier=5, spur=4)
    if case == "nan":
        value[100] = np.nan
    elif case == "short":
        arguments["start"] = 3 * T
    elif case == "periods":
        arguments["periods"] = 2.5
    elif case == "window":
        arguments["window"] = "kaiser"
    elif case == "flat":
        value = np.zeros_like(time)
    elif case == "order":
        time = time[::-1].copy()
    with pytest.raises(ValueError):
        spectrum.spur_ratio(time, value, **arguments)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        waves.load(tmp_path / "seed1_fft0.txt")
    garbled = tmp_path / "seed1_fft0.txt"
    garbled.write_text("time v(outp) v(outn)\n0 0.6 0.5\n1e-12 0.6\n")
    with pytest.raises(ValueError):
        waves.load(garbled)


@pytest.mark.parametrize("ratios, index", [([0.01, 0.03], 1), ([0.03, 0.01], 0)])
def test_mean_and_worst_in_both_orders(ratios, index):
    assert spectrum.mean_ratio_db(ratios) == pytest.approx(20 * math.log10(0.02))
    assert spectrum.worst(ratios) == (index, pytest.approx(20 * math.log10(0.03)))


@pytest.mark.parametrize("ratios", [[], [0.01, 0.0], [0.01, -0.02], [0.01, np.nan]])
def test_mean_and_worst_refuse_bad_ratios(ratios):
    with pytest.raises(ValueError):
        spectrum.mean_ratio_db(ratios)
    with pytest.raises(ValueError):
        spectrum.worst(ratios)


# Rayleigh estimate

def test_rayleigh_of_independent_edges():
    # 1 ps on each of ten edges: sigma_cof = sqrt(5) sigma / T, carrier 1 / pi
    spread = rayleigh.Spread(T, 5, 0.5, 0.0, 0.0, 1 * PS, 1 * PS)
    expected = math.sqrt(5) * PS / T * math.sqrt(math.pi / 2) * math.pi
    assert rayleigh.rayleigh_mean(spread) == pytest.approx(expected, rel=1e-9)
    assert rayleigh.carrier_level(spread) == pytest.approx(1 / math.pi)


def test_rayleigh_scales_with_the_spread():
    base = rayleigh.rayleigh_mean(rayleigh.Spread(T, 5, 0.51, 2 * PS, 2 * PS))
    double = rayleigh.rayleigh_mean(rayleigh.Spread(T, 5, 0.51, 4 * PS, 4 * PS))
    assert 20 * math.log10(double / base) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("spread", [
    rayleigh.Spread(T, 5, 0.51, 2.25 * PS, 2.25 * PS),
    rayleigh.Spread(T, 5, 0.51, 2 * PS, 1.5 * PS, 0.5 * PS, 0.8 * PS, 1 * PS, 3 * PS, 0.3 * PS),
    rayleigh.Spread(T, 5, 0.5, 1 * PS, 1 * PS, spe_sigma=4 * PS),
])
def test_rayleigh_against_random_lines(spread):
    estimate = 20 * math.log10(rayleigh.rayleigh_mean(spread))
    drawn = 20 * math.log10(float(np.mean(rayleigh.monte_carlo(spread, 20000, 5))))
    print(f"Rayleigh {estimate:.2f} dBc, 20000 random lines {drawn:.2f} dBc")
    assert estimate == pytest.approx(drawn, abs=0.5)


def test_static_error_alone_gives_its_sawtooth():
    # A line that spans T + s puts tap m m s / 5 late, with no random part
    error = 5 * PS
    spread = rayleigh.Spread(T, 5, 0.5, 0.0, 0.0, spe_mean=error)
    rises, falls = rayleigh.ideal_edges(T, 5, 0.5)
    shift = np.arange(1, 6) * error / 5
    exact = float(rayleigh.edge_ratio(T, rises + shift, falls + shift, 5, 4))
    # Rayleigh mean of a fixed coefficient of that size
    assert rayleigh.rayleigh_mean(spread) == pytest.approx(
        exact * math.sqrt(math.pi / 2) / math.sqrt(2), rel=0.02)


@pytest.mark.parametrize("fields", [dict(duty=1.2), dict(stage_rise=-1 * PS),
                                    dict(stages=1), dict(period=0.0),
                                    dict(spe_mean=float("nan"))])
def test_rayleigh_refuses_a_bad_spread(fields):
    values = dict(period=T, stages=5, duty=0.5, stage_rise=1 * PS, stage_fall=1 * PS)
    values.update(fields)
    with pytest.raises(ValueError):
        rayleigh.rayleigh_mean(rayleigh.Spread(**values))


# bench helpers

def test_spread_sigma_takes_away_each_seed_mean():
    nominal = np.array([250.0, 251.0, 249.0, 250.0, 250.0]) * PS
    # seed rows: a common shift, which does not count, plus +-1 ps
    rows = [nominal + 3 * PS + np.array([1, -1, 1, -1, 0]) * PS,
            nominal - 2 * PS + np.array([-1, 1, -1, 1, 0]) * PS]
    assert spur.spread_sigma(rows, nominal) == pytest.approx(1 * PS)
    with pytest.raises(ValueError):
        spur.spread_sigma([nominal[:4]], nominal)


def test_final_state_reads_the_last_point(tmp_path):
    raw = tmp_path / "state.raw"
    raw.write_text("""Title: state
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\tv(xcp.dump)\tvoltage
\t3\tv(xcp.n1#dbody)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t0.0
\t0.0
\t0.0
\t0.0
\t0.0

 1\t1.0e-9
\t0.7
\t0.3512
\t0.1
\t-2e-4
""")
    deck = "title\nvdd vdd 0 {vdd}\n"
    assert records.final_state(raw, deck) == {"xcp.dump": pytest.approx(0.3512)}
    raw.write_text(raw.read_text().rsplit("\n", 3)[0] + "\n")
    with pytest.raises(ValueError):
        records.final_state(raw, deck)


def test_line_spans_pair_each_edge_with_the_next_period():
    time = np.linspace(0, 5 * T, 500001)
    starts = 0.1e-9 + np.arange(4) * T

    def clock(delay):
        return 0.7 * (np.mod(time - delay, T) < 0.51 * T) * (time > delay)

    data = {"time": time, "v(xline.n0)": clock(0.1e-9), "v(xline.n5)": clock(0.1e-9 + 3 * PS)}
    spans = spur.line_spans(data, 0.35)
    print(f"{spans.size} spans at {starts.size} reference edges")
    assert spans == pytest.approx(np.full(spans.size, T + 3 * PS), abs=0.05 * PS)
    data["v(xline.n5)"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        spur.line_spans(data, 0.35)


def test_tap_edges_where_true_and_complement_cross():
    time = np.linspace(0, 2 * T, 200001)

    def ramp(at, rising):
        value = np.clip((time - at) / (20 * PS) + 0.5, 0, 1) * 0.7
        return value if rising else 0.7 - value

    # the complement falls 4 ps after the true output rises: the pair switches 2 ps late
    data = {"time": time, "v(t1)": ramp(0.5e-9, True), "v(t1b)": ramp(0.5e-9 + 4 * PS, False),
            "v(xline.n1)": ramp(0.4e-9, True)}
    rises, _ = spur.rising_falling(data, "t1", 0.35)
    assert rises == pytest.approx([0.5e-9 + 2 * PS], abs=0.01 * PS)
    stage, _ = spur.rising_falling(data, "xline.n1", 0.35)
    assert stage == pytest.approx([0.4e-9], abs=0.01 * PS)


def test_line_edges_take_a_tap_edge_on_either_side_of_its_node():
    time = np.linspace(0, 3 * T, 300001)
    data = {"time": time}
    for index in range(6):
        data[f"v(xline.n{index})"] = clock(time, [0.1e-9 + index * 250 * PS + k * T
                                                  for k in range(3)], width=0.5 * T)
    # t0 crosses 0.2 ps before its node on both edges, the other taps 15 ps after
    for index in range(6):
        shift = -0.2 * PS if index == 0 else 15 * PS
        rises = [0.1e-9 + index * 250 * PS + shift + k * T for k in range(3)]
        data[f"v(t{index})"] = clock(time, rises, width=0.5 * T)
        data[f"v(t{index}b)"] = 0.7 - data[f"v(t{index})"]
    edges = spur.line_edges(data, 0.35, 0.1e-9 + T - 50 * PS)
    table = spur.delays(edges)
    print("tap delays", table["tap"] / PS, "t0 against n0",
          (np.array(edges["t0"]) - np.array(edges["n0"])) / PS)
    assert np.array(edges["t0"]) - np.array(edges["n0"]) == pytest.approx([-0.2 * PS] * 2,
                                                                           abs=0.02 * PS)
    assert table["tap"] == pytest.approx(np.full((2, 5), 15 * PS), abs=0.02 * PS)
    assert table["spacing"][0] == pytest.approx([265.2 * PS] + [250 * PS] * 4, abs=0.02 * PS)
    print("a tap with no edge near its node fails")
    data["v(t3)"] = np.zeros_like(time)
    data["v(t3b)"] = np.full_like(time, 0.7)
    with pytest.raises(ValueError, match="t3"):
        spur.line_edges(data, 0.35, 0.1e-9 + T - 50 * PS)


def test_nearest_edge_in_both_directions_and_out_of_reach():
    edges = np.array([1e-9, 2.5e-9])
    assert spur.nearest(edges, 1.001e-9, "t1") == 1e-9
    assert spur.nearest(edges, 0.999e-9, "t1") == 1e-9
    with pytest.raises(ValueError, match="half a period"):
        spur.nearest(edges, 1.75e-9, "t1")
    with pytest.raises(ValueError, match="no edge"):
        spur.nearest(np.array([]), 1e-9, "t1")


def clock(time, rises, width=0.1e-9, ramp=10e-12, high=0.7):
    """A clock with the given rising edges, each high for width."""
    value = np.zeros_like(time)
    for rise in rises:
        value = np.maximum(value, high * np.clip(np.minimum((time - rise) / ramp + 0.5,
                                                            (rise + width - time) / ramp + 0.5),
                                                 0, 1))
    return value


def test_edge_counts_of_a_whole_and_a_broken_clock():
    period = spur.PERIOD
    start = 1e-9
    time = np.linspace(0, start + 5 * period, 200001)
    # five edges a period, from well before the record
    rises = list(0.18e-9 + np.arange(30) * period / 5)
    assert spur.edge_counts(time, clock(time, rises), 0.7, start, 4) == [5, 5, 5, 5]

    # one pulse gone in the third period and one gained in the first
    broken = [rise for rise in rises if abs(rise - (start + 2.5 * period)) > 0.1 * period]
    counts = spur.edge_counts(time, clock(time, broken), 0.7, start, 4)
    assert sorted(counts) == [4, 5, 5, 5]
    extra = sorted(rises + [start + 0.3 * period / 5])
    counts = spur.edge_counts(time, clock(time, extra, width=0.05e-9), 0.7, start, 4)
    assert 6 in counts


def test_edge_counts_fail_on_a_short_or_silent_record():
    period = spur.PERIOD
    time = np.linspace(0, 3 * period, 20001)
    with pytest.raises(ValueError):
        spur.edge_counts(time, np.zeros_like(time), 0.7, 0.1e-9, 2)
    with pytest.raises(ValueError):
        spur.edge_counts(time, np.zeros_like(time), 0.7, 0.1e-9, 4)


@pytest.mark.parametrize("corner, steps", [("tt", ["5p", "5p", "5p", "2p", "2p", "2p"]),
                                           ("ff_cold", ["2p", "2p", "2p"])])
def test_record_deck_starts_and_fallback_step(monkeypatch, tmp_path, corner, steps):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("CORNER", corner)
    seen = {}

    def capture(folder, name, starts, label):
        seen["starts"] = starts
        raise spice.SimError("captured")

    monkeypatch.setattr(spur.seeds, "run_starts", capture)
    runner = spur.Runner(tmp_path, 1, spice.corner_vdd(), None)
    with pytest.raises(spice.SimError):
        runner.line_run(0, 0.33, 2, tmp_path, "probe")
    labels = [label for label, _ in seen["starts"]]
    options = ["gmin-stepping", "source-stepping", "reference-set gmin-stepping"]
    assert labels == options + [f"2 ps {option}" for option in options][:len(steps) - 3]
    for (label, deck), step in zip(seen["starts"], steps):
        tran = next(line for line in deck.splitlines() if line.startswith("tran "))
        assert tran.endswith(f" 0 {step}"), (label, tran)
        assert (decks.OP_SOURCE_STEPPING in deck) == label.endswith("source-stepping")
        nodeset = f".nodeset v(ref_b)={spice.corner_vdd():.4f} v(in)=0"
        assert (nodeset in deck.splitlines()) == ("reference-set" in label)


# clk_out duty

def output_clock(time, share, start=0.13e-9, count=40):
    rises = start + np.arange(count) * T / 5
    return clock(time, rises, width=share * T / 5)


@pytest.mark.parametrize("share", [0.4, 0.6])
def test_duty_of_known_square_waves(share):
    time = uneven_grid(6 * T, 120000)
    print(f"clk_out high for {share:.0%} of each cycle")
    duty = spur.duty_cycle(time, output_clock(time, share), 0.7, 1.1 * T, 4)
    assert duty == pytest.approx(share, abs=1e-3)


def test_duty_of_the_complement_swaps_the_edges():
    time = uneven_grid(6 * T, 120000)
    print("the complement of a 40 % clock reads 60 %")
    duty = spur.duty_cycle(time, 0.7 - output_clock(time, 0.4), 0.7, 1.1 * T, 4)
    assert duty == pytest.approx(0.6, abs=1e-3)


def test_duty_averages_unequal_cycles_over_whole_periods():
    time = uneven_grid(6 * T, 120000)
    rises = 0.13e-9 + np.arange(40) * T / 5
    widths = np.tile([0.3, 0.5, 0.5, 0.5, 0.7], 8) * T / 5
    value = np.zeros_like(time)
    for rise, width in zip(rises, widths):
        value = np.maximum(value, clock(time, [rise], width=width))
    for start in (1.0 * T, 1.13 * T, 1.7 * T):
        assert spur.duty_cycle(time, value, 0.7, start, 3) == pytest.approx(0.5, abs=1e-3)


def test_duty_fails_on_a_lost_or_gained_edge():
    time = uneven_grid(6 * T, 120000)
    rises = list(0.13e-9 + np.arange(40) * T / 5)
    lost = [rise for index, rise in enumerate(rises) if index != 14]
    with pytest.raises(ValueError):
        spur.duty_cycle(time, clock(time, lost, width=0.5 * T / 5), 0.7, 1.1 * T, 4)
    gained = sorted(rises + [rises[14] + 0.55 * T / 5])
    with pytest.raises(ValueError):
        spur.duty_cycle(time, clock(time, gained, width=0.2 * T / 5), 0.7, 1.1 * T, 4)


def test_duty_fails_on_a_missing_short_or_garbled_record():
    time = uneven_grid(6 * T, 120000)
    value = output_clock(time, 0.5)
    with pytest.raises(ValueError):
        spur.duty_cycle(time, np.zeros_like(time), 0.7, 1.1 * T, 4)
    with pytest.raises(ValueError):
        spur.duty_cycle(time[:1000], value[:1000], 0.7, 1.1 * T, 4)
    with pytest.raises(ValueError):
        spur.duty_cycle(time, value, 0.7, 3.1 * T, 4)
    garbled = value.copy()
    garbled[5000] = np.nan
    with pytest.raises(ValueError):
        spur.duty_cycle(time, garbled, 0.7, 1.1 * T, 4)
    with pytest.raises(ValueError):
        spur.duty_cycle(time, value[:-1], 0.7, 1.1 * T, 4)


# span curve

def test_span_curve_finds_the_voltage_of_a_span():
    def span(vctrl):
        return (1250 - 4300 * (vctrl - 0.335) + 9000 * (vctrl - 0.335) ** 2) * PS
    points = [(vctrl, span(vctrl)) for vctrl in (0.35, 0.32, 0.335, 0.35)]
    curve = spur.SpanCurve(points, 1.6 * PS)
    assert curve.short(0.34) == pytest.approx(span(0.34), rel=1e-9)
    assert curve.slope(0.335) == pytest.approx(-4300 * PS, rel=1e-6)
    vctrl = curve.solve(span(0.342), 0.33)
    print(f"1 ps at {vctrl:.5f} V")
    assert vctrl == pytest.approx(0.342, abs=1e-6)
    assert curve.settling == 1.6 * PS


def test_span_curve_refuses_two_voltages_or_an_unreachable_span():
    with pytest.raises(ValueError):
        spur.SpanCurve([(0.35, 1.18e-9), (0.32, 1.31e-9), (0.35, 1.18e-9)], 0.0)
    with pytest.raises(ValueError):
        spur.SpanCurve([(0.35, 1.18e-9), (0.32, np.nan), (0.33, 1.26e-9)], 0.0)
    flat = spur.SpanCurve([(0.30, 1.0e-9), (0.32, 1.1e-9), (0.34, 1.0e-9)], 0.0)
    with pytest.raises(ValueError):
        flat.solve(1.5e-9, 0.32)


def test_a_seed_whose_gmin_start_failed_starts_with_source_stepping(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("CORNER", "tt")
    seen = []

    def second_start(folder, name, starts, label):
        seen.append([label for label, _ in starts])
        raise_after = len(seen) > 1
        if raise_after:
            raise spice.SimError("captured")
        return "Total analysis time (seconds) = 1.5", 1

    monkeypatch.setattr(spur.seeds, "run_starts", second_start)
    monkeypatch.setattr(spur.waves, "load", lambda path: {})
    runner = spur.Runner(tmp_path, 1, spice.corner_vdd(), None)
    runner.line_run(4, 0.33, 2, tmp_path, "first")
    with pytest.raises(spice.SimError):
        runner.line_run(4, 0.33, 2, tmp_path, "second")
    print("starts of the second deck:", seen[1])
    assert seen[0][:2] == ["gmin-stepping", "source-stepping"]
    assert seen[1][:3] == ["source-stepping", "gmin-stepping", "reference-set gmin-stepping"]
    assert runner.source_first == {4}
