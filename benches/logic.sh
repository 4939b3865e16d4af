#!/bin/bash
# logic bench: the Icarus reset test, then the cases of tb/logic_bench.cpp around the loop model
set -euo pipefail
cd "$(dirname "$0")/.."
make -s logic-bench >&2

reset_out=$(vvp -n build/logic/reset_tb)
reset_x=$(echo "$reset_out" | sed -n 's/^reset_x = \([0-9][0-9]*\)$/\1/p')
if [ -z "$reset_x" ]; then
    echo "logic: the reset test printed no reset_x" >&2
    exit 1
fi

build/bin/logic_bench tests/cases
echo "reset_x = $reset_x"
