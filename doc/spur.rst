Spur bench
==========

The edge combiner sums the five taps t1 to t5, so its output repeats every reference period and
any unevenness in the tap edges puts tones at multiples of fref beside the carrier at 5 fref. The
largest is the spur at fc - fref (4 fref). Mismatch in the stages, the tap buffers and the
combiner spreads the tap delays, and the loop's static phase error stretches the line to T plus
that error, which adds a sawtooth to the tap positions. The spur bench measures the spur on the
schematic's transistors over 20 fixed mismatch seeds and holds the specification's row on the
mean spur before the trim (``mean_dbc``, at ss_hot). It also compares that mean with the Rayleigh
estimate of Ojani et al., "Modeling and Analysis of Harmonic Spurs in DLL-Based Frequency
Synthesizers" (sections III and IV), from the tap delay spread and the static errors that the
same run measures (``rayleigh_gap_db``, at tt).

Testbench
---------

Each seed draws one threshold offset for every device of the pump, the bias block, the detector,
the line (its stages and tap buffers) and the combiner, in that order, with a sigma of 25 mV over
the square root of the fin count (mismatch helper, NumPy's default generator, seeds 1 to 20).
The output buffer stays nominal. The nominal devices are run alongside as seed 0. Every seed runs
its decks one after another in its worker's run folder:

1. a short line deck, which measures the line at a first guess of ``vctrl``,
2. the record deck, which holds the line at the corrected ``vctrl`` and gives the spectrum, run
   again at a better ``vctrl`` when the line's span misses its target.

The band is the one that the offset bench uses, the band whose line is nearest one period from
below at mid-supply. The nominal line is measured at mid-supply and 30 mV below it, and its lock
voltage and delay gain follow by a straight line. Three more nominal decks, at that lock voltage,
at mid-supply and 30 mV below it, give the span curve that sets each seed's first record (see
below).
All decks come from the shared line deck (``benches/lib/linedeck.py``), which the line, ripple and
plot scripts also use.

Static error
------------

The loop stretches the line to T plus its static phase error. A static error that every tap takes
in proportion to its position puts a sawtooth on the taps, which lands at fc - 2 fref and not at
the spur, so the bench measures one static error a corner, on the nominal devices, and drives
every seed's line with it. It is measured by the offset bench's own function
(``nominal_static_error`` in ``benches/offset.py``) at the spur bench's band and nominal lock
voltage, in the spur bench's own run: the nominal power-up, the trim step at code 12 and the trim
walk from code 8, as the offset guide describes. The error after the walk is the target, and the
bench prints it as ``spe_nominal_ps``.

A deck that ngspice does not complete is run again with its next start: gmin stepping then
source stepping for the line decks, and a 5 ps then a 2 ps maximum step for the static error
decks. Only the final start's ngspice messages reach the bench's output, because signoff voids a
run whose output holds an ngspice error line. The log file of a replaced start stays in the run
folder.

Line setting and record
-----------------------

The record deck holds the seed's line, the combiner and the output buffer. The reference comes
from the bench's 20 ps source through an INVx2 and an INVx4, with 51 % duty. Each tap carries
the detector's receiver, the combiner drives ``dll_obuf``, and ``clk_out`` carries 20 fF and an
INVx4. A source holds ``vctrl``, and the bias block makes ``vbn`` and ``vbp`` from it.

The line spans the stage outputs ``n0`` to ``n5``, where the offset bench reads its skew, and
its span is the time from a rising edge at ``n0`` to the same reference edge at ``n5``. The bench
sets it to T plus the nominal static error:

- The first guess is the nominal lock voltage moved by the static error over the nominal delay
  gain.
- A short deck (two reference edges, run to 3.2 ns so that a line of 1.5 ns still passes the
  second one) reads the span of the second edge.
- The nominal line's second-edge span is a quadratic in ``vctrl`` through its three curve decks
  (1316.8, 1248.2 and 1184.5 ps at 0.320, 0.3348 and 0.350 V at tt).
  A seed's short span places the seed on that curve, and the seed's curve is taken as the
  nominal one moved along ``vctrl`` by that amount, as a threshold offset in the starving devices
  moves it. The first record runs where the moved curve gives the target less the nominal line's
  settling shift (the settled span less the second edge's span, +1.64 ps at tt and +3.26 ps at
  ss_hot).
- The record deck runs six reference periods. The mean span over its last two must lie within
  0.3 ps of the target. Otherwise ``vctrl`` is corrected by the moved curve's slope after the
  first record and by the secant of the last two records after that, up to three records.

A stage node's edge is where it crosses half the supply. A tap's edge is where its true and
complement outputs cross, because that is where its combiner pair switches, so the tap edge
carries the complement path's offset too.

The spectrum is read over the last two reference periods (5.1 to 7.6 ns), after four periods
from the operating point. The bench fails if any tap edge moves by more than 0.1 ps between the
periods of the record. On the record decks of the whole CI run of 183cab3 (four record periods)
a record that starts after three periods moved a tap edge by up to 0.25 ps at tt and 0.40 ps at
ss_hot between its periods, so the warm-up stays at four periods. Two record periods from the
same place gave the spectrum of four within 0.05 dB on every seed, the same worst tap move and the
same mean spur within 0.01 dB, at both corners.

Spectrum
--------

The bench takes the FFT of the combiner's differential output ``outp - outn``. This is the sum
of the five steered pair currents through the load resistors, so it is the summing combiner that
the Rayleigh estimate describes, with the pairs' own current and timing mismatch in it. The
output buffer's ``clk_out`` is a limited copy whose spur is also printed (``clk_out_mean_dbc``).
The record is resampled onto 8192 even points and the amplitude of the 4 fref bin is divided by
that of the 5 fref bin. Two whole periods put every harmonic of fref exactly on a bin, so no
window is needed (a Hann window gives the same ratio, see the unit tests).

The mean spur is 20 log10 of the mean of the 20 amplitude ratios, the Rayleigh mean of design
review DR-8. The bench also prints the largest seed and its number.

The 3 fref bin gives the tone at fc - 2 fref in the same way, and its Rayleigh mean over the same
seeds is printed beside the spur (``mean_2fref_dbc``). The static error and any error that moves
both edges of a stage alike land there, so it shows what the spur row leaves out.

Output edges
------------

A line whose falling edges drift far from its rising ones can make the combiner's output stay
put for part of a period, so ``clk_out`` loses pulses while the mean spur hides it. The bench
counts the rising edges of ``clk_out`` (mid-supply, counted again only after the output has
fallen below 40 % of the supply) in each of the two reference periods of the record. The periods
are cut in the widest gap between output edges, so an edge near a cut is never counted twice.
Every period must hold five edges. ``lost_edge_seeds`` is the number of seeds 1 to 20 with a
period that holds more or fewer, and the seeds are logged.

Output duty cycle
-----------------

``clk_out`` carries both of its edges to the link, and the loop locks only the rising edges of
the line, so the falling edges can drift from the rising ones. The bench reads the duty cycle of
``clk_out`` in each record: from the first rising edge of the record over ten output cycles (two
reference periods), the time above half the supply over the time of the ten cycles. Rising and
falling edges are counted as for the output edges, with the same 40 % re-arming level. Every
cycle must hold exactly one falling edge and the ten cycles must last two reference periods
within half an output cycle, otherwise the seed fails, so a lost or doubled edge never moves the
figure. The bench prints each seed's duty cycle, and their mean, smallest, largest and sample
sigma over seeds 1 to 20.

The bench's reference has 51 % duty, which alone moves the output's duty by about +5 % (the loop
guide, Duty cycle), so the figures sit above 50 % on nominal devices. On the AC-coupled output
buffer (the output buffer guide) the run of aa7b8ae at ss_hot (``signoff sim
signoff/iriedge.toml spur --corner ss_hot``, ``IRIEDGE_WORKERS=2``, schematic, 22.8 CPU-minutes)
gave a mean of 53.95 %, 49.34 to 57.37 % over the seeds (sigma 2.51 %) and 53.30 % on the nominal
devices, against 43.3 to 58.0 % (sigma 4.52 %) on the former buffer. The same run gave
``mean_dbc`` -28.90 dBc, ``mean_2fref_dbc`` -29.64 dBc and ``nominal_2fref_dbc`` -42.51 dBc. The
buffer carries no mismatch in this bench, so the spread that is left comes from the line, the
taps and the combiner.

Rayleigh estimate
-----------------

``model/spur.py`` computes the Fourier coefficients of the tap sum at harmonics 4 and 5 to first
order in the edge errors (the paper's section III), takes the spur coefficients' cosine and
sine parts as zero-mean Gaussians, and gives the mean spur over carrier as sigma_cof
sqrt(pi / 2) / E[C] (section IV). The edge errors are built from the quantities that the bench
measures on the 20 seeds:

- the sigma of a stage's rising and falling delay, from ``n0`` to ``n5``, which adds up along the
  line while the loop takes away the mean of the rising delays,
- the sigma of a tap buffer's rising and falling delay, from ``n1`` to the crossing of ``t1``
  and ``t1b`` and so on, which does not add up,
- the one nominal static error, which stretches every seed's line alike,
- the nominal tap duty and the nominal falling minus rising stage delay.

Each sigma is taken over the seeds' deviations from the nominal line, less each seed's own mean.
The tap buffers and the falling delays are not in the paper's model, and they enter here in the
same way as its stage errors. A fixed part (the mean static error and the fall offset) enters the
coefficients' second moments. The unit tests check the estimate against 20,000 random lines of
the same spread, within 0.5 dB.

``edge_mean_dbc`` is the same exact Fourier form applied to each seed's measured tap edges,
without any statistics. It checks the FFT against the edges on the real waveforms.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``mean_dbc``
     - 20 log10 of the mean spur-to-carrier amplitude ratio over seeds 1 to 20 (the
       specification's row at ss_hot, stretch -38 dBc)
   * - ``worst_dbc``, ``worst_seed``
     - the largest seed
   * - ``nominal_dbc``
     - the nominal devices
   * - ``mean_2fref_dbc``, ``nominal_2fref_dbc``
     - the same mean at fc - 2 fref, and the nominal devices' level there
   * - ``clk_out_mean_dbc``, ``edge_mean_dbc``
     - the same mean from ``clk_out`` and from the tap edges
   * - ``rayleigh_dbc``, ``rayleigh_gap_db``
     - the Rayleigh estimate and its distance from ``mean_dbc`` (the specification's row at tt)
   * - ``sigma_td_pct``
     - sigma of the tap-to-tap delays (t0 to t1 and so on, rising and falling) over td = T/5
   * - ``sigma_stage_rise_pct``, ``sigma_stage_fall_pct``
     - sigma of a stage's delay over td
   * - ``sigma_tap_rise_ps``, ``sigma_tap_fall_ps``
     - sigma of a tap buffer's delay
   * - ``lost_edge_seeds``, ``nominal_lost_edges``
     - seeds whose ``clk_out`` loses or gains an edge in a reference period (the specification's
       row at tt and ss_hot), and the same for the nominal devices
   * - ``spe_nominal_ps``
     - the nominal static error after the trim walk, which every seed's line spans beyond T
   * - ``duty_mean_pct``, ``duty_min_pct``, ``duty_max_pct``, ``duty_sigma_pct``
     - duty cycle of ``clk_out`` over seeds 1 to 20: mean, smallest, largest and sample sigma
   * - ``nominal_duty_pct``
     - the same for the nominal devices
   * - ``periodic_gap_worst_ps``
     - settling check of the record
   * - ``static_error_cpu_min``, ``cpu_min``, ``wall_min``
     - CPU of the static error, CPU of every ngspice run, and the bench's wall time

The run folder also holds ``spur_table.csv``, one row a seed with its ``vctrl``, span, spur,
tone at fc - 2 fref, edge counts, ``clk_out`` duty cycle and tap delays.

Running
-------

Run one corner with ``make spur CORNER=ss_hot`` (``tt`` when none is given), or with
``signoff sim signoff/iriedge.toml spur --corner ss_hot``. The configuration runs the bench at tt
and ss_hot only, where its rows stand. It runs ``IRIEDGE_WORKERS`` seeds at a time (2 when
unset), one ngspice process and one run folder each.

Results
-------

The figures below are on the schematic's transistors, band 1 at tt and band 0 at ss_hot, from
``signoff sim signoff/iriedge.toml spur --corner tt`` and ``--corner ss_hot`` at 43920b8 with one
worker (``IRIEDGE_WORKERS=1``). The whole CI run of 183cab3, the bench before the changes of this
version, is given beside them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - tt, 183cab3
     - ss_hot, 183cab3
     - Limit
   * - ``mean_dbc``
     - -27.41 dBc
     - -28.73 dBc
     - -27.38 dBc
     - -28.72 dBc
     - at most -32 dBc at ss_hot (stretch -38 dBc)
   * - ``worst_dbc`` (seed)
     - -19.91 dBc (7)
     - -20.13 dBc (7)
     - -19.90 dBc (7)
     - -20.12 dBc (7)
     -
   * - ``nominal_dbc``
     - -40.05 dBc
     - -45.09 dBc
     - -46.20 dBc
     - -45.02 dBc
     -
   * - ``clk_out_mean_dbc``, ``edge_mean_dbc``
     - -27.12, -27.49 dBc
     - -28.08, -28.92 dBc
     - -27.06, -27.48 dBc
     - -28.07, -28.91 dBc
     -
   * - ``rayleigh_dbc``, ``rayleigh_gap_db``
     - -27.65 dBc, 0.24 dB
     - -29.12 dBc, 0.39 dB
     - -27.65 dBc, 0.27 dB
     - -29.12 dBc, 0.40 dB
     - gap at most 3 dB at tt
   * - ``lost_edge_seeds``
     - 0
     - 0
     - 0
     - 0
     - 0 at tt and ss_hot
   * - ``duty_mean_pct``, ``duty_min_pct``, ``duty_max_pct``
     - 53.24, 45.76, 59.85 %
     - 50.59, 43.79, 56.78 %
     - not printed
     - not printed
     -
   * - ``duty_sigma_pct``, ``nominal_duty_pct``
     - 4.04, 52.79 %
     - 3.74, 50.33 %
     - not printed
     - not printed
     -
   * - ``sigma_td_pct``
     - 1.84 %
     - 1.58 %
     - 1.85 %
     - 1.58 %
     -
   * - ``sigma_stage_rise_pct``, ``sigma_stage_fall_pct``
     - 1.89, 1.83 %
     - 1.56, 1.57 %
     - 1.89, 1.83 %
     - 1.56, 1.57 %
     -
   * - ``sigma_tap_rise_ps``, ``sigma_tap_fall_ps``
     - 1.73, 0.95 ps
     - 1.49, 0.98 ps
     - 1.73, 0.93 ps
     - 1.49, 0.98 ps
     -
   * - ``spe_nominal_ps``
     - -1.01 ps
     - -3.49 ps
     - -1.01 ps
     - -3.49 ps
     -
   * - ``periodic_gap_worst_ps``
     - 0.016 ps
     - 0.040 ps
     - 0.016 ps
     - 0.043 ps
     - 0.1 ps (bench's own check)
   * - ``static_error_cpu_min``, ``cpu_min``, ``wall_min``
     - 5.9, 32.5, 33.1
     - 5.7, 25.5, 25.9
     - 4.1, 40.5, 23.5
     - 4.2, 39.1, 23.1
     - ``cpu_min`` 15 a corner (architecture, Budgets)

At tt the mean moved by -0.02 dB against 183cab3, and every seed above -40 dBc by at most 0.35 dB.
Seeds 10 and 13 moved by 6.2 and 1.7 dB (-55.7 against -61.9 dBc, -44.6 against -43.0 dBc), with
spans 0.18 and 0.38 ps from those of 183cab3's records, both inside the tolerance. The nominal line
gives -40.1 dBc at the 5 ps step against -46.2 dBc on 183cab3's 2 ps record. At ss_hot the mean
moved by -0.02 dB against 183cab3 and every seed by at most 0.19 dB. The ss_hot run needed 28
records for 21 lines, against 58 in 183cab3.

The mean spur misses the specification's row by about 3 dB at ss_hot. The nominal line sits near
-40 dBc at the 5 ps step, so the spur is the line's mismatch (``sigma_td_pct``), and the row
needs about 0.6 % of td a stage. Each seed's spur also moves with its line's span inside the
0.3 ps tolerance: seeds near -40 dBc move by about 1 dB between runs that land at different
points of it (design failures, Spur bench cost cuts that did not hold), while the mean moves by
hundredths of a dB.

The duty cycle of ``clk_out`` is set by where the falling edges of the taps sit against the rising
ones, which the loop does not hold. On the cf476ce sizes (stage spread 3.9 % of td) seed 20's
falling edges ran 0.067 T later than its rising ones by t5, falling and rising edges of different
taps came within a few ps of each other, and ``clk_out`` lost pulses. On the matched line no seed
loses an edge, and the duty cycle spreads as the table gives.

CPU
---

The architecture gives the bench 15 CPU-minutes a corner. The CPU guide (Spur bench) gives where the
CPU goes, the changes made and their effect. With one worker on the shared machine the bench took
32.5 CPU-minutes at tt and 25.5 at ss_hot, against 40.5 and 39.1 in 183cab3. At 183cab3's cost an
iteration the tt run would have taken about 18.5, so the bench still misses its target.

Which devices set the spread
----------------------------

Each ss_hot seed's stage and tap buffer delays were fitted by least squares against the threshold
offsets drawn for that stage's or tap's own devices, with one free offset a seed for the shift
that ``vctrl`` takes up. The fit leaves 0.6 to 0.8 ps of the stage spread and 0.3 to 0.5 ps of the
tap spread unexplained. The sigma that each device group adds, in ps of delay, is:

.. list-table::
   :header-rows: 1

   * - Group
     - Stage rise
     - Stage fall
     - Tap rise
     - Tap fall
   * - stage switches (4 fins, ``Mna3`` and ``Mpb3`` on the rising edge)
     - 4.6, 4.0
     - 4.3, 4.3
     -
     -
   * - starving stacks (2 x 16 fins)
     - 2.8, 1.6, 1.3, 0.7
     - 2.0, 1.5, 1.4, 1.1
     -
     -
   * - tap input inverter (2 fins)
     -
     -
     - 4.7, 1.7
     - 3.6, 1.9
   * - bank switches and keepers, tap output stages
     - under 0.3 each
     - under 0.3 each
     - under 0.6 each
     - under 0.6 each

The switches and the tap's input inverter turn on where the slow starved edge before them crosses
their threshold, so their threshold offset moves the delay by about 0.35 ps/mV (0.27 ps/mV for
the tap), against 0.2 to 0.45 ps/mV for a starving device. They carry three quarters of the
stage's delay variance and nearly all of the tap buffer's.

By the Rayleigh estimate, switches of 36 fins, starving devices of 64 fins and a tap input
inverter of 18 fins would bring ss_hot to about -32 dBc, on the limit, and starving devices of 144
fins to about -33 dBc. The switch and tap gates add about 5 fF and 2.4 fF to every stage node,
which the fixed bank capacitance (7.5 fF) must give back to keep the range. The starving stacks
load the bias lines: 448 fins on each line now, 1792 fins (about 0.14 pF) at 64 fins, 4032 fins
(about 0.31 pF) at 144 fins, at the 0.076 fF a fin of design review DR-8, which lowers the
bias-line pole by the same four or nine times. That pole must stay above 300 MHz, and it has not
been measured. No resize has been simulated.
