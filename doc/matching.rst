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

The netlists under ``spice/`` carry the sizes below, with the dump follower's preamplifier tails
at Icp/4 (see the pump guide). On them the line, loop, model, spur, ripple and logic benches run
whole at their corners, and the results are given at the end of this guide. The offset bench has
not been run on them.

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
   * - dump follower tails
     - 2 x 1 fin (Icp/8)
     - 2 x 2 fins (Icp/4)
     - the follower's offset at the smaller pump current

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
0.3319 V, 8.4 CPU-minutes), with the loop gain at ff_cold from its ``bias`` run. The same command
on c503cb2, whose line, combiner and bias are those of 93650a3, gave the same figures (6.8
CPU-minutes with ``IRIEDGE_WORKERS=1``). Each sigma is over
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
1.9 CPU-minutes). K is the same on both sides of the pump. The loop runs below measured 0.127
and 0.146 at ss_hot, 0.191 and 0.213 at tt and 0.311 and 0.373 at ff_cold, while the line was
short and after the period step (``k_short``, ``k_long``). The loop bench measured 0.071, 0.155
and 0.288 to 0.315 at cf476ce, so the gain now rises at ss_hot and tt and stays under the 0.39 of
the 64 MHz row at ff_cold, a little above its former figure there.

The bias-line pole is measured on the bias block with the whole line standing still on its
lines: ``vctrl`` steps by 10 mV in 1 ps and the pole is 1 / (2 pi t63) of each line's step
response. ``vbn`` follows ``vbp`` through the N mirror, so its figure holds both poles and is the
lower.

Each switching edge kicks both bias lines through the gates of the starving stacks, by 11.3 mV on
``vbn`` and 9.4 mV on ``vbp`` peak to peak at ss_hot without decoupling. The seven stages meet that
ripple at alternate phases, so the stage delays alternated by about 6 ps and the loop's period
spread at ss_hot read 9.16 ps. Each line now carries 0.4 pF (``Cbn`` to vss, ``Cbp`` to vdd),
which brings the kick to 3.7 mV and the tap spacings at ss_hot within 248.2 to 251.0 ps, and the
poles to 261 MHz on ``vbn`` and 520 MHz on ``vbp`` (``CORNER=ss_hot python3 benches/matching.py
bias`` on fc3b5f5). The ``vbn`` pole lies under the 300 MHz of the budget, and the table above is
from before the capacitors. The design failure notes give the capacitor sweep.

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

Every figure below is on the schematic's transistors from ``signoff sim signoff/iriedge.toml
BENCH --corner C``. The line runs are on d701938 (with four workers, two at ff_cold). The loop runs
are on 7f10706 at tt and ss_hot and on b8d9b1f at ff_cold, the ss_hot spur and the model runs on
b8d9b1f, the ripple run on b8d9b1f with two workers and the tt spur run on 5d9365c, each spur run
with one worker. Later commits change the netlists' comments only.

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
     - 13.4
     - 17.9
     - 9.1
     - 17.1, 31.9, 10.4
   * - ``spe_ps``
     - at most 6 ps
     - 0.62
     - 2.59
     - 0.90
     - 0.12, 1.94, 0.10
   * - ``period_spread_ps``
     - at most 6 ps
     - 5.50
     - not met (9.16)
     - 4.72
     - 1.29, 3.06, 1.58
   * - ``bw_mhz``
     - 20 to 64 MHz
     - 30.6
     - 20.1
     - 60.6
     - 22.2, 10.2, 48.7
   * - ``power_mw``
     - at most 13 mW
     - 1.91
     - 1.51
     - 2.69
     - 1.13 at tt
   * - ``model_error_pct``
     - at most 20 %
     - 13.0
     - 19.3
     - 17.3
     - 7.1, 12.1, 9.9
   * - ``lock_us`` (model)
     - at most 2 us
     - 1.10
     -
     -
     - 1.10 at tt
   * - ``rj_ps`` (model, estimate)
     - at most 5 ps
     - 3.10
     -
     -
     - 2.00 at tt
   * - ``mean_dbc`` (spur)
     - at most -32 dBc
     - not met (-24.9)
     - not met (-27.0)
     -
     - -18.6, -19.5
   * - ``lost_edge_seeds`` (spur)
     - 0
     - 0
     - 0
     -
     - 1, 1
   * - ``rayleigh_gap_db`` (spur)
     - at most 3 dB
     - not met (4.10)
     - not met (3.77)
     -
     - 4.37, 4.05
   * - ``period_pp_ps`` (ripple)
     - at most 15 ps
     -
     - 12.1
     -
     - 43.8
   * - ``ripple_inwin_share`` (ripple)
     - at least 0.75
     -
     - 1.00
     -
     - 0.23

The line bench took 13.2, 14.3 and 20.8 CPU-minutes at tt, ss_hot and ff_cold, the loop bench
29.6, 40.5 and 44.1, the model bench 7.3 at tt, the spur bench 46.1 at ss_hot and 45.0 at tt,
and the ripple bench 26.7 at ss_hot.

In the loop runs ``vctrl`` falls from its start (349.4 mV at tt, 347.6 mV at ss_hot, 375.5 mV at
ff_cold after the supply has come up) to 333.2, 328.3 and 361.0 mV, and the error t5 - t0 settles
without ringing. ``inwin`` and the tap pattern 0011 hold from 25.4, 36.6 and 19.1 ns to the period
step, and again after six, nine and two cycles of the new period. No output period lies outside
221 to 305 ps after the supply has come up, so ``clk_out`` never loses or gains an edge, and every
whole reference period holds five of its rising edges. ``late`` does not toggle about the centre.
It turns on as the rising error passes about -1.2, -0.8 and -0.1 ps and reads high in every locked cycle,
because the bench holds the trim at code 8 and the locked error lies past the sampler's threshold.
The dump node was 3.1 mV from ``vctrl`` at the pump's enable in the ripple run (ss_hot, 640 MHz).

At ss_hot the spur bench's worst seed is seed 20 (-16.2 dBc). Its record holds five ``clk_out``
edges in each of its four periods, but its falling edges drift along the line. Its rising stage
delays are 249.0, 255.3, 244.2, 247.6 and 249.6 ps and its falling ones 252.6, 259.6, 257.4, 262.0
and 254.9 ps, so the tap duty is 0.532 against 0.509 on the nominal devices. The nominal line gives
-47.6 dBc, a tap spread (``sigma_td_pct``) of 1.56 % and tap edges that move by at most 0.018 ps
between periods of the record. At tt the worst seed is again seed 20
(-13.4 dBc), with five ``clk_out`` edges in each period of its record, rising stage delays of
250.5, 256.0, 244.4, 247.9 and 250.5 ps, falling ones of 255.3 to 263.2 ps and a tap duty of
0.540. There the nominal line gives -37.1 dBc and a tap spread of 1.83 %. Seeds 1, 2, 7 and 11 at
tt ran from a later start, seed 11 from the 2 ps gmin start and seed 7 from the 2 ps source
stepping start, and no seed at ss_hot needed one. The spur rows thus miss by 5 and 7 dB at ss_hot
and tt, and no seed loses or gains an output edge at either corner.

The logic bench (``signoff sim signoff/iriedge.toml logic`` on c503cb2), with the model defaults
regenerated from the matched line at tt (``make model-defaults``), gave no failure in 52 cases and
no unknown after reset, once its override case had moved to band 31 (failure notes).

The falling edges are not locked, and a stage's rising and falling delays come from different
devices (the N stack of the first inverter and the P stack of the second on a rising edge, the
other two on a falling one), so their difference walks along the line. On the first sizing's
matching run the falling edge at t5 moved against the rising one with a sigma of 13 ps over the
seeds (27 ps on the cf476ce sizes). Seed 20's -16.2 dBc at ss_hot is of that kind.
