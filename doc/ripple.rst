Supply ripple
=============

The line's stage delay is set by the starve current, which the bias block in ``spice/dll_bias.sp``
makes from ``vctrl``. The starving devices take their gates from the P diode (``vbp``) and the
N diode (``vbn``, mirrored 1:1 from the P side), and the diode current is the V-I converter's
current (``Mvi``, 324 fins over 48.9 Ohm) plus the current of ``Rcomp`` (244 Ohm from ``vbp``
to vss). ``Rcomp`` is the supply compensation. Its current rises with vdd, so the starve current
rises with the supply and works against the stage's own slowing at a higher supply. The same
resistor holds a current floor at the bottom of the control window, where the V-I converter is
nearly off. Each bias line carries 2.4 pF (``Cbp`` to vdd and ``Cbn`` to vss) against the
switching kicks. The line and its bias are scaled by six for matching, and the diodes, ``Mvi`` and
``Rcomp`` carry 4.5 times a stage's current, so ``Rcomp`` keeps its share of the diode current.

The ripple bench in ``benches/ripple.py`` measures how far this holds the output clock still
when 10 mV of 50 MHz ripple lands on the supply, at ss_hot and with a 640 MHz reference
(3.2 GHz out). It also measures the line's supply sensitivity with the loop open. The
architecture budgets that sensitivity at most 0.27 in size at both ends of the control window
and at the 640 MHz lock point at ss_hot, and the datasheet gives it at every corner.

Supply and source
-----------------

The block's supply pins (``vdd_ip``) are fed from a sine source through 0.5 Ohm, with no
decoupling capacitor in the block or beside it. The whole ripple therefore reaches the block,
which is the worst case for this row. Any decoupling that a floorplan adds would lower the
ripple at 50 MHz only with several nF, so none is assumed. The reference drivers, the static
inputs and the pump enable stay on a clean bench supply, because the ripple comes from the logic
beside the block and is not meant to reach the reference source. The output load (20 fF and an
INVx4) sits on ``vdd_ip``.

.. code-block:: text

   vsupply: {vdd} + 10 mV sin(2 pi 50 MHz (t - onset))
       |
      0.5 Ohm
       |
     vdd_ip ---- dll_top (line, PD, pump, bias, combiner, buffer) ---- clk_out -- 20 fF, INVx4
                   ^ ref                                                  (INVx4 on vdd_ip)
   clean vdd --- INVx2 -- INVx4 -- ref       static inputs through 1 kOhm from clean vdd

Closed-loop run
---------------

The bench searches the band at the preset voltage as the control logic does, then sets
``vctrl`` from line runs so that the line spans exactly one reference period. The loop is
therefore started in lock and needs no acquisition.

A gain run comes first. It starts the line 2 % short, with the pump held off until the loop
bench's enable time (20 ns at ss_hot, when the dump follower has settled), and runs 12 cycles
past the enable. It gives two figures. ``power_up_shift_mv`` is how far ``vctrl`` moves while
the supply comes up, and the loop run starts ``vctrl`` that far below the lock voltage (the loop
bench does the same). ``loop_k`` is the share of the error that the loop removes each cycle. It
is fitted to the steps between successive errors, which fall by 1 - K a cycle whatever the error
settles to, so no final value is needed. The cycle in flight at the enable gets only part of its
correction and is left out. The time constant is ``tau_cycles`` = -1 / ln(1 - K) reference
cycles. Because the power-up shift adds to the 2 % start, the gain run starts about 8 % short at
ss_hot, and K at that size is lower than near lock, so the hold errs on the long side.

The loop run holds the loop for four time constants after the enable and then 16 cycles more
(``hold_cycles``), so the error has settled from the enable before the drift is read. The ripple
then starts on a reference edge. The last 16 held cycles must show lock (phase error within 10 ps and t1 within 10 % of T/5), and the bench fails if their
error drifts by more than 0.5 ps. ``hold_drift_ps`` is the least-squares slope over those 16
cycles times 15, signed, so a steady error gives zero. It also fails if the dump node is more
than 5 mV from ``vctrl`` at the enable. The record starts three time constants after the onset,
when the loop has settled from it, and covers exactly two ripple periods (40 ns, about 26
reference cycles and 128 output periods).

``period_pp_ps`` is the largest minus the smallest of the output clock's periods over the
record. The bench fails if an output period lies more than half a nominal period from T/5,
because then an edge was lost or added. It also prints, for reading the run, the lock figures
before the ripple, the phase error and line delay swing under ripple, the share of cycles in
which ``inwin`` reads high, the fitted 50 MHz amplitude on ``vdd_ip``, ``vbp`` and ``vbn``, and
the swing of ``vctrl``. A table of every cycle under ripple (``cycles.csv``) is left in the run
folder.

Open-loop sensitivity
---------------------

The line with its bias block, its combiner and the detector's receivers runs on the same
rippled supply. ``vctrl`` is held by a source to vss, as the loop capacitor holds it, on the band
that the closed-loop run searched, at both ends of the control window (0.15 V and vdd - 0.15 V).
The line delay D = t5 - t0 of each reference edge is taken at the time of the edge's middle, and
the bench fits a 50 MHz sine to D and to ``vdd_ip`` over two ripple periods. The sensitivity is

   s = (delta D / D) / (delta vdd / vdd)

from the ratio of the two fitted amplitudes. Its sign is that of the in-phase part, so a line
that speeds up as the supply rises gives a negative s. The phase of the ratio is printed beside
it, and a phase far from 0 or 180 degrees means that much of the response is in quadrature with
the supply.

The sensitivity target (``make ripple-supply``) measures s at tt, ss_hot and ff_cold, at both
window ends on the band of each corner's 640 MHz search, and at the 640 MHz lock point at
ss_hot. Each point is run twice over one ripple period, which the sine fit needs and no more.

- The bias as drawn, with a zero-volt source above each diode stack that reads the diode
  currents. This is the line as the loop sees it, and it prints the diode current's own
  sensitivity (the same ratio for the current, ``current_s``).
- The same point with both diode currents held at their mean from the first run by bench
  current sources, which take the place of the V-I converter, ``Rcomp`` and the mirror into the
  N diode. The diodes still follow the supply by their own gate voltage, but the starve current
  does not move. This is the stage's own sensitivity, and the difference between the two is what
  the bias adds.

Running the bench
-----------------

Run the row's corner with ``make ripple`` (``signoff sim signoff/iriedge.toml ripple --corner
ss_hot``), the same bench at tt with ``make ripple-tt``, which runs at the application's 800 MHz
(4.0 GHz out), and the sensitivity table with ``make ripple-supply``. The comparison run without the supply compensation is ``make ripple-nocomp``. It
drops ``Rcomp`` from a copy of the cell netlist for every deck of the run, and it is not part of
CI. Without ``Rcomp`` no edge passes the line at the bottom of the window, so that run searches
the lock and gain-run voltages from the preset voltage up and prints no ``sensitivity_lo``. The
open-loop decks and the gain run go side by side, at most three ngspice processes
(``IRIEDGE_WORKERS`` lowers it). The sensitivity target runs one deck at a time.

Results
-------

Every figure below comes from schematic transistors, on the line and bias scaled by six for
matching. The closed-loop figures at ss_hot (0.665 V, 125 C, 640 MHz) are from ``signoff sim
signoff/iriedge.toml ripple --corner ss_hot`` on 26878db with ``IRIEDGE_WORKERS=1``. Both rows
are met, and the hold passes its drift check.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot, 640 MHz
   * - band and lock voltage (``band``, ``lock_v``)
     - 3, 0.330 V
   * - ``loop_k``, ``tau_cycles``, ``hold_cycles``
     - 0.139, 6.7 cycles, 43 cycles
   * - ``power_up_shift_mv``, ``dump_gap_mv``
     - +18.5 mV, 2.6 mV
   * - ``hold_drift_ps`` (limit 0.5 ps)
     - +0.015 ps
   * - ``held_phase_error_ps``, ``held_period_pp_ps``
     - +2.50 ps, 5.06 ps
   * - ``held_inwin_share``, ``held_tq_share``
     - 1, 1
   * - ``period_pp_ps`` (row ``ripple_jitter``, at most 15 ps)
     - 8.27 ps
   * - ``ripple_inwin_share`` (row ``ripple_lock``, at least 0.75)
     - 1
   * - ``ripple_phase_error_pp_ps``, ``ripple_line_delay_pp_ps``
     - 5.88 ps, 6.72 ps
   * - ``ripple_vctrl_v``, ``ripple_vctrl_pp_mv``
     - 0.328 V, 0.90 mV
   * - ``vdd_ip_amplitude_mv``, ``vbp_amplitude_mv``, ``vbn_amplitude_mv``
     - 9.90 mV, 8.02 mV, 1.53 mV
   * - ``sensitivity_lo`` (0.15 V), ``sensitivity_hi`` (0.515 V), open loop
     - -0.072 at +146 degrees, -0.101 at +155 degrees
   * - ``power_mw``
     - 5.09 mW
   * - ``cpu_min``, ``wall_min`` (one worker)
     - 29.3, 29.4

The gain run starts 120.8 ps short, and its error falls to 19.1 ps over the 12 cycles. The
pump's enable is at 20 ns, the ripple starts at 87.6 ns and the record at 118.9 ns. Read cycle
by cycle, the run looks as follows.

- After the enable the held error climbs from -2.2 ps to +2.4 ps over about 22 cycles, with steps
  that shrink by 0.8 to 0.9 a cycle while the dump node follows ``vctrl`` down by 1.5 mV. From
  63 ns to the onset it stays at +2.49 to +2.50 ps, and over the last 16 held cycles it moves by
  under 0.01 ps. ``vctrl`` sits at 327.7 mV and the dump node 3.1 mV below it.
- ``inwin`` is high and ``tq`` reads 0011 in every cycle from the enable to the end of the run.
  The centre sampler's ``late`` goes high once the error passes about -1 ps, three cycles after
  the enable, and stays high under the ripple, where the error falls to -1.0 ps at the least.
- ``vdd_ip`` swings from 650.3 to 671.7 mV about its mean of 661.2 mV, a fitted 9.90 mV. ``vbp``
  follows 8.02 mV of it in phase, and ``vbn`` 1.53 mV.
- Under the ripple the phase error is a clean sine of 2.94 ps amplitude about a mean of +2.05 ps,
  in phase with the supply to within 3 degrees. The line is slower at the top of the supply,
  as the open-loop s of +0.18 at the lock point says. The first ripple period after the onset
  already swings between -1.0 and +5.0 ps, as the recorded ones do.
- ``vctrl`` moves 0.90 mV peak to peak (0.27 mV fitted), about 30 degrees behind the error, as
  the pump integrates it. The loop follows little of the 50 MHz error.
- Of the five output periods in each reference cycle, the first (from t0) carries the line's
  error and runs from 307.2 to 312.7 ps. The second runs from 313.0 to 315.5 ps and the other
  three within 310.5 to 314.9 ps. ``period_pp_ps`` is the first period at the peak of the error
  (307.2 ps) against the second at its longest (315.5 ps). Before the ripple the periods already
  lie within 309.7 to 314.7 ps, so the ripple adds about 3 ps to the static spread.

The ripple bench at tt (``make ripple-tt``) has not been run on the scaled line. On the former
line (bench of 1eb8343) it failed its drift check, as the failure notes record, and the hold now
adds 16 cycles after the four time constants. The comparison run without ``Rcomp`` (``make
ripple-nocomp``) has not been run on the scaled line either, so its figures below are from the
bias before the matching resize. The held-current column of the next table gives the line's
sensitivity without any compensation.

Supply sensitivity at every corner
----------------------------------

The table is from ``make ripple-supply`` (``python3 benches/ripple.py sensitivity``) on 26878db,
each point over 1.25 ripple periods at 640 MHz on the band of that corner's 640 MHz search.
"Held" is the stage with both diode currents held at the drawn bias's mean, "drawn" the line with
the bias as drawn. The phase is that of the delay's response against the supply.
``current_s`` is the drawn P diode current's own sensitivity, signed by its in-phase part.

.. list-table::
   :header-rows: 1

   * - Corner, band
     - Point, ``vctrl``
     - Line delay
     - Diode current, ``current_s``
     - s held
     - s drawn
   * - tt, band 6
     - window bottom, 0.150 V
     - 2351 ps
     - 1460 uA, +1.64
     - +1.39 at +2 degrees
     - -0.117 at +180 degrees
   * -
     - window top, 0.550 V
     - 892 ps
     - 3883 uA, +1.20
     - +1.15 at -2 degrees
     - -0.094 at +165 degrees
   * - ss_hot, band 3
     - window bottom, 0.150 V
     - 2280 ps
     - 1231 uA, +1.48
     - +1.38 at -1 degrees
     - -0.071 at +146 degrees
   * -
     - 640 MHz lock, 0.330 V
     - 1555 ps
     - 1797 uA, +1.09
     - +1.34 at -2 degrees
     - +0.184 at +16 degrees
   * -
     - window top, 0.515 V
     - 975 ps
     - 2888 uA, +1.14
     - +1.14 at -2 degrees
     - -0.098 at +154 degrees
   * - ff_cold, band 11
     - window bottom, 0.150 V
     - 2369 ps
     - 1882 uA, +1.72
     - +1.35 at +5 degrees
     - -0.086 at -153 degrees
   * -
     - window top, 0.585 V
     - 831 ps
     - 5458 uA, +1.24
     - +1.10 at -1 degrees
     - -0.110 at +176 degrees

Every s of the bias as drawn is within the architecture's 0.27 in size, at both window ends of
every corner and at the 640 MHz lock point at ss_hot, so ``Rcomp`` is kept at 244 Ohm. The
largest is +0.184 at the lock point. The ss_hot ends agree with the closed-loop bench's
two-period figures (-0.072 and -0.101). The diode currents are nine times those of the line
before scaling, and every s lies within 0.09 of its figure there (``make ripple-supply`` on
1eb8343). The bottom of the window at ss_hot moved most, from -0.161 to -0.071, and the lock
point moved from +0.196 to +0.184.

The stage alone is far outside the budget. With its currents held it slows by 1.10 to 1.39 % for
1 % of supply at every point, in phase with the supply, because a starved stage's delay is a
charge over a fixed current and the charge grows with the swing. The drawn bias cancels most of
that, because its diode current rises 1.09 to 1.72 % for 1 % of supply (``Rcomp`` at the bottom
of the window, the V-I converter with its drain on ``vbp`` at the top).

What is left has two parts. The in-phase part is the error of the cancellation. It is -0.06 to
-0.12 at the window ends, where the bias over-compensates, and +0.18 at the lock point at ss_hot,
where the current rises 1.09 % for 1 % of supply against a held s of 1.34. The quadrature part
is the compensating current arriving late. It is at most +0.05 at ss_hot, +0.02 at tt and
-0.04 to +0.01 at ff_cold. Against a compensating term of 1.2 to 1.4 at ss_hot that is a lag of
1.6 to 2.5 degrees at 50 MHz, the lag of a pole at 1.1 to 1.8 GHz, which the diodes at 4.5 times
a stage's current give.

Note that the figure is therefore a small difference of two large terms. At the lock point at
ss_hot, a fall of about 8 % in the current's supply slope there (from 1.09 to about 1.01 % for
1 %) would take it to 0.27.

Before the matching resize
--------------------------

The figures of this section and the next three were run on the bias block before the matching
resize (``Mvi`` of 8 fins over 2 kOhm, ``Rcomp`` of 10 kOhm, no bias-line capacitors) with the
bench's former hold of 12 cycles and a record from a quarter ripple period after the onset. They
come from schematic transistors at ss_hot (0.665 V, 125 C). The first column is that
``dll_bias`` (``make ripple``), the second the same bench without ``Rcomp`` (``make
ripple-nocomp``).

.. list-table::
   :header-rows: 1

   * - Figure
     - With Rcomp
     - Without Rcomp
   * - band and lock voltage at 640 MHz (``band``, ``lock_v``)
     - 3, 0.304 V
     - 0, 0.387 V
   * - ``period_pp_ps``
     - 43.8 ps
     - 13.9 ps
   * - ``held_period_pp_ps`` (before the ripple)
     - 2.2 ps
     - 6.3 ps
   * - ``held_phase_error_ps``
     - -0.7 ps
     - +4.0 ps
   * - ``held_inwin_share``
     - 1
     - 1
   * - ``ripple_phase_error_pp_ps``
     - 52.9 ps
     - 13.3 ps
   * - ``ripple_inwin_share``
     - 0.23
     - 0.92
   * - ``held_vctrl_v``, ``ripple_vctrl_pp_mv``
     - 0.302 V, 5.1 mV
     - 0.385 V, 1.3 mV
   * - ``vdd_ip_amplitude_mv``
     - 9.98 mV
     - 9.99 mV
   * - ``vbp_amplitude_mv``, ``vbn_amplitude_mv``
     - 7.8 mV, 1.9 mV
     - 9.8 mV, 0.4 mV
   * - ``sensitivity_lo`` (0.15 V, open loop)
     - -1.06
     - no edge through the line
   * - ``sensitivity_hi`` (0.515 V, open loop)
     - -1.27
     - -0.99

With ``Rcomp`` the specification's 15 ps is missed by about three times. Before the ripple the
loop holds lock with a phase error of -0.7 ps, ``inwin`` high in every cycle and the output
periods within 2.2 ps. Under the ripple the line delay swings 53 ps peak to peak, in phase with
the supply and of opposite sign, and ``inwin`` is low in 20 of 26 cycles. The control logic counts
8 misses in 16 as loss of lock, so this ripple would raise ``lol`` at ss_hot. ``vctrl`` moves only
5 mV, because the loop removes a small part of the error each cycle at ss_hot and follows almost
nothing at 50 MHz. The largest period error falls on the output period that closes each
reference cycle, which carries the whole line's error.

The open-loop sensitivity at 50 MHz is the same as with vdd held 1 % either side of its value
(-1.08 at the bottom and -1.26 at the top of the window on band 3, from line decks). The bias
lines' pole therefore filters nothing at 50 MHz. ``vbp`` follows 78 % of the ripple, about as much
as it follows a slow change of vdd (70 to 77 % in DC sweeps of the bias block), because the
diode's current rises with the supply.

Without ``Rcomp`` the loop meets 15 ps, but it is not a usable design. The 640 MHz lock moves from
band 3 at 0.30 V to band 0 at 0.39 V, band 0 reaches only 4.31 GHz at the top of the window
(against 4.70 GHz with ``Rcomp`` in the line bench), and no edge passes the line at the bottom of
the window. At 0.39 V the V-I device is saturated, ``vbp`` follows 98 % of the ripple and the
line's sensitivity is about -0.21. Note that in this run the dump node was still 25.6 mV from
``vctrl`` when the pump was enabled and stayed about 7 mV below it, so the loop was still settling
before the ripple (+4.0 ps).

Supply compensation at ss_hot
-----------------------------

Two effects add up. The diode current rises with vdd. ``Rcomp``'s current rises about 1.6 % for
1 % of vdd (DC sweep of the bias block at 0.15 V), and it carries most of the current below
mid-window. Above about 0.45 V the V-I device's drain (``vbp``, only 0.25 to 0.30 V at ss_hot)
leaves it close to triode, and the starve current rises about 0.8 % for 1 % of vdd even without
``Rcomp``. The stage itself does not slow with the supply at the currents that the window uses.
With both diode currents held by bench current sources in a screening deck (line decks of band 3
at vdd 1 % either side), the line's s falls from +0.54 at 15 uA to -0.79 at 62 uA, because the
4-fin switching devices set more of the delay as the starve current grows. The net s is about -1
everywhere in the window.

Three changes to the compensation were tried. Each was measured with DC line runs at vdd 1 %
either side, with ``vctrl`` held, at the window ends and at the lock point of the 640 MHz band
search (the bench's own search and start, run on the changed bias block).

.. list-table::
   :header-rows: 1

   * - Trial
     - 640 MHz lock
     - s at 0.15 V
     - s at lock
     - s at 0.515 V
   * - former bias, ``Rcomp`` 10 kOhm
     - band 3, 0.304 V
     - -1.08
     - -1.05
     - -1.26
   * - 1. ``Rcomp`` 20 kOhm
     - (band 3, 0.33 V)
     - -0.77
     - -0.73
     - -1.17
   * - 1. ``Rcomp`` 40 kOhm
     - band 0, 0.354 V
     - -0.44
     - -0.48
     - -1.10
   * - 1. ``Rcomp`` 80 kOhm
     - band 0, 0.400 V
     - -0.13
     - -0.50
     - -1.05
   * - 2. V-I as two stacked 16-fin devices, ``Rcomp`` 40 kOhm
     - band 0, 0.355 V
     - -0.43
     - -0.45
     - -1.11
   * - 2. V-I as two stacked 32-fin devices, 2.5 kOhm, ``Rcomp`` 40 kOhm
     - band 0, 0.329 V
     - -0.40
     - -0.45
     - -1.19
   * - 2. V-I of 64 fins, 3 kOhm, ``Rcomp`` 40 kOhm
     - band 3, 0.350 V
     - -0.34
     - -0.74
     - -1.32
   * - 3. floor from a self-biased source (two stacked 64-fin devices from ``vbp``, gates on
       ``vbn``, 2.4 kOhm to vss) in place of ``Rcomp``
     - band 6, 0.313 V
     - -0.42
     - -0.97
     - -1.37
   * - 3. ``Rcomp`` 10 kOhm returned to the V-I's source instead of vss
     - band 0, 0.298 V
     - -0.99
     - -0.81
     - -1.11

Two trials were also run in the closed loop on a driver of the bench's own functions (band
search, start by bisection, power-up run, the same deck and analysis). ``Rcomp`` of 40 kOhm gave
``period_pp_ps`` of 21.2 ps (band 0 at 0.350 V, ``inwin`` high in 62 % of the cycles under ripple),
and the stacked 16-fin V-I with ``Rcomp`` of 40 kOhm gave 19.8 ps (band 0 at 0.351 V, 65 %). In the
second, no 640 MHz clock passes the line at the bottom of the window on band 0. The line delay
swing in both (26.1 and 24.7 ps) is close to the 23 ps that s at the lock point gives.

A larger ``Rcomp`` brings the bottom of the window toward zero, but it slows the middle of the
window, so the 640 MHz lock moves to band 0 and up the window, where the V-I device's own
supply dependence takes over. None of the trials brings s within 0.27 at the lock point or at
the top of the window, and every one moves the band plan.

Converter with its own diode
----------------------------

The fourth attempt takes the V-I device's drain off ``vbp``. The device draws its current from
its own wide PMOS diode, which holds the drain at 0.38 to 0.45 V at ss_hot, so it stays
saturated. A PMOS mirror of the same size copies the current into the N diode,
and a copy of the N starving stack sinks it from the P diode, so ``vbn`` comes first and ``vbp``
follows it. The current floor is a resistor from the converter's diode to vss.

What the line needs from the bias is set by the held-current decks above. The needed supply
sensitivity of the starve current is s0 / k, where s0 is the line's s with both diode currents
held and k is the fall of s for a current that rises 1 % for 1 % of vdd. Its tolerance for an s
of at most 0.27 in size is 0.27 / k. Each corner was run on the band of its 640 MHz lock with the
former ``dll_bias``.

.. list-table::
   :header-rows: 1

   * - Corner, band
     - Diode current
     - s0
     - k
     - Needed current sensitivity
   * - ss_hot, band 3
     - 15, 28, 38, 50, 62 uA
     - +0.54, -0.01, -0.36, -0.64, -0.79
     - 0.87, 0.67, 0.53, 0.40, 0.32
     - +0.62, -0.02, -0.68, -1.60, -2.47
   * - tt, band 13
     - 20, 35, 50, 70, 88 uA
     - +0.51, +0.14, -0.20, -0.62, -0.85
     - 0.89, 0.78, 0.64, 0.45, 0.34
     - +0.58, +0.18, -0.31, -1.38, -2.50
   * - ff_cold, band 30
     - 30, 45, 70, 95, 119 uA
     - +0.48, +0.24, -0.07, -0.43, -0.72
     - 0.90, 0.83, 0.72, 0.55, 0.40
     - +0.53, +0.29, -0.09, -0.78, -1.79

The starve current must therefore rise with the supply at the bottom of the window and fall with
it, steeply, at the top. No single slope holds s within 0.27 at both ends, so the ends of DR-9 are
out of reach for a bias block that feeds this stage. Near the lock point a current that falls
slightly with the supply is enough. The fall comes from ``Rinj``, a resistor from vdd to the
converter's source. It lifts the source by a fixed share of vdd, so the converter's current falls
as the supply rises, more so where the device's transconductance is high. The lift also delays
the converter's turn-on by the same voltage.

Every trial below has the converter's own diode and the floor resistor. Trials 4a to 4d use a
single 32-fin device for the diode and for the mirror, and 4e stacks two of each, which keeps the
mirror's output from following its drain voltage. Each trial was screened with DC line decks at
vdd 1 % either side with ``vctrl`` held, at the window ends and at the 640 MHz lock from the band
search, and at 20 mV either side of the lock where given.

.. list-table::
   :header-rows: 1

   * - Trial (converter fins, ``Rvi``, ``Rinj``, floor)
     - Corner, 640 MHz lock
     - s at 0.15 V
     - s at lock - 20 mV, lock, lock + 20 mV
     - s at the top
   * - 4a. 96, 1.2 kOhm, 5 kOhm, 60 kOhm
     - ss_hot, band 0, 0.327 V
     - -0.41
     - +0.33 at the lock
     - -1.24
   * - 4b. 96, 1.2 kOhm, 6.5 kOhm, 60 kOhm
     - ss_hot, band 3, 0.331 V
     - -0.34
     - +0.04 (0.310 V), -0.16 (0.325 V), -0.27 (0.333 V)
     - -1.29
   * -
     - tt, band 6, 0.350 V
     - -0.83
     - +0.65, +0.46, +0.20
     - -1.29
   * -
     - ff_cold, band 12, 0.367 V
     - -1.13
     - +0.86, +0.75, +0.53
     - -1.23
   * - 4c. 32, 2 kOhm, 6 kOhm, 25 kOhm
     - ss_hot, band 0, 0.382 V
     - -0.86
     - -0.15, -0.14, -0.21
     - -0.86
   * - 4d. 48, 1.5 kOhm, 5 kOhm, 30 kOhm
     - ss_hot, band 0, 0.360 V
     - -0.78
     - +0.07, +0.04, -0.09
     - -1.03
   * -
     - tt, band 0, 0.365 V
     - -1.04
     - -0.21, +0.12, +0.33
     - -0.96
   * -
     - ff_cold, band 2, no lock
     - -1.25
     - -1.23, -1.20, -1.13 (0.286 to 0.326 V)
     - -0.85
   * - 4e. 16, 1.5 kOhm, 10 kOhm, 35 kOhm
     - ss_hot, band 0, 0.363 V
     - -0.59
     - -0.07, -0.17, -0.30
     - -1.05
   * -
     - tt, band 0, 0.351 V
     - -0.79
     - +0.04, +0.12, +0.12
     - -1.07
   * -
     - ff_cold, band 5, 0.365 V
     - -0.93
     - +0.00, +0.18, +0.23
     - -1.01

A strong ``Rinj`` over-compensates where the converter has just turned on, because its
transconductance is then high for its current. Trial 4b does this at tt and ff_cold. Trials 4c and
4d lift the source by 0.15 to 0.17 V, and the converter stays off up to 0.30 to 0.40 V at tt and
ff_cold, so ``vctrl`` has almost no hold on the delay over half the window (for 4d at ff_cold the
start search in band 2 ended 4.9 % long). A floor from a self-biased current source (a beta multiplier of stacked devices
and a mirror into the converter's diode) was also tried in the DC sweep of the bias block. Its
current rose 1.0, 1.3 and 1.8 % for 1 % of vdd at ss_hot, tt and ff_cold, no better than the
resistor, because every device in it works in weak inversion and follows its drain voltage.

Trial 4e was the candidate. It passed the DC screen at the lock of every corner, and the line
bench, the ripple bench and the loop bench were run on it with a loop capacitor of 0.33 pF. The
converter's gain at the lock is about twice the former one, and its lock current is lower, so an
estimate from the line's delay gain and a pump current of a quarter of the diode current gave K
of 0.16, 0.31 and 0.34 at ss_hot, tt and ff_cold on 0.22 pF against 0.085, 0.16 and 0.26 for the
former block. The larger capacitor holds ff_cold under the 64 MHz bandwidth.

.. list-table::
   :header-rows: 1

   * - Run on trial 4e
     - Result
   * - ``line`` at tt, ss_hot, ff_cold
     - fmin 0.66, 0.53, 0.93 GHz, fmax 7.35, 4.69, 11.85 GHz, overlap 97.8, 96.6, 98.5 %
   * - ``ripple`` at ss_hot
     - failed its start check, the dump node 20.7 mV from ``vctrl`` at the pump's enable
   * - the same run read with the start check relaxed
     - ``period_pp_ps`` 11.5 ps, phase error 11.1 ps peak to peak, ``inwin`` high in all 26
       cycles, ``vbp`` 9.6 mV and ``vbn`` 0.2 mV of the 10 mV ripple, ``vctrl`` 0.8 mV
   * - open loop at 50 MHz
     - s +0.83 at -49 degrees at 0.15 V, -1.04 at 0.515 V
   * - bias lines (AC from ``vctrl``, band 0, ss_hot)
     - ``vbn`` pole 2.2 GHz at 0.15 V and 2.8 GHz at 0.363 V, ``vbp`` 1.0 and 1.6 GHz
   * - ``loop`` at ss_hot (transistors)
     - lock 28.1 ns, static error 2.4 ps, period spread 3.2 ps, ``inwin_share`` 1, K 0.087 and
       0.094, ``bw_mhz`` 12.6, band 0
   * - ``loop`` at ss_hot (model)
     - failed, the model did not lock at 800 MHz, so ``model_error_pct`` is missing
   * - ``loop`` at ff_cold
     - stopped after its power-up run, whose 12 mV dump gap fails the loop bench's start check
   * - ``loop`` at tt
     - not run, for lack of time

Every lock at 640 and 800 MHz falls in band 0 at ss_hot and tt, and in band 0 or 5 at ff_cold,
because the current at mid-window is half the former one or less. The band-0 line at ss_hot
still reaches 4.69 GHz.

The pump's current is a quarter of the diode current, about 7 uA at the 640 MHz lock at ss_hot
against 9.5 uA before, and the dump follower takes its bias from the same line. The follower
then settles slowly. The dump node was 20.7 mV below ``vctrl`` at 16 ns and still 4 mV below it
at 80 ns, so the ripple bench refuses the run. The power-up run of the ff_cold loop showed 12 mV
at its 10 ns enable, over the loop bench's 5 mV. With the start check relaxed, the ripple row
reads 11.5 ps, under the specification's 15 ps, and ``vbp`` follows 96 % of the ripple, so the
starve current barely moves. The open-loop figure at 0.15 V is not comparable with the DC screen
(-0.59), because the line delay there is 4.5 ns, about three reference periods, and the pulses of
successive edges overlap inside the line.

Trial 4f is 4e with the pump current raised to half the starve current (8 fins in ``Mpc1`` and
``Mpc2``) and the loop capacitor doubled to 0.66 pF, so that K stays where 4e put it. The bias
lines and the DC screen are those of 4e. In the ripple bench's power-up run at ss_hot the dump
node is 3.9 mV from ``vctrl`` at 16 ns (4.4 mV with the former block).

The ripple bench on 4f meets the row. ``period_pp_ps`` is 8.3 ps against the specification's
15 ps, with the dump node 4.0 mV from ``vctrl`` at the enable, a held phase error of -2.5 ps, the
held periods within 5.9 ps, ``inwin`` high in all 26 cycles under the ripple, a phase error of
10.0 ps peak to peak, ``vbp`` 9.6 mV and ``vbn`` 0.2 mV of the ripple and ``vctrl`` 0.6 mV. The
open-loop figures are those of 4e (+0.84 at 0.15 V, -1.04 at 0.515 V), so DR-9 is still not met
at the window ends. No line or loop bench was run on 4f for lack of time, and the loop model's
failure at ss_hot on 4e is not understood yet.

Neither trial was run through every row, so ``dll_bias`` is unchanged. The sizes of 4e are
recorded here so that the next attempt can start from them.

.. code-block:: text

   Cloop  vctrl vss   0.33 pF
   Mvi    vi vctrl vs          nmos_lvt 16 fins
   Rvi    vs vss      1.5 kOhm
   Rinj   vdd vs      10 kOhm
   Mvd1/2 vi (diode) from vdd  pmos_lvt 32 + 32 fins, stacked
   Mvm1/2 vbn, gate vi         pmos_lvt 32 + 32 fins, stacked
   Rfloor vi vss      35 kOhm
   Mnd1/2 vbn diode, Mns1/2 vbp sink from the vbn gate   nmos_lvt 16 + 16 fins
   Mpd1/2 vbp diode            pmos_lvt 16 + 16 fins
   pump mirror and preset as in dll_bias

CPU
---

.. list-table::
   :header-rows: 1

   * - Run
     - CPU-minutes
     - Wall minutes
   * - ``signoff sim signoff/iriedge.toml ripple --corner ss_hot`` on 26878db, one worker
     - 29.3
     - 29.4
   * - ``make ripple-supply`` on 26878db (14 open-loop decks and three band searches)
     - 31.5
     - 31.6
   * - the whole CI run of 183cab3, the former 12-cycle hold
     - 18.6
     - 13.5

The architecture gives the bench 12 CPU-minutes, and the hold rule takes it to 29.3 at ss_hot.
The loop run (161 ns at a 5 ps maximum step) takes about 18 of them, and its 43 held cycles and
the 20 cycles before the record (98 ns) are about 60 % of it. The two open-loop decks take about
5, and the gain run and the line decks the rest. The hold follows K, so a loop gain of 0.24 at
ss_hot would hold 31 cycles and wait 11, which shortens the loop run by about 33 ns. The runs of
the former bias block are listed below.

.. list-table::
   :header-rows: 1

   * - Run on the former bias block
     - CPU-minutes
     - Wall minutes
   * - ``signoff sim signoff/iriedge.toml ripple --corner ss_hot``
     - 22.0
     - 17.8
   * - the same bench run directly, a less loaded machine
     - 13.9
     - 11.3
   * - ``make ripple-nocomp``
     - 21.3
     - 18.9
   * - DC screens and held-current decks of the fourth attempt (about 650 line decks)
     - about 90
     - 80
   * - ``line`` on trial 4e at tt, ss_hot, ff_cold (one worker each)
     - 10.8, 13.9, 17.9
     - 11.0, 14.3, 18.3
   * - ``ripple`` on trial 4e (one worker, stopped at the start check)
     - about 20
     - 20
   * - ``ripple`` on trial 4f (two workers)
     - 20.7
     - 18.2
   * - ``loop`` at ss_hot on trial 4e, transistor part
     - 29.5
     - 33
