#!/bin/sh
# stands in for "ngspice -p" in the session tests: echoes each input line after a prompt, runs "echo TEXT"
# and "source FILE", and takes these test commands:
#   fake_error TEXT   prints "Error: TEXT"
#   fake_stderr TEXT  prints TEXT on standard error
#   fake_exit N       exits with status N
#   fake_interrupted  prints the two lines of an interrupted command
#   fake_joined       from here on prints its prompts without a newline and without the command, as
#                     ngspice does after an interrupted command
# a circuit file with a line "*fake load error" or "*fake load exit" fails to load
set -f
count=0
joined=no
while IFS= read -r line; do
    count=$((count + 1))
    if [ "$joined" = yes ]; then
        printf 'ngspice %d -> ' "$count"
    else
        printf 'ngspice %d -> %s\n' "$count" "$line"
    fi
    set -- $line
    case "$1" in
    echo)
        printf '%s\n' "${line#echo }" ;;
    source)
        if [ ! -f "$2" ]; then
            printf "Command 'source' failed:\n%s: No such file or directory\n" "$2"
        elif grep -q '^\*fake load error' "$2"; then
            printf 'Circuit: %s\n\nError: unknown subckt: x1 a b nosub\n' "$(head -n 1 "$2")"
        elif grep -q '^\*fake load exit' "$2"; then
            exit 1
        else
            printf '\nCircuit: %s\n\n' "$(head -n 1 "$2")"
        fi ;;
    fake_error)
        shift
        printf 'Error: %s\n' "$*" ;;
    fake_stderr)
        shift
        printf '%s\n' "$*" >&2 ;;
    fake_exit)
        exit "$2" ;;
    fake_interrupted)
        printf "Command 'source' failed:\n    Simulation interrupted due to error!\n" ;;
    fake_joined)
        joined=yes ;;
    esac
done
