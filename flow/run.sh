#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/tsense_ctrl/base
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

fail() {
    echo "flow: $1" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$work/sta"

# the stock flow runs in the work folder, so nothing is written under FLOW_HOME
start=$SECONDS
(cd "$work" && "${orfs[@]}" finish) >"$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; fail "the stock flow failed, log in $work/flow.log"; }
echo "flow run time: $((SECONDS - start)) s"

for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    libraries=$(cd "$work" && "${orfs[@]}" -s "print-$variable") || fail "cannot read $variable from the flow"
    libraries=${libraries#"$variable: "}
    [[ -n $libraries ]] || fail "the flow's configuration gives no $variable"
    RESULTS=$results CORNER_LIBS=$libraries openroad -exit -no_init -threads 1 flow/sta.tcl \
        >"$work/sta/$corner.log" 2>&1 || fail "OpenSTA failed at the $corner corner, log in $work/sta/$corner.log"
done

python3 -m flow.reports "$work"
