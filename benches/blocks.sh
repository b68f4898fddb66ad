#!/usr/bin/env bash
# Block benches of the design review at every corner; no row judges them, so their log is kept
# in build/blocks and a bench that does not print a figure at every corner fails the target.
set -u
cd "$(dirname "$0")/.."
config=signoff/sample_hold.toml
benches="switch_ron bootstrap_stress ota_gain ota_loop reference_settle channel_track"
mkdir -p build/blocks

log=build/blocks/blocks.log

# Own run folder, since the sign-off runs beside it empty theirs as they start
signoff sim $config $benches --out build/blocks/runs > $log 2>&1

status=0
for bench in $benches; do
    for corner in tt ss_hot ss_cold ff_cold; do
        if ! grep -q "^$bench $corner: [a-z_0-9]*=" $log \
            || grep -q "^$bench $corner: .*\(Error\|exited\|gave no value\)" $log; then
            echo "block bench $bench failed at $corner; see $log"
            status=1
        fi
    done
    grep "^$bench " $log
done
exit $status
