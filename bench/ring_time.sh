#!/usr/bin/env bash
# Ring timing speed against transistor level
#
# Times `dewl ring` on the user's ring (11 stages of clkinvkapwr_2, each on 800 um of met1) beside one
# transistor-level ngspice run of the same ring (cells from build/extracted, each wire a 30-stage pi ladder of dewl's
# R and C, started from an initial condition) on one core, and prints the ratio. DEWL_BENCH_RUNS pairs (one by
# default, since the ngspice run takes about 90 s) give the ratio of the medians. Periods are printed for reference
# only; accuracy is judged by `dewl verify ring`.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
dewl=${DEWL:-$root/build/dewl}
library=${DEWL_LIB:-$root/build/lib/tt}
netlists=${DEWL_NETLISTS:-$root/build/extracted}
work=${DEWL_WORK:-$root/build/bench/ring_time}
cell=sky130_fd_sc_hd__lpflow_clkinvkapwr_2
stages=11
: "${PDK_ROOT:?PDK_ROOT must be set}"

for file in "$dewl" "$library/drivers/$cell.bin" "$netlists/$cell.spice"; do
    [ -e "$file" ] || { echo "ring_time: $file is missing" >&2; exit 1; }
done
mkdir -p "$work"

# Print dewl ring's own output once
echo "ring_time: dewl ring of $stages $cell on met1 800um"
ring_command=("$dewl" ring --cell $cell --stages $stages --wire met1:800um --lib "$library")
"${ring_command[@]}" > "$work/dewl_ring.txt"
cat "$work/dewl_ring.txt"

# Take the wire as dewl reads it from the technology LEF
read -r resistance capacitance < <(sed -n 's/^wire met1:800um: R = \([0-9.]*\) ohm, C = \([0-9.]*\) fF$/\1 \2/p' "$work/dewl_ring.txt")
[ -n "${resistance:-}" ] || { echo "ring_time: no R and C in the dewl ring output" >&2; exit 1; }
period=$(sed -n 's/^period (ps) = \([0-9.]*\)$/\1/p' "$work/dewl_ring.txt")
[ -n "$period" ] || { echo "ring_time: no period in the dewl ring output" >&2; exit 1; }

# Write the transistor-level deck: stage k drives in(k+1) from in(k), and alternate stage inputs start low and high,
# so the last stage starts against its input and launches the first edge. Skip four cycles, then take four.
{
    echo "* ring_time: $stages stages of $cell on met1 800 um"
    echo ".lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt"
    echo ".temp 25"
    echo ".include \"$netlists/$cell.spice\""
    echo ".subckt bench_pi near far"
    echo "rwire near far $(echo "$resistance / 30" | bc -l)"
    echo "cnear near 0 $(echo "$capacitance / 60" | bc -l)f"
    echo "cfar far 0 $(echo "$capacitance / 60" | bc -l)f"
    echo ".ends"
    echo ".subckt bench_wire near far"
    for k in $(seq 0 29); do
        from=$([ "$k" -eq 0 ] && echo near || echo "n$k")
        to=$([ "$k" -eq 29 ] && echo far || echo "n$((k + 1))")
        echo "xs$k $from $to bench_pi"
    done
    echo ".ends"
    echo "vsupply vdd 0 1.8"
    for k in $(seq 1 $stages); do
        next=$(( k % stages + 1 ))
        echo "xcell$k in$k vdd 0 0 vdd vdd out$k $cell"
        echo "xwire$k out$k in$next bench_wire"
    done
    printf ".ic"
    for k in $(seq 1 $stages); do printf " v(out%d)=%s" "$k" "$([ $((k % 2)) -eq 1 ] && echo 1.8 || echo 0)"; done
    echo
    echo ".control"
    echo "set num_threads=1"
    echo "tran 1p $(echo "scale=0; $period * 12 / 1000 + 1" | bc)n 0 1p"
    echo "meas tran first when v(in1)=0.9 rise=5"
    echo "meas tran last when v(in1)=0.9 rise=9"
    echo "let ring_period = (last - first) / 4"
    echo "echo \"bench_period_ps \$&ring_period\""
    echo ".endc"
    echo ".end"
} > "$work/ring_time.sp"

# Pair the runs of each on one core, one after the other, and compare the medians
. "$root/bench/pairing.sh"
pair_runs ring_time ring "${DEWL_BENCH_RUNS:-1}" ring_time "${ring_command[@]}"
simulated=$(awk '$1 == "bench_period_ps" { printf "%.2f", $2 * 1e12 }' "$work/ring_time.log")
[ -n "$simulated" ] || { echo "ring_time: no period in $work/ring_time.log" >&2; exit 1; }

echo "dewl_period_ps = $period"
echo "transistor_level_period_ps = $simulated"
print_pairing ring
