#!/bin/bash
# sky130A technology and magicrc with the MIM plane between metal3 and metal4 for extraction
set -euo pipefail

kit=$PDK_ROOT/sky130A/libs.tech/magic
out=${1:-build/tech}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# The kit lists cap1 last in the extract section's planeorder, so nothing shields metal4 from
# metal3 under a MIM and their overlap is extracted as a capacitor in parallel with the device.
# This copy moves cap1 right after metal3 and renumbers the planes after it, so that the MIM's
# top plate lies between the two metals as in silicon.
awk '
    function flush(   i, k) {
        k = 0
        for (i = 1; i <= count; i++) {
            if (names[i] == "cap1") continue
            printf " planeorder %s %d\n", names[i], k++
            if (names[i] == "metal3") printf " planeorder cap1 %d\n", k++
        }
        count = 0
    }
    $1 == "planeorder" { names[++count] = $2; seen[$2] = 1; next }
    count > 0 { flush() }
    { print }
    END {
        if (!seen["cap1"] || !seen["metal3"] || !seen["metal4"]) exit 1
    }
' "$kit/sky130A.tech" > "$out/sky130A.tech.new"

# only the planeorder lines may differ
changed=$(diff "$kit/sky130A.tech" "$out/sky130A.tech.new" | grep -c '^[<>]' || true)
others=$(diff "$kit/sky130A.tech" "$out/sky130A.tech.new" | grep '^[<>]' | grep -vc '^[<>] *planeorder ' || true)
if [[ $others -ne 0 || $changed -eq 0 ]]; then
    echo "mim_tech: unexpected change to the technology ($changed lines, $others outside planeorder)" >&2
    exit 1
fi
grep -q '^ planeorder metal3 6$' "$out/sky130A.tech.new"
grep -q '^ planeorder cap1 7$' "$out/sky130A.tech.new"
grep -q '^ planeorder metal4 8$' "$out/sky130A.tech.new"
mv "$out/sky130A.tech.new" "$out/sky130A.tech"

# the kit's magicrc, loading this copy
sed "s|^tech load .*/sky130A\.tech\$|tech load $out/sky130A.tech|" "$kit/sky130A.magicrc" > "$out/sky130A.magicrc"
grep -q "^tech load $out/sky130A.tech\$" "$out/sky130A.magicrc"
echo "mim_tech: $out/sky130A.tech, $out/sky130A.magicrc"
