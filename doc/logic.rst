Control logic
=============

The control logic calibrates the DLL and watches its lock. It runs on ``clk`` at 200 MHz,
asynchronous to the reference, and is written in synthesisable SystemVerilog under ``rtl/``. It
presets ``vctrl`` to mid-supply, searches the 5-bit bank for the band whose delay brackets the
reference period, closes the loop, and declares lock once the phase detector's window and tap
pattern agree. In lock it steps a 7-bit trim of the pump's balance until the centre sampler
of the detector reads t5 on t0, and it uses the same trim during acquisition when the loop
reaches the edge of the window without lock. It refuses a reference outside 640 to 800 MHz, the range
the IP is specified for. Every input from the phase detector passes two flops before use.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - ``iriedge_ctrl``
     - top level
   * - ``sync2``
     - two-flop synchroniser for ``late``, ``inwin``, ``tq`` and ``refdiv``
   * - ``seq``
     - sequencer and the loop controls ``preset``, ``cp_en`` and ``guard_en``
   * - ``band_search``
     - binary search over the 32 bands, the retry step and the band override
   * - ``lock_det``
     - lock and loss-of-lock detection
   * - ``trim_ctl``
     - sink-current trim in TRACK, and in ACQUIRE at the edge of the window
   * - ``ref_mon``
     - reference monitor on ``refdiv``, for absence and frequency range
   * - ``regs``
     - CTRL, BAND, STATUS, TRIM and PUMP registers
   * - ``pump_code``
     - pump current code from the band

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - 200 MHz logic clock
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``reg_addr[3:0]``, ``reg_wdata[7:0]``, ``reg_we``
     - in
     - register write port, written on the rising edge of ``clk``
   * - ``reg_rdata[7:0]``
     - out
     - register read data, combinational from ``reg_addr``
   * - ``late``
     - in
     - 1 when t5 comes after t0, from the detector's centre sampler
   * - ``inwin``
     - in
     - 1 when t5 lies within the window around t0
   * - ``tq[3:0]``
     - in
     - taps t1 to t4 sampled on t0, ``tq[k-1]`` = tq\ *k*, 4'b1100 in lock
   * - ``refdiv``
     - in
     - t0 divided by 32
   * - ``band[4:0]``
     - out
     - bank code, a larger code gives a longer delay
   * - ``trim[6:0]``
     - out
     - trim code, 64 is the nominal balance and a larger code a stronger sink
   * - ``trim_sink[5:0]``
     - out
     - legs on the sink of ``dll_cp`` (``trim0`` to ``trim5``), code - 64 above 64 and 0 below
   * - ``trim_replica[5:0]``
     - out
     - legs on the replica sink of ``dll_cp`` (``trimr0`` to ``trimr5``), 64 - code below 64
       (63 at code 0) and 0 from 64 up
   * - ``pump[3:0]``
     - out
     - pump current code of ``dll_bias`` (``pc0`` to ``pc3``), from the band one clock later
   * - ``cp_en``
     - out
     - charge pump enable
   * - ``preset``
     - out
     - holds ``vctrl`` at mid-supply
   * - ``guard_en``
     - out
     - false-lock guard enable, asserted while the loop is closed
   * - ``locked``, ``lol``, ``cal_fail``
     - out
     - status, also in STATUS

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
     - 6:0 trim code, loaded on write
     - 64
   * - 4
     - PUMP
     - 3:0 pump current code of the present band (read only)
     - 0

Clearing the enable bit returns the sequencer to RESET and clears every status bit. Setting it
again starts a new calibration. The reference fault bit is set while the reference is absent or
outside its range (see Reference monitor). The override bit and the BAND register are read when
the sequencer enters SEARCH, so you should clear the enable bit, write the band and the override,
and then set the enable bit again. PUMP reads the pump current code that the logic drives for the
present band (see Pump code). After reset it reads 0, the code of band 16.

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - ``preset``
     - ``cp_en``, ``guard_en``
     - Leaves when
   * - 0
     - RESET
     - 1
     - 0
     - enable is set
   * - 1
     - SETTLE
     - 1
     - 0
     - 32 cycles have passed, to FAIL on a reference fault
   * - 2
     - SEARCH
     - 1
     - 0
     - the search and the first range measurement have ended, to ACQUIRE on a band that reads
       0011, otherwise to FAIL. A reference fault ends in FAIL at once.
   * - 3
     - ACQUIRE
     - 0
     - 1
     - lock is detected with no loss in the same cycle, or the acquisition times out
   * - 4
     - TRACK
     - 0
     - 1
     - the lock detector's lock drops, or a reference fault appears
   * - 5
     - LOL
     - 0
     - 1 without auto-relock, otherwise 0
     - auto-relock starts SETTLE again once the reference fault has cleared
   * - 6
     - FAIL
     - 1
     - 0
     - the reference fault that caused the failure clears (auto-relock only)

``locked`` is asserted exactly in TRACK and ``cal_fail`` exactly in FAIL. TRACK is held only
while the lock detector holds lock (see Acquisition and lock). ``lol`` is set when
TRACK is left and cleared when TRACK is entered again or the sequencer returns to RESET. Every
output is a flop, so none can glitch.

Band search
-----------

The search is a binary search from the top bit down, made with ``preset`` asserted and the pump
off. Each trial sets the band, waits 8 cycles for the line and the synchronisers, and takes 16
samples. A sample reads long when ``tq`` is 4'b1100 and ``late`` is 1, or when ``tq`` holds any
pattern other than 0011, 0001 and 0000. The bit under trial is cleared when more than 8 of the 16
samples read long. The result is the largest band whose mid-supply delay is not longer than
the period. The loop is closed only if more than 8 samples on that band read 0011, because at
49 % reference duty a line of 2.50 to 2.52 T reads as too short. If every trial read long,
band 0 is measured once more before this decision.

A search takes 5 trials of 24 cycles (0.6 us), or 6 when every trial read long.

Pump code
---------

``pump_code`` drives the pump current code ``pump[3:0]`` from the band, one clock after the band
register, so the code follows every band that the search, the retry and the override set. The
bias block's pump mirror takes 4 + code fins against its diode, so code 4 gives the former
current and each step adds one eighth of it. The loop gain grows with the period and from the
slow corner to the fast one, and a faster corner or a longer period picks a higher band, so the
code falls as the band rises (the charge pump guide gives the gains that set it). Band 0 is
reached only at the slow corner and takes no higher code than band 1 (see the charge pump guide).

.. list-table::
   :header-rows: 1

   * - Band
     - 0 to 2
     - 3, 4
     - 5
     - 6 to 10
     - 11 to 31
   * - Code
     - 6
     - 4
     - 2
     - 1
     - 0

The benches read the table from ``rtl/pump_code.sv``, so a deck drives the code that the logic
would give its band. The logic bench passes the same reading to its testbench, which checks it
against the RTL.

Acquisition and lock
--------------------

ACQUIRE closes the loop on the searched band. If lock has not been declared when the ACQUIRE
timeout (table below) ends, the band is stepped once toward the side that the majority of ``late`` over the last 16
cycles shows, the step is measured like a search trial, and the loop is closed again. A second
timeout, a step beyond band 0 or band 31, or a stepped band that does not read 0011 ends in FAIL.
The override band is never stepped, so its first timeout ends in FAIL. The timeout counts from
the start of ACQUIRE and again from each trim step. It waits while the lock detector has counted
at least one good batch toward lock, until lock or the first batch that fails, so a loop that
settles slowly is not retried on the brink of lock. It also waits for the end of a trim batch
that has seen the window (see Sink-current trim).

Lock is declared on four batches of 16 samples in a row, each with at least 12 good samples
(``inwin`` high and ``tq`` reading 4'b1100), once three good samples in a row have been read at or
after the end of the fourth batch. A fourth batch that ends on such a run locks at its end. One
that ends on misses, because the error has just left the window, does not complete the lock, and
the detector waits for the run while it counts the next batch. If that batch fails its count
first, the count of batches starts again. A batch with at most four misses always holds a run of
three, so the wait lasts at most one batch. In TRACK, lock is lost after 8 misses within the last
16 samples, or at once when ``tq`` leaves 4'b1100. The pattern check acts on a single sample,
because a line that has left 0011 is at least a sixth of a period away from lock. A loop whose
window holds in three cycles of four, as under supply ripple, therefore acquires lock as well as
it holds it.

.. list-table::
   :header-rows: 1

   * - Count
     - Value
   * - samples a batch
     - 16
   * - samples in the window on 0011 that a batch needs
     - 12
   * - batches in a row for lock
     - 4
   * - good samples in a row at or after the end of the fourth batch
     - 3
   * - misses within the last 16 samples for a loss
     - 8
   * - ACQUIRE timeout
     - 96 cycles (480 ns)

The run of three is set by the loop's settling. The detector reads ``inwin`` two cycles late
through the synchroniser, and ``locked`` rises one cycle after the detector's lock, so six cycles
pass from the window read of the last miss to ``locked``. At 640 MHz that is 19 reference cycles,
in which the loop removes 95 % of its error even at its weakest gain (K of 0.15 at ss_hot, see
the datasheet's Loop gain). In ``lock_step_batch_end`` the step gives a peak error of 312 ps and
its misses last four samples. A longer run would keep a window that holds three samples in four
from locking.

A reference step that comes fewer than three samples before the end of the fourth batch is read
by the detector only after it has declared lock, so no rule on its samples can hold ``locked``
low for it. ``locked`` can then rise with the error outside the window, and the model's assertion
on the error at lock reports it. The loop brings the error back into the window within about
four cycles, before the loss rule has counted 8 misses.

The sequencer enters TRACK only when the detector holds lock and reports no loss in the same
cycle, and it leaves TRACK as soon as the detector's lock drops. ``locked`` is therefore high only
while the detector holds lock. A loss in the cycle of lock keeps the sequencer in ACQUIRE, where
the detector starts counting batches again (``lock_cleared_at_entry`` locks 0.33 us later).

With no static error the loop locks 65 cycles into ACQUIRE, and the lock comes 1.10 us after the
reset release at 640, 720 and 800 MHz (``lock_640`` to ``lock_800``). The model bench at tt on 1861685, with its
parameters fitted to the schematic, gives 1.099 us at every reference of its sweep except
650 MHz (1.179 us, ``lock_us``), and its lock testbench with the detector of 8b7aeb6 on the same
parameters gives the same times at 640, 650, 660, 720 and 800 MHz. After a band retry it comes
1.70 us after the reset release (``retry_lock_time``). Without the window a calibration on the
override band ends in ``cal_fail`` 0.68 us after the enable (``override_rail_fail``), and a
searched one 1.86 us after the reset release, after its band retry (``offset_plus20``).

Sink-current trim
-----------------

The pump's up and down currents are matched by its replica, but the mismatch of the source and
sink devices is left over, and it turns into a static phase error of the mismatch times the PFD
overlap. ``trim_ctl`` nulls that error in lock. It holds a 7-bit code, and each code moves the
balance of source and sink by Icp/128 (0.78 %): a code above 64 adds legs to the sink, a code
below it adds legs to the replica sink, whose current the servo copies into the source (see the
charge pump's guide). At the typical overlap of 54 ps a code moves the error by about 0.42 ps.

The sign is taken from ``late``, which the detector drives from its centre sampler (``Xlate`` in
``dll_pd``), whose threshold the PD bench places within 0.5 ps of t0. The window flops that make
``inwin`` are a separate pair, one on each side of t0. A trim steered by a window-edge sampler
would settle the error on the edge of the window, where lock is lost, so the centre sampler is
used.

The trim acts in TRACK, and in ACQUIRE when the loop reaches the edge of the window without lock.
Its CTRL bit must be set in both. Each trial goes as follows.

1. Wait 64 cycles (320 ns, 205 reference cycles at 640 MHz) for the loop to settle. The slowest
   corner removes about 7 % of the error a reference cycle.
2. Take 64 synchronised samples of ``late``, count the samples with ``inwin`` low, and note
   whether ``inwin`` was high in any of them.
3. Step the code down when at least 48 samples read late, up when at most 16 do, and hold it in
   between.

A late majority means that the sink is stronger than the source, so the code steps down. A
sample on which ``tq`` is not 4'b1100 restarts the trial. A batch in which ``inwin`` was never
high is not used, so the trim never moves while the window stays shut (``vctrl`` on a rail, or a
static error wholly outside the window). A seed whose error before the trim lies wholly outside
the window is a calibration failure, which the detector's matching must prevent.

The trim steps four codes at a time until the first reversal, a batch whose majority points
against the previous step. From there it steps one code at a time back toward the code before
the reversal, at most four codes, so the walk covers the reach of the coarse steps in the time
of few trials and ends within one code of the centre sampler.

.. list-table::
   :header-rows: 1

   * - Count
     - Value
   * - coarse step, in codes
     - 4
   * - travel, in coarse steps from the start code
     - 5
   * - travel after the first reversal, in single codes
     - 4
   * - misses that discard a batch in TRACK
     - 16 of 64
   * - misses that a batch in ACQUIRE needs for a step
     - 1 of 64
   * - misses within the last 16 samples that undo a step in TRACK
     - 4

The trim ends at the first of these events, and then holds its code through any loss of lock and
relock until the start code is restored:

- the second reversal, a batch whose majority points against the previous single-code step
- an undo in TRACK
- a batch that asks for a step when the travel is spent or the step would leave codes 0 to 127

At the second reversal the code settles on whichever of the last two codes gave a late count
nearer an even split (32 of 64). With jitter on the loop the count tells which code is nearer
zero error. A tie steps back to the code before the last step. The model has no jitter, so its
counts are 64 or 0 and always tie.

Tracking
~~~~~~~~

In TRACK a batch with fewer than 16 misses is used, so a loop that holds its lock under jitter
near the window edge still completes its batches. A step is undone when 4 of the last 16 samples
after it miss the window, well before the lock detector's 8, so a step that moves the error out
of the window costs no loss of lock. An undo takes back the step's own size, four codes or one.
Because the undo ends the trim, the undone code is never tried again, a relock included. Jitter
that gives 4 misses in 16 after a correct step also undoes it, which ends the trim short of its
best code but never outside the window.

Five coarse steps are 20 codes, about 8.6 ps at tt in the model and 13 ps at ss_hot in the
offset bench (0.65 ps a code). The travel bounds the error that a wrong sampler can cause. With
the sampler 10 ps late (``trim_sampler_10``) five steps end at 8.64 ps, and a sixth would put
the error at 10.4 ps, outside the window, which is why a travel of twelve coarse steps failed
that case (see the design failures). The offset bench's guide gives the reach that each corner
needs.

Acquisition
~~~~~~~~~~~

In ACQUIRE, a batch that saw the window and also missed it at least once steps the code toward
the late majority. One miss is enough, because the loop is not locked, so misses from jitter
near the window edge are keeping it out of TRACK. Each step restarts the ACQUIRE timeout, and the
timeout waits while a batch that has seen the window is running, so the batch can end in a step.
A static error just beyond the window, which jitter brings into it from time to time, is brought
inside during acquisition by one coarse step, and the trim in TRACK goes on from there with the
travel that is left. Because the trim has ten steps at most (five coarse, four single codes and
the step at the second reversal), ACQUIRE lasts at most about 6.4 us longer than its timeout,
and only while every batch both sees and misses the window.

Code and timing
~~~~~~~~~~~~~~~

The start code is 64 after reset, or the code last written to TRIM. The start code and the whole
travel are restored at every band retry and at ``cal_fail``, so a retried band starts from the
same code as the first, and a failed calibration leaves no trim behind. A loss of lock, a relock
and a cleared enable bit keep the code, the travel left and whether the trim has ended. A write
to TRIM loads a code at any time, makes it the start code, and starts the travel afresh. With the
trim enable bit cleared the code holds, so you can set the code through TRIM and keep it.

A step takes 128 cycles (640 ns), so a static error of 6 ps at tt is trimmed in four coarse
and three single-code trials (``trim_plus6``), or 4.5 us after lock. The first trial in ACQUIRE ends 128
cycles into it, after the loop has locked at 65, so the trim does not change the lock time.

Reference monitor
-----------------

The reference counts as absent when ``refdiv`` has not toggled for 16 cycles. At 800 MHz it
toggles every 4 cycles, and at 640 MHz every 5.

The monitor also counts ``clk`` cycles over 4 periods of the synchronised ``refdiv`` (128
reference cycles), back to back and from reset. The count is 32 at 800 MHz and 40 at 640 MHz. The
reference is out of range when a window counts fewer than 31 or more than 41 cycles, so one count
either way (about 3 %) is left for the quantisation and the synchroniser. A reference of 800 MHz or
640 MHz is always in range at any clock phase, and 900 MHz (28.4 cycles) and 560 MHz (45.7 cycles)
are always out. Every reference from 625 to 825 MHz is in range, and only references between
about 610 and 625 MHz or between 825 and 855 MHz can read either way. A window that passes 41
cycles is called out of range at once and the next window starts on the next rising edge, so a
slow reference is reported within 42 cycles of a window's start and a returning reference is
judged on a whole window. Because the synchroniser leaves reset low, the
first window starts only after a falling edge of ``refdiv``.

A single window out of range sets the fault, and it is cleared only after two windows in a row
read in range. A reference near the edge of the range, whose windows read either way (615 MHz
counts 41.6 cycles a window on average), therefore holds the fault instead of starting and
aborting a calibration at every in-range window. From reset the fault is clear, so a reference
in range adds nothing to the lock time. A reference that returns into the range is accepted
after two windows, about 360 ns at 720 MHz.

A reference fault is an absent reference or one out of range, and the sequencer treats both alike.
It ends the calibration in FAIL with the pump off, ``preset`` asserted and the band held, and
``locked`` is never raised. In TRACK it drops ``locked`` and raises ``lol``, and the pump stays off
in LOL until the fault clears. With auto-relock set, a calibration is started again once the fault
clears, both from LOL and from a FAIL that the fault caused. The first measurement ends at most
about 300 ns after reset, well before the search does, so the check does not lengthen the lock
time. With the band override the search ends within two cycles and SEARCH waits for the
measurement.

Note that a ``refdiv`` faster than half the clock (a reference above 3.2 GHz) would alias. No band
of the line reaches such a reference.

Verification
------------

``make rtl`` reads the sources into Yosys with ``read_slang`` and runs ``synth -top
iriedge_ctrl``. It fails on any error, logic loop or latch, and when Yosys is missing. The
logic maps to 1114 generic cells, 213 of them flops, with no latch (on 4bf41d1).

``make logic`` runs the ``logic`` bench, which compiles and runs two Icarus testbenches. The
reset test (``tb/reset_tb.sv``) drives every input, holds reset for 8 cycles and checks every
output, with every register address, at each clock edge and between edges for 400 cycles after
release, with random register writes over the last 200 cycles. Each check that finds an
unknown or floating output bit counts once in ``reset_unknowns``.

The unit tests (``tests/test_logic.py``) also run ``ref_mon`` alone behind ``sync2`` at 40
clock phases a frequency. Every phase must read in range at 640, 720 and 800 MHz and as a
reference fault at 320, 560, 900 and 1600 MHz and with the reference stopped. They run
``ref_mon`` on patterns of in-range and out-of-range windows (for example in, out, in, out
must hold the fault after the first out, and out, in, in clears it on the second in). They run
``lock_det`` alone on window patterns. Four batches with 12 of 16 samples in the window lock on
the 64th sample and 11 of 16 never lock, a good batch starts the wait on lock and a failed one
ends it, 7 misses in 16 keep lock, 8 lose it on the eighth, and one sample off 0011 loses it at
once. Batches that end on four misses or on three misses and one good sample lock on the 67th and
66th sample, a window missed on one sample in four locks on the 67th, and a batch without a run
of three after the fourth good batch ends the wait without lock. Copies that lock on 11 of 16, on
three batches, on a batch that ends on misses or only on a run of four are caught. They run ``trim_ctl`` alone on known shares of ``late`` (48 of 64 steps down, 47 holds, 16 steps up, 17
holds, each step four codes), to the end of the travel, through the first reversal, which turns
to single codes, and the second in both orders of batch counts (2 then 50 late keeps the later
code, 10 then 60 steps back) and a relock after it, an undo on 4 misses in 16
that holds through a relock, 2 or 3 misses in 16 after a step (no undo), 1, 10 or 21 misses a
batch (the first two step, the last is discarded), restores of the reset and of a written start
code, a cleared enable bit, loaded codes, and the steps in ACQUIRE (a step on a batch that saw and
missed the window, none on a batch wholly in or wholly out of the window or off 0011, no hold of
the timeout without the window, and a reversal that ends the trim). They check that copies with
the two majorities swapped, with the reversal choice swapped, with coarse steps after the first
reversal, with an undo on a single miss, with ACQUIRE steps that ignore the window and with a
reversal forgotten at a relock are caught. A further case writes ten codes from 0 to 127 through TRIM
into ``iriedge_ctrl`` and checks the sink and replica legs against the decode that the benches
use.

The self-checking testbench (``tb/logic_tb.sv``) closes the loop around the real-number model
with its committed typical parameters (``model/default_params.svh``). Each case resets the
logic, prints its own PASS or FAIL, and counts the model's assertions as failures. Every case
also fails when ``locked`` is high in a cycle in which the lock detector does not hold lock. The
model asserts that ``locked`` never rises with the phase error beyond 10 ps, and that it stays
high with the error beyond 10 ps for at most 11 cycles, the time that the loss rule needs (8
misses, two synchroniser flops and the output flop). Lock must come within 2 us of the reset
release.

Some cases force ``inwin`` to stand for jitter that the model does not have. ``window_sixth``
misses the window on one logic clock in six. ``window_edge`` reads the window up to 3 ps beyond
its edge on one clock in three, as jitter near the edge would.

The table gives the cases and their results with the typical model parameters, measured by the
``logic`` bench on 4bf41d1.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
     - Result
   * - ``lock_640``, ``lock_720``, ``lock_800``
     - the loop closes with the line short by less than 7 %, locks within 2 us, holds for 1 us
       with the phase error within 10 ps and 5 output edges a reference edge
     - pass, lock in 1.10 us
   * - ``lock_cleared_at_entry``
     - one sample off 0011 in the cycle in which the detector raises lock keeps the sequencer
       out of TRACK. Once locked again, a +15 ps error must raise ``lol`` within 1 us
     - pass, lock 1.42 us after reset without a band retry, ``lol`` 60 ns after the error
   * - ``lock_window_sixth``
     - the window missed on one clock in six from reset, lock within 2 us, held for 10 us
     - pass, lock in 1.18 us
   * - ``trim_seed_12``
     - +12 ps of static error with the centre sampler 10.5 ps late. Lock, a band retry or
       ``cal_fail`` must come within 2 us, then ``cal_fail`` with the trim at 64. Again with
       ``window_edge``, where the trim may take at most three steps a band (a coarse step, a
       single code back and the step at the second reversal)
     - pass, retry at 1.25 us, ``cal_fail`` at 1.86 us without a step. With the window edge,
       64 to 60, 61 and back to 60 on each band, retry at 2.70 us and ``cal_fail`` at 4.76 us
   * - ``trim_sampler_pump``
     - the centre sampler 10 ps late with +4 ps of pump error, no loss of lock and one
       calibration in 20 us
     - pass, 64 up to 80 at 10.91 ps, undone 30 ns later, code 76 at 9.19 ps
   * - ``override_rail_fail``
     - band 31 forced at 800 MHz puts ``vctrl`` on the rail. ``cal_fail`` within 1 us of the
       enable with the trim at 64, then a calibration without the override locks
     - pass, ``cal_fail`` after 0.68 us, lock 1.10 us after the next enable
   * - ``retry_lock_time``
     - ``inwin`` held low until the first acquisition times out at 720 MHz, with ``late`` forced
       either way. Lock on the stepped band within 2 us of reset, the trim at 64
     - pass, retry at 1.25 us, lock at 1.70 us
   * - ``start_087T``
     - override band with the reference set so that the line starts at 0.87 T, the error moves
       only toward lock
     - pass
   * - ``duty_49``, ``duty_51``
     - lock at 49 % and 51 % reference duty
     - pass
   * - ``range_640_49``, ``range_640_51``, ``range_800_49``, ``range_800_51``
     - lock at both ends of the reference range at 49 % and 51 % duty
     - pass, lock in 1.10 us
   * - ``range_ends_phase``
     - 640 and 800 MHz with the clock moved in 0.5 ns steps over one period lock, and the
       reference fault bit stays clear
     - pass
   * - ``offset_plus3``, ``offset_minus3``
     - with the trim switched off, a static error of +3 or -3 ps locks within 2 us, settles
       within 1.5 ps of the offset and ``lol`` stays low for 10 us
     - pass
   * - ``offset_plus15``
     - with the trim switched off, a static error of +15 ps never locks, and ends in
       ``cal_fail`` after the retry
     - pass
   * - ``offset_plus15_track``
     - the +15 ps error applied 2 us after lock raises ``lol``. The relock cannot reach the
       window, so the calibration ends in ``cal_fail`` after the band retry, with no trim step
       and the trim at 64
     - pass, ``lol`` after 62 ns, ``cal_fail`` 1.92 us after the error
   * - ``offset_plus20``
     - a static error of +20 ps never locks, and ends in ``cal_fail`` after the band retry with
       no trim step
     - pass, ``cal_fail`` after 1.86 us
   * - ``acquire_trim_plus11``, ``acquire_trim_minus11``
     - a static error of +11 or -11 ps under ``window_edge`` locks within 2 us through one trim
       step in ACQUIRE without the band retry, and holds lock for 8 us within 10 ps while the
       trim goes on in TRACK
     - pass, lock in 1.74 us at code 60 (+9.30 ps) or 68 (-9.25 ps), ending at the end of the
       travel, code 44 (+2.42 ps) or 84 (-2.36 ps)
   * - ``acquire_trim_restore``
     - a trim step in ACQUIRE under ``window_edge`` at +11 ps, then the window held shut. The
       band retry restores code 64
     - pass, step at 1.42 us, retry at 1.90 us with code 64
   * - ``trim_plus6``, ``trim_minus6``
     - a static error of +6 or -6 ps in TRACK. The trim steps toward zero, turns back by single
       codes at the first reversal, takes one code back at the second and then stays, and the
       error ends between the last two codes' errors, so within one code of zero. Lock is held
       for 8 us with the error within 10 ps
     - pass. At +6 ps the code goes from 64 down to 48, up to 50 and back to 49, ending at
       -0.43 ps (+0.00 ps at code 50). At -6 ps it goes up to 80, down to 77 and back to 78,
       ending at +0.06 ps (-0.38 ps at code 77)
   * - ``trim_disabled``
     - with the CTRL trim bit cleared a +6 ps error locks and stays at +6 ps, the code stays at 64
     - pass
   * - ``trim_write``
     - a code of 52 written through TRIM (as 0xB4, whose top bit the register drops) reads
       back and moves the error by about twelve codes (within 0.75 to 1.33 times twelve codes
       of the model's overlap), and a new search keeps it
     - pass, -5.14 ps at code 52 against 5.17 ps for twelve codes
   * - ``trim_sampler_10``
     - the centre sampler 10 ps late, on the edge of the model's 10 ps window, with no pump
       error. The trim steps the code up on early batches, lock must be held for 8 us with the
       error within 10 ps
     - pass, the code stops at the end of its travel, 84, with the error at 8.64 ps
   * - ``acquire_retry``
     - with the trim switched off and ``inwin`` held low, the first acquisition times out and
       the band steps toward ``late``, in both directions, then locks
     - pass, lock 1.78 us (down) and 1.70 us (up) after reset
   * - ``acquire_edge_misses``
     - a static error of +8.5 ps, inside the window, with ``inwin`` forced low on 5 scattered
       samples of every 64 while the error is beyond 7 ps. The loop locks on the batch rule
       without a trim step in ACQUIRE and without the band retry
     - pass, lock in 1.18 us at code 64 (+8.53 ps)
   * - ``trim_scattered_misses``
     - a static error of +6 ps, with ``inwin`` forced low on 5 scattered samples of every 64
       in lock. The trim ends as in ``trim_plus6`` and lock is held for 8 us
     - pass, code 49 at -0.43 ps, as without the misses
   * - ``trim_undo_limit``
     - a static error of +6 ps, with 4 misses in a row after the first step. The step is
       undone, then 8 misses in 16 force a loss and a relock. For 6 us after the relock the
       trim stays at 64 and lock is held
     - pass, undone 280 ns after the step, relock 1.19 us after the loss, code 64 at +6.03 ps
   * - ``trim_write_start``
     - code 52 written in lock at 0 ps steps back toward zero within its travel. A +20 ps
       error then ends in ``cal_fail``, which restores code 52
     - pass, 52 up to 64 (+0.03 ps), ``cal_fail`` after 1.91 us at code 52
   * - ``ref_absent_reset``
     - no reference from reset gives ``cal_fail`` on the reference fault, with the pump off and
       the band held
     - pass, 0.17 us
   * - ``ref_removed``
     - the reference removed in lock raises ``lol`` and stops the pump, and the loop locks again
       when it returns
     - pass, lock 1.46 us after the return
   * - ``refdiv_duty_phase``
     - ``refdiv`` high for 8 and for 24 of 32 reference periods at 800 MHz, with the clock moved
       in 0.5 ns steps over two periods, never reads as absent
     - pass
   * - ``no_band_560``, ``no_band_900``
     - ``cal_fail`` on the reference fault within 3 us, with the pump off, the band held and no
       lock
     - pass, 0.29 and 0.21 us
   * - ``no_band_240``, ``no_band_1400``
     - the same at references beyond the first typical parameters' bands
     - pass, 0.34 and 0.17 us
   * - ``no_band_below``, ``no_band_above``
     - the same 15 % beyond the model's own reach, band 31 at 0 V and band 0 at the supply
     - pass, 0.19 and 0.17 us
   * - ``reset_in_lock``
     - a code written through TRIM, then reset in lock, returns every output and register to its
       reset value, the trim code to 64 among them, then locks again
     - pass
   * - ``band_override``
     - the override band skips the search, is never left, and locks
     - pass
   * - ``lol_window_misses``
     - 7 misses of ``inwin`` in 16 keep lock, 8 lose it
     - pass
   * - ``lol_hold``
     - with auto-relock clear, 8 misses in 16 raise ``lol`` and the loop stays closed on its band
       in LOL, then locks again on that band without a search
     - pass
   * - ``ref_step_lol``
     - a 1.25 % period step keeps lock, and a step from 800 to 520 MHz raises ``lol`` and leaves
       the pump off and the loop unlocked for 3 us, after which a step to 720 MHz locks again
     - pass, ``lol`` after 57 ns, lock again 1.43 us after the step to 720 MHz
   * - ``lock_step_batch_end``
     - a reference step from 800 to 640 MHz 3, 4, 5 or 6 samples before the end of the fourth
       good batch, which then counts 12 to 14 of 16 and ends on misses or on one good sample
       after them. Neither the detector's lock nor ``locked`` rises at that batch end, and
       ``locked`` rises within 2 us of the step with the error within 10 ps and holds for 1 us
     - pass, 2 to 4 misses in the batch, a peak error of 312 ps after the step, lock 52.5 ns
       after the step with the error at 0.08 ps
   * - ``leave_range_900``, ``leave_range_560``
     - the reference steps from 800 to 900 MHz, or from 640 to 560 MHz, in lock. ``locked``
       drops, ``lol`` and the reference fault bit are set and the pump is off for 2 us, and the
       loop locks again when the reference returns
     - pass, ``locked`` drops after 0.17 and 0.17 us, lock 1.39 and 1.55 us after the return
   * - ``ref_edge_alternate``
     - a reference switched between 720 and 560 MHz at the end of every range window, and
       one at 615 MHz, hold the reference fault for 20 us with at most one calibration
       started, then lock within 2 us at 720 MHz
     - pass, one calibration over 99 and 77 windows (50 and 5 in range), lock 1.24 and
       1.34 us after the return
   * - ``pump_code_band``
     - the override walks bands 0 to 31, and on each PUMP and ``pump`` give the table's code.
       Over the whole run, search, band retry and override included, ``pump`` follows the
       band of the clock before in every cycle, and from band 1 up the table never rises
     - pass

The first six cases after ``lock_800`` each failed on the logic before these rules (see the
design failures). In ``lock_cleared_at_entry`` the loss in the cycle of lock leaves 31 cycles of
the ACQUIRE timeout, fewer than four batches, and the wait on the good batches lets the relock
come without a band retry.

At the typical corner one code moves the error by about 1.68 ps. Without the travel limit, the code
in ``trim_sampler_10`` rose from 8 to 14 on early batches, with the error at 0.03, 1.70, 3.38,
5.05, 6.73 and 8.41 ps before each step. The step to 14 moved the error to 10.07 ps, outside the
window. At code 13 the error was inside the window and read early, exactly as it would far from
the edge, so no rule that reads only ``late`` and ``inwin`` could know that the next step leaves
the window. The travel limit bounds the error that a wrong sampler can cause, and the undo on 4
misses in 16 takes back a step that leaves the window before the lock detector counts a loss
(``trim_sampler_pump``).

With the typical parameters the bands reach references of about 300 to 1580 MHz between the
supply rails (300 to 1490 MHz over the control window). The loop alone would therefore lock at
560, 900 or 1400 MHz, and only the range check ends these cases in FAIL. The testbench checks
that the failure was caused by the reference (STATUS bit 3 and the sequencer's record of the
cause). At 1400 MHz and above the first window has already failed when SETTLE ends, and the
other references fail in SEARCH when the first window closes.

In ``leave_range_900`` and ``leave_range_560`` the loop still tracks the new reference with a
phase error of 0.02 ps when ``locked`` drops, so the drop comes from the range check and not from
the lock detector. In ``ref_step_lol`` the step to 520 MHz leaves the line at 0.65 T, so the lock
detector raises ``lol`` before the range check does.

Neither the range check, its hysteresis nor the trim in ACQUIRE adds lock time at the typical
corner, because the first range measurement ends during the search and the loop locks before
the trim's first batch in ACQUIRE ends.

Review of the trim and the monitor
----------------------------------

A review of the trim and the reference monitor raised the findings below. Each was mended, and
the cases named cover them.

1. A static error just outside the window never reached TRACK, so the trim never ran and the
   calibration ended in ``cal_fail``. The trim now also acts in ACQUIRE on batches that saw the
   window (``acquire_trim_plus11``, ``acquire_trim_minus11``, ``acquire_trim_restore``, and the
   unit cases of ACQUIRE). An error wholly outside the window still ends in ``cal_fail``
   (``offset_plus20``).
2. A single window miss discarded a batch or undid and froze a step, so jitter near the window
   edge could stop the trim. A batch in TRACK is now discarded only at 16 misses of 64, and a
   step is undone at 4 misses in 16 (``trim_scattered_misses``, ``trim_undo_limit``, and the
   unit cases of misses and the undo).
3. A reversal kept the code before the last step, which can be the worse of the two. It now
   keeps the code whose batch count was nearer an even split (unit cases with both orders of
   counts, since the model's counts always tie).
4. A write to TRIM did not clear the reversal's freeze. It now does, and the written code becomes
   the start code (``trim_write_start`` and the unit cases of loaded codes).
5. The range fault had no hysteresis, so a reference near 615 MHz started and aborted a
   calibration at every in-range window. The fault now clears after two in-range windows in a
   row (``ref_edge_alternate`` and the unit window patterns).

