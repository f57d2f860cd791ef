"""Pump code table as the benches read it from the logic, and the code's port ties"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.lib import decks  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "pump" / "table.sv"


def test_table_rows_and_default():
    table = decks.pump_table(CASE)
    assert len(table) == 32
    assert table[0] == 12 and table[1] == 7 and table[30] == 3
    assert table[2] == table[29] == table[31] == 1


def test_logic_table_falls_as_the_band_rises():
    # band 0 goes no higher than band 1's code, for the model's agreement at ss_hot
    table = decks.pump_table()
    assert all(later <= earlier for earlier, later in zip(table[1:], table[2:]))
    assert table[1] > decks.PUMP_CODE_REFERENCE > table[31]
    assert decks.PUMP_CODE_REFERENCE < table[0] <= table[1]


@pytest.mark.parametrize("change", [
    ("4'd12;", "4'd16;"),
    ("5'd30:", "5'd1:"),
    ("5'd30:", "5'd32:"),
    ("            default: code_of = 4'd1;\n", ""),
    ("code_of = 4'd7;", "code_of = 4'dx;"),
    ("case (value)", "case (value)\n            default: code_of = 4'd2;"),
])
def test_garbled_table_fails(tmp_path, change):
    path = tmp_path / "table.sv"
    text = CASE.read_text()
    assert change[0] in text
    path.write_text(text.replace(*change))
    with pytest.raises(ValueError):
        decks.pump_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        decks.pump_table(tmp_path / "none.sv")


def test_code_bits_and_ports():
    # code 6 is 0110: bit 0 first
    assert decks.pump_levels(6) == {"pc0": False, "pc1": True, "pc2": True, "pc3": False}
    assert decks.pump_ports(6) == "0 vdd vdd 0"
    assert decks.pump_ports(1, "vsup") == "vsup 0 0 0"
    for code in (-1, 16):
        with pytest.raises(ValueError):
            decks.pump_levels(code)
    with pytest.raises(ValueError):
        decks.pump_code(32)
