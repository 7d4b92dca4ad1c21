# Review decks

Each deck is one ngspice batch job on one extracted cell at tt, 25 C and 1.8 V with the kit's combined models, and it prints its results as `name = value` lines. The decks read the cell netlists in `build/extracted/`, so `signoff extract signoff/rageflop.toml sky130_fd_sc_hd__CELL` must be run for dfxtp_1, dlclkp_2 and edfxtp_1 first. Every command below is run from the repository root.

| deck | shows | command |
|---|---|---|
| `dfxtp_1_stress_share.sp` | for every pMOS of dfxtp_1 under a PRBS7 D at a 10 ns clock, the share of time its gate is below VDD/2 against the share with the gate low and its source or drain above VDD/2. The two differ by 0.24 to 0.25 for the four series pMOS (X2, X8, X12, X15) and are equal for the eight tied to VPWR | `ngspice -b tests/cases/review/dfxtp_1_stress_share.sp` |
| `dlclkp_2_gclk_glitch.sp` | the GCLK peak within 1 ns of the CLK edge against GCLK sampled 300 ps after it, as GATE falls 0 to 300 ps before CLK. GCLK pulses above 0.18 V and is below 0.18 V again at the sample for GATE 144 to 154 ps ahead | `ngspice -b tests/cases/review/dlclkp_2_gclk_glitch.sp` |
| `edfxtp_1_de_setup.sp` | Q peak, Q at 2 ns, any 50% crossing and its clock-to-Q delay when DE falls t before CLK with Q=0 and D=1. Q loads the 1 with a delay up to t = 230.990 ps and stays below 2 mV from 230.995 ps on, with no pulse that recovers | `ngspice -b tests/cases/review/edfxtp_1_de_setup.sp` |
