"""Known-answer tests of the output buffer bench's figures"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import obuf  # noqa: E402

FREF = 800e6
PERIOD = 1 / FREF / 5


def square(time, share, low, high, edge=15e-12, offset=50e-12):
    """Clock of the output period, high for share of each period, with linear edges."""
    phase = np.mod(time - offset, PERIOD)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - share * PERIOD) / edge, 0, 1)
    return low + (high - low) * (rising - falling)


def record(output_share, input_share, current=-1e-4):
    time = np.arange(0, 14 / FREF, 1e-12)
    outp = square(time, input_share, 0.40, 0.50)
    return {"time": time, "v(clk_out)": square(time, output_share, 0.0, 0.7),
            "v(outp)": outp, "v(outn)": 0.9 - outp,
            "v(xobuf.gp)": square(time, 0.5, 0.28, 0.42),
            "v(xobuf.xp)": square(time, 0.5, 0.02, 0.66),
            "i(vbuf)": np.full_like(time, current)}


@pytest.mark.parametrize("output_share, input_share", [(0.47, 0.52), (0.52, 0.47)])
def test_duty_of_known_waves_in_either_order(output_share, input_share):
    print(f"clk_out high {output_share}, input high {input_share} of each cycle")
    figures = obuf.buffer_figures(record(output_share, input_share), 0.7, FREF)
    assert figures["duty_pct"] == pytest.approx(100 * output_share, abs=0.05)
    assert figures["input_duty_pct"] == pytest.approx(100 * input_share, abs=0.05)
    assert figures["duty_spread_pct"] == pytest.approx(0.0, abs=0.05)


def test_power_levels_and_swings():
    figures = obuf.buffer_figures(record(0.5, 0.5, current=-2e-4), 0.7, FREF)
    assert figures["buffer_mw"] == pytest.approx(0.14, rel=1e-6)
    assert figures["gp_low_v"] == pytest.approx(0.28, abs=1e-3)
    assert figures["gp_high_v"] == pytest.approx(0.42, abs=1e-3)
    assert figures["clk_out_high_v"] == pytest.approx(0.7, abs=1e-3)


def test_garbled_records_fail():
    data = record(0.5, 0.5)
    data["v(clk_out)"] = np.full_like(data["time"], 0.35)
    with pytest.raises(ValueError):
        obuf.buffer_figures(data, 0.7, FREF)
    data = record(0.5, 0.5)
    data["v(outp)"] = data["v(outp)"].copy()
    data["v(outp)"][-300] = np.nan
    with pytest.raises(ValueError):
        obuf.buffer_figures(data, 0.7, FREF)
    data = record(0.5, 0.5)
    del data["i(vbuf)"]
    with pytest.raises(KeyError):
        obuf.buffer_figures(data, 0.7, FREF)


@pytest.mark.parametrize("duty", [0.5, 0.51])
def test_tap_sources_are_a_fifth_apart_at_their_duty(duty):
    period = 1 / FREF
    lines = obuf.tap_sources(period, 3, duty).splitlines()
    times = {}
    for line in lines:
        if line.startswith("vn"):
            values = line[line.index("pwl(") + 4:-1].split()
            times[line.split()[0]] = [float(value) for value in values[2::2]]
    first = times["vn0"]
    assert first[2] - first[0] == pytest.approx(duty * period, rel=1e-4)
    assert first[4] - first[0] == pytest.approx(period, rel=1e-4)
    for tap in range(1, 5):
        assert times[f"vn{tap}"][0] - first[0] == pytest.approx(tap * period / 5, rel=1e-4)
    assert times["vn5"] == times["vn0"]
