Random jitter estimate
======================

The random jitter of the output is an estimate from simulated sensitivities and device noise.
ngspice has no periodic noise analysis and its devices are silent in a transient, so no transient
run shows random jitter, and the jitter of a noiseless run is never reported as such.
``benches/noise.py`` runs the kick transients and the ``.noise`` decks at the corner's 800 MHz lock
point, ``model/noise.py`` carries them through the loop's jitter transfer, and the model bench
prints the result as ``rj_ps``, the specification's random jitter row (1 to 400 MHz, at most 5 ps
rms at every corner). The design budgets 3 ps for it: 2.5 ps for the line, 1.5 ps for the bias and
pump and 1.0 ps for the combiner and buffer, in root sum of squares.

Running it
----------

The estimate is part of the model bench::

    signoff sim signoff/iriedge.toml model --corner tt

The bench first measures the model's parameters and runs its lock sweep. The 800 MHz row of the
sweep gives the band and ``vctrl`` of the lock point, and the model's fit gives the loop gain,
the pump currents and the line's delay gain there. The noise part then runs two transients
and a few short noise decks in ``$SIGNOFF_DIR/noise``. It runs the kick transient beside the noise
decks when ``IRIEDGE_WORKERS`` is 2 or more, and one after the other when it is 1.

``make noise-plot`` runs the same estimate at tt and writes ``doc/plots/phase_noise.png``, the
phase noise of the 4 GHz output by source group. That PNG is generated, so rerun the target
rather than edit it.

Method
------

Impulse sensitivity
~~~~~~~~~~~~~~~~~~~

The deck holds the line with its bias, taps, combiner and buffer at the corner, loaded as in the
loop (detector receivers on the taps, 20 fF and an INVx4-sized inverter on ``clk_out``). A source
holds ``vctrl`` at the lock point through 10 MOhm, so that the loop capacitor keeps any charge put
on it. The reference runs at 800 MHz with 51 % duty from the benches' driver.

A current pulse of 4 ps puts a small charge on one node at a stepped phase of its transition,
and the shift of the following edges against the run without kicks is the node's sensitivity
(s/C) at that phase. Both transients run at a 1 ps maximum step at every corner (Step and
repeat error, below). The line repeats from the fourth reference cycle on (t5 - t0 agrees within
0.01 ps), and one cycle of the run without kicks places every kick. The output buffer's coupled
inputs settle far more slowly (the mean of ``gp`` falls from 348 to 335 mV between the fourth and
the eighth cycle at tt), so the run without kicks is as long as the kick run, 17.5 cycles, and
every shift is read against it. One transient of 17.5 cycles carries all the kicks:

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - Nodes
     - Kicks
     - Read as
   * - stage ``mid`` and ``out`` (inverter outputs) in stages 1 and 3
     - 10 a node and wave
     - shift of the next stage's output less that of the previous stage's, so the kick's effect
       on the following stage counts and no other kick does
   * - tap buffer ``a``, ``t``, ``tb``; combiner ``outp``, ``outn``; buffer ``xp``, ``xn``,
       ``yp``, ``yn``, ``zp``, ``clk_out``
     - 9 or 10 a node
     - shift of the ``clk_out`` edge made by the tap less that of the stage output that drives
       the tap, one kick an output edge
   * - ``vctrl``
     - 1
     - change of t5 - t0 one cycle later, against the model's delay gain

Kicks span each transition from 1.6 to 1.0 times its 10 to 90 % time before and after its 50 %
crossing. A starved node still takes a third of its peak shift one transition time before its
crossing, because its input ramps as slowly. Output-edge kicks take a transition time of at least
20 ps. The tap outputs and the buffer's inverters switch in 6 to 20 ps, and at the 40 ps that
the first buffer's slow amplifier needed, a wave's 4 or 5 kicks stood 26 ps apart and missed the
crossing. The buffer's coupled inputs ``gp`` and ``gn`` are not kicked, because a charge there
stays on the 20 fF coupling capacitor for nanoseconds and moves every later output edge, so it
can't be read as one edge's shift. ``zn`` drives only the dummy output stage and is not kicked. The phases are visited from the middle of the
window outwards, and the first two kick cycles are repeated at twice the charge in the two cycles
that follow them. The stage kicks must be linear within 10 % rms (``kick_linearity_pct``). In a
linear circuit 2 s(q) - s(2 q) of a repeated output-edge kick is noise alone, so these kicks give
the repeat error of one shift (``kick_repeat_ps``), the transient's step noise while the kicks stay
small. ``t0``, which no kick reaches, gives the run's own step noise against the repeated cycle
(``kick_floor_ps``).

Step and repeat error
~~~~~~~~~~~~~~~~~~~~~

A shift read from a transient carries the run's step noise, which adds to every squared
sensitivity, so a coarse step raises the estimate. Both kick runs take a 1 ps maximum step at
every corner, and the bench prints it as ``kick_step_ps``.

Each kick class (stage inverters, tap buffers, combiner and buffer) has its own charges, and its
largest shift shows what its kicks resolve. The smallest of the three classes' largest shifts is
``kick_shift_least_ps``, and the bench fails when ``kick_repeat_ps`` exceeds a tenth of it. The
rule is judged by class, because single nodes stay far below their class on one wave, where their
edge barely reaches ``clk_out`` (the falling wave's kicks on a tap buffer's complement output moved
it by at most 0.006 ps at tt at 37d9362). The tap kicks set the smallest class shift at ss_hot and
ff_cold, because even at 0.07 fC a ``tap_a`` kick moves ``clk_out`` by at most 0.31 and 0.42 ps
there (1.08 ps at tt).

At a 4 ps step the model bench at c75cf40 gave 3.73 ps at tt (line 3.09 ps, combiner and
buffer 1.93 ps) with a repeat error of 0.40 ps, so that figure was mostly step noise. The 1 ps
step was chosen because half of it moves the estimate by under 5 %. The two tt runs below used
the first tap charges (0.03 fC on ``tap_a``, 0.05 fC on ``tap_out`` and ``tap_outb``), and each is
a model bench run (``signoff sim signoff/iriedge.toml model --corner tt``), an estimate from
schematic sensitivities and device noise.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22

   * - Figure at tt
     - 1 ps (37d9362)
     - 0.5 ps (17fd0b2, tt step at 0.5 ps)
   * - ``rj_ps``
     - 1.437 ps
     - 1.444 ps
   * - ``rj_line_ps``
     - 1.180 ps
     - 1.188 ps
   * - ``rj_bias_ps``, bias and pump
     - 0.772 ps
     - 0.772 ps
   * - ``rj_comb_ps``
     - 0.277 ps
     - 0.278 ps
   * - ``kick_repeat_ps``, ``kick_floor_ps``
     - 0.031, 0.041 ps
     - 0.031, 0.039 ps
   * - ``noise_cpu_min``
     - 5.76
     - 12.43

The estimate moved by 0.5 %, and the repeat error stayed where it was. It matches
``kick_floor_ps``, the timing noise of an edge that no kick reaches, so below 1 ps it is not set by
the step, and a finer step cannot meet the rule where the kicks' shifts are small. At ss_hot the
first tap charges gave a largest tap shift of 0.241 ps against a repeat error of 0.041 ps
(``signoff sim`` at fc2f0ef), so the tap kicks now carry 0.07 fC on ``tap_a`` and 0.1 fC on
``tap_out`` and ``tap_outb``.

Charges
~~~~~~~

The line was scaled by six for matching, so its stage and tap input nodes carry about six times
their former capacitance and current, and the first charges moved their edges far less than
1 ps. Each charge is now sized so that a kick at the node's 50 % crossing moves that crossing by
about 1 ps at ss_hot, taken as the geometric mean over its rising and falling edges. The sizes
come from one schematic transient of the bench's line deck at ss_hot (band 0, 0.332 V, 1 ps step),
with one trial kick on each node at its crossing, read at the node's own crossing:

.. list-table::
   :header-rows: 1
   :widths: 24 18 30 18

   * - Node
     - Trial charge
     - Own shift, rising and falling edge
     - Charge used
   * - stage ``mid``
     - 0.6 fC
     - -0.74, +2.31 ps
     - 0.4 fC
   * - stage ``out``
     - 0.6 fC
     - -0.98, +2.10 ps
     - 0.4 fC
   * - tap ``a``
     - 0.3 fC
     - -0.37, +0.82 ps
     - 0.45 fC
   * - tap ``t``
     - 0.2 fC
     - -0.61, +1.29 ps
     - 0.2 fC
   * - tap ``tb``
     - 0.2 fC
     - -0.40, +0.86 ps
     - 0.25 fC
   * - ``outp``, ``outn``
     - 0.1 fC
     - -0.66, +0.53 and -0.52, +0.56 ps
     - 0.12 fC
   * - ``xp``, ``xn``
     - 0.05 fC
     - -1.75, +3.62 and -0.30, -1.97 ps
     - 0.015, 0.03 fC
   * - ``yp``, ``yn``
     - 0.05 fC
     - +0.43, -1.78 and -5.48, +2.22 ps
     - 0.03, 0.01 fC
   * - ``zp``
     - 0.1 fC
     - -3.63, +2.05 ps
     - 0.03 fC
   * - ``clk_out``
     - 0.2 fC
     - +0.92, -2.55 ps
     - 0.1 fC

The first model bench runs with these charges (0dea8af) read every shift against one repeated
cycle of a short run without kicks, while the buffer's coupled inputs were still settling, and
their kick shifts were not usable (repeat error 0.715 ps at tt). Whether these charges meet the
repeat rule on the scaled line is not known yet.

Device noise
~~~~~~~~~~~~

``.noise`` runs at DC points along each edge, with KLU off (it breaks ``.noise``). Every block is
its own small deck, because a noise analysis costs in proportion to the devices in the deck.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Source
     - DC points
   * - stage inverters, tap buffer and output buffer inverters
     - the node held by a source at 0.2, 0.4, 0.6 and 0.8 of the supply, its driving input at the
       rail of each edge, and the noise current into the source. The stage's ``vbn`` and
       ``vbp`` come from ideal sources at the bias block's levels, so the bias noise stays apart.
   * - output buffer ``xp``, ``xn``, ``yp``, ``yn``, ``zp``, ``clk_out``
     - held as above, with the input of the node's inverter and that of the other side's
       inverter forced to opposite rails. Left free, the other side's self-biased inverters sat
       at their trip point, and the operating point failed at ss_hot.
   * - combiner ``outp``, ``outn``
     - the pair on t5 swept over five points, the other pairs at the 3 to 2 pattern, and the short
       circuit current of each output through 1 F
   * - bias block
     - ``vctrl`` held, the line at DC as the load on ``vbn`` and ``vbp``, and the output
       0.5 (vbn / g_n + vbp / g_p), where g is each line's gain from ``vctrl``. This sum moves
       one for one with ``vctrl``, so the bias noise is referred to ``vctrl``, and each bias line
       is taken to carry half of the delay gain, since every edge crosses one N-starved and one
       P-starved inverter a stage.
   * - pump
     - both switches on, ``vctrl`` held at the lock point, the trim at code 8, and the noise
       current into the held ``vctrl``

Every spectrum is fitted as S(f) = F / f + B from 1 kHz to 1 GHz. The kit's flicker noise falls as
1 / f (checked on a held stage node at tt from 1 Hz to 1 kHz). The decks are checked to run on the
Sparse solver. No transient noise source is used, so no seed is needed.

Combination
~~~~~~~~~~~

Each kicked node and wave gives, from its sensitivity g(t) and the current noise at the bias point
of each kick,

- a white variance a cycle of 0.5 times the integral of g(t)^2 B(t), which is flat to 400 MHz as
  a sequence sampled once a reference cycle,
- a flicker term (integral of g(t) sqrt(F(t)))^2 / f, taken as fully correlated along the edge.

The rising and falling waves of the reference pass different devices (a stage's first inverter
pulls down through its N stack on one wave and up through its P stack on the other), so the two
waves are independent sources. The detector compares the rising edges of t0 and t5 only, so the
loop removes the rising wave's own line noise at low frequency, and the falling wave keeps its own
and also takes the rising wave's correction. With H = K / (z - 1 + K) of the sampled loop and z =
exp(j 2 pi f / fref), tap k (k = 1 to 5, after stages 0 to k) carries

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Source
     - Transfer to tap k
   * - stage j of its own wave
     - 1 for j <= k, less (k + 1) / 5 H on the rising wave for j >= 1
   * - stage j of the rising wave, on a falling-wave tap
     - (k + 1) / 5 H
   * - tap buffer k, combiner and buffer
     - 1 (tap 5 and tap 0 also enter the detector's error)
   * - bias, as delay noise of the whole line
     - (k + 1) / 5 (1 - H)
   * - pump, as charge over the PFD overlap divided by the pump current
     - (k + 1) / 5 H

Stage 0 lies before t0, so its noise reaches every tap and the loop never sees it, as with the
reference's own jitter, which is left out. The bias noise referred to ``vctrl`` becomes delay
noise through the model's delay gain dD/dvctrl at the lock point, averaged over the line's
passage (a sinc over one period) and folded into the first Nyquist band. The pump's current noise
acts only while both switches are on, for the PFD overlap of the model's parameters.

The jitter of an output edge is its density integrated from 1 to 400 MHz. ``rj_ps`` is the rms
over the five taps' edges of the worse wave, at the worse of the model's two loop gains (up and
dn). ``rj_line_ps``, ``rj_bias_ps`` (bias and pump) and ``rj_comb_ps`` (combiner and buffer) are
the same case split by source group, and ``rj_pump_ps`` is the pump alone.

Results
-------

No estimate exists yet for the line scaled by six. At 0dea8af the bench failed at tt and ss_hot on
its own noise decks and on the settling buffer (Failure notes), and at 4281ed9 the 17.5-cycle run
without kicks stopped with "timestep too small" on ``vref#branch`` at a reference edge at both
corners (13.85 ns at tt, 8.24 ns at ss_hot), so neither run gave ``rj_ps``. Both gave the lock
sweep's ``lock_us``: 1.179 us at tt and 1.299 us at ss_hot (model bench, schematic parameters).
ff_cold was not run.

The figures below are for the line before the scaling. They come from ``IRIEDGE_WORKERS=1 signoff
sim signoff/iriedge.toml model --corner CORNER`` at 692d5e2, each a model bench run whose noise part takes its sensitivities and device
noise from the schematic's transistors at that corner. Every one is a model estimate, not a
simulation of noise.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - lock point (band, ``vctrl``)
     - 1, 0.336 V
     - 0, 0.332 V
     - 5, 0.363 V
   * - ``rj_ps`` (limit 5, target 3)
     - 1.47 ps
     - 1.50 ps
     - 1.18 ps
   * - ``rj_line_ps`` (budget 2.5)
     - 1.23 ps
     - 1.24 ps
     - 0.93 ps
   * - ``rj_bias_ps``, bias and pump (budget 1.5)
     - 0.77 ps
     - 0.76 ps
     - 0.68 ps
   * - ``rj_pump_ps``
     - 0.44 ps
     - 0.42 ps
     - 0.42 ps
   * - ``rj_comb_ps`` (budget 1.0)
     - 0.21 ps
     - 0.37 ps
     - 0.23 ps
   * - worse wave, loop gain K
     - rising, 0.238
     - falling, 0.139
     - falling, 0.235
   * - ``noise_line_error_ps``
     - +38.2 ps
     - +30.7 ps
     - +46.7 ps
   * - ``kick_step_ps``
     - 1 ps
     - 1 ps
     - 1 ps
   * - ``kick_linearity_pct``
     - 1.02 %
     - 1.40 %
     - 1.01 %
   * - ``kick_floor_ps``, ``kick_repeat_ps``
     - 0.041, 0.067 ps
     - 0.036, 0.045 ps
     - 0.028, 0.025 ps
   * - ``kick_shift_least_ps``, class
     - 0.722 ps, combiner and buffer
     - 0.311 ps, tap
     - 0.418 ps, tap
   * - repeat rule (at most a tenth)
     - passes
     - fails
     - passes
   * - ``kick_kv_ratio``
     - 0.97
     - 0.91
     - 1.07

The estimate stays within the 3 ps target at every corner, and each group within its share. The
line sets most of the figure, and the combiner and buffer add 0.21 to 0.37 ps, against 1.93 ps
at tt with the 4 ps step. The falling wave is the worse one at ss_hot and ff_cold, because the
loop corrects it only through the rising wave. At tt the rising wave is the worse one since the
tap charges grew, and it was the falling wave before (37d9362). At ss_hot the repeat error
exceeds a tenth of the tap kicks' largest shift, so the bench fails there and signoff takes no
figure from that run (Step and repeat error). At tt it passes by 7 %.

The larger tap charges moved the tt estimate from 1.437 to 1.466 ps and its repeat error from
0.031 to 0.067 ps (37d9362 against 692d5e2), and the largest ``tap_a`` shift at tt grew 2.7
times for 2.3 times the charge, so the tap kicks at 0.07 fC are no longer small at tt.

Several tap kicks far from their node's crossing move ``clk_out`` by 0.05 to 0.24 ps whatever
their charge (ss_hot runs at fc2f0ef and 692d5e2, 0.03 and 0.07 fC on ``tap_a``), so some
output-edge shifts hold the effect of other kicks in the same cycle. The repeat error does not
show this, because the repeated cycles repeat every kick of their cycle at twice the charge. The
tap and combiner figures carry that error, which has not been sized.

The noise part ran within the model bench with one ngspice process at a time:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - tt
     - ss_hot
     - ff_cold
   * - noise part, CPU-minutes (``noise_cpu_min``)
     - 6.67
     - 6.07
     - 5.09
   * - noise part, CPU-seconds a cycle (``noise_cpu_s_per_cycle``)
     - 17.5
     - 15.9
     - 13.3
   * - whole model bench, CPU-minutes (``cpu_min``)
     - 9.36
     - 8.60
     - 8.04
   * - whole model bench, wall minutes (``wall_min``)
     - 9.36
     - 8.60
     - 8.03

The 1 ps step costs about 15 CPU-seconds a cycle of the line deck (``noise_cpu_s_per_cycle``,
with the short ``.noise`` decks counted in), against 5.3 at tt at the former 4 ps step
(1204dd3), so the noise part takes 5.1 to 6.7 CPU-minutes. At tt a 0.5 ps
step took 12.4 CPU-minutes for the noise part.

Phase noise
-----------

.. image:: plots/phase_noise.png

The plot shows the estimated single-sideband phase noise of the 4 GHz output by source group at
tt, for the worse wave and loop gain, averaged over the five taps' edges. It is generated by
``make noise-plot`` from the same code as ``rj_ps`` and is committed as made. The plot above was
made at 8b67dde, with the kick runs at a 4 ps step, and gives 3.73 ps at tt. Most of its level is
that run's step noise, and its combiner and buffer curve stands far above their 0.28 ps at a 1 ps
step, so its levels are not those of the Results table.

What the estimate leaves out
----------------------------

- ``vbn`` and ``vbp`` are not kicked. The bias noise reaches the line through its ``vctrl``
  referral and the model's delay gain, and each bias line is taken to carry half of that gain.
  The one kick on ``vctrl`` checks the delay gain (``kick_kv_ratio``, the kicked gain over the
  model's).
- The reference and its driver are taken as noiseless, and the detector's own jitter is left
  out. A tap buffer's sensitivity is read at ``clk_out`` and also stands for its effect on the
  detector through t0 and t5.
- The lock point is the model's. In this deck the line at that ``vctrl`` is longer than one period
  by ``noise_line_error_ps`` (3.1 % at tt), and the bench fails beyond 5 %. In the kick runs
  ``vctrl`` sits about 10 mV below the value held through 10 MOhm (0.326 V against 0.336 V at tt,
  0.323 V against 0.332 V at ss_hot), and that part of the error has not been separated from the
  model's.
- Each output-edge node takes 4 or 5 kicks a wave across a window of at least 52 ps, which is
  coarse against the 6 to 20 ps in which a tap output or a buffer inverter switches. The figures
  of the line before the scaling came from the first buffer, whose amplifier node ``amp`` set most
  of the combiner and buffer figure.
- The noise of the buffer's coupled inputs ``gp`` and ``gn`` (their feedback resistors and input
  gates) is left out, because those nodes are not kicked.
- Flicker noise is taken as fully correlated along each edge, and the noise at each kick is
  read from the DC point nearest in voltage on the same edge.
