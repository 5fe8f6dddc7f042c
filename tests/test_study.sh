#!/usr/bin/env bash
# the study's gate on listed misses; run from the project root after make
set -u

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
passed=0
failed=0

expect() {
    local name=$1 want=$2
    shift 2
    GASC_STUDY=$scratch/$name "$@" >"$scratch/$name.out" 2>&1
    local got=$?
    if { [ "$want" = pass ] && [ $got -eq 0 ]; } || { [ "$want" = fail ] && [ $got -ne 0 ]; }; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "test_study: $name: expected $want, exit $got"
        sed 's/^/    /' "$scratch/$name.out"
    fi
}

printf 'brief:study:gasc_blocked_pin  does not route by design\n' >"$scratch/listed"
printf 'brief:other  a row of something else\n' >"$scratch/unlisted"
printf 'brief:study:gasc_inv_2  a row for a cell that routes\n' >"$scratch/stale"

expect unlisted_miss fail env GASC_CASES=tests/cases/generator GASC_PENDING="$scratch/unlisted" tests/study.sh blocked_pin
expect listed_miss pass env GASC_CASES=tests/cases/generator GASC_PENDING="$scratch/listed" tests/study.sh blocked_pin
expect missing_case fail env GASC_CASES=tests/cases/generator GASC_PENDING="$scratch/listed" tests/study.sh no_such_case
expect missing_pending fail env GASC_CASES=tests/cases/generator GASC_PENDING="$scratch/none" tests/study.sh blocked_pin
expect stale_row fail env GASC_CASES=tests/cases/stick GASC_PENDING="$scratch/stale" tests/study.sh gasc_inv_2

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
