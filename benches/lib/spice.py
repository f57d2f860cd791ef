"""Netlist and run helpers for the iriedge benches"""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_MODELS = PDK_ROOT / "asap7/models/ngspice"
KIT_OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
KIT_CELLS = PDK_ROOT / "asap7/netlist/asap7sc7p5t_28_L.sp"
LIMITS = ROOT / "signoff/iriedge.limits.toml"

LEAF_CELLS = ["dll_pfd", "dll_sample", "dll_guard", "dll_div", "dll_cp", "dll_bias", "dll_stage",
              "dll_tap", "dll_comb", "dll_obuf"]

# Levels between the leaf cells and the decks, with the leaf cells under each.
# signoff's netlist holds leaf cells only, so a parent's own file is added.
PARENTS = {"dll_pd": ["dll_pfd", "dll_sample", "dll_guard"]}


class SimError(RuntimeError):
    pass


def log(message):
    print(f"[{Path(sys.argv[0]).stem}] {message}", file=sys.stderr, flush=True)


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER", "tt")


def header_text(corner=None):
    """Models, temperature, supply and passive spread of one corner.

    Under signoff the header that it wrote is used as it is.
    """
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    name = corner or corner_name()
    entry = corners()[name]
    process = entry["process"].upper()
    lines = [f"* {name}",
             f".include {KIT_MODELS}/7nm_{process}.pm",
             f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    for key, value in entry.get("params", {}).items():
        lines.append(f".param {key}={value}")
    wires = os.environ.get("IRIEDGE_WIRES", str(ROOT / "spice/wires_1x.sp"))
    lines.append(f'.include "{wires}"')
    return "\n".join(lines) + "\n"


def corner_vdd(corner=None):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(corners()[corner or corner_name()]["vdd"])


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\.ends", re.I)
_INSTANCE = re.compile(r"^x\S*\s.*?(\S+)\s*$", re.I)


def _subckt_blocks(text):
    blocks = {}
    name = None
    lines = []
    for line in text.splitlines():
        match = _SUBCKT.match(line)
        if match:
            name = match.group(1)
            lines = [line]
            continue
        if name is None:
            continue
        lines.append(line)
        if _ENDS.match(line):
            blocks[name] = lines
            name = None
    return blocks


def _device_line(line):
    # Rename MOS instances for OSDI and drop the kit's drawn width, which
    # BSIM-CMG takes from nfin
    if re.match(r"^m", line, re.I):
        line = "N" + line
        line = re.sub(r"\s[wW]=\S+", "", line)
    return line


def _instances(lines):
    # Join continuation lines first, since the kit wraps long instance lines
    joined = []
    for line in lines[1:]:
        stripped = line.split("$")[0].strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return [line.split()[-1] for line in joined if re.match(r"^x", line, re.I)]


_kit_blocks = None


def _kit():
    global _kit_blocks
    if _kit_blocks is None:
        _kit_blocks = _subckt_blocks(KIT_CELLS.read_text())
    return _kit_blocks


def cell_netlist(cells=None):
    """Own cells with every kit cell that they use, ready for OSDI.

    A parent in cells (PARENTS) brings its leaf cells and its own file.
    Under signoff its own netlist stands for the leaf cells.
    """
    cells = list(cells or LEAF_CELLS + list(PARENTS))
    parents = [cell for cell in cells if cell in PARENTS]
    leaves = []
    for cell in cells:
        for leaf in PARENTS.get(cell, [cell]):
            if leaf not in leaves:
                leaves.append(leaf)
    upper = "".join((ROOT / "spice" / f"{parent}.sp").read_text() for parent in parents)
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text() + upper
    own = {}
    for cell in leaves:
        own.update(_subckt_blocks((ROOT / "spice" / f"{cell}.sp").read_text()))
    own.update(_subckt_blocks(upper))
    kit = _kit()
    wanted = []
    pending = [name for block in own.values() for name in _instances(block)]
    while pending:
        name = pending.pop()
        if name in own or name in wanted:
            continue
        if name not in kit:
            raise SimError(f"subcircuit {name} is neither an own cell nor a kit cell")
        wanted.append(name)
        pending.extend(_instances(kit[name]))
    out = ["* cells"]
    for name in reversed(wanted):
        out.extend(_device_line(line) for line in kit[name])
    for block in own.values():
        out.extend(_device_line(line) for line in block)
    return "\n".join(out) + "\n"


def kit_cells(names):
    """Kit cells alone, for bench drivers and loads."""
    kit = _kit()
    wanted = []
    pending = list(names)
    while pending:
        name = pending.pop()
        if name in wanted:
            continue
        wanted.append(name)
        pending.extend(_instances(kit[name]))
    out = []
    for name in reversed(wanted):
        out.extend(_device_line(line) for line in kit[name])
    return "\n".join(out) + "\n"


def work_dir(name):
    base = os.environ.get("SIGNOFF_DIR")
    path = Path(base) if base else ROOT / "build" / "benches" / name / corner_name()
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset wr_singlescale\nset wr_vecnames\n"
        f"osdi {KIT_OSDI}\n")
    return path


def run(deck_text, folder, name, stepped=False):
    """Run one deck in batch mode; fail on any error or aborted run.

    With stepped, a singular matrix that completed gmin stepping went past is
    no failure.
    """
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    logfile = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    logfile.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    bad = stepped_failures(text) if stepped else failure_lines(text)
    if result.returncode != 0 or bad:
        raise SimError(f"{deck}: ngspice failed: {' | '.join(bad[:5]) or result.returncode}")
    return text


def failure_lines(text):
    """Lines of an ngspice log that mark an error or an aborted run."""
    return [line for line in text.splitlines()
            if re.search(r"(^\s*error|\berror\b:|timestep too small|aborted|"
                         r"singular matrix|no such vector|out of interval)", line, re.I)]


def stepped_failures(text):
    """Failure lines of a log, less the singular matrices that gmin stepping went past.

    Dynamic gmin stepping can meet a singular matrix on one of its steps and
    still complete. Its warnings count only when the stepping did not complete.
    """
    bad = failure_lines(text)
    if "gmin stepping completed" not in text.lower():
        return bad
    return [line for line in bad if not re.match(r"\s*warning: singular matrix", line, re.I)]
