#!/usr/bin/env bash

set -u

root=$(cd "$(dirname "$0")/.." && pwd)

case "${1:-}" in
    "")
        out=${SIGNOFF_DIR:-$root/build/logic}
        stream=(+clocks=15000 +seed=1)
        ;;
    --long)
        out=${SIGNOFF_DIR:-$root/build/logic_long}
        stream=(+triggers=100000 +seed=1)
        ;;
    *)
        echo "usage: bash benches/logic.sh [--long]" >&2
        exit 2
        ;;
esac

mkdir -p "$out" || exit 1
out=$(cd "$out" && pwd)
cd "$root" || exit 1

failures=""
reset_unknown=""

# POINTER AND COLUMN MODEL
if iverilog -g2012 -o "$out/logic_tb.vvp" model/kursa_column.sv rtl/kursa_pointer.sv \
        benches/logic_tb.sv > "$out/logic_tb_compile.log" 2>&1; then
    if vvp -n "$out/logic_tb.vvp" "${stream[@]}" > "$out/logic_tb.log" 2>&1 \
            && grep -q '^DONE ' "$out/logic_tb.log"; then
        failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/logic_tb.log")
    fi
    grep -e '^CASE ' -e '^PAIRS ' -e '^DONE ' -e '^  ' "$out/logic_tb.log"
    [[ -n "$failures" ]] || echo "logic_tb did not finish, see $out/logic_tb.log"
else
    cat "$out/logic_tb_compile.log"
    echo "logic_tb did not compile"
fi

# RESET FROM EVERY INPUT STATE
if iverilog -g2012 -o "$out/logic_reset_tb.vvp" rtl/kursa_pointer.sv \
        benches/logic_reset_tb.sv > "$out/logic_reset_tb_compile.log" 2>&1; then
    if vvp -n "$out/logic_reset_tb.vvp" > "$out/logic_reset_tb.log" 2>&1 \
            && grep -q '^RESET ' "$out/logic_reset_tb.log"; then
        reset_unknown=$(sed -n 's/^reset_unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/logic_reset_tb.log")
    fi
    grep -e '^RESET ' -e '^  ' "$out/logic_reset_tb.log"
    [[ -n "$reset_unknown" ]] || echo "logic_reset_tb did not finish, see $out/logic_reset_tb.log"
else
    cat "$out/logic_reset_tb_compile.log"
    echo "logic_reset_tb did not compile"
fi

# FIGURES
[[ -n "$failures" ]] && echo "failures = $failures"
[[ -n "$reset_unknown" ]] && echo "reset_unknown_outputs = $reset_unknown"
[[ -n "$failures" && -n "$reset_unknown" ]]
