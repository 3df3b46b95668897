#!/usr/bin/env bash
# ==============================================================================
# benches/crossings.sh  Crossing runs of cgm_bias outside CI
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

CONFIG=signoff/ribstrand.toml
OUT=build/crossings

# corner, temperature, supply
CROSSINGS=(
    "ss_bcs  -40  1.08"
    "ss_wcs  -40  1.32"
    "ff_wcs  -40  1.32"
    "ff_bcs  125  1.08"
    "ss_wcs  125  1.32"
    "sf      -40  1.08"
    "sf      -40  1.32"
    "sf      125  1.08"
    "sf      125  1.32"
    "fs      -40  1.08"
    "fs      -40  1.32"
    "fs      125  1.08"
    "fs      125  1.32"
)

# Each crossing runs twice, since op, restart and compliance take no ramp and the
# startup bench must be held to its 1 us ramp alone.
rm -rf "$OUT"
mkdir -p "$OUT"
for crossing in "${CROSSINGS[@]}"; do
    read -r corner temp vdd <<< "$crossing"
    name="${corner}_${temp}_${vdd}"
    at=(--corner "$corner" --at "temp=$temp" --at "vdd=$vdd" -j "${JOBS:-2}")
    mkdir -p "$OUT/$name"
    : > "$OUT/$name.txt"
    for part in dc ramp; do
        benches=(op restart compliance)
        extra=()
        if [ "$part" = ramp ]; then
            benches=(startup)
            extra=(--at ramp_us=1)
        fi

        # signoff sim exits 1 on a missed row, which is a finding here; a run that
        # did not end with its closing line is not.
        signoff sim "$CONFIG" "${benches[@]}" "${extra[@]}" "${at[@]}" --out "$OUT/$name/$part" \
            > "$OUT/$name/$part.txt" 2>&1 || true
        if ! tail -n 1 "$OUT/$name/$part.txt" | grep -q '^Not a sign-off'; then
            echo "crossing $name: the $part run did not finish; see $OUT/$name/$part.txt" >&2
            exit 1
        fi
        cat "$OUT/$name/$part.txt" >> "$OUT/$name.txt"
    done

    echo "== $corner $temp C $vdd V"
    grep -E '^row ' "$OUT/$name.txt"
done
