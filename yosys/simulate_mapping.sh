#!/usr/bin/env bash
set -uo pipefail

usage="usage: simulate_mapping.sh [--output FOLDER] [--testbench FILE] NETLIST MODEL... --kit KIT_MODEL..."
here=$(cd "$(dirname "$0")" && pwd)
testbench="$here/../tests/cases/yosys/mapping_tb.v"
output=build/yosys/simulation
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}
limit=${SIMULATION_TIMEOUT:-300}
top=mapping_tb

fail() {
    echo "simulate_mapping: $*" >&2
    exit 1
}

while [ $# -gt 0 ]; do
    case "$1" in
    --output) [ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }; output=$2; shift 2 ;;
    --testbench) [ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }; testbench=$2; shift 2 ;;
    -*) echo "$usage" >&2; exit 2 ;;
    *) break ;;
    esac
done
[ $# -ge 1 ] || { echo "$usage" >&2; exit 2; }
netlist=$1
shift
project_models=()
while [ $# -gt 0 ] && [ "$1" != --kit ]; do
    project_models+=("$1")
    shift
done
[ $# -ge 2 ] && [ ${#project_models[@]} -ge 1 ] || { echo "$usage" >&2; exit 2; }
shift
kit_models=("$@")

# inputs and tools
[ -f "$netlist" ] && [ -r "$netlist" ] || fail "netlist not found: $netlist"
[ -f "$testbench" ] && [ -r "$testbench" ] || fail "testbench not found: $testbench"
for model in "${project_models[@]}" "${kit_models[@]}"; do
    [ -f "$model" ] && [ -r "$model" ] || fail "cell model not found: $model"
done
for tool in "$iverilog" "$vvp" timeout; do
    command -v "$tool" > /dev/null 2>&1 || fail "$tool not found"
done
mkdir -p "$output" || fail "cannot create $output"

# the netlist from write_verilog has no timescale and takes the one of the testbench, which is listed
# first; -Wtimescale would report that as a warning
common=(-g2012 -Wall -Wno-timescale -s "$top")

# -Ttyp takes the typical value of a min:typ:max delay, where iverilog would otherwise warn
project_flags=(-gspecify -Ttyp)

# the kit's file holds a timing and a functional model of each cell. FUNCTIONAL selects the functional one,
# which has no timing checks. UNIT_DELAY delays its flip-flop primitives, and the kit never defines it.
kit_flags=(-DFUNCTIONAL "-DUNIT_DELAY=#1")

milliseconds() {
    echo $(( $(date +%s%N) / 1000000 ))
}

# compile and run one set of models, given after --
simulate() {
    local side=$1
    shift
    local flags=()
    while [ "$1" != -- ]; do
        flags+=("$1")
        shift
    done
    shift
    local program="$output/$side.vvp" messages="$output/$side.iverilog.out" console="$output/$side.vvp.out"
    local trace="$output/$side.trace"
    local begun status compiled
    rm -f "$program" "$messages" "$console" "$trace"

    begun=$(milliseconds)
    timeout "$limit" "$iverilog" "${common[@]}" "${flags[@]}" -o "$program" "$testbench" "$netlist" "$@" \
        > "$messages" 2>&1
    status=$?
    [ $status -ne 124 ] || fail "iverilog timed out after $limit s with the $side models"
    # Icarus parses the timing checks of a specify block and ignores them, with one warning each, which is the
    # one message that does not count as an error
    if [ $status -ne 0 ] || grep -v 'warning: Timing checks are not supported\.' "$messages" | grep -q .; then
        echo "simulate_mapping: iverilog gave status $status with the $side models" \
             "(every warning but that of an ignored timing check counts as an error)" >&2
        grep -v 'warning: Timing checks are not supported\.' "$messages" | head -n 20 >&2
        exit 1
    fi
    [ -s "$program" ] || fail "iverilog wrote no program for the $side models"
    compiled=$(( $(milliseconds) - begun ))

    begun=$(milliseconds)
    timeout "$limit" "$vvp" -n "$program" +trace="$trace" < /dev/null > "$console" 2>&1
    status=$?
    [ $status -ne 124 ] || fail "vvp timed out after $limit s with the $side models"
    if [ $status -ne 0 ] || [ -s "$console" ]; then
        echo "simulate_mapping: vvp gave status $status with the $side models (any message counts as an error)" >&2
        head -n 20 "$console" >&2
        exit 1
    fi
    [ -s "$trace" ] || fail "the simulation with the $side models wrote no trace"
    echo "simulate_mapping: $side models compiled in $compiled ms, simulated in $(( $(milliseconds) - begun )) ms"
}

simulate project "${project_flags[@]}" -- "${project_models[@]}"
simulate kit "${kit_flags[@]}" -- "${kit_models[@]}"

# a cycle number, then a value of 0, 1, x or z bits for each signal of the header
well_formed() {
    local -n fields=$1
    local value
    [ ${#fields[@]} -eq ${#names[@]} ] || return 1
    [[ ${fields[0]} =~ ^(0|[1-9][0-9]*)$ ]] || return 1
    for value in "${fields[@]:1}"; do
        [[ $value =~ ^[01xzXZ]+$ ]] || return 1
    done
}

# headers
project_trace="$output/project.trace"
kit_trace="$output/kit.trace"
exec 3< "$project_trace" 4< "$kit_trace"
read -r -a names <&3
read -r -a kit_names <&4
[ ${#names[@]} -ge 2 ] && [ "${names[0]}" = cycle ] || fail "the header of $project_trace is not 'cycle SIGNAL...'"
[ "${names[*]}" = "${kit_names[*]}" ] || fail "the headers of $project_trace and $kit_trace differ"

# cycles
line=1
cycles=0
while true; do
    line=$((line + 1))
    project_values=()
    kit_values=()
    IFS= read -r project_line <&3 || [ -n "$project_line" ]
    project_status=$?
    IFS= read -r kit_line <&4 || [ -n "$kit_line" ]
    kit_status=$?
    [ $project_status -ne 0 ] && [ $kit_status -ne 0 ] && break
    [ $project_status -eq 0 ] || fail "$project_trace ends at line $line, before $kit_trace"
    [ $kit_status -eq 0 ] || fail "$kit_trace ends at line $line, before $project_trace"

    read -r -a project_values <<< "$project_line"
    read -r -a kit_values <<< "$kit_line"
    well_formed project_values || fail "unparsed line $line of $project_trace: $project_line"
    well_formed kit_values || fail "unparsed line $line of $kit_trace: $kit_line"
    cycle=${project_values[0]}
    [ "$cycle" = "${kit_values[0]}" ] ||
        fail "line $line holds cycle $cycle in $project_trace, ${kit_values[0]} in $kit_trace"

    # every traced cycle is after reset, so an X or Z fails even where both sets agree on it
    for ((i = 1; i < ${#names[@]}; i++)); do
        if [ "${project_values[i]}" != "${kit_values[i]}" ]; then
            fail "first difference at cycle $cycle in ${names[i]}:" \
                 "${project_values[i]} with the project models, ${kit_values[i]} with the kit models"
        fi
        if [[ ${project_values[i]} =~ [xXzZ] ]]; then
            fail "first difference at cycle $cycle in ${names[i]}:" \
                 "${project_values[i]} with both sets, X or Z after reset"
        fi
    done
    cycles=$((cycles + 1))
done
[ $cycles -ge 1 ] || fail "the traces hold no cycle"

echo "simulate_mapping: $netlist gives the same $cycles cycles with both sets of models"
