#!/usr/bin/env bash
set -uo pipefail

usage="usage: run.sh SCRIPT LOG, with the script's inputs in STA_* variables"
sta=${STA:-sta}
limit=${STA_TIMEOUT:-300}

fail() {
    echo "sta/run.sh: $*" >&2
    exit 1
}

[ $# -eq 2 ] || { echo "$usage" >&2; exit 2; }
script=$1
log=$2

[ -f "$script" ] && [ -r "$script" ] || fail "script not found: $script"
command -v "$sta" > /dev/null 2>&1 || fail "OpenSTA not found: $sta"
mkdir -p "$(dirname "$log")" || fail "cannot create the folder of $log"
rm -f "$log"

timeout "$limit" "$sta" -no_init -no_splash -exit "$script" > "$log" 2>&1
status=$?
cat "$log"

if [ $status -eq 124 ]; then
    fail "$script timed out after $limit s"
fi
if [ $status -ne 0 ]; then
    fail "$script ended with status $status"
fi

# OpenSTA reports a warning or an error and goes on, so the log is searched as well as the status
if grep -niE 'warning|error' "$log" >&2; then
    fail "$script: OpenSTA printed a warning or an error"
fi

# a script that stopped early, without its own verdict, never passes
last=$(tail -n 1 "$log")
case "$last" in
PASS:*) ;;
*) fail "$script ended without its PASS line" ;;
esac
