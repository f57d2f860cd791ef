"""Known-answer tests of the model bench's fits, files and measurements, and of the model"""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
KNOTS = [round(0.15 + 0.05 * index, 2) for index in range(9)]


def synthetic_delays(knots, weights, a_of, b_of):
    delays = {}
    for band in range(32):
        share = sum(weight for bit, weight in enumerate(weights) if band >> bit & 1)
        for v in knots:
            delays[(band, v)] = a_of(v) + share * b_of(v)
    return delays


def line_curves(v):
    # B / A moves linearly with v, which the ratio's Hermite curve carries exactly
    a = 1300.0 - 900.0 * (v - 0.15) + 400.0 * (v - 0.15) ** 2
    return a, (1.9 - 0.1 * v) * a


# fits

def test_fit_returns_the_synthetic_coefficients():
    # unequal weights, so a swapped bit or a factor of 2 shows
    weights = [0.05, 0.06, 0.14, 0.25, 0.50]
    delays = synthetic_delays(KNOTS, weights, lambda v: line_curves(v)[0],
                              lambda v: line_curves(v)[1])
    fit = model.fit_line(delays, KNOTS)
    assert fit["weights"] == pytest.approx(weights, abs=1e-9)
    assert fit["a"] == pytest.approx([line_curves(v)[0] for v in KNOTS], abs=1e-6)
    assert fit["b"] == pytest.approx([line_curves(v)[1] for v in KNOTS], abs=1e-6)


def test_fit_uses_only_the_planned_runs():
    weights = [1 / 31, 2 / 31, 4 / 31, 8 / 31, 16 / 31]
    full = synthetic_delays(KNOTS, weights, lambda v: 1000.0, lambda v: 2000.0)
    runs = {key: full[key] for key in model.line_runs(KNOTS)}
    assert len(runs) == 16
    fit = model.fit_line(runs, KNOTS)
    assert fit["weights"] == pytest.approx(weights, abs=1e-12)


def test_fit_gives_band_31_to_the_top_bit():
    # 62 ps more on band 31 at the middle knot all lands on bit 4
    weights = [1 / 31, 2 / 31, 4 / 31, 8 / 31, 16 / 31]
    delays = synthetic_delays(KNOTS, weights, lambda v: 1000.0, lambda v: 2000.0)
    delays[(31, 0.35)] += 62.0
    fit = model.fit_line(delays, KNOTS)
    low_bits = [weight * 2000.0 / 2062.0 for weight in weights[:4]]
    assert fit["weights"] == pytest.approx(low_bits + [1 - sum(low_bits)], abs=1e-9)


def test_fit_fails_on_a_missing_run():
    weights = [1 / 31, 2 / 31, 4 / 31, 8 / 31, 16 / 31]
    delays = synthetic_delays(KNOTS, weights, lambda v: 1000.0, lambda v: 2000.0)
    del delays[(4, 0.35)]
    with pytest.raises(model.ModelError):
        model.fit_line(delays, KNOTS)


def test_fit_fails_when_the_top_band_is_not_slower():
    weights = [1 / 31, 2 / 31, 4 / 31, 8 / 31, 16 / 31]
    delays = synthetic_delays(KNOTS, weights, lambda v: 1000.0, lambda v: -200.0)
    with pytest.raises(model.ModelError):
        model.fit_line(delays, KNOTS)


def test_hermite_is_exact_on_a_line_and_beyond_the_ends():
    values = [3.0 + 2.0 * v for v in KNOTS]
    slopes = model.pchip_slopes(KNOTS, values)
    assert slopes == pytest.approx([2.0] * len(KNOTS))
    for v in (0.05, 0.2, 0.33, 0.55, 0.7):
        assert model.hermite(v, KNOTS, values, slopes) == pytest.approx(3.0 + 2.0 * v)


def test_hermite_follows_a_falling_curve_between_knots():
    x = np.linspace(0.15, 0.55, 5)
    y = 1000.0 / (x + 0.1)
    slopes = model.pchip_slopes(x, y)
    assert all(slope < 0 for slope in slopes)
    for v in (0.2, 0.3, 0.4, 0.5):
        assert model.hermite(v, x, y, slopes) == pytest.approx(1000.0 / (v + 0.1), rel=0.02)


def test_pchip_rejects_bad_knots():
    with pytest.raises(ValueError):
        model.pchip_slopes([0.1, 0.3, 0.2], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        model.pchip_slopes([0.1, 0.2], [1.0, 2.0])


def test_model_delay_adds_the_set_bits():
    weights = [0.05, 0.06, 0.14, 0.25, 0.50]
    delays = synthetic_delays(KNOTS, weights, lambda v: 1000.0 - 500.0 * v,
                              lambda v: (1.9 - 0.1 * v) * (1000.0 - 500.0 * v))
    params = model.line_params(model.fit_line(delays, KNOTS), KNOTS)
    # band 5 = bits 0 and 2, B = 1.87 x 850 ps at 0.3 V
    assert model.model_delay(params, 5, 0.3) == pytest.approx(850.0 + 0.19 * 1589.5)
    assert model.model_delay(params, 16, 0.3) == pytest.approx(850.0 + 0.50 * 1589.5)


# parameter files

def synthetic_params(current=10.0, cap=100.0, slope=2000.0):
    """Line D = 1250 ps - slope (v - 0.35 V) in every band, constant pump current."""
    params = {"P_VDD": 0.7, "P_CLOOP_FF": cap, "P_OVERLAP_PS": 50.0, "P_WINDOW_PS": 10.0,
              "P_TRIM_STEP": 0.03}
    for index, v in enumerate(KNOTS):
        params.update({f"P_KNOT_V{index}": v, f"P_LINE_A{index}": 1250.0 - slope * (v - 0.35),
                       f"P_LINE_SA{index}": -slope, f"P_LINE_B{index}": 0.0,
                       f"P_LINE_SB{index}": 0.0, f"P_UP_UA{index}": current,
                       f"P_UP_SU{index}": 0.0, f"P_DN_UA{index}": current,
                       f"P_DN_SU{index}": 0.0})
    for bit in range(5):
        params[f"P_BIT_WEIGHT{bit}"] = (1 << bit) / 31
    for code in range(16):
        params[f"P_PUMP_SCALE{code}"] = (4 + code) / 8
    return params


def test_parameter_file_round_trip(tmp_path):
    params = synthetic_params()
    path = tmp_path / "model_params.svh"
    model.write_params(params, path, "tt", "a test")
    read = model.read_params(path)
    assert read.pop("P_CORNER") == "tt"
    assert read == pytest.approx(params)
    assert "Generated by benches/model.py" in path.read_text()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_params(tmp_path / "model_params.svh")


@pytest.mark.parametrize("change", [
    ("localparam real P_CLOOP_FF = 100;", "localparam real P_CLOOP_FF = 1OO;"),
    ("localparam real P_CLOOP_FF = 100;", "localparam real P_CLOOP_FF = nan;"),
    ("localparam real P_CLOOP_FF = 100;", ""),
    ("localparam real P_CLOOP_FF = 100;", "localparam real P_CLOOP_FF = 100"),
    ("localparam real P_VDD = 0.7;", "localparam real P_VDD = 0.7;\nlocalparam real P_VDD = 0.7;"),
    ("localparam real P_VDD = 0.7;", "P_VDD = 0.7;"),
])
def test_garbled_parameter_file_fails(tmp_path, change):
    path = tmp_path / "model_params.svh"
    model.write_params(synthetic_params(), path, "tt", "a test")
    text = path.read_text()
    assert change[0] in text
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(model.ModelError):
        model.read_params(path)


def test_write_refuses_an_incomplete_set(tmp_path):
    params = synthetic_params()
    del params["P_OVERLAP_PS"]
    with pytest.raises(model.ModelError):
        model.write_params(params, tmp_path / "model_params.svh", "tt", "a test")


# measurements

def test_parse_values_needs_exactly_one_value():
    text = "cap0 = 1.2e-13\nsource0             =  8.15e-06\n"
    assert model.parse_values(text, ["cap0", "source0"]) == {"cap0": 1.2e-13,
                                                             "source0": 8.15e-06}
    with pytest.raises(model.ModelError):
        model.parse_values(text, ["sink0"])
    with pytest.raises(model.ModelError):
        model.parse_values(text + "cap0 = 1.3e-13\n", ["cap0"])


def pump_text(sources, sinks, caps):
    lines = [f"cap{k} = {value:.6e}" for k, value in enumerate(caps)]
    lines += [f"source{k}             =  {value:.6e}" for k, value in enumerate(sources)]
    lines += [f"sink{k}               =  {value:.6e}" for k, value in enumerate(sinks)]
    return "\n".join(lines) + "\n"


def test_pump_reads_each_side_with_its_sign():
    # ngspice reports the source's current into the held node as positive
    text = pump_text([8e-6, 13e-6, 22e-6], [-9e-6, -14e-6, -23e-6], [1.2e-13] * 3)
    up, down, caps = model.pump_from_output(text, [0.15, 0.35, 0.55])
    assert up == pytest.approx([8.0, 13.0, 22.0])
    assert down == pytest.approx([9.0, 14.0, 23.0])
    assert caps == pytest.approx([120.0] * 3)


def test_pump_fails_on_a_reversed_side_or_a_missing_value():
    text = pump_text([8e-6, 13e-6, 22e-6], [9e-6, 14e-6, 23e-6], [1.2e-13] * 3)
    with pytest.raises(model.ModelError):
        model.pump_from_output(text, [0.15, 0.35, 0.55])
    text = pump_text([8e-6, 13e-6], [-9e-6, -14e-6], [1.2e-13] * 2)
    with pytest.raises(model.ModelError):
        model.pump_from_output(text, [0.15, 0.35, 0.55])


def test_trim_step_from_the_sink_at_codes_64_and_65():
    # ngspice reports the sink's current out of the held node as negative
    text = "sink_mid = -1.300000e-05\nsink_up = -1.339000e-05\n"
    assert model.trim_step_from_output(text) == pytest.approx(0.03, rel=1e-6)


@pytest.mark.parametrize("text", [
    "sink_mid = -1.339000e-05\nsink_up = -1.300000e-05\n",
    "sink_mid = 1.300000e-05\nsink_up = 1.339000e-05\n",
    "sink_mid = -1.300000e-05\nsink_up = -1.300000e-05\n",
    "sink_mid = -1.300000e-05\nsink_up = -2.600000e-05\n",
    "sink_mid = -1.300000e-05\n",
    "sink_mid = -1.300000e-05\nsink_up = -1.3x9e-05\n",
])
def test_trim_step_fails_on_a_wrong_sign_size_or_value(text):
    with pytest.raises(model.ModelError):
        model.trim_step_from_output(text)


def test_pump_deck_steps_the_trim_from_64_to_65():
    deck = model.pump_deck([0.15, 0.35, 0.55], 0.7)
    assert re.search(r"^Xcp .* trim0 trim1 trim2 trim3 trim4 trim5 trimr0 trimr1 trimr2 trimr3 "
                     r"trimr4 trimr5 dll_cp$", deck, re.M)
    levels = dict(re.findall(r"^vtrim(r?\d) trimr?\d 0 (\S+)$", deck, re.M))
    assert len(levels) == 12 and set(levels.values()) == {"0"}
    after = deck.split("print sink_mid")[1]
    # one code up, then back to 64 for the pump code steps
    assert re.findall(r"^alter vtrim\d .*$", after, re.M) == ["alter vtrim0 dc=0.7",
                                                             "alter vtrim0 dc=0"]


def test_loop_gains_on_each_side():
    # 10 uA up and 20 uA dn, 2000 ps/V, 100 fF: K = 0.2 and 0.4 at code 4
    params = synthetic_params()
    for index in range(len(KNOTS)):
        params[f"P_DN_UA{index}"] = 20.0
    for code in range(16):
        params[f"P_PUMP_SCALE{code}"] = 1.0
    assert model.loop_gains(params, 3, 0.35) == pytest.approx([0.2, 0.4], rel=1e-6)


def test_loop_gains_follow_the_band_code():
    # scale (4 + code) / 8: band 0's code against band 31's, both ways round
    params = synthetic_params()
    table = model.decks.pump_table()
    low, high = (model.loop_gains(params, band, 0.35)[0] for band in (0, 31))
    assert low == pytest.approx(0.2 * (4 + table[0]) / 8, rel=1e-6)
    assert high == pytest.approx(0.2 * (4 + table[31]) / 8, rel=1e-6)
    assert low > high


def pump_code_text(scales):
    return "".join(f"pump_code{code} = {-2e-6 * scale:e}\n" for code, scale in enumerate(scales))


def test_pump_scales_against_code_4():
    scales = [(4 + code) / 8 for code in range(16)]
    assert model.pump_scales_from_output(pump_code_text(scales)) == pytest.approx(scales)


@pytest.mark.parametrize("change", ["flat", "reversed", "missing", "sign"])
def test_pump_scales_fail_on_a_flat_reversed_or_missing_code(change):
    scales = [(4 + code) / 8 for code in range(16)]
    if change == "flat":
        scales[9] = scales[8]
    if change == "reversed":
        scales = scales[::-1]
    text = pump_code_text(scales)
    if change == "missing":
        text = text.replace("pump_code15 ", "pump_code_15 ")
    if change == "sign":
        text = text.replace("= -", "= ")
    with pytest.raises(model.ModelError):
        model.pump_scales_from_output(text)


def test_pump_deck_measures_every_code_from_code_4():
    deck = model.pump_deck([0.15, 0.35, 0.55], 0.7)
    levels = dict(re.findall(r"^vpc(\d) pc\d 0 (\S+)$", deck, re.M))
    assert levels == {"0": "0", "1": "0", "2": "{vdd}", "3": "0"}
    assert re.search(r"^Xbias .* vbcp pc0 pc1 pc2 pc3 dll_bias$", deck, re.M)
    for code in range(16):
        assert f"print pump_code{code}" in deck
    # code 11 is 1011
    block = deck.split("print pump_code10")[1].split("print pump_code11")[0]
    assert re.findall(r"^alter vpc\d dc=\S+$", block, re.M) == [
        "alter vpc0 dc=0.7", "alter vpc1 dc=0.7", "alter vpc2 dc=0", "alter vpc3 dc=0.7"]


PERIOD = 1.25e-9
SKEWS = (0.0, 0.0, 8.0, -8.0, 12.0, -12.0)


def pd_waves(overlap=50.0, low=-10.0, high=10.0, sign=1, late_sign=1, settle=2):
    """Synthetic PD run: PFD pulses, late and a window from low to high ps."""
    vdd = 0.7
    time_axis = np.arange(0, 11e-9, 0.25e-12)
    edges = 0.3e-9 + PERIOD * np.arange(settle + len(SKEWS))
    waves = {name: np.zeros_like(time_axis) for name in ("v(t0)", "v(up)", "v(dn)",
                                                         "v(inwin)", "v(late)")}

    def high_between(name, start, stop):
        waves[name][(time_axis >= start) & (time_axis < stop)] = vdd

    skews = [0.0] * settle + list(SKEWS)
    for edge, skew in zip(edges, skews):
        high_between("v(t0)", edge, edge + PERIOD / 2)
        t5 = edge + sign * skew * 1e-12
        end = max(edge, t5) + overlap * 1e-12
        high_between("v(up)", edge, end)
        high_between("v(dn)", t5, end)
        flags_from = edge + 30e-12
        if low <= skew <= high:
            high_between("v(inwin)", flags_from, flags_from + PERIOD)
        if skew * late_sign > 0:
            high_between("v(late)", flags_from, flags_from + PERIOD)
    return {"time": time_axis, **waves}, vdd


def test_pd_overlap_and_window():
    data, vdd = pd_waves()
    cycles = model.pd_cycles(data, vdd, PERIOD, SKEWS)
    assert [cycle["skew"] for cycle in cycles] == list(SKEWS)
    assert cycles[2]["up"] == pytest.approx(58.0, abs=0.5)
    assert cycles[2]["dn"] == pytest.approx(50.0, abs=0.5)
    overlap, low, high = model.pd_params(cycles)
    assert overlap == pytest.approx(50.0, abs=0.5)
    assert (low, high) == (-10.0, 10.0)


def test_pd_window_sides_apart():
    # inside at +8 only on the high side, at -12 as well on the low side
    data, vdd = pd_waves(low=-13.0, high=9.0)
    _, low, high = model.pd_params(model.pd_cycles(data, vdd, PERIOD, SKEWS))
    assert (low, high) == (-12.0, 10.0)
    data, vdd = pd_waves(low=-5.0, high=13.0)
    _, low, high = model.pd_params(model.pd_cycles(data, vdd, PERIOD, SKEWS))
    assert (low, high) == (-4.0, 12.0)


def test_pd_fails_with_the_window_off_zero():
    data, vdd = pd_waves(low=2.0, high=14.0)
    with pytest.raises(model.ModelError):
        model.pd_params(model.pd_cycles(data, vdd, PERIOD, SKEWS))


def test_pd_fails_on_a_swapped_sign():
    data, vdd = pd_waves(sign=-1)
    with pytest.raises(model.ModelError):
        model.pd_params(model.pd_cycles(data, vdd, PERIOD, SKEWS))
    data, vdd = pd_waves(late_sign=-1)
    with pytest.raises(model.ModelError):
        model.pd_params(model.pd_cycles(data, vdd, PERIOD, SKEWS))


def test_pd_fails_without_pulses():
    data, vdd = pd_waves()
    data["v(dn)"] = np.zeros_like(data["time"])
    with pytest.raises(model.ModelError):
        model.pd_cycles(data, vdd, PERIOD, SKEWS)


def sweep_row(mhz, lock_us, locked=1, cal_fail=0, failures=()):
    return {"mhz": mhz, "lock_us": lock_us, "locked": locked, "cal_fail": cal_fail,
            "failures": list(failures)}


def test_sweep_takes_the_worst_lock_in_either_order():
    rows = [sweep_row(640, 1.2), sweep_row(720, 1.9), sweep_row(800, 1.1)]
    assert model.sweep_result(rows) == (1.9, [])
    assert model.sweep_result(rows[::-1]) == (1.9, [])


def test_sweep_fails_on_any_bad_frequency():
    for bad in (sweep_row(720, 20.0, locked=0), sweep_row(720, 1.0, cal_fail=1),
                sweep_row(720, 1.0, failures=["ASSERTION 1.0 ns: band moved"])):
        worst, failures = model.sweep_result([sweep_row(640, 1.2), bad])
        assert worst is None
        assert len(failures) == 1 and "720 MHz" in failures[0]
    assert model.sweep_result([]) == (None, ["no frequency was run"])


def write_trace(path, before, after, ratio, first_error, old=1250.0, new=1225.0):
    rows = []
    moment = 0.0
    for _ in range(before):
        moment += old
        rows.append((moment, old, 0.01))
    error = first_error
    for _ in range(after):
        moment += new
        rows.append((moment, new, error))
        error *= ratio
    path.write_text("".join(f"{t:.4f} {p:.6f} {e:.6f}\n" for t, p, e in rows))


def test_settling_from_a_trace(tmp_path):
    # halving each 1.225 ns cycle: 90 % at 0.2 cycles, 10 % at 3.4 cycles
    trace = tmp_path / "trace.txt"
    write_trace(trace, 8, 20, 0.5, 25.0)
    assert model.settle_from_trace(trace, 1225.0) == pytest.approx(3.2 * 1.225e-9, rel=1e-6)


def test_settling_from_a_negative_step(tmp_path):
    trace = tmp_path / "trace.txt"
    write_trace(trace, 8, 20, 0.5, -25.0, new=1275.0)
    assert model.settle_from_trace(trace, 1275.0) == pytest.approx(3.2 * 1.275e-9, rel=1e-6)


def test_settling_fails_without_a_step_or_a_trace(tmp_path):
    trace = tmp_path / "trace.txt"
    write_trace(trace, 20, 0, 0.5, 25.0)
    with pytest.raises(model.ModelError):
        model.settle_from_trace(trace, 1225.0)
    with pytest.raises(model.ModelError):
        model.settle_from_trace(tmp_path / "none.txt", 1225.0)
    trace.write_text("1 2 x\n")
    with pytest.raises(model.ModelError):
        model.settle_from_trace(trace, 1225.0)


# the model in Icarus, around a controller that holds its outputs

def run_check(tmp_path, params):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    model.write_params(params, tmp_path / "model_params.svh", "tt", "a test")
    binary = tmp_path / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(binary),
                    "-s", "tb_model_check", str(model.MODEL / "dll_model.sv"),
                    str(CASES / "tb_model_check.sv"), str(CASES / "hold_ctrl.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                            text=True)
    return result.stdout


def decode_rows(text):
    rows = {}
    for match in re.finditer(r"^DECODE share=(\S+) tq=(\d+) late=(\d) inwin=(\d) "
                             r"error_ps=(\S+)", text, re.M):
        rows[float(match.group(1))] = (match.group(2), int(match.group(3)),
                                       int(match.group(4)), float(match.group(5)))
    return rows


def test_model_decode_and_window(tmp_path):
    rows = decode_rows(run_check(tmp_path, synthetic_params()))
    # tq[3:0] = tq4..tq1; 0011 in t1..t4 reads 1100
    assert rows[1.0][0] == "1100"
    assert rows[0.80][0] == "1000"
    assert rows[0.86][0] == "1100"
    assert rows[1.22][0] == "1100"
    assert rows[1.30][0] == "0110"
    assert rows[2.0][0] == "1010"
    # late and inwin follow t5 - t0
    assert rows[1.004][1:3] == (1, 1)
    assert rows[1.004][3] == pytest.approx(5.0, abs=0.01)
    assert rows[1.02][1:3] == (1, 0)
    assert rows[1.02][3] == pytest.approx(25.0, abs=0.01)
    assert rows[0.86][1:3] == (0, 0)


def test_model_loop_decay(tmp_path):
    # K = 10 uA x 2000 ps/V / 100 fF = 0.2; stage 0 takes a fifth of each
    # correction one cycle late, so the error falls by the root of
    # z^2 - (1 - 0.8 K) z + 0.2 K, 0.7893 a cycle
    text = run_check(tmp_path, synthetic_params())
    ratio = float(re.search(r"^DECAY ratio=(\S+)", text, re.M).group(1))
    expected = (0.84 + math.sqrt(0.84 ** 2 - 0.16)) / 2
    assert ratio == pytest.approx(expected, abs=0.003)
    # twice the capacitance halves K
    text = run_check(tmp_path, synthetic_params(cap=200.0))
    ratio = float(re.search(r"^DECAY ratio=(\S+)", text, re.M).group(1))
    expected = (0.92 + math.sqrt(0.92 ** 2 - 0.08)) / 2
    assert ratio == pytest.approx(expected, abs=0.003)


def test_model_centre_sampler_and_trim(tmp_path):
    text = run_check(tmp_path, synthetic_params())
    samplers = {float(offset): (int(late), int(inwin), float(error)) for offset, late, inwin, error
                in re.findall(r"^SAMPLER offset_ps=(\S+) late=(\d) inwin=(\d) error_ps=(\S+)",
                              text, re.M)}
    # t5 5 ps late: the window holds, and late follows the sampler's own threshold
    assert samplers[8.0][:2] == (0, 1)
    assert samplers[2.0][:2] == (1, 1)
    assert samplers[-8.0][:2] == (1, 1)
    assert all(error == pytest.approx(5.0, abs=0.01) for _, _, error in samplers.values())
    # 50 ps overlap, equal 10 uA sides: code 66 makes the sink 6 % stronger, so
    # 50 x 0.06 = +3.0 ps; code 62 makes the source 6 % stronger through the replica's legs,
    # so -3.0 ps
    errors = {int(code): float(error) for code, error
              in re.findall(r"^TRIM code=(\d+) error_ps=(\S+)", text, re.M)}
    assert errors[66] == pytest.approx(3.0, abs=0.02)
    assert errors[62] == pytest.approx(-3.0, abs=0.02)


def test_model_assertions_fire(tmp_path):
    text = run_check(tmp_path, synthetic_params())
    assert re.search(r"^ASSERTION .*locked raised", text, re.M)
    assert re.search(r"^LOCKCHECK assertions=1$", text, re.M)
    assert re.search(r"^ASSERTION .*band moved to 3", text, re.M)
    assert re.search(r"^BANDCHECK assertions=2$", text, re.M)
    assert re.search(r"^FARCHECK assertions=2$", text, re.M)
    assert re.search(r"^ASSERTION .*outside the window", text, re.M)
    match = re.search(r"^WINDOWCHECK assertions=(\d+) error_ps=(\S+)$", text, re.M)
    assert match and match.group(1) == "3"
    assert abs(float(match.group(2))) < 1.0


def test_model_fires_nothing_in_the_decode_and_decay_cases(tmp_path):
    text = run_check(tmp_path, synthetic_params())
    before = text.split("LOCKCHECK")[0]
    assert before.count("ASSERTION") == 1


def test_model_refuses_a_missing_parameter_file(tmp_path):
    binary = tmp_path / "check.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(binary),
                             "-s", "tb_model_check", str(model.MODEL / "dll_model.sv"),
                             str(CASES / "tb_model_check.sv"), str(CASES / "hold_ctrl.sv")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_model_compile_needs_a_parameter_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.compile_model(tmp_path, model.MODEL / "tb_lock.sv", "tb_lock")
