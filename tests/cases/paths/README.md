# Path check cases

| file | what it is |
|---|---|
| `counter8_mapped.v`, `counter8_mapped.json` | the counter as `python3 -m rageflop.paths --design counter8 --stage map tt_025C_1v80` wrote it, mapped onto the fresh library of dfrtp_4, dlclkp_2 and the path set (built by `make -j3 ci-sample` at commit 06ac621, when they were the CI sample) |
| `counter8_sta.txt` | the report of `python3 -m rageflop.paths --design counter8 --stage sta tt_025C_1v80` on that netlist: the worst path into each of the eight flops, with the clock network from `clk` through `clock_gate` |
| `shift4_mapped.json`, `shift4_sta.txt` | the shift register mapped and timed in the same way on `doc/samples/tt_025C_1v80.lib` (dfxtp_1 alone, commit 73b04b0), whose clock network is the port alone |
| `counter8_short_path.sp` | a deck of the path from `clk` through `clock_gate`, `_46_` and `_20_` to `_46_/D`, with the same loads as the path bench and its own stimulus and measurement, for the second simulation of the bench's arrival |

The tests garble the report and the netlist by editing copies of them, so no garbled file is kept here.
