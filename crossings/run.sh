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
# Rows of benches that this run left out are kept from the document, each with the commit it ran on.
commit=$(git rev-parse --short HEAD)
if ! git diff --quiet HEAD -- spice bench signoff crossings layout; then
    commit="$commit with uncommitted changes"
fi

cell() {
    # one table cell: the lines joined, pipes escaped
    sed 's/|/\\|/g' | paste -sd ';' - | sed 's/;/<br>/g'
}

kept=""
if [ -f "$doc" ]; then
    kept=$(awk -v run=" ${benches[*]} " '
        /^## Results/ { inside = 1; next }
        /^## / { inside = 0 }
        inside && /^\| [a-z0-9_]+ \| / {
            split($0, cells, " \\| ")
            bench = substr(cells[1], 3)
            if (bench != "Bench" && index(run, " " bench " ") == 0) print
        }' "$doc")
fi
listed=""
if [ -f "$doc" ]; then
    listed=$(awk '/^## Results/ { inside = 1; next } /^## / { inside = 0 }
        inside && /^\| [a-z0-9_]+ \| / { split($0, cells, " \\| "); print substr(cells[1], 3) }' "$doc")
fi
listed=$(printf '%s\n' $listed "${benches[@]}" | awk '$0 != "Bench" && !seen[$0]++')

{
    echo "Made by \`make crossings\` (\`bash crossings/run.sh BENCH...\`). The last run,"
    echo "\`bash crossings/run.sh ${benches[*]}\`, took $(( wall / 60 )) min $(( wall % 60 )) s of wall time with $jobs runs at a time"
    echo "on commit $commit. Each row names the commit that it ran on."
    echo
    echo "# Crossed corners"
    echo
    echo "Each block's shortest bench runs once at corners that cross the conditions of ss_cold and"
    echo "ff_hot. signoff runs each bench and judges its rows at the crossed corner. The figures are"
    echo "from the netlists that the configuration names at that commit: schematics with junction areas"
    echo "and estimated wire loads, and the drawn blocks' extractions once they have layout keys."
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
    echo "| Bench | Corner | Commit | Exit | Rows | Figures |"
    echo "|---|---|---|---|---|---|"
    {
        for bench in "${benches[@]}"; do
            for corner in "${corners[@]}"; do
                log="$out/${bench}_$corner.log"
                rows=$(grep '^row ' "$log" | sed 's/^row //' | cell)
                figures=$(grep "^$bench $corner" "$log" | sed "s/^$bench //" | cell)
                echo "| $bench | $corner | $commit | $(cat "$out/${bench}_$corner.status") | ${rows:-none} | ${figures:-none} |"
            done
        done
        [ -n "$kept" ] && printf '%s\n' "$kept"
    } | awk -v order="$(printf '%s ' $listed)" '
        BEGIN { n = split(order, names, " "); for (i = 1; i <= n; i++) rank[names[i]] = i }
        { split($0, cells, " \\| "); print rank[substr(cells[1], 3)] "\t" NR "\t" $0 }' \
      | sort -t "$(printf '\t')" -k1,1n -k2,2n | cut -f3-
    echo
    echo "## Cases not expressed"
    echo
    echo "- ss_cold already runs the logic supply at 1.62 V, so the slow corner crosses to 1.98 V instead."
    echo "- Rows that the configuration limits to tt (source_power, startup_80mv) are judged here too, against their tt limits."
    echo "- The sequencer is timed at its own slow and fast library corners by the flow, not here."
    for bench in $listed; do
        case $bench in
            off) echo "- The off rows pin 70 C and a 300 mV source, so at ff_cold, ss_high_supply and ss_low_rc they run at 70 C." ;;
            pgood) echo "- The mismatch rows of pgood run their 20 samples at each crossed corner." ;;
        esac
    done
} > "$doc.new"
mv "$doc.new" "$doc"

echo "wrote $doc in $wall s"
