Phase detector
==============

``dll_pd`` compares the rising edge of the last tap ``t5`` with the nearest rising edge of the
first tap ``t0`` and drives the charge pump switches. The same cell samples the taps for the
control logic, forces the pump while the false-lock guard is enabled, and divides t0 by 32 for
the reference monitor. It is built of own transistors in ``spice/dll_pd.sp``: static
master-slave flops with reset for the PFD and the two slow divider stages, TSPC flops for the
samplers and the fast divider stages, and static gates.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``t0`` to ``t5``
     - in
     - taps, each loaded by one 3-fin receiver inverter
   * - ``guard_en``
     - in
     - enables the false-lock guard
   * - ``up``, ``upb``, ``dn``, ``dnb``
     - out
     - pump switch drive, true and complement. ``up`` raises ``vctrl`` and shortens the line.
   * - ``late``
     - out
     - 1 when the line is long (t5 still low at the rising edge of t0)
   * - ``inwin``
     - out
     - 1 when t5 rises within roughly 10 ps of t0
   * - ``tq1`` to ``tq4``
     - out
     - t1 to t4 sampled on the rising edge of t0. Locked reads 0011 (``tq[3:0]`` = 4'b1100)
   * - ``refdiv``
     - out
     - t0 divided by 32

Operation
---------

Both PFD flops have D tied high. The up flop is clocked by t0 and the dn flop by t5, through
alike receiver and buffer paths. When both are set, a reset passes six inverters (over 30 ps) and
clears them. A pulse on every falling edge of t0 also clears both, so t5 always pairs with the
nearest rising edge of t0 and the detector range is half a period either way.

The guard decodes the tap pattern. 0011 passes the PFD through. 0000 and 0001 mean the line is
short and force ``dn``. Every other pattern means the line is long, a harmonic lock among them,
and forces ``up``. With ``guard_en`` low the PFD always passes.

The standalone bench ``benches/pd.py`` (``make pd``) was written for an earlier version of this
cell built from kit flip-flops and has not been run on the present one.
