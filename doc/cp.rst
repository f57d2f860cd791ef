Charge pump (dll_cp)
====================

``dll_cp`` moves the loop control voltage ``vctrl`` with a source and a sink current of equal
size, steered either into ``vctrl`` or into a dump node held at the same voltage. The sink copies
the pump current Icp from the bias block, and a replica branch sets the source so that both
currents match at the actual ``vctrl``. It is one hand-written subcircuit in ``spice/dll_cp.sp``
of ASAP7 LVT transistors on the 0.7 V supply, with two amplifiers of its own (``dll_cp_servo``
and ``dll_cp_follower``) in the same file.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Type
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V supply and ground
   * - ``up``, ``upb``
     - input
     - up request from the detector, true and complement. ``up`` high steers the source current
       into ``vctrl``.
   * - ``dn``, ``dnb``
     - input
     - down request, true and complement. ``dn`` high steers the sink current out of ``vctrl``.
   * - ``en``
     - input
     - static CMOS level. Low holds both currents on the dump node, so no ``up`` or ``dn`` moves
       charge.
   * - ``vbcp``
     - input
     - gate and drain of the bias block's diode (two 8-fin ``nmos_lvt`` in series) carrying Icp,
       5 to 60 uA, nominally 20 uA
   * - ``vctrl``
     - inout
     - control voltage on the loop capacitor

Each of ``up``, ``upb``, ``dn`` and ``dnb`` drives 5 or 6 fins of gate, within the 8 fins that
the detector outputs can drive. ``vbcp`` drives only gates.

Operation
---------

::

            vdd                                 vdd
             |                                   |
     vbp --[Msp 6x288]                   vbp --[Mrp 6x288]
             | sp                                | rp
     ub --[Mup 10]---+  +---[Mud 8]-- ua   vss --[Mrsp 10]
                     |  |                        |
     vctrl ----------+  +----- dump              rep ---- servo b    vctrl -- servo a
                     |  |        |               |        servo out -- vbp
     da --[Mdn 5]----+  +---[Mdd 4]-- db   vdd --[Mrsn 5]  Cm from vbp to rep
             | sn                |               | rn
     vbcp --[Msn 12x48]    follower b = vctrl    vbcp --[Mrn 12x48]
             |             follower out = dump   |
            vss                                 vss

The sink ``Msn`` is a 1:1 copy of the bias block's diode stack (twelve 48-fin ``nmos_lvt`` in
series). The source ``Msp`` is a stack of six 288-fin PMOS whose gate ``vbp`` is set by the servo
amplifier. The replica branch repeats the source, the
sink and the two conducting switches, and the servo holds its middle node ``rep`` at ``vctrl``.
The replica source then carries exactly the replica sink current at the actual ``vctrl``, and the
main source, which sees the same gate and the same drain voltage, matches the main sink. This
holds in the lower part of the window, where the sink leaves saturation, and in the upper part,
where the source does.

The servo has a rail-to-rail preamplifier (an NMOS and a PMOS input pair folded onto
cross-coupled PMOS loads) and a second stage whose mirror diode runs at the current density of
``Msp``, so its resting output lies close to the ``vbp`` it must produce. The servo loop is
compensated by ``Cm`` across the replica source, because the replica stage adds up to 40 dB of
loop gain. The dump follower uses the same preamplifier with a push-pull output stage, so its
output reaches both ends of the window.

Each side steers make before break. On the up side ``ub`` (gate of ``Mup``) is an AOI21 of
``up``, ``en`` and ``ua``, and ``ua`` (gate of ``Mud``) is a NOR3 of ``upb``, ``ub`` and the
inverted ``en``. The switch into ``vctrl`` therefore closes before the dump switch opens, and the
dump switch closes before the ``vctrl`` switch opens, so the switched node never floats where the
switches are weak. The down side uses a copy of the same two gates on ``dn`` and ``dnb``, followed
by two equal inverters into ``Mdn`` and ``Mdd``. Both sides see the detector's true-to-complement
skew in the same way, so a skew common to ``up`` and ``dn`` cancels.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - ``up``, ``dn``
     - ``en``
     - Currents
   * - 0, 0
     - 1
     - both to the dump node
   * - 1, 0
     - 1
     - source into ``vctrl``, sink from the dump node
   * - 0, 1
     - 1
     - sink out of ``vctrl``, source to the dump node
   * - 1, 1
     - 1
     - both through ``vctrl``, which sees only their difference
   * - any
     - 0
     - both to the dump node

The steering requires ``upb`` and ``dnb`` to be the complements of ``up`` and ``dn``. A skew
between a true signal and its complement cancels only when it is the same on the up and the down
side, so the two detector paths must be built alike.

Sizes
-----

The source and sink pairs run near weak inversion, because the window leaves them about 0.15 V
of headroom. Their up/down mismatch therefore falls only with area, and every matched pair is a
stack of equal devices, which keeps the W/L of the first cut while multiplying its area.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Device
     - Size
     - Reason
   * - ``Msn``, ``Mrn``, bias ``Mnc``
     - 12 x 48 fins
     - the W/L of the first 2 x 8 stack at 36 times its area, so the sink and its replica match
       within about 2 % sigma
   * - ``Msp``, ``Mrp``
     - 6 x 288 fins
     - the W/L of the first 48-fin source (60 uA at ss_hot with 0.15 V of headroom) at 36 times
       its area
   * - ``Mup``, ``Mrsp``
     - 10 fins
     - keeps ``sp`` high at 60 uA, so that the source, which is in triode there, surges little
       while both up switches conduct
   * - ``Mdn``, ``Mrsn``
     - 5 fins
     - half of ``Mup``, because the NMOS switch has more gate drive
   * - ``Mud``, ``Mdd``
     - 8 and 4 fins
     - 0.8 of the ``vctrl`` switch on each side. The dump switch's turn-off kick reaches
       ``vctrl``, and the smaller switch balances it at 5 uA.
   * - servo and follower input pairs
     - 64 fins
     - weak inversion for gain, 4.4 mV sigma for each pair
   * - fold mirrors and loads
     - 4-high stacks
     - the W/L of the first single devices at four times the length and area, so that their
       offset reaches the input divided by the pair's larger gm
   * - second-stage pairs
     - 16 fins
     - offset under 1 mV at the input
   * - ``Cm``, ``Cc``, ``Cd``
     - 100 fF each
     - servo phase margin above 50 degrees and follower phase margin above 60 degrees in the
       first cut (not rechecked after the resize)

Testbench
---------

Run the bench for one corner (tt when none is given)::

    python3 benches/cp.py ss_hot

The bench stands in for the bias block with an ideal current source into the same diode stack
(twelve 48-fin ``nmos_lvt``) and holds ``vctrl`` with a voltage source at 0.15 V, 0.35 V and
vdd - 0.15 V. It runs at Icp of 20 uA and, as checks, at 5 and 60 uA.

* A DC sweep of ``vctrl`` with the source alone and then the sink alone gives the up and down
  currents and their mismatch.
* A transient at 800 MHz drives ``up`` and ``dn`` together with 100 ps pulses, each pin through
  its own bench inverter (the fins of the kit's INVx2) from a source with 20 ps edges. The net charge a period into the held
  ``vctrl``, averaged over six periods after six periods of settling and divided by the mean DC
  pump current at that point, gives the residual in ps of static phase error. Trap integration
  runs with a maximum step of 1 ps and a charge tolerance of 1e-18 C, because the residual is a
  few aC a period.
* The same transient with each complement one inverter ahead of its true signal shows the
  effect of a true-to-complement skew that is common to both sides.
* The same transient with ``en`` low gives the charge of a disabled pump.
* Twenty seeds of threshold offsets (25 mV / sqrt(nfin * nf) on every device of the cell,
  drawn by ``benches/lib/mismatch.py``) give the random spread of the DC mismatch at 0.35 V,
  the servo offset (``rep`` - ``vctrl`` with the source on) and the follower offset (``dump`` -
  ``vctrl`` with ``en`` low).

The bench prints every figure as ``name = value``, logs its progress, and exits non-zero when any
check fails.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Check
     - Pass condition
   * - DC mismatch
     - within 1.5 % at every point and every current
   * - residual
     - within 1.5 % of the measured pulse width at every point at 20 uA, at 0.15 V for 5 uA,
       at vdd - 0.15 V for 60 uA, and with the skewed drive
   * - settling
     - the two halves of the measured window agree within a fifth of the residual limit
   * - disabled pump
     - net charge within 1 % of one nominal pulse (0.02 fC) a period
   * - power
     - below 0.1 mW at tt, 20 uA and 0.35 V

Icp follows the starve current, which is lowest at the bottom of the window and highest at the
top. The bench therefore judges 5 uA at 0.15 V and 60 uA at vdd - 0.15 V, and it prints the
other pairings without judging them.

Static phase error under mismatch
--------------------------------

The offset bench (``benches/offset.py``, run as ``make offset CORNER=tt`` or through
``signoff sim``) finds the static phase error that each of seeds 1 to 20 leaves in a locked
loop. It builds a slice of the loop: the reference edges of t0 and t5 each pass through a
bench INVx2 and INVx4 and one ``dll_stage`` (loaded by a second one), then the ``dll_tap``
buffers, ``dll_pd`` and the bias block ``dll_bias``, with ``dll_comb`` as the taps' load.
``vctrl`` is held at vdd / 2 by a bench source, and the band is the one that the band search
leaves there. ``benches/lib/mismatch.py`` puts a threshold offset with a sigma of 25 mV /
sqrt(nfin * nf) on every device of the pump, the whole bias block, the whole detector and the t0
and t5 tap buffers. Every instance gets its own copy of its subcircuit, so no two instances
share an offset. BSIM-CMG's ``delvtrand`` raises the current of both device types when
positive, so the helper writes the negative of the drawn threshold rise.

Each seed runs one transient at 800 MHz. The pump is disabled for the first cycle, while the
first falling edge of t0 clears the detector, and one more cycle settles it. The t5 source then
steps through two skews (-5 and +5 ps), one cycle each. The bench reads the skew of each
measured cycle at the stage outputs, where the tap buffers take the edges, so a tap buffer's
delay offset counts as static phase error. It integrates the current of the held ``vctrl``
source over the cycle and interpolates the skew at which the net charge is zero. This is the
static phase error, t5 - t0, positive when the line is long. A seed whose two skews do not
bracket zero gets a run centred on the straight-line estimate, and the bench fails when three
runs do not bracket zero or any run fails. The nominal devices run over six skews from -20 to
+20 ps, which give the charge per ps of skew on the dn side (below the zero) and the up side
(above it) and the PFD overlap (``up`` and ``dn`` both above vdd / 2).

No operating point is found with the detector's offsets, and a start from initial conditions
kicks ``vbp`` about 50 mV off, which the servo needs several ns to recover. Each seed therefore
starts from its own operating point without the detector's offsets, and those are put on with
``alter`` 50 ps into the run, while the pump is still disabled.

Results
-------

The figures below are from the schematic netlist with ``spice/wires_1x.sp`` on ngspice 45.

DC matching, 20 seeds
~~~~~~~~~~~~~~~~~~~~~

Measured by the pump bench's mismatch decks (``run_mismatch`` in ``benches/cp.py``) at tt and
20 uA, pump alone. The first row is the first cut; the others are the stacked design in
``spice/dll_cp.sp``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Design, ``vctrl``
     - up/down mismatch sigma (%)
     - servo offset sigma (mV)
     - follower offset sigma (mV)
   * - first cut, 0.35 V
     - 18.9
     -
     -
   * - stacked, 0.15 V
     - 3.31
     - 10.5
     - 5.8
   * - stacked, 0.35 V
     - 3.13
     - 8.2
     - 4.5
   * - stacked, vdd - 0.15 V
     - 3.15
     - 8.3
     - 4.3

The matching holds over the whole window. The servo offset moves the up/down mismatch by
under 0.1 %, because the stacks' output resistance is high. The follower offset at 0.35 V is
made of about 2.5 mV from the input pairs, 2.9 mV from the folds, 3.0 mV from the loads and
2.0 mV from the second stage, measured with mismatch on each group alone. A source of 4 x 96
fins (8 times the first cut's area at half its W/L) gave 6.1 %, so the source's area and not its
inversion level sets its share.

Pump bench at tt
~~~~~~~~~~~~~~~~

Measured by ``make cp CORNER=tt`` on the stacked design (765 CPU-s, 414 s wall with two decks
side by side). Residuals are in ps of static phase error for the measured 99.2 ps pulse,
positive when the net charge raises ``vctrl``. The bench fails on two checks, marked below. The
ss_hot and ff_cold columns of the first cut are not repeated here, because neither corner was
rerun.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - tt
     - check
   * - DC mismatch at 20 uA, worst (%)
     - +0.008
     - pass
   * - DC mismatch at 5 and 60 uA, worst (%)
     - +0.054
     - pass
   * - up current at 0.15, 0.35 and vdd - 0.15 V (uA)
     - 18.8, 20.0, 20.0
     -
   * - ``residual_ps_lo``, ``_mid``, ``_hi`` (20 uA)
     - +0.35, +0.15, -0.07
     - pass
   * - ``residual_ps_lo_icp5`` (5 uA, 0.15 V)
     - +2.84
     - fails (1.49)
   * - ``residual_ps_hi_icp60`` (60 uA, vdd - 0.15 V)
     - +1.04
     - pass
   * - ``residual_ps_skewed`` (20 uA, 0.35 V)
     - +0.19
     - pass
   * - drift at 60 uA and 0.35 V (ps)
     - 3.30
     - fails (0.30)
   * - ``off_charge_fc``
     - +0.00002
     - pass
   * - ``power_uw``
     - 49.6
     - pass
   * - ``mismatch_sigma_pct``, ``servo_offset_sigma_mv``, ``follower_offset_sigma_mv``
     - 3.10, 8.1, 4.3
     -

The residual at 5 uA and 0.15 V grew from +0.66 ps in the first cut. Its cause was not
isolated. The larger source and sink stacks put more drain capacitance on the switched nodes
``sp`` and ``sn``, which is the path to check first. The drift at 60 uA means that the two halves of the measured window disagree, so the servo has not
settled there within six periods.

Static phase error
~~~~~~~~~~~~~~~~~~

Measured by the offset bench at tt on the first cut (band 4, ``vctrl`` 0.35 V): the nominal
static phase error is +0.47 ps with a PFD overlap of 47.8 ps. Seed 1 gives -9.5 ps, seed 2 about
-22 ps and seed 3 about -49 ps, where three runs did not bracket zero, and the run was stopped
there. On the stacked design with the servo's output stage at four times its current, seed 1
gives -0.34 ps, but the nominal run shows the servo ringing with a period of about 3.5 ns and
growing amplitude (``rep`` from 0.341 to 0.370 V within 8 ns), so its charge a cycle does not
rise with the skew and the bench fails. With the output stage back at Icp/8 the offset deck's
operating point is not found (gmin and source stepping both fail). In a trial outside the
project's decks, with 10 MOhm instead of 1 GOhm from every node to ground, the operating point
was found and the nominal run at tt held ``rep`` within 0.2 mV of ``vctrl`` for 10 ns, so the
servo is stable there. That run put the zero-charge skew at +16.7 ps (-283 aC a cycle at -4 ps
of skew, 14.6 aC a ps of slope), against +0.47 ps for the first cut. Whether the 35 nA a node of
that shunt or the larger switched-node capacitance causes it was not found. No figure at ss_hot
or ff_cold exists yet.

Limits
------

The offset row (the specification's static phase error under mismatch, worst of 20 seeds at
most 6 ps) is not met. The first cut misses it by far, and the stacked design has not run through
the offset bench. The stacked design brings the pump's up/down mismatch to about 3 %, against
2.5 % for source and sink together in *iriedge architecture* (Static phase error under
mismatch), which at the measured 48 ps overlap is about 1.5 ps of static phase error sigma
before the follower, the detector and the taps. The follower offset of about 4.5 mV is over its
2 mV line. The servo's stability with about 3500 fins of gate on ``vbp`` has not been checked.

The dump follower has a systematic offset of 1 to 2 mV at the window ends at 20 uA and up to
5 mV at 60 uA in the first cut.
