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
and a few short noise decks in ``$SIGNOFF_DIR/noise``, with at most two ngspice processes.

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
(s/C) at that phase. The line repeats exactly from the fourth reference cycle on (t5 - t0 agrees
within 0.01 ps), so the run without kicks is 5.3 cycles long and its fourth cycle, repeated,
gives every reference edge. One transient of 17.5 cycles carries all the kicks:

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
   * - tap buffer ``a``, ``t``, ``tb``; combiner ``outp``, ``outn``; buffer ``amp``, ``o1``,
       ``o2``, ``clk_out``
     - 11 or 12 a node
     - shift of the ``clk_out`` edge made by the tap less that of the stage output that drives
       the tap, one kick an output edge
   * - ``vctrl``
     - 1
     - change of t5 - t0 one cycle later, against the model's delay gain

Kicks span each transition from 1.6 to 1.0 times its 10 to 90 % time before and after its 50 %
crossing. A starved node still takes a third of its peak shift one transition time before its
crossing, because its input ramps as slowly. Output-edge kicks take a transition time of at least 40
ps, because the buffer's amplifier answers over 30 to 60 ps, so a kick on the combiner's 7 ps edge
still moves ``clk_out`` well after that edge. The phases are visited from the middle of the window
outwards, and the first two kick cycles are repeated at twice the charge in the two cycles that
follow them. The stage kicks must be linear within 10 % rms (``kick_linearity_pct``), and the
repeated output-edge kicks give the step noise of one shift (``kick_repeat_ps``). ``t0``, which no
kick reaches, gives the run's own step noise against the repeated cycle (``kick_floor_ps``).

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
   * - buffer amplifier ``amp``
     - held as above, with the combiner fully steered each way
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

Every spectrum is fitted as S(f) = F / f + B from 1 kHz to 1 GHz. The kit's flicker noise falls
as 1 / f (checked on a held stage node at tt from 1 Hz to 1 kHz). The decks are checked to run on the Sparse solver. No
transient noise source is used, so no seed is needed.

Combination
~~~~~~~~~~~

Each kicked node and wave gives, from its sensitivity g(t) and the current noise at the bias point
of each kick,

- a white variance a cycle of 0.5 times the integral of g(t)^2 B(t), which is flat to 400 MHz as
  a sequence sampled once a reference cycle,
- a flicker term (integral of g(t) sqrt(F(t)))^2 / f, taken as fully correlated along the edge.

The rising and falling waves of the reference pass different devices (a stage's first inverter
pulls down through its N stack on one wave and up through its P stack on the other), so the two
waves are independent sources. The detector compares the rising edges of t0 and t5 only, so the loop removes the rising
wave's own line noise at low frequency, and the falling wave keeps its own and also takes the
rising wave's correction. With H = K / (z - 1 + K) of the sampled loop and z = exp(j 2 pi f /
fref), tap k (k = 1 to 5, after stages 0 to k) carries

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

The figures below come from ``signoff sim signoff/iriedge.toml model --corner CORNER`` at 5595574,
each a model bench run whose noise part takes its sensitivities and device noise from the
schematic's transistors at that corner. Every one is an estimate, not a simulation of noise. The
kick and device-noise runs have since moved out of the model into ``benches/noise.py``. At tt the
bench printed the same ``rj_ps`` and groups to every digit before the move (5b5d115) and after it
(9b9b265), and the ss_hot and ff_cold runs after it (38d7c9c) round to the figures below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - lock point (band, ``vctrl``)
     - 7, 0.341 V
     - 0, 0.336 V
     - 20, 0.360 V
   * - ``rj_ps`` (limit 5, target 3)
     - 2.00 ps
     - 2.19 ps
     - 1.70 ps
   * - ``rj_line_ps`` (budget 2.5)
     - 1.51 ps
     - 1.68 ps
     - 1.21 ps
   * - ``rj_bias_ps``, bias and pump (budget 1.5)
     - 0.92 ps
     - 0.73 ps
     - 0.92 ps
   * - ``rj_pump_ps``
     - 0.33 ps
     - 0.27 ps
     - 0.35 ps
   * - ``rj_comb_ps`` (budget 1.0)
     - 0.93 ps
     - 1.19 ps
     - 0.78 ps
   * - worse wave, loop gain K
     - falling, 0.150
     - falling, 0.070
     - rising, 0.282
   * - ``noise_line_error_ps``
     - +23.7 ps
     - +9.4 ps
     - +23.0 ps
   * - ``kick_linearity_pct``
     - 1.33 %
     - 1.12 %
     - 1.21 %
   * - ``kick_floor_ps``, ``kick_repeat_ps``
     - 0.05, 0.24 ps
     - 0.10, 0.34 ps
     - 0.03, 0.14 ps
   * - ``kick_kv_ratio``
     - 1.12
     - 1.08
     - 1.13

The whole estimate stays within the 3 ps target at every corner, and the line and the bias and
pump stay within their shares. The combiner and buffer exceed their 1.0 ps share at ss_hot. The
falling wave is the worse one at tt and ss_hot, because the loop corrects it only through the
rising wave, and at ff_cold the two waves lie within a few per cent of each other. A stage
inverter's white jitter is 0.41 to 0.55 ps an edge at tt, and flicker adds under 0.02 ps an edge
from 1 to 400 MHz, because only the 200 ps of a starved edge integrates it.

The noise part ran within the model bench on a shared machine:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - tt
     - ss_hot
     - ff_cold
   * - noise part, CPU-minutes (``noise_cpu_min``)
     - 2.84
     - 2.62
     - 4.90
   * - noise part, wall minutes (``noise_wall_min``)
     - 2.13
     - 2.13
     - 3.79
   * - whole model bench, CPU-minutes (``cpu_min``)
     - 5.16
     - 4.90
     - 8.64
   * - whole model bench, wall minutes (``wall_min``)
     - 3.61
     - 3.51
     - 6.27

These runs took three transients of 27 reference cycles of the line deck together (15.5 with
kicks, 6.3 at twice the charge, 5.3 without kicks), at a 4 ps step at tt and ss_hot and 2 ps at
ff_cold. The noise decks take a few seconds. The repeated cycles now follow the first ten in the
kick run, which leaves two transients of 22.8 cycles (17.5 with kicks, 5.3 without). At tt that
took the noise part to 2.01 CPU-minutes (5.27 CPU-seconds a cycle) and moved ``rj_ps`` from
1.9970 to 1.9971 ps and ``kick_linearity_pct`` from 1.33 to 1.35 % (``signoff sim`` at 1204dd3).

Phase noise
-----------

.. image:: plots/phase_noise.png

The plot shows the estimated single-sideband phase noise of the 4 GHz output by source group at
tt, for the worse wave and loop gain, averaged over the five taps' edges. It is generated by
``make noise-plot`` from the same code as ``rj_ps`` (a run that gave the tt figures of the
table) and is committed as made. The line sets the level everywhere. Its noise steps
down by about 3 dB above the loop bandwidth (about 20 MHz at tt), where the falling wave no
longer takes the rising wave's correction. The pump's noise passes the loop below its bandwidth
and the bias noise above it, and the combiner and buffer are flat.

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
  by ``noise_line_error_ps`` (1.9 % at tt), and the bench fails beyond 5 %.
- The output-edge kicks of the fast nodes (tap outputs, combiner, buffer inverters) move
  ``clk_out`` by little more than the run's step noise, which adds to every squared
  sensitivity. The combiner and buffer figure therefore leans high. The buffer's amplifier node
  ``amp`` is slow and sensitive (up to 1.7 ps for 0.02 fC at tt, 2.7 ps at ss_hot) and sets most
  of that figure. Most output-edge shifts are only a few times ``kick_repeat_ps``, so that
  figure is the least certain of the three groups.
- Flicker noise is taken as fully correlated along each edge, and the noise at each kick is
  read from the DC point nearest in voltage on the same edge.
