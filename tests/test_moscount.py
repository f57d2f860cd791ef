"""MOS count of blocks and decks"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import moscount  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "moscount"


def test_nested_blocks_count_every_instance():
    blocks, _ = moscount.parse((CASES / "nested.sp").read_text())
    counts = {name: moscount.block_count(name, blocks) for name in ("inv", "pair", "chain")}
    assert counts == {"inv": 2, "pair": 5, "chain": 17}


def test_deck_counts_its_top_level_through_the_hierarchy():
    assert moscount.deck_count((CASES / "nested.sp").read_text()) == 19


def test_a_placed_block_is_counted_at_each_placement():
    text = (CASES / "nested.sp").read_text().replace(
        "Xdut vdd 0 in out chain", "Xdut vdd 0 in out chain\nXdut2 vdd 0 in out2 chain")
    assert moscount.deck_count(text) == 36


def test_an_undefined_subcircuit_fails():
    with pytest.raises(moscount.CountError, match="inverter"):
        moscount.deck_count((CASES / "garbled.sp").read_text())


@pytest.mark.parametrize("text, words", [
    (".subckt a x\nMn x x 0 0 nmos_lvt nfin=1\n", "never closed"),
    (".subckt a x\n.subckt b y\n.ends b\n.ends a\nXa 1 a\n", "opens inside"),
    (".subckt a x\nXb x a\n.ends a\nXa 1 a\n", "contains itself"),
    (".subckt a x\nMn x x 0 nmos_lvt\n.ends a\nXa 1 a\n", "too few terminals"),
    ("vdd vdd 0 0.7\nR1 vdd 0 1k\n.end\n", "no MOS"),
    (".subckt a x\n.ends a\n.subckt a y\n.ends a\n", "defined twice"),
    ("+ Mn x x 0 0 nmos_lvt\n", "continuation"),
])
def test_a_garbled_netlist_fails(text, words):
    with pytest.raises(moscount.CountError, match=words):
        moscount.deck_count("garbled deck\n" + text)


def test_the_title_line_is_no_device():
    body = (CASES / "nested.sp").read_text().split("\n", 1)[1]
    assert moscount.deck_count("noise estimate, a title that starts like a device\n" + body) == 19
    assert moscount.deck_count("Mtitle\n" + body) == 19


def test_an_empty_deck_fails():
    with pytest.raises(moscount.CountError, match="empty"):
        moscount.deck_count("\n\n")


def test_the_project_blocks_add_up():
    counts = moscount.block_counts()
    assert counts["dll_pd"] == counts["dll_pfd"] + counts["dll_sample"] + counts["dll_guard"]
    assert counts["dll_top"] == (counts["dll_line"] + counts["dll_pd"] + counts["dll_div"]
                                 + counts["dll_cp"] + counts["dll_bias"] + counts["dll_comb"]
                                 + counts["dll_obuf"])
    assert counts["dll_line"] == 7 * (counts["dll_stage"] + counts["dll_tap"])


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(moscount.CountError, match="no such deck"):
        moscount.deck_files([tmp_path / "none.sp"])
