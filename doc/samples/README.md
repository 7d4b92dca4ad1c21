# Liberty samples

The whole libraries of the CI sample (sky130_fd_sc_hd__dfxtp_1) at each corner, copied from `build/lib/` by `make samples`, which also writes `doc/results/dfxtp_1_ageing.rst`. The fresh and uniform DC files were built at commit 4a8e94e on 2026-12-20, and differ from those of the first slice (commit cc1fa0b) only in the library name. `make samples` at commit ca34161 on 2026-12-20 added the per-device SP file and left the other two unchanged. signoff's rebuilt check compares each file with the one that CI has just built.

| file | corner |
|---|---|
| `tt_025C_1v80.lib` | fresh |
| `tt_025C_1v80_dc.lib` | uniform DC ageing, every pMOS at SP = 1 for 10 years at 125 C and 1.8 V |
| `tt_025C_1v80_sp.lib` | per-device ageing, every pMOS at its own stress probability for 10 years at 125 C and 1.8 V |
