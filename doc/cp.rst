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
       5 to 60 uA, nominally 20 uA, set with the pump code (see Pump code)
   * - ``vctrl``
     - inout
     - control voltage on the loop capacitor
   * - ``trim0`` .. ``trim5``
     - input
     - static CMOS levels, the legs added to the sink, ``trim0`` the LSB (see Sink trim)
   * - ``trimr0`` .. ``trimr5``
     - input
     - static CMOS levels, the legs added to the replica sink, ``trimr0`` the LSB. With every
       trim input low the pump is at its nominal balance.

Each of ``up``, ``upb``, ``dn`` and ``dnb`` drives 5 or 6 fins of gate, within the 8 fins that
the detector outputs can drive. ``vbcp`` drives only gates.

Operation
---------

::

            vdd                                 vdd
             |                                   |
     vbp --[Msp 4x96]                    vbp --[Mrp 4x96]
             | sp                                | rp
     ub --[Mup 10]---+  +---[Mud 8]-- ua   vss --[Mrsp 10]
                     |  |                        |
     vctrl ----------+  +----- dump              rep ---- servo b    vctrl -- servo a
                     |  |        |               |        servo out -- vbp
     da --[Mdn 5]----+  +---[Mdd 4]-- db   vdd --[Mrsn 5]  Cm from vbp to rep
             | sn                |               | rn
     vbcp --[Msn 8x32] + trim legs   follower    vbcp --[Mrn 8x32] + trim legs
             |             b = vctrl, out = dump |
            vss                                 vss

The sinks are stacks of eight devices on ``vbcp``, the gate of the bias block's 2 x 8-fin diode.
The main sink ``Msn`` and the replica sink ``Mrn`` are alike, eight 32-fin devices carrying
Icp, and each has six trim legs behind static switches, which add 0 to 63 steps of Icp/128
(see Sink trim). With no leg switched on the main sink is an exact copy of the replica. The
source ``Msp`` is a stack of four 96-fin PMOS
whose gate ``vbp`` is set by the servo amplifier. The replica branch repeats the source, the sink and the two conducting
switches, and the servo holds its middle node ``rep`` at ``vctrl``. The replica source then
carries exactly the replica sink current at the actual ``vctrl``, and the main source, which sees
the same gate and the same drain voltage, matches the main sink at the mid code. This holds in
the lower part of the window, where the sink leaves saturation, and in the upper part, where the
source does.

The servo has a rail-to-rail preamplifier (an NMOS and a PMOS input pair folded onto PMOS diode
loads) and a second stage whose mirror diode runs at the current density of the source, so its
resting output lies close to the ``vbp`` it must produce. The servo loop is compensated by ``Cm``
across the replica source, because the replica stage adds up to 40 dB of loop gain. The dump
follower uses the same input pairs and fold, built with far larger devices for a low offset, with
cross-coupled loads at half the diodes' size and a push-pull output stage that carries up to Icp
in either direction. In lock the dump node takes the difference of the source and sink currents
for most of the period, so a follower that cannot carry it leaves the dump node off ``vctrl``,
and the charge on ``sp`` and ``sn`` that moves at every switch edge becomes a static phase error
of about 0.3 ps a millivolt.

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

Sink trim
---------

Each trim leg is a stack of NMOS on ``vbcp`` behind an NMOS switch driven by one trim input.
The six legs carry Icp/128, Icp/64, Icp/32, Icp/16, Icp/8 and Icp/4. The four largest are
stacks of eight with 1, 2, 4 and 8 fins a device, like the sinks. A fin is the least width, so
the two smallest are 1-fin stacks of 32 and 16, which carry a quarter and a half of the 1-fin
stack of eight. The same six legs sit on the main sink (``trim0`` to ``trim5``) and on the
replica sink (``trimr0`` to ``trimr5``).

A leg on the main sink raises the sink current. A leg on the replica sink raises the replica
current, and the servo raises the source to match it, so the main sink is weaker against the
source by the same share. A stronger sink is answered by the loop with a wider ``up`` pulse, so
the static phase error (t5 after t0) grows with the sink legs and falls with the replica legs.
The control logic holds a 7-bit code and decodes it (see the control logic's guide). Code 64
switches no leg, a code above 64 switches code - 64 steps onto the main sink, and a code below
64 switches 64 - code steps onto the replica, so one code moves the balance by Icp/128 (0.78 %)
over the whole range. Code 0 switches what code 1 does, because the replica's legs reach 63.

Near code 64 only the small legs switch. A binary trim whose middle code turns its largest leg
on puts that leg's mismatch at the middle, where most seeds end their walk, and in the offset
bench on the 7-bit binary sink trim of 08fa987 at ss_hot seed 1 moved by 3.1 ps between codes
63 and 64 against 0.62 ps a code nominal (see the failure notes). With the sign-magnitude
decode the largest leg that switches within seven codes of the middle is the Icp/32 leg, a 1-fin
stack of eight.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Code
     - tt
     - ss_hot
     - ff_cold
   * - 0, 1
     - -32.9 %
     - -32.5 %
     - -32.9 %
   * - 63
     - -0.8 %
     - -0.7 %
     - -0.8 %
   * - 65
     - +0.8 %
     - +0.8 %
     - +0.8 %
   * - 127
     - +49.0 %
     - +48.3 %
     - +49.1 %

The table gives the main sink current less the source, over the source, at 0.35 V and 20 uA
with nominal devices, from one DC operating point a code (the pump bench's deck with its trim
sources stepped through the 128 codes, on 0bce149, whose pump netlist later commits keep). Every step from code 1 to 127 raises the balance, by 0.35 to 0.79 % of the source, the smaller steps at the low codes, where the source carries up to 1.49 Icp.

Pump code
---------

The bias block sets Icp with a 4-bit pump code ``pc0`` to ``pc3`` (``pc0`` the LSB). Its pump
mirror on ``vbp`` is a fixed leg of 4 fins and four binary legs of 1, 2, 4 and 8 fins, each a
4-high stack like the diode behind a series switch of its own width, so Icp is (4 + code) / 8 of
the former 8-fin mirror. The sink, the replica and the trim legs all copy ``vbcp``, so the
whole pump scales with the code and its matching is unchanged. The model bench reads the scale
at every code from the sink at the middle knot: 0.503 to 2.371 at tt and 0.511 to 2.329 at
ss_hot, within 1.3 % of (4 + code) / 8.

The loop removes a share K = Icp |dD/dvctrl| / C of its error a cycle. Within a corner K grows
with the period, and at a fixed period it grows from ss_hot to ff_cold, about 2.6 times at code 4
(0.124, 0.191 and 0.316 at 800 MHz on the model's parameters). A faster corner or a longer period
picks a higher band, so the logic lowers the code as the band rises (control logic guide, Pump
code). The table was chosen from the loop bench's gains at 800 MHz on the line scaled by six, at
band 2 (tt), band 0 (ss_hot) and band 5 (ff_cold). The loop bench drives the code of the band that
it picks and prints it as ``pump_code``. The figures below are from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Code
     - K short
     - K long
     - Bandwidth
     - Model's settling off by
     - Run
   * - tt
     - 2
     - 6
     - 0.245
     - 0.264
     - 39.3 MHz
     - 15.1 %
     - ``loop`` on 26878db
   * - ss_hot
     - 0
     - 6
     - 0.155
     - 0.167
     - 23.3 MHz
     - 15.9 %
     - ``loop`` on 3fccbeb
   * - ff_cold
     - 5
     - 2
     - 0.207
     - about 0.24
     - about 36 MHz
     - about 11 %
     - ``loop`` on 26878db

The ff_cold run ended 10 cycles after the period step, before the error had fallen to 10 %, so
its long-side gain, bandwidth and the model's distance are fitted over those 10 cycles (down
to 11.7 %) and are estimates. The bench now holds 13 cycles after the step there, and that run has not been made.

At ss_hot code 5 gave K 0.139 and 0.147 (20.3 MHz) with the model's settling 12.8 % off, and
code 7 gave 0.171 and 0.186 (26.3 MHz) with the model 18.2 % off (``loop`` on 26878db and on
3fccbeb with band 0 at code 7). Code 6 keeps the short side over the floor of 0.145 and leaves
the model 4 points inside the 20 % of its agreement. On the line before its scaling code 10 at
ss_hot put the model 36.9 % off, because the model misses a gain that grows with the pump current
(design failures).

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Device
     - Size
     - Reason
   * - ``Msn``, ``Mrn``
     - 8 x 32 fins
     - Icp from the 2 x 8-fin bias diode. Stacks of eight give the sinks sixteen times the
       diode's area.
   * - trim legs
     - 32 x 1, 16 x 1, 8 x 1, 2, 4 and 8 fins
     - Icp/128 to Icp/4, behind 2, 2, 2, 4, 8 and 16-fin switches, about 15 mV at the two
       largest at 60 uA, so the legs keep their headroom at 0.15 V. A copy of every leg sits on
       the replica sink.
   * - ``Msp``, ``Mrp``
     - 4 x 96 fins, stacked
     - 384 fins for 4 % mismatch sigma in weak inversion. The devices are alike, because a
       narrower device in the stack would set the current and the matching alone. About 55 uA
       at ss_hot and vdd - 0.15 V.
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
   * - servo input pairs
     - 8 fins
     - weak inversion for gain. The servo's offset moves the match of source and sink by under
       0.4 % sigma, because both replica devices see it.
   * - servo loads
     - 3-fin diodes
     - the fins of the former 2-fin diode and 1-fin cross device, so the x nodes rest where they
       did. A cross-coupled pair of 1-fin devices neared latching under mismatch and the servo
       loop rang (see Stability).
   * - follower input pairs, fold and loads
     - 192, 96 and 96 fins
     - 6 mV offset sigma for the whole follower. The cross-coupled loads are half the diodes, so
       no seed latches.
   * - follower output stage
     - 2 x 32-fin mirrors, 3 x 96-fin outputs
     - twice the second stage's Icp/2, so the follower carries the whole source and sink
       mismatch at about 1 kOhm
   * - amplifier tails
     - 2 x 1 fin in the servo, 2 x 2 fins in the follower
     - Icp/8 and Icp/4, so that the amplifiers scale with the pump current. At Icp/8 the
       follower held the dump node 5.1 to 5.5 mV below ``vctrl`` at 8.2 uA (ss_hot, pump off),
       and at Icp/4 3.4 mV
   * - ``Cm``, ``Cc``, ``Cd``
     - 100 fF each
     - servo and follower compensation

Testbench
---------

Run the bench for one corner (tt when none is given)::

    python3 benches/cp.py ss_hot

The bench stands in for the bias block with an ideal current source into the same diode stack
(two 8-fin ``nmos_lvt``) and holds ``vctrl`` with a voltage source at 0.15 V, 0.35 V and
vdd - 0.15 V. It runs at Icp of 20 uA and, as checks, at 5 and 60 uA. With ``--icp UA`` the
given current takes the place of the 20 uA in every judged check and in the stability runs, so
you can run the bench at the current of one pump code (for example ``python3 benches/cp.py tt
--icp 7.2``). The pump bench has not yet been run at the currents of the lowest and highest
codes in use.

* A DC sweep of ``vctrl`` with the source alone and then the sink alone gives the up and down
  currents and their mismatch.
* A transient at 800 MHz drives ``up`` and ``dn`` together with 100 ps pulses, each pin through
  its own kit INVx2 from a source with 20 ps edges. The net charge a period into the held
  ``vctrl``, averaged over six periods after six periods of settling and divided by the mean DC
  pump current at that point, gives the residual in ps of static phase error. Trap integration
  runs with a maximum step of 1 ps and a charge tolerance of 1e-18 C, because the residual is a
  few aC a period.
* The same transient with each complement one inverter ahead of its true signal shows the
  effect of a true-to-complement skew that is common to both sides.
* The same transient with ``en`` low gives the charge of a disabled pump.
* Twenty seeds of threshold offsets (25 mV / sqrt(nfin) on every device of the cell) give the
  random spread of the DC mismatch at 0.35 V.
* The idle pump (``up`` and ``dn`` low, ``en`` high) with nominal devices and with each of the
  same 20 seeds is started from its operating point at ``vctrl`` = 0.355 V, and ``vctrl`` then
  steps to 0.35 V in 20 ps at 1 ns. The peak-to-peak swing of ``rep`` and ``dump`` from 80 to
  100 ns after the kick shows whether the servo and the follower settle. 0.35 V lies within
  15 mV of the 800 MHz lock point at every corner (0.341, 0.336 and 0.360 V in the random jitter
  guide).

The bench prints every figure as ``name = value``, logs its progress, and exits non-zero when any
check fails. The stability check runs first, and it can run alone, in about 4 CPU-minutes a
corner::

    python3 benches/cp.py tt --stability

``IRIEDGE_WORKERS`` sets how many ngspice runs the bench keeps going at once (2 when unset).

To find which amplifier loop of a seed lacks margin, run the bench with ``--margins`` and the
seeds::

    python3 benches/cp.py tt --margins 7 9 15 18

For nominal devices and each seed it opens the servo loop at the servo's ``b`` input and the
follower loop at the follower's ``a`` input. The input is fed from its own node through 1 GH,
which keeps the loop closed at DC, and the test source reaches it through 1 F. An ``.ac`` from
10 kHz to 100 GHz gives the return ratio, and the bench prints its gain at 10 kHz, its
unity-gain frequency and its phase margin (``servo_pm_deg_seed9``). The phase is unwrapped from
10 kHz, so a loop that has turned positive there reads above 180 degrees. These figures are not
judged.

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
   * - stability
     - swing on ``rep`` and on ``dump`` at most 0.5 mV peak to peak from 80 to 100 ns after the
       kick, nominal and every seed. The bench prints each swing (``swing_mv_rep_seed9``) and
       the worst (``swing_mv_worst``, ``swing_worst_seed``, 0 for nominal devices).

Icp follows the starve current, which is lowest at the bottom of the window and highest at the
top. The bench therefore judges 5 uA at 0.15 V and 60 uA at vdd - 0.15 V, and it prints the
other pairings without judging them.

Results
-------

The figures below are from ``make cp CORNER=...`` on the schematic netlist of the final pump with
``spice/wires_1x.sp``, one run for each corner, on ngspice 45. Residuals are in ps of static phase
error for a 99 ps pulse, positive when the net charge raises ``vctrl``. They were made with the
follower's tails at Icp/8. With the tails at Icp/4 the bench was run again at every corner (``make
cp CORNER=C`` on the pump of 7f10706, 14.0, 10.7 and 10.9 CPU-minutes at tt, ss_hot and ff_cold).
At tt it passes, with residuals of -0.72, -1.08 and -1.41 ps at 20 uA and +0.97 ps at 5 uA. At
ss_hot two residuals lie over the 1.5 % check, ``residual_ps_hi`` at -1.60 ps and
``residual_ps_lo_icp5`` at -1.56 ps, against three before, and ``residual_ps_lo`` and
``residual_ps_mid`` read -1.43 and -1.30 ps. At ff_cold ``residual_ps_hi`` reads -1.68 ps (over)
and one 5 uA transient drifts by 0.53 ps against 0.30 ps. The follower's offset sigma is 4.59, 4.81
and 4.67 mV and the power 68.5, 66.0 and 72.0 uW.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - DC mismatch at 20 uA, worst (%)
     - -0.05
     - -0.25
     - -0.03
   * - DC mismatch at 5 and 60 uA, worst (%)
     - -0.20
     - -1.05
     - -0.10
   * - up current at 0.15, 0.35 and vdd - 0.15 V (uA)
     - 18.1, 19.3, 19.3
     - 16.7, 19.5, 19.6
     - 18.4, 19.0, 19.1
   * - ``residual_ps_lo`` (20 uA, 0.15 V)
     - -0.73
     - -1.28
     - -0.44
   * - ``residual_ps_mid`` (20 uA, 0.35 V)
     - -1.10
     - -1.47
     - -0.97
   * - ``residual_ps_hi`` (20 uA, vdd - 0.15 V)
     - -1.44
     - -2.11 (over)
     - -1.67 (over)
   * - ``residual_ps_lo_icp5`` (5 uA, 0.15 V)
     - +0.95
     - -3.11 (over)
     - +0.31
   * - ``residual_ps_hi_icp60`` (60 uA, vdd - 0.15 V)
     - -0.07
     - -0.88
     - -0.37
   * - ``residual_ps_skewed`` (20 uA, 0.35 V)
     - -1.15
     - -1.52 (over)
     - -0.92
   * - ``off_charge_fc``
     - -0.0015
     - -0.0013
     - -0.0010
   * - ``power_uw`` (cell supply)
     - 63.2
     - 60.9
     - 66.4
   * - ``mismatch_sigma_pct`` (20 seeds, 0.35 V)
     - 3.98
     - 3.11
     - 5.05
   * - ``follower_offset_sigma_mv``
     - 4.69
     - 5.32
     - 4.76
   * - ``servo_offset_sigma_mv``
     - 26.2
     - 26.0
     - 26.6
   * - CPU (s)
     - 837
     - 817
     - 743

The bench passes at tt. At ss_hot three residuals and at ff_cold one residual lie over the
1.5 % check, and at ff_cold the two 5 uA transients drift by 0.30 and 0.35 ps against 0.30 ps.
These stand in ``signoff/pending``. The residual of the nominal pump is a fixed charge a cycle,
which the trim can take out. Of the pairings that the bench prints without judging, 5 uA at
vdd - 0.15 V gives -7.0, -20.8 and -7.5 ps and 60 uA at 0.15 V gives -3.0, -3.7 and -2.2 ps,
because at 5 uA the fixed charge of the switch edges is large against the small current and at
60 uA and 0.15 V the sink is deep in triode. The loop reaches neither pairing, because Icp follows
the starve current.

The table above predates the servo's diode loads. The comparison below is from runs of the whole
bench at tt and ss_hot (``IRIEDGE_WORKERS=1 python3 benches/cp.py CORNER``), on the pump of
b8d9b1f with cross-coupled servo loads and on the pump of b331efa with diode loads.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt, cross-coupled
     - tt, diode
     - ss_hot, cross-coupled
     - ss_hot, diode
   * - DC mismatch at 20 uA, worst (%)
     - -0.05
     - -0.13
     - -0.26
     - -0.50
   * - DC mismatch at 5 uA, worst (%)
     - -0.12
     - -0.14
     - -0.52
     - -0.59
   * - DC mismatch at 60 uA, worst (%)
     - -0.20
     - -0.47
     - -1.05
     - -2.23 (over)
   * - ``residual_ps_lo``, ``_mid``, ``_hi`` (20 uA)
     - -0.72, -1.08, -1.41
     - -0.81, -1.08, -1.45
     - -1.43, -1.30, -1.60 (over)
     - -1.69 (over), -1.31, -1.78 (over)
   * - ``residual_ps_lo_icp5``
     - +0.97
     - +0.83
     - -1.56 (over)
     - -1.68 (over)
   * - ``residual_ps_hi_icp60``
     - -0.04
     - -0.34
     - -0.77
     - -2.00 (over)
   * - ``residual_ps_skewed``
     - -1.12
     - -1.14
     - -1.35
     - -1.37
   * - ``power_uw``
     - 68.5
     - 68.5
     - 66.0
     - 66.0
   * - ``mismatch_sigma_pct``
     - 3.98
     - 4.11
     - 3.11
     - 3.24
   * - ``servo_offset_sigma_mv``
     - 26.2
     - 31.5
     - 26.0
     - 31.2
   * - ``follower_offset_sigma_mv``
     - 4.59
     - 6.07
     - 4.81
     - 6.78
   * - stability check
     - fails (seeds 7, 9, 18)
     - passes
     - fails (seed 9)
     - passes
   * - CPU (s)
     - 1127
     - 934
     - 868
     - 740

At tt the run with diode loads passes every check. At ss_hot it fails the DC mismatch at 60 uA and
vdd - 0.15 V (-2.23 % against 1.5 %) and four residuals, where the run with cross-coupled loads
failed two residuals and the stability check. With the diode loads the servo's error (``rep`` -
``vctrl``) at 60 uA and vdd - 0.15 V grows from -2.0 to -4.4 mV at ss_hot and from -0.6 to -1.5 mV
at tt (the bench's DC deck with the source on, one operating point run outside the bench). There
the replica source is in triode and ``vbp`` sits about 0.12 V below the second stage's mirror
diode. A source beside each diode that gave back part of the preamplifier's gain left the error
unchanged (see the design failures), so its cause is still open, and the pump's DC match at the top
of the window at ss_hot stays worse with the diode loads until it is found.

At ff_cold the whole bench on b331efa passes the stability check and fails two checks,
``residual_ps_hi`` (-1.68 ps against 1.49 ps) and the drift of the 5 uA transient at 0.15 V (0.33
ps against 0.30 ps). On b8d9b1f it fails the same two (-1.68 ps and 0.53 ps) and the stability
check (seeds 7, 9, 15 and 18). The worst DC mismatch is -0.03 % at 20 uA and -0.10 % at 5 and 60 uA
on b8d9b1f, -0.05 % and -0.27 % on b331efa, ``mismatch_sigma_pct`` is 5.05 and 5.21, and the runs
took 558 and 712 CPU-seconds.

The seed figures of the two netlists are not draw for draw alike. The draws follow the order of
the netlist, and the servo has two devices fewer, so every device from the servo's second stage
on (its second stage and the whole follower) draws a different offset for the same seed.

Stability
---------

The idle pump settles on every seed at every corner with the diode loads. The figures below are
the swing on ``rep`` or ``dump`` from 80 to 100 ns after the kick, nominal devices and seeds 1 to
20, from the stability check (``IRIEDGE_WORKERS=1 python3 benches/cp.py CORNER --stability``, or
the same check at the start of the whole bench).

.. list-table::
   :header-rows: 1
   :widths: 16 24 30 30

   * - Corner
     - seeds over 0.5 mV, b8d9b1f
     - worst swing, b8d9b1f
     - worst swing, b331efa
   * - tt
     - 7, 9 and 18
     - 30.9 mV on ``rep``, seed 9
     - 0.000005 mV on ``dump``, seed 5
   * - ss_hot
     - 9
     - 12.3 mV on ``rep``, seed 9
     - 0.000006 mV on ``dump``, seed 6
   * - ff_cold
     - 7, 9, 15 and 18
     - 40.2 mV on ``rep``, seed 9
     - 0.000006 mV on ``dump``, seed 18

On b8d9b1f every seed that swung had a servo loop without phase margin, and the follower kept its
margin on every seed (``--margins 7 9 15 18`` at each corner). The table gives the servo's
margin and unity-gain frequency with nominal devices and the range over seeds 7, 9, 15 and 18.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - servo, b8d9b1f
     - servo, b331efa
     - follower, b331efa
   * - tt
     - 46 degrees at 218 MHz, seeds -16 to 26 and inverted (seed 9)
     - 74 degrees at 82 MHz, seeds 66 to 75
     - 59 degrees at 388 MHz, seeds 52 to 67
   * - ss_hot
     - 48 degrees at 141 MHz, seeds -10 to 42
     - 74 degrees at 54 MHz, seeds 68 to 75
     - 65 degrees at 212 MHz, seeds 61 to 71
   * - ff_cold
     - 46 degrees at 320 MHz, seeds -76 to -5 and inverted (seed 9)
     - 73 degrees at 120 MHz, seeds 63 to 76
     - 52 degrees at 595 MHz, seeds 41 to 63

The follower's lowest margin is 41 degrees (seed 18 at ff_cold), the same on both netlists. A
stability run takes 3 to 4 CPU-minutes a corner (212, 202 and 237 s on b8d9b1f).

Limits
------

With Pelgrom offsets on every device the DC mismatch has a sigma of 3.1 to 5.0 % (20 seeds),
against the architecture's 2.5 %, and the follower's offset a sigma of 4.7 to 5.3 mV against 2 mV.
The servo's offset (26 mV sigma, 31.5 mV at tt with the diode loads) moves the match by under
0.4 %, because the replica source and sink both see it. The pump alone, pulsed with 51 ps pulses
like the PFD overlap (the bench's pulsed deck run outside the bench with the mismatch of each of 20
seeds), gives a static error of 2.75 ps sigma and 8.6 ps worst at tt, which the sink trim takes
out (see Sink trim).
