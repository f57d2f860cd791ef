Random jitter estimate
======================

The random jitter of the output is an estimate from simulated sensitivities and device noise.
ngspice has no periodic noise analysis and its devices are silent in a transient, so no transient
run shows random jitter, and the jitter of a noiseless run is never reported as such.
``model/noise.py`` makes the estimate at the corner's 800 MHz lock point and the model bench
prints it as ``rj_ps``, the specification's random jitter row (1 to 400 MHz, at most 5 ps rms at
every corner). The architecture budgets 3 ps: 2.5 ps for the line, 1.5 ps for the bias and pump
and 1.0 ps for the combiner and buffer, in root sum of squares.

Running it
----------

The estimate is part of the model bench::

    signoff sim signoff/iriedge.toml model --corner tt

The bench first measures the model's parameters and runs its lock sweep. The 800 MHz row of the
sweep gives the band and ``vctrl`` of the lock point, and the model's fit gives the loop gain,
the pump currents and the line's delay gain there. The noise part then runs three transients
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
gives every reference edge. One transient of 15 cycles carries all the kicks:

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - Nodes
     - Kicks
     - Read as
   * - stage ``mid`` and ``out`` (inverter outputs) in stages 1 and 3
     - 20 a node and wave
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

Kicks span each transition from 1.6 to 1.0 times its 10 to 90 % time before and after its
50 % crossing. A starved node still takes a third of its peak shift one transition time before
its crossing, because its input ramps as slowly. The first two kick cycles are run again at twice
the charge. The stage kicks must be linear within 10 % rms (they are within 1.5 % at tt), and the
repeated output-edge kicks give the step noise of one shift (``kick_repeat_ps``). ``t0``, which
no kick reaches, gives the run's own step noise against the repeated cycle (``kick_floor_ps``).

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
