#!/bin/sh
# make layout: draw fogrx_ffe (layout/fogrx_ffe.tcl), Magic's full DRC, the kit's KLayout DRC deck, netgen LVS
# against cells/fogrx_ffe.spice and the capacitance extraction (signoff extract), then the eq bench and the lane on
# the extraction at $CORNER.  Each step stops the build with one line on a failure.
#   sh layout/build.sh          everything (the lane costs ~1300 CPU-s)
#   sh layout/build.sh check    draw, DRC, LVS, extraction only (what CI needs before signoff run)
#   sh layout/build.sh draw     draw only (a fault's build)
cd "$(dirname "$0")/.." || exit 1
MODE=${1:-all}
CORNER=${CORNER:-tt}
RC="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
OUT=build/layout
fail() { echo "make layout: FAILED at $1"; exit 1; }
mkdir -p "$OUT"

magic -dnull -noconsole -rcfile "$RC" layout/fogrx_ffe.tcl > "$OUT/draw.log" 2>&1 < /dev/null \
    || fail "drawing: magic exited non-zero ($OUT/draw.log)"
grep -q "^FFE_BBOX" "$OUT/draw.log" && [ -s "$OUT/fogrx_ffe.gds" ] \
    || fail "drawing: no GDS written ($OUT/draw.log)"
if grep -q "not in the edit cell\|can't change ids\|^Error" "$OUT/draw.log"; then
    fail "drawing: $(grep -m1 "not in the edit cell\|can't change ids\|^Error" "$OUT/draw.log")"
fi
echo "drawn: $OUT/fogrx_ffe.gds"
[ "$MODE" = draw ] && exit 0

magic -dnull -noconsole -rcfile "$RC" layout/drc.tcl > "$OUT/drc.log" 2>&1 < /dev/null
n=$(sed -n 's/^DRC_TOTAL //p' "$OUT/drc.log")
[ -n "$n" ] || fail "Magic DRC: no result ($OUT/drc.log)"
[ "$n" = 0 ] || { grep -A5 "^DRC rule" "$OUT/drc.log"; fail "Magic DRC: $n errors ($OUT/drc.log)"; }
echo "Magic DRC (full rules): 0 errors"

DECK="$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
klayout -b -r "$DECK" -rd input="$PWD/$OUT/fogrx_ffe.gds" -rd top_cell=fogrx_ffe -rd thr=1 -rd report="$PWD/$OUT/klayout_drc.lyrdb" \
    -rd feol=true -rd beol=true -rd offgrid=true > "$OUT/klayout_drc.log" 2>&1 \
    || fail "KLayout DRC: the deck did not run ($OUT/klayout_drc.log)"
k=$(grep -c "<item>" "$OUT/klayout_drc.lyrdb")
[ "$k" = 0 ] || fail "KLayout DRC: $k errors ($OUT/klayout_drc.lyrdb)"
echo "KLayout DRC (sky130A_mr.drc): 0 errors"

signoff extract signoff/fogrx_ffe.toml fogrx_ffe > "$OUT/extract.log" 2>&1 || fail "LVS/extraction: $(tail -1 "$OUT/extract.log")"
NG=build/signoff/fogrx_ffe.extract.fogrx_ffe/cells/fogrx_ffe/netgen.out
grep -q "Circuits match uniquely" "$NG" || fail "LVS: netgen does not match layout and schematic ($NG)"
echo "LVS (netgen against cells/fogrx_ffe.spice): circuits match uniquely"
python3 - <<'PY'
import re
tot = 0.0
for line in open("build/extracted/fogrx_ffe.spice"):
    w = line.split()
    if w and w[0][0] in "Cc" and len(w) >= 4:
        m = re.match(r"([0-9.eE+-]+)([a-zA-Z]*)", w[3])
        tot += float(m.group(1)) * {"f": 1e-15, "a": 1e-18, "p": 1e-12, "": 1.0}[m.group(2)[:1].lower()]
print(f"extracted: build/extracted/fogrx_ffe.spice, wiring capacitance {tot * 1e15:.1f} fF")
PY
[ "$MODE" = check ] && exit 0

for bench in eq lane; do
    echo "$bench bench on the extraction, $CORNER:"
    # an unmet row still prints its figures (and the pending list names it); only a bench with no figures stops
    signoff sim signoff/fogrx.toml $bench --corner "$CORNER" > "$OUT/${bench}_$CORNER.log" 2>&1
    grep -E "^$bench |^row " "$OUT/${bench}_$CORNER.log" || fail "$bench bench: no figures ($OUT/${bench}_$CORNER.log)"
done
