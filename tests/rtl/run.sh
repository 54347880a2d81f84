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
reset_unknown=""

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

# SELF-CHECKING BENCH
if iverilog -g2012 -o "$build/kursa_pointer_tb.vvp" rtl/kursa_pointer.sv \
        tests/rtl/kursa_pointer_tb.sv > "$build/compile_tb.log" 2>&1; then
    vvp -n "$build/kursa_pointer_tb.vvp" > "$build/kursa_pointer_tb.log" 2>&1
    while read -r _ name verdict detail; do
        record "$name" "$verdict" "$detail"
    done < <(grep '^CASE ' "$build/kursa_pointer_tb.log")
    grep '^  ' "$build/kursa_pointer_tb.log"
    if ! grep -q '^DONE ' "$build/kursa_pointer_tb.log"; then
        record bench_finished FAIL "(no DONE line, see $build/kursa_pointer_tb.log)"
    fi
else
    cat "$build/compile_tb.log"
    record bench_compile FAIL "(see $build/compile_tb.log)"
fi

# RESET TEST
if iverilog -g2012 -o "$build/kursa_pointer_reset_tb.vvp" rtl/kursa_pointer.sv \
        tests/rtl/kursa_pointer_reset_tb.sv > "$build/compile_reset.log" 2>&1; then
    vvp -n "$build/kursa_pointer_reset_tb.vvp" > "$build/kursa_pointer_reset_tb.log" 2>&1
    reset_line=$(grep '^RESET ' "$build/kursa_pointer_reset_tb.log")
    reset_unknown=$(sed -n 's/^reset_unknown_outputs = \([0-9]*\)$/\1/p' "$build/kursa_pointer_reset_tb.log")
    if [[ -n "$reset_line" && -n "$reset_unknown" ]]; then
        read -r _ verdict detail <<< "$reset_line"
        record reset_outputs_known "$verdict" "$detail"
    else
        record reset_outputs_known FAIL "(no result, see $build/kursa_pointer_reset_tb.log)"
    fi
else
    cat "$build/compile_reset.log"
    record reset_compile FAIL "(see $build/compile_reset.log)"
fi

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
# The same bench runs on yosys' generic gates, to catch a difference between
# the simulated and the synthesised reading of the RTL.
if make -s -f rtl/rtl.mk synth-rtl > "$build/synth.log" 2>&1; then
    if iverilog -g2012 -o "$build/kursa_pointer_gates.vvp" build/rtl/kursa_pointer_synth.v \
            "$(yosys-config --datdir)/simcells.v" tests/rtl/kursa_pointer_tb.sv > "$build/compile_gates.log" 2>&1; then
        vvp -n "$build/kursa_pointer_gates.vvp" > "$build/kursa_pointer_gates.log" 2>&1
        cases=$(grep -c '^CASE ' "$build/kursa_pointer_gates.log")
        gate_failed=$(grep -c '^CASE .* FAIL ' "$build/kursa_pointer_gates.log")
        cells=$(sed -n 's/^cells = //p' "$build/synth.log")
        if grep -q '^DONE 0 failed' "$build/kursa_pointer_gates.log"; then
            record gate_level PASS "($cases cases on $cells cells, no latch)"
        else
            record gate_level FAIL "($gate_failed of $cases cases failed, see $build/kursa_pointer_gates.log)"
        fi
    else
        cat "$build/compile_gates.log"
        record gate_level_compile FAIL "(see $build/compile_gates.log)"
    fi
else
    cat "$build/synth.log"
    record synthesis FAIL "(latch, logic loop or yosys error, see $build/synth.log)"
fi

# FIGURES
echo "failures = $failed"
[[ -n "$reset_unknown" ]] && echo "reset_unknown_outputs = $reset_unknown"
echo "$passed passed, $failed failed"
[[ $unlisted -eq 0 ]]
