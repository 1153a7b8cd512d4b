#!/bin/bash
# Each block's shortest bench at the crossings of the specification's ranges.
# The corners' own passives come with them; passives against transistors are not reachable
# through the sign-off command's --at, so they are not run here.
out=${1:-build/records/crossings}
status=0
benches="preamp_ac preamp_ratio preamp_kick latch_tcq startup"

run() {
    local name=$1
    shift
    echo "== $name"
    signoff sim signoff/pudvane.toml $benches --samples 0 --out "$out/$name" "$@" || status=1
}

run ss_hot_low --corner ss_cold --at temp=105
run ff_cold_low --corner ff_hot --at temp=-40 --at vdd=1.62
run ff_hot_low --corner ff_hot --at vdd=1.62
exit $status
