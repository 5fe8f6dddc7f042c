#!/usr/bin/env bash
# Applies each planted patch of this folder to a clean clone of the tree, then runs the characteriser's unit
# tests there and, for a patch of the tables, the energy deck test on gasc_inv_2's tt Liberty rebuilt by the
# planted characteriser. Every plant must make a test fail. Run from the root after make models.
set -u
tree=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
copy=$work/tree
git clone -q "$tree" "$copy"
mkdir -p "$copy/build" && cp -r "$tree/build/extracted" "$copy/build/"

models=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
kit_lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
status=0
for patch in "$tree"/tests/faults/char/*.patch; do
    name=$(basename "$patch" .patch)
    cd "$copy" && git checkout -q . || exit 1
    if ! git apply "$patch"; then
        echo "$name: does not apply"
        status=1
        continue
    fi
    if ! make -j4 build/bin/gasc_char build/bin/gasc_char_tests >make.log 2>&1; then
        echo "$name: does not build"
        status=1
        continue
    fi

    output=$(build/bin/gasc_char_tests 2>&1)
    failed=$(echo "$output" | grep -v ' passed, ' | cut -d: -f1 | sort -u | tr '\n' ' ')
    echo "$name: unit tests $(echo "$output" | tail -1): $failed"
    caught=$failed

    if git diff --quiet -- src/char/tables.cpp; then
        [ -n "$caught" ] || status=1
        continue
    fi
    build/bin/gasc_char liberty --corners signoff/gasc.limits.toml --models "$models" --kit-lib "$kit_lib" \
        --compare sky130_fd_sc_hd__inv_2 --netlist build/extracted/gasc_inv_2.spice \
        --stick cells/gasc_inv_2/gasc_inv_2.stick --lef cells/gasc_inv_2/gasc_inv_2.lef \
        --corner tt_025C_1v80 --out cells/gasc_inv_2 >char.log 2>&1 || { echo "$name: no Liberty"; status=1; continue; }
    if ${PYTHON_EXE:-python3} -m unittest tests/test_inv_energy.py >deck.log 2>&1; then
        echo "$name: energy deck test passes"
    else
        echo "$name: energy deck test fails"
        caught=yes
    fi
    [ -n "$caught" ] || status=1
done
exit $status
