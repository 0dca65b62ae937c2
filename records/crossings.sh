#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# crossings.sh   every bench once at each corner crossing
# ------------------------------------------------------------------------------

# usage: records/crossings.sh JOBS BENCH...
# Each run is one nominal sample. A missed row is printed and kept (signoff
# exits 1), while a run that errs or leaves a figure unmeasured fails the
# record.
set -u
jobs=$1
shift
corners="slow_hot fast_hot_low slow_cold_bcs fast_hot_wcs fast_cold"
out=build/records/crossings
rm -rf "$out"
mkdir -p "$out"

# runs
for corner in $corners; do
    for bench in "$@"; do
        echo "$corner $bench"
    done
done | xargs -P "$jobs" -n 2 sh -c '
    signoff sim records/crossings.toml "$1" --corner "$0" --samples 0 \
        --out '"$out"'/"$0.$1" > '"$out"'/"$0.$1.log" 2>&1
    echo $? > '"$out"'/"$0.$1.status"'

# figures and verdicts
status=0
for corner in $corners; do
    for bench in "$@"; do
        log=$out/$corner.$bench.log
        code=$(cat "$out/$corner.$bench.status" 2>/dev/null || echo missing)
        grep -e "^$bench $corner" -e '^row ' "$log"
        if [ "$code" != 0 ] && [ "$code" != 1 ]; then
            echo "$corner $bench: signoff exited with $code, see $log"
            status=1
        elif grep -q -e 'ngspice: ' -e 'not measured' "$log"; then
            echo "$corner $bench: a figure was not measured, see $log"
            status=1
        fi
    done
done
exit $status
