#!/bin/bash
# Checks codes.sh against the interpolator code table and rejects bad codes.
set -u
here=$(cd "$(dirname "$0")" && pwd)
failures=0

check() {
    local code=$1 expected=$2 got
    got=$("$here/codes.sh" "$code") || { echo "fail: code $code: codes.sh failed"; failures=$((failures + 1)); return; }
    if [ "$got" != "$expected" ]; then
        echo "fail: code $code: got '$got', expected '$expected'"
        failures=$((failures + 1))
    else
        echo "pass: code $code"
    fi
}

# EXPECTED LINES (si sq t0 .. t15)
check 0  "0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1"
check 15 "0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0"
check 16 "1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0"
check 31 "1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0"
check 32 "1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1"
check 47 "1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0"
check 48 "0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0"
check 63 "0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0"

# BAD CODES MUST FAIL
for bad in 64 -1 x "" 1.5; do
    if "$here/codes.sh" "$bad" > /dev/null 2>&1; then
        echo "fail: bad code '$bad': accepted"
        failures=$((failures + 1))
    else
        echo "pass: bad code '$bad' rejected"
    fi
done

echo "codes_failures = $failures"
[ "$failures" -eq 0 ]
