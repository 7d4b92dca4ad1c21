Method
======

rageflop characterises each cell from the kit's layout, extracted with capacitance by ``signoff extract``. A voltage source in series with every pMOS gate carries that device's NBTI threshold shift, so one netlist serves every corner and only the source values change. ngspice measures the cell on a grid of input slews and loads, the grid is refined until linear interpolation holds between its points, and the tables are written as Liberty from jinja2 templates.

The threshold shifts come from a 32 nm anchor (see Shift model below). **Every aged table is a scenario, not a prediction for sky130.**

Flow
----

One make target covers one cell at one corner and one table group, so ``make -j`` spreads the work over the cores.

.. list-table::
   :header-rows: 1

   * - step
     - code
     - writes
   * - extraction
     - ``signoff extract signoff/rageflop.toml CELL``
     - ``build/extracted/CELL.spice``
   * - gate sources
     - ``rageflop/spice/netlist.py``, ``rageflop/ageing/shift.py``, ``rageflop/ageing/corners.py``
     - ``build/netlists/template/CELL.sp`` (every source at 0 V), ``build/netlists/CORNER/CELL.sp`` (the corner's shifts as numbers)
   * - tables
     - ``rageflop/measure/`` (``delay.py``, ``constraint.py``, ``leakage.py``, ``refine.py``), ``decks/*.sp.j2``, ``rageflop/spice/ngspice.py``
     - ``build/tables/CORNER/CELL/GROUP.json``, one group for every delay arc of the cell (``delay``), one for each constraint table group of the catalogue (``setup_D``, ``width_CLK``) and ``leakage``
   * - Liberty
     - ``rageflop/liberty/`` (``assemble.py``, ``writer.py``, ``merge.py``), ``liberty/*.lib.j2``
     - ``build/lib/CORNER/CELL.lib``, merged into ``build/lib/CORNER.lib``
   * - sign-off
     - ``signoff run signoff/rageflop_ci.toml``
     - ``build/signoff/rageflop_ci/report.json``

Gate sources
------------

For each pMOS with gate net ``G`` the netlist step moves the device's gate to a new net and adds ``vshift_<instance> shifted_gate_<instance> G dc <shift>``. A positive shift raises the device's gate by the shift, so it needs a gate that much lower to turn on, which raises ``|Vth|`` by exactly the shift. nMOS devices and the wiring capacitors are not touched. Magic numbers the devices afresh on every extraction, so a device is named by its gate and its two channel nets in sorted order (``a_27_47:VPWR:a_193_47`` is the pMOS of dfxtp_1 gated by ``a_27_47`` between VPWR and ``a_193_47``).

The characterisation decks include the template and set the shifts with ``alter`` inside ``.control``. signoff and the own checks include the corner netlist, where the shifts are numbers. A test runs one grid point both ways and requires the same delay within 0.1%.

The source is proved on the bare device by ``python3 -m rageflop.checks.gate_source``, a constant-current sweep at ``|Id|`` = 100 nA × W/L and ``|Vds|`` = 0.05 V (W = 1 um, L = 0.15 um). Each increase equals its shift to better than 1 uV, against the bound of 1 mV. The command prints the table below (run on 2026-12-20 at commit 6615d7f), and ``tests/checks/test_gate_source.py`` holds the same bound:

.. list-table::
   :header-rows: 1

   * - device
     - ``|Vth|`` at 0 mV
     - at 25 mV
     - at 50 mV
     - at 100 mV
   * - ``sky130_fd_pr__pfet_01v8``
     - 0.76627 V
     - 0.79127 V
     - 0.81627 V
     - 0.86627 V
   * - ``sky130_fd_pr__pfet_01v8_hvt``
     - 0.89705 V
     - 0.92205 V
     - 0.94705 V
     - 0.99705 V

The same sweep runs on every pMOS of every aged netlist that the netlist step writes. ``python3 -m rageflop.checks.netlist_sources measure CELL CORNER`` reads ``build/netlists/CORNER/CELL.sp`` itself, not the writer's data, and cuts each pMOS out of it together with its own gate source line as written, so a wrong sign or value in the file reaches the bench. The device keeps its model, W, L and other parameters, its body is tied to its source, and its target current follows its own W/L. One deck per netlist holds all the devices, each with its own drain and gate source, and two sweeps inside ``.control`` find every threshold, first with the sources as written and then with every source altered to 0. The increase must equal the shift that the corner's shift set gives the device, recomputed from the extracted netlist, within 1 mV. A device missing on either side, a line that does not parse and a sweep that finds no threshold all fail the check. ``make check-gate-sources`` runs it on the aged corners of ``CI_CORNERS`` and prints one pass or miss line per device.

On 2026-12-20 at commit 24a26fb, ``make CI_CORNERS="tt_025C_1v80 tt_025C_1v80_dc tt_025C_1v80_sp" check-gate-sources`` passed all 12 pMOS of dfxtp_1 at both aged corners. The command names the corners because the CI sample holds the fresh and per-device SP corners alone.

.. list-table::
   :header-rows: 1

   * - corner
     - shifts in the netlist
     - worst error
   * - tt_025C_1v80_dc
     - 69.287 mV on every pMOS
     - +0.72 uV (``a_27_47:a_466_413:a_561_413``)
   * - tt_025C_1v80_sp
     - 32.620 mV on 4 pMOS, 43.341 mV on 8
     - -0.71 uV (``CLK:VPWR:a_27_47``)

The planted fault ``gate_source_sign_reversed`` makes the writer negate the shift of the first pMOS of each subcircuit. In a copy of the same build with that patch applied, the check then misses ``a_27_47:a_466_413:a_561_413`` with an increase of -69.287 mV, an error of -138.575 mV, and passes the other 11 devices. The characterisation sets its shifts with ``alter`` on the template, which is written at zero and stays the same under that patch, so the written Liberty does not change either. Only the corner netlists change, which signoff, ``make check-offgrid`` and the path bench include.

Shift model
-----------

The shift of one pMOS is

.. code-block:: text

   dVth = K_DC * f_AC(SP) * t^n * exp(beta * (V_G - V_ref)) * exp(-(Ea / k) * (1/T - 1/T_ref))

with n = 1/4 (1/6 selectable), beta = 0.75 per volt, Ea = 0.145 eV and V_ref = 1.8 V. K_DC is calibrated for each n so that the shift is 50 mV at SP = 0.75 after 3.612e8 s at 110 C with V_G = V_ref. That anchor, and the three (SP, shift) pairs that f_AC passes through in log-log, come from a 32 nm process (Impact of NBTI on performance of domino logic circuits in nano-scale CMOS, Section 5, Table 3). The results are therefore scenarios for a sky130 cell under an assumed ageing law, not sky130 predictions.

The aged corners use a mission profile away from the anchor, so that n, beta and Ea all move the result: 10 years at 125 C and V_G = 1.8 V.

.. list-table::
   :header-rows: 1

   * - SP
     - n = 1/4
     - n = 1/6
   * - 0.75
     - 57.0 mV
     - 57.7 mV
   * - 1
     - 69.3 mV
     - 70.1 mV

Corners
-------

Every corner is the kit's tt process at 1.8 V and 25 C, so the corners differ only in their shift sets.

.. list-table::
   :header-rows: 1

   * - corner
     - method
     - shift of each pMOS
   * - ``tt_025C_1v80``
     - fresh
     - none, every gate source at 0 V
   * - ``tt_025C_1v80_dc``
     - uniform DC
     - SP = 1 at the mission profile, 69.3 mV
   * - ``tt_025C_1v80_sp``
     - per-device SP
     - the device's own stress probability at the mission profile

The per-device corner takes each stress probability from a switch-level Markov chain over one clock cycle (``rageflop/ageing/stress.py``), under the cell's activity profile in the catalogue. A pMOS counts as stressed while its gate is 0 and the higher of its two channel terminals is 1, so a transmission-gate pMOS that passes a 0 is not stressed although its gate is low. dfxtp_1 has the default profile, with the clock high for half of each period and D at probability 0.5 and activity 0.5. Every pMOS gate of dfxtp_1 is then low half of the time. Eight devices are stressed for all of that time (SP = 0.5, 43.3 mV), and four for half of it (SP = 0.25, 32.6 mV): the pMOS of the master and slave transmission gates and the clock-gated pMOS of both feedback stacks. The shift of every device at both aged corners is listed in the results below. Because f_AC rises with SP, the uniform DC corner gives each device the largest shift that the model allows at the mission profile. The ngspice transient of the next section checks every enumerated stress probability.

Stress probability
------------------

The per-device corner needs the stress probability (SP) of every pMOS, the share of time in which it is under NBTI stress. A pMOS is stressed while its gate is low and the higher of its two channel terminals is high. A transmission-gate pMOS that passes a 0 has its gate low but no gate-source voltage, and so has the lower pMOS of a stack whose upper device is off while the output is pulled low. Neither counts. SP is found by two methods, and every device must agree between them within 0.05.

The first method enumerates states. ``rageflop/ageing/stress.py`` runs the switch-level model of the leakage bench over one clock cycle. A cycle starts at the falling clock edge, where every data input takes its next value, and it is split into the low phase (1 - D of the period) and the high phase (D). A Markov chain runs over the data inputs and the node values at the end of a cycle. Each data input with probability p of a 1 and activity a (the probability that it toggles in a cycle) is a two-state chain that turns a 0 into a 1 with probability a / (2 (1 - p)) and a 1 into a 0 with probability a / (2 p). numpy solves for the stationary distribution, and the SP of a pMOS is the probability-weighted share of the cycle in which it is stressed. A node that conducts to a 0 through an on pMOS takes the value 0, so the two cases above need no rule of their own. A cell without a clock has a single phase.

The second method measures the share in ngspice. ``python3 -m rageflop.checks.stress measure CELL`` simulates the fresh extracted cell (``build/extracted/CELL.spice``, which has no gate sources) under the same profile with the deck ``decks/stress.sp.j2``:

* The clock has a period of 10 ns and is high for D of it. A cell without a clock changes its inputs every 10 ns.
* Every data input follows its own two-state chain with the profile's p and a, from Python's random generator seeded with 1 and the pin name, and changes at the falling clock edge. Fixed inputs are DC.
* Inputs are straight ramps of 0.04 ns from 20% to 80% (0.067 ns in full), centred on the clock edge, and every output carries 2 fF.
* For every pMOS the deck forms a vector that is 1 while the higher of its channel terminals is more than VDD/2 above its gate, and integrates it with ``meas`` over 2,000 measured cycles. The share is the stressed time over the measured time.

The 2,000 cycles run as 25 segments of 80, each from t = 0 and each after 5 start-up cycles that replay the inputs of the 5 cycles before it and are not measured. A single 20 us transient stopped with "timestep too small" at a PWL corner, just past 2^-19 s (1.9 us) at a 4.87 ps step (edfxtp_1 and sdfxtp_1) and just past 2^-16 s (15.3 us) at 48.7 ps (edfxtp_1). ngspice's smallest step is 1e-11 of its largest, and at those powers of two the spacing of the time values doubles to 8.7 and 7 times that step. A segment ends at 851 ns, below 2^-20 s, where the spacing is at most 2.2 times the smallest step. The deck also prints the length of every PWL source that it alters and the check compares it with the deck, because ngspice cuts a control line longer than about 8,000 characters short without a message.

0.05 is 4.5 standard errors at 2,000 cycles. ``make check-stress`` judges the cells of ``STRESS_CELLS`` (the CI sample by default) and fails on a device outside 0.05, on a missing or unreadable results file and on a device that either method leaves out. A device that misses stands in ``signoff/pending`` as ``plan:stress:CELL:DEVICE`` with its two values, and the check passes it while it stands there but fails once it agrees again, so that the row is removed.

The fine step is 4.87 ps, the largest step of the benches before they moved to the error control. A cell took from 2 min 21 s (inv_1) to 24 min 52 s (edfxtp_1) of one core at that step, so CI runs the check at 48.7 ps, where dfxtp_1 took 1 min 42 s. All twelve cells were run at both steps, and the coarse step moved no share by more than 0.0047, against a bound of 0.01 (``python3 -m rageflop.checks.stress steps CELL``). The largest moves were on the transmission-gate pMOS of the master latch, such as ``a_27_47:a_466_413:a_561_413`` of dfxtp_1.

The profiles of the twelve cells are stated in the cell catalogue (``cells.activity``):

.. list-table::
   :header-rows: 1

   * - cell
     - clock, D
     - data inputs (p, a)
     - fixed inputs
   * - dfxtp_1
     - CLK, 0.5
     - D (0.5, 0.5)
     - none
   * - dfrtp_4
     - CLK, 0.5
     - D (0.5, 0.5)
     - RESET_B = 1
   * - sdfxtp_1
     - CLK, 0.5
     - D, SCD (0.5, 0.5)
     - SCE = 0
   * - edfxtp_1
     - CLK, 0.5
     - D (0.5, 0.5)
     - DE = 1
   * - dlxtn_2
     - GATE_N, 0.5
     - D (0.5, 0.5)
     - none
   * - dlclkp_2
     - CLK, 0.5
     - GATE (0.5, 0.5)
     - none
   * - inv_1, buf_1
     - none
     - A (0.5, 0.5)
     - none
   * - nand2_1, nor2_1, xor2_1, xnor2_1
     - none
     - A, B (0.5, 0.5)
     - none

The results below were written by the command named in their first line, from the runs of 2026-12-20 with the deck of commit de0db71 (``python3 -m rageflop.checks.stress measure CELL --step fine``, and ``--step coarse``). The times include the model load and were taken on one core while other jobs ran on the rest of the machine. Every device of the twelve cells agrees within 0.05. The largest difference is 0.0351 at 4.87 ps (edfxtp_1, ``a_986_413:VPWR:a_1150_159``) and 0.0361 at 48.7 ps (edfxtp_1, ``a_791_264:a_299_47:a_729_369``), and it follows the input sequence rather than the method: over the 2,000 measured cycles the fixed-seed D was 1 for 0.531 of them, against the profile's 0.5, so every device whose stress follows D or Q moves by about 0.03 in one direction or the other. The two clock inverters of each sequential cell agree within 0.007, and the devices that a fixed input holds (the RESET_B pull-ups of dfrtp_4, the DE devices of edfxtp_1 and the SCE devices of sdfxtp_1) agree to five decimals at 0 or 1. The four transmission-gate and feedback pMOS of dfxtp_1 (``a_27_47:a_466_413:a_561_413``, ``a_193_47:a_381_47:a_466_413``, ``a_193_47:a_891_413:a_975_413`` and ``a_27_47:a_634_159:a_891_413``) came out at 0.233 to 0.273 in the transient, against 0.25 from the enumeration, although their gates are low half of the time.

.. include:: results/stress_probability.rst

Complemented-SP fault
~~~~~~~~~~~~~~~~~~~~~

The planted fault ``sp_complemented`` gives one pMOS of dfrtp_4 the complement of its stress probability. Its patch (``tests/faults/complement_stress_probability.patch``) makes ``stress_probabilities`` return 1 - SP for ``RESET_B:VPWR:a_1283_21``, and the per-device corner takes its shift from that value. The device pulls up ``a_1283_21``, the node that drives Q through the output stage, while RESET_B is low. The profile holds RESET_B at 1, so the device is never stressed (SP = 0, no shift), and under the fault it carries the 69.3 mV of SP = 1. The transient of the fresh cell still finds it unstressed, so ``make check-stress`` fails with

.. code-block:: text

   miss stress sky130_fd_sc_hd__dfrtp_4 RESET_B:VPWR:a_1283_21: enumeration 1.0000, transient 0.0000, difference -1.0000 (limit 0.05)

The fault's entry in ``signoff/rageflop.toml`` (the whole library, because the CI sample does not hold dfrtp_4 yet) runs that check and no build step. The check computes the enumeration afresh, and the transient deck holds no SP, so its results come from the cache. On 2026-12-20, in a copy of commit 06ac621 with the patch applied and the build of the unpatched check copied in, ``make check-stress`` printed that line and failed after 9 s. Without the patch the same check passed all 45 pMOS of dfrtp_4, dlclkp_2 and the path set, with 0.0000 against 0.0000 on this device.

Only two pMOS of the CI sample lie at SP 0 or 1, and both are RESET_B pull-ups of dfrtp_4. Every device of dlclkp_2 and of the path set lies at 0.25 or 0.5. The device was chosen by a run showing that the fault moves an arc of the written library past 5% or 2 ps, whichever is larger. dfrtp_4 was characterised at ``tt_025C_1v80_sp`` in the patched copy with the commands that make runs (``python3 -m rageflop.cli netlist dfrtp_4 tt_025C_1v80_sp``, then ``python3 -m rageflop.cli table dfrtp_4 tt_025C_1v80_sp GROUP --seed FRESH_GROUP`` for every arc group, seeded by the fresh tables of the unpatched CI sample build). ``python3 -m rageflop.checks.fault_move REFERENCE_BUILD COPY_BUILD dfrtp_4 tt_025C_1v80_sp`` then compared every table with the unpatched build's at the grid points that both hold. Both builds were made on 2026-12-20 from the product code of commit 06ac621, and the comparison ran with ``fault_move`` of commit 96d2dd1. The clear arc (RESET_B to Q) moved past the bound at all 70 points of its ``cell_fall`` grid. Five of those points are listed below, with the furthest point of the clear's ``fall_transition`` and two points of the low pulse width of RESET_B:

.. list-table::
   :header-rows: 1

   * - table
     - RESET_B slew (ns)
     - Q load (pF)
     - without the fault (ps)
     - with the fault (ps)
     - change
   * - clear ``cell_fall``
     - 0.01
     - 0.0005
     - 273.61
     - 300.49
     - +26.88 ps (+9.8%)
   * - clear ``cell_fall``
     - 0.01
     - 0.12
     - 469.88
     - 499.40
     - +29.52 ps (+6.3%)
   * - clear ``cell_fall``
     - 0.15
     - 0.008
     - 367.72
     - 400.55
     - +32.83 ps (+8.9%)
   * - clear ``cell_fall``
     - 1.5
     - 0.0005
     - 921.35
     - 1001.54
     - +80.19 ps (+8.7%)
   * - clear ``cell_fall``
     - 1.5
     - 0.12
     - 1129.49
     - 1223.15
     - +93.66 ps (+8.3%)
   * - clear ``fall_transition``
     - 0.625
     - 0.0005
     - 57.71
     - 64.97
     - +7.26 ps (+12.6%)
   * - RESET_B low pulse width
     - 0.01
     - none
     - 342.90
     - 376.23
     - +33.33 ps (+9.7%)
   * - RESET_B low pulse width
     - 0.15
     - none
     - 445.35
     - 484.04
     - +38.69 ps (+8.7%)

The clear's ``fall_transition`` moved past the bound at 34 of its 70 points. The low pulse width of RESET_B moved past the bound at 12 of the 15 points that both builds hold, because the pulse passes only when it clears Q. At 0.5 and 1.5 ns both builds sit at the floor of the shortest full-swing pulse (833.33 and 2,500 ps). The fault copy refined the bend of that table at six more points, which the comparison leaves out. The CK-to-Q tables moved by 0.01 ps at their furthest points, because the device is off while RESET_B is high. In the setup, hold, recovery, removal and CLK pulse-width tables, the point that ``fault_move`` reports as furthest moved by 0.37 ps or less, inside the 0.5 ps resolution of the constraint searches. A separate run of the same delay bench at five of the points above, outside the repository, gave the same values to 0.01 ps. The second RESET_B pull-up (``RESET_B:VPWR:a_651_413``, in the master latch) was not measured, because the first one qualified.

Benches
-------

Every bench drives the inputs with straight ramps whose 20% to 80% time is the table's slew (the full ramp is the slew divided by 0.6), which is the driver that signoff assumes. The thresholds, the slew derate and the units are read from the header of the shipped ``sky130_fd_sc_hd__tt_025C_1v80.lib`` with liberty-parser. The sky130 header gives 50% for every delay threshold, 20% and 80% for slews and a derate of 1, but the benches take each value per edge and pin, as a header may give them. An input edge is placed by its crossing of the input threshold of its direction, and its time between the slew thresholds of that direction is the table slew times the derate. Outputs are timed at the output threshold of their edge, and a transition measured between the slew thresholds is written divided by the derate. A header without a threshold, or with a delay or slew threshold at a rail or a derate outside 0 to 1, stops the bench. Each ngspice session loads ``libs.tech/combined/sky130.lib.spice`` once, which took 6 to 10 s on an idle core of this machine (see Benchmarks, Model load), and loops over the points of its table group inside ``.control``.

Time steps
~~~~~~~~~~

ngspice's own truncation-error control sets the time step of every characterisation bench, and the largest step only guards the measured window. It is a fiftieth of the longest event window of a delay bench, and of a constraint probe's window, which runs from the measured clock edge (the pin's first edge in a latch, the pulse's first edge in a pulse width) to the end of the probe. The tolerances follow the bench kind. The path bench of the timed paths and the SP transient keep their own fixed steps.

.. list-table::
   :header-rows: 1

   * - bench
     - reltol
     - chgtol
     - trtol
     - largest step
   * - delay of a sequential cell: clock, clear, latch and clock-gate arcs
     - 1e-4
     - 1e-17 C
     - 3
     - window / 50
   * - delay of a gate of the path set
     - 3e-5
     - 1e-17 C
     - 3
     - window / 50
   * - constraint probe: setup, hold, recovery, removal, pulse width
     - 2e-5
     - 1e-17 C
     - 1
     - window / 50
   * - constraint probe of at most 900 fixed steps (4.38 ns)
     - 1e-4
     - 1e-17 C
     - 7
     - 4.87 ps

Gear integration, abstol 1e-12 A, vntol 1 uV and gmin 1e-15 S are kept from the first builds. ngspice's default chgtol of 1e-14 C is more than the charge on most nodes of a cell (1 fF at 1.8 V holds 1.8e-15 C), so with the default the control ignores them and lets slews go wrong. The other settings were tightened where the convergence check below missed or came close, on runs of 2026-12-21 with scripts that are not committed.

* At the default trtol of 7 the dfxtp_1 rise transition at 0.01 ns and 0.5 fF came out 0.98% from the reference, against the 1% bound, and at 3 no slew of dfxtp_1 or dfrtp_4 was further off than 0.47%.
* A gate's delay at a slow input is short (xor2_1 A to X falling with B at 1, 119.6 ps at 1.5 ns and 0.5 fF), so the same time error is a larger share of it. At reltol 1e-4 that delay came out 0.27% from the reference, and at 3e-5 no delay of inv_1 or xor2_1 was further off than 0.12%. The sequential cells passed at 1e-4 with no delay further off than 0.09%, and at 3e-5 the dfrtp_4 delay bench took about a quarter more CPU.
* A constraint search magnifies a delay error where the delay bends near its limit. At a 1.5 ns clock slew and a 0.01 ns data slew the dfxtp_1 D-falling hold came out 0.56 ps from the reference at reltol 1e-4 and trtol 7, 0.28 ps at trtol 3 and 0.09 ps at trtol 1. At trtol 1 the dlclkp_2 GATE-rising setup at the same slews still came out 0.42 ps off at reltol 1e-4, 0.24 ps at 5e-5 and 0.09 ps at 2e-5.

Under the error control a probe's cost hardly grows with its length (a dfxtp_1 setup probe took 1,060 to 1,330 time points at seven slew pairs, measured at reltol 1e-4 and trtol 1 and not again at the final 2e-5), while at a fixed step its cost grows with the transient, so a probe that holds at most 900 steps of 4.87 ps keeps that step (the last row). With the first builds' reltol of 1e-3 this fixed step is not accurate enough: the dfrtp_4 RESET_B low pulse at 0.01 ns came out 0.72 ps and the removal at 0.01 ns slews 0.23 ps from the reference, past its 0.2 ps. With the tolerances of the last row the same probes came within 0.15 ps of the reference, and the dfxtp_1 setup and hold at three fast slew pairs within 0.11 ps, at 25.6 and 30.4 s of CPU against 35.2 and 38.3 s under the error control at reltol 1e-4. The rule is not the cheaper choice for every cell: the dfrtp_4 removal at the same three pairs took 35.9 s at the fixed step against 29.1 s. The switch sits below 1,000 steps because the dlxtn_2 setup at a 1.5 ns GATE_N slew and a 0.01 ns D slew, 928 steps long, came out 0.236 ps from the reference at the fixed step. The convergence check runs both sides of the rule.

``meas ... integ`` misreads a bound that falls inside a long time step. With the error control an input charge at 0.01 ns came out 47% high, where the step across the window's start was 26 ps long and ended at the input ramp. A delay deck therefore holds a zero source (``vmarks``) whose PWL corners sit at every integration bound of the point, and ngspice puts a time point at every corner. With it the input charges and supply energies of dfrtp_4 at three points agreed with the reference within 0.1% and 0.3%.

A delay bench ends 0.1 ns after its last measured window. The edges that leave the output still are measured windows too, because internal power needs them: the fourth clock pulse and the toggled input's edges of the clock bench, the return and second edge of the clear pin, the related pin's edges under the still levels of a combinational bench, and the flips of the other inputs at the smallest load. A constraint probe already ends at the end of its window.

``make convergence`` proves each bench kind. It runs dfxtp_1 (clock arc, setup and hold, pulse width), dfrtp_4 (clear arc, recovery and removal), dlxtn_2 (latch D-to-Q and GATE_N-to-Q), dlclkp_2 (clock-gate arc and its GATE constraints), inv_1 and xor2_1 (gates) at the fresh and per-device SP corners. Each table group is run at the corners of the named grid and its centre, once as built and once with a quarter of the largest step (the fixed step too) and a tenfold tighter truncation error, trtol divided by ten. reltol also sets when Newton's iterations have converged, and with it tightened tenfold instead, the dfrtp_4 probes of the reference stopped with "timestep too small" at PWL corners of the RESET_B source. Every table delay must agree within 0.2%, every slew within 1% and every constraint within 0.2 ps. Every supply energy and input charge of the delay benches must agree within 2%, or 0.01 fJ and 0.01 fC where that is larger, which is the check on the time points at the integration bounds. The searches close to 0.02 ps, because two searches that stop at the ordinary 0.5 ps can differ by 0.35 ps with no time-step error at all, and a constraint must clear its bound by that resolution. One make job runs per cell, corner and group, and the results are in Benchmarks, Convergence. ``tests/measure/test_delay.py`` also compares the charges and energies of dfxtp_1 at 0.01 ns with a run at a fiftieth of the step, within 2%, and without the ``vmarks`` source that test fails.

Delay arcs
~~~~~~~~~~

The ``delay`` group of a cell holds every delay arc of the catalogue in one make target and one ngspice session a refinement round (``rageflop/measure/delay.py``). A side state of an arc holds the cell's other inputs at fixed levels, and each grid point runs one transient for every arc and every side state. The bench takes one of three forms, by the arc's timing type.

.. list-table::
   :header-rows: 1

   * - arc
     - transient
     - measured
   * - clocked (``rising_edge``, ``falling_edge``)
     - four clock pulses with the toggled input at 0, 1, 0 and 0, moved while the clock is idle; the clock's active edge is the fall for the ``falling_edge`` of dlxtn_2, which opens the latch
     - the second and third pulses give both output edges; the fourth pulse and the toggled input's own edges leave the output still
   * - clear (``clear``)
     - the output is loaded with 1 through the cell's first clocked arc, the clock and D then move to the side state's levels, and the related pin falls, rises and falls again
     - the first fall gives ``cell_fall`` and ``fall_transition``; the next two edges leave the output at 0
   * - combinational
     - the related pin rises and falls under the side levels, then once more under levels that leave the output still, where such levels exist (nand2_1 A with B = 0, dlclkp_2 CLK with GATE = 0)
     - the first two edges give both output edges as the timing sense says

The edges that only set a state (loading the clear bench's output, changing to the still levels) run at the smallest grid slew, and the output gets its full settling time after them, because a still level may move it (B rising to its still level pulls the Y of nor2_1 down). The others run at the table's slew. At the smallest load each bench ends with a flip and return of every input that can move with the outputs still, and that is not already moved (SCE and SCD or D of sdfxtp_1, DE of edfxtp_1, RESET_B of dfrtp_4, GATE of dlclkp_2). The still levels and these pins are found with the switch-level model of the netlist, which also runs every bench's input sequence before any ngspice run. Each measured edge must move the output as the bench says, and each still edge must leave it where it was, or the job stops. In ngspice the output level is then read at the start of every measured edge and at the end of the transient, and it must lie within 10% of the swing from the rail that the switch-level model gives. A gate's output gets longer to settle than a flop's (0.8 ns + 70 ns/pF against 0.8 ns + 22 ns/pF), because xor2_1 drives 120 fF with a 20% to 80% time of about 2.4 ns.

A table keeps, point by point, the largest delay of the arc's side states, which is the delay of the slowest state that signoff requires, and the largest transition of any side state. The slowest state's own transition would jump where two states' delays cross, and refinement cannot interpolate a jump. The clear arc of dfrtp_4 shows it: with a 0.01 ns slew and 0.5 fF the states with CLK high are slower by 0.5 ps and their transition is 56.3 ps against 55.4 ps, while at 1.5 ns and 120 fF the states with CLK low are slower by 50 ps and their transition is 183.8 ps against 160.2 ps. A first run that kept the slowest state's transition was still adding points in its fourth session after 47 minutes of CPU on 2026-12-20, and was stopped. The index of the slowest state of every point is kept in the group (``slowest``), as are every state's own values. For dfrtp_4 the clear arc has four side states (CLK and D at 0 or 1), sdfxtp_1 its clock arc four (SCE at 0 with D toggled and SCD at 0 or 1, SCE at 1 with SCD toggled and D at 0 or 1), and every other arc one.

Supply energy is integrated over a window that opens 20 ps before each edge's ramp, and the charge drawn from the edge's own source over the same window. An output's internal power for a related pin is the supply energy of the edge that moves it, less the related pin's own energy for the same input edge with the output still, measured in the same transient over a window of the same length, and, for a rising output, less the load's C·VDD². Where no level leaves the output still (inv_1, buf_1, xor2_1, xnor2_1), leakage over the window is subtracted in place of the pin's own energy, and the input has no internal power of its own, as in the kit's library. An input's own internal power is the energy of its edges with every output still, less leakage over the window, at the smallest load. Every such figure is the mean over the side states and benches that hold it, so xor2_1's X against A is the mean of the B = 0 and B = 1 arcs. An input's capacitance is the charge drawn from its source over the swing, the mean over every edge of that direction in the benches at the fastest slew and smallest load.

For dfxtp_1 this is the bench of the first slice, laid out with the same edges, windows and measurements, and only the names of its results and the added level reads changed in the deck. On 2026-12-20 its fresh ``delay`` group, run again with this bench (``python3 -m rageflop.cli table dfxtp_1 tt_025C_1v80 delay``, 259 s of CPU), gave the same grid and the same 2,717 values, to the last digit, as the CI sample's build that this work started from, and its Liberty, written with the same constraint groups, was identical byte for byte.

Leakage
~~~~~~~

Internal nodes between two off devices float, so a transient settles them only over milliseconds. Each state is therefore found by a switch-level model of the netlist (``rageflop/spice/switch.py``: a pMOS conducts with its gate at 0, an nMOS with its gate at 1, a node takes the value of the rails and inputs that it conducts to). A state is an input vector with a stored value. The model opens and closes the cell's storage (the clock of a flop, the enable of a latch, the clock of the clock gate, whose latch is open while CLK is low) with data levels that store the value, moves the storage pin to the state's level and then sets the other inputs. The data levels are the first, in input order, that leave the output at the stored value. States that settle to the same inputs and outputs are kept once, so a stored value that the inputs overwrite (RESET_B low, a transparent latch) gives no state of its own. A combinational cell has one state per input vector. The ``when`` of a state names every input and, for a sequential cell, its outputs, as the kit's library does.

.. list-table::
   :header-rows: 1

   * - cell
     - states
   * - dfxtp_1, edfxtp_1, sdfxtp_1
     - 8, 16 and 32: every input vector with Q at 0 and at 1
   * - dfrtp_4
     - 12: RESET_B low holds Q at 0
   * - dlxtn_2
     - 6: with GATE_N low, Q equals D
   * - dlclkp_2
     - 6: with CLK low, GCLK is 0 and the latch holds GATE
   * - the path set
     - one per input vector

One operating point then solves every state at once, each state a copy of the cell seeded with ``.nodeset`` from its switch-level values. The leakage of a state is the power drawn from every source, at gmin = 1e-15 S. The state must hold: every output of every copy must settle within 10% of its rail. The eight dfxtp_1 states range from 10.1 to 20.5 pW at the fresh corner and from 13.8 to 28.3 pW at the aged one (signoff's leakage items in the CI run of commit addadda). The dfxtp_1 leakage deck is unchanged by the general enumeration, and the run of 2026-12-20 read it from the cache.

Constraints
~~~~~~~~~~~

Every constraint arc of the catalogue is found by a search on one offset x. For setup and recovery x is the time from the pin's edge to the related edge, for hold and removal the time from the related edge to the pin's edge, and for a pulse width the time between the pulse's two edges, each taken between input-threshold crossings. A larger x always passes, so each search looks for the smallest x that passes. Each probe reports the output level at the end of its window, and the delay is measured only after a capture, so a probe never fails to measure. The output carries the smallest grid load (0.5 fF) during the searches. With 2 fF the dfxtp_1 setup and hold came out at most 4.5 ps smaller (the aged D-falling hold at 0.0185 ns clock and 1.43 ns data slew) and never more than 0.01 ps larger (see Benchmarks, Load on Q during constraint searches).

.. list-table::
   :header-rows: 1

   * - constraint
     - passes when
   * - flop setup and hold, recovery, clock-gate GATE enable (GATE rising before CLK, falling after it), pulse widths
     - the output takes the new value, with its delay from the edge that moves it at most 10% above the relaxed delay
   * - latch setup (dlxtn_2 D against GATE_N rising)
     - Q takes the new D, with a D-to-Q delay at most 10% above relaxed
   * - latch hold, removal, clock-gate GATE disable (GATE falling before CLK, rising after it), the clock gate's low CLK pulse with GATE at 0
     - the output that must stay still moves by less than 10% of the swing, judged by its peak excursion from the first measured edge that can move it to the end of the window
   * - edfxtp_1 DE-falling setup and DE-rising hold, with D unequal to Q
     - as the row above, because Q has no edge to time

Every probe places the stored state first: the output is at the value that the criterion needs, the other value where a capture must change it and the value to keep where it must stay still. ``rageflop/measure/logic.py`` finds that value and the levels that store it from the catalogue's state group. A flop stores it at a preset clock pulse, with its inputs at levels that make ``next_state`` (or the clear) give that value, changed from the measured levels at as few pins as possible. The changed pins move back after the preset: the pin under test at the table's data slew (the hold bench's settling edge), the others at the preset's slew. A latch and the clock gate store it while open, with every input at its measured level from the start, and the probe closes them once, at the measured edge. The other inputs hold the arc's side levels through the measured edges. Where a side holds an input unequal to the stored value (edfxtp_1 D against DE, and D in a flop's clock pulse width), both stored values are probed at every offset, and the worse of the two counts. An arc may also list several side states, each probed at every offset with the worst counting in the same way. SCE of sdfxtp_1 has two, D at 0 with SCD at 1 and the reverse, so that the selected input always decides Q and either value is stored. SCD has D at 0 and at 1, because D moved the SCD hold by up to 17.6 ps while SCE was high (SCD falling at 0.04 ns slews, searches to 0.02 ps on 2026-12-20). The probe layout of a flop is ``clocked_point`` in ``rageflop/measure/constraint_layout.py``. It keeps every edge that the measurement sees at the table's slews and spends as little time as it can elsewhere. Times are taken at the ramps' ends unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - event
     - placed
   * - preset rise, at 0.01 ns slew
     - its ramp starts at 0.1 ns
   * - pins changed for the preset move back (the pin under test at the table's data slew)
     - 0.4 ns after the preset rise
   * - preset fall, at the table's clock slew
     - starts 0.5 ns after the preset rise
   * - history switch of a floating node, history probes only (see Histories of floating nodes)
     - closes 0.3 ns after the settling ramp and the preset fall have ended, opens 0.12 ns later
   * - earliest edge of the pin: the relaxed setup or recovery probe, the failing end of a hold or removal search
     - starts 0.05 ns after the settling ramp would end, or after the history switch opens where the arc has floating nodes, and ends 0.9 ns before the measured clock edge starts
   * - measured clock edge, at the table's clock slew
     - as the row above allows, and at least 0.8 ns after the preset fall
   * - latest edge of the pin: the failing end of a setup search, the relaxed hold probe
     - starts 0.95 ns after the measured clock edge; a setup's may run on past the end
   * - output sampled, end of the transient
     - 1.0 ns after the measured clock edge, or in a hold or removal search 1.0 ns after the latest edge of the pin (read 1 ps before the end)

A latch or the clock gate has no preset. The earliest edge of the pin starts at 0.1 ns, and the closing edge starts 0.9 ns after that edge would end. The rest is as above.

A pin that moves after the clock can move the output late in its own ramp, so the window of a hold or removal search holds the latest ramp of the pin and 1.0 ns after it. The dfrtp_4 removal at 0.15 ns CLK and 0.75 ns RESET_B slews shows why. With RESET_B 459.1 ps after CLK, Q rose 0.11 ns after the end of the RESET_B ramp, 67 ps after the earlier window had closed, so that failing probe read as still. At 0.01 ns CLK and 1.5 ns RESET_B slews the earlier window put the removal 6.6 ps too low (probes and searches of 2026-12-20 at the fresh corner, with a script that is not committed). The longer window changed no value of the dlclkp_2 GATE hold, whose tables were rebuilt at both corners, nor of the dlxtn_2 latch hold at five slew pairs and both edges. A hold or removal probe is now longer by the pin's ramp plus 0.95 ns. A setup or recovery search fails where the pin comes too late for the clock edge, which the output shows at that edge, so its window is unchanged.

A flop that its clear stores (the dfrtp_4 recovery and removal, with RESET_B low before its edge) is probed in two histories at every offset, and the worse counts. In the first, a preset clock pulse runs under the clear as above. In the second, the clock stays low from the operating point up to the measured edge. The preset pulse charges the stack node between the master's feedback and the clear's pull-down (``a_639_47``) to about 1 V, while a clear held with a stopped clock leaves it at 0 V. From 0 V the node slows the master's clear at the clock edge, so the removal with the clock held low was 60 to 140 ps larger at six grid points, and the recovery after the pulse was up to 40 ps larger (searches at the fresh corner, 2026-12-20, with a script that is not committed). Each history has a stored value of its own in the search, so a recovery point has two relaxed delays.

The preset rises fast because its slew is not measured, but it falls at the table's clock slew, and the hold bench settles the pin at the table's data slew. A first try with a fast preset fall and a fast settling edge moved the D-falling setup and hold of dfxtp_1 by up to 0.49 ps, so the cell remembers the shape of these edges for nanoseconds at that scale. With the fall at the table's slew the D-falling setup came back to within 0.02 ps. This layout stays within 0.13 ps of the earlier one, in which every preset edge had the table's slews and the pre-roll was twice the data ramp plus 0.8 ns (see Benchmarks, Constraint searches). At 1.5 ns clock and data slews a probe now runs 10.0 ns instead of 17.0 ns, and at 0.01 ns slews 2.5 ns instead of 2.6 ns.

A still output is judged by its peak, not by a sample, because a dlclkp_2 GATE falling just before CLK gives a GCLK pulse that is low again by any fixed sample time (second review, case 3). The window starts at the measured clock edge of a flop or clock gate, whose output cannot move before it, and at the pin's earliest edge in a latch, whose output follows D while it is open. The dlclkp_2 GATE-falling setup at 0.04 ns slews with the case's 2 fF on GCLK shows the difference. The case's own deck gives a GCLK peak of 0.186 V with GATE 154 ps ahead of CLK and 0.146 V at 155 ps, and a sample 300 ps after the clock stays below 0.18 V from 144 ps on. The search found 154.57 ps from its first seed and 154.41 to 154.44 ps from seeds of 146 and 149 ps, and 154.37 to 154.38 ps at a 0.02 ps resolution, so it never settled inside the 144 to 154 ps band (run of 2026-12-20 on this branch, with a script that is not committed).

The relaxed delay of a capture is measured at the relaxed probe of each point and stored value. The search first makes sure that one end of its bracket passes and the other fails. It starts one half width above its seed and then one half width below, and it widens a side by doubling where that side does not yet hold. Where two probes on the same side both captured late, or both left a still output pulsing and back at its level by the end, their secant may take a shorter step than the doubling, and the same goes for two passes. Once bracketed, each probe is placed 0.3 of the resolution (0.15 ps) beside the secant estimate between the two ends, on the side that the last probe did not move, so that an estimate good to 0.15 ps closes the bracket to 0.5 ps with the next probe. Delay against offset is convex, so an end that stays put for a second probe in a row counts at half its distance from the limit (the Illinois rule), to keep the estimates from creeping along the other end. Without a late capture or a pulse at the failing end (the output never moved, or a still output flipped) the estimate is the bracket's midpoint.

The first grid of a table is searched in snake order. The first row extrapolates along the data slew, the first point of every later row along the clock slew, and the other points follow the row above, offset by the difference that the previous point of the row showed. Those points and the check points, which start from their grid neighbours interpolated to them, take a half width of 1 ps, the extrapolations 5 ps and the first point 100 ps. A pulse-width table is seeded like a grid's first row. An aged point starts from its fresh value plus the ageing shift that the same rules predict from the aged points searched before it, with a half width of at most 5 ps. An unverified bracket, no result in 20 probes or no capture at the relaxed offset stops the run with an error that names the cell, pin, edge, slews and corner.

Histories of floating nodes
^^^^^^^^^^^^^^^^^^^^^^^^^^^

Some nodes of a cell float before the measured edges: the middle node of a stack whose two devices are off, or a mux leg that its select turns off. Their charge depends on how the inputs reached their levels, and it moves the constraint. At the per-device SP corner, 0.02 ns clock and 0.54 ns DE slews, the edfxtp_1 DE-rising setup is 439.2 ps after the layout's own history, 454.8 ps when D and DE move while the clock is low (D after DE), and 462.6 ps with the nodes ``a_1500_413`` and ``a_1077_413`` started at 0 V (searches of 2026-12-21, with a script that is not committed). A table that assumes one history can be optimistic, so every constraint point takes the worst over the histories of its floating nodes. For dfxtp_1 the histories raised every D-falling setup by 1.7 to 3.1 ps and the D-rising setup by 0.3 to 1.2 ps, and moved no hold by more than 0.4 ps or pulse width at all, at the three corners (``make samples`` on 2026-12-21 with the code of commit b152211, against the samples of commit 9025770).

``rageflop/measure/history.py`` replays the input steps of each stored value in the switch-level model: for a flop the preset pulse with the load levels, the pins moved back while the clock is high, and the clock low, or the clock low throughout for the held-clock history of dfrtp_4; for a latch and the clock gate the open state with the measured levels. A net that then conducts to no rail and no input floats. Floating nets that a conducting device joins form one island, started as one: in the dfrtp_4 recovery and removal, ``a_639_47`` and ``a_805_47`` are joined by X0, whose gate is high, and started at opposite rails they ended between the rails once the switches opened (review H2). The search probes the layout's own history and every combination of rails of the islands, and the worst counts, as for stored values and side states. Up to three islands are laid out (eight history probes a stored value), and a state with more stops the run. A rail is a level that no input sequence reaches, because every floating net touches channels of one device type only, so the rail starts err on the safe side (review H1).

.. list-table::
   :header-rows: 1

   * - cell
     - arcs
     - floating islands of a stored value
   * - dfxtp_1
     - D setup and hold
     - 1
   * - dfrtp_4
     - D setup and hold; recovery and removal, in either history
     - 1; 2 (three nets)
   * - sdfxtp_1
     - D, SCD and SCE setup and hold
     - 2
   * - edfxtp_1
     - D and DE setup and hold
     - 3
   * - dlxtn_2
     - D setup and hold
     - 1
   * - dlclkp_2
     - GATE rising; GATE falling
     - 2; 1

A node is started at a rail by a voltage-controlled switch (ngspice ``sw``, 100 ohm on, 1e15 ohm off, smooth) from the node to VPWR or VGND. The bench holds both switches of every floating node of its session, each open unless a history probe closes it. A flop's switch closes 0.3 ns after its pins and the preset fall have settled and opens 0.12 ns later, and the earliest measured pin edge starts at least 0.05 ns after that. With 0.05 ns in place of 0.3 ns, the inner clock of dfxtp_1 (``a_27_47``) was still at 1.27 V while the switch closed after a 0.04 ns CLK fall, and the switch fought the master's pass device. A latch's switch is closed from the operating point to 0.03 ns, before its first edge at 0.1 ns. ``tests/measure/test_history.py`` runs the dfxtp_1 node ``a_592_47`` at four slew pairs and requires it within 1 mV of the rail while closed and within 10 mV 5 ps after opening. Off, a switch leaks at most 2 fA. The switch control ramps over 10 ps. Under the error control, ngspice stopped with "Timestep too small" while a switch closed in two sessions of the edfxtp_1 rising-DE hold at the per-device SP corner, first at 0.01 by 0.4125 ns and at 0.75 by 1.1875 ns of clock and DE slew (2026-12-21). Slower ramps were no cure. With 20, 50 and 100 ps one of the sessions stopped again each time, at other points, and a single search at 0.01 by 1.0 ns ran with 50 ps and stopped with 100 ps. The same searches with the 10 ps ramp ran at the fixed step of the short probes (the last row of the table in Time steps), and gave the values of the 50 ps runs to 0.001 ps (-219.126 ps at 0.01 by 0.4125 ns and -306.629 ps at 0.01 by 1.0 ns). A session that ngspice stops this way therefore runs once more with every probe at that fixed step, its points carry ``fixed_step`` in the table file, and a second stop, or any other error, stops the job (``tests/measure/test_retry.py``, with a stand-in for ngspice). Both SP sessions then ran, and the 24 points of the one that had also run with 50 ps came within 0.44 ps of those values. The cause of the stops was not found.

A setup or recovery history keeps the relaxed delay of the layout's own probe of the same stored value, because its relaxed pin edge comes long before the clock. At the edfxtp_1 point above, the relaxed clock-to-Q of all sixteen history probes came within 0.03 ps of the own probes' (probes of 2026-12-21, with a script that is not committed). A hold or removal pin moves after the clock, so each of its histories measures a relaxed delay of its own: for the edfxtp_1 D-rising hold at 0.02 by 0.54 ns the history with ``a_1514_47`` at 1.8 V gave 316.20 ps against the own probe's 341.02 ps (review H3). Pulse widths are not yet searched over histories (``signoff/pending``).

The histories multiply the probes of a point, so a search runs with one probe and checks the rest at its result. It starts with the probe that decided the previous point of the same data edge in its session, and at the first point of a session with the layout's own probes. Once its bracket has closed, every probe that has not passed at the passing end runs there. Where all pass, that end is the result. Where one fails, the search goes on upwards from that end with the worst failing probe alone (one that does not capture first, then the largest distance past its limit), and its next close is checked in the same way. Each such leg of the search has the 20 probes of a search, checks not counted. A probe can send the search on once at most, because its own boundary lies below the offset where its leg closed, so a point takes at most 20 probes for each of its probes and one more. The off-grid and aged-minus-fresh checks use the same search, so they run every combination at their points.

Pulse widths
~~~~~~~~~~~~

A pulse width is searched like the other constraints, by the criterion of a capture: after the pulse the output has the new value, with its delay from the edge that moves it at most 10% above its value after a wide pulse. That edge is the rise of a flop's clock (the first edge of a high pulse, the second of a low one), the asserting edge of a clear pin, the opening edge of a latch enable, and the rise of the clock gate's CLK after a low pulse. The table is written as the kit writes it: ``timing_type : min_pulse_width`` on the pin against itself, ``rise_constraint`` for the high pulse and ``fall_constraint`` for the low pulse, over the pin's own transition alone.

The clock gate's low CLK pulse opens its latch, and it must serve either level of GATE, so the search probes both at every width and keeps the worse. With GATE at 1 (M0 stored at 0) GCLK must rise at the pulse's second edge, a capture. With GATE at 0 (M0 stored at 1) GCLK falls with CLK at the first edge, and the latch must take the 0 during the pulse so that GCLK stays low after the second edge. A pulse that is too short leaves M0 high, and GCLK rises again or glitches, so that side is judged by the still criterion from the second edge's threshold crossing to the end of the window. A delay in seconds and an excursion in volts give no common measure of how far a probe lies past its limit, so a search that mixes the two closes its bracket by bisection alone, without secant steps. At 0.01 ns slew the GATE = 0 side sets the low pulse at 259.2 ps at the fresh corner and 272.5 ps at the per-device SP corner, where GATE = 1 alone gave 227.9 and 237.8 ps (``python3 -m rageflop.cli table dlclkp_2 CORNER width_CLK``, 2026-12-20).

Both edges of a pulse have the table's slew, and a pulse is always full swing, so the shortest pulse that the bench can make is the width at which the second ramp starts as the first one ends (one full ramp, the slew divided by 0.6 at the kit's 20% and 80% slew thresholds and 50% input thresholds). Where that pulse still passes, it is the table value, as in the kit's own tables, whose widths at 0.5 and 1.5 ns are exactly those ramps. The table therefore bends where the cell's own width meets the ramp. A pulse-width table is checked a third and two thirds of the way along each interval, and where either misses, both join the grid, so that the interval centres stay unseen for the off-grid check. An interval with the shortest full-swing pulse at one end alone holds a bend, and there interpolation must hold to 0.3 ps, elsewhere to the 3 ps of the other constraint grids, for up to eight rounds. Ageing widens the cell's own pulse and moves the bend, so an aged pulse-width table starts from the fresh grid and refines the intervals that hold its own bend in the same way. With the 3 ps bound everywhere and the fresh grid kept at the aged corner, the aged-minus-fresh check of dlclkp_2 missed by 3.1 ps at the bend (a first run on 2026-12-20), because the fresh table cut across the bend where the aged one did not. To resolve 0.3 ps, pulse widths are searched to 0.1 ps.

Grids
-----

The named grid is 5 by 5: input slews of 0.01, 0.04, 0.15, 0.5 and 1.5 ns by loads of 0.5, 2, 8, 30 and 120 fF, and for constraints the same slews on both axes. It is refined where linear interpolation between points misses.

* For delays and slews, the midpoint of every interval is simulated against every index value of the other axis, and the centre of every cell too. A point is added where interpolation misses by more than both 2% and 1 ps. A missed cell centre adds a point on the axis along which interpolation alone misses it.
* For constraints, the midpoints are simulated on the first and last lines of the other axis only, because the curvature along one axis barely changes across the other, and a point is added where interpolation misses by more than 3 ps. The cell centres are left to the off-grid check. A pulse-width table (one axis) is checked a third and two thirds of the way along each interval instead, and a point is added where interpolation misses by more than 0.3 ps (see Pulse widths).

Refinement runs for up to three rounds on a delay grid and seven on a two-axis constraint grid. A group that still misses after that is not written. The constraint grids got the extra rounds for two sharp bends of edfxtp_1. Its DE-rising setup at a 0.01 ns clock slew drops by 10 ps between DE slews of 0.335 and 0.355 ns and rises again after that (the same at half the time step), and its DE-rising hold at a 1.5 ns DE slew drops by 8.6 ps between clock slews of 0.975 and 0.9825 ns and stays flat on either side. Three rounds left these bends 3.4 ps and 6.1 ps off in the fresh build of 2026-12-20. An added index value halves the interval that holds a bend, so each further round cuts the miss there about in half. The bounds that signoff and the own checks apply are 5% or 2 ps for delays and slews and 5 ps for constraints, so the refinement keeps a margin for the search resolution (0.5 ps) and for the difference between our runs and theirs.

The cell catalogue holds the grids that refinement found at the fresh corner, and a fresh build starts from them. Its first session simulates the grid and the first check points together, so a grid that still holds costs one model load. The CI sample runs no check round (make's ``TABLE_CHECK=no``, which ``ci-sample``, ``ci-checks`` and ``samples`` set), so its two-axis constraint tables keep the catalogue's grid, and a grid that no longer holds fails the off-grid check or signoff instead of growing. Where the grid holds, the table is the same, because the grid points come first in the session. A build folder keeps its tables when ``TABLE_CHECK`` changes. Aged corners take the fresh corner's grid as it is, without a check round, except for the bends of a pulse-width table (see Pulse widths). Their tables are judged by the off-grid check (constraints) and by signoff, which also runs delays and slews between grid points.

A constraint group whose grid is searched in one session costs one model load, but its points run one after another. The four D and DE groups of edfxtp_1 are the longest jobs of the library, so the catalogue splits them into blocks (``block_rows`` in ``rageflop/cells.py``). Each data edge and each two consecutive clock-slew rows of the grid are a session of their own, searched in snake order and seeded from the block's own points by the rules above. The first point of a block takes the kind's first seed at the fresh corner and its fresh value at an aged corner. The first check points run after the whole grid, and the points of a later round after the round before, in blocks of at most eight points in index order, each seeded with its two measured neighbours interpolated or with its predicted value. The partition depends only on the grid, so a table is the same for any worker count. Make's ``TABLE_WORKERS`` sets how many sessions of one job run at a time, each on a core beside make's ``-j``. The DE hold grid of 13 by 12 points is 14 sessions at each corner, and its fresh check round adds the sessions of its check points. A block's first row is extrapolated along the data slew instead of following the row above, so a block costs more probes than the same rows in one session.

Liberty groups
--------------

``rageflop/liberty/assemble.py`` turns a cell's table groups into the writer's cell data, and ``liberty/cell.lib.j2`` writes it. Every delay arc becomes one timing group of its output with the catalogue's ``related_pin``, ``timing_type``, ``timing_sense`` and ``when``, and holds the tables of the output edges that it has. Every constraint group of the catalogue becomes one timing group of its pin, with a 2-D table of related and constrained pin transition, or a 1-D table of the pin's own transition for ``min_pulse_width``, and without ``when``, as the kit writes these groups. A cell is written only when every group of the catalogue exists, and a group that ``signoff/pending`` leaves out at the corner is left out of the file.

.. list-table::
   :header-rows: 1

   * - cell
     - groups written
   * - dfxtp_1, dfrtp_4, sdfxtp_1, edfxtp_1
     - ``ff ("IQ", "IQ_N")`` with ``clocked_on``, ``next_state`` and, for dfrtp_4, ``clear : "!RESET_B"``; a ``clear`` timing group from RESET_B with ``cell_fall`` and ``fall_transition`` alone; for sdfxtp_1 a ``test_cell`` whose ``ff`` takes D, with ``signal_type`` ``test_scan_in`` (SCD), ``test_scan_enable`` (SCE) and ``test_scan_out`` (Q)
   * - dlxtn_2
     - ``latch ("IQ", "IQ_N")`` with ``enable : "!GATE_N"`` and ``data_in : "D"``; a ``falling_edge`` group from GATE_N and a ``combinational`` one from D
   * - dlclkp_2
     - ``clock_gating_integrated_cell : "latch_posedge"``, ``clock_gate_clock_pin`` (CLK), ``clock_gate_enable_pin`` (GATE), ``clock_gate_out_pin`` (GCLK), GCLK's ``state_function``, the internal pin M0 and its ``statetable``
   * - the path set
     - no state group; xor2_1 and xnor2_1 have two timing groups for each related pin, one of each sense

Every input has ``clock``, ``capacitance``, ``rise_capacitance``, ``fall_capacitance`` and ``max_transition``, and its own ``internal_power`` where one of its edges leaves the outputs still. Every output has one ``internal_power`` per related pin of its arcs, which holds only ``fall_power`` for the clear arc. A test writes every cell of the catalogue from made-up groups laid out by the real benches, reads it back with liberty-parser and compares it with the catalogue, and reads it beside the kit's library in OpenSTA. The kit's library writes the setup and hold of sdfxtp_1 and edfxtp_1 without ``when``, and ours carry the catalogue's (``!SCE``, ``SCE``, ``DE``), so OpenSTA finds the two cells' arcs apart and warns for each pair. That test stands as a listed miss (``tests/liberty/test_cells.py``). Every other cell reads with no warning.

Checks
------

.. list-table::
   :header-rows: 1

   * - what
     - how
     - bound
   * - Liberty read by OpenSTA and Yosys, delays and slews against ngspice on and off the grid, fresh tables against the kit
     - ``signoff run signoff/rageflop_ci.toml``
     - the command's own; the kit median is at most 10% for extracted netlists
   * - every constraint table at three cell centres (three interval centres for a pulse width), fresh and aged
     - ``make check-offgrid``: a direct search to 0.02 ps on the corner's netlist with the shifts as numbers, against the interpolated table
     - 5 ps
   * - the aged-minus-fresh change of every constraint table at the same points
     - ``make check-aged``: the change between the two corners' direct searches of ``make check-offgrid``, against the change between the two written tables
     - 1 ps
   * - the worst register-to-register path of a design mapped by Yosys onto the written library, timed in OpenSTA
     - ``make check-paths``: the same path in ngspice, stage by stage, from the corner's netlists (see Timed paths)
     - 10% of the path
   * - the path's change from the fresh to the aged corner, STA against ngspice
     - ``make check-paths``
     - 25% of the change or 2 ps, whichever is larger
   * - the kit's tt library and ours read together
     - ``make check-mix``: every instance of the mapped design linked to our cells and timed from our tables
     - no warning but those of parts in ``signoff/pending``
   * - gate source on the bare device
     - ``tests/checks/test_gate_source.py``
     - 1 mV
   * - gate source of every pMOS of each aged netlist, against the corner's shift set
     - ``make check-gate-sources``: the bare-device sweep on each device cut out of the written netlist with its own source
     - 1 mV
   * - stress probability of every pMOS, the enumeration against the transient
     - ``make check-stress``: a 2,000-cycle transient of the fresh extracted cell (see Stress probability)
     - 0.05
   * - shift model
     - ``tests/ageing/test_shift.py``: hand calculations at the anchor and the mission profile, both n, and their ratio
     - 0.1 mV

The off-grid points are taken from the grid of the fresh table, which an aged corner keeps (a pulse-width table only adds points to it). They are the centres of its first cell, of its middle cell and of its last cell, so one point lies in the last interval of both axes. For dfxtp_1 setup they are 0.025 by 0.025 ns, 0.28125 by 0.625 ns and 1.25 by 1.375 ns of clock and data slew. A pulse-width table has one axis, and its points are the centres of its first, middle and last intervals. Constraint refinement simulates interval midpoints on grid lines only, and the thirds of each interval of a pulse-width table, so no such centre was ever simulated. The check still refuses a point that lies on a grid line of the written table or among the simulated points of the fresh corner's table file and of its own corner's. The aged tables keep the fresh grid, so both corners are checked at the same points, and ``make check-aged`` refuses results whose points differ.

``measure-offgrid`` reads the tables from the written Liberty file. With ``--tables`` it reads the table step's own file instead, for a cell whose Liberty is not written, and its results file names the source.

An arc whose model misses is left out of the corner's written library and stands in ``signoff/pending`` under the key ``plan:arc:CELL/PIN/TIMING_TYPE/CORNER``, with its measured error, until it passes. ``rageflop liberty`` reads these rows and writes the cell without that timing group at that corner. Make's library rule does not wait for the table of such a group, so a table that does not build leaves its corner's library buildable, while the group's off-grid check still builds the table and fails without it. ``measure-offgrid`` then measures the group against the table step's file, and ``check-offgrid`` and ``check-aged`` print each of its rows as ``pending (pass)`` or ``pending (miss)``, followed by the row's key, and do not fail on it. The group stays in the other corners' libraries. A row that names a cell, corner or constraint that the catalogue does not hold stops the step.

A table search keeps the passing end of a 0.5 ps bracket, so each table value is up to 0.5 ps high and the change between two tables is good to 0.5 ps. The direct searches of both checks therefore close to 0.02 ps, with at most 25 probes a leg. Every constraint search, for the tables and for the checks, loads Q with the smallest grid load (0.5 fF, ``constraint.CONSTRAINT_LOAD_PF`` in ``rageflop/measure/constraint.py``).

On the CI sample's build of 2026-12-20, ``make check-offgrid check-aged`` passed every row. The worst off-grid error was -1.55 ps (aged setup with D falling at 1.25 by 1.375 ns) and the worst aged-minus-fresh error -0.42 ps (setup with D falling at 0.28125 by 0.625 ns). The searches took 9 to 11 probes with the search schedule of that day, and 7 to 14 with the swapped hold tables of the planted fault. With the schedule of commit 5bbb543 the same checks took 4 to 7 probes a search.

With the per-device SP corner added (commit 3a3a9f6, 2026-12-20), ``make ci-checks`` printed 68 passes and no miss. At the SP corner the worst off-grid error was -1.48 ps (setup with D falling at 1.25 by 1.375 ns) and the worst aged-minus-fresh error -0.25 ps, and the shift register's path changed by +11.34 ps in OpenSTA against +11.31 ps in ngspice.

With the histories of floating nodes, and the CI sample at the fresh and per-device SP corners, ``make ci-checks`` on the build of ``make samples`` (code of commit b152211, 2026-12-21) printed 36 off-grid, 18 aged-minus-fresh, 12 gate-source, 12 stress, 2 mixing and 3 timed-path passes and no miss. The worst off-grid error was -1.63 ps (SP setup with D falling at 1.25 by 1.375 ns), the worst aged-minus-fresh error -0.18 ps (setup with D falling at 0.28125 by 0.625 ns), and the shift register's path changed by +11.35 ps in OpenSTA against +11.30 ps in ngspice.

edfxtp_1 was checked at the fresh and per-device SP corners on its rebuild of 2026-12-21 (``make check-offgrid`` with ``CELLS=edfxtp_1`` at the fresh corner, and the off-grid targets of the SP corner with their ``check-offgrid`` and ``check-aged`` judges). At the fresh corner 24 rows passed, the worst by -2.06 ps (DE-rising hold at 0.90625 by 0.625 ns). The DE setup, left out of the fresh library, passed five of its six rows and missed at the last cell's centre for DE rising (1.25 by 1.375 ns), where the table gives 287.25 ps and a direct search 281.44 ps, 5.81 ps apart (4.49 ps before the histories). The table is pessimistic there. Refinement checks no point inside a cell, and a plan to do so was reviewed and not built (Design review, Review of refinement inside the cells). At the SP corner the off-grid check passed all 24 rows of the D setup and hold, the DE hold and the CLK pulse width, the worst by -1.57 ps (D-falling setup at 1.25 by 1.375 ns), and the aged-minus-fresh check passed the same 24 rows, the worst by -0.59 ps (D-falling setup at 0.4125 by 0.625 ns). The DE setup passed its six off-grid rows (the worst by -2.28 ps at 1.25 by 1.375 ns), but missed the aged-minus-fresh bound by +3.53 ps at that point, where the fresh table is 5.81 ps off, and by +1.01 ps for DE falling at 0.5625 by 0.390625 ns, so it is left out of the SP library too. Between grid points of the SP DE-falling hold, at 0.4125 by 0.2 ns, the table gives -202.47 ps and a direct search -207.01 ps, 4.54 ps apart (``tests/measure/test_bends.py``).

Timed paths
~~~~~~~~~~~

A path check needs a design that Yosys maps wholly onto the written library, so each run checks every design in ``designs/`` whose cells it builds, at each of its corners. A run that builds the cells of no design fails the check.

.. list-table::
   :header-rows: 1

   * - design
     - cells
     - what it times
   * - ``counter8``
     - dfrtp_4, dlclkp_2 and the path set
     - an 8-bit counter whose clock passes one clock gate, a path of nine stages
   * - ``shift4``
     - dfxtp_1
     - a 4-bit shift register, one clock-to-Q arc into the next D pin

The counter has an asynchronous reset and an enable, which gates its clock through one ``sky130_fd_sc_hd__dlclkp_2`` instantiated in the RTL (``designs/counter8/counter8.v``).

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``clk``
     - input
     - clock, 5 ns period, 0.1 ns from 20% to 80%
   * - ``reset_b``
     - input
     - asynchronous reset, active low
   * - ``enable``
     - input
     - GATE of the clock gate
   * - ``count[7:0]``
     - output
     - the count, 5 fF on each bit

``designs/counter8/synth.tcl`` reads the corner's library, maps the registers onto dfrtp_4 with ``dfflibmap`` and the logic onto the path set with ``abc``, and keeps the clock gate as it is placed. On both corners of the plan's CI sample it gives 8 dfrtp_4, 6 inv_1, 3 nand2_1, 11 nor2_1, 2 xor2_1 and 1 xnor2_1 besides the clock gate, and the same netlist at both corners, so the aged-minus-fresh change compares one path.

``sta/path.tcl`` times the mapped counter with the design's SDC and reports the worst path into each flop's D pin, with the clock network pin by pin. The SDC propagates the clock from the port's 0.1 ns input transition, which is the bench's ramp, because an ideal clock reaches the flops with zero delay and leaves out the clock gate. On the fresh library of the plan's CI sample, ``sta/path.tcl`` with the SDC's ``set_propagated_clock`` left out put the worst arrival at 1.371652 ns against 1.583137 ns propagated (2026-12-20). ngspice gave 1.641010 ns, so the ideal clock would have been 16.4% early, past the bound. ``rageflop/paths/sta.py`` reads every path of the report and takes the latest arrival. A line that it cannot read, a missing section or an arrival unlike the last pin's time fails the check.

``rageflop/paths/bench.py`` builds the reported path in ngspice from the corner's netlists (``build/netlists/CORNER/*.sp``, the ones that signoff simulates). Every stage is the reported cell, entered at the reported pin and driven by the stage before it, from a ramp on the clock port to the capturing flop's D pin:

* the clock gate holds GATE at 1;
* the launching flop holds RESET_B at 1, and its D changes in the clock's low phase, so that Q makes the reported edge at the launching clock edge;
* a gate of the path set holds its other input at the level that lets the reported input edge make the reported output edge (a nand2 at 1, a nor2 at 0, an xor2 or xnor2 at the level of the reported sense), which is the side state that its delay table was measured in;
* every other input on a path net is a copy of its cell, with its other inputs held so that the pin reaches its output (a flop on the clock net holds D at 0, and one on a data net holds its clock at 0), and an output port carries its ``set_load``.

A stage switches when its output is within 10% of the swing of its old level at the launching edge, reaches its new level one clock period later and crosses its threshold in between. A stage that does not switch fails the check. The arrival of each stage is its output's crossing less the clock port's, both at the library's thresholds, and the last one is compared with OpenSTA's arrival at the D pin.

A second deck of the short path from ``clk`` through the clock gate, ``_46_`` and its inverter to ``_46_/D``, written apart from the bench with its own stimulus and a trigger-target measurement (``tests/cases/paths/counter8_short_path.sp``), must give the bench's arrival within 1 ps. On the fresh netlists of the test fixtures, both gave 0.80657 ns (``tests/paths/test_bench.py``, run on 2026-12-20).

The counter's figures below come from ``make check-paths check-mix`` with the plan's CI sample as the run's cells (``CELLS="dfrtp_4 dlclkp_2 inv_1 buf_1 nand2_1 nor2_1 xor2_1 xnor2_1" CORNERS="tt_025C_1v80 tt_025C_1v80_sp"``), on the libraries of ``make -j3 ci-sample`` at commit 06ac621, run at commit 0b29b3e on 2026-12-20. The path decks came from the cache, keyed by their content, because an earlier run of the same day had simulated them, in 58.1 s (fresh) and 56.7 s (per-device SP) under ``make -j2`` on two cores. Both corners time the same path, from ``_46_`` (bit 0) through three nand2_1 and three nor2_1 of the carry chain and the xor2_1 of bit 7 into ``_40_/D``.

.. list-table::
   :header-rows: 1

   * - corner
     - OpenSTA
     - ngspice
     - error
   * - ``tt_025C_1v80``
     - 1.583137 ns
     - 1.641010 ns
     - -3.53%
   * - ``tt_025C_1v80_sp``
     - 1.639925 ns
     - 1.699560 ns
     - -3.51%
   * - change
     - +56.79 ps
     - +58.55 ps
     - -1.76 ps, against a bound of 14.64 ps

OpenSTA is early on every nor2_1 rise of the chain, by 14 to 19 ps a stage at the fresh corner (160.9 against 174.8 ps on ``_23_``), and late on the clock gate by 12 ps (209.1 against 197.1 ps). ``make check-mix`` passed at both corners with all 32 instances linked to our library and no warning.

The shift register is the path check of CI while the CI sample is dfxtp_1 (``plan:ci:sample`` in ``signoff/pending``). The same bench passed it at the three corners of that sample with ``make check-paths check-mix`` (``CELLS=dfxtp_1``, on the libraries that the integration tree built on 2026-12-20, run at commit a42bd06). Each path is one falling clock-to-Q arc of ``_2_`` into ``_1_/D``, loaded by the other three clock pins and the D pin, and each deck took 19 s.

.. list-table::
   :header-rows: 1

   * - corner
     - OpenSTA
     - ngspice
     - error
   * - ``tt_025C_1v80``
     - 0.326959 ns
     - 0.326100 ns
     - +0.26%
   * - ``tt_025C_1v80_dc``
     - 0.345913 ns
     - 0.345000 ns
     - +0.26%
   * - ``tt_025C_1v80_sp``
     - 0.338301 ns
     - 0.337400 ns
     - +0.27%

The change from the fresh corner was +18.95 ps in OpenSTA against +18.90 ps in ngspice at the uniform DC corner (bound 4.72 ps), and +11.34 ps against +11.30 ps at the per-device SP corner (bound 2.82 ps).

Results
-------

The tables below are written by ``make samples`` from the CI sample's build, and the file names the commit and date of its run. signoff passed the fresh corner with a kit median of 4.9% over 168 entries, against the 10% allowed for extracted netlists (the CI run of commit addadda on 2026-12-19, described in ``doc/benchmark.rst``). On the build of commit 3a3a9f6 (2026-12-20), ``signoff run signoff/rageflop_ci.toml --only liberty,reference,arcs`` passed all 58 arcs items, 19 of them at the per-device SP corner, whose delays and slews came within 0.6% of ngspice on and between grid points.

.. include:: results/dfxtp_1_ageing.rst

Uniform DC ageing slows every CK-to-Q delay and slew of dfxtp_1. The rising output moves most, because its last stage pulls Q up through an aged pMOS: +6.5% at the median and +110.7 ps at 120 fF. No delay point gets faster.

The constraints are where ageing helps. The hold time for D falling drops at every point of the grid, by 79.8 ps at the far corner (1.5 ns clock and data slews, from -363.2 ps fresh to -443.0 ps aged), and the D-rising hold drops by up to 9.8 ps (1.5 ns clock slew, 0.15 ns data slew). A falling D reaches the master latch through the input inverter's pMOS, which pulls ``a_381_47`` up. Ageing slows that pull-up, so a late D edge needs longer to corrupt the captured value, and the flop tolerates an earlier change after the clock. The same slow path is why the D-falling setup time grows the most (+94.0 ps at that corner). A hold table that relaxes with ageing is still the aged cell's own table, and using it is safe only at this corner. A design that must work fresh and aged needs the fresh hold time, which is the larger one.

The per-device SP corner moves every table in the same direction as the uniform DC corner, but by less. At the median, its delay and slew changes are 51% to 60% of the DC ones, and its D-falling setup and hold changes 58% and 57%. Most devices carry 43.3 mV against 69.3 mV, which is 62%, and the changes grow a little faster than linearly with the shift. ``cell_rise`` keeps the smallest share, 51% at the median and 39% at 1.5 ns and 0.5 fF (+6.6 ps against +16.8 ps). A rising Q follows ``a_891_413``, which the slave transmission gate pulls up through its pMOS, and that device is stressed only a quarter of the time (32.6 mV, 47% of the DC shift). At 120 fF the output pMOS takes over, and the share rises to 58% (+64.2 ps against +110.7 ps). A falling Q is pulled down by an nMOS after ``a_1059_315`` rises through a pMOS at SP = 0.5, so ``cell_fall`` keeps 60%. The constraints move with the data path: at 1.5 ns clock and data slews the D-falling setup grows by 56.9 ps against 94.0 ps, and the D-falling hold drops by 47.6 ps against 79.8 ps. These reasons follow from the netlist and the shift table alone. The superposition study, which is not built yet, will split each change by device. For dfxtp_1 under its default profile, the uniform DC corner therefore gives 1.7 to 2 times the per-device change at the median of every delay and slew table and of the D-falling constraints.

The path set at the fresh corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The path set's groups were built at the fresh corner on 2026-12-20 and merged into one library with ``python3 -m rageflop.cli merge``. A configuration of its own, with the fresh corner of ``signoff/rageflop.toml``, that library and the six cells, was judged with ``signoff run CONFIG --only liberty,reference,arcs``. All 22 liberty items, the reference item and all 154 arcs items passed. The kit median over the corner was 6.4% of 9,316 entries. The medians of each cell below are taken from the command's ``models/reference.tt_025C_1v80.csv``.

.. list-table::
   :header-rows: 1

   * - cell
     - entries
     - kit median
   * - inv_1
     - 1,152
     - 9.6%
   * - buf_1
     - 252
     - 10.6%
   * - nand2_1
     - 1,680
     - 8.7%
   * - nor2_1
     - 1,800
     - 10.0%
   * - xor2_1
     - 2,496
     - 9.1%
   * - xnor2_1
     - 1,936
     - 1.8%

The bound of 10% applies to the median over the corner, which signoff judges. buf_1 lies past it on its own and nor2_1 at it. Most of the error is in the rising outputs, which pull up through an hvt pMOS: the cell_rise of inv_1 lies 25.7% above the kit's table at the median, its cell_fall 3.6% below, while signoff's own ngspice runs on the same netlists agree with our tables within 2.2% at every one of its 112 delay and slew items. The refined grids weight the median towards small loads, where inv_1's cell_rise is 36% above the kit at 0.5 fF and 25% at 19 fF. dfrtp_4 and dlclkp_2 were built at the fresh corner too (delay and leakage), but their Liberty waits for their constraint groups, so signoff has not judged them.

The whole library
~~~~~~~~~~~~~~~~~

The whole library holds the six sequential cells of the specification and the path set at the fresh, uniform DC and per-device SP corners. Its tables were built by ``make libs`` on 2026-12-20 with the code of commit ``c1a56f4``, with the decks of dfxtp_1, dfrtp_4, dlclkp_2 and the path set and part of the new cells' decks served from the cache of earlier runs of the same day. The libraries were written again at commit ``6485892``, which leaves out the groups that ``signoff/pending`` names, and ``make signoff`` judged them at commit ``d21da9a``. It ended in SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - check
     - items
     - time
   * - rebuilt
     - 3 of 3 (the SP samples of sdfxtp_1, edfxtp_1 and dlxtn_2)
     - 2 s
   * - liberty
     - 120 of 120
     - 4 s
   * - reference
     - 1 of 1, kit median 5.90% over 11,032 delay and slew entries at the fresh corner (constraints 13.0%, not judged)
     - 8 s
   * - logic
     - 36 of 36
     - 40 s
   * - arcs
     - 951 of 951
     - 72 s
   * - faults
     - 1 of 1 (``sp_complemented``)
     - 20 s

signoff noted the arcs that the library leaves out: SCE setup and hold of sdfxtp_1 at the DC corner and its SCE setup at the SP corner, and DE setup and hold of edfxtp_1 at the DC corner. Each misses the aged-minus-fresh bound of 1 ps and stands in ``signoff/pending`` with its error (see Checks). The aged corners set ``unlike_kit``, so their medians are not compared with the kit. signoff notes that it did not compare leakage in the states of dfxtp_1, edfxtp_1 and dlxtn_2 that its DC operating point loses.

``make checks`` on the same build (3 min 47 s on eight cores, most decks from the cache) passed all 991 of its judged items. The five left-out groups were printed as pending, with their rows. The worst off-grid error was -4.49 ps against the 5 ps bound (the fresh DE-rising setup of edfxtp_1 at 1.25 ns clock and 1.375 ns DE slews), and the worst aged-minus-fresh error of a written group was -0.81 ps against 1 ps (the DC D-falling setup of edfxtp_1 at 0.4125 by 0.625 ns). The counter's worst path was 3.53%, 3.47% and 3.51% faster in OpenSTA than in ngspice at the fresh, DC and SP corners, and its change to the DC corner was +113.81 ps against +116.86 ps. OpenSTA read every corner's library beside the kit's with no warning except those of the left-out groups. Every device's gate source passed within 0.0008 mV, and every pMOS of the twelve cells passed the stress check at the coarse step, the largest difference being 0.036 (edfxtp_1).

The scan, enable and latch cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

sdfxtp_1, edfxtp_1 and dlxtn_2 are built at the three corners with the rest of the library. Their fresh kit medians come from the command's ``models/reference.tt_025C_1v80.csv`` of the run above:

.. list-table::
   :header-rows: 1

   * - cell
     - delay and slew entries
     - kit median
   * - sdfxtp_1
     - 168
     - 4.5%
   * - edfxtp_1
     - 224
     - 6.9%
   * - dlxtn_2
     - 448
     - 6.7%

The kit's own library writes the setup and hold groups of these cells without ``when``, and OpenSTA warns (Warning 1111) for every group whose condition differs between two libraries' cells of one name. Our groups are therefore written without ``when`` too, and the catalogue's condition is the state in which each constraint is measured. Without the condition, STA checks D and SCD in both modes, which is pessimistic. The specification's when conditions stand in ``signoff/pending`` as ``plan:liberty:when_conditions``.

sdfxtp_1
   The clock arc (``rising_edge``, ``non_unate``) has no ``when`` and keeps, point by point, the slowest of four side states: SCE at 0 with D toggled and SCD at 0 or 1, and SCE at 1 with SCD toggled and D at 0 or 1. D has setup and hold measured with SCE at 0, and SCD with SCE at 1. Each is searched by the flop criterion (a capture with the clock-to-Q delay at most 10% above relaxed) for both edges. SCD is probed with D at 0 and at 1 and the worse counts, because D moved the SCD hold by up to 17.6 ps at 0.04 ns slews. SCD moved the D setup and hold by at most 0.253 ps at 0.04 ns and 1.5 ns slews (searches to 0.02 ps on 2026-12-20), which is within the 0.5 ps search resolution, so D is probed with SCD at 0 alone. SCE has setup and hold for both edges. D and SCD are held unequal, once each way, so that the selected input decides Q and either value is stored, and the worse of the two counts. The ``ff`` group has next_state ``(D&!SCE) | (SCD&SCE)``, and the ``test_cell`` holds an ``ff`` on D with SCD as ``test_scan_in``, SCE as ``test_scan_enable`` and Q as ``test_scan_out``, as the kit writes its scan flops.

edfxtp_1
   The clock arc holds DE at 1 with D toggled, because DE at 0 leaves Q still. D has setup and hold measured with DE at 1, searched by the flop criterion. DE has setup and hold for both edges, with D unequal to Q and both stored values probed. A DE-rising setup and a DE-falling hold must capture D, so they use the flop criterion. A DE-falling setup and a DE-rising hold must leave Q at its value, and Q then has no edge to time, so they pass when Q moves by less than 10% of the swing, judged by its peak excursion from the clock edge to the end of the window. The DE-rising setup and hold bend sharply, which is why a constraint grid may now take seven rounds (see Grids). A stored value of the D and DE arcs has three floating islands before the measured edges, so a check of a DE point runs up to seventeen probes, and the four D and DE groups are searched in blocks (see Grids). The fresh and per-device SP tables were rebuilt with the histories on 2026-12-21 (Benchmarks, edfxtp_1 with the histories), and the committed SP sample is written from them. At 0.02 ns clock and 0.54 ns DE slews the SP table's DE-rising setup is 461.9 ps, against 439.3 ps in the sample written before the histories and 454.8 ps for a direct search after the ordinary history of ``tests/measure/test_history.py``, so it now lies on the safe side there. The DE setup misses the off-grid bound in its last cell at the fresh corner and the aged-minus-fresh bound at the SP corner (see Checks), so it is left out of both libraries and of the SP sample and stands in ``signoff/pending``. Two sessions of the SP DE hold ran at the fixed step (see Histories of floating nodes). The DC tables of edfxtp_1 were not rebuilt. The ``ff`` group has next_state ``(D&DE) | (IQ&!DE)``.

dlxtn_2
   Q has a ``combinational``, ``positive_unate`` arc from D, measured with GATE_N low, and a ``falling_edge`` arc from GATE_N with D toggled, each with delay and slew tables. D has setup and hold against GATE_N rising, where the latch closes. A setup passes when Q takes the new D with its D-to-Q delay at most 10% above relaxed, timed from the D edge. A hold passes when Q keeps the old value, with a peak excursion under 10% of the swing from D's earliest edge to the end of the window. GATE_N has a ``min_pulse_width`` for its low pulse, which opens the latch, searched by capture with both stored values. The ``latch`` group has ``enable : "!GATE_N"`` and ``data_in : "D"``.

Parts not built yet
-------------------

Seven constraint groups of sdfxtp_1 and edfxtp_1 are left out of a corner's library and stand in ``signoff/pending``. Six miss the aged-minus-fresh bound, and the fresh DE setup of edfxtp_1 misses the off-grid bound, because refinement checks no point inside a cell and aged corners keep the fresh grid. A plan to refine inside the cells at every corner was reviewed and not built (Design review, Review of refinement inside the cells). The when conditions of the scan and enable arcs are not written (The scan, enable and latch cells). The CI sample is dfxtp_1 at the fresh and per-device SP corners, because the plan's sample (dfrtp_4, dlclkp_2 and the path set at the same corners) took 200 core-minutes against the 50 that the plan allows it (Benchmarks, The plan's CI sample), before the histories of floating nodes. The uniform DC corner of dfxtp_1 left the CI sample with the histories, which made the D setup and hold jobs 1.6 to 1.7 times dearer, and ``make samples`` still builds it for the committed sample. Until it fits, CI times the shift register, and the counter, the complemented-SP fault and every cell but dfxtp_1 are judged with the whole library (``make checks`` and ``make signoff``), outside CI.

Every CI step is budgeted, fault copies included. Fault copies reuse the run's cache and rebuild only what their check reads, and the stress transient runs at a coarser time step whose result is checked against the fine one.
