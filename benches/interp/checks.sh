# Pass and fail lines of the interp tests, sourced by test_windows.sh and test_period.sh.
# Each counts its misses in the caller's failures.

# check NAME EXPECTED FOUND
check() {
    if [ "$2" = "$3" ]; then
        echo "pass: $1"
    else
        echo "fail: $1: got '$3', expected '$2'"
        failures=$((failures + 1))
    fi
}

# rejects NAME COMMAND...: the command must exit non-zero
rejects() {
    local name=$1
    shift
    if "$@" > /dev/null 2>&1; then
        echo "fail: $name: accepted"
        failures=$((failures + 1))
    else
        echo "pass: $name rejected"
    fi
}
