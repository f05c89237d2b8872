#!/usr/bin/env bash
# Project tests: measurement code and the kit-rule measurement
set -uo pipefail
cd "$(dirname "$0")/.."
python=${PYTHON:-python3}
passed=0 failed=0 misses=0

# Run the measurement tests
echo "tests: measurement code"
$python -m unittest discover -s tests -p 'test_*.py' -v 2>&1 | tee build/unittest.log
ran=$(sed -n 's/^Ran \([0-9]*\) tests\{0,1\}.*/\1/p' build/unittest.log | tail -n 1)
bad=$(grep -Eo '(failures|errors|unexpected successes)=[0-9]+' build/unittest.log | awk -F= '{sum += $2} END {print sum + 0}')
expected=$(grep -Eo 'expected failures=[0-9]+' build/unittest.log | awk -F= '{sum += $2} END {print sum + 0}')
if [ -z "$ran" ]; then
  echo "tests: the measurement tests did not run" >&2
  failed=$((failed + 1))
else
  passed=$((passed + ran - bad - expected)) failed=$((failed + bad)) misses=$((misses + expected))
fi

# Measure the kit's LU.b and wide-metal rules on the drawn driver, because signoff's command
# benches must read a netlist and this measurement reads only the GDS
echo "tests: kit rules on the driver layout"
if $python layout/rules.py build/layout/driver.gds 2>&1 | tee build/rules.log; then
  tie=$(sed -n 's/^tie_distance_um = \([0-9.]*\)$/\1/p' build/rules.log)
  spacing=$(sed -n 's/^spacing_violations = \([0-9]*\)$/\1/p' build/rules.log)
  if [ -n "$tie" ] && [ -n "$spacing" ] && awk -v t="$tie" -v s="$spacing" 'BEGIN {exit !(t <= 20 && s == 0)}'; then
    echo "tests: kit rules met (tie distance $tie um, $spacing spacing violations)"
    passed=$((passed + 1))
  else
    echo "tests: kit rules missed or unread (tie distance '$tie' um, spacing violations '$spacing')" >&2
    failed=$((failed + 1))
  fi
else
  echo "tests: the kit-rule measurement did not run" >&2
  failed=$((failed + 1))
fi

echo "tests: listed misses (expected failures): $misses"
echo "tests: $passed passed, $failed failed"
[ "$failed" = 0 ]
