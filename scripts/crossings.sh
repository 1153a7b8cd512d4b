#!/bin/bash
# Each block's shortest bench at the crossings of the specification's ranges.
# The transistor crossings keep their corner's passives. The passive crossings need corners of
# their own, which crossings/passives.toml adds to the slicer's configuration.
out=${1:-build/records/crossings}
status=0
benches="preamp_ac preamp_ratio preamp_kick latch_tcq startup"

run() {
    local name=$1
    shift
    echo "== $name"
    local config=$1
    shift
    signoff sim $config $benches --samples 0 --out "$out/$name" "$@" || status=1
}

run ss_hot_low signoff/pudvane.toml --corner ss_cold --at temp=105
run ff_cold_low signoff/pudvane.toml --corner ff_hot --at temp=-40 --at vdd=1.62
run ff_hot_low signoff/pudvane.toml --corner ff_hot --at vdd=1.62
run ss_passives_low crossings/passives.toml --corner ss_passives_low
run ff_passives_high crossings/passives.toml --corner ff_passives_high
exit $status
