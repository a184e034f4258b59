#!/bin/sh
# routes kirlock_ctrl with the stock flow into WORK, unless WORK already holds the
# route of these inputs; make flow-build runs it under a lock, so that a second request
# waits here and then finds the route done (or failed) without a token of its own
#   flow/build.sh FLOW_HOME WORK
set -eu
home=$1
work=$2
root=$(cd "$(dirname "$0")/.." && pwd)
results=$work/results/sky130hd/kirlock_ctrl/base

# the inputs' content, the tools' versions and the platform's files
stamp=$( {
    cat "$root"/rtl/*.sv "$root/flow/config.mk" "$root/flow/kirlock_ctrl.sdc"
    openroad -version
    yosys -V
    ls -lR --time-style=+%s "$home/scripts" "$home/platforms/sky130hd"
} 2>&1 | sha256sum | cut -d' ' -f1)

if [ -f "$work/built" ] && [ "$(cat "$work/built")" = "$stamp" ]; then
    exit 0
fi
if [ -f "$work/failed" ] && [ "$(cat "$work/failed")" = "$stamp" ]; then
    tail -20 "$work/flow.log" >&2
    echo "the flow failed before on these inputs, see $work/flow.log" >&2
    exit 1
fi

rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects" "$work/power" \
    "$work/built" "$work/failed"
mkdir -p "$work"
if ! MAKEFLAGS= python3 "$root/benches/cores.py" --priority \
        make -C "$home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        > "$work/flow.log" 2>&1; then
    echo "$stamp" > "$work/failed"
    tail -20 "$work/flow.log" >&2
    exit 1
fi
for file in 6_final.odb 6_final.spef 6_final.v; do
    if [ ! -s "$results/$file" ]; then
        echo "$stamp" > "$work/failed"
        echo "the flow wrote no $file" >&2
        exit 1
    fi
done
echo "$stamp" > "$work/built"
