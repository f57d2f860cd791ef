#!/usr/bin/env python3
"""Ramp waveforms for the kick tests"""
from pathlib import Path

import numpy as np

# 10 fF discharged by 50 uA from 0.7 V; the kick adds 0.1 fC at 40 ps
CAP = 10e-15
CURRENT = 50e-6
CHARGE = 0.1e-15
KICK_AT = 40e-12
VDD = 0.7


def ramp(kick):
    time = np.arange(0, 200e-12, 1e-12)
    value = np.clip(VDD - CURRENT / CAP * time, 0, VDD)
    if kick:
        value = np.where(time >= KICK_AT, np.clip(value + CHARGE / CAP, 0, VDD), value)
    return time, value


def main():
    folder = Path(__file__).resolve().parent
    for name, kick in (("ramp_zero.txt", False), ("ramp_kick.txt", True)):
        time, value = ramp(kick)
        rows = "\n".join(f" {t:.8e}  {v:.8e}" for t, v in zip(time, value))
        (folder / name).write_text(f" time v(node)\n{rows}\n")
        print(f"wrote {name}")


if __name__ == "__main__":
    main()
