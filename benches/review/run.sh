#!/usr/bin/env bash
# ==============================================================================
# run.sh  second review cases at tt and ss
# ==============================================================================
set -euo pipefail
out=build/review
mkdir -p "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"

run() {
    local deck=$1 tag=$2
    shift 2
    local text
    text=$(cat "benches/review/$deck.sp")
    for pair in "$@"; do
        text=${text//\{${pair%%=*}\}/${pair#*=}}
    done
    printf '%s\n' "$text" > "$out/${deck}_$tag.sp"
    (cd "$out" && ngspice -b "${deck}_$tag.sp" > "${deck}_$tag.out" 2>&1) \
        || { echo "review: ngspice failed on ${deck}_$tag"; exit 1; }
    grep -E '^(v\(|v\(a\))' "$out/${deck}_$tag.out" | sed "s/^/${deck} $tag: /"
}

run rppd_reference_drop tt rescorner=res_typ temperature=27
run rppd_reference_drop ss rescorner=res_wcs temperature=125
run cml_drives_ecl tt moscorner=mos_tt hbtcorner=hbt_typ rescorner=res_typ temperature=27 supply=3.3
run cml_drives_ecl ss moscorner=mos_ss hbtcorner=hbt_wcs rescorner=res_wcs temperature=125 supply=3.0
