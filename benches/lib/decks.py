"""Stimulus and load pieces shared by the iriedge benches"""
import re
from pathlib import Path

import numpy as np

# Bench drivers and loads are inverters with the fin counts of the kit's
# INVx2 (6) and INVx4 (12). The kit netlists carry hundreds of extracted
# elements a cell, which slow every deck that holds the whole loop.
DRIVERS = """
.subckt bench_inv2 vdd vss a y
Nmp y a vdd vdd pmos_lvt l=21n nfin=6
Nmn y a vss vss nmos_lvt l=21n nfin=6
.ends bench_inv2
.subckt bench_inv4 vdd vss a y
Nmp y a vdd vdd pmos_lvt l=21n nfin=12
Nmn y a vss vss nmos_lvt l=21n nfin=12
.ends bench_inv4
"""
EDGE = 20e-12
DUTY = 0.51

# rshunt gives the bank capacitors behind open switches a DC path
OPTIONS = ".option method=trap rshunt=1e9"

# Plain Newton and gmin stepping meet a singular matrix in the bias block's
# preset path at some bands, so the operating point goes straight to source
# stepping, which finds the same point in fewer iterations
OP_SOURCE_STEPPING = ".option noopiter gminsteps=0"


def reference_edges(periods, start=100e-12, duty=DUTY):
    """Rising and falling times of a clock whose period may change."""
    rises = start + np.concatenate(([0.0], np.cumsum(periods[:-1])))
    falls = rises + duty * np.asarray(periods)
    return rises, falls


def reference_pwl(name, node, periods, start=100e-12, duty=DUTY, edge=EDGE):
    """Source with 20 ps edges, then an INVx2 and an INVx4 as the source impedance."""
    rises, falls = reference_edges(periods, start, duty)
    points = ["0 0"]
    for rise, fall in zip(rises, falls):
        points.append(f"{rise:.6e} 0 {rise + edge:.6e} {{vdd}}")
        points.append(f"{fall:.6e} {{vdd}} {fall + edge:.6e} 0")
    body = " ".join(points)
    return (f"v{name} {name}_src 0 pwl({body})\n"
            f"X{name}1 vdd 0 {name}_src {name}_b bench_inv2\n"
            f"X{name}2 vdd 0 {name}_b {node} bench_inv4\n"
            f"C{name}_b {name}_b 0 {{cwire}}\n"
            f"C{name}_in {node} 0 {{cwire}}\n")


def static_inputs(levels):
    """Static logic inputs through 1 kOhm, the output resistance of a small kit buffer.

    Kit buffers with a static input stalled the time step of every deck
    that held the whole line, so a resistor stands in for their output.
    """
    lines = []
    for node, high in levels.items():
        level = "{vdd}" if high else "0"
        lines.append(f"v{node}_src {node}_src 0 {level}")
        lines.append(f"R{node}_src {node}_src {node} 1k")
    return "\n".join(lines) + "\n"


def band_levels(band, prefix="b"):
    return {f"{prefix}{bit}": bool(band >> bit & 1) for bit in range(5)}


# Sink trim code that gives the nominal sink current, as the logic resets it.
# The logic steps it by TRIM_COARSE codes at most TRIM_TRAVEL times, then by
# single codes from the first reversal. Codes above the middle switch legs
# onto the sink, codes below it onto the replica sink, as rtl/iriedge_ctrl.sv
# decodes them.
TRIM_BITS = 7
TRIM_MID = 64
TRIM_COARSE = 4
# A detector node holds a few hundred aC, far below ngspice's default charge
# tolerance of 10 fC, so without this the time step is set by the maximum alone
# and a fast edge inside one step stops the run (failure notes).
CHARGE_TOLERANCE = ".option chgtol=1e-16"

# Stand-in for the fan-out behind each tap's detector receiver (72 fins of gate)
RECEIVER_LOAD = "4f"

TRIM_TRAVEL = 5
# nominal step a code, read this many codes above the middle
TRIM_STEP_CODES = 12
TRIM_LEGS = 6
# stack length of each leg, least significant first
TRIM_STACKS = (32, 16, 8, 8, 8, 8)
TRIM_PORTS = " ".join([f"trim{bit}" for bit in range(TRIM_LEGS)]
                      + [f"trimr{bit}" for bit in range(TRIM_LEGS)])


def trim_legs(code):
    """Legs on the sink and on the replica sink at a code; code 0 gives what code 1 does."""
    if not 0 <= code < 1 << TRIM_BITS:
        raise ValueError(f"trim code {code} outside 0 to {(1 << TRIM_BITS) - 1}")
    if code >= TRIM_MID:
        return code - TRIM_MID, 0
    return 0, min(TRIM_MID - code, (1 << TRIM_LEGS) - 1)


def trim_levels(code=TRIM_MID, prefix="trim"):
    sink, replica = trim_legs(code)
    levels = {f"{prefix}{bit}": bool(sink >> bit & 1) for bit in range(TRIM_LEGS)}
    levels.update({f"{prefix}r{bit}": bool(replica >> bit & 1) for bit in range(TRIM_LEGS)})
    return levels


# Pump current code: the logic's table from the band, and the code of the
# former 8-fin mirror, which the benches without a band use
PUMP_TABLE_RTL = Path(__file__).resolve().parents[2] / "rtl" / "pump_code.sv"
PUMP_CODE_REFERENCE = 4
PUMP_CODE_BITS = 4
BANDS = 32
_TABLE_ROW = re.compile(r"^\s*(5'd(\d+)|default)\s*:\s*code_of\s*=\s*4'd(\d+)\s*;\s*$", re.M)


def pump_table(path=PUMP_TABLE_RTL):
    """Pump code of every band, read from the logic's own table."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror or error}") from None
    rows, default = {}, None
    for line in text.splitlines():
        if "code_of =" in line and not _TABLE_ROW.match(line):
            raise ValueError(f"{path}: not a pump code row: {line.strip()!r}")
    for match in _TABLE_ROW.finditer(text):
        code = int(match.group(3))
        if not 0 <= code < 2 ** PUMP_CODE_BITS:
            raise ValueError(f"{path}: pump code {code} does not fit {PUMP_CODE_BITS} bits")
        if match.group(1) == "default":
            if default is not None:
                raise ValueError(f"{path}: two default rows")
            default = code
            continue
        band = int(match.group(2))
        if band >= BANDS or band in rows:
            raise ValueError(f"{path}: band {band} out of range or given twice")
        rows[band] = code
    if not rows or (default is None and len(rows) < BANDS):
        raise ValueError(f"{path}: no complete pump code table")
    return [rows.get(band, default) for band in range(BANDS)]


def pump_code(band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
    return pump_table()[band]


def pump_levels(code, prefix="pc"):
    if not 0 <= code < 2 ** PUMP_CODE_BITS:
        raise ValueError(f"pump code {code} outside 0 to {2 ** PUMP_CODE_BITS - 1}")
    return {f"{prefix}{bit}": bool(code >> bit & 1) for bit in range(PUMP_CODE_BITS)}


def pump_ports(code, high="vdd", low="0"):
    """The bias block's code ports tied to the rails, for a deck that holds a fixed code."""
    return " ".join(high if level else low for level in pump_levels(code).values())


# Pump steering latches in their idle state, because gmin stepping can pass
# through a singular matrix on them
PUMP_IDLE = {"ub": 1, "ub_p": 1, "ub_n": 0, "ua": 0, "ua_1": 1, "ua_2": 1,
             "xb": 1, "xb_p": 1, "xb_n": 0, "xa": 0, "xa_1": 1, "xa_2": 1,
             "da": 0, "db": 1, "enb": 0}


def pump_idle(instance, vdd):
    """Node settings of a pump instance's idle latches, for .nodeset or .ic."""
    return " ".join(f"v({instance}.{node})={level * vdd:g}" for node, level in PUMP_IDLE.items())


# Largest transient step a corner's decks run with. At 5 ps the ff_cold line
# decks stop with "timestep too small" at times that move with any change to
# the deck, and looser tolerances or more capacitance on the named node only
# move the stop, so ff_cold runs at 2 ps. At tt the 2 ps step moves the line
# delay by under 0.05 ps and costs 2.3 times the CPU, so it goes only where it
# is needed.
MAX_STEP = {"tt": 5e-12, "ss_hot": 5e-12, "ff_cold": 2e-12}


def max_step(corner):
    if corner not in MAX_STEP:
        raise ValueError(f"no maximum step for corner {corner!r}")
    return MAX_STEP[corner]
