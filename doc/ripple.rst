Supply ripple
=============

The line's stage delay is set by the starve current, which the bias block in ``spice/dll_bias.sp``
makes from ``vctrl``. The starving devices take their gates from the P diode (``vbp``) and the
N diode (``vbn``), and the diode current is the V-I converter's current plus the current of
``Rcomp`` (10 kOhm from ``vbp`` to vss). ``Rcomp`` is the supply compensation. It draws a current
that rises with vdd, so the starve current rises with the supply and works against the stage's
own slowing at a higher swing. The same resistor holds a current floor at the bottom of the
control window, where the V-I converter is nearly off.

The ripple bench in ``benches/ripple.py`` measures how far this holds the output clock still
when 10 mV of 50 MHz ripple lands on the supply, at ss_hot and with a 640 MHz reference
(3.2 GHz out). It also measures the line's supply sensitivity with the loop open.

Supply and source
-----------------

The block's supply pins (``vdd_ip``) are fed from a sine source through 0.5 Ohm, with no
decoupling capacitor in the block or beside it. The whole ripple therefore reaches the block,
which is the worst case for this row. Any decoupling that a floorplan adds would lower the
ripple at 50 MHz only with several nF, so none is assumed. The reference drivers, the static
inputs and the pump enable stay on a clean bench supply, because the ripple comes from the logic
beside the block and is not meant to reach the reference source. The output load (20 fF and an INVx4) sits on
``vdd_ip``.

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
therefore started in lock and needs no acquisition. A short run with the pump held off measures
how far ``vctrl`` moves while the supply comes up, and the loop run starts ``vctrl`` that far
below the table's value (the loop bench does the same).

The pump is enabled at 16 ns, the loop bench's time at ss_hot for the dump follower to settle.
The bench prints the dump node's distance from ``vctrl`` at that time and fails above 5 mV. The loop is held for
12 reference cycles, and the last 8 of them must show lock (phase error within 10 ps and t1
within 10 % of T/5). The ripple then starts on a reference edge at 36.0 ns. The measurement
begins a quarter ripple period later and covers exactly two ripple periods (40 ns, 26 reference
cycles and about 128 output periods).

``period_pp_ps`` is the largest minus the smallest of the output clock's periods over those two
ripple periods. The bench fails if an output period lies more than half a nominal period from
T/5, because then an edge was lost or added. It also prints, for reading the run, the lock figures
before the ripple, the phase error and line delay swing under ripple, the share of cycles in which
``inwin`` reads high, the fitted 50 MHz amplitude on ``vdd_ip``, ``vbp`` and ``vbn``, and the swing
of ``vctrl``. A table of every cycle under ripple (``cycles.csv``) is left in the run folder.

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
it. The architecture budgets s at most 0.27 in size at both ends of the window.

Running the bench
-----------------

Run the row's corner with ``make ripple`` (``signoff sim signoff/iriedge.toml ripple --corner
ss_hot``). The comparison run without the supply compensation is ``make ripple-nocomp``. It drops
``Rcomp`` from a copy of the cell netlist for every deck of the run, and it is not part of CI.
Without ``Rcomp`` no edge passes the line at the bottom of the window, so that run searches the
start voltage from the preset voltage up and prints no ``sensitivity_lo``. The open-loop decks and
the power-up run go side by side, at most three ngspice processes (``IRIEDGE_WORKERS`` lowers it).

Results
-------

Every figure comes from schematic transistors at ss_hot (0.665 V, 125 C). The first column is the
present ``dll_bias`` (``Rcomp`` of 10 kOhm, ``make ripple``), the second the same bench without
``Rcomp`` (``make ripple-nocomp``).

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

Two effects add up. With a constant starve current the stage slows as the supply rises. Without
``Rcomp`` and with the V-I device saturated (0.25 V) the line's s is +0.75, while a probe of the
starve current shows that this current still rises 0.3 % for 1 % of vdd there. A stage at
constant current would therefore give s of about +1. The diode current, on the other hand, rises
with vdd. ``Rcomp``'s current rises about 1.6 % for 1 % of vdd
(DC sweep of the bias block at 0.15 V), and it carries most of the current below mid-window. Above
about 0.45 V the V-I device's drain (``vbp``, only 0.25 to 0.30 V at ss_hot) leaves it close to
triode, and the starve current rises about 0.8 % for 1 % of vdd even without ``Rcomp``. The net s
is about -1 everywhere in the window.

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
   * - present, ``Rcomp`` 10 kOhm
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
the top of the window, and every one moves the band plan, so ``dll_bias`` is unchanged.
Reaching the budget needs a V-I converter whose output does not sit at ``vbp`` (for example its
own wider diode and a mirror to ``vbp``) and a floor of lower supply sensitivity, which changes
the architecture's bias block.

CPU
---

.. list-table::
   :header-rows: 1

   * - Run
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

The architecture gives the bench 15 CPU-minutes. The closed-loop transient (83 ns at a 5 ps
maximum step) takes most of it, and the line runs, the power-up run and the two open-loop runs
about a quarter.
