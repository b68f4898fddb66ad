#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
folder=${1:-${SIGNOFF_DIR:?give a folder or set SIGNOFF_DIR}}
mkdir -p "$folder"
cd "$folder"

# TESTBENCH AROUND THE MODEL
iverilog -g2012 -o testbench.vvp "$root/benches/logic/testbench.sv" "$root/model/sample_hold.sv" "$root/rtl/control.sv"
vvp -n testbench.vvp > testbench.log
grep -v '\$finish called' testbench.log

# RESET FROM UNKNOWN INPUTS AND RELEASE
iverilog -g2012 -o reset_test.vvp "$root/benches/logic/reset_test.sv" "$root/model/sample_hold.sv" "$root/rtl/control.sv"
vvp -n reset_test.vvp > reset_test.log
grep -v '\$finish called' reset_test.log

# A run that stopped early prints no figure
for figure in "testbench.log checks" "testbench.log failures" "reset_test.log unknown_outputs"; do
    set -- $figure
    if ! grep -Eq "^$2 = [0-9]+$" "$1"; then
        echo "$1 holds no figure $2" >&2
        exit 1
    fi
done
