# Path check cases

| file | what it is |
|---|---|
| `shift4_mapped.v` | the shift register as Yosys writes it after mapping onto dfxtp_1 |
| `foreign_cell.v` | the same with one cell that the library does not hold |
| `*.json` | written from the `.v` file of the same name by `yosys -p "read_verilog NAME.v; write_json NAME.json"`, with Yosys's `creator` line removed |
| `two_paths.txt`, `garbled.txt`, `no_path.txt`, `no_arrival.txt` | OpenSTA path reports: a good one with two paths, one with an unreadable path line, one with no path and one with no arrival time |
