#!/bin/sh
set -u

cd "$(dirname "$0")/../.." || exit 1

if ! command -v iverilog >/dev/null 2>&1 || ! command -v vvp >/dev/null 2>&1; then
  echo "iverilog and vvp are required" >&2
  exit 1
fi

work=$(mktemp -d) || exit 1
trap 'rm -rf "$work"' EXIT

iverilog -g2012 -Wall -s tb_kosvel_ctrl -o "$work/tb_kosvel_ctrl.vvp" \
  tests/logic/tb_kosvel_ctrl.sv rtl/kosvel_ctrl.sv || exit 1

vvp -n "$work/tb_kosvel_ctrl.vvp" >"$work/log" 2>&1
status=$?
cat "$work/log"

# The summary line must be present and clean even when vvp exits with zero.
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/log" | tail -n 1)
if [ -z "$summary" ]; then
  echo "no pass/fail line from the testbench" >&2
  exit 1
fi
if [ "$status" -ne 0 ]; then
  exit "$status"
fi
case "$summary" in
  *" 0 failed") ;;
  *) exit 1 ;;
esac
case "$summary" in
  "0 passed,"*) echo "no test cases ran" >&2; exit 1 ;;
esac
exit 0
