#!/bin/sh
# Run one build stage and print its wall time
stage="$1"
shift
echo "== stage $stage: started $(date -u +%H:%M:%S)"
start=$(date +%s)
status=0
"$@" || status=$?
echo "== stage $stage: $(( $(date +%s) - start )) s, exit $status"
exit $status
