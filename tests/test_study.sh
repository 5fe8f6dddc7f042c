#!/usr/bin/env bash
# the study end to end on one case that routes and one that cannot; run from the project root after make
set -u

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
python=${PYTHON_EXE:-python3}
passed=0
failed=0

expect() {
    local name=$1 want=$2
    shift 2
    "$@" >"$scratch/$name.out" 2>&1
    local got=$?
    if { [ "$want" = pass ] && [ $got -eq 0 ]; } || { [ "$want" = fail ] && [ $got -ne 0 ]; }; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "test_study: $name: expected $want, exit $got"
        sed 's/^/    /' "$scratch/$name.out"
    fi
}

study() {
    local name=$1 pending=$2
    shift 2
    GASC_CASES="$scratch/cases" GASC_STUDY="$scratch/$name" GASC_PENDING="$scratch/$pending" tests/study.sh "$@"
}

mkdir "$scratch/cases"
cp tests/cases/generator/blocked_pin.stick tests/cases/stick/gasc_inv_2.stick "$scratch/cases/"
printf 'brief:study:gasc_blocked_pin  does not route by design\n' >"$scratch/listed"
printf 'brief:other  a row of something else\n' >"$scratch/unlisted"
printf 'brief:study:gasc_blocked_pin  does not route by design\nbrief:study:gasc_inv_2  routes\n' >"$scratch/stale"

# the only signoff run, whose table and report the stale row is then judged on; one clean case of two is under
# the share, which is then the only problem
expect listed_miss fail study both listed blocked_pin gasc_inv_2
expect share_only pass awk '
    /^study: / && !/1 of 2 cases clean, under the 90%/ && !/gate failed/ { other = 1 }
    /1 of 2 cases clean, under the 90%/ { share = 1 }
    END { exit other || !share }' "$scratch/listed_miss.out"
expect table pass awk -F '\t' '
    $1 == "blocked_pin" && $2 == "gasc_blocked_pin" && $3 == "no" && $4 ~ /^[1-9][0-9]*$/ && $5 == "-" && $11 ~ /does not route/ { miss = 1 }
    $1 == "gasc_inv_2" && $3 == "yes" && $4 == 3 && $5 == 3 && $6 == "pass" && $7 ~ /^[1-9][0-9]*$/ && $8 == 0 && $9 ~ /^[0-9]+\.[0-9][0-9]$/ && $10 ~ /^[0-9]+\.[0-9]+$/ && $11 == "-" { clean = 1 }
    END { exit !(miss && clean) }' "$scratch/both/cases.tsv"
expect stale_row fail "$python" tests/study_report.py "$scratch/both/cases.tsv" build/signoff/study/report.json "$scratch/stale"

expect unlisted_miss fail study unlisted unlisted blocked_pin
expect missing_case fail study missing listed no_such_case
expect missing_pending fail study pending none blocked_pin

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
