Loop bench
==========

The loop bench runs the whole transistor loop at one corner, from a short start through lock and a
-2 % period step, and compares the real-number model with it on the same step. You run it with
``signoff sim signoff/iriedge.toml loop --corner CORNER``. It searches the band as the logic does,
finds the control voltage at which the line is 5 % short, and runs a power-up with the pump held
off to learn how far ``vctrl`` moves while the supply comes up. The loop deck then starts
``vctrl`` that much lower, so that the line is 5 % short when the pump is enabled. The deck saves
the reference ``ref`` after the bench's driver, the taps t0, t1 and t5, ``clk_out`` (the output
buffer's output, loaded by 20 fF and an INVx4), the buffer's coupled inputs ``gp`` and ``gn`` and
its first-stage outputs ``xp`` and ``xn``, ``vctrl``, the pump's internal nodes, the detector's
outputs and the supply current.

Figures
-------

Every figure in lock is read over the static-error window, the last 16 reference cycles before
the step, from the t0 edge that opens it to the t0 edge that closes it.

The detector's outputs (``inwin``, ``late`` and ``tq1`` to ``tq4``) are read once a cycle, 0.4 of a
period after t0. A read counts only where the output has stayed at one rail, below 30 % or above
70 % of the supply, over the fifth of a period before it. A slow start can leave an output between
the rails in the first cycles (on a line scaled by 3.6 one read 0.412 V at 0.5 ns and stopped the bench), and
such a cycle counts as one in which the logic does not see lock. Once the loop has locked, an
output between the rails fails the bench.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - ``lock_ns``
     - time from the pump's enable to the first of 32 cycles in which t5 lies within 10 ps of t0,
       t1 lies within 10 % of T/5 after t0, ``inwin`` is high and the taps read 0011
   * - ``spe_ps``, ``spe_signed_ps``
     - mean of t5 - t0 over the window, negative when the line is short
   * - ``spe_drift_ps_per_cycle``
     - least-squares slope of t5 - t0 over the window. The bench fails at 0.05 ps a cycle.
   * - ``spe_settled_cycles``, ``spe_spare_cycles``
     - cycles from lock to the first window that drifts less than the limit, and from the end of
       that window to the end of the static-error window
   * - ``power_mw``
     - mean supply power over the window
   * - ``period_spread_ps``, ``period1_ps`` to ``period5_ps``
     - mean of each of the five output periods that follow a t0 edge, and their spread
   * - ``duty_pct``, ``duty_spread_pct``
     - mean high share of ``clk_out`` over its whole cycles in the window, and the largest
       minus the smallest of those cycles
   * - ``ref_duty_pct``
     - mean high share of ``ref`` (the line's input, after the bench's driver) over its whole
       cycles in the window
   * - ``buffer_duty_at_ref_pct``, ``buffer_duty_at_half_pct``
     - duty of ``clk_out`` from the combiner and output buffer alone, behind tap buffers fed with
       ideal edges at ``ref_duty_pct`` and at 50 %
   * - ``duty_ref_part_pct``, ``duty_own_pct``
     - the reference's part of ``duty_pct`` (the difference of the two buffer runs), and
       ``duty_pct`` less that part
   * - ``duty_ref_part_linear_pct``
     - five times the distance of ``ref_duty_pct`` from 50 %, the part that a circuit passing a
       duty error unchanged would show, for comparison only
   * - ``duty_deck_cpu_s``
     - CPU of one buffer run
   * - ``inwin_share``
     - share of cycles from lock to the step with ``inwin`` high
   * - ``start_error_pct``, ``k_short``
     - error of the first cycles with the pump on, and the fraction of the error removed a cycle
   * - ``step_error_ps``, ``k_long``, ``step_settle_ns``
     - first error after the step, the fraction removed a cycle, and the time from 90 % to 10 %
   * - ``bw_mhz``
     - bandwidth of the sampled first-order loop at the larger of the two gains
   * - ``model_step_settle_ns``, ``model_error_pct``
     - the model's settling on the same step, with parameters from this corner's block runs, and
       its distance from the transistors'

The loop runs on the line scaled by six (``signoff sim signoff/iriedge.toml loop --corner
CORNER``, schematic) gave the figures below: tt on 26878db, ss_hot on 3fccbeb (band 0 at code 6)
and ff_cold on 26878db. The ff_cold run stopped because the step's error had not fallen to 10 %
within its 10 cycles after the step. Its figures up to the step were read from its record with
the bench's own analysis, and its long-side gain, settling and bandwidth were fitted over the
cycles that it holds (down to 11.7 %), so they are estimates. Its model settling (10.30 ns)
comes from the bench's model part run alone on the same copy, against the estimated 9.27 ns. The bench now runs 13 cycles after
the step at ff_cold, and that run has not been made.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``lock_ns``
     - 10.92
     - 14.19
     - 12.91
   * - ``spe_ps``
     - 0.406
     - 1.403
     - 0.704
   * - ``spe_drift_ps_per_cycle``
     - 0.0001
     - 0.0003
     - 0.0000
   * - ``spe_settled_cycles``, ``spe_spare_cycles``
     - 6, 14
     - 13, 12
     - 5, 15
   * - ``power_mw``
     - 6.483
     - 5.177
     - 8.815
   * - ``period_spread_ps``
     - 4.214
     - 3.646
     - 3.360
   * - ``duty_pct``, ``duty_spread_pct``
     - 51.05, 1.30
     - 45.73, 1.94
     - 54.65, 3.71
   * - ``ref_duty_pct``
     - 50.28
     - 49.44
     - 50.74
   * - ``duty_ref_part_pct``, ``duty_own_pct``
     - 0.77, 50.28
     - -1.40, 47.14
     - not measured
   * - ``inwin_share``
     - 1
     - 1
     - 1
   * - ``start_error_pct``
     - -4.791
     - -5.023
     - -4.193
   * - ``band``, ``pump_code``
     - 2, 6
     - 0, 6
     - 5, 2
   * - ``k_short``, ``k_long``
     - 0.2452, 0.2638
     - 0.1549, 0.1668
     - 0.2066, about 0.244
   * - ``step_settle_ns``
     - 8.625
     - 14.66
     - about 9.27
   * - ``bw_mhz``
     - 39.30
     - 23.30
     - about 35.8
   * - ``model_error_pct``
     - 15.15
     - 15.86
     - about 11.1
   * - ``loop_cycles``
     - 70
     - 90
     - 66
   * - ``cpu_min``
     - 19.5
     - 19.1
     - not printed

The ss_hot run of 26878db (band 0 at code 5) gave K 0.1389 and 0.1469 (20.27 MHz), ``lock_ns``
16.69, ``spe_ps`` 1.587, ``period_spread_ps`` 4.047, ``power_mw`` 5.173 and ``model_error_pct``
12.77 in 21.4 CPU-minutes. A copy of 3fccbeb with band 0 at code 7 gave K 0.1706 and 0.1860
(26.29 MHz), ``lock_ns`` 12.94, ``spe_ps`` 1.267, ``period_spread_ps`` 3.349 and
``model_error_pct`` 18.21 in 19.5 CPU-minutes. The line and its bias scaled for matching take
about 3.4 times the power of the line at c2205be (1.91 mW at tt).

Duty cycle
----------

``clk_out`` carries both edges of the combiner to the link, while the loop holds only the line's
rising edges. The output rises on the taps' rising edges and falls on their falling edges, and the
taps' falling edges follow the reference's, so a reference duty of 50 % + d moves the combiner's
duty by 5 d. The output buffer is AC-coupled and slices at the mean of its input, so it passes
only about half of that to ``clk_out`` (the output buffer guide, Duty cycle). The benches drive
the reference at 51 %, the specification's worst. A duty-cycle trim loop of later work corrects
the reference's part.

The bench reads the duty cycle of ``ref`` over the same window. It then runs the combiner and the
output buffer at the same corner and reference frequency, behind tap buffers fed with ideal edges,
in the deck of the output buffer bench. One run has the taps at the measured reference duty and
one at 50 %, each for 14 reference periods, of which the last 4 are read. The difference of the
two ``clk_out`` duty cycles is the reference's part, and the loop's duty less that part is the
circuit's own share (``duty_own_pct``). Five times the reference's error is printed beside it
as ``duty_ref_part_linear_pct``. It overstates the part on this buffer by about a factor of two.

A cycle of ``clk_out`` or of ``ref`` runs from one rising crossing of vdd/2 to the next, and its
high time ends at the one falling crossing between them. A crossing counts only once the signal
has been 10 % of vdd beyond the threshold on the other side. A cycle with no falling crossing or
with two of them fails the bench, as does a window with fewer than two rising edges. The window
holds 79 whole output cycles and 15 reference cycles. The spread is a fixed pattern of the five
output cycles of a reference period, because each is made by a different pair of tap edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``duty_pct``
     - ``ref_duty_pct``
     - ``duty_ref_part_pct``
     - ``duty_own_pct``
     - ``duty_spread_pct``
   * - tt
     - 52.74
     - 51.00
     - 2.66
     - 50.09
     - 1.51

The figures come from the loop run of 8f46c4e at tt (``signoff sim signoff/iriedge.toml loop
--corner tt``, schematic, 18.8 CPU-minutes, of which the two buffer runs took 0.8). The buffer
runs gave ``clk_out`` 52.80 % with the taps at 51.00 % and 50.14 % with them at 50 %, and five
times the reference's error would have taken 5.02 %. In both runs the high share of each output
cycle was within 0.01 % of its final value after 9 reference periods, and the coupled inputs
settled at 0.330 and 0.347 V with the taps at 51 %, as in the loop in lock (0.331 and 0.346 V
from 50 to 69 ns).

The loop run of 15028a6 at tt gave the same ``duty_pct``, ``ref_duty_pct`` and spread. In it the
high shares of the five cycles after t0 were 52.83, 53.39, 52.81, 51.88 and 52.81 %, and in the
same window the taps t0, t1 and t5 were high for 50.89, 50.98 and 51.13 % of the period, so the line adds about +0.24 % over its five stages.
``clk_out`` swings from -8 to 708 mV and rises in 15.0 ps and falls in 12.2 ps (20 to 80 %).
The mean of each of the buffer's coupled inputs over 2 ns lies within 7 mV of its value in lock
from 4 ns on and within 1 mV from 10 ns, before the pump's enable at 12 ns. In lock ``gp`` sits at 0.331 V and ``gn`` at 0.346 V, because each
side's feedback sets the mean of its first inverter's output, and the two sides see complementary
duty cycles.

On the former buffer (a complementary amplifier tuned to one input common mode) the runs of
c2205be gave ``duty_pct`` 52.68 % at tt, 50.14 % at ss_hot and 56.16 % at ff_cold, circuit shares
of about -2.3, -4.8 and +1.1 % by five times the reference's error. ss_hot and ff_cold have not
been run on the AC-coupled buffer. With the part measured as above, their own shares can be
expected near the output buffer bench's figures with taps at 50 % (49.16 % at ss_hot and 50.73 %
at ff_cold).

The specification sets no limit on the output's duty cycle, so the bench prints it and judges
nothing.

Reading the waves
-----------------

The deck's waves are in ``loop.txt`` of the run folder. In lock at every corner, the taps read 0011
and ``inwin`` is high on every cycle, ``late`` follows the sign of the static error, and ``up``
and ``dn`` fire once a cycle with widths that differ by about one picosecond. ``clk_out`` swings
from rail to rail and carries five rising and five falling edges every reference cycle. After the
step the error of about 25 ps lies beyond the window, so ``inwin`` drops for the few cycles that
the loop needs to bring it back inside.

.. list-table::
   :header-rows: 1

   * - In lock
     - tt
     - ss_hot
     - ff_cold
   * - ``up`` and ``dn`` width (ps)
     - 52.2 and 51.2
     - 70.8 and 68.0
     - 38.8 and 37.9
   * - t0 to the rise of ``up`` (ps)
     - 57.0
     - 75.1
     - 44.2
   * - ``vctrl`` ripple, peak to peak (mV)
     - 0.39
     - 0.34
     - 0.54
   * - ``clk_out`` 20 to 80 % rise and fall (ps)
     - 28.7 and 23.0
     - 43.5 and 32.0
     - 19.7 and 16.9
   * - ``clk_out`` low and high (V)
     - -0.004 and 0.704
     - -0.002 and 0.664
     - -0.007 and 0.742
   * - cycles with ``inwin`` low after the step
     - 6
     - 9
     - 4

``up`` is wider than ``dn`` by 1.0 ps at tt and ff_cold and by 2.8 ps at ss_hot, while the
static error holds t5 0.5, 2.0 and 0.5 ps late. During acquisition the taps read 0011 from the
third cycle on, ``late`` is low, and ``dn`` is 50 to 64 ps wider than ``up`` until the error
comes within the window. ``late`` turns high on the cycle on which the error crosses zero. No
output edge is lost at any corner. While the line's length changes, the fifth rising edge of
``clk_out`` after t0 slides across the next t0 edge, so that one reference cycle counts four
rising edges and a neighbour six. That is the line moving, not a dropped pulse.

Cycle counts
------------

The pump is enabled once the dump follower has settled from the power-up, after 12 ns at tt,
20 ns at ss_hot and 10 ns at ff_cold. The step comes after the 32 lock cycles and once the
error has stopped drifting, and the run ends two cycles after the step's error has fallen
under 10 % of its first value. The counts are fixed. They leave two cycles beyond the 32 lock
cycles of the CI run of 183cab3 at tt and ff_cold, and eight at ss_hot, where the static error
sets the step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cycles before the step
     - Cycles after the step
     - Lock at cycle
     - 10 % point, cycles after the step
   * - tt
     - 56
     - 14
     - 21
     - 10
   * - ss_hot
     - 70
     - 20
     - 29
     - 16
   * - ff_cold
     - 56
     - 13
     - 15
     - 6

At ff_cold the step moved to cycle 56 once band 5 took pump code 2, and on the line scaled by six
the error after the step was still 11.7 % of its first value 10 cycles after the step, so 13
cycles follow it there.

At ss_hot the static error creeps on after the drift check is met. With the step at cycle 65 the
window would read 1.96 ps against 2.03 ps, and at cycle 70 it reads within 0.003 ps of the
103-cycle run. A higher pump current at ss_hot shortens both the lock and the settling, so the
counts stay valid. Watch ``spe_spare_cycles``, which must stay above zero.
