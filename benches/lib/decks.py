"""Stimulus and load pieces shared by the iriedge benches"""
import numpy as np

DRIVER_CELLS = ["INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"]
EDGE = 20e-12
DUTY = 0.51

# chgtol far below the default, because the kit cells' extracted nodes hold
# attocoulombs and the default lets trap ring until the step collapses;
# rshunt gives the bank capacitors behind open switches a DC path
OPTIONS = ".option method=trap chgtol=1e-18 rshunt=1e9"


def reference_edges(periods, start=100e-12, duty=DUTY):
    """Rising and falling times of a clock whose period may change."""
    rises = start + np.concatenate(([0.0], np.cumsum(periods[:-1])))
    falls = rises + duty * np.asarray(periods)
    return rises, falls


def reference_pwl(name, node, periods, start=100e-12, duty=DUTY, edge=EDGE):
    """Source with 20 ps edges, then kit INVx2 and INVx4 as the source impedance."""
    rises, falls = reference_edges(periods, start, duty)
    points = ["0 0"]
    for rise, fall in zip(rises, falls):
        points.append(f"{rise:.6e} 0 {rise + edge:.6e} {{vdd}}")
        points.append(f"{fall:.6e} {{vdd}} {fall + edge:.6e} 0")
    body = " ".join(points)
    return (f"v{name} {name}_src 0 pwl({body})\n"
            f"X{name}1 0 vdd {name}_src {name}_b INVx2_ASAP7_75t_L\n"
            f"X{name}2 0 vdd {name}_b {node} INVx4_ASAP7_75t_L\n")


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
