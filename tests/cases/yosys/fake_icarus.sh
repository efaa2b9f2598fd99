#!/bin/sh
# stands in for iverilog or vvp in the simulation check tests; SETTLE_FAKE_MODE chooses what goes wrong, and
# SETTLE_FAKE_SIDE the set of models whose trace is cut short
program=
trace=/dev/null
for argument in "$@"; do
    case "$argument" in
    +trace=*) trace=${argument#+trace=} ;;
    *.vvp) program=$argument ;;
    esac
done
side=project
case "$program" in
*/kit.vvp) side=kit ;;
esac

header='cycle q latch_q'
case "$SETTLE_FAKE_MODE" in
sleep) exec sleep 30 ;;
message) echo "VCD warning: \$dumpfile called after \$dumpvars started" ;;
status) exit 3 ;;
headeronly) echo "$header" > "$trace" ;;
unknown) printf '%s\n0 0101 1\n1 01x1 1\n' "$header" > "$trace" ;;
floating) printf '%s\n0 0101 z\n' "$header" > "$trace" ;;
garbled) printf '%s\n0 0101 1\n1 0101\n' "$header" > "$trace" ;;
badvalue) printf '%s\n0 0101 1\n1 0121 1\n' "$header" > "$trace" ;;
renamed)
    if [ "$side" = kit ]; then
        echo "cycle q latch"
    else
        echo "$header"
    fi > "$trace" ;;
renumbered)
    if [ "$side" = kit ]; then
        printf '%s\n0 0101 1\n2 0101 1\n' "$header"
    else
        printf '%s\n0 0101 1\n1 0101 1\n' "$header"
    fi > "$trace" ;;
short)
    if [ "$side" = "$SETTLE_FAKE_SIDE" ]; then
        printf '%s\n0 0101 1\n' "$header"
    else
        printf '%s\n0 0101 1\n1 0101 0\n' "$header"
    fi > "$trace" ;;
esac
exit 0
