# Paired timing against ngspice

median() { printf '%s\n' "$@" | sort -g | sed -n "$(( ($# + 1) / 2 ))p"; }

# Run COMMAND and then `ngspice -b DECK.sp` in $work, RUNS times on one core, keeping the medians
# usage: pair_runs LABEL KIND RUNS DECK COMMAND...
pair_runs() {
    local label=$1 kind=$2 runs=$3 deck=$4
    shift 4
    core=${DEWL_BENCH_CORE:-0}
    pin=""
    command -v taskset >/dev/null && pin="taskset -c $core"
    local dewl_times=() ngspice_times=() run start end
    for run in $(seq 1 "$runs"); do
        # Time dewl, then ngspice, on the same core
        start=$EPOCHREALTIME
        $pin "$@" > /dev/null
        end=$EPOCHREALTIME
        dewl_times+=("$(echo "$end - $start" | bc -l)")

        start=$EPOCHREALTIME
        (cd "$work" && $pin ngspice -b "$deck.sp" > "$deck.log" 2>&1) ||
            { echo "$label: ngspice failed, see $work/$deck.log" >&2; exit 1; }
        end=$EPOCHREALTIME
        ngspice_times+=("$(echo "$end - $start" | bc -l)")
        printf "%s: pair %d of %d, dewl %s %.4f s, ngspice %.2f s\n" "$label" "$run" "$runs" "$kind" \
            "${dewl_times[-1]}" "${ngspice_times[-1]}"
    done
    dewl_seconds=$(median "${dewl_times[@]}")
    ngspice_seconds=$(median "${ngspice_times[@]}")
}

# Print the medians and their ratio
print_pairing() {
    if [ -n "$pin" ]; then echo "pinned_core = $core"; else echo "pinned_core = none (no taskset)"; fi
    printf "dewl_%s_median_seconds = %.4f\n" "$1" "$dewl_seconds"
    printf "ngspice_median_seconds = %.3f\n" "$ngspice_seconds"
    printf "ratio = %.0f\n" "$(echo "$ngspice_seconds / $dewl_seconds" | bc -l)"
}
