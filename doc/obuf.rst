Output buffer
=============

The output buffer (``dll_obuf``) turns the combiner's differential output into the rail-to-rail
``clk_out``. The combiner's loads swing each side by 100 mV about a common mode near 0.45 V, which
moves with the corner and with the combiner's tail currents. Each side is therefore coupled
through a capacitor into an inverter whose feedback resistor holds its input at its own trip
point, so the buffer needs no bias and follows no common mode. Two more inverters a side and an
output stage bring the edges to the rail, and a weak cross-coupled pair between the two sides
makes them switch together, near the zero crossing of ``outp - outn``. ``clk_out`` follows
``outp``.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Devices
     - Size
     - Purpose
   * - ``Ccp``, ``Ccn``
     - 20 fF
     - coupling, 97 % of the swing reaches the first inverter's input at ss_hot
   * - ``Rfp``, ``Rfn``
     - 200 kOhm
     - hold each first inverter at its trip point, 4 ns with the coupling capacitor
   * - first inverters
     - 4 fins a side
     - equal P and N fins trip near mid-supply; ``xp`` swings 0.04 to 0.60 V at ss_hot
   * - second inverters
     - 4 fins a side
     - the first inverters' ratio, so they trip at the first stage's bias
   * - cross-coupled pair
     - 1 fin a side
     - a quarter of the second inverters, so it pulls the sides together without latching
   * - third inverters
     - 8 fins a side
     - fan-out of three into the output stage
   * - output stage and dummy
     - 24 fins a side, dummy loaded by 20 fF
     - drive 20 fF and an INVx4; the dummy gives the other side alike loads

All resistors and capacitors are ideal and follow ``rspread`` and ``cspread``.

Duty cycle
----------

The feedback resistor carries no mean current, so the mean of the first inverter's output equals
its input's bias, which is its own trip point. Once that output swings most of the supply, its
duty cycle is held near the trip point over the supply, whatever the input's common mode or its
own threshold offset. The later inverters have the same P to N ratio and trip at the same
voltage, so they add only the difference of their rising and falling delays. The output stage
carries most of that difference, because it drives the largest load, which is why it has 24 fins.

The duty cycle that reaches ``clk_out`` in the loop also holds part of the reference's own duty
error, because every output edge follows a tap edge of the same sense (the loop guide, Duty
cycle). The buffer's own share is what this bench measures, with tap edges at exactly 50 %. The
loop bench runs this bench's deck at the reference's measured duty and at 50 % to find the
reference's part.

Output buffer bench
-------------------

You run the bench with ``make obuf CORNER=tt FREF_MHZ=800`` (any corner, 640 or 800 MHz). Six
ideal sources with 60 ps edges and exactly 50 % duty drive six ``dll_tap`` buffers at T/5 apart,
t5 a whole period after t0, into ``dll_comb``. The buffer has a supply of its own, and
``clk_out`` carries 20 fF and an INVx4. The deck runs 14 reference periods and the figures are
read over the last four.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - ``duty_pct``, ``duty_spread_pct``
     - mean high share of ``clk_out`` over its whole cycles, and the largest minus the smallest
   * - ``input_duty_pct``
     - the same for ``outp - outn`` at zero, which carries the taps' and the combiner's part
   * - ``buffer_mw``
     - power of the buffer and of its load
   * - ``gp_low_v``, ``gp_high_v``, ``xp_low_v``, ``xp_high_v``, ``clk_out_low_v``,
       ``clk_out_high_v``
     - swing of the coupled input, of the first inverter's output and of ``clk_out``

Results
-------

The runs of c304f05 (``make obuf CORNER=CORNER FREF_MHZ=F TAP_DUTY=D``, schematic, about one
CPU-minute each) gave the figures below. The reference frequency sets the output at 4.0 GHz
(800 MHz) and 3.2 GHz (640 MHz).

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference, taps' duty
     - ``duty_pct``
     - ``duty_spread_pct``
     - ``input_duty_pct``
     - ``buffer_mw``
   * - tt
     - 800 MHz, 50 %
     - 50.14
     - 0.35
     - 50.95
     - 0.129
   * - ss_hot
     - 800 MHz, 50 %
     - 49.16
     - 0.39
     - 50.41
     - 0.120
   * - ff_cold
     - 800 MHz, 50 %
     - 50.73
     - 0.27
     - 51.30
     - 0.144
   * - tt
     - 640 MHz, 50 %
     - 50.17
     - 0.28
     - 50.75
     - 0.106
   * - ss_hot
     - 640 MHz, 50 %
     - 49.35
     - 0.29
     - 50.31
     - 0.099
   * - ff_cold
     - 640 MHz, 50 %
     - 50.66
     - 0.21
     - 51.03
     - 0.119
   * - tt
     - 800 MHz, 51 %
     - 52.80
     - 0.25
     - 55.96
     - 0.130
   * - ss_hot
     - 800 MHz, 51 %
     - 51.64
     - 0.30
     - 55.41
     - 0.121
   * - ff_cold
     - 800 MHz, 51 %
     - 53.81
     - 0.19
     - 56.31
     - 0.145

With taps at 50 % the own duty cycle of the combiner and buffer lies within 50 +- 1 % at every
corner and at both frequencies. At 800 MHz the first inverter's output swings 0.04 to 0.60 V at
ss_hot and 0.01 to 0.70 V at ff_cold, and ``clk_out`` reaches both rails at every corner. The
buffer's power includes ``clk_out``'s load and the dummy's 20 fF.

A duty error at the input reaches ``clk_out`` only in part: the 5 % that taps at 51 % add to the
combiner's output moves ``clk_out`` by 2.66 % at tt, 2.48 % at ss_hot and 3.08 % at ff_cold. The
coupling puts each input's mean at the trip point, so the crossings of an input that is high for
longer move towards its middle, and the first inverter's own feedback takes a further part.
Five times the reference's error therefore overstates its part with this buffer, and the loop
bench measures the part with this deck instead (the loop guide, Duty cycle).
