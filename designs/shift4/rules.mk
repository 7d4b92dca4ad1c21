# a 4-bit shift register of plain flops
PATH_DESIGNS += shift4
DESIGN_CELLS.shift4 = dfxtp_1
