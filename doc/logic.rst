Control logic
=============

The control logic calibrates the DLL and watches its lock. It runs on ``clk`` at 200 MHz,
asynchronous to the reference, and is written in synthesisable SystemVerilog under ``rtl/``. It
presets ``vctrl`` to mid-supply, searches the 5-bit bank for the band whose delay brackets the
reference period, closes the loop, and declares lock once the phase detector's window and tap
pattern agree. Every input from the phase detector passes two flops before use.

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
   * - ``ref_mon``
     - reference monitor on ``refdiv``
   * - ``regs``
     - CTRL, BAND and STATUS registers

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
     - 1 when the line is long (D > T)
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
     - 0 enable, 1 auto-relock, 2 band override
     - 0x03
   * - 1
     - BAND
     - 4:0 override band on write, present band on read
     - 16
   * - 2
     - STATUS
     - 0 locked, 1 lol, 2 cal_fail, 6:4 sequencer state (read only)
     - 0x00

Clearing the enable bit returns the sequencer to RESET and clears every status bit. Setting it
again starts a new calibration. The override bit and the BAND register are read when the
sequencer enters SEARCH, so you should clear the enable bit, write the band and the override,
and then set the enable bit again.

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
     - 32 cycles have passed, to FAIL if the reference is absent
   * - 2
     - SEARCH
     - 1
     - 0
     - the search ends, to ACQUIRE on a band that reads 0011, otherwise to FAIL
   * - 3
     - ACQUIRE
     - 0
     - 1
     - lock is detected, or the acquisition times out
   * - 4
     - TRACK
     - 0
     - 1
     - lock is lost or the reference goes absent
   * - 5
     - LOL
     - 0
     - 1 without auto-relock, otherwise 0
     - auto-relock starts SETTLE again once the reference is present
   * - 6
     - FAIL
     - 1
     - 0
     - the reference returns after a failure that its absence caused (auto-relock only)

``locked`` is asserted exactly in TRACK and ``cal_fail`` exactly in FAIL. ``lol`` is set when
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

Acquisition and lock
--------------------

ACQUIRE closes the loop on the searched band. If ``inwin`` has not been high within 64 cycles,
or lock has not been declared within 256 cycles, the band is stepped once toward the side that
the majority of ``late`` over the last 16 cycles shows, the step is measured like a search trial,
and the loop is closed again. A second timeout, a step beyond band 0 or band 31, or a stepped
band that does not read 0011 ends in FAIL. The override band is never stepped, so its first
timeout ends in FAIL.

Lock is declared after 64 samples in a row with ``inwin`` high and ``tq`` reading 4'b1100. In
TRACK, lock is lost after 8 misses within the last 16 samples, or at once when ``tq`` leaves
4'b1100. The pattern check acts on a single sample, because a line that has left 0011 is at
least a sixth of a period away from lock.

The reference counts as absent when ``refdiv`` has not toggled for 16 cycles. At 800 MHz it
toggles every 4 cycles, and at 640 MHz every 5.

Verification
------------

``make rtl`` reads the sources into Yosys with ``read_slang`` and runs ``synth -top
iriedge_ctrl``. It fails on any error, logic loop or latch, and when Yosys is missing. The
logic maps to about 610 generic cells, 120 of them flops, with no latch.

``make logic`` runs the ``logic`` bench, which compiles and runs two Icarus testbenches. The
reset test (``tb/reset_tb.sv``) drives every input, holds reset for 8 cycles and checks every
output, with every register address, at each clock edge and between edges for 400 cycles after
release, with random register writes over the last 200 cycles. Each check that finds an
unknown or floating output bit counts once in ``reset_unknowns``.

The self-checking testbench (``tb/logic_tb.sv``) closes the loop around the real-number model
with its committed typical parameters (``model/default_params.svh``). Each case resets the
logic, prints its own PASS or FAIL, and counts the model's assertions as failures. Lock must
come within 2 us of the reset release.

The table gives the cases and their results with the typical model parameters, measured by the
``logic`` bench.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
     - Result
   * - ``lock_640``, ``lock_720``, ``lock_800``
     - the loop closes with the line short by less than 7 %, locks within 2 us, holds for 1 us
       with the phase error within 10 ps and 5 output edges a reference edge
     - pass, lock in 1.11 us
   * - ``start_087T``
     - override band with the reference set so that the line starts at 0.87 T, the error moves
       only toward lock
     - pass
   * - ``duty_49``, ``duty_51``
     - lock at 49 % and 51 % reference duty
     - pass
   * - ``offset_plus3``, ``offset_minus3``
     - a static error of +3 or -3 ps locks within 2 us and ``lol`` stays low for 10 us
     - pass
   * - ``offset_plus15``
     - a static error of +15 ps never locks, and ends in ``cal_fail`` after the retry
     - pass
   * - ``offset_plus15_track``
     - the +15 ps error applied in lock raises ``lol``, and the new search ends in ``cal_fail``
     - pass
   * - ``acquire_retry``
     - with ``inwin`` held low the first acquisition times out and the band steps toward
       ``late``, in both directions, then locks
     - pass
   * - ``ref_absent_reset``
     - no reference from reset gives ``cal_fail`` with the pump off
     - pass, 0.17 us
   * - ``ref_removed``
     - the reference removed in lock raises ``lol`` and stops the pump, and the loop locks again
       when it returns
     - pass
   * - ``refdiv_duty_phase``
     - ``refdiv`` high for 8 and for 24 of 32 reference periods at 800 MHz, with the clock moved
       in 0.5 ns steps over two periods, never reads as absent
     - pass
   * - ``no_band_560``, ``no_band_900``
     - ``cal_fail`` within 3 us with the pump off and no lock
     - fail, see below
   * - ``no_band_240``, ``no_band_1400``
     - the same at references beyond the first typical parameters' bands
     - 240 MHz pass, 1400 MHz fail, see below
   * - ``no_band_below``, ``no_band_above``
     - the same 15 % beyond the model's own reach, band 31 at 0 V and band 0 at the supply
     - pass
   * - ``reset_in_lock``
     - reset in lock returns every output and register to its reset value, then locks again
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
     - a 1.25 % period step keeps lock, and a step from 800 to 520 MHz raises ``lol``, after
       which the loop searches and locks again
     - fail, see below

With the typical parameters the bands reach references of about 300 to 1580 MHz between the
supply rails (300 to 1490 MHz over the control window). A reference of 560, 900 or 1400 MHz is
therefore searched and locked like any other, so ``no_band_560``, ``no_band_900`` and
``no_band_1400`` fail. The first two are expected to pass only with the parameters of a corner
whose bands stop short of those references. ``no_band_below`` and ``no_band_above`` take their
references from the model's line delay, so they check the same behaviour with any parameters.
At the typical corner a band's mid-supply pattern never reads 0011 at a reference beyond its
reach, so both end in FAIL at the end of the search, without a trial acquisition.

In ``ref_step_lol``, ``lol`` rises 57 ns after the step to 520 MHz, with 8 misses of ``inwin``,
because the line pulled to 0.86 T reads 0011 again. The pump drives ``vctrl`` out of the control
window within about 40 ns of the step, so the model's check that ``vctrl`` stays in the window
while the sequencer is in TRACK fires before ``lol``. The loop then searches band 20 and locks
again in 1.16 us. Loss of lock takes at least 8 samples (40 ns) plus the synchroniser, so any
step beyond the band's reach will trip that check.
