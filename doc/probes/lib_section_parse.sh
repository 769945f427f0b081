#!/usr/bin/env bash
# Times one parse of an inv_1 deck with `.lib ... tt` against the tt section's own files.
set -euo pipefail
pdk=${PDK_ROOT:-/opt/pdk}
combined=$pdk/sky130A/libs.tech/combined
dir=$(mktemp -d)
awk '/^\.subckt sky130_fd_sc_hd__inv_1 /,/^\.ends/' "$pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > "$dir/inv_1.spice"

section=$(awk '/^\.lib tt$/{on=1; next} /^\.endl tt/{on=0} on && /^\.(param|include)/' "$combined/sky130.lib.spice" \
    | sed "s#^\.include #.include $combined/#")
for kind in lib section; do
    {
        echo "* inv_1 operating point, models by $kind"
        if [ "$kind" = lib ]; then echo ".lib $combined/sky130.lib.spice tt"; else echo "$section"; fi
        echo ".include $dir/inv_1.spice"
        echo "vdd vpwr 0 1.8"
        echo "va a 0 0.9"
        echo "x1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1"
        echo ".control"
        echo "op"
        echo "print v(y)"
        echo ".endc"
        echo ".end"
    } > "$dir/$kind.sp"
    start=$(date +%s.%N)
    result=$(cd "$dir" && ngspice -b "$kind.sp" 2>&1 | grep 'v(y)')
    end=$(date +%s.%N)
    printf '%-8s %6.2f s  %s\n' "$kind" "$(echo "$end - $start" | bc)" "$result"
done
rm -rf "$dir"
