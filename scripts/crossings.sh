#!/usr/bin/env bash
# Each block bench at each crossing corner of runs/crossings.toml, four runs at a time; figures to build/crossings.txt.
set -euo pipefail
cd "$(dirname "$0")/.."

CONFIG=runs/crossings.toml
names() { python3 -c "import sys, tomllib; print(' '.join(item['name'] for item in tomllib.load(open('$CONFIG', 'rb'))[sys.argv[1]]))" "$1"; }
CORNERS=$(names corner)
BENCHES=$(names bench)
OUT=build/crossings
mkdir -p "$OUT"

# The ac bench also runs dark and at full scale, because OTA2 carries K times the input at DC.
for corner in $CORNERS; do
    for bench in $BENCHES; do
        echo "$bench $corner"
    done
done | xargs -P 4 -n 2 sh -c '
    extra=""
    if [ "$0" = ac ]; then extra="--at input_dc=0,5e-7,1.25e-6"; fi
    signoff sim runs/crossings.toml "$0" --corner "$1" $extra --out "build/crossings/$0_$1" >"build/crossings/$0_$1.log" 2>&1 || true'

# A bench that printed no figures failed, and its log says why.
status=0
: >build/crossings.txt
for corner in $CORNERS; do
    for bench in $BENCHES; do
        lines=$(grep -h "^$bench $corner" "$OUT/${bench}_$corner.log" || true)
        if [ -z "$lines" ] || echo "$lines" | grep -q "Error\|exited with"; then
            echo "$bench $corner: FAILED, see $OUT/${bench}_$corner.log" >>build/crossings.txt
            status=1
        else
            echo "$lines" >>build/crossings.txt
        fi
    done
done
cat build/crossings.txt
exit $status
