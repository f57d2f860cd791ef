# iriedge

iriedge is a clock-multiplying delay-locked loop for the forwarded clock of a die-to-die link. An
800 MHz reference gives a 4.0 GHz clock, and a reference of 640 to 800 MHz gives 3.2 to 4.0 GHz.
It is built on ASAP7 low-threshold FinFETs at 0.7 V (5 % either way) from -40 to 125 C, as a
pre-layout design on predictive models, and it is calibrated by its own logic.

A delay line of five starved stages spans one reference period. The phase detector compares the
first tap with the last and the charge pump moves the control voltage until the line delay equals
the period. A current-summing combiner merges the rising and falling edges of the five taps into
ten edges a period, and a CML-to-CMOS buffer drives the output. A 5-bit capacitor bank in every
stage selects the band, and part of the starve current follows the supply, so the stage delay
holds still when neighbouring logic moves the supply.

```
 ref --> stage 0 -+-> stage 1 -> stage 2 -> stage 3 -> stage 4 -> stage 5 -> dummy
                  t0          t1         t2         t3         t4         t5   (tap buffers)
                  |                 [edge combiner: five pairs, R loads]
                  |                          | CML at 5 x fref
                  |                [CML-to-CMOS buffer] -> clk_out
                  +-> [PD: PFD, window, guard, ref divider] <- t5, t1..t4 sampled on t0
                           | up, dn        | late, inwin, tq1..tq4, refdiv
                         [CP] -> vctrl -[loop capacitor, V-I bias]-> vbn, vbp, vbcp
```

## Results

The figures below are the schematic's transistors (no layout exists), from `signoff run` on a
clean clone. Rows that are not met, or whose bench does not run yet, stand in `signoff/pending`
with the reason.

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| lowest output frequency | at most 3.2 GHz | 1.28 GHz | 0.92 GHz | stops | `line` |
| highest output frequency | at least 4.0 GHz | 6.44 GHz | 4.05 GHz | stops | `line` |
| least band overlap | at least 10 % | 91.5 % | 86.0 % | stops | `line` |
| lock from a 5 % short start | at most 100 ns | 9.0 ns | cannot start | stops | `loop` |
| static phase error | at most 6 ps | -1.9 ps | cannot start | stops | `loop` |
| power in lock | at most 13 mW | 1.12 mW | | | `loop` |

At tt the loop searches band 4 at 800 MHz, starts 6.4 % short on the transistors (5.0 % by the
line table, the rest is the power-up transient before the pump is enabled), and holds the five
output periods at 251.7, 250.0, 249.5, 250.3 and 248.4 ps. After the -2 % period step the first
error is +24 ps, and it falls from 90 % to 10 % in about 6 ns. The loop bench took 13.7 CPU
minutes at tt, and the line bench 7.2 at tt and 9.8 at ss_hot. "stops" means ngspice stopped with "timestep too small"; "cannot start" means band 0 at
ss_hot is too slow to start the line 5 % short at 800 MHz. Random jitter, spur, ripple jitter,
the model and the logic are not built yet.

## Using it

You need the tools of this machine: ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, Python 3
with NumPy, and `signoff`, the project's sign-off command. `signoff` judges every figure
against the specification's limits, and only a run whose last line reads `SIGNOFF PASS` is signed
off. A run that ends `SIGNOFF OPEN` has failed items that all stand in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | runs the closed loop on transistors at the typical corner |
| `make test` | runs the unit tests, prints the pending list and runs `signoff run` on every configuration |
| `make line`, `make stage`, `make pd`, `make cp` | block benches at one corner (`CORNER=ss_hot`) |

CI runs `.ci/run`, which installs the Python packages and calls `make test`.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, hand-written, with the reasons for the sizes |
| `benches/` | command benches and their measurement library |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | design review, design failures and block notes |
