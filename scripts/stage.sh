#!/bin/bash
# Run one build stage and print its time

name=$1
shift
start=$(date +%s)
echo "stage $name: start"
"$@"
status=$?
echo "stage $name: $(( $(date +%s) - start )) s, exit $status"
exit $status
