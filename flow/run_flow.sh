#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
stdcell_lib=$kit/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell

# TOOLS
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "error: FLOW_HOME does not point to OpenROAD-flow-scripts" >&2; exit 1; }
for tool in make openroad yosys sta klayout python3; do
    command -v "$tool" >/dev/null || { echo "error: missing tool $tool" >&2; exit 1; }
done

# FRESH FOLDER
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results drc flow.log drc.log sta_slow.rpt sta_fast.rpt

# FLOW
# Yosys's abc needs a writable TMPDIR.
export TMPDIR=/tmp
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES=1 finish > flow.log 2>&1; then
    tail -n 20 flow.log >&2
    echo "error: the flow stopped, see $work/flow.log" >&2
    exit 1
fi
results=$work/results/ihp-sg13g2/unapa28_seq/base

# SIGN-OFF TIMING
for corner in slow fast; do
    case $corner in
        slow) liberty=${stdcell_lib}_slow_1p08V_125C.lib ;;
        fast) liberty=${stdcell_lib}_fast_1p32V_m40C.lib ;;
    esac
    FLOW_CORNER=$corner FLOW_RESULTS=$results FLOW_LIBERTY=$liberty FLOW_SDC=$root/flow/constraint.sdc \
        sta -no_splash -no_init -exit "$root/flow/sta.tcl" > "sta_$corner.rpt" 2>&1
done

# KIT DRC
# Flat mode takes half the time of deep mode on a block this small, with the same rules.
# The runner exits 1 on violations too, so the post script reads its verdict from drc.log.
python3 "$kit/libs.tech/klayout/tech/drc/run_drc.py" --path="$results/6_final.gds" --mp=1 \
    --density_thr=1 --no_density --run_mode=flat --run_dir="$work/drc" > drc.log 2>&1 || true

python3 "$root/benches/post_flow.py" "$work"
