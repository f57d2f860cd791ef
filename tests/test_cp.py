"""Pump stability measurements"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import cp  # noqa: E402

CASES = Path(__file__).parent / "cases" / "cp"
START = cp.KICK_AT + cp.SETTLE_AFTER
STOP = START + cp.RECORD


def record(rep, dump, step=10e-12):
    time_axis = np.arange(0.0, STOP + step / 2, step)
    return {"time": time_axis, "rep": rep(time_axis), "dump": dump(time_axis)}


def flat(level):
    return lambda time_axis: np.full_like(time_axis, level)


def write_record(path, data):
    rows = ["time v(x1.rep) v(x1.dump) v(x1.vbp)"]
    for time, rep, dump in zip(data["time"], data["rep"], data["dump"]):
        rows.append(f"{time:.9e} {rep:.9e} {dump:.9e} 4.4e-01")
    path.write_text("\n".join(rows) + "\n")


# peak-to-peak after the kick

def test_sustained_sine_gives_twice_its_amplitude():
    # 2 mV at 250 MHz on rep gives 4 mV; 0.3 mV at 100 MHz on dump gives 0.6 mV
    data = record(lambda t: 0.36 + 2e-3 * np.sin(2 * math.pi * 250e6 * t),
                  lambda t: 0.35 + 0.3e-3 * np.sin(2 * math.pi * 100e6 * t + 0.4))
    swings = cp.settled_swing(data, cp.STABILITY_NODES, START, cp.RECORD)
    assert swings["rep"] == pytest.approx(4e-3, rel=1e-3)
    assert swings["dump"] == pytest.approx(0.6e-3, rel=1e-3)


def test_decaying_sine_is_read_only_after_the_settling_time():
    # A peak of 10 mV e^-4 at the window start and a trough half a period later
    tau = 20e-9
    frequency = 250e6

    def wave(t):
        return 0.35 + 10e-3 * np.exp(-(t - cp.KICK_AT) / tau) * np.cos(
            2 * math.pi * frequency * (t - START))

    data = record(wave, flat(0.35))
    expected = 10e-3 * (math.exp(-cp.SETTLE_AFTER / tau)
                        + math.exp(-(cp.SETTLE_AFTER + 0.5 / frequency) / tau))
    swings = cp.settled_swing(data, cp.STABILITY_NODES, START, cp.RECORD)
    assert swings["rep"] == pytest.approx(expected, rel=1e-3)
    assert swings["dump"] == pytest.approx(0.0, abs=1e-12)


def test_start_kick_is_outside_the_window():
    # 50 mV before the window and a clean 0.1 mV sine inside it
    data = record(lambda t: np.where(t < START - 1e-9, 0.40, 0.35)
                  + 0.05e-3 * np.sin(2 * math.pi * 200e6 * t), flat(0.35))
    swings = cp.settled_swing(data, cp.STABILITY_NODES, START, cp.RECORD)
    assert swings["rep"] == pytest.approx(0.1e-3, rel=1e-2)


def test_record_file_is_read_by_vector_name(tmp_path):
    data = record(flat(0.35), lambda t: 0.35 + 1e-3 * np.sin(2 * math.pi * 250e6 * t),
                  step=50e-12)
    path = tmp_path / "record.dat"
    write_record(path, data)
    swings = cp.read_swing(path)
    assert swings["rep"] == pytest.approx(0.0, abs=1e-9)
    assert swings["dump"] == pytest.approx(2e-3, rel=1e-3)


# worst seed

def test_worst_swing_in_both_orders():
    quiet = {"rep": 0.01e-3, "dump": 0.02e-3}
    ringing = {"rep": 30e-3, "dump": 6e-3}
    assert cp.worst_swing({3: quiet, 9: ringing}) == (9, "rep", 30e-3)
    assert cp.worst_swing({9: ringing, 3: quiet}) == (9, "rep", 30e-3)


def test_worst_swing_picks_the_node_in_both_orders():
    assert cp.worst_swing({4: {"rep": 1e-3, "dump": 2e-3}}) == (4, "dump", 2e-3)
    assert cp.worst_swing({4: {"dump": 2e-3, "rep": 1e-3}}) == (4, "dump", 2e-3)


@pytest.mark.parametrize("swings", [{}, {1: {}}, {1: {"rep": float("nan")}},
                                    {1: {"rep": -1e-3}}])
def test_worst_swing_rejects_empty_or_bad_values(swings):
    with pytest.raises(ValueError):
        cp.worst_swing(swings)


# bad records

def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        cp.read_swing(tmp_path / "absent.dat")


def test_garbled_record_fails():
    with pytest.raises(ValueError, match="not a number"):
        cp.read_swing(CASES / "stability_garbled.dat")


def test_record_that_stops_early_fails():
    with pytest.raises(ValueError, match="covers"):
        cp.read_swing(CASES / "stability_short.dat")


def test_record_without_dump_fails():
    with pytest.raises(ValueError, match="no vector"):
        cp.read_swing(CASES / "stability_no_dump.dat")


def test_sparse_window_fails():
    data = record(flat(0.35), flat(0.35), step=1e-9)
    with pytest.raises(ValueError, match="samples"):
        cp.settled_swing(data, cp.STABILITY_NODES, START, cp.RECORD)


def test_nan_in_the_window_fails():
    data = record(flat(0.35), flat(0.35))
    data["dump"][-10] = float("nan")
    with pytest.raises(ValueError, match="finite"):
        cp.settled_swing(data, cp.STABILITY_NODES, START, cp.RECORD)
