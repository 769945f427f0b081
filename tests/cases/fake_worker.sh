#!/usr/bin/env bash
# Stands in for `invarro worker` in the pool test: answers each job with one point of one value,
# and dies without a reply on a job whose id holds "crash".
echo '{"reply":"hello","ngspice_version":"fake"}'
while IFS= read -r line; do
    case "$line" in
        *'"id":"crash'*)
            echo "fake worker: simulator died on $line" >&2
            exit 139
            ;;
        *)
            echo '{"reply":"done","result":{"points":[[[1.0]]],"analysis_seconds":0.0}}'
            ;;
    esac
done
