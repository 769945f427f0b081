#!/usr/bin/env bash
# Two characterise runs of tests/cases/inv_1.toml started together, ROUNDS times, with one cache
# that already holds inv_1's jobs. Prints how many runs failed. Usage: extraction_race.sh BINARY CACHE [ROUNDS]
set -u
cd "$(dirname "$0")/../.."
binary=$1 cache=$2 rounds=${3:-3}
log=$(mktemp -d)
trap 'rm -rf "$log"' EXIT
failed=0
for round in $(seq "$rounds"); do
    "$binary" characterise tests/cases/inv_1.toml --jobs 1 --cache "$cache" >"$log/a$round" 2>&1 &
    first=$!
    "$binary" characterise tests/cases/inv_1.toml --jobs 1 --cache "$cache" >"$log/b$round" 2>&1 &
    second=$!
    for run in "$first:a" "$second:b"; do
        if ! wait "${run%%:*}"; then
            failed=$((failed + 1))
            tail -n 1 "$log/${run##*:}$round"
        fi
    done
done
echo "failed runs: $failed of $((2 * rounds))"
