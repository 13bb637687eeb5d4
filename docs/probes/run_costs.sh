#!/usr/bin/env bash
# The run table's CPU figures (docs/review.md, issue 14): re-runs every
# deck that a signoff run left under OUT/spec/BENCH/POINT/run.sp, one
# ngspice a job, JOBS at a time, each under /usr/bin/time, and prints one
# CSV line a run: bench, point, user+sys CPU-s, max RSS in kB, time points.
# The deck is the one signoff ran (models, cells and measures included);
# ngspice gets signoff's .spiceinit from OUT/spice as signoff gives it.
# Command benches (divop, guard) have no deck and are not re-run here.
#   docs/probes/run_costs.sh build/signoff/towcap 6 > build/run_costs.csv
set -euo pipefail
out=${1:?usage: run_costs.sh SIGNOFF_OUT [JOBS]}
jobs=${2:-2}
[ -f "$out/spice/.spiceinit" ] || { echo "run_costs: no $out/spice/.spiceinit: not a signoff run folder" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "run_costs: ngspice is not installed" >&2; exit 1; }
decks=$(find "$out/spec" -name run.sp | sort)
[ -n "$decks" ] || { echo "run_costs: no decks under $out/spec" >&2; exit 1; }
export SPICE_USERINIT_DIR=$(cd "$out/spice" && pwd)
one() {
    d=$(dirname "$1")
    ( cd "$d" && /usr/bin/time -o cost.time -f "%U %S %M" ngspice -b run.sp > cost.log 2>&1 ) ||
        { echo "run_costs: $d failed (cost.log)" >&2; return 1; }
    read -r user sys rss < "$d/cost.time"
    rows=$(sed -n 's/^No. of Data Rows : *//p' "$d/cost.log" | tail -1)
    bench=$(basename "$(dirname "$d")")
    echo "$bench,$(basename "$d"),$(awk -v u="$user" -v s="$sys" 'BEGIN { print u + s }'),$rss,${rows:-0}"
}
export -f one
echo "bench,point,cpu_s,rss_kb,time_points"
echo "$decks" | xargs -P "$jobs" -I{} bash -c 'one {}'
