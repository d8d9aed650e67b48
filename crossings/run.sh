#!/bin/sh
# Runs each line of crossings/runs.txt through signoff sim, up to JOBS at once, one core each.
# Usage: crossings/run.sh [LIST]   (from the project's root)
set -u

list=${1:-crossings/runs.txt}
config=crossings/tupnbl_crossings.toml
out=build/crossings
jobs=${JOBS:-3}
mkdir -p "$out"

one() {
    bench=$1 corner=$2 samples=${3:-}
    name="$bench-$corner"
    set -- signoff sim "$config" "$bench" --corner "$corner" -j 1 --out "$out/$name"
    [ -n "$samples" ] && set -- "$@" --samples "$samples"
    {
        echo "# $* ($(date -u '+%Y-%m-%d %H:%M UTC'))"
        "$@" 2>&1
        echo "# exit $?"
        for log in "$out/$name"/spec/*/*/run.log; do
            [ -f "$log" ] || continue
            grep -h '^Transient iterations =' "$log" |
                sed "s|^|# $(basename "$(dirname "$log")"): |"
        done
    } > "$out/$name.log"
    cat "$out/$name.log"
}

# xargs calls back into this script for each line
if [ "${CROSSINGS_ONE:-}" = 1 ]; then
    one "$@"
    exit 0
fi

grep -v '^#' "$list" | grep -v '^ *$' |
    CROSSINGS_ONE=1 xargs -L 1 -P "$jobs" sh "$0"
grep -L '^# exit 0$' "$out"/*.log | sed 's/^/failed run: /'
