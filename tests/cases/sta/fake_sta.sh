#!/bin/sh
# stands in for OpenSTA in the tests of sta/run.sh; SETTLE_FAKE_MODE chooses what goes wrong
case "$SETTLE_FAKE_MODE" in
sleep) exec sleep 30 ;;
crash) kill -SEGV $$ ;;
warn) printf 'Warning 1140: cells.lib line 1, library cells already exists.\nPASS: 1 Liberty file(s) read\n' ;;
unfinished) echo "read cells.lib" ;;
esac
exit 0
