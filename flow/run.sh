#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
work=${FLOW_WORK:-$root/build/flow}
results=$work/results/ihp-sg13g2/sikor_logic/base
logs=$work/logs/ihp-sg13g2/sikor_logic/base
figures=$work/reports/ihp-sg13g2/sikor_logic/base/figures
orfs=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)

# STOCK FLOW
# Every run starts from synthesis. make lvs is left out because it fails as installed.
mkdir -p "$work"
"${orfs[@]}" clean_all > "$work/clean.log" 2>&1
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: the stock flow stopped, see $work/flow.log" >&2
  exit 1
fi

# REPORTS OF THE ROUTED DESIGN
# One corner a session, as sign-off times them.
rm -rf "$figures"
mkdir -p "$figures"
for corner in slow fast typ; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typ)  liberty=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  if ! RESULTS_DIR=$results SIKOR_LIBERTY=$liberty SIKOR_SDC=$root/flow/sikor_logic.sdc \
       SIKOR_CORNER=$corner SIKOR_REPORT=$figures/$corner.rpt \
       openroad -exit -no_init -threads 1 "$root/flow/report.tcl" > "$figures/$corner.log" 2>&1; then
    echo "flow: the $corner report stopped, see $figures/$corner.log" >&2
    exit 1
  fi
done

# FIGURES
cd "$root"
exec "${PYTHON:-python3}" -m flow.figures --corner "$figures/slow.rpt" --corner "$figures/fast.rpt" \
  --route "$logs/5_2_route.json" --power "$figures/typ.rpt"
