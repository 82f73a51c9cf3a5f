#!/usr/bin/env bash
# ----------------------------------------------------------------
# run.sh    stock OpenROAD flow and corner STA for column_ctrl
# ----------------------------------------------------------------

set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: bash flow/run.sh WORK_DIR" >&2
    exit 2
fi

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

sources=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(realpath -m "$1")
case "$work/" in
    "$sources"/*) fail "the work folder must lie outside $sources" ;;
esac
mkdir -p "$work"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:=/opt/pdk}"

# signoff sets OMP_NUM_THREADS=1 for its simulators, and nproc would follow
# it, so the flow counts the cores without it.
cores=${NUM_CORES:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$sources/config.mk" WORK_HOME="$work" NUM_CORES="$cores")
base=sky130hd/column_ctrl/base
rcx=$PDK_ROOT/sky130A/libs.tech/openlane

# ---------------------------------------------------------------- flow
# Old results would let make skip stages, so the flow's folders are cleared.
# TMPDIR is set short because yosys-abc can hang on a long one.
rm -rf "$work"/{results,logs,reports,objects}
TIMEFORMAT="flow: %R s wall, %U s user CPU on $cores cores"
time ( cd "$work" && TMPDIR=/tmp "${orfs[@]}" >"$work/flow.log" 2>&1 ) \
    || { tail -30 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }

odb=$work/results/$base/6_final.odb
[ -s "$odb" ] || fail "the flow wrote no $odb"

# ---------------------------------------------------------------- antennas and DRC
checks=$work/checks
mkdir -p "$checks"
FLOW_ODB=$odb FLOW_REPORTS=$checks \
    openroad -no_init -threads 1 -exit "$sources/checks.tcl" >"$checks/checks.log" 2>&1 \
    || fail "the antenna and DRC check failed, see $checks/checks.log"

# ---------------------------------------------------------------- timing
# Each corner reads its own Liberty with the RC rules of the same side.
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    lib=$(cd "$work" && "${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    [ -n "$lib" ] && [ -f "$lib" ] || fail "no Liberty file for the $corner corner"
    case $corner in
        slow) rules=$rcx/rules.openrcx.sky130A.max.calibre ;;
        fast) rules=$rcx/rules.openrcx.sky130A.min.calibre ;;
    esac
    reports=$work/sta_$corner
    mkdir -p "$reports"
    FLOW_ODB=$odb FLOW_SDC=$sources/constraint.sdc FLOW_LIB=$lib FLOW_RCX=$rules FLOW_REPORTS=$reports \
        openroad -no_init -threads 1 -exit "$sources/sta.tcl" >"$reports/sta.log" 2>&1 \
        || fail "STA at the $corner corner failed, see $reports/sta.log"
done

# ---------------------------------------------------------------- figures
cells=$(awk '/^ +Fill cell / { other += $3 } /^ +Tap cell / { other += $3 } /^ +Total / { total = $2 }
              END { if (total) print total - other }' "$work/logs/$base/6_report.log" || true)
echo "flow: ${cells:-unknown} cells besides fill and tap cells"

python3 "$sources/flow_figures.py" \
    --route "$work/logs/$base/5_2_route.log" \
    --antenna "$checks/checks.log" \
    --drc "$checks/drc.rpt" \
    --slow "$work/sta_slow/sta.log" \
    --fast "$work/sta_fast/sta.log"
