#!/usr/bin/env bash
# The sample on the kit's plain netlists and on the extracted ones: characterise, signoff run and
# the kit median by table of each. The plain run goes first, so build/sample/tt ends extracted.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/probe/netlists
mkdir -p "$out"
cargo build --release --locked -q

# both lists write build/sample/tt, which the locked limits name
sed -e 's/^netlist = .*/netlist = "plain"/' \
    -e 's|^signoff = .*|signoff = "tests/cases/signoff/sample_plain.toml"|' \
    -e 's|^descriptions = .*|descriptions = ["../../../cells"]|' \
    cells/sample.toml > "$out/sample_plain.toml"
grep -q '^netlist = "plain"' "$out/sample_plain.toml"

for netlist in plain extracted; do
    if [ "$netlist" = plain ]; then
        list=$out/sample_plain.toml config=tests/cases/signoff/sample_plain.toml
    else
        list=cells/sample.toml config=signoff/sample.toml
    fi
    echo "== $netlist: $list, $config"
    start=$(date +%s)
    status=0
    target/release/invarro characterise --cache "$out/cache" "$list" || status=$?
    [ "$status" -eq 0 ] || [ "$status" -eq 3 ] || exit "$status"
    echo "characterise took $(( $(date +%s) - start )) s"
    sed -n '1,8p' build/sample/tt/*.report.txt
    signoff run -v "$config" | grep -E '^(PASS|FAIL)|pass tt/|fail tt/|SIGNOFF'
    cp build/signoff/sample/models/reference.tt.csv "$out/reference.$netlist.csv"
    python3 doc/probes/kit_medians.py "$out/reference.$netlist.csv"
done
