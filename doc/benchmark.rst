Benchmarks
==========

These are measurements of run time and numerical settings, made on this project's machine (8 cores, ngspice 45). None of them is a timed test.

Time step
---------

An exploratory run on 2026-12-19, with a script that is not kept, compared the clock-to-output bench of dfxtp_1 at largest steps of 2.435, 4.87, 9.74 and 19.5 ps on five grid points. At 4.87 ps against 2.435 ps every delay moved by less than 0.1%, but the 26 ps rising output edge at 0.01 ns and 0.5 fF moved by 2.3% (26.32 ps against 25.73 ps) and the falling one by 3.3%. Larger steps moved the slews further (35.4 ps at 19.5 ps).

Loads up to 2 fF therefore run at 2.435 ps. ``python3 -m rageflop.convergence dfxtp_1 tt_025C_1v80`` then runs the same five points at the bench's steps and at half of them, and on 2026-12-19 it moved no delay by more than 0.05% (the bound is 0.2%) and no slew by more than 0.8%:

.. list-table::
   :header-rows: 1

   * - slew, load
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - 0.01 ns, 0.5 fF
     - -0.04%
     - -0.04%
     - +0.57%
     - +0.78%
   * - 0.04 ns, 2 fF
     - +0.01%
     - +0.01%
     - +0.18%
     - +0.51%
   * - 0.15 ns, 8 fF
     - +0.03%
     - +0.05%
     - +0.06%
     - +0.50%
   * - 0.5 ns, 30 fF
     - +0.02%
     - +0.03%
     - 0.00%
     - +0.05%
   * - 1.5 ns, 120 fF
     - +0.01%
     - +0.02%
     - 0.00%
     - 0.00%
