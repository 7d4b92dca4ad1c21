# rageflop

rageflop writes NBTI-aged Liberty for sky130_fd_sc_hd sequential cells and shows where the ageing methods disagree. Each cell is taken from the kit's layout, extracted with capacitance by `signoff extract`, and every pMOS gate is fed through a series voltage source that carries the device's threshold shift. ngspice then measures the cell on a grid of input slews and loads, fresh and aged, and the tables are written as one Liberty file per cell and corner, merged per corner by make.

The shift of each device follows a power law in time, scaled for gate voltage and temperature and calibrated to a 50 mV anchor from a 32 nm process. Every aged table is therefore a scenario, not a prediction for sky130. The method and its figures are in `doc/method.rst`, and the review of the plan in `doc/design_review.rst`.

## Set-up

On a fresh machine two commands do all set-up and work:

    make                 # install requirements.txt, extract, characterise and write build/lib/CORNER.lib
    .ci/run              # install what the tests use, then run the test command (make test)

The default `make` builds the whole library at three corners, `tt_025C_1v80`, `tt_025C_1v80_dc` and `tt_025C_1v80_sp`, and writes `build/lib/CORNER.lib` for each. The whole library is dfxtp_1, dfrtp_4, sdfxtp_1, edfxtp_1, dlxtn_2, dlclkp_2 and the path set (inv_1, buf_1, nand2_1, nor2_1, xor2_1 and xnor2_1). An arc whose model misses is left out of its corner's library while it stands in `signoff/pending` (rows `plan:arc:CELL/PIN/TIMING_TYPE/CORNER`). Before the first rule that runs our Python, it installs `requirements.txt` with `python3 -m pip` (set `PYTHON` for another interpreter). The fresh corner's tables come first, because they seed the aged searches. dfxtp_1 alone at the fresh and per-device SP corners, the CI sample, took about 31 minutes on two cores (`make -j2`, with every deck simulated and no cache) in the CI run of commit ef8a73c on 2026-12-21, the first with the histories of floating nodes in every constraint search, and `make samples` adds the uniform DC corner for the committed samples. dfrtp_4, dlclkp_2 and the path set at the fresh and per-device SP corners took 200 core-minutes (74 minutes of `make -j3` on shared cores, 2026-12-20), and dfrtp_4 is most of it (see `doc/benchmark.rst`). The scan and enable flops cost about 90 job-minutes a corner each before the histories of floating nodes (2026-12-20). With them, edfxtp_1's four fresh constraint jobs took 30,956 s of user CPU (2026-12-21, see `doc/benchmark.rst`, edfxtp_1 with the histories). `make TABLE_WORKERS=2` runs two ngspice sessions of each constraint job at once, each on a core of its own beside make's `-j`. A constraint job is one session, or one a data edge when `TABLE_WORKERS` is above 1, and edfxtp_1's D and DE groups are a session for each data edge and two clock-slew rows (see the method, Grids). The CI sample's fresh constraint tables keep the catalogue's grids without a check round (`TABLE_CHECK=no`, see the method, Grids). `make signoff` builds the whole library and runs `signoff run signoff/rageflop.toml`, and `make checks` runs the own checks on it. `make convergence` runs every bench kind at the corners and centre of its grid against a quarter of the time step and tenfold tighter tolerances (see the method, Time steps). `make cell-samples` copies the per-device SP files of sdfxtp_1, edfxtp_1 and dlxtn_2 into `doc/samples/`.

The steps of a cell run in this order: extraction, the template and corner netlists, one table job per group and corner (the fresh corner first, because its tables seed the aged searches), one Liberty file per cell and corner, and the merge of a corner's cells. `python3 -m rageflop.cli --help` lists the cells, corners and table groups. One cell at one corner is built by naming its Liberty file:

    make -j2 build/lib/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib

Each table job prints a line per finished point, with its cell, corner and group in front (`dfxtp_1 tt_025C_1v80 delay: delay_0: 12 of 143 points done, 25 s`), and one line when a deck's results come from the cache in `build/cache/`. The cache is keyed by the content of what a deck reads, so a moved or copied checkout keeps it. A deleted build file is remade by the next `make`, with everything that depends on it. A cache entry that can't be read stops the job with its file name, and deleting that file lets the deck run again. An error of the command line is printed as one line, and `--debug` keeps its traceback.

`make test` is the test command. It characterises the CI sample afresh, runs pytest, runs the project's own checks on it (`make ci-checks`: off-grid, aged minus fresh, timed paths, mixing, gate sources and stress) and then `signoff run signoff/rageflop_ci.toml` whole. It fails on SIGNOFF FAIL or ERROR, when an own check misses, and when an accuracy check stands in `signoff/pending`. `.ci/run` calls it as `make -j$(nproc) test`, so the characterisation jobs share the cores.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off, installed on the machine; `signoff extract` also writes the extracted cell netlists. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending` |
| ngspice 45 | every measured number |
| Yosys, OpenSTA | mapping the designs of the path checks (`designs/counter8`, an 8-bit counter with a clock gate, and `designs/shift4`, a 4-bit shift register) onto each written library that holds their cells, and timing their worst register-to-register path (`sta/path.tcl`) |
| Python 3.11 | numpy, scipy, pandas, matplotlib, liberty-parser, jinja2 and pytest, pinned in `requirements.txt`; every one is served by PyPI here |
| the sky130A kit in `$PDK_ROOT` | `libs.tech/combined/sky130.lib.spice`, the cell layouts and the shipped tt Liberty, whose header gives the thresholds, units and slew derate |

## Layout

| folder | holds |
|---|---|
| `rageflop/` | the Python package: `kit.py` (the kit's paths), `cells.py` (the cell catalogue) and `files.py` (whole-file writes) at the bottom, one subpackage per step above them, and `report.py` (result tables) and `cli.py` (the command line that make calls) on top |
| `rageflop/spice/` | `netlist.py` (cell subcircuits with a gate source on every pMOS), `switch.py` (the switch-level model), `decks.py` (deck rendering), `ngspice.py` (runs and the cache) |
| `rageflop/ageing/` | `shift.py` (the NBTI shift model), `corners.py` (the corners and their shift sets) |
| `rageflop/measure/` | `bench.py` (a job's files, its netlists and the deck context), the benches `delay.py` (its bench plans and event layouts in `delay_layout.py`), `constraint.py` (its probe layout in `constraint_layout.py`, the stored state of each probe in `logic.py`, the search seeds in `seeds.py`) and `leakage.py`, `stimulus.py` (input ramps at the header's thresholds), `refine.py`, `tables.py` |
| `rageflop/liberty/` | `header.py`, `builder.py` and `writer.py` (one file per cell and corner), `assemble.py` (the cell data from the tables), `area.py`, `merge.py`, `reader.py` (tables read back for the checks) |
| `rageflop/checks/` | `offgrid.py`, `aged.py` (aged minus fresh), `pending.py`, `mixing.py` (the kit's library and ours in OpenSTA), `gate_source.py` (the bare-device threshold sweep), `convergence.py` |
| `rageflop/paths/` | `design.py`, `tools.py`, `mapping.py` (Yosys), `sta.py` (OpenSTA and its report), `bench.py` (the ngspice path bench), `compare.py`, run as `python3 -m rageflop.paths` |
| `decks/` | jinja2 SPICE deck templates, one per bench kind |
| `designs/`, `sta/` | the designs of the path checks, each with its RTL, Yosys script, SDC and a `rules.mk` that names its cells, their make rules in `designs/paths.mk`, and the OpenSTA Tcl |
| `liberty/` | jinja2 Liberty templates |
| `signoff/` | `rageflop.toml` (the whole library), `rageflop_ci.toml` (the CI sample) and `pending`, the list of open items |
| `tests/` | pytest files, `cases/` for inputs we write, `fixtures/` for files taken from elsewhere, `faults/` for planted-fault patches |
| `doc/` | the method, the review table, benchmarks and Liberty samples |

A module imports only from its own step and the steps below it, in the order kit, cells and files, then spice, ageing, measure, liberty, checks and paths, report and cli. `tests/test_imports.py` holds that order. The tests follow the package's folders, and those that run a deck in ngspice carry the `ngspice` marker, so `python3 -m pytest -m "not ngspice" tests` runs the others alone.

`build/` holds everything made: extracted and aged netlists, run folders, the deck cache, tables and libraries. It is never committed.

## Corners

| corner | shift set |
|---|---|
| `tt_025C_1v80` | fresh, every gate source at 0 V |
| `tt_025C_1v80_dc` | uniform DC stress: every pMOS at SP = 1 for 10 years at 125 C and 1.8 V (69.3 mV with n = 1/4) |
| `tt_025C_1v80_sp` | per-device stress: every pMOS at its own stress probability under the cell's activity profile, for the same 10 years (dfxtp_1: 43.3 mV at SP = 0.5 and 32.6 mV at SP = 0.25) |

Every corner is the kit's tt process at 1.8 V and 25 C. The aged corners set `unlike_kit` in the signoff configuration, because they are slower than the shipped tt tables by design. The cells, corners and faults of the specification that are not built yet stand in `signoff/pending`, which CI prints.

## Timing a design with the kit's library and ours

Every written library has a name of its own, `rageflop_sky130_fd_sc_hd__` followed by the corner and, where the corner name does not give it, the method (`rageflop_sky130_fd_sc_hd__tt_025C_1v80_fresh`, `rageflop_sky130_fd_sc_hd__tt_025C_1v80_dc`). OpenSTA can therefore hold it beside the kit's `sky130_fd_sc_hd__tt_025C_1v80`, for example to time the logic with the kit's cells and the flops with ours. The cells keep the kit's names, and OpenSTA treats a cell name that two libraries hold in a way that is easy to get wrong. It links an instance to the cell of the first library read that holds the name, but times it with the tables of the last one read. `report_dcalc` then names the linked cell's library above the other library's tables. So the kit's library is read first, ours after it, and the instances are moved onto our cells:

```tcl
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty build/lib/tt_025C_1v80_dc.lib
read_verilog mapped.v
link_design top
foreach instance [get_cells -hierarchical *] {
  set name [get_name [get_lib_cells -of_objects $instance]]
  set own [get_lib_cells -quiet rageflop_sky130_fd_sc_hd__tt_025C_1v80_dc/$name]
  if {$own ne ""} { replace_cell $instance $own }
}
```

On the shift register of the path check with `doc/samples/tt_025C_1v80_dc.lib` renamed (OpenSTA 3.1.0, 2026-12-20), the first flop's clock-to-Q fall delay is 0.305482 ns with the kit's tables and 0.345913 ns with ours. Read in the order above, OpenSTA gave 0.345913 ns but named the kit's cell until `replace_cell` moved the flop. Read with ours first, it named our cell and gave the kit's 0.305482 ns. A constraint group that `signoff/pending` leaves out of a corner's library is then not checked at all: after `replace_cell` the instance has no such check, and STA reports no path for it.

`make check-mix` runs `sta/mix.tcl` this way on every design whose cells the run builds (the shift register in CI), at each of the run's corners. `rageflop/checks/mixing.py` fails the check when an instance is linked to any library but ours, when an instance's arcs differ in any digit from a run of ours alone, when ours and the kit's library give equal values (so the proof decides nothing), and on every warning except those that `PENDING_WARNINGS` maps to a row that stands in `signoff/pending`. The one warning that it maps is OpenSTA's for a pulse-width group that the kit's cell has and ours lacks (key `plan:arc:CELL/PIN/min_pulse_width`); since every flop and the clock gate have their pulse widths, no row stands under it. The timing proof needs a design mapped wholly onto our library, because ours alone must be able to time it. On the counter, with dfrtp_4, dlclkp_2 and the path set at the fresh and per-device SP corners, all 32 instances were linked to ours and timed from our tables, with no warning at either corner (2026-12-20, see the method document, Timed paths).
