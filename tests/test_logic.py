"""Checks of the logic bench: summary parsing, the Yosys check and the reset test"""
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import logic  # noqa: E402
from benches.lib import decks  # noqa: E402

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


# Reference monitor hysteresis

HYSTERESIS_TB = CASES / "ref_hyst_tb.sv"


def window_faults(tmp_path, *arguments):
    sources = [ROOT / "rtl/sync2.sv", ROOT / "rtl/ref_mon.sv", HYSTERESIS_TB]
    logic.compile_sim(sources, "hysteresis.vvp", tmp_path)
    text = logic.run_echo([logic.tool("vvp"), "-n", "hysteresis.vvp", *arguments], tmp_path,
                          "hysteresis")
    found = re.findall(r"^FAULTS ([01]+)$", text, re.M)
    if len(found) != 1:
        raise logic.BenchError("no fault pattern printed")
    return found[0]


@pytest.mark.parametrize("windows, faults", [
    # one window out sets the fault, two in a row clear it
    ("IOIOIO", "011111"),
    ("OIIO", "1101"),
    ("IIOIIOI", "0011011"),
    ("OOIIIO", "111001"),
])
def test_range_fault_hysteresis(tmp_path, windows, faults):
    assert window_faults(tmp_path, f"+windows={windows}") == faults


@pytest.mark.parametrize("arguments", [(), ("+windows=IXO",)])
def test_range_fault_hysteresis_needs_a_pattern(tmp_path, arguments):
    with pytest.raises(logic.BenchError):
        window_faults(tmp_path, *arguments)


# Sink-current trim

TRIM_TB = CASES / "trim_tb.sv"

TRIM_EXPECTED = {
    # 48 of 64 late is the least that steps down, 16 the most that steps up, four codes a step
    "share_64": 60, "share_0": 68, "share_48": 60, "share_47": 64, "share_16": 68, "share_17": 64,
    "early_look": 64, "clamp_low": 44, "clamp_high": 84,
    # the first reversal turns back by single codes, the second ends the trim, a relock
    # included, until a restore
    "reversal": 62, "second_reversal": 61, "frozen": 61, "reentry": 61, "restore_unfreezes": 60,
    # four misses in 16 undo a step, whose code is never tried again
    "undo": 64, "undo_held": 64, "undo_relock": 64, "sparse_no_undo": 56,
    "misses": 44, "some_misses": 44, "dense_misses": 64,
    "restore": 64, "restore_travel": 44, "restore_loaded": 5,
    # 2 then 50 late keeps the later code, 10 then 60 steps back
    "spread_keep": 61, "spread_back": 60,
    "unlocked": 64, "disabled": 64, "loaded": 3, "loaded_step": 7,
    "loaded_low_late": 2, "loaded_high_early": 126, "loaded_high_late": 114, "load_unfreezes": 60,
    "acquire_down": 60, "acquire_up": 68, "acquire_step_pulses": 1,
    "acquire_travel": 44, "acquire_travel_steps": 5, "acquire_busy_end": 0,
    "acquire_few_misses": 60, "acquire_window": 64, "acquire_blind": 64, "acquire_blind_busy": 0,
    "acquire_pattern": 64, "acquire_pattern_busy": 0, "acquire_reversal": 61,
    "acquire_reversal_steps": 3, "acquire_disabled": 64,
}


def trim_results(tmp_path, sources):
    logic.compile_sim(sources + [TRIM_TB], "trim.vvp", tmp_path)
    text = logic.run_echo([logic.tool("vvp"), "-n", "trim.vvp"], tmp_path, "trim")
    return {name: int(code) for name, code in re.findall(r"^RESULT (\w+)=(\d+)$", text, re.M)}


def test_trim_known_answers(tmp_path):
    assert trim_results(tmp_path, [ROOT / "rtl/trim_ctl.sv"]) == TRIM_EXPECTED


def broken_trim(tmp_path, *swaps):
    """Results of a copy of the trim controller with each (old, new) text swapped in."""
    copy = tmp_path / "trim_ctl.sv"
    changed = (ROOT / "rtl/trim_ctl.sv").read_text()
    for old, new in swaps:
        assert old in changed
        changed = changed.replace(old, new)
    copy.write_text(changed)
    return trim_results(tmp_path, [copy])


def test_trim_catches_a_swapped_sign(tmp_path):
    results = broken_trim(tmp_path,
                          ("assign want_down   = late_total >= 7'(MAJORITY);",
                           "assign want_down   = late_total <= 7'(BATCH - MAJORITY);"),
                          ("assign want_up     = late_total <= 7'(BATCH - MAJORITY);",
                           "assign want_up     = late_total >= 7'(MAJORITY);"))
    assert results["share_64"] == 68 and results["share_0"] == 60


def test_trim_catches_a_swapped_reversal_choice(tmp_path):
    results = broken_trim(tmp_path, ("assign keep_last     = spread_now < spread_before;",
                                     "assign keep_last     = spread_now > spread_before;"))
    assert results["spread_keep"] == 60 and results["spread_back"] == 61


def test_trim_catches_coarse_steps_after_the_reversal(tmp_path):
    results = broken_trim(tmp_path, ("assign size        = fine ? 7'd1 : 7'(COARSE);",
                                     "assign size        = 7'(COARSE);"))
    assert results["reversal"] == 65


def test_trim_catches_an_undo_on_one_miss(tmp_path):
    results = broken_trim(tmp_path, ("parameter int         UNDO_MISSES   = 4,",
                                     "parameter int         UNDO_MISSES   = 1,"))
    assert results["sparse_no_undo"] == 64


def test_trim_catches_an_acquire_step_without_the_window(tmp_path):
    results = broken_trim(tmp_path, ("assign batch_used  = (seen || inwin) &&",
                                     "assign batch_used  = 1'b1 &&"))
    assert results["acquire_blind"] < 64


def test_trim_catches_a_freeze_cleared_on_relock(tmp_path):
    results = broken_trim(tmp_path, ("                on_trial   <= 1'b0;\n                sampling   <= 1'b0;",
                                     "                on_trial   <= 1'b0;\n                done       <= 1'b0;\n"
                                     "                sampling   <= 1'b0;"))
    assert results["reentry"] != 61 and results["undo_relock"] < 64


def test_trim_fails_on_a_missing_module(tmp_path):
    with pytest.raises(logic.BenchError):
        trim_results(tmp_path, [])


def test_trim_legs_decode_as_the_benches_set_them(tmp_path):
    logic.compile_sim(logic.RTL_FILES + [CASES / "trim_decode_tb.sv"], "decode.vvp", tmp_path)
    text = logic.run_echo([logic.tool("vvp"), "-n", "decode.vvp"], tmp_path, "decode")
    rows = re.findall(r"^RESULT code=(\d+) trim=(\d+) sink=(\d+) replica=(\d+)$", text, re.M)
    assert len(rows) == 10
    for code, trim, sink, replica in rows:
        assert int(trim) == int(code)
        assert (int(sink), int(replica)) == decks.trim_legs(int(code))
    # the middle and one code either side
    assert decks.trim_legs(64) == (0, 0)
    assert decks.trim_legs(65) == (1, 0) and decks.trim_legs(63) == (0, 1)
    assert decks.trim_levels(97) == {**{f"trim{bit}": bit in (0, 5) for bit in range(6)},
                                     **{f"trimr{bit}": False for bit in range(6)}}
    with pytest.raises(ValueError):
        decks.trim_legs(128)


# Lock detector

LOCK_TB = CASES / "lock_tb.sv"

LOCK_EXPECTED = {
    # four batches of 16 with 12 in the window lock at sample 64, 11 never do
    "lock_clean": 64, "lock_12": 64, "lock_11": 0,
    # a last batch that ends on misses waits for three good samples in a row
    "lock_end_misses": 67, "lock_end_one_good": 66, "lock_three_of_four": 67,
    "pending_in_wait": 1, "pending_after_runless": 0, "lock_runless": 0,
    "pending_after_batch": 1, "pending_after_failure": 0,
    # 8 misses in 16 lose lock on the eighth, 7 never, one sample off 0011 at once
    "relock_clean": 64, "loss_7": 0, "relock_clean_8": 64, "loss_8": 8,
    "relock_clean_pattern": 64, "loss_pattern": 1,
}


def lock_results(tmp_path, sources):
    logic.compile_sim(sources + [LOCK_TB], "lock.vvp", tmp_path)
    text = logic.run_echo([logic.tool("vvp"), "-n", "lock.vvp"], tmp_path, "lock")
    return {name: int(value) for name, value in re.findall(r"^RESULT (\w+)=(\d+)$", text, re.M)}


def test_lock_known_answers(tmp_path):
    assert lock_results(tmp_path, [ROOT / "rtl/lock_det.sv"]) == LOCK_EXPECTED


def broken_lock(tmp_path, old, new):
    copy = tmp_path / "lock_det.sv"
    text = (ROOT / "rtl/lock_det.sv").read_text()
    assert old in text
    copy.write_text(text.replace(old, new))
    return lock_results(tmp_path, [copy])


def test_lock_catches_a_batch_rule_of_11(tmp_path):
    results = broken_lock(tmp_path, "parameter int BATCH_GOOD   = 12,",
                          "parameter int BATCH_GOOD   = 11,")
    assert results["lock_11"] != 0


def test_lock_catches_three_batches(tmp_path):
    results = broken_lock(tmp_path, "parameter int LOCK_BATCHES = 4,",
                          "parameter int LOCK_BATCHES = 3,")
    assert results["lock_clean"] == 48


def test_lock_catches_a_lock_on_a_batch_that_ends_on_misses(tmp_path):
    results = broken_lock(tmp_path, "batches == 3'(LOCK_BATCHES - 1) && run_ok)",
                          "batches == 3'(LOCK_BATCHES - 1))")
    assert results["lock_end_misses"] == 64


def test_lock_catches_a_run_of_four(tmp_path):
    results = broken_lock(tmp_path, "parameter int LOCK_RUN     = 3,",
                          "parameter int LOCK_RUN     = 4,")
    assert results["lock_three_of_four"] == 0


def test_lock_fails_on_a_missing_module(tmp_path):
    with pytest.raises(logic.BenchError):
        lock_results(tmp_path, [])
