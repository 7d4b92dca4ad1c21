# an 8-bit counter with one clock gate, on the path set
PATH_DESIGNS += counter8
DESIGN_CELLS.counter8 = dfrtp_4 dlclkp_2 $(PATH_SET)
