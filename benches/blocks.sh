#!/usr/bin/env bash
# Block benches of the design review at every corner; no row judges them, so each log is kept
# in build/blocks and a bench that does not print a figure at every corner fails the target.
set -u
cd "$(dirname "$0")/.."
config=signoff/sample_hold.toml
benches="switch_ron bootstrap_stress ota_gain ota_loop reference_settle channel_track"
mkdir -p build/blocks

printf '%s\n' $benches | xargs -P 2 -I{} sh -c "signoff sim $config {} > build/blocks/{}.log 2>&1"

status=0
for bench in $benches; do
    for corner in tt ss_hot ss_cold ff_cold; do
        if ! grep -q "^$bench $corner: [a-z_0-9]*=" "build/blocks/$bench.log" \
            || grep -q "^$bench $corner: .*\(Error\|exited\|gave no value\)" "build/blocks/$bench.log"; then
            echo "block bench $bench failed at $corner; see build/blocks/$bench.log"
            status=1
        fi
    done
    grep "^$bench " "build/blocks/$bench.log"
done
exit $status
