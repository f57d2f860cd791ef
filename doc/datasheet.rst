iriedge clock multiplier
========================

iriedge is a clock-multiplying delay-locked loop for the forwarded clock of a die-to-die link. It
multiplies a reference of 640 to 800 MHz by five, so an 800 MHz reference gives a 4.0 GHz clock
and 640 MHz gives 3.2 GHz. It is built on ASAP7 low-threshold FinFETs on one 0.7 V supply, which
it shares with neighbouring logic, and it calibrates itself from a 200 MHz logic clock. It is a
pre-layout design on the kit's predictive models, so every analog figure below comes from the
schematic or from the real-number model.

A delay line of five starved stages spans one reference period. The phase detector (PD) compares
the first tap t0 with the last tap t5, and the charge pump moves the control voltage ``vctrl`` on
the loop capacitor until the line delay equals the period. A V-I converter turns ``vctrl`` into
the starve currents. A 5-bit capacitor bank in every stage selects one of 32 bands. A 7-bit trim
of the pump's balance, with binary legs of Icp/128 to Icp/4 on the sink or on the replica sink,
nulls the static error that mismatch leaves. A current-summing combiner merges the rising and
falling edges of the five taps into ten edges a period, and an AC-coupled CML-to-CMOS buffer,
biased at its own trip point, drives ``clk_out``.

Block diagram
-------------

::

    ref --> stage 0 -+-> stage 1 -> stage 2 -> stage 3 -> stage 4 -> stage 5 -> dummy
                     t0          t1         t2         t3         t4         t5   (tap buffers)
                     |                 [edge combiner: five pairs, R loads]
                     |                          | CML at 5 x fref
                     |                [CML-to-CMOS buffer] -> clk_out
                     +-> [PD: PFD, window, guard, ref divider] <- t5, t1..t4 sampled on t0
                              | up, dn        | late, inwin, tq1..tq4, refdiv
                            [CP] -> vctrl -[loop capacitor, V-I bias]-> vbn, vbp, vbcp
    clk 200 MHz -> [iriedge_ctrl: sequencer, band search, lock detection, trim,
                    reference monitor, registers]
                              -> band[4:0], trim_sink[5:0], trim_replica[5:0], pump[3:0],
                                 cp_en, preset, guard_en
                              -> trim[6:0], locked, lol, cal_fail

The analog top level is the subcircuit ``dll_top`` (``spice/dll_top.sp``) and the logic is the
module ``iriedge_ctrl`` (``rtl/iriedge_ctrl.sv``). You connect them as the diagram shows. The
logic's ``tq[k-1]`` takes ``tq``\ *k* of ``dll_top``, and ``band[k]``, ``trim_sink[k]``,
``trim_replica[k]`` and ``pump[k]`` drive ``band``\ *k*, ``trim``\ *k*, ``trimr``\ *k* and
``pc``\ *k*. The 7-bit ``trim[6:0]`` is the code from which the two leg buses are decoded,
and it drives no pin of ``dll_top``.

Pins
----

.. list-table:: ``dll_top``
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V supply and ground
   * - ``ref``
     - in
     - reference clock, 640 to 800 MHz, CMOS levels
   * - ``clk_out``
     - out
     - output clock at five times the reference, CMOS levels
   * - ``band0`` to ``band4``
     - in
     - bank code, a larger code gives a longer delay
   * - ``trim0`` to ``trim5``, ``trimr0`` to ``trimr5``
     - in
     - binary trim legs of Icp/128 (``trim0``) to Icp/4 (``trim5``) on the pump's sink, and the
       same legs on the replica sink (``trimr0`` to ``trimr5``), whose current the servo copies
       into the source. All low is the nominal balance. The logic decodes them from its 7-bit
       trim code
   * - ``pc0`` to ``pc3``
     - in
     - pump current code, Icp is (4 + code) / 8 of the code-4 current. The logic sets it from
       the band
   * - ``cp_en``
     - in
     - charge pump enable. Low parks both pump currents on the dump node
   * - ``preset``
     - in
     - holds ``vctrl`` at mid-supply
   * - ``guard_en``
     - in
     - false-lock guard. While it is high, a tap pattern other than 0011 forces ``dn`` (line
       too short) or ``up`` (line too long)
   * - ``late``
     - out
     - 1 when t5 comes after t0, from the PD's centre sampler
   * - ``inwin``
     - out
     - 1 when t5 rises within the window about t0, one inverter-pair delay either way
   * - ``tq1`` to ``tq4``
     - out
     - taps t1 to t4 sampled on t0, 0011 in lock
   * - ``refdiv``
     - out
     - t0 divided by 32

.. list-table:: ``iriedge_ctrl``
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - 200 MHz logic clock, asynchronous to the reference
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``reg_addr[3:0]``, ``reg_wdata[7:0]``, ``reg_we``
     - in
     - register write port, written on the rising edge of ``clk``
   * - ``reg_rdata[7:0]``
     - out
     - register read data, combinational from ``reg_addr``
   * - ``late``, ``inwin``, ``tq[3:0]``, ``refdiv``
     - in
     - from ``dll_top``, each through two synchronising flops
   * - ``band[4:0]``, ``pump[3:0]``, ``cp_en``, ``preset``, ``guard_en``
     - out
     - to ``dll_top``
   * - ``trim_sink[5:0]``
     - out
     - legs on the sink (``trim0`` to ``trim5``), code - 64 above code 64 and 0 below it
   * - ``trim_replica[5:0]``
     - out
     - legs on the replica sink (``trimr0`` to ``trimr5``), 64 - code below code 64 (63 at
       code 0) and 0 from 64 up
   * - ``trim[6:0]``
     - out
     - trim code, 64 is the nominal balance and a larger code a stronger sink
   * - ``locked``
     - out
     - asserted in lock (TRACK)
   * - ``lol``
     - out
     - set when lock is lost, cleared on the next lock or by reset
   * - ``cal_fail``
     - out
     - calibration failed, or the reference is absent or out of range

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
   * - supply ``vdd``
     - 0.665 to 0.735 V (0.7 V, 5 % either way)
   * - junction temperature
     - -40 to 125 C
   * - process
     - ASAP7 LVT, typical, slow and fast
   * - reference frequency
     - 640 to 800 MHz
   * - reference duty cycle
     - 50 % within 1 % at its source. The testbenches use 51 %
   * - reference drive
     - 20 ps edges through inverters the size of the kit's INVx2 and INVx4
   * - logic clock
     - 200 MHz
   * - ``clk_out`` load
     - 20 fF and an inverter the size of INVx4
   * - static inputs
     - CMOS levels through about 1 kOhm

The corners are tt (0.7 V, 25 C), ss_hot (ss, 0.665 V, 125 C, resistors 20 % and capacitors 15 %
high) and ff_cold (ff, 0.735 V, -40 C, resistors 20 % and capacitors 15 % low).

Start-up and calibration
------------------------

After ``rst_n`` is released the logic runs its sequence on its own, because the enable bit resets
to 1. The times are in cycles of the 200 MHz ``clk``.

1. SETTLE (32 cycles, 160 ns). ``preset`` holds ``vctrl`` at mid-supply with the pump off, and
   the reference monitor starts measuring ``refdiv``.
2. SEARCH (5 trials of 24 cycles, 0.6 us). A binary search from the top bit down sets each band,
   waits 8 cycles and takes 16 samples of ``tq`` and ``late``. The pump code follows every band
   that is set, one cycle later, from the table under Loop gain. It keeps the largest band whose
   delay at mid-supply does not exceed the period. The loop is closed only on a band whose
   pattern reads 0011.
3. ACQUIRE. ``preset`` is released and ``cp_en`` and ``guard_en`` are asserted. Lock is declared
   on four batches of 16 samples in a row, each with at least 12 samples that have ``inwin``
   high and the pattern 0011, once three such samples in a row have been read at or after the
   end of the fourth batch, about 65 cycles into ACQUIRE. If lock has not come within 96
   cycles, the band steps once toward the side that ``late`` shows and the loop closes again. A
   second timeout ends in FAIL.
4. TRACK. ``locked`` is asserted, and only while the lock detector holds lock. Every 128 cycles
   (640 ns) the trim reads 64 samples of the centre sampler's ``late`` and steps its code toward
   the sampler's zero. It steps four codes at a time, at most five times from its start code,
   then one code at a time back from the first reversal, at most four, and it ends at the second
   reversal within one code of the zero. A step after which ``inwin`` misses 4 of 16 samples is
   undone and ends the trim. Lock is lost after 8 misses of ``inwin`` within 16 samples, or at
   once when the pattern leaves 0011.

The same trim also steps in ACQUIRE when the loop reaches the edge of the window without lock.
In the model, lock comes at most 1.18 us after reset at tt and ff_cold and 1.30 us at ss_hot, for
references of 640 to 800 MHz (see Electrical characteristics). A reference that is absent for 16
cycles, or that the monitor reads out of range, is a reference fault. Every reference from 625
to 825 MHz reads in range. It ends a calibration in FAIL with ``cal_fail`` asserted, the pump off
and the band held, and in TRACK it raises ``lol``. With auto-relock set, a new calibration starts
when the fault clears. The control logic guide gives every timeout and case in full.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
   * - 0
     - CTRL
     - 0 enable, 1 auto-relock, 2 band override, 3 trim enable
     - 0x0B
   * - 1
     - BAND
     - 4:0 override band on write, present band on read
     - 16
   * - 2
     - STATUS
     - 0 locked, 1 lol, 2 cal_fail, 3 reference fault, 6:4 sequencer state (read only)
     - 0x00
   * - 3
     - TRIM
     - 6:0 trim code, 64 the nominal balance, loaded on write, present code on read
     - 64
   * - 4
     - PUMP
     - 3:0 pump current code of the present band (read only)
     - 0

The sequencer states are 0 RESET, 1 SETTLE, 2 SEARCH, 3 ACQUIRE, 4 TRACK, 5 LOL and 6 FAIL.
Clearing the enable bit returns the sequencer to RESET and clears the status. The override bit
and the BAND register are read on entry to SEARCH, so to force a band you clear the enable bit,
write BAND and CTRL with the override set, and then set the enable bit again. With the trim
enable bit cleared the code holds, so a code written to TRIM stays.

Electrical characteristics
--------------------------

The analog figures are on the schematic's transistors with 0.15 fF on every local net and no
layout. They come from the whole CI run of be30069 (``bash .ci/run`` on a clean clone with an
empty HOME, which runs ``signoff run`` of every bench at its corners), in which every bench gave
its figures and whose last line was ``SIGNOFF OPEN``. Later commits change documents only.
``benches/datasheet.py`` writes the table of every row at every corner from such a run, and that
table has not been written from this one.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - lowest and highest output frequency
     - at most 3.2 GHz, at least 4.0 GHz
     - 0.93, 8.10 GHz
     - 0.73, 6.59 GHz
     - 1.23, 9.63 GHz
   * - least overlap of adjacent bands
     - at least 10 %
     - 95.4 %
     - 93.0 %
     - 96.9 %
   * - lock from a 5 % short start
     - at most 100 ns
     - 10.9 ns
     - 15.4 ns
     - 12.9 ns
   * - static phase error in lock
     - at most 6 ps
     - +0.62 ps
     - +1.24 ps
     - +0.89 ps
   * - static phase error, worst of 20 mismatch seeds
     - at most 6 ps
     - 3.09 ps
     - 3.58 ps
     - 3.38 ps
   * - period spread
     - at most 6 ps
     - 2.96 ps
     - 3.38 ps
     - 3.44 ps
   * - loop bandwidth
     - 20 to 64 MHz
     - 39.3 MHz
     - 22.6 MHz
     - 36.2 MHz
   * - model against transistors, step settling
     - at most 20 %
     - 15.5 %
     - 8.3 %
     - 10.0 %
   * - power in lock at 4.0 GHz
     - at most 13 mW
     - 6.52 mW
     - (5.21 mW)
     - (8.85 mW)
   * - mean spur at fc - fref, 20 seeds
     - at most -32 dBc
     - (-34.74 dBc)
     - -33.92 dBc
     -
   * - mean spur at fc - fref, stretch goal
     - at most -38 dBc
     -
     - not met (-33.92 dBc)
     -
   * - Rayleigh estimate against the FFT mean
     - at most 3 dB
     - 0.87 dB
     - (0.35 dB)
     -
   * - seeds whose output loses or gains an edge
     - 0
     - 0
     - 0
     -
   * - period jitter, 10 mV of 50 MHz ripple, 640 MHz
     - at most 15 ps
     -
     - 7.51 ps
     -
   * - window high under the ripple
     - at least 0.75 of cycles
     -
     - 1.00
     -
   * - lock from preset codes, 640 to 800 MHz (model)
     - at most 2 us
     - 1.18 us
     - 1.30 us
     - 1.18 us
   * - random jitter, 1 to 400 MHz (estimate)
     - at most 5 ps rms
     - 0.76 ps
     - 0.98 ps
     - 0.73 ps
   * - logic bench failures, cases, reset unknowns
     - 0, at least 12, 0
     - 0, 54, 0
     -
     -
   * - setup and hold slack, route violations of the logic
     - at least 0 ns, 0
     - not built
     -
     -

A figure in parentheses is printed at a corner that the row does not judge. The static phase
error is t5 - t0 in lock, negative when the line is short, read over the last 16 cycles before
the period step. The spur rows are judged at ss_hot, and the spur bench also runs at tt, where no
seed loses an edge either. The spur bench does not run at ff_cold.

Loop gain
~~~~~~~~~

The loop removes a share K of its phase error each reference cycle, and the bandwidth follows
from the larger of K on the short side and on the long side of a period step. K grows with the
line's delay gain, which grows with the band's bank capacitance, so the logic lowers the pump
current as the band rises. The pump current is (4 + code) / 8 of the code-4 current, and the
code follows the band one ``clk`` cycle after every band that is set:

.. list-table::
   :header-rows: 1

   * - Band
     - 0 to 2
     - 3 and 4
     - 5
     - 6 to 10
     - 11 to 31
   * - Pump code
     - 6
     - 4
     - 2
     - 1
     - 0

Band 0 is picked only at the slow corner. It takes no higher code than band 1, because the
model's settling moves away from the transistors' as the code rises there (the charge pump guide
gives the runs). At 800 MHz the loop bench in the whole CI run of be30069 gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Pump code
     - K short
     - K long
     - Bandwidth
   * - tt
     - 2
     - 6
     - 0.243
     - 0.264
     - 39.3 MHz
   * - ss_hot
     - 0
     - 6
     - 0.156
     - 0.163
     - 22.6 MHz
   * - ff_cold
     - 5
     - 2
     - 0.203
     - 0.246
     - 36.2 MHz

The architecture's target is K from 0.17 to 0.34 at every corner, and ss_hot stays under it. At
640 MHz the ripple bench of the same run gives K of 0.138 at ss_hot (band 3). The gain at 640 MHz
has not been run at tt and ff_cold on the present design.

Output duty cycle
~~~~~~~~~~~~~~~~~

``clk_out`` carries both edges to the link, but the loop holds only the line's rising edges, so
the duty cycle is set by the match of the rising and falling paths and by the reference's own
duty. The testbenches drive the reference at 51 %. The loop bench reads the duty over the 16
cycles before the period step (79 output cycles). It also runs the combiner and output buffer
behind ideal tap edges at the reference's measured duty and at 50 %, and the difference of the
two is the reference's part, so the loop's duty less that part is the circuit's own share. The
spur bench reads the duty over ten output cycles of each of its 20 mismatch seeds. All figures
are from the whole CI run of be30069.

.. list-table::
   :header-rows: 1

   * - Corner
     - In lock, nominal devices
     - Reference's part
     - Own share
     - Cycle-to-cycle spread
     - 20 seeds, mean and sigma
     - 20 seeds, lowest to highest
   * - tt
     - 50.99 %
     - +0.79 %
     - 50.20 %
     - 1.54 %
     - 51.47 %, 1.16 %
     - 48.9 to 53.3 %
   * - ss_hot
     - 45.82 %
     - -1.42 %
     - 47.24 %
     - 1.96 %
     - 46.70 %, 0.92 %
     - 44.5 to 48.1 %
   * - ff_cold
     - 54.56 %
     - +2.30 %
     - 52.26 %
     - 3.73 %
     - not run
     - not run

The spur bench does not run at ff_cold, so the spread over seeds there has not been run on the
present design. No duty-cycle trim exists, so a link that samples on both edges must allow the
spread over the seeds.

Supply sensitivity
~~~~~~~~~~~~~~~~~~

The open-loop supply sensitivity s is the relative change of the line delay for a relative
change of the supply, at 50 MHz, with ``vctrl`` held. Part of the starve current follows the
supply through ``Rcomp``, against the stage's own speed-up. ``make ripple-supply`` on 26878db
(schematic) gives the table below, at the window's ends and at the 640 MHz lock point at ss_hot,
on each corner's 640 MHz band. 26878db has the present line and bias, but its open-loop decks
hold the detector's receivers as they were before the detector was sized, and the table has not
been made again since.

.. list-table::
   :header-rows: 1

   * - Corner, band
     - ``vctrl``
     - s, bias as drawn
     - s, diode currents held
   * - tt, band 6
     - 0.150 V
     - -0.117
     - +1.39
   * - tt, band 6
     - 0.550 V
     - -0.094
     - +1.15
   * - ss_hot, band 3
     - 0.150 V
     - -0.071
     - +1.38
   * - ss_hot, band 3
     - 0.330 V (640 MHz lock)
     - +0.184
     - +1.34
   * - ss_hot, band 3
     - 0.515 V
     - -0.098
     - +1.14
   * - ff_cold, band 11
     - 0.150 V
     - -0.086
     - +1.35
   * - ff_cold, band 11
     - 0.585 V
     - -0.110
     - +1.10

The column with the diode currents held is the stage without the compensation. Every s of the
bias as drawn is within the architecture's 0.27. With 10 mV of 50 MHz ripple on the supply and a
640 MHz reference at ss_hot, the ripple bench in the whole CI run of be30069 gives 7.51 ps of
period jitter peak to peak with ``inwin`` high in every cycle, and its own open-loop s of -0.072
and -0.087 at the window's ends. The ripple bench at tt (``make ripple-tt``) and the run without
the compensation (``make ripple-nocomp``) have not been run on the present design.

Static phase error under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset bench walks the trim code as the logic does for each of 20 mismatch seeds of the
detector, its tap samplers, the pump, the bias block and the t0 and t5 tap buffers. In the whole
CI run of be30069 the worst seed after the trim is 3.09 ps at tt (seed 6), 3.58 ps at ss_hot
(seed 4) and 3.38 ps at ff_cold (seed 8), against 9.77, 10.43 and 10.74 ps before it. The sigma
over the seeds after the trim is 1.65, 1.79 and 1.28 ps. A trim code
moves the error by 0.43, 0.65 and 0.36 ps, and the detector's centre sampler has an offset sigma
of 1.59, 1.74 and 0.95 ps. The detector's t0 and t5 paths are matched at 8 to 16 fins (PD guide).

Estimates
---------

No layout exists, so the wire load of 0.15 fF a net stands in for the routing, and the ASAP7
models are predictive. An extracted line will be slower than its schematic. Band 0 is therefore
sized to reach 4.4 GHz at ss_hot, and it reaches 6.59 GHz there in the whole CI run of be30069.
Resistors and capacitors are ideal, with a spread of 20 % and 15 % over the corners.

The lock time from preset codes is a model figure, because a calibration of about 1.2 us on
transistors would take about three CPU-hours at tt. The model takes its line, pump and PD
parameters, and the pump current of every code, from block runs at the same corner. After a
period step it settles within 15.5 %, 8.3 % and 10.0 % of the transistors at tt, ss_hot and
ff_cold.

Random jitter is an estimate from device noise and simulated sensitivities. ngspice has no
periodic noise analysis and its devices make no noise in a transient, so the jitter of a
transient run can never be read as random jitter. The model bench kicks every stage, tap,
combiner and buffer node with small charges in one transient of the schematic line to get each
node's sensitivity, takes thermal and flicker noise from ``.noise`` at the bias points along each
edge, and carries each source through the loop's jitter transfer (the noise guide gives the
method). The whole CI run of be30069 gives the estimate below by source, and the sources add in
root sum of squares.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - line
     - 0.39 ps
     - 0.50 ps
     - 0.36 ps
   * - bias and pump
     - 0.45 ps
     - 0.46 ps
     - 0.45 ps
   * - combiner and buffer
     - 0.47 ps
     - 0.71 ps
     - 0.45 ps
   * - all
     - 0.76 ps
     - 0.98 ps
     - 0.73 ps

Mismatch is a threshold offset on each device, with a sigma of 25 mV / sqrt(nfin nf), over fixed
seeds 1 to 20, because the kit has no mismatch models.

Planted faults
--------------

The fault entries are not built yet. None of the planned faults (a bank bit with the wrong weight,
a second circuit fault and a band search that keeps the wrong half) has a patch or an entry in the
configuration.

Not covered
-----------

Nothing of iriedge is drawn on ASAP7, so no DRC, LVS or extracted netlist exists and the
specification's layout fault does not apply. The duty cycle of ``clk_out`` is measured (see
Output duty cycle) but not trimmed, and a duty-cycle trim loop is later work. The logic's stock
flow, the planted faults, the crossings of the corners and the band drift check stand open in
``signoff/pending``. The whole CI run of be30069 took 266.6 CPU-minutes against a budget of 150
(``cpu-budget`` in ``signoff/pending`` gives each bench's share).

Doubled wire loads
------------------

``make wires2x`` runs every row again with 0.30 fF on every local net (``spice/wires_2x.sp``) and
writes each row's margin at 1x and 2x, and how it moves, to ``doc/wires_table.rst``. It needs a
whole 1x run (``make signoff``) on the same design first. The doubled-wire run has not been made
on the present design, so no table exists yet. The wire loads stand in for layout, which ASAP7
never gets here, so the table is the only estimate of how far each margin moves with routing.

Plots
-----

The plots are generated by ``make plots`` (``doc/plots/plots.py``) and ``make noise-plot`` on the
schematic's transistors. The two below were made on earlier designs and have not been made again
on the present one, so they show the shape of each curve, and the figures of the present design
are those of the tables above.

The tuning curves give the output frequency 1/td of every band across the control window, at six
control voltages at tt and ss_hot and at three at ff_cold. Each band comes from one transient of
the line bench's deck with a ``vctrl`` staircase and one reference edge a step. The grey band is
the 3.2 to 4.0 GHz that every corner must cover. They were made on the line before its scaling
for matching (``doc/plots/plots.py --no-lock`` on 35936a3 at tt and ff_cold and on 8fde984 at
ss_hot).

.. image:: plots/tuning_tt.png

.. image:: plots/tuning_ss_hot.png

.. image:: plots/tuning_ff_cold.png

The lock transient runs the loop bench's deck at tt from its own band search and start point, 5 %
short, with the pump enabled at 12 ns. The upper plot gives t5 - t0 at every reference cycle and
the lower one ``vctrl``. It was made on the line before its scaling and the detector before its
sizing, on band 1 and pump code 6 (``lock_run`` of ``doc/plots/plots.py`` on ec6f86f).

.. image:: plots/lock_tt.png

The estimated phase noise by source (``make noise-plot``) has not been made on the present
design. The plot of an earlier design is not shown, because its kick transient ran at a 4 ps time
step, whose own step noise made most of that estimate (the noise guide).
