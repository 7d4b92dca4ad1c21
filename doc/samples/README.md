# Liberty samples

The whole libraries of the CI sample (sky130_fd_sc_hd__dfxtp_1) at each corner, copied from `build/lib/` by `make samples`, which also writes `doc/results/dfxtp_1_ageing.rst`. The committed files were copied on 2026-12-21 by `make samples` with the histories of floating nodes in every constraint search (commit ef8a73c, with the code of commit b152211; see the method, Histories of floating nodes), and `doc/results/dfxtp_1_ageing.rst` was written from the same build. signoff's rebuilt check compares each file with the one that CI has just built.

| file | corner |
|---|---|
| `tt_025C_1v80.lib` | fresh |
| `tt_025C_1v80_dc.lib` | uniform DC ageing, every pMOS at SP = 1 for 10 years at 125 C and 1.8 V |
| `tt_025C_1v80_sp.lib` | per-device ageing, every pMOS at its own stress probability for 10 years at 125 C and 1.8 V |

`tt_025C_1v80_sp/` holds the per-cell files of sdfxtp_1, edfxtp_1 and dlxtn_2 at the per-device SP corner, copied from `build/lib/tt_025C_1v80_sp/` by `make cell-samples` after `make libs` has built the whole library. The sdfxtp_1 and dlxtn_2 files were copied on 2026-12-20 from the build described in the method (Results, The whole library), written at commit 6485892 with the fixed time step of the benches of that day. The edfxtp_1 file is from the 2026-12-21 build of that cell alone with the histories of floating nodes (commit af51735; see the method, The scan, enable and latch cells). The whole library has not been built with the error control or the histories yet, so these three files stand in `signoff/pending` until `make cell-samples` copies them from such a build. Each is a library of one cell with the corner's header. sdfxtp_1 holds no SCE setup group here, and edfxtp_1 no DE setup group, because these groups are left out of the SP corner while they miss (see `signoff/pending`). `signoff run signoff/rageflop.toml` compares them with the files that its build has just written.

| file | cell |
|---|---|
| `tt_025C_1v80_sp/sky130_fd_sc_hd__sdfxtp_1.lib` | scan flop: D setup and hold measured with SCE low, SCD measured with SCE high, SCE both edges, `test_cell` |
| `tt_025C_1v80_sp/sky130_fd_sc_hd__edfxtp_1.lib` | enable flop: D setup and hold measured with DE high, DE hold for both edges |
| `tt_025C_1v80_sp/sky130_fd_sc_hd__dlxtn_2.lib` | latch with an active-low gate: D-to-Q, GATE_N-to-Q, D setup and hold, GATE_N low pulse width |
