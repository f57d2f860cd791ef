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
five taps into ten edges a period, and an AC-coupled CML-to-CMOS buffer, biased at its own
trip point, drives the output. A 5-bit capacitor
bank in every stage selects the band. A replica-matched charge pump with a 7-bit trim of its balance
(legs of Icp/128 to Icp/4 on the sink or on the replica sink), stepped by the logic from the
detector's centre sampler, nulls the static error that mismatch leaves.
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
                           -> band[4:0], trim legs (6 + 6), pump[3:0], cp_en, preset, guard_en; locked, lol, cal_fail
```

## Results

The figures below are on the schematic's transistors (no layout exists) unless the bench column
says model. Figures marked * come from the whole CI run of be30069 (`bash .ci/run` on a clean
clone with an empty HOME), whose last line was `SIGNOFF OPEN`. In it every row was met except
the three flow rows, which stand in `signoff/pending`, and the spur's stretch goal. Figures in the
text below name their own bench and commit. Commits after be30069 change documents only. Rows that are not met, or whose bench does not
exist yet, stand in `signoff/pending` with the reason.

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| lowest output frequency | at most 3.2 GHz | 0.93 GHz * | 0.73 GHz * | 1.23 GHz * | `line` |
| highest output frequency | at least 4.0 GHz | 8.10 GHz * | 6.59 GHz * | 9.63 GHz * | `line` |
| least band overlap | at least 10 % | 95.4 % * | 93.0 % * | 96.9 % * | `line` |
| lock from a 5 % short start | at most 100 ns | 10.9 ns * | 15.4 ns * | 12.9 ns * | `loop` |
| static phase error | at most 6 ps | +0.62 ps * | +1.24 ps * | +0.89 ps * | `loop` |
| period spread | at most 6 ps | 2.96 ps * | 3.38 ps * | 3.44 ps * | `loop` |
| loop bandwidth | 20 to 64 MHz | 39.3 MHz * | 22.6 MHz * | 36.2 MHz * | `loop` |
| band, pump code, K short and long | | 2, 6, 0.243, 0.264 * | 0, 6, 0.156, 0.163 * | 5, 2, 0.203, 0.246 * | `loop` |
| `clk_out` duty, reference's part, own share | (no row) | 50.99, +0.79, 50.20 % * | 45.82, -1.42, 47.24 % * | 54.56, +2.30, 52.26 % * | `loop` |
| power in lock | at most 13 mW | 6.52 mW * | (5.21 mW *) | (8.85 mW *) | `loop` |
| model against transistors, step settling | at most 20 % | 15.5 % * | 8.3 % * | 10.0 % * | `loop` (model and schematic) |
| lock from preset codes, 640 to 800 MHz | at most 2 us | 1.18 us * | 1.30 us * | 1.18 us * | `model` (model) |
| random jitter, 1 to 400 MHz | at most 5 ps rms | 0.76 ps * | 0.98 ps * | 0.73 ps * | `model` (estimate) |
| mean spur at fc - fref, 20 seeds | at most -32 dBc | (-34.74 dBc *) | -33.92 dBc * | | `spur` |
| mean spur at fc - fref, stretch goal | at most -38 dBc | | missed (-33.92 dBc *) | | `spur` |
| mean spur of `clk_out` at fc - fref, 20 seeds | (no row) | (-34.83 dBc *) | -32.64 dBc * | | `spur` |
| mean tone at fc - 2 fref, 20 seeds | (no row) | (-27.75 dBc *) | -28.88 dBc * | | `spur` |
| Rayleigh estimate against the FFT mean | at most 3 dB | 0.87 dB * | (0.35 dB *) | | `spur` |
| seeds whose output loses or gains an edge | 0 | 0 * | 0 * | | `spur` |
| `clk_out` duty over 20 seeds, lowest to highest | (no row) | 48.9 to 53.3 % * | 44.5 to 48.1 % * | | `spur` |
| period jitter, 10 mV of 50 MHz ripple, 640 MHz | at most 15 ps | | 7.51 ps * | | `ripple` |
| window high under the ripple | at least 0.75 of cycles | | 1.00 * | | `ripple` |
| static phase error, worst of 20 mismatch seeds | at most 6 ps | 3.09 ps (seed 6) * | 3.58 ps (seed 4) * | 3.38 ps (seed 8) * | `offset` |
| trim step, sampler offset sigma | (no row) | 0.43 ps a code, 1.59 ps * | 0.65 ps, 1.74 ps * | 0.36 ps, 0.95 ps * | `offset` |
| logic bench failures, cases | 0, at least 12 | 0, 54 * | | | `logic` (RTL and model) |
| logic flow slack and routing | | not built | | | |

Figures in parentheses are printed at a corner that the row does not judge. The static phase
error is t5 - t0 in lock, negative when the line is short.

The pump current follows the band through a 4-bit pump code that the logic sets with the band,
so that the loop gain K, the share of the error removed each cycle, spreads less over the
corners (`doc/cp.rst`, Pump code). At ss_hot K stays under the architecture's 0.17 (`k-spread`).
The static error under mismatch is nulled by a 7-bit sign-magnitude trim of the pump's sink (legs
of Icp/128 to Icp/4, on the sink above code 64 and on the replica's sink below it), which the
logic walks toward the detector's `late` sampler (`doc/offset.rst`). The detector's matched paths
are 8 to 16 fins, so the sampler's own offset is about 1 ps sigma (`doc/pd.rst`).
The line and its bias are scaled by six against the sizes of c75cf40, widths and currents alike,
so that the taps' rising and falling edges match (`doc/matching.rst`). The matching bench gives a
sigma of the tap spacing's rise minus fall of 1.14 % of td at tt and 1.11 % at ss_hot (36a98c2,
schematic) against a budget of 1.3 %. The random jitter is an estimate from the schematic's kick
sensitivities and `.noise` device noise carried through the loop's jitter transfer
(`doc/noise.rst`), never from a transient's own jitter. The open-loop supply sensitivity is within
0.27 at both window ends at every corner and +0.184 at the 640 MHz lock point at ss_hot
(`make ripple-supply` on 26878db, schematic). The output buffer is AC-coupled and biases itself at
its inverters' trip point (`doc/obuf.rst`). With taps at 50 % the combiner and buffer hold
`clk_out` within 1 % of 50 % at every corner (`make obuf`), and the buffer passes about half of a
duty error from the reference, so the loop bench measures the reference's part on that deck and
prints the circuit's own share beside it.

The whole CI run of be30069 took 266.6 CPU-minutes and 44 minutes on 8 cores, against a budget of
150 CPU-minutes for the whole run. `cpu-budget` in `signoff/pending` gives each bench's share, and
`doc/cpu.rst` each bench's CPU a cycle and the reductions tried.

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
| `CORNER=ss_hot python3 benches/matching.py` | the tap spacing's rise minus fall, each edge's spread and their correlation over 20 seeds, the bias-line poles (`bias`), and one device group at a time (`--group stacks`, `switches`, `taps`, `banks`, `combiner`) |
| `make obuf` | the combiner and output buffer behind ideal tap edges at one corner (`FREF_MHZ`, `TAP_DUTY`) |
| `make mos` | the MOS count of every block, and of the decks that a run left under `build/` |
| `make spur`, `make ripple` | the spur bench at one corner (tt or ss_hot), the ripple bench at ss_hot |
| `make ripple-nocomp` | the ripple run without the supply compensation, for comparison |
| `make ripple-tt`, `make ripple-supply` | the ripple bench at tt (800 MHz), and the open-loop supply sensitivity at both window ends at every corner |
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
| `doc/` | the datasheet, design review, design failures and guides (PD, pump, loop, offset, spur, line matching, ripple, noise, logic, model, CPU) |
| `doc/plots/` | the datasheet's plots and their generator |
