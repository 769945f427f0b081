#!/usr/bin/env bash
# Times N loads of the inv_1 test deck in one command-line ngspice (source, tran, destroy, remcirc).
set -euo pipefail
pdk=${PDK_ROOT:-/opt/pdk}
root=$(cd "$(dirname "$0")/../.." && pwd)
dir=$(mktemp -d)
sed "s#@PDK_ROOT@#$pdk#g" "$root/tests/cases/ngspice/inv_1_tt.sp" > "$dir/deck.sp"
for loads in ${LOADS:-10 30 60}; do
    {
        echo "* $loads loads"
        echo ".control"
        echo "set num_threads=1"
        for _ in $(seq "$loads"); do
            printf 'source deck.sp\ntran 1p 200p 0 1p\ndestroy all\nremcirc\n'
        done
        echo "quit"
        echo ".endc"
        echo ".end"
    } > "$dir/driver.sp"
    start=$(date +%s.%N)
    (cd "$dir" && ngspice -b driver.sp > /dev/null 2>&1)
    end=$(date +%s.%N)
    printf '%3d loads %6.1f s\n' "$loads" "$(echo "$end - $start" | bc)"
done
rm -rf "$dir"
