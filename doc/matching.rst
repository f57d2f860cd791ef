Line matching
=============

Every threshold that a slow starved edge crosses turns its own offset into delay, as the offset
over the slew at the crossing. In a starved chain the slew follows the delay, so the relative
error of one crossing is about sigma_Vt / 0.35 V whatever the current, and only area at the
crossings brings it down. The line is therefore sized so that every crossing of a slow edge has
area: the stage switches, the starving stacks, the tap input inverter and the combiner pairs.
The spur that this spread makes is described by Ojani et al., "Modeling and Analysis of Harmonic
Spurs in DLL-Based Frequency Synthesizers" (sections III and IV), and measured by the spur bench
(see the spur guide).

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - Now
     - Reason
   * - stage switches
     - 4 fins
     - 128 fins
     - 2.2 mV at the crossing of the slow edge
   * - starving stacks
     - 2 x 16 fins
     - 8 x 128 fins
     - one device of 1024 fins at eight times the length
   * - bank
     - 7.5 fF fixed, cunit 0.6 fF, switches 1 fin a unit
     - no fixed capacitance, cunit 1.8 fF, switches 3 fins a unit
     - the switch and tap gates add about 30 fF a node, and the bank keeps its span
   * - tap input inverter
     - 2 fins
     - 128 fins
     - 2.2 mV at the crossing of the stage output
   * - tap output and complement inverters
     - 6 and 2 fins, 1-fin cross pair
     - 12 and 12 fins, 2-fin cross pair
     - the larger combiner gates, and the complement path's own offset
   * - combiner pairs and tails
     - 8 and 16 fins
     - 48 fins, tails of 4 x 64 fins
     - the pair offset over the gate slew, and alike tail currents
   * - bias diodes
     - 2 x 16 fins, 1:1 with a stack
     - 8 x 768 fins, 6:1 with a stack
     - the bias-line pole with 14 stacks on each line
   * - V-I converter, ``Rcomp``
     - 8 fins and 2 kOhm, 10 kOhm
     - 80 fins and 200 Ohm, 1 kOhm
     - ten times the diode current, with the supply term at its former share
   * - pump mirror
     - 2 x 4 fins (1/4 of the diode)
     - 8 x 13 fins (1/59 of the diode)
     - holds the loop gain (see below)

The stage current rose about 1.5 times and the diode current about ten times. The line's range
did not need the fixed bank capacitance any more, because band 0 at ss_hot still reaches well
above 4.4 GHz without it.

Budget
------

The figures are from the matching bench at ss_hot (band 0, ``vctrl`` 0.3447 V) on commit
820ec4e. Each sigma is over seeds 1 to 20 against the nominal line, less each seed's own mean.

.. list-table::
   :header-rows: 1

   * - Group
     - Target
     - Measured
     - Met
   * - stage delay, rising and falling
     - 0.6 % of td
     - 1.22 %, 0.98 %
     - no
   * - tap buffer delay, rising and falling
     - 0.6 ps
     - 1.78 ps, 1.16 ps
     - no
   * - combiner pair skew
     - 0.5 ps
     - 0.54 ps
     - no
   * - tap spacing, rising and falling
     -
     - 1.09 %, 1.10 %
     -
   * - bias-line pole, ``vbn`` and ``vbp``
     - above 300 MHz
     - 385 MHz, 717 MHz
     - yes
   * - loop gain K
     - at least 0.071 at ss_hot
     - 0.137
     - yes

A least-squares fit of the seeds' delays against their drawn offsets splits the stage spread
(ss_hot, the sizing before the last pump and tail change, same stage). The starving stacks still
give 1.0 to 2.0 ps each and the switches 0.7 to 1.1 ps each. Both switches of an inverter count
on each edge, because the device that turns off shares the crossing with the one that turns on.
The stacks sit in moderate inversion at the lock point (``vbn`` 0.335 V at ss_hot), where their
current error per volt of offset is about 15 times, and the device next to the switch carries
more of it than the one at the rail, so a stack of k devices is less than k times as good as one
device. The large tap input kicks the line node through its gate-drain capacitance as it switches,
which moves the stage delay read at half the supply by about 0.6 ps/mV of its threshold and the
tap delay by the opposite amount. That is why the stage and tap spreads exceed their budget
more than the tap spacing does. The spacing is what the combiner sees.

Loop gain and bias line
-----------------------

The loop removes K = Icp |dD/dvctrl| / Cloop of its error a cycle. The matching bench takes Icp
and Cloop from the model bench's pump deck (both switches of the pump alone, ``vctrl`` held at the
lock point, and the AC capacitance on ``vctrl`` at 10 MHz), and dD/dvctrl from two runs of the line
bench's deck at mid-supply and 30 mV below it, in the band that the offset bench uses. On the
cf476ce netlists at ss_hot it gives 0.077 (1935 ps/V, 10.2 uA, 258 fF), against the 0.071 that the
loop bench measured.

Once the switches no longer limit the delay, the delay gain at the ss_hot lock point rises from
1.9 to 4.7 ns/V and the gain no longer collapses at ss_hot. With the pump current held, K at
ff_cold rose to 0.47, so the pump mirror was cut to 13 fins against the diode's 768.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, ``vctrl``
     - dD/dvctrl
     - Icp
     - Cloop
     - K
     - ``vbn``, ``vbp`` pole
   * - ss_hot
     - 0, 0.3447 V
     - 4743 ps/V
     - 7.50 uA
     - 260 fF
     - 0.137
     - 385, 717 MHz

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
   * - ``k_up``, ``k_dn``, ``icp_up_ua``, ``icp_dn_ua``, ``cloop_ff``, ``delay_gain_ps_per_v``
     - loop gain at the lock point and what it is made of
   * - ``pole_vbn_mhz``, ``pole_vbp_mhz``
     - bias-line pole

Run it with ``CORNER=ss_hot python3 benches/matching.py``, with ``IRIEDGE_WORKERS`` seeds at a
time (3 when unset). It takes about 13 CPU-minutes at ss_hot on the present sizing. With the
argument ``bias`` it measures only the lock point, the loop gain and the bias-line pole, in about
3 CPU-minutes, and it also runs at ff_cold, where the record deck finds no operating point.

Attempts
--------

Every attempt was measured with the matching bench at ss_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Stage rise, fall
     - Tap rise, fall
     - Spacing rise, fall
     - Pair
     - K, pole ``vbn``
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
   * - 2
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

Attempt 1 has 128-fin switches, stacks of four 64-fin devices, a 64-fin tap input, 48-fin pairs
on 32-fin tails and diodes of four 192-fin devices at three times a stage's current. Its line
bench gave 0.69, 6.15 GHz and 93.7 % at ss_hot, 0.88, 7.59 GHz and 95.8 % at tt, and 1.18,
9.07 GHz and 97.3 % at ff_cold (``fmin_ghz``, ``fmax_ghz``, ``overlap_pct``).

Attempt 2 made the stacks eight 128-fin devices, the tap input 128 fins and the diodes eight
768-fin devices at six times a stage's current. The stacks halved their share, but the larger tap
input kicked the line node harder, so the stage spread fell only a little. At ff_cold its loop
gain was 0.47 (band 4, 5299 ps/V, 17.4 uA, 195 fF) with a ``vbn`` pole of 565 MHz.

Attempt 3 keeps the stage of attempt 2, cuts the pump mirror from 20 to 13 fins, stacks the
combiner tails and widens the tap's complement inverter. The tap spacings from attempts 1 to 3
were read from the bench's saved records with the same sigma before the bench printed them.
