#!/usr/bin/env bash
# ============================================================================
# run_setflt_pulse.sh  Run the set filter pulse review bench
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
deck=setflt_pulse.sp
init=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice/.spiceinit
figures=(vth_rise vth_fall hysteresis_v out_max_1ns passed_1ns out_max_0p5ns passed_0p5ns delay_1ns)

command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH" >&2; exit 1; }
[ -f "$init" ] || { echo "error: no $init" >&2; exit 1; }

# Scratch folder
work=$(mktemp -d -t setflt_pulse.XXXXXX)
trap 'rm -rf "$work"' EXIT
cp "$here/$deck" "$init" "$work/"

# Simulation
# The kit's .spiceinit finds models and OSDI files under $PDK_ROOT/$PDK, and
# PDK may name another kit in the caller's environment.
status=0
(cd "$work" && PDK=ihp-sg13g2 ngspice -b "$deck") >"$work/ngspice.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 30 "$work/ngspice.log" >&2
    echo "error: ngspice exited with status $status" >&2
    exit 1
fi

# ngspice carries on after a failed analysis or measure in a control block.
if grep -inE 'error|warning|abort|too small|failed' "$work/ngspice.log" >&2; then
    echo "error: ngspice reported a problem" >&2
    exit 1
fi

# Figures
# Only the single-spaced lines of print count; meas echoes its own padded copy.
missing=0
for name in "${figures[@]}"; do
    value=$(awk -v name="$name" '$0 ~ "^" name " = [-+0-9.eE]+$" { v = $3 } END { print v }' "$work/ngspice.log")
    if [ -z "$value" ]; then
        echo "error: $name missing from the ngspice output" >&2
        missing=1
    else
        printf '%-14s = %g\n' "$name" "$value"
    fi
done
if [ "$missing" -ne 0 ]; then
    tail -n 30 "$work/ngspice.log" >&2
    exit 1
fi
