#!/bin/bash
# Reset test runner

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
planted="$root/tests/cases/reset/prop_w_without_reset.patch"

# Compile and run the reset test on the RTL in $1, working in $2. Prints the
# figures only from a run that reached its end with both of them.
run_test() {
    local rtl=$1 out=$2 log="$2/reset_tb.log" model="$2/reset_tb.vvp"
    local sources=() file status=0
    mkdir -p "$out"
    rm -f "$model" "$log"

    echo "compiling reset_tb from $rtl"
    while read -r file; do
        [ -n "$file" ] && sources+=("$rtl/$file")
    done < "$rtl/gc_logic.f"
    iverilog -g2012 -Wall -Wno-timescale -o "$model" -s reset_tb \
        "$root/rtl/tb/reset_tb.sv" "${sources[@]}"

    # Stream the progress and hold the figures back until the log is whole
    echo "running reset_tb"
    vvp -n "$model" | tee "$log" | grep -Ev '^(unknown_outputs|outputs_checked) = ' || status=$?
    if [ "$status" -ne 0 ] || ! grep -q '^reset test done$' "$log" \
        || [ "$(grep -Ec '^unknown_outputs = [0-9]+$' "$log")" -ne 1 ] \
        || [ "$(grep -Ec '^outputs_checked = [0-9]+$' "$log")" -ne 1 ]; then
        echo "reset test failed (status $status): the run did not finish with both figures" >&2
        return 1
    fi
    grep -E '^(unknown_outputs|outputs_checked) = ' "$log"
}

# Read one figure from a run's output
figure() {
    sed -n "s/^$1 = \([0-9]*\)$/\1/p" "$2"
}

case "${1:-}" in
    "")
        run_test "$root/rtl" "${SIGNOFF_DIR:-$root/build/rtl}"
        # times must run in this shell, as a pipe would time a child
        times > "${TMPDIR:-/tmp}/times.$$"
        echo "cpu_minutes = $(tail -n 1 "${TMPDIR:-/tmp}/times.$$" | awk -f "$root/scripts/cpu_minutes.awk")"
        rm -f "${TMPDIR:-/tmp}/times.$$"
        ;;

    --selftest)
        work=$(mktemp -d)
        trap 'rm -rf "$work"' EXIT

        # Run the clean RTL, then a copy with one register left without reset
        run_test "$root/rtl" "$work/clean" > "$work/clean.out"
        clean=$(figure unknown_outputs "$work/clean.out")
        echo "selftest: clean RTL gives $clean unknown output bits"

        cp -r "$root/rtl" "$work/planted"
        patch -s -p1 -d "$work/planted" < "$planted"
        run_test "$work/planted" "$work/planted_run" > "$work/planted.out"
        bad=$(figure unknown_outputs "$work/planted.out")
        echo "selftest: planted bug gives $bad unknown output bits"

        if [ "$clean" -ne 0 ] || [ "$bad" -eq 0 ]; then
            echo "selftest failed: expected none on the clean RTL and some with the planted bug" >&2
            exit 1
        fi
        echo "selftest passed"
        ;;

    *)
        echo "usage: $0 [--selftest]" >&2
        exit 2
        ;;
esac
