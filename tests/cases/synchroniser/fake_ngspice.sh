#!/bin/sh
# stands in for ngspice in the tests of settle check-paths: prints the file that SETTLE_FAKE_OUTPUT names
[ -n "$SETTLE_FAKE_OUTPUT" ] || exit 1
cat "$SETTLE_FAKE_OUTPUT"
