Line matching
=============

Every threshold that a slow starved edge crosses turns its own offset into delay, as the offset
over the slew at the crossing. The line is therefore sized so that every such crossing has the
area that the budget below asks for: the stage switches, the starving stacks, the tap input
inverter and the combiner pairs. The larger gates load every stage node with about 20 to 30 fF
more, which the starve current pays for. The fixed bank capacitance is given back.

First sizing
------------

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - First sizing
   * - stage switches
     - 4 fins
     - 128 fins
   * - starving stacks
     - 2 x 16 fins
     - 4 x 64 fins
   * - bank
     - 7.5 fF fixed, cunit 0.6 fF
     - no fixed capacitance, cunit 1.8 fF
   * - tap input inverter
     - 2 fins
     - 64 fins
   * - combiner pairs and tails
     - 8 and 16 fins
     - 48 and 32 fins
   * - bias diodes
     - 2 x 16 fins, 1:1 with a stack
     - 4 x 192 fins, 3:1 with a stack

Figures of the first sizing at ss_hot from ``python3 benches/matching.py`` (band 0, 0.3415 V):
stage sigma 1.45 % rising and 1.49 % falling, tap buffer 1.79 and 1.55 ps, pair skew 0.73 ps, loop
gain 0.19, bias-line pole 858 MHz on ``vbn``. The line bench gave 0.69, 6.15 GHz and 93.7 % at
ss_hot, 0.88, 7.59 GHz and 95.8 % at tt, and 1.18, 9.07 GHz and 97.3 % at ff_cold.
