#!/usr/bin/env bash
# Our cell GDS merged into the routed DEF by the platform's KLayout merge
set -euo pipefail
block=build/block
platform=$FLOW_HOME/platforms/ihp-sg13g2
tech_lef=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

cells=()
for lef in lef/*.lef; do
  cell=$(basename "$lef" .lef)
  [ "$cell" = itsy_site ] && continue
  [ -f "build/gds/$cell.gds" ] || { echo "build/gds/$cell.gds is missing; run make draw first"; exit 1; }
  cells+=("build/gds/$cell.gds")
done

python3 "$FLOW_HOME/util/generate_klayout_tech.py" --template "$platform/sg13g2.lyt" --output $block/klayout.lyt \
  --lef-files "$tech_lef" lef/*.lef --reference-dir $block --map-files "$platform/sg13g2.map"

klayout -zz -rd design_name=regbank32 -rd in_def=$block/regbank32.def -rd in_files="${cells[*]}" \
  -rd seal_file= -rd out_file=$block/regbank32.gds -rd tech_file=$block/klayout.lyt -rd layer_map= \
  -r "$FLOW_HOME/util/def2stream.py"
