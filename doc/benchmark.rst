Benchmarks
==========

These are measurements of run time and numerical settings, made on this project's machine (8 cores, ngspice 45). None of them is a timed test.

Error control
-------------

The benches run under ngspice's truncation-error control (Method, Time steps). A run on 2026-12-21, with a script that is not committed, laid out the dfrtp_4 delay bench at three grid points with the fixed step of commit ``df49aaa`` (4.87 ps, 2.435 ps at loads up to 2 fF, reltol 1e-3) and with the error control of commit ``f7158ea`` (trtol 3), and compared both with the error control at a quarter of the largest step and tenfold tighter tolerances. A point runs five transients, the clock arc and the clear arc in four side states.

.. list-table::
   :header-rows: 1

   * - slew, load
     - time points, fixed step
     - time points, error control
     - largest delay change, fixed / error control
     - largest slew change, fixed / error control
   * - 0.01 ns, 0.5 fF
     - 15,515
     - 6,132
     - -0.083% / +0.018%
     - +0.087% / +0.203%
   * - 0.15 ns, 8 fF
     - 10,717
     - 5,478
     - +0.022% / -0.024%
     - +0.430% / +0.353%
   * - 1.5 ns, 120 fF
     - 43,442
     - 5,638
     - +0.010% / -0.020%
     - -0.074% / +0.324%

The error control spends more Newton iterations on each time point than the fixed step, so the CPU time falls less than the time points. A deck of five grid points took 13.6 s of CPU under the error control, and a deck of the three points above 24.2 s at the fixed step, both with a model load of 3 to 4 s.

Table jobs of dfxtp_1 and dfrtp_4
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every fresh table job of dfxtp_1 and dfrtp_4 was run with ``/usr/bin/time taskset -c CORE python3 -m rageflop.cli --build build table CELL tt_025C_1v80 GROUP`` from a build folder with no cache, one job at a time on each of cores 4 to 7, with no other run on those cores, on 2026-12-21. Before is commit ``df49aaa``, after is commit ``0f2cb09``, whose benches are those of the commits that follow. Both builds searched the same points with the same number of probes, to within 4 probes a group, except two tables of dfrtp_4. Its D setup table took 113 points and 1,053 probes after, against 102 and 969 before, because refinement added a point, and the bend of its RESET_B low pulse took 37 points in 5 sessions after, against 43 in 6.

.. list-table::
   :header-rows: 1

   * - job
     - before, user CPU
     - after, user CPU
     - after, wall
     - before / after
   * - dfxtp_1 ``delay``
     - 168.9 s
     - 100.4 s
     - 102.9 s
     - 1.68
   * - dfxtp_1 ``setup_D``
     - 325.3 s
     - 533.0 s
     - 542.5 s
     - 0.61
   * - dfxtp_1 ``hold_D``
     - 292.9 s
     - 514.8 s
     - 523.7 s
     - 0.57
   * - dfxtp_1 ``width_CLK``
     - 234.5 s
     - 436.4 s
     - 445.0 s
     - 0.54
   * - dfxtp_1 ``leakage``
     - 6.4 s
     - 6.9 s
     - 7.4 s
     - 0.92
   * - dfrtp_4 ``delay``
     - 1,560.5 s
     - 532.7 s
     - 544.0 s
     - 2.93
   * - dfrtp_4 ``setup_D``
     - 454.9 s
     - 789.3 s
     - 801.3 s
     - 0.58
   * - dfrtp_4 ``hold_D``
     - 532.8 s
     - 800.4 s
     - 811.7 s
     - 0.67
   * - dfrtp_4 ``recovery_RESET_B``
     - 473.1 s
     - 567.2 s
     - 575.9 s
     - 0.83
   * - dfrtp_4 ``removal_RESET_B``
     - 519.9 s
     - 542.7 s
     - 550.2 s
     - 0.96
   * - dfrtp_4 ``width_RESET_B``
     - 131.5 s
     - 171.6 s
     - 175.0 s
     - 0.77
   * - dfrtp_4 ``width_CLK``
     - 378.4 s
     - 487.1 s
     - 495.2 s
     - 0.78
   * - dfrtp_4 ``leakage``
     - 10.1 s
     - 9.5 s
     - 10.2 s
     - 1.06

The delay jobs got cheaper, by 2.9 times for dfrtp_4, and the constraint jobs dearer. At fast slews a probe keeps the fixed step with reltol 1e-4 and chgtol 1e-17, which about doubles its Newton iterations against the first builds' reltol of 1e-3, and a longer probe runs under the error control at reltol 2e-5 and trtol 1. Both were needed for the 0.2 ps of the convergence check (Method, Time steps). dfxtp_1's fresh jobs took 1,592 s against 1,028 s, and dfrtp_4's 3,901 s against 4,061 s. Earlier settings of the same day, with every probe under the error control at reltol 1e-4 and trtol 1 (commit ``6677238``), took 613.9 s for the D setup of dfrtp_4, 560.7 s for its CLK pulse width and 164.3 s for its RESET_B pulse width, but they missed the convergence check at slow clock slews.

Convergence
~~~~~~~~~~~

``make convergence`` (Method, Time steps) passed every bench kind at commit ``5a2f471`` on 2026-12-21. Its decks were first simulated from an empty cache at commit ``8918dc3`` by ``make -k -j5 convergence`` on cores 2 and 4 to 7, from 05:22 to 05:40 UTC, while a CI run held cores 0 and 1. Commit ``5a2f471`` changed only how the check judges a rising output's energy, and its run took every deck from that cache. The table gives the largest change of each measure at either corner, the bench as built against the reference, and the user CPU of the first run's decks at both corners together. The check took 80 core-minutes in all, 26 for the benches as built and 54 for the references.

.. list-table::
   :header-rows: 1

   * - cell, group
     - bench kind
     - delay
     - slew
     - energy, charge
     - constraint
     - CPU, bench / reference
   * - dfxtp_1 ``delay``
     - clock arc
     - +0.030%
     - +0.505%
     - -0.733%
     - -
     - 16 s / 25 s
   * - dfxtp_1 ``hold_D``
     - setup and hold
     - -
     - -
     - -
     - +0.116 ps
     - 128 s / 278 s
   * - dfxtp_1 ``setup_D``
     - setup and hold
     - -
     - -
     - -
     - -0.086 ps
     - 100 s / 229 s
   * - dfxtp_1 ``width_CLK``
     - pulse width
     - -
     - -
     - -
     - +0.057 ps
     - 61 s / 150 s
   * - dfrtp_4 ``delay``
     - clear arc
     - -0.023%
     - +0.220%
     - -0.166%
     - -
     - 35 s / 64 s
   * - dfrtp_4 ``delay``
     - clock arc
     - +0.028%
     - +0.419%
     - -0.177%
     - -
     - 35 s / 64 s
   * - dfrtp_4 ``hold_D``
     - setup and hold
     - -
     - -
     - -
     - +0.059 ps
     - 219 s / 427 s
   * - dfrtp_4 ``recovery_RESET_B``
     - recovery and removal
     - -
     - -
     - -
     - +0.043 ps
     - 115 s / 235 s
   * - dfrtp_4 ``removal_RESET_B``
     - recovery and removal
     - -
     - -
     - -
     - +0.024 ps
     - 192 s / 362 s
   * - dfrtp_4 ``setup_D``
     - setup and hold
     - -
     - -
     - -
     - +0.122 ps
     - 166 s / 330 s
   * - dfrtp_4 ``width_CLK``
     - pulse width
     - -
     - -
     - -
     - +0.059 ps
     - 86 s / 224 s
   * - dfrtp_4 ``width_RESET_B``
     - pulse width
     - -
     - -
     - -
     - -0.105 ps
     - 44 s / 93 s
   * - dlxtn_2 ``delay``
     - latch D-to-Q
     - +0.025%
     - +0.857%
     - -0.927%
     - -
     - 22 s / 32 s
   * - dlxtn_2 ``delay``
     - latch GATE_N-to-Q
     - +0.021%
     - +0.541%
     - -0.621%
     - -
     - 22 s / 32 s
   * - dlxtn_2 ``hold_D``
     - setup and hold
     - -
     - -
     - -
     - -0.069 ps
     - 70 s / 140 s
   * - dlxtn_2 ``setup_D``
     - setup and hold
     - -
     - -
     - -
     - -0.102 ps
     - 48 s / 108 s
   * - dlxtn_2 ``width_GATE_N``
     - pulse width
     - -
     - -
     - -
     - +0.077 ps
     - 39 s / 86 s
   * - dlclkp_2 ``delay``
     - clock-gate arc
     - +0.097%
     - +0.478%
     - -0.385%
     - -
     - 18 s / 23 s
   * - dlclkp_2 ``hold_GATE``
     - setup and hold
     - -
     - -
     - -
     - -0.104 ps
     - 82 s / 162 s
   * - dlclkp_2 ``setup_GATE``
     - setup and hold
     - -
     - -
     - -
     - +0.124 ps
     - 60 s / 125 s
   * - dlclkp_2 ``width_CLK``
     - pulse width
     - -
     - -
     - -
     - -0.151 ps
     - 51 s / 110 s
   * - inv_1 ``delay``
     - gate
     - +0.188%
     - +0.306%
     - +0.946%
     - -
     - 13 s / 14 s
   * - xor2_1 ``delay``
     - gate
     - -0.121%
     - +0.215%
     - -1.932%
     - -
     - 17 s / 18 s

The closest to their bounds were the inv_1 falling delay at 1.5 ns and 0.5 fF (-22.4 ps, 0.19% against 0.2%), the xor2_1 rising internal energy at 0.01 ns and 120 fF (1.93% against 2%), the dlxtn_2 D-to-Q rise transition at 1.5 ns and 0.5 fF at the SP corner (0.86% against 1%) and the dlclkp_2 low CLK pulse at 0.15 ns at the SP corner (0.151 ps, which with the 0.02 ps resolution is 0.171 ps against 0.2 ps).


Histories of floating nodes
---------------------------

With the histories of floating nodes (Method, Histories of floating nodes) a search runs with one probe and checks every other probe at its passing end. The fresh D setup and hold jobs of dfxtp_1 were run with ``/usr/bin/time taskset -c CORE python3 -m rageflop.cli --build build table dfxtp_1 tt_025C_1v80 GROUP``, one job on each of cores 0 and 1, from a build folder with no cache for these decks, on 2026-12-21, while other builds ran on cores 2 to 7. Before is commit ``0f2cb09`` (Error control, Table jobs of dfxtp_1 and dfrtp_4). Both groups searched the catalogue's grid and its first check points in one session, and no check point missed.

.. list-table::
   :header-rows: 1

   * - job
     - before, user CPU
     - after, user CPU
     - after, wall
     - after / before
     - probes after, checks included
   * - dfxtp_1 ``setup_D``
     - 533.0 s
     - 902.0 s
     - 919.8 s
     - 1.69
     - 1,271 over 124 points and both edges
   * - dfxtp_1 ``hold_D``
     - 514.8 s
     - 815.5 s
     - 830.9 s
     - 1.58
     - 977 over 92 points and both edges

The setup decks are those of the final code, which ``make samples`` later found in the cache. The hold job ran before a hold history measured a relaxed delay of its own (review H3), so the final hold job runs one relaxed probe more a history and point.

A stored value of dfxtp_1 has one floating island, so a check runs at most two probes. edfxtp_1's DE arcs have three islands and two stored values, so a check there runs up to seventeen. Six points of its DE-rising setup along the 0.04 ns clock row at the per-device SP corner, searched in one session from seeds near the answer, took 150.0 s with the histories and 44.0 s without them (2026-12-21, with a script that is not committed, on one core each beside other runs). The histories raised those six setups by 7.8 to 23.3 ps.

edfxtp_1 with the histories
^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every table job of edfxtp_1 at the fresh and per-device SP corners was run on 2026-12-21 by ``make -j4 CELLS=edfxtp_1 CORNERS="tt_025C_1v80 tt_025C_1v80_sp" TABLE_WORKERS=8``, with ``RAGEFLOP`` set to the same command under ``/usr/bin/time``, with the code of commit ``1343149`` and from 19:44 UTC. The four fresh constraint jobs started together, so up to 32 ngspice sessions shared the eight cores, and the wall times are not clean benchmarks. The DE hold at the SP corner stopped in ngspice in two of its fourteen sessions. The first make run, which ended there, took 46,264 s of user CPU and 1 hour 45 minutes of wall time. The DE hold was then run again from the cache of its finished sessions, with slower switch ramps first and at last with the fixed-step rule of the method (Histories of floating nodes), whose run took 1,113.2 s of user CPU for the two stopped sessions, their first attempts included. The SP DE hold's CPU time is therefore not given as one job. Before is the fresh build of 2026-12-20 (The scan, enable and latch cells, below), which had no histories.

.. list-table::
   :header-rows: 1

   * - job
     - points
     - probes, both edges
     - user CPU
     - wall
     - before, user CPU
   * - fresh ``setup_D``
     - 102
     - 1,349
     - 2,712.8 s
     - 1,713.7 s
     - 732 s
   * - fresh ``hold_D``
     - 102
     - 1,201
     - 4,682.0 s
     - 2,284.0 s
     - 678 s
   * - fresh ``setup_DE``
     - 168
     - 2,927
     - 9,449.1 s
     - 4,490.1 s
     - 2,219 s
   * - fresh ``hold_DE``
     - 202
     - 3,678
     - 14,112.2 s
     - 5,364.4 s
     - 2,829 s
   * - SP ``setup_D``
     - 72
     - 873
     - 1,824.7 s
     - 1,045.5 s
     -
   * - SP ``hold_D``
     - 72
     - 882
     - 3,055.8 s
     - 1,300.0 s
     -
   * - SP ``setup_DE``
     - 126
     - 1,799
     - 4,307.7 s
     - 1,121.4 s
     -
   * - SP ``hold_DE``
     - 156
     - 2,483
     - (see above)
     - (see above)
     -

Every fresh grid held at its first check round. The fresh ``delay``, ``width_CLK`` and ``leakage`` jobs took 206.8 s, 550.7 s and 14.9 s of user CPU, and those of the SP corner 45.2 s, 303.3 s and 13.7 s. The constraint jobs cost 3.7 to 6.9 times as much as before. A hold history measures a relaxed delay of its own (review H3), so the holds grew the most.

The same fresh DE setup in one session a data edge (code of commit ``b152211``, ``EDGE_WORKERS=2`` on cores 4 and 5 beside other runs, 2026-12-21) took 10,196 s of user CPU, 105 minutes of wall time and 3,244 probes (1,024 rising, 2,220 falling). In blocks it took 2,927 probes (1,044 and 1,883) and 9,449.1 s, and every one of its 252 table values came within 0.40 ps of the one-session table. The grid points took 2,023 probes in blocks against 1,693, about the 20% that review B1 expected, but the check points took 904 against 1,551, and the cause of that drop was not looked into.

Time step
---------

This section and the next describe the fixed step of the benches up to commit ``df49aaa``. Error control above gives the settings that replaced it.

The benches' largest time step was 4.87 ps, and the delay bench halves it at loads up to 2 fF, whose output edges take about 20 ps. ``python3 -m rageflop.checks.convergence dfxtp_1 tt_025C_1v80 --factors 0.5 1 2 4`` runs the delay bench at five grid points with every step scaled by each factor, so the points at 0.5 and 2 fF run at 1.22 to 9.74 ps and the others at 2.435 to 19.5 ps. On 2026-12-20 (commit ``b73553c``) no delay moved by more than 0.46% from the finest to the coarsest step, but the slews of the fast edges did. At 0.01 ns and 0.5 fF the rising output edge took 26.32 ps at a 4.87 ps step against 25.73 ps at 2.435 ps (2.3%), and the falling one 19.01 ps against 18.41 ps (3.2%), which is why those loads run at half the step.

.. list-table::
   :header-rows: 1

   * - slew, load, value
     - step x0.5
     - x1
     - x2
     - x4
   * - 0.01 ns, 0.5 fF, rise_transition
     - 25.580 ps
     - 25.726 ps
     - 26.317 ps
     - 27.800 ps
   * - 0.01 ns, 0.5 fF, fall_transition
     - 18.271 ps
     - 18.414 ps
     - 19.008 ps
     - 19.541 ps
   * - 0.15 ns, 8 fF, cell_fall
     - 371.689 ps
     - 371.869 ps
     - 372.379 ps
     - 373.387 ps
   * - 0.15 ns, 8 fF, fall_transition
     - 48.653 ps
     - 48.895 ps
     - 50.099 ps
     - 53.985 ps

``python3 -m rageflop.checks.convergence dfxtp_1 tt_025C_1v80`` runs the same five points at the bench's steps and at half of them. The plan's bound is 0.2% on every delay, and slews are shown but not judged. Each entry below is the value at the bench's step relative to the value at half of it. On 2026-12-20 (commit ``b73553c``) no delay moved by more than 0.05% and no slew by more than 0.8%:

.. list-table::
   :header-rows: 1

   * - slew, load
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - 0.01 ns, 0.5 fF
     - -0.037%
     - -0.037%
     - +0.571%
     - +0.783%
   * - 0.04 ns, 2 fF
     - +0.007%
     - +0.005%
     - +0.176%
     - +0.510%
   * - 0.15 ns, 8 fF
     - +0.026%
     - +0.048%
     - +0.064%
     - +0.497%
   * - 0.5 ns, 30 fF
     - +0.018%
     - +0.033%
     - +0.003%
     - +0.051%
   * - 1.5 ns, 120 fF
     - +0.007%
     - +0.018%
     - +0.001%
     - +0.004%

The same command at the aged corner (``tt_025C_1v80_dc``) moved no delay by more than 0.04% and no slew by more than 0.7%.

Constraint time step
--------------------

The constraint bench runs at 4.87 ps at every load. The same command searches setup and hold of D at three points, both data edges, at that step and at half of it, and requires every value to move by at most 0.2 ps. The searches close to 0.02 ps, because the bench's 0.5 ps cannot resolve that bound. A search stops at a passing offset up to one resolution above its boundary, so a change between two searches is known only to within one resolution, and the check passes it only when it clears the bound by that much (at most 0.18 ps at 0.02 ps). No search of these runs needed more than 21 probes (their limit is 60), and the fresh run took about 6 minutes beside one other ngspice run. A change below is the value at 4.87 ps less the value at 2.435 ps. On 2026-12-20 (commit ``7f63d76``, with the values of commit ``b73553c``) both corners failed at the D-falling hold at 1.5 ns clock and data slews, where the change was 0.194 ps fresh and 0.206 ps aged:

.. list-table::
   :header-rows: 1

   * - constraint
     - clock slew, data slew
     - fresh at 4.87 ps
     - change, fresh
     - change, aged
   * - setup, D rising
     - 0.01 ns, 0.01 ns
     - 73.179 ps
     - -0.110 ps
     - -0.127 ps
   * - setup, D falling
     - 0.01 ns, 0.01 ns
     - 113.830 ps
     - +0.069 ps
     - +0.033 ps
   * - hold, D rising
     - 0.01 ns, 0.01 ns
     - -31.298 ps
     - +0.103 ps
     - +0.101 ps
   * - hold, D falling
     - 0.01 ns, 0.01 ns
     - -33.307 ps
     - +0.079 ps
     - +0.155 ps
   * - setup, D rising
     - 0.15 ns, 0.15 ns
     - 74.628 ps
     - +0.069 ps
     - +0.040 ps
   * - setup, D falling
     - 0.15 ns, 0.15 ns
     - 132.301 ps
     - -0.044 ps
     - -0.030 ps
   * - hold, D rising
     - 0.15 ns, 0.15 ns
     - -43.501 ps
     - -0.178 ps
     - -0.179 ps
   * - hold, D falling
     - 0.15 ns, 0.15 ns
     - -55.426 ps
     - -0.142 ps
     - -0.040 ps
   * - setup, D rising
     - 1.5 ns, 1.5 ns
     - 135.452 ps
     - -0.009 ps
     - +0.007 ps
   * - setup, D falling
     - 1.5 ns, 1.5 ns
     - 475.563 ps
     - +0.103 ps
     - +0.099 ps
   * - hold, D rising
     - 1.5 ns, 1.5 ns
     - -99.148 ps
     - -0.104 ps
     - -0.096 ps
   * - hold, D falling
     - 1.5 ns, 1.5 ns
     - -363.644 ps
     - -0.194 ps
     - -0.206 ps

With ``--resolution 0.005`` the same change was 0.197 ps fresh and 0.196 ps aged, still within the resolution of the bound, so the 4.87 ps step of the constraint bench does not meet the plan's rule at that point. With ``--step-factor 0.5``, which compares 2.435 ps with 1.22 ps, both corners passed: the largest change was 0.115 ps fresh and 0.092 ps aged, again at the D-falling hold at 1.5 ns, and no delay moved by more than 0.015%.

Load on Q during constraint searches
------------------------------------

The searches load Q with the smallest grid load, 0.5 fF. ``python3 -m rageflop.checks.convergence dfxtp_1 CORNER --load 0.002`` (now ``python3 -m rageflop.checks.convergence load dfxtp_1 CORNER 0.002``) searches setup and hold at three points with 0.5 fF and with 2 fF, both to 0.02 ps. The third point lies off the grid, with a fast clock edge and a slow data edge. A change below is the value at 2 fF less the value at 0.5 fF. On 2026-12-20 (commit ``b73553c``) 2 fF moved no value up by more than 0.01 ps and moved the D-falling hold at 0.0185 ns clock and 1.43 ns data slew down by 3.7 ps fresh and 4.5 ps aged:

.. list-table::
   :header-rows: 1

   * - constraint
     - clock slew, data slew
     - fresh at 0.5 fF
     - change at 2 fF, fresh
     - aged at 0.5 fF
     - change at 2 fF, aged
   * - setup, D rising
     - 0.01 ns, 0.01 ns
     - 73.179 ps
     - -1.270 ps
     - 79.223 ps
     - -1.433 ps
   * - setup, D falling
     - 0.01 ns, 0.01 ns
     - 113.830 ps
     - -0.359 ps
     - 127.082 ps
     - -0.343 ps
   * - hold, D rising
     - 0.01 ns, 0.01 ns
     - -31.298 ps
     - -0.055 ps
     - -31.818 ps
     - -0.043 ps
   * - hold, D falling
     - 0.01 ns, 0.01 ns
     - -33.307 ps
     - -1.140 ps
     - -37.406 ps
     - -1.348 ps
   * - setup, D rising
     - 1.5 ns, 1.5 ns
     - 135.452 ps
     - -0.895 ps
     - 146.057 ps
     - -0.998 ps
   * - setup, D falling
     - 1.5 ns, 1.5 ns
     - 475.563 ps
     - -0.304 ps
     - 569.354 ps
     - -0.292 ps
   * - hold, D rising
     - 1.5 ns, 1.5 ns
     - -99.148 ps
     - +0.004 ps
     - -103.744 ps
     - +0.006 ps
   * - hold, D falling
     - 1.5 ns, 1.5 ns
     - -363.644 ps
     - -1.404 ps
     - -443.346 ps
     - -1.804 ps
   * - setup, D rising
     - 0.0185 ns, 1.43 ns
     - 249.031 ps
     - -1.463 ps
     - 253.446 ps
     - -1.559 ps
   * - setup, D falling
     - 0.0185 ns, 1.43 ns
     - 644.336 ps
     - -0.290 ps
     - 728.654 ps
     - -0.321 ps
   * - hold, D rising
     - 0.0185 ns, 1.43 ns
     - -161.796 ps
     - -0.199 ps
     - -158.335 ps
     - -0.197 ps
   * - hold, D falling
     - 0.0185 ns, 1.43 ns
     - -481.955 ps
     - -3.749 ps
     - -547.621 ps
     - -4.529 ps

The relaxed delay grows with the load (from 274.8 ps to 287.8 ps for the fresh D-falling hold at the third point), and with it the 10% pushout that a probe may add. At these points the values at 0.5 fF are the larger ones, but for two hold values that 2 fF raised by less than 0.01 ps, and the larger value is the pessimistic side for both setup and hold.

Constraint searches
-------------------

ngspice runs a constraint probe at its largest step almost throughout, with no rejected steps, so a probe's CPU time follows the length of its transient, at about 0.24 ms a time point. We timed single probes of dfxtp_1 at five points and four offsets each (relaxed, at the table value, 0.5 ps and 30 ps below it), with ngspice's ``rusage`` after every transient, on 2026-12-20 at commit ``72c97e3`` (earlier layout) and ``5bbb543`` (this one). The decks were made with ``decks/probes.sp.j2`` by a script that is not committed. Fresh and aged probes ran the same number of time points, and so did probes near the boundary and far from it. The CPU times spread by up to 2 to 1 because other jobs shared the machine, so the time points are the figure to compare.

.. list-table::
   :header-rows: 1

   * - clock slew, data slew
     - earlier layout
     - this layout
   * - 0.01 ns, 0.01 ns
     - 2.58 ns, 562 to 570 points, 0.12 to 0.20 s
     - 2.52 ns, 548 to 555 points
   * - 0.15 ns, 0.15 ns
     - 3.75 ns, 801 to 811 points, 0.16 to 0.26 s
     - 3.22 ns, 692 to 702 points
   * - 0.01 ns, 1.5 ns
     - 9.55 ns, 1994 to 2004 points, 0.37 to 0.65 s
     - 7.48 ns, 1566 to 1577 points
   * - 1.5 ns, 0.01 ns
     - 10.03 ns, 2092 to 2100 points, 0.44 to 0.68 s
     - 7.42 ns, 1554 to 1560 points
   * - 1.5 ns, 1.5 ns
     - 17.00 ns, 3521 to 3532 points, 0.66 to 0.91 s
     - 9.97 ns, 2077 to 2087 points

In the earlier layout the preset pulse at the table's clock slew and a pre-roll of twice the data ramp plus 0.8 ns took 12.8 ns of the 17 ns at 1.5 ns slews. The searches took 6.4 to 7.9 probes on average besides the relaxed probe, because every seed had a half width of 5 ps or more and bisection and secant steps alternated. The model load took 9 to 11 s of wall time outside the analyses in each session. Method, Setup and hold, describes the new layout and schedule.

Each table group of dfxtp_1 below was run with ``taskset -c 2-7 nice /usr/bin/time python3 -m rageflop.cli --build build table dfxtp_1 CORNER GROUP`` (the aged groups with ``--seed`` and the fresh table) on 2026-12-20 at commit ``5bbb543``, two at a time beside other jobs. The earlier figures are the spans from deck to log of the CI sample's build in the main checkout, made on the same day between 07:45 and 09:10 before this change, with one ngspice run per core. A search count is the sum of both data edges' probes over the group's points, without the relaxed probe that every point and edge adds.

.. list-table::
   :header-rows: 1

   * - group
     - points
     - probes, earlier
     - probes, now
     - earlier (wall)
     - now (CPU)
     - largest change, D rising
     - largest change, D falling
   * - fresh ``setup_D``
     - 124
     - 1792
     - 1005
     - 1091 s
     - 477 s
     - +0.284 ps
     - +0.214 ps
   * - fresh ``hold_D``
     - 92
     - 1281
     - 795
     - 789 s
     - 370 s
     - +0.431 ps
     - +0.329 ps
   * - aged ``setup_D``
     - 90
     - 1245
     - 756
     - 667 s
     - 326 s
     - +0.201 ps
     - -0.235 ps
   * - aged ``hold_D``
     - 64
     - 834
     - 562
     - 464 s
     - 251 s
     - +0.366 ps
     - -0.234 ps

Every value stayed within the search's 0.5 ps resolution of the earlier table, and the relaxed delays within 0.08 ps. The mean change was +0.05 to +0.17 ps. A table value may lie anywhere in the 0.5 ps above its boundary, and the passing probe of the new schedule sits 0.15 ps above its estimate of the boundary. The four groups took 3011 s of wall time before and 1424 s of CPU time now. A search took 3.9 to 4.6 probes on average and at most 11. At fixed offsets, without a search, the boundaries of 32 points (four arcs at four slew pairs, both corners) moved by at most 0.13 ps from the earlier layout. A first try with a fast preset fall and a fast settling edge in the hold bench moved the D-falling setup and hold by up to 0.49 ps at the same points, which is why both keep the table's slews.

The time-step check of Constraint time step above still failed with this layout. On 2026-12-20 (commit ``5bbb543``) ``python3 -m rageflop.checks.convergence dfxtp_1 CORNER`` moved the D-falling hold at 1.5 ns clock and data slews by -0.235 ps fresh and -0.229 ps aged when the step was halved (-0.194 ps and -0.206 ps with the earlier layout), and the fresh D-rising hold at 0.15 ns slews by -0.184 ps, which is within the 0.02 ps search resolution of the bound (-0.178 ps before). No other constraint moved by more than 0.173 ps, and no delay by more than 0.05%. The check took 212 s at the fresh corner.

Delay jobs of every cell
------------------------

Each cell's fresh ``delay`` job was run on 2026-12-20 with ``taskset -c 2-7 nice /usr/bin/time python3 -m rageflop.cli table CELL tt_025C_1v80 delay``, one or two jobs at a time beside other users of the machine, from the catalogue's grids (dfxtp_1) or the named 5 by 5 grid (every other cell). The CPU time is the user time of the job and its ngspice runs. A transient is one bench (an arc in one side state) at one grid or check point.

.. list-table::
   :header-rows: 1

   * - cell
     - benches a point
     - grid after refinement
     - transients
     - sessions
     - CPU
   * - dfxtp_1
     - 1
     - 7 x 6
     - 143
     - 1
     - 259 s
   * - dfrtp_4
     - 5 (clock arc, clear arc in four side states)
     - 10 x 7
     - 1,235
     - 4
     - 1,179 s
   * - dlclkp_2
     - 1
     - 9 x 8
     - 255
     - 3
     - 283 s
   * - inv_1
     - 1
     - 16 x 18
     - 1,085
     - 4
     - 132 s
   * - buf_1
     - 1
     - 9 x 7
     - 221
     - 3
     - 39 s
   * - nand2_1
     - 2
     - 14 x 15
     - 1,566
     - 3
     - 396 s
   * - nor2_1
     - 2
     - 15 x 17
     - 1,914
     - 3
     - 496 s
   * - xor2_1
     - 4
     - 13 x 13
     - 2,500
     - 3
     - 602 s
   * - xnor2_1
     - 4
     - 11 x 13
     - 2,100
     - 3
     - 618 s

The fresh delay jobs of dfrtp_4, dlclkp_2 and the path set took 3,747 s of CPU together, 62 core-minutes, before any constraint job. The gates' grids grow far past the named one, because their delays at small loads are 20 to 100 ps, where the 1 ps floor of the refinement is 1% to 5%. A grid that the catalogue carries from this run would still be checked at every midpoint and cell centre on each fresh build, which is most of these transients, so the start grids alone would save only the extra model loads. An aged corner runs its grid alone: 70 points of dfrtp_4 are 350 transients, about a quarter of the fresh job. The first run of dfrtp_4, whose tables kept the transition of the slowest side state, was stopped in its fourth session after 2,802 s of CPU (see the method, Delay arcs).

The plan's CI sample
--------------------

The plan's CI sample is dfrtp_4, dlclkp_2 and the path set at the fresh and per-device SP corners. It was built on 2026-12-20 from commit ``06ac621`` with ``/usr/bin/time make -j3 ci-sample`` under ``taskset -c 5-7``, while other runs shared the machine's other cores. It took 74 minutes of wall time and 11,997 s of user CPU time, which is 200 core-minutes against the 50 that the plan allows the sample. CI therefore still builds dfxtp_1 at three corners (``plan:ci:sample`` in ``signoff/pending``), and the new cells are built and judged with the whole library.

The table jobs run one ngspice process at a time, so their wall times, summed below from the progress lines of the same run, are close to their CPU times:

.. list-table::
   :header-rows: 1

   * - cell
     - fresh
     - per-device SP
   * - dfrtp_4
     - 86.7 min
     - 41.9 min
   * - dlclkp_2
     - 16.5 min
     - 10.4 min
   * - inv_1
     - 2.0 min
     - 0.8 min
   * - buf_1
     - 0.9 min
     - 0.5 min
   * - nand2_1
     - 7.7 min
     - 2.4 min
   * - nor2_1
     - 9.8 min
     - 3.0 min
   * - xor2_1
     - 12.1 min
     - 3.8 min
   * - xnor2_1
     - 10.8 min
     - 3.6 min

dfrtp_4 alone takes 129 of the 213 minutes. Its ``delay`` group runs five transients a point (the clock arc, and the clear arc in four side states) at about 1.8 s each, and its fresh job checked 1,235 transients in four sessions for a final grid of 10 by 7. Its six constraint groups refine to 56 to 81 points each. The plan's figure assumed 25 points a constraint table and about 500 delay points a corner.

Table jobs of sdfxtp_1, edfxtp_1 and dlxtn_2
--------------------------------------------

Every table job of the three cells at the fresh corner was run on 2026-12-20 by ``make CELLS="sdfxtp_1 edfxtp_1 dlxtn_2" CORNERS=tt_025C_1v80``, with ``RAGEFLOP`` set to the same command under ``/usr/bin/time``, from the named 5 by 5 grids. Two jobs ran at a time on cores 0 and 1 until 15:40 UTC and one on core 7 after that, which another user's ngspice run shared for part of the time, so the wall times are not comparable and only CPU times are given. The CPU time is the user and system time of the job and its ngspice runs. The jobs started at commit ``eb4f376`` (dlxtn_2) and ``6b93c28`` (edfxtp_1 and sdfxtp_1). The extra refinement rounds of the constraint grids (commits ``ca7df7d`` and ``3ce3b79``) came in during the run, and every group was then replayed from the cache at ``3ce3b79``, which added the last rounds of the two DE groups of edfxtp_1. Their CPU time is the sum of both runs, and a replay of cached sessions took about 2 s a job.

A search is one point and one edge of a constraint table, grid and check points together, and the probe count is the sum over the searches without the relaxed probe of each. Where a group has two stored values or two side states, every probe runs one transient for each, and the worse one counts. For ``delay`` the count is the transients (benches times points).

.. list-table::
   :header-rows: 1

   * - cell
     - group
     - grid after refinement
     - searches
     - probes
     - sessions
     - CPU
   * - sdfxtp_1
     - delay
     - 7 x 6
     - 143
     - 572 transients
     - 2
     - 1,846 s
   * - 
     - setup_D
     - 10 x 8
     - 112
     - 1,050
     - 5
     - 605 s
   * - 
     - hold_D
     - 8 x 8
     - 92
     - 893
     - 5
     - 549 s
   * - 
     - setup_SCD
     - 10 x 8
     - 112
     - 1,032 (two side states)
     - 5
     - 1,267 s
   * - 
     - hold_SCD
     - 7 x 8
     - 82
     - 778 (two side states)
     - 5
     - 864 s
   * - 
     - setup_SCE
     - 9 x 8
     - 102
     - 1,001 (two side states)
     - 5
     - 1,033 s
   * - 
     - hold_SCE
     - 7 x 9
     - 91
     - 853 (two side states)
     - 7
     - 907 s
   * - 
     - width_CLK
     - 27
     - 79
     - 568 (two stored values)
     - 7
     - 511 s
   * - 
     - leakage
     - 32 states
     - 
     - 
     - 1
     - 38 s
   * - edfxtp_1
     - delay
     - 7 x 8
     - 195
     - 195 transients
     - 2
     - 688 s
   * - 
     - setup_D
     - 8 x 9
     - 102
     - 1,047
     - 5
     - 732 s
   * - 
     - hold_D
     - 8 x 9
     - 102
     - 994
     - 5
     - 678 s
   * - 
     - setup_DE
     - 9 x 14
     - 168
     - 1,810 (two stored values)
     - 11
     - 2,219 s
   * - 
     - hold_DE
     - 13 x 12
     - 202
     - 2,240 (two stored values)
     - 15
     - 2,829 s
   * - 
     - width_CLK
     - 21
     - 61
     - 500 (two stored values)
     - 6
     - 618 s
   * - 
     - leakage
     - 16 states
     - 
     - 
     - 1
     - 23 s
   * - dlxtn_2
     - delay
     - 7 x 8
     - 195
     - 390 transients
     - 2
     - 631 s
   * - 
     - setup_D
     - 8 x 8
     - 92
     - 907
     - 5
     - 265 s
   * - 
     - hold_D
     - 8 x 8
     - 92
     - 1,170
     - 5
     - 287 s
   * - 
     - width_GATE_N
     - 19
     - 55
     - 210 (two stored values)
     - 7
     - 168 s
   * - 
     - leakage
     - 6 states
     - 
     - 
     - 1
     - 14 s

The fresh jobs took 7,620 s of CPU for sdfxtp_1, 7,787 s for edfxtp_1 and 1,365 s for dlxtn_2, 280 core-minutes together, against 1,424 s for the four constraint groups of dfxtp_1. The two DE groups of edfxtp_1 cost the most. Both probe two stored values at every offset, and their sharp bends took them to 11 and 15 sessions (see the method, Grids). The scan flop's ``delay`` job runs four benches a point, one for each side state of its clock arc, at about 3.2 s a transient (3.5 s for edfxtp_1, 1.6 s for dlxtn_2).

The whole library
-----------------

The whole library (six sequential cells and the path set at three corners) was built by ``make -j8 libs`` on 2026-12-20 from 19:03 to 20:58 UTC, with the code of commit ``c1a56f4``. Its build folder started as a copy of the earlier builds of the day, so the decks of dfxtp_1, dfrtp_4, dlclkp_2 and the path set, the fresh delay and setup decks of the three new cells and every dlxtn_2 group but its hold came from the cache. The jobs ran on cores 2 to 7 while a CI run held cores 0 and 1 until 19:58, and on all eight after that, so neither the wall time nor the job times below are clean benchmarks. The user CPU time of the build was not taken. The times are those of the run folders' decks and logs, summed over each job's sessions:

.. list-table::
   :header-rows: 1

   * - cell
     - fresh
     - uniform DC
     - per-device SP
   * - sdfxtp_1
     - 62.8 min (the three hold groups)
     - 89.5 min
     - 92.9 min
   * - edfxtp_1
     - 85.0 min (hold_D and hold_DE)
     - 91.3 min
     - 103.3 min
   * - dlxtn_2
     - 7.0 min (hold_D)
     - 4.5 min (hold_D)
     - 4.4 min (hold_D)

The longest job was edfxtp_1's DE hold: eight sessions at the fresh corner (68.4 min, from 19:05 to 20:13), then 44 minutes at each aged corner with 156 grid points and both stored values a search. It set the build's end.

``make signoff`` then took 1 min 38 s of wall time and 6 min 50 s of user CPU time on cores 2 to 7 (commit ``d21da9a``), and ended in SIGNOFF PASS with a fresh kit median of 5.90% over 11,032 delay and slew entries. Its items are in the method document (Results, The whole library). ``make checks`` on the same build took 3 min 47 s on eight cores, with most of its decks from the cache.

CI run
------

The run of commit ``35b6b76`` (2026-12-22, 03:23 to 04:18 UTC) was made on a fresh clone with an empty HOME under ``taskset -c 0,1``, with the machine's other cores idle. It ended in SIGNOFF PASS and exit 0 after 55.1 minutes of wall time and 96.5 minutes of user CPU time, past the plan's 50 minutes, so ``plan:ci:time`` stands in ``signoff/pending`` again. Characterisation took about 36 minutes, pytest 9.4 minutes (1,354 tests passed and 1 listed miss), ``make ci-checks`` about 3 minutes and signoff 6 minutes, of which the two planted faults took 336 s. The stages are read from the times at which ``build/`` files were written. Its work is that of the run of ``af51735`` below, which differs only in documents and in one row of ``signoff/pending``, yet the user CPU time is 1.76 times as large and pytest and the planted faults took 1.7 and 2.0 times as long. The cause was not found: the kernel counted 7 s of stolen time on the two cores, and nothing else of this project ran on the machine. The next run, of commit ``e97b106`` (04:22 to 05:11 UTC, the same conditions, with one more pending row and these words), ended in SIGNOFF PASS and exit 0 after 49.3 minutes of wall time and 86.0 minutes of user CPU time, with pytest at 8.8 minutes and the planted faults at 275 s.

The run of commit ``af51735`` (2026-12-21, 22:53 to 23:24 UTC) was made on a fresh clone with an empty HOME under ``taskset -c 0,1``, with the machine's other cores idle. It ended in SIGNOFF PASS and exit 0 after 31.5 minutes of wall time and 54.8 minutes of user CPU time. pytest took 5.5 minutes (1,354 tests passed and 1 listed miss), and signoff's two planted faults 171 s. The run of commit ``169188a`` just before it took 31.5 minutes and 55.1 minutes of user CPU time, with edfxtp_1 jobs on cores 2 to 7 for part of it. The four runs of the day between commits ``ef8a73c`` and ``7f3ac21``, the same work with other builds of this project on cores 2 to 7, took 48.9 to 57.7 minutes and 85.6 to 102.2 minutes of user CPU time. The runs of ``35b6b76`` and ``e97b106`` above were about as slow with the other cores idle, so these runs do not show how much the load on the other cores slows CI. ``plan:ci:time`` stood in ``signoff/pending`` from commit ``7f3ac21`` until the run of ``af51735``.

The run of commit ``ef8a73c`` (2026-12-21, 16:11 to 17:00 UTC), the first with the histories of floating nodes and the CI sample at the fresh and per-device SP corners alone, was made on a fresh clone with an empty HOME under ``taskset -c 0,1``. Cores 2 to 7 ran other builds of this project meanwhile (the own checks of the same sample for 2 minutes, and an edfxtp_1 table job on two cores throughout). It ended in SIGNOFF PASS and exit 0 after 48.9 minutes of wall time and 85.6 minutes of user CPU time. Characterisation took about 31 minutes, pytest 8.0 minutes (1,335 tests passed and 1 listed miss), ``make ci-checks`` about 4 minutes and signoff 5.6 minutes, of which the two planted faults took 320 s. The stages are read from the times at which ``build/`` files were written. Without the uniform DC corner the sample is a third smaller, and the histories make its D setup and hold jobs 1.6 to 1.7 times dearer (Histories of floating nodes), so the characterisation took about as long as the three corners before.

The run of commit ``9025770`` (2026-12-21, 06:25 to 07:14 UTC), the first with the benches under the error control, was made on a fresh clone with an empty HOME under ``taskset -c 0,1``, with nothing else running on the machine. It ended in SIGNOFF PASS and exit 0 after 48.6 minutes of wall time and 82.8 minutes of user CPU time, against 52.9 minutes and 91.3 minutes (5,477 s) for commit ``df49aaa`` with the fixed step. Characterisation took 33.8 minutes, pytest 5.9 minutes (1,299 tests), ``make ci-checks`` about 4 minutes and signoff about 5 minutes, of which the two planted faults took 291 s. The stages are read from the times at which ``build/`` files were written. The own checks passed 54 off-grid, 36 aged-minus-fresh, 24 gate-source, 3 mixing and 5 timed-path items. The worst off-grid error was -1.64 ps (the DC D-falling setup at 1.25 ns clock and 1.375 ns data slews), the worst aged-minus-fresh error -0.33 ps, and the shift register's path error +0.26% to +0.27% at the three corners. A run of commit ``5a2f471`` an hour earlier, with the same benches, took 51.6 minutes and 89.0 minutes of user CPU time, and failed only signoff's rebuilt check, because the committed samples still held the fixed-step tables.

The latest recorded run is that of commit ``d21da9a`` (2026-12-20, 21:32 to 22:21 UTC), on a fresh clone with an empty HOME under ``taskset -c 0,1``, with the machine's other cores idle but for a 1.6-minute signoff run at its start. It ended in SIGNOFF PASS and exit 0 after 48.7 minutes of wall time and 83.9 minutes of user CPU time, within the plan's 50 minutes but with little to spare. Characterisation took about 30 minutes, pytest 7.7 minutes (1,234 tests, of which 93 s went to six parses of the kit's library that now share one), ``make ci-checks`` 4.2 minutes and signoff 6.7 minutes, of which the two planted faults took 378 s. The CI sample is unchanged, so the time grew with the tests and the faults.

The next run, of commit ``bdeb815`` (22:26 to 23:20 UTC the same day, the same conditions, with the kit's library parsed once by the tests), also ended in SIGNOFF PASS, but after 53.1 minutes of wall time and 93.2 minutes of user CPU time. Characterisation took about 35 minutes against 30, pytest 6.8 minutes and ``make ci-checks`` 4.2 minutes, and signoff ended at 23:20. The cause of the five extra minutes of characterisation was not found. Nothing else ran on the machine, and the workload is the same. So CI exceeded the plan's 50 minutes in one run of two, and ``plan:ci:time`` stood in ``signoff/pending`` until the run of commit ``9025770`` above.

The run below is the one whose stages were timed in full.

``.ci/run`` was run on a fresh clone of commit ``62ae62d`` on 2026-12-20, with an empty HOME and under ``taskset -c 0,1``, so on two cores. The other runs on the machine at that time were pinned to cores 2 to 7. It ended in SIGNOFF PASS and exit 0 after 42.6 minutes of wall time and 75.4 minutes of user CPU time, against the 50 minutes that the plan allows and the specification's 60. The CI sample was dfxtp_1 at the fresh, uniform DC and per-device SP corners, now with its CLK pulse width, and pytest ran 1,178 tests.

The stages below are read from the times at which ``build/`` files were written, from the end of the installation:

.. list-table::
   :header-rows: 1

   * - stage
     - wall time
   * - ``signoff extract`` and the package stamp
     - under 0.1 min
   * - characterisation of the CI sample (``make -j2 ci-sample``, three corners)
     - 28.3 min
   * - pytest (1,178 tests)
     - 4.9 min
   * - ``make ci-checks`` (off-grid, aged minus fresh, paths, mixing, gate sources, stress transient)
     - 3.9 min
   * - ``signoff run signoff/rageflop_ci.toml``, of which the two planted faults took 288 s
     - 5.1 min

The table jobs ran two at a time, and each corner's jobs finished at these times after the start:

.. list-table::
   :header-rows: 1

   * - corner
     - ``delay``
     - ``setup_D``
     - ``hold_D``
     - ``width_CLK``
   * - ``tt_025C_1v80``
     - 4.8 min
     - 6.4 min
     - 11.0 min
     - 12.2 min
   * - ``tt_025C_1v80_dc``
     - 12.4 min
     - 17.0 min
     - 17.1 min
     - 21.8 min
   * - ``tt_025C_1v80_sp``
     - 19.1 min
     - 24.3 min
     - 26.7 min
     - 28.3 min

Characterisation took 6.2 minutes more than in the run of commit ``9420a31`` below. The new work in it is the ``width_CLK`` job of each corner and the longer hold windows (Method, Constraints), but the share of each was not measured. The two planted faults took 288 s against 102 s in the run of commit ``0d36073``, and the cause of that was not examined.

The run of commit ``9420a31`` (the same conditions, before the pulse widths) ended in SIGNOFF PASS after 29.5 minutes of wall time and 50.7 minutes of user CPU time: 22.1 minutes of characterisation, 2.4 of pytest (745 tests), 3.0 of own checks and 1.9 of signoff. A run of commit ``0d36073`` on the same day, with the machine's other six cores busy, took 33.0 minutes and 54.7 minutes of user CPU time.

An earlier run on a fresh clone of commit ``72c97e3`` (the same day, the same conditions, two corners and the probe layout before commit ``5bbb543``) ended in SIGNOFF PASS after 33.0 minutes of wall time and 59.9 minutes of user CPU time. A run of commit ``2025c9b`` before it stopped in pytest after 27.6 minutes, because a test of the Makefile ran make under the test command's own make; ``tests/test_make.py`` now clears the parent make's variables.

Model load
----------

Loading ``libs.tech/combined/sky130.lib.spice`` took 6.1 to 9.6 s of wall time (5.9 to 9.3 s of user CPU time) over nine runs of a deck that does nothing else, and 10.1 to 11.0 s with one operating point of dfxtp_1 added, on 2026-12-20 with each run on one otherwise idle core:

.. code-block:: sh

   printf '* model load only\n.lib "%s" tt\n.control\nquit\n.endc\n.end\n' \
       $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice > /tmp/load_only.sp
   /usr/bin/time -f "%e s wall, %U s user" taskset -c 7 ngspice -b /tmp/load_only.sp

The spread between runs of the same deck was as large as the spread between decks, so the figure is a range, not a median.

Sessions
--------

Every table job loads the models exactly once and writes one ngspice log in its run folder (``build/runs/CORNER/CELL/GROUP/``), as does each off-grid check and each path bench (seen in the CI run of commit ``addadda``). The fresh grids held at their first check round, so no second session was needed. A job whose check round adds points runs one more session for each further round.
