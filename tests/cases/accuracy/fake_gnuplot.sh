#!/bin/sh
# stands in for gnuplot in the command-line tests; SETTLE_FAKE_MODE chooses what goes wrong
case "$SETTLE_FAKE_MODE" in
error)   echo "\"$1\" line 11: undefined variable: bins" >&2; exit 1 ;;
warning) echo "warning: Skipping data file with no valid points" >&2 ;;
esac
exit 0
