#!/bin/sh
# stands in for yosys in the mapping check tests; SETTLE_FAKE_MODE chooses what goes wrong
log=/dev/null
netlist=/dev/null
while [ $# -gt 0 ]; do
    case "$1" in
    -l) log=$2; shift 2 ;;
    --) netlist=$4; break ;;
    *) shift ;;
    esac
done

case "$SETTLE_FAKE_MODE" in
sleep) exec sleep 30 ;;
crash) kill -SEGV $$ ;;
warn)
    printf 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").\nmapping check passed\n' > "$log"
    echo "module mapping_top; endmodule" > "$netlist" ;;
unfinished) echo "check: at least one sky130_fd_sc_hd__dfxtp_1" > "$log" ;;
nonetlist) echo "mapping check passed" > "$log" ;;
esac
exit 0
