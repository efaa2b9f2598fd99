#!/bin/sh
# stands in for ngspice in the pool tests: prints each deck line that starts with "*out ",
# without that prefix, and exits with the number on a line "*exit N"
deck=$2
sed -n 's/^\*out //p' "$deck"
status=$(sed -n 's/^\*exit //p' "$deck")
exit "${status:-0}"
