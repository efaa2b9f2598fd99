#!/bin/sh
# stands in for ngspice in the command-line tests; SETTLE_FAKE_MODE chooses what goes wrong
case "$SETTLE_FAKE_MODE" in
error)   echo "Error: unknown subckt: x0 clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1" ;;
meas)    echo " meas tran t_out_rise when vout=9.000000000e-01 rise=1 failed!" ;;
missing) echo "Note: Simulation executed from .control section" ;;
exit)    exit 1 ;;
esac
exit 0
