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

for corner in $CORNERS; do
    for bench in $BENCHES; do
        echo "$bench $corner"
    done
done | xargs -P 4 -n 2 sh -c 'signoff sim runs/crossings.toml "$0" --corner "$1" --out "build/crossings/$0_$1" >"build/crossings/$0_$1.log" 2>&1 || true'

# A bench that printed no figures failed, and its log says why.
status=0
: >build/crossings.txt
for corner in $CORNERS; do
    for bench in $BENCHES; do
        line=$(grep -h "^$bench $corner" "$OUT/${bench}_$corner.log" | head -n 1 || true)
        if [ -z "$line" ] || echo "$line" | grep -q "Error\|exited with"; then
            echo "$bench $corner: FAILED, see $OUT/${bench}_$corner.log" >>build/crossings.txt
            status=1
        else
            echo "$line" >>build/crossings.txt
        fi
    done
done
cat build/crossings.txt
exit $status
