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

CI run
------

``.ci/run`` was run on a fresh clone of commit ``addadda`` on 2026-12-19, with an empty HOME and under ``taskset -c 0,1``, so on two cores. It ended in SIGNOFF PASS and exit 0 after 32.9 minutes, against the 50 minutes that the plan allows and the specification's 60.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time
   * - installation and ``signoff extract`` of dfxtp_1
     - 0.4 min
   * - characterisation of the CI sample (``make -j2 ci-sample``, both corners)
     - 26.1 min
   * - pytest (341 tests)
     - 1.6 min
   * - ``make check-offgrid check-paths``
     - 1.6 min
   * - ``signoff run signoff/rageflop_ci.toml``, of which the planted fault took 2.9 min
     - 3.2 min

The table jobs ran two at a time. Their end times, read from the files that they wrote, give these spans (a job starts when its make slot frees):

.. list-table::
   :header-rows: 1

   * - job
     - grid points simulated
     - about
   * - fresh ``delay``
     - 143 (42 on the grid, 101 checks)
     - 5.0 min
   * - fresh ``setup_D``
     - 124 (90 on the grid, 34 checks), both data edges
     - 14.4 min
   * - fresh ``hold_D``
     - 92 (64 on the grid, 28 checks), both data edges
     - 10.5 min
   * - aged ``delay``, ``hold_D``, ``setup_D``
     - 42, 64 and 90
     - 0.5, 7.2 and 11.5 min
   * - ``leakage``, each corner
     - 8 states
     - 0.2 min

Model loads
-----------

Every job of that run loaded the models exactly once: each of the eight table jobs wrote one ngspice log in its run folder (``build/runs/CORNER/CELL/GROUP/``), as did each off-grid check and each path bench. The fresh grids held at their first check round, so no second session was needed. A job whose check round adds points runs one more session for each further round.
