#!/usr/bin/env bash
set -uo pipefail

usage="usage: check_mapping.sh [--output FOLDER] [--design FILE] LIBRARY CELL..."
here=$(cd "$(dirname "$0")" && pwd)
design="$here/../tests/cases/yosys/mapping.v"
output=build/yosys
yosys=${YOSYS:-yosys}
limit=${YOSYS_TIMEOUT:-300}

fail() {
    echo "check_mapping: $*" >&2
    exit 1
}

while [ $# -gt 0 ]; do
    case "$1" in
    --output) [ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }; output=$2; shift 2 ;;
    --design) [ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }; design=$2; shift 2 ;;
    -*) echo "$usage" >&2; exit 2 ;;
    *) break ;;
    esac
done
[ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }
library=$1
shift

# inputs and tool
[ -f "$library" ] && [ -r "$library" ] || fail "library not found: $library"
[ -f "$design" ] && [ -r "$design" ] || fail "design not found: $design"
command -v "$yosys" > /dev/null 2>&1 || fail "yosys not found: $yosys"
mkdir -p "$output" || fail "cannot create $output"
log="$output/mapping.log"
console="$output/yosys.out"
netlist="$output/mapped.v"
rm -f "$log" "$console" "$netlist"

timeout "$limit" "$yosys" -Q -T -e '.*' -l "$log" -c "$here/map.tcl" -- "$library" "$design" "$netlist" "$@" \
    > "$console" 2>&1
status=$?

if [ $status -eq 124 ]; then
    fail "yosys timed out after $limit s on $library"
fi
if [ $status -ne 0 ]; then
    echo "check_mapping: yosys failed with status $status on $library (every warning counts as an error)" >&2
    if grep -q '^ERROR' "$log" 2> /dev/null; then
        grep '^check: ' "$log" | tail -n 1 >&2
        sed -n '/^ERROR/,$p' "$log" | head -n 20 >&2
    else
        tail -n 20 "$console" >&2
    fi
    exit 1
fi
[ -s "$log" ] || fail "yosys wrote no log for $library"

# output that bypasses the -e filter, such as that of abc
if grep -nE '(^|: )([Ww]arning|WARNING)' "$log" >&2; then
    fail "yosys printed a warning on $library"
fi
# read_liberty logs a second definition of a cell as information only
if grep -n 'Replacing existing blackbox module' "$log" >&2; then
    fail "a cell is defined twice in $library"
fi
grep -qx 'mapping check passed' "$log" || fail "yosys ended before the end of the script on $library"
[ -s "$netlist" ] || fail "no mapped netlist was written for $library"

echo "check_mapping: $library maps the design, instances of the expected cells:"
for cell in "$@"; do
    grep -E "^ +[0-9]+ +$cell\$" "$log" | tail -n 1
done
