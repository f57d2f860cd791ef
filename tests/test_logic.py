"""Checks of the logic bench: summary parsing, the Yosys check and the reset test"""
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import logic  # noqa: E402

CASES = ROOT / "tests/cases/logic"


def text(name):
    return (CASES / name).read_text()


# Summary of the self-checking bench

def test_logic_summary_all_pass():
    figures = logic.parse_logic(text("logic_pass.txt"))
    assert figures["cases"] == 3
    assert figures["failures"] == 0
    assert figures["failed"] == []


def test_logic_summary_names_the_failed_case():
    figures = logic.parse_logic(text("logic_one_fail.txt"))
    assert figures["cases"] == 3
    assert figures["failures"] == 1
    assert figures["failed"] == ["start_087T"]


@pytest.mark.parametrize("name, message", [
    ("logic_early_end.txt", "ended early"),
    ("logic_time_limit.txt", "time limit"),
    ("logic_repeated.txt", "printed twice"),
    ("logic_garbled.txt", "not a count"),
    ("logic_count_mismatch.txt", "case lines"),
    ("logic_hidden_fail.txt", "failed cases"),
])
def test_logic_summary_rejects(name, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.parse_logic(text(name))


def test_logic_summary_rejects_empty_output():
    with pytest.raises(logic.BenchError):
        logic.parse_logic("")


def test_reset_summary():
    assert logic.parse_reset(text("reset_pass.txt")) == {"reset_unknowns": 0}
    assert logic.parse_reset(text("reset_unknown.txt")) == {"reset_unknowns": 808}


def test_reset_summary_missing():
    with pytest.raises(logic.BenchError, match="ended early"):
        logic.parse_reset(text("reset_missing.txt"))


# Yosys check

def test_synth_passes_on_the_rtl(tmp_path):
    result = logic.synth_check(logic.RTL_FILES, logic.TOP, tmp_path)
    assert result["flops"] > 50
    assert result["cells"] > result["flops"]


def test_synth_counts_flops(tmp_path):
    result = logic.synth_check([CASES / "three_flops.sv"], "three_flops", tmp_path)
    assert result["flops"] == 3
    assert result["cells"] == 3


@pytest.mark.parametrize("name, message", [
    ("latch.sv", "logic loop"),
    ("always_latch.sv", "latch"),
    ("syntax_error.sv", "yosys failed"),
])
def test_synth_fails(tmp_path, name, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.synth_check([CASES / name], "latch_case", tmp_path)


def test_synth_fails_without_yosys(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError, match="yosys not found"):
        logic.synth_check(logic.RTL_FILES, logic.TOP, tmp_path)


def test_synth_fails_on_a_missing_source(tmp_path):
    with pytest.raises(logic.BenchError, match="missing"):
        logic.synth_check([tmp_path / "absent.sv"], logic.TOP, tmp_path)


# Simulation runs

def test_simulation_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError, match="not found"):
        logic.simulate(tmp_path)


def test_failed_command_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="exited with code 3"):
        logic.run_echo([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path, "exit")


def test_compile_error_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.compile_sim([CASES / "syntax_error.sv"], "broken.vvp", tmp_path)


def reset_unknowns(sources, work):
    logic.compile_sim(sources + [logic.RESET_TB], "reset_tb.vvp", work)
    output = logic.run_echo([logic.tool("vvp"), "-n", "reset_tb.vvp"], work, "reset_tb")
    return logic.parse_reset(output)["reset_unknowns"]


def test_reset_test_passes_on_the_rtl(tmp_path):
    assert reset_unknowns(logic.RTL_FILES, tmp_path) == 0


def test_reset_test_finds_a_flop_without_reset(tmp_path):
    # drop the reset of lol in a copy of the sequencer
    sources = []
    for path in logic.RTL_FILES:
        copy = tmp_path / path.name
        shutil.copyfile(path, copy)
        sources.append(copy)
    sequencer = tmp_path / "seq.sv"
    original = sequencer.read_text()
    changed = re.sub(r"^ +lol +<= 1'b0;\n", "", original, count=1, flags=re.M)
    assert changed != original
    sequencer.write_text(changed)
    assert reset_unknowns(sources, tmp_path) > 0


# Reference range check

RANGE_TB = CASES / "ref_range_tb.sv"


def range_counts(tmp_path, *arguments):
    sources = [ROOT / "rtl/sync2.sv", ROOT / "rtl/ref_mon.sv", RANGE_TB]
    logic.compile_sim(sources, "range.vvp", tmp_path)
    text = logic.run_echo([logic.tool("vvp"), "-n", "range.vvp", *arguments], tmp_path, "range")
    return logic.summary(text, ["in_range", "faults"])


@pytest.mark.parametrize("mhz, in_range", [
    (640.0, 40), (720.0, 40), (800.0, 40),
    (560.0, 0), (900.0, 0), (320.0, 0), (1600.0, 0), (0.0, 0),
])
def test_range_check(tmp_path, mhz, in_range):
    counts = range_counts(tmp_path, f"+mhz={mhz}")
    assert counts["in_range"] == in_range
    assert counts["faults"] == 40 - in_range


def test_range_check_needs_a_frequency(tmp_path):
    with pytest.raises(logic.BenchError):
        range_counts(tmp_path)


# Sink-current trim

TRIM_TB = CASES / "trim_tb.sv"

TRIM_EXPECTED = {
    # 48 of 64 late is the least that steps down, 16 the most that steps up
    "share_64": 7, "share_0": 9, "share_48": 7, "share_47": 8, "share_16": 9, "share_17": 8,
    "early_look": 8, "clamp_low": 4, "clamp_high": 12,
    "reversal": 8, "frozen": 8, "reentry": 7, "undo": 8, "misses": 8,
    "unlocked": 8, "disabled": 8, "loaded": 3, "loaded_step": 4,
}


def trim_results(tmp_path, sources):
    logic.compile_sim(sources + [TRIM_TB], "trim.vvp", tmp_path)
    text = logic.run_echo([logic.tool("vvp"), "-n", "trim.vvp"], tmp_path, "trim")
    return {name: int(code) for name, code in re.findall(r"^RESULT (\w+)=(\d+)$", text, re.M)}


def test_trim_known_answers(tmp_path):
    assert trim_results(tmp_path, [ROOT / "rtl/trim_ctl.sv"]) == TRIM_EXPECTED


def test_trim_catches_a_swapped_sign(tmp_path):
    copy = tmp_path / "trim_ctl.sv"
    original = (ROOT / "rtl/trim_ctl.sv").read_text()
    changed = original.replace("assign want_down  = late_total >= 7'(MAJORITY);",
                               "assign want_down  = late_total <= 7'(BATCH - MAJORITY);")
    changed = changed.replace("assign want_up    = late_total <= 7'(BATCH - MAJORITY);",
                              "assign want_up    = late_total >= 7'(MAJORITY);")
    assert changed != original
    copy.write_text(changed)
    results = trim_results(tmp_path, [copy])
    assert results["share_64"] == 9 and results["share_0"] == 7
