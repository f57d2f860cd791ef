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

The figures below come from the CI run of `signoff run` on the schematic (transistors). Rows not met stand in `signoff/pending` with their reason.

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
