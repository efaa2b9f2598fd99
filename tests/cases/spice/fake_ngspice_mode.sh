#!/bin/sh
# stands in for ngspice in the command-line tests; SETTLE_FAKE_MODE chooses what goes wrong. With -p it reads
# a session's commands and answers only the echo lines that mark the circuit ready and each table's begin and end
unknown="Error: unknown subckt: x0 clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1"
failed=" meas tran t_out_rise when vout=9.000000000e-01 rise=1 failed!"
if [ "$1" = "-p" ]; then
    set -f
    while IFS= read -r line; do
        set -- $line
        case "$1" in
        source)
            case "$SETTLE_FAKE_MODE" in
            error) echo "$unknown" ;;
            exit)  exit 1 ;;
            esac ;;
        quit)
            exit 0 ;;
        echo)
            case "$2 $3" in
            "settle ready" | "settle end")
                printf '%s\n' "${line#echo }" ;;
            "settle begin")
                printf '%s\n' "${line#echo }"
                [ "$SETTLE_FAKE_MODE" = meas ] && echo "$failed" ;;
            esac ;;
        esac
    done
    exit 0
fi
case "$SETTLE_FAKE_MODE" in
error)   echo "$unknown" ;;
meas)    echo "$failed" ;;
missing) echo "Note: Simulation executed from .control section" ;;
exit)    exit 1 ;;
esac
exit 0
