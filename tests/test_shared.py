"""Shared bench code"""
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.lib import linedeck, loads, mismatch, records, seeds, spice  # noqa: E402


# record check

def record(points=11, stop=1e-9):
    time_points = np.linspace(0, stop, points)
    return {"time": time_points, "v(a)": np.sin(time_points * 1e9), "i(v1)": np.zeros(points)}


def test_check_record_passes_a_whole_record():
    data = record()
    assert records.check_record(data, ["v(a)", "i(v1)"], 0.0, 1e-9)[-1] == pytest.approx(1e-9)


@pytest.mark.parametrize("change, match", [
    (lambda data: data.pop("v(a)"), "no column v\\(a\\)"),
    (lambda data: data.__setitem__("v(a)", np.full(11, np.nan)), "not finite"),
    (lambda data: data.__setitem__("v(a)", np.zeros(10)), "points"),
    (lambda data: data.__setitem__("time", data["time"][::-1].copy()), "does not increase"),
    (lambda data: data.pop("time"), "no time scale"),
])
def test_check_record_refuses_a_broken_record(change, match):
    data = record()
    change(data)
    with pytest.raises(ValueError, match=match):
        records.check_record(data, ["v(a)"], 0.0, 1e-9)


def test_check_record_needs_the_span_asked_for():
    data = record(stop=0.8e-9)
    with pytest.raises(ValueError, match="ends"):
        records.check_record(data, ["v(a)"], 0.0, 1e-9)
    data["time"] = data["time"] + 0.1e-9
    with pytest.raises(ValueError, match="starts"):
        records.check_record(data, ["v(a)"], 0.0, 0.5e-9)


# seed runner

def runner_root(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return tmp_path


def test_seed_runner_keeps_the_order_of_the_seeds(tmp_path):
    pool = seeds.SeedRunner(runner_root(tmp_path), 2)
    seen = set()
    lock = threading.Lock()

    # later seeds finish first
    def task(seed, folder):
        time.sleep(0.02 * (5 - seed))
        with lock:
            seen.add(folder.name)
        return seed * 10

    assert pool.run(task, [1, 2, 3, 4]) == [10, 20, 30, 40]
    assert seen == {"worker1", "worker2"}
    assert (tmp_path / "worker2" / ".spiceinit").read_text() == "set num_threads=1\n"


def test_seed_runner_gives_one_folder_to_one_seed_at_a_time(tmp_path):
    pool = seeds.SeedRunner(runner_root(tmp_path), 3)
    busy = set()
    lock = threading.Lock()

    def task(seed, folder):
        with lock:
            assert folder not in busy
            busy.add(folder)
        time.sleep(0.01)
        with lock:
            busy.remove(folder)
        return seed

    assert pool.run(task, range(9)) == list(range(9))


def test_seed_runner_names_the_first_failing_seed(tmp_path):
    pool = seeds.SeedRunner(runner_root(tmp_path), 2)

    def task(seed, folder):
        if seed in (3, 5):
            raise ValueError(f"bad {seed}")
        return seed

    with pytest.raises(seeds.SeedError, match="seed 3 .*bad 3"):
        pool.run(task, [1, 2, 3, 4, 5])


def test_run_starts_hides_a_recovered_failure(tmp_path, monkeypatch, capsys):
    calls = []

    def fake_run(deck, folder, name):
        calls.append(name)
        if deck == "first":
            raise spice.SimError("ngspice failed: Error: timestep too small")
        return "ran"

    monkeypatch.setattr(spice, "run", fake_run)
    text, index = seeds.run_starts(tmp_path, "deck", [("plain", "first"), ("stepped", "second")])
    assert (text, index) == ("ran", 1)
    assert calls == ["deck", "deck_start2"]
    printed = capsys.readouterr()
    assert "timestep too small" not in printed.out + printed.err
    assert "error" not in (printed.out + printed.err).lower()


def test_run_starts_raises_the_last_failure(tmp_path, monkeypatch):
    def fake_run(deck, folder, name):
        raise spice.SimError(f"ngspice failed: {deck}")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimError, match="second"):
        seeds.run_starts(tmp_path, "deck", [("plain", "first"), ("stepped", "second")])
    with pytest.raises(ValueError):
        seeds.run_starts(tmp_path, "deck", [])


def test_run_starts_passes_a_completed_gmin_step_only_when_asked(tmp_path, monkeypatch):
    calls = []

    def fake_run(deck, folder, name, stepped=False):
        calls.append((name, stepped))
        return "ran"

    monkeypatch.setattr(spice, "run", fake_run)
    seeds.run_starts(tmp_path, "deck", [("plain", "first")])
    seeds.run_starts(tmp_path, "deck", [("plain", "first")], stepped=True)
    assert calls == [("deck", False), ("deck", True)]


def test_worker_count_from_the_environment(monkeypatch):
    monkeypatch.setenv("IRIEDGE_WORKERS", "3")
    assert seeds.worker_count() == 3
    monkeypatch.setenv("IRIEDGE_WORKERS", "0")
    with pytest.raises(ValueError):
        seeds.worker_count()


# node loads

NETLIST = """* cells
.subckt inner vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=3
Mn y a vss vss nmos_lvt l=21n nfin=2
.ends inner
.subckt stage vdd vss in out
Mpa mid in vdd vdd pmos_lvt l=21n nfin=4
Mna mid in vss vss nmos_lvt l=21n nfin=5
X1 vdd vss mid out inner
.ends stage
.subckt top vdd vss a b
Xs0 vdd vss a n0 stage
Xs1 vdd vss n0 n1 stage
Xk vdd vss n0 b inner
Cw n0 vss {cwire}
Cx n1 vss 1f
.ends top
"""


def test_node_loads_keep_the_gates_and_wires_on_a_node():
    text = loads.node_loads(NETLIST, "top", ["n0"], skip=["Xs0"], prefix="l")
    lines = text.splitlines()
    assert "Cl_Cw n0 0 {cwire}" in lines
    gates = sorted(line for line in lines if line.startswith("N"))
    assert gates == ["Nl_Xk_Mn 0 n0 0 0 nmos_lvt l=21n nfin=2",
                     "Nl_Xk_Mp vdd n0 vdd vdd pmos_lvt l=21n nfin=3",
                     "Nl_Xs1_Mna 0 n0 0 0 nmos_lvt l=21n nfin=5",
                     "Nl_Xs1_Mpa vdd n0 vdd vdd pmos_lvt l=21n nfin=4"]
    assert "n1" not in text


def test_node_loads_follow_a_port_into_an_instance():
    netlist = NETLIST + ".subckt wrap vdd vss a\nX1 vdd vss a q stage\n.ends wrap\n"
    netlist += ".subckt upper vdd vss p\nXw vdd vss p wrap\n.ends upper\n"
    text = loads.node_loads(netlist, "upper", ["p"], prefix="u")
    assert "Nu_Xw_X1_Mna 0 p 0 0 nmos_lvt l=21n nfin=5" in text.splitlines()


def test_node_loads_fail_on_a_missing_cell_or_no_load():
    with pytest.raises(mismatch.MismatchError):
        loads.node_loads(NETLIST, "absent", ["n0"])
    with pytest.raises(mismatch.MismatchError):
        loads.node_loads(NETLIST, "top", ["nothing"])
    with pytest.raises(mismatch.MismatchError):
        loads.node_loads(NETLIST.replace(".subckt inner", ".subckt other"), "top", ["n0"],
                         skip=["Xs0"])


# line deck

def test_line_deck_variants(monkeypatch):
    monkeypatch.setenv("CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    common = dict(title="t", band=5, reference="* ref", probe="p.txt", saved=["v(t0)"],
                  stop=1e-9, step=5e-12, cells="* cells", line="* line")
    plain = linedeck.LineDeck(vctrl=0.3, **common).text()
    assert "vctl vctrl 0 0.30000" in plain
    assert "Rlp vdd outp 1" in plain and "Xobuf" not in plain
    assert "tran 5p 1.0000e-09 0 5p" in plain
    assert plain.count("pd_rx") == 6
    buffered = linedeck.LineDeck(vctrl="pwl(0 0.2 1n 0.3)", output_buffer=True, tap_loads=True,
                                 supply="vdd_ip", names=("b", "l", "c"), **common).text()
    assert "vctl vctrl 0 pwl(0 0.2 1n 0.3)" in buffered
    assert "Xobuf vdd_ip 0 outp outn clk_out dll_obuf" in buffered
    assert "Xline vdd_ip 0 in t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b vbn vbp" in buffered
    assert buffered.rstrip().endswith(".end")
    assert buffered.splitlines()[0] == "t"
