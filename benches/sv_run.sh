#!/bin/sh
# Runs a compiled SystemVerilog bench and fails unless it prints its figure.
# usage: sh benches/sv_run.sh BENCH.vvp FIGURE
set -u
vvp_file=$1
figure=$2
log=${vvp_file%.vvp}.log

vvp -n "$vvp_file" > "$log" 2>&1
status=$?
cat "$log"
if [ $status -ne 0 ]; then
    echo "$vvp_file: simulation failed (exit $status)" >&2
    exit 1
fi
if ! grep -Eq "^$figure = [0-9]+\$" "$log"; then
    echo "$vvp_file: no '$figure = N' line" >&2
    exit 1
fi
