"""Tests of the threshold mismatch helper"""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.lib import mismatch, spice  # noqa: E402

CELL = """* two-level cell
.subckt leaf vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=4 $ four fins
Mn y a vss vss nmos_lvt l=21n nfin=1 nf=4
.ends leaf
.subckt pair vdd vss a y
+ b
Nm1 b a vss vss nmos_lvt l=21n nfin=16
X1 vdd vss a m leaf
X2 vdd vss m y leaf
C1 m vss {cwire}
.ends pair
"""


def offsets(table):
    return [offset for _, _, _, offset in table]


def test_sigma_from_fins_and_fingers():
    assert mismatch.sigma("Nm1 d g s b nmos_lvt l=21n nfin=16") == pytest.approx(6.25e-3)
    assert mismatch.sigma("Mn y a vss vss nmos_lvt l=21n nfin=1 nf=4") == pytest.approx(12.5e-3)
    assert mismatch.sigma("Mp y a vdd vdd pmos_lvt nfin=4 l=21n") == pytest.approx(12.5e-3)


def test_every_instance_gets_its_own_copy():
    text, table = mismatch.vary(CELL, {"pair_a": "pair"}, 3)
    print(text)
    assert [path for path, *_ in table] == ["pair_a", "pair_a.x1", "pair_a.x1",
                                           "pair_a.x2", "pair_a.x2"]
    assert ".subckt pair_a vdd vss a y b" in text
    assert "X1 vdd vss a m pair_a__x1" in text
    assert "X2 vdd vss m y pair_a__x2" in text
    assert text.count("delvtrand=") == 5
    assert "four fins" not in text
    assert "C1 m vss {cwire}" in text


def test_written_value_is_the_negative_offset():
    text, table = mismatch.vary(CELL, {"pair_a": "pair"}, 3)
    first = [line for line in text.splitlines() if line.startswith("Nm1")][0]
    written = float(first.split("delvtrand=")[1])
    assert written == pytest.approx(-table[0][3], rel=1e-5)


def test_same_seed_repeats_and_seeds_differ():
    _, first = mismatch.vary(CELL, {"pair_a": "pair"}, 7)
    _, again = mismatch.vary(CELL, {"pair_a": "pair"}, 7)
    _, other = mismatch.vary(CELL, {"pair_a": "pair"}, 8)
    assert offsets(first) == offsets(again)
    assert offsets(first) != offsets(other)


def test_copies_draw_in_the_given_order():
    _, both = mismatch.vary(CELL, {"pair_a": "pair", "pair_b": "pair"}, 5)
    _, alone = mismatch.vary(CELL, {"pair_a": "pair"}, 5)
    assert offsets(both)[:5] == offsets(alone)
    assert offsets(both)[5:] != offsets(alone)


def test_chosen_devices_keep_their_own_draws():
    _, every = mismatch.vary(CELL, {"pair_a": "pair"}, 4)
    print("only the leaf's PMOS devices carry an offset")
    text, table = mismatch.vary(CELL, {"pair_a": "pair"}, 4,
                                lambda cell, device: cell == "leaf" and device == "Mp")
    assert [(path, device) for path, device, *_ in table] == [("pair_a.x1", "Mp"),
                                                             ("pair_a.x2", "Mp")]
    assert offsets(table) == [offsets(every)[1], offsets(every)[3]]
    assert text.count("delvtrand=") == 2
    assert "Nm1 b a vss vss nmos_lvt l=21n nfin=16\n" in text
    print("a test that passes nothing leaves every device nominal")
    text, table = mismatch.vary(CELL, {"pair_a": "pair"}, 4, lambda cell, device: False)
    assert table == [] and "delvtrand" not in text


def test_sigma_over_many_draws():
    # 2000 copies of the pair give 2000 draws on each device of 16 and 4 fins
    copies = {f"pair_{index}": "pair" for index in range(2000)}
    _, table = mismatch.vary(CELL, copies, 11)
    for spread in (6.25e-3, 12.5e-3):
        drawn = np.array([offset for _, _, each, offset in table if each == spread])
        assert abs(np.mean(drawn)) < 4 * spread / np.sqrt(drawn.size)
        assert np.std(drawn, ddof=1) == pytest.approx(spread, rel=0.06)


def test_device_without_nfin_fails():
    bad = CELL.replace("nfin=16", "w=100n")
    with pytest.raises(mismatch.MismatchError, match="no nfin"):
        mismatch.vary(bad, {"pair_a": "pair"}, 1)


@pytest.mark.parametrize("line", [
    "Nm1 b a vss",
    "Nm1 b a vss vss nmos_lvt l=21n nfin=abc",
    "Nm1 b a vss vss nmos_lvt l=21n nfin",
    "Nm1 b a vss vss nmos_lvt l=21n nfin=0",
    "Nm1 b a vss vss nmos_lvt l=21n nfin=2 delvtrand=0.01",
])
def test_garbled_device_line_fails(line):
    bad = CELL.replace("Nm1 b a vss vss nmos_lvt l=21n nfin=16", line)
    with pytest.raises(mismatch.MismatchError):
        mismatch.vary(bad, {"pair_a": "pair"}, 1)


def test_missing_subcircuit_fails():
    with pytest.raises(mismatch.MismatchError, match="no subcircuit"):
        mismatch.vary(CELL, {"pair_a": "nopair"}, 1)


def test_unclosed_subcircuit_fails():
    with pytest.raises(mismatch.MismatchError, match="never closed"):
        mismatch.vary(CELL.replace(".ends pair", ""), {"pair_a": "pair"}, 1)


def test_positive_threshold_offset_lowers_nmos_current(tmp_path):
    # Check the sign of the written value on the kit's models
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    cell = (".subckt one d g s\nNm d g s s nmos_lvt l=21n nfin=2\n.ends one\n"
            ".subckt onep d g s\nNm d g s s pmos_lvt l=21n nfin=2\n.ends onep\n")
    text, table = mismatch.vary(cell, {"one_m": "one", "onep_m": "onep"}, 2)
    deck = f"""delvtrand sign
.include {spice.KIT_MODELS}/7nm_TT.pm
{cell}{text}
vd d 0 0.7
vg g 0 0.35
vgp gp 0 0.35
va d a 0
vb d b 0
vc c 0 0
ve e 0 0
X1 a g 0 one
X2 b g 0 one_m
X3 c gp d onep
X4 e gp d onep_m
.control
op
print i(va) i(vb) i(vc) i(ve)
.endc
.end
"""
    (tmp_path / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {spice.KIT_OSDI}\n")
    (tmp_path / "sign.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sign.sp"], cwd=tmp_path,
                            capture_output=True, text=True, check=True)
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("i(") and "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    assert set(values) == {"i(va)", "i(vb)", "i(vc)", "i(ve)"}
    nmos, pmos = table[0][3], table[1][3]
    assert (values["i(vb)"] < values["i(va)"]) == (nmos > 0)
    assert (abs(values["i(ve)"]) < abs(values["i(vc)"])) == (pmos > 0)
    assert values["i(vb)"] != pytest.approx(values["i(va)"], rel=1e-3)
