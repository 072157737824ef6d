#!/usr/bin/env bash
# The probes of the mend for B5 at the hot crossings with high passives, on the schematic, from the repository's root.
set -euo pipefail
export PYTHONPATH=src

track() {
    echo "ota.tracking.sense.kind=\"pfet_g5v0d10v5\" ota.tracking.sense.w=$1 ota.tracking.sense.l=0.5" \
         "ota.tracking.sense.nf=1 ota.tracking.diode.kind=\"nfet_g5v0d10v5\" ota.tracking.diode.w=$2" \
         "ota.tracking.diode.l=2 ota.tracking.diode.nf=1 ota.tracking.mirror.kind=\"nfet_g5v0d10v5\"" \
         "ota.tracking.mirror.w=$3 ota.tracking.mirror.l=2 ota.tracking.mirror.nf=1"
}

probe() {
    local name=$1
    shift
    echo "== $name: $*"
    python3 studies/crossings/probe.py --design designs/optimised.toml --runs "build/crossings_attempts/$name" --jobs 4 \
        --set "$@"
}

# SIZING ALONE
probe baseline name=\"ldo18\"
probe pair_240 ota.input_pair.w=240 ota.input_pair.nf=16
probe cff_1 cff.units=1
probe cff_4 cff.units=4
probe c_vrm_18 c_vrm.units=18
probe cc_14 cc.units=14
probe cc_15 cc.units=15
probe cc_17 cc.units=17
probe pass_4 pass_device.mult=4
probe pass_6 pass_device.mult=6
probe tail_28 ota.tail.w=70
probe tail_28_divider ota.tail.w=70 divider.upper.l=17.8 divider.lower.l=17.8

# TAIL TRACKING
probe tracking $(track 20 10 10)
probe tracking_cc_18 cc.units=18 $(track 20 10 10)
probe tracking_cc_18_tail_24 cc.units=18 ota.tail.w=60 ota.tail.nf=6 $(track 20 10 10)
probe tracking_cc_18_tail_24_mirror_8 cc.units=18 ota.tail.w=60 ota.tail.nf=6 $(track 20 10 8)
