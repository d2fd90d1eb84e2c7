#!/usr/bin/env bash
set -euo pipefail

config=crossings/corners.toml
corners=(ss_hot ff_cold ff_low_supply ss_high_supply ss_low_rc ff_high_rc)
benches=("$@")
out=build/crossings
doc=doc/crossings.md
signoff=${SIGNOFF:-signoff}
jobs=${CROSSING_JOBS:-2}

if [ ${#benches[@]} -eq 0 ]; then
    echo "usage: crossings/run.sh BENCH..." >&2
    exit 2
fi

rm -rf "$out"
mkdir -p "$out"

# RUNS, TWO AT A TIME UNLESS CROSSING_JOBS SAYS OTHERWISE
run_one() {
    local corner=$1 bench=$2 status=0
    "$signoff" sim "$config" "$bench" --corner "$corner" --out "$out/${bench}_$corner" \
        > "$out/${bench}_$corner.log" 2>&1 || status=$?
    echo "$status" > "$out/${bench}_$corner.status"
    echo "$bench $corner exit $status"
}
export -f run_one
export signoff config out

start=$(date +%s)
for corner in "${corners[@]}"; do
    for bench in "${benches[@]}"; do
        echo "$corner $bench"
    done
done | xargs -P "$jobs" -n 2 bash -c 'run_one "$0" "$1"'
wall=$(( $(date +%s) - start ))

# DOCUMENT
commit=$(git rev-parse --short HEAD)
if ! git diff --quiet HEAD -- spice bench signoff crossings; then
    commit="$commit with uncommitted changes"
fi

cell() {
    # one table cell: the lines joined, pipes escaped
    sed 's/|/\\|/g' | paste -sd ';' - | sed 's/;/<br>/g'
}

{
    echo "Made by \`make crossings\` (\`bash crossings/run.sh ${benches[*]}\`) on commit $commit,"
    echo "in $(( wall / 60 )) min $(( wall % 60 )) s of wall time with $jobs runs at a time."
    echo
    echo "# Crossed corners"
    echo
    echo "Each block's shortest bench runs once at corners that cross the conditions of ss_cold and"
    echo "ff_hot. signoff runs each bench and judges its rows at the crossed corner. The figures are"
    echo "from the schematic with junction areas and estimated wire loads."
    echo
    echo "| Corner | Process | Logic supply (V) | Temperature (C) | R and C | Source (V) |"
    echo "|---|---|---|---|---|---|"
    echo "| ss_hot | ss | 1.62 | 70 | high | 0.12 |"
    echo "| ff_cold | ff | 1.98 | 0 | low | 0.3 |"
    echo "| ff_low_supply | ff | 1.62 | 70 | low | 0.3 |"
    echo "| ss_high_supply | ss | 1.98 | 0 | high | 0.12 |"
    echo "| ss_low_rc | ss | 1.62 | 0 | low | 0.12 |"
    echo "| ff_high_rc | ff | 1.98 | 70 | high | 0.3 |"
    echo
    echo "A row that sets its own source or temperature keeps it, and the Rows column shows where it ran."
    echo
    echo "## Results"
    echo
    echo "| Bench | Corner | Exit | Rows | Figures |"
    echo "|---|---|---|---|---|"
    for bench in "${benches[@]}"; do
        for corner in "${corners[@]}"; do
            log="$out/${bench}_$corner.log"
            rows=$(grep '^row ' "$log" | sed 's/^row //' | cell)
            figures=$(grep "^$bench $corner" "$log" | sed "s/^$bench //" | cell)
            echo "| $bench | $corner | $(cat "$out/${bench}_$corner.status") | ${rows:-none} | ${figures:-none} |"
        done
    done
    echo
    echo "## Cases not expressed"
    echo
    echo "- ss_cold already runs the logic supply at 1.62 V, so the slow corner crosses to 1.98 V instead."
    echo "- Rows that the configuration limits to tt (source_power, startup_80mv) are judged here too, against their tt limits."
    echo "- The sequencer is timed at its own slow and fast library corners by the flow, not here."
    for bench in "${benches[@]}"; do
        case $bench in
            off) echo "- The off rows pin 70 C and a 300 mV source, so at ff_cold, ss_high_supply and ss_low_rc they run at 70 C." ;;
            pgood) echo "- The mismatch row of pgood is judged on the nominal sample only." ;;
        esac
    done
} > "$doc"

echo "wrote $doc in $wall s"
