Line matching
=============

Every threshold that a slow starved edge crosses turns its own offset into delay, as the offset
over the slew at the crossing. In a starved chain the slew follows the delay, so the relative
error of one crossing is about sigma_Vt / 0.35 V whatever the current, and only area at the
crossings brings it down. The line must therefore be sized so that every crossing of a slow edge
has area: the stage switches, the starving stacks and the tap input inverter. The larger gates
load every stage node with about 20 fF more, which the starve current pays for, and the fixed
bank capacitance is given back. The spur that the remaining spread makes is described by Ojani et
al., "Modeling and Analysis of Harmonic Spurs in DLL-Based Frequency Synthesizers" (sections III
and IV), and measured by the spur bench (see the spur guide).

Note that the netlists under ``spice/`` still carry the cf476ce sizes. The resized line described
below (commit 93650a3) met the line bench at every corner and the closed loop at tt, but its loop
was not run at ss_hot or ff_cold, its period spread at tt rose to 5.55 ps against the 6 ps row,
and the spur bench's static-error deck found no operating point on it. It stays a recorded
attempt until those runs pass, and ``signoff/pending`` lists the spur rows as open.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Devices
     - cf476ce
     - Now
     - Reason
   * - stage switches
     - 4 fins
     - 128 fins
     - 2.2 mV at the crossing of the slow edge
   * - starving stacks
     - 2 x 16 fins
     - 4 x 64 fins
     - one device of 256 fins at four times the length
   * - bank
     - 7.5 fF fixed, cunit 0.6 fF, switches 1 fin a unit
     - no fixed capacitance, cunit 1.8 fF, switches 3 fins a unit
     - the switch and tap gates load the node, and the bank keeps its span
   * - tap input inverter
     - 2 fins
     - 64 fins
     - 3.1 mV at the crossing of the stage output
   * - tap outputs, complement, cross pair
     - 6, 2 and 1 fins
     - 12, 4 and 2 fins
     - the larger combiner gates
   * - combiner pairs and tails
     - 8 and 16 fins
     - 48 and 32 fins
     - the pair offset over the gate slew
   * - P and N bias diodes
     - 2 x 16 fins each, 1:1 with a stack
     - 4 x 192 and 4 x 176 fins, about 3:1 with a stack
     - the bias-line pole, and even rising and falling delays
   * - V-I converter, ``Rcomp``
     - 8 fins and 2 kOhm, 10 kOhm
     - 36 fins and 440 Ohm, 2.2 kOhm
     - 4.5 times the diode current, with the supply term at its former share
   * - pump mirror
     - 2 x 4 fins (1/4 of the diode)
     - 4 x 8 fins (1/24 of the diode)
     - holds the loop gain (see below)

The converter and the supply term carry 4.5 times their former current and each starving stack
takes a third of the diode's, so at a given ``vctrl`` a stage draws about 1.5 times its former
starve current. Band 0 at ss_hot still runs far above 4.4 GHz at the top of the window without
the fixed bank capacitance (6.39 GHz).

The tap input loads the stage output and not the middle node, so the rising stage delay (middle
node falling, output rising) and the falling one are equal only when the N and P transitions take
the same time. The loop locks only the rising edges, and the falling edges drift by five stage
differences at t5, which the combiner turns into spur. The N diode is therefore 176 fins against
the P diode's 192, which gives the N stacks 9 % more current and brought the difference from
2.4 ps to 0.15 ps a stage at the ss_hot lock point (nominal record deck of the matching bench,
247.8 ps rising and 247.6 ps falling in the full run).

Budget
------

The figures are from ``CORNER=ss_hot python3 benches/matching.py`` on 93650a3 (band 0, ``vctrl``
0.3319 V, 8.4 CPU-minutes), with the loop gain at ff_cold from its ``bias`` run. Each sigma is over
seeds 1 to 20 against the nominal line, less each seed's own mean.

.. list-table::
   :header-rows: 1

   * - Group
     - Target
     - Measured
     - Met
   * - stage delay, rising and falling
     - 0.6 % of td
     - 1.45 %, 1.38 %
     - no
   * - tap buffer delay, rising and falling
     - 0.6 ps
     - 1.91 ps, 1.19 ps
     - no
   * - combiner pair skew
     - 0.5 ps
     - 0.67 ps
     - no
   * - tap spacing, rising and falling
     -
     - 1.57 %, 1.52 %
     -
   * - bias-line pole, ``vbn`` and ``vbp``
     - above 300 MHz
     - 833, 1580 MHz (1017 and 1241 MHz on ``vbn`` at tt and ff_cold)
     - yes
   * - loop gain K at ss_hot
     - at least 0.071
     - 0.132
     - yes
   * - loop gain K at ff_cold
     - under 0.39
     - 0.334
     - yes

A least-squares fit of the matching bench's seeds against their drawn offsets splits the stage
spread of the first sizing (ss_hot). The N starving stack gives about 2.9 ps and the P stack
1.8 ps on the rising edge, and each switch 0.3 to 0.8 ps. Both switches of an inverter count on
each edge, because the device that turns off shares the crossing with the one that turns on. The
stacks sit in moderate inversion at the lock point (``vbn`` 0.335 V at ss_hot), and the device
next to the switch carries more of the error than the one at the rail, so a stack of k devices is
less than k times as good as one device. The tap input kicks the line node through its gate-drain
capacitance as it switches, which moves the stage delay read at half the supply by about
0.27 ps/mV of its threshold and the tap delay by the opposite amount. That is why the stage and
tap spreads miss their budget by more than the tap spacing does. The spacing is what the
combiner sees.

Loop gain and bias line
-----------------------

The loop removes K = Icp |dD/dvctrl| / Cloop of its error a cycle. The matching bench takes Icp
and Cloop from the model bench's pump deck (each switch of the pump alone with ``vctrl`` held at the
lock point, and the AC capacitance on ``vctrl`` at 10 MHz). It takes dD/dvctrl from two runs of the
line bench's deck at mid-supply and 30 mV below it, in the band that the offset bench uses, and the
lock point from the same straight line. On the cf476ce netlists at ss_hot it gives 0.077 (1935 ps/V,
10.2 uA, 258 fF), against the 0.071 that the loop bench measured.

Once the switches no longer limit the delay, the delay gain at the ss_hot lock point rises from
1.9 to 4.2 ns/V and the gain no longer collapses at ss_hot. With the pump current held, K at
ff_cold rose to 0.47 in a trial, so the pump mirror is now 4 x 8 fins against the diode's 4 x 192.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, ``vctrl``
     - dD/dvctrl
     - Icp up, down
     - Cloop
     - K
     - ``vbn``, ``vbp`` pole
   * - ss_hot
     - 0, 0.3319 V
     - 4144 ps/V
     - 8.22, 8.24 uA
     - 259 fF
     - 0.132
     - 833, 1580 MHz
   * - tt
     - 1, 0.3360 V
     - 4501 ps/V
     - 9.46, 9.47 uA
     - 226 fF
     - 0.188
     - 1017, 1968 MHz
   * - ff_cold
     - 5, 0.3633 V
     - 4999 ps/V
     - 12.93, 12.93 uA
     - 193 fF
     - 0.334
     - 1241, 2445 MHz

The figures are from ``CORNER=C python3 benches/matching.py bias`` on 93650a3 (1.4, 1.2 and
1.9 CPU-minutes). K is the same on both sides of the pump. The tt loop run below measured 0.189
while the line was short and 0.214 after the period step (``k_short``, ``k_long``). The loop bench measured 0.071, 0.155
and 0.288 to 0.315 at cf476ce, so the gain now rises at ss_hot and tt and stays under the 0.39 of
the 64 MHz row at ff_cold, a little above its former figure there.

The bias-line pole is measured on the bias block with the whole line standing still on its
lines: ``vctrl`` steps by 10 mV in 1 ps and the pole is 1 / (2 pi t63) of each line's step
response. ``vbn`` follows ``vbp`` through the N mirror, so its figure holds both poles and is the
lower.

Matching bench
--------------

``benches/matching.py`` is a quick seeded measurement of the line and the combiner for sizing
work. It finds the band whose line is nearest one period from below at mid-supply, as the spur
bench does, and the nominal lock voltage from two line bench decks. It then runs the spur bench's
record deck (line, combiner, output buffer, nominal bias block) once with nominal devices and
once for each of seeds 1 to 20, with threshold offsets on every device of the line and the
combiner (mismatch helper, 25 mV over the square root of the fins). The deck runs three reference
periods and reads the second edge, after one period of warm-up. The bias block stays nominal,
because its mismatch moves every stage alike.

Every stage delay (``n0`` to ``n5``), tap buffer delay (stage node to the crossing of ``t`` and
``tb``) and tap spacing counts, so a seed gives five samples of each. A pair's delay is the time
from its tap's gate crossing to the nearest zero crossing of ``outp - outn``, which can come
before or after it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``sigma_stage_rise_pct``, ``sigma_stage_fall_pct``
     - sigma of a stage delay over td = T/5
   * - ``sigma_tap_rise_ps``, ``sigma_tap_fall_ps``
     - sigma of a tap buffer delay
   * - ``sigma_spacing_rise_pct``, ``sigma_spacing_fall_pct``
     - sigma of the tap-to-tap delay over td
   * - ``sigma_pair_ps``
     - sigma of the pair delay over the ten edges
   * - ``td_rise_ps``, ``td_fall_ps``
     - nominal stage delays, whose difference drifts the falling edges
   * - ``k_up``, ``k_dn``, ``icp_up_ua``, ``icp_dn_ua``, ``cloop_ff``, ``delay_gain_ps_per_v``
     - loop gain at the lock point and what it is made of
   * - ``pole_vbn_mhz``, ``pole_vbp_mhz``
     - bias-line pole

Run it with ``CORNER=ss_hot python3 benches/matching.py``, with ``IRIEDGE_WORKERS`` seeds at a
time (3 when unset). It takes about 9 CPU-minutes at ss_hot. With the argument ``bias`` it
measures only the lock point, the loop gain and the bias-line pole, in about 3 CPU-minutes, and it
also runs at ff_cold, where the record deck finds no operating point.

Attempts
--------

Every attempt was measured with the matching bench at ss_hot. The spacing figures of the first
three were read afterwards from the bench's saved records with the same sigma.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Stage rise, fall
     - Tap rise, fall
     - Spacing rise, fall
     - Pair
     - K, ``vbn`` pole
   * - cf476ce sizes
     - 2.89, 2.87 %
     - 4.84, 4.07 ps
     - 4.53, 4.00 %
     - 1.05 ps
     - 0.077, 1421 MHz
   * - 1 (d916107)
     - 1.45, 1.49 %
     - 1.79, 1.55 ps
     - 1.58, 1.65 %
     - 0.73 ps
     - 0.192, 858 MHz
   * - 2 (not kept)
     - 1.27, 1.01 %
     - 1.96, 1.32 ps
     - 1.15, 1.15 %
     - 0.71 ps
     - 0.197, 383 MHz
   * - 3 (820ec4e)
     - 1.22, 0.98 %
     - 1.78, 1.16 ps
     - 1.09, 1.10 %
     - 0.54 ps
     - 0.137, 385 MHz
   * - last attempt (93650a3)
     - 1.45, 1.38 %
     - 1.91, 1.19 ps
     - 1.57, 1.52 %
     - 0.67 ps
     - 0.132, 833 MHz

The first sizing has the line, tap and combiner of the last attempt, with 1:1 N and P diodes of
4 x 192 fins and a pump mirror of 4 x 11 fins. Its line bench gave 0.69, 6.15 GHz and 93.7 % at ss_hot, 0.88,
7.59 GHz and 95.8 % at tt, and 1.18, 9.07 GHz and 97.3 % at ff_cold (``fmin_ghz``, ``fmax_ghz``,
``overlap_pct``). Its nominal stage delays differed by 2.4 ps (250.4 ps rising, 252.8 ps falling).

The second made the stacks eight 128-fin devices, the tap input 128 fins and the diodes eight
768-fin devices at six times a stage's current. The stacks halved their share, but the larger tap
input kicked the line node harder, so the stage spread fell only a little. At ff_cold its loop
gain was 0.47 (band 4, 5299 ps/V, 17.4 uA, 195 fF) with a ``vbn`` pole of 565 MHz.

The third kept the stage of the second and cut the pump mirror to 13 fins against 768 (K 0.307 at
ff_cold, 566 MHz). It stacked the combiner tails four deep and widened the tap's complement
inverter to 12 fins, which brought the pair skew to 0.54 ps. Its nominal stage delays differed by
7.3 ps, and the spur bench's nominal devices gave -20.0 dBc, so its spur run was stopped. Its line
decks at tt stopped on the time step at ``ref_b``, as did those of the fourth (8b6c08c), which put
the stacked tails and the 12-fin complement inverter on the first sizing's line. The last
sizing (93650a3) is the first sizing with the N diode at 176 fins and the pump mirror at 8 fins.

Results
-------

All figures below are on the schematic's transistors from ``signoff sim signoff/iriedge.toml
BENCH --corner C`` on 93650a3 (the later commits change comments and documents only). The tt
line run was made from a copy of that commit's files.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - cf476ce (tt, ss_hot, ff_cold)
   * - ``fmin_ghz``
     - at most 3.2 GHz
     - 0.92
     - 0.73
     - 1.23
     - 1.49, 1.08, 2.23
   * - ``fmax_ghz``
     - at least 4.0 GHz
     - 7.87
     - 6.39
     - 9.41
     - 7.43, 4.70, 11.97
   * - ``overlap_pct``
     - at least 10 %
     - 95.8
     - 93.7
     - 97.3
     - 91.5, 85.9, 94.3
   * - ``lock_ns``
     - at most 100 ns
     - 14.6
     - stopped
     - not run
     - 17.1, 33.1, 10.4
   * - ``spe_ps``
     - at most 6 ps
     - 0.69
     - stopped
     - not run
     - 0.12, 1.56, 0.10
   * - ``period_spread_ps``
     - at most 6 ps
     - 5.55
     - stopped
     - not run
     - 1.29, 2.56, 1.58
   * - ``bw_mhz``
     - 20 to 64 MHz
     - 30.8
     - stopped
     - not run
     - 22.2, 9.6, 48.7
   * - ``power_mw``
     - at most 13 mW
     - 1.91
     - stopped
     - not run
     - 1.13 at tt
   * - ``model_error_pct``
     - at most 20 %
     - 12.4
     - stopped
     - not run
     - 7.1, 6.2, 9.8

The line bench took 10.5, 13.5 and 19.1 CPU-minutes at tt, ss_hot and ff_cold, and the
loop bench 29.8 CPU-minutes at tt. The ss_hot loop run (167 ns of loop) was stopped after 24
CPU-minutes of its transient, short of its end, to keep to the time available.

The loop bench of the settled static-error read then ran on 93650a3 at ss_hot and ff_cold
(``signoff sim signoff/iriedge.toml loop --corner C`` on the netlists of 93650a3 with the loop
bench of c9058c1). At ss_hot it stopped before its loop transient, because the dump node sat
7.1 mV from ``vctrl`` when the pump was enabled, against the bench's 5 mV. At ff_cold every row
was met (``lock_ns`` 9.14, ``spe_ps`` 0.90, ``period_spread_ps`` 4.72, ``bw_mhz`` 60.9 against
at most 64, ``model_error_pct`` 17.7, ``power_mw`` 2.68; 30.8 CPU-minutes), with K 0.312 on the
short side and 0.374 on the long side.

The spur bench of abc8128, which measures one nominal static error a corner, then ran on the
netlists of 93650a3 (``signoff sim signoff/iriedge.toml spur --corner C`` with four workers). At
ss_hot it printed a mean spur of -26.9 dBc (worst -16.1 dBc, seed 20; nominal -48.0 dBc), no seed
losing an edge, ``sigma_td_pct`` 1.56 % (stage 1.34 % rising and 1.13 % falling, taps 1.78 and
1.30 ps) and a Rayleigh gap of 3.83 dB, in 31.1 CPU-minutes. The bench then failed its own check,
because a tap edge moved by 0.41 ps between periods of a record, so the line had not settled and
signoff takes no figure from the run. At tt seed 1 stopped on the time step at ``ref_b``
(nominal -36.9 dBc). In the tt loop run ``inwin`` is high in every reference cycle
of lock (``inwin_share`` 1), ``tq1`` to ``tq4`` read 0011, and t1 sits 0.1985 T after t0 before
the period step and 0.1985 of the new period after it, the stage 0 delay short of T/5.

The period spread at tt grew from 1.29 to 5.55 ps. The five output periods alternate (247.4,
253.0, 247.9, 252.4 and 249.3 ps), because the N diode evens the rising and falling stage delays
at ss_hot and leaves them uneven at tt. The row is met, with little margin.

The spur bench at ss_hot (``signoff sim signoff/iriedge.toml spur --corner ss_hot`` with
``IRIEDGE_WORKERS=2``) gave no figure. Seed 0 (nominal devices) gave -44.3 dBc with a static error
of +4.42 ps and seed 1 gave -21.1 dBc. Seed 2 found no operating point for its static error deck
by source stepping nor by the full sequence (time step too small at the first time point), and
the power-up start that the bench then takes stopped the run with "cycle 0: 2 n0 edges near
3.0000e-10 s". Seed 3 had met the same two operating point failures before the run stopped. The specification's spur rows therefore stay open without a figure on this sizing. The
matching bench's spacing of about 1.6 % of td puts the mean spur near -30 dBc by the
architecture's ideal-edge estimate (-34 dBc at 1 %), short of the -32 dBc row.

The falling edges are not locked, and a stage's rising and falling delays come from different
devices (the N stack of the first inverter and the P stack of the second on a rising edge, the
other two on a falling one), so their difference walks along the line. On the first sizing's
matching run the falling edge at t5 moved against the rising one with a sigma of 13 ps over the
seeds (27 ps on the cf476ce sizes). Seed 1's -21.1 dBc is of that kind.
