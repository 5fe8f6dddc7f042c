#!/usr/bin/env bash
# usage: tests/study.sh CASE...   (run from the project root after make)
# GASC_CASES, GASC_PENDING and GASC_STUDY name other case, pending and output folders,
# GASC_JOBS the count of cases generated at once (default: the count of processors)
set -uo pipefail

cases=${GASC_CASES:-tests/cases}
pending=${GASC_PENDING:-signoff/pending}
out=${GASC_STUDY:-build/study}
job_limit=${GASC_JOBS:-$(nproc)}
python=${PYTHON_EXE:-python3}
generator=build/bin/gasc_gen
report=build/signoff/study/report.json
table=$out/cases.tsv

if [ $# -eq 0 ]; then
    echo "study: no case given"
    exit 1
fi
if ! [[ $job_limit =~ ^[1-9][0-9]*$ ]]; then
    echo "study: GASC_JOBS is '$job_limit', not a count of jobs"
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ]; then
    echo "study: PDK_ROOT is not set"
    exit 1
fi
magic_cmd=(magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")

mapfile -t names < <(printf '%s\n' "$@" | sort -u)
rm -rf "$out"
mkdir -p "$out"

# cells first, because two cases of one cell would write the same files
declare -A cells owner
for name in "${names[@]}"; do
    cell=$(awk '{ sub(/#.*/, "") } $1 == "cell" { print $2; exit }' "$cases/$name.stick" 2>/dev/null)
    if [ -n "$cell" ] && [ -n "${owner[$cell]:-}" ]; then
        echo "study: cases ${owner[$cell]} and $name both name $cell"
        exit 1
    fi
    cells[$name]=$cell
    [ -n "$cell" ] && owner[$cell]=$name
done

asked_sites() {
    awk '{ sub(/#.*/, "") }
        $1 == "strip" { strips++; positions[strips] = 0 }
        $1 == "col" && strips { positions[strips] += NF - 1 }
        ($1 == "tap" || $1 == "fill") && NF == 2 { fixed = $2 }
        END {
            longest = 0
            for (strip in positions) if (positions[strip] > longest) longest = positions[strip]
            if (longest) print int((longest + 1) / 2)
            else if (fixed ~ /^[1-9][0-9]*$/) print fixed
            else print "-"
        }' "$1"
}

# a tool that fails or crashes here leaves a .fault, which fails the study whatever the gate says
run_case() {
    local name=$1 cell=$2
    local stick=$cases/$name.stick base=$out/$name
    local asked=- generated=- licon9=- reason=- routed=no

    fault() {
        echo "study: $name: $1" >>"$base.fault"
        [ $# -gt 1 ] && sed 's/^/    /' "$2" >>"$base.fault"
    }
    # the generator's own figures, '-' where it wrote none
    stat() {
        local value
        value=$(awk -v key="$1" '$1 == key { print $2; exit }' "$base.stats" 2>/dev/null)
        printf '%s' "${value:--}"
    }
    row() {
        printf '%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\n' "$name" "${cell:--}" "$routed" "$asked" "$generated" \
            "$licon9" "$(stat iterations)" "$(stat spare_columns)" "$(stat cpu_s)" "$(stat metal1_um2)" \
            "$(printf '%s' "$reason" | tr '\t' ' ')" >"$base.row"
    }

    if [ ! -r "$stick" ]; then
        reason="cannot read $stick"
        row
        return
    fi
    asked=$(asked_sites "$stick")
    if [ -z "$cell" ]; then
        reason="$stick names no cell"
        row
        return
    fi

    "$generator" --kit sky130 --rules tech/sky130.rules "$stick" \
        --mag "$out/$cell.mag" --cdl "$out/$cell.cdl" --stats "$base.stats" 2>"$base.err"
    local status=$?
    if [ $status -ne 0 ]; then
        reason=$(head -n 1 "$base.err")
        [ -n "$reason" ] || reason="gasc_gen exited $status with no message"
        [ $status -eq 1 ] || fault "gasc_gen exited $status" "$base.err"
        row
        return
    fi
    routed=yes

    # FIXED_BBOX is in Magic's internal units of 0.005 um, so a site is 92 of them
    local bbox
    bbox=$(awk '$1 == "string" && $2 == "FIXED_BBOX" { print $3, $4, $5; exit }' "$out/$cell.mag")
    if [[ $bbox =~ ^0\ 0\ ([1-9][0-9]*)$ ]] && [ $((BASH_REMATCH[1] % 92)) -eq 0 ]; then
        generated=$((BASH_REMATCH[1] / 92))
    else
        fault "$out/$cell.mag has no FIXED_BBOX of whole sites (${bbox:-none})"
    fi

    if ! GASC_MAG="$out/$cell.mag" GASC_LEF="$out/$cell.lef" "${magic_cmd[@]}" magic/lef.tcl \
        </dev/null >"$base.lef.log" 2>&1; then
        fault "LEF not written" "$base.lef.log"
    fi

    if ! GASC_MAG="$out/$cell.mag" GASC_GDS="$out/$cell.gds" "${magic_cmd[@]}" magic/gds.tcl \
        </dev/null >"$base.gds.log" 2>&1; then
        fault "GDS not written" "$base.gds.log"
        licon9=fail
        reason="no GDS for licon9"
        row
        return
    fi

    # licon9.py exits 1 for a finding and for a crash alike, so its count line tells them apart
    "$python" tests/licon9.py "$out/$cell.gds" >"$base.licon9" 2>&1
    status=$?
    if [ $status -eq 0 ]; then
        licon9=pass
    else
        licon9=fail
        reason=$(sed -n '2s/^licon9 [^:]*: *//p' "$base.licon9")
        if [ $status -ne 1 ] || ! grep -Eq "^licon9 $cell: [0-9]+ poly licons, [1-9][0-9]* within" "$base.licon9"; then
            fault "licon9 did not run" "$base.licon9"
            reason="licon9 did not run"
        fi
    fi
    row
}

for name in "${names[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge "$job_limit" ]; do
        wait -n
    done
    run_case "$name" "${cells[$name]}" &
done
wait

# table and faults in case order, whatever order the jobs ended in
faulted=0
printf 'case\tcell\trouted\tasked\tgenerated\tlicon9\titerations\tspares\tcpu_s\tmetal1_um2\treason\n' >"$table"
routed=()
for name in "${names[@]}"; do
    if [ -s "$out/$name.fault" ]; then
        cat "$out/$name.fault"
        faulted=1
    fi
    if [ ! -s "$out/$name.row" ]; then
        echo "study: $name: no result recorded"
        faulted=1
        continue
    fi
    cat "$out/$name.row" >>"$table"
    IFS=$'\t' read -r _ cell was_routed _ <"$out/$name.row"
    [ "$was_routed" = yes ] && routed+=("$cell")
done

rm -f "$report"
if [ ${#routed[@]} -gt 0 ]; then
    # configuration of the routed cases, with the library's tap
    {
        echo "# generated by tests/study.sh from the routed cases"
        echo 'kind = "cells"'
        echo 'kit = "sky130"'
        echo
        echo '[library]'
        printf 'cells = [%s]\n' "$(printf '"%s", ' "${routed[@]}" | sed 's/, $//')"
        echo "layout = \"$out/{cell}.mag\""
        echo "schematic = \"$out/{cell}.cdl\""
        echo "lef = [\"$out/{cell}.lef\", \"build/tech/gasc_16t.lef\"]"
        echo 'tap = "gasc_tap"'
        echo
        echo '[[cell]]'
        echo 'name = "gasc_tap"'
        echo 'layout = "build/cells/gasc_tap/gasc_tap.mag"'
        echo 'schematic = "build/cells/gasc_tap/gasc_tap.cdl"'
        echo 'lef = ["build/cells/gasc_tap/gasc_tap.lef", "build/tech/gasc_16t.lef"]'
        echo 'ports = "VGND VPWR"'
    } >"$out/study.toml"

    # a listed miss can end the run in FAIL, which the gate judges from the report
    signoff run "$out/study.toml" --only drc,lvs
    status=$?
    if [ $status -gt 1 ]; then
        echo "study: signoff exited $status"
        faulted=1
    fi
fi

"$python" tests/study_report.py "$table" "$report" "$pending"
gated=$?
[ $faulted -eq 0 ] && [ $gated -eq 0 ]
