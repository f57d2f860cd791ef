Line matching
=============

Every threshold that a slow starved edge crosses turns its own offset into delay, as the offset
over the slew at the crossing. In a starved chain the slew follows the delay, so the relative
error of one crossing is about sigma_Vt / 0.35 V whatever the current, and only area at the
crossings brings it down. The crossings of a stage are its switches, its starving stacks and the
tap input inverter that reads its output.

The tone at fc - fref needs an edge pattern that differs between the rising and the falling half
of the reference period. An error that moves a stage's rising and falling delays alike repeats
every half period and lands at fc - 2 fref, as the static phase error does. The spur therefore
follows the sigma of the tap spacing's rise minus fall (tap output to tap output, which is what
the combiner sees). In the stage the rising delay runs through the first inverter's N stack and
the second's P stack, and the falling delay through the other two, so the two edges' errors are
independent. A tap's input threshold moves its two edges in opposite directions, so the taps give
almost pure rise minus fall. The spur power follows the square of that sigma, and 1.3 % of td
gives about -34.5 dBc. The spur itself is described by Ojani et al., "Modeling and Analysis of
Harmonic Spurs in DLL-Based Frequency Synthesizers" (sections III and IV), and measured by the
spur bench (see the spur guide).

Area alone pulls band 0 under its 4.4 GHz at ss_hot, because the larger gates load every node. The
line and its bias are therefore scaled together, widths and currents alike, by six against the
sizes of c75cf40. The current densities, the headroom and the lock point stay where they were, and
each device's share of the error falls by the square root of six. The tap's output devices drive
the combiner and keep their size.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Devices
     - c75cf40
     - Now
     - Reason
   * - starving stacks
     - 4 x 64 fins
     - 4 x 384 fins
     - six times the area and the current
   * - stage switches
     - 128 fins
     - 768 fins
     - as the stacks
   * - bank
     - cunit 1.8 fF, cplate 0.2 fF, switches 3 fins a unit, keepers 1 fin
     - cunit 10.8 fF, cplate 1.2 fF, switches 18 fins a unit, keepers 6 fins
     - the bank keeps its share of the larger node
   * - tap input inverter
     - 64 fins
     - 384 fins
     - as the stacks
   * - tap outputs, complement, cross pair
     - 12, 4 and 2 fins
     - unchanged
     - they drive the combiner's 48-fin gates
   * - P diode and mirror, N diode
     - 4 x 192 and 4 x 176 fins
     - 4 x 1728 and 4 x 1584 fins
     - 4.5 times a stage's stack rather than three, for the ``vbn`` pole
   * - V-I converter ``Mvi``, ``Rvi``
     - 36 fins, 440 Ohm
     - 324 fins, 48.9 Ohm
     - nine times the current at the same density
   * - ``Rcomp``
     - 2.2 kOhm
     - 244 Ohm
     - the supply term at its former share of the diode current
   * - ``Cbn``, ``Cbp``
     - 0.4 pF
     - 2.4 pF
     - holds the switching kick on the bias lines as before
   * - pump-code legs
     - 4 + code fins
     - unchanged
     - the diode runs at its former density, so ``vbp`` and the pump current do not move

The N diode is 11/12 of the P diode, which gives the N stacks 9 % more current. The tap input
loads the stage output and not the middle node, so the rising stage delay (middle node falling,
output rising) and the falling one are equal only when the N and P transitions take the same
time. The loop locks only the rising edges, and a difference between the two delays walks the
falling edges along the line.

The diodes' own conductance sets the pole of each bias line, which carries the gates of 14
starving stacks and its decoupling capacitor. Scaling everything by the same factor leaves the
pole where it was (261 MHz on ``vbn`` at ss_hot at c75cf40). The diodes, the V-I converter and
``Rcomp`` therefore carry 4.5 times a stage's stack current rather than three, which raises both
poles by half. ``vbp`` against ``vctrl`` stays as it was, so the pump mirror's current, and with
it the pump code table, is unchanged by the scaling. The pump code is to be retuned on this line
for the loop gain (K is 0.120 at ss_hot, see below).

Budget
------

The budget applies at every corner. The figures are from the matching bench on 36a98c2 with the
bench of 02ea93f (schematic, ``CORNER=C python3 benches/matching.py``, four workers, 14.4 and
8.2 CPU-minutes at tt and ss_hot), except ``fmax_ghz`` from the line bench. At ff_cold the bench
stopped on seed 2, whose record deck found no operating point from any start (design failure
notes). The ff_cold stage delays are read from that run's nominal record with the bench's own
edge reading, and its poles and lock point come from ``CORNER=ff_cold python3 benches/matching.py
bias``. The nominal rising and falling stage delays at ff_cold miss their budget, and no ratio of
the N diode meets it at both ss_hot and ff_cold (design failure notes).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - tap spacing, rise minus fall
     - at most 1.3 % of td
     - 1.14 %
     - 1.11 %
     - not measured
   * - tap spacing, rising and falling
     - at most 1 % of td each
     - 0.73, 0.73 %
     - 0.71, 0.64 %
     - not measured
   * - correlation of the spacing's edges
     -
     - -0.22
     - -0.36
     - not measured
   * - nominal stage delay, rising and falling
     - within 1 ps
     - 248.59, 249.02 ps
     - 248.37, 247.42 ps
     - not met (248.43, 250.46 ps)
   * - ``vbn`` and ``vbp`` poles
     - above 300 MHz
     - 568, 1139 MHz
     - 375, 745 MHz
     - 831, 1683 MHz
   * - band, lock point
     - 0.15 V to vdd - 0.15 V
     - 2, 0.348 V
     - 0, 0.322 V
     - 5, 0.360 V
   * - band 0 top (line bench ``fmax_ghz``)
     - at least 4.4 GHz at ss_hot
     - 8.10 GHz
     - 6.59 GHz
     - 9.63 GHz

With mismatch on one group at a time (``CORNER=ss_hot python3 benches/matching.py --group G`` on
the same netlists, the same draws as the whole run, 6.7 to 8.2 CPU-minutes each), the split at
ss_hot is as below, with the figures of c75cf40 from the sixth design review. The shares add in
squares to about the whole (1.13 against 1.11 %).

.. list-table::
   :header-rows: 1

   * - Group
     - Spacing rise minus fall
     - Spacing rise, fall
     - Correlation
     - c75cf40 (rise minus fall)
   * - starving stacks
     - 0.88 %
     - 0.57, 0.55 %
     - -0.22
     - 2.14 %
   * - tap buffers
     - 0.66 %
     - 0.39, 0.32 %
     - -0.72
     - 1.24 %
   * - stage switches
     - 0.26 %
     - 0.18, 0.17 %
     - -0.06
     - 0.64 %
   * - banks
     - 0.01 %
     - 0.01, 0.01 %
     - -0.23
     - 0.03 %
   * - all
     - 1.11 %
     - 0.71, 0.64 %
     - -0.36
     - 2.46 %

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
``tb``) and tap spacing counts, so a seed gives five samples of each. Each sigma is over seeds 1
to 20 against the nominal line, less each seed's own mean, and the correlation of two edges is
taken over the same deviations. A pair's delay is the time from its tap's gate crossing to the
nearest zero crossing of ``outp - outn``, which can come before or after it.

Run it with ``CORNER=ss_hot python3 benches/matching.py``, with ``IRIEDGE_WORKERS`` seeds at a
time (3 when unset). It takes 8 to 14 CPU-minutes. The options are:

.. list-table::
   :header-rows: 1

   * - Option
     - Effect
   * - ``bias``
     - only the lock point, the loop gain and the bias-line poles
   * - ``--group G``
     - mismatch on one group only (``stacks``, ``switches``, ``taps``, ``banks``, ``combiner``),
       with every device's offset as in the whole run; the poles and the loop gain are left out

A record deck whose operating point fails is run again with the next start: gmin stepping,
source stepping, gmin stepping from the nominal record's bias and line voltages at time zero,
gmin stepping from the reference driver's levels, then the same at a 2 ps step.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``sigma_spacing_rmf_pct``
     - sigma of the tap spacing's rise minus fall over td = T/5, the figure that sets the spur
   * - ``sigma_spacing_rise_pct``, ``sigma_spacing_fall_pct``, ``corr_spacing``
     - sigma of each edge's tap spacing over td, and their correlation
   * - ``sigma_stage_*_pct``, ``corr_stage``
     - the same for the stage delay read at the line's nodes
   * - ``sigma_tap_*_ps``, ``corr_tap``
     - the same for the tap buffer delay, in ps
   * - ``sigma_pair_ps``
     - sigma of the pair delay over the ten edges
   * - ``td_rise_ps``, ``td_fall_ps``
     - nominal stage delays, whose difference walks the falling edges
   * - ``k_up``, ``k_dn``, ``icp_up_ua``, ``icp_dn_ua``, ``cloop_ff``, ``delay_gain_ps_per_v``
     - loop gain at the lock point and what it is made of
   * - ``pole_vbn_mhz``, ``pole_vbp_mhz``
     - bias-line poles

The tap input kicks the line node through its gate-drain capacitance as it switches, which moves
the stage delay read at half the supply and the tap delay by opposite amounts. That is why the
stage and tap spreads are larger than the spacing's.

Loop gain and bias line
-----------------------

The loop removes K = Icp |dD/dvctrl| / Cloop of its error a cycle. The matching bench takes Icp
and Cloop from the model bench's pump deck (each switch of the pump alone with ``vctrl`` held at
the lock point, and the AC capacitance on ``vctrl`` at 10 MHz), and dD/dvctrl from two line bench
decks at mid-supply and 30 mV below it. The ff_cold row is from ``CORNER=ff_cold python3
benches/matching.py bias`` (1.4 CPU-minutes), the others from the whole runs of the budget
table. The pump is unchanged, so K at ss_hot (0.120) lies under the 0.145 floor of the 20 MHz row
until the pump code is retuned on this line.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, ``vctrl``
     - dD/dvctrl
     - Icp up, down
     - Cloop
     - K up, down
   * - tt
     - 2, 0.3477 V
     - 4705 ps/V
     - 9.81, 9.81 uA
     - 235 fF
     - 0.197, 0.197
   * - ss_hot
     - 0, 0.3221 V
     - 4006 ps/V
     - 7.98, 8.01 uA
     - 267 fF
     - 0.120, 0.120
   * - ff_cold
     - 5, 0.3602 V
     - 4925 ps/V
     - 12.71, 12.72 uA
     - 203 fF
     - 0.309, 0.309

The bias-line pole is measured on the bias block with the whole line standing still on its
lines: ``vctrl`` steps by 10 mV in 1 ps and the pole is 1 / (2 pi t63) of each line's step
response. ``vbn`` follows ``vbp`` through the N mirror, so its figure holds both poles and is the
lower. Each switching edge kicks both bias lines through the gates of the starving stacks, and
the seven stages meet that ripple at alternate phases, so ``Cbn`` and ``Cbp`` hold the kick (3.7
mV at ss_hot with 0.4 pF on fc3b5f5, ``CORNER=ss_hot python3 benches/matching.py bias``). They
scale with the stacks' gates. The design failure notes give the capacitor sweep.

Attempts
--------

Every attempt was measured with the matching bench at ss_hot (schematic, seeds 1 to 20). The
first rows are from the sixth design review, on copies of c75cf40.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Spacing rise minus fall
     - Spacing rise, fall
     - ``vbn`` pole
     - Outcome
   * - c75cf40
     - 2.46 %
     -
     - 261 MHz
     - the spur bench's mean -28.9 dBc at ss_hot
   * - one N and one P starving device shared by the two inverters
     -
     -
     -
     - ``mid`` and ``out`` joined through both switches at every edge, lock moved to band 15
   * - 1.6 kOhm source degeneration of every stack, diodes in ratio
     - 1.92 %
     -
     - 148 MHz
     - lock at 0.41 V, rise and fall 9.5 ps apart; 3.2 kOhm locked at 0.59 V, outside the window
   * - stacks of eight 64-fin devices
     - 1.63 % (stage delay)
     -
     - 147 MHz
     - pole under 300 MHz
   * - line and bias scaled by 3.6 (diodes at three times)
     - 1.32 %
     -
     - 258 MHz
     - spur mean -34.3 dBc at ss_hot; pole under 300 MHz
   * - line scaled by 4, diodes at 4.5 times (not committed)
     - 1.34 %
     - 0.83, 0.79 %
     - 376 MHz
     - misses 1.3 %
   * - line scaled by 5, diodes at 4.5 times (32b9688)
     - 1.20 % (1.31 % at tt)
     - 0.76, 0.70 % (0.81, 0.82 % at tt)
     - 376 MHz
     - misses 1.3 % at tt
   * - line scaled by 6, diodes at 4.5 times (36a98c2)
     - 1.11 %
     - 0.71, 0.64 %
     - 375 MHz
     - meets the spacing budget at tt and ss_hot; rise and fall 2.0 ps apart at ff_cold, whose
       seeds found no operating point

On the line scaled by four, the nominal stage delays were 248.25 and 247.67 ps, the lock point
0.3235 V and K 0.123 at ss_hot. The difference between the rising and falling delays grows with
the scaling (0.58, 0.76 and 0.96 ps at ss_hot for four, five and six, the rising delay the
slower), and at tt it runs the other way (the falling delay slower by 0.52 ps at five and 0.42 ps
at six). The N diode's ratio is left at 11/12, where tt and ss_hot lie within 1 ps, and ff_cold
(2.0 ps, the falling delay the slower) needs the fix given in the design failure notes.

Results
-------

The line bench (``signoff sim signoff/iriedge.toml line --corner C``, four workers) ran on the
schematic's transistors of 06c6834 at ss_hot and of b796aad at tt and ff_cold, and the spur
bench (``signoff sim signoff/iriedge.toml spur --corner ss_hot``, four workers) on 3d26f35. Their
netlists are those of 36a98c2 with comments changed, and the spur bench's offset method replays
its stage edges through 167 Ohm (design failure notes).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - ``fmin_ghz``
     - at most 3.2 GHz
     - 0.926
     - 0.730
     - 1.23
   * - ``fmax_ghz``
     - at least 4.0 GHz (4.4 at ss_hot for margin)
     - 8.10
     - 6.59
     - 9.63
   * - ``overlap_pct``
     - at least 10 %
     - 95.4
     - 93.0
     - 96.9
   * - line bench CPU-minutes
     -
     - 9.6
     - 12.7
     - 15.3

The spur bench at ss_hot (band 0, 9.8 minutes on four workers, 21.4 CPU-minutes of which 3.7
for the nominal static error) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Line scaled by six
     - Line scaled by 3.6 (review trial)
   * - ``mean_dbc``
     - at most -32 dBc (stretch -38)
     - -34.35
     - -34.3
   * - ``worst_dbc`` (seed)
     -
     - -27.35 (20)
     -
   * - ``nominal_dbc``
     -
     - -36.63
     -
   * - ``rayleigh_gap_db``
     - at most 3 dB
     - 0.31
     - 0.27
   * - ``lost_edge_seeds``
     - 0
     - 0
     - 0
   * - ``duty_mean_pct`` (min, max, sigma)
     -
     - 39.68 (35.95, 42.03, 1.90)
     -
   * - ``spe_nominal_ps``
     -
     - -3.79 (code 6)
     -

The sigma of the spacing's rise minus fall fell from 1.32 to 1.11 %, yet the mean spur stayed at
-34.3 dBc, because the nominal line now carries a spur of its own (-36.6 dBc, against -47.6 dBc
from the spur bench at ss_hot on b8d9b1f). In its record (seed 0, ss_hot) the rising stage delays
are 248.3, 250.4, 248.1, 250.4 and 249.1 ps and the falling ones 247.5, 249.8, 246.8, 248.4 and
247.9 ps, so the falling edges walk by about 1 ps a stage and the stages alternate by 2 ps, while
``vbn`` and ``vbp`` move by 2.6 and 2.5 mV peak to peak with the switching. Each tap's rising and
falling spacing differ by 0.2 to 2.0 ps. The ``clk_out`` duty of 39.3 % on the nominal devices
(high for 93 to 102 ps of each 250 ps cycle) lies far from 50 %, and the seeds' 36 to 42 % lie
under the 43.3 to 60.6 % that the sixth design review gives for c75cf40 (R6-6). Every seed kept
five ``clk_out`` edges in each period.

The loop, model, offset, ripple and logic benches have not been run on this line. The pump code
is to be retuned for its loop gain first, and the loop bench's early level read (sixth design
review) is being mended.
