Design review
=============

The plan was reviewed by readers who had no part in it and got only the specification and the plan. They worked concrete cases through it and reported faults that they could show. The table keeps each fault with its failing case, its severity, the fix (or the reason for none) and the test or run in this project that covers it. Where that test belongs to a part that is not built yet, the row says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A dfxtp_1 hold search for D falling over ±0.5 ns had three probes in which Q never moved, so a probe that required a delay measurement aborted the whole table.
     - high
     - Each probe samples the output at a fixed time and measures the delay only after a capture. The search still fails on an unverified bracket, on no result in 20 probes and on a missing relaxed delay.
     - ``decks/search.sp.j2``; the CI characterisation of dfxtp_1, whose searches cross the failing region; ``tests/measure/test_constraint.py`` (a bracket that does not verify must fail)
   * - R2
     - A 10% push-out is undefined where a passing cell makes no output edge (dfrtp_4 removal, dlclkp_2 GATE disable, dlxtn_2 hold).
     - high
     - One criterion per edge of each constraint arc in the cell catalogue: a capture judged by its push-out, or a still output judged by its peak excursion (second review, case 3). Removal, latch hold, the clock gate's GATE disable and the edfxtp_1 DE edges that leave Q as it was use the still criterion.
     - ``decks/judge.sp.j2``, ``tests/measure/test_search.py`` (a probe just inside and just outside each limit), ``tests/measure/test_constraint.py`` (the probe layout of every arc); the tables of all six cells at the fresh corner (Benchmarks, Constraint groups of the six cells). The cells other than dfxtp_1 have no written Liberty yet (pending rows of those cells).
   * - R3
     - dfxtp_1 setup, D rising, 0.01 ns clock slew: linear interpolation between 0.5 and 1.5 ns data slew missed the 1.0 ns value by 9.4 ps.
     - high
     - Every grid is refined, for up to three rounds (seven on a two-axis constraint grid). For delays and slews the midpoint of every interval is simulated against every index value of the other axis, and every cell centre too, and a point is added where interpolation misses by more than 2% and 1 ps. For constraints the midpoints are simulated on the first and last lines of the other axis only, with no cell centres, and a point is added where interpolation misses by more than 3 ps. A group that still misses after its last round is not written. The points added are listed in the method document.
     - ``rageflop/measure/refine.py``, ``tests/measure/test_refine.py``; the CI characterisation; ``make check-offgrid`` at unseen points
   * - R4
     - Searches of 15 probes and 0.58 s each put CI at about 90 minutes on 2 cores.
     - high
     - Searches close a guarded secant and bisection to 0.5 ps, seeded by the neighbouring point (first grid), by the current grid's interpolation (refinement) or by the fresh table (aged corners). One make target per table group. CI is timed under ``taskset -c 0,1``.
     - ``doc/benchmark.rst``
   * - R5
     - Aged corners at the calibration anchor left n, beta and Ea without effect.
     - medium
     - The mission profile is 10 years at 125 C and 1.8 V.
     - ``tests/ageing/test_shift.py`` (57.0, 57.7 and 69.3 mV, and the ratio between the two n)
   * - R6
     - No device of the CI sample qualified for the complemented-SP fault.
     - medium
     - The fault is planted on a device that the functional profile holds at SP 0 or 1, chosen by a run. Complementing the SP of ``RESET_B:VPWR:a_1283_21`` of dfrtp_4 (0 to 1, 69.3 mV) moved the clear arc's ``cell_fall`` past 5% or 2 ps at all 70 points of the per-device SP corner, by +26.88 ps (+9.8%) at 0.01 ns and 0.5 fF.
     - the planted fault ``sp_complemented`` (``tests/faults/complement_stress_probability.patch``), caught by ``make check-stress``; the run that chose the device is in Method, Complemented-SP fault
   * - R7
     - The counter bench simulated fresh subcircuits against an aged library.
     - medium
     - Path benches include ``build/netlists/CORNER/*.sp``, the netlists that signoff simulates.
     - ``make check-paths`` on the counter (``designs/counter8``) and the shift register (``designs/shift4``); the counter at the fresh and per-device SP corners on 2026-12-20 (method document, Timed paths)
   * - R8
     - The cache key missed the kit's model files, which the top model file only includes.
     - medium
     - The key hashes every file reached through ``.include`` and ``.lib``, recursively, the spinit and ``.spiceinit`` files and ngspice's version line.
     - ``tests/spice/test_ngspice.py``
   * - R9
     - The superposition study was unbudgeted, and summed search noise exceeded its reporting threshold.
     - medium
     - Delay grids in full, constraints at three points with a 0.02 ps search, as a target of its own outside CI.
     - not built yet (pending ``plan:study:superposition``)
   * - R10
     - A single fitted power for f_AC was 7.6% too strong at SP = 0.5.
     - low
     - f_AC interpolates the three table pairs in log-log, with the end segments carried on.
     - ``tests/ageing/test_shift.py``
   * - R11
     - The kit's plain netlist of dfxtp_1 was 33% below the shipped tt tables at the median.
     - high
     - We characterise the C-extracted netlist from ``signoff extract``, with the gate sources inserted into it.
     - ``signoff run signoff/rageflop_ci.toml``, figure ``kit_median_error_tt_025C_1v80_extracted_pct``

Second review
-------------

A second reading of the plan gave five cases, found without simulation. Each was checked by the shortest run that could show it, at tt, 25 C and 1.8 V, with the decks in ``tests/cases/review/`` (run on 2026-12-19).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case and what the run showed
     - severity
     - fix
     - covered by
   * - 1
     - SP counted gate-low time even where the pMOS had no gate-source voltage. Holds: over 254 PRBS cycles of dfxtp_1 the four series pMOS of the transmission gates and feedback (``a_27_47:a_466_413:a_561_413``, ``a_193_47:a_381_47:a_466_413``, ``a_193_47:a_891_413:a_975_413``, ``a_27_47:a_634_159:a_891_413``) had their gate low 0.50 of the time but were stressed only 0.25 to 0.26 of it. Devices with a terminal on VPWR agree exactly (``dfxtp_1_stress_share.sp``).
     - high
     - A pMOS counts as stressed only while its gate is low and its source or drain is high, in the enumeration and in the transient check alike.
     - ``make check-stress``: every pMOS of the twelve cells within 0.05 of the enumeration in a 2,000-cycle transient, the dfxtp_1 series pMOS at 0.233 to 0.273 (method document, Stress probability)
   * - 2
     - A counting sequence cannot exercise most reported counter paths, so the whole-counter bench times another path. Not simulated.
     - high
     - Simulate the reported path stage by stage with sensitising side inputs and real fan-out loads, and fail a stage that does not switch.
     - ``tests/paths/test_sensitise.py`` (the side levels of every gate of the path set, equal to the side states of its delay tables), ``tests/paths/test_bench.py`` (a stage that does not switch fails, in ngspice too, and the bench's arrival against a deck built apart from it); ``make check-paths`` on the counter, whose nine stages all switched at both corners of the plan's CI sample (method document, Timed paths)
   * - 3
     - A fixed-time sample misses a GCLK glitch. Holds: on dlclkp_2 with 0.04 ns slews and 2 fF, GATE falling 144 to 154 ps before CLK gave a GCLK pulse above 10% of the swing (0.93 V at 144 ps) that was below 10% again 300 ps after the clock (``dlclkp_2_gclk_glitch.sp``).
     - high
     - Every still-output criterion reports the peak excursion from the edge to the end of the window.
     - ``tests/measure/test_constraint.py`` (the GATE-falling setup of the extracted dlclkp_2 at the case's slews and load ends above 154 ps, from seeds inside the band too) and ``tests/measure/test_search.py`` (a pulse just under and just over 10% of the swing, a pulse before the window, a flip)
   * - 4
     - edfxtp_1 DE-falling setup has no clock-to-Q delay to judge. Holds on the side where the flop keeps its 0: from 230.995 ps before the clock Q never crosses 50% (peak below 1.8 mV). The review's second point, a glitch that recovers, did not show: Q stayed below 1.8 mV at every offset on that side, down to a 5 fs step (``edfxtp_1_de_setup.sp``).
     - medium
     - DE-falling setup and DE-rising hold, with D unequal to Q, use the still-output criterion judged by peak excursion. Both stored values of Q are probed, and the worse counts.
     - ``tests/measure/test_logic.py`` and ``tests/measure/test_constraint.py`` (stored values and side levels of the DE arcs); the edfxtp_1 tables at the fresh corner. The cell has no written Liberty yet (``plan:cell:edfxtp_1``).
   * - 5
     - The CI budget left out the stress transient and fault copies. Still open for those parts, which are not built. The CI of this sample is measured in ``doc/benchmark.rst``.
     - medium
     - Budget every CI step, fault copies included, reuse the cache in fault copies, and run the stress transient at a coarser step checked against the fine one.
     - ``doc/benchmark.rst``; the stress transient runs at 48.7 ps in CI, and no share moved by more than 0.0047 from 4.87 ps on the twelve cells (method document, Stress probability)

Review of the changed plan
--------------------------

The changes made while building the first slice (the shift-register path check, the off-grid check on the written library, the refinement and seeding rules, the time step, leakage by seeded operating point and the internal-power split) were reviewed in the same way, by a reader given only the specification, the plan and the list of changes. Its runs were its own, on the extracted dfxtp_1 and dlclkp_2 at tt, 25 C and 1.8 V.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The shift-register path is a single CLK-to-Q lookup. With a 0.1 ns clock and one D pin of load, the aged netlist timed with the fresh library was only 5.5% off on the reported fall edge (333.6 ps aged against 314.1 ps fresh, rise), inside the 10% bound, so a wrong-corner library passes.
     - medium
     - The path check is stated as a one-arc check. The aged-minus-fresh change of the path is compared as well: the STA change must match the ngspice change within 25% of the change or 2 ps.
     - ``make check-paths``, which runs the change comparison at the aged corner
   * - C2
     - Refinement with cell centres on every 5 by 5 table, and a second round, puts the slice's constraint work at 69 core-minutes, which leaves too little of the 50 minutes.
     - high
     - Constraint midpoints are checked on the first and last lines of the other axis only, without cell centres. The catalogue holds the grids that refinement found at the fresh corner, so CI starts from them and the check round confirms them. Aged corners take the fresh grid without a check round and are judged by the off-grid check.
     - ``doc/benchmark.rst``: ``.ci/run`` timed under ``taskset -c 0,1``
   * - C3
     - A counter path timed with an ideal clock leaves out the dlclkp_2 CLK-to-GCLK delay (197 ps into eight clock pins), about 19% of an estimated 0.85 ns path.
     - medium
     - The counter is timed with a propagated clock, and both STA and ngspice start at the clock source.
     - ``designs/counter8/counter8.sdc``; ``tests/paths/test_bench.py`` (an ideal clock in the SDC or in the report fails); ``make check-paths``, whose reported path passes the clock gate (209.1 ps in OpenSTA, 197.1 ps in ngspice, fresh). With an ideal clock the same path arrived at 1.372 ns against 1.583 ns propagated and 1.641 ns in ngspice (method document, Timed paths)
   * - C4
     - Delay against offset is convex, so a secant step keeps landing on its 10% guard. A ±100 ps first bracket needed 21 and 22 probes on replayed dfxtp_1 setup curves (1 in 399 seed offsets), past the limit of 20.
     - low
     - Secant and bisection steps alternate, so the bracket at least halves every second probe.
     - ``decks/search.sp.j2``; ``tests/measure/test_constraint.py``
   * - C5
     - Leakage by inputs alone takes whichever Q the transient left: CLK = 0, D = 0 gives 9.18 pA with Q = 0 and 6.91 pA with Q = 1.
     - low
     - Already handled: the states enumerate the inputs together with the stored Q, and every ``when`` names Q.
     - the eight leakage groups of dfxtp_1 in ``doc/samples/``; signoff's leakage items

The reviewer's runs also supported several changes: swapping the fresh and aged hold tables moves the D-falling hold by 6.3 to 59.5 ps at the three off-grid points, so the 5 ps check sees it; hold searches at 4.87, 2.435 and 1.2175 ps agreed within 0.2 ps; all eight seeded operating points kept their state, where six of eight fell to Q = 1 without seeding. The reviewer could not reproduce the "timestep too small" stop at a round 5 ps step, so the off-round step rests on the one failing run recorded in the method document.

First review of the built slice
-------------------------------

The first slice was then tried as a new user would try it, on a clean clone with an empty HOME, and its code was read. These are the faults that this showed, each fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - ``make`` on a fresh machine stopped with ``ModuleNotFoundError: jinja2``, because only ``.ci/run`` installed ``requirements.txt``, and then skipped extraction and every table, because the group listing of the Makefile returned nothing.
     - high
     - Every rule that runs our Python depends on a stamp that installs ``requirements.txt`` for the interpreter in use. The group listing needs the standard library alone, and a failed ``$(shell ...)`` stops make with its message.
     - ``tests/test_make.py``, ``tests/test_cli.py`` (groups without third-party packages); a fresh virtual environment first on PATH ran ``make`` to the end on 2026-12-20
   * - B2
     - ``make CELLS=nokit_1`` printed two tracebacks and exited 0, leaving the old library in place.
     - high
     - An unknown cell stops make with one line. The merged library depends on a list of its cells that is rewritten only when it changes, and the list is written after every cell is known.
     - ``tests/test_make.py``
   * - B3
     - A deleted table, per-cell library or ``build/extracted`` was not remade (``.SECONDARY:`` with no prerequisites, and the table rule did not list the extracted netlist that it reads).
     - high
     - ``.NOTINTERMEDIATE:``, and every rule lists what it reads, the path check's rules included.
     - ``tests/test_make.py``
   * - B4
     - Both netlist targets rewrote the template, so under ``make -j`` a table job could include a template that the other target was truncating.
     - high
     - The template has one rule of its own. Every build output is written under a unique temporary name and renamed into place.
     - ``tests/test_make.py``, ``tests/test_files.py``; two ``make -j2`` of one target at once ended with whole outputs
   * - B5
     - A cache entry of ``{}`` or random bytes raised ``KeyError`` or ``UnicodeDecodeError`` without a file name.
     - medium
     - An unreadable or incomplete entry raises an error that names the file and says to delete it.
     - ``tests/spice/test_ngspice.py``
   * - B6
     - The cache key hashed the absolute ``.include`` path, so a moved checkout simulated every deck again.
     - medium
     - The key hashes the deck with the checkout's root replaced by a token, and every reached file and init file by content.
     - ``tests/spice/test_ngspice.py``; a copied checkout took every deck from the cache
   * - B7
     - A table job printed nothing for up to 18 minutes, and a known error printed a traceback.
     - medium
     - Each job prints a line per finished point, with its cell, corner and group, or one line for a cache hit. Known errors print one line and exit 1, ``--debug`` keeps the traceback, and ``--help`` lists the cells, corners, groups and the order of the steps.
     - ``tests/test_cli.py``, ``tests/spice/test_ngspice.py``
   * - B8
     - Read after the kit's tt library, our fresh library gave OpenSTA "Warning 1140: library sky130_fd_sc_hd__tt_025C_1v80 already exists". OpenSTA also links a cell name to the first library that holds it but times it with the last one read.
     - high
     - Every written library has a name of its own that names its corner and method. ``make check-mix`` reads the kit's library and ours, moves every flop onto ours, and requires the flop arcs to equal those of ours alone, with no warning but those of parts in ``signoff/pending``.
     - ``tests/checks/test_mixing.py``, ``make check-mix``
   * - B9
     - ``rageflop/checks/pending.py`` flagged an accuracy row only on an exact word, so ``rageflop_ci:arcs:*`` or ``plan:check:offgrid_setup`` could stand on the list.
     - high
     - A row is an accuracy gate when its check field matches signoff's ``reference`` or ``arcs``, or when a field names one of our own gates as whole words.
     - ``tests/checks/test_pending.py``
   * - B10
     - The off-grid points were fixed, and none lay in the last data-slew interval of ``setup_D`` as the method document claimed.
     - high
     - The points are the centres of the first, an interior and the last cell of each written table's own grid, for every constraint table, fresh and aged. A point on a grid line or among the points that refinement simulated is refused.
     - ``tests/checks/test_offgrid.py``, ``make check-offgrid``
   * - B11
     - The aged-minus-fresh check stood in ``signoff/pending`` with a wrong reason (search errors of 0.5 ps do not sum to 2 ps, because every table value is 0 to 0.5 ps high).
     - medium
     - The check is built: direct searches to 0.02 ps on both corners' netlists at the off-grid points, whose change must match the change between the written tables within 1 ps. The swapped-hold fault is now planted against it.
     - ``tests/checks/test_offgrid.py``, ``make check-aged``, the ``hold_tables_swapped`` fault
   * - B12
     - ``test_search_closes_and_passes_at_its_result`` checked neither side of the result, and its probe-count assertion could not fail.
     - medium
     - The test runs the search's own probe at the result, which must pass, and 0.5 ps to the failing side, which must fail.
     - ``tests/measure/test_constraint.py``
   * - B13
     - A falling edge was placed as if its threshold were 50%, the constraint bench took the data crossing as half the ramp, and output transitions were not divided by the slew derate.
     - low (the sky130 header is 50%, 20% to 80% and derate 1)
     - Thresholds are taken per edge and pin from the header, and a written transition is the measured one divided by the derate.
     - ``tests/measure/test_stimulus.py`` (a header of 30% and 70% with a derate of 0.5, worked from first principles), ``tests/measure/test_bench_thresholds.py``
   * - B14
     - The time-step convergence covered delays only, although constraints run at the same 4.87 ps step.
     - medium
     - ``rageflop.checks.convergence`` also searches setup and hold at three points to 0.02 ps at the step and at half of it. It showed a miss: the D-falling hold at 1.5 ns slews moves by 0.194 ps fresh and 0.206 ps aged (0.235 ps and 0.229 ps with the faster probe layout of commit 5bbb543), not clear of 0.2 ps by the search resolution.
     - ``tests/checks/test_convergence.py``; the miss stands in ``signoff/pending`` as ``plan:convergence:constraint_step``
   * - B15
     - The method did not say that constraints are searched with Q at the smallest grid load (0.5 fF). With 2 fF an independent search moved one aged hold by 4.3 ps.
     - medium
     - The load is stated, and ``python3 -m rageflop.checks.convergence CELL CORNER --load 0.002`` reports the move at three points (at most 4.5 ps smaller, never more than 0.01 ps larger).
     - ``tests/checks/test_convergence.py``; Benchmarks, Load on Q during constraint searches
   * - B16
     - The documents named a time-step table from a script that was not kept, a benchmark time taken with other runs on the cores, a model load of 10 s, review rows with a 2 ps bound and two rounds where the code uses 3 ps and three and a path-change check called open where it was built, a Vth table from a test that prints nothing, samples without a commit, and a path Tcl comment that claimed every path was listed.
     - low
     - Each figure names the command and run that made it, the time-step table is remade by ``rageflop.checks.convergence``, and the comment says one path per endpoint.
     - Benchmarks; Method
   * - B17
     - Every corner runs as its own ngspice session, where the specification asks for one session that loops over shift sets.
     - low
     - Not built yet. It stands in ``signoff/pending`` as ``plan:session:shift_set_loop``.
     - none yet

Misses found by signoff on the whole library
--------------------------------------------

The first ``signoff run`` on the libraries of dfrtp_4, dlclkp_2 and the path set (2026-12-20, fresh and per-device SP corners of ``make -j3 ci-sample`` at commit ``06ac621``) passed every liberty, logic and delay item and failed two constraint arcs at every corner where it tried them. Both were faults of our bench, not of the cells.

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - dfrtp_4 ``removal_rising``: the table gave 459.1 ps at CLK 0.15 ns and RESET_B 0.75 ns, and the cell still failed at 482 ps. Our probes stored Q = 0 with a clock pulse under reset, which leaves an internal node (``a_639_47``) near 1 V. From a clock held low the node starts at 0 V, the master resets more slowly, and the boundary is near 548 ps. The window also closed before Q answered a slow release.
     - high
     - Recovery and removal probes run both histories, the preset pulse and the clock held low, and the worse counts. Every hold and removal window runs until 1.0 ns after the pin's latest ramp has ended.
     - ``tests/measure/test_constraint.py`` (the held-clock probe passes at the result and fails 0.5 ps short; the old value fails in both histories); signoff's arcs check on the rebuilt tables
   * - S2
     - dlclkp_2 CLK low pulse: the catalogue measured it with GATE at 1 only, where the open latch must take a 1. With GATE at 0 the latch must take the 0 so that GCLK stays low after the pulse, and that needs a longer pulse (table 227.9 ps, the cell still failing at 239.3 ps).
     - high
     - The pulse is searched with GATE at both levels, 1 judged by capture and 0 by the still criterion on GCLK, and the worse side counts. A search that mixes a delay and an excursion closes by bisection.
     - ``tests/measure/test_constraint.py``, ``tests/measure/test_search.py`` (each side just inside and outside its bound, the later side kept in all four orders); signoff's arcs check on the rebuilt tables

Review of the scan and enable arcs and of arcs left out
-------------------------------------------------------

Two changes to the plan came out of the whole library's first build with sdfxtp_1, edfxtp_1 and dlxtn_2 (2026-12-20, commit ``c1a56f4``). ``make check-mix`` showed that OpenSTA 3.1.0 prints ``Warning 1111`` for each setup and hold group whose ``when`` differs between the kit's cell and ours, in both directions, and the kit's groups of these cells carry no ``when``. ``make check-aged`` missed on four aged constraint groups, whose fresh grid holds a bend that only the aged table has. The changed plan writes the constraint groups without ``when``, keeps each condition as the state in which its constraint is measured, and leaves an arc that misses out of its corner's library by a row ``plan:arc:CELL/PIN/TIMING_TYPE/CORNER`` in ``signoff/pending``. A fresh reviewer was given the specification and the changed parts of the plan only. It read the kit's tt library and the public OpenSTA source of ``TimingArcSet::equiv`` and ``makeCornerMap``, ran OpenSTA 3.1.0 on a hand-written one-cell library of its own with made-up values, and ran no ngspice. Its cases and our answers:

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - The kit's library read first and ours after, at an aged corner where sdfxtp_1's SCE setup is left out: OpenSTA prints the warning and times SCE setup from the kit's fresh table, and the mixing check accepts the warning, so the user is not told that this one check is not aged.
     - high
     - The pending row says that after the README's ``replace_cell`` STA does not check that group, and that OpenSTA times it from the kit's fresh table only while the kit's cell stays linked. The README says so beside its recipe. The mixing check accepts the warning only for a group whose row stands for that cell, pin, type and corner. The fallback itself is not measured.
     - ``tests/checks/test_mixing.py`` (the warning passes with its row, fails at a corner without one, and a warning for a constraint that the catalogue lacks fails); ``make check-mix``
   * - W2
     - Ours read first and the kit's after: every arc of our cells is timed from the kit's tables, with no warning for them.
     - high
     - Already stated in the README (Timing a design with the kit's library and ours), which gives the kit-first order with ``replace_cell``. ``make check-mix`` runs that order and proves that the timing comes from our tables. The other order is not checked.
     - ``make check-mix``; the README example
   * - W3
     - The specification's when conditions on the scan and enable arcs are dropped from the file to meet the no-warning rule. Without them, STA checks D and SCD in both modes, which the reviewer showed with ``set_case_analysis`` to be pessimistic only.
     - high
     - The item stands in ``signoff/pending`` as ``plan:liberty:when_conditions`` with this reason. A second library with ``when`` was proposed, but it would warn beside the kit's as well, so it was not built.
     - ``tests/liberty/test_scan_enable_latch.py`` (the written groups equal the kit's for every sequential cell; the catalogue still holds each condition), ``tests/liberty/test_cells.py`` (OpenSTA reads sdfxtp_1 and edfxtp_1 beside the kit's with no warning)
   * - W4
     - D of sdfxtp_1 "measured with SCE at 0" read as if it contradicts "every legal side state, keep the worst", because at SCE = 1 a D search cannot decide.
     - medium
     - No change. A side state is legal only where the pin decides the outcome, and ``rageflop/measure/logic.py`` raises when no stored value lets the pin decide.
     - ``tests/measure/test_logic.py``
   * - W5
     - The clock arc of sdfxtp_1 keeps the slowest of four side states, and the same table serves hold (min-delay) analysis, which is then optimistic by the spread between side states.
     - medium
     - Not changed. One table per arc is the plan's. The spread was read from the delay groups of the whole library's build (every side state's value is kept in the group file): at most 0.47 ps fresh and 0.50 ps at SP on sdfxtp_1's clock arc, but 50.0 ps fresh and 44.2 ps at SP on dfrtp_4's clear arc (1.5 ns, 0.12 pF, falling Q at about 1,130 ps). A min-delay analysis through the clear arc is optimistic by up to that much. Named as a weakness.
     - none yet
   * - W6
     - A garbled row, or a row whose arc passes again, had no defined outcome.
     - medium
     - A row that names a cell, corner or constraint that the catalogue lacks stops the Liberty step and the checks. A left-out group whose rows all pass again fails its check with "remove the row".
     - ``tests/checks/test_pending.py`` (nokit_1, an unknown corner, a pin without the constraint, a timing type the pin lacks), ``tests/checks/test_offgrid.py`` (pending miss, the same group at another corner, and a left-out group that passes)
   * - W7
     - A planted fault aimed at a left-out arc would be printed as pending and not caught.
     - medium
     - No planted fault targets a left-out arc today (``sp_complemented`` moves dfrtp_4, the two CI faults move dfxtp_1). A fault on a left-out arc was not built.
     - the ``[[fault]]`` entries of both signoff configurations
   * - W8
     - Leaving arcs out could lower the kit median, or let the counter's path run on a left-out arc.
     - low
     - The kit median is taken over delays and slews, which are never left out, and only constraint groups of sdfxtp_1 and edfxtp_1 are, which the counter does not use.
     - ``signoff run signoff/rageflop.toml`` (reference); ``make check-paths``
   * - W9
     - Aged constraint grids are never refined, although the specification lets a grid gain points where the bound needs them, so an interpolation miss at an aged corner is left out instead of fixed.
     - medium
     - Not built in this change. Refining aged constraint tables, as pulse-width tables already are, is the fix, and it would lengthen every aged table job. The four left-out arcs stand in ``signoff/pending`` with their errors until then.
     - ``make check-aged``

Review of the time steps
------------------------

The benches moved from a fixed largest step to ngspice's truncation-error control (Method, Time steps). The changed section of the plan, with the tolerances of each bench kind, the switch between the fixed step and the error control, the source that puts a time point at every integration bound and the convergence check, was given with the specification to a fresh reviewer. It ran its own short decks on the kit's netlists of dfxtp_1, inv_1 and xor2_1 with uniform 50 mV shifts, at tt, 25 C and 1.8 V, on 2026-12-21, and did not read the project's code. Its cases and our answers:

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - The superposition error of a delay is numerical noise under the error control. For the dfxtp_1 clock arc at 0.15 ns and 8 fF, with 50 mV on each of its 12 pMOS, the rise-slew superposition error came out -0.322 ps as built, +0.111 ps at reltol 1e-5 and a quarter of the step, and +0.021 ps at reltol 1e-6 and a sixteenth. The convergence check passes the same run, because the absolute values differ by 0.025% in delay and 0.38% in slew.
     - high
     - The superposition study is not built. Its decks must run the fresh, single-device and joint shift sets of a point on one time grid: a fixed 2 ps step with the truncation control off (trtol 1000) gave errors within 0.03 ps of the finest run, for 1.4 times the CPU. The study's own convergence run must bound each single-device change. The row ``plan:study:superposition`` in ``signoff/pending`` names this case.
     - none yet, the study stands in ``signoff/pending``
   * - E2
     - dfxtp_1 setup with D rising at 0.15 ns slews and 2 fF: closed to 0.5 ps, the superposition error of the setup is -0.635 ps, and closed to 0.02 ps it is +0.080 ps.
     - medium
     - No change. The plan already closes the study's constraint searches to 0.02 ps (Methods and corners, the superposition paragraph).
     - none yet, the study stands in ``signoff/pending``
   * - E3
     - A 2% bound on a rising output's supply energy does not hold its internal power. For dfxtp_1 at 0.01 ns and 120 fF the supply gives 402.1 fJ, of which 388.8 fJ is the load's C·V², so 2% of the energy is 60% of the internal part.
     - low
     - The convergence check judges a rising output's supply energy less the load's C·V². The benches already met that bound here (0.02 fJ in the reviewer's run).
     - ``tests/checks/test_convergence.py`` (the load is taken off a rising output's energy at 120 fF and 0.5 fF, and nothing else); ``make convergence``
   * - E4
     - The convergence check has no budget and no stated place. At about 36 s a search pair it costs about 150 core-minutes for dfxtp_1 alone, more than the CI sample's budget.
     - low
     - It is a make target of its own, outside CI, as the plan says. Its CPU time is given in Benchmarks, Convergence.
     - the benchmark run of ``make convergence``

The reviewer found no fault in these: dfxtp_1 setup and hold searches at the grid's corners, closed to 0.02 ps, agreed with its fine runs within 0.02 ps; the two sides of the step switch gave the same setup at the same point; the zero PWL source put exact time points at its corners; inv_1 and xor2_1 at 1.5 ns and 0.5 fF agreed within 0.06 ps. None of its fine runs at reltol 2e-6 stopped. Ours did on dfrtp_4, which it did not run, so the convergence check of the project tightens trtol instead (Method, Time steps). It did not run dfrtp_4, sdfxtp_1, edfxtp_1, dlxtn_2 or dlclkp_2, recovery, removal or pulse-width probes, the project's own probe layout, other temperatures or supplies, or the path bench and the SP transient.


Review of the histories of floating nodes
-----------------------------------------

Constraint points now take the worst over rail starts of the nodes that float before their measured edges (Method, Histories of floating nodes). The changed part of the plan, as built, was given with the specification to a fresh reviewer. It read the project's layout, search and switch-level code, ran the switch-level model on every clocked arc, and ran its own ngspice decks on the extracted netlists of dfxtp_1, dfrtp_4 and edfxtp_1 at the fresh and per-device SP corners on 2026-12-21. Its cases and our answers:

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - H0
     - The layout's one input history left the edfxtp_1 DE-rising setup at the SP corner 15.5 ps optimistic against an ordinary history (454.8 against 439.3 ps at 0.02 by 0.54 ns).
     - high
     - The worst over rail starts of the floating nodes counts at every point.
     - ``tests/measure/test_history.py``
   * - H1
     - A rail start is a level that no input sequence reaches. Every floating net of the six cells touches channels of one device type only, so a node between pMOS devices can't be pulled to 0 V. At the H0 point the 0 V start of ``a_1077_413`` and ``a_1500_413`` gave 462.48 ps, 0.70 V (where 20 ns of clock high left them) 458.50 ps, and 0.50 V 459.77 ps. For dfxtp_1 at 0.04 ns slews the 1.8 V start of ``a_592_47`` gave 72.54 ps and 0.80 V 71.53 ps, against 71.52 ps for the layout's own history.
     - medium
     - No change here. The plan starts each node at each rail, which errs on the safe side, by up to 4.0 ps of the 5 ps bound at the H0 point. Reachable extremes need a level for each kind of node and a stated hold time, and are a change of the plan.
     - the reviewer's runs; no project test
   * - H2
     - Floating nets joined by a conducting device were started apart. In the dfrtp_4 recovery and removal, ``a_639_47`` and ``a_805_47`` are joined by X0, whose gate is high. Started at opposite rails they sat at 0.018 V and 1.782 V while the switches were closed, and went to about 0.57 V or 0.81 V after they opened, so half of the sixteen history probes a point were not rail starts.
     - low
     - Floating nets that a conducting device joins form an island, and every net of an island starts at the same rail. dfrtp_4 now probes 4 combinations a history instead of 8.
     - ``tests/measure/test_history.py`` (the islands of each cell's states, one rail an island, both nets of the dfrtp_4 island within 10 mV of the rail after opening)
   * - H3
     - A hold history does not keep the relaxed delay of the layout's own probe. For the edfxtp_1 D-rising hold at the SP corner, 0.02 by 0.54 ns, the own relaxed clock-to-Q is 341.02 ps and the history with ``a_1514_47`` at 1.8 V gives 316.20 ps (7.3% lower), so the copied limit let that probe push out by 18.6%. The result did not change at the points run (-245.03 against -245.00 ps).
     - low
     - A hold or removal history measures its own relaxed delay. A setup or recovery history keeps its base probe's, because the relaxed pin edge comes long before the clock (within 0.03 ps for edfxtp_1's DE setup, within 0.01% for dfrtp_4's recovery).
     - ``tests/measure/test_history.py`` and ``tests/measure/test_search.py`` (a history with its own relaxed delay keeps its own limit)

The reviewer found no fault in these: the floating nodes that the switch-level model names for every arc and stored value; every rail start within 10 mV of its rail after the switch opens; the search that checks every history at its passing end (an 18-probe edfxtp_1 setup from the first seed closed in 16 probes at 462.34 ps in 65.6 s, and a hold with nine probes took 17 probes and 28.5 s against 143 s with every probe at every offset, with the same result). Pulse widths are searched without histories. Floating nets exist before every CLK pulse, but starting them at the rails changed nothing at the two points run (dfxtp_1 164.16 ps at 0.04 ns, fresh; edfxtp_1 312.87 ps at 0.04 ns, SP corner). It did not check the latch and clock-gate histories from the operating point, any value of sdfxtp_1, dlxtn_2 or dlclkp_2, the probe limit over several check rounds, a leading probe carried to a point where the worst history changes, the off-grid and aged-minus-fresh checks, two sessions a job, or CI time.

Review of the constraint sessions in blocks
-------------------------------------------

A constraint table may be searched in sessions of one data edge and two clock-slew rows each, with its check points after the grid (Method, Grids). The change was given as a plan, with the specification, to a fresh reviewer, before it was built. The reviewer worked the cases by hand, with a model of the search's probe count and the measured cost of edfxtp_1's fresh DE setup (105 minutes for 3,244 probes in one session a data edge). It read no code and ran no simulation. The plan then had every two-axis constraint table in blocks, and its check points in blocks of rows. Its cases and our answers:

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - A block's first point starts from the kind's first seed (half width 100 ps) and its first row is extrapolated (5 ps) instead of following the row above (1 ps). The reviewer's count gave 16% to 23% more probes a table, so at one worker the DE setup of edfxtp_1 would take 172 to 192 minutes against 154 in one session.
     - low
     - Blocks only where the catalogue names them (``block_rows``), which are the four D and DE groups of edfxtp_1. Every other table keeps one session, or one a data edge.
     - ``tests/measure/test_blocks.py``; the edfxtp_1 build of Benchmarks, edfxtp_1 with the histories
   * - B2
     - The sessions of a job run outside make's job count, so ``make -j8`` with eight workers a job can start 64 ngspice runs on 8 cores.
     - medium
     - No change. ``TABLE_WORKERS`` is 1 unless it is set, so a default build runs one ngspice session a job, and the README says that each worker takes a core beside make's ``-j``. Blocks as make targets of their own would need the check rounds as targets too, whose points come from the round before inside the job.
     - no test
   * - B3
     - Check points in blocks of rows are unbalanced. For the DE setup the five blocks of an edge would hold 15, 4, 4, 4 and 15 points, and the 15-point blocks set the length of the check phase.
     - low
     - Check points, and the points of later rounds, which are seeded as numbers, run in blocks of at most eight points of equal size in index order.
     - ``tests/measure/test_blocks.py``
   * - B4
     - The plan did not say how later refinement rounds are split, nor count their model loads.
     - low
     - As B3. The method's Grids states it.
     - none needed

The reviewer found no table that the change makes wrong or optimistic and no run that it stops. Every value is a bracketed boundary, and the worst block head it worked (a hold of -450 ps from a seed of -100 ps) closes in 14 probes against the limit of 20. It did not check the memory of many sessions, the run folders, the testbench window at probes far from the answer, or a history other than the lead that fails at a block's first point.

Review of refinement inside the cells (not built)
-------------------------------------------------

A plan to check two points inside every cell of a constraint table, at a third and two thirds of both axes, and to refine the aged corners from the fresh grid in the same way, was given with the specification to a fresh reviewer. The reviewer read nothing else, worked made-up error surfaces fitted to the edfxtp_1 DE-falling hold figures at the SP corner (5.24 ps at 0.4125 by 0.2 ns), and ran no simulation. The plan was not built. Its cases stand as the requirements of the next plan:

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix for the next plan
     - test or run
   * - R1
     - Two points on a cell's diagonal at 3 ps miss a bump near the other two corners. An 8 ps bump at a fifth and four fifths of the cell reads 2.78 ps at both points and is never split.
     - high
     - Four points at the thirds with a 2.2 ps threshold (5 ps times 4/9).
     - none yet
   * - R2
     - A split at a check point makes a child cell whose centre is the parent's other check point, which was simulated, so the off-grid check refuses the centre of that cell, and the last cell may have no point.
     - high
     - Off-grid points chosen after every corner has refined, with a named fallback inside the same cell.
     - none yet
   * - R3
     - An aged corner's midpoint check adds a fresh cell centre as an index value, so the off-grid point lies on an aged grid line.
     - high
     - One grid shared by every corner of a table.
     - none yet
   * - R4
     - Refining the aged table alone moves the aged-minus-fresh error at the off-grid point from 0.21 ps to 1.53 ps on the fitted surface, although the aged table improves.
     - high
     - Every value added at any corner is simulated at every corner.
     - none yet
   * - R5
     - The CI sample keeps its start grid at every corner, so CI never runs the new rounds.
     - high
     - The refined grids of the last full build kept in the catalogue, as the fresh ones are today.
     - none yet
   * - R6
     - A bend along one axis adds values to both, 1,132 points against 562 for a 6 ps crease over six rows.
     - medium
     - One axis first, the second only where the first leaves the point past the threshold.
     - none yet
   * - R7
     - The plan gives no cost. Round 1 of a 13 by 12 table grows from 202 to 466 points a corner.
     - low
     - A point budget for each table and corner.
     - none yet
   * - R8
     - A table still missing after seven rounds is not written but not listed.
     - low
     - The arc stands in ``signoff/pending`` with its worst miss, as every missing model does.
     - none yet
