#!/usr/bin/env bash

set -u
cd "$(dirname "$0")/../.."

# Cases known to fail. Each stays listed, with its reason, until it passes.
listed_misses=()

build=build/rtl/tests
mkdir -p "$build"

passed=0
failed=0
unlisted=0

is_listed() {
    local name
    for name in "${listed_misses[@]}"; do
        [[ "$name" == "$1" ]] && return 0
    done
    return 1
}

record() {
    local name=$1 verdict=$2 detail=$3
    if [[ "$verdict" == PASS ]]; then
        passed=$((passed + 1))
        echo "PASS $name $detail"
    else
        failed=$((failed + 1))
        if is_listed "$name"; then
            echo "MISS $name $detail (listed)"
        else
            unlisted=$((unlisted + 1))
            echo "FAIL $name $detail"
        fi
    fi
}

# TOOLS
for tool in iverilog vvp ngspice yosys yosys-config make; do
    if ! command -v "$tool" > /dev/null; then
        record "tool_$tool" FAIL "not on PATH"
    fi
done

# D_COSIM SMOKE DECK
if make -s -f rtl/rtl.mk rtl > "$build/cosim_build.log" 2>&1; then
    timeout 600 ngspice -b tests/rtl/cosim_smoke.sp > "$build/cosim_smoke.log" 2>&1
    grep '^miss: ' "$build/cosim_smoke.log" | sed 's/^/  cosim_smoke /'
    smoke=$(sed -n 's/^cosim_failures = \([0-9.]*\)$/\1/p' "$build/cosim_smoke.log")
    delay=$(sed -n 's/^wsel_delay_ns = \([0-9.e+-]*\)$/\1/p' "$build/cosim_smoke.log")
    probes=$(grep -c '^probe ' "$build/cosim_smoke.log")
    if [[ "$smoke" == 0 ]]; then
        record cosim_smoke PASS "($probes probes, CLKL to WSEL1 ${delay} ns)"
    else
        record cosim_smoke FAIL "(${smoke:-no result} failed, see $build/cosim_smoke.log)"
    fi
else
    cat "$build/cosim_build.log"
    record cosim_build FAIL "(see $build/cosim_build.log)"
fi

# SYNTHESISED NETLIST
# The logic bench runs on yosys' generic gates, to catch a difference between the
# simulated and the synthesised reading of the RTL.
if make -s -f rtl/rtl.mk synth-rtl > "$build/synth.log" 2>&1; then
    if iverilog -g2012 -o "$build/kursa_pointer_gates.vvp" build/rtl/kursa_pointer_synth.v \
            "$(yosys-config --datdir)/simcells.v" model/kursa_column.sv benches/logic_tb.sv \
            > "$build/compile_gates.log" 2>&1; then
        vvp -n "$build/kursa_pointer_gates.vvp" +clocks=4000 +seed=3 > "$build/kursa_pointer_gates.log" 2>&1
        cases=$(grep -c '^CASE ' "$build/kursa_pointer_gates.log")
        gate_failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$build/kursa_pointer_gates.log")
        cells=$(sed -n 's/^cells = //p' "$build/synth.log")
        if [[ "$gate_failures" == 0 ]] && grep -q '^DONE ' "$build/kursa_pointer_gates.log"; then
            record gate_level PASS "($cases cases on $cells cells, no latch)"
        else
            record gate_level FAIL "(${gate_failures:-no result} failed checks, see $build/kursa_pointer_gates.log)"
        fi
    else
        cat "$build/compile_gates.log"
        record gate_level_compile FAIL "(see $build/compile_gates.log)"
    fi
else
    cat "$build/synth.log"
    record synthesis FAIL "(latch, logic loop or yosys error, see $build/synth.log)"
fi

# RESULT
echo "$passed passed, $failed failed"
[[ $unlisted -eq 0 ]]
