#!/bin/bash
# Run a command and keep its output, with the command line and exit status, in a record file.
# -a appends to the record instead of starting it afresh.
append=0
if [ "$1" = "-a" ]; then append=1; shift; fi
record=$1
shift
if [ $append = 0 ]; then : > "$record"; fi
{
    echo "\$ $*"
    state=$(git rev-parse --short HEAD 2>/dev/null || echo none)
    git diff --quiet HEAD -- . ':!doc/records' 2>/dev/null || state="$state with uncommitted changes"
    echo "started $(date -u '+%Y-%m-%d %H:%M UTC'), commit $state"
} >> "$record"
"$@" 2>&1 | tee -a "$record"
status=${PIPESTATUS[0]}
echo "exit status $status" >> "$record"
echo >> "$record"
exit "$status"
