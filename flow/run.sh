#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
project=$PWD
work=$project/build/flow

fail() {
    echo "flow: $*" >&2
    exit 1
}

# TOOLS
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the ORFS flow"
for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

# signoff grants a command one core and says so in OMP_NUM_THREADS.
cores=$(nproc)
(( cores > ${OMP_NUM_THREADS:-2} )) && cores=${OMP_NUM_THREADS:-2}
(( cores > 2 )) && cores=2

# WORK FOLDER
rm -rf "$work"
mkdir -p "$work"

# FLOW HOOKS
cat > "$work/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL

# Metal2 and Metal3 carry the cells' pin access, so long wires are pushed up to Metal4 and
# Metal5; this cut detailed routing by a third.
cat > "$work/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment Metal2 0.6
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4-Metal5 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# FLOW
# yosys-abc hangs under a long TMPDIR. The flow's make runs serially: under a parallel make the
# inherited job flags start stages before the files they need exist.
cd "$work"
if ! TMPDIR=/tmp env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$project/flow/config.mk" FLOW_BUILD="$work" WORK_HOME="$work" \
        NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "ORFS flow failed, see build/flow/flow.log"
fi
cd "$project"

results=$work/results/ihp-sg13g2/kursa_pointer/base
reports=$work/reports/ihp-sg13g2/kursa_pointer/base
logs=$work/logs/ihp-sg13g2/kursa_pointer/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [ -s "$file" ] || fail "missing $file"
done

# VIOLATIONS
# A clean route leaves both reports empty, so each count is checked against the router's log.
drc_report=$reports/5_route_drc.rpt
antenna_report=$reports/drt_antennas.log
for file in "$drc_report" "$antenna_report"; do
    [ -f "$file" ] && [ -r "$file" ] || fail "missing $file"
done

drc_count=$(grep -c '^violation type:' "$drc_report" || true)
drc_logged=$(sed -nE 's/.*DRT-0199\] +Number of violations = ([0-9]+)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$drc_logged" ] || fail "no violation count in the route log"
[ "$drc_count" -eq "$drc_logged" ] || fail "DRC report holds $drc_count violations, the route log $drc_logged"

antenna_count=$(sed -nE 's/.*ANT-0002\] Found ([0-9]+) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$antenna_count" ] || fail "no antenna count in the route log"
if (( antenna_count > 0 )) && [ ! -s "$antenna_report" ]; then
    fail "the route log counts $antenna_count antenna violations, the report none"
fi

# TIMING
FLOW_RESULTS=$results SDC_FILE=$project/flow/kursa_pointer.sdc \
    PLATFORM_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib \
    openroad -no_init -exit -threads "$cores" flow/sta.tcl > "$work/sta.log" 2>&1 \
    || { tail -n 30 "$work/sta.log" >&2; fail "STA failed, see build/flow/sta.log"; }

figure() {
    local value
    value=$(sed -nE "s/^$1 = (-?[0-9]+(\.[0-9]+)?)$/\1/p" "$work/sta.log" | tail -n 1)
    [ -n "$value" ] || fail "no $1 in build/flow/sta.log"
    echo "$1 = $value"
}

figure setup_slack_ns
figure hold_slack_ns
echo "violations = $((drc_count + antenna_count))"
figure power_uw
