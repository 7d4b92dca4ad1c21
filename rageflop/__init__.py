"""NBTI-aged Liberty for sky130_fd_sc_hd sequential cells."""
