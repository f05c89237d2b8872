#!/usr/bin/env bash
# Project tests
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

echo "tests: listed misses (expected failures): $misses"
echo "tests: $passed passed, $failed failed"
[ "$failed" = 0 ]
