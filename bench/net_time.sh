#!/usr/bin/env bash
# Net timing speed against transistor level
#
# Times `dewl net` on the user's example net beside one transistor-level ngspice run of the same net (driver and
# load from build/extracted, the wire as a 30-stage pi ladder of dewl's R and C), five pairs on one core, and prints
# the ratio of the medians. Delays are printed for reference only; accuracy is judged by `dewl verify nets`.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
dewl=${DEWL:-$root/build/dewl}
library=${DEWL_LIB:-$root/build/lib/tt}
netlists=${DEWL_NETLISTS:-$root/build/extracted}
work=${DEWL_WORK:-$root/build/bench/net_time}
driver=sky130_fd_sc_hd__lpflow_isobufsrc_4
load=sky130_fd_sc_hd__lpflow_inputiso1p_1
: "${PDK_ROOT:?PDK_ROOT must be set}"

for file in "$dewl" "$library/drivers/$driver.bin" "$netlists/$driver.spice" "$netlists/$load.spice"; do
    [ -e "$file" ] || { echo "net_time: $file is missing" >&2; exit 1; }
done
mkdir -p "$work"

# Print dewl net's own output once
echo "net_time: dewl net $driver met2 1500um into $load"
"$dewl" net --driver $driver --layer met2 --length 1500um --load $load --lib "$library" > "$work/dewl_net.txt"
cat "$work/dewl_net.txt"

# Take the wire as dewl reads it from the technology LEF
read -r resistance capacitance < <(sed -n 's/^R = \([0-9.]*\) ohm, C = \([0-9.]*\) fF$/\1 \2/p' "$work/dewl_net.txt")
[ -n "${resistance:-}" ] || { echo "net_time: no R and C in the dewl net output" >&2; exit 1; }

# Write the transistor-level deck
cat > "$work/net_time.sp" <<DECK
* net_time: $driver A rising into met2 1500 um and $load A
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.include "$netlists/$driver.spice"
.include "$netlists/$load.spice"
.subckt bench_pi near far
rwire near far $(echo "$resistance / 30" | bc -l)
cnear near 0 $(echo "$capacitance / 60" | bc -l)f
cfar far 0 $(echo "$capacitance / 60" | bc -l)f
.ends
vsupply vdd 0 1.8
vinput in 0 pwl(0 0 50p 0 216.667p 1.8)
xdriver in 0 0 0 vdd vdd n0 $driver
$(for k in $(seq 0 29); do echo "xs$k n$k n$((k + 1)) bench_pi"; done)
xload n30 0 0 0 vdd vdd out $load
cout out 0 2f
.control
set num_threads=1
tran 1p 4n
meas tran tin when v(in)=0.9 rise=1
meas tran tfar when v(n30)=0.9 rise=1
let delay = tfar - tin
echo "bench_delay_ps $&delay"
.endc
.end
DECK

# Pair five runs of each on one core, one after the other, and compare the medians
. "$root/bench/pairing.sh"
pair_runs net_time net 5 net_time "$dewl" net --driver $driver --layer met2 --length 1500um --load $load --lib "$library"
delay=$(awk '$1 == "bench_delay_ps" { printf "%.2f", $2 * 1e12 }' "$work/net_time.log")
[ -n "$delay" ] || { echo "net_time: no delay in $work/net_time.log" >&2; exit 1; }

echo "transistor_level_rise_delay_ps = $delay"
print_pairing net
