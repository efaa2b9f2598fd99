* linear capacitors in place of a cell, for the hand calculation of the pin RC deck
.subckt settle_pin_rc_capacitors CLK D VGND VNB VPB VPWR Q
c_clk CLK VGND 3f
c_d D VGND 1.5f
r_q Q VGND 1k
.ends
