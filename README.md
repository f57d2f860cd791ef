# iriedge

iriedge is a clock-multiplying delay-locked loop for the forwarded clock of a die-to-die link. An
800 MHz reference gives a 4.0 GHz clock, and a reference of 640 to 800 MHz gives 3.2 to 4.0 GHz.
It is built on ASAP7 low-threshold FinFETs at 0.7 V (5 % either way) from -40 to 125 C, as a
pre-layout design on predictive models, and it is calibrated by its own logic.

A delay line of five starved stages spans one reference period. The phase detector compares the
first tap with the last and the charge pump moves the control voltage until the line delay equals
the period. Control logic on a 200 MHz clock presets the control voltage, searches the bank for
the band that brackets the period, closes the loop and declares lock from the detector's own
window and tap pattern. A current-summing combiner merges the rising and falling edges of the
five taps into ten edges a period, and a CML-to-CMOS buffer drives the output. A 5-bit capacitor
bank in every stage selects the band. A replica-matched charge pump with a 4-bit trim of its sink
current, stepped by the logic from the detector's centre sampler, nulls the pump's own mismatch.
Part of the starve current follows the supply (`Rcomp`) so that neighbouring logic moving the
supply moves the stage delay less (see `signoff/pending` for the rows still open).

```
 ref --> stage 0 -+-> stage 1 -> stage 2 -> stage 3 -> stage 4 -> stage 5 -> dummy
                  t0          t1         t2         t3         t4         t5   (tap buffers)
                  |                 [edge combiner: five pairs, R loads]
                  |                          | CML at 5 x fref
                  |                [CML-to-CMOS buffer] -> clk_out
                  +-> [PD: PFD, window, guard, ref divider] <- t5, t1..t4 sampled on t0
                           | up, dn        | late, inwin, tq1..tq4, refdiv
                         [CP] -> vctrl -[loop capacitor, V-I bias]-> vbn, vbp, vbcp
 clk 200 MHz -> [logic: sequencer, band search, lock detection, reference monitor, registers]
                           -> band[4:0], cp_en, preset, guard_en; locked, lol, cal_fail
```

## Results

The figures below are on the schematic's transistors (no layout exists) unless the bench column
says model. Every figure is from the whole CI run of abc8128 (`bash .ci/run` on a clean clone,
`signoff run` of every bench at its corners); later commits change documents and the pending list
only. Rows that are not met, or whose bench does not exist yet, stand in `signoff/pending` with
the reason.

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| lowest output frequency | at most 3.2 GHz | 1.49 GHz | 1.08 GHz | 2.23 GHz | `line` |
| highest output frequency | at least 4.0 GHz | 7.43 GHz | 4.70 GHz | 11.97 GHz | `line` |
| least band overlap | at least 10 % | 91.5 % | 85.9 % | 94.3 % | `line` |
| lock from a 5 % short start | at most 100 ns | 17.1 ns | 31.9 ns | 10.4 ns | `loop` |
| static phase error | at most 6 ps | -0.12 ps | +1.94 ps | +0.10 ps | `loop` |
| period spread | at most 6 ps | 1.29 ps | 3.06 ps | 1.58 ps | `loop` |
| loop bandwidth | at most 64 MHz | 22.2 MHz | 10.2 MHz | 48.7 MHz | `loop` |
| loop bandwidth, lower limit | at least 20 MHz | 22.2 MHz | not met (10.2 MHz) | 48.7 MHz | `loop` |
| power in lock | at most 13 mW | 1.13 mW | | | `loop` |
| model against transistors, step settling | at most 20 % | 7.1 % | 12.1 % | 9.9 % | `loop` (model and schematic) |
| lock from preset codes, 640 to 800 MHz | at most 2 us | 1.10 us | 1.30 us | 1.10 us | `model` (model) |
| logic bench failures, cases, reset unknowns | 0, at least 12, 0 | 0, 52, 0 | | | `logic` (RTL and model) |
| static phase error, worst of 20 mismatch seeds | at most 6 ps | not met (14.4 ps) | no figure (seed 18 stopped the bench) | not met (14.6 ps) | `offset` |
| mean spur at fc - fref, 20 seeds | at most -32 dBc | (-18.6 dBc) | not met (-19.5 dBc) | | `spur` |
| Rayleigh estimate against the FFT mean | at most 3 dB | not met (4.37 dB) | (4.05 dB) | | `spur` |
| seeds whose output loses or gains an edge | 0 | not met (1, seed 20) | not met (1, seed 20) | | `spur` |
| period jitter, 10 mV of 50 MHz ripple | at most 15 ps | | not met (43.8 ps) | | `ripple` |
| window high under the ripple | at least 0.75 of cycles | | not met (0.23) | | `ripple` |
| random jitter, 1 to 400 MHz | at most 5 ps rms | 2.00 ps | 2.19 ps | 1.70 ps | `model` (estimate) |
| logic flow slack and routing | | not built | | | |

The static phase error is t5 - t0 in lock, negative when the line is short. It is read over the
last 16 cycles before the period step, and the loop bench fails if it drifts by 0.05 ps a cycle
or more there (0.0009, 0.016 and 0.000006 ps a cycle at tt, ss_hot and ff_cold). In lock the PD's
own `inwin` is high on every cycle at every corner (`inwin_share` 1). The loop removes 0.155 of
its error a cycle while the line is short and 0.159 after the -2 % period step leaves it long at
tt (0.070 and 0.077 at ss_hot, 0.288 and 0.315 at ff_cold), and `bw_mhz` follows from the larger.
The searched bands at 800 MHz are 7, 0 and 21.

The whole CI run took 59.6 minutes on 8 cores and 338 CPU-minutes, against a budget of 150. In it
the line bench took 5.5, 7.0 and 8.2 CPU-minutes at tt, ss_hot and ff_cold, the loop bench 16.7,
24.2 and 29.1, the model bench 3.8, 4.8 and 6.7, the offset bench 55.0 at tt and 52.7 at
ff_cold (its ss_hot run stopped at seed 18), the spur bench 26.4 and 24.4 at tt and ss_hot, and
the ripple bench 19.0. `doc/cpu.rst` gives each bench's CPU a cycle.

The random jitter is an estimate from the schematic's kick sensitivities and `.noise` device
noise carried through the loop's jitter transfer (`doc/noise.rst`), never from a transient's own
jitter. The spur and ripple rows miss by far. The line's matching was sized for range and noise,
not for the spur: its taps spread 3.9 to 4.1 % of td, and seed 20 loses output edges at tt and
ss_hot. The netlists now carry the line, taps, combiner and bias sized for matching, with the dump
follower's tails at Icp/4, and the table above is from the former sizes. On the new sizes every
bench but the offset bench was run at its corners with `signoff sim` (figures and commits in
`doc/matching.rst`). The tap spacing is 1.56 % of td at ss_hot, the ripple rows are
met at ss_hot, the spur rows are still missed, and the period spread at ss_hot reads 9.16 ps
against 6 ps. On the former sizes the supply compensation (`Rcomp`) over-compensates, so the
line's delay moves about one for one against the supply (`doc/spur.rst`, `doc/ripple.rst`). On the
new sizes the ripple bench reads a supply sensitivity of -0.076 and -0.052 at the bottom and the
top of the window at ss_hot.

The offset bench runs in CI at every corner. Its decks hold only the detector, the pump, the bias
and the t0 and t5 tap buffers, and it walks the trim code as the logic does. The pump's
source and sink match within 3.1 to 5.0 % sigma against the architecture's 2.5 % (pump bench,
`make cp`, 20 seeds), which gives 2.75 ps of static error sigma at tt (the pump alone, pulsed), but
the detector's own samplers and t0 and t5 paths move the error by up to 17 ps in single seeds (late-sampler offset sigma 7.1 ps at tt,
offset bench in the CI run), and the trim stops where
`late` flips, so the row is open until the detector is sized for matching (`doc/offset.rst`,
`doc/pd.rst`).

## Using it

You need the tools of this machine: ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, Python 3,
Icarus Verilog 13, Yosys with `read_slang`, and `signoff`, the project's sign-off command.
`signoff` judges every figure against the specification's limits, and only a run whose last line
reads `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed items that all
stand in `signoff/pending`. The make targets install the Python packages of `requirements.txt`
on first use.

| command | what it does |
|---|---|
| `make` | runs the closed loop on transistors at the typical corner |
| `make test` | runs the unit tests, prints the pending list and runs `signoff run` on every configuration |
| `make line`, `make stage`, `make pd`, `make cp`, `make offset` | block benches at one corner (`CORNER=ss_hot`) |
| `make pd-mismatch` | the detector alone over mismatch seeds 1 to 20 at one corner (about an hour) |
| `CORNER=ss_hot python3 benches/matching.py` | stage, tap and pair delay spread of the line and combiner over 20 seeds, for sizing work |
| `make spur`, `make ripple` | the spur bench at one corner (tt or ss_hot), the ripple bench at ss_hot |
| `make ripple-nocomp` | the ripple run without the supply compensation, for comparison |
| `make noise-plot`, `make plots` | the datasheet's plots (about 150 CPU-minutes for all) |
| `make wires2x` | every row again with doubled wire loads, and the margin table against the last whole run |
| `make model` | the real-number model's lock sweep at one corner, parameters from block runs |
| `make rtl`, `make logic` | the logic's Yosys check, then its reset test and self-checking testbench around the model |
| `make model-defaults` | regenerates `model/default_params.svh` at tt |

CI runs `.ci/run`, which installs the Python packages and calls `make test`.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, hand-written, with the reasons for the sizes |
| `rtl/` | the control logic in synthesisable SystemVerilog |
| `model/` | the real-number model around the logic and its small testbenches |
| `tb/` | the logic's reset test and self-checking testbench |
| `benches/` | command benches and their measurement library |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | the datasheet, design review, design failures and guides (PD, pump, offset, spur, line matching, ripple, noise, logic, model, CPU) |
| `doc/plots/` | the datasheet's plots and their generator |
