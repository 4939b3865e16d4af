#!/bin/bash
# logic bench: the Icarus reset test, then the cases of tb/logic_bench.cpp around the loop model
set -euo pipefail
cd "$(dirname "$0")/.."
make -s logic-bench >&2

vvp -n build/logic/reset_tb > build/logic/reset_bench.txt
reset_x=$(sed -n 's/^reset_x = \([0-9][0-9]*\)$/\1/p' build/logic/reset_bench.txt)
if [ -z "$reset_x" ]; then
    echo "logic: the reset test printed no reset_x" >&2
    exit 1
fi

# the bench counts the reset test's reset values and coverage as a case of its own
build/bin/logic_bench tests/cases build/logic/reset_bench.txt
echo "reset_x = $reset_x"
