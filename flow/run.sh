#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Every run starts from the RTL, since make would keep an older run's steps.
rm -rf "$work"
mkdir -p "$work"

# The flow keeps its normal priority. The sign-off starts every run at once, and behind the niced
# simulations a niced flow got 3 % of a core in synthesis.
if ! /usr/bin/time -f "wall_s = %e\nuser_s = %U\nsystem_s = %S" -o "$work/make.time" \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        finish >"$work/make.log" 2>&1; then
    tail -n 40 "$work/make.log" >&2
    echo "error: the flow failed, see $work/make.log" >&2
    exit 1
fi

exec python3 "$root/flow/report.py" --work "$work" "$@"
