# Path check cases

| file | what it is |
|---|---|
| `counter8_mapped.v`, `counter8_mapped.json` | the counter as `python3 -m rageflop.paths --stage map tt_025C_1v80` wrote it, mapped onto the CI sample's fresh library |
| `counter8_sta.txt` | the report of `python3 -m rageflop.paths --stage sta tt_025C_1v80` on that netlist: the worst path into each of the eight flops, with the clock network from `clk` through `clock_gate` |
| `counter8_short_path.sp` | a deck of the path from `clk` through `clock_gate`, `_46_` and `_20_` to `_46_/D`, with the same loads as the path bench and its own stimulus and measurement, for the second simulation of the bench's arrival |

The tests garble the report and the netlist by editing copies of them, so no garbled file is kept here.
