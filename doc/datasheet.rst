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
the starve currents. A 5-bit capacitor bank in every stage selects one of 32 bands, and a 4-bit
trim of the pump's sink current nulls the pump's own mismatch. A current-summing combiner merges
the rising and falling edges of the five taps into ten edges a period, and a CML-to-CMOS buffer
drives ``clk_out``.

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
                              -> band[4:0], trim[3:0], pump[3:0], cp_en, preset, guard_en
                              -> locked, lol, cal_fail

The analog top level is the subcircuit ``dll_top`` (``spice/dll_top.sp``) and the logic is the
module ``iriedge_ctrl`` (``rtl/iriedge_ctrl.sv``). You connect them as the diagram shows. The
logic's ``tq[k-1]`` takes ``tq``\ *k* of ``dll_top``, and ``band[k]``, ``trim[k]`` and
``pump[k]`` drive ``band``\ *k*, ``trim``\ *k* and ``pc``\ *k*.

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
     - trim legs of the pump on the sink and on the replica sink (which raises the source), each
       step 0.78 % of the pump current. All low is the nominal balance. The logic decodes them
       from its 7-bit trim code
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
   * - ``band[4:0]``, ``trim[3:0]``, ``pump[3:0]``, ``cp_en``, ``preset``, ``guard_en``
     - out
     - to ``dll_top``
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
4. TRACK. ``locked`` is asserted, and only while the lock detector holds lock. The trim steps the
   sink current one code every 128 cycles (640 ns) toward the centre sampler's zero, at most
   four steps from its start code, and ends at its first reversal. Lock is lost after 8 misses
   of ``inwin`` within 16 samples, or at once when the pattern leaves 0011.

Lock comes 1.10 to 1.30 us after reset in the model (see Electrical characteristics). A reference
that is absent for 16 cycles, or that the monitor reads out of range, is a reference fault. Every
reference from 625 to 825 MHz reads in range. It ends a calibration in FAIL with ``cal_fail`` asserted, the pump off and the
band held, and in TRACK it raises ``lol``. With auto-relock set, a new calibration starts when the
fault clears. The control logic guide gives every timeout and case in full.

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
     - 3:0 trim code, loaded on write, present code on read
     - 8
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
layout. They come from the whole CI run of 4199a58 (``signoff run`` of every bench at its corners),
except the loop bench at ff_cold, which that run stopped before its period step (see below).
``benches/datasheet.py`` writes the table of every row at every corner from a whole run in which
every bench gave its figures. The run of 4199a58 lost the loop bench at ff_cold and the ripple
bench's verdict, so its table is not included, and the figures stand in the sections below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - lowest and highest output frequency
     - at most 3.2 GHz, at least 4.0 GHz
     - 0.92, 7.87 GHz
     - 0.73, 6.39 GHz
     - 1.23, 9.41 GHz
   * - least overlap of adjacent bands
     - at least 10 %
     - 95.8 %
     - 93.7 %
     - 97.3 %
   * - lock from a 5 % short start
     - at most 100 ns
     - 10.9 ns
     - 15.4 ns
     - 12.9 ns
   * - static phase error in lock
     - at most 6 ps
     - +0.41 ps
     - +1.74 ps
     - +0.58 ps
   * - static phase error, worst of 20 mismatch seeds
     - at most 6 ps
     - not met (6.60 ps)
     - not met (6.90 ps)
     - 5.13 ps
   * - period spread
     - at most 6 ps
     - 4.09 ps
     - 4.17 ps
     - 3.11 ps
   * - loop bandwidth
     - 20 to 64 MHz
     - 41.0 MHz
     - 22.6 MHz
     - 39.1 MHz
   * - model against transistors, step settling
     - at most 20 %
     - 17.0 %
     - 19.7 %
     - 15.5 %
   * - power in lock at 4.0 GHz
     - at most 13 mW
     - 1.92 mW
     -
     -
   * - mean spur at fc - fref, 20 seeds
     - at most -32 dBc
     - (-26.9 dBc)
     - not met (-28.9 dBc)
     -
   * - Rayleigh estimate against the FFT mean
     - at most 3 dB
     - 1.21 dB
     -
     -
   * - seeds whose output loses or gains an edge
     - 0
     - 0
     - 0
     -
   * - period jitter, 10 mV of 50 MHz ripple, 640 MHz
     - at most 15 ps
     -
     - 9.61 ps (bench failed its hold check)
     -
   * - window high under the ripple
     - at least 0.75 of cycles
     -
     - 1.00 (bench failed its hold check)
     -
   * - lock from preset codes, 640 to 800 MHz (model)
     - at most 2 us
     - 1.18 us
     - 1.30 us
     - 1.10 us
   * - random jitter, 1 to 400 MHz (estimate)
     - at most 5 ps rms
     - 3.73 ps
     - 1.77 ps
     - 1.39 ps
   * - logic bench failures, cases, reset unknowns
     - 0, at least 12, 0
     - 0, 53, 0
     -
     -
   * - setup and hold slack, route violations of the logic
     - at least 0 ns, 0
     - not measured
     -
     -

A figure in parentheses is printed at a corner that the row does not judge. The loop bench's
figures at ff_cold come from ``signoff sim signoff/iriedge.toml loop --corner ff_cold`` on
8b67dde, with the period step at cycle 56.

The static phase error is t5 - t0 in lock, negative when the line is short, read over the last 16
cycles before the period step. The spur rows are judged at ss_hot, and at tt the mean spur is
-26.9 dBc, with no seed losing an edge at either corner.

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
     - 0
     - 1 and 2
     - 3 and 4
     - 5
     - 6 to 10
     - 11 to 31
   * - Pump code
     - 5
     - 6
     - 4
     - 2
     - 1
     - 0

Band 0 is picked only at the slow corner. It takes code 5, lower than band 1's code, because at
code 10 the transistors settled 36.9 % faster than the model (loop bench at ss_hot on fa7ba45).
At 800 MHz the loop bench gives (ff_cold from the run on 8b67dde):

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Pump code
     - K short
     - K long
     - Bandwidth
   * - tt
     - 1
     - 6
     - 0.251
     - 0.273
     - 41.0 MHz
   * - ss_hot
     - 0
     - 5
     - 0.151
     - 0.162
     - 22.6 MHz
   * - ff_cold
     - 5
     - 2
     - 0.223
     - 0.263
     - 39.1 MHz

The architecture's target is K from 0.17 to 0.34 at every corner. ss_hot stays under it. At
640 MHz the model gives K of 0.180 at tt (band 5) and 0.196 at ff_cold (band 11).

Output duty cycle
~~~~~~~~~~~~~~~~~

``clk_out`` carries both edges to the link, but the loop holds only the line's rising edges, so
the duty cycle is set by the match of the rising and falling paths. The loop bench reads it over
the 16 cycles before the period step (79 output cycles), and the spur bench over ten output
cycles of each of its 20 mismatch seeds.

.. list-table::
   :header-rows: 1

   * - Corner
     - In lock, nominal devices
     - Cycle-to-cycle spread
     - 20 seeds, mean
     - 20 seeds, lowest and highest
     - 20 seeds, sigma
   * - tt
     - 52.7 %
     - 1.51 %
     - 54.4 %
     - 44.9 to 60.6 %
     - 5.04 %
   * - ss_hot
     - 50.2 %
     - 0.83 %
     - 51.6 %
     - 43.3 to 58.0 %
     - 4.52 %
   * - ff_cold
     - 56.1 %
     - 3.74 %
     -
     -
     -

No duty-cycle trim exists, so a link that samples on both edges must allow the spread over the
seeds.

Supply sensitivity
~~~~~~~~~~~~~~~~~~

The open-loop supply sensitivity s is the relative change of the line delay for a relative
change of the supply, at 50 MHz, with ``vctrl`` held. Part of the starve current follows the
supply through ``Rcomp``, against the stage's own speed-up. ``make ripple-supply`` (ripple bench
on 1eb8343, schematic) gives, at the window's ends and at the 640 MHz lock point at ss_hot:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``vctrl``
     - s, bias as drawn
     - s, diode currents held
   * - tt
     - 0.15 V
     - -0.159
     - +1.43
   * - tt
     - 0.55 V
     - -0.065
     - +1.15
   * - ss_hot
     - 0.15 V
     - -0.161
     - +1.43
   * - ss_hot
     - 0.313 V (640 MHz lock)
     - +0.196
     - +1.37
   * - ss_hot
     - 0.515 V
     - -0.089
     - +1.17
   * - ff_cold
     - 0.15 V
     - -0.065
     - +1.30
   * - ff_cold
     - 0.585 V
     - -0.065
     - +1.12

The column with the diode currents held is the stage without the compensation. With 10 mV of
50 MHz ripple on the supply and a 640 MHz reference at ss_hot, the whole CI run of 4199a58 gives
9.6 ps of period jitter peak to peak with ``inwin`` high in
1.00 of the cycles. At tt and 800 MHz the ripple bench
(``make ripple-tt`` on 1eb8343) gives 8.29 ps with ``inwin`` always high, but that run failed its
own drift check (+3.24 ps against 0.5 ps), because at tt the held error still moved for four
cycles after the pump's enable. The ripple run without the compensation (``make ripple-nocomp``)
has not been made on the present bias block. On the former block, with 4-fin switches, it gave
13.9 ps against 43.8 ps with the compensation of that block.

Static phase error under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset bench walks the trim code as the logic does for each of 20 mismatch seeds of the
detector, pump, bias and the t0 and t5 taps. The worst seed after the trim is
6.60 ps at tt, 6.90 ps at ss_hot and
5.13 ps at ff_cold, with a sigma of 2.61,
2.82 and 2.51 ps. The worst seeds lie
beyond the trim's four steps, and the detector's samplers and t0 and t5 paths are not sized for
matching (PD guide). The offset bench guide gives every seed.

Estimates
---------

No layout exists, so the wire load of 0.15 fF a net stands in for the routing, and the ASAP7
models are predictive. An extracted line will be slower than its schematic. Band 0 is therefore
sized to reach 4.4 GHz at ss_hot, and reaches 6.39 GHz there. Resistors and capacitors are ideal, with a spread
of 20 % and 15 % over the corners.

The lock time from preset codes is a model figure, because a calibration of about 1.2 us on
transistors would take about three CPU-hours at tt. The model takes its line, pump and PD
parameters, and the pump current of every code, from block runs at the same corner. After a
period step it settles within 17.0 %, 19.7 %
and 15.5 % of the transistors at tt, ss_hot and ff_cold.

Random jitter is an estimate from device noise and simulated sensitivities. ngspice has no
periodic noise analysis and its devices make no noise in a transient, so the jitter of a
transient run can never be read as random jitter. The model bench kicks every stage, tap,
combiner and buffer node with small charges in one transient of the schematic line to get each
node's sensitivity, takes thermal and flicker noise from ``.noise`` at the bias points along each
edge, and carries each source through the loop's jitter transfer (the noise guide gives the
method). The estimate is 3.73 ps at tt, 1.77 ps at ss_hot
and 1.39 ps at ff_cold in the whole CI run of 4199a58. The combiner and
buffer's share is the least certain, because a kick there moves ``clk_out`` by only a few times
the transient's own step noise.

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
``signoff/pending``. A whole CI run takes about twice its budget of 150 CPU-minutes (the CPU
guide gives each bench's share).

Doubled wire loads
------------------

``make wires2x`` runs every row again with 0.30 fF on every local net (``spice/wires_2x.sp``) and
writes each row's margin at 1x and 2x, and how it moves, to ``doc/wires_table.rst``. It needs a
whole 1x run (``make signoff``) on the same design first. No doubled-wire table exists for the
present design. The run started beside the whole CI run of ec6f86f was stopped after its line
bench, because that CI run had found two bench failures to mend, and it has not been made again.
An earlier run on the design of 380a53a, before the matched line, took 8 % off the top of band 0
at ss_hot. The wire loads stand in for layout, which ASAP7 never gets here, so the table is the
only estimate of how far each margin moves with routing.

Plots
-----

The plots are generated by ``make plots`` (``doc/plots/plots.py``) on the schematic's
transistors. The tuning curves give the output frequency 1/td of every band across the control
window, at six control voltages at tt and ss_hot and at three at ff_cold, on the matched line.
Each band comes from one transient of the line bench's deck with a ``vctrl`` staircase and one
reference edge a step. The grey band is the 3.2 to 4.0 GHz that every corner must cover. Band 0
reaches 7.86 GHz at tt and 9.40 GHz at ff_cold, and band 31 comes down to 0.92 and 1.28 GHz
(``doc/plots/plots.py --no-lock`` on 35936a3, 50.0 and 41.4 CPU-minutes). The ss_hot plot was made
on the matched line before the pump code (8fde984, 58.3 CPU-minutes). The pump code's legs take
only gate charge from ``vbp``, so the line's DC bias and the plot are unchanged.

.. image:: plots/tuning_tt.png

.. image:: plots/tuning_ss_hot.png

.. image:: plots/tuning_ff_cold.png

The lock transient runs the loop bench's deck at tt from its own band search and start point, 5 %
short, with the pump enabled at 12 ns, on band 1 and pump code 6 (``lock_run`` of
``doc/plots/plots.py`` on ec6f86f, 18.2 CPU-minutes). The upper plot gives t5 - t0 at every
reference cycle and the lower one ``vctrl``. The loop takes about 0.25 of its error a cycle and
is inside the 10 ps window 10 ns after the enable.

.. image:: plots/lock_tt.png

The estimated phase noise at tt, split by source, is made by ``make noise-plot`` from the model
bench's noise estimate (``make noise-plot`` on 8b67dde). It gives 3.73 ps in all at tt, of which
the line gives 3.09 ps, the combiner and buffer 1.93 ps and the bias and pump 0.77 ps.

.. image:: plots/phase_noise.png
