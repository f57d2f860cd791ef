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
says model. Every figure is from the whole CI run of 183cab3 (`bash .ci/run` on a clean clone,
`signoff run` of every bench at its corners); later commits change documents and one refactor
of the pump bench (`make cp`), which CI does not run. Rows that are
not met, or whose bench does not exist yet, stand in `signoff/pending` with the reason.

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| lowest output frequency | at most 3.2 GHz | 0.92 GHz | 0.73 GHz | 1.23 GHz | `line` |
| highest output frequency | at least 4.0 GHz | 7.87 GHz | 6.39 GHz | 9.41 GHz | `line` |
| least band overlap | at least 10 % | 95.8 % | 93.7 % | 97.3 % | `line` |
| lock from a 5 % short start | at most 100 ns | 14.6 ns | 16.6 ns | 9.1 ns | `loop` |
| static phase error | at most 6 ps | +0.51 ps | +2.03 ps | +0.46 ps | `loop` |
| period spread | at most 6 ps | 4.17 ps | 4.73 ps | 3.00 ps | `loop` |
| loop bandwidth | at most 64 MHz | 30.7 MHz | 19.4 MHz | 58.7 MHz | `loop` |
| loop bandwidth, lower limit | at least 20 MHz | 30.7 MHz | not met (19.4 MHz) | 58.7 MHz | `loop` |
| power in lock | at most 13 mW | 1.91 mW | | | `loop` |
| model against transistors, step settling | at most 20 % | 13.7 % | 16.3 % | 16.3 % | `loop` (model and schematic) |
| lock from preset codes, 640 to 800 MHz | at most 2 us | 1.10 us | 1.30 us | 1.10 us | `model` (model) |
| logic bench failures, cases, reset unknowns | 0, at least 12, 0 | 0, 52, 0 | | | `logic` (RTL and model) |
| static phase error, worst of 20 mismatch seeds | at most 6 ps | not met (9.49 ps) | not met (8.96 ps) | not met (8.74 ps) | `offset` |
| mean spur at fc - fref, 20 seeds | at most -32 dBc | (-27.4 dBc) | not met (-28.7 dBc) | | `spur` |
| Rayleigh estimate against the FFT mean | at most 3 dB | 0.27 dB | (0.40 dB) | | `spur` |
| seeds whose output loses or gains an edge | 0 | 0 | 0 | | `spur` |
| period jitter, 10 mV of 50 MHz ripple | at most 15 ps | | 10.3 ps | | `ripple` |
| window high under the ripple | at least 0.75 of cycles | | 1.00 | | `ripple` |
| random jitter, 1 to 400 MHz | at most 5 ps rms | 3.72 ps | 1.76 ps | 1.44 ps | `model` (estimate) |
| logic flow slack and routing | | not built | | | |

Figures in parentheses are printed at a corner that the row does not judge.

The static phase error is t5 - t0 in lock, negative when the line is short. It is read over the
last 16 cycles before the period step, and the loop bench fails if it drifts by 0.05 ps a cycle
or more there (0.0010, 0.000004 and 0.000003 ps a cycle at tt, ss_hot and ff_cold). In lock the PD's own `inwin` is
high on every cycle at every corner (`inwin_share` 1). The loop removes 0.194 of its error a
cycle while the line is short and 0.214 after the -2 % period step leaves it long at tt (0.133
and 0.141 at ss_hot, 0.324 and 0.364 at ff_cold), and `bw_mhz` follows from the larger.

The line, taps and combiner are sized for matching (doc/matching.rst): 128-fin switches, 4 x
64-fin starving stacks, 64-fin tap inputs and 48-fin combiner pairs. Their stage spread is 1.85 %
of td at tt and 1.58 % at ss_hot (spur bench), against the 0.6 % that the spur row needs. Each
bias line carries 0.4 pF, because the switching edges otherwise kick the bias lines and the
stage delays alternate by about 6 ps. The random jitter is an estimate from the schematic's kick
sensitivities and `.noise` device noise carried through the loop's jitter transfer
(`doc/noise.rst`), never from a transient's own jitter.

The offset bench runs in CI at every corner. Its decks hold only the detector, the pump, the bias
and the t0 and t5 tap buffers, each seed from its own settled start, and it walks the trim code
as the logic does (`doc/offset.rst`). Every seed's idle pump settles (pump bench, `make cp`). The
worst seeds lie beyond the trim's four steps, and the detector's samplers and t0 and t5 paths
are not yet sized for matching (`doc/pd.rst`).

The whole CI run took 58.5 minutes on 8 cores and 344 CPU-minutes, against a budget of 150. In
it the line bench took 6.9, 8.6 and 11.8 CPU-minutes at tt, ss_hot and ff_cold, the loop bench
18.6, 25.8 and 30.4, the model bench 4.9, 5.2 and 5.5, the offset bench 38.6, 39.0 and 47.9, the
spur bench 40.5 and 39.1 at tt and ss_hot, and the ripple bench 18.6. `doc/cpu.rst` gives each
bench's CPU a cycle.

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
