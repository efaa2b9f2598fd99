* a deck fragment that pulls in another file
.include "sky130_fd_sc_hd.spice"
.subckt top A Y VGND VPWR
.ends
