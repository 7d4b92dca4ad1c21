# Mixing check cases

| file | what it is |
|---|---|
| `shift4_mapped.v` | `designs/shift4` as Yosys wrote it after mapping onto dfxtp_1 |
| `kit_flop.v` | `shift4_mapped.v` with its second flop on the kit's dfxtp_2, which our library does not hold |
| `mixed.txt` | `sta/mix.tcl` output with the kit's tt library read first and ours second |
| `own.txt` | the same with ours alone |
| `kit.txt` | the same with the kit's tt library alone |
| `ours_first.txt` | the same with ours read first and the kit's second, so that OpenSTA times the flops with the kit's tables |

The four reports were printed by `sta -no_init -no_splash -exit sta/mix.tcl` on `shift4_mapped.v`, with
`LIBERTY_FILES` set as above and `OWN_LIBRARY=rageflop_sky130_fd_sc_hd__tt_025C_1v80_dc`. Our library was
`doc/samples/tt_025C_1v80_dc.lib` at commit 5eee757 with its library renamed to
`rageflop_sky130_fd_sc_hd__tt_025C_1v80_dc`, and its path is written as `build/lib/tt_025C_1v80_dc.lib`.
At that commit the script printed the arcs of the flops alone. It now prints the arcs of every instance,
which for this design are the same lines.
